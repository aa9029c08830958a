# ----------------------------------------------------------------------------
# test_plots.py   known answers for the datasheet plots' readers
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise_plot = _load("plot_phase_noise", ROOT / "tools" / "plot_phase_noise.py")
cal_plot   = _load("plot_calibration", ROOT / "tools" / "plot_calibration.py")


# ----------------------------------------------------------------------------
# Phase noise logs
# ----------------------------------------------------------------------------

SHARES = {"ic_q1": 10.0, "rb_q1": 20.0, "pair_rest": 5.0, "coils": 15.0,
          "fm_tail": 45.0, "bench": 5.0}


def command_log(l10m_dbc, shares, extra=""):
    lines = ["# phase noise estimate from the ISF and .noise densities, 1/f^2 region",
             "# largest contributor: fm_tail",
             "f0_ghz              = 57.5",
             "amp_v               = 0.4"]
    if l10m_dbc is not None:
        lines.append(f"l10m_dbc            = {l10m_dbc}")
    lines += [f"share_{name}_pct = {value}" for name, value in shares.items()]
    lines += [f"share_max_pct       = {max(shares.values(), default=0.0)}", "code            = 12"]
    return "\n".join(lines) + "\n" + extra


def write_run(folder, name, text):
    run = folder / name
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)
    return run


@pytest.mark.parametrize("worse", ["tt_band_0", "slow_band_7"])
def test_worst_run_in_either_order(tmp_path, worse):
    better = "slow_band_7" if worse == "tt_band_0" else "tt_band_0"
    other = {"coils": 60.0, "fm_tail": 40.0}
    write_run(tmp_path, worse, command_log(-101.5, SHARES))
    write_run(tmp_path, better, command_log(-108.25, other))

    runs = noise_plot.read_runs(tmp_path)
    worst = noise_plot.worst_run(runs)
    assert len(runs) == 2
    assert worst.folder.name == worse
    assert worst.l10m_dbc == -101.5
    assert worst.shares == SHARES
    assert worst.title == worse.replace("_band_", " band ")


def test_share_groups():
    assert noise_plot.group_of("ic_q2") == 0
    assert noise_plot.group_of("pair_rest") == 0
    assert noise_plot.group_of("fm_gate1") == 1
    assert noise_plot.group_of("tail") == 2


def test_shares_within_one_percent(tmp_path):
    shares = dict(SHARES, bench=5.9)
    run = write_run(tmp_path, "tt_band_0", command_log(-105.0, shares))
    assert sum(noise_plot.read_run(run).shares.values()) == pytest.approx(100.9)


@pytest.mark.parametrize("text, message", [
    (command_log(-105.0, dict(SHARES, bench=3.5)), "add to 98.50"),
    (command_log(None, SHARES), "no l10m_dbc"),
    (command_log(-105.0, {}), "no share"),
    (command_log(-105.0, SHARES, "l10m_dbc = -1o5.2\n"), "not a number"),
    (command_log(-105.0, SHARES, "l10m_dbc = -99.0\n"), "given twice"),
    (command_log(-105.0, SHARES, "share_coils_pct = nan\n"), "holds nan"),
])
def test_bad_log_raises(tmp_path, text, message):
    write_run(tmp_path, "tt_band_0", command_log(-110.0, SHARES))
    write_run(tmp_path, "tt_band_7", text)
    with pytest.raises(noise_plot.PlotError, match=message):
        noise_plot.read_runs(tmp_path)


def test_missing_runs_raise(tmp_path):
    with pytest.raises(noise_plot.PlotError, match="no such run folder"):
        noise_plot.read_runs(tmp_path / "absent")
    with pytest.raises(noise_plot.PlotError, match="holds no run folder"):
        noise_plot.read_runs(tmp_path)
    (tmp_path / "tt_band_0").mkdir()
    with pytest.raises(noise_plot.PlotError, match="no such run log"):
        noise_plot.read_runs(tmp_path)


def test_phase_noise_command_fails_with_message(tmp_path, capsys):
    assert noise_plot.main([str(tmp_path / "absent"), str(tmp_path / "out.png")]) != 0
    assert "no such run folder" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()


# ----------------------------------------------------------------------------
# Calibration waves
# ----------------------------------------------------------------------------
# A 2 GHz tank at 1 ps steps whose amplitude goes from 0.30 to 0.40 V at 5 ns,
# codes 16, 24 and 20 from 0, 4 and 8 ns, and done rising through 0.6 V at
# 15 ns. Samples are counted by index, so that each change falls on a sample.

STEP      = 1e-12
FREQUENCY = 2e9
VDDL      = 1.2
HEADER    = ("time v(xdut.xana.c1) v(xdut.xana.c2) v(code0) v(code1) v(code2) "
             "v(code3) v(code4) v(code5) v(done) v(vddl)")


def cal_columns(samples=20000):
    index = np.arange(samples)
    time = index * STEP
    amplitude = np.where(index < 5000, 0.30, 0.40)
    swing = amplitude * np.sin(2.0 * math.pi * FREQUENCY * time)
    code = np.select([index < 4000, index < 8000], [16, 24], 20)
    bits = [VDDL * ((code >> weight) & 1) for weight in range(6)]
    done = np.clip((time - 14.99e-9) / 0.02e-9, 0.0, 1.0) * VDDL
    return [time, 0.9 + swing, 0.9 - swing, *bits, done, np.full(samples, VDDL)]


def write_wave(folder, columns=None, header=HEADER, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    columns = cal_columns() if columns is None else columns
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    (folder / "cal_wave.txt").write_text(header + "\n" + rows + "\n" + extra)
    return folder


def test_code_steps(tmp_path):
    wave = cal_plot.read_wave(write_wave(tmp_path / "run"))
    times, codes = cal_plot.code_changes(wave.time, cal_plot.tail_code(wave))
    assert list(codes) == [16, 24, 20]
    assert times == pytest.approx([0.0, 4e-9, 8e-9], abs=0.1 * STEP)


def test_bit_skew_dropped(tmp_path):
    columns = cal_columns()
    columns[5][8000:8005] = 0.0
    wave = cal_plot.read_wave(write_wave(tmp_path / "run", columns))
    code = cal_plot.tail_code(wave)
    times, codes = cal_plot.code_changes(wave.time, code)
    assert list(codes) == [16, 24, 20]
    assert times == pytest.approx([0.0, 4e-9, 8.005e-9], abs=0.1 * STEP)
    assert list(cal_plot.code_changes(wave.time, code, least_hold=0.0)[1]) == [16, 24, 16, 20]


def test_code_threshold_is_half_vddl(tmp_path):
    columns = cal_columns(200)
    columns[3:9] = [np.full(200, 0.61), np.full(200, 0.59), *[np.zeros(200)] * 4]
    wave = cal_plot.read_wave(write_wave(tmp_path / "run", columns))
    assert set(cal_plot.tail_code(wave)) == {1}


def test_amplitude_per_period(tmp_path):
    wave = cal_plot.read_wave(write_wave(tmp_path / "run"))
    times, amplitudes = cal_plot.amplitude_per_period(wave)
    assert np.diff(times) == pytest.approx(1.0 / FREQUENCY, rel=1e-6)
    assert len(times) in (38, 39)
    assert amplitudes[times < 4.9e-9] == pytest.approx(0.30, abs=1e-4)
    assert amplitudes[times > 5.1e-9] == pytest.approx(0.40, abs=1e-4)


def test_stopped_tank_leaves_gap(tmp_path):
    columns = cal_columns()
    for node in (1, 2):
        columns[node][10100:12100] = 0.9
    wave = cal_plot.read_wave(write_wave(tmp_path / "run", columns))
    times, amplitudes = cal_plot.amplitude_per_period(wave)
    gaps = times[np.isnan(amplitudes)]
    assert len(gaps) == 1
    assert 10e-9 < gaps[0] < 12.5e-9
    assert amplitudes[times > 12.5e-9] == pytest.approx(0.40, abs=1e-4)


def test_done_time(tmp_path):
    wave = cal_plot.read_wave(write_wave(tmp_path / "run"))
    assert cal_plot.done_time(wave) == pytest.approx(15e-9, abs=0.1 * STEP)


def test_done_never_rises(tmp_path):
    columns = cal_columns(2000)
    columns[9] = np.zeros(2000)
    wave = cal_plot.read_wave(write_wave(tmp_path / "run", columns))
    assert cal_plot.done_time(wave) is None


@pytest.mark.parametrize("header, extra, message", [
    (HEADER, "1e-8 0.9 0.9 oops 0 0 0 0 0 0 1.2\n", "not numeric"),
    (HEADER.replace(" v(done)", ""), "", "fields, header has"),
    ("", "", "no header"),
])
def test_garbled_wave_raises(tmp_path, header, extra, message):
    columns = cal_columns(200)
    write_wave(tmp_path / "run", columns, header, extra)
    with pytest.raises(cal_plot.PlotError, match=message):
        cal_plot.read_wave(tmp_path / "run")


def test_missing_node_raises(tmp_path):
    columns = cal_columns(200)
    del columns[8]
    write_wave(tmp_path / "run", columns, HEADER.replace(" v(done)", ""))
    with pytest.raises(cal_plot.PlotError, match="no column for done"):
        cal_plot.read_wave(tmp_path / "run")


def test_still_tank_raises(tmp_path):
    columns = cal_columns(2000)
    columns[1] = np.full(2000, 0.9)
    columns[2] = np.full(2000, 0.9)
    wave = cal_plot.read_wave(write_wave(tmp_path / "run", columns))
    with pytest.raises(cal_plot.PlotError, match="never oscillates"):
        cal_plot.amplitude_per_period(wave)


def test_calibration_command_fails_with_message(tmp_path, capsys):
    assert cal_plot.main([str(tmp_path / "absent"), str(tmp_path / "out.png")]) != 0
    assert "file not found" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()
