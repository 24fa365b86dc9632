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
    """Ramp 2.1 % a code around 0.96 V at rtrim 8, dark level 1.2 LSB a code. The conversion counts
    3 LSB later than the comparator's own offset says, as the transistor channel does."""

    def __init__(self, ramp_gain=0.96, dark_at_64=0.070, comparator=0.005, step_lsb=1.2, late_lsb=3.0):
        self.ramp_gain, self.dark_at_64, self.comparator = ramp_gain, dark_at_64, comparator
        self.step_lsb, self.late_lsb = step_lsb, late_lsb
        self.conversions = []

    def ramp_full_scale(self, rtrim):
        return self.ramp_gain * (1 + 0.021 * (rtrim - 8))

    def lsb(self, rtrim):
        return self.ramp_full_scale(rtrim) / 256

    def comparator_offset(self, rtrim):
        return self.comparator

    def chain_offset(self, rtrim):
        return self.comparator + self.late_lsb * self.lsb(rtrim)

    def dark_level(self, rtrim, otrim):
        return self.dark_at_64 + self.step_lsb * self.lsb(rtrim) * (otrim - 64)

    def dark_position(self, rtrim, otrim):
        self.conversions.append(otrim)
        position = (self.dark_level(rtrim, otrim) + self.chain_offset(rtrim)) / self.lsb(rtrim)
        return min(max(position, 0.0), 256.0)


@pytest.mark.parametrize("ramp_gain", [0.88, 0.96, 1.0, 1.12])
@pytest.mark.parametrize("dark", [0.02, 0.07, 0.2])
def test_procedure_lands_on_code_16_level(ramp_gain, dark):
    channel = SyntheticChannel(ramp_gain, dark)
    result = trim.trim(channel)
    assert abs(result.full_scale - 1.0) <= 0.021 * ramp_gain / 2 + 1e-9
    assert result.target == pytest.approx(16.5 * result.lsb - channel.chain_offset(result.rtrim))
    assert abs(result.error_lsb) <= 0.6
    assert abs(trim.judged_error(channel, result)) <= 0.6


def test_ramp_out_of_reach_is_an_error():
    with pytest.raises(trim.TrimRangeError):
        trim.trim(SyntheticChannel(ramp_gain=0.7))


def test_die_whose_otrim_64_conversion_reads_0_still_trims():
    channel = SyntheticChannel(dark_at_64=-0.06)
    assert channel.dark_position(8, 64) == 0.0
    result = trim.trim(channel)
    assert abs(trim.judged_error(channel, result)) <= 0.6


def test_die_whose_otrim_64_conversion_reads_255_still_trims():
    channel = SyntheticChannel(dark_at_64=1.05, step_lsb=4.5)
    assert channel.dark_position(8, 64) == 256.0
    result = trim.trim(channel)
    assert abs(trim.judged_error(channel, result)) <= 4.5 / 2


def test_conversion_at_the_end_of_the_range_is_an_error():
    channel = SyntheticChannel()
    channel.dark_position = lambda rtrim, otrim: 0.0
    with pytest.raises(trim.TrimRangeError):
        trim.trim(channel)


class LateChannel(SyntheticChannel):
    """Its conversions during the search count 3 LSB later than later ones, so the target is 3 LSB off."""

    searching = True

    def dark_position(self, rtrim, otrim):
        return super().dark_position(rtrim, otrim) + 3.0 * self.searching


def test_target_3_lsb_off_fails_the_judged_figure():
    channel = LateChannel()
    result = trim.trim(channel)
    assert abs(result.error_lsb) <= 0.6
    channel.searching = False
    assert trim.judged_error(channel, result) < -2


def test_major_carry_error_does_not_reverse_a_rising_search():
    """A DAC whose code 64 reads 1.4 steps below code 63 (sample 10 of the mismatch run at tt)."""
    def level(code):
        return 0.01 * code - (0.024 if code >= 64 else 0.0)

    found = trim.binary_search(level, 7, 0.30, rising=True)
    assert abs(level(found.code) - 0.30) <= 0.005
    with pytest.raises(trim.TrimRangeError):
        trim.binary_search(level, 7, 0.30)
