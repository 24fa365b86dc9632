"""logic bench: kr_ctrl in Icarus around behavioural channels built from the model, and its reset test."""

import dataclasses
import itertools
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

# The column of the specification's transistor runs
COLUMN = 4

EDGE_CODES = (0, 1, 2, 253, 254, 255)
FRAME_CODES = (24, 48, 80, 112, 144, 176, 208, 240)
AIMED_CODES = (1, 2, 100, 254, 255)
OVER_RANGE_VOLTS = 12e-3
SAME_CLOCK_CODES = (1, 100, 255)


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


def column_codes(channels, low, high):
    """One code for each channel, spread from low to high."""
    if channels == 1:
        return (low,)
    return tuple(low + (high - low) * channel // (channels - 1) for channel in range(channels))


def column_conversions(transfer, channels=COLUMN):
    """The column's own conversions, each a tuple of one Conversion for every channel."""
    plan = []
    register = ("dark", "lit")
    below = min(transfer.threshold(0, gain) for gain in range(GAINS)) - 1e-3

    def spread(name, gain, lit, codes, **options):
        return tuple(Conversion(name, gain, lit, transfer.place(code, gain), **options) for code in codes)

    # Every channel crossing in the same count, each at its own place inside it
    for gain in (0, TOP_GAIN):
        plan.append(tuple(Conversion(f"same_clock_code0_gain{gain}", gain, 0, transfer.place(0, gain))
                          for _ in range(channels)))
        for code in SAME_CLOCK_CODES:
            plan.append(tuple(Conversion(f"same_clock_code{code}_gain{gain}", gain, 1,
                                         transfer.place(code, gain, (channel + 1) / (channels + 1)))
                              for channel in range(channels)))
        plan.append(tuple(Conversion(f"same_clock_edge_after_count100_gain{gain}", gain, 0,
                                     transfer.place(100, gain, EDGE_FRACTION), aimed=True)
                          for _ in range(channels)))

    # Crossings in every order, far apart at 43 dB and on adjacent clocks at 36 dB
    for gain, codes in ((TOP_GAIN, column_codes(channels, 30, 240)), (0, column_codes(channels, 128, 131))):
        for number, order in enumerate(itertools.permutations(range(channels))):
            lit = number % 2
            name = f"order_{''.join(map(str, order))}_gain{gain}_{register[lit]}"
            plan.append(spread(name, gain, lit, [codes[rank] for rank in order]))

    # One comparator high through the dwell, or never firing, or over range, beside channels that cross
    others = column_codes(channels, 20, 235)
    for channel in range(channels):
        lit = channel % 2
        crossing = list(spread(f"high_channel{channel}_{register[lit]}", TOP_GAIN, lit, others))
        crossing[channel] = Conversion(crossing[channel].name, TOP_GAIN, lit, below, "high")
        plan.append(tuple(crossing))

        crossing = list(spread(f"never_channel{channel}_{register[lit]}", 3, lit, others))
        crossing[channel] = Conversion(crossing[channel].name, 3, lit, 0.0, "never")
        plan.append(tuple(crossing))

        crossing = list(spread(f"over_range_channel{channel}_{register[1 - lit]}", TOP_GAIN, 1 - lit, others))
        crossing[channel] = Conversion(crossing[channel].name, TOP_GAIN, 1 - lit, OVER_RANGE_VOLTS, beyond=True)
        plan.append(tuple(crossing))

    # High, never and crossing channels together, back to back
    mixed = [("high", below), ("never", 0.0)]
    for number, gain in enumerate((2, 5, TOP_GAIN)):
        name = f"mixed_back_to_back_{number}"
        lit = number % 2
        crossing = list(spread(name, gain, lit, column_codes(channels, 60, 250), at=0))
        for channel, (behaviour, vdet) in zip(range(number % channels, channels), mixed):
            crossing[channel] = Conversion(name, gain, lit, vdet, behaviour, at=0)
        plan.append(tuple(crossing))

    # Starts that cut a conversion short after some channels have latched and before the others
    plan += [
        spread("column_cut_count100", TOP_GAIN, 1, column_codes(channels, 30, 200), then="count", at=100),
        spread("column_after_cut_count100", TOP_GAIN, 1, column_codes(channels, 210, 50)),
        spread("column_cut_dwell40", 4, 0, column_codes(channels, 10, 250), then="dwell", at=40),
        spread("column_after_cut_dwell40", 4, 0, column_codes(channels, 5, 90)),
    ]
    cut = list(spread("column_cut_flush1", 6, 0, column_codes(channels, 40, 250), then="flush", at=1))
    cut[-1] = Conversion("column_cut_flush1", 6, 0, 0.0, "never", then="flush", at=1)
    plan += [tuple(cut), spread("column_after_cut_flush1", 6, 0, column_codes(channels, 7, 77))]
    return plan


def plan_of(transfer, channels=1):
    """The bench's conversions at this many channels, each a tuple of one Conversion for every channel.

    Every conversion of the single channel runs on all channels at once, and a column adds its own.
    """
    plan = [(conversion,) * channels for conversion in conversions(transfer)]
    if channels > 1:
        plan += column_conversions(transfer, channels)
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


def expected_code(conversion, transfer):
    """The code that the conversion writes, and its crossing in counts; refuses a case that misses its aim."""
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
    return code, position


def vectors(transfer, channels=1):
    """Vector rows with the code that each conversion must leave in each channel's register.

    A conversion takes one row for each channel, in channel order.
    """
    registers = [[0, 0] for _ in range(channels)]
    rows = []
    for column in plan_of(transfer, channels):
        if len(column) != channels:
            raise LogicError(f"{column[0].name}: {len(column)} channels in a column of {channels}")
        for channel, conversion in enumerate(column):
            first = column[0]
            shared = (conversion.name, conversion.gain, conversion.lit, conversion.then, conversion.at)
            if shared != (first.name, first.gain, first.lit, first.then, first.at):
                raise LogicError(f"{first.name}: channel {channel} differs in its shared settings")
            code, position = expected_code(conversion, transfer)
            if conversion.then == "end" or latched(conversion, position):
                registers[channel][conversion.lit] = code
            if conversion.behaviour == "never":
                crossings = (-1,) * GAINS
            else:
                crossings = tuple(transfer.crossing_ps(conversion.vdet, one) for one in range(GAINS))
            rows.append(Vector(conversion.name, conversion.gain, conversion.lit,
                               registers[channel][conversion.lit], conversion.behaviour, conversion.then,
                               conversion.at, crossings))
    return rows


def write_vectors(rows, path, transfer, channels=1):
    lines = [f"# kilnread model, trimmed to rtrim {transfer.rtrim} and otrim {transfer.otrim}, "
             f"{channels} channel{'s' if channels > 1 else ''}, one row each in channel order",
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


def simulate(sources, folder, name, arguments=(), parameters=None):
    """Compile the sources with iverilog into folder and run them with vvp; returns vvp's output.

    parameters maps a top-level parameter (module.NAME) to its value.
    """
    folder = Path(folder)
    image = folder / f"{name}.vvp"
    overrides = [f"-P{key}={value}" for key, value in (parameters or {}).items()]
    try:
        compiled = subprocess.run(["iverilog", "-g2012", *overrides, "-o", str(image), *map(str, sources)],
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


def run_name(top, channels):
    return top if channels == 1 else f"{top}_c{channels}"


def run_logic(vector_path, folder, expected_rows, channels=1):
    """The self-checking bench on one vector file; returns vectors (rows read), errors and checks."""
    name = run_name("tb_kr_ctrl_logic", channels)
    output = simulate(LOGIC_SOURCES, folder, name, [f"+vectors={Path(vector_path).resolve()}"],
                      {"tb_kr_ctrl_logic.CHANNELS": channels})
    result = figures(output, ("vectors", "errors", "checks", "channels"))
    if result.pop("channels") != channels:
        raise LogicError(f"{name} ran with another number of channels than {channels}")
    if result["vectors"] != expected_rows:
        raise LogicError(f"the bench read {result['vectors']} vector rows of {expected_rows}")
    return result


def run_reset(folder, channels=1):
    name = run_name("tb_kr_ctrl_reset", channels)
    output = simulate(RESET_SOURCES, folder, name, parameters={"tb_kr_ctrl_reset.CHANNELS": channels})
    result = figures(output, ("sampled_bits", "unknown_outputs", "channels"))
    if result.pop("channels") != channels:
        raise LogicError(f"{name} ran with another number of channels than {channels}")
    if result["sampled_bits"] <= 0:
        raise LogicError("the reset test sampled no output")
    return result


def run_all(transfer, folder):
    """Both benches for the single channel and for the column; returns {channels: (logic, reset)}."""
    results = {}
    for channels in (1, COLUMN):
        rows = vectors(transfer, channels)
        path = Path(folder) / f"{run_name('logic_vectors', channels)}.txt"
        write_vectors(rows, path, transfer, channels)
        results[channels] = (run_logic(path, folder, len(rows), channels), run_reset(folder, channels))
    return results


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
        results = run_all(transfer, folder)
    except (LogicError, trim.TrimRangeError) as error:
        print(f"logic: {error}", file=sys.stderr)
        raise SystemExit(1) from error

    # The figures add the single channel and the column
    column = results[COLUMN][0]
    for name in ("vectors", "errors", "checks"):
        print(f"{name} = {sum(logic[name] for logic, _ in results.values())}")
    print(f"unknown_outputs = {sum(reset['unknown_outputs'] for _, reset in results.values())}")
    print(f"column_errors = {column['errors']}")
    print(f"column_checks = {column['checks']}")


if __name__ == "__main__":
    main()
