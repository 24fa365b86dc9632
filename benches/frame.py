"""frame bench: trim, then an untrimmed, a dark, a lit and an over-range conversion at 43 dB."""

import os
from concurrent.futures import ProcessPoolExecutor

from kilnread import fit, trim
from kilnread.spice import SimulationError
from kilnread.channel import TransistorChannel

LIT_VOLTS = 3.10e-3
# Far beyond full scale at 43 dB, so the OTA sits at the top of its swing
OVER_VOLTS = 12e-3
JOBS = int(os.environ.get("KILNREAD_JOBS", min(4, os.cpu_count() or 1)))


def convert(job):
    """One conversion in a process of its own, so that its CPU time is its own."""
    folder, header, netlist, points, rtrim, otrim, vdet, name = job
    channel = TransistorChannel(folder, header, netlist)
    channel.points = points
    if vdet == 0:
        return channel.dark(rtrim, otrim)
    return channel.convert(otrim, rtrim, vdet, name)


def conversions(channel, wanted):
    """{name: Result} for (rtrim, otrim, vdet) each. Each setting runs once, side by side with the others,
    and dark ones that the trim already ran are not run again."""
    settings = {setting: name for name, setting in wanted.items()}
    todo = [setting for setting in settings if not (setting[2] == 0 and setting[:2] in channel.darks)]
    # Their static points come from the channel's own process of static points, before the conversions
    for rtrim, otrim, vdet in todo:
        channel.point(otrim, rtrim, vdet)
    jobs = {setting: (channel.folder, channel.header, channel.netlist, channel.points, *setting, settings[setting])
            for setting in todo}
    done = {}
    if jobs:
        with ProcessPoolExecutor(max_workers=max(1, min(JOBS, len(jobs)))) as pool:
            done = dict(zip(jobs, pool.map(convert, jobs.values())))
    return {name: done[setting] if setting in done else channel.darks[setting[:2]]
            for name, setting in wanted.items()}


def main():
    channel = TransistorChannel()
    result = trim.trim(channel)
    offset, delay, static = channel.comparator_figures()
    levels = {code: channel.dark_level(result.rtrim, code) for code in (0, 64, 127)}

    found = conversions(channel, {"untrimmed": (8, 64, 0.0), "dark": (result.rtrim, result.otrim, 0.0),
                                  "lit": (result.rtrim, result.otrim, LIT_VOLTS),
                                  "overrange": (result.rtrim, result.otrim, OVER_VOLTS)})
    channel.close()
    untrimmed, dark, lit, over = (found[name] for name in ("untrimmed", "dark", "lit", "overrange"))

    if dark.level_shift is None:
        raise SimulationError(f"the trimmed dark conversion crossed at count {dark.position:.2f}, "
                              "before any level shift could be measured")
    print(f"dark_code = {dark.code}")
    print(f"untrimmed_code = {untrimmed.code}")
    print(f"lit_code = {lit.code}")
    print(f"lit_rise_codes = {lit.code - dark.code}")
    print(f"overrange_code = {over.code}")
    print(f"level_shift_lsb = {dark.level_shift / result.lsb:.4f}")
    print(f"dark_error_lsb = {trim.position_error(dark.position):.4f}")
    print(f"search_error_lsb = {result.error_lsb:.4f}")
    print(f"cmp_effective_offset_mv = {offset * 1e3:.4f}")
    print(f"cmp_delay_ns = {delay * 1e9:.2f}")
    print(f"cmp_static_offset_mv = {static * 1e3:.4f}")
    print(f"cmp_lag_ns = {fit.comparator_delay(offset, static) * 1e9:.2f}")
    for code, level in levels.items():
        print(f"dark_level_otrim{code}_lsb = {level / result.lsb:.3f}")
    print(f"rtrim_code = {result.rtrim}")
    print(f"otrim_code = {result.otrim}")
    print(f"conversion_cpu_s = {dark.cpu_seconds:.1f}")


if __name__ == "__main__":
    main()
