"""drift bench: trim at 27 C, then dark conversions at 0, 27 and 85 C with the same trim."""

import re
from pathlib import Path

from kilnread import spice, trim
from kilnread.channel import TransistorChannel


def header_at(header, folder, temp):
    """A copy of the corner's header at another temperature."""
    text = Path(header).read_text()
    if not re.search(r"(?m)^\.temp\s", text):
        raise spice.SimulationError(f"{header} sets no temperature")
    path = Path(folder) / f"header_{temp}C.spice"
    path.write_text(re.sub(r"(?m)^\.temp\s.*$", f".temp {temp}", text))
    return path


def main():
    header, netlist, folder = spice.environment()
    trimmed = TransistorChannel(folder, header, netlist)
    result = trim.trim(trimmed)
    trimmed.close()
    codes = {}
    for temp in (0, 27, 85):
        channel = TransistorChannel(folder / f"t{temp}", header_at(header, folder, temp), netlist)
        codes[temp] = channel.convert(result.otrim, result.rtrim, 0.0, f"dark_{temp}C").code
        print(f"code_{temp}c = {codes[temp]}")
    print(f"cold_codes = {codes[0] - codes[27]}")
    print(f"hot_codes = {codes[85] - codes[27]}")


if __name__ == "__main__":
    main()
