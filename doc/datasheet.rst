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
varactor over each at the tt, slow and fast corners. At fast_cold the
lowest band stops at 57.66 GHz, and at slow_hot the top band at 61.99 GHz.
It sets its own tail current at start-up. A successive-approximation search on a 6-bit tail DAC, clocked at 250 MHz,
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
iref        in         100 uA into the macro          tail and detector reference, noiseless in
                                                      the phase-noise figures (section 8)
vtune       in         0.2 to 1.2 V, held at          varactor control
                       0.7 V during calibration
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

The characteristics below come from the CI run of commit b0b9490 on a clean
clone, which ran ``signoff run`` whole on each configuration of
``signoff/`` at the five corners of section 4. The source column says
whether a figure comes from transistors with the extracted core (the pair,
bank and DAC from their extracted layout, every other block from its
schematic with estimated wire loads), from transistors of schematic blocks
alone, from the real-number model, from the logic's own tools, or is an
estimate. Each row gives its worst value over the corners and bands it is
run at. The rows of the first table and their limits are the
specification's.

.. list-table::
   :header-rows: 1
   :widths: 22 20 14 18 14 12

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Status
   * - band_low
     - at most 57 GHz
     - 57.66 GHz
     - fast_cold
     - extracted
     - missed, listed
   * - band_high
     - at least 63 GHz
     - 61.99 GHz
     - slow_hot
     - extracted
     - missed, listed
   * - band_overlap
     - at least 20 %
     - 37.70 %
     - slow_hot
     - extracted
     - met
   * - main_typical
     - 0.36 to 0.44 V
     - 0.410 V
     - tt, band 7
     - extracted
     - met
   * - amplitude
     - 0.36 to 0.44 V
     - 0.417 V
     - fast_cold, band 7
     - extracted
     - met
   * - cal_time
     - at most 40 ns
     - 36.17 ns
     - slow_hot, band 0
     - extracted
     - met
   * - vce_peak
     - at most 1.5 V
     - 1.470 V
     - fast_cold, band 7
     - extracted
     - met
   * - buffer_swing
     - at least 300 mV
     - 330.7 mV
     - slow_hot, band 0
     - extracted
     - met
   * - power
     - at most 30 mW
     - 19.83 mW
     - tt, band 7
     - extracted
     - met
   * - startup
     - at most 3 ns
     - none, swing still moving at 5.5 ns
     - slow_hot, band 7
     - extracted
     - missed, listed
   * - offset
     - at most 4 mV
     - 2.073 mV
     - tt, sigma of 30 samples
     - schematic
     - met
   * - phase_noise
     - at most -100 dBc/Hz
     - -101.6 dBc/Hz
     - slow_hot, band 7
     - extracted, estimate
     - met
   * - model_frequency
     - at most 1 %
     - 1.004 %
     - fast_cold
     - model
     - missed, listed
   * - logic_bench
     - at most 0
     - 0
     - tt
     - Icarus
     - met
   * - logic_reset
     - at most 0
     - 0
     - tt
     - Icarus
     - met
   * - logic_setup
     - at least 0 ns
     - 0.0554 ns
     - tt
     - OpenROAD
     - met
   * - logic_hold
     - at least 0 ns
     - 0.0697 ns
     - tt
     - OpenROAD
     - met
   * - logic_routing
     - at most 0
     - 0
     - tt
     - OpenROAD
     - met
   * - amplitude_stretch
     - 0.38 to 0.42 V
     - 0.417 V
     - fast_cold, band 7
     - extracted
     - stretch, met
   * - phase_noise_stretch
     - at most -106 dBc/Hz
     - -101.6 dBc/Hz
     - slow_hot, band 7
     - extracted, estimate
     - stretch, missed

The project's own rows guard findings of the design review and the drawn
core. They are listed in the following table, with the core's rows from its
own configuration on Magic's extraction of each cell, and the two rows kept
from the crossing of slow MOS with best-case passives.

.. list-table::
   :header-rows: 1
   :widths: 22 20 14 18 14 12

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Status
   * - detector_headroom
     - at least 0.4 V
     - 0.464 V
     - slow
     - schematic
     - met
   * - detector_settle
     - at most 2.5 ns
     - 1.067 ns
     - slow_hot
     - schematic
     - met
   * - detector_decision
     - at most 2 ns
     - 1.805 ns
     - fast_cold
     - schematic
     - met
   * - gate_line
     - at most 0.5 ns
     - 0.476 ns
     - slow_hot, band 0
     - extracted
     - met
   * - code_step_band0
     - at most 12 mV
     - 10.42 mV
     - slow_hot, band 0
     - extracted
     - met
   * - code_step_band7
     - at most 12 mV
     - 16.84 mV
     - slow_hot, band 7
     - extracted
     - missed, listed
   * - code0_amplitude
     - at most 0.4 V
     - 0.342 V
     - fast_cold, band 0
     - extracted
     - met
   * - code0_amplitude_band7
     - at most 0.4 V
     - 0.399 V
     - fast_cold, band 7
     - extracted
     - met
   * - code63_amplitude_band0
     - at least 0.4 V
     - 0.466 V
     - slow_hot, band 0
     - extracted
     - met
   * - code63_amplitude_band7
     - at least 0.4 V
     - 0.426 V
     - slow_hot, band 7
     - extracted
     - met
   * - code_step_band3
     - at most 12 mV
     - 12.87 mV
     - slow_hot, band 3
     - extracted
     - missed, listed
   * - code0_amplitude_band3
     - at most 0.4 V
     - 0.367 V
     - fast_cold, band 3
     - extracted
     - met
   * - code63_amplitude_band3
     - at least 0.4 V
     - 0.446 V
     - slow_hot, band 3
     - extracted
     - met
   * - vce_least_slow_hot
     - at least 0.3 V
     - 0.350 V
     - slow_hot, band 0
     - extracted
     - met
   * - first_code_gain_band0
     - at least 2
     - 1.436
     - slow_hot, band 0
     - extracted
     - missed, listed
   * - first_code_gain_band3
     - at least 2
     - 1.265
     - slow_hot, band 3
     - extracted
     - missed, listed
   * - first_code_gain_band7
     - at least 2
     - 1.166
     - slow_hot, band 7
     - extracted
     - missed, listed
   * - model_band_low
     - at most 57 GHz
     - 56.02 GHz
     - fast_cold
     - model
     - met
   * - model_band_high
     - at least 63 GHz
     - 62.17 GHz
     - slow_hot
     - model
     - missed, listed
   * - model_band_overlap
     - at least 20 %
     - 42.41 %
     - slow_hot
     - model
     - met
   * - merged_bank_band0
     - at most 0.5 %
     - 0 %
     - every corner
     - extracted
     - met
   * - merged_bank_band7
     - at most 0.5 %
     - 0 %
     - every corner
     - extracted
     - met
   * - merged_dac_tail
     - at most 0.5 %
     - 0 %
     - every corner
     - extracted
     - met
   * - pair_conductance
     - at least 5 mS
     - 4.223 mS
     - slow_hot
     - extracted
     - missed, listed
   * - bank_q
     - at least 3
     - 2.928
     - slow_hot
     - extracted
     - missed, listed
   * - bank_steps
     - at most 10 %
     - 5.830 %
     - slow_hot
     - extracted
     - met
   * - dac_dnl
     - at most 0.5 LSB
     - 0.261 LSB
     - tt sample 30
     - extracted
     - met
   * - dac_range_overlap
     - at least 0 LSB
     - 0.443 LSB
     - tt sample 26
     - extracted
     - met
   * - detector_decision_ss_bcs
     - at most 2 ns
     - 1.626 ns
     - ss_bcs
     - schematic
     - met
   * - detector_settle_ss_bcs
     - at most 2.5 ns
     - 0.347 ns
     - ss_bcs
     - schematic
     - met

A row that misses at some corners is held at the others by a row of the
project's own on the same figure and limit (``signoff/lisvo.toml``,
section Rows held where they are met), so those corners still gate.

The phase noise of the same run is -108.2 and -106.2 dBc/Hz at tt, -109.7 and -108.8 dBc/Hz at slow, -107.7 and -109.1 dBc/Hz at fast, -104.8 and -101.6 dBc/Hz at slow_hot, -108.9 and -108.4 dBc/Hz at fast_cold, in bands 0 and 7. The FSM draws about 0.23 mW from vddl at the slow corner by the flow's
power report (``make flow``, default switching activity). The power row does
not hold it, because the co-simulated FSM draws no current.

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

The search is run with vtune held at 0.7 V. A code found with vtune at one
end of its range does not hold the amplitude row at the other end. The code
sets the amplitude at the die temperature at which the search ran, so the
search is run again, en low and then high, after the die temperature has
moved. A code found at -40 C and held at 105 C leaves the amplitude and the
buffer swing under their rows.

6.2 Timing
----------

The timing of the search is given in the following table. The answer time
is the detector_decision row's worst, and en to done spans the ten cal runs
of section 5, against a limit of 40 ns.

=============================================  ==========  ==========
Quantity                                       Min         Max
=============================================  ==========  ==========
Clock period                                   4 ns        4 ns
en to the first decision                       12 ns       16 ns
Code change to the comparator's answer                     1.81 ns
en to done, on transistors                     36.11 ns    36.17 ns
en falling to code 40                          8 ns        12 ns
=============================================  ==========  ==========

The calibration transient below is the cal bench at the typical corner in
band 7 of the CI run of section 5, drawn by ``tools/plot_calibration.py``
from the run folder named under the plot. The tank starts at the first code, 40, and the search settles at code 21 and 0.410 V.

.. image:: calibration.png

7 Tuning
========

Each band tunes over vtune 0.2 to 1.2 V. The bands of the CI run of section
5 are drawn below for the five corners by ``tools/plot_bands.py``, each band
at the code that calibration ends on at that corner, the cal bench's in
bands 0 and 7 and that of the FSM on the model in bands 1 to 6. The tank's
frequency rises as its swing falls, so a band is taken at its calibrated
swing. At fast_cold band 7 reaches down to 57.66 GHz only, against the
band_low row's 57.0 GHz, and at slow_hot band 0 reaches up to 61.99 GHz
only, against the band_high row's 63.0 GHz. Both rows stand in the open
items (section 11).
Code 32, the search's first trial, swings the tank further and lowers the
band, but it is held for one clock only.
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
of section 5 is plotted below by ``tools/plot_phase_noise.py``.

.. image:: phase_noise_shares.png

The shares of the worst run, -101.6 dBc/Hz at slow_hot in band 7, are grouped in
the following table.

==========================================  =========  ==========================
Source                                      Share      Path
==========================================  =========  ==========================
Tail current at 10 MHz (fm_tail)            81.8 %     frequency modulation
Varactor gate resistors (fm_gate1, 2)        4.0 %     frequency modulation
Pair base resistances (rb_q1, rb_q2)         5.8 %     ISF
Tail current near 2 f0 (tail)                2.9 %     ISF
Pair collector shot noise (ic_q1, ic_q2)     2.1 %     ISF
Coils                                        1.6 %     ISF
Band bank                                    0.9 %     ISF
Varactor channel                             0.4 %     ISF
vtune source (fm_vtune)                      0.2 %     frequency modulation
Pair rest, buffer, other blocks              0.3 %     ISF
==========================================  =========  ==========================

The estimate feeds iref from an ideal 100 uA source with 200 kohm beside it,
so it takes iref as noiseless but for that resistor's 0.32 pA/rtHz. Noise on
iref at 10 MHz reaches the tail multiplied by the DAC's gain and moves the
frequency as the DAC's own noise does. In the worst run that gain, read from
the resistor's share at the tail, is 44.9, while the pair's collectors
carry 6.32 mA at the bench's operating point, 63 times the reference.

The worst estimate stays at -100 dBc/Hz for iref noise of up to 5.2 pA/rtHz
at 10 MHz. This density is worked out by the formula of the Phase noise
estimate, section 1, from the worst run's fm_tail term, -331.9 MHz/mA on
1.033e-19 A²/Hz at the tail, read from that run's bench folder. The DAC's
own noise at the tail, 321 pA/rtHz, is 7.2 pA/rtHz referred to iref.

9 Layout
========

The pair, the band bank and the tail DAC are drawn from the kit's PCells by
``layout/draw_core.py``, which also draws the picture below. The pair is
symmetric about the tank's axis, the bank is mirrored side for side, and the
DAC's units form a common-centroid array with dummies, with the range leg,
its switch and the reference diode's replica switch in its reference part.
The cells measure 23.60 by 7.68 um (pair), 16.96 by 35.44 um (bank) and
47.29 by 53.37 um (DAC). Each is clean in the kit's DRC deck and in the
project's check of the space beside wide lines, and matches its schematic
in LVS (Drawn core document, section 2). The coils, the detector, the
comparator, the buffer and the logic are not drawn.

.. image:: core_layout.png

10 Real-number model
====================

``rtl/lisvo_model.sv`` gives frequency and amplitude from band, 6-bit code
and vtune, and drives the FSM's cmp input. The model bench makes its
parameters at each corner from block simulations of the coils, the bank,
the varactor, the DAC and the detector with the comparator, fits the rest
of the tank at two transistor runs of the macro, and checks the frequency
at four other points in the DAC's upper range. The self-checking logic
bench runs the FSM on the model over every band, three vtunes, five
comparator offsets and three clock phases with each of the five corners'
parameter sets. The equations, parameters and records are in the
Real-number model document. The model's amplitude takes the pair as fully
switched, which the pair is not near the trip at slow_hot, and its
frequency error reaches 1.00 % at fast_cold, where the check points swing
0.55 to 0.65 V.

11 Limits and open items
========================

The items below are not met and stand in ``signoff/pending`` with their
figures, reasons and attempts. The rows missed at slow_hot and fast_cold
are met at the other corners, where rows of the project's own hold them.

.. list-table::
   :header-rows: 1
   :widths: 26 38 36

   * - Item
     - Best figure
     - State
   * - startup at slow_hot
     - band 0 in 2.84 ns, bands 1 to 6 in 3.08 to 4.22 ns, band 7 not
       settled in 5.5 ns
     - third attempt; the start code is held by fast_cold's peak VCE
   * - first_code_gain_band0, 3, 7
     - 1.44, 1.26 and 1.17 at slow_hot, 1.94 at slow in band 3, 1.72 at
       slow and 1.95 at tt in band 7
     - first attempt; as start-up
   * - code_step_band3, 7 at slow_hot
     - 12.9 and 16.8 mV at the upper range's codes 32 to 33, where the tank
       swings 0.14 to 0.19 V
     - first attempt
   * - band_low at fast_cold
     - 57.66 GHz at the calibrated code against 57.0 GHz
     - missed after three attempts; the model's amplitude for a partly
       switched pair comes before another tank
   * - band_high at slow_hot
     - 61.99 GHz at the calibrated code against 63.0 GHz
     - missed after three attempts; both band rows need a tuning span of
       about 1.24 where the tank has 1.21
   * - model_band_high at slow_hot
     - 62.17 GHz against 63.0 GHz
     - follows band_high
   * - model_frequency at fast_cold
     - 1.00 % against 1 %
     - third attempt at the check points; the model's amplitude for a
       partly switched pair is next
   * - pair_conductance at slow_hot
     - 4.22 mS at the first code's 4.57 mA against 5.0 mS
     - second attempt
   * - bank_q at slow_hot
     - 2.93 against 3.0
     - open
   * - crossing_ss_bcs_band_low
     - lowest band 58.02 GHz against 57.0 GHz
     - missed after three attempts
   * - crossing_ff_wcs_code_step
     - 12.4 mV in band 7 at the upper range's codes 32 to 33
     - third attempt
   * - extraction_resistor_body
     - 0.47 fF a resistor body left off the resistors' terminals
     - the sign-off tool's extraction
   * - ci_time
     - see the README's run table
     - third attempt

Calibration itself holds at every corner. At slow_hot the core starts at
the first code within 3 ns only in band 0, with a loop gain of 1.17 to
1.44, because the start code is set by fast_cold's peak VCE and the DAC
gives slow_hot 0.82 times fast_cold's current at the same code (Tail range,
section 3). The code steps over 12 mV lie at codes where the tank swings
less than 0.2 V, far from the trip.
