"""frame bench: trim, then an untrimmed, a dark, a lit and an over-range conversion at 43 dB."""

from . import trim
from .spice import SimulationError
from .channel import TransistorChannel

LIT_VOLTS = 3.10e-3
# Far beyond full scale at 43 dB, so the OTA sits at the top of its swing
OVER_VOLTS = 12e-3


def main():
    channel = TransistorChannel()
    result = trim.trim(channel)
    offset, delay, static = channel.comparator_figures()
    levels = {code: channel.dark_level(result.rtrim, code) for code in (0, 64, 127)}

    untrimmed = channel.dark(8, 64)
    dark = channel.dark(result.rtrim, result.otrim)
    lit = channel.convert(result.otrim, result.rtrim, LIT_VOLTS, "lit")
    over = channel.convert(result.otrim, result.rtrim, OVER_VOLTS, "overrange")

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
    print(f"cmp_offset_mv = {offset * 1e3:.4f}")
    print(f"cmp_delay_ns = {delay * 1e9:.2f}")
    print(f"cmp_static_offset_mv = {static * 1e3:.4f}")
    for code, level in levels.items():
        print(f"dark_level_otrim{code}_lsb = {level / result.lsb:.3f}")
    print(f"rtrim_code = {result.rtrim}")
    print(f"otrim_code = {result.otrim}")
    print(f"conversion_cpu_s = {dark.cpu_seconds:.1f}")


if __name__ == "__main__":
    main()
