"""kr_ctrl_cosim for a column of four channels in Icarus, read by its documented pin order
(tests/rtl/tb_kr_ctrl_cosim_column.sv)."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "rtl" / "tb_kr_ctrl_cosim_column.sv", ROOT / "rtl" / "kr_ctrl_cosim.sv",
           ROOT / "rtl" / "kr_ctrl.sv"]
CHANNELS = 4
NEVER, HIGH = -1, -2

# The bench's crossings, one a channel, for conversions 1 to 4. Conversion 3 is lit and cut short in
# count 100 by conversion 4, and every other conversion runs to its end.
PLAN = {
    1: (150, 30, 200, HIGH),
    2: (10, 220, 77, NEVER),
    3: (20, 60, 150, 80),
    4: (5, 250, HIGH, 120),
}
LIT = {1: False, 2: True, 3: True, 4: False}
GAIN = {1: 5, 2: 5, 3: 2, 4: 2}
LAST = {2, 4}
END_CLOCK = 258


def code(crossing):
    return {NEVER: 255, HIGH: 0}.get(crossing, crossing)


def latch_clock(crossing):
    """Clock after the fall of ramp_rst where latched shows: three after the crossing's count, the end for
    a comparator that never fires, and the end of count 0 for one already high."""
    return {NEVER: END_CLOCK, HIGH: 1}.get(crossing, crossing + 3)


def expected_events():
    events = set()
    for number in (1, 2, 4):
        latches = [latch_clock(crossing) for crossing in PLAN[number]]
        events |= {(number, f"latched{channel}", clock) for channel, clock in enumerate(latches)}
        events.add((number, "ended", END_CLOCK))
        if LIT[number]:
            events.add((number, "done", END_CLOCK))
        # A further start comes on the end clock and clears a latch made there before it shows late
        if number in LAST or max(latches) < END_CLOCK:
            events.add((number, "latched_late", max(latches) + 3))
        if number in LAST:
            events.add((number, "finished", END_CLOCK))
            events.add((number, "last_latched_late", max(latches) + 3))
    return events


def expected_codes():
    """Dark and lit code of each channel as each conversion ends; the bench resets before conversion 3."""
    codes = {}
    registers = None
    for number in PLAN:
        if number in (1, 3):
            registers = [[0, 0] for _ in range(CHANNELS)]
        cut = number == 3
        for channel, crossing in enumerate(PLAN[number]):
            if not cut or (crossing >= 0 and crossing + 3 < 100):
                registers[channel][LIT[number]] = code(crossing)
        if not cut:
            codes[number] = [tuple(pair) for pair in registers]
    return codes


@pytest.fixture(scope="module")
def output(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the column wrapper bench cannot run")
    work = tmp_path_factory.mktemp("kr_ctrl_cosim_column")
    image = work / "tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120, cwd=work)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_vector_widths(output):
    assert re.search(r"(?m)^pins_in (\d+) pins_out (\d+)$", output).groups() == (str(21 + CHANNELS),
                                                                                 str(14 + 17 * CHANNELS))


def test_sel_pins_follow_the_gain(output):
    found = {int(number): int(sel) for number, sel in re.findall(r"(?m)^conversion (\d+) sel (-?\d+)$", output)}
    assert found == GAIN


def test_codes_sit_on_each_channel_s_pins(output):
    found = {}
    for number, channel, dark, lit in re.findall(r"(?m)^conversion (\d+) channel (\d+) codes (\d+) (\d+)$",
                                                 output):
        found.setdefault(int(number), [None] * CHANNELS)[int(channel)] = (int(dark), int(lit))
    assert found == expected_codes(), output


def test_markers_rise_on_their_pins_at_their_clocks(output):
    found = {(int(number), name, int(clock))
             for number, name, clock in re.findall(r"(?m)^conversion (\d+) (\w+) rises at clock (\d+)$", output)}
    assert found == expected_events(), sorted(found ^ expected_events())
