"""power bench: analog supply power over a dark conversion at 43 dB, with the trims at mid-scale."""

import sys

from kilnread import conversion, spice


def main():
    header, netlist, folder = spice.environment()
    # The transient starts at the checked static point and runs the short dwell and the whole count, about
    # 28 us, so the comparator spends most of it high, as in a dark conversion of the product.
    result = conversion.simulate(folder / "power", header=header, netlist=netlist, name="power",
                                 supply_power=True)
    print(f"dark_code = {result.code}")
    print(f"analog_uw = {result.analog_uw:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
