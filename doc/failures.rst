.. ----------------------------------------------------------------------------
.. failures.rst   design failures met and their fixes
.. ----------------------------------------------------------------------------

==============================
Design failures and their fixes
==============================

Each failure met while the first cut was built is kept here with its cause and
its fix, in the order in which it was met.

1 Tank seed drove amperes through the coils
===========================================

The first bands deck set the tank nodes 0.8 V apart with ``.ic`` to start near
steady amplitude. The coils are DC shorts between c1, c2 and vcc, so the
operating point forced about 0.2 A through them and the pair stopped the
transient with a time step too small. The imbalance is now set on the
varactor gates, which reach the tank through the coupling capacitors and hold
no DC path to it.

2 Start-up time not found from a swing taken about vcc
======================================================

The startup deck first looked for 90 % of the settled amplitude above vcc.
The tank's swing is not symmetric about vcc (band 7 at the typical corner
swings 0.37 V above and 0.49 V below it), so the level was never reached. The
swing is now taken about the settled mid level of c1.

3 Kit logic cells loaded twice
==============================

The configuration named the kit's standard-cell netlist under ``[spice]``
while the sign-off tool already supplies every kit cell that a deck uses.
ngspice warned of redefined cells and kept the first. The extra include was
removed.
