"""sweep bench: one trim, then three detector levels at each of the eight gains."""

import time
from concurrent.futures import ThreadPoolExecutor

from kilnread import spice, trim
from kilnread.channel import TransistorChannel
from kilnread.static import StaticSession, warm_start

LEVELS = (0.4e-3, 1.4e-3, 2.6e-3)
GAINS = range(8)
# signoff/kilnread.toml starts this bench late among its long ones: on 8 cores it began 546 s into the
# spec check and, four conversions at a time, ended it at 1088 s. It runs eight at a time.
WORKERS = 8


def reversals(codes):
    """Pairs that fail to rise: along the levels at each gain, and along the gains at each level."""
    count = 0
    for gain in GAINS:
        count += sum(codes[gain, low] >= codes[gain, high] for low, high in zip(LEVELS, LEVELS[1:]))
    for level in LEVELS:
        count += sum(codes[low, level] >= codes[high, level] for low, high in zip(GAINS, GAINS[1:]))
    return count


def main():
    header, netlist, folder = spice.environment()
    start = time.monotonic()
    trimmed = TransistorChannel(folder, header, netlist)
    result = trim.trim(trimmed)

    # The 24 static points in one process, which starts them from the trimmed dark point
    dark = warm_start(trimmed.point(result.otrim, result.rtrim))
    trimmed.close()
    session = StaticSession(folder / "points", header, netlist, otrim=result.otrim, rtrim=result.rtrim,
                            guess=dark, name="session_points")
    points = {(gain, level): session.point(gain=gain, otrim=result.otrim, rtrim=result.rtrim, vdet=level,
                                           name=f"settled_g{gain}_{level * 1e3:.1f}mv")[0]
              for gain in GAINS for level in LEVELS}
    session.close()

    def convert(setting):
        gain, level = setting
        channel = TransistorChannel(folder / f"g{gain}_{level * 1e3:.1f}mv", header, netlist, sel=gain)
        channel.points[result.otrim, result.rtrim, level] = points[setting]
        return setting, channel.convert(result.otrim, result.rtrim, level, "conversion").code

    with ThreadPoolExecutor(WORKERS) as pool:
        codes = dict(pool.map(convert, [(gain, level) for gain in GAINS for level in LEVELS]))
    for (gain, level), code in sorted(codes.items()):
        print(f"code_g{gain}_{round(level * 1e4)} = {code}")
    print(f"reversals = {reversals(codes)}")
    print(f"sweep_wall_s = {time.monotonic() - start:.0f}")


if __name__ == "__main__":
    main()
