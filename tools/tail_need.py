#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tail_need.py   tail current that each corner and band needs
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow", "fast", "slow_hot", "fast_cold"]
BANDS   = [0, 7]
LEVELS  = [0.388, 0.400, 0.412]      # V, the trip and its 3-sigma offset
VCE_MAX = 1.5                        # V, the vce_peak row

FIGURE = re.compile(r"^(i|amp|vce_min|vce_max)_b(\d)_(\d+)_(?:ma|v) = (\S+)$")


class NeedError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_points(log):
    """Points of one run as dicts of i (mA), amp, vce_min and vce_max, by current."""
    if not log.is_file():
        raise NeedError(f"no run log {log}")
    points = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, _, slot, value = match.groups()
        try:
            points.setdefault(int(slot), {})[name] = float(value)
        except ValueError:
            raise NeedError(f"{log}: {name} of point {slot} is not a number: {value}")
    if not points:
        raise NeedError(f"{log}: no points")
    for slot, point in points.items():
        missing = {"i", "amp", "vce_min", "vce_max"} - set(point)
        if missing:
            raise NeedError(f"{log}: point {slot} lacks {', '.join(sorted(missing))}")
    return sorted(points.values(), key=lambda point: point["i"])


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def current_at(points, level, key="amp"):
    """Least current at which key rises through level, by straight lines."""
    for low, high in zip(points, points[1:]):
        if low[key] <= level < high[key]:
            return low["i"] + (level - low[key]) * (high["i"] - low["i"]) / (high[key] - low[key])
    return None


def value_at(points, current, key):
    for low, high in zip(points, points[1:]):
        if low["i"] <= current <= high["i"]:
            return low[key] + (current - low["i"]) * (high[key] - low[key]) / (high["i"] - low["i"])
    return None


def need_row(points):
    needs = [current_at(points, level) for level in LEVELS]
    middle = needs[1]
    least = value_at(points, middle, "vce_min") if middle is not None else None
    return needs, least, current_at(points, VCE_MAX, "vce_max")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def text(value, digits=2):
    return "none" if value is None else f"{value:.{digits}f}"


def table(folder):
    rows = []
    for corner in CORNERS:
        for band in BANDS:
            points = read_points(folder / f"{corner}_band_{band}.0" / "run.log")
            needs, least, limit = need_row(points)
            rows.append([corner, str(band)] + [text(need) for need in needs]
                        + [text(least, 3), text(limit)])
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description="tail current needed per corner and band")
    parser.add_argument("folder", type=Path, help="the tailneed bench's spec folder")
    options = parser.parse_args(arguments)
    try:
        rows = table(options.folder)
    except NeedError as error:
        print(f"tail_need: {error}", file=sys.stderr)
        return 1
    print("corner     band  0.388 V  0.400 V  0.412 V  least VCE  VCE 1.5 V (mA)")
    for row in rows:
        print(f"{row[0]:<10} {row[1]:>4}  {row[2]:>7}  {row[3]:>7}  {row[4]:>7}  {row[5]:>9}  {row[6]:>9}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
