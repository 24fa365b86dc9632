"""backtoback bench: conversions right after another one, against the same conversion from its operating point."""

import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches.frame import LIT_VOLTS
from kilnread import spice
from kilnread.conversion import CLOCK, WAVEFORM_DATA, simulate
from kilnread.ramp import read_waveforms
from kilnread.static import SEL_43DB

LSB_VOLTS = 1.0 / 256
OTRIM = 64
RTRIM = 8
WORKERS = 4
# The restart comes well before the lit crossing (about code 130), so the cut conversion never latches.
RESTART_COUNT = 96

# name: detector volts, lit flags, restart count
RUNS = {
    "single_dark": (0.0, (False,), None),
    "single_lit": (LIT_VOLTS, (True,), None),
    "pair_dark": (0.0, (False, True), None),
    "pair_lit": (LIT_VOLTS, (False, True), None),
    "restart_lit": (LIT_VOLTS, (True,), RESTART_COUNT),
}


def differences(codes):
    """Each code of a pair or restart run less the single conversion of the same input."""
    single = {0.0: codes["single_dark"][0], LIT_VOLTS: codes["single_lit"][0]}
    found = {}
    for name, (vdet, _, _) in RUNS.items():
        if name.startswith("single"):
            continue
        for index, code in enumerate(codes[name], 1):
            found[f"{name}{index}" if len(codes[name]) > 1 else name] = code - single[vdet]
    return found


def aout_residue(result, lsb):
    """aout's distance from its static operating point when the second count of a pair starts, in LSB; the
    clocks from the first conversion's reset until aout last stood outside 0.25 LSB of it; and the clocks
    for which ramp_rst was high before the second count."""
    if len(result.count_starts) != 2:
        raise ValueError("a pair run has two count starts")
    time, (ramp_rst, _, supply, _, aout) = read_waveforms(result.folder / WAVEFORM_DATA, 5, result.latch_times[-1])
    begin = result.count_starts[1]
    high = (ramp_rst > supply / 2) & (time < begin)
    reset = time[np.flatnonzero(~high[:-1] & high[1:])[-1] + 1]
    error = aout - result.static_aout
    residue = np.interp(begin, time, error) / lsb
    outside = (time >= reset) & (time <= begin) & (np.abs(error) > 0.25 * lsb)
    recovery = (time[outside][-1] - reset) / CLOCK if outside.any() else 0.0
    return residue, recovery, (begin - reset) / CLOCK


def worst(found):
    """The difference of largest magnitude, with its sign."""
    if not found:
        raise ValueError("no differences to judge")
    return max(found.values(), key=abs)


def convert(folder, header, netlist, name):
    """One run of RUNS. Each keeps kr_ctrl's own dwell, because aout's recovery after the reset of a
    conversion is what these runs judge."""
    vdet, lits, restart = RUNS[name]
    return simulate(folder / name, header=header, netlist=netlist, vdet=vdet, gain=SEL_43DB, otrim=OTRIM,
                    rtrim=RTRIM, lits=lits, restart=restart, product_dwell=True)


def main():
    header, netlist, folder = spice.environment()
    start = time.monotonic()

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(RUNS, pool.map(lambda name: convert(folder, header, netlist, name), RUNS)))
    codes = {name: result.codes for name, result in results.items()}

    for name, found in codes.items():
        for index, code in enumerate(found, 1):
            print(f"{name}{index}_code = {code}")
    found = differences(codes)
    for name, difference in found.items():
        print(f"{name}_diff_codes = {difference}")
    print(f"worst_diff_codes = {worst(found)}")
    for name in ("pair_dark", "pair_lit"):
        result = results[name]
        residue, recovery, held = aout_residue(result, LSB_VOLTS)
        print(f"{name}_reset_clocks = {held:.1f}")
        print(f"{name}_aout_residue_lsb = {residue:.3f}")
        print(f"{name}_aout_recovery_clocks = {recovery:.0f}")
    print(f"backtoback_wall_s = {time.monotonic() - start:.0f}")


if __name__ == "__main__":
    main()
