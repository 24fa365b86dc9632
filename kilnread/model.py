"""Behavioural model of the channel: detector voltage to code, in the circuit's own terms.

The preamp turns the common detector shift into a difference between its loads, the trim DAC adds its
own difference there, and the closed-loop network and OTA amplify it about the level. The ramp rises
from the level with a small pedestal and bow, and the comparator fires a delay after the ramp passes
aout plus its offset. The count from the fall of ramp_rst to that edge is the crossing's place.
"""

import dataclasses
import math

CLOCK = 100e-9
COUNTS = 256
GAINS = 8
OFFSET_BITS = 7
RAMP_BITS = 4


def bit(code, index):
    return code >> index & 1


@dataclasses.dataclass(frozen=True)
class Model:
    # The network's input arms load the preamp differently at each tap, so every preamp difference is the
    # one at 43 dB, and the network gain of another setting is its drain gain over the 43 dB preamp gain.
    preamp_gain: float              # pre_ref - pre_sig per volt on both drains, at 43 dB
    network_gain: tuple             # aout - level per volt of preamp difference, at each gain setting
    network_offset: tuple           # aout - level with no preamp difference, at each gain setting, V
    dac_zero: float                 # preamp difference in the dark at otrim 0, V
    dac_weights: tuple              # preamp difference added by each otrim bit, V
    ramp_base: float                # ramp rise per count at rtrim 0, V
    ramp_weights: tuple             # rise per count added by each rtrim bit, V
    ramp_bow: float                 # rise per count squared, V
    ramp_pedestal: float            # ramp less the level when the count begins, V
    comparator_offset_v: float      # ramp above aout at which the comparator trips, static, V
    comparator_delay: float         # effective offset less the static one over the ramp's slope, s
    comparator_noise_v: float = 0.0  # input-referred rms over the comparator's own band, an estimate from .noise
    comparator_offset_slope: float = 0.0  # offset change per volt that the trip point lies above the level
    comparator_delay_slope: float = 0.0   # delay change per volt that the trip point lies above the level, s/V

    def __post_init__(self):
        for name, size in (("network_gain", GAINS), ("network_offset", GAINS),
                           ("dac_weights", OFFSET_BITS), ("ramp_weights", RAMP_BITS)):
            values = getattr(self, name)
            if len(values) != size:
                raise ValueError(f"{name} needs {size} values, not {len(values)}")
        for name, value in dataclasses.asdict(self).items():
            for number in value if isinstance(value, (tuple, list)) else (value,):
                if not isinstance(number, (int, float)) or not math.isfinite(number):
                    raise ValueError(f"{name} holds {number!r}, not a finite number")
        if self.preamp_gain <= 0 or min(self.network_gain) <= 0:
            raise ValueError("the preamp and network gains must be positive")

    # Amplifier

    def preamp_difference(self, vdet, otrim):
        """pre_ref - pre_sig at 43 dB, V. Light moves current from the signal load to the reference load,
        so this difference rises with vdet."""
        dac = self.dac_zero + sum(weight * bit(otrim, k) for k, weight in enumerate(self.dac_weights))
        return self.preamp_gain * vdet + dac

    def aout(self, vdet, sel, otrim):
        """aout less the level, settled, V."""
        return self.network_gain[sel] * self.preamp_difference(vdet, otrim) + self.network_offset[sel]

    def gain(self, sel):
        """aout per volt on the drains."""
        return self.network_gain[sel] * self.preamp_gain

    # Ramp

    def ramp_slope(self, rtrim):
        """Rise per count at the start of the ramp, V."""
        return self.ramp_base + sum(weight * bit(rtrim, k) for k, weight in enumerate(self.ramp_weights))

    def ramp(self, counts, rtrim):
        """Ramp less the level after a number of counts, V."""
        return self.ramp_pedestal + self.ramp_slope(rtrim) * counts + self.ramp_bow * counts ** 2

    def ramp_counts(self, rise, rtrim):
        """Counts after which the ramp stands rise above the level; None when it never gets there."""
        slope, bow = self.ramp_slope(rtrim), self.ramp_bow
        rest = rise - self.ramp_pedestal
        if rest <= 0:
            return 0.0
        if abs(bow) < 1e-15:
            return rest / slope
        root = slope * slope + 4 * bow * rest
        if root < 0:
            return None
        return 2 * rest / (slope + math.sqrt(root))

    # Comparator and count

    def trip_offset(self, above):
        """Static offset with aout this far above the level, V. The complementary input pair hands over
        across the range, so the offset moves with the input level."""
        return self.comparator_offset_v + self.comparator_offset_slope * above

    def trip_delay(self, above):
        return self.comparator_delay + self.comparator_delay_slope * above

    def position(self, vdet, sel, rtrim, otrim):
        """Place of the comparator's edge in counts from the fall of ramp_rst; COUNTS when it never fires."""
        above = self.aout(vdet, sel, otrim)
        trip = above + self.trip_offset(above)
        if trip - self.ramp_pedestal <= 0:
            return 0.0
        counts = self.ramp_counts(trip, rtrim)
        if counts is None:
            return float(COUNTS)
        return min(counts + self.trip_delay(above) / CLOCK, float(COUNTS))

    def code(self, vdet, sel, rtrim, otrim):
        """kr_ctrl's code: an edge during count N reads N, and one that never comes reads 255."""
        return min(int(self.position(vdet, sel, rtrim, otrim)), COUNTS - 1)

    # The trim procedure's four measurements

    def ramp_full_scale(self, rtrim):
        return self.ramp(COUNTS, rtrim) - self.ramp(0, rtrim)

    def comparator_offset(self, rtrim):
        """Effective offset on the ramp at the level: the static trip plus the ramp's rise during the delay."""
        return self.comparator_offset_v + self.comparator_delay / CLOCK * self.ramp_slope(rtrim)

    def dark_level(self, rtrim, otrim, sel=GAINS - 1):
        return self.aout(0.0, sel, otrim)

    def dark_position(self, rtrim, otrim, sel=GAINS - 1):
        return self.position(0.0, sel, rtrim, otrim)

    # Transfer

    def threshold(self, code, sel, rtrim, otrim):
        """Detector voltage at which the code turns from code - 1 to code."""
        # The delay depends on where aout sits, so the trip point is found by iteration; the delay moves
        # far less than a count over the range, so a few steps settle it.
        above = 0.0
        for _ in range(8):
            trip = self.ramp(max(code - self.trip_delay(above) / CLOCK, 0.0), rtrim)
            above = (trip - self.comparator_offset_v) / (1 + self.comparator_offset_slope)
        difference = (above - self.network_offset[sel]) / self.network_gain[sel]
        return (difference - self.preamp_difference(0.0, otrim)) / self.preamp_gain

    def inl_lsb(self, sel, rtrim, otrim):
        """Largest distance of a code threshold from the straight line through the end thresholds, in LSB.

        Codes whose threshold falls below the dark level are left out, because a dark channel never
        reaches them.
        """
        codes = [code for code in range(1, COUNTS) if self.threshold(code, sel, rtrim, otrim) > 0]
        if len(codes) < 3:
            raise ValueError("fewer than three codes lie above the dark level")
        first, last = codes[0], codes[-1]
        low, high = self.threshold(first, sel, rtrim, otrim), self.threshold(last, sel, rtrim, otrim)
        step = (high - low) / (last - first)
        return max(abs((self.threshold(code, sel, rtrim, otrim) - low) / step - (code - first)) for code in codes)


def nominal():
    """The design's own figures: 3.4 in the preamp, 36 to 43 dB in 1 dB steps on the drains, 1.2 LSB an
    offset step with the dark level 14.4 LSB up at otrim 64, a 1 V ramp at rtrim 8 with 3.19% steps,
    and a comparator of no offset and 50 ns delay."""
    preamp = 3.4
    lsb = 1.0 / COUNTS
    network = tuple(10 ** ((36 + sel) / 20) / preamp for sel in range(GAINS))
    step = 1.2 * lsb / network[-1]
    weights = tuple(step * (1 << k) for k in range(OFFSET_BITS))
    zero = 14.4 * lsb / network[-1] - weights[6]
    ramp_step = 0.0319 * lsb
    ramp_weights = tuple(ramp_step * (1 << k) for k in range(RAMP_BITS))
    return Model(preamp_gain=preamp, network_gain=network, network_offset=(0.0,) * GAINS,
                 dac_zero=zero, dac_weights=weights, ramp_base=lsb - ramp_weights[3],
                 ramp_weights=ramp_weights, ramp_bow=0.0, ramp_pedestal=0.0,
                 comparator_offset_v=0.0, comparator_delay=50e-9)
