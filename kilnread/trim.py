"""Tester's trim procedure: ramp bits on the ramp alone, then offset bits on the settled dark output.

The procedure talks to a channel through three measurements, so the same code trims the
transistor benches and the model:
  ramp_full_scale(rtrim)    ramp rise over 256 counts, V
  comparator_offset(rtrim)  ramp value at which cmp switches, less the level, on the real ramp, V
  dark_level(rtrim, otrim)  settled dark aout less the level, V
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

    @property
    def error_lsb(self):
        return (self.dark_level - self.target) / self.lsb


def binary_search(measure, bits, target):
    """Successive approximation of a monotonic measure(code) onto target, MSB first.

    The measure may rise or fall with the code; its direction is read from the first two trials.
    The search ends on the nearer of the last two codes, so the error stays within half a step
    where the steps are even. A target beyond either end of the range raises TrimRangeError.
    """
    top = (1 << bits) - 1
    measured = {}

    def value(code):
        if code not in measured:
            result = measure(code)
            if not isinstance(result, (int, float)) or result != result:
                raise ValueError(f"measure({code}) gave {result!r}, not a number")
            measured[code] = float(result)
        return measured[code]

    middle = 1 << (bits - 1)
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
    """Ramp first, then offset against the code-16 level at the trimmed ramp."""
    ramp = binary_search(channel.ramp_full_scale, RAMP_BITS, FULL_SCALE)
    lsb = ramp.value / COUNTS
    target = (TARGET_CODE + 0.5) * lsb - channel.comparator_offset(ramp.code)
    offset = binary_search(lambda code: channel.dark_level(ramp.code, code), OFFSET_BITS, target)
    return Trim(ramp.code, offset.code, ramp.value, lsb, target, offset.value)
