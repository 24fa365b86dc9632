"""logic bench: kr_ctrl in Icarus around a behavioural channel built from the model, and its reset test."""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

from kilnread import model as channel_model
from kilnread import trim

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "kr_ctrl.sv"
LOGIC_SOURCES = [BENCHES / "tb_kr_ctrl_logic.sv", BENCHES / "kr_channel_stub.sv", RTL]
RESET_SOURCES = [BENCHES / "tb_kr_ctrl_reset.sv", RTL]
VECTOR_FILE = "logic_vectors.txt"
VVP_TROUBLE = re.compile(r"(?m)^.*\b(VVP ERROR|ERROR|FATAL|sorry|XXXX)\b.*$")

COUNTS = channel_model.COUNTS
GAINS = channel_model.GAINS
CLOCK_PS = round(channel_model.CLOCK * 1e12)
TOP_GAIN = GAINS - 1

# Every crossing stays this far from a clock edge (in counts) unless its case aims at an edge
MARGIN = 0.05
# Aimed cases cross 2 ns after the edge that begins their count
EDGE_FRACTION = 0.02
# A start in mid-count lands at least this many counts after a crossing that it must not disturb
CUT_SLACK = 8

EDGE_CODES = (0, 1, 2, 253, 254, 255)
FRAME_CODES = (24, 48, 80, 112, 144, 176, 208, 240)
AIMED_CODES = (1, 2, 100, 254, 255)
OVER_RANGE_VOLTS = 12e-3


class LogicError(RuntimeError):
    """The benches could not be built, did not run, or printed no figure."""


@dataclasses.dataclass
class Conversion:
    name: str
    gain: int
    lit: int
    vdet: float = 0.0
    behaviour: str = "follow"
    then: str = "end"
    at: int = 2
    aimed: bool = False
    beyond: bool = False


@dataclasses.dataclass
class Vector:
    name: str
    gain: int
    lit: int
    code: int
    behaviour: str
    then: str
    at: int
    crossings: tuple

    def line(self):
        times = " ".join(str(time) for time in self.crossings)
        fields = (self.name, self.gain, self.lit, self.code, self.behaviour, self.then, self.at)
        return " ".join(map(str, fields)) + " " + times


class Transfer:
    """The trimmed model at one rtrim and otrim."""

    def __init__(self, model, rtrim, otrim):
        self.model, self.rtrim, self.otrim = model, rtrim, otrim

    def position(self, vdet, gain):
        return self.model.position(vdet, gain, self.rtrim, self.otrim)

    def code(self, vdet, gain):
        return self.model.code(vdet, gain, self.rtrim, self.otrim)

    def threshold(self, code, gain):
        return self.model.threshold(code, gain, self.rtrim, self.otrim)

    def place(self, code, gain, fraction=0.5):
        """Detector voltage whose crossing at this gain comes fraction of a count into count code.

        The search runs between the code's two thresholds, where the position rises with the voltage.
        """
        low, high = self.threshold(code, gain), self.threshold(code + 1, gain)
        # A comparator slower than a clock reaches code 0 only when it trips as the count starts
        if code == 0 and not low < high:
            return low - 1e-6
        if not low < high:
            raise LogicError(f"thresholds of code {code} at gain {gain} do not rise ({low:.6g}, {high:.6g})")
        target = code + fraction
        for _ in range(80):
            middle = 0.5 * (low + high)
            if self.position(middle, gain) < target:
                low = middle
            else:
                high = middle
        if self.code(high, gain) != code:
            raise LogicError(f"no detector voltage gives code {code} at gain {gain} "
                             f"(count {self.position(high, gain):.3f} at {high:.6g} V)")
        return high

    def crossing_ps(self, vdet, gain):
        position = self.position(vdet, gain)
        return -1 if position >= COUNTS else round(position * CLOCK_PS)


def near_edge(position):
    """Whether a crossing lies within MARGIN of a clock edge.

    A crossing at count 0.0 trips as the count starts, a whole clock before the first sample, so it is clear.
    """
    fraction = position - int(position)
    return position != 0 and (fraction < MARGIN or fraction > 1 - MARGIN)


def conversions(transfer):
    """The bench's conversions in the order they run."""
    plan = []
    register = ("dark", "lit")

    # Both ends of the range at every gain
    for gain in range(GAINS):
        for code in EDGE_CODES:
            for lit in (0, 1):
                plan.append(Conversion(f"code{code}_gain{gain}_{register[lit]}", gain, lit,
                                       transfer.place(code, gain)))

    # Frames of one dark and one lit conversion
    for gain in range(GAINS):
        dark = 0.0
        if near_edge(transfer.position(dark, gain)):
            dark = transfer.place(transfer.code(dark, gain), gain)
        for code in FRAME_CODES:
            plan.append(Conversion(f"frame{code}_gain{gain}_dark", gain, 0, dark))
            plan.append(Conversion(f"frame{code}_gain{gain}_lit", gain, 1, transfer.place(code, gain)))

    # Crossings just after a clock edge
    for gain in (0, TOP_GAIN):
        for code in AIMED_CODES:
            plan.append(Conversion(f"edge_after_count{code}_gain{gain}", gain, 1,
                                   transfer.place(code, gain, EDGE_FRACTION), aimed=True))

    # Comparator cases
    below = min(transfer.threshold(0, gain) for gain in range(GAINS)) - 1e-3
    plan += [
        Conversion("high_through_reset_dark", TOP_GAIN, 0, below, "high"),
        Conversion("high_through_reset_lit", 0, 1, below, "high"),
        Conversion("never_fires_dark", TOP_GAIN, 0, 0.0, "never"),
        Conversion("never_fires_lit", 3, 1, 0.0, "never"),
        Conversion("over_range_gain7", TOP_GAIN, 1, OVER_RANGE_VOLTS, beyond=True),
        Conversion("over_range_gain3", 3, 0, 2 * OVER_RANGE_VOLTS, beyond=True),
    ]

    # Back to back, each start one clock after the end of the one before
    plan += [
        Conversion("back_to_back_100", TOP_GAIN, 1, transfer.place(100, TOP_GAIN), at=0),
        Conversion("back_to_back_255", TOP_GAIN, 1, transfer.place(255, TOP_GAIN), at=0),
        Conversion("back_to_back_never", 5, 0, 0.0, "never", at=0),
        Conversion("back_to_back_high", 2, 1, below, "high", at=0),
        Conversion("back_to_back_0", 6, 0, transfer.place(0, 6), at=0),
        Conversion("back_to_back_254", 1, 1, transfer.place(254, 1), at=0),
        Conversion("back_to_back_2", 4, 0, transfer.place(2, 4)),
    ]

    # Starts that cut a conversion short
    plan += [
        Conversion("cut_count60_before_crossing", TOP_GAIN, 1, transfer.place(150, TOP_GAIN), then="count",
                   at=60),
        Conversion("after_cut_count60", TOP_GAIN, 1, transfer.place(150, TOP_GAIN)),
        Conversion("cut_count100_after_crossing", 3, 0, transfer.place(30, 3), then="count", at=100),
        Conversion("after_cut_count100", 3, 0, transfer.place(200, 3)),
        Conversion("cut_count0", 5, 1, transfer.place(40, 5), then="count", at=0),
        Conversion("cut_count1", 5, 1, transfer.place(180, 5), then="count", at=1),
        Conversion("after_two_cuts", 5, 1, transfer.place(90, 5)),
        Conversion("cut_count255_never", 0, 0, 0.0, "never", then="count", at=255),
        Conversion("cut_count255_after_crossing", 0, 0, transfer.place(200, 0), then="count", at=255),
        Conversion("after_cut_count255", 0, 0, transfer.place(253, 0)),
        Conversion("cut_high_count20", 6, 1, below, "high", then="count", at=20),
        Conversion("after_cut_high", 6, 1, transfer.place(128, 6)),
        Conversion("cut_dwell10", 2, 0, transfer.place(70, 2), then="dwell", at=10),
        Conversion("cut_dwell60", 2, 0, transfer.place(71, 2), then="dwell", at=60),
        Conversion("after_dwell_cuts", 2, 0, transfer.place(72, 2)),
        Conversion("cut_flush0_after_crossing", 4, 1, transfer.place(100, 4), then="flush", at=0),
        Conversion("cut_flush1_never", 4, 1, 0.0, "never", then="flush", at=1),
        Conversion("after_flush_cuts", 4, 1, transfer.place(3, 4)),
    ]
    return plan


def latched(conversion, position):
    """Whether the conversion's code is in its register when the next start cuts it short.

    A cut must land well clear of the crossing, so the answer never hangs on the latch's own latency.
    """
    if conversion.then == "dwell":
        return False
    if conversion.behaviour == "never" or position >= COUNTS:
        crossing = None
    elif conversion.behaviour == "high":
        crossing = 0
    else:
        crossing = int(position)
    cut = conversion.at if conversion.then == "count" else COUNTS + conversion.at
    if crossing is not None and crossing + CUT_SLACK <= cut:
        return True
    if crossing is None or crossing > cut:
        return False
    raise LogicError(f"{conversion.name}: the cut at count {cut} lands too near the crossing at count "
                     f"{position:.2f}")


def vectors(transfer):
    """Vector rows with the code that each conversion must leave in its register."""
    registers = [0, 0]
    rows = []
    for conversion in conversions(transfer):
        gain, vdet = conversion.gain, conversion.vdet
        position = transfer.position(vdet, gain)
        code = transfer.code(vdet, gain)
        if conversion.behaviour == "high":
            if position != 0:
                raise LogicError(f"{conversion.name}: the model crosses at count {position:.3f}, so its "
                                 "comparator would not be high through the reset")
            code = 0
        elif conversion.behaviour == "never":
            code = COUNTS - 1
        elif conversion.beyond and position < COUNTS:
            raise LogicError(f"{conversion.name}: the model crosses inside the range (count {position:.3f})")
        elif not conversion.aimed and position < COUNTS and near_edge(position):
            raise LogicError(f"{conversion.name}: the crossing at count {position:.3f} lies near a clock "
                             "edge")

        if conversion.then == "end" or latched(conversion, position):
            registers[conversion.lit] = code
        if conversion.behaviour == "never":
            crossings = (-1,) * GAINS
        else:
            crossings = tuple(transfer.crossing_ps(vdet, one) for one in range(GAINS))
        rows.append(Vector(conversion.name, gain, conversion.lit, registers[conversion.lit],
                           conversion.behaviour, conversion.then, conversion.at, crossings))
    return rows


def write_vectors(rows, path, transfer):
    lines = [f"# kilnread model, trimmed to rtrim {transfer.rtrim} and otrim {transfer.otrim}",
             "# case gain lit code behaviour then at crossing_ps at gains 0 to 7 (-1: none)"]
    lines += [row.line() for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def figures(text, names):
    """{name: int} of the 'name = N' lines of a bench's output; a missing, repeated or garbled one fails."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^\s*{name}\s*=(.*)$", text)
        if len(lines) != 1:
            raise LogicError(f"the bench printed {len(lines)} lines of {name}, not one")
        value = lines[0].strip()
        if not re.fullmatch(r"-?\d+", value):
            raise LogicError(f"{name} has no number: {value!r}")
        found[name] = int(value)
    return found


def simulate(sources, folder, name, arguments=()):
    """Compile the sources with iverilog into folder and run them with vvp; returns vvp's output."""
    folder = Path(folder)
    image = folder / f"{name}.vvp"
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                                  capture_output=True, text=True)
    except FileNotFoundError as error:
        raise LogicError(f"iverilog cannot run: {error}") from error
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {name} (exit {compiled.returncode}): {compiled.stderr.strip()}")

    try:
        run = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True,
                             cwd=folder)
    except FileNotFoundError as error:
        raise LogicError(f"vvp cannot run: {error}") from error
    output = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(output)
    if run.returncode != 0:
        raise LogicError(f"vvp failed on {name} (exit {run.returncode}): {output.strip()[-2000:]}")
    # vvp goes on after some runtime errors, which would leave the figures unfounded
    if trouble := VVP_TROUBLE.search(output):
        raise LogicError(f"vvp reported trouble on {name}: {trouble.group(0).strip()}")
    return output


def run_logic(vector_path, folder, expected_rows):
    """The self-checking bench on one vector file; returns errors and checks."""
    output = simulate(LOGIC_SOURCES, folder, "tb_kr_ctrl_logic", [f"+vectors={Path(vector_path).resolve()}"])
    result = figures(output, ("vectors", "errors", "checks"))
    if result["vectors"] != expected_rows:
        raise LogicError(f"the bench read {result['vectors']} vector rows of {expected_rows}")
    return result


def run_reset(folder):
    result = figures(simulate(RESET_SOURCES, folder, "tb_kr_ctrl_reset"), ("sampled_bits", "unknown_outputs"))
    if result["sampled_bits"] <= 0:
        raise LogicError("the reset test sampled no output")
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("logic: give an output folder or run through signoff, which sets SIGNOFF_DIR")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        model = channel_model.nominal()
        trimmed = trim.trim(model)
        transfer = Transfer(model, trimmed.rtrim, trimmed.otrim)
        rows = vectors(transfer)
        path = folder / VECTOR_FILE
        write_vectors(rows, path, transfer)
        logic = run_logic(path, folder, len(rows))
        reset = run_reset(folder)
    except (LogicError, trim.TrimRangeError) as error:
        print(f"logic: {error}", file=sys.stderr)
        raise SystemExit(1) from error

    print(f"vectors = {logic['vectors']}")
    print(f"errors = {logic['errors']}")
    print(f"checks = {logic['checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    main()
