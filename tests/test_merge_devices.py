# ----------------------------------------------------------------------------
# test_merge_devices.py   tests of the extracted netlist's finger merging
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "merge"
sys.path.insert(0, str(ROOT / "tools"))

import merge_devices as merger


def devices(text):
    found = {}
    for line in text.splitlines():
        device = merger.mos_device(line)
        if device:
            found[device[0]] = device
    return found


def number(device, key):
    return merger.value(device[6][key])


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

def test_like_fingers_fold_under_m():
    text, dropped = merger.merge((CASES / "fingers.spice").read_text())
    merged = devices(text)
    assert set(merged) == {"X1", "X2", "X4", "X5"}
    assert number(merged["X1"], "m") == 3
    assert number(merged["X1"], "w") == pytest.approx(2e-6)
    assert number(merged["X1"], "ng") == 1
    assert merged["X1"][6]["l"] == "0.13u"
    assert dropped == 1


def test_turned_finger_keeps_its_areas_on_the_first_drain():
    merged = devices(merger.merge((CASES / "fingers.spice").read_text())[0])
    assert merged["X2"][1:4] == ("a", "g", "b")
    assert number(merged["X2"], "m") == 1
    assert number(merged["X2"], "ad") == pytest.approx(0.1e-12)
    assert number(merged["X2"], "as") == pytest.approx(0.7e-12)
    assert number(merged["X2"], "pd") == pytest.approx(0.5e-6)
    assert number(merged["X2"], "ps") == pytest.approx(4e-6)


def test_other_length_and_continued_line_stay_apart():
    merged = devices(merger.merge((CASES / "fingers.spice").read_text())[0])
    assert number(merged["X4"], "w") == pytest.approx(2e-6)
    assert merged["X4"][6]["l"] == "0.25u"
    assert merged["X5"][1:6] == ("vdd", "a", "vdd", "vdd", "sg13_lv_pmos")
    assert number(merged["X5"], "w") == pytest.approx(1e-6)


def test_other_lines_pass_unchanged():
    text = merger.merge((CASES / "fingers.spice").read_text())[0]
    assert "X6 a b cap_cmim l=3u w=3u" in text.splitlines()
    assert "Cw0 a gnd 1.5e-15" in text.splitlines()
    assert text.splitlines()[-1] == ".ends cell"


def test_suffixes():
    assert merger.value("2u") == pytest.approx(2e-6)
    assert merger.value("1.5Meg") == pytest.approx(1.5e6)
    assert merger.value("3e-15") == pytest.approx(3e-15)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [("no_subckt.spice", "no .subckt"),
                                           ("garbled_width.spice", "not a number"),
                                           ("three_nodes.spice", "four nodes")])
def test_bad_netlist_fails(case, message):
    with pytest.raises(merger.NetlistError, match=message):
        merger.merge((CASES / case).read_text())


def test_missing_file_fails(tmp_path, capsys):
    assert merger.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert "merge_devices" in capsys.readouterr().err


def test_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "merged" / "cell.spice"
    assert merger.main([str(CASES / "fingers.spice"), str(target)]) == 0
    assert len(devices(target.read_text())) == 4
