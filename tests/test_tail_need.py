# ----------------------------------------------------------------------------
# test_tail_need.py   tests of the tail current study's reader
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("tail_need", ROOT / "tools" / "tail_need.py")
need = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(need)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# Amplitude 0.1 V per mA from 1 mA, so 0.400 V is reached at 5 mA, and the
# peak VCE 1.0 V plus 0.1 V per mA, so 1.5 V is reached at 5 mA too.

def write_log(folder, points, band=7, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for slot, (current, amplitude, least, peak) in enumerate(points):
        lines += [f"i_b{band}_{slot}_ma = {current}", f"amp_b{band}_{slot}_v = {amplitude}",
                  f"vce_min_b{band}_{slot}_v = {least}", f"vce_max_b{band}_{slot}_v = {peak}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)
    return folder / "run.log"


def line_points():
    return [(current, 0.1 * (current - 1), 0.8 - 0.05 * current, 1.0 + 0.1 * current)
            for current in (1.0, 3.0, 4.0, 6.0, 8.0)]


def test_straight_line(tmp_path):
    points = need.read_points(write_log(tmp_path / "run", line_points()))
    needs, least, limit = need.need_row(points)
    assert needs == pytest.approx([4.88, 5.0, 5.12])
    assert least == pytest.approx(0.55)
    assert limit == pytest.approx(5.0)


def test_points_sorted_by_current(tmp_path):
    points = need.read_points(write_log(tmp_path / "run", line_points()[::-1]))
    assert [point["i"] for point in points] == [1.0, 3.0, 4.0, 6.0, 8.0]
    assert need.need_row(points)[0][1] == pytest.approx(5.0)


def test_level_never_reached(tmp_path):
    points = need.read_points(write_log(tmp_path / "run", line_points()[:3]))
    needs, least, _ = need.need_row(points)
    assert needs == [None, None, None] and least is None


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_log_fails(tmp_path):
    with pytest.raises(need.NeedError, match="no run log"):
        need.read_points(tmp_path / "absent" / "run.log")


def test_garbled_value_fails(tmp_path):
    log = write_log(tmp_path / "run", line_points(), extra="amp_b7_9_v = oops\n")
    with pytest.raises(need.NeedError, match="not a number"):
        need.read_points(log)


def test_incomplete_point_fails(tmp_path):
    log = write_log(tmp_path / "run", line_points(), extra="amp_b7_9_v = 0.3\n")
    with pytest.raises(need.NeedError, match="lacks"):
        need.read_points(log)


def test_command_fails_on_missing_corner(tmp_path, capsys):
    write_log(tmp_path / "tt_band_0.0", line_points(), band=0)
    assert need.main([str(tmp_path)]) == 1
    assert "no run log" in capsys.readouterr().err
