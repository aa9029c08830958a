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
0.40 V and code 31 over it in bands 0 and 7 at every corner, or calibration
cannot reach the target.

The band and code bits come from sources at 0 or vddl through 100 ohm. vtune
is 0.7 V through 1 kohm, thn is vdd - 0.427 V and thp is vdd - 0.1 V, each
through 1 kohm. Each output carries a 30 fF MIM capacitor, and ``cmp`` drives
one ``sg13g2_buf_1`` on vddl.

A current pulse of 21 fC across the inner tank nodes at 20 ps starts the
oscillation. Each point is a 1 ns transient with steps of at most 0.4 ps and
trapezoidal integration. The amplitude is read from 0.6 to 1.0 ns, and the
two halves of that window are compared to show the settling that is left.

The codes simulated are 0, 1, 7, 8, 15, 16, 23, 24, 30 and 31, in one band a
run, band 0 and band 7 taken from the rows. Steps are taken within each pair,
so the carries into bits 3 and 4 are covered, but steps between codes that
were not simulated are not.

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
amp_code16_bB_v      V    amplitude at code 16 in band B
amp_code31_bB_v      V    amplitude at code 31 in band B
settle_max_mv        mV   largest change of amplitude between window halves
==================== ==== ===================================================

3 Measured figures
==================

The figures below come from the sign-off run named in the README's results,
on the extracted core, one run a corner and band. The DAC's codes span 0.74
to 1.24 times code 16's current. The steps within each pair of codes are
listed in the following table, in mV.

========= ======== ======== ======== ======== ======== ========
Codes     tt, b0   tt, b7   slow, b0 slow, b7 fast, b0 fast, b7
========= ======== ======== ======== ======== ======== ========
0 to 1    8.9      9.9      7.2      7.6      10.1     11.4
7 to 8    8.2      9.4      6.9      7.1      8.9      8.1
15 to 16  7.7      8.1      6.7      6.9      6.1      5.1
23 to 24  6.2      5.4      6.4      6.7      4.2      3.7
30 to 31  4.5      3.9      6.2      6.5      3.0      2.9
========= ======== ======== ======== ======== ======== ========

The amplitudes at the ends of the search and at its first code are listed
in the following table, in V.

========= ======== ======== ======== ======== ======== ========
Code      tt, b0   tt, b7   slow, b0 slow, b7 fast, b0 fast, b7
========= ======== ======== ======== ======== ======== ========
0         0.299    0.308    0.251    0.220    0.331    0.374
16        0.430    0.456    0.363    0.334    0.467    0.502
31        0.523    0.540    0.459    0.434    0.532    0.560
========= ======== ======== ======== ======== ======== ========

4 Reading
=========

One code moves the amplitude by at most 11.4 mV, at codes 0 to 1 in band 7
at the fast corner, where the amplitude rises fastest with the tail current.
The first DAC spanned 0.6 to 1.4 times code 16's current and moved the
amplitude by up to 21.0 mV a code (Design failures and their fixes, section
17). The ends of the search bracket the target at every corner. The closest
end is band 7's code 0 at the fast corner, 0.374 V, which lies 14 mV under the
comparator's trip less its 3-sigma offset.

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
