"""Runs ngspice in batch mode and reads the 'name = value' lines that a deck prints."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|could not find|too (few|many) parameters|undefined parameter",
                    re.I | re.M)


# Wire loads between the leaves, one parameter wire_NET for each net, written by layout/wireloads.py
WIRE_LOADS = ROOT / "benches" / "wireloads.spice"
WIRE_INCLUDE = f'.include "{WIRE_LOADS}"'


class SimulationError(RuntimeError):
    """ngspice failed, or did not print what the bench reads."""


def wire(net, node=None):
    """The wire load of net to ground, on node where the deck names that net otherwise."""
    return f"cw_{net} {node or net} 0 {{wire_{net}}}"


# Wire loads that the top gives the bias lines, for every deck that holds kr_bias without the top
BIAS_WIRES = "\n".join(wire(net) for net in ("level", "vbp", "vbn"))


def wire_loads(path=WIRE_LOADS):
    """[(net, fF, source)] of every parameter in the wire-load file, source being the comment above it."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no wire-load file {path}")
    loads, note = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("*"):
            note = line[1:].strip()
        elif match := re.fullmatch(rf"\.param\s+wire_(\w+)\s*=\s*({NUMBER})f\s*", line):
            if note is None:
                raise SimulationError(f"{path}:{number}: wire_{match[1]} has no source above it")
            loads.append((match[1], float(match[2]), note))
            note = None
        elif line.strip():
            raise SimulationError(f"{path}:{number}: unparsed line: {line}")
        else:
            note = None
    if not loads:
        raise SimulationError(f"{path} holds no wire load")
    return loads


def top_wires(instance="xdut"):
    """The include of the wire loads and a capacitor on every net between the leaves of a top instance."""
    return [WIRE_INCLUDE] + [wire(net, f"{instance}.{net}") for net, _, _ in wire_loads()]


def environment():
    """The signoff settings where they are set; else the typical corner, for runs by hand."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        raise SimulationError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set "
                              "(run the bench through 'signoff sim')")
    return Path(header), Path(netlist), Path(folder)


def values(text):
    """{name: value} of every 'name = number' line; a line whose value is no number is an error."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", text):
        if not re.fullmatch(NUMBER, value):
            raise SimulationError(f"{name} has no number: {value!r}")
        found[name.lower()] = float(value)
    return found


def run(deck, folder, name, wanted=(), tolerated=None):
    """Write the deck as folder/name.spice, run it, and return (values, CPU seconds).

    Every name in wanted must be printed, and no error may appear in the log other than lines that the
    regular expression tolerated matches, which the caller judges itself.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(deck)
    start = _child_seconds()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    cpu = _child_seconds() - start
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    judged = "\n".join(line for line in log.splitlines() if not (tolerated and re.search(tolerated, line)))
    if done.returncode != 0 or (bad := ERRORS.search(judged)):
        reason = bad.group(0) if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {reason}")
    found = values(log)
    if missing := [key for key in wanted if key.lower() not in found]:
        raise SimulationError(f"{path} printed no {', '.join(missing)}")
    return found, cpu


def bits(name, value, width):
    """DC sources that drive a bus from a code, through 1 kohm of pin resistance."""
    lines = []
    for bit in range(width):
        level = "{vdd}" if value >> bit & 1 else "0"
        lines.append(f"v{name}{bit} {name}{bit}_s 0 {level}")
        lines.append(f"r{name}{bit} {name}{bit}_s {name}{bit} 1k")
    return lines


def _child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
