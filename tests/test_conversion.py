import re

import pytest

from kilnread import conversion
from kilnread.spice import SimulationError


def start_rises(deck):
    """Times at which the start source rises, from its PWL points."""
    points = re.search(r"(?m)^vstart start_s 0 pwl\((.*)\)$", deck)[1].split()
    pairs = list(zip(points[::2], points[1::2]))
    return [float(time) for (time, level), (_, before) in zip(pairs[1:], pairs) if level != "0" and before == "0"]


def test_back_to_back_starts_one_conversion_apart():
    assert conversion.start_edges(2) == [conversion.START_EDGE, conversion.START_EDGE + conversion.SPACING]


def test_restart_comes_during_its_count_of_the_first_conversion():
    assert conversion.start_edges(1, restart=96) == [conversion.START_EDGE + conversion.DWELL + 96]
    assert conversion.count_start(0, restart=96) == pytest.approx(
        conversion.edge_time(conversion.START_EDGE + 2 * conversion.DWELL + 96))


def test_restart_deck_has_the_cut_start_and_the_read_one():
    deck = conversion.conversion_deck("h.spice", "n.spice", lits=(True,), restart=96)
    rises = start_rises(deck)
    assert len(rises) == 2
    for rise, edge in zip(rises, (conversion.START_EDGE, conversion.START_EDGE + conversion.DWELL + 96)):
        assert rise == pytest.approx(conversion.edge_time(edge) - conversion.CLOCK / 2, abs=conversion.EDGE)


def test_single_deck_has_one_start():
    assert len(start_rises(conversion.conversion_deck("h.spice", "n.spice"))) == 1


@pytest.mark.parametrize("restart", [-1, 256])
def test_restart_outside_the_count_is_an_error(restart):
    with pytest.raises(ValueError):
        conversion.conversion_deck("h.spice", "n.spice", restart=restart)


def test_missing_detector_model_fails(tmp_path):
    with pytest.raises(SimulationError):
        conversion.conversion_deck("h.spice", "n.spice", detector=tmp_path / "none.spice")
