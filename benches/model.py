#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   real-number model fitted and checked at one corner
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import pnoise
import phase_noise as pn


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

F_GRID        = [50e9, 55e9, 60e9, 65e9, 70e9]             # Hz, block admittances
F_SHARE       = 2                        # index of 60 GHz
TUNE_GRID     = [0.1 * n for n in range(2, 13)]            # V, 0.2 to 1.2
GATE_GRID     = [0.05 * n for n in range(-9, 10)]          # V about vddl
VBE_TAIL      = 0.9                      # V, tail node under vdd
FIT_CODE      = 40                       # the FSM's first code, 101000
CODE_BITS     = 6
CODES         = 1 << CODE_BITS           # tail codes, 0 to 63

# Transistor runs as (band, vtune, code). The fit takes the two ends of the
# range, and the check takes points in between at other codes. The codes lie
# in the upper range, where every band oscillates at every corner.
FIT_POINTS    = [(0, 0.2, FIT_CODE), (7, 1.2, FIT_CODE)]
CHECK_POINTS  = [(1, 0.95, 36), (3, 0.45, 34), (4, 0.7, 38), (6, 0.3, 35)]

CURVE_STEP    = 0.05                     # V, model's tuning curves
CURVE_CODE    = 32                       # the first trial, 100000
MODEL_SOURCES = ["rtl/lisvo_model.sv", "benches/model_sweep.sv"]
ROWS          = "{deck}_rows.txt"         # each block deck's echoed rows
WORKERS       = 4                        # simulations at once, one thread each


AC_LINE = f"ac lin {len(F_GRID)} {F_GRID[0]:g} {F_GRID[-1]:g}"


class BenchError(Exception):
    """A simulation failed or gave nothing to fit."""


# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------

def deck_head(title, header, netlist):
    return [f"* model {title}", f".include {header}", f".include {netlist}", ""]


# The tank nodes sit at vdd and are driven differentially with 1 V of AC.
AC_DRIVE = ["vcc      vcc      0        {vdd}",
            "vd1      c1       vcc      dc 0 ac 0.5",
            "vd2      c2       vcc      dc 0 ac 0.5 180"]

CONTROL = [".control", "set num_threads=1", "option noinit"]

# The drivers of the bank and the DAC from their band and code inputs
DRIVERS = ["xdrv     band0  band1  band2  code0  code1  code2  code3  code4  code5",
           "+        gate0  gate1  gate2  bias0  bias1  bias2  bandg0  bandg1  bandg2",
           "+        codeg0  codeg1  codeg2  codeg3  codeg4  codeg5  vcc  vddl  0",
           "+                                                          core_drivers",
           ".csparam vddl_level = {vddl}"]


def input_lines(name, value, width):
    """Control lines that set the bits of a bus of sources to a value."""
    return [f"alter v{name}{bit} = {'$&vddl_level' if (value >> bit) & 1 else '0'}"
            for bit in range(width)]


def finished(lines):
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def admittance_lines(label, keys):
    """Control lines that echo the differential admittance over F_GRID."""
    return ["let ydiff = -i(vd1) / (v(c1) - v(c2))",
            "let yreal = real(ydiff)",
            "let yimag = imag(ydiff)",
            f"echo {label} {keys} $&yreal $&yimag >> {ROWS.format(deck=label)}"]


def coils_deck(header, netlist):
    lines = deck_head("coils", header, netlist)
    lines += AC_DRIVE + ["xcoils   c1  c2  b1  b2  vcc      coils"] + CONTROL
    lines += [AC_LINE] + admittance_lines("coils", "0 0")
    return finished(lines)


def bank_deck(header, netlist):
    lines = deck_head("bank", header, netlist)
    lines += AC_DRIVE + ["vddl     vddl     0        {vddl}"]
    lines += [f"v{name}{bit}   {name}{bit}    0        0"
              for name, width in (("band", 3), ("code", CODE_BITS)) for bit in range(width)]
    lines += ["xbank    c1  c2  gate0  gate1  gate2  bias0  bias1  bias2  0  band_bank"]
    lines += DRIVERS + CONTROL
    for band in range(8):
        lines += input_lines("band", band, 3) + [AC_LINE]
        lines += admittance_lines("bank", f"{band} 0") + ["destroy all"]
    return finished(lines)


def varactor_deck(header, netlist):
    lines = deck_head("varactor", header, netlist)
    lines += [".param tune_sel = 0.7",
              ".param gate_sel = 0",
              "vtune    vtune    0        {tune_sel}",
              "vgate    vgate    0        {vddl + gate_sel}",
              "xvar     c1  c2  vtune  vgate  0  varactor"] + AC_DRIVE + CONTROL
    for t, tune in enumerate(TUNE_GRID):
        for g, gate in enumerate(GATE_GRID):
            lines += [f"alterparam tune_sel = {tune:.4f}",
                      f"alterparam gate_sel = {gate:.4f}",
                      "reset",
                      AC_LINE]
            lines += admittance_lines("varactor", f"{t} {g}")
            if abs(gate) < 1e-9:
                lines += [f"let share = abs(v(xvar.vg1)[{F_SHARE}]) / abs(v(c1)[{F_SHARE}])",
                          f"echo share {t} 0 $&share >> {ROWS.format(deck='varactor')}"]
            lines += ["destroy all"]
    return finished(lines)


def dac_deck(header, netlist):
    lines = deck_head("dac", header, netlist)
    lines += ["vcc      vcc_s    0        {vdd}",
              "rcc      vcc_s    vcc      0.2",
              "vddl     vddl     0        {vddl}",
              "iref     vcc      iref     100u",
              "rref     vcc      iref     200k",
              f"vtail    tail     0        {{vdd - {VBE_TAIL}}}"]
    for name, width in (("band", 3), ("code", CODE_BITS)):
        for bit in range(width):
            lines += [f"v{name}{bit}   {name}{bit}   0        0"]
    lines += ["xdac     tail  iref  nbias  codeg0  codeg1  codeg2  codeg3  codeg4  codeg5",
              "+        bandg0  bandg1  bandg2  vcc  vddl  0      tail_dac"]
    lines += DRIVERS + CONTROL
    for band in range(8):
        for code in range(CODES):
            lines += input_lines("band", band, 3) + input_lines("code", code, CODE_BITS)
            lines += ["op", "let current = -i(vtail)",
                      f"echo dac {band} {code} $&current >> {ROWS.format(deck='dac')}",
                      "destroy all"]
    return finished(lines)


def trip_deck(header, netlist):
    """The offset bench's deck at this corner's models, with no mismatch."""
    text = (ROOT / "benches" / "offset.sp").read_text()
    title, rest = text.split("\n", 1)
    return "\n".join([title] + deck_head("trip", header, netlist)[1:]) + "\n" + rest


# ----------------------------------------------------------------------------
# Reading the logs
# ----------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def echoed(log, label, count):
    """Rows 'label i j values...' of a log, keyed by (i, j); count values a row."""
    pattern = re.compile(rf"^{label}\s+(\d+)\s+(\d+)((?:\s+{NUMBER}){{{count}}})\s*$",
                         re.MULTILINE)
    rows = {}
    for match in pattern.finditer(Path(log).read_text(errors="replace")):
        key = (int(match.group(1)), int(match.group(2)))
        rows[key] = [float(value) for value in match.group(3).split()]
    return rows


def expect(rows, keys, what):
    missing = [key for key in keys if key not in rows]
    if missing:
        raise BenchError(f"{what}: {len(missing)} results missing, first {missing[0]}")
    return rows


def run_deck(folder, name, deck):
    """Runs a block deck and gives the file of its echoed rows."""
    rows = ROWS.format(deck=name)
    results = folder / rows
    if results.exists():
        results.unlink()
    pnoise.simulate(folder, name, deck, [rows])
    return results.rename(folder / f"{name}.txt")


# ----------------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------------

def admittances(row):
    """Capacitances and conductances over F_GRID from echoed real and imaginary parts."""
    count = len(F_GRID)
    if len(row) != 2 * count:
        raise BenchError(f"{len(row)} admittance values, {2 * count} expected")
    conductances, susceptances = row[:count], row[count:]
    if min(susceptances) <= 0.0:
        raise BenchError(f"admittance {conductances[0]:g} + j{susceptances[0]:g} S "
                         "is not capacitive")
    return ([b / (2.0 * math.pi * f) for b, f in zip(susceptances, F_GRID)], conductances)


def block_parameters(rows_files, trip_log):
    parameters = [("freq_hz", n, 0, 0, f) for n, f in enumerate(F_GRID)]
    parameters += [("tune_v", t, 0, 0, tune) for t, tune in enumerate(TUNE_GRID)]
    parameters += [("gate_v", g, 0, 0, gate) for g, gate in enumerate(GATE_GRID)]
    count = 2 * len(F_GRID)

    # Coils
    rows = expect(echoed(rows_files["coils"], "coils", count), [(0, 0)], "coils")
    conductances, susceptances = rows[(0, 0)][:len(F_GRID)], rows[(0, 0)][len(F_GRID):]
    if max(susceptances) >= 0.0:
        raise BenchError("coil admittance is not inductive")
    for n, f in enumerate(F_GRID):
        parameters += [("l_diff", 0, 0, n, -1.0 / (2.0 * math.pi * f * susceptances[n])),
                       ("g_coils", 0, 0, n, conductances[n])]

    # Band bank
    rows = expect(echoed(rows_files["bank"], "bank", count), [(band, 0) for band in range(8)], "bank")
    for band in range(8):
        capacitances, conductances = admittances(rows[(band, 0)])
        for n in range(len(F_GRID)):
            parameters += [("c_bank", band, 0, n, capacitances[n]),
                           ("g_bank", band, 0, n, conductances[n])]

    # Varactor
    keys = [(t, g) for t in range(len(TUNE_GRID)) for g in range(len(GATE_GRID))]
    rows = expect(echoed(rows_files["varactor"], "varactor", count), keys, "varactor")
    shares = expect(echoed(rows_files["varactor"], "share", 1), [(t, 0) for t in range(len(TUNE_GRID))],
                    "varactor share")
    centre = GATE_GRID.index(min(GATE_GRID, key=abs))
    for t in range(len(TUNE_GRID)):
        for g in range(len(GATE_GRID)):
            capacitances, conductances = admittances(rows[(t, g)])
            parameters += [("c_var", t, g, n, capacitances[n]) for n in range(len(F_GRID))]
            if g == centre:
                parameters += [("g_var", t, 0, n, conductances[n])
                               for n in range(len(F_GRID))]
        parameters += [("k_gate", t, 0, 0, shares[(t, 0)][0])]

    # Tail DAC
    keys = [(band, code) for band in range(8) for code in range(CODES)]
    rows = expect(echoed(rows_files["dac"], "dac", 1), keys, "dac")
    for band, code in keys:
        current = rows[(band, code)][0]
        if current <= 0.0:
            raise BenchError(f"dac: no tail current in band {band} at code {code}")
        parameters += [("i_tail", band, code, 0, current)]

    # Detector and comparator trip
    match = re.search(rf"^trip_mv\s*=\s*({NUMBER})",
                      Path(trip_log).read_text(errors="replace"), re.MULTILINE)
    if not match or not 100.0 < float(match.group(1)) < 1000.0:
        raise BenchError(f"trip: no trip amplitude in {trip_log}")
    parameters += [("a_trip", 0, 0, 0, float(match.group(1)) / 1000.0)]
    return parameters


# ----------------------------------------------------------------------------
# Simulations of one corner
# ----------------------------------------------------------------------------

def transistor_run(folder, header, netlist, pair, point):
    """Frequency (Hz) and amplitude (V) of a short run of the macro's core."""
    band, vtune, code = point
    name = f"osc_b{band}_v{round(vtune * 100):03d}_c{code:02d}"
    run = pnoise.short_run((folder, header, netlist, band, pair), name, code, vtune)
    return run["frequency"], run["amplitude"]


def simulations(folder, header, netlist):
    """Block rows files, the trip log and the transistor runs, WORKERS at a time."""
    pair = pnoise.pair_devices(netlist)

    # Longest first
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        trip = pool.submit(pnoise.simulate, folder, "trip", trip_deck(header, netlist), [])
        blocks = {name: pool.submit(run_deck, folder, name, deck(header, netlist))
                  for name, deck in (("dac", dac_deck), ("varactor", varactor_deck),
                                     ("bank", bank_deck), ("coils", coils_deck))}
        runs = {point: pool.submit(transistor_run, folder, header, netlist, pair, point)
                for point in FIT_POINTS + CHECK_POINTS}

    trip.result()
    rows_files = {name: future.result() for name, future in blocks.items()}
    results = {point: future.result() for point, future in runs.items()}
    return rows_files, folder / "trip.log", results


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def write_parameters(path, parameters):
    with open(path, "w") as file:
        file.write("# LISVO model parameters, written by benches/model.py\n")
        file.write("# name, three indices and value, in SI units\n")
        for name, i, j, k, value in parameters:
            file.write(f"{name:8s} {i:3d} {j:3d} {k:3d} {value:.9e}\n")


def run_model(folder, parameters, points, wanted=False):
    """Frequency (Hz) and amplitude (V) of the model at points, and its curves."""
    write_parameters(folder / "model_parameters.txt", parameters)
    with open(folder / "model_points.txt", "w") as file:
        for band, vtune, code in points:
            file.write(f"{band} {vtune:.4f} {code}\n")

    binary = folder / "model.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("model does not compile: " + compiled.stderr.strip())
    arguments = [f"+curve_step={CURVE_STEP}", f"+curve_code={CURVE_CODE}"] if wanted else []
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments,
                            cwd=folder, capture_output=True, text=True)
    (folder / "model_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"model run failed; see {folder / 'model_run.log'}")

    answers, tuning = {}, {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["point"] and len(fields) == 6:
            band, vtune, code = int(fields[1]), float(fields[2]), int(fields[3])
            answers[(band, round(vtune, 4), code)] = (float(fields[4]) * 1e9, float(fields[5]))
        elif fields[:1] == ["curve"] and len(fields) == 4:
            tuning.setdefault(int(fields[1]), []).append((float(fields[2]), float(fields[3])))
    keys = [(band, round(vtune, 4), code) for band, vtune, code in points]
    missing = [key for key in keys if key not in answers]
    if missing:
        raise BenchError(f"model run gave no answer at {missing}")
    if wanted and sorted(tuning) != list(range(8)):
        raise BenchError("model run gave no tuning curve of every band")
    return [answers[key] for key in keys], tuning


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def lookup(parameters):
    return {(name, i, j, k): value for name, i, j, k, value in parameters}


def on_grid(values, grid, x):
    """Linear interpolation of values over a rising grid, the end intervals extended."""
    index = max(0, min(len(grid) - 2, sum(1 for point in grid[1:-1] if x > point)))
    share = (x - grid[index]) / (grid[index + 1] - grid[index])
    return values[index] + (values[index + 1] - values[index]) * share


def fit_amplitude(parameters, measured):
    """eta and g_rest from A = eta I / (pi (G + g_rest)) at the two fit points."""
    table = lookup(parameters)
    frequencies = range(len(F_GRID))
    rows = []
    for (band, vtune, code), (frequency, amplitude) in measured.items():
        g_var = [on_grid([table[("g_var", t, 0, n)] for t in range(len(TUNE_GRID))],
                         TUNE_GRID, vtune) for n in frequencies]
        g_tank = [table[("g_coils", 0, 0, n)] + table[("g_bank", band, 0, n)] + g_var[n]
                  for n in frequencies]
        current = table[("i_tail", band, code, 0)]
        rows.append((on_grid(g_tank, F_GRID, frequency), current / (math.pi * amplitude)))

    # I / (pi A) = (G + g_rest) / eta, a line in G
    (g0, y0), (g1, y1) = rows
    slope = (y1 - y0) / (g1 - g0)
    if slope <= 0.0:
        raise BenchError("amplitude fit: the tank loss does not lower the amplitude")
    eta = 1.0 / slope
    return eta, y0 * eta - g0


def fit_capacitance(folder, parameters, measured):
    """c_rest and tau_rest that bring the model to the measured frequencies.

    The two fit points draw different tail currents, so that C_0 + tau I
    is fixed by them alone.
    """
    table = lookup(parameters)
    inductance = [table[("l_diff", 0, 0, n)] for n in range(len(F_GRID))]
    points = list(measured)
    currents = [table[("i_tail", band, code, 0)] for band, _, code in points]
    if abs(currents[1] - currents[0]) < 0.2 * max(currents):
        raise BenchError("capacitance fit: the fit points draw nearly the same current")
    c_rest, tau_rest = 0.0, 0.0
    for _ in range(3):
        trial = parameters + [("c_rest", 0, 0, 0, c_rest), ("tau_rest", 0, 0, 0, tau_rest)]
        answers, _ = run_model(folder, trial, points)
        corrections = []
        for point, (f_model, _) in zip(points, answers):
            f_measured = measured[point][0]
            l_model = on_grid(inductance, F_GRID, f_model)
            l_measured = on_grid(inductance, F_GRID, f_measured)
            corrections.append(1.0 / (l_measured * (2.0 * math.pi * f_measured) ** 2)
                               - 1.0 / (l_model * (2.0 * math.pi * f_model) ** 2))
        slope = (corrections[1] - corrections[0]) / (currents[1] - currents[0])
        tau_rest += slope
        c_rest += corrections[0] - slope * currents[0]
    return c_rest, tau_rest


# ----------------------------------------------------------------------------
# Band coverage of the model's curves
# ----------------------------------------------------------------------------

def worst_errors(transistors, models):
    """Largest frequency and amplitude errors of the model, in %, over paired points."""
    if not transistors or len(transistors) != len(models):
        raise BenchError("model check: points and answers do not pair up")
    freq_errors, amp_errors = [], []
    for (f_transistor, a_transistor), (f_model, a_model) in zip(transistors, models):
        if min(f_transistor, a_transistor) <= 0.0:
            raise BenchError("model check: a transistor run gave no oscillation")
        freq_errors.append(100.0 * abs(f_model / f_transistor - 1.0))
        amp_errors.append(100.0 * abs(a_model / a_transistor - 1.0))
    return max(freq_errors), max(amp_errors)


def coverage(curves):
    """Lowest and highest frequency of eight bands' curves, and their least overlap in %."""
    if sorted(curves) != list(range(8)) or min(len(curves[band]) for band in curves) < 2:
        raise BenchError("coverage needs a curve of two or more points in each of eight bands")
    edges = []
    for band in range(8):
        frequencies = [f for _, f in curves[band]]
        edges.append((min(frequencies), max(frequencies)))
    overlap = 1000.0
    for band in range(7):
        (low_a, high_a), (low_b, high_b) = edges[band], edges[band + 1]
        width = min(high_a - low_a, high_b - low_b)
        share = 100.0 * (min(high_a, high_b) - max(low_a, low_b)) / width
        overlap = min(overlap, share)
    return (min(low for low, _ in edges), max(high for _, high in edges), overlap)


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + " ".join(missing) + " (run through signoff)")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # Blocks and transistor runs
    rows_files, trip_log, results = simulations(folder, header, netlist)
    parameters = block_parameters(rows_files, trip_log)
    fitted = {point: results[point] for point in FIT_POINTS}
    checked = {point: results[point] for point in CHECK_POINTS}

    # Fits
    eta, g_rest = fit_amplitude(parameters, fitted)
    parameters += [("eta", 0, 0, 0, eta), ("g_rest", 0, 0, 0, g_rest)]
    c_rest, tau_rest = fit_capacitance(folder, parameters, fitted)
    parameters += [("c_rest", 0, 0, 0, c_rest), ("tau_rest", 0, 0, 0, tau_rest)]

    # Check at the points that the fit did not use
    answers, curves = run_model(folder, parameters, CHECK_POINTS, wanted=True)
    for point, (f_model, a_model) in zip(CHECK_POINTS, answers):
        f_transistor, a_transistor = checked[point]
        band, vtune, code = point
        print(f"point b{band} v{vtune:.2f} c{code}: transistors {f_transistor / 1e9:.3f} GHz "
              f"{a_transistor:.3f} V, model {f_model / 1e9:.3f} GHz {a_model:.3f} V")
    freq_error, amp_error = worst_errors([checked[point] for point in CHECK_POINTS], answers)
    f_low, f_high, overlap = coverage(curves)
    table = lookup(parameters)

    print(f"freq_err_pct    = {freq_error:.4f}")
    print(f"amp_err_pct     = {amp_error:.3f}")
    print(f"f_low_ghz       = {f_low:.3f}")
    print(f"f_high_ghz      = {f_high:.3f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"l_diff_ph       = {table[('l_diff', 0, 0, F_SHARE)] * 1e12:.3f}")
    print(f"c_rest_ff       = {c_rest * 1e15:.3f}")
    print(f"tau_rest_ff_per_ma = {tau_rest * 1e12:.4f}")
    print(f"eta             = {eta:.4f}")
    print(f"g_rest_ms       = {g_rest * 1e3:.4f}")
    print(f"a_trip_v        = {table[('a_trip', 0, 0, 0)]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, pnoise.BenchError, pn.PhaseNoiseError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
