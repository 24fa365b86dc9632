"""column bench: the column trim at one corner, every channel's dark code, the shared ramp, crosstalk through
the ramp, and the estimates for a column of 64."""

import sys

from kilnread import column_ramp, spice, trim
from kilnread.spice import SimulationError
from kilnread.column import CHANNELS, TransistorColumn, node, report, trim_column

# Victims and aggressors of the crosstalk transients
VICTIMS = {0: 64, 1: 240}
AGGRESSORS = (2, 3)
OVER_RANGE_VOLTS = 12e-3
# Detector volts a code at 43 dB to start the victims' search from, near the settled gain at tt
START_GAIN = 150.0
ESTIMATE_CHANNELS = 64
PLACE_SLACK = 8
# Crosstalk that the column's rows allow, LSB
XTALK_LIMIT = 0.5


def victim_inputs(column, otrims, rtrim, lsb, darks, positions):
    """Detector inputs that put each victim's crossing near its code, from two static points and a secant
    on the settled output, with the aggressors dark. positions are the dark crossings at otrims."""
    targets = {c: darks[c] + (code + 0.5 - positions[c]) * lsb for c, code in VICTIMS.items()}
    levels = column.dark_levels(otrims, rtrim)
    inputs = {c: (targets[c] - levels[c]) / START_GAIN for c in VICTIMS}
    for _ in range(2):
        vdets = tuple(inputs.get(c, 0.0) for c in range(CHANNELS))
        found = column.dark_levels(otrims, rtrim, vdets)
        for c in VICTIMS:
            gain = (found[c] - levels[c]) / inputs[c]
            inputs[c] += (targets[c] - found[c]) / gain
    return tuple(inputs.get(c, 0.0) for c in range(CHANNELS))


def crosstalk(column, otrims, rtrim, lsb, positions):
    """Each victim's crossing with the aggressors dark (firing near code 16) less its crossing with them over
    range (never firing), in LSB, and the step and slope of one aggressor fitted through both victims. A
    victim that crosses more than PLACE_SLACK codes from its code fails the bench."""
    darks = column.dark_levels(otrims, rtrim)
    inputs = victim_inputs(column, otrims, rtrim, lsb, darks, positions)
    over = tuple(OVER_RANGE_VOLTS if c in AGGRESSORS else inputs[c] for c in range(CHANNELS))
    quiet = column.convert(otrims, rtrim, inputs, stop_channels=VICTIMS, name="aggressors_dark")
    for c, code in VICTIMS.items():
        if abs(quiet.positions[c] - code) > PLACE_SLACK:
            raise SimulationError(f"victim {c} crossed at count {quiet.positions[c]:.2f}, not near code {code}")
    loud = column.convert(otrims, rtrim, over, stop_channels=VICTIMS, name="aggressors_over")
    moves = {c: quiet.positions[c] - loud.positions[c] for c in VICTIMS}
    places = {c: loud.positions[c] for c in VICTIMS}
    (low, high) = sorted(VICTIMS)
    slope = (moves[high] - moves[low]) / (places[high] - places[low]) / len(AGGRESSORS)
    step = moves[low] / len(AGGRESSORS) - slope * places[low]
    return moves, places, step, slope


def ramp_only(header, netlist, folder):
    """The shared ramp's trim alone, with every comparator and the column wire on it."""
    column = TransistorColumn(folder / "column", header, netlist)
    ramp = trim.binary_search(column.ramp_full_scale, trim.RAMP_BITS, trim.FULL_SCALE)
    column.close()
    print(f"fs_v = {ramp.value:.5f}")
    print(f"rtrim_code = {ramp.code}")
    print(f"column_cpu_s = {column.cpu:.0f}")
    return 0


def main(argv=None):
    """With no argument, every figure of the column at one corner; with 'trim', the column trim and the dark
    codes alone, and with 'ramp', the shared ramp's trim alone, for the mismatch runs."""
    mode = (argv if argv is not None else sys.argv[1:]) or ["all"]
    if mode[0] not in ("all", "trim", "ramp"):
        raise SystemExit(f"unknown mode {mode[0]}")
    header, netlist, folder = spice.environment()
    if mode[0] == "ramp":
        return ramp_only(header, netlist, folder)

    column = TransistorColumn(folder / "column", header, netlist)
    ramp, trims = trim_column(column)
    failed = {c: result for c, result in enumerate(trims) if isinstance(result, Exception)}
    for c, error in failed.items():
        print(f"channel {c}: the trim failed: {error}", file=sys.stderr)
    # A channel whose trim failed is judged at the codes where its search ended, so the dark-code rows fail
    # on its code; the figures that need every channel trimmed are then left out, and their rows fail for
    # want of a value.
    otrims = tuple(column.ended_otrims[c] if c in failed else result.otrim for c, result in enumerate(trims))
    judged = column.convert(otrims, ramp.code, name="dark")
    errors = [trim.position_error(place) for place in judged.positions]
    for c in range(CHANNELS):
        print(f"dark_code{c} = {judged.codes[c]}")
        print(f"dark_error{c}_lsb = {errors[c]:.4f}")
        print(f"otrim{c} = {otrims[c]}")
    print(f"dark_code_low = {min(judged.codes)}")
    print(f"dark_code_high = {max(judged.codes)}")
    print(f"dark_error_low_lsb = {min(errors):.4f}")
    print(f"dark_error_high_lsb = {max(errors):.4f}")
    print(f"fs_v = {ramp.value:.5f}")
    print(f"rtrim_code = {ramp.code}")
    print(f"channels_trimmed = {CHANNELS - len(failed)}")
    if mode[0] == "trim" or failed:
        column.close()
        print(f"column_cpu_s = {column.cpu:.0f}")
        return 0

    # Shared ramp and the column size that its trim range serves
    top = (1 << trim.RAMP_BITS) - 1
    middle = 1 << (trim.RAMP_BITS - 1)
    for code in (0, middle, top):
        column.ramp_full_scale(code)
    (base, per_channel, n_min, n_max), cpu = column_ramp.size_estimate(
        column.folder / "estimate", header, netlist, column.ramp_start, column.ramp, ramp.code)
    column.cpu += cpu
    full_scales = column.full_scales

    moves, places, step, slope = crosstalk(column, otrims, ramp.code, trims[0].lsb, judged.positions)
    # One aggressor's worst move over the count, which the step and slope put at one end of it
    each = max((step + slope * code for code in (trim.TARGET_CODE, 255)), key=abs)
    worst = each * (ESTIMATE_CHANNELS - 1)
    level = column.point(otrims, ramp.code, (0.0,) * CHANNELS)[node(None, "level")]
    column.close()

    print(f"fs_rtrim0_v = {full_scales[0]:.5f}")
    print(f"fs_rtrim8_v = {full_scales[middle]:.5f}")
    print(f"fs_rtrim15_v = {full_scales[top]:.5f}")
    print(f"ramp_level_v = {level:.5f}")
    print(f"base_load_ff = {base * 1e15:.1f}")
    print(f"channel_load_ff = {per_channel * 1e15:.2f}")
    print(f"n_min = {n_min:.2f}")
    print(f"n_max = {n_max:.2f}")
    for c, code in VICTIMS.items():
        print(f"xtalk_{code}_lsb = {moves[c]:.4f}")
        print(f"xtalk_{code}_place = {places[c]:.2f}")
    print(f"xtalk_step_lsb = {step:.5f}")
    print(f"xtalk_slope_lsb = {slope:.7f}")
    print(f"xtalk_{ESTIMATE_CHANNELS - 1}_lsb = {worst:.4f}")
    print(f"n_xtalk = {1 + XTALK_LIMIT / abs(each):.2f}")
    print(f"analog_uw_channel = {judged.analog_uw / CHANNELS:.2f}")
    print(f"column_cpu_s = {column.cpu:.0f}")
    report(f"column bench: {column.runs} runs, {column.cpu:.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
