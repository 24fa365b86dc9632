"""Writes benches/wireloads.spice, the wire load on each net between the leaves of the analog top."""

import argparse
import datetime
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP_CELL = "kilnread"
TOP = ROOT / "circuits" / "kilnread.spice"
# Levels above the leaves, which hold instances only
LEVELS = ("kr_channel",)
EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "benches" / "wireloads.spice"

# A difference this far below zero, fF, is taken for rounding in the two extractions and written as 0.
# Anything lower means the leaves carry more on a net than the macro does, which no wiring explains.
ROUNDING = 0.5

# The decks simulate the kit's cells from their schematics, so the kit cells' own wiring stays in the load
KIT_CELLS = "sky130_"

# Estimates from before the macro was drawn, fF
ESTIMATES = {
    "pre_sig": (50, "preamp to trim DAC and network"),
    "pre_ref": (50, "preamp to trim DAC and network"),
    "inp": (30, "gain network to the amplifier inputs"),
    "inn": (30, "gain network to the amplifier inputs"),
    "aout": (150, "core to comparator"),
    "ramp": (130, "ramp to comparator"),
    "level": (200, "level runs to network, ramp and dump"),
    "vbp": (100, "bias lines"),
    "vbn": (100, "bias lines"),
    "rst_a": (50, "reset buffer to ramp"),
}

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)


class WireLoadError(RuntimeError):
    """An input is missing or holds something the generator cannot read."""


def farads(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE[(match[2] or "").lower()]


def logical_lines(path):
    """(line number, text) of each element or dot line, with its + continuations joined and comments cut."""
    path = Path(path)
    if not path.is_file():
        raise WireLoadError(f"no {path}")
    joined = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = re.split(r"\s[$;]", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise WireLoadError(f"{path}:{number}: a continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line.strip()))
    return joined


def subcircuit(path, name):
    """The ports (lower case) and the element lines [(line number, words)] of one subcircuit in a file."""
    ports, body, inside = None, [], False
    for number, line in logical_lines(path):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            ports, inside = [word for word in words[2:] if "=" not in word and word != "params:"], True
        elif words[0] == ".ends" and inside:
            return ports, body
        elif inside and not words[0].startswith("."):
            body.append((number, words))
    raise WireLoadError(f"{path} defines no whole subcircuit {name}")


def instances(path, name=TOP_CELL):
    """The top's ports and its leaves [(instance, cell, nodes)]. A level above the leaves that lies beside
    the top (kr_channel) is opened, with its instances' and inner nets' own names."""
    path = Path(path)
    ports, body = subcircuit(path, name)
    found = []
    for number, words in body:
        if not words[0].startswith("x"):
            raise WireLoadError(f"{path}:{number}: {words[0]} is no instance, and the top holds instances only")
        words = [word for word in words if "=" not in word and word != "params:"]
        level = path.with_name(f"{words[-1]}.spice")
        if words[-1] not in LEVELS or not level.is_file():
            found.append((words[0], words[-1], words[1:-1]))
            continue
        inner_ports, inner = instances(level, words[-1])
        outer = dict(zip(inner_ports, words[1:-1]))
        found += [(instance, cell, [outer.get(node, node) for node in nodes]) for instance, cell, nodes in inner]
    return ports, found


def nets_between_leaves(ports, placed):
    """Every net of the top that is no port and joins two or more instances, in the order they appear."""
    joined = {}
    for instance, _, nodes in placed:
        for node in nodes:
            if node not in ports:
                joined.setdefault(node, set()).add(instance)
    return [net for net, users in joined.items() if len(users) > 1]


def capacitors(path, name):
    """[(node, node, fF)] of every capacitor in a subcircuit, and every node that any element touches."""
    _, body = subcircuit(path, name)
    found, nodes = [], set()
    for number, words in body:
        if words[0].startswith("c"):
            try:
                if len(words) != 4:
                    raise ValueError
                found.append((words[1], words[2], farads(words[3]) * 1e15))
            except ValueError:
                raise WireLoadError(f"{path}:{number}: unparsed capacitor line: {' '.join(words)}") from None
        nodes.update(words[1:])
    return found, nodes


def on_nets(caps, nets):
    """Sum of every capacitor with an end on one of nets, each counted once, fF."""
    return sum(value for first, second, value in caps if first in nets or second in nets)


def measure(top=TOP, macro=EXTRACTED / f"{TOP_CELL}.spice", cells=EXTRACTED):
    """[(net, fF, source)] for every net between the leaves, from the extractions."""
    ports, placed = instances(top)
    macro_caps, macro_nodes = capacitors(macro, TOP_CELL)

    # Each leaf's own capacitance on each of its ports, from the leaf's extraction
    leaves = {}
    for cell in sorted({cell for _, cell, _ in placed if not cell.startswith(KIT_CELLS)}):
        path = Path(cells) / f"{cell}.spice"
        cell_ports, _ = subcircuit(path, cell)
        leaves[cell] = cell_ports, capacitors(path, cell)[0]

    # The flat extraction names a net inside a level by its path (xch_aout)
    levels = [words[0] for _, words in subcircuit(top, TOP_CELL)[1] if words[-1] in LEVELS]
    loads = []
    for net in nets_between_leaves(ports, placed):
        names = [name for name in [net] + [f"{level}_{net}" for level in levels] if name in macro_nodes]
        if len(names) != 1:
            raise WireLoadError(f"{macro} has {'no net' if not names else 'more than one net for'} {net}")
        total = on_nets(macro_caps, set(names))

        inside, users = 0.0, []
        for instance, cell, nodes in placed:
            if cell not in leaves:
                continue
            cell_ports, caps = leaves[cell]
            if len(cell_ports) != len(nodes):
                raise WireLoadError(f"{instance} in {top} has {len(nodes)} nodes, {cell} has {len(cell_ports)} ports")
            own = {port for port, node in zip(cell_ports, nodes) if node == net}
            if own:
                inside += on_nets(caps, own)
                users.append(instance)

        wire = total - inside
        source = f"extracted: {total:.1f} fF on the net in the macro less {inside:.1f} fF on the ports of {', '.join(users)}"
        if wire < -ROUNDING:
            raise WireLoadError(f"{net}: {source} leaves {wire:.2f} fF, below -{ROUNDING} fF")
        if wire < 0:
            wire, source = 0.0, source + f", {total - inside:.2f} fF taken as 0"
        loads.append((net, round(wire, 1), source))
    return loads


def estimated(top=TOP):
    """[(net, fF, source)] for every net between the leaves, from ESTIMATES."""
    ports, placed = instances(top)
    nets = nets_between_leaves(ports, placed)
    if stale := sorted(set(ESTIMATES) - set(nets)):
        raise WireLoadError(f"{', '.join(stale)} joins no two leaves in {top}, yet has an estimate")
    loads = []
    for net in nets:
        if net in ESTIMATES:
            value, where = ESTIMATES[net]
            loads.append((net, float(value), f"estimate: {where}"))
        else:
            loads.append((net, 0.0, "no estimate, so 0 until the macro is extracted"))
    return loads


def text(loads, command, origin):
    lines = [f"* Wire loads between the leaves of {TOP_CELL}, one parameter for each net",
             f"* Generated by {command} on {datetime.date.today().isoformat()}",
             *[f"* {line}" for line in textwrap.wrap(origin + ".", 100)],
             "* Do not edit it by hand. make wireloads writes it again from a fresh extraction.",
             ""]
    for net, value, source in loads:
        lines += [f"* {source}", f".param wire_{net} = {f'{value:.1f}'.removesuffix('.0')}f"]
    return "\n".join(lines) + "\n"


def display(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default=TOP, help="netlist of the top, which places the leaves")
    parser.add_argument("--macro", default=EXTRACTED / f"{TOP_CELL}.spice", help="flat extraction of the macro")
    parser.add_argument("--cells", default=EXTRACTED, help="folder of the leaves' extractions, CELL.spice")
    parser.add_argument("--run", help="the run that made the extractions, such as 'signoff extract of commit abc1234'")
    parser.add_argument("--estimates", action="store_true", help="write the estimates instead of extracted loads")
    parser.add_argument("--out", default=OUT)
    arguments = parser.parse_args(argv)

    try:
        if arguments.estimates:
            loads = estimated(arguments.top)
            command = "layout/wireloads.py --estimates"
            origin = f"from the estimates it holds and the instances in {display(arguments.top)}"
        else:
            if not arguments.run:
                parser.error("--run names the run of the extractions")
            loads = measure(arguments.top, arguments.macro, arguments.cells)
            command = "layout/wireloads.py"
            origin = (f"from {display(arguments.macro)}, the leaves' extractions in {display(arguments.cells)} "
                      f"and the instances in {display(arguments.top)}, made by {arguments.run}")
    except WireLoadError as error:
        print(f"wireloads: {error}", file=sys.stderr)
        return 1

    Path(arguments.out).write_text(text(loads, command, origin))
    print(f"wrote {display(arguments.out)} with {len(loads)} nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
