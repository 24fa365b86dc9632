"""Tester's trim procedure: ramp bits on the ramp alone, then offset bits on the settled dark output.

The procedure talks to a channel through four measurements, so the same code trims the
transistor benches and the model:
  ramp_full_scale(rtrim)        ramp rise over 256 counts, V
  comparator_offset(rtrim)      ramp above aout at which the comparator alone switches on a ramp, V
  dark_level(rtrim, otrim)      settled dark aout less the level, V
  dark_position(rtrim, otrim)   place of a dark conversion's crossing in counts (code 16 spans 16 to 17)
"""

import dataclasses

RAMP_BITS = 4
OFFSET_BITS = 7
FULL_SCALE = 1.0
COUNTS = 256
TARGET_CODE = 16


class TrimRangeError(ValueError):
    """The target lies outside what the trim bits reach."""


@dataclasses.dataclass
class Search:
    code: int
    value: float
    measured: dict


@dataclasses.dataclass
class Trim:
    rtrim: int
    otrim: int
    full_scale: float
    lsb: float
    target: float
    dark_level: float
    first_otrim: int
    first_position: float

    @property
    def error_lsb(self):
        return (self.dark_level - self.target) / self.lsb


def binary_search(measure, bits, target, measured=None, rising=None):
    """Successive approximation of a monotonic measure(code) onto target, MSB first.

    The measure may rise or fall with the code. rising gives its direction; without it, the direction is
    read from the two codes around the middle, which a DAC's error at its major carry can reverse.
    The search ends on the nearer of the last two codes, so the error stays within half a step
    where the steps are even. A target beyond either end of the range raises TrimRangeError.
    measured holds values of an earlier search of the same measure, which are not taken again.
    """
    top = (1 << bits) - 1
    measured = dict(measured or {})

    def value(code):
        if code not in measured:
            result = measure(code)
            if not isinstance(result, (int, float)) or result != result:
                raise ValueError(f"measure({code}) gave {result!r}, not a number")
            measured[code] = float(result)
        return measured[code]

    middle = 1 << (bits - 1)
    if rising is None:
        rising = value(middle) >= value(middle - 1)
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if (value(trial) <= target) == rising:
            code = trial
    # The answer lies between code and code + 1 in either direction.
    best = min([code, code + 1] if code < top else [code], key=lambda one: abs(value(one) - target))
    if best in (0, top):
        step = abs(value(best) - value(1 if best == 0 else top - 1))
        if abs(value(best) - target) > step:
            low, high = sorted((value(0), value(top)))
            raise TrimRangeError(f"target {target:.6g} lies outside the trim range {low:.6g} to {high:.6g}")
    return Search(best, value(best), measured)


def trim(channel):
    """Ramp first, then offset against the code-16 level at the trimmed ramp.

    The first offset search takes the comparator's own offset, which misses the ramp's start against
    count 0 and the synchroniser's alignment. A dark conversion there, inside the range, measures the
    whole chain's offset, and a second search against it gives the code.
    """
    ramp = binary_search(channel.ramp_full_scale, RAMP_BITS, FULL_SCALE)

    def level(code):
        return channel.dark_level(ramp.code, code)

    lsb = ramp.value / COUNTS
    middle = (TARGET_CODE + 0.5) * lsb

    first = binary_search(level, OFFSET_BITS, middle - channel.comparator_offset(ramp.code), rising=True)
    position = channel.dark_position(ramp.code, first.code)
    if not 0 < position < COUNTS:
        raise TrimRangeError(f"the dark conversion at otrim {first.code} lies at the end of the range "
                             f"(count {position:.2f}), so it gives no offset")

    # Ramp above the dark level at which the conversion counts
    chain_offset = position * lsb - first.value
    offset = binary_search(level, OFFSET_BITS, middle - chain_offset, first.measured, rising=True)
    return Trim(ramp.code, offset.code, ramp.value, lsb, middle - chain_offset, offset.value,
                first.code, position)


def position_error(position):
    """Place of a crossing in counts against the middle of code 16, in LSB."""
    return position - (TARGET_CODE + 0.5)


def judged_error(channel, result):
    """position_error of a dark conversion at the trimmed codes.

    This judges the trimmed die by its own conversion, apart from the search's target.
    """
    return position_error(channel.dark_position(result.rtrim, result.otrim))
