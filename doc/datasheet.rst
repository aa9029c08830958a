.. ----------------------------------------------------------------------------
.. datasheet.rst   LISVO 60 GHz self-calibrating LC VCO
.. ----------------------------------------------------------------------------

=============================================
LISVO 60 GHz self-calibrating LC VCO
=============================================

1 Description
=============

LISVO is a 60 GHz LC VCO hard macro for the LO path of a short-range
transceiver on IHP SG13G2. It covers 57 to 63 GHz in eight bands with a
varactor over each, and it sets its own tail current at start-up. A
successive-approximation search on a 5-bit tail DAC, clocked at 250 MHz,
stops at the code that brings the tank to 0.40 V peak, so that the tank is
neither current-limited at the slow corner nor pushed toward breakdown at
the fast one.

The core is an npn13G2 cross-coupled pair whose bases are fed from an
inductive divider on the tank coils, at k_f = 0.28 of the collector swing.
The tank holds a 3-bit cap_cmim band bank with sg13_lv switches and an
AC-coupled sg13_lv MOS varactor. An emitter-follower peak detector with a
matched replica and an npn comparator report the amplitude to the FSM, and
an emitter-follower buffer drives 30 fF per side.

2 Block diagram
===============

The blocks and the signals between them are drawn below. Every analog block
is a transistor-level SPICE subcircuit, and the pair, the bank and the DAC
are drawn and extracted.

::

             vtune       band[2:0]                          vcc
               |             |                               |
          +----------+  +-----------+                   +---------+
          | varactor |  | band_bank |<-- core_drivers --| coils   |
          +----------+  +-----------+        ^          | k_f=0.28|
               |             |               |          +---------+
     c1, c2 ===+=============+=========+=====|============+   | b1, b2
               |                       |     |                |
          +-----------+          +-----------+           +--------+
          | core_pair |          | peak_det. |           | buffer |--> outp, outn
          +-----------+          | + replica |           +--------+
               | tail            +-----------+
          +----------+                 | thn, thp
          | tail_dac |<-- iref   +------------+
          +----------+           | comparator |
               ^                 +------------+
               | code[4:0]             | cmp
               |                 +------------+
               +-----------------|  cal_fsm   |<-- clk, rst_n, en
                                 +------------+--> done, code[4:0]

3 Pins
======

The pins of ``lisvo_top`` and their levels are listed in the following
table.

==========  =========  =============================  ==============================================
Pin         Direction  Level                          Function
==========  =========  =============================  ==============================================
vcc, gnd    supply     1.43 to 1.57 V                 analog supply
vddl        supply     1.14 to 1.26 V                 logic, switch drivers, comparator output
iref        in         100 uA into the macro          tail and detector reference
vtune       in         0.2 to 1.2 V                   varactor control
thn         in         vcc - 0.427 V                  detector follower bias
thp         in         vcc - 0.1 V                    replica bias; thp - thn sets the threshold
band[2:0]   in         vddl CMOS                      band select, 0 is the highest band
clk         in         vddl CMOS, 250 MHz             search clock
rst_n       in         vddl CMOS                      asynchronous reset, low until both supplies
                                                      are in range
en          in         vddl CMOS, asynchronous        starts the search; low returns to code 16
done        out        vddl CMOS                      the search has ended
code[4:0]   out        vddl CMOS                      tail code, 16 from reset and while en is low
outp, outn  out        RF, 300 mVpp differential      LO into 30 fF per side
==========  =========  =============================  ==============================================

4 Operating conditions
======================

The macro is specified over the conditions in the following table, which are
the corners of every bench.

=====================  ==================  ==================  ==================
Condition              Slow corner         Typical corner      Fast corner
=====================  ==================  ==================  ==================
MOS process            ss                  tt                  ff
Passives and HBTs      worst case          typical             best case
vcc                    1.43 V              1.50 V              1.57 V
vddl                   1.14 V              1.20 V              1.26 V
Temperature            -40 C               27 C                105 C
=====================  ==================  ==================  ==================

The clock is 250 MHz, the buffer's load 30 fF per side, and the coils are
lumped models with Q = 12 at 60 GHz outside the drawn core. Six crossings of
these ranges (slow and hot, fast at low supplies, slow MOS with fast
passives, fast MOS with slow passives, and the supplies apart) are run
outside CI and recorded in the Crossings document.

5 Characteristics
=================

RESULTS

6 Calibration
=============

6.1 Sequence
------------

rst_n holds the code at 16, the first code of the search, and the core
oscillates there from the supply ramp. A rising en passes two synchroniser
stages, the FSM then waits one clock for the detector to settle at code 16,
and five decisions follow, bit 4 first. At each decision the bit under test
is cleared when cmp is high, so the search ends on the highest code whose
amplitude lies at or under the comparator's trip. done rises with the final
code, and both are held until en falls. The third clock after en falls
returns the code to 16.

6.2 Timing
----------

The timing of the search is given in the following table. The worst
transistor figure is the cal_time row of section 5.

=============================================  ==========  ==========
Quantity                                       Min         Max
=============================================  ==========  ==========
Clock period                                   4 ns        4 ns
en to the first decision                       12 ns       16 ns
Code change to the comparator's answer                     2.0 ns
en to done, on the model, any clock phase                  30.9 ns
en to done, on transistors                                 40 ns
en falling to code 16                          8 ns        12 ns
=============================================  ==========  ==========

The calibration transient below is the cal bench at the typical corner in
band 7, drawn by ``tools/plot_calibration.py`` from the run named under the
plot. The tank starts at 0.50 V at code 16, and the search settles at
code 9 and 0.40 V.

.. image:: calibration.png

7 Tuning
========

Each band tunes over vtune 0.2 to 1.2 V, and the bands are drawn at code 16
below for the three corners by ``tools/plot_bands.py`` (README, section 3).
The real-number model gives each band's whole tuning curve, and its
coverage is listed in the Real-number model document, section 4.

.. image:: bands.png

8 Phase noise
=============

The phase noise at 10 MHz offset is an estimate, because ngspice has no
periodic noise analysis. It combines an impulse-sensitivity function from
transient kicks with .noise densities at the operating point, and adds the
frequency modulation of the tail, the varactor gates and vtune (Phase noise
estimate, section 1). The share of each source in the worst run is plotted
below by ``tools/plot_phase_noise.py``. The tail current's frequency
modulation is the largest share, followed by the tail's own noise through
the ISF, the pair's base resistances and the coils.

.. image:: phase_noise_shares.png

9 Layout
========

The pair, the band bank and the tail DAC are drawn from the kit's PCells by
``layout/draw_core.py``, which also draws the picture below. The pair is
symmetric about the tank's axis, the bank is mirrored side for side, and the
DAC's units form a common-centroid array with dummies. The cells measure
23.60 by 7.68 um (pair), 16.96 by 35.44 um (bank) and 45.25 by 49.55 um
(DAC), and each is DRC clean and matches its schematic in LVS (Drawn core
document, section 2). The coils, the detector, the comparator, the buffer
and the logic are not drawn.

.. image:: core_layout.png

10 Real-number model
====================

``rtl/lisvo_model.sv`` gives frequency and amplitude from band, code and
vtune, and drives the FSM's cmp input. The model bench makes its parameters
at each corner from block simulations of the coils, the bank, the varactor,
the DAC and the detector with the comparator, fits the rest of the tank at
two transistor runs of the macro, and checks the frequency at four other
points. The self-checking logic bench runs the FSM on the model over every
band, three vtunes, five comparator offsets and three clock phases with
each corner's parameter set. The equations, parameters and records are in
the Real-number model document.

11 Limits and open items
========================

The items below are not met and stand in ``signoff/pending`` with their
reasons. None of them is yet backed by three recorded attempts, so the macro
is not released.

=========================  ===============================  ==============================
Item                       Best figure                      State
=========================  ===============================  ==============================
code_step_band0            19.8 mV against 12 mV, fast      first attempt; a DAC with finer
                                                            steps at its low end is next
code_step_band7            21.0 mV against 12 mV, fast      first attempt, as above
crossing_slow_hot          no start at code 16 in band 7;   a tail reference that rises
                           0.355 V at code 31 in band 0;    with temperature and a wider
                           top band 62.53 GHz               tuning span, not built
crossing_ss_bcs_band_low   lowest band 58.07 GHz against    larger bank steps, not built
                           57.0 GHz
extraction_resistor_body   0.47 fF a resistor body left     the sign-off tool's extraction
                           off the resistors' terminals
=========================  ===============================  ==============================

The code-step rows are the project's own and bound one code's step of the
tank amplitude. The calibrated amplitude itself stays within 5 % of 0.40 V on
transistors at the three corners (section 5), and on the model within 10 %
in every offset draw at the corners (Real-number model document, section 5).
The two crossings lie outside the three corners of section 4, and the
Crossings document gives their runs.
