import math

import pytest

from kilnread import trim


def linear(step, offset=0.0, rising=True):
    sign = 1 if rising else -1
    return lambda code: offset + sign * step * code


@pytest.mark.parametrize("step", [1.0, 2.4])
@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("target", [10.3, 37.6, 63.0, 100.9, 2.2])
def test_offset_search_ends_within_half_step(step, rising, target):
    offset = 0.0 if rising else 127 * step
    measure = linear(step, offset, rising)
    found = trim.binary_search(measure, 7, target * step / 1.0)
    best = min(range(128), key=lambda code: abs(measure(code) - target * step))
    assert found.code == best
    assert abs(found.value - target * step) <= step / 2 + 1e-12


@pytest.mark.parametrize("target", [-3.0, 200.0])
def test_target_outside_range_is_an_error(target):
    with pytest.raises(trim.TrimRangeError):
        trim.binary_search(linear(1.0), 7, target)


def test_search_takes_few_trials():
    found = trim.binary_search(linear(2.4), 7, 61.0)
    assert len(found.measured) <= 9


@pytest.mark.parametrize("bad", [None, math.nan, "0.3"])
def test_missing_or_garbled_measure_fails(bad):
    with pytest.raises(ValueError):
        trim.binary_search(lambda code: bad, 7, 1.0)


def test_failing_simulator_is_never_a_zero():
    def broken(code):
        raise RuntimeError("ngspice printed no aout")
    with pytest.raises(RuntimeError):
        trim.binary_search(broken, 4, 1.0)


class SyntheticChannel:
    """Ramp 1.6 % a code around 0.96 V at rtrim 8; dark level 1.2 LSB a code."""

    def __init__(self, ramp_gain=0.96, dark_at_64=0.070, comparator=0.005):
        self.ramp_gain, self.dark_at_64, self.comparator = ramp_gain, dark_at_64, comparator

    def ramp_full_scale(self, rtrim):
        return self.ramp_gain * (1 + 0.021 * (rtrim - 8))

    def comparator_offset(self, rtrim):
        return self.comparator

    def dark_level(self, rtrim, otrim):
        lsb = self.ramp_full_scale(rtrim) / 256
        return self.dark_at_64 + 1.2 * lsb * (otrim - 64)


@pytest.mark.parametrize("ramp_gain", [0.88, 0.96, 1.0, 1.12])
@pytest.mark.parametrize("dark", [0.02, 0.07, 0.2])
def test_procedure_lands_on_code_16_level(ramp_gain, dark):
    channel = SyntheticChannel(ramp_gain, dark)
    result = trim.trim(channel)
    assert abs(result.full_scale - 1.0) <= 0.021 * ramp_gain / 2 + 1e-9
    assert result.target == pytest.approx(16.5 * result.lsb - 0.005)
    assert abs(result.error_lsb) <= 0.6


def test_ramp_out_of_reach_is_an_error():
    with pytest.raises(trim.TrimRangeError):
        trim.trim(SyntheticChannel(ramp_gain=0.7))
