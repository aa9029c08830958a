# ----------------------------------------------------------------------------
# test_phase_noise.py   known answers for the phase noise estimate
# ----------------------------------------------------------------------------

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parent.parent
TOOL  = ROOT / "tools" / "phase_noise.py"
CASES = ROOT / "tests" / "cases" / "phase_noise"


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pn       = _load("phase_noise", TOOL)
generate = _load("phase_noise_generate", CASES / "generate.py")


def run_tool(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


# ----------------------------------------------------------------------------
# Leeson's closed form
# ----------------------------------------------------------------------------
# A parallel tank (R, C) at amplitude A with only the resistor's 4kT/R and
# Gamma = cos(x), so Gamma_rms^2 = 1/2, gives
#   L = Gamma_rms^2 (4kT/R) / (2 (C A)^2 (2 pi df)^2) = kT / (R C^2 A^2 (2 pi df)^2)
# Leeson's form with F = 1 far above the 1/f^3 corner,
#   L = (2kT/P) (f0 / (2 Q df))^2, with P = A^2 / (2R) and Q = 2 pi f0 R C,
# reduces to the same expression.

def leeson(resistance, c_tank, amplitude, temperature, offset):
    return (generate.BOLTZMANN * temperature
            / (resistance * c_tank ** 2 * amplitude ** 2 * (2.0 * math.pi * offset) ** 2))


@pytest.fixture(scope="module")
def tank(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tank")
    info = generate.ideal_tank_case(folder)
    return folder, info


def test_leeson_closed_form(tank):
    folder, info = tank
    expected = 10.0 * math.log10(leeson(info["resistance"], info["c_tank"],
                                        info["amplitude"], info["temperature"], 10e6))
    result = run_tool("--reference", folder / "reference.txt",
                      "--kicks", folder / "kicks.csv",
                      "--sources", folder / "sources.csv",
                      "--c-tank", info["c_tank"])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["l10m_dbc"] == pytest.approx(expected, abs=0.5)
    assert values["gamma_rms"] == pytest.approx(math.sqrt(0.5), rel=0.03)
    assert values["share_r_tank_pct"] == pytest.approx(100.0)
    assert values["f0_ghz"] == pytest.approx(60.0, rel=1e-3)


def test_leeson_scales_with_resistance(tmp_path):
    info = generate.ideal_tank_case(tmp_path, resistance=150.0, periods=14)
    isf = pn.measure_isf(pn.read_wrdata(tmp_path / "reference.txt"),
                         pn.read_kicks(tmp_path / "kicks.csv"), "v(c1)")
    steady = pn.read_wrdata(tmp_path / "reference.txt")
    result = pn.estimate(isf, steady, "v(c1)", pn.read_sources(tmp_path / "sources.csv"), [])
    expected = 10.0 * math.log10(leeson(150.0, info["c_tank"], info["amplitude"],
                                        info["temperature"], 10e6))
    assert result.dbc() == pytest.approx(expected, abs=0.5)


# ----------------------------------------------------------------------------
# Known phase step
# ----------------------------------------------------------------------------

def skewed(phase):
    return math.cos(phase) + 0.3 * math.sin(2.0 * phase)


def test_phase_step_gives_isf(tmp_path):
    q_max, truth = generate.phase_step_case(tmp_path, skewed)
    isf = pn.measure_isf(pn.read_wrdata(tmp_path / "reference.txt"),
                         pn.read_kicks(tmp_path / "kicks.csv"), "v(c1)", settle=2)
    for (phase, gamma), measured_phase, per_charge in zip(truth, isf.phases, isf.per_charge):
        assert measured_phase == pytest.approx(phase, abs=1e-3)
        assert per_charge * q_max == pytest.approx(gamma, abs=0.01)


def test_phase_step_on_shifted_grid(tmp_path):
    q_max, truth = generate.phase_step_case(tmp_path, skewed, samples=32,
                                            grid_shift=0.37, harmonic=0.15)
    isf = pn.measure_isf(pn.read_wrdata(tmp_path / "reference.txt"),
                         pn.read_kicks(tmp_path / "kicks.csv"), "v(c1)", settle=2)
    expected = np.array([gamma for _, gamma in truth])
    assert np.allclose(isf.per_charge * q_max, expected, atol=0.01)


def test_kick_train_in_one_run(tmp_path):
    q_max, truth = generate.kick_train_case(tmp_path, skewed)
    isf = pn.measure_isf(pn.read_wrdata(tmp_path / "reference.txt"),
                         pn.read_kicks(tmp_path / "kicks.csv"), "v(c1)", settle=3)
    for (phase, gamma), measured_phase, per_charge in zip(truth, isf.phases, isf.per_charge):
        assert measured_phase == pytest.approx(phase, abs=0.01)
        assert per_charge * q_max == pytest.approx(gamma, abs=0.01)


def test_kick_train_too_close_fails(tmp_path):
    generate.kick_train_case(tmp_path, skewed, spacing=3)
    with pytest.raises(pn.PhaseNoiseError, match="more periods"):
        pn.measure_isf(pn.read_wrdata(tmp_path / "reference.txt"),
                       pn.read_kicks(tmp_path / "kicks.csv"), "v(c1)", settle=3)


def test_phase_step_sign_and_scale(tmp_path):
    q_max, truth = generate.phase_step_case(tmp_path, skewed, kicks=4)
    isf = pn.measure_isf(pn.read_wrdata(tmp_path / "reference.txt"),
                         pn.read_kicks(tmp_path / "kicks.csv"), "v(c1)", settle=2)
    gammas = isf.per_charge * q_max
    expected = np.array([gamma for _, gamma in truth])
    assert np.all(np.sign(gammas) == np.sign(expected))
    assert np.all(np.abs(gammas / expected - 1.0) < 0.05)


def test_fourier_fit_reproduces_isf(tmp_path):
    q_max, _ = generate.phase_step_case(tmp_path, skewed)
    isf = pn.measure_isf(pn.read_wrdata(tmp_path / "reference.txt"),
                         pn.read_kicks(tmp_path / "kicks.csv"), "v(c1)", settle=2)
    grid = np.linspace(0.0, 2.0 * math.pi, 50)
    assert np.allclose(isf(grid) * q_max, [skewed(x) for x in grid], atol=0.01)
    assert isf.rms() * q_max == pytest.approx(math.sqrt(0.5 + 0.045), rel=0.01)


# ----------------------------------------------------------------------------
# Square noise window
# ----------------------------------------------------------------------------
# With Gamma = cos(x) and alpha = 1 for |x - centre| <= pi w,
#   (Gamma alpha)_rms^2 = w/2 + cos(2 centre) sin(2 pi w) / (4 pi)

def window_expected(width, centre):
    return width / 2.0 + math.cos(2.0 * centre) * math.sin(2.0 * math.pi * width) / (4.0 * math.pi)


@pytest.mark.parametrize("width, centre", [(0.25, 0.0), (0.25, math.pi / 2.0),
                                           (0.1, 0.0), (0.5, math.pi)])
def test_square_window(tmp_path, width, centre):
    q_max, _ = generate.phase_step_case(tmp_path, math.cos)
    current = generate.window_case(tmp_path, width, centre)
    isf = pn.measure_isf(pn.read_wrdata(tmp_path / "reference.txt"),
                         pn.read_kicks(tmp_path / "kicks.csv"), "v(c1)", settle=2)
    steady = pn.read_wrdata(tmp_path / "steady.txt")
    source = pn.Source("window", 1e-22, "linear", ["ic"], [current])
    weighted = pn.mean_square_weighted(isf, steady, "v(c1)", source.alpha(steady))
    assert weighted * q_max ** 2 == pytest.approx(window_expected(width, centre), rel=0.01)


def test_window_through_command_line(tmp_path):
    q_max, _ = generate.phase_step_case(tmp_path, math.cos)
    current = generate.window_case(tmp_path, 0.25)
    generate.write_csv(tmp_path / "sources.csv", ["name", "density", "kind", "columns", "op"],
                       [["window", "1e-22", "linear", "ic", f"{current}"],
                        ["flat", "1e-22", "const", "", ""]])
    result = run_tool("--reference", tmp_path / "reference.txt", "--kicks", tmp_path / "kicks.csv",
                      "--steady", tmp_path / "steady.txt", "--sources", tmp_path / "sources.csv",
                      "--settle", 2)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    ratio = window_expected(0.25, 0.0) / 0.5
    assert values["share_window_pct"] == pytest.approx(100.0 * ratio / (1.0 + ratio), abs=0.5)
    expected = 1e-22 * (0.5 + window_expected(0.25, 0.0)) / (
        q_max ** 2 * 2.0 * (2.0 * math.pi * 10e6) ** 2)
    assert values["l10m_dbc"] == pytest.approx(10.0 * math.log10(expected), abs=0.05)


# ----------------------------------------------------------------------------
# Pair noise-modulating functions
# ----------------------------------------------------------------------------

def pair_wave(current_a, current_b):
    return pn.Waveform("pair", np.arange(len(current_a), dtype=float),
                       {"ia": np.array(current_a), "ib": np.array(current_b)})


def test_pair_alpha_known_points():
    wave = pair_wave([1e-3, 2e-3, 0.0, 1.5e-3], [1e-3, 0.0, 2e-3, 0.5e-3])
    base = pn.Source("rb_q1", 1e-22, "pair_base", ["ia", "ib"], [1e-3, 1e-3])
    shot = pn.Source("ic_q1", 1e-22, "pair_shot", ["ia", "ib"], [1e-3, 1e-3])
    tail = pn.Source("tail", 1e-22, "pair_tail", ["ia", "ib"], [])
    assert np.allclose(base.alpha(wave), [1.0, 0.0, 0.0, 0.75])
    assert np.allclose(shot.alpha(wave), [1.0, 0.0, 0.0, math.sqrt(1.5) * 0.5])
    assert np.allclose(tail.alpha(wave), [0.0, 1.0, -1.0, 0.5])


def test_shot_and_linear_alpha():
    wave = pair_wave([4e-3, 1e-3, -1e-6], [0.0, 0.0, 0.0])
    assert np.allclose(pn.Source("s", 1.0, "sqrt", ["ia"], [1e-3]).alpha(wave), [2.0, 1.0, 0.0])
    assert np.allclose(pn.Source("g", 1.0, "linear", ["ia"], [2e-3]).alpha(wave), [2.0, 0.5, 0.0])


# ----------------------------------------------------------------------------
# Frequency-modulating nodes
# ----------------------------------------------------------------------------
# S_f = K^2 S and L = S_f / (2 df^2): 1 GHz/V on 1e-16 V^2/Hz at 10 MHz is
# 100 Hz^2/Hz and 5e-13, or -123.01 dBc/Hz.

def test_fm_term_known_value():
    assert pn.fm_term(1e9, 1e-16, 10e6) == pytest.approx(5e-13, rel=1e-12)
    assert pn.fm_term(-1e9, 1e-16, 10e6) == pytest.approx(5e-13, rel=1e-12)
    assert pn.fm_term(2e9, 1e-16, 5e6) == pytest.approx(16.0 * 5e-13, rel=1e-12)


def test_fm_through_command_line(tmp_path):
    generate.write_csv(tmp_path / "fm.csv", ["name", "k", "density"],
                       [["vtune", "1e9", "1e-16"], ["tail_current", "2e12", "1e-23"]])
    result = run_tool("--fm", tmp_path / "fm.csv")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    vtune, tail = 5e-13, (2e12) ** 2 * 1e-23 / (2.0 * 1e14)
    assert values["l10m_dbc"] == pytest.approx(10.0 * math.log10(vtune + tail), abs=1e-3)
    assert values["share_vtune_pct"] == pytest.approx(100.0 * vtune / (vtune + tail), abs=0.01)


def test_fm_adds_to_isf_sources(tank):
    folder, info = tank
    reference = pn.read_wrdata(folder / "reference.txt")
    isf = pn.measure_isf(reference, pn.read_kicks(folder / "kicks.csv"), "v(c1)")
    sources = pn.read_sources(folder / "sources.csv")
    alone = pn.estimate(isf, reference, "v(c1)", sources, [])
    node = pn.FmNode("vtune", 1e9, 2.0 * alone.total * 2.0 * 1e14 / 1e18)
    both = pn.estimate(isf, reference, "v(c1)", sources, [node])
    assert both.total == pytest.approx(3.0 * alone.total, rel=1e-9)
    assert both.shares()["vtune"] == pytest.approx(200.0 / 3.0, rel=1e-9)


# ----------------------------------------------------------------------------
# Worst picks, both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("shares, name", [({"rb_q1": 60.0, "r_tank": 40.0}, "rb_q1"),
                                          ({"r_tank": 40.0, "rb_q1": 60.0}, "rb_q1"),
                                          ({"rb_q1": 40.0, "r_tank": 60.0}, "r_tank"),
                                          ({"r_tank": 60.0, "rb_q1": 40.0}, "r_tank")])
def test_largest_share(shares, name):
    assert pn.largest_share(shares) == (name, 60.0)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_share_from_estimate(order):
    terms = [("small", 1e-12), ("large", 3e-12)][::order]
    result = pn.Estimate(terms, 10e6)
    assert pn.largest_share(result.shares()) == ("large", pytest.approx(75.0))


@pytest.mark.parametrize("values, index", [([0.37, 0.41, 0.45], 1), ([0.45, 0.41, 0.37], 1),
                                           ([0.395, 0.41], 0), ([0.41, 0.395], 1)])
def test_nearest_index(values, index):
    assert pn.nearest_index(values, 0.40) == index


@pytest.mark.parametrize("values, middle, slope",
                         [([60.0, 58.0, 57.8, 57.7], 0.4, -5.0),
                          ([60.0, 59.8, 59.6, 58.6], 1.0, -5.0),
                          ([58.0, 60.0, 60.2, 60.3], 0.4, 5.0),
                          ([58.0, 58.2, 58.4, 59.4], 1.0, 5.0)])
def test_steepest_slope(values, middle, slope):
    points = [0.2, 0.6, 0.9, 1.1]
    found_middle, found_slope = pn.steepest_slope(points, values)
    assert found_middle == pytest.approx(middle)
    assert found_slope == pytest.approx(slope)
    found_middle, found_slope = pn.steepest_slope(points[::-1], values[::-1])
    assert found_middle == pytest.approx(middle)
    assert found_slope == pytest.approx(slope)


# ----------------------------------------------------------------------------
# Missing, empty and garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [("missing.txt", "not found"),
                                           ("empty.txt", "empty"),
                                           ("no_header.txt", "header"),
                                           ("garbled.txt", "not numeric"),
                                           ("ragged.txt", "fields")])
def test_bad_waveform_raises(name, message):
    with pytest.raises(pn.PhaseNoiseError, match=message):
        pn.read_wrdata(CASES / name)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "no_header.txt",
                                  "garbled.txt", "ragged.txt"])
def test_bad_waveform_exits_non_zero(tmp_path, name):
    generate.phase_step_case(tmp_path, math.cos, kicks=4)
    generate.write_csv(tmp_path / "sources.csv", ["name", "density", "kind", "columns", "op"],
                       [["r_tank", "1e-22", "const", "", ""]])
    result = run_tool("--reference", CASES / name, "--kicks", tmp_path / "kicks.csv",
                      "--sources", tmp_path / "sources.csv")
    assert result.returncode != 0
    assert name in result.stderr and "error" in result.stderr
    assert "l10m_dbc" not in result.stdout


@pytest.mark.parametrize("option, name, message",
                         [("--sources", "sources_bad_kind.csv", "unknown kind"),
                          ("--sources", "sources_bad_density.csv", "not a number"),
                          ("--fm", "fm_bad_header.csv", "header"),
                          ("--fm", "empty.txt", "empty"),
                          ("--fm", "missing.csv", "not found")])
def test_bad_table_exits_non_zero(tmp_path, option, name, message):
    generate.phase_step_case(tmp_path, math.cos, kicks=4)
    result = run_tool("--reference", tmp_path / "reference.txt", "--kicks", tmp_path / "kicks.csv",
                      option, CASES / name)
    assert result.returncode != 0
    assert message in result.stderr


def test_bad_kick_file_named(tmp_path):
    generate.phase_step_case(tmp_path, math.cos, kicks=4)
    (tmp_path / "kick02.txt").write_text((CASES / "garbled.txt").read_text())
    with pytest.raises(pn.PhaseNoiseError, match="kick02.txt"):
        pn.read_kicks(tmp_path / "kicks.csv")


def test_kicked_run_from_another_start_fails(tmp_path):
    generate.phase_step_case(tmp_path, math.cos, kicks=4)
    reference = pn.read_wrdata(tmp_path / "reference.txt")
    kicks = pn.read_kicks(tmp_path / "kicks.csv")
    kicks[1].wave.columns["v(c1)"] = np.roll(kicks[1].wave.columns["v(c1)"], 4)
    with pytest.raises(pn.PhaseNoiseError, match="before its kick"):
        pn.measure_isf(reference, kicks, "v(c1)", settle=2)


def test_short_run_after_kick_fails(tmp_path):
    generate.phase_step_case(tmp_path, math.cos, kicks=4, periods=4)
    with pytest.raises(pn.PhaseNoiseError, match="more periods"):
        pn.measure_isf(pn.read_wrdata(tmp_path / "reference.txt"),
                       pn.read_kicks(tmp_path / "kicks.csv"), "v(c1)")


def test_unknown_column_names_the_file(tmp_path):
    generate.phase_step_case(tmp_path, math.cos, kicks=4)
    with pytest.raises(pn.PhaseNoiseError, match="no column 'v\\(c2\\)'"):
        pn.measure_isf(pn.read_wrdata(tmp_path / "reference.txt"),
                       pn.read_kicks(tmp_path / "kicks.csv"), "v(c2)", settle=2)


def test_no_sources_fails():
    result = run_tool()
    assert result.returncode != 0
    assert "--sources" in result.stderr


# ----------------------------------------------------------------------------
# Bench helpers
# ----------------------------------------------------------------------------

bench = _load("pnoise_bench", ROOT / "benches" / "pnoise.py")


def test_noise_listing_referred_to_input(tmp_path):
    listing = tmp_path / "noise.txt"
    listing.write_text("frequency = 6.7e10\ninoise_spectrum = 1.0\nonoise_spectrum = 2.0\n"
                       "onoise_q.x1 = 1.2\nonoise_q.x1_rb = 1.0\nonoise_q.x1_ic = 0.663325\n"
                       "onoise_r.x2 = 1.6\nonoise_r.x2_body thermal noise = 1.6\n")
    referred, totals, output = bench.contributions(listing)
    assert sorted(totals) == ["onoise_q.x1", "onoise_r.x2"]
    assert output == pytest.approx(4.0)
    assert referred["onoise_q.x1"] == pytest.approx(0.36)
    assert referred["onoise_r.x2"] == pytest.approx(0.64)
    assert referred["onoise_q.x1_rb"] == pytest.approx(0.25)


def test_noise_listing_that_does_not_add_up_fails(tmp_path):
    listing = tmp_path / "noise.txt"
    listing.write_text("inoise_spectrum = 1.0\nonoise_spectrum = 2.0\nonoise_q.x1 = 1.2\n")
    with pytest.raises(bench.BenchError, match="add up"):
        bench.contributions(listing)


def test_pair_devices_from_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core_pair c1 c2 b1 b2 tail gnd\n"
                       "xq2 c2 b2 tail gnd npn13G2 nx=4\nxq1 c1 b1 tail gnd npn13G2 nx=4\n"
                       ".ends core_pair\n")
    assert bench.pair_devices(netlist) == ("@q.xdut.xcore.xq1.qnpn13g2[ic]",
                                           "@q.xdut.xcore.xq2.qnpn13g2[ic]")
    netlist.write_text(".subckt core_pair c1 c2 b1 b2 tail gnd\n.ends core_pair\n")
    with pytest.raises(bench.BenchError, match="core_pair"):
        bench.pair_devices(netlist)


def test_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "pnoise.py")],
                            capture_output=True, text=True, cwd=ROOT, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# ----------------------------------------------------------------------------
# Simulation logs
# ----------------------------------------------------------------------------

RESOLVED = ("Warning: singular matrix:  check node xdut.xcmp.detector4\n\n"
            "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_resolved_singular_matrix_is_a_warning():
    assert bench.log_failure(RESOLVED) is None


def test_warning_after_a_debug_message_on_its_line_is_a_warning():
    text = ("OSDI(debug) n.xdut.xbank.x8.nr1: WARNING: V(i2,c) voltage is " + RESOLVED)
    assert bench.log_failure(text) is None


def test_unresolved_singular_matrix_fails():
    text = "Warning: singular matrix:  check node xdut.c1\nNote: Starting dynamic gmin stepping\n"
    assert bench.log_failure(text) == "Warning: singular matrix"


def test_singular_matrix_outside_a_warning_fails():
    assert bench.log_failure(RESOLVED + "doAnalyses: singular matrix\n") == "singular matrix"


def test_timestep_too_small_fails():
    assert bench.log_failure("doAnalyses: TRAN:  Timestep too small\n") == "Timestep too small"


# ----------------------------------------------------------------------------
# Code search of the phase-noise bench
# ----------------------------------------------------------------------------
# The DAC's codes run through two ranges, the upper about 1.64 times the lower, so the
# bench's secant works on units of the lower range.

def test_dac_units_rise_in_each_range_and_overlap():
    units = [bench.dac_units(code) for code in range(64)]
    for low, high in ((0, 31), (32, 63)):
        assert all(later > earlier for earlier, later in zip(units[low:high], units[low + 1:high + 1]))
    assert units[0] == 46 and units[31] == 77
    assert units[32] < units[31] < units[34]
    assert units[32] == pytest.approx(bench.RANGE_STEP * 46)
    assert 1.5 < bench.RANGE_STEP < 77 / 46


def test_code_for_units_inverts_dac_units():
    assert [bench.code_for_units(bench.dac_units(code)) for code in range(32)] == list(range(32))
    upper = [code for code in range(32, 64) if bench.dac_units(code) > 77.5]
    assert len(upper) >= 30
    assert [bench.code_for_units(bench.dac_units(code)) for code in upper] == upper
    assert bench.code_for_units(bench.dac_units(32)) in (29, 30)
    assert bench.code_for_units(10) == 0
    assert bench.code_for_units(500) == 63
