#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py   calibration FSM on the model, every parameter set
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SOURCES   = ["rtl/cal_fsm.sv", "rtl/lisvo_model.sv", "benches/logic_bench.sv"]
CASES     = ROOT / "tests" / "cases" / "model"
CORNERS   = ["tt", "slow", "fast", "slow_hot", "fast_cold"]
FIGURES   = ["checks", "failures", "x_outputs"]
BANDS     = 8
CODES     = 64                           # tail codes that the FSM searches


class BenchError(Exception):
    """A run failed or printed no figures."""


def figures(text, source):
    """The bench's closing figures; each must appear exactly once."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{source}: '{name} = N' printed {len(found)} times")
        values[name] = int(found[0])
    if values["checks"] == 0:
        raise BenchError(f"{source}: no checks were made")
    return values


def tail_codes(path):
    """The number of tail codes in a parameter file, the same in every band."""
    codes = {band: set() for band in range(BANDS)}
    for line in Path(path).read_text(errors="replace").splitlines():
        fields = line.split()
        if fields[:1] != ["i_tail"]:
            continue
        if len(fields) != 5 or not all(field.isdigit() for field in fields[1:3]) \
                or int(fields[1]) not in codes:
            raise BenchError(f"{path}: unreadable tail current: {line}")
        codes[int(fields[1])].add(int(fields[2]))
    counts = {len(found) for found in codes.values()}
    if len(counts) != 1 or any(found != set(range(len(found))) for found in codes.values()):
        raise BenchError(f"{path}: the bands hold different or gapped tail codes")
    return counts.pop()


def run_corner(folder, corner):
    parameters = CASES / f"{corner}.txt"
    if not parameters.is_file():
        raise BenchError(f"no model parameters {parameters}")

    # A set written for a DAC of another width would stop inside the model.
    found = tail_codes(parameters)
    if found != CODES:
        raise BenchError(f"{parameters}: tail currents of {found} codes, the FSM searches "
                         f"{CODES}; write the sets again with make model-cases")
    binary = folder / f"logic_{corner}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary),
                               f"-Plogic_bench.PARAMETERS=\"{parameters}\""]
                              + [str(ROOT / source) for source in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("the bench does not compile: " + compiled.stderr.strip())

    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder,
                            capture_output=True, text=True)
    log = folder / f"logic_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"FATAL|VVP ERROR", result.stdout + result.stderr):
        raise BenchError(f"the bench run failed at {corner}; see {log}")
    return figures(result.stdout, log)


def main():
    given = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not given or not Path(given).is_dir():
        raise BenchError("no run folder (SIGNOFF_DIR, or a folder as the argument)")
    folder = Path(given).resolve()

    totals = {name: 0 for name in FIGURES}
    for corner in CORNERS:
        values = run_corner(folder, corner)
        print(f"{corner}: " + ", ".join(f"{name} {values[name]}" for name in FIGURES))
        for name in FIGURES:
            totals[name] += values[name]

    print(f"checks    = {totals['checks']}")
    print(f"failures  = {totals['failures']}")
    print(f"x_outputs = {totals['x_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        sys.exit(1)
