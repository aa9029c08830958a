#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# band_codes.py   calibrated tail codes for the bands bench
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

LIMITS      = ROOT / "signoff" / "lisvo.limits.toml"
MODEL_CASES = ROOT / "tests" / "cases" / "model"
TABLE       = ROOT / "benches" / "band_codes.inc"
SOURCES     = ["rtl/cal_fsm.sv", "rtl/lisvo_model.sv", "benches/model_calibration.sv"]

BANDS     = 8
CAL_BANDS = (0, 7)                    # bands that the cal bench runs
CODES     = 64

# cap_cpara of the kit's capacitor corners
CAP_SCALE = {None: 1.0, "bcs": 0.9, "wcs": 1.1}

CODE_LINE  = re.compile(r"^code = (\S+)\s*$", re.MULTILINE)
MODEL_LINE = re.compile(r"^\s*(\d+)\s+(\d+)\s+(\d+)\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s*$")


class CodeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def read_corners(path):
    """Each corner's name, supply, temperature and capacitor scale, in file order."""
    try:
        corners = tomllib.loads(Path(path).read_text())["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CodeError(f"{path}: no corners ({error})")
    found = []
    for corner in corners:
        try:
            key = (float(corner["vdd"]), float(corner["temp"]), CAP_SCALE[corner.get("cap")])
        except (KeyError, TypeError, ValueError):
            raise CodeError(f"{path}: corner {corner.get('name')} lacks vdd or temp, or has an unknown cap")
        found.append((corner["name"],) + key)

    # The bench tells corners apart by these three values alone.
    keys = [entry[1:] for entry in found]
    if len(set(keys)) != len(keys):
        raise CodeError(f"{path}: two corners share supply, temperature and capacitor corner")
    return found


# ----------------------------------------------------------------------------
# Codes from the cal bench
# ----------------------------------------------------------------------------

def cal_code(folder, corner, band):
    """The code that the cal bench printed at one corner and band."""
    # signoff run names the folder CORNER_band_B, signoff sim CORNER_band_B.0
    logs = [Path(folder) / f"{corner}_band_{band}{suffix}" / "run.log" for suffix in ("", ".0")]
    found_logs = [log for log in logs if log.is_file()]
    if len(found_logs) != 1:
        raise CodeError(f"{len(found_logs)} cal run logs for {corner} band {band} in {folder}")
    log = found_logs[0]
    found = CODE_LINE.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise CodeError(f"{log}: 'code = N' printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise CodeError(f"{log}: code is not a number: {found[0]}")
    if value != int(value) or not 0 <= value < CODES:
        raise CodeError(f"{log}: code {found[0]} is not a tail code")
    return int(value)


# ----------------------------------------------------------------------------
# Codes from the FSM on the model
# ----------------------------------------------------------------------------

def parse_model_run(text, source):
    """Each band's code from one offset-free draw of model_calibration."""
    codes = {}
    for line in text.splitlines():
        match = MODEL_LINE.match(line)
        if not match:
            continue
        band, low, high = (int(field) for field in match.groups())
        if low != high:
            raise CodeError(f"{source}: band {band} ended on codes {low} to {high} in one draw")
        if band in codes:
            raise CodeError(f"{source}: band {band} printed twice")
        codes[band] = low
    if sorted(codes) != list(range(BANDS)):
        raise CodeError(f"{source}: bands {sorted(codes)} printed, not 0 to {BANDS - 1}")
    if any(not 0 <= code < CODES for code in codes.values()):
        raise CodeError(f"{source}: a code outside 0 to {CODES - 1}")
    return codes


def model_codes(parameters, folder):
    """Run the FSM on the model once with no offset, every band at vtune 0.7 V."""
    if not Path(parameters).is_file():
        raise CodeError(f"no model parameters {parameters}")
    binary = Path(folder) / (Path(parameters).stem + ".vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary),
                               f"-Pmodel_calibration.PARAMETERS=\"{Path(parameters).resolve()}\"",
                               "-Pmodel_calibration.DRAWS=1", "-Pmodel_calibration.SIGMA=0.0"]
                              + [str(ROOT / source) for source in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise CodeError("model_calibration does not compile: " + compiled.stderr.strip())
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    if result.returncode != 0 or re.search(r"FATAL|VVP ERROR", result.stdout + result.stderr):
        raise CodeError(f"the model run failed on {parameters}: {result.stderr.strip()}")
    return parse_model_run(result.stdout, parameters)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def collect(corners, cal_folder, model_folder):
    """Codes by corner name, bands 0 and 7 from the cal bench, the rest from the model."""
    table = {}
    with tempfile.TemporaryDirectory() as work:
        for name, *_ in corners:
            codes = model_codes(Path(model_folder) / f"{name}.txt", work)
            for band in CAL_BANDS:
                codes[band] = cal_code(cal_folder, name, band)
            table[name] = [codes[band] for band in range(BANDS)]
    return table


def number(value, digits):
    """A value for compose, which reads a spaced minus sign as a subtraction."""
    text = f"{value:.{digits}f}"
    return f"({text})" if value < 0 else text


def render(corners, table):
    rule = "* " + "-" * 76
    lines = [rule,
             "* band_codes.inc   tail codes that calibration ends on",
             rule,
             "* Written by tools/band_codes.py (make band-codes). Bands 0 and 7 take the",
             "* code of the cal bench at the same corner, bands 1 to 6 that of the FSM on",
             "* the model with the corner's parameter set and no offset, at vtune 0.7 V.",
             "* A corner is found by its supply, temperature and cap_cpara.",
             "*",
             ("* corner        vdd   temp    cap   "
              + " ".join(f"b{band:<2}" for band in range(BANDS))).rstrip()]
    for name, vdd, temp, cap in corners:
        lines.append((f"* {name:<10} {vdd:6.2f} {temp:6.0f} {cap:6.2f}   "
                      + " ".join(f"{code:<3}" for code in table[name])).rstrip())
    lines += ["",
              "compose band_code_vdd   values " + " ".join(number(entry[1], 2) for entry in corners),
              "compose band_code_temp  values " + " ".join(number(entry[2], 0) for entry in corners),
              "compose band_code_cap   values " + " ".join(number(entry[3], 2) for entry in corners),
              "compose band_code_table values " + " ".join(
                  " ".join(str(code) for code in table[entry[0]]) for entry in corners),
              "let band_code_corners = " + str(len(corners)),
              ""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="calibrated tail codes for the bands bench")
    parser.add_argument("cal", type=Path, help="the cal bench's spec folder, runs at bands 0 and 7")
    parser.add_argument("--models", type=Path, default=MODEL_CASES,
                        help="folder of the model's parameter sets, CORNER.txt")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--output", type=Path, default=TABLE)
    parser.add_argument("--check", action="store_true",
                        help="compare with the table in --output instead of writing it")
    options = parser.parse_args(arguments)
    try:
        corners = read_corners(options.limits)
        text = render(corners, collect(corners, options.cal, options.models))
    except CodeError as error:
        print(f"band_codes: {error}", file=sys.stderr)
        return 1

    if options.check:
        committed = options.output.read_text() if options.output.is_file() else ""
        if committed != text:
            print(f"band_codes: {options.output} differs from the codes of {options.cal}; "
                  "write it again with make band-codes", file=sys.stderr)
            print(text, file=sys.stderr)
            return 1
        print(f"band_codes: {options.output} holds the codes of {options.cal}")
        return 0

    options.output.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
