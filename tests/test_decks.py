import re
from pathlib import Path

import pytest

from kilnread import column, column_ramp, comparator, conversion, fit, ramp, spice, static

LEAVES = ("kr_bias", "kr_core", "kr_trimdac", "kr_gainnet", "kr_ramp", "kr_comp",
          "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2")
COLUMN_LEAVES = LEAVES + ("kr_irefs",)
COLUMN_DECKS = ("static column", "static column alone", "column conversion")


@pytest.fixture
def inputs(tmp_path):
    """A header and a netlist as signoff writes them: every listed cell defined once, in the netlist."""
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\nr1 a b 1k\n.ends {cell}\n" for cell in COLUMN_LEAVES))
    return header, netlist


def definitions(deck, folder, seen=None):
    """Names of every subcircuit that a deck defines, through its includes, in reading order."""
    names = [] if seen is None else seen
    for line in deck.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".include":
            path = Path(words[1].strip("\"'"))
            path = path if path.is_absolute() else folder / path
            if not path.is_file():
                raise FileNotFoundError(f"the deck includes {path}, which does not exist")
            definitions(path.read_text(), path.parent, names)
        elif words[0].lower() == ".subckt":
            names.append(words[1].lower())
    return names


def defined_twice(deck, folder):
    names = definitions(deck, folder)
    return sorted({name for name in names if names.count(name) > 1})


def captured(monkeypatch, call):
    """Every deck that call hands to ngspice, in a run or a session; the first one stops it."""
    decks = []

    def capture(deck, folder, name, *rest, **options):
        decks.append(deck)
        raise spice.SimulationError("captured")

    monkeypatch.setattr(spice, "run", capture)
    monkeypatch.setattr(spice, "Session", capture)
    with pytest.raises(spice.SimulationError, match="captured"):
        call()
    return decks


def writers(inputs, tmp_path, monkeypatch):
    header, netlist = inputs
    yield "conversion", conversion.conversion_deck(header, netlist)
    yield "power", conversion.conversion_deck(header, netlist, supply_power=True)
    yield "static channel", captured(monkeypatch, lambda: static.static_point(tmp_path, header, netlist))[0]
    yield "ramp", ramp.ramp_deck(header, netlist, 8)
    yield "column ramp", column_ramp.column_deck(header, netlist, 8)
    yield "comparator ramp", captured(monkeypatch, lambda: comparator.comparator_crossing(tmp_path, header, netlist, 0.3))[0]
    yield "comparator servo", comparator.servo_deck(header, netlist, 0.3)
    point = fit.amplifier_points()[0]
    yield "fit start", fit.start_deck(header, netlist, point)
    yield "fit amplifier", fit.amplifier_deck(header, netlist, fit.amplifier_points())
    yield "fit ramp", fit.ramp_deck(header, netlist, fit.ramp_codes())
    yield "fit comparator", fit.comparator_deck(header, netlist, 0.3)

    otrims, vdets = (60, 64, 68, 72), (0.0, 0.01, 0.02, 0.03)
    yield "static column", captured(monkeypatch, lambda: column.StaticColumn(tmp_path, header, netlist, otrims=otrims,
                                                                             vdets=vdets))[0]
    base = column.static_deck(header, netlist, otrims, 8, vdets)
    yield "static column alone", captured(monkeypatch, lambda: static.solve(base, column.checks(7, vdets), tmp_path,
                                                                            "column_point"))[0]
    yield "column conversion", column.deck(header, netlist, "kr_ctrl.vvp", otrims=otrims, rtrim=8, vdets=vdets)[0]


def test_no_generated_deck_defines_a_subcircuit_twice(inputs, tmp_path, monkeypatch):
    seen = 0
    for label, deck in writers(inputs, tmp_path, monkeypatch):
        assert defined_twice(deck, tmp_path) == [], label
        names = definitions(deck, tmp_path)
        cells = COLUMN_LEAVES if label in COLUMN_DECKS else LEAVES
        assert all(names.count(cell) == 1 for cell in cells), label
        seen += 1
    assert seen == 14


def expanded(deck, folder):
    """The deck with every include written out in place."""
    lines = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            path = Path(words[1].strip("\"'"))
            path = path if path.is_absolute() else folder / path
            lines.append(expanded(path.read_text(), path.parent))
        else:
            lines.append(line)
    return "\n".join(lines)


def plain_decks():
    for path in sorted((spice.ROOT / "benches").glob("*.spice")):
        yield path.name, path.read_text(), path.parent


def test_every_wire_load_takes_its_value_from_the_wire_load_file(inputs, tmp_path, monkeypatch):
    nets = {net for net, _, _ in spice.wire_loads()}
    decks = [(label, deck, tmp_path) for label, deck in writers(inputs, tmp_path, monkeypatch)]
    for label, deck, folder in decks + list(plain_decks()):
        text = expanded(deck, folder)
        loads = re.findall(r"(?im)^cw_(\w+)\s+(\S+)\s+0\s+(\S+)", text)
        # A column names each channel's load after its net and the channel. Its wire on the shared ramp is
        # an estimate from the pixel pitch, not a parameter of the file, and a test below checks it.
        suffixes = [""]
        if label in COLUMN_DECKS:
            suffixes += [str(channel) for channel in range(column.CHANNELS)]
            loads = [load for load in loads if load[0] != "column"]
        for name, _, value in loads:
            net = re.fullmatch(r"\{wire_(\w+)\}", value)
            assert net and net[1] in nets and name in [net[1] + suffix for suffix in suffixes], (label, name)
        if loads:
            assert re.search(r"(?m)^\.param wire_", text), label


def test_every_deck_of_the_schematic_top_loads_each_net_between_the_leaves(inputs, tmp_path, monkeypatch):
    # A deck of the extracted macro (benches/startup_macro.spice) takes the top from signoff and has its wires.
    nets = [net for net, _, _ in spice.wire_loads()]
    decks = [(label, deck, tmp_path) for label, deck in writers(inputs, tmp_path, monkeypatch)]
    seen = 0
    for label, deck, folder in decks + list(plain_decks()):
        if not re.search(r"(?im)^\.include\s+\S*circuits/kilnread\.spice", deck):
            continue
        text = expanded(deck, folder)
        assert re.search(r"(?im)^xdut\b.*\n\+.*\bkilnread\s*$", text), label
        loads = re.findall(r"(?im)^cw_(\w+)\s+(xdut\.[\w.]+)\s+0\s+\{wire_(\w+)\}\s*$", text)
        assert sorted(loads) == sorted((net, spice.node(net), net) for net in nets), label
        seen += 1
    assert seen >= 4


def included(deck, folder):
    """Every file that a deck includes, through the includes of its includes."""
    paths = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            path = Path(words[1].strip("\"'"))
            path = path if path.is_absolute() else folder / path
            paths += [path.resolve()] + included(path.read_text(), path.parent)
    return paths


def subcircuit(cell):
    """The ports of a cell in circuits/ and its instances [(instance, nodes, cell)]."""
    text = re.sub(r"\n\+", " ", (spice.ROOT / "circuits" / f"{cell}.spice").read_text().lower())
    header = re.search(rf"(?m)^\.subckt\s+{cell}\s+(.*)$", text)
    body = text[header.end():].partition(".ends")[0]
    placed = []
    for line in body.splitlines():
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        if words and words[0].startswith("x"):
            placed.append((words[0], words[1:-1], words[-1]))
    return header[1].split(), placed


def test_every_column_deck_holds_the_column_and_its_channel_once(inputs, tmp_path, monkeypatch):
    seen = 0
    for label, deck in writers(inputs, tmp_path, monkeypatch):
        if label not in COLUMN_DECKS:
            continue
        paths = included(deck, tmp_path)
        assert paths.count(spice.CHANNEL.resolve()) == 1, label
        assert paths.count(column.COLUMN_TOP.resolve()) == 1, label
        assert not any(path.name == "kilnread.spice" for path in paths), label
        assert re.findall(r"(?im)^xdut\b.*\b(\w+)\s*$", expanded(deck, tmp_path)) == ["kilnread_column"], label
        seen += 1
    assert seen == len(COLUMN_DECKS)


def column_loads():
    """(name, node, value) of every wire load that a column deck should hold, from the circuits."""
    nets = [net for net, _, _ in spice.wire_loads()]
    channel_ports, _ = subcircuit("kr_channel")
    _, placed = subcircuit("kilnread_column")
    channels = {instance: dict(zip(channel_ports, nodes)) for instance, nodes, cell in placed if cell == "kr_channel"}
    assert len(channels) == column.CHANNELS

    # Each channel's nets, inside it or on its own lines of the column
    loads = []
    for net in nets:
        if net == "ramp" or net not in spice.channel_nets() | set(channel_ports):
            continue
        for channel in range(column.CHANNELS):
            outer = channels[f"xch{channel}"].get(net)
            loads.append((f"{net}{channel}", f"xdut.{outer}" if outer else f"xdut.xch{channel}.{net}",
                          f"{{wire_{net}}}"))

    # Nets between the column's own leaves, which serve the ramp
    users = {}
    for instance, nodes, cell in placed:
        if cell != "kr_channel":
            for node in nodes:
                users.setdefault(node, set()).add(instance)
    loads += [(net, f"xdut.{net}", f"{{wire_{net}}}") for net in nets if net != "ramp" and len(users.get(net, ())) > 1]
    return loads


def test_each_channel_of_the_column_loads_every_net_of_its_channel(inputs, tmp_path, monkeypatch):
    # The column wire on the shared ramp takes the place of the single channel's ramp wire.
    expected = column_loads()
    assert ("vbn2", "xdut.vbn2", "{wire_vbn}") in expected and ("aout3", "xdut.xch3.aout", "{wire_aout}") in expected
    assert ("level", "xdut.level", "{wire_level}") in expected
    seen = 0
    for label, deck in writers(inputs, tmp_path, monkeypatch):
        if label not in COLUMN_DECKS:
            continue
        loads = re.findall(r"(?im)^cw_(\w+)\s+(\S+)\s+0\s+(\S+)", expanded(deck, tmp_path))
        wire = [value for name, node, value in loads if name == "column" and node == "xdut.ramp"]
        assert len(wire) == 1 and wire[0].endswith("f"), label
        assert float(wire[0][:-1]) == pytest.approx(column.CHANNELS * column.WIRE_FF), label
        assert sorted(load for load in loads if load[0] != "column") == sorted(expected), label
        seen += 1
    assert seen == len(COLUMN_DECKS)


def test_a_top_that_includes_its_children_is_caught(inputs, tmp_path):
    # A top that included a leaf after the netlist would put the schematic back silently (R30).
    header, netlist = inputs
    top = tmp_path / "top.spice"
    top.write_text(f'.include "{spice.ROOT / "circuits" / "kr_bias.spice"}"\n.subckt kilnread a\n.ends kilnread\n')
    deck = f'.include "{header}"\n.include "{netlist}"\n.include "{top}"\n'
    assert defined_twice(deck, tmp_path) == ["kr_bias"]


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        definitions('.include "nowhere.spice"\n', tmp_path)


@pytest.mark.parametrize("cell", ["kilnread", "kr_channel"])
def test_the_levels_above_the_leaves_hold_instances_only(cell):
    text = (spice.ROOT / "circuits" / f"{cell}.spice").read_text()
    assert not re.search(r"(?im)^\s*\.include", text)
    assert re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text) == [cell]
    body = re.sub(r"\n\+", " ", text).partition(f".subckt {cell}")[2].partition(".ends")[0]
    elements = [line.split()[0] for line in body.splitlines()[1:] if line.strip() and not line.startswith("*")]
    assert elements and all(name.lower().startswith("x") for name in elements)
