import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from kilnread import fit, trim
from kilnread.model import Model
from benches.model import agreement, inl

CASES = Path(__file__).parent / "cases" / "model"

# Hand block set
# The preamp gives 4 V/V. The trim DAC reads -0.45 mV at otrim 0 and adds 25 uV a code. The network gives
# 40 V/V at 43 dB with 10 mV of offset, so the dark aout lies (otrim - 8) mV above the level. The ramp
# rises 3.5 mV a count at rtrim 0 and 50 uV more for each code, with no pedestal or bow. The comparator
# has -7.8 mV of static offset and 100 ns (one count) of delay.
LEVEL = 0.3
RAMP_BASE = 3.5e-3
RAMP_STEP = 50e-6
# On the comparator bench's 39 mV/us ramp the effective offset of -3.9 mV gives the 100 ns.
COMPARATOR = {"effective_offset": -3.9e-3, "static_offset": -7.8e-3, "mid_effective_offset": -3.9e-3,
              "mid_static_offset": -7.8e-3, "noise": 250e-6}


def hand_model():
    return Model(preamp_gain=4.0, network_gain=tuple(40 * 10 ** ((sel - 7) / 20) for sel in range(8)),
                 network_offset=(10e-3,) * 8, dac_zero=-0.45e-3,
                 dac_weights=tuple(25e-6 * (1 << k) for k in range(7)), ramp_base=RAMP_BASE,
                 ramp_weights=tuple(RAMP_STEP * (1 << k) for k in range(4)), ramp_bow=0.0, ramp_pedestal=0.0,
                 comparator_offset_v=-7.8e-3, comparator_delay=100e-9, comparator_noise_v=250e-6)


def write_ramp(path, slope, pedestal=0.0, bow=0.0, supply=1.8):
    """A wrdata file of the ramp deck: ramp_rst falls at 1 us and the ramp rises from the level."""
    time = np.arange(0, 27.2e-6, 20e-9)
    fall = 1e-6
    reset = np.interp(time, [0, fall - 0.5e-9, fall + 0.5e-9, 1], [supply, supply, 0, 0])
    counts = np.clip((time - fall) / fit.CLOCK, 0, None)
    ramp = LEVEL + np.where(time > fall, pedestal + slope * counts + bow * counts ** 2, 0.0)
    level = np.full_like(time, LEVEL)
    np.savetxt(path, np.column_stack([time, ramp, time, reset, time, level]))
    return path


def hand_ramps(folder, scale=1.0):
    return {code: write_ramp(folder / f"ramp_rtrim{code}.txt", scale * (RAMP_BASE + RAMP_STEP * code))
            for code in fit.ramp_codes()}


@pytest.fixture
def fitted(tmp_path):
    amplifier = fit.fit_amplifier(fit.read_printed(CASES / "amplifier.log"))
    ramp = fit.fit_ramp(hand_ramps(tmp_path))
    return fit.build(amplifier, ramp, fit.fit_comparator(COMPARATOR))


def transistors(model):
    """A stand-in for the transistor conversion: the code of another model at the same settings."""
    return lambda rtrim, otrim, vdet: model.code(vdet, 7, rtrim, otrim)


# Fits of the hand block set

def test_fit_gives_the_hand_parameters(fitted):
    hand = hand_model()
    for field in dataclasses.fields(Model):
        assert getattr(fitted, field.name) == pytest.approx(getattr(hand, field.name), rel=1e-6, abs=1e-12), field.name


def test_level_comes_with_the_amplifier_fit():
    assert fit.fit_amplifier(fit.read_printed(CASES / "amplifier.log"))["level"] == pytest.approx(LEVEL)


def test_code_known_by_hand(fitted):
    # rtrim 8 gives 3.9 mV a count (0.9984 V, against 1.0112 V at rtrim 9). The effective offset is
    # -7.8 + 3.9 = -3.9 mV, so the first search aims at 16.5 * 3.9 + 3.9 = 68.25 mV of dark level, and
    # otrim 76 (68 mV) comes nearest. Its dark crossing lies at (68 - 7.8) / 3.9 + 1 = 16.44 counts,
    # which the second search keeps.
    result = trim.trim(fitted)
    assert (result.rtrim, result.otrim) == (8, 76)
    # 2 mV lit: aout = 40 * (4 * 2 + 1.45) + 10 = 388 mV, trip 380.2 mV, 97.49 counts + 1 of delay
    assert fitted.position(2e-3, 7, 8, 76) == pytest.approx(98.487, abs=1e-3)
    assert fitted.code(2e-3, 7, 8, 76) == 98
    # Middle of code 128: thresholds at 2.719375 and 2.74375 mV
    found = agreement(fitted, transistors(fitted))
    assert found["vdet"] == pytest.approx(2.7315625e-3, rel=1e-9)
    assert (found["model_code"], found["transistor_code"], found["code_error"]) == (128, 128, 0)


def test_straight_ramp_has_no_inl(fitted):
    assert inl(fitted, 8, 76) == pytest.approx(0.0, abs=1e-6)


def test_ramp_fit_takes_pedestal_and_bow(tmp_path):
    files = {code: write_ramp(tmp_path / f"r{code}.txt", RAMP_BASE + RAMP_STEP * code, 0.4e-3, -2e-8)
             for code in fit.ramp_codes()}
    found = fit.fit_ramp(files)
    assert found["ramp_pedestal"] == pytest.approx(0.4e-3, rel=1e-6)
    assert found["ramp_bow"] == pytest.approx(-2e-8, rel=1e-6)
    assert found["ramp_weights"] == pytest.approx([RAMP_STEP * (1 << k) for k in range(4)], rel=1e-6)


# Faults that the bench's comparison must catch

@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_ramp_slope_off_by_two_is_caught(fitted, scale):
    wrong = dataclasses.replace(fitted, ramp_base=scale * fitted.ramp_base,
                                ramp_weights=tuple(scale * weight for weight in fitted.ramp_weights))
    assert agreement(fitted, transistors(wrong))["code_error"] > 3


def test_ramp_fit_off_by_two_stops_the_trim(tmp_path):
    amplifier = fit.fit_amplifier(fit.read_printed(CASES / "amplifier.log"))
    model = fit.build(amplifier, fit.fit_ramp(hand_ramps(tmp_path, 2.0)), fit.fit_comparator(COMPARATOR))
    with pytest.raises(trim.TrimRangeError):
        agreement(model, transistors(hand_model()))


@pytest.mark.parametrize("field", ["network_offset", "comparator_offset_v", "dac_zero"])
def test_swapped_offset_sign_is_caught(fitted, field):
    value = getattr(fitted, field)
    swapped = tuple(-part for part in value) if isinstance(value, tuple) else -value
    wrong = dataclasses.replace(fitted, **{field: swapped})
    assert agreement(wrong, transistors(fitted))["code_error"] > 3


def test_same_channel_agrees(fitted):
    assert agreement(fitted, transistors(hand_model()))["code_error"] == 0


# Missing and garbled fit inputs

@pytest.mark.parametrize("value", [None, "nan", "inf", "-inf", "0.3V", "", "*"])
def test_garbled_amplifier_value_fails(value):
    printed = fit.read_printed(CASES / "amplifier.log")
    if value is None:
        del printed["g7_o64_lit_out"]
    else:
        printed["g7_o64_lit_out"] = value
    with pytest.raises(fit.FitError, match="g7_o64_lit_out"):
        fit.fit_amplifier(printed)


def test_false_point_fails():
    printed = fit.read_printed(CASES / "amplifier.log")
    printed["g3_o64_dark_false"] = "1.000000000000e+00"
    with pytest.raises(fit.FitError, match="g3_o64_dark"):
        fit.fit_amplifier(printed)


def test_amplifier_log_cut_short_fails():
    with pytest.raises(fit.FitError, match="no value"):
        fit.fit_amplifier(fit.read_printed(CASES / "amplifier_cut.log"))


def test_missing_amplifier_log_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no log"):
        fit.read_printed(tmp_path / "amplifier.log")


def test_preamp_of_the_wrong_sign_fails():
    printed = fit.read_printed(CASES / "amplifier.log")
    printed["g7_o64_lit_diff"] = "-1.315e-02"
    with pytest.raises(fit.FitError, match="falls with light"):
        fit.fit_amplifier(printed)


def test_garbled_ramp_file_fails(tmp_path):
    files = hand_ramps(tmp_path)
    files[4] = CASES / "ramp_garbled.txt"
    with pytest.raises(fit.FitError, match="garbled"):
        fit.fit_ramp(files)


def test_missing_ramp_file_fails(tmp_path):
    files = hand_ramps(tmp_path)
    files[2].unlink()
    with pytest.raises(fit.FitError, match="no ramp waveform"):
        fit.fit_ramp(files)
    del files[2]
    with pytest.raises(fit.FitError, match="rtrim 2"):
        fit.fit_ramp(files)


@pytest.mark.parametrize("damage", ["nan", "columns", "short", "no_fall"])
def test_damaged_ramp_waveform_fails(tmp_path, damage):
    files = hand_ramps(tmp_path)
    data = np.loadtxt(files[8])
    if damage == "nan":
        data[100, 1] = math.nan
    elif damage == "columns":
        data = data[:, :4]
    elif damage == "short":
        data = data[:400]
    else:
        data[:, 3] = 1.8
    np.savetxt(files[8], data)
    with pytest.raises(fit.FitError):
        fit.fit_ramp(files)


@pytest.mark.parametrize("value", [None, "nan", math.inf, "fast"])
def test_garbled_comparator_input_fails(value):
    printed = dict(COMPARATOR)
    if value is None:
        del printed["effective_offset"]
    else:
        printed["effective_offset"] = value
    with pytest.raises(fit.FitError, match="effective_offset"):
        fit.fit_comparator(printed)


def test_comparator_firing_before_its_trip_point_fails():
    with pytest.raises(fit.FitError, match="negative delay"):
        fit.fit_comparator(COMPARATOR | {"effective_offset": -9e-3})


# Fit decks

def test_fit_decks_never_include_the_top():
    decks = [fit.amplifier_deck("header.spice", "cells.spice", fit.amplifier_points()),
             fit.ramp_deck("header.spice", "cells.spice", fit.ramp_codes()),
             fit.comparator_deck("header.spice", "cells.spice", LEVEL)]
    for deck in decks:
        assert "kilnread.spice" not in deck
        assert "xdut vdda vddd" not in deck


def test_every_amplifier_point_is_checked_and_solved_again():
    points = fit.amplifier_points()
    lines = fit.amplifier_deck("header.spice", "cells.spice", points).splitlines()
    solves = [number for number, line in enumerate(lines) if line.strip() == "op"]
    assert len(solves) == 2 * len(points)
    for number in solves:
        assert lines[number + 1].strip().startswith("let wild = v(aout) lt 0")
    assert sum(line.strip() == "option gminsteps=100 srcsteps=300" for line in lines) == len(points)


# Comparator that moves with its input level

def test_threshold_and_position_agree_with_a_level_dependent_comparator():
    # -7.8 mV at the level, -2.8 mV half a volt up; 100 ns at the level, 60 ns half a volt up
    model = dataclasses.replace(hand_model(), comparator_offset_slope=10e-3, comparator_delay_slope=-80e-9)
    for code in (20, 128, 240):
        assert model.position(model.threshold(code, 7, 8, 76), 7, 8, 76) == pytest.approx(code, abs=1e-6)


def test_fitted_slopes_come_from_the_mid_scale_decks():
    # Static -2.8 mV and effective 0.0 mV at mid-scale: 2.8 mV of ramp at 39 mV/us is 71.8 ns
    found = fit.fit_comparator(COMPARATOR | {"mid_static_offset": -2.8e-3, "mid_effective_offset": 0.0})
    assert found["comparator_offset_slope"] == pytest.approx(10e-3 / 1.0)
    assert found["comparator_delay_slope"] == pytest.approx((2.8e-3 / 0.039e6 - 100e-9) / 0.5)


# Worst of the eight gains

class Spread:
    def __init__(self, values):
        self.values = values

    def inl_lsb(self, sel, rtrim, otrim):
        return self.values[sel]


@pytest.mark.parametrize("values", [[0.1, 0.7, 0.2, 0.3, 0.1, 0.1, 0.1, 0.1],
                                    [0.1, 0.1, 0.1, 0.1, 0.3, 0.2, 0.1, 0.7]])
def test_inl_is_the_worst_gain_in_either_order(values):
    assert inl(Spread(values), 8, 64) == pytest.approx(0.7)
