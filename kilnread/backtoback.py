"""backtoback bench: conversions right after another one, against the same conversion from its operating point."""

import time
from concurrent.futures import ThreadPoolExecutor

from . import spice
from .channel import SEL_43DB
from .conversion import simulate
from .frame import LIT_VOLTS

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


def worst(found):
    """The difference of largest magnitude, with its sign."""
    if not found:
        raise ValueError("no differences to judge")
    return max(found.values(), key=abs)


def main():
    header, netlist, folder = spice.environment()
    start = time.monotonic()

    def convert(item):
        name, (vdet, lits, restart) = item
        result = simulate(folder / name, header=header, netlist=netlist, vdet=vdet, gain=SEL_43DB,
                          otrim=OTRIM, rtrim=RTRIM, lits=lits, restart=restart)
        return name, result.codes

    with ThreadPoolExecutor(WORKERS) as pool:
        codes = dict(pool.map(convert, RUNS.items()))

    for name, found in codes.items():
        for index, code in enumerate(found, 1):
            print(f"{name}{index}_code = {code}")
    found = differences(codes)
    for name, difference in found.items():
        print(f"{name}_diff_codes = {difference}")
    print(f"worst_diff_codes = {worst(found)}")
    print(f"backtoback_wall_s = {time.monotonic() - start:.0f}")


if __name__ == "__main__":
    main()
