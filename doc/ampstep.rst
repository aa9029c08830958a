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
band at every corner (LISVO architecture, section 4). Code 0 in band 0 must
stay under 0.40 V at the fast corner, or calibration cannot reach the target.

The band and code bits come from sources at 0 or vddl through 100 ohm. vtune
is 0.7 V through 1 kohm, thn is vdd - 0.435 V and thp is vdd - 0.1 V, each
through 1 kohm. Each output carries a 30 fF MIM capacitor, and ``cmp`` drives
one ``sg13g2_buf_1`` on vddl.

A current pulse of 21 fC across the inner tank nodes at 20 ps starts the
oscillation. Each point is a 1 ns transient with steps of at most 0.4 ps and
trapezoidal integration. The amplitude is read from 0.6 to 1.0 ns, and the
two halves of that window are compared to show the settling that is left.

The codes simulated are 0, 1, 7, 8, 15, 16, 23, 24, 30 and 31, in band 0 and
in band 7. Steps are taken within each pair, so the carries into bits 3 and 4
are covered, but steps between codes that were not simulated are not.

2 Figures
=========

The bench prints the figures in the following table. A failed measure or a
transient that does not run makes the figure -1.

==================== ==== ===================================================
Figure               Unit Meaning
==================== ==== ===================================================
amp_bB_cC_v          V    amplitude in band B at code C
step_bB_cL_cH_mv     mV   amplitude at code H less amplitude at code L
step_max_b0_mv       mV   largest step in band 0, by magnitude
step_max_b7_mv       mV   largest step in band 7, by magnitude
amp_code0_b0_v       V    amplitude at code 0 in band 0
amp_code16_b0_v      V    amplitude at code 16 in band 0
amp_code16_b7_v      V    amplitude at code 16 in band 7
amp_code31_b7_v      V    amplitude at code 31 in band 7
settle_max_mv        mV   largest change of amplitude between window halves
==================== ==== ===================================================

3 Fast corner
=============

The figures below come from ``ngspice -b run.sp``, where ``run.sp`` is the
bench behind the fast-corner header and cell netlists that the sign-off tool
writes (ff, 1.57 V, vddl 1.26 V, 105 C, bcs resistors, capacitors and HBTs).
Two runs took 4.3 and 4.6 minutes on one core. The amplitudes at each code
are listed in the following table.

==== ============ ============
Code Band 0, V    Band 7, V
==== ============ ============
0    0.1604       0.2465
1    0.1804       0.2649
7    0.2827       0.3671
8    0.2981       0.3831
15   0.3990       0.4786
16   0.4122       0.4896
23   0.4848       0.5489
24   0.4922       0.5555
30   0.5279       0.5879
31   0.5330       0.5923
==== ============ ============

The steps within each pair are listed in the following table.

========= ============ ============
Codes     Band 0, mV   Band 7, mV
========= ============ ============
0 to 1    20.0         18.3
7 to 8    15.4         16.0
15 to 16  13.2         11.0
23 to 24  7.4          6.6
30 to 31  5.0          4.4
========= ============ ============

The summary figures are listed in the following table.

================ ======= ================================
Figure           Value   Against
================ ======= ================================
step_max_b0_mv   20.0    at most 12, not met
step_max_b7_mv   18.3    at most 12, not met
amp_code0_b0_v   0.160   under 0.40, met
amp_code16_b0_v  0.412
amp_code16_b7_v  0.490
amp_code31_b7_v  0.592
settle_max_mv    0.25
================ ======= ================================

The step falls as the code rises. Near the 0.40 V target it is 13.2 mV in
band 0 (codes 15 to 16, 0.399 to 0.412 V) and 16.0 mV in band 7 (codes 7 to
8, 0.367 to 0.383 V), so one code moves the amplitude by more than 12 mV where
the search ends in both bands.

4 Typical and slow corners
==========================

At the typical and slow corners the transient stops at its first time point
in every run (``timestep too small``, named on a comparator input
transistor), and every figure prints -1. The same happens at the fast corner
with steps of 0.1 ps or less. With the peak detector and comparator removed
from a copy of ``lisvo_analog``, the typical corner runs.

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
