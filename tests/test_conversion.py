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


def settings(deck):
    """The test-logic settings of a deck: {name: True when driven high}."""
    return {name: level != "0" for name, level in
            re.findall(r"(?m)^v((?:further|lit_after|restart)\w*) \1 0 (\S+)$", deck)}


def restart_count(found):
    return sum(1 << bit for bit in range(8) if found[f"restart_count{bit}"])


def test_back_to_back_deck_asks_the_test_logic_for_one_more_start():
    found = settings(conversion.conversion_deck("h.spice", "n.spice", lits=(False, True)))
    assert (found["further0"], found["further1"], found["restart"]) == (True, False, False)
    assert (found["lit_after0"], found["lit_after1"], found["lit_after2"]) == (True, False, False)


def test_four_conversions_ask_for_three_more_starts():
    found = settings(conversion.conversion_deck("h.spice", "n.spice", lits=(True, False, False, True)))
    assert (found["further0"], found["further1"]) == (True, True)
    assert (found["lit_after0"], found["lit_after1"], found["lit_after2"]) == (False, False, True)


def test_restart_deck_has_the_cut_start_and_the_read_one():
    deck = conversion.conversion_deck("h.spice", "n.spice", lits=(True,), restart=96)
    assert len(start_rises(deck)) == 1
    found = settings(deck)
    assert (found["further0"], found["further1"], found["restart"]) == (True, False, True)
    assert found["lit_after0"] and restart_count(found) == 96


def test_static_point_becomes_the_nodesets():
    deck = conversion.conversion_deck("h.spice", "n.spice", start_point={"xdut.level": 0.3, "xdut.aout": 0.35})
    assert ".nodeset v(xdut.level)=0.3" in deck and ".nodeset v(xdut.aout)=0.35" in deck


def test_single_deck_has_one_start():
    assert len(start_rises(conversion.conversion_deck("h.spice", "n.spice"))) == 1


@pytest.mark.parametrize("restart", [-1, 1, 256])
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


def test_level_shift_takes_the_largest_move_with_its_sign():
    time = np.linspace(0, 10e-6, 1001)
    level = 0.3 + np.where((time > 2e-6) & (time < 3e-6), -2e-3, 0.0) + np.where(time > 5e-6, 1e-3, 0.0)
    assert conversion.level_shift(time, level, 1e-6, 4e-6) == pytest.approx(-2e-3)
    assert conversion.level_shift(time, level, 3.5e-6, 8e-6) == pytest.approx(1e-3)


def test_level_shift_without_a_window_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(SimulationError):
        conversion.level_shift(time, np.full_like(time, 0.3), 5e-6, 4e-6)


def test_rises_of_cmp_are_counted_inside_the_window():
    # The comparator that chattered at its crossing (cmp rose at count 13.99, fell within 0.1 us and
    # rose again at 16.66) reads as two rises; one clean crossing as one.
    time = np.linspace(0, 5e-6, 50001)
    supply = np.full_like(time, 1.8)
    chatter = np.where((time > 2.399e-6) & (time < 2.49e-6) | (time > 2.666e-6), 1.8, 0.0)
    clean = np.where(time > 2.666e-6, 1.8, 0.0)
    assert conversion.rising_count(time, chatter, supply, 1e-6, 3e-6) == 2
    assert conversion.rising_count(time, clean, supply, 1e-6, 3e-6) == 1
    assert conversion.rising_count(time, chatter, supply, 2.5e-6, 3e-6) == 1
    assert conversion.rising_count(time, clean, supply, 1e-6, 2e-6) == 0


def test_ramp_rst_falls_are_found_in_order():
    time = np.linspace(0, 10e-6, 10001)
    ramp_rst = np.where((time < 2e-6) | ((time > 5e-6) & (time < 7e-6)), 1.8, 0.0)
    falls = conversion.falling_times(time, ramp_rst, np.full_like(time, 1.8))
    assert falls == pytest.approx([2e-6, 7e-6], abs=2e-9)


def test_clock_is_an_event_source_at_ten_megahertz():
    deck = conversion.conversion_deck("h.spice", "n.spice")
    assert re.search(r"(?m)^\.model clock d_osc\(.*freq_array=\[1e\+07 1e\+07\]", deck)
    assert not re.search(r"(?m)^vclk ", deck)
    assert "d_clk" in re.search(r"(?m)^actrl \[(.*?)\]", deck)[1].split()


def test_the_power_deck_averages_the_supply_from_the_start_edge():
    deck = conversion.conversion_deck("header.spice", "cells.spice", supply_power=True)
    start = conversion.edge_time(conversion.START_EDGE)
    assert re.search(r"(?m)^save .*\bi\(vdda\) v\(vdda\)$", deck)
    assert f"meas tran vdda_amps avg i(vdda) from={start:.6g} to=$&end_s" in deck
    assert deck.index("let end_s") < deck.index("meas tran vdda_amps") < deck.index("print analog_uw")
    assert "analog_uw" not in conversion.conversion_deck("header.spice", "cells.spice")


def sim_args(deck):
    return re.search(r'(?m)^\.model ctrl d_cosim .*sim_args=\["(.*?)"\]', deck)[1]


def test_decks_run_the_short_dwell_image_unless_asked_for_the_product_dwell():
    assert sim_args(conversion.conversion_deck("h.spice", "n.spice")) == f"./{conversion.SHORT_DWELL_IMAGE}"
    product = conversion.conversion_deck("h.spice", "n.spice", product_dwell=True)
    assert sim_args(product) == f"./{conversion.PRODUCT_IMAGE}"


def test_the_rtl_rule_builds_every_image_and_only_the_short_ones_override_the_dwell():
    makefile = (conversion.ROOT / "Makefile").read_text()
    targets = re.search(r"(?m)^rtl: ((?:.*\\\n)*.*)$", makefile)[1].replace("\\\n", " ").split()
    column = [name.replace(".vvp", "_c4.vvp") for name in (conversion.PRODUCT_IMAGE, conversion.SHORT_DWELL_IMAGE)]
    images = [conversion.PRODUCT_IMAGE, conversion.SHORT_DWELL_IMAGE, *column]
    assert targets == [f"$(BUILD)/rtl/{name}" for name in images]
    for name in images:
        recipe = re.search(rf"(?m)^\$\(BUILD\)/rtl/{re.escape(name)}:.*\n(?:\t.*\n)+", makefile)[0]
        assert ("-P kr_ctrl_cosim.SHORT_DWELL=1" in recipe) is ("short_dwell" in name)
        assert ("-P kr_ctrl_cosim.CHANNELS=4" in recipe) is name.endswith("_c4.vvp")


def test_a_missing_image_fails_before_ngspice_runs(tmp_path, monkeypatch):
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    header.write_text("* models\n")
    netlist.write_text("* cells\n")
    monkeypatch.setattr(conversion, "RTL_IMAGES", tmp_path / "rtl")
    with pytest.raises(SimulationError, match="kr_ctrl image"):
        conversion.simulate(tmp_path / "run", header=header, netlist=netlist, point={})


def captured_simulate(monkeypatch, module):
    calls = []

    def fake(folder, **options):
        calls.append(options)
        return conversion.Result((16,), (2e-6,), 1.0, 0.0, folder, 16.4, (1e-6,), 0.35, 170.0)

    monkeypatch.setattr(module, "simulate", fake)
    return calls


def test_backtoback_runs_keep_the_product_dwell(tmp_path, monkeypatch):
    from benches import backtoback
    calls = captured_simulate(monkeypatch, backtoback)
    for name in backtoback.RUNS:
        backtoback.convert(tmp_path, "h.spice", "n.spice", name)
    assert len(calls) == len(backtoback.RUNS)
    assert all(call.get("product_dwell") is True for call in calls)


def test_channel_conversions_run_the_short_dwell(tmp_path, monkeypatch):
    from kilnread.channel import TransistorChannel
    calls = captured_simulate(monkeypatch, conversion)
    channel = TransistorChannel(tmp_path, "h.spice", "n.spice")
    channel.points[64, 8, 0.0] = {conversion.AOUT: 0.35, conversion.LEVEL: 0.3}
    channel.convert(64, 8, 0.0, "dark")
    assert len(calls) == 1 and not calls[0].get("product_dwell", False)


def test_rest_moves_take_the_largest_move_before_the_count_start():
    time = np.linspace(0, 4e-6, 4001)
    aout = 0.35 + np.where((time > 1e-6) & (time < 1.2e-6), 2e-6, 0.0) + np.where(time > 3e-6, 5e-3, 0.0)
    moves = conversion.rest_moves(time, {"aout": aout, "level": np.full_like(time, 0.3)}, 3e-6)
    assert moves["aout"] == pytest.approx(2e-6) and moves["level"] == 0.0


def test_rest_moves_without_a_point_before_the_count_start_fail():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(SimulationError):
        conversion.rest_moves(time, {"aout": np.zeros_like(time)}, 1e-8)


def model_parameters(deck, name):
    text = re.search(rf"(?m)^\.model {name} \w+\((.*)\)$", deck)[1]
    return dict(re.findall(r"(\w+)=(\[[^\]]*\]|\S+)", text))


def test_the_time_point_grid_rises_with_the_clock_and_holds_the_step_to_its_spacing():
    deck = conversion.conversion_deck("h.spice", "n.spice")
    grid, clock = model_parameters(deck, "grid"), model_parameters(deck, "clock")
    assert grid["freq_array"] == clock["freq_array"]
    period = 1 / float(grid["freq_array"].strip("[]").split()[0])
    # Both rise from the same phase; the clock's event then comes rise_delay later.
    first_rise = (1 - float(grid["duty_cycle"])) * period
    assert first_rise + float(clock["rise_delay"]) == pytest.approx(conversion.FIRST_EDGE)
    assert float(grid["rise_time"]) + float(grid["fall_time"]) == pytest.approx(period)
    spacing = float(grid["rise_time"])
    assert re.search(r"(?m)^tran \S+ \S+ 0 (\S+)$", deck)[1] == f"{spacing:g}"
