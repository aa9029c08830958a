#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phase_noise.py   phase noise estimate from ISF and noise densities
# ----------------------------------------------------------------------------
"""Input formats.

Waveforms are ngspice ``wrdata`` files written after ``set wr_vecnames``: a
header line of vector names, then one row of numbers a time point. The first
column is time. With or without ``set wr_singlescale``; repeated time columns
must agree.

kicks (CSV, header ``file,t_kick,charge``): one kick a row, the kicked run's
file relative to the CSV, the kick's time centre in s and its charge in C,
positive into the kicked node. A file may hold a train of kicks.

sources (CSV, header ``name,density,kind,columns,op``): one white noise source
a row. density is its current density in A^2/Hz, referred to a current into the
kicked node at the operating point. kind and columns give alpha from the
steady-state waveform, and op holds the same columns' values at the operating
point (space-separated).

    const                   alpha = 1
    linear   X              alpha = X / X0
    sqrt     X              alpha = sqrt(X / X0)
    pair_base  A B [GA GB]  alpha = G / G0, G = ga gb / (ga + gb)
    pair_shot  A B [GA GB]  alpha = sqrt(A / A0) s / s0, s = gb / (ga + gb)
    pair_tail  A B [GA GB]  alpha = (ga - gb) / (ga + gb), density not referred

A and B are the pair's collector currents. Without GA and GB, g_m is taken as
proportional to the collector current.

fm (CSV, header ``name,k,density``): one low-frequency node a row, its
frequency sensitivity in Hz per unit and its noise density at the offset in
unit^2/Hz.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np


# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

DEFAULT_OFFSET   = 10e6
DEFAULT_SETTLE   = 8.0
DEFAULT_PERIODS  = 4
NAME_PATTERN     = re.compile(r"^[a-z][a-z0-9_]*$")
KINDS            = {"const": (0, 0), "linear": (1, 1), "sqrt": (1, 1),
                    "pair_base": (2, 4), "pair_shot": (2, 4),
                    "pair_tail": (2, 4)}


class PhaseNoiseError(Exception):
    """Missing, empty or garbled input, or a measurement that cannot be made."""


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

class Waveform:
    def __init__(self, path, time, columns):
        self.path    = path
        self.time    = time
        self.columns = columns

    def column(self, name):
        if name not in self.columns:
            known = " ".join(self.columns)
            raise PhaseNoiseError(f"{self.path}: no column '{name}' (has: {known})")
        return self.columns[name]


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise PhaseNoiseError(f"{path}: file not found")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise PhaseNoiseError(f"{path}: empty file")

    names = lines[0]
    if _is_number(names[0]):
        raise PhaseNoiseError(f"{path}: no header of vector names "
                              "(write it after 'set wr_vecnames')")
    if len(lines) < 3:
        raise PhaseNoiseError(f"{path}: fewer than two rows of data")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise PhaseNoiseError(f"{path}: line {number} has {len(fields)} "
                                  f"fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PhaseNoiseError(f"{path}: line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PhaseNoiseError(f"{path}: data holds nan or inf")

    # Scale columns
    # Without wr_singlescale every vector brings its own copy of time.
    scale = names[0]
    time = data[:, 0]
    columns = {}
    for index, name in enumerate(names[1:], start=1):
        if name == scale:
            if not np.allclose(data[:, index], time, rtol=1e-9, atol=0.0):
                raise PhaseNoiseError(f"{path}: time columns disagree")
            continue
        columns[name] = data[:, index]
    if not columns:
        raise PhaseNoiseError(f"{path}: no vector besides time")

    if np.any(np.diff(time) < 0.0):
        raise PhaseNoiseError(f"{path}: time is not increasing")
    keep = np.append(np.diff(time) > 0.0, True)
    time = time[keep]
    columns = {name: values[keep] for name, values in columns.items()}
    return Waveform(path, time, columns)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ----------------------------------------------------------------------------
# Crossings and phase
# ----------------------------------------------------------------------------

def midlevel(wave, node):
    """Half-way level of the node over the second half of the run."""
    values = wave.column(node)
    late = wave.time >= 0.5 * (wave.time[0] + wave.time[-1])
    return 0.5 * (values[late].max() + values[late].min())


def rising_crossings(time, values, level):
    """Rising crossing times of a level, cubic through four samples."""
    shifted = values - level
    below = shifted[:-1] < 0.0
    above = shifted[1:] >= 0.0
    crossings = []
    for i in np.nonzero(below & above)[0]:
        first = max(i - 1, 0)
        last = min(i + 3, len(time))
        crossings.append(_root(time[first:last], shifted[first:last],
                               time[i], time[i + 1]))
    return np.array(crossings)


def _root(times, values, start, stop):
    """Bisection on the cubic, keeping the samples' own signs at both ends."""
    span = stop - start
    coefficients = np.polyfit((times - start) / span, values, len(times) - 1)
    low, high = 0.0, 1.0
    for _ in range(50):
        middle = 0.5 * (low + high)
        if np.polyval(coefficients, middle) < 0.0:
            low = middle
        else:
            high = middle
    return start + 0.5 * (low + high) * span


class PhaseAxis:
    """Phase of the cycle, zero at each rising crossing of the node."""

    def __init__(self, wave, node, level=None):
        self.level = midlevel(wave, node) if level is None else level
        self.crossings = rising_crossings(wave.time, wave.column(node), self.level)
        if len(self.crossings) < 3:
            raise PhaseNoiseError(f"{wave.path}: node '{node}' has fewer "
                                  "than three rising crossings")

    def period(self, periods=None):
        crossings = self.crossings if periods is None else self.crossings[-periods - 1:]
        return (crossings[-1] - crossings[0]) / (len(crossings) - 1)

    def phase(self, times):
        times = np.atleast_1d(np.asarray(times, dtype=float))
        index = np.searchsorted(self.crossings, times, side="right") - 1
        index = np.clip(index, 0, len(self.crossings) - 2)
        start = self.crossings[index]
        length = self.crossings[index + 1] - start
        return np.mod(2.0 * math.pi * (times - start) / length, 2.0 * math.pi)


# ----------------------------------------------------------------------------
# Impulse sensitivity function
# ----------------------------------------------------------------------------

class Kick:
    def __init__(self, wave, t_kick, charge):
        self.wave   = wave
        self.t_kick = t_kick
        self.charge = charge


class Isf:
    """Phase shift per unit charge at each kick phase, with its Fourier fit."""

    def __init__(self, phases, per_charge):
        self.phases     = np.asarray(phases, dtype=float)
        self.per_charge = np.asarray(per_charge, dtype=float)
        count = len(self.phases)
        self.harmonics = (count - 1) // 2
        if self.harmonics < 1:
            raise PhaseNoiseError(f"{count} kicks cannot resolve the ISF; "
                                  "give at least three phases")
        basis = self._basis(self.phases)
        self.coefficients, _, rank, _ = np.linalg.lstsq(basis, self.per_charge,
                                                        rcond=None)
        if rank < basis.shape[1]:
            raise PhaseNoiseError("kick phases do not span the period")

    def _basis(self, phases):
        columns = [np.ones_like(phases)]
        for n in range(1, self.harmonics + 1):
            columns += [np.cos(n * phases), np.sin(n * phases)]
        return np.stack(columns, axis=-1)

    def __call__(self, phases):
        return self._basis(np.asarray(phases, dtype=float)) @ self.coefficients

    def rms(self):
        a0 = self.coefficients[0]
        return math.sqrt(a0 * a0 + 0.5 * np.sum(self.coefficients[1:] ** 2))


def mean_delay(ref_crossings, kick_crossings, t_from, t_to, period, path):
    """Mean lag of the kicked run's crossings in [t_from, t_to], s."""
    chosen = kick_crossings[(kick_crossings >= t_from) & (kick_crossings <= t_to)]
    if len(chosen) < 2:
        raise PhaseNoiseError(f"{path}: fewer than two crossings between "
                              f"{t_from:.4g} s and {t_to:.4g} s; leave more "
                              "periods after each kick")
    delays = []
    for crossing in chosen:
        nearest = ref_crossings[np.argmin(np.abs(ref_crossings - crossing))]
        if abs(crossing - nearest) > 0.25 * period:
            raise PhaseNoiseError(f"{path}: phase moved by more than a "
                                  "quarter period; the kick is too large")
        delays.append(crossing - nearest)
    return float(np.mean(delays))


def measure_isf(reference, kicks, node, settle=DEFAULT_SETTLE):
    """Phase shift per charge of every kick, one or more kicks a run.

    In a run with several kicks each kick's shift is the change of the lag
    behind the reference across it, so the kicks must lie at least settle
    periods apart.
    """
    axis = PhaseAxis(reference, node)
    period = axis.period()
    guard = 0.1 * period
    runs = {}
    for kick in kicks:
        path = kick.wave.path
        if kick.charge == 0.0:
            raise PhaseNoiseError(f"{path}: kick charge is zero")
        if not reference.time[0] < kick.t_kick < reference.time[-1]:
            raise PhaseNoiseError(f"{path}: kick time {kick.t_kick:g} s is "
                                  "outside the reference run")
        runs.setdefault(str(path), []).append(kick)

    phases = []
    per_charge = []
    for group in runs.values():
        group.sort(key=lambda kick: kick.t_kick)
        wave = group[0].wave
        crossings = rising_crossings(wave.time, wave.column(node), axis.level)
        t_end = min(reference.time[-1], wave.time[-1]) - 0.25 * period

        # Lag before the first kick
        lag = 0.0
        early = crossings[crossings < group[0].t_kick - guard]
        if len(early):
            nearest = axis.crossings[np.argmin(np.abs(axis.crossings[None, :]
                                                      - early[:, None]), axis=1)]
            delays = early - nearest
            if np.max(np.abs(delays)) > 0.01 * period:
                raise PhaseNoiseError(f"{wave.path}: run differs from the "
                                      "reference before its kick")
            lag = float(np.mean(delays))

        for index, kick in enumerate(group):
            phases.append(axis.phase(kick.t_kick - lag)[0])

            t_from = kick.t_kick + settle * period
            t_to = group[index + 1].t_kick - guard if index + 1 < len(group) else t_end
            new_lag = mean_delay(axis.crossings, crossings, t_from, t_to, period,
                                 wave.path)
            per_charge.append(-2.0 * math.pi * (new_lag - lag) / period / kick.charge)
            lag = new_lag
    return Isf(phases, per_charge)


# ----------------------------------------------------------------------------
# Noise-modulating functions
# ----------------------------------------------------------------------------

class Source:
    def __init__(self, name, density, kind="const", columns=(), op=()):
        if not NAME_PATTERN.match(name):
            raise PhaseNoiseError(f"source name '{name}' must be lower-case "
                                  "letters, digits and underscores")
        if kind not in KINDS:
            raise PhaseNoiseError(f"source {name}: unknown kind '{kind}'")
        if not (math.isfinite(density) and density >= 0.0):
            raise PhaseNoiseError(f"source {name}: density {density} is not a "
                                  "finite non-negative number")
        least, most = KINDS[kind]
        if len(columns) not in (least, most):
            raise PhaseNoiseError(f"source {name}: kind {kind} takes "
                                  f"{least} or {most} columns")
        if kind == "pair_tail":
            if op:
                raise PhaseNoiseError(f"source {name}: pair_tail takes no op values")
        elif len(op) != len(columns):
            raise PhaseNoiseError(f"source {name}: {len(columns)} columns but "
                                  f"{len(op)} op values")
        self.name    = name
        self.density = density
        self.kind    = kind
        self.columns = tuple(columns)
        self.op      = tuple(float(value) for value in op)

    def alpha(self, wave):
        """Noise-modulating function at each sample of the waveform."""
        values = [np.clip(wave.column(name), 0.0, None) for name in self.columns]
        op = list(self.op)
        if self.kind == "const":
            return np.ones_like(wave.time)
        if self.kind == "linear":
            return values[0] / self._positive(op[0])
        if self.kind == "sqrt":
            return np.sqrt(values[0] / self._positive(op[0]))

        current_a = values[0]
        gm_a, gm_b = (values[2], values[3]) if len(values) == 4 else (values[0], values[1])
        gm_total = gm_a + gm_b
        safe = np.where(gm_total > 0.0, gm_total, 1.0)
        if self.kind == "pair_tail":
            return np.where(gm_total > 0.0, (gm_a - gm_b) / safe, 0.0)

        op_a = self._positive(op[0])
        op_gm_a, op_gm_b = (op[2], op[3]) if len(op) == 4 else (op[0], op[1])
        op_gm_a, op_gm_b = self._positive(op_gm_a), self._positive(op_gm_b)
        if self.kind == "pair_base":
            series = np.where(gm_total > 0.0, gm_a * gm_b / safe, 0.0)
            return series / (op_gm_a * op_gm_b / (op_gm_a + op_gm_b))
        steering = np.where(gm_total > 0.0, gm_b / safe, 0.0)
        return np.sqrt(current_a / op_a) * steering / (op_gm_b / (op_gm_a + op_gm_b))

    def _positive(self, value):
        if not value > 0.0:
            raise PhaseNoiseError(f"source {self.name}: op value {value} must be positive")
        return value


def mean_square_weighted(isf, steady, node, alpha, periods=DEFAULT_PERIODS):
    """Time average of (ISF alpha)^2 over the last whole periods, rad^2/C^2."""
    axis = PhaseAxis(steady, node)
    if len(axis.crossings) < periods + 1:
        raise PhaseNoiseError(f"{steady.path}: fewer than {periods} whole periods")
    start, stop = axis.crossings[-periods - 1], axis.crossings[-1]

    inside = (steady.time > start) & (steady.time < stop)
    times = np.concatenate(([start], steady.time[inside], [stop]))
    weights = np.interp(times, steady.time, alpha)
    integrand = (isf(axis.phase(times)) * weights) ** 2
    area = np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(times))
    return area / (stop - start)


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

class FmNode:
    def __init__(self, name, k, density):
        if not NAME_PATTERN.match(name):
            raise PhaseNoiseError(f"fm node name '{name}' must be lower-case "
                                  "letters, digits and underscores")
        for label, value in (("k", k), ("density", density)):
            if not math.isfinite(value):
                raise PhaseNoiseError(f"fm node {name}: {label} is not finite")
        if density < 0.0:
            raise PhaseNoiseError(f"fm node {name}: density is negative")
        self.name    = name
        self.k       = k
        self.density = density


def fm_term(k, density, offset=DEFAULT_OFFSET):
    """Phase noise of a low-frequency node that shifts the frequency, 1/Hz."""
    return k * k * density / (2.0 * offset * offset)


def isf_term(weighted, density, offset=DEFAULT_OFFSET):
    """Phase noise of a weighted white source, 1/Hz."""
    return weighted * density / (2.0 * (2.0 * math.pi * offset) ** 2)


class Estimate:
    def __init__(self, terms, offset):
        self.terms  = dict(terms)
        self.offset = offset
        self.total  = sum(self.terms.values())
        if not self.total > 0.0:
            raise PhaseNoiseError("no source contributes; the estimate is empty")

    def dbc(self):
        return 10.0 * math.log10(self.total)

    def shares(self):
        return {name: 100.0 * value / self.total for name, value in self.terms.items()}


def largest_share(shares):
    """Name and share of the largest contributor; the first wins a tie."""
    if not shares:
        raise PhaseNoiseError("no shares to compare")
    name = max(shares, key=lambda key: shares[key])
    return name, shares[name]


def nearest_index(values, target):
    """Index of the value nearest the target; the first wins a tie."""
    values = np.asarray(values, dtype=float)
    if not len(values) or not np.all(np.isfinite(values)):
        raise PhaseNoiseError("nearest value needs finite values")
    return int(np.argmin(np.abs(values - target)))


def steepest_slope(points, values):
    """Midpoint and slope of the steepest segment of a sampled curve."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(points) < 2 or len(points) != len(values):
        raise PhaseNoiseError("steepest slope needs two or more matching points")
    order = np.argsort(points)
    points, values = points[order], values[order]
    if np.any(np.diff(points) <= 0.0):
        raise PhaseNoiseError("steepest slope needs distinct points")
    slopes = np.diff(values) / np.diff(points)
    index = int(np.argmax(np.abs(slopes)))
    return 0.5 * (points[index] + points[index + 1]), float(slopes[index])


def oscillation_frequency(wave, node, periods=DEFAULT_PERIODS):
    """Frequency over the last whole periods of a run, Hz."""
    axis = PhaseAxis(wave, node)
    if len(axis.crossings) < periods + 1:
        raise PhaseNoiseError(f"{wave.path}: fewer than {periods} whole periods")
    return 1.0 / axis.period(periods)


def amplitude(wave, node, periods=DEFAULT_PERIODS):
    """Half the peak-to-peak swing over the last whole periods, V."""
    axis = PhaseAxis(wave, node)
    if len(axis.crossings) < periods + 1:
        raise PhaseNoiseError(f"{wave.path}: fewer than {periods} whole periods")
    late = wave.time >= axis.crossings[-periods - 1]
    values = wave.column(node)[late]
    return 0.5 * (values.max() - values.min())


def estimate(isf, steady, node, sources, fm_nodes, offset=DEFAULT_OFFSET,
             periods=DEFAULT_PERIODS):
    if not offset > 0.0:
        raise PhaseNoiseError(f"offset {offset} Hz must be positive")
    terms = {}
    for source in sources:
        weighted = mean_square_weighted(isf, steady, node, source.alpha(steady), periods)
        terms[source.name] = isf_term(weighted, source.density, offset)
    for fm_node in fm_nodes:
        if fm_node.name in terms:
            raise PhaseNoiseError(f"name '{fm_node.name}' is used twice")
        terms[fm_node.name] = fm_term(fm_node.k, fm_node.density, offset)
    return Estimate(terms, offset)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_table(path, header):
    path = Path(path)
    if not path.is_file():
        raise PhaseNoiseError(f"{path}: file not found")
    text = path.read_text(errors="replace")
    lines = [line for line in text.splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise PhaseNoiseError(f"{path}: empty file")
    rows = list(csv.reader(lines, skipinitialspace=True))
    names = [field.strip() for field in rows[0]]
    if names != header:
        raise PhaseNoiseError(f"{path}: header must be '{','.join(header)}'")
    if len(rows) < 2:
        raise PhaseNoiseError(f"{path}: no rows")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise PhaseNoiseError(f"{path}: row {number} has {len(row)} "
                                  f"fields, header has {len(header)}")
        table.append([field.strip() for field in row])
    return table


def _number(path, text, label):
    try:
        value = float(text)
    except ValueError:
        raise PhaseNoiseError(f"{path}: {label} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PhaseNoiseError(f"{path}: {label} is not finite")
    return value


def read_kicks(path):
    path = Path(path)
    kicks = []
    waves = {}
    for file, t_kick, charge in read_table(path, ["file", "t_kick", "charge"]):
        if file not in waves:
            waves[file] = read_wrdata(path.parent / file)
        wave = waves[file]
        kicks.append(Kick(wave, _number(path, t_kick, "t_kick"),
                          _number(path, charge, "charge")))
    return kicks


def read_sources(path):
    sources = []
    for name, density, kind, columns, op in read_table(
            path, ["name", "density", "kind", "columns", "op"]):
        op_values = [_number(path, value, "op") for value in op.split()]
        sources.append(Source(name, _number(path, density, "density"), kind,
                              columns.split(), op_values))
    return sources


def read_fm(path):
    return [FmNode(name, _number(path, k, "k"), _number(path, density, "density"))
            for name, k, density in read_table(path, ["name", "k", "density"])]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def offset_tag(offset):
    for scale, suffix in ((1e6, "m"), (1e3, "k"), (1.0, "")):
        count = offset / scale
        if count >= 1.0 and abs(count - round(count)) < 1e-9:
            return f"{round(count)}{suffix}"
    return f"{offset:g}"


def run(arguments):
    sources = read_sources(arguments.sources) if arguments.sources else []
    fm_nodes = read_fm(arguments.fm) if arguments.fm else []
    if not sources and not fm_nodes:
        raise PhaseNoiseError("give --sources, --fm or both")

    figures = {}
    if sources:
        if not (arguments.reference and arguments.kicks):
            raise PhaseNoiseError("--sources needs --reference and --kicks")
        reference = read_wrdata(arguments.reference)
        steady = read_wrdata(arguments.steady) if arguments.steady else reference
        node = arguments.node or next(iter(reference.columns))
        isf = measure_isf(reference, read_kicks(arguments.kicks), node, arguments.settle)

        figures["f0_ghz"] = oscillation_frequency(steady, node, arguments.periods) / 1e9
        figures["amp_v"] = amplitude(steady, node, arguments.periods)
        if arguments.c_tank:
            q_max = arguments.c_tank * figures["amp_v"]
            figures["gamma_rms"] = isf.rms() * q_max
        result = estimate(isf, steady, node, sources, fm_nodes,
                          arguments.offset, arguments.periods)
    else:
        result = estimate(None, None, None, [], fm_nodes, arguments.offset)

    figures[f"l{offset_tag(arguments.offset)}_dbc"] = result.dbc()
    shares = result.shares()
    for name, share in shares.items():
        figures[f"share_{name}_pct"] = share
    figures["share_max_pct"] = largest_share(shares)[1]

    print("# phase noise estimate from the ISF and .noise densities, 1/f^2 region")
    print(f"# largest contributor: {largest_share(shares)[0]}")
    width = max(len(name) for name in figures)
    for name, value in figures.items():
        print(f"{name:<{width}} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="phase_noise.py",
                                     description="phase noise estimate")
    parser.add_argument("--reference", help="unkicked run, wrdata")
    parser.add_argument("--kicks", help="kicked runs, CSV file,t_kick,charge")
    parser.add_argument("--steady", help="steady-state run for alpha, wrdata")
    parser.add_argument("--sources", help="white sources, CSV")
    parser.add_argument("--fm", help="frequency-modulating nodes, CSV")
    parser.add_argument("--node", help="column of the kicked node")
    parser.add_argument("--offset", type=float, default=DEFAULT_OFFSET, help="Hz")
    parser.add_argument("--settle", type=float, default=DEFAULT_SETTLE,
                        help="periods from a kick to its phase measurement")
    parser.add_argument("--periods", type=int, default=DEFAULT_PERIODS,
                        help="whole periods averaged for alpha")
    parser.add_argument("--c-tank", type=float, help="F, normalises the printed ISF")
    arguments = parser.parse_args(argv)
    try:
        run(arguments)
    except PhaseNoiseError as error:
        print(f"phase_noise.py: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
