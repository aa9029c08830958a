#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_bands.py   band coverage plot from a bands bench run
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


CORNERS = ["slow_hot", "slow", "tt", "fast", "fast_cold"]
EDGE    = re.compile(r"^f_b(\d)_(low|high)_ghz = ([-0-9.eE+]+)\s*$")


class PlotError(Exception):
    """A run log is missing or lacks a band edge."""


# ----------------------------------------------------------------------------
# Band edges
# ----------------------------------------------------------------------------

def band_edges(log):
    if not log.is_file():
        raise PlotError(f"{log}: no such run log")
    edges = {}
    for line in log.read_text(errors="replace").splitlines():
        match = EDGE.match(line.strip())
        if match:
            edges[(int(match[1]), match[2])] = float(match[3])
    missing = [f"band {band} {side}" for band in range(8) for side in ("low", "high")
               if (band, side) not in edges or edges[(band, side)] <= 0]
    if missing:
        raise PlotError(f"{log}: no edge for " + ", ".join(missing))
    return [(edges[(band, "low")], edges[(band, "high")]) for band in range(8)]


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(runs, output, source):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    offsets = {"slow_hot": -0.32, "slow": -0.16, "tt": 0.0, "fast": 0.16, "fast_cold": 0.32}
    colours = {"slow_hot": "tab:purple", "slow": "tab:blue", "tt": "tab:green",
               "fast": "tab:red", "fast_cold": "tab:orange"}

    for corner, edges in runs.items():
        for band, (low, high) in enumerate(edges):
            axes.plot([low, high], [band + offsets[corner]] * 2, color=colours[corner],
                      linewidth=2.5, solid_capstyle="butt", label=corner if band == 0 else None)

    axes.axvspan(57.0, 63.0, color="0.9", zorder=0, label="57 to 63 GHz")
    axes.set_xlabel("frequency, GHz (vtune 0.2 to 1.2 V)")
    axes.set_ylabel("band")
    axes.set_yticks(range(8))
    axes.invert_yaxis()
    axes.grid(axis="x", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.99, 0.01, f"plot_bands.py from {source}", ha="right", va="bottom",
                fontsize=6, color="0.35")
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="band coverage plot")
    parser.add_argument("run", type=Path, help="the bands bench folder, such as build/signoff/lisvo/spec/bands")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        runs = {corner: band_edges(args.run / corner / "run.log") for corner in CORNERS}
    except PlotError as error:
        print(f"plot_bands: {error}", file=sys.stderr)
        return 2
    plot(runs, args.output, args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
