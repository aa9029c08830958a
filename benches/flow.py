#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py   calibration FSM through ORFS, timed at two corners
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from flow_reports import (FlowReportError, read_corner_timing, read_route_violations,
                          worst_over_corners)


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

DESIGN      = "cal_fsm"
PLATFORM    = "ihp-sg13g2"
CONFIG      = ROOT / "flow" / "config.mk"
SDC         = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT  = ROOT / "flow" / "sta.tcl"
CORNERS     = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
               "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


class BenchError(Exception):
    """A step of the flow failed or left nothing to read."""


# ----------------------------------------------------------------------------
# Folders
# ----------------------------------------------------------------------------

def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    if len(sys.argv) == 2:
        return Path(sys.argv[1]).resolve()
    raise BenchError("give a work folder, or run through signoff (SIGNOFF_DIR)")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise BenchError(f"FLOW_HOME ({home}) holds no ORFS Makefile")
    return Path(home)


def stage_folder(work, kind):
    return work / kind / PLATFORM / DESIGN / "base"


def read_text(path):
    if not path.is_file():
        raise BenchError(f"{path}: not written")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run_flow(home, work):
    # A run outside signoff reuses its folder, and make would keep stale stages.
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(stage_folder(work, kind), ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # signoff's or an outer make's flags must not reach the flow's make
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1", "finish"]
    log = work / "flow_make.log"
    with open(log, "w") as file:
        result = subprocess.run(command, stdout=file, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        tail = read_text(log).splitlines()[-15:]
        raise BenchError(f"flow failed (exit {result.returncode}), see {log}:\n"
                         + "\n".join(tail))


# ----------------------------------------------------------------------------
# Timing at each corner
# ----------------------------------------------------------------------------

def time_corner(home, work, corner, library):
    results = stage_folder(work, "results")
    files = {"FLOW_STA_LIBERTY": home / "platforms" / PLATFORM / "lib" / library,
             "FLOW_STA_NETLIST": results / "6_final.v",
             "FLOW_STA_SPEF":    results / "6_final.spef",
             "FLOW_STA_SDC":     SDC}
    for path in files.values():
        if not path.is_file():
            raise BenchError(f"{path}: not found")
    environment = dict(os.environ, **{name: str(path) for name, path in files.items()})
    log = work / f"sta_{corner}.log"
    with open(log, "w") as file:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                                stdout=file, stderr=subprocess.STDOUT, cwd=work,
                                env=environment)
    if result.returncode != 0:
        raise BenchError(f"timing at {corner} failed (exit {result.returncode}), see {log}")
    try:
        return read_corner_timing(read_text(log))
    except FlowReportError as error:
        raise BenchError(f"{log}: {error}") from None


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    home = flow_home()
    work = work_folder()
    start = time.monotonic()
    run_flow(home, work)
    flow_seconds = time.monotonic() - start

    corners = {corner: time_corner(home, work, corner, library)
               for corner, library in CORNERS.items()}
    worst = worst_over_corners(corners)
    route_log = stage_folder(work, "logs") / "5_2_route.log"
    try:
        violations = read_route_violations(read_text(route_log))
    except FlowReportError as error:
        raise BenchError(f"{route_log}: {error}") from None

    print(f"# flow took {flow_seconds:.0f} s, timing {time.monotonic() - start - flow_seconds:.0f} s")
    for corner, slacks in corners.items():
        print(f"setup_slack_{corner}_ns = {slacks['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks['hold']:.4f}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FlowReportError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
