* ----------------------------------------------------------------------------
* core_drivers.spice   logic drivers of the band bank and tail DAC
* ----------------------------------------------------------------------------

.subckt core_drivers band0 band1 band2 code0 code1 code2 code3 code4 code5
+ gate0 gate1 gate2 bias0 bias1 bias2 bandg0 bandg1 bandg2
+ codeg0 codeg1 codeg2 codeg3 codeg4 codeg5 vcc vddl gnd

* ----------------------------------------------------------------------------
* Band bank switches
* ----------------------------------------------------------------------------
* The switch gate takes the bit and the bias resistors take its inverse, so a
* closed switch sees vddl from gate to channel and an open one is held off by
* -vddl with its junctions reverse-biased, which lowers its off capacitance.
* The bias inverters of bits 1 and 2 grow with their lower resistors, so that
* their own output resistance stays a small part of the bottom nodes' path.

xbuf_g0    gate0   band0   vddl  gnd  sg13g2_buf_1  $ drives 5 fF of switch gate
xinv_s0    bias0   band0   vddl  gnd  sg13g2_inv_1  $ drives the bias resistors
xbuf_g1    gate1   band1   vddl  gnd  sg13g2_buf_1  $ drives 10 fF of switch gate
xinv_s1    bias1   band1   vddl  gnd  sg13g2_inv_2  $ 2.4 kohm of bias resistors
xbuf_g2    gate2   band2   vddl  gnd  sg13g2_buf_1  $ drives 20 fF of switch gate
xinv_s2    bias2   band2   vddl  gnd  sg13g2_inv_4  $ 1.2 kohm of bias resistors

* ----------------------------------------------------------------------------
* Tail DAC band legs
* ----------------------------------------------------------------------------

xbuf_b0    bandg0  band0   vddl  gnd  sg13g2_buf_1  $ static band bit
xbuf_b1    bandg1  band1   vddl  gnd  sg13g2_buf_1  $ static band bit
xbuf_b2    bandg2  band2   vddl  gnd  sg13g2_buf_1  $ static band bit

* ----------------------------------------------------------------------------
* Tail DAC code switches
* ----------------------------------------------------------------------------

xbuf_c0    codeg0  code0   vddl  gnd  sg13g2_buf_1  $ 1 fF of gate
xbuf_c1    codeg1  code1   vddl  gnd  sg13g2_buf_1  $ 3 fF of gate
xbuf_c2    codeg2  code2   vddl  gnd  sg13g2_buf_1  $ 6 fF of gate
xbuf_c3    codeg3  code3   vddl  gnd  sg13g2_buf_2  $ 12 fF of gate
xbuf_c4    codeg4  code4   vddl  gnd  sg13g2_buf_4  $ 24 fF of gate, within 50 ps

* Range switch
* The range leg's PMOS switch sits at up to vcc, so its gate is driven from an
* inverter on vcc. A vddl level left 0.3 V of gate drive on the open switch,
* which leaked into the gate line at the fast corner.
xinv_c5    codeg5  code5   vcc   gnd  sg13g2_inv_1  $ 26 fF of gate, low for the upper range

.ends core_drivers
