* ----------------------------------------------------------------------------
* band_bank.spice   3-bit switched cap_cmim band bank
* ----------------------------------------------------------------------------

.subckt band_bank c1 c2 gate0 gate1 gate2 bias0 bias1 bias2 gnd

* ----------------------------------------------------------------------------
* Fixed tank capacitor
* ----------------------------------------------------------------------------
* The fixed MIMs set band 0's top edge near 66.5 GHz at the typical corner.
* They go to ground rather than across the tank, so that they add common-mode
* capacitance too. Across the tank they left the common-mode resonance near
* twice the carrier in band 7, where the pair's current pulses made the swing
* of c1 55 mV lopsided and the detector, which takes the positive peak, read
* the amplitude 50 mV low.

xcfix1  c1     gnd    cap_cmim     w=3.1u   l=3.1u        $ 15 fF, with the core wiring
xcfix2  c2     gnd    cap_cmim     w=3.1u   l=3.1u        $ 15 fF, with the core wiring

* ----------------------------------------------------------------------------
* Bit 0, 9.2 fF per side
* ----------------------------------------------------------------------------
* Switch width follows the capacitor so that every bit has a Q near 9 at
* 60 GHz; its off junctions then leave about 0.37 of the capacitor per side.
* The supply ramp lifts a bit's bottom nodes with the tank through its
* capacitors, and a closed switch stays partly open until its bias resistors
* bring them back to 0 V. Bits 1 and 2 take lower resistors, so that their
* nodes settle with bit 0's time constant of about 0.4 ns. At 12 kohm bit 2's
* was 1.5 ns at the slow corner, and the tank swing fell and crept back for
* 6 ns after the ramp.

xcap0a  c1     n0a    cap_cmim     w=2.42u  l=2.42u  $ 9.2 fF, LSB
xcap0b  c2     n0b    cap_cmim     w=2.42u  l=2.42u  $ 9.2 fF, LSB
xsw0    n0a    gate0  n0b    gnd   sg13_lv_nmos  w=10u  l=0.13u  ng=5  $ 62 ohm, Q near 9
xres0a  n0a    bias0  gnd          rhigh  w=0.5u   l=3.6u      $ about 12 kohm, light tank load
xres0b  n0b    bias0  gnd          rhigh  w=0.5u   l=3.6u  $ about 12 kohm

* ----------------------------------------------------------------------------
* Bit 1, 18.2 fF per side
* ----------------------------------------------------------------------------

xcap1a  c1     n1a    cap_cmim     w=3.43u  l=3.43u  $ 18.2 fF, twice bit 0
xcap1b  c2     n1b    cap_cmim     w=3.43u  l=3.43u  $ 18.2 fF, twice bit 0
xsw1    n1a    gate1  n1b    gnd   sg13_lv_nmos  w=20u  l=0.13u  ng=10  $ 31 ohm, Q near 9
xres1a  n1a    bias1  gnd          rhigh  w=1u     l=3.2u  $ about 4.9 kohm, bit 0's time constant
xres1b  n1b    bias1  gnd          rhigh  w=1u     l=3.2u  $ about 4.9 kohm

* ----------------------------------------------------------------------------
* Bit 2, 36.5 fF per side
* ----------------------------------------------------------------------------

xcap2a  c1     n2a    cap_cmim     w=4.88u  l=4.88u  $ 36.5 fF, four times bit 0
xcap2b  c2     n2b    cap_cmim     w=4.88u  l=4.88u  $ 36.5 fF, four times bit 0
xsw2    n2a    gate2  n2b    gnd   sg13_lv_nmos  w=40u  l=0.13u  ng=20  $ 16 ohm, Q near 9
xres2a  n2a    bias2  gnd          rhigh  w=1u     l=1.5u  $ about 2.4 kohm, bit 0's time constant
xres2b  n2b    bias2  gnd          rhigh  w=1u     l=1.5u  $ about 2.4 kohm

.ends band_bank
