# LISVO

LISVO is a 60 GHz LC VCO hard macro for the LO path of a 60 GHz short-range
transceiver on IHP SG13G2. It tunes from 57 to 63 GHz in eight bands at the
tt, slow and fast corners. At fast_cold the lowest band stops at 57.66 GHz,
and at slow_hot the top band at 61.99 GHz. It sets its own tail current at
start-up, so that the tank settles at 0.40 V peak at every corner without a
hand-picked code.

## 1 Design

An npn13G2 cross-coupled pair drives a tank of lumped coils (Q = 12 at
60 GHz), a 3-bit cap_cmim band bank with sg13_lv switches and an AC-coupled
sg13_lv MOS varactor. The bases of the pair are fed from an inductive divider
on the coils, so they see k_f = 0.5 L1 / (0.5 L1 + L2) = 0.28 of the collector
swing and the tank can swing 2 / (1 + k_f) times further before the pair
saturates (Low-Phase-Noise 54-GHz Transformer-Coupled Quadrature VCO and
76-/90-GHz VCOs in 65-nm CMOS, Section III). A 6-bit current-mirror DAC
feeds the tail. band[2:0] scales its reference with the tank's loss, each of
its two ranges holds 32 codes of I_unit (46 + code), and code bit 5 raises
the unit by about 1.64, so that the 64 codes span 2.7 to 1 over the five
corners' needs. After power-up a successive-approximation FSM searches the code,
from a start code that keeps the pair's peak VCE under 1.5 V at the fast,
cold corner, until a peak detector with a matched replica and an npn
comparator report the target amplitude. An emitter-follower buffer on the
base taps drives 30 fF per side.

```
                  vcc (centre tap of L1)
                        |
     c1 --L2-- b2 --0.5 L1--+--0.5 L1-- b1 --L3-- c2          tank c1, c2
      |         |                        |        |
      |         +------- buffer --------> outp, outn (30 fF each)
      +-- band_bank (band[2:0]) --+-- varactor (vtune) --+
      +-- peak_detector (thn, thp) --> comparator --> cmp --> cal_fsm (250 MHz)
   core_pair: Q1 (c1, b1), Q2 (c2, b2), emitters --> tail_dac <-- code[5:0], band[2:0], iref
```

Each block is one hand-written SPICE subcircuit under `spice/`, with the
reason for each device's size beside it. The core (pair, band bank and tail
DAC) is drawn from the kit's PCells by `layout/draw_core.py`, and every bench
of the macro simulates it from its extracted layout. The FSM is
`rtl/cal_fsm.sv`, which ngspice co-simulates through d_cosim and Icarus
Verilog behind kit standard cells on vddl.

| Block | File | Contents |
|---|---|---|
| Core pair | `spice/core_pair.spice` | Q1, Q2 npn13G2, Nx = 4 each, drawn |
| Coils | `spice/coils.spice` | L1 halves 17 pH, L2 = L3 = 43.7 pH, series loss for Q = 12 |
| Band bank | `spice/band_bank.spice` | fixed MIM, 3 binary cap_cmim pairs with sg13_lv_nmos switches and rhigh bias, drawn |
| Varactor | `spice/varactor.spice` | sg13_lv_nmos inversion-mode pair, AC-coupled, gates at vddl |
| Tail DAC | `spice/tail_dac.spice` | band-scaled reference with a range leg, two ranges of a 5-bit binary mirror in a common-centroid array, bias for the detector, drawn |
| Core drivers | `spice/core_drivers.spice` | kit logic cells that drive the bank's and the DAC's switches |
| Peak detector | `spice/peak_detector.spice` | AC-coupled followers on c1, c2, replica of four units, one hold node |
| Comparator | `spice/comparator.spice` | collector loads, npn gain stage, output on vddl |
| Buffer | `spice/buffer.spice` | npn13G2 emitter followers on the base taps, 2.5 mA per side |
| Calibration logic | `spice/cal_logic.spice`, `rtl/cal_fsm.sv` | SAR FSM behind kit cells and bridges of 50 ps edges |
| Macro | `spice/lisvo_analog.spice`, `spice/lisvo_top.spice` | the blocks with the runs between them, and the FSM |
| Real-number model | `rtl/lisvo_model.sv` | band, code and vtune to frequency, amplitude and the comparator's answer |
| FSM flow | `flow/` | the stock OpenROAD flow of ihp-sg13g2 for `cal_fsm` at 250 MHz |

The datasheet (`doc/datasheet.rst`) gives the macro's pins, operating
conditions, characteristics, calibration timing, phase-noise shares and
layout in one place.

## 2 Ports

The ports of `lisvo_top` are listed in the following table.

| Port | Direction | Level | Function |
|---|---|---|---|
| vcc, gnd | supply | 1.43 to 1.57 V | analog supply |
| vddl | supply | 1.14 to 1.26 V | logic, switch drivers, comparator output |
| iref | in | 100 uA | tail reference current from the chip bias, noiseless in the phase-noise figures, which hold -100 dBc/Hz for up to 5.2 pA/rtHz on it at 10 MHz (datasheet section 8) |
| vtune | in | 0.2 to 1.2 V, held at 0.7 V during calibration | varactor control |
| thn, thp | in | vcc - 0.427 V, vcc - 0.1 V | detector bias and replica bias, whose difference sets the threshold |
| band[2:0] | in | vddl logic | band select, 0 is the highest band |
| clk | in | vddl logic | 250 MHz clock |
| rst_n | in | vddl logic | asynchronous reset, held low until vcc and vddl are in range |
| en | in | vddl logic | start of calibration, with or after the release of rst_n, once vcc is in range |
| done, code[5:0] | out | vddl logic | calibration complete, tail code readback, 40 from reset |
| outp, outn | out | RF | LO into 30 fF per side |

## 3 Results

Every figure below was made by the CI run of commit b0b9490 on a clean
clone (`bash .ci/run` with an empty HOME), which ran `signoff run` on each
configuration of `signoff/` at the five locked corners: typical (tt,
1.50 V, 27 C), slow (ss, 1.43 V, -40 C, worst-case passives and HBTs), fast
(ff, 1.57 V, 105 C, best-case passives and HBTs), slow_hot (ss, 1.43 V,
105 C, worst-case) and fast_cold (ff, 1.57 V, -40 C, best-case). slow_hot is
the weakest tank that the operating range allows and fast_cold the
strongest. The drawn core (pair, band bank, tail DAC) is simulated from its
extracted layout in every bench that holds it, and the other blocks from
their schematics with estimated wire loads. A figure of a bench that holds
the core is marked as from the extracted layout. The detector and
comparator are not part of the drawn core, so their rows are marked as from
the schematic. Model rows come from the real-number model fitted at each
corner, and logic rows from Icarus and the OpenROAD flow. The table gives
each row's worst value over the corners and the bands it is run at. Rows
listed as missed stand in `signoff/pending` with their figures and
attempts. The rows named `detector_*`, `gate_line`, `code_*`,
`first_code_gain_*`, `vce_least_slow_hot`, `model_band_*` and `merged_*` are
the project's own, and the two rows at the ss_bcs crossing (ss, 1.43 V, -40 C,
best-case passives and HBTs) come from `signoff/lisvo_crossing_rows.toml`.

| Row | Limit | Worst value | Where | Source | Status |
|---|---|---|---|---|---|
| band_low | at most 57 GHz | 57.66 | fast_cold | extracted | missed, listed |
| band_high | at least 63 GHz | 61.99 | slow_hot | extracted | missed, listed |
| band_overlap | at least 20 % | 37.70 | slow_hot | extracted | met |
| main_typical | 0.36 to 0.44 V | 0.410 | tt band 7 | extracted | met |
| amplitude | 0.36 to 0.44 V | 0.417 | fast_cold band 7 | extracted | met |
| cal_time | at most 40 ns | 36.17 | slow_hot band 0 | extracted | met |
| vce_peak | at most 1.5 V | 1.470 | fast_cold band 7 | extracted | met |
| buffer_swing | at least 300 mV | 330.7 | slow_hot band 0 | extracted | met |
| power | at most 30 mW | 19.83 | tt band 7 | extracted | met |
| startup | at most 3 ns | none, swing still moving at 5.5 ns | slow_hot band 7 | extracted | missed, listed |
| offset | at most 4 mV | 2.073 | tt, sigma of 30 samples | schematic | met |
| phase_noise | at most -100 dBc/Hz | -101.6 | slow_hot band 7 | extracted, estimate | met |
| model_frequency | at most 1 % | 1.004 | fast_cold | model | missed, listed |
| logic_bench | at most 0 | 0 | tt | Icarus | met |
| logic_reset | at most 0 | 0 | tt | Icarus | met |
| logic_setup | at least 0 ns | 0.0554 | tt | OpenROAD | met |
| logic_hold | at least 0 ns | 0.0697 | tt | OpenROAD | met |
| logic_routing | at most 0 | 0 | tt | OpenROAD | met |
| detector_headroom | at least 0.4 V | 0.464 | slow | schematic | met |
| detector_settle | at most 2.5 ns | 1.067 | slow_hot | schematic | met |
| detector_decision | at most 2 ns | 1.805 | fast_cold | schematic | met |
| gate_line | at most 0.5 ns | 0.476 | slow_hot band 0 | extracted | met |
| code_step_band0 | at most 12 mV | 10.42 | slow_hot band 0 | extracted | met |
| code_step_band7 | at most 12 mV | 16.84 | slow_hot band 7 | extracted | missed, listed |
| code0_amplitude | at most 0.4 V | 0.342 | fast_cold band 0 | extracted | met |
| code0_amplitude_band7 | at most 0.4 V | 0.399 | fast_cold band 7 | extracted | met |
| code63_amplitude_band0 | at least 0.4 V | 0.466 | slow_hot band 0 | extracted | met |
| code63_amplitude_band7 | at least 0.4 V | 0.426 | slow_hot band 7 | extracted | met |
| code_step_band3 | at most 12 mV | 12.87 | slow_hot band 3 | extracted | missed, listed |
| code0_amplitude_band3 | at most 0.4 V | 0.367 | fast_cold band 3 | extracted | met |
| code63_amplitude_band3 | at least 0.4 V | 0.446 | slow_hot band 3 | extracted | met |
| vce_least_slow_hot | at least 0.3 V | 0.350 | slow_hot band 0 | extracted | met |
| first_code_gain_band0 | at least 2 | 1.436 | slow_hot band 0 | extracted | missed, listed |
| first_code_gain_band3 | at least 2 | 1.265 | slow_hot band 3 | extracted | missed, listed |
| first_code_gain_band7 | at least 2 | 1.166 | slow_hot band 7 | extracted | missed, listed |
| model_band_low | at most 57 GHz | 56.02 | fast_cold | model | met |
| model_band_high | at least 63 GHz | 62.17 | slow_hot | model | missed, listed |
| model_band_overlap | at least 20 % | 42.41 | slow_hot | model | met |
| merged_bank_band0 | at most 0.5 % | 0 | every corner | extracted | met |
| merged_bank_band7 | at most 0.5 % | 0 | every corner | extracted | met |
| merged_dac_tail | at most 0.5 % | 0 | every corner | extracted | met |
| amplitude_stretch | 0.38 to 0.42 V | 0.417 | fast_cold band 7 | extracted | stretch, met |
| phase_noise_stretch | at most -106 dBc/Hz | -101.6 | slow_hot band 7 | extracted, estimate | stretch, missed |
| detector_decision_ss_bcs | at most 2 ns | 1.626 | ss_bcs | schematic | met |
| detector_settle_ss_bcs | at most 2.5 ns | 0.347 | ss_bcs | schematic | met |

The phase noise is an estimate from .noise densities and an impulse
sensitivity function taken from transient (Phase noise estimate, section 1).
The same run gave -108.2 and -106.2 dBc/Hz at tt, -109.7 and -108.8 dBc/Hz at slow, -107.7 and -109.1 dBc/Hz at fast, -104.8 and -101.6 dBc/Hz at slow_hot, -108.9 and -108.4 dBc/Hz at fast_cold, in bands 0 and 7.

Each row that misses at some corners stands in `signoff/pending` beside a
row of the project's own that holds the same figure and limit at the
corners where it is met. Those rows are listed in the following table.

| Row | Limit | Worst value | Where | Source | Status |
|---|---|---|---|---|---|
| startup_four_corners | at most 3 ns | 1.992 | slow band 7 | extracted | met |
| band_low_four_corners | at most 57 GHz | 56.78 | fast | extracted | met |
| band_high_four_corners | at least 63 GHz | 63.48 | slow | extracted | met |
| model_band_high_four_corners | at least 63 GHz | 63.35 | slow | model | met |
| code_step_band3_four_corners | at most 12 mV | 10.32 | tt band 3 | extracted | met |
| code_step_band7_four_corners | at most 12 mV | 10.90 | fast band 7 | extracted | met |
| first_code_gain_band0_four_corners | at least 2 | 2.261 | tt band 0 | extracted | met |
| first_code_gain_band3_three_corners | at least 2 | 2.073 | tt band 3 | extracted | met |
| first_code_gain_band7_two_corners | at least 2 | 2.113 | fast band 7 | extracted | met |
| model_frequency_four_corners | at most 1 % | 0.775 | fast | model | met |

The drawn core's own rows come from `signoff/lisvo_core.toml` in the same
run, on Magic's extraction of each cell. They are listed in the following
table.

| Row | Limit | Worst value | Where | Status |
|---|---|---|---|---|
| pair_conductance | at least 5 mS | 4.223 | slow_hot | missed, listed |
| bank_q | at least 3 | 2.928 | slow_hot | missed, listed |
| bank_steps | at most 10 % | 5.830 | slow_hot | met |
| dac_dnl | at most 0.5 LSB | 0.261 | tt sample 30 | met |
| dac_range_overlap | at least 0 LSB | 0.443 | tt sample 26 | met |
| pair_conductance_four_corners | at least 5 mS | 5.918 | slow | met |
| bank_q_four_corners | at least 3 | 3.640 | slow | met |

The kit's DRC deck and the project's wide-line space check (`make
layout-rules`, Drawn core document, section 2) found no violation in any
cell, and LVS matched all three.
Each of the four planted faults was caught: the detector's hold tail at a
tenth of its width by detector_settle, the varactor at a ninth of its width
by model_band_overlap (the model's bands then leave gaps), bank bit 2 drawn
with bit 1's capacitor by LVS, and the FSM with the comparator's sense
swapped by the logic bench. In that run lisvo ended SIGNOFF OPEN, lisvo_core ended SIGNOFF OPEN and lisvo_crossing_rows ended SIGNOFF PASS.

The band coverage of the same run is plotted below by `tools/plot_bands.py`
(`python3 tools/plot_bands.py build/signoff/lisvo/spec/bands doc/bands.png`),
each band from vtune 0.2 V to 1.2 V at the code that calibration ends on at
that corner. Bands 0 and 7 take the cal bench's code and bands 1 to 6 the
code of the FSM on the model, both from `benches/band_codes.inc`, which
`tools/band_codes.py` writes (`make band-codes`). At fast_cold band 7 stops
at 57.66 GHz, 0.66 GHz over the band_low row, and at slow_hot band 0 stops
at 61.99 GHz, 1.01 GHz under the band_high row. Code 32, the search's first
trial, swings the tank further and lowers the band, but it is held for one
clock only.

![Band coverage at the five corners](doc/bands.png)

## 4 Drawn core

The pair, the band bank and the tail DAC are drawn by `layout/draw_core.py`
(`make layout`), one module a cell, from the kit's PCells. The pair is
symmetric about the tank's axis, the bank is mirrored side for side, and the
DAC's unit legs form a common-centroid array with dummies and the reference
diode inside it. The picture below is generated by the same script; the
Drawn core document gives the array map and the checks.

![Pair, band bank and tail DAC](doc/core_layout.png)

## 5 Set-up and use

The project needs the tools of the `chip` machine image: ngspice 45 with
d_cosim, Icarus Verilog 13, Yosys with read_slang, KLayout, Magic, Netgen,
OpenROAD and OpenSTA with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3.11
and the IHP SG13G2 kit in `$PDK_ROOT`. It also needs `signoff`,
the project's sign-off command, which runs every bench at the corners of the
locked limits files and holds each figure to the specification. Only its
last line, SIGNOFF PASS, is signed off. A run that ends SIGNOFF OPEN has
failures that are all listed in `signoff/pending`.

On a fresh machine, two commands do the work. The first draws and extracts
the core, builds the FSM and runs the whole macro calibrating itself at the
typical corner in bands 0 and 7, and prints its figures. The second passes
the tests.

```
make main
make test
```

`make test` installs the Python packages of `requirements.txt`, builds the
FSM, draws and extracts the core, checks the space beside its wide metal
lines, runs the Python tests (`tests/`), the FSM's
Icarus bench and its ngspice co-simulation, prints `signoff/pending`, and runs
`signoff run` whole on each configuration in `signoff/`, the macro's on
every core and the others on one core each beside it, and then checks the
bands bench's table of calibrated codes against the cal bench of that run.
CI runs the same through `.ci/run`.
While designing, one bench at one corner runs with
`signoff sim signoff/lisvo.toml BENCH --corner tt`. `make -k -j5 crossings`
runs each block's shortest bench at the crossings of the corners, outside CI
(Crossings document). `make flow` runs the FSM through the OpenROAD flow by
hand. `make model-cases` writes the model's parameter sets at the five
corners into `tests/cases/model`, where the logic bench reads them, and
`make model-records` runs the calibration on the model over offset draws at
the corners and crossings (Real-number model document). `make tail-need`
runs the tank's amplitude against an ideal added tail current at the five
corners and prints the current that each corner and band needs (Tail range
document). `make band-codes` runs the cal bench at the five corners in
bands 0 and 7 and writes `benches/band_codes.inc`, the codes at which the
bands bench holds each band, with the FSM on the model's codes in bands 1
to 6.

## 6 Benches and run times

The benches are listed in the following table with the minutes that one run
took in the CI run above, read from its run folders, with the macro's runs
on 8 cores and the other configurations on one core each beside them.

| Configuration | Bench | Kind | Runs | Minutes per run, mean | Minutes per run, longest |
|---|---|---|---|---|---|
| lisvo | cal | deck, whole macro with the FSM, 41 ns | 10 | 6.14 | 8.05 |
| lisvo | startup | deck, supply ramp at the first code, 5.5 ns | 40 | 0.76 | 1.15 |
| lisvo | pnoise | command, search, kicks, .noise, sensitivities | 10 | 2.99 | 3.74 |
| lisvo | ampstep | deck, amplitude at 12 codes of one band | 15 | 1.97 | 2.63 |
| lisvo | bands | deck, 8 bands at vtune 0.2 and 1.2 V at their calibrated codes | 5 | 5.24 | 6.00 |
| lisvo | offset | deck, detector and comparator, mismatch | 30 | 0.26 | 0.33 |
| lisvo | model | command, block simulations four at a time, fit, model, check | 5 | 0.76 | 1.17 |
| lisvo | flow | command, OpenROAD flow and OpenSTA at two corners | 1 | 1.35 | 1.35 |
| lisvo | logic | command, FSM on the model, five parameter sets | 1 | 1.69 | 1.69 |
| lisvo | loopgain | deck, admittances at the first code | 15 | 0.02 | 0.03 |
| lisvo | detstep | deck, 0.2 V down-step of the amplitude | 5 | 0.25 | 0.30 |
| lisvo | merge | command, AC of the folded and extracted bank and DAC at 60 GHz | 5 | 0.07 | 0.09 |
| lisvo_core | bank | deck, AC at 60 GHz, 4 states | 5 | 0.11 | 0.41 |
| lisvo_core | dac | deck, 14 operating points, mismatch | 30 | 0.32 | 0.53 |
| lisvo_core | pair | deck, AC at 60 GHz, DAC's first-code tail | 5 | 0.18 | 0.39 |
| lisvo_crossing_rows | detstep | deck, 0.2 V down-step of the amplitude | 1 | 0.48 | 0.48 |

The whole `.ci/run` took 28.0 minutes on 8 cores in that run, with no
other simulation on the machine. The macro's benches took 25.8 minutes and
its three planted faults 1.6 minutes after them. The run of commit ebc84f0
took 25.6 minutes with nothing beside it, that of commit 5463d9b, whose
circuit and benches were those of ebc84f0, 40.5 minutes with two bench
runs of 14 seconds beside it, and that of commit 70059ff, with the same
benches, 44.6 minutes. The same work thus takes up to 80 % longer from
one run to the next on this shared machine, and CI's time stays in the
list of open items. The bands bench now runs 16
transients of 1.55 ns at a 0.2 ps step a corner, where the first-trial bench
ran 16 of 1.2 ns at 0.4 ps and took 3.0 minutes at fast_cold alone on this
machine (`signoff sim`, outside CI). A cal step of 0.75 ps in place of 0.5 ps took 5.8
against 6.7 minutes at the typical corner in band 7 with the same code and
0.8 mV more amplitude, and was not taken.

## 7 Open items

The DAC's two ranges bring calibration inside the range at every corner,
slow_hot and fast_cold included. What does not hold yet at the operating
range's corners stands in `signoff/pending` with its figures and attempts,
and the datasheet lists it (Datasheet, section 11):
- the start-up at slow_hot in bands 1 to 7 and the loop gain of 2 at the
  first code, which fast_cold's peak VCE holds back while the DAC gives
  slow_hot less current than fast_cold at the same code,
- the code step at slow_hot in bands 3 and 7, where the tank barely swings,
- the bank's Q and the pair's conductance at slow_hot,
- the model's frequency at fast_cold, 1.00 % against 1 %,
- the lowest band at fast_cold, 57.66 GHz at the calibrated code against
  57 GHz, missed after three attempts on the tank (Design failures and
  their fixes, section 26),
- the top band at slow_hot, 61.99 GHz at the calibrated code against
  63 GHz, and the model's top band there, 62.17 GHz (Design failures and
  their fixes, section 27).
Two crossings also miss: the lowest band at ss_bcs and the code step at
ff_wcs. CI takes longer than its aim of 30 minutes, and that item stays in
the list too. Review findings and their coverage are kept in the Design
review results, and design failures met on the way in Design failures and
their fixes.
