#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_calibration.py   tail code and tank amplitude during calibration
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from phase_noise import PhaseNoiseError, read_wrdata, rising_crossings


WAVE_FILE     = "cal_wave.txt"
TANK          = ["xdut.xana.c1", "xdut.xana.c2"]
CODE_BITS     = ["code0", "code1", "code2", "code3", "code4", "code5"]
NODES         = TANK + CODE_BITS + ["done", "vddl"]
TARGET_V      = 0.40
BAND_PCT      = 10.0
RUN_NAME      = re.compile(r"^(\w+?)_band_(\d+)(?:\.0)?$")
LEAST_HOLD_S  = 20e-12
PERIOD_SLACK  = 0.5


class PlotError(Exception):
    """The wave file is missing, garbled or lacks a node."""


# ----------------------------------------------------------------------------
# Wave file
# ----------------------------------------------------------------------------

class CalWave:
    def __init__(self, path, time, nodes):
        self.path  = path
        self.time  = time
        self.nodes = nodes

    def __getitem__(self, node):
        return self.nodes[node]


def read_wave(folder):
    path = Path(folder) / WAVE_FILE
    try:
        wave = read_wrdata(path)
    except PhaseNoiseError as error:
        raise PlotError(str(error)) from None

    # Node names
    # wrdata heads each column with the vector's name, v(node) for a voltage.
    columns = {}
    for name, values in wave.columns.items():
        match = re.fullmatch(r"v\((.+)\)", name.lower())
        columns[match[1] if match else name.lower()] = values
    missing = [node for node in NODES if node not in columns]
    if missing:
        raise PlotError(f"{path}: no column for " + ", ".join(missing))
    return CalWave(path, wave.time, {node: columns[node] for node in NODES})


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def tail_code(wave):
    half = 0.5 * wave["vddl"]
    code = np.zeros(len(wave.time), dtype=int)
    for weight, bit in enumerate(CODE_BITS):
        code += (wave[bit] > half).astype(int) << weight
    return code


def code_changes(time, code, least_hold=LEAST_HOLD_S):
    """Time and new value of the code at the start and at every change."""
    starts = np.concatenate(([0], np.nonzero(np.diff(code))[0] + 1))
    times, codes = list(time[starts]), list(code[starts])

    # Bit skew
    # The six bits switch a few ps apart, so a change of code can show another
    # value for a moment. A value held for less than least_hold is dropped.
    kept_times, kept_codes = [], []
    for index, (start, value) in enumerate(zip(times, codes)):
        if 0 < index < len(times) - 1 and times[index + 1] - start < least_hold:
            continue
        if kept_codes and kept_codes[-1] == value:
            continue
        kept_times.append(start)
        kept_codes.append(value)
    return np.array(kept_times), np.array(kept_codes, dtype=int)


def amplitude_per_period(wave):
    """Half the peak-to-peak of c1 between rising crossings of c1 through c2."""
    c1 = wave[TANK[0]]
    crossings = rising_crossings(wave.time, c1 - wave[TANK[1]], 0.0)
    if len(crossings) < 2:
        raise PlotError(f"{wave.path}: c1 crosses c2 fewer than twice, the tank never oscillates")
    first = np.searchsorted(wave.time, crossings, side="left")
    last = np.searchsorted(wave.time, crossings, side="right")

    # Oscillation periods
    # While the supplies ramp, c1 - c2 crosses zero at random, and an interval
    # of many periods would read the ramp itself as amplitude. Intervals far
    # from the median period are left as gaps.
    lengths = np.diff(crossings)
    median = np.median(lengths)
    times, amplitudes = [], []
    for index, length in enumerate(lengths):
        window = c1[first[index]:last[index + 1]]
        times.append(0.5 * (crossings[index] + crossings[index + 1]))
        if len(window) < 2 or abs(length / median - 1.0) > PERIOD_SLACK:
            amplitudes.append(np.nan)
        else:
            amplitudes.append(0.5 * (window.max() - window.min()))
    amplitudes = np.array(amplitudes)
    if not np.any(np.isfinite(amplitudes)):
        raise PlotError(f"{wave.path}: no oscillation period of regular length")
    return np.array(times), amplitudes


def done_time(wave):
    """First rise of done through half of vddl, None when it never rises."""
    crossings = rising_crossings(wave.time, wave["done"] - 0.5 * wave["vddl"], 0.0)
    return crossings[0] if len(crossings) else None


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(wave, folder, output):
    code_times, codes = code_changes(wave.time, tail_code(wave))
    period_times, amplitudes = amplitude_per_period(wave)
    done = done_time(wave)
    nanoseconds = 1e9
    end = wave.time[-1] * nanoseconds

    figure, (code_axes, amp_axes) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 3.6), dpi=100)

    # Code panel
    code_axes.step(np.append(code_times, wave.time[-1]) * nanoseconds, np.append(codes, codes[-1]),
                   where="post", color="tab:blue", linewidth=1.0,
                   label=f"code from the bits, values held under {LEAST_HOLD_S * 1e12:.0f} ps dropped")
    code_axes.legend(loc="lower right", fontsize=7)
    code_axes.set_ylabel("tail code", fontsize=8)
    code_axes.set_ylim(-1, 64)
    code_axes.set_yticks([0, 16, 32, 48, 63])

    # Amplitude panel
    low, high = TARGET_V * (1 - BAND_PCT / 100), TARGET_V * (1 + BAND_PCT / 100)
    amp_axes.axhspan(low, high, color="0.88", zorder=0, label=f"{TARGET_V:.2f} V \u00b1{BAND_PCT:.0f} %")
    amp_axes.axhline(TARGET_V, color="0.5", linewidth=0.6, zorder=1)
    amp_axes.plot(period_times * nanoseconds, amplitudes, color="tab:red", linewidth=0.8,
                  label="c1, half peak-to-peak each period")
    amp_axes.set_ylabel("amplitude, V", fontsize=8)
    amp_axes.set_xlabel("time, ns", fontsize=8)
    amp_axes.set_ylim(0.0, max(0.5, np.nanmax(amplitudes) * 1.1))
    amp_axes.set_xlim(0.0, end)

    # Done marker
    done_label = "done never rises" if done is None else f"done at {done * nanoseconds:.2f} ns"
    for axes in (code_axes, amp_axes):
        if done is not None:
            axes.axvline(done * nanoseconds, color="tab:green", linestyle="--", linewidth=0.9,
                         label=done_label if axes is amp_axes else None)
        axes.grid(linewidth=0.3)
        axes.tick_params(labelsize=7)
    if done is None:
        amp_axes.plot([], [], " ", label=done_label)
    amp_axes.legend(loc="lower right", fontsize=7)

    match = RUN_NAME.match(Path(folder).name)
    run = f", {match[1]} band {match[2]}" if match else ""
    code_axes.set_title(f"Calibration transient{run}, final code {codes[-1]}", fontsize=9)
    figure.text(0.99, 0.01, f"plot_calibration.py from {folder}", ha="right", va="bottom",
                fontsize=6, color="0.4")
    figure.tight_layout(rect=(0.0, 0.03, 1.0, 1.0))
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="calibration transient plot")
    parser.add_argument("run", type=Path, help=f"a cal bench run folder holding {WAVE_FILE}")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        wave = read_wave(args.run)
        plot(wave, args.run, args.output)
    except PlotError as error:
        print(f"plot_calibration: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
