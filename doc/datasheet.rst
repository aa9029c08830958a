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
successive-approximation search on a 6-bit tail DAC, clocked at 250 MHz,
stops at the code that brings the tank to 0.40 V peak, so that the tank is
neither current-limited at the slow corners nor pushed toward breakdown at
the fast ones. The DAC's reference is scaled by band[2:0] with the tank's
loss. Each of its two ranges holds 32 codes of I_unit (46 + code), and the
upper range's unit is about 1.64 times the lower's, so that the 64 codes span 2.7
to 1 while one code moves the current by at most 2.2 %.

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
               | code[5:0]             | cmp
               |                 +------------+
               +-----------------|  cal_fsm   |<-- clk, rst_n, en
                                 +------------+--> done, code[5:0]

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
thp         in         vcc - 0.1 V                    replica bias, which sets the threshold with thn
band[2:0]   in         vddl CMOS                      band select, 0 is the highest band
clk         in         vddl CMOS, 250 MHz             search clock
rst_n       in         vddl CMOS                      asynchronous reset, low until both supplies
                                                      are in range
en          in         vddl CMOS, asynchronous        starts the search, low returns to code 40
done        out        vddl CMOS                      the search has ended
code[5:0]   out        vddl CMOS                      tail code, 40 from reset and while en is low
outp, outn  out        RF, 300 mVpp differential      LO into 30 fF per side
                       or more
==========  =========  =============================  ==============================================

4 Operating conditions
======================

The macro is specified over the conditions in the following table, which are
the corners of every bench. slow_hot is the weakest tank that the operating
range allows and fast_cold the strongest.

=====================  ========  ========  ========  ========  =========
Condition              tt        slow      fast      slow_hot  fast_cold
=====================  ========  ========  ========  ========  =========
MOS process            tt        ss        ff        ss        ff
Passives and HBTs      typical   worst     best      worst     best
vcc                    1.50 V    1.43 V    1.57 V    1.43 V    1.57 V
vddl                   1.20 V    1.14 V    1.26 V    1.14 V    1.26 V
Temperature            27 C      -40 C     105 C     105 C     -40 C
=====================  ========  ========  ========  ========  =========

The clock is 250 MHz, the buffer's load 30 fF per side, and the coils are
lumped models with Q = 12 at 60 GHz outside the drawn core. Five crossings of
these ranges (fast at low supplies, slow MOS with fast passives, fast MOS
with slow passives, and the supplies apart) are run outside CI and recorded
in the Crossings document.

5 Characteristics
=================

The characteristics below come from the CI run of commit 6bea7da on a clean
clone, which ran ``signoff run`` whole on each configuration of
``signoff/`` at the three corners of section 4. The source column says
whether a figure comes from transistors with the extracted core (the pair,
bank and DAC from their extracted layout, every other block from its
schematic with estimated wire loads), from transistors of schematic blocks
alone, from the real-number model, from the logic's own tools, or is an
estimate. The rows of the first table and their limits are the
specification's.

===================  ==========================  ===============  ==============  ===========  ===========
Row                  Limit                       Worst            Where           Source       Status
===================  ==========================  ===============  ==============  ===========  ===========
band_low             at most 57.0 GHz            56.10 GHz        fast            extracted    met
band_high            at least 63.0 GHz           64.50 GHz        slow            extracted    met
band_overlap         at least 20 %               41.6 %           fast            extracted    met
main_typical         0.36 to 0.44 V              0.409 V          tt, band 7      extracted    met
amplitude            0.36 to 0.44 V              0.413 V          slow, band 7    extracted    met
amplitude_stretch    0.38 to 0.42 V              0.413 V          slow, band 7    extracted    met, stretch
cal_time             at most 40 ns               32.17 ns         slow, band 7    extracted    met
vce_peak             at most 1.5 V               1.283 V          slow, band 7    extracted    met
buffer_swing         at least 300 mVpp           353.4 mVpp       slow, band 0    extracted    met
power                at most 30 mW               20.64 mW         tt, band 7      extracted    met
startup              at most 3.0 ns              1.918 ns         slow, band 7    extracted    met
offset               sigma at most 4.0 mV        2.10 mV          tt, 30 samples  schematic    met
phase_noise          at most -100 dBc/Hz         -106.1 dBc/Hz    tt, band 7      estimate     met
phase_noise_stretch  at most -106 dBc/Hz         -106.1 dBc/Hz    tt, band 7      estimate     met, stretch
model_frequency      at most 1 %                 0.49 %           fast            model        met
logic_bench          no failed check             0 of 8673        three sets      logic        met
logic_reset          no unknown output           0                three sets      logic        met
logic_setup          slack at least 0 ns         0.098 ns         slow Liberty    flow         met
logic_hold           slack at least 0 ns         0.054 ns         fast Liberty    flow         met
logic_routing        no violation                0                                flow         met
===================  ==========================  ===============  ==============  ===========  ===========

The project's own rows guard findings of the design review and the drawn
core. They are listed in the following table, with the core's rows from its
own configuration on Magic's extraction of each cell, and the two rows kept
from the crossing of slow MOS with best-case passives.

========================  ========================  ==============  ===============  ===========  ===========
Row                       Limit                     Worst           Where            Source       Status
========================  ========================  ==============  ===============  ===========  ===========
detector_headroom         at least 0.4 V            0.464 V         slow             schematic    met
detector_settle           at most 2.5 ns            1.215 ns        tt               schematic    met
detector_decision         at most 2.0 ns            1.319 ns        fast             schematic    met
gate_line                 at most 0.5 ns            0.156 ns        fast, band 0     extracted    met
code_step_band0           at most 12 mV             10.1 mV         fast             extracted    met
code_step_band7           at most 12 mV             11.4 mV         fast             extracted    met
code0_amplitude           at most 0.40 V            0.331 V         fast             extracted    met
code0_amplitude_band7     at most 0.40 V            0.374 V         fast             extracted    met
code31_amplitude_band0    at least 0.40 V           0.459 V         slow             extracted    met
code31_amplitude_band7    at least 0.40 V           0.435 V         slow             extracted    met
model_band_low            at most 57.0 GHz          56.14 GHz       fast             model        met
model_band_high           at least 63.0 GHz         64.85 GHz       slow             model        met
model_band_overlap        at least 20 %             39.2 %          slow             model        met
pair_conductance          at least 5.0 mS           5.56 mS         fast             extracted    met
bank_q                    at least 3.0              3.64            slow             extracted    met
bank_steps                at most 10 %              5.17 %          slow             extracted    met
dac_dnl                   at most 0.5 LSB           0.256 LSB       tt, 30 samples   extracted    met
detector_decision_ss_bcs  at most 2.0 ns            1.805 ns        ss_bcs           schematic    met
detector_settle_ss_bcs    at most 2.5 ns            0.346 ns        ss_bcs           schematic    met
========================  ========================  ==============  ===============  ===========  ===========

The phase noise of the same run is -107.1 and -106.1 dBc/Hz at the typical
corner in bands 0 and 7, -109.3 and -108.5 dBc/Hz at the slow corner and
-107.4 and -108.9 dBc/Hz at the fast corner. The FSM draws about 0.23 mW
from vddl at the slow corner by the flow's power report (``make flow``,
default switching activity). The power row does not hold it, because the
co-simulated FSM draws no current, and with it the typical total is about
20.9 mW.

Four faults, each a slip that a designer could make, are planted in copies
of the project by the sign-off run, and each fails its row. They are listed
in the following table.

==========================================  ====================================  ====================
Patch                                       Slip                                  Row that fails
==========================================  ====================================  ====================
``tests/faults/detector_tail.patch``        hold-node tail drawn a tenth wide     detector_settle
``tests/faults/varactor_width.patch``       varactor given one finger's width     model_band_overlap
``tests/faults/bank_bit2_size.patch``       bit 2 drawn with bit 1's capacitor    LVS of band_bank
``tests/faults/fsm_decision_sense.patch``   comparator's sense swapped in FSM     logic_bench
==========================================  ====================================  ====================

6 Calibration
=============

6.1 Sequence
------------

rst_n holds the code at 40, the upper range's code 8, and the core starts
there from the supply ramp. It is the strongest tail current that keeps the
pair's peak VCE under 1.5 V at fast_cold. A rising en passes two
synchroniser stages, and the edge that leaves idle applies the first trial,
code 32, a clock before the first decision, so that the detector follows
the step down. Six decisions follow, bit 5 first. At each decision the bit
under test is cleared when cmp is high, so the search ends on the highest
code whose amplitude lies at or under the comparator's trip. Bit 5 is
decided at the upper range's code 0, and the search then stays in one
range. The ranges overlap by 1.2 to 2.1 LSB, so no current between them is
out of reach. done rises with the final code, and both are held until en
falls. The third clock after en falls returns the code to 40.

6.2 Timing
----------

The timing of the search is given in the following table. The answer time
is the detector_decision row's worst, and en to done spans the six cal runs
of section 5, against a limit of 40 ns.

=============================================  ==========  ==========
Quantity                                       Min         Max
=============================================  ==========  ==========
Clock period                                   4 ns        4 ns
en to the first decision                       12 ns       16 ns
Code change to the comparator's answer                     1.32 ns
en to done, on transistors                     32.11 ns    32.17 ns
en falling to code 40                          8 ns        12 ns
=============================================  ==========  ==========

The calibration transient below is the cal bench at the typical corner in
band 7 of the CI run of section 5, drawn by ``tools/plot_calibration.py``
from the run folder named under the plot. The tank starts at 0.46 V at code 16, and the search settles at
code 10 and 0.41 V.

.. image:: calibration.png

7 Tuning
========

Each band tunes over vtune 0.2 to 1.2 V, and the bands of the CI run of
section 5 are drawn at code 16 below for the three corners by
``tools/plot_bands.py``.
The real-number model gives each band's whole tuning curve, and its
coverage is listed in the Real-number model document, section 4.

.. image:: bands.png

8 Phase noise
=============

The phase noise at 10 MHz offset is an estimate, because ngspice has no
periodic noise analysis. It combines an impulse-sensitivity function from
transient kicks with .noise densities at the operating point, and adds the
frequency modulation of the tail, the varactor gates and vtune (Phase noise
estimate, section 1). The share of each source in the worst run of the CI run
of section 5 is plotted below by ``tools/plot_phase_noise.py``. The tail current's frequency
modulation is the largest share, followed by the varactor's gate resistors,
the pair's base resistances and the tail's own noise through the ISF.

.. image:: phase_noise_shares.png

The shares of the worst run, -106.1 dBc/Hz at the typical corner in band 7,
are grouped in the following table.

==========================================  =========  ==========================
Source                                      Share      Path
==========================================  =========  ==========================
Tail current at 10 MHz (fm_tail)            49.3 %     frequency modulation
Varactor gate resistors (fm_gate1, 2)       11.7 %     frequency modulation
Pair base resistances (rb_q1, rb_q2)        11.4 %     ISF
Tail current near 2 f0 (tail)               10.3 %     ISF
Pair collector shot noise (ic_q1, ic_q2)    6.0 %      ISF
Coils                                       5.8 %      ISF
Band bank                                   2.8 %      ISF
Varactor channel                            1.3 %      ISF
vtune source (fm_vtune)                     0.6 %      frequency modulation
Pair rest, buffer, other blocks             0.8 %      ISF
==========================================  =========  ==========================

The tail current's noise at 10 MHz moves the frequency through the pair's
capacitance, which changes with the tail current by 0.25 GHz/mA in that
run.

9 Layout
========

The pair, the band bank and the tail DAC are drawn from the kit's PCells by
``layout/draw_core.py``, which also draws the picture below. The pair is
symmetric about the tank's axis, the bank is mirrored side for side, and the
DAC's units form a common-centroid array with dummies. The cells measure
23.60 by 7.68 um (pair), 16.96 by 35.44 um (bank) and 47.29 by 53.87 um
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
reasons and attempts. None of them is a row that the sign-off corners miss,
and ci_time is CI's own run time.
The crossings lie outside the three corners of section 4, and the Crossings
document, section 5, records the attempts.

=========================  ===============================  ==============================
Item                       Best figure                      State
=========================  ===============================  ==============================
crossing_slow_hot          band 0 at 0.355 V on code 31;    out of reach after three
                           band 7 no start at code 16;      attempts; band 7 needs more
                           top band 62.53 GHz               than 2.3 times the fast
                                                            corner's current at 105 C
crossing_ss_bcs_band_low   lowest band 58.02 GHz against    missed after three attempts;
                           57.0 GHz                         the larger tank that met it
                                                            in a schematic study read
                                                            band 7 low
crossing_ff_wcs_code_step  13.1 mV in band 0 and 17.3 mV    missed after two attempts
                           in band 7 against 12 mV, at
                           codes 0 to 1
extraction_resistor_body   0.47 fF a resistor body left     the sign-off tool's extraction
                           off the resistors' terminals
ci_time                    30.0 minutes for .ci/run,        second attempt; the same work
                           23.7 in the run before           took 23.7 and 30.0 minutes
=========================  ===============================  ==============================

At slow_hot (ss, 1.43 V, 105 C, worst-case passives and HBTs) the macro
does not reach the amplitude row in band 0 and does not start in band 7 at
the search's first code, so the macro is not specified there. At ff_wcs (ff, 1.57 V, 105 C, worst-case
passives and HBTs) calibration ends at code 25 in band 0, where one code
moves the amplitude by about 7 mV, and the large steps lie at codes where
the tank barely oscillates.

Sign-off calibrates bands 0 and 7 on transistors. On the model at the slow
corner, band 3 ends at codes 26 to 31 over 1000 offset draws, nearer the end
of the range than bands 0 and 7, and still within 5 % of 0.40 V (Real-number
model document, section 5).
