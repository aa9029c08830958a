.. ----------------------------------------------------------------------------
.. design_review.rst   plan review findings and their coverage
.. ----------------------------------------------------------------------------

=====================
Design review results
=====================

1 Findings
==========

The plan was reviewed before any design work by reviewers who had only the
specification and the plan, and again later by a second reading of the plan.
The first circuit was then reviewed by re-running its start-up and cal decks
with longer stop times and more nodes saved (rows C1 to C3). Each finding
below held when checked. Two later changes, the DAC's narrower span and the
larger tank of Design failures and their fixes, section 18, were each
reviewed in the same way with only the specification, the plan, the changed
netlists and the run figures quoted in the rows (rows D1 to D5 and T1 to
T4). The T rows were worked by hand and the larger tank was not kept. The
table gives the failing case, its severity, the fix taken into the design
and the test or run that covers it. The E rows were found by runs at the
operating range's corners, slow_hot and fast_cold, and the F rows are the
plan review's findings on the operating range, with what the runs showed.
Rows of the project's own configuration are named as ``bench.figure``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A detector follower feeding an npn pair stacked two VBE, which left the
       comparator's emitters near -0.33 V at the slow corner (1.43 V,
       -40 C), so the comparator had no current.
     - serious
     - Detector followers and replica share one hold node and tail, and their
       collectors are the comparator's loads, so one VBE remains.
     - ``detstep.tail_headroom_v`` at every corner, slow hardest, as a row of
       the project's own.
   * - R2
     - A differential-difference comparator tripped with both pairs fully
       switched, so 0.5% of tail mismatch moved the trip by 80 to 160 mV.
     - serious
     - The threshold is added at the replica's base, so the comparator
       decides at balance and full gain.
     - The offset row, 30 mismatch samples at the typical corner.
   * - R3
     - The hold node decayed by one LSB per decision, but the second decision
       steps down by eight codes, so the search ended at codes 0 to 7.
     - serious
     - The hold node settles a 0.2 V down-step to 2 mV within 2.5 ns.
     - ``detstep.settle_ns`` at every corner, fast hardest, as a row of the
       project's own, and the cal bench in band 0.
   * - R4
     - A fixed DAC span gave LSBs of 14 to 42 mV of amplitude.
     - serious
     - band[2:0] scales the DAC reference, so code 16 gives each band's
       typical current.
     - The ampstep bench, amplitude step per code in bands 0 and 7.
   * - R5
     - The buffer's negative conductance on the tank gave 0.48 V at code 0 in
       band 0 at the fast corner.
     - serious
     - The buffer hangs on the base taps, and the buffer and detector
       admittances are in the tank budget.
     - The ampstep bench, amplitude at code 0 in band 0, at the fast corner.
   * - R6
     - Pair noise taken at the balanced point was 36 to 46 times the tank's,
       which gave -95 to -100 dBc/Hz.
     - serious
     - Each source is weighted by its noise-modulating function from the
       steady-state transient.
     - The tests of the phase-noise measurement and the pnoise bench, which
       prints each source's share.
   * - R7
     - The bench run times exceeded 120 minutes of CI on 2 cores.
     - serious
     - Oscillator decks start near steady amplitude, the pnoise search runs
       on the core alone, and each bench's minutes are recorded. The
       model-moving fault reruns the model bench, about 3 minutes a corner,
       and not the bands bench. The cal and startup decks solve with KLU,
       keep the transient's truncation tolerance at its default while the
       FSM is co-simulated, save only their measured vectors and step at
       0.5 ps. Run side by side with ``signoff sim`` at the typical corner,
       the old and new cal decks took 15.3 and 8.0 minutes in band 0 and
       16.2 and 9.8 minutes in band 7.
     - The run table of the README and the CI log.
   * - R8
     - 100 uA charging the DAC gate line took 2.5 to 4 ns, and a seed at
       t = 0 decayed before the loop had gain, so start-up missed 3 ns.
     - serious
     - The DAC reference diode carries 0.4 of the output current at code 16,
       the input mirror has short devices, the gate line settles within
       0.5 ns of the ramp, and the seed is applied at the end of the ramp.
     - The startup row in all eight bands, and ``startup.gate_settle_ns`` as
       a row of the project's own.
   * - R9
     - With k_f of 0.4 or more the pair saturated at 105 C and the search
       parked at code 31.
     - serious
     - k_f = 0.28.
     - ``cal.vce_least_v``, the pair's least VCE after calibration, printed
       at every corner.
   * - R10
     - The fixed capacitance did not fit its budget, so the top band fell to
       61.7 GHz at the slow corner.
     - moderate
     - L1 + 2 L2 = 121 pH, k_f = 0.28 and a per-side capacitance budget.
     - The band_high row at the slow corner.
   * - S1
     - Found in the second reading. The first decision could come before the
       detector was valid, so a search that read "below" at code 16 kept bit
       4 and ended at a code too high.
     - serious
     - en passes a two-stage synchroniser and the FSM waits one more clock
       at the first code, so the first decision comes 12 ns or more after
       en. The port table asks for the supplies in range before en.
     - The cal bench, which starts from the supply ramp with en at the end of
       the ramp (first decision 15.6 ns after en), and the Icarus bench of
       the FSM, with en at 16 clock phases (first decision 12.2 ns or more
       after en).
   * - S2
     - Found in the second reading. Low-frequency noise on the varactor bias
       and the DAC gate line moves the frequency, which the ISF weighting at
       c1 cannot show. A 100 kohm varactor bias alone gave about
       -102.5 dBc/Hz.
     - serious
     - The estimate adds S_f / (2 df^2) for the varactor gates, vtune and the
       tail current, from measured frequency sensitivities. The varactor bias
       resistors are 5 kohm.
     - The FM-term test of the phase-noise measurement, and the pnoise bench,
       which prints each node's share.
   * - C1
     - Found in the review of the first circuit. Start-up was judged on an
       overshoot. At the slow corner in band 7 the swing of c1 reached
       0.397 V at 1.5 ns, fell to 0.216 V at 2.3 ns and settled at 0.347 V
       only after about 8 ns, while the deck read 1.37 ns from a reference
       taken at 4.5 to 5 ns.
     - serious
     - The supply ramp lifted the bottom nodes of bit 2 of the band bank to
       0.94 V, and its 12 kohm bias resistors let them fall with 1.5 ns, so
       the closed switch passed through its lossiest state after the ramp.
       The bias resistors of bits 1 and 2 are 4.9 and 2.4 kohm, driven by
       inv_2 and inv_4, which gives every bit about 0.4 ns. The deck now
       takes the start-up time where the swing stays within 10 % of its
       settled value, and prints that value's drift (Design failures and
       their fixes, section 8).
     - The startup row in all eight bands at every corner on the extracted
       core, with ``startup.drift_mv`` printed beside it.
   * - C2
     - Found in the review of the first circuit. In band 7 the calibrated
       amplitude sat at the top of its window. At the typical corner code 12
       gave 0.4176 V with cmp low and code 13 gave 0.4315 V with cmp high, so
       the macro tripped at 0.42 to 0.43 V against the 0.406 V of the offset
       bench's sinusoidal source.
     - moderate
     - The band 7 tank swing carries a common-mode second harmonic, which
       the detector and the buffer do not cause, since the tank kept it
       with either of them removed. The detector reads the larger positive
       peak of c1 and c2 about their means, while the amplitude is half the
       peak-to-peak swing of c1. In the cal bench at the typical corner in
       band 7 on the extracted core, c1 rises 0.386 V above its mean and
       falls 0.419 V below it, and c2 rises 0.387 V, while in band 0 the
       halves agree within 6 mV. The threshold was lowered by 4 mV (thn at
       vcc - 0.427 V), which puts the sinusoidal trip at 0.402 V. The
       calibrated amplitudes of bands 0 and 7 at the three corners then lie
       from 0.390 to 0.416 V with a mean of 0.400 V.
     - The cal bench in bands 0 and 7 at every corner, which prints
       ``cal.c1_rise_v``, ``cal.c1_fall_v`` and ``cal.c2_rise_v`` beside the
       amplitude, and the offset bench's trip.
   * - C3
     - Found in the review of the first circuit. An open item took CI to run
       on 2 cores and so to exceed its time.
     - minor
     - CI runs on the 8 cores of this machine. The item was removed, and the
       run-time table of the README comes from a run of its own.
     - The CI log's time and the README's run-time table.
   * - D1
     - Found in the review of the DAC's span. At the hot slow-process
       crossing band 7 did not start at code 16 with the first DAC, and the
       narrower span gives band 7 about 15 % less current at code 16 and band
       0 about 6 % less at code 31.
     - serious
     - None inside a 5-bit linear DAC whose step stays under 12 mV, whose
       span is at most about 1.7, while that crossing and the fast corner
       need more than twice the current of one another in band 7. The case
       stands in the list of open items as crossing_slow_hot.
     - ``make -k -j5 crossings``, startup and cal at the crossing (Crossings
       document, section 4).
   * - D2
     - Found in the same review. At the fast corner band 7's code 0 lies
       near the lowest trip, and a gain error of the band reference
       (xnref, xleg_base), which no mismatch bench covers, moves the whole
       range.
     - minor
     - The band step puts code 0 at 0.374 V in band 7 at the fast corner,
       14 mV under the lowest trip, and code 31 at 0.435 V at the slow
       corner. The reference's own mismatch is not simulated.
     - The rows code0_amplitude, code0_amplitude_band7,
       code31_amplitude_band0 and code31_amplitude_band7 at every corner.
   * - D3
     - Found in the same review. The gate line carries 2.1 times the gate
       area of the first DAC, with about 1.3 times the diode current, so it
       settles more slowly after the supply ramp.
     - minor
     - None needed, the line settles within the row's 0.5 ns.
     - The gate_line row in all eight bands at every corner.
   * - D4
     - Found in the same review. The largest step, 11.7 mV with 44 fixed
       units in the schematic, leaves no room for the units' mismatch.
     - minor
     - The fixed leg is 46 units and the band step was set again, which
       took the extracted core's largest step at the fast corner from 11.9
       to 11.4 mV. The step with mismatch
       is not simulated, and dac_dnl holds the DNL.
     - The code-step rows and dac_dnl.
   * - D5
     - Found in the same review. The plan's DAC span, band currents and
       reference power no longer hold.
     - minor
     - The DAC's netlist and the datasheet carry the new figures, and the
       power row holds the total.
     - The power row at the typical corner.
   * - T1
     - Found in the review of the larger tank. With the fixed capacitors cut
       from 15 to 5 fF a side, the common-mode resonance moves toward twice
       the carrier in band 7 and the detector reads the amplitude low.
     - serious
     - Confirmed by the cal bench, and a 7 pH centre-tap feed did not mend
       it (Design failures and their fixes, section 19). The tank was not
       kept.
     - The cal bench in band 7, ``cal.c1_rise_v`` against ``cal.c1_fall_v``.
   * - T2
     - Found in the same review. Band 7's loss rises by about 8 %, so its
       codes rise by about 5.
     - serious
     - Confirmed by the ampstep bench, where band 7's code 31 gave 0.389 V at
       the slow corner. The tank was not kept.
     - The code31_amplitude_band7 row.
   * - T3
     - Found in the same review. The wider varactor raises the tuning
       sensitivity and with it the gate-bias and vtune noise by about 2 dB.
     - minor
     - Not run, since the tank was not kept.
     - The phase-noise rows.
   * - T4
     - Found in the same review. The drawn bank's wiring could take the top
       band at the hot slow-process crossing back under 63 GHz.
     - minor
     - Not run on the extracted larger tank at the crossings, since the
       tank was not kept.
     - ``make -k -j5 crossings``, bands.
   * - E1
     - Found by runs at the operating range's corners. At slow_hot the 5-bit
       search ran out of code in bands 0 and 7 (0.337 and 0.256 V at code
       31), and at fast_cold it ended at code 0 in band 7 with 0.505 V.
       Band 7 needs 2.96 to 6.61 mA over the five corners for the trip and
       its 3-sigma offset, 2.23 to 1, against the DAC's 1.67.
     - serious
     - A range leg in the DAC's reference raises the unit by about 1.64 on
       code bit 5, so that 64 codes span 2.7 to 1 with the ranges overlapping
       by 1.2 to 2.1 LSB. The FSM searches six bits and starts from the upper
       range's code 8 (Tail range, sections 1 and 2).
     - The amplitude, code0 and code63 rows in bands 0, 3 and 7 at every
       corner, and ``dac.range_overlap_lsb`` over 30 mismatch samples.
   * - E2
     - Found with E1. The middle bands were calibrated on transistors only
       in bands 0 and 7, while the model's records ended band 3 at code 31
       at the slow corner.
     - moderate
     - The ampstep bench runs band 3 as well, with its code-step, code0 and
       code63 rows, and the model's records cover all eight bands at the
       five corners.
     - The band 3 rows of the ampstep bench, and ``make model-records``
       (Real-number model document).
   * - E3
     - Found with E1. The model's amplitude follows the pair only where the
       pair switches its tail fully, so its error reached 20.6 % at
       slow_hot.
     - moderate
     - The model's amplitude takes the partly switched pair, and a row of
       the project's own holds it to the transistors near the trip.
     - The model_amplitude row at every corner.
   * - E4
     - Found with E1. The top band reached 62.55 GHz at slow_hot, and the
       lowest band 58.02 GHz at the ss_bcs crossing.
     - serious
     - Not mended. At the calibrated codes on the folded bank and DAC the
       top band reaches 61.99 GHz at slow_hot in the CI run of commit
       b0b9490. Both cases stand in the list of open items with their
       attempts.
     - The band_high row at slow_hot.
   * - E5
     - At the code that the search ends on, band 7 at fast_cold reaches only
       57.66 GHz (CI run of commit b0b9490).
     - moderate
     - Three tanks tried, none kept (Design failures and their fixes,
       section 26).
     - band_low at the calibrated codes.
   * - E6
     - A code found with vtune at a rail, or at -40 C and then held at
       105 C, leaves the amplitude row. iref's noise was unstated.
     - moderate
     - Stated in the datasheet's pins and sections 6.1 and 8.
     - Documents only.
   * - E7
     - The merged bank and DAC carried less capacitance than their
       extraction (Design failures and their fixes, section 27), so
       band_high at slow_hot read met.
     - moderate
     - Like fingers folded under m.
     - The merged_bank_band0, merged_bank_band7 and merged_dac_tail rows.
   * - F1
     - The strongest tank calibrated above the amplitude row, 0.505 V at
       code 0 in band 7 at fast_cold.
     - serious
     - fast_cold is a locked corner, and the lower range's code 0 is placed
       under the trip less its 3-sigma offset there.
     - Every row at fast_cold, and the code0 rows there.
   * - F2
     - Band 7 at slow_hot was taken to saturate under the trip at any tail
       current.
     - serious
     - Not so on the extracted core. The tail study found the pair's least
       VCE at 0.389 V at the trip's current of 6.43 mA (Tail range, section
       2), and calibration there ended at code 58 with 0.398 V in the CI
       run of commit 481abe5.
     - The vce_least_slow_hot row, the pair's least VCE after calibration at
       slow_hot, at least 0.3 V.
   * - F3
     - The first code cannot start slow_hot with a loop gain of 2 while
       fast_cold keeps its peak VCE under 1.5 V.
     - serious
     - The start code is the upper range's code 8, the highest that keeps
       fast_cold's peak VCE under 1.5 V. A reference that rises with
       temperature, or that gives the slow process more current than the
       fast, is still needed for a loop gain of 2 at slow_hot.
     - The first_code_gain rows in bands 0, 3 and 7 at every corner, the
       startup row at slow_hot and the vce_peak row at fast_cold.
   * - F4
     - A temperature share normalised at 27 C would lift the fast corner's
       code 0 above the amplitude row.
     - serious
     - No temperature share was built. The code0 row at fast and the top
       code's row at slow_hot run at those corners.
     - The code0 and code63 rows.
   * - F5
     - The range decision moves done one clock, to 36.4 ns, against the
       FSM's own 36 ns checks.
     - moderate
     - The FSM's budget and its checks are 39 ns, the 40 ns of the
       specification less 1.0 ns of output path at the slow Liberty corner
       (Calibration FSM document).
     - The FSM's Icarus bench, its co-simulation deck and the cal_time row.
