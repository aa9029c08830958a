.. ----------------------------------------------------------------------------
.. phase_noise.rst   phase noise estimate, method and bench
.. ----------------------------------------------------------------------------

======================
Phase noise estimate
======================

1 Method
========

ngspice has no periodic noise analysis, so the phase noise of LISVO at 10 MHz
offset is an estimate. It combines an impulse sensitivity function (ISF) taken
from transient runs with noise densities taken from ``.noise`` at the
oscillator's operating point. ``tools/phase_noise.py`` makes the estimate and
``benches/pnoise.py`` produces its inputs.

A small charge Δq injected into the tank node c1 at phase x of the cycle shifts
the phase of the oscillation by Δφ = Γ(x) Δq / q_max, with q_max = C_tank A.
The bench kicks c1 at 16 phases and compares each kicked run with an unkicked
one, which gives Γ/q_max = Δφ/Δq directly. C_tank and A therefore drop out of
the estimate and serve only to print Γ in its usual normalised form.

A white current source of density i_n²/Δf at the operating point is modulated
over the cycle by its noise-modulating function α(x), so that its effective
ISF is Γα. Its share of the phase noise at offset Δf is

    L_k = (Γα)_rms² (i_n²/Δf) / (2 q_max² (2π Δf)²)

Noise at 10 MHz on the varactor gates, on vtune and in the tail current does
not act through Γ at c1. It moves the frequency, with sensitivity K, and gives
a frequency noise S_f = K² S. Its share is

    L_m = S_f / (2 Δf²)

The estimate is L = 10 log10(Σ L_k + Σ L_m) in dBc/Hz. It holds in the 1/f²
region of the spectrum. The tuning gain of a 60 GHz VCO is large (Wide
Tunning Range 60 GHz VCO and 40 GHz DCO Using Single Variable Inductor,
Section I), so the frequency-modulation terms are of the same order as the
tank's own noise.

2 Measurement of the ISF
========================

Rising crossings of v(c1) through its mid level are found by a cubic through
four samples, so that runs on different time grids compare to a small fraction
of a femtosecond. The phase axis is zero at each rising crossing of the
unkicked run, which makes Γ close to cos(x) for a sinusoidal tank.

A kicked run may hold a train of kicks. Each kick's phase shift is the change
of the mean lag behind the unkicked run across that kick, read from ``settle``
periods after it up to the next kick. A kicked run must follow the unkicked run
to within 1% of a period before its first kick, or it is rejected. The 16
values of Γ are fitted by a Fourier series up to the seventh harmonic, which
is then evaluated at every sample of the steady-state run.

3 Input formats
===============

Every input is plain text written by ngspice or by the bench. The files are
listed in the following table.

=============  ===========================================  =======================================
Option         Format                                       Contents
=============  ===========================================  =======================================
--reference    ``wrdata`` after ``set wr_vecnames``         unkicked run, time and the node
--kicks        CSV ``file,t_kick,charge``                   one kick a row, time centre in s,
                                                            charge in C into the node
--steady       ``wrdata``                                   steady-state run for α (default: the
                                                            reference)
--sources      CSV ``name,density,kind,columns,op``         white sources, A²/Hz referred to a
                                                            current into the node
--fm           CSV ``name,k,density``                       K in Hz per unit, density in unit²/Hz
                                                            at the offset
=============  ===========================================  =======================================

A ``wrdata`` file with one scale column (``set wr_singlescale``) or with a time
column per vector is accepted. Lines of a CSV file that begin with ``#`` are
comments. A missing, empty or garbled file, an unknown column, a kick that does
not settle within the run or a non-finite number stops the tool with a message
naming the file and exit status 2.

The noise-modulating functions are computed from the columns of the steady-state
run as given in the following table. A and B are the collector currents of
the pair, with the source's own device first, and A0 and B0 are their values
at the operating point of ``.noise``. g_m is taken as proportional to the
collector current unless g_m columns GA and GB follow.

==========  ===============  ================================================
Kind        Columns          α
==========  ===============  ================================================
const                        1
linear      X                X / X0
sqrt        X                sqrt(X / X0)
pair_base   A B [GA GB]      G / G0 with G = g_a g_b / (g_a + g_b)
pair_shot   A B [GA GB]      sqrt(A / A0) s / s0 with s = g_b / (g_a + g_b)
pair_tail   A B [GA GB]      (g_a - g_b) / (g_a + g_b), density not referred
==========  ===============  ================================================

pair_base describes a noise voltage at a base, which reaches the tank through
the pair's series transconductance. pair_shot describes the collector's shot
noise, which the other device of the pair partly returns to the tank.
pair_tail describes tail current noise, which the pair steers to one side or
the other.

4 Outputs
=========

The tool prints ``name = value`` lines, listed in the following table, after
a comment line that labels the result an estimate.

===================  =========  ====================================================
Figure               Unit       Meaning
===================  =========  ====================================================
f0_ghz               GHz        oscillation frequency of the steady-state run
amp_v                V          half the peak-to-peak swing of the node
gamma_rms                       rms of Γ, printed when --c-tank is given
l10m_dbc             dBc/Hz     phase noise estimate at 10 MHz offset
share_NAME_pct       %          share of each white source and each FM node
share_max_pct        %          largest share
===================  =========  ====================================================

5 Bench
=======

``benches/pnoise.py`` runs once for each corner and band. It reads the band
from SIGNOFF_BAND and works in SIGNOFF_DIR, including the models and cells
named by SIGNOFF_HEADER and SIGNOFF_NETLIST and the analog macro
``spice/lisvo_analog.spice``. Codes, band bits, vtune, the supplies and the
reference enter through source resistances of 100 ohm or more for logic levels
and vtune, 0.2 ohm for vcc and 0.5 ohm for vddl. Every transient starts with
the tank nodes held 30 mV apart in the operating point, which gives the coils a
circulating current close to the steady peak and the tank its full swing within
about ten periods. The steps are as follows.

#. vtune is swept over 0.2 to 1.2 V in seven points at code 16. The middle of
   the steepest segment is the tuning point for every later step.
#. The code whose amplitude on c1 lies nearest 0.40 V is searched by a secant
   on the DAC's 23 + code units, with at most six runs of 0.35 ns.
#. An unkicked run and a run with 16 kicks of 0.6 fC, each 12 1/16 periods
   after the one before, are made in one ngspice process. Each kick is read
   from nine periods after it, because the phase keeps moving for about ten
   periods while the amplitude recovers.
#. K of vtune comes from runs at the tuning point ±40 mV, K of the varactor
   gate from a run with 10 uA fed into vg1 through 100 kohm, and K of the tail
   current from a run at the next code, with the current taken as the mean of
   both collector currents.
#. ``.noise`` at the operating point gives the white sources at the carrier,
   referred to a current into c1 with v(c1, c2) as output. The DAC's noise
   is referred to a current into the tail node at twice the carrier. The
   densities of the gates, of vtune and of the tail current are taken at
   10 MHz. The default sparse solver is used, because KLU breaks ``.noise``.
   The kit's poly resistors make noise there. The gate bias resistor must
   give at least a quarter of its gate's density, or the bench stops.
#. ``tools/phase_noise.py`` makes the estimate from these files.

The noise sources are grouped into the shares given in the following table.

=============  ==========  ===============================================================
Share          Kind        Sources
=============  ==========  ===============================================================
rb_q1, rb_q2   pair_base   base resistances rb, rbi, rbp and emitter resistance re
ic_q1, ic_q2   pair_shot   collector and base shot noise
pair_rest      const       the pair's collector and substrate resistances, flicker parts
coils          const       coil loss resistors
varactor       const       varactor devices and gate resistors at the carrier
bank           const       band bank and its drivers
buffer         const       LO buffer
dac, other     const       DAC and other macro devices seen at the tank
bench          const       bench source resistances
tail           pair_tail   DAC devices and the reference resistor, at twice the carrier
fm_gate1/2     FM          gate node of each varactor at 10 MHz
fm_vtune       FM          vtune node at 10 MHz, with its 100 ohm driver
fm_tail        FM          DAC current at 10 MHz
=============  ==========  ===============================================================

The second varactor's gate sensitivity is taken equal to the first's, since
the two are mirror images. The bench prints the chosen code, the tuning point
and the three sensitivities after the tool's figures, and exits with status 1
when any simulation fails, reports an error or writes no data.

6 Verification
==============

``tests/test_phase_noise.py`` checks the tool against known answers. A parallel
tank of R = 300 ohm and C = 95 fF at A = 0.4 V, kept oscillating by a cubic
negative conductance and integrated in the test, has only its resistor's noise
4kT/R and Γ close to cos(x). For it the estimate must match

    L = kT / (R C² A² (2π Δf)²)

within 0.5 dB. This is Leeson's form (2kT/P)(f0/(2Q Δf))² with P = A²/(2R) and
Q = 2π f0 R C, and it is also Γ_rms² = 1/2 put into the formula of section 1.
The test passes within 0.01 dB. The remaining cases are a square window of
α = 1 over a fraction w of the period with Γ = cos(x), whose
(Γα)_rms² = w/2 + cos(2x_c) sin(2πw)/(4π) for a window centred at x_c, and
sinusoids with known phase steps, read to 0.01 of Γ from separate runs and
from one kick train. The frequency-modulation term, the picks of the largest
share, the steepest slope and the nearest amplitude are checked with unequal
values in both orders, and missing, empty and garbled inputs must fail.

7 Limits
========

The estimate covers the 1/f² region only. Flicker noise enters through the
10 MHz densities of the frequency-modulation terms and not through the ISF's
mean. White sources use their density at the carrier for every harmonic of Γα,
and the tail uses its density at twice the carrier. α of the pair follows the
collector currents of the steady-state run with g_m taken as proportional to
them, and sources outside the pair are weighted with α = 1. The kick at c1
alone also moves the tank's common mode, and what that does to the phase is
part of the measured Γ.
