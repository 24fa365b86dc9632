import numpy as np
import pytest

from kilnread.ramp import SimulationError, binary_search, full_scale_from_waveform, read_waveforms


def linear(code):
    return 0.82 + 0.0225 * code


def reversed_linear(code):
    return 1.18 - 0.0225 * code


# Search onto a known code

@pytest.mark.parametrize("nudge", [-0.004, 0.004])
def test_rising_measure_from_both_sides(nudge):
    target = linear(9) + nudge
    code, value, _ = binary_search(linear, 4, target)
    assert code == 9
    assert value == pytest.approx(linear(9))


@pytest.mark.parametrize("nudge", [-0.004, 0.004])
def test_falling_measure_from_both_sides(nudge):
    target = reversed_linear(5) + nudge
    code, value, _ = binary_search(reversed_linear, 4, target)
    assert code == 5
    assert value == pytest.approx(reversed_linear(5))


def test_ends_on_nearer_code():
    # 0.35 of a step above code 7 ends on 7, 0.65 of a step on 8
    target = linear(7) + 0.35 * 0.0225
    assert binary_search(linear, 4, target)[0] == 7
    target = linear(7) + 0.65 * 0.0225
    assert binary_search(linear, 4, target)[0] == 8


def test_ends_of_range():
    assert binary_search(linear, 4, 0.0)[0] == 0
    assert binary_search(linear, 4, 5.0)[0] == 15
    assert binary_search(reversed_linear, 4, 5.0)[0] == 0


def test_measure_that_is_no_number_raises():
    with pytest.raises(ValueError):
        binary_search(lambda code: float("nan"), 4, 1.0)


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
