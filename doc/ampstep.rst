.. ----------------------------------------------------------------------------
.. ampstep.rst   tank amplitude per tail code, measured figures
.. ----------------------------------------------------------------------------

=========================
Amplitude per tail code
=========================

1 Bench
=======

``benches/ampstep.sp`` sets band and tail code on ``lisvo_analog`` and reads
the settled single-ended tank amplitude, half the peak-to-peak of v(c1). It
checks two things. One code must move the amplitude by at most 12 mV in every
band at every corner (LISVO architecture, section 4). Code 0 must stay under
0.40 V and code 63, the upper range's code 31, over it in bands 0, 3 and 7
at every corner, or calibration cannot reach the target.

The band and code bits come from sources at 0 or vddl through 100 ohm. vtune
is 0.7 V through 1 kohm, thn is vdd - 0.427 V and thp is vdd - 0.1 V, each
through 1 kohm. Each output carries a 30 fF MIM capacitor, and ``cmp`` drives
one ``sg13g2_buf_1`` on vddl.

A current pulse of 21 fC across the inner tank nodes at 20 ps starts the
oscillation. Each point is a 1 ns transient with steps of at most 0.4 ps and
trapezoidal integration. The amplitude is read from 0.6 to 1.0 ns, and the
two halves of that window are compared to show the settling that is left.

The codes simulated are 0, 1, 15, 16, 30, 31, 32, 33, 47, 48, 62 and 63, in
one band a run, bands 0, 3 and 7 taken from the rows. Steps are taken within
the pairs 0 and 1, 15 and 16, 30 and 31, 32 and 33, 47 and 48, and 62 and
63, so the ends and the carry into bit 4 of each range are covered, but
steps between codes that were not simulated are not. Codes 31 and 32 are not
neighbours in current, because the upper range's code 0 lies under the lower
range's code 31 (Tail range, section 1).

2 Figures
=========

The bench prints the figures in the following table. A failed measure or a
transient that does not run makes the figure -1.

==================== ==== ===================================================
Figure               Unit Meaning
==================== ==== ===================================================
amp_bB_cC_v          V    amplitude in band B at code C
step_bB_cL_cH_mv     mV   amplitude at code H less amplitude at code L
step_max_bB_mv       mV   largest step in band B, by magnitude
amp_code0_bB_v       V    amplitude at code 0 in band B
amp_code32_bB_v      V    amplitude at code 32, the first trial, in band B
amp_code63_bB_v      V    amplitude at code 63 in band B
settle_max_mv        mV   largest change of amplitude between window halves
==================== ==== ===================================================

3 Measured figures
==================

The figures below come from the CI run named in the README's results, on
the extracted core, one run a corner and band. The steps within each pair
of codes are listed in the following tables, in mV, one table a band.

Band 0:

========= ======== ======== ======== ======== =========
Codes     tt       slow     fast     slow_hot fast_cold
========= ======== ======== ======== ======== =========
0 to 1    8.4      6.6      9.8      3.4      8.9
15 to 16  7.1      5.9      7.8      9.2      8.2
30 to 31  6.1      5.7      4.6      6.3      4.6
32 to 33  10.1     9.3      8.0      10.4     8.0
47 to 48  3.9      7.3      3.6      7.4      3.9
62 to 63  2.7      3.4      3.0      4.1      1.4
========= ======== ======== ======== ======== =========

Band 3:

========= ======== ======== ======== ======== =========
Codes     tt       slow     fast     slow_hot fast_cold
========= ======== ======== ======== ======== =========
0 to 1    8.9      7.1      10.3     1.0      9.6
15 to 16  7.6      6.2      8.2      7.5      8.2
30 to 31  6.4      5.8      4.2      7.8      3.6
32 to 33  10.3     9.7      7.0      12.9     6.6
47 to 48  4.4      7.3      3.5      8.4      3.1
62 to 63  3.0      3.3      2.1      4.4      1.6
========= ======== ======== ======== ======== =========

Band 7:

========= ======== ======== ======== ======== =========
Codes     tt       slow     fast     slow_hot fast_cold
========= ======== ======== ======== ======== =========
0 to 1    9.2      7.4      10.9     0.4      10.8
15 to 16  8.1      6.3      7.8      4.3      6.0
30 to 31  6.0      6.0      4.7      10.0     3.4
32 to 33  9.6      9.8      6.4      16.8     5.5
47 to 48  3.8      6.6      3.2      9.2      2.7
62 to 63  2.2      3.0      2.2      4.6      1.7
========= ======== ======== ======== ======== =========

The amplitudes at the ends of the search and at its first trial are listed
in the following table, in V.

========= ======== ======== ======== ======== =========
Code      tt       slow     fast     slow_hot fast_cold
========= ======== ======== ======== ======== =========
0, b0     0.225    0.201    0.250    0.020    0.342
32, b0    0.433    0.383    0.468    0.241    0.564
63, b0    0.603    0.593    0.596    0.466    0.684
0, b3     0.221    0.178    0.260    0.005    0.367
32, b3    0.447    0.366    0.486    0.190    0.585
63, b3    0.604    0.579    0.606    0.446    0.690
0, b7     0.229    0.171    0.277    0.002    0.399
32, b7    0.467    0.362    0.503    0.137    0.606
63, b7    0.610    0.576    0.616    0.426    0.697
========= ======== ======== ======== ======== =========

4 Reading
=========

One code moves the amplitude by at most 10.9 mV at the typical, slow, fast
and fast_cold corners. At slow_hot it moves it by 12.9 mV in band 3 and
16.8 mV in band 7 at the upper range's codes 32 to 33, where the tank swings
only 0.14 to 0.19 V and the amplitude rises steeply with the current, far
under the trip. Those two rows stand in the list of open items. The ends of
the search bracket the target at every corner. The closest ends are band
7's code 0 at fast_cold, 0.3985 V, 1.5 mV under the trip, and band 7's code
63 at slow_hot, 0.426 V, 26 mV over it.

5 Time step
===========

The time step was checked on the macro before the peak detector and
comparator were added, in runs of band 0 at code 0. The results are
listed in the following table.

====== ======================== ============
Corner Integration and step      Amplitude, V
====== ======================== ============
tt     Gear, 0.4 ps             0.2784
tt     Gear, 0.2 ps             0.2881
tt     Gear, 0.1 ps             0.2896
tt     Gear, 0.05 ps            0.2899
tt     trapezoidal, 0.4 ps      0.2898
tt     trapezoidal, 0.1 ps      0.2898
fast   trapezoidal, 0.4 ps      0.3360
fast   trapezoidal, 0.025 ps    0.3354
====== ======================== ============

Gear at 0.4 ps damps the tank and reads 4% low, so the bench integrates by the
trapezoidal rule. Above about 0.5 V the amplitude still moves with the step.
Code 31 in band 0 at the fast corner read 0.615 V at 0.4 ps, 0.603 V at
0.05 ps and 0.579 V at 0.0125 ps with the trapezoidal rule, so figures in that
range are good to a few percent only. Removing the buffer or the band bank did
not remove this dependence.
