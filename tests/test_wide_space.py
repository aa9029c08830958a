# ----------------------------------------------------------------------------
# test_wide_space.py   tests of the wide-line space check
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pya
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import wide_space

METAL3 = (30, 0)
METAL2 = (10, 0)


@pytest.fixture(scope="module")
def values():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set")
    return wide_space.rule_values(os.path.join(kit, wide_space.RULE_TABLE))


def drawn(path, boxes):
    """A cell of boxes, each (layer, x1, y1, x2, y2) in um."""
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lines")
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(pya.DBox(*corners))
    layout.write(str(path))
    return str(path)


def lines(width, space, run=5.0, layer=METAL3):
    return [(layer, 0.0, 0.0, run, width), (layer, 0.0, width + space, run, 2 * width + space)]


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def test_wide_lines_at_narrow_space_fail_once(tmp_path, values):
    path = drawn(tmp_path / "wide.gds", lines(0.40, 0.21))
    assert wide_space.check(path, values) == 1


def test_wide_lines_at_rule_space_pass(tmp_path, values):
    path = drawn(tmp_path / "spaced.gds", lines(0.40, 0.24))
    assert wide_space.check(path, values) == 0


def test_lines_at_the_width_are_not_wide(tmp_path, values):
    path = drawn(tmp_path / "edge.gds", lines(0.39, 0.21))
    assert wide_space.check(path, values) == 0


def test_short_run_passes(tmp_path, values):
    path = drawn(tmp_path / "short.gds", lines(0.40, 0.21, run=1.0))
    assert wide_space.check(path, values) == 0


def test_narrow_line_beside_wide_bus_fails(tmp_path, values):
    boxes = [(METAL2, 0.0, 0.0, 8.0, 1.2), (METAL2, 0.0, 1.42, 8.0, 1.62)]
    path = drawn(tmp_path / "bus.gds", boxes)
    assert wide_space.check(path, values) == 1
