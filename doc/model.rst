.. ----------------------------------------------------------------------------
.. model.rst   real-number model, parameters, agreement and records
.. ----------------------------------------------------------------------------

LISVO real-number model
=======================

1 Model
-------

``rtl/lisvo_model.sv`` maps band, tail code and vtune to the tank's
frequency and amplitude with real numbers, and drives the calibration FSM's
cmp input as the detector and comparator would. Its equations are those of
the tank. The frequency is

    f = 1 / (2 pi sqrt(L(f) C(f)))

    C = C_bank(band, f) + C_var(vtune, A, f) + C_0 + tau I_tail(band, code)

where L is the coils' differential inductance, C_bank the bank's
differential capacitance in the band, and C_0 + tau I_tail the rest of the
tank: the pair, detector, buffer and wires, with the pair's diffusion charge
growing with its current. L and the capacitances are tabled from 50 to
70 GHz, because the bank's switches and the varactor's channel put
resistance in series with capacitance, and f is found by three iterations
from 60 GHz.

The varactor's capacitance under the tank's swing is the fundamental of its
charge,

    C_var = (1 / pi) integral over 2 pi of C_ss(vtune, k A cos t) sin^2 t dt

where C_ss is the small-signal capacitance with its gate moved from its bias
and k the share of the tank's swing that reaches the gate. A transient of
the varactor alone, driven by 0.4 to 0.55 V of 60 GHz swing at the fast
corner's models and run once outside the benches (not kept), gave the fundamental
capacitance within 0.1 fF of this integral at six points of vtune, where the
small-signal capacitance alone was off by up to 0.6 fF.

The single-ended amplitude follows from a pair that switches the whole tail
current, whose fundamental is 2 I_tail / pi across the differential tank,

    A = eta I_tail(band, code) / (pi G)

    G = G_coils(f) + G_bank(band, f) + G_var(vtune, f) + G_rest

The comparator reports the amplitude above A_trip + offset 2.0 ns after the
amplitude moves, and the tank starts 3.0 ns after enable. These two times
are the bounds of the detector_decision and startup rows, so that a search
that works on the model works with any circuit that meets those rows.

2 Parameters
------------

The model bench (``benches/model.py``, bench ``model`` of the macro's
configuration) makes every parameter at each corner from its own
simulations, with the drawn core from its extracted layout, and writes them
to ``model_parameters.txt`` in its run folder. The parameters and their
sources are listed in the following table.

=====================  ==========================================================
Parameter              Simulation
=====================  ==========================================================
L, G_coils             AC of the coils alone, 50 to 70 GHz
C_bank, G_bank         AC of the band bank and its drivers in each band
C_ss, G_var, k         AC of the varactor at vtune 0.2 to 1.2 V and gate offsets
                       of -0.45 to 0.45 V
I_tail                 operating point of the DAC and its drivers, every band
                       and code, tail at vdd - 0.9 V
A_trip                 the offset bench's deck, tank amplitude at the trip
eta, G_rest            transistor runs of the macro at the two fit points
C_0, tau               transistor runs of the macro at the two fit points
=====================  ==========================================================

The logic bench reads copies of these files at the five corners from
``tests/cases/model``, which ``make model-cases`` writes from the model
bench. The copies do not follow the circuit by themselves, so they must be
written again after a change to any block that the model bench simulates.

The fit points are band 0 at vtune 0.2 V and band 7 at vtune 1.2 V, both at
code 40, the FSM's start code in the DAC's upper range, where every band
oscillates at every corner. Each transistor run is a 0.35 ns
transient of the whole macro started near its steady swing, read over its
last ten periods.

3 Agreement with the transistors
--------------------------------

The model is checked at four points that the fit does not use, at other
bands and vtunes and at codes 34 to 38 of the DAC's upper range. The
following table gives the worst frequency error at each corner, from the CI
run of commit b0b9490, which runs the model bench at the five corners. The
amplitude error is printed by the bench and gates nothing.

=========  ==================  ===================  ==============  ==============
Corner     Frequency error     Amplitude error      C_0             tau
=========  ==================  ===================  ==============  ==============
tt         0.63 %              4.7 %                16.5 fF         0.51 fF/mA
slow       0.19 %              1.9 %                18.6 fF         0.17 fF/mA
fast       0.78 %              8.5 %                14.8 fF         0.96 fF/mA
slow_hot   0.37 %              11.1 %               18.3 fF         1.22 fF/mA
fast_cold  1.00 %              11.0 %               13.4 fF         0.88 fF/mA
=========  ==================  ===================  ==============  ==============

The model_frequency row holds the frequency error to 1 % at every corner,
and it misses at fast_cold by 0.004 %, where it stands in the list of open
items. The
check points there swing 0.55 to 0.65 V, and the model's amplitude, which
takes the pair as switching its tail fully, is 11 % off, which moves the
varactor's large-signal capacitance. Check points at codes 40 to 56 gave
1.12 % at the fast corner, and at codes 24 to 30 1.36 % at fast_cold
(``signoff sim signoff/lisvo.toml model`` at the five corners, outside CI).
With C_0 alone and the admittances at 60 GHz, the error at the fast corner
was 1.40 % (note 15 of the design failures).

The amplitude is least exact where the pair does not switch the tail fully,
so eta and G_rest of the two fit points do not carry over to other codes.
The logic bench and the records below depend on the amplitude only through
the order of the codes and the size of one step, and the calibrated
amplitude on transistors comes from the cal bench.

4 Band coverage on the model
----------------------------

The model bench also prints the coverage of its own tuning curves, every
band at code 32 from vtune 0.2 to 1.2 V in 0.05 V steps, which the rows
model_band_low, model_band_high and model_band_overlap hold to the band
rows' limits. From the same CI run:

=========  ============  =============  ==============
Corner     Lowest        Highest        Least overlap
=========  ============  =============  ==============
tt         54.15 GHz     65.14 GHz      51.3 %
slow       52.61 GHz     63.36 GHz      48.4 %
fast       55.49 GHz     66.38 GHz      51.3 %
slow_hot   51.50 GHz     62.17 GHz      42.4 %
fast_cold  56.02 GHz     67.51 GHz      52.1 %
=========  ============  =============  ==============

The model's curves are taken at code 32, while the bands bench holds each
band at its calibrated code and counts a settled swing with trapezoidal
integration. The model's highest band at slow_hot, 62.17 GHz, lies
0.18 GHz over the transistors' 61.99 GHz, and both miss the band_high row.
Its lowest band at fast_cold, 56.02 GHz, lies 1.64 GHz under their
57.66 GHz (bands bench, same CI run), so these rows do not stand in for the
band rows.

The planted circuit fault ``tests/faults/varactor_width.patch`` draws the
varactor with a ninth of its width. The model's bands then no longer
overlap, and model_band_overlap fails at every corner.

5 Calibration records on the model
----------------------------------

``make model-records`` runs the calibration FSM on the model 1000 times in
each band at vtune 0.7 V, with the comparator's offset drawn with a sigma of
4 mV, the offset row's bound. It does so with the corners' parameter
sets and with those of the crossings of the crossings document, which
``make model-crossings`` writes. The following table sums up each set over
its eight bands (the worst band for the shares inside 10 % and 5 % of
0.40 V); the target's full output, band by band, is in
``build/model/records``. The table comes from a run at commit 6bea7da, with
the offset deck's KLU line of the next commit, which gives the same trip.

===================  ==========  =================  =========  =========  =========
Parameter set        Codes       Amplitude          In 10 %    In 5 %     Done
===================  ==========  =================  =========  =========  =========
tt                   6 to 14     0.383 to 0.415 V   100.0 %    100.0 %    30.9 ns
slow                 17 to 31    0.386 to 0.417 V   100.0 %    100.0 %    30.9 ns
fast                 2 to 8      0.379 to 0.409 V   100.0 %    99.9 %     30.9 ns
slow_hot             31          0.190 to 0.294 V   0.0 %      0.0 %      30.9 ns
fast_low             6 to 12     0.380 to 0.411 V   100.0 %    100.0 %    30.9 ns
ss_bcs               1 to 7      0.376 to 0.411 V   100.0 %    99.3 %     30.9 ns
ff_wcs               31          0.372 to 0.387 V   100.0 %    0.0 %      30.9 ns
vcc_high_vddl_low    7 to 14     0.382 to 0.415 V   100.0 %    100.0 %    30.9 ns
vcc_low_vddl_high    6 to 15     0.383 to 0.415 V   100.0 %    100.0 %    30.9 ns
===================  ==========  =================  =========  =========  =========

The search ends 30.9 ns after en in every draw, because the FSM takes a
fixed number of clocks. The records were made with the DAC whose codes span
0.74 to 1.24 times code 16's current. At the slow corner the middle bands
end higher than bands 0 and 7, which the cal bench runs on transistors:
band 0 ends at codes 17 to 21, band 7 at 25 to 30 and band 3 at 26 to 31,
so band 3 reaches the end of the range in some draws and still lands within
5 % of 0.40 V. At slow_hot the model runs out of code in every band, as the
transistors did in the crossings document, and its amplitude at code 31,
0.19 to 0.29 V, lies under the cal bench's 0.337 V in band 0 there. The
model's amplitude error is 20.6 % at slow_hot and 11.1 % at ff_wcs, because
the pair does not switch its tail fully there, so the records at those two
crossings show where the codes run out and not the amplitude reached. At
ff_wcs every draw ends at code 31, while the cal bench on transistors ended
at code 25 in band 0 with 0.384 V. The model's frequency error stays at or
under 0.45 % at every crossing.
