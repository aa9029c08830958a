.. ----------------------------------------------------------------------------
.. detector.rst   peak detector and comparator, design and figures
.. ----------------------------------------------------------------------------

==============================
Peak detector and comparator
==============================

1 Design
========

The peak detector tells the calibration search whether the tank amplitude is
above the threshold. Two npn13G2 emitter followers (Nx = 1) have their bases
AC-coupled to the tank nodes c1 and c2 through 38 fF cap_cmim capacitors and
biased from thn through 10 kohm rhigh resistors. A replica follower of four
separate npn13G2 units is biased from thp. All emitters share one hold node
with 0.6 pF and a 300 uA tail mirrored from nbias. The followers' collectors
go to one load of the comparator and the replica's collectors to the other, so
only one VBE stands between vcc and the hold node's tail.

The followers conduct only near the peaks of the tank swing, while the replica
conducts all the time. The followers' load is eight rppd units against the
replica's one, so the loads balance when the followers carry a ninth of the
hold current. The four replica units then run near the followers' peak current
density, which cancels the VT ln(Ipeak/Iavg) term. The trip stays within
1.5 mV of its typical value at every corner, -40 C and 105 C included. The
threshold v(thp) - v(thn) is applied at the replica's base, so the comparator
decides at balance and full gain.

The comparator is an npn differential pair of two units a side with a 700 uA
tail. The detector side has a 500 ohm rppd load, because it carries the whole
tail in idle, when the followers are off and its bases sit at vcc. The tail
was 350 uA with a 700 ohm load until the crossing of slow MOS with best-case
passives and HBTs at -40 C showed a decision time of 2.15 ns (Crossings,
section 3). The replica side has a PMOS diode load, whose current a PMOS copy
sets against a fixed half of the tail on one node, decide. A 10 uA bleed keeps
the diode conducting when its side is off, and the half-tail reference carries
the same 10 uA. The reference is 7.4 um wide against the tail's 14 um, 0.2 um
more than half the tail and the bleed, because the copy's drain sits about
0.35 V below its diode's and the copy carries a few percent more than side b
(Design failures and their fixes, section 23). An sg13g2_inv_2 and an
sg13g2_inv_1 on vddl restore decide to a logic level. A 10 kohm rhigh resistor
from the inv_2's output back to decide holds decide near the inverter's
threshold while the two currents are close, and carries no current at the
trip. cmp is high when the tank amplitude is above the threshold. A PMOS diode
clamps the followers' load near 0.7 V below vcc when a large swing sends the
whole hold current into it.

The coupling ratio is 0.89 for small signals but about 0.7 at the crest,
where the conducting follower loads its base. The trip is therefore set by
the threshold with a slope of about 1.5 mV of tank amplitude per mV, and each
fF of extra capacitance at a follower base raises the trip by about 9 mV.
The threshold is v(thp) - v(thn) = 0.327 V, which puts the trip on a
sinusoidal tank swing at 0.402 V at the typical corner (offset bench with no
mismatch, ``signoff sim signoff/lisvo.toml offset --corner tt --samples 0``).
In the macro the tank swing of band 7 carries a common-mode second harmonic,
so the detector there trips at a half peak-to-peak amplitude up to 15 mV
higher than in band 0. The threshold centres the calibrated amplitudes of
both bands on 0.400 V. The benches set the bias inputs as follows:

* thn = vdd - 0.427 V
* thp = vdd - 0.1 V

Each is fed through 1.2 kohm. The replica draws 0.33 uA of base current from
thp, so 1 kohm more in series with thp lowers the trip by about 0.5 mV.

2 Ports
=======

The peak detector's ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 10 56

   * - Port
     - Dir
     - Function
   * - c1, c2
     - in
     - tank nodes, about 0.4 V peak at 60 GHz around vcc
   * - thn
     - in
     - follower base bias, vdd - 0.427 V
   * - thp
     - in
     - replica base bias, vdd - 0.1 V
   * - detector
     - out
     - followers' collectors, to the comparator
   * - replica
     - out
     - replica's collectors, to the comparator
   * - nbias
     - in
     - gate of the 100 uA reference diode, 50 uA per um at l = 0.5 um
   * - vcc, gnd
     - supply
     - analog supply

The comparator's ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 10 56

   * - Port
     - Dir
     - Function
   * - detector
     - in
     - followers' collectors, load of eight units
   * - replica
     - in
     - replica's collectors, load of one unit
   * - nbias
     - in
     - gate of the 100 uA reference diode
   * - vcc, gnd
     - supply
     - analog supply
   * - vddl
     - supply
     - logic supply of the output stage
   * - cmp
     - out
     - vddl logic, high when the tank amplitude is above the threshold

The two cells hang 6.5 um2 of gate area on nbias.

3 Benches
=========

The offset bench drives c1 and c2 through 300 ohm from a differential source
at the tank's resonance, which an AC analysis finds first. Each side also
carries 88 fF and 74 pH to vcc, so that the band 0 tank's impedance holds at
the fundamental and its capacitance takes the followers' current peaks. The
amplitude rises from 0.384 V to 0.430 V and back over 10 ns after 3 ns of
bias settling. The trip is the fundamental tank amplitude over the period
before the crossing of cmp through vddl/2, averaged over the rising and the
falling crossing. The comparator answers the ramp about 0.5 ns late either
way, so the rising and falling trips differ by about 15 mV. Their mean is
within 0.5 mV of the trip that a copy of the deck finds with the amplitude
held for 8 ns (405.0 to 406.5 mV at the typical corner).

The detstep bench uses the same source, held at 0.6 V until 4 ns and then
stepped to 0.4 V at a zero crossing of the carrier. The tank's own envelope
time constant, about 60 ps, shapes the edge. The bench prints the time for the
hold node to come within 2 mV of its final value, the least voltage across the
hold node's tail and the time for cmp to cross vddl/2 after the step. The
followers' crest compresses at large swings, so the hold node falls by only
40 mV for this step.

Both benches load cmp with an sg13g2_buf_1 and feed nbias from a
diode-connected sg13_lv_nmos (w = 2 um, l = 0.5 um) carrying 100 uA.

4 Figures
=========

All figures are from the schematic, made by the CI run named in the README's
results. With mismatch, the offset bench gives a sigma of 2.07 mV over 30
samples at the typical corner, against the specification's 4 mV. The trip
at the other corners without mismatch was not run in CI.

The step response at the five corners is listed in the following table. The
step ends about 6 mV under the sinusoidal trip.

.. list-table::
   :header-rows: 1
   :widths: 22 18 14 16 16

   * - Corner
     - Step, V
     - settle_ns
     - tail_headroom_v
     - decide_ns
   * - tt
     - 0.592 to 0.392
     - 0.83
     - 0.609
     - 0.76
   * - slow
     - 0.589 to 0.391
     - 0.95
     - 0.464
     - 0.68
   * - fast
     - 0.594 to 0.394
     - 0.74
     - 0.772
     - 0.90
   * - slow_hot
     - 0.585 to 0.391
     - 1.07
     - 0.610
     - 0.73
   * - fast_cold
     - 0.597 to 0.394
     - 0.39
     - 0.620
     - 1.80

The decision time at 5 mV of overdrive was measured only with the first
comparator (0.58 to 0.81 ns) and was not run again.

The load that the detector puts on each tank node at 60 GHz is listed in the
following table. It was taken outside the project's benches, with the earlier
comparator, by driving c1 and
c2 from ideal sources and taking the fundamental of the current into the
coupling capacitor. The supply current of both cells is taken at 0.4 V.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 20 20

   * - Corner
     - Small signal, fF and mS
     - At 0.4 V, fF and mS
     - At 0.6 V, fF and mS
     - vcc current, mA
   * - tt
     - 4.2, 0.19
     - 4.5, 0.21
     - 4.8, 0.25
     - 1.04
   * - slow
     - 4.7, 0.22
     - 5.0, 0.25
     - 5.3, 0.29
     - 0.99
   * - fast
     - 3.8, 0.20
     - 4.0, 0.21
     - 4.4, 0.25
     - 1.07

The supply current stayed under the 1.1 mA budget with that comparator. The
tail that the comparator has now draws 0.35 mA more, which puts both cells
near 1.4 mA, 0.3 mA over the budget, while the power row keeps its margin.
With that comparator the vddl current was leakage only. The feedback resistor
now carries 0.07 to 0.16 mA from vddl while cmp is low and 0.08 to 0.19 mA
from vcc while cmp is high, from DC sweeps of the comparator alone at the five
corners and the ss_bcs crossing, outside the benches. The conductance is
mostly the followers' base resistance seen through the coupling capacitor, and
it adds 6 to 8% to the band 0 tank's loss at 0.4 V.

5 Limits
========

The bias at the follower bases settles with a time constant of about 0.5 ns,
and after a supply ramp the trip is within 1 mV of its final value after
about 3.5 ns. Calibration should start no earlier. Under a 0.6 V swing the
followers saturate by up to 0.8 V base to collector, which the clamp limits,
and they answer the step to 0.4 V within 1.1 ns at every corner.
