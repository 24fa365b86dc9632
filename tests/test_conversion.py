import re

import numpy as np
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


def cmp_wave(rise_at, begin=1e-6, supply=1.8):
    """cmp rising with a 1 ns edge at rise_at, sampled every 0.5 ns, and a flat supply."""
    time = np.arange(0, begin + 30 * conversion.CLOCK, 0.5e-9)
    cmp = np.clip((time - rise_at) / 1e-9 + 0.5, 0, 1) * supply
    return time, cmp, np.full_like(time, supply)


@pytest.mark.parametrize("counts", [0.4, 16.3, 17.9])
def test_crossing_place_in_counts(counts):
    begin = 1e-6
    time, cmp, supply = cmp_wave(begin + counts * conversion.CLOCK)
    assert conversion.crossing_position(time, cmp, supply, begin) == pytest.approx(counts, abs=0.01)


def test_cmp_high_at_count_start_gives_0_and_one_that_never_rises_gives_256():
    begin = 1e-6
    assert conversion.crossing_position(*cmp_wave(0.5e-6), begin) == 0.0
    time, cmp, supply = cmp_wave(1.0)
    assert conversion.crossing_position(time, cmp, supply, begin) == conversion.COUNTS


def test_waveform_ending_before_the_count_fails():
    time, cmp, supply = cmp_wave(1.5e-6)
    with pytest.raises(SimulationError):
        conversion.crossing_position(time, cmp, supply, 1.0)
