import re
import threading
import types

import pytest

from kilnread import column, conversion, spice, static, trim

COSIM = spice.ROOT / "rtl" / "kr_ctrl_cosim.sv"


# Paths of the column's nets

def subcircuit(cell):
    """The ports of a cell in circuits/, its instances {instance: (nodes, cell)} and every node in it."""
    text = re.sub(r"\n\+", " ", (spice.ROOT / "circuits" / f"{cell}.spice").read_text().lower())
    header = re.search(rf"(?m)^\.subckt\s+{cell}\s+(.*)$", text)
    ports = header[1].split()
    placed, nodes = {}, set(ports)
    for line in text[header.end():].partition(".ends")[0].splitlines():
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("x"):
            placed[words[0]] = (words[1:-1], words[-1])
            nodes.update(words[1:-1])
        else:
            nodes.update(words[1:])
    return ports, placed, nodes


def resolves(path):
    """Whether a node path of a column deck names a net in the column's circuits."""
    instance, *inner, net = path.split(".")
    assert instance == "xdut"
    cell = "kilnread_column"
    for name in inner:
        _, placed, _ = subcircuit(cell)
        if name not in placed:
            return False
        cell = placed[name][1]
    return net in subcircuit(cell)[2]


def test_a_net_inside_a_channel_is_under_its_instance():
    assert column.node(2, "aout") == "xdut.xch2.aout"
    assert column.node(2, "pre_sig") == "xdut.xch2.pre_sig"
    assert column.node(2, "xnet.nst1") == "xdut.xch2.xnet.nst1"
    assert column.node(0, "cmp_a") == "xdut.xch0.cmp_a"


def test_a_channel_has_its_own_bias_lines_on_the_column():
    assert [column.node(1, net) for net in ("level", "vbn", "vbnc")] == ["xdut.level1", "xdut.vbn1", "xdut.vbnc1"]
    _, placed, _ = subcircuit("kilnread_column")
    channel_ports, _, _ = subcircuit("kr_channel")
    for channel in range(column.CHANNELS):
        nodes = dict(zip(channel_ports, placed[f"xch{channel}"][0]))
        for net in column.OWN_LINES:
            assert column.node(channel, net) == f"xdut.{nodes[net]}"


def test_the_ramp_and_its_own_bias_are_on_the_column():
    assert column.node(None, "ramp") == "xdut.ramp"
    assert column.node(None, "level") == "xdut.level"
    assert column.node(None, "vbn") == "xdut.vbn"
    assert column.node(3, "ramp") == "xdut.ramp"


def test_every_node_of_the_column_decks_is_in_the_circuits():
    names = [column.node(None, "ramp"), column.node(None, "level")]
    names += [column.node(channel, net) for channel in range(column.CHANNELS)
              for net in [*static.START_GUESS, "level", "vbn", "vbnc", "aout"]]
    names += [line.split()[1] for line in column.wires()[1:]]
    assert [name for name in names if not resolves(name)] == []
    assert not resolves("xdut.xch2.nowhere") and not resolves("xdut.xch4.aout")


# Pin order of kr_ctrl_cosim

def header(section):
    """{"pins_in": text, "pins_out": text} of one section of the comment at the top of kr_ctrl_cosim."""
    top = COSIM.read_text().partition("\nmodule ")[0]
    text = " ".join(line[2:].strip() for line in top.splitlines() if line.startswith("//"))
    start = {"single": "The single channel (C = 1) has:", "column": "A column (C channels) has:"}[section]
    end = {"single": "A column", "column": "The Icarus shim"}[section]
    body = text.partition(start)[2].partition(end)[0]
    inputs, _, outputs = body.partition("pins_in:")[2].partition("pins_out:")
    return {"pins_in": inputs.strip(), "pins_out": outputs.strip()}


def evaluate(expression, channels, k=0):
    expression = re.sub(r"(\d)([Ck])", r"\1*\2", expression)
    return eval(expression, {"__builtins__": {}}, {"C": channels, "k": k})


# Names in the decks for the comment's descriptions of pins
PHRASES = {"further starts": "further", "lit of starts 2 to 4": "lit_after", "restart count": "restart_count",
           "latched three clocks ago": "latched_late", "every channel latched three clocks ago": "latched_late",
           "last conversion latched three clocks ago": "last_latched_late"}
CHANNEL_BITS = re.compile(r"then 16 bits for each channel k from (\S+), code_dark\[k\]\[0\.\.7\] and then "
                          r"code_lit\[k\]\[0\.\.7\]")


def pins(text, channels):
    """The pin names in their order from one of the comment's pin lists."""
    found = {}
    text = re.sub(r"\s*\([^)]*\)", "", text)

    # Each channel's codes, which the comment gives once for every k
    if match := CHANNEL_BITS.search(text):
        for k in range(channels):
            first = evaluate(match[1], channels, k)
            found |= {first + bit: f"code_dark{k}_{bit}" for bit in range(8)}
            found |= {first + 8 + bit: f"code_lit{k}_{bit}" for bit in range(8)}
        text = text.replace(match[0], "")

    for entry in filter(None, (entry.strip() for entry in text.split(","))):
        place, description = entry.split(" ", 1)
        first, _, last = place.partition("..")
        first = evaluate(first, channels)
        last = evaluate(last, channels) if last else first
        words = re.fullmatch(r"([\w ]+?)(?:\[0\.\.(\S+)\])?", description)
        name = PHRASES.get(words[1], words[1])
        if words[2]:
            assert evaluate(words[2], channels) == last - first, entry
        names = [name] if first == last and not words[2] else [f"{name}{bit}" for bit in range(last - first + 1)]
        found |= dict(zip(range(first, last + 1), names))
    assert sorted(found) == list(range(len(found)))
    return [found[place] for place in range(len(found))]


def ternary(expression):
    """A SystemVerilog expression with ?: written in Python."""
    if "?" not in expression:
        return expression
    condition, _, rest = expression.partition("?")
    chosen, _, other = rest.partition(":")
    return f"(({ternary(chosen)}) if ({condition}) else ({ternary(other)}))"


def localparams(channels):
    values = {"CHANNELS": channels}
    text = COSIM.read_text()
    for name, expression in re.findall(r"(?m)^\s*localparam int (\w+) = ([^,;\n]+?)[,;]?\s*$", text):
        values[name] = eval(ternary(expression), {"__builtins__": {}}, dict(values))
    width = re.search(r"input\s+logic\s+\[0:([^\]]+)\]\s+pins_in", text)[1]
    values["INPUTS"] = eval(width, {"__builtins__": {}}, dict(values)) + 1
    return values


def test_the_column_inputs_follow_the_documented_pin_order():
    assert column.CHANNELS == 4
    assert column.INPUTS == pins(header("column")["pins_in"], column.CHANNELS)
    values = localparams(column.CHANNELS)
    assert len(column.INPUTS) == values["INPUTS"] == 25
    assert column.INPUTS[values["FURTHER_PIN"]] == "further0"
    assert column.INPUTS[values["LITS_AFTER_PIN"]] == "lit_after0"
    assert column.INPUTS[values["RESTART_PIN"]] == "restart"


def test_the_column_outputs_fill_three_ports_in_the_documented_order():
    assert column.OUTPUTS == pins(header("column")["pins_out"], column.CHANNELS)
    values = localparams(column.CHANNELS)
    assert len(column.OUTPUTS) == values["PINS"] == 82
    assert (values["WIDTH_A"], values["WIDTH_B"], values["WIDTH_C"]) == (32, 32, 18)
    assert column.OUTPUTS[values["DONE_PIN"]] == "done"
    assert column.OUTPUTS[values["MARKER_PIN"]] == "latched_late"
    assert column.OUTPUTS[31:33] == ["code_dark1_6", "code_dark1_7"]


def test_the_single_channel_pads_its_two_empty_ports():
    values = localparams(1)
    assert conversion.INPUTS == pins(header("single")["pins_in"], 1)
    assert len(conversion.INPUTS) == values["INPUTS"] == 22
    assert conversion.OUTPUTS == pins(header("single")["pins_out"], 1) + ["pad0", "pad1"]
    assert (values["PINS"], values["WIDTH_A"], values["WIDTH_B"], values["WIDTH_C"]) == (31, 31, 1, 1)
    assert len(conversion.OUTPUTS) == values["WIDTH_A"] + values["WIDTH_B"] + values["WIDTH_C"] == 33


# Trims of the channels side by side

COMPARATOR = 0.005
LATE_LSB = 3.0
STEP_LSB = 1.2


def full_scale(rtrim):
    return 0.96 * (1 + 0.021 * (rtrim - 8))


def dark_level(offset, rtrim, otrim):
    return offset + STEP_LSB * full_scale(rtrim) / 256 * (otrim - 64)


def dark_position(offset, rtrim, otrim):
    lsb = full_scale(rtrim) / 256
    return min(max((dark_level(offset, rtrim, otrim) + COMPARATOR + LATE_LSB * lsb) / lsb, 0.0), 256.0)


class Channel:
    """One channel as trim.trim asks it, whose dark level starts from offset at otrim 64."""

    def __init__(self, offset):
        self.offset = offset
        self.levels = []

    def ramp_full_scale(self, rtrim):
        return full_scale(rtrim)

    def comparator_offset(self, rtrim):
        return COMPARATOR

    def dark_level(self, rtrim, otrim):
        self.levels.append(otrim)
        return dark_level(self.offset, rtrim, otrim)

    def dark_position(self, rtrim, otrim):
        return dark_position(self.offset, rtrim, otrim)


class Column:
    """Four such channels on one ramp, measured together as trim_column asks a TransistorColumn."""

    def __init__(self, offsets):
        self.offsets = offsets
        self.full_scales = {rtrim: full_scale(rtrim) for rtrim in range(16)}
        self.points, self.conversions = [], []

    def ramp_full_scale(self, rtrim):
        return self.full_scales[rtrim]

    def comparator_offset(self, rtrim=None):
        return COMPARATOR

    def dark_levels(self, otrims, rtrim):
        self.points.append(tuple(otrims))
        return [dark_level(offset, rtrim, otrim) for offset, otrim in zip(self.offsets, otrims)]

    def convert(self, otrims, rtrim):
        self.conversions.append(tuple(otrims))
        return types.SimpleNamespace(positions=[dark_position(offset, rtrim, otrim)
                                                for offset, otrim in zip(self.offsets, otrims)])


def within(seconds, call):
    """What call returns, run in a thread of its own so that trims that wait for ever fail the test."""
    outcome = {}

    def run():
        try:
            outcome["result"] = call()
        except BaseException as error:
            outcome["error"] = error

    thread = threading.Thread(target=run, daemon=True)
    thread.start()
    thread.join(seconds)
    assert not thread.is_alive(), "the trims still wait"
    if "error" in outcome:
        raise outcome["error"]
    return outcome["result"]


OFFSETS = (0.02, 0.07, 0.12, 0.2)


def test_each_channel_trims_as_it_would_alone():
    fake = Column(OFFSETS)
    ramp, results = within(10, lambda: column.trim_column(fake))
    alone = [Channel(offset) for offset in OFFSETS]
    expected = [trim.trim(channel) for channel in alone]
    assert ramp.code == expected[0].rtrim
    assert results == expected
    assert len({result.otrim for result in results}) == len(OFFSETS)

    # Every static point serves each channel that still searches
    assert len(fake.points) < sum(len(channel.levels) for channel in alone)
    assert len(fake.points) <= max(len(channel.levels) for channel in alone) + len(fake.conversions)


def test_a_failed_static_point_reaches_every_waiting_channel():
    raised = spice.SimulationError("ngspice failed on column_point")

    class Failing(Column):
        def dark_levels(self, otrims, rtrim):
            super().dark_levels(otrims, rtrim)
            raise raised

    fake = Failing(OFFSETS)
    _, results = within(10, lambda: column.trim_column(fake))
    assert all(result is raised for result in results)
    assert len(fake.points) == 1


def test_a_failed_conversion_reaches_the_channels_that_asked_for_it():
    class Failing(Column):
        def convert(self, otrims, rtrim):
            raise spice.SimulationError("cmp0 rose twice")

    _, results = within(10, lambda: column.trim_column(Failing(OFFSETS)))
    assert all(isinstance(result, spice.SimulationError) and str(result) == "cmp0 rose twice" for result in results)


def test_a_channel_that_fails_its_trim_lets_the_others_finish():
    offsets = (0.02, 5.0, 0.12, 0.2)
    fake = Column(offsets)
    _, results = within(10, lambda: column.trim_column(fake))
    with pytest.raises(trim.TrimRangeError):
        trim.trim(Channel(offsets[1]))
    assert isinstance(results[1], trim.TrimRangeError)
    for channel in (0, 2, 3):
        assert results[channel] == trim.trim(Channel(offsets[channel]))


def test_a_channel_that_asks_nothing_keeps_its_last_code():
    fake = Column(OFFSETS)
    lockstep = column.Lockstep(fake, 8, otrims=(60, 61, 62, 63))
    for channel in (0, 1, 2):
        lockstep.leave(channel)
    assert lockstep.ask(3, "level", 8, 70) == dark_level(OFFSETS[3], 8, 70)
    assert fake.points == [(60, 61, 62, 70)]


def test_a_channel_asking_at_another_ramp_code_is_refused():
    lockstep = column.Lockstep(Column(OFFSETS), 8)
    with pytest.raises(ValueError, match="shared ramp"):
        lockstep.ask(0, "level", 9, 64)
