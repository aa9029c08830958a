.. ----------------------------------------------------------------------------
.. failures.rst   design failures met and their fixes
.. ----------------------------------------------------------------------------

===============================
Design failures and their fixes
===============================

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

8 Start-up held back by the band bank's bottom nodes
====================================================

The startup deck took the first crossing of 90 % of the swing at 4.5 to 5 ns
as the start-up time. That reference was not settled. A run of the slow
band 7 deck of ``signoff sim signoff/lisvo.toml startup --corner slow --at
band=7`` extended to 12 ns outside the bench, with the inner nodes saved, showed the swing of c1
at 0.397 V at 1.5 ns, 0.216 V at 2.3 ns and 0.347 V only after about 8 ns,
while the deck read 1.37 ns from the overshoot.

The same run showed the cause on the bottom nodes of bit 2 of the band bank.
The supply ramp lifts them with the tank through the bit's capacitors, to
0.94 V at the end of the ramp. The closed switch, whose gate is at vddl, then
stays partly open until the 12 kohm bias resistors bring the nodes back to
0 V, with a time constant of 1.5 ns. The swing fell while the switch passed
through its lossiest state and crept back as the nodes reached 0 V. The gate
line, reference, bias and supply nodes had settled by 3.5 ns, and the tail,
varactor gate and detector nodes followed the swing. The typical band 4 deck,
run the same way, showed the same creep.

The bias resistors of bits 1 and 2 are now 4.9 and 2.4 kohm, which gives
their nodes bit 0's time constant of about 0.4 ns at the slow corner. The
bias lines of those bits are driven by the kit's inv_2 and inv_4. The lower
resistors load the open bits more. In ``signoff sim signoff/lisvo.toml
ampstep --schematic --corner tt`` the band 0 amplitude at code 16 is 0.433 V,
against 0.457 V from the same deck run outside CI with the 12 kohm resistors and
inv_1 drivers, and band 7's is 0.491 V in both.

The startup deck now runs to 4.5 ns and takes the settled swing over its last
0.5 ns. The start-up time is the end of the last 25 ps window whose swing is
off the settled swing by more than 10 %. The deck prints the drift of the
settled swing from the 0.5 ns before, and gives no start-up time when the
drift is over 1 mV. The npn temperatures still rise with a time constant of
about 5 ns, but the drift stays under 0.4 mV in the runs below.

The following table gives the new deck's figures on the schematic, from
``signoff sim signoff/lisvo.toml startup --schematic --corner tt,slow,fast
--at band=0,4,7``.

======  ====  ==============  ==============  ==========
Corner  Band  Start-up (ns)   Settled (V)     Drift (mV)
======  ====  ==============  ==============  ==========
tt      0     1.62            0.424           0.15
tt      4     1.62            0.488           0.18
tt      7     1.62            0.489           0.16
slow    0     1.67            0.352           0.18
slow    4     1.87            0.375           0.36
slow    7     1.92            0.365           0.20
fast    0     1.55            0.463           0.22
fast    4     1.45            0.524           0.09
fast    7     1.42            0.539           0.00
======  ====  ==============  ==============  ==========

9 Top band under 63 GHz with the extracted core
===============================================

The first bands run on the extracted core, ``signoff sim signoff/lisvo.toml
bands --corner tt,slow,fast``, gave 61.05 GHz at the top of band 0 at the
slow corner and 62.90 GHz at the typical corner, against the band_high row's
63.0 GHz. The drawn core adds about 13 fF to each side of the tank in band 0
at the slow corner, though only about 5 fF in band 7, because the wiring of
the bank's bottom nodes and the 4.9 fF between the two bottom nodes of bit 2
add to the open bits' capacitance. The tank nodes' estimated wire loads were
cut from 12 to 4 fF, since the extraction now holds the core's own wiring,
and the fixed capacitors from 22 to 15 fF a side. The same bench then gave
64.62 GHz at the top at the slow corner and 55.72 GHz at the bottom at the
fast corner.

10 DAC nonlinearity with small units
====================================

The first core run, ``signoff run signoff/lisvo_core.toml``, gave a worst DNL
of 0.533 LSB over 30 mismatch samples against the dac_dnl row's 0.5 LSB, with
units of 1.5 um by 0.2 um. The schematic had given 0.405 LSB, since each of
its legs is one device with one draw, while the layout's units each draw
their own. The units are now 2.1 um by 0.28 um, with the same w/l, and the
same run gives 0.277 LSB.

11 Macro benches three times slower on Magic's netlist
======================================================

With the drawn core in place, one bands run at the fast corner took 15
minutes of processor time against 5 on the schematic. Magic extracts each
finger of the bank's switches and each unit of the DAC as a device of its own,
which gave the DAC 206 MOS devices against the schematic's 27, 49 of them
dummies. ``tools/merge_devices.py`` now merges fingers that share every
terminal and drops the shorted dummies, and the macro takes those netlists
through their ``extracted`` keys. The core's own rows keep Magic's netlists.

12 Detector step left at the new trip
=====================================

After the threshold was lowered by 4 mV, the detstep bench at the fast corner
stopped with no answer from the comparator, because its step still ended at
0.400 V, now the trip itself. The step now ends at 0.394 V, 6 mV under the
trip as before. A comparator that never answers is given the whole window
after the step as its decision time, a bound that fails the row, so the
detector fault is reported as a missed row and not as a failed run.

13 Phase-noise bench without the core drivers
=============================================

The first whole sign-off run after the drivers of the bank and the DAC moved
into ``core_drivers`` gave no phase-noise figure, because the pnoise bench's
list of cells still lacked that cell and ngspice found no such subcircuit.
The cell is now in the bench's list, and ``signoff sim signoff/lisvo.toml
pnoise --corner tt,fast`` gave -106.1 to -108.3 dBc/Hz.

14 Phase-noise warning read as a failure
========================================

In the first CI run with the comparator's larger tail, the pnoise run at the
fast corner in band 7 stopped on its .noise deck. Its log held the
operating point's singular-matrix warning on the comparator's load chain,
which gmin stepping resolved, but printed after a debug message of the
kit's resistor model on the same line, so the bench did not read it as the
warning. The bench now reads the warning anywhere on a line, and its tests
hold such a line, a resolved warning, an unresolved one and a singular
matrix outside a warning.

15 Model frequency off at the fast corner
=========================================

The first model took the rest of the tank (pair, detector, buffer and
wires) as one fitted capacitance and every admittance at 60 GHz. Its
frequency error at the check points was 0.46 % at the typical and 0.56 % at
the slow corner, but 1.40 % at the fast one, low in band 3 at code 8 and
high in band 6 at code 20. Large-signal transients of the bank and of the
varactor alone, run once at the fast corner's models outside the benches
and not kept, each matched the model within 0.1 fF. The capacitance that
each of the model bench's transistor runs at the fast corner left for the
rest of the tank, computed from their frequencies outside the bench, rose
with the tail current, from 16.0 fF at 2.3 mA to 19.2 fF at 5.6 mA. The rest
of the tank is now C_0 + tau I_tail, for the pair's diffusion charge, fitted at two
points that draw different currents, and the admittances are tabled from 50
to 70 GHz. The fast corner's error fell to 0.59 %.

16 Unknown outputs read from every concatenation
================================================

The first run of the logic bench counted an unknown output at every clock
edge, although code and done were known. Icarus 13 answers $isunknown with
1 for any concatenation, even of known bits. The bench reads the reduction
XOR of the outputs against x instead, and the planted logic fault and a
clean run were both checked with it.

17 Amplitude step over 12 mV a code
====================================

The first DAC spanned 0.6 to 1.4 times each band's code-16 current, with 23
fixed units and a band step of 68.5 uA. One code moved the tank amplitude by
up to 19.8 mV in band 0 and 21.0 mV in band 7 at the fast corner (CI run of
commit 0966543), because the amplitude rises fastest with the tail current
at low amplitude and at the fast corner. The corners calibrated to codes 4
to 22, so a third of the range went unused. The fixed leg went to 44 units
and the reference diode to 30, so that the codes spanned 0.73 to 1.25 times
code 16's current. The units then carried about a third less current, and at
l = 0.28 um the schematic's worst DNL over 30 mismatch samples at each
corner reached 0.50 LSB (``signoff sim signoff/lisvo_core.toml dac
--schematic --corner tt,slow,fast``), so the units are now 0.4 um long. The
band step was set from ampstep runs at the three corners (``signoff sim
signoff/lisvo.toml ampstep --corner tt,slow,fast``). These runs were made
outside CI on the working tree between commits 34f990b and 972a249, and
their folders were not kept. With 44 fixed units the
largest step on the extracted core was 11.9 mV, at the fast corner in band
7, so the fixed leg went to 46 units and the reference diode to 28, and the
band step was set to 52.5 uA. The largest step is now 11.4 mV, at the same
place, and the cal bench of the sign-off run named in the README ends at
codes 2 to 27 in bands 0 and 7.

18 Bands missed at two crossings
================================

At ss, 1.43 V, 105 C with worst-case passives and HBTs the highest band
reached 62.53 GHz, and at ss, 1.43 V, -40 C with best-case passives and HBTs
the lowest band reached 58.07 GHz (Crossings document). The bands needed a
tuning span of about 1.27 against the 1.19 to 1.23 that they had. Bands
bench runs with the bank and varactor from their schematics, at those two
crossings and the fast corner, compared three tanks (``signoff sim
signoff/crossings/lisvo_crossings.toml bands --corner ss_bcs,slow_hot,fast``
in copies of the project at commit 34f990b whose configuration took the bank
from its schematic, folders not kept). Bank bits 1.2 times
larger, with the fixed capacitors cut from 15 to 5 fF a side, moved the
lowest band at the cold crossing from 59.80 to 58.50 GHz and the highest at
the hot one from 66.72 to 67.82 GHz, but the least overlap fell from 28.1 to
12.7 % at the hot crossing and to 19.4 % at the fast corner. A varactor 1.3
times wider, with coupling capacitors 1.3 times larger, restored it to
33.9 and 39.1 % and gave 57.80 and 68.11 GHz at the two edges. That tank
was drawn and run on the extracted core, where its bands met every band row
at the three corners, but it failed in calibration (section 19), so the
tank was returned to its earlier sizes and both crossings stay open.

19 Detector reading low in band 7 with the larger tank
======================================================

With the tank of section 18 the cal bench in band 7 at the typical corner
(``signoff sim signoff/lisvo.toml cal --corner tt,slow,fast`` on the
extracted core of that tank, outside CI, folders not kept) found c1 falling 0.448 V below its mean but rising only 0.400 V, against
0.419 and 0.386 V with the earlier tank. The detector reads the positive
peak, so the search settled at 0.424 V there, and at the slow corner band 7
needed code 30. The fixed capacitors go to ground so that they add
common-mode capacitance (row C2 of the Design review results), and a hand
calculation puts the tank's common-mode resonance nearer twice the carrier
once they are cut from 15 to 5 fF. A 7 pH centre-tap feed in the coils,
which adds common-mode inductance only, brought the amplitude at the
typical corner to 0.417 V, but c1 still fell 0.441 V and rose 0.393 V, and
at the slow corner the search ran to code 31. The cause was not settled
further, and the larger tank was not kept.

20 Start-up swing still moving at the end of the run
====================================================

In the CI run of commit f30c7cd the startup deck gave no start-up time at
the fast corner in band 7. The swing had settled at 0.508 V, but it moved by
1.06 mV between the last two 0.5 ns windows of the 4.5 ns run, over the
deck's limit of 1 mV. The bands next to it moved by 0.62 and 0.45 mV, and no
run of the first DAC had moved by more than 0.37 mV. The deck now runs to
5.5 ns, where the swing of the same run moved by -0.76 mV and the start-up
time was 1.45 ns. The cause of the slow movement was not traced.

21 DAC current falling at the slow corners
==========================================

With the slow_hot and fast_cold corners added, the 5-bit DAC gave 2.83 mA
at code 0 in band 7 at slow_hot and 3.54 mA at fast_cold, in a DC run of
the DAC alone with its output held at vcc less one VBE of each corner
(outside CI, deck not kept). The weak tank got 0.80 times the strong
tank's current at the same code. The always-on switches of the output legs
have their gates at vddl, which at 1.14 V and 105 C left them in saturation
and the legs with 0.42 V of drain voltage, against 0.64 V across the
reference diode, so the legs copied low. The reference legs and the PMOS
mirror see drain voltages that follow vcc, and they add the rest. The
reference diode now takes a replica of 28 unit switches in its drain, with
its gate at vddl, which brought the ratio to 0.84. Reference devices of
0.5 to 1 um moved it to 0.87 at most and slowed the gate line, so they were
not kept.

22 Range switch that did not conduct
====================================

The DAC's range leg was first switched by an NMOS pass device between the
PMOS leg and the gate line, gated from vddl. The gate line sits at 0.55 to
0.66 V, which left the pass device 0.5 V of gate drive, and at the slow
corner the upper range's code 0 gave the lower range's current (DC run of
the DAC alone, outside CI, deck not kept). The switch is now a PMOS on the
leg's drain, which conducts with its gate at 0 V. Its gate is driven from
an inverter on vcc, because a high level of vddl left 0.3 V of gate drive on
the open switch, and the lower range's code 0 in band 7 at the fast corner
gave 2.97 mA against 2.91 mA with the gate at vcc.

23 Comparator late at fast_cold
===============================

With the slow_hot and fast_cold corners in the limits, ``signoff sim
signoff/lisvo.toml detstep --corner fast_cold`` gave a decision time of
2.28 ns against the detector_decision row's 2.0 ns. The same bench gave 0.74
to 1.32 ns at the other four corners (``signoff sim signoff/lisvo.toml
detstep -j 2 --corner tt,slow,fast,slow_hot``) and 1.81 ns at the ss_bcs
crossing (``signoff sim signoff/lisvo_crossing_rows.toml detstep --corner
ss_bcs``).

The deck that this run wrote, run again with its inner nodes saved (folders
not kept), showed the detector output passing the replica's 1.42 ns after the
step and settling only 10.6 mV above it, against 34.6 mV at the typical
corner. The offset bench without mismatch (``signoff sim signoff/lisvo.toml
offset --corner tt,fast_cold --samples 0``) put the trip at 396.4 mV at
fast_cold and 401.6 mV at tt, so the step's end at 0.394 V lay only 2.2 mV
under the trip. The detstep deck with one model section, the temperature or
the supplies at a time set back to typical answered in 1.01 ns with typical
HBTs, 1.59 ns with typical resistors, 1.50 ns at 27 C, 2.07 ns with typical
MOS and 2.23 ns with the typical supplies. The trip is thus lowest with
best-case HBTs and resistors on a cold die. The large swing before the step
also pulls the follower bases about 7 mV under thn. They come back through the
10 kohm bias resistors with a time constant of about 0.6 ns, and the detector
output follows them.

The comparator then took a further 0.86 ns. A DC sweep of the comparator
alone, with its inputs driven from sources, put its own trip 2.5 mV past
balance at fast_cold, 1.9 mV at tt and 6.9 mV at the fast corner. The PMOS
copy's drain sits about 0.35 V below its diode's, so at l = 0.2 um the copy
carries a few percent more than side b. decide also started from 1.46 V and
fell to the first inverter's threshold, about 0.6 V at vddl 1.26 V, on the
small difference between the copy and the half-tail reference.

The first inverter is now an sg13g2_inv_2 with a 10 kohm rhigh resistor from
its output back to decide. decide then waits near the inverter's threshold
while the two currents are close, and no current flows in the resistor at
the trip. The half-tail reference went from 7.2 to 7.4 um, which cancels
most of the copy's excess. The comparator alone now trips 0.3 mV before
balance at tt, 0.8 mV past it at fast_cold and 4.6 mV past it at the fast
corner. A PMOS pair of half the width cancelled the excess as well, but it
raised the forward bias of side b's base-collector junction at the slow
corner from 0.59 to 0.70 V, and a pair of 15 um stopped a fast_cold run of
the comparator alone with a time step too small on xqb1.

The bench now gives the figures in the following table, from ``signoff sim
signoff/lisvo.toml detstep -j 2 --corner tt,slow,fast,slow_hot,fast_cold``
and, for ss_bcs, ``signoff run signoff/lisvo_crossing_rows.toml -j 1``. The
figures before the change are those of the runs above.

=========  ===========  ===========  ===========  ===========  ============
Corner     Decide (ns)  Before (ns)  Settle (ns)  Before (ns)  Headroom (V)
=========  ===========  ===========  ===========  ===========  ============
tt         0.76         0.94         0.83         1.21         0.609
slow       0.68         0.74         0.95         1.00         0.464
fast       0.90         1.32         0.74         0.36         0.772
slow_hot   0.73         0.85         1.07         1.26         0.610
fast_cold  1.80         2.28         0.39         0.38         0.620
ss_bcs     1.63         1.81         0.35         0.35         0.481
=========  ===========  ===========  ===========  ===========  ============

The headroom moved by under 1 mV. The settling times moved because decide's
fall pulls nbias, which the hold node's tail shares, down by 10 to 15 mV, and
the hold node's last 2 mV follow nbias back. decide now falls sooner, which
shortens the settling at tt, and faster, which lengthens it at the fast
corner from 0.36 to 0.74 ns.

The trip without mismatch moved from 401.6 to 402.4 mV at tt and from 396.4
to 396.3 mV at fast_cold (the offset command above), and the offset row gave
a sigma of 2.07 mV over 30 samples (``signoff sim signoff/lisvo.toml offset
--corner tt -j 2``). ``signoff sim signoff/lisvo.toml cal --corner tt --at
band=0,7`` still calibrated to code 10 in both bands with the same
amplitudes, and the power in band 7 rose from 20.64 to 20.72 mW against the
same command on the unchanged circuit, since the resistor carries current
once the answer has settled.

24 Start code over the peak VCE limit
=====================================

The first start code of the six-bit search was the upper range's code 12,
which gave band 7 at slow_hot a loop gain near 1.25. At fast_cold in band 7
the cal bench then found a peak VCE of 1.52 V before the search left the
start code, against the vce_peak row's 1.5 V (``signoff sim
signoff/lisvo.toml cal --schematic --corner fast_cold --at band=7``, outside
CI, folder not kept). The start code is now the upper range's code 8, which
gave 1.464 V there in the CI run of commit 481abe5. The loop gain at slow_hot fell to
1.16 to 1.45, and the start-up row there stands in the list of open items.

25 Gap between the DAC's ranges
===============================

The range leg was first 2.6 times the reference mirror, so that the upper
range's code 0 sat above the lower range's code 31. The DAC bench on the
extracted core put that step at 0.85 LSB at slow_hot and 2.1 LSB at the
typical corner (``signoff sim signoff/lisvo_core.toml dac --samples 0``,
outside CI), where 2.1 LSB of current moves the amplitude by about 15 mV,
over the 12 mV that one code may move it. The search decides bit 5 at the
upper range's code 0 and then stays in one range, so a gap is a step of its
own while an overlap costs nothing but span. The leg is now 2.33 times the
mirror, and the ranges overlap by 1.2 to 2.1 LSB over the corners and by
0.44 LSB or more over 30 mismatch samples at the typical corner, which the
dac_range_overlap row holds.

26 Lowest band over 57 GHz at the calibrated code
=================================================

The bands bench first held code 32, the first trial, which the macro holds
for one clock only. At fast_cold code 32 swings the tank 0.60 V, while the
search ends on code 2 in band 7 with 0.40 V. The tank's frequency rises as
its swing falls, mostly through the pair's diffusion capacitance, which
falls with the tail current, so band 7 at code 2 sits about 0.6 GHz above
code 32. The bench now holds each band at the code that the search ends
on, from a table that ``tools/band_codes.py`` writes from the cal bench in
bands 0 and 7 and from the FSM on the model in bands 1 to 6.

The same work found the bench's integration wrong. Each ``reset`` loads the
header's options again, gear at reltol 1e-4 without KLU, so the deck's
trapezoidal option applied to none of its runs. Gear's numerical dispersion
at the 0.4 ps step read band 7 at fast_cold 0.42 GHz low, 57.31 against
57.73 GHz in a run at a 0.05 ps step. These runs were the bench's deck of
one ``signoff sim`` run, re-run by hand with a single transient at code 2,
and were not kept. The bench now sets its options after
each ``reset`` and steps at 0.2 ps, which reads 0.03 GHz low. Run with the
right integration, code 32 does not sustain oscillation at slow_hot, so the
first-trial bench had counted a decaying tank there. The band edges are now
counted from 1.1 ns, with the swing settled to 2 mV. Band 7 at its
calibrated code run by hand to 6 ns at slow_hot and to 3 ns at fast_cold
read 12 and 2 MHz over the count. The ampstep and
tailneed decks reset in the same way and were not changed, and the model and
phase-noise benches run their short transients with gear at 0.25 ps.

``signoff sim signoff/lisvo.toml bands`` at the five corners on commit
b50b9f6, and the CI run of commit ebc84f0, then gave the lowest band at
57.70 GHz at fast_cold against the band_low row's 57.0 GHz,
and the top band at 63.11 GHz at slow_hot, where the first-trial bench had
read 62.32 GHz. Three tanks were tried outside CI, in copies of commit
b50b9f6 whose folders were not kept. Each was drawn and extracted, and run
with the bands bench at slow_hot and fast_cold at the
codes of the unchanged tank and with the model bench at fast_cold. The
following table gives the results.

=======  ===========================================  =========  =========  ========  =========
Attempt  Tank                                         Lowest     Highest    Least     Model
                                                      band       band       overlap   error
=======  ===========================================  =========  =========  ========  =========
none     the tank as drawn                            57.70 GHz  63.11 GHz  29.6 %    1.09 %
1        bits 1.15 times larger, switches 1.2 times   56.39 GHz  62.71 GHz  19.0 %    not run
         wider with gates at vcc, 10.9 fF fixed
2        varactor and coupling capacitors 1.44 times  56.57 GHz  63.28 GHz  52.8 %    1.24 %
         larger, 11.4 fF fixed
3        bits 1.12 times larger with gates at vcc,    56.64 GHz  63.47 GHz  17.7 %    1.12 %
         12.4 fF fixed
=======  ===========================================  =========  =========  ========  =========

A larger bank step narrows the overlap of bands 3 and 4 at slow_hot, where
the varactor's range is least. A wider varactor keeps the overlap, but it
raises the share of the frequency that follows the amplitude. The model
takes the amplitude 12 % low at its check points at fast_cold, where the
tank swings 0.6 V, so its frequency error grew past the model_frequency
miss's 1.09 % by more than a tenth of the miss. Varactors up to twice as
wide with coupling capacitors of the same size or 1.2 times larger gave
1.16 to 1.23 %. The model's first figure of the unchanged tank is that of
the CI run of commit 481abe5. None of the three tanks was kept, and band_low
at fast_cold stands in the list of open items. The model's amplitude for
the partly switched pair comes before another tank.

The figures of this section were taken on the bank and DAC merged into one
device each of summed geometry, which section 27 found lighter than their
extraction, and at the codes found on that netlist.

27 Merged bank and DAC lighter than their extraction
====================================================

The macro's benches took the band bank and the tail DAC from
``tools/merge_devices.py``, which made each group of parallel fingers one
device with ng set to the count and w, ad, as, pd and ps summed. The kit's
sg13_lv model does not give such a device the capacitance of the fingers
that it replaces. The merge bench, set up for this, put the merged and the
extracted netlists side by side in AC at 60 GHz at slow_hot (``signoff sim
signoff/lisvo.toml merge --corner slow_hot`` on commit 2a97721). The merged
bank's differential capacitance was 26.69 fF against 28.51 fF in band 0
(6.4 % less) and 45.02 against 44.90 fF in band 7, and the merged DAC's
capacitance at the tail at code 47 in band 0 was 129.8 against 156.2 fF
(16.9 % less). Band 0's top edge at slow_hot was read about 1 GHz high, so
band_high had been taken as met.

The merge now folds the fingers that share every terminal, length, flag,
width, area and perimeter into one device with the kit's multiplier m set to
their count, each keeping one finger's geometry, with a turned finger's
drain and source areas swapped to match the first. The same bench then
gives both netlists the same capacitance to six digits at every corner in
the CI run of commit 70059ff, and three rows of the project's own hold them
within 0.5 %. The bank now has 7 devices and
the DAC 39, against 3 and 30 before and 35 and 313 in Magic's netlists.

On the folded netlists ``make model-cases`` and ``make band-codes`` were run
again, and the codes that calibration ends on moved by up to 2. The bands
bench then reads the top band at slow_hot at 61.99 GHz, band 0 at code 48,
against the band_high row's 63.0 GHz, and the lowest band at fast_cold at
57.66 GHz (``signoff sim signoff/lisvo.toml bands`` at slow_hot and
fast_cold on commit 469422b). The model's top band at slow_hot fell from
63.28 to 62.17 GHz. band_high stands in the list of open items again, after
the three attempts that it had before slow_hot was a corner, and the model's
band_high row stands beside it.

The CI run of commit 469422b then failed on the bands bench at the fast
corner, where KLU found no operating point in band 7 at code 11 and vtune
0.2 V. The default solver converged there, at 1.8 times KLU's time, and so
did KLU with gmin raised from 1e-12 to 1e-11 S, which gave the same
56.78 GHz and 0.387 V. The bench now sets that gmin after each reset, and
the CI run of commit 70059ff gave every band figure of the other corners as
before to 1 uV of swing. In that run the heavier tail also slowed the
start-up at slow_hot, where band 1 started in 3.11 ns against 2.96 ns
on the merged DAC.

28 DAC tracks under the wide-line space
=======================================

The DAC's Metal3 tracks were drawn 0.40 um wide at a 0.61 um pitch, which
left 0.21 um between lines wider than 0.39 um over runs of 3.5 to 21 um.
M3.e asks 0.24 um there, and 20 places were under it. The kit's KLayout
deck runs M3.e between Metal3 and its own wide part with shielding, so a
wide line's own edge hides its neighbour, and the deck reported none
(``run_drc.py`` on the cell in deep and flat mode).

The tracks are now 0.37 um wide at the same pitch, which keeps 0.24 um and
the cell's size. ``tools/wide_space.py`` (``make layout-rules``) runs the
wide-line space rules without shielding, and reports the 20 places on the
former tracks and none on the drawn cells (CI run of commit b0b9490, where
the DAC's wiring reads 449.5 fF).
