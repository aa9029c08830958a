* ----------------------------------------------------------------------------
* buffer.spice   emitter-follower LO buffer on the base taps
* ----------------------------------------------------------------------------

.subckt buffer b1 b2 outp outn vcc gnd

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* The bases are DC-coupled to the taps, which sit at vcc, so no coupling
* capacitor divides the 0.12 V tap swing. The taps also cut the follower's
* negative input conductance by k_f squared as seen from the tank.

xqp     vcc    b2     outp   gnd   npn13G2  Nx=2                   $ 2.5 mA, fT near its peak
xqn     vcc    b1     outn   gnd   npn13G2  Nx=2  $ 2.5 mA, fT near its peak

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* The reference is a local poly resistor rather than iref, so that the
* buffer's 5 mA is never on the tail reference's gate lines.

xrref   vcc    nref   gnd          rppd     w=1u     l=33u          $ about 8.8 kohm, 100 uA
xnref   nref   nref   gnd    gnd   sg13_lv_nmos  w=2u    l=0.5u  ng=1   $ reference diode
xnp     outp   nref   gnd    gnd   sg13_lv_nmos  w=50u   l=0.5u  ng=10  $ 25 times, 2.5 mA
xnn     outn   nref   gnd    gnd   sg13_lv_nmos  w=50u   l=0.5u  ng=10  $ 25 times, 2.5 mA

.ends buffer
