"""Static points of the whole channel: the deck with its logic lines held idle, one point, and a session of
points in one ngspice process."""

import re
import sys
from pathlib import Path

from . import oppoint, spice
from .spice import SimulationError

DEFAULT_TOP = spice.TOPS
DEFAULT_DETECTOR = spice.ROOT / "benches" / "detector.spice"
# Nodes of the whole channel that every point holds
LEVEL, AOUT, RAMP = (spice.node(net) for net in ("level", "aout", "ramp"))

SEL_43DB = 7

# Solver start near the true operating point of the amplifier and network. The res_xhigh_po strings
# admit false points far off the rails, so every deck of the channel starts from here, as the amplifier
# benches do.
START_GUESS = {"level": 0.3, "aout": 0.35, "inp": 0.21, "inn": 0.21, "pre_sig": 0.2, "pre_ref": 0.2}
START_GUESS |= {f"xnet.{side}s{tap}": 0.21 for side in "np" for tap in range(8)}
# The top strings' quarter joints, and the joints inside each quarter on a straight line between its ends
QUARTERS = {"n": (0.21, 0.25, 0.28, 0.32, 0.35), "p": (0.21, 0.23, 0.26, 0.28, 0.30)}
for side, ends in QUARTERS.items():
    START_GUESS |= {f"xnet.{side}st{quarter}": ends[quarter] for quarter in (1, 2, 3)}
    START_GUESS |= {f"xnet.{side}st{quarter + 1}_{piece}": round(ends[quarter] + (ends[quarter + 1] - ends[quarter]) * piece / 4, 4)
                    for quarter in range(4) for piece in (1, 2, 3)}


# A warm start leaves out the nodes this close to a rail, V
RAIL_MARGIN = 0.1


def warm_start(point):
    """The nodes of a solved point ({node: volts}) that a neighbouring point can start from: those more
    than RAIL_MARGIN from ground and from the highest node, which stands at the supply. The trim bits'
    complements and the switch nodes sit on a rail, and the next codes may throw them to the other one."""
    top = max(point.values(), default=0.0)
    return {node: volts for node, volts in point.items() if RAIL_MARGIN < volts < top - RAIL_MARGIN}


def static_channel(otrim, rtrim, sel=SEL_43DB, vdet=0.0, ramp_rst=True, guess=None):
    """The analog top with its logic lines held by DC sources, as while idle. The solver starts from guess
    ({node: volts} of a whole point, with the xdut. prefix) where one is given, else from START_GUESS."""
    lines = ["xdut vdda vddd 0 det_a det_b iref ramp_rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cmp",
             "+ otrim0 otrim1 otrim2 otrim3 otrim4 otrim5 otrim6 rtrim0 rtrim1 rtrim2 rtrim3 kilnread",
             *spice.top_wires(),
             f"xdet det_a det_b 0 kr_detector vdet={vdet}",
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}", "iref vdda iref 1u",
             "ccmp cmp 0 5f",
             ".option rshunt=1e12 klu"]
    lines += spice.bits("otrim", otrim, 7) + spice.bits("rtrim", rtrim, 4)
    lines += spice.bits("sel", 1 << sel, 8)
    lines += [f"vrst ramp_rst_s 0 {'{vdd}' if ramp_rst else 0}", "rrst ramp_rst_s ramp_rst 1k"]

    if guess:
        lines += [f".nodeset v({node})={volts:.9g}" for node, volts in sorted(guess.items())]
    else:
        lines += [f".nodeset v({spice.node(node)})={volts}" for node, volts in (START_GUESS | {"ramp": 0.3}).items()]
    return lines


SETTLE_TIME = 80e-6
# Largest aout swing above the level that a detector input may ask for and stay in the linear range
LINEAR_SWING = 1.2


def read_point(path):
    """{node: volts} of every channel node in a 'print all' listing."""
    point = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*(?:v\()?(xdut\.[\w.]+)\)?\s*=\s*(\S+)\s*$", line, re.I)
        if match and "#" not in match[1]:
            point[match[1].lower()] = float(match[2])
    return point


def last_point(path, prefix="xdut."):
    """{node: volts} of the node voltages under prefix ("" for every node) at the last point of an ASCII
    rawfile."""
    text = Path(path).read_text()
    head, _, values = text.partition("Values:")
    variables = re.findall(r"(?m)^\s*(\d+)\s+(\S+)\s+(\S+)\s*$", head.partition("Variables:")[2])
    numbers = values.split()
    width = len(variables) + 1
    if not variables or len(numbers) < width or len(numbers) % width:
        raise SimulationError(f"{path} holds no whole point")
    point = {}
    for (_, name, kind), value in zip(variables, numbers[-width + 1:]):
        node = re.sub(r"^v\((.*)\)$", r"\1", name.lower())
        if kind == "voltage" and node.startswith(prefix) and "#" not in node and node != "time":
            point[node] = float(value)
    return point


def _static_base(header, netlist, gain, otrim, rtrim, vdet, top, detector, guess):
    """The static channel deck up to its analyses."""
    base = [f"* static channel at gain {gain}, otrim {otrim}, rtrim {rtrim}, vdet {vdet:.6g} V",
            f'.include "{header}"', f'.include "{netlist}"', *spice.includes(top), f'.include "{detector}"']
    return base + static_channel(otrim, rtrim, gain, vdet, guess=guess)


def _check(gain, vdet):
    """The false-point rules for a static point; the inputs' rule only below full scale."""
    return oppoint.check_lines(spice.node, linear=vdet * 10 ** ((36 + gain) / 20) < LINEAR_SWING)


def static_point(folder, header, netlist, *, gain=7, otrim=64, rtrim=8, vdet=0.0, top=DEFAULT_TOP,
                 detector=DEFAULT_DETECTOR, name="static_point", guess=None):
    """Operating point of the channel with its logic lines held idle by DC sources: {node: volts} of every
    node inside the channel, and the CPU seconds it took.

    guess ({node: volts}, a neighbouring point as warm_start keeps it) replaces the solver's start
    guesses. Each code of a trim search moves the trim currents alone, so the solver starts a few
    millivolts from the answer and needs no gmin stepping; the check below judges the point as it judges
    any other.
    A false point (kilnread.oppoint; the inputs' rule only below full scale) is solved again with the
    spice3 gmin ladder and finer source steps. Where that too ends on a false point, the channel settles
    in a transient from the solver's start guesses, and the operating point is solved once more from
    where it settled. A point that is still false raises."""
    check = _check(gain, vdet)
    base = _static_base(header, netlist, gain, otrim, rtrim, vdet, top, detector, guess)
    point, cpu = solve(base, check, folder, name)
    return _whole_point(point, Path(folder) / f"{name}.txt"), cpu


def solve(base, check, folder, name):
    """The operating point of a static deck (base, up to its analyses) that check judges, with the retries
    that static_point describes: {node: volts} of every node under xdut, and the CPU seconds."""
    solve = [".control", "set num_threads=1", "let retries = 0", "op", *check,
             "if wild", "  let const.retries = 1", "  option gminsteps=100 srcsteps=300", "  op",
             *["  " + line for line in check], "end", "let false_point = wild", "print false_point",
             "print const.retries", f"print all > {name}.txt", ".endc", ".end", ""]
    found, cpu = spice.run("\n".join(base + solve), folder, name, ["false_point"])

    if found["false_point"]:
        # The circuit itself never reaches the false points, so a transient from near the true one
        # settles there.
        guesses = [line.replace(".nodeset", ".ic", 1) for line in base if line.startswith(".nodeset")]
        settle = [".control", "set num_threads=1", "set filetype=ascii",
                  f"tran {SETTLE_TIME / 200:g} {SETTLE_TIME:g} {SETTLE_TIME * 0.99:g} uic",
                  f"write {name}_settle.raw", "echo settled", ".endc", ".end", ""]
        _, more = spice.run("\n".join(base + guesses + settle), folder, f"{name}_settle")
        cpu += more
        settled = last_point(Path(folder) / f"{name}_settle.raw")
        start = [line for line in base if not line.startswith(".nodeset")]
        start += [f".nodeset v({node})={volts:.9g}" for node, volts in sorted(settled.items())]
        found, more = spice.run("\n".join(start + solve), folder, name, ["false_point"])
        cpu += more
        if found["false_point"]:
            raise SimulationError(f"the static deck found no true operating point ({folder / name}.log)")
    return read_point(Path(folder) / f"{name}.txt"), cpu


def _whole_point(point, path):
    if not {LEVEL, AOUT, RAMP} <= point.keys():
        raise SimulationError(f"{path} holds no level, aout or ramp")
    return point


def held_point(session, sources, check, folder, name):
    """({node: volts}, CPU seconds) of a point that a held process (spice.Session) solves after the alter
    lines sources, judged by check; the point is None, with the reason on stderr, where it is false or the
    process fails."""
    lines = sources + ["op", *check, "let false_point = wild", "print false_point", f"print all > {name}.txt"]
    try:
        found, _ = session.command(lines, ["false_point"])
        false = found["false_point"]
    except SimulationError as error:
        false = str(error)
    cpu = session.take_cpu()
    if not false:
        return read_point(Path(folder) / f"{name}.txt"), cpu
    reason = false if isinstance(false, str) else "a false point"
    print(f"{name}: {reason} in {session.path.name}; solved in a process of its own", file=sys.stderr)
    return None, cpu


class StaticSession:
    """Static points of one channel in one ngspice process: each point sets the trim bits, the gain lines
    and the detector input on the sources of the loaded deck and solves it again, with no new parse.

    Every operating point in the process starts from the nodesets that it was loaded with (guess, or
    START_GUESS), as a static_point of its own does. A point that the checks find false, or that
    fails in the process, is solved by static_point in a process of its own, with its retries."""

    def __init__(self, folder, header, netlist, *, gain=7, otrim=64, rtrim=8, vdet=0.0, top=DEFAULT_TOP,
                 detector=DEFAULT_DETECTOR, name="static_session", guess=None):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.top, self.detector, self.guess = top, detector, guess
        deck = _static_base(header, netlist, gain, otrim, rtrim, vdet, top, detector, guess) + [".end", ""]
        # A channel's held process (about 0.9 GB) takes no memory slot, so its conversions wait for theirs
        self.session = spice.Session("\n".join(deck), folder, name, slots=0)
        found, _ = self.session.command(["let supply = @vdda[dc]", "print supply"], ["supply"])
        self.supply = found["supply"]

    def _sources(self, gain, otrim, rtrim, vdet):
        """alter lines for every source of the trim bits, the gain lines and the detector."""
        lines = [f"alter {source}{bit} = {self.supply if code >> bit & 1 else 0:g}"
                 for source, code, width in (("votrim", otrim, 7), ("vrtrim", rtrim, 4)) for bit in range(width)]
        lines += [f"alter vsel{bit} = {self.supply if bit == gain else 0:g}" for bit in range(8)]
        return lines + [f"alter v.xdet.vsrc_{side} = {vdet:.9g}" for side in "ab"]

    def point(self, *, gain=7, otrim=64, rtrim=8, vdet=0.0, name="static_point"):
        """({node: volts}, CPU seconds) of one point, as static_point gives them; the first point's CPU
        takes in the process's load."""
        point, cpu = held_point(self.session, self._sources(gain, otrim, rtrim, vdet), _check(gain, vdet),
                                self.folder, name)
        if point:
            return _whole_point(point, self.folder / f"{name}.txt"), cpu
        point, more = static_point(self.folder, self.header, self.netlist, gain=gain, otrim=otrim, rtrim=rtrim,
                                   vdet=vdet, top=self.top, detector=self.detector, name=name, guess=self.guess)
        return point, cpu + more

    def close(self):
        """Ends the process; returns the CPU seconds that no point counted."""
        return self.session.close()


