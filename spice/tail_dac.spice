* ----------------------------------------------------------------------------
* tail_dac.spice   5-bit tail current DAC with band-scaled reference
* ----------------------------------------------------------------------------

.subckt tail_dac tail iref nbias code0 code1 code2 code3 code4 band0 band1 band2 vcc vddl gnd

* ----------------------------------------------------------------------------
* Input reference
* ----------------------------------------------------------------------------

xnref      iref    iref    gnd     gnd   sg13_lv_nmos  w=2u     l=0.5u   ng=1   $ 100 uA at 50 uA/um

* ----------------------------------------------------------------------------
* Band scaling, I_ref = (286 + 52 band) uA
* ----------------------------------------------------------------------------
* The band bits add binary legs to a base leg, so that the DAC's unit current
* follows the tank loss, which rises with the bank's capacitance. Code 16 then
* gives each band its typical tail current and one code stays under 12 mV of
* amplitude in every band.

xleg_base  pmir    iref    gnd     gnd   sg13_lv_nmos  w=5.72u  l=0.5u   ng=2   $ 286 uA
xleg_b0    lb0     iref    gnd     gnd   sg13_lv_nmos  w=1.04u  l=0.5u   ng=1   $ 52 uA
xleg_b1    lb1     iref    gnd     gnd   sg13_lv_nmos  w=2.08u  l=0.5u   ng=1   $ 104 uA
xleg_b2    lb2     iref    gnd     gnd   sg13_lv_nmos  w=4.16u  l=0.5u   ng=2   $ 208 uA
xsw_b0     pmir    bandg0  lb0     gnd   sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ 50 mV at 52 uA
xsw_b1     pmir    bandg1  lb1     gnd   sg13_lv_nmos  w=2u     l=0.13u  ng=1
xsw_b2     pmir    bandg2  lb2     gnd   sg13_lv_nmos  w=4u     l=0.13u  ng=2

xbuf_b0    bandg0  band0   vddl    gnd   sg13g2_buf_1
xbuf_b1    bandg1  band1   vddl    gnd   sg13g2_buf_1
xbuf_b2    bandg2  band2   vddl    gnd   sg13g2_buf_1

* ----------------------------------------------------------------------------
* PMOS mirror, gain 2
* ----------------------------------------------------------------------------
* l = 0.2 um keeps this gate under 70 fF, so that the mirror follows the
* supply ramp within 0.2 ns. Its ratio error is inside the search's range.

xpmir      pmir    pmir    vcc     vcc   sg13_lv_pmos  w=16u    l=0.2u   ng=4   $ 0.29 to 0.65 mA
xpout      gref    pmir    vcc     vcc   sg13_lv_pmos  w=32u    l=0.2u   ng=8   $ twice pmir

* ----------------------------------------------------------------------------
* DAC gate line
* ----------------------------------------------------------------------------
* The reference diode is ten units, a fifth of the output array, so that its
* own current charges the 150 fF gate line within 0.2 ns at start-up and no
* follower loop is needed on the line.

xdref      gref    gref    gnd     gnd   sg13_lv_nmos  w=15u    l=0.2u   ng=10  $ ten units
xwgref     gref    gnd     cparasitic    c=10f                         $ gate line run

* ----------------------------------------------------------------------------
* Output legs, I = I_unit (23 + code)
* ----------------------------------------------------------------------------
* A unit is w = 1.5 um at l = 0.2 um and carries I_ref / 10. The series switch
* is 2.3 um a unit, which drops under 50 mV and leaves the leg in saturation
* at the emitter node's lowest level of 0.45 V.

xleg_f     sf      gref    gnd     gnd   sg13_lv_nmos  w=34.5u  l=0.2u   ng=23  $ 23 units, fixed
xleg_0     s0      gref    gnd     gnd   sg13_lv_nmos  w=1.5u   l=0.2u   ng=1   $ 1 unit
xleg_1     s1      gref    gnd     gnd   sg13_lv_nmos  w=3u     l=0.2u   ng=2   $ 2 units
xleg_2     s2      gref    gnd     gnd   sg13_lv_nmos  w=6u     l=0.2u   ng=4   $ 4 units
xleg_3     s3      gref    gnd     gnd   sg13_lv_nmos  w=12u    l=0.2u   ng=8   $ 8 units
xleg_4     s4      gref    gnd     gnd   sg13_lv_nmos  w=24u    l=0.2u   ng=16  $ 16 units

xsw_f      tail    vddl    sf      gnd   sg13_lv_nmos  w=52.9u  l=0.13u  ng=23
xsw_0      tail    codeg0  s0      gnd   sg13_lv_nmos  w=2.3u   l=0.13u  ng=1
xsw_1      tail    codeg1  s1      gnd   sg13_lv_nmos  w=4.6u   l=0.13u  ng=2
xsw_2      tail    codeg2  s2      gnd   sg13_lv_nmos  w=9.2u   l=0.13u  ng=4
xsw_3      tail    codeg3  s3      gnd   sg13_lv_nmos  w=18.4u  l=0.13u  ng=8
xsw_4      tail    codeg4  s4      gnd   sg13_lv_nmos  w=36.8u  l=0.13u  ng=16

xbuf_c0    codeg0  code0   vddl    gnd   sg13g2_buf_1
xbuf_c1    codeg1  code1   vddl    gnd   sg13g2_buf_1
xbuf_c2    codeg2  code2   vddl    gnd   sg13g2_buf_1
xbuf_c3    codeg3  code3   vddl    gnd   sg13g2_buf_2
xbuf_c4    codeg4  code4   vddl    gnd   sg13g2_buf_4

* ----------------------------------------------------------------------------
* Bias for the detector and comparator
* ----------------------------------------------------------------------------
* A separate 100 uA copy keeps the detector's mirror gates off the input
* reference, whose settling would otherwise delay start-up.

xleg_nb    pnb     iref    gnd     gnd   sg13_lv_nmos  w=2u     l=0.5u   ng=1   $ 100 uA
xpnb       pnb     pnb     vcc     vcc   sg13_lv_pmos  w=4u     l=0.3u   ng=1
xpnb_out   nbias   pnb     vcc     vcc   sg13_lv_pmos  w=4u     l=0.3u   ng=1
xnbias     nbias   nbias   gnd     gnd   sg13_lv_nmos  w=2u     l=0.5u   ng=1   $ 100 uA at 50 uA/um

.ends tail_dac
