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

4 Comparator gain stage saturated in idle
=========================================

With the detector and comparator on the tank, every transient of the whole
macro stopped at its first step, with a time step too small on a comparator
input transistor. In idle the followers carry no current, so the detector
node sits at vcc and the gain device on that side takes the whole tail. Its
PMOS diode load held the collector near vcc - 0.85 V, which left it saturated
by 0.8 V. That side now has a 700 ohm kit resistor load, which drops 0.25 V at
the whole tail, and the output is taken from the other side's current against
a fixed half of the tail.

5 Time step collapsed at FSM output events
==========================================

The cal deck stopped with a time step too small at 1.42 ns and later at
17.47 ns, each time exactly at an output event of the co-simulated FSM. It
did so with trapezoidal integration at reltol 1e-3, which the oscillator
decks use for speed. At reltol 1e-4 the same deck ran through the events, so
the decks with the FSM keep 1e-4. An event that fell inside the comparator's
settling after the supply ramp still stopped the transient at reltol 1e-4,
at 1.42 ns at the typical corner and at 1.51 ns at the fast corner, with any
integration method and tolerance that was tried. The FSM's output delay was
moved from 300 ps to 350 ps, inside the 0.29 to 0.37 ns that the kit's
Liberty gives for a flip-flop's clock to output, and the first clock edge was
moved into the supply ramp (failure 6), so that no output event falls in that
settling.

6 FSM reset not taken at power-up
=================================

The first cal deck released rst_n at the end of the supply ramp, before the
first clock edge. The co-simulated flip-flops take their asynchronous reset
on an edge of rst_n or clk, and rst_n started low with no edge, so the FSM
left its outputs at 0 and never reached done. A kit flip-flop takes the reset
at once. The decks now place the clock's first edge during the ramp, at
0.6 ns, so the reset is taken before the supplies are in range. An edge after
the ramp put the FSM's first output event inside the comparator's settling,
which stopped the transient (failure 5).

7 Phase-noise bench stopped on a resolved warning
=================================================

In the first whole sign-off run both pnoise runs at the fast corner stopped,
because the bench took any "singular matrix" in a simulation's log as a
failure. The line was a warning in the operating point's first Newton steps,
on a node of the comparator's load chain at 105 C, which gmin stepping then
resolved before the transient ran. The bench now stops on a singular matrix
anywhere else, and on this warning only when gmin stepping did not complete.
