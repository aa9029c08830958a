#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pnoise.py   phase noise estimate of the oscillator core
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import phase_noise as pn


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

TARGET_AMPLITUDE = 0.40          # V peak on c1
FIRST_CODE       = 40            # the FSM's first code, 101000
TOP_CODE         = 63
RANGE_STEP       = 1.64          # upper range's current over the lower's
FIXED_UNITS      = 46
SEARCH_RUNS      = 6
TUNE_POINTS      = [0.2, 0.367, 0.533, 0.7, 0.867, 1.033, 1.2]
TUNE_STEP        = 0.04          # V either side of the steepest point
STEP             = 0.25e-12      # s, transient step limit
SHORT_RUN        = 0.35e-9       # s, search and sensitivity runs
MEASURE_PERIODS  = 10            # periods at the end of a short run
SEED_VOLTAGE     = 0.03          # V, tank offset that seeds the coil current
# The phase keeps moving for about ten periods after a kick while the
# amplitude recovers, so each kick is read from nine periods after it on.
KICKS            = 16
KICK_SPACING     = 12            # whole periods between kicks
KICK_SETTLE      = 9.0           # periods from a kick to its measurement
KICK_START       = 0.3e-9        # s, first kick after the start
KICK_CURRENT     = 1.2e-3        # A, pulse height
KICK_EDGE        = 0.2e-12       # s, rise and fall
KICK_WIDTH       = 0.3e-12       # s, flat top
PROBE_RESISTANCE = 100e3         # ohm, gate probe of the varactor
PROBE_VOLTAGE    = 1.0           # V above vddl while probing
OFFSET           = 10e6          # Hz

NODE      = "v(xdut.c1)"
GATE      = "v(xdut.xvar.vg1)"
DAC       = ".xdut.xdac."
BENCH_REF = "onoise_rref"


class BenchError(Exception):
    """A simulation failed or gave nothing to measure."""


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_BAND"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + " ".join(missing)
                         + " (run through signoff, with a row at band)")
    # A band set from the command line arrives as 7.0
    band = float(os.environ["SIGNOFF_BAND"])
    if band != int(band) or not 0 <= band <= 7:
        raise BenchError(f"band {os.environ['SIGNOFF_BAND']} is not one of 0 to 7")
    band = int(band)
    if not 0 <= band <= 7:
        raise BenchError(f"band {band} is outside 0 to 7")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], band)


def pair_devices(netlist):
    """Collector-current vectors of the pair transistors on c1 and c2."""
    devices = {}
    inside = False
    for line in Path(netlist).read_text().splitlines():
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == "core_pair"
        elif fields[0] == ".ends":
            inside = False
        elif inside and "npn13g2" in fields and fields[1] in ("c1", "c2"):
            devices[fields[1]] = f"@q.xdut.xcore.{fields[0]}.qnpn13g2[ic]"
    if set(devices) != {"c1", "c2"}:
        raise BenchError(f"{netlist}: no npn13G2 on c1 and c2 in core_pair")
    return devices["c1"], devices["c2"]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def bench_lines(header, netlist, band, code, vtune):
    lines = [f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'lisvo_analog.spice'}", "",
             "* Supplies and bias",
             "vcc      vcc_s    0        {vdd}",
             "rcc      vcc_s    vcc      0.2",
             "vddl     vddl_s   0        {vddl}",
             "rddl     vddl_s   vddl     0.5",
             "iref     vcc      iref     100u",
             "rref     vcc      iref     200k",
             f"vtune    vtune_s  0        {vtune:.4f}",
             "rtune    vtune_s  vtune    100",
             "vthn     thn_s    0        {vdd - 0.427}",
             "rthn     thn_s    thn      1k",
             "vthp     thp_s    0        {vdd - 0.1}",
             "rthp     thp_s    thp      1k", "",
             "* Band and code inputs"]
    for name, value, width in (("band", band, 3), ("code", code, 6)):
        for bit in range(width):
            level = "{vddl}" if (value >> bit) & 1 else "0"
            lines += [f"v{name}{bit}   {name}{bit}_s  0        {level}",
                      f"r{name}{bit}   {name}{bit}_s  {name}{bit}    100"]
    lines += ["", "* Macro and loads",
              "xdut     vcc 0 vddl iref vtune thn thp band0 band1 band2",
              "+        code0 code1 code2 code3 code4 code5 cmp outp outn lisvo_analog",
              "xloadp   outp     0        cap_cmim     w=4.4u  l=4.4u",
              "xloadn   outn     0        cap_cmim     w=4.4u  l=4.4u",
              "xcmpload cmp_b    cmp      vddl   0     sg13g2_buf_1",
              "xcmpwire cmp_b    0        cparasitic   c=2f", ""]
    return lines


def transient_deck(title, header, netlist, band, code, vtune, vectors, runs,
                   stop, period=None, probe=0.0):
    """Transient deck; runs maps output files to kick pulse heights."""
    lines = [f"* pnoise {title}"] + bench_lines(header, netlist, band, code, vtune)
    lines += ["* Gate probe of varactor 1",
              f"vprobe   probe_s  0        {{vddl + {probe}}}",
              f"rprobe   probe_s  xdut.xvar.vg1  {PROBE_RESISTANCE:g}", ""]

    # Kick train
    # Each kick lands 1/16 of a period later in the cycle than the one before.
    # Short runs keep the train at zero height.
    spacing = (KICK_SPACING + 1.0 / KICKS) * (period or 1e-11)
    lines += [".param kick = 0",
              f"ikick    0        xdut.c1  pulse(0 {{kick}} {KICK_START:g} {KICK_EDGE:g} "
              f"{KICK_EDGE:g} {KICK_WIDTH:g} {spacing:.6e} {KICKS})", ""]

    # Seed near steady amplitude
    # The tank nodes are held 30 mV either side of vcc, which sits about 2 mV
    # under vdd, so that the coils start with a circulating current close to
    # the steady peak and the tank reaches its swing within ten periods.
    lines += [f".ic v(xdut.c1)={{vdd - 0.002 + {SEED_VOLTAGE}}} "
              f"v(xdut.c2)={{vdd - 0.002 - {SEED_VOLTAGE}}}", "",
              ".control", "set num_threads=1", "option klu", "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(vectors)]
    for index, (output, height) in enumerate(runs.items()):
        if index or height:
            lines += [f"alterparam kick = {height:g}", "reset"]
        lines += [f"tran {STEP:g} {stop:.6e} 0 {STEP:g}",
                  f"wrdata {output} " + " ".join(vectors), "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(header, netlist, band, code, vtune, f0, pair):
    lines = ["* pnoise noise densities"] + bench_lines(header, netlist, band, code, vtune)
    lines += ["* Noise inputs",
              "ikick    0        xdut.c1    dc 0 ac 1",
              "itail    0        xdut.tail  dc 0 ac 1", "",
              ".control", "set num_threads=1", "option klu=0", "op",
              f"print {pair[0]} {pair[1]} > op.txt"]
    analyses = [("noise_tank.txt", "v(xdut.c1,xdut.c2)", "ikick", f0),
                ("noise_tail.txt", "v(xdut.tail)", "itail", 2.0 * f0),
                ("noise_gate1.txt", "v(xdut.xvar.vg1)", "ikick", OFFSET),
                ("noise_gate2.txt", "v(xdut.xvar.vg2)", "ikick", OFFSET),
                ("noise_vtune.txt", "v(vtune)", "ikick", OFFSET),
                ("noise_tail_low.txt", "v(xdut.tail)", "itail", OFFSET)]
    for output, probe, source, frequency in analyses:
        lines += [f"noise {probe} {source} lin 1 {frequency:.6e} {frequency:.6e} 1",
                  f"print all > {output}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

# A singular matrix in the operating point's first Newton steps is only a
# warning when gmin stepping then completes; anywhere else it stops the run.
# The kit's OSDI models print debug lines without a line end, so the warning
# can stand after other text on its line.
FAILURE   = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted"
                       r"|(?<!warning: )singular matrix",
                       re.IGNORECASE | re.MULTILINE)
RECOVERED = re.compile(r"gmin stepping completed", re.IGNORECASE)
WARNED    = re.compile(r"warning: singular matrix", re.IGNORECASE)


def log_failure(text):
    """The line of a simulation log that fails the run, or None."""
    failure = FAILURE.search(text)
    if not failure and WARNED.search(text) and not RECOVERED.search(text):
        failure = WARNED.search(text)
    return failure.group(0).strip() if failure else None


KLU_LINE = "option klu"


def run_deck(folder, name, deck):
    """ngspice on one deck, and the reason it failed, or None."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as file:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                stdout=file, stderr=subprocess.STDOUT)
    failure = log_failure(log.read_text(errors="replace"))
    if result.returncode != 0 or failure:
        return failure or f"exit {result.returncode}"
    return None


def simulate(folder, name, deck, outputs):
    log = folder / f"{name}.log"
    reason = run_deck(folder, name, deck)

    # KLU failed the initial operating point of one short run at the fast
    # corner, where the default solver converges, so a failed KLU deck runs
    # once more without it, under a name of its own, and says so.
    if reason and KLU_LINE in deck.splitlines():
        retry = f"{name}_sparse"
        print(f"note: {name} failed with KLU ({reason}); run again as {retry} with the default solver")
        lines = [line for line in deck.splitlines() if line != KLU_LINE]
        reason = run_deck(folder, retry, "\n".join(lines) + "\n")
        log = folder / f"{retry}.log"
    if reason:
        raise BenchError(f"simulation {name} failed ({reason}); see {log}")
    for output in outputs:
        if not (folder / output).is_file() or not (folder / output).stat().st_size:
            raise BenchError(f"simulation {name} wrote no {output}; see {log}")


def short_run(context, name, code, vtune, probe=0.0):
    folder, header, netlist, band, pair = context
    vectors = [NODE, GATE, pair[0], pair[1]]
    output = f"{name}.txt"
    simulate(folder, name, transient_deck(name, header, netlist, band, code, vtune,
                                          vectors, {output: 0.0}, SHORT_RUN, probe=probe),
             [output])
    wave = pn.read_wrdata(folder / output)
    return {"wave":      wave,
            "frequency": pn.oscillation_frequency(wave, NODE, MEASURE_PERIODS),
            "amplitude": pn.amplitude(wave, NODE, 4),
            "gate":      window_mean(wave, GATE),
            "current":   window_mean(wave, pair[0]) + window_mean(wave, pair[1])}


def window_mean(wave, column):
    """Mean of a column over the last whole periods of the node."""
    axis = pn.PhaseAxis(wave, NODE)
    start, stop = axis.crossings[-MEASURE_PERIODS - 1], axis.crossings[-1]
    inside = (wave.time >= start) & (wave.time <= stop)
    time, values = wave.time[inside], wave.column(column)[inside]
    area = sum(0.5 * (values[1:] + values[:-1]) * (time[1:] - time[:-1]))
    return float(area / (time[-1] - time[0]))


def read_print(path):
    """Values of an ngspice 'print all' listing, by vector name."""
    values = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        if "=" not in line:
            continue
        name, text = line.rsplit("=", 1)
        try:
            values[name.strip()] = float(text)
        except ValueError:
            continue
    if not values:
        raise BenchError(f"{path}: no values")
    return values


def contributions(path):
    """Input-referred density of every noise source, and the node's own density."""
    values = read_print(path)
    if "onoise_spectrum" not in values or "inoise_spectrum" not in values:
        raise BenchError(f"{path}: no noise spectrum")
    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]

    # Device totals and their parts
    # A name that extends another by '_' is a part of that device's total.
    parts = {name for name in names for other in names
             if name != other and name.startswith(other + "_")}
    totals = [name for name in names if name not in parts]
    output = values["onoise_spectrum"] ** 2
    if abs(sum(values[name] ** 2 for name in totals) / output - 1.0) > 0.01:
        raise BenchError(f"{path}: device noise does not add up to the total")
    gain = output / values["inoise_spectrum"] ** 2
    referred = {name: values[name] ** 2 / gain for name in names}
    return referred, totals, output


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def steepest_tuning(context):
    frequencies = [short_run(context, f"tune_{index}", FIRST_CODE, vtune)["frequency"]
                   for index, vtune in enumerate(TUNE_POINTS)]
    middle, _ = pn.steepest_slope(TUNE_POINTS, frequencies)
    return middle


def dac_units(code):
    """Tail current of a code in lower-range units."""
    scale = RANGE_STEP if code > 31 else 1.0
    return scale * (FIXED_UNITS + code % 32)


def code_for_units(units):
    """Nearest code to a tail current in lower-range units.

    The ranges overlap, so a current up to the lower range's top takes a
    lower-range code.
    """
    if units < FIXED_UNITS + 31.5:
        return min(max(round(units - FIXED_UNITS), 0), 31)
    return min(max(round(units / RANGE_STEP - FIXED_UNITS) + 32, 32), TOP_CODE)


def search_code(context, vtune):
    """Code whose amplitude lies nearest the target, by secant on the DAC units."""
    runs = {}
    code = FIRST_CODE
    for _ in range(SEARCH_RUNS):
        runs[code] = short_run(context, f"search_{code:02d}", code, vtune)
        below = [c for c in runs if runs[c]["amplitude"] <= TARGET_AMPLITUDE]
        above = [c for c in runs if runs[c]["amplitude"] > TARGET_AMPLITUDE]
        if below and above and min(above) - max(below) == 1:
            break
        if (not above and TOP_CODE in runs) or (not below and 0 in runs):
            break

        # Amplitude scales with the tail current. A tank that barely swings
        # is taken at 0.1 V, so that the guess stays finite.
        amplitude = max(runs[code]["amplitude"], 0.1)
        guess = code_for_units(dac_units(code) * TARGET_AMPLITUDE / amplitude)
        if below and above:
            guess = min(max(guess, max(below) + 1), min(above) - 1)
        if guess in runs:
            guess = guess + 1 if runs[code]["amplitude"] <= TARGET_AMPLITUDE else guess - 1
            guess = min(max(guess, 0), TOP_CODE)
        if guess in runs:
            break
        code = guess

    codes = sorted(runs)
    best = codes[pn.nearest_index([runs[c]["amplitude"] for c in codes], TARGET_AMPLITUDE)]
    return best, runs[best]


def main():
    folder, header, netlist, band = environment()
    pair = pair_devices(netlist)
    context = (folder, header, netlist, band, pair)

    # Code search at the steepest tuning point
    vtune = steepest_tuning(context)
    code, base = search_code(context, vtune)
    period = 1.0 / base["frequency"]

    # Steady run and kick train
    vectors = [NODE, pair[0], pair[1]]
    spacing = (KICK_SPACING + 1.0 / KICKS) * period
    centre = KICK_START + KICK_EDGE + 0.5 * KICK_WIDTH
    stop = centre + (KICKS - 1) * spacing + (KICK_SETTLE + 3.0) * period
    simulate(folder, "kicks",
             transient_deck("kicks", header, netlist, band, code, vtune, vectors,
                            {"steady.txt": 0.0, "train.txt": KICK_CURRENT}, stop, period),
             ["steady.txt", "train.txt"])
    charge = KICK_CURRENT * (KICK_WIDTH + KICK_EDGE)
    with open(folder / "kicks.csv", "w") as file:
        file.write("file,t_kick,charge\n")
        for index in range(KICKS):
            file.write(f"train.txt,{centre + index * spacing:.9e},{charge:.6e}\n")

    # Frequency sensitivities
    upper = short_run(context, "fm_vtune_up", code, vtune + TUNE_STEP)
    lower = short_run(context, "fm_vtune_down", code, vtune - TUNE_STEP)
    k_vtune = (upper["frequency"] - lower["frequency"]) / (2.0 * TUNE_STEP)
    gate = short_run(context, "fm_gate", code, vtune, PROBE_VOLTAGE)
    k_gate = (gate["frequency"] - base["frequency"]) / (gate["gate"] - base["gate"])
    step_code = code + 1 if code < TOP_CODE else code - 1
    stepped = short_run(context, f"fm_code_{step_code:02d}", step_code, vtune)
    k_tail = (stepped["frequency"] - base["frequency"]) / (stepped["current"] - base["current"])

    # Noise densities at the operating point
    outputs = ["op.txt", "noise_tank.txt", "noise_tail.txt", "noise_gate1.txt",
               "noise_gate2.txt", "noise_vtune.txt", "noise_tail_low.txt"]
    simulate(folder, "noise", noise_deck(header, netlist, band, code, vtune,
                                         base["frequency"], pair), outputs)
    op = read_print(folder / "op.txt")
    op_currents = [op[pair[0]], op[pair[1]]]
    write_sources(folder, pair, op_currents)
    write_fm(folder, k_vtune, k_gate, k_tail)

    # Estimate
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "phase_noise.py"),
                             "--reference", folder / "steady.txt",
                             "--kicks", folder / "kicks.csv",
                             "--sources", folder / "sources.csv",
                             "--fm", folder / "fm.csv",
                             "--node", NODE, "--settle", str(KICK_SETTLE),
                             "--offset", str(OFFSET)],
                            capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(result.stderr.strip())
    print(f"code            = {code}")
    print(f"vtune_v         = {vtune:.4f}")
    print(f"kvco_ghz_per_v  = {k_vtune / 1e9:.4g}")
    print(f"kgate_ghz_per_v = {k_gate / 1e9:.4g}")
    print(f"ktail_mhz_per_ma = {k_tail / 1e6 / 1e3:.4g}")


# ----------------------------------------------------------------------------
# Tool inputs
# ----------------------------------------------------------------------------

# The pair's parts by the way they reach the tank. rbp drives the base through
# the parasitic junction, so it is weighted as the base resistances are.
PAIR_BASE = ("rb", "rbi", "re", "rbp")
PAIR_SHOT = ("ic", "ib")
GROUPS    = [(".xdut.xcoils.", "coils"), (".xdut.xvar.", "varactor"),
             (".xdut.xbank.", "bank"), (".xdut.xbuf.", "buffer"),
             (DAC, "dac"), (".xdut.", "other")]


def write_sources(folder, pair, op_currents):
    tank, tank_totals, _ = contributions(folder / "noise_tank.txt")
    tail, tail_totals, _ = contributions(folder / "noise_tail.txt")
    devices = {pair[0]: "q1", pair[1]: "q2"}
    densities = {}

    # Pair, by its parts
    # A device name in the noise listing is its current vector's path.
    for vector, label in devices.items():
        device = "onoise_" + vector[1:].split("[")[0]
        for name, value in tank.items():
            if not name.startswith(device + "_"):
                continue
            part = name[len(device) + 1:]
            if part in PAIR_BASE:
                key = f"rb_{label}"
            elif part in PAIR_SHOT:
                key = f"ic_{label}"
            else:
                key = "pair_rest"
            densities[key] = densities.get(key, 0.0) + value

    # Everything else at the tank, by block
    pair_totals = {"onoise_" + vector[1:].split("[")[0] for vector in devices}
    for name in tank_totals:
        if name in pair_totals:
            continue
        key = next((group for marker, group in GROUPS if marker in name), "bench")
        densities[key] = densities.get(key, 0.0) + tank[name]

    # Tail noise of the DAC near twice the carrier
    densities["tail"] = sum(tail[name] for name in tail_totals
                            if DAC in name or name == BENCH_REF)

    columns = f"{pair[0]} {pair[1]}"
    op = f"{op_currents[0]:.6e} {op_currents[1]:.6e}"
    kinds = {"rb_q1": ("pair_base", columns, op),
             "rb_q2": ("pair_base", f"{pair[1]} {pair[0]}", f"{op_currents[1]:.6e} {op_currents[0]:.6e}"),
             "ic_q1": ("pair_shot", columns, op),
             "ic_q2": ("pair_shot", f"{pair[1]} {pair[0]}", f"{op_currents[1]:.6e} {op_currents[0]:.6e}"),
             "tail":  ("pair_tail", columns, "")}
    with open(folder / "sources.csv", "w") as file:
        file.write("name,density,kind,columns,op\n")
        for name, density in densities.items():
            kind, used, values = kinds.get(name, ("const", "", ""))
            file.write(f"{name},{density:.6e},{kind},{used},{values}\n")


def write_fm(folder, k_vtune, k_gate, k_tail):
    _, gate_totals, gate1 = contributions(folder / "noise_gate1.txt")

    # Poly resistors must make noise
    # The varactor's gate bias resistor, a kit poly resistor whose model
    # instance is nr1, dominates its own node.
    listing = read_print(folder / "noise_gate1.txt")
    resistor = sum(listing[name] ** 2 for name in gate_totals
                   if ".xdut.xvar." in name and name.endswith(".nr1"))
    if resistor < 0.25 * gate1:
        raise BenchError("the varactor's gate resistor makes no noise in .noise")

    gate2 = contributions(folder / "noise_gate2.txt")[2]
    vtune = contributions(folder / "noise_vtune.txt")[2]
    low, low_totals, _ = contributions(folder / "noise_tail_low.txt")
    tail = sum(low[name] for name in low_totals if DAC in name or name == BENCH_REF)

    # Varactor 2 mirrors varactor 1, so its gate takes the same sensitivity.
    with open(folder / "fm.csv", "w") as file:
        file.write("name,k,density\n")
        file.write(f"fm_gate1,{k_gate:.6e},{gate1:.6e}\n")
        file.write(f"fm_gate2,{k_gate:.6e},{gate2:.6e}\n")
        file.write(f"fm_vtune,{k_vtune:.6e},{vtune:.6e}\n")
        file.write(f"fm_tail,{k_tail:.6e},{tail:.6e}\n")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, pn.PhaseNoiseError) as error:
        print(f"pnoise: error: {error}", file=sys.stderr)
        sys.exit(1)
