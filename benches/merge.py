#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge.py   merged bank and DAC against their extracted netlists
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pnoise


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

FREQUENCY = 60e9                 # Hz
BANDS     = [0, 7]               # all switches open, all closed
DAC_BAND  = 0
DAC_CODE  = 47                   # band 0 near the trip at slow_hot
EXTRACTED = ROOT / "build" / "extracted"
CELLS     = ["band_bank", "tail_dac"]
SUFFIX    = "_extracted"
RESULTS   = "merge.txt"


# ----------------------------------------------------------------------------
# Extracted cells under names of their own
# ----------------------------------------------------------------------------

def renamed(text, cell):
    """The extracted subcircuit of cell, renamed so that it sits beside the merged one."""
    pattern = re.compile(rf"^(\.(?:subckt|ends))\s+{cell}\b", re.IGNORECASE | re.MULTILINE)
    text, count = pattern.subn(rf"\1 {cell}{SUFFIX}", text)
    if count != 2:
        raise pnoise.BenchError(f"{cell}: expected one .subckt and one .ends, found {count} lines")
    return text


def write_extracted(folder):
    path = folder / "extracted.spice"
    parts = []
    for cell in CELLS:
        source = EXTRACTED / f"{cell}.spice"
        if not source.is_file():
            raise pnoise.BenchError(f"{source} is missing (make extract)")
        parts.append(renamed(source.read_text(), cell))
    path.write_text("\n".join(parts))
    return path


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def driver_lines(label, band, code):
    """Inputs and drivers of one copy, as the macro's core_drivers set them."""
    lines = []
    bits = [("band", band, 3), ("code", code, 6)]
    for name, value, width in bits:
        for bit in range(width):
            level = "{vddl}" if (value >> bit) & 1 else "0"
            lines.append(f"v{name}{bit}_{label}  {name}{bit}_{label}  0  {level}")
    ports = " ".join(f"{name}{bit}_{label}" for name, _, width in bits for bit in range(width))
    outputs = ["gate0", "gate1", "gate2", "bias0", "bias1", "bias2",
               "bandg0", "bandg1", "bandg2"] + [f"codeg{bit}" for bit in range(6)]
    lines += [f"xdrv_{label}  {ports}",
              "+  " + " ".join(f"{name}_{label}" for name in outputs) + "  vcc  vddl  0  core_drivers"]
    return lines


def bank_lines(label, band, cell):
    # The tank nodes sit at vcc in DC, as they do on the coils.
    nodes = " ".join(f"{name}_{label}" for name in
                     ["gate0", "gate1", "gate2", "bias0", "bias1", "bias2"])
    return driver_lines(label, band, 0) + [
        f"vc1_{label}  c1_{label}  vcc  dc 0  ac 0.5",
        f"vc2_{label}  c2_{label}  vcc  dc 0  ac 0.5  180",
        f"xbank_{label}  c1_{label}  c2_{label}  {nodes}  0  {cell}", ""]


def dac_lines(label, cell, tail):
    """A DAC copy with its own reference, its tail held at the level given."""
    codes = " ".join(f"codeg{bit}_{label}" for bit in range(6))
    bands = " ".join(f"bandg{bit}_{label}" for bit in range(3))
    return driver_lines(label, DAC_BAND, DAC_CODE) + [
        f"iref_{label}  vcc  iref_{label}  100u",
        f"rref_{label}  vcc  iref_{label}  200k",
        tail,
        f"xdac_{label}  tail_{label}  iref_{label}  nbias_{label}  {codes}",
        f"+  {bands}  vcc  vddl  0  {cell}", ""]


def deck(header, netlist, extracted):
    lines = ["* merge capacitances", f".include {header}", f".include {netlist}",
             f".include {extracted}", "",
             "vcc   vcc   0  {vdd}",
             "vddl  vddl  0  {vddl}", ""]

    # Bank copies
    for band in BANDS:
        lines += bank_lines(f"m{band}", band, "band_bank")
        lines += bank_lines(f"x{band}", band, "band_bank" + SUFFIX)

    # DAC copies
    # The reference copy sets the tail on the pair and coils in DC. The two
    # measured copies hold its level through a unity copy, in series with the
    # AC drive, so that no AC reaches the reference.
    lines += ["xcoils_r  c1_r  c2_r  b1_r  b2_r  vcc  coils",
              "xpair_r   c1_r  c2_r  b1_r  b2_r  tail_r  0  core_pair"]
    lines += dac_lines("r", "tail_dac", "* reference tail on the pair")
    for label, cell in (("m", "tail_dac"), ("x", "tail_dac" + SUFFIX)):
        lines += [f"etail_{label}  hold_{label}  0  tail_r  0  1"]
        lines += dac_lines(label, cell, f"vtail_{label}  tail_{label}  hold_{label}  dc 0  ac 1")

    lines += [".control", "set num_threads=1", "option noinit",
              f"echo \"* merge capacitances at {FREQUENCY / 1e9:g} GHz\" > {RESULTS}",
              "op", "let v = v(tail_r)", f"echo \"tail_v = $&v\" >> {RESULTS}",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"let omega = 2 * pi * {FREQUENCY:g}"]

    # Differential capacitance
    # With the sides driven at +0.5 and -0.5 V, the current into c1 over
    # 1 V is what a coil across c1 and c2 sees. Each figure takes a vector of
    # its own, so that a failed one cannot print another copy's value.
    for band in BANDS:
        for label, name in ((f"m{band}", "merged"), (f"x{band}", "extracted")):
            lines += [f"let c_{label} = imag(-i(vc1_{label})) / omega * 1e15",
                      f"echo \"bank_b{band}_{name}_ff = $&c_{label}\" >> {RESULTS}"]
    for label, name in (("m", "merged"), ("x", "extracted")):
        lines += [f"let c_tail_{label} = imag(-i(vtail_{label})) / omega * 1e15",
                  f"echo \"dac_tail_{name}_ff = $&c_tail_{label}\" >> {RESULTS}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def departure(values, key):
    merged, extracted = values[f"{key}_merged_ff"], values[f"{key}_extracted_ff"]
    if merged <= 0 or extracted <= 0:
        raise pnoise.BenchError(f"{key}: {merged} fF merged, {extracted} fF extracted")
    return 100.0 * abs(merged / extracted - 1.0)


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise pnoise.BenchError("not set: " + " ".join(missing) + " (run through signoff)")
    folder = Path(os.environ["SIGNOFF_DIR"])
    extracted = write_extracted(folder)
    pnoise.simulate(folder, "merge",
                    deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], extracted),
                    [RESULTS])

    values = pnoise.read_print(folder / RESULTS)
    wanted = [f"bank_b{band}_{name}_ff" for band in BANDS for name in ("merged", "extracted")]
    wanted += ["dac_tail_merged_ff", "dac_tail_extracted_ff", "tail_v"]
    absent = [name for name in wanted if name not in values]
    if absent:
        raise pnoise.BenchError(f"{RESULTS} holds no " + ", ".join(absent))
    for name in wanted:
        print(f"{name} = {values[name]:.6g}")
    for band in BANDS:
        print(f"bank_b{band}_pct = {departure(values, f'bank_b{band}'):.4g}")
    print(f"dac_tail_pct = {departure(values, 'dac_tail'):.4g}")


if __name__ == "__main__":
    try:
        main()
    except pnoise.BenchError as error:
        print(f"merge: error: {error}", file=sys.stderr)
        sys.exit(1)
