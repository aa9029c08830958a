* ----------------------------------------------------------------------------
* lisvo_analog.spice   LISVO analog blocks and their connecting runs
* ----------------------------------------------------------------------------

.subckt lisvo_analog vcc gnd vddl iref vtune thn thp band0 band1 band2
+ code0 code1 code2 code3 code4 code5 cmp outp outn

* ----------------------------------------------------------------------------
* Tank and core
* ----------------------------------------------------------------------------

xcoils   c1  c2  b1  b2  vcc                                   coils
xcore    c1  c2  b1  b2  tail  gnd                             core_pair
xbank    c1  c2  gate0  gate1  gate2  bias0  bias1  bias2  gnd  band_bank
xvar     c1  c2  vtune  vddl  gnd                              varactor

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------

xdac     tail  iref  nbias  codeg0  codeg1  codeg2  codeg3  codeg4  codeg5
+        bandg0  bandg1  bandg2  vcc  vddl  gnd                tail_dac

* ----------------------------------------------------------------------------
* Logic drivers of the drawn core
* ----------------------------------------------------------------------------

xdrv     band0  band1  band2  code0  code1  code2  code3  code4  code5
+        gate0  gate1  gate2  bias0  bias1  bias2  bandg0  bandg1  bandg2
+        codeg0  codeg1  codeg2  codeg3  codeg4  codeg5  vcc  vddl  gnd
+                                                              core_drivers

* ----------------------------------------------------------------------------
* Amplitude detection
* ----------------------------------------------------------------------------

xdet     c1  c2  thn  thp  detector  replica  nbias  vcc  gnd     peak_detector
xcmp     detector  replica  nbias  vcc  vddl  gnd  cmp          comparator

* ----------------------------------------------------------------------------
* Buffer
* ----------------------------------------------------------------------------

xbuf     b1  b2  outp  outn  vcc  gnd                          buffer

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* The drawn core's own wiring comes with its extracted netlist, so these
* stand only for the runs between cells. The placement taken is the pair on
* the tank's axis with the band bank above it, the bank's 5 um TopMetal1 c1
* and c2 buses landing on the pair's collector bars over about 4 um, and the
* DAC 10 um under the pair, its tail port on its right side 24 um off the
* axis, so that the tail run is about 35 um of the 4 um Metal5 bus.

xwc1     c1     gnd   cparasitic   c=5f  $ core to varactor, detector, coil port, bank bus
xwc2     c2     gnd   cparasitic   c=5f  $ core to varactor, detector, coil port, bank bus
xwb1     b1     gnd   cparasitic   c=2f  $ pair's base to coil tap and buffer
xwb2     b2     gnd   cparasitic   c=2f  $ pair's base to coil tap and buffer
xwtail   tail   gnd   cparasitic   c=4f  $ pair's tail bus to the DAC's port
xwoutp   outp   gnd   cparasitic   c=6f  $ buffer to port
xwoutn   outn   gnd   cparasitic   c=6f  $ buffer to port

.ends lisvo_analog
