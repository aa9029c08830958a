* ----------------------------------------------------------------------------
* tail_dac.spice   5-bit tail current DAC with band-scaled reference
* ----------------------------------------------------------------------------

.subckt tail_dac tail iref nbias codeg0 codeg1 codeg2 codeg3 codeg4
+ bandg0 bandg1 bandg2 vcc vddl gnd

* ----------------------------------------------------------------------------
* Input reference
* ----------------------------------------------------------------------------

* l = 0.25 um keeps the gate area on iref near 2.3 um^2, so that 100 uA
* settles the node and everything mirrored from it within the supply ramp.
* At l = 0.5 um the node still crept 0.1 V after the ramp at the fast corner.

xnref      iref    iref    gnd     gnd   sg13_lv_nmos  w=1u     l=0.25u  ng=1   $ 100 uA

* ----------------------------------------------------------------------------
* Band scaling, I_ref = 3.2 (268 + 52.5 band) uA
* ----------------------------------------------------------------------------
* The band bits add binary legs to a base leg, so that the DAC's unit current
* follows the tank loss, which rises with the bank's capacitance. The unit is
* 30.6 uA in band 0 and 72.6 uA in band 7. The step is set so that band 7's
* codes at the slow and fast corners sit inside the range with the detector's
* 3-sigma offset at each end, as band 0's do.

xleg_base  pmir    iref    gnd     gnd   sg13_lv_nmos  w=2.68u  l=0.25u  ng=1   $ 268 uA
xleg_b0    lb0     iref    gnd     gnd   sg13_lv_nmos  w=0.525u l=0.25u  ng=1   $ 52.5 uA
xleg_b1    lb1     iref    gnd     gnd   sg13_lv_nmos  w=1.05u  l=0.25u  ng=1   $ 105 uA
xleg_b2    lb2     iref    gnd     gnd   sg13_lv_nmos  w=2.1u   l=0.25u  ng=1   $ 210 uA
xsw_b0     pmir    bandg0  lb0     gnd   sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ 50 mV at 53 uA
xsw_b1     pmir    bandg1  lb1     gnd   sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ 50 mV at 105 uA
xsw_b2     pmir    bandg2  lb2     gnd   sg13_lv_nmos  w=4u     l=0.13u  ng=2   $ 50 mV at 210 uA

* ----------------------------------------------------------------------------
* PMOS mirror, gain 3.2
* ----------------------------------------------------------------------------
* l = 0.2 um keeps this gate near 110 fF, so that the mirror follows the
* supply ramp within 0.2 ns. Its ratio error is inside the search's range.

xpmir      pmir    pmir    vcc     vcc   sg13_lv_pmos  w=16u    l=0.2u   ng=4   $ 0.27 to 0.64 mA
xpout      gref    pmir    vcc     vcc   sg13_lv_pmos  w=51.2u  l=0.2u   ng=16  $ 3.2 times pmir

* ----------------------------------------------------------------------------
* DAC gate line
* ----------------------------------------------------------------------------
* The reference diode is 28 units, 0.45 of the output array at code 16,
* so that its own current settles the gate line within 0.5 ns of the supply
* ramp and no follower loop is needed on the line.

xdref      gref    gref    gnd     gnd   sg13_lv_nmos  w=58.8u  l=0.4u   ng=28  $ 28 units

* ----------------------------------------------------------------------------
* Output legs, I = I_unit (46 + code)
* ----------------------------------------------------------------------------
* The 46 fixed units put code 0 at 0.74 and code 31 at 1.24 times code 16's
* current. That range holds every corner's calibrated code with the detector's
* 3-sigma offset at each end, and it keeps one code under 12 mV of amplitude
* at the fast corner, where the amplitude rises fastest with the current.
* A unit is w = 2.1 um at l = 0.4 um and carries I_ref / 28. At l = 0.28 um
* the units' lower current left too little overdrive, and the worst DNL of 90
* mismatch samples reached 0.50 LSB. The series switch is 2.3 um a unit, which
* drops under 50 mV and leaves the leg in saturation at the emitter node's
* lowest level of 0.45 V.

xleg_f     sf      gref    gnd     gnd   sg13_lv_nmos  w=96.6u  l=0.4u   ng=46  $ 46 units, fixed
xleg_0     s0      gref    gnd     gnd   sg13_lv_nmos  w=2.1u   l=0.4u   ng=1   $ 1 unit
xleg_1     s1      gref    gnd     gnd   sg13_lv_nmos  w=4.2u   l=0.4u   ng=2   $ 2 units
xleg_2     s2      gref    gnd     gnd   sg13_lv_nmos  w=8.4u   l=0.4u   ng=4   $ 4 units
xleg_3     s3      gref    gnd     gnd   sg13_lv_nmos  w=16.8u  l=0.4u   ng=8   $ 8 units
xleg_4     s4      gref    gnd     gnd   sg13_lv_nmos  w=33.6u  l=0.4u   ng=16  $ 16 units

xsw_f      tail    vddl    sf      gnd   sg13_lv_nmos  w=105.8u l=0.13u  ng=46  $ always on, matches the code switches
xsw_0      tail    codeg0  s0      gnd   sg13_lv_nmos  w=2.3u   l=0.13u  ng=1   $ 2.3 um a unit
xsw_1      tail    codeg1  s1      gnd   sg13_lv_nmos  w=4.6u   l=0.13u  ng=2   $ 2.3 um a unit
xsw_2      tail    codeg2  s2      gnd   sg13_lv_nmos  w=9.2u   l=0.13u  ng=4   $ 2.3 um a unit
xsw_3      tail    codeg3  s3      gnd   sg13_lv_nmos  w=18.4u  l=0.13u  ng=8   $ 2.3 um a unit
xsw_4      tail    codeg4  s4      gnd   sg13_lv_nmos  w=36.8u  l=0.13u  ng=16  $ 2.3 um a unit

* ----------------------------------------------------------------------------
* Bias for the detector and comparator
* ----------------------------------------------------------------------------
* A separate 100 uA copy keeps the detector's mirror gates off the input
* reference, whose settling would otherwise delay start-up.

xleg_nb    pnb     iref    gnd     gnd   sg13_lv_nmos  w=1u     l=0.25u  ng=1   $ 100 uA
xpnb       pnb     pnb     vcc     vcc   sg13_lv_pmos  w=4u     l=0.3u   ng=1  $ 100 uA diode
xpnb_out   nbias   pnb     vcc     vcc   sg13_lv_pmos  w=4u     l=0.3u   ng=1  $ copy into nbias
xnbias     nbias   nbias   gnd     gnd   sg13_lv_nmos  w=2u     l=0.5u   ng=1   $ 100 uA at 50 uA/um

.ends tail_dac
