.. ----------------------------------------------------------------------------
.. cal_fsm.rst   calibration FSM and its logic interface
.. ----------------------------------------------------------------------------

=======================
Calibration FSM
=======================

1 Design
========

``cal_fsm`` sets the 6-bit tail code of the core by successive approximation
on the comparator output ``cmp``, which is high while the tank amplitude is
above the threshold. It runs from the 250 MHz bench clock and holds 17
flip-flops. Reset (``rst_n`` low) is asynchronous and sets the code to the
start code 101000 with ``done`` low, so every output is defined from reset on.
The core starts up at this code, the upper range's code 8, which is the
strongest tail current that keeps the pair's peak VCE under 1.5 V at the
fast_cold corner (Tail range, section 1). The code stays there while ``en``
is low.

``en`` has no phase relation to the clock, so it passes a two-stage
synchroniser before it reaches the state register. The FSM then spends one
clock in idle, and at the edge that leaves idle the first trial 100000
replaces the start code. That clock lets the peak detector follow the step
down from the start code, the largest step of the search. The detector_settle
row holds the detector to 2 mV within 2.5 ns after a 0.2 V down-step. Start-up,
detector and comparator need up to 6.5 ns after the supply ramp, and the
first decision comes 12 ns or more after ``en``.

``cmp`` is sampled without a synchroniser, because each decision has one
clock. Only the flip-flop of the bit under test depends on it, so a comparator
that is still moving at the clock edge ends the search on one of the two codes
next to the threshold.

2 Ports
=======

The ports of ``cal_fsm`` are listed in the following table. ``cal_logic``
carries the same signals on its pins, with ``code`` split into ``code0`` to
``code5``.

======== ========= ===== =====================================================
Port     Direction Width Function
======== ========= ===== =====================================================
clk      input     1     250 MHz clock, rising edge active
rst_n    input     1     asynchronous reset, active low
en       input     1     calibration enable, asynchronous to ``clk``
cmp      input     1     high while the tank amplitude is above the threshold
code     output    6     tail code, 101000 from reset and in idle
done     output    1     asserted with the final code, low in idle
======== ========= ===== =====================================================

3 Sequence
==========

The edges that follow a rising ``en`` are listed in the following table. E0 is
the first rising clock edge that samples ``en`` high, and the code column
follows a search that ends on code 13.

==== ======================================================= ================
Edge Action                                                  Code after edge
==== ======================================================= ================
E0   first synchroniser stage takes ``en``                   101000
E1   second synchroniser stage asserts                       101000
E2   idle is left, the first trial replaces the start code   100000
E3   decision on bit 5, cleared, bit 4 set as trial          010000
E4   decision on bit 4, cleared, bit 3 set as trial          001000
E5   decision on bit 3, kept, bit 2 set as trial             001100
E6   decision on bit 2, kept, bit 1 set as trial             001110
E7   decision on bit 1, cleared, bit 0 set as trial          001101
E8   decision on bit 0, kept, ``done`` asserted              001101
==== ======================================================= ================

At each decision the trial bit is cleared if ``cmp`` is high and kept if it is
low. When ``cmp`` is high for every code above N, the search ends on N. The
code and ``done`` are then held until ``en`` falls. The third clock edge after
``en`` falls returns the FSM to idle with the code at 101000 and ``done`` low,
and a later ``en`` starts a new search. ``en`` falling during a search aborts
it in the same way.

4 Timing
========

The timing of the sequence is given in the following table. Calibration must
end within 40 ns of ``en`` at the pins. The FSM's own budget from ``en`` to
``done`` is 39 ns, which is the 40 ns less 1.0 ns for the output path, and
both the RTL bench and the logic bench hold ``done`` to it.

=============================================== ======= ======= ====
Quantity                                        Min     Max     Unit
=============================================== ======= ======= ====
Clock period                                    4       4       ns
``en`` to first trial                           8       12      ns
``en`` to first decision                        12      16      ns
Decision to next decision                       4       4       ns
``en`` to ``done``, RTL                         32      36      ns
``en`` to ``done``, co-simulation, latest phase         36.40   ns
Clock pin to output pins, typical                       0.50    ns
Clock pin to DAC switch gate, slow Liberty              0.83    ns
``en`` falling to idle code                     8       12      ns
=============================================== ======= ======= ====

The output path at the kit's slow Liberty (1.08 V, 125 C) is built up in the
following table from the cells' delay tables at an input edge of 50 ps. The
longest path runs from the clock pin through the FSM and ``cal_logic`` to a
DAC switch gate in ``core_drivers``. Its 0.83 ns is rounded up to 1.0 ns for
the budget.

=============================== =============================== ==========
Stage                           Cell and load                   Delay (ns)
=============================== =============================== ==========
Clock input buffer              ``sg13g2_buf_1``, 5 fF          0.11
Flip-flop, clock to output      0.29 to 0.37 ns in the Liberty  0.37
Bridges                         1 ps in, 50 ps edge out         0.03
Code buffer in ``cal_logic``    ``sg13g2_buf_4``, 24 fF         0.16
Switch driver                   ``sg13g2_buf_4``, 24 fF, or     0.16
                                ``sg13g2_buf_8``, 48 fF
Total                                                           0.83
=============================== =============================== ==========

The margins against the budget are listed in the following table. The latest
``done`` in RTL comes at E8, 36 ns after an ``en`` that rises just after a
clock edge.

========================================== ======== ===== =======
Case                                       ``done`` Limit Margin
========================================== ======== ===== =======
RTL, ``en`` just after a clock edge        36.00 ns 39 ns 3.00 ns
RTL, ``make test-rtl`` at its latest phase 35.95 ns 39 ns 3.05 ns
Pins, ``make test-cosim``, typical corner  36.40 ns 40 ns 3.60 ns
RTL with the 1.0 ns output path            37.00 ns 40 ns 3.00 ns
========================================== ======== ===== =======

Each code step must settle through the DAC, the hold node and the comparator
within one clock, less the 0.50 ns from the clock pin to the code pins. The
largest step is the first trial's at E2, from the start code 101000 down to
100000, and the clock from E2 to E3 is given to it alone. Within the search the
largest step is sixteen codes down after the first decision.

5 Logic interface
=================

``cal_logic`` (``spice/cal_logic.spice``) places the FSM between kit standard
cells on ``vddl``. Each input passes an ``sg13g2_buf_1`` and an
``adc_bridge`` into a ``d_cosim`` instance that runs the Icarus image
``build/rtl/cal_fsm.vvp``. Each output leaves through a ``dac_bridge`` and a
kit buffer that drives the pin. The bridge and model settings are listed in
the following table.

====================== ===================== =================================
Item                   Setting               Reason
====================== ===================== =================================
adc_bridge threshold   ``vddl/2``, one level no unknown input state
adc_bridge delay       1 ps                  the input buffers carry the delay
d_cosim delay          350 ps                inside the 0.29 to 0.37 ns that
                                             the kit's Liberty gives a
                                             flip-flop, clear of the
                                             comparator's settling
dac_bridge edges       50 ps, 0 to ``vddl``  the output buffers shape the edge
code0 to code4 drivers ``sg13g2_buf_4``      DAC switch gates and wire
code5 driver           ``sg13g2_buf_8``      the leg of 32 units, about 48 fF
                                             of gate and wire, twice bit 4's
done driver            ``sg13g2_buf_2``      one port load
====================== ===================== =================================

The ``.model`` lines take ``{vddl}`` from the corner's parameter, which ngspice
evaluates in XSPICE models inside a subcircuit. The model path holds
``$ROOT``, which the sign-off tool replaces. Plain ngspice keeps it as text
and lowers the case of the path, so ``make test-cosim`` writes a copy of the
block with a relative root into ``build/cosim``.

The Icarus simulation engine can run once in a process. A second ``d_cosim``
instance, or a second transient after ``reset``, prints "This VVP simulation
has already run and can not be reused" and leaves the instance with no ports.
A missing image gives only a warning. A deck therefore runs one transient with
one ``cal_logic``, and checks that ``done`` rises.

6 Verification
==============

The testbench ``tests/rtl/tb_cal_fsm.sv`` models an amplitude that rises with
the code, reads low for 6.5 ns after ``en`` and follows each code 3.5 ns late.
It runs every target code from 0 to 63, with ``en`` placed at sixteen phases
of the clock in turn. It checks the final code, ``done`` within 39 ns, the
first trial 100000 as the first code after the start code, held a whole clock,
the first decision 12 ns or more after ``en``, the held result and the return
to the start code, and it aborts one search with ``en`` and another with a
reset. A reset test fails on any unknown output, with ``en`` unknown and no
clock edge yet, and a monitor checks the outputs at every clock after reset.

The logic bench of the macro's sign-off (``benches/logic_bench.sv``, run by
``benches/logic.py``) places the FSM on the real-number model instead, with
the parameter sets that the model bench wrote at the three corners. It runs
every band at vtune 0.2, 0.7 and 1.2 V, with comparator offsets of -12 to
12 mV and ``en`` at three clock phases, and checks the final code against the
code that the model's amplitudes give (or its neighbour where the trip lies
within 1 mV of a code), ``done`` within 39 ns of ``en``, the held result and
the return to the start code. It prints the failed checks and the outputs
found unknown at any clock edge after the first reset as logic.failures and
logic.x_outputs. The planted logic fault ``tests/faults/fsm_decision_sense.patch``
swaps the comparator's sense, and the bench then counts failed checks.

Each parameter set must hold the tail currents of all 64 codes in every band.
``benches/logic.py`` stops before the run on a set of another code count, and
the model stops on one as it reads the file, so that a set written for the
5-bit DAC is never searched in part. ``make model-cases`` writes the sets
again from the current design.

``benches/flow.py`` runs the FSM through the stock OpenROAD flow of
ihp-sg13g2 at 250 MHz (``flow/``), with synthesis through read_slang, and
times the routed netlist with OpenSTA once at the slow and once at the fast
Liberty corner with a 5 % derate, on the flow's extracted parasitics. It
prints the worst setup and hold slack and the violations left after detailed
routing.

The co-simulation deck ``tests/cases/cosim/cal_logic_cosim.sp`` drives
``cal_logic`` at the typical corner with a 50 ohm clock, reset and enable, and
with a comparator that reads high above code 13 through a 0.4 ns amplitude
lag. Code 13 clears bit 5 at the first decision, so ``code5`` leaves the
start code's high level too. ``en`` rises 0.1 ns after a clock edge, the
latest phase. The deck fails on a wrong code, an idle code other than 101000,
a first trial other than 100000 between E2 and E3, an output away from its
rail, or ``done`` missing or later than 39 ns after ``en``. The first trial
shows a swap of bits between the FSM and the pins, which the final code 13
can hide.

The commands and their results are listed in the following table.

======================= =====================================================
Command                 Result
======================= =====================================================
``make rtl``            ``build/rtl/cal_fsm.vvp``
``make test-rtl``       532 passed, 0 failed, ``done`` at most 35.95 ns
``make test-cosim``     code 13, ``done`` 36.40 ns after ``en``
``make synth-check``    17 flip-flops and 44 gates, no problems
``make flow``           setup slack 0.090 ns (slow), hold slack 0.070 ns
                        (fast), no routing violation, 99 cells besides the
                        fill (17 flip-flops, 24 repair buffers) on a
                        67.9 um square die
======================= =====================================================
