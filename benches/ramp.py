"""ramp bench: rtrim search on kr_bias and kr_ramp, the trim range and the bow at the trimmed code."""

import os
import sys
from pathlib import Path

from kilnread.ramp import RTRIM_BITS, RampSession, trim_full_scale


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    session = RampSession(workdir / "ramp", header, netlist)
    results = session.results

    def measure(code):
        return session.full_scale(code)[0]

    code, full_scale, reached = trim_full_scale(measure)

    # ends and step of the trim range
    top = (1 << RTRIM_BITS) - 1
    middle = 1 << (RTRIM_BITS - 1)
    for end in (0, middle, top):
        measure(end)
    nominal = results[middle][0]
    step = (results[top][0] - results[0][0]) / top / nominal

    print(f"fs_v = {full_scale:.5f}")
    print(f"rtrim_code = {code}")
    print(f"rtrim_in_range = {int(reached)}")
    print(f"fs_rtrim0_v = {results[0][0]:.5f}")
    print(f"fs_rtrim8_v = {nominal:.5f}")
    print(f"fs_rtrim15_v = {results[top][0]:.5f}")
    print(f"trim_step_pct = {100 * step:.4f}")
    print(f"range_down_pct = {100 * (1 - results[0][0] / nominal):.3f}")
    print(f"range_up_pct = {100 * (results[top][0] / nominal - 1):.3f}")
    print(f"bow = {results[code][1]:.5f}")
    session.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
