.. ----------------------------------------------------------------------------
.. crossings.rst   corner crossings, each block's shortest bench
.. ----------------------------------------------------------------------------

=========
Crossings
=========

1 Runs
======

The sign-off corners are typical (tt, 1.50 V, 27 C), slow (ss, 1.43 V,
-40 C, worst-case passives and HBTs) and fast (ff, 1.57 V, 105 C, best-case
passives and HBTs). The slow corner is already the slow and cold crossing.
Each block's shortest bench was run once at the crossings below with
``make -k -j5 crossings``, which runs ``signoff sim`` on
``signoff/crossings/lisvo_crossings.toml`` with eight simulations at most.
That configuration takes the macro's cells, benches and rows and adds the
crossings as corners. The drawn core is simulated from its extracted layout,
as in sign-off.

The crossings are listed in the following table.

=================  =======  ======  ======  =====================
Crossing           Process  vcc     Temp    Passives and HBTs
=================  =======  ======  ======  =====================
slow_hot           ss       1.43 V  105 C   worst case
fast_low           ff       1.43 V  105 C   best case
ss_bcs             ss       1.43 V  -40 C   best case
ff_wcs             ff       1.57 V  105 C   worst case
vcc_high_vddl_low  tt       1.57 V  27 C    typical, vddl 1.14 V
vcc_low_vddl_high  tt       1.43 V  27 C    typical, vddl 1.26 V
=================  =======  ======  ======  =====================

The benches are startup (bands 0 and 7), bands, ampstep, detstep and cal
(band 0, where the buffer's swing is least, since cal is the only bench that
loads the buffer). Every figure below is from these runs. The startup, bands
and ampstep runs were made with the comparator's first tail of 350 uA. The
comparator does not load the tank, whose swing sets their figures. The
detstep runs were made twice, before and after the comparator's tail was
raised to 700 uA (section 3), and so were four of the cal runs.

2 Results with the first DAC
============================

The runs of this section were made with the first tail DAC, whose codes
spanned 0.6 to 1.4 times code 16's current. The start-up runs gave the
following figures at code 16.

=================  ====  ==============  ===========  ==============
Crossing           Band  Start-up (ns)   Settled (V)  Gate line (ns)
=================  ====  ==============  ===========  ==============
slow_hot           0     none            0.197        0.163
slow_hot           7     none            0.005        0.048
fast_low           0     1.67            0.425        0.077
fast_low           7     1.52            0.491        0
ss_bcs             0     1.45            0.451        0.062
ss_bcs             7     1.45            0.531        0
ff_wcs             0     2.41            0.289        0.020
ff_wcs             7     2.26            0.368        0
vcc_high_vddl_low  0     1.64            0.418        0.004
vcc_high_vddl_low  7     1.67            0.478        0
vcc_low_vddl_high  0     1.67            0.394        0.043
vcc_low_vddl_high  7     1.57            0.508        0
=================  ====  ==============  ===========  ==============

At slow_hot band 7 does not oscillate at code 16 and band 0 is still growing
at the end of the 4.5 ns run, so the deck gives no start-up time there.

The bands runs gave the following band edges.

=================  =============  ==============  ===========
Crossing           Lowest (GHz)   Highest (GHz)   Overlap (%)
=================  =============  ==============  ===========
slow_hot           50.77          62.53           32.7
fast_low           56.41          68.09           45.2
ss_bcs             58.07          69.28           53.3
ff_wcs             50.89          63.08           43.9
vcc_high_vddl_low  54.62          66.41           45.7
vcc_low_vddl_high  54.40          66.40           42.5
=================  =============  ==============  ===========

The ampstep runs gave the following amplitude steps and end points.

=================  ===========  ===========  ================  =================
Crossing           Band 0 step  Band 7 step  Band 0, code 0    Band 7, code 31
=================  ===========  ===========  ================  =================
slow_hot           14.2 mV      18.3 mV      0.006 V           0.345 V
fast_low           21.0 mV      20.0 mV      0.164 V           0.576 V
ss_bcs             13.3 mV      15.6 mV      0.240 V           0.633 V
ff_wcs             20.5 mV      19.3 mV      0.025 V           0.483 V
vcc_high_vddl_low  16.0 mV      16.9 mV      0.190 V           0.583 V
vcc_low_vddl_high  16.7 mV      17.8 mV      0.162 V           0.599 V
=================  ===========  ===========  ================  =================

The cal runs in band 0 gave the following figures. The runs at slow_hot and
ff_wcs were made with the comparator's tail at 350 uA. The other four timed
out at 30 minutes in that first run, which shared the machine with a whole
sign-off run and ran fifteen simulations at once, and were made again alone
with the tail at 700 uA
(``signoff sim signoff/crossings/lisvo_crossings.toml cal --corner
fast_low,ss_bcs,vcc_high_vddl_low,vcc_low_vddl_high --at band=0``).

=================  ===========  ====  ===========  ==========  ==========  ========
Crossing           Amplitude    Code  Cal time     Peak VCE    Buffer      Power
=================  ===========  ====  ===========  ==========  ==========  ========
slow_hot           0.355 V      31    32.17 ns     1.106 V     303 mV      12.6 mW
fast_low           0.387 V      13    32.13 ns     1.118 V     389 mV      14.6 mW
ss_bcs             0.391 V      11    32.17 ns     1.248 V     410 mV      13.6 mW
ff_wcs             0.392 V      25    32.11 ns     1.182 V     372 mV      16.8 mW
vcc_high_vddl_low  0.393 V      14    32.14 ns     1.191 V     405 mV      16.8 mW
vcc_low_vddl_high  0.394 V      16    32.13 ns     1.273 V     381 mV      14.0 mW
=================  ===========  ====  ===========  ==========  ==========  ========

The detstep runs gave the following decision and settling times, with the
comparator's tail at 350 uA and then at 700 uA.

=================  ==============  ==============  ==============  ==============
Crossing           Decision, 350   Decision, 700   Settling, 700   Headroom, 700
=================  ==============  ==============  ==============  ==============
slow_hot           1.02 ns         0.85 ns         1.26 ns         0.611 V
fast_low           1.63 ns         1.25 ns         0.35 ns         0.633 V
ss_bcs             2.15 ns         1.81 ns         0.35 ns         0.481 V
ff_wcs             1.10 ns         0.91 ns         1.40 ns         0.749 V
vcc_high_vddl_low  1.21 ns         0.99 ns         1.22 ns         0.679 V
vcc_low_vddl_high  1.07 ns         0.89 ns         1.20 ns         0.540 V
=================  ==============  ==============  ==============  ==============

3 Findings
==========

At ss_bcs the comparator answered the 0.2 V down-step in 2.15 ns against the
detector_decision row's 2.0 ns. Its tail was raised from 350 to 700 uA, with
the half-tail reference scaled to match and the detector side's load lowered
from 700 to 500 ohm, so that it drops 0.35 V at the whole tail. The decision
then took 1.81 ns at ss_bcs, the offset bench's trip without mismatch moved
by under 0.5 mV, and the case stays in CI as two rows of
``signoff/lisvo_crossing_rows.toml``.

At slow_hot the core does not start at code 16 in band 7, band 0 calibrates
to code 31 with 0.355 V against the amplitude row's 0.36 V, code 31 reaches
only 0.345 V in band 7, and the highest band reaches 62.53 GHz against the
band_high row's 63.0 GHz. The pair's negative conductance at 60 GHz falls to
4.34 mS there against 5.96 mS at the slow corner, and the band bank's Q to
2.93 against 3.64 (``signoff sim signoff/lisvo_core.toml pair bank --corner
slow --at temp=105``), while the DAC's code 16 gives 4.17 mA. At ss_bcs the
lowest band reaches only 58.07 GHz against the band_low row's 57.0 GHz. With
62.53 GHz at the top at slow_hot, the eight bands would need a tuning span of
about 1.27, against the 1.19 to 1.23 that they have at any one crossing. Both
cases stand in the list of open items, with a tail reference that rises with
temperature and larger bank steps as the fixes to try (section 5).

With the first DAC one code moved the amplitude by more than 12 mV at every
crossing, as it did at the sign-off corners. Every other figure of these
runs met its row.

4 Results with the narrower DAC
===============================

The DAC's codes now span 0.74 to 1.24 times code 16's current (Design
failures and their fixes, section 17), and every crossing was run again
with ``make -k -j5 crossings`` on the extracted core of commit 972a249. The
detstep runs' worst figures (decision 1.81 ns at ss_bcs, settling 1.40 ns
at ff_wcs, headroom 0.481 V at ss_bcs) are those of section 2, since the
detector and comparator did not change. The start-up runs gave the
following figures at code 16. They ran to 4.5 ns, and the deck now runs to
5.5 ns (Design failures and their fixes, section 20).

=================  ====  ==============  ===========  ==============
Crossing           Band  Start-up (ns)   Settled (V)  Gate line (ns)
=================  ====  ==============  ===========  ==============
slow_hot           0     3.108           0.236        0.273
slow_hot           7     none            0.000        0.133
fast_low           0     1.570           0.450        0.191
fast_low           7     1.546           0.463        0.062
ss_bcs             0     1.372           0.488        0.154
ss_bcs             7     1.397           0.500        0.047
ff_wcs             0     2.190           0.318        0.157
ff_wcs             7     2.538           0.311        0.021
vcc_high_vddl_low  0     1.546           0.450        0.120
vcc_high_vddl_low  7     1.670           0.445        0.019
vcc_low_vddl_high  0     1.570           0.426        0.158
vcc_low_vddl_high  7     1.595           0.467        0.018
=================  ====  ==============  ===========  ==============

The bands runs gave the following band edges.

=================  =============  ==============  ===========
Crossing           Lowest (GHz)   Highest (GHz)   Overlap (%)
=================  =============  ==============  ===========
slow_hot           50.92          62.55           33.9
fast_low           56.56          67.83           49.3
ss_bcs             58.02          69.08           53.8
ff_wcs             50.58          63.02           46.6
vcc_high_vddl_low  54.62          66.22           47.3
vcc_low_vddl_high  54.45          66.22           46.2
=================  =============  ==============  ===========

The ampstep runs gave the following largest steps and amplitudes at the
ends of the search.

=================  ====  ===========  ============  =============
Crossing           Band  Step (mV)    Code 0 (V)    Code 31 (V)
=================  ====  ===========  ============  =============
slow_hot           0     11.3         0.065         0.327
slow_hot           7     10.4         0.008         0.250
fast_low           0     10.0         0.304         0.514
fast_low           7     11.2         0.311         0.527
ss_bcs             0     8.4          0.348         0.574
ss_bcs             7     9.1          0.356         0.578
ff_wcs             0     13.1         0.150         0.412
ff_wcs             7     17.3         0.108         0.415
vcc_high_vddl_low  0     8.8          0.308         0.529
vcc_high_vddl_low  7     9.6          0.294         0.529
vcc_low_vddl_high  0     9.0          0.283         0.513
vcc_low_vddl_high  7     10.0         0.312         0.544
=================  ====  ===========  ============  =============

The cal runs in band 0 gave the following figures.

=================  ===========  ====  ===========  ==========  ==========  ========
Crossing           Amplitude    Code  Cal time     Peak VCE    Buffer      Power
=================  ===========  ====  ===========  ==========  ==========  ========
slow_hot           0.337 V      31    32.17 ns     1.090 V     290 mV      13.3 mW
fast_low           0.390 V      8     32.12 ns     1.155 V     392 mV      14.9 mW
ss_bcs             0.392 V      4     32.17 ns     1.287 V     411 mV      14.0 mW
ff_wcs             0.384 V      25    32.11 ns     1.171 V     365 mV      17.9 mW
vcc_high_vddl_low  0.387 V      8     32.14 ns     1.222 V     398 mV      16.9 mW
vcc_low_vddl_high  0.395 V      12    32.13 ns     1.213 V     382 mV      14.4 mW
=================  ===========  ====  ===========  ==========  ==========  ========

At slow_hot the narrower DAC makes matters worse, as its review foresaw
(Design review results, row D1). Band 0 starts only after 3.11 ns at code
16 and calibrates to code 31 at 0.337 V, with 290 mVpp at the buffer, and
band 7 reaches 0.250 V at code 31. At ff_wcs, the fast MOS with worst-case
passives and HBTs, one code moves the amplitude by 13.1 mV in band 0 and
17.3 mV in band 7 at codes 0 to 1, where the tank barely oscillates, against
20.5 and 19.3 mV with the first DAC. Calibration there ends at code 25 in
band 0, between the steps of 7.0 mV at codes 23 to 24 and 6.0 mV at codes
30 to 31. The band edges moved by 0.2 GHz at most. Every other
figure of these runs meets its row.

5 Attempts at the missed crossings
==================================

Each missed crossing is listed in ``signoff/pending`` with its attempts,
which are recorded here.

At slow_hot the first DAC (section 2) and the narrower DAC (section 4) both
missed. The third attempt was a study of a tail reference that rises with
temperature. The ampstep bench was run with iref at 145 uA in place of
100 uA, at slow_hot and at the fast corner, which is also at 105 C, in a
copy of the project at commit 972a249 (``signoff sim
signoff/crossings/lisvo_crossings.toml ampstep --corner slow_hot,fast``).
At slow_hot band 0 then reached 0.446 V at code 31 but band 7 only 0.372 V,
while at the fast corner code 0 gave 0.455 V in band 0 and 0.489 V in band
7, over the target, so calibration could no longer reach 0.40 V there. At
105 C band 7 needs more than 1.45 times code 31's current at slow_hot, and
calibrates at code 2 at the fast corner, a ratio of more than 2.3, while a
5-bit DAC whose step stays under 12 mV spans about 1.7. The pair and the
bank set that spread (section 3), so the case is out of reach for this core
and DAC.

At ss_bcs the lowest band sits about 1 GHz above the band_low row, and at
slow_hot the highest band 0.45 GHz under the band_high row. The second and
third attempts were the larger bank steps and the larger bank with a wider
varactor of Design failures and their fixes, section 18. Their bands runs,
with the bank and varactor from their schematics, showed the second to lose
its overlap and the third to meet both edges. The third was drawn and run on
the extracted core, but its detector read band 7 low (Design failures and
their fixes, section 19), so it was not kept and the case stays open.

At ff_wcs the code steps of section 4 miss the code-step rows. The first
DAC gave 20.5 and 19.3 mV and the narrower one 13.1 and 17.3 mV, both at
codes 0 to 1, and no third attempt has been made.

6 The range DAC
===============

slow_hot is now a locked corner, and its rows are judged in every sign-off
run (Tail range document). The DAC now has two ranges of 32 codes, the
upper about 1.64 times the lower, and the search starts from the upper
range's code 8. With it calibration ends inside the range at slow_hot and
fast_cold, and the rows that still miss there stand in ``signoff/pending``.

At ff_wcs the ampstep bench was run again on the extracted core of commit
ab81bc2 (``signoff sim signoff/crossings/lisvo_crossings.toml ampstep
--corner ff_wcs --at band=0,7``). The amplitude steps and the amplitudes at
the ends of the range are listed in the following table.

=========  ====  ===========  ============  =============
Crossing   Band  Step (mV)    Code 0 (V)    Code 63 (V)
=========  ====  ===========  ============  =============
ff_wcs     0     10.5         0.060         0.513
ff_wcs     7     12.4         0.024         0.500
=========  ====  ===========  ============  =============

This is the third attempt at the code step there. Band 7's largest step,
12.4 mV, lies at the upper range's codes 0 to 1, where the tank swings
0.30 V and the amplitude still rises steeply with the current. The step of
one code is 2.2 % of the current at the bottom of either range, and a
smaller one would shorten the range that slow_hot and fast_cold need.

7 Bands at the calibrated codes
===============================

The bands bench now holds each band at the code that calibration ends on,
from a table of the five locked corners (Design failures and their fixes,
section 26). It finds no codes at the crossings and prints no band edges
there, so the band edges above, all taken at code 32 with the bench's
earlier integration, were not run again.
