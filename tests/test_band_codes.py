# ----------------------------------------------------------------------------
# test_band_codes.py   tests of the bands bench's code table
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("band_codes", ROOT / "tools" / "band_codes.py")
codes = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(codes)

LIMITS = """
[[corner]]
name = "tt"
vdd  = 1.50
temp = 27

[[corner]]
name = "fast_cold"
vdd  = 1.57
temp = -40
cap  = "bcs"
"""


def write_cal(folder, corner, band, text, suffix=".0"):
    run = folder / f"{corner}_band_{band}{suffix}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.log").write_text(text)


def model_table(codes_by_band):
    lines = ["band  code_low  code_high  amp_min_v  amp_mean_v  amp_max_v  in_10pct  in_5pct  done_worst_ns"]
    lines += [f"{band:4d}  {code:8d}  {code:9d}  0.4000  0.4000  0.4000  100.0  100.0  34.90"
              for band, code in codes_by_band.items()]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_corners_in_file_order(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    assert codes.read_corners(path) == [("tt", 1.50, 27.0, 1.0), ("fast_cold", 1.57, -40.0, 0.9)]


def test_corners_that_the_bench_cannot_tell_apart(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS + '\n[[corner]]\nname = "tt_again"\nvdd = 1.50\ntemp = 27\n')
    with pytest.raises(codes.CodeError, match="share"):
        codes.read_corners(path)


def test_corner_without_temperature(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nvdd = 1.5\n')
    with pytest.raises(codes.CodeError, match="lacks"):
        codes.read_corners(path)


# ----------------------------------------------------------------------------
# Cal bench codes
# ----------------------------------------------------------------------------

def test_cal_code(tmp_path):
    write_cal(tmp_path, "tt", 7, "amp_v = 0.41\ncode = 22\n")
    assert codes.cal_code(tmp_path, "tt", 7) == 22


@pytest.mark.parametrize("text, message", [
    ("amp_v = 0.41\n", "printed 0 times"),
    ("code = 22\ncode = 23\n", "printed 2 times"),
    ("code = 22.5\n", "not a tail code"),
    ("code = 64\n", "not a tail code"),
    ("code = nan2\n", "not a number"),
])
def test_bad_cal_log(tmp_path, text, message):
    write_cal(tmp_path, "tt", 0, text)
    with pytest.raises(codes.CodeError, match=message):
        codes.cal_code(tmp_path, "tt", 0)


def test_cal_code_from_a_signoff_run_folder(tmp_path):
    write_cal(tmp_path, "fast_cold", 0, "code = 4\n", suffix="")
    assert codes.cal_code(tmp_path, "fast_cold", 0) == 4


def test_missing_cal_run(tmp_path):
    with pytest.raises(codes.CodeError, match="0 cal run logs"):
        codes.cal_code(tmp_path, "slow", 0)


def test_two_cal_runs_of_one_band(tmp_path):
    write_cal(tmp_path, "slow", 0, "code = 30\n")
    write_cal(tmp_path, "slow", 0, "code = 31\n", suffix="")
    with pytest.raises(codes.CodeError, match="2 cal run logs"):
        codes.cal_code(tmp_path, "slow", 0)


# ----------------------------------------------------------------------------
# Model codes
# ----------------------------------------------------------------------------

def test_model_table():
    expected = {band: 40 - band for band in range(8)}
    assert codes.parse_model_run(model_table(expected), "run") == expected


def test_model_table_with_a_spread():
    text = model_table({band: 10 for band in range(8)}).replace("   3        10         10", "   3        10         12")
    with pytest.raises(codes.CodeError, match="codes 10 to 12"):
        codes.parse_model_run(text, "run")


def test_model_table_missing_a_band():
    with pytest.raises(codes.CodeError, match="not 0 to 7"):
        codes.parse_model_run(model_table({band: 10 for band in range(7)}), "run")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def test_table_keeps_corner_order_and_signs():
    corners = [("tt", 1.50, 27.0, 1.0), ("fast_cold", 1.57, -40.0, 0.9)]
    table = {"tt": [20, 23, 24, 25, 23, 24, 23, 22], "fast_cold": [4, 9, 11, 11, 10, 11, 11, 2]}
    text = codes.render(corners, table)
    assert "compose band_code_temp  values 27 (-40)" in text
    assert "compose band_code_table values 20 23 24 25 23 24 23 22 4 9 11 11 10 11 11 2" in text
    assert "let band_code_corners = 2" in text
