* ----------------------------------------------------------------------------
* varactor.spice   AC-coupled sg13_lv inversion-mode MOS varactor pair
* ----------------------------------------------------------------------------

.subckt varactor c1 c2 vtune vddl gnd

* ----------------------------------------------------------------------------
* Coupling
* ----------------------------------------------------------------------------
* The gates hang on the tank through capacitors, so that no thin oxide sees the
* tank's DC level of vcc. Gates sit at vddl, which centres the C-V step near
* vtune = 0.75 V. At 0.44 V of tank swing a gate peaks at vddl + 0.38 V, under
* the kit's 1.65 V oxide limit at the highest vddl.

xcc1    c1     vg1    cap_cmim     w=6.1u   l=6.1u        $ 58 fF, holds 85% of the swing
xcc2    c2     vg2    cap_cmim     w=6.1u   l=6.1u  $ 58 fF, holds 85% of the swing

* Gate bias
* The bias resistors are kept at 5 kohm because their noise at 10 MHz moves
* the gate and so the frequency. 5 kohm costs 4% of the band 0 tank loss.
xrg1    vg1    vddl   gnd          rppd   w=0.5u   l=9.5u  $ 5 kohm
xrg2    vg2    vddl   gnd          rppd   w=0.5u   l=9.5u  $ 5 kohm

* ----------------------------------------------------------------------------
* Varactors
* ----------------------------------------------------------------------------
* Source and drain are tied to vtune. l = 0.25 um keeps the channel's Q near
* 16 in inversion at 60 GHz.

xvar1   vtune  vg1    vtune  gnd   sg13_lv_nmos  w=9u   l=0.25u  ng=9   $ 28 to 10 fF
xvar2   vtune  vg2    vtune  gnd   sg13_lv_nmos  w=9u   l=0.25u  ng=9  $ 28 to 10 fF

.ends varactor
