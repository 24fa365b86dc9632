import pytest

from kilnread import column_ramp
from kilnread.column_ramp import CHANNELS, WIRE_PER_CHANNEL, WIRE_STEP, column_deck, column_size_range
from kilnread.static import last_point


def test_deck_holds_instances_only():
    deck = column_deck("header.spice", "cells.spice", 8)
    assert ".subckt" not in deck.lower()
    assert deck.count(" kr_comp\n") == CHANNELS
    assert deck.count(" kr_bias\n") == CHANNELS + 1
    assert f"ccolumn ramp 0 {CHANNELS * WIRE_PER_CHANNEL:g}" in deck


def test_one_channel_deck_and_its_start():
    start = {"ramp": 0.3, "xcomp0.x": 1.0, "xcomp3.x": 1.0, "cmp3": 0.0}
    deck = column_deck("header.spice", "cells.spice", 8, channels=1, start=start)
    assert deck.count(" kr_comp\n") == 1
    assert ".nodeset v(ramp)=0.3" in deck


# Capacitance fit on a ramp whose full scale is exactly inversely proportional to its load

BASE = 4000e-15
PER_CHANNEL = 95e-15
SCALES = {0: 0.8, 15: 1.25}


def linear_full_scale(code, channels, extra=0.0):
    load = BASE + channels * PER_CHANNEL + extra
    return SCALES[code] * (BASE + CHANNELS * PER_CHANNEL) / load


def test_fit_recovers_the_loads_and_the_column_sizes():
    column = {code: linear_full_scale(code, CHANNELS) for code in SCALES}
    single = {code: linear_full_scale(code, 1) for code in SCALES}
    stepped = linear_full_scale(15, 1, WIRE_STEP)
    base, per_channel, n_min, n_max = column_size_range(column, single, stepped, compression=1.0)
    assert base == pytest.approx(BASE, rel=1e-9)
    assert per_channel == pytest.approx(PER_CHANNEL, rel=1e-9)
    for code, size in ((0, n_min), (15, n_max)):
        assert linear_full_scale(code, size) == pytest.approx(column_ramp.TARGET_V, rel=1e-9)


def test_last_point_keeps_node_voltages(tmp_path):
    raw = tmp_path / "settle.raw"
    raw.write_text("Title: settle\nNo. Variables: 4\nNo. Points: 2\nVariables:\n"
                   "\t0\ttime\ttime\n\t1\tv(ramp)\tvoltage\n\t2\txcomp0.x\tvoltage\n\t3\ti(vdd)\tcurrent\n"
                   "Values:\n 0\t0.0\n\t0.1\n\t0.2\n\t-1e-6\n"
                   " 1\t1e-4\n\t0.3\n\t1.5\n\t-2e-6\n")
    assert last_point(raw, prefix="") == {"ramp": 0.3, "xcomp0.x": 1.5}
