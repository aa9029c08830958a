* ----------------------------------------------------------------------------
* tail_dac.spice   6-bit tail current DAC with band-scaled reference
* ----------------------------------------------------------------------------

.subckt tail_dac tail iref nbias codeg0 codeg1 codeg2 codeg3 codeg4 codeg5
+ bandg0 bandg1 bandg2 vcc vddl gnd

* ----------------------------------------------------------------------------
* Input reference
* ----------------------------------------------------------------------------

* l = 0.25 um keeps the gate area on iref near 2.3 um^2, so that 100 uA
* settles the node and everything mirrored from it within the supply ramp.
* At l = 0.5 um the node still crept 0.1 V after the ramp at the fast corner.

xnref      iref    iref    gnd     gnd   sg13_lv_nmos  w=1u     l=0.25u  ng=1   $ 100 uA

* ----------------------------------------------------------------------------
* Band scaling, I_ref = 220 + 39 band uA
* ----------------------------------------------------------------------------
* The band bits add binary legs to a base leg, so that the DAC's unit current
* follows the tank loss, which rises with the bank's capacitance. The unit is
* 25 uA in band 0 and 56 uA in band 7 at the typical corner. Base and step
* put the current that gives the trip in bands 0 and 7 inside the range at
* all five corners, with the detector's 3-sigma offset at each end.

xleg_base  pmir    iref    gnd     gnd   sg13_lv_nmos  w=2.2u   l=0.25u  ng=1   $ 220 uA
xleg_b0    lb0     iref    gnd     gnd   sg13_lv_nmos  w=0.39u  l=0.25u  ng=1   $ 39 uA
xleg_b1    lb1     iref    gnd     gnd   sg13_lv_nmos  w=0.78u  l=0.25u  ng=1   $ 78 uA
xleg_b2    lb2     iref    gnd     gnd   sg13_lv_nmos  w=1.56u  l=0.25u  ng=1   $ 156 uA
xsw_b0     pmir    bandg0  lb0     gnd   sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ 40 mV at 39 uA
xsw_b1     pmir    bandg1  lb1     gnd   sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ 40 mV at 78 uA
xsw_b2     pmir    bandg2  lb2     gnd   sg13_lv_nmos  w=4u     l=0.13u  ng=2   $ 40 mV at 156 uA

* ----------------------------------------------------------------------------
* PMOS mirror, gain 3.2 or 5.5 by range
* ----------------------------------------------------------------------------
* l = 0.2 um keeps this gate near 150 fF, so that the mirror follows the
* supply ramp within 0.2 ns. Its ratio error is inside the search's range.

xpmir      pmir    pmir    vcc     vcc   sg13_lv_pmos  w=16u    l=0.2u   ng=4   $ 0.22 to 0.49 mA
xpout      gref    pmir    vcc     vcc   sg13_lv_pmos  w=51.2u  l=0.2u   ng=16  $ 3.2 times pmir

* Range leg
* code5 adds 2.33 times pmir to the gate line, so that the upper range's code
* 0 sits 1.2 to 2.2 LSB under the lower range's code 31 at every corner. The
* search decides bit 5 at the upper range's code 0 and then stays in one
* range, so the overlap leaves no current unreachable, where a gap would be a
* step of its own. The switch is a PMOS on the leg's drain, on with codeg5
* low. An NMOS pass device to the gate line had too little gate drive at vddl
* and did not conduct at the slow corner.

xpout_r    prange  pmir    vcc     vcc   sg13_lv_pmos  w=37.2u  l=0.2u   ng=12  $ 2.33 times pmir
xsw_range  gref    codeg5  prange  vcc   sg13_lv_pmos  w=20u    l=0.13u  ng=10  $ on with codeg5 low

* ----------------------------------------------------------------------------
* DAC gate line
* ----------------------------------------------------------------------------
* The reference diode is 28 units, 0.45 of the output array at code 16,
* so that its own current settles the gate line within 0.5 ns of the supply
* ramp and no follower loop is needed on the line. Its drain takes a switch of
* the output legs' size and bias, so that the diode sees the drain voltage
* that the switches leave the legs. Without it the legs copied 15 % less at
* slow_hot than at fast_cold, where vddl sets the switches' drop.

xsw_r      gref    vddl    dref    gnd   sg13_lv_nmos  w=64.4u  l=0.13u  ng=28  $ replica of 28 unit switches
xdref      dref    gref    gnd     gnd   sg13_lv_nmos  w=58.8u  l=0.4u   ng=28  $ 28 units

* ----------------------------------------------------------------------------
* Output legs, I = I_unit (46 + code) in each range
* ----------------------------------------------------------------------------
* The 46 fixed units keep one code at 2.2 % of the current or less, under
* 12 mV of amplitude where the amplitude rises fastest with the current. The
* two ranges together span 2.7 to 1.
* A unit is w = 2.1 um at l = 0.4 um and carries a 28th of the gate line. At l = 0.28 um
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
