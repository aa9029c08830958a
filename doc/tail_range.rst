.. ----------------------------------------------------------------------------
.. tail_range.rst   tail current range over the operating range
.. ----------------------------------------------------------------------------

==========
Tail range
==========

1 Design
========

The tail DAC gives I = I_unit (46 + code) in each of two ranges. Bit 5 of
the code adds a PMOS leg of 2.33 times the reference to the DAC's gate line,
which raises the unit by 1.63 to 1.65 over the corners, so that the upper
range's code 0 sits 1.2 to 2.1 LSB under the lower range's code 31. The
search decides bit 5 at the upper range's code 0 and then stays in one
range, so the overlap leaves no current out of reach. The 64 codes span 2.7
to 1, and one code never moves the current by more than 2.2 %. The output array of 105 units
is the one of the 5-bit DAC, and the range leg and its switch sit in the
reference part of the cell.

The FSM searches all six bits, bit 5 first, and starts the core at code
101000, the upper range's code 8. That is the highest code that keeps the
peak VCE under 1.5 V at fast_cold in band 7, so that the weak corners start
with as much loop gain as the strong corners allow.

The reference diode of the output array takes a replica of the unit
switches in its drain. The switches' gates sit at vddl, which sets the
output legs' drain voltage at the slow corners, and the replica gives the
diode the same drain voltage. Without it the legs copied 15 % less at
slow_hot than at fast_cold.

2 Current needed at each corner
===============================

The current that gives the trip was taken from ``make tail-need``, which
runs ``benches/tailneed.sp`` at the five locked corners in bands 0 and 7 and
reads the runs with ``tools/tail_need.py``. The deck holds the blocks of
``lisvo_analog`` with the DAC at code 0 and adds an ideal current at the
pair's tail, so that the tail node keeps the DAC's capacitance, and reads
the settled amplitude after a kick at eleven currents. The runs below were
made with the tail deck of commit d739c3f and the first 5-bit DAC, whose
code 0 set the lowest current of each sweep. The currents are those of the
pair, so they do not depend on the DAC.

The following table gives the current in mA at which the amplitude reaches
the trip of 0.40 V and the trip less and plus the detector's 3-sigma offset
of 12 mV, the pair's least VCE at the trip, and the current at which the
peak VCE reaches 1.5 V.

========== ==== ======= ======= ======= ========= ============
Corner     Band 0.388 V 0.400 V 0.412 V Least VCE VCE of 1.5 V
========== ==== ======= ======= ======= ========= ============
tt         0    2.10    2.15    2.21    0.360     5.67
tt         7    3.88    3.97    4.07    0.373     8.12
slow       0    2.17    2.23    2.29    0.427     4.56
slow       7    4.44    4.55    4.66    0.446     7.48
fast       0    2.15    2.21    2.26    0.284     over 8.7
fast       7    3.76    3.85    3.94    0.298     over 8.7
slow_hot   0    3.00    3.08    3.17    0.347     over 6.5
slow_hot   7    6.25    6.43    6.61    0.389     over 7.9
fast_cold  0    1.75    1.80    1.84    0.388     4.42
fast_cold  7    2.96    3.03    3.11    0.385     6.42
========== ==== ======= ======= ======= ========= ============

Band 7 needs 2.96 mA at fast_cold and 6.61 mA at slow_hot at the ends of
the offset, 2.23 to 1, and band 0 needs 1.81 to 1. The pair is not
saturated at the trip at slow_hot, where its least VCE is 0.389 V, so the
tail alone reaches the trip there. The 5-bit DAC spanned 1.67 to 1.

The DAC's own current moves with the corner as well. At code 0 in band 7
the first DAC gave 2.83 mA at slow_hot and 3.54 mA at fast_cold in a DC run
of the DAC alone with its output at vcc less one VBE of each corner, 0.80
to 1. The output legs' switches, whose gates sit at vddl, left the legs
0.42 V of drain voltage at slow_hot against 0.64 V for the reference diode,
and the reference legs' and the PMOS mirror's drain voltages follow vcc. The
replica switch brought the ratio to 0.84. Longer mirror devices of 0.5 to
1 um moved it to 0.87 at most, and they slowed the gate line, so they were
not kept.

3 Loop gain at the first code
=============================

``benches/loopgain.sp`` drives c1 and c2 differentially on the blocks of
``lisvo_analog`` at the first code and reads the pair's admittance through
probes in its collectors. The loop gain is the pair's negative conductance
over the rest of the tank's conductance, where the whole admittance is
real. Plan section 9 asks for at least 2 in every band at every corner.

The start code is the upper range's code 8. At the upper range's code 12
the cal bench gave a peak VCE of 1.52 V at fast_cold in band 7 (schematic
run, ``signoff sim signoff/lisvo.toml cal --schematic --corner fast_cold
--at band=7``), and at code 8 it gave 1.464 V in the CI run of commit 481abe5. The
loop gains at code 8 on the extracted core, from the CI run of commit
481abe5, are listed in the following table.

==========  ======  ======  ======
Corner      Band 0  Band 3  Band 7
==========  ======  ======  ======
tt          2.29    2.07    1.94
slow        2.33    1.94    1.71
fast        2.30    2.18    2.11
slow_hot    1.45    1.26    1.16
fast_cold   3.45    3.23    3.07
==========  ======  ======  ======

In the same run the start-up row holds at slow_hot in bands 0 and 1 (2.69
and 2.96 ns) and misses in bands 2 to 7 (3.23 to 4.20 ns, and band 7's
swing still moved by 1.2 mV over the last 0.5 ns of the 5.5 ns run). fast_cold's peak VCE sets the start
code, while slow_hot needs about 1.6 times fast_cold's current at the same
code for a loop gain of 2, and the DAC gives slow_hot 0.82 times it. The two
cannot both hold with a reference that does not rise with temperature.

4 Calibration at the new corners
================================

With the range DAC the cal bench calibrates band 7 at slow_hot to code 58
with 0.398 V, 354 mVpp at the buffer and a least VCE of 0.39 V, and at
fast_cold to code 2 with 0.420 V and a peak VCE of 1.464 V, in the CI run
of commit 481abe5. Band 0 ends at code 47 with 0.387 V at slow_hot and at
code 4 with 0.393 V at fast_cold. The ampstep bench gives the ends of the
range in bands 0, 3 and 7 listed in the following table, in V, each
column a code in a band (``signoff sim signoff/lisvo.toml ampstep --at
band=0,3,7`` on the extracted core, at slow_hot and fast_cold with commit
7084eda, whose range leg was 1 % larger, and at the other corners with
commit ab81bc2).

==========  ========  ========  ========  =========  =========  =========
Corner      0 in b0   0 in b3   0 in b7   63 in b0   63 in b3   63 in b7
==========  ========  ========  ========  =========  =========  =========
tt          0.229     0.220     0.224     0.604      0.604      0.609
slow        0.205     0.178     0.167     0.596      0.578      0.573
fast        0.253     0.257     0.271     0.596      0.604      0.615
slow_hot    0.020     0.004     0.002     0.470      0.445      0.421
fast_cold   0.346     0.366     0.392     0.685      0.690      0.697
==========  ========  ========  ========  =========  =========  =========

The largest step of one code is 10.7 mV at tt, slow, fast and fast_cold.
At slow_hot it is 12.8 mV in band 3 and 16.8 mV in band 7, at the upper
range's codes 0 to 1, where the tank swings 0.13 to 0.19 V and the
amplitude still rises steeply with the current.

5 Open items
============

The rows that the range does not meet yet stand in ``signoff/pending`` with
their figures and attempts. The next step named there is a tail reference
with a share that rises with temperature, which the following study found
too slow at the supply ramp in its first form. A share of 74 % from the
collector of an npn of eight units against one unit, both fed from iref,
with 0.73 kohm in its emitter, gave 0.92 of slow_hot's current at fast_cold,
but it settled only 1 ns after the supply ramp, against the gate line's
0.5 ns. That study ran outside the benches and its deck was not kept.
