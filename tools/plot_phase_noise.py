#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_phase_noise.py   phase noise shares of the worst pnoise run
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


FIGURE     = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
SHARE      = re.compile(r"^share_([a-z0-9_]+)_pct$")
RUN_NAME   = re.compile(r"^(\w+?)_band_(\d+)(?:\.0)?$")
SUM_SLACK  = 1.0
GROUPS     = [("core pair, ic_*, rb_* and pair_rest", "tab:red"),
              ("frequency modulation, fm_*", "tab:blue"),
              ("other sources", "tab:gray")]


class PlotError(Exception):
    """A run log is missing, garbled or lacks a figure."""


# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------

class Run:
    def __init__(self, folder, figures, shares):
        self.folder  = folder
        self.figures = figures
        self.shares  = shares

    @property
    def l10m_dbc(self):
        return self.figures["l10m_dbc"]

    @property
    def title(self):
        match = RUN_NAME.match(self.folder.name)
        if match:
            return f"{match[1]} band {match[2]}"
        return self.folder.name


def read_figures(text, source):
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise PlotError(f"{source}: line {number} is not a number: {line}") from None
        if not math.isfinite(value):
            raise PlotError(f"{source}: line {number} holds {match[2]}")
        if match[1] in figures and figures[match[1]] != value:
            raise PlotError(f"{source}: {match[1]} is given twice with different values")
        figures[match[1]] = value
    return figures


def shares_of(figures, source):
    shares = {}
    for name, value in figures.items():
        match = SHARE.match(name)
        if match and match[1] != "max":
            shares[match[1]] = value
    if not shares:
        raise PlotError(f"{source}: no share_*_pct figure")
    negative = [name for name, value in shares.items() if value < 0.0]
    if negative:
        raise PlotError(f"{source}: negative share " + ", ".join(negative))
    total = sum(shares.values())
    if abs(total - 100.0) > SUM_SLACK:
        raise PlotError(f"{source}: shares add to {total:.2f} %, not 100 %")
    return shares


def read_run(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"{log}: no such run log")
    figures = read_figures(log.read_text(errors="replace"), log)
    if "l10m_dbc" not in figures:
        raise PlotError(f"{log}: no l10m_dbc")
    return Run(folder, figures, shares_of(figures, log))


def read_runs(folder):
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    runs = [read_run(child) for child in sorted(folder.iterdir()) if child.is_dir()]
    if not runs:
        raise PlotError(f"{folder}: holds no run folder")
    return runs


def worst_run(runs):
    return max(runs, key=lambda run: run.l10m_dbc)


def group_of(name):
    if name == "pair_rest" or re.match(r"^(ic|rb)_q\d+$", name):
        return 0
    if name.startswith("fm_"):
        return 1
    return 2


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(run, count, source, output):
    names = sorted(run.shares, key=lambda name: run.shares[name])
    values = [run.shares[name] for name in names]
    colours = [GROUPS[group_of(name)][1] for name in names]

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.barh(range(len(names)), values, color=colours, height=0.7)
    for index, value in enumerate(values):
        axes.text(value + 0.5, index, f"{value:.1f}", va="center", fontsize=6)

    # Legend of the groups present
    for group, (label, colour) in enumerate(GROUPS):
        if any(group_of(name) == group for name in names):
            axes.barh([0], [0], color=colour, label=label)

    details = []
    if "f0_ghz" in run.figures:
        details.append(f"{run.figures['f0_ghz']:.2f} GHz")
    if "code" in run.figures:
        details.append(f"code {run.figures['code']:.0f}")
    details = ", ".join(details)
    axes.set_title(f"Estimated share of phase noise at 10 MHz, {run.title}, worst of {count} runs\n"
                   f"L(10 MHz) = {run.l10m_dbc:.1f} dBc/Hz estimate"
                   + (f", {details}" if details else ""), fontsize=9)
    axes.set_yticks(range(len(names)))
    axes.set_yticklabels(names, fontsize=7)
    axes.set_xlabel("share of the phase noise, %", fontsize=8)
    axes.tick_params(axis="x", labelsize=7)
    axes.set_xlim(0.0, max(values) * 1.15 + 1.0)
    axes.grid(axis="x", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=7)
    figure.text(0.99, 0.01, f"plot_phase_noise.py from {source}", ha="right", va="bottom",
                fontsize=6, color="0.4")
    figure.tight_layout(rect=(0.0, 0.03, 1.0, 1.0))
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase noise shares of the worst run")
    parser.add_argument("run", type=Path, help="the pnoise bench folder, such as build/p_pnoise/spec/pnoise")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        runs = read_runs(args.run)
    except PlotError as error:
        print(f"plot_phase_noise: {error}", file=sys.stderr)
        return 2
    worst = worst_run(runs)
    plot(worst, len(runs), worst.folder, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
