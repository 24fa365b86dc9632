import numpy as np
import pytest

from kilnread.ramp import (TARGET_V, SimulationError, full_scale_from_waveform, read_waveforms,
                           trim_full_scale)
from kilnread.trim import binary_search


def linear(code):
    return 0.76 + 0.0323 * code


def reversed_linear(code):
    return 1.24 - 0.0323 * code


class Counted:
    """A measure that counts its calls, as a simulation would cost them."""

    def __init__(self, function):
        self.function = function
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.function(code)


# rtrim search onto a known code

@pytest.mark.parametrize("nudge", [-0.005, 0.005])
def test_rising_measure_from_both_sides(nudge):
    code, value, reached = trim_full_scale(lambda code: linear(code) - linear(9) + TARGET_V + nudge)
    assert (code, reached) == (9, True)
    assert value == pytest.approx(TARGET_V + nudge)


@pytest.mark.parametrize("nudge", [-0.005, 0.005])
def test_falling_measure_from_both_sides(nudge):
    code, value, reached = trim_full_scale(lambda code: reversed_linear(code) - reversed_linear(5) + TARGET_V + nudge)
    assert (code, reached) == (5, True)
    assert value == pytest.approx(TARGET_V + nudge)


def test_ends_on_nearer_code():
    # 0.35 of a step below the target ends on 7, 0.65 of a step below on 8
    assert trim_full_scale(lambda code: TARGET_V + 0.0323 * (code - 7 - 0.35))[0] == 7
    assert trim_full_scale(lambda code: TARGET_V + 0.0323 * (code - 7 - 0.65))[0] == 8


def test_search_uses_the_trim_procedure():
    measure = Counted(linear)
    code, value, _ = trim_full_scale(measure)
    found = binary_search(linear, 4, TARGET_V)
    assert (code, value) == (found.code, found.value)
    assert len(set(measure.calls)) <= 6


@pytest.mark.parametrize("scale, end", [(0.5, 15), (2.0, 0)])
def test_target_out_of_reach_gives_the_nearer_end(scale, end):
    code, value, reached = trim_full_scale(lambda code: scale * linear(code))
    assert (code, reached) == (end, False)
    assert value == pytest.approx(scale * linear(end))


def test_target_out_of_reach_on_a_falling_measure():
    code, value, reached = trim_full_scale(lambda code: 0.5 * reversed_linear(code))
    assert (code, reached) == (0, False)
    assert value == pytest.approx(0.62)


def test_measure_that_is_no_number_raises():
    with pytest.raises(ValueError):
        trim_full_scale(lambda code: float("nan"))


def test_failing_simulation_raises():
    def broken(code):
        raise SimulationError("ngspice failed")
    with pytest.raises(SimulationError):
        trim_full_scale(broken)


# Full scale and slope ratio

def test_full_scale_of_known_ramp():
    time = np.linspace(0, 30e-6, 3001)
    release = 1.0e-6
    slope = 39e3
    ramp = 0.3 + slope * np.clip(time - release, 0, None)
    rise, ratio = full_scale_from_waveform(time, ramp, release)
    assert rise == pytest.approx(slope * 25.6e-6, rel=1e-6)
    assert ratio == pytest.approx(1.0, abs=1e-6)


def test_slope_ratio_sees_a_bowed_ramp():
    time = np.linspace(0, 30e-6, 30001)
    release = 1.0e-6
    elapsed = np.clip(time - release, 0, None)
    ramp = 0.3 + 39e3 * elapsed - 2e8 * elapsed ** 2
    _, ratio = full_scale_from_waveform(time, ramp, release)
    expected = (39e3 - 2 * 2e8 * 24.8e-6) / (39e3 - 2 * 2e8 * 12.8e-6)
    assert ratio == pytest.approx(expected, rel=1e-4)
    assert ratio < 0.9


def test_short_waveform_raises():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(SimulationError):
        full_scale_from_waveform(time, time * 39e3, 1e-6)


# ngspice output

def test_missing_output_raises(tmp_path):
    with pytest.raises(SimulationError):
        read_waveforms(tmp_path / "absent.txt", 3, 1e-6)


def test_garbled_output_raises(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 0.3 0 1.8 0 0.3\n1e-9 0.3 1e-9 ** 1e-9 0.3\n")
    with pytest.raises(SimulationError):
        read_waveforms(path, 3, 1e-9)


def test_truncated_output_raises(tmp_path):
    path = tmp_path / "short.txt"
    rows = [f"{t:g} 0.3 {t:g} 1.8 {t:g} 0.3" for t in np.linspace(0, 5e-6, 50)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(SimulationError):
        read_waveforms(path, 3, 27e-6)
