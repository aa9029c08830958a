.. ----------------------------------------------------------------------------
.. cal_fsm.rst   calibration FSM and its logic interface
.. ----------------------------------------------------------------------------

=======================
Calibration FSM
=======================

1 Design
========

``cal_fsm`` sets the 5-bit tail code of the core by successive approximation
on the comparator output ``cmp``, which is high while the tank amplitude is
above the threshold. It runs from the 250 MHz bench clock and holds 15
flip-flops. Reset (``rst_n`` low) is asynchronous and sets the code to 10000
with ``done`` low, so every output is defined from reset on. The core
oscillates at this first code from power-up, and the code stays there while
``en`` is low.

``en`` has no phase relation to the clock, so it passes a two-stage
synchroniser before it reaches the state register. The two stages and the
clock that leaves idle also give the core, the peak detector and the
comparator time to settle at the first code. Start-up, detector and comparator
need up to 6.5 ns after the supply ramp, and the first decision comes 12 ns or
more after ``en``.

``cmp`` is sampled without a synchroniser, because each decision has one
clock. Only the flip-flop of the bit under test depends on it, so a comparator
that is still moving at the clock edge ends the search on one of the two codes
next to the threshold.

2 Ports
=======

The ports of ``cal_fsm`` are listed in the following table. ``cal_logic``
carries the same signals on its pins, with ``code`` split into ``code0`` to
``code4``.

======== ========= ===== =====================================================
Port     Direction Width Function
======== ========= ===== =====================================================
clk      input     1     250 MHz clock, rising edge active
rst_n    input     1     asynchronous reset, active low
en       input     1     calibration enable, asynchronous to ``clk``
cmp      input     1     high while the tank amplitude is above the threshold
code     output    5     tail code, 10000 from reset and in idle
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
E0   first synchroniser stage takes ``en``                   10000
E1   second synchroniser stage asserts                       10000
E2   idle is left, the core settles at the first code        10000
E3   decision on bit 4, bit 3 set as trial                   01000
E4   decision on bit 3, bit 2 set as trial                   01100
E5   decision on bit 2, bit 1 set as trial                   01110
E6   decision on bit 1, bit 0 set as trial                   01101
E7   decision on bit 0, ``done`` asserted                    01101
==== ======================================================= ================

At each decision the trial bit is cleared if ``cmp`` is high and kept if it is
low. When ``cmp`` is high for every code above N, the search ends on N. The
code and ``done`` are then held until ``en`` falls. The third clock edge after
``en`` falls returns the FSM to idle with the code at 10000 and ``done`` low,
and a later ``en`` starts a new search. ``en`` falling during a search aborts
it in the same way.

4 Timing
========

The timing of the sequence is given in the following table. Calibration must
end within 40 ns of ``en``, and the design budget from ``en`` to ``done`` is
36 ns.

=============================================== ======= ======= ====
Quantity                                        Min     Max     Unit
=============================================== ======= ======= ====
Clock period                                    4       4       ns
``en`` to first decision                        12      16      ns
Decision to next decision                       4       4       ns
``en`` to ``done``, RTL                         28      32      ns
``en`` to ``done``, co-simulation, latest phase         32.40   ns
Clock pin to output pins, typical                       0.50    ns
``en`` falling to idle code                     8       12      ns
=============================================== ======= ======= ====

Each code step must settle through the DAC, the hold node and the comparator
within one clock, less the 0.50 ns from the clock pin to the code pins. The
largest step, eight codes after the first decision, is the one that sets the
detector's decay time.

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
code drivers           ``sg13g2_buf_4``      DAC switch gates and wire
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
It runs every target code from 0 to 31, with ``en`` placed at sixteen phases
of the clock in turn. It checks the final code, ``done`` within 36 ns, the
first decision 12 ns or more after ``en``, the held result and the return to
idle, and it aborts one search with ``en`` and another with a reset. A reset test
fails on any unknown output, with ``en`` unknown and no clock edge yet, and a
monitor checks the outputs at every clock after reset.

The logic bench of the macro's sign-off (``benches/logic_bench.sv``, run by
``benches/logic.py``) places the FSM on the real-number model instead, with
the parameter sets that the model bench wrote at the three corners. It runs
every band at vtune 0.2, 0.7 and 1.2 V, with comparator offsets of -12 to
12 mV and ``en`` at three clock phases, and checks the final code against the
code that the model's amplitudes give (or its neighbour where the trip lies
within 1 mV of a code), ``done`` within 40 ns of ``en``, the held result and
the return to idle. It prints the failed checks and the outputs found
unknown at any clock edge after the first reset as logic.failures and
logic.x_outputs. The planted logic fault ``tests/faults/fsm_decision_sense.patch``
swaps the comparator's sense, and the bench then fails 1083 of its 8673
checks.

``benches/flow.py`` runs the FSM through the stock OpenROAD flow of
ihp-sg13g2 at 250 MHz (``flow/``), with synthesis through read_slang, and
times the routed netlist with OpenSTA once at the slow and once at the fast
Liberty corner with a 5 % derate, on the flow's extracted parasitics. It
prints the worst setup and hold slack and the violations left after detailed
routing.

The co-simulation deck ``tests/cases/cosim/cal_logic_cosim.sp`` drives
``cal_logic`` at the typical corner with a 50 ohm clock, reset and enable, and
with a comparator that reads high above code 13 through a 0.4 ns amplitude
lag. ``en`` rises 0.1 ns after a clock edge, the latest phase. The deck fails
on a wrong code, an idle code other than 10000, an output away from its rail,
or ``done`` missing or later than 36 ns after ``en``.

The commands and their results are listed in the following table.

======================= =====================================================
Command                 Result
======================= =====================================================
``make rtl``            ``build/rtl/cal_fsm.vvp``
``make test-rtl``       210 passed, 0 failed, ``done`` at most 31.95 ns
``make test-cosim``     code 13, ``done`` 32.40 ns after ``en``
``make synth-check``    15 flip-flops and 32 gates, no problems
``make flow``           setup slack 0.098 ns (slow), hold slack 0.054 ns
                        (fast), no routing violation, 48 cells on a
                        63.4 um square die
======================= =====================================================
