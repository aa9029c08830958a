.. ----------------------------------------------------------------------------
.. core_layout.rst   drawn core, its checks and block figures
.. ----------------------------------------------------------------------------

==========
Drawn core
==========

1 Design
========

The core is the pair, the band bank and the tail DAC. Each is drawn by
``layout/draw_core.py`` from the kit's PCells of the SG13_dev library, with a
module of its own under ``layout/``, and written to ``build/layout``
(``make layout``). The coils stay lumped outside the core, and the standard
cells that drive the bank's switches and the DAC's switches sit in the
schematic leaf ``core_drivers``, so that the drawn cells hold kit devices
only.

The pair places Q1 and Q2 (npn13G2, Nx = 4) as mirror images about the
tank's axis, with c1 on the left and c2 on the right. Their substrate rings
coincide on the axis, and the emitters join on a 4 um Metal2 tail bus that
leaves along the axis. The collectors rise to TopMetal1 along their bars and
the bases to Metal3, each standing off from the emitter bar.

The band bank has one row a bit, lowest first, with the fixed capacitors on
top. Every row is mirrored about the axis. c1's capacitors lie on the left,
c2's on the right, and each bit's switch lies on the axis between its two
bottom nodes, with its fingers turned across the axis. The bit's two bias
resistors lie mirrored under the switch. Gate, bias and ground trunks run
down the axis on Metal3, and c1 and c2 are 5 um TopMetal1 buses over their
side's top plates.

The tail DAC's output legs and its reference diode are one array of 105 unit
transistors (w = 2.1 um, l = 0.4 um), ringed by 48 dummy units with every
terminal on gnd. The map below is the script's own, seen from above with the
top row first. F is the fixed leg, 0 to 4 the code legs, R the reference
diode and D a dummy. Every row reads the same from either end and the map
reads the same upside down, so each leg's units are symmetric about both
axes through the centre unit, which is leg 0's single unit. Each row holds
at most four of the legs whose drains need a track. R needs none. Its gates
join the gate line, and its drains form the node dref, which a Metal3 line
inside each row's own units carries to a Metal4 bus over the right column
of dummies. The other legs' drains run right on Metal3 tracks 0.37 um wide
at a 0.61 um pitch, which keeps the 0.24 um space that Mn.e sets beside a
line wider than 0.39 um (Design failures and their fixes, section 28). The script checks each leg's count and centroid
whenever it runs.

::

    DDDDDDDDDDDDDDDDD
    DF3RF4FRFRF4FR3FD
    DF4F2FRF4FRF2F4FD
    DFR4FRF3F3FRF4RFD
    DFRR14RR0RR41RRFD
    DFR4FRF3F3FRF4RFD
    DF4F2FRF4FRF2F4FD
    DF3RF4FRFRF4FR3FD
    DDDDDDDDDDDDDDDDD

The series switches lie in a column right of the array, and the input
reference, band legs, PMOS mirror and detector bias lie in two rows above
it. The tail leaves on a 4 um Metal4 and Metal5 bus along the right side.

The range leg xpout_r lies right of xpout in the PMOS row, on the same pmir
gate bar and the same vcc rail. Its switch xsw_range lies beside it in
the same n-well. A Metal2 band carries prange from the leg's drains to the
switch's sources, and the switch's drains drop on Metal4 to the gate line's
channel track. The replica switch xsw_r, which joins dref to the gate line,
lies right of the band legs and under the channel. Its 28 fingers of 2.3 um,
the output switches' size, form two rows of 14 that face each other across
the dref rail, where the bus from the array lands. Their drains rise on
Metal2 to the gate line's track.

codeg5 has a Metal4 line beside those of the switch column, labelled at the
cell's lower edge like codeg0 to codeg4, and it rises past the switches to
xsw_range. The vddl line rises on in the same way to the gates of xsw_r.
The new devices fill room that the reference rows left beside the switch
column, so the cell keeps its width. The narrower base leg, now 2.2 um, lets
the channel tracks move down by 0.5 um, and the cell measures 47.29 by
53.37 um.

2 Checks
========

``signoff run signoff/lisvo_core.toml`` runs the kit's KLayout DRC deck,
LVS against each cell's schematic and a capacitance-only extraction, and
simulates the extracted netlists in the core's own benches. The kit's deck
checks the space beside a wide line with shielding, which hides the wide
line's neighbour, so ``make layout-rules`` runs ``tools/wide_space.py`` on
the three cells, with ``make test``. It checks M1.e and M1.f, Mn.e and Mn.f
on Metal2 to Metal5, and TM2.bR without shielding, at the values of the
kit's rule table, and fails on any place under the space. The figures
are from the CI run of commit b0b9490 and are listed in the following
table.

==========  ==============  =========  ======  ========================  ==============
Cell        Size (um)       Area       DRC     LVS                       Wiring
==========  ==============  =========  ======  ========================  ==============
core_pair   23.60 x 7.68    181 um2    clean   2 devices, 6 ports        14.3 fF
band_bank   16.96 x 35.44   601 um2    clean   17 devices, 9 ports       60.8 fF
tail_dac    47.29 x 53.37   2524 um2   clean   30 devices, 15 ports      449.5 fF
==========  ==============  =========  ======  ========================  ==============

Each collector of the pair carries 4.4 fF of wiring, 2.8 fF of it to
ground. Each tank bus of the bank carries about 6.7 fF, of which 0.85 fF
lies between c1 and c2. The interleaved finger strips of bit 2's switch put
4.9 fF between its two bottom nodes, which adds to the bit's off-state
capacitance and so lowers its step and its Q. The fixed capacitors of the
bank were reduced from 22 to 15 fF a side to make room for this wiring.

3 Block rows
============

Each cell has a row of its own in the core's configuration, judged on the
extracted netlist at the five corners. The pair's bench drives c1 and c2
differentially at 60 GHz with each base at k_f of the opposite collector,
and its tail carries the current that a DAC of its own gives at band 7's
first code, 101000, at that corner. The bank's bench switches each bit on
alone against all bits off at 60 GHz. The DAC's bench holds the tail one
VBE under vcc in band 7, runs code 0, each single bit and code 31 in each
range, builds every code's current from its bits' steps, and does so for
each of 30 mismatch samples at the typical corner. The rows and their worst
figures in the same run are listed in the following table. The pair's and
the bank's rows miss at slow_hot and stand in the list of open items, with
rows of the project's own that hold them at the other corners.

=================  ==============================  ===========  ==========  ============
Row                Figure                          Limit        Worst       Where
=================  ==============================  ===========  ==========  ============
pair_conductance   negative conductance            5.0 mS min   4.22 mS     slow_hot
bank_q             least Q of a bit's step         3.0 min      2.93        slow_hot
bank_steps         departure from binary steps     10 % max     5.83 %      slow_hot
dac_dnl            worst DNL over 30 samples       0.5 LSB max  0.261 LSB   tt
dac_range_overlap  least overlap of the ranges     0 LSB min    0.443 LSB   tt
=================  ==============================  ===========  ==========  ============

The DAC's units were first 1.5 um by 0.2 um, which gave a worst DNL of
0.533 LSB over the same 30 samples, and then 2.1 um by 0.28 um. When the
fixed leg grew from 23 to 46 units, each unit's current fell by about a
third, to 32 uA in band 0, and at l = 0.28 um the worst DNL of the
schematic over 30 samples at each of the three corners reached 0.50 LSB. At
l = 0.4 um each unit keeps its earlier overdrive (Design failures and their
fixes, section 17).

4 Extracted netlists in the macro
=================================

Every bench of the macro simulates the drawn core from its extraction.
Magic extracts each finger of the bank's switches and each unit of the DAC
as a device of its own, and the DAC's 48 dummies too, which made the macro's
benches about three times slower. ``make extract`` therefore runs
``signoff extract`` and then ``tools/merge_devices.py``, which folds the
fingers that share every terminal, length, flag, width, area and perimeter
into one device with the kit's multiplier m set to their count, and drops
devices whose four terminals are on one net. Every capacitor is kept. The
kit's sg13_lv model gives one device of summed width, areas and perimeters
with ng set to the count less capacitance than the fingers that it
replaces, so each folded device keeps one finger's geometry. The macro's
configuration takes these merged netlists for the bank and the DAC through
their ``extracted`` keys, where sign-off checks that they match the
schematic and hold Magic's capacitance. The merge bench sets both netlists
side by side in AC at 60 GHz, and three rows of the project's own hold the
merged bank's differential capacitance in bands 0 and 7 and the merged
DAC's capacitance at the tail within 0.5 % of Magic's netlists at every
corner. The core's own rows use Magic's netlists, in which every unit of
the DAC keeps its own mismatch.

5 Planted fault
===============

``tests/faults/bank_bit2_size.patch`` copies bit 1's capacitor side into bit
2's row of the layout script. LVS of the band bank then fails on the areas
of xcap2a and xcap2b, 11.8 um2 in the layout against 23.8 um2 in the
schematic, and sign-off reports the fault as caught.

6 Layout view
=============

``doc/core_layout.png`` is generated by ``layout/draw_core.py`` with each
``make layout``. It shows the pair, the band bank and the tail DAC from left
to right.

.. image:: core_layout.png
