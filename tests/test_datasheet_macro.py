from pathlib import Path

import pytest

from benches import datasheet

CASES = Path(__file__).parent / "cases" / "macro"


def test_lef_pins_give_size_sides_and_metal():
    (width, height), pins, leaves = datasheet.lef_pins(CASES / "kilnread.lef")
    assert leaves == 5000.0
    assert (width, height) == (100.0, 80.0)
    found = {name: (direction, layer, box) for name, direction, layer, box in pins}
    assert found["det_a"] == ("INPUT", "met4", (0.0, 30.3, 2.0, 30.7))
    assert datasheet.side(0.0, 30.5, width, height) == ("left", 30.5)
    assert datasheet.side(99.0, 40.5, width, height) == ("right", 40.5)


def test_def_pins_give_die_and_places():
    (width, height), pins = datasheet.def_pins(CASES / "kr_ctrl.def")
    assert (width, height) == (90.0, 90.0)
    assert pins["cmp"] == ("met2", 45.31, 0.242)
    assert pins["sel[0]"] == ("met2", 27.83, 89.757)
    assert datasheet.side(*pins["cmp"][1:], width, height) == ("bottom", 45.31)
    assert datasheet.side(*pins["sel[0]"][1:], width, height) == ("top", 27.83)


def test_a_missing_lef_stops_the_datasheet(tmp_path):
    with pytest.raises(SystemExit, match="run make layout first"):
        datasheet.lef_pins(tmp_path / "kilnread.lef")
