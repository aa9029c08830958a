# ----------------------------------------------------------------------------
# test_model_bench.py   known answers for the model and logic benches
# ----------------------------------------------------------------------------

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = _load("model_bench", ROOT / "benches" / "model.py")
logic = _load("logic_bench", ROOT / "benches" / "logic.py")


# ----------------------------------------------------------------------------
# Echoed rows and admittances
# ----------------------------------------------------------------------------

def test_echoed_rows_are_read_by_key(tmp_path):
    rows = tmp_path / "rows.txt"
    rows.write_text("bank 3 0 1e-4 2.5e-3\n"
                    "bank 4 0 garbled 2e-3\n"
                    "dac 3 0 4e-3\n"
                    "bank 5 0 2e-4 3e-3\n")
    found = model.echoed(rows, "bank", 2)
    assert found == {(3, 0): [1e-4, 2.5e-3], (5, 0): [2e-4, 3e-3]}


def test_missing_rows_fail(tmp_path):
    rows = tmp_path / "rows.txt"
    rows.write_text("bank 0 0 1e-4 2.5e-3\n")
    with pytest.raises(model.BenchError):
        model.expect(model.echoed(rows, "bank", 2), [(0, 0), (1, 0)], "bank")


def test_admittance_gives_capacitance():
    count = len(model.F_GRID)
    capacitance = 20e-15
    susceptances = [2.0 * math.pi * f * capacitance for f in model.F_GRID]
    capacitances, conductances = model.admittances([1e-3] * count + susceptances)
    assert all(c == pytest.approx(capacitance, rel=1e-12) for c in capacitances)
    assert conductances == [1e-3] * count


def test_inductive_or_short_admittance_fails():
    count = len(model.F_GRID)
    with pytest.raises(model.BenchError):
        model.admittances([1e-3] * count + [-0.01] * count)
    with pytest.raises(model.BenchError):
        model.admittances([1e-3] * count)


# ----------------------------------------------------------------------------
# Grid and fits
# ----------------------------------------------------------------------------

def test_grid_interpolates_and_extends():
    grid = [0.0, 1.0, 2.0]
    values = [0.0, 10.0, 30.0]
    assert model.on_grid(values, grid, 0.5) == pytest.approx(5.0)
    assert model.on_grid(values, grid, 1.5) == pytest.approx(20.0)
    assert model.on_grid(values, grid, 3.0) == pytest.approx(50.0)
    assert model.on_grid(values, grid, -1.0) == pytest.approx(-10.0)


def amplitude_parameters(g_coils, g_bank, g_var, currents):
    parameters = [("g_coils", 0, 0, n, g_coils) for n in range(len(model.F_GRID))]
    for band, g in g_bank.items():
        parameters += [("g_bank", band, 0, n, g) for n in range(len(model.F_GRID))]
    parameters += [("g_var", t, 0, n, g_var) for t in range(len(model.TUNE_GRID))
                   for n in range(len(model.F_GRID))]
    parameters += [("i_tail", band, code, 0, current)
                   for (band, code), current in currents.items()]
    return parameters


def test_amplitude_fit_recovers_eta_and_rest():
    eta, g_rest = 0.9, 0.4e-3
    g_bank = {0: 0.2e-3, 7: 1.5e-3}
    currents = {(0, 16): 2e-3, (7, 16): 5e-3}
    parameters = amplitude_parameters(1.8e-3, g_bank, 0.3e-3, currents)
    measured = {}
    for band in (0, 7):
        g = 1.8e-3 + g_bank[band] + 0.3e-3 + g_rest
        measured[(band, 0.7, 16)] = (60e9, eta * currents[(band, 16)] / (math.pi * g))
    fitted = model.fit_amplitude(parameters, measured)
    assert fitted[0] == pytest.approx(eta, rel=1e-9)
    assert fitted[1] == pytest.approx(g_rest, rel=1e-9)


def test_amplitude_fit_fails_when_loss_raises_amplitude():
    g_bank = {0: 0.2e-3, 7: 1.5e-3}
    currents = {(0, 16): 2e-3, (7, 16): 2e-3}
    parameters = amplitude_parameters(1.8e-3, g_bank, 0.3e-3, currents)
    measured = {(0, 0.7, 16): (60e9, 0.30), (7, 0.7, 16): (60e9, 0.40)}
    with pytest.raises(model.BenchError):
        model.fit_amplitude(parameters, measured)


# ----------------------------------------------------------------------------
# Worst figures
# ----------------------------------------------------------------------------

def test_worst_error_is_taken_in_either_order():
    transistors = [(60e9, 0.40), (55e9, 0.50)]
    models = [(60.3e9, 0.41), (54.45e9, 0.45)]
    assert model.worst_errors(transistors, models) == pytest.approx((1.0, 10.0))
    assert model.worst_errors(transistors[::-1], models[::-1]) == pytest.approx((1.0, 10.0))


def test_worst_error_needs_paired_points():
    with pytest.raises(model.BenchError):
        model.worst_errors([(60e9, 0.4)], [])
    with pytest.raises(model.BenchError):
        model.worst_errors([(0.0, 0.4)], [(60e9, 0.4)])


def band_curves(edges):
    return {band: [(0.2, low), (0.7, (low + high) / 2), (1.2, high)]
            for band, (low, high) in enumerate(edges)}


def test_coverage_known_answer_both_orders():
    # bands 2 GHz wide, 1.5 GHz apart, except bands 3 and 4, 1.8 GHz apart
    lows = [64.0 - 1.5 * band - (0.3 if band >= 4 else 0.0) for band in range(8)]
    edges = [(low, low + 2.0) for low in lows]
    f_low, f_high, overlap = model.coverage(band_curves(edges))
    assert f_low == pytest.approx(min(lows))
    assert f_high == pytest.approx(66.0)
    assert overlap == pytest.approx(10.0)
    f_low, f_high, overlap = model.coverage(band_curves(edges[::-1]))
    assert overlap == pytest.approx(10.0)


def test_coverage_gives_a_gap_as_negative_overlap():
    edges = [(60.0 - 3.0 * band, 61.0 - 3.0 * band) for band in range(8)]
    assert model.coverage(band_curves(edges))[2] == pytest.approx(-200.0)


def test_coverage_needs_every_band():
    edges = [(60.0, 62.0)] * 7
    with pytest.raises(model.BenchError):
        model.coverage(band_curves(edges))


# ----------------------------------------------------------------------------
# Logic bench figures
# ----------------------------------------------------------------------------

def test_logic_figures_read():
    text = "FAIL at 3 ns: x\nchecks = 12\nfailures = 1\nx_outputs = 0\n"
    assert logic.figures(text, "log") == {"checks": 12, "failures": 1, "x_outputs": 0}


def test_logic_figures_missing_twice_or_empty_fail():
    with pytest.raises(logic.BenchError):
        logic.figures("checks = 12\nfailures = 0\n", "log")
    with pytest.raises(logic.BenchError):
        logic.figures("checks = 12\nfailures = 0\nfailures = 1\nx_outputs = 0\n", "log")
    with pytest.raises(logic.BenchError):
        logic.figures("checks = 0\nfailures = 0\nx_outputs = 0\n", "log")
    with pytest.raises(logic.BenchError):
        logic.figures("checks = 12\nfailures = some\nx_outputs = 0\n", "log")


# ----------------------------------------------------------------------------
# Six-bit tail code
# ----------------------------------------------------------------------------

def test_dac_deck_steps_every_code_of_six_bits():
    deck = model.dac_deck("header.spice", "netlist.spice")
    assert deck.count("echo dac ") == 8 * 64
    assert "echo dac 7 63 " in deck
    assert all(f"vcode{bit}" in deck for bit in range(6))
    assert "codeg5" in deck


def test_code_lines_set_six_bits():
    lines = model.input_lines("code", 37, 6)
    assert lines == [f"alter vcode{bit} = {'$&vddl_level' if (37 >> bit) & 1 else '0'}"
                     for bit in range(6)]


def tail_set(path, codes, gap=None):
    """A parameter file from the typical set with the tail table of codes codes.

    The table is synthetic, i_tail(band, 0) x (40 + code) / 46, so that the
    tests follow whatever code count the stored set holds.
    """
    lines, base = [], {}
    for line in (CASES / "tt.txt").read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["i_tail"]:
            if int(fields[2]) == 0:
                base[int(fields[1])] = float(fields[4])
            continue
        lines.append(line)
    lines += [f"i_tail {band} {code} 0 {base[band] * (40 + code) / 46:.9e}"
              for band in range(8) for code in range(codes) if code != gap]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_logic_counts_tail_codes(tmp_path):
    assert logic.tail_codes(tail_set(tmp_path / "six.txt", 64)) == 64
    assert logic.tail_codes(tail_set(tmp_path / "five.txt", 32)) == 32


def test_logic_rejects_gapped_tail_codes(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.tail_codes(tail_set(tmp_path / "gap.txt", 64, gap=40))


def model_run(folder, codes):
    """The model at one point on a parameter set of codes tail codes."""
    tail_set(folder / "model_parameters.txt", codes)
    (folder / "model_points.txt").write_text("7 0.7000 63\n")
    binary = folder / "model.vvp"
    sources = [str(ROOT / source) for source in model.MODEL_SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources,
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run(["vvp", "-n", str(binary)], cwd=folder,
                          capture_output=True, text=True)


def test_model_reads_64_codes(tmp_path):
    result = model_run(tmp_path, 64)
    assert result.returncode == 0 and "FATAL" not in result.stdout, result.stdout
    assert any(line.startswith("point 7 0.7000 63 ") for line in result.stdout.splitlines())


@pytest.mark.parametrize("codes", [32, 128])
def test_model_stops_on_another_code_count(tmp_path, codes):
    result = model_run(tmp_path, codes)
    assert "FATAL" in result.stdout + result.stderr
    assert "64 codes" in result.stdout + result.stderr
