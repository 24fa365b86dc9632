"""Runs ngspice in batch mode and reads the 'name = value' lines that a deck prints."""

import fcntl
import functools
import os
import random
import re
import resource
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|could not find|too (few|many) parameters|undefined parameter",
                    re.I | re.M)


# Wire loads between the leaves, one parameter wire_NET for each net, written by layout/wireloads.py
WIRE_LOADS = ROOT / "benches" / "wireloads.spice"
WIRE_INCLUDE = f'.include "{WIRE_LOADS}"'

# The levels above the leaves, which hold instances only; a deck of the single channel includes both
CHANNEL = ROOT / "circuits" / "kr_channel.spice"
TOPS = (CHANNEL, ROOT / "circuits" / "kilnread.spice")
# Instance of kr_channel inside kilnread
CHANNEL_INSTANCE = "xch"


# The prompt that a Session's process prints before each command, on the line of the command's echo or,
# after an error, of the command's first output
PROMPT = re.compile(r"^ngspice \d+ -> ")
SESSION_ERRORS = re.compile(ERRORS.pattern + r"|interrupted due to error|^\s*command '\w+' failed", re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or did not print what the bench reads."""


# Memory of the machine shared out among the ngspice processes of every bench that runs at once, in slots
# of about 1 GB held as file locks, which the kernel frees with the process. A process of the whole channel
# holds about 0.9 GB and one of the column about 3 GB, and the sign-off runs several benches side by side,
# some of them with several conversions at once: in a CI run they took more than the machine's 23 GB, and
# the kernel killed column processes (Design failures, Column of channels). signoff's own plain decks and
# the held processes of a channel's static points and of the ramps take no slot, so RESERVE_GB stays free
# for them.
SLOTS = Path(os.environ.get("KILNREAD_MEMORY_SLOTS", f"/tmp/kilnread-memory-{os.getuid()}"))
RESERVE_GB = 11
COLUMN_SLOTS = 3


def slot_count():
    """Slots the machine's memory holds, RESERVE_GB left out; at least COLUMN_SLOTS."""
    total = next((int(line.split()[1]) for line in Path("/proc/meminfo").read_text().splitlines()
                  if line.startswith("MemTotal:")), 0)
    return max(COLUMN_SLOTS, total // 1048576 - RESERVE_GB)


def weight(deck):
    """Slots that a deck's process takes: COLUMN_SLOTS for the whole column, else one."""
    return COLUMN_SLOTS if re.search(r"(?m)^xdut\b.*\bkilnread_column\s*$", deck) else 1


# Slots that this thread holds
_holding = threading.local()


def held_slots():
    return getattr(_holding, "count", 0)


class Memory:
    """Slots held for one ngspice process until release(). A process that needs more than one gathers them
    one at a time under a gate that only such processes take, so two of them never wait on each other's
    half; a process of one slot waits for any free slot. Only a process that holds no slot waits: one that
    holds some (the column's static points when one of them is solved in a process of its own) takes what
    is free and runs, so no thread waits while it keeps slots that another waits for."""

    def __init__(self, slots):
        SLOTS.mkdir(parents=True, exist_ok=True)
        count = slot_count()
        slots = min(slots, count)
        wait = held_slots() == 0
        self.held = []
        gate = None
        if slots > 1 and wait:
            gate = open(SLOTS / "gate", "a")
            fcntl.flock(gate, fcntl.LOCK_EX)
        try:
            while len(self.held) < slots:
                for index in random.sample(range(count), count):
                    handle = open(SLOTS / f"slot{index}", "a")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except OSError:
                        handle.close()
                        continue
                    self.held.append(handle)
                    if len(self.held) == slots:
                        break
                else:
                    if not wait:
                        break
                    time.sleep(random.uniform(0.2, 1.0))
        finally:
            if gate:
                gate.close()
        _holding.count = held_slots() + len(self.held)

    def release(self):
        _holding.count = held_slots() - len(self.held)
        for handle in self.held:
            handle.close()
        self.held = []

    def __enter__(self):
        return self

    def __exit__(self, *details):
        self.release()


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


@functools.cache
def channel_nets(path=CHANNEL):
    """The nets inside kr_channel that are none of its ports, lower case."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no {path}")
    text = re.sub(r"\n\+", " ", path.read_text().lower())
    header = re.search(r"(?m)^\.subckt\s+kr_channel\s+(.*)$", text)
    if not header:
        raise SimulationError(f"{path} defines no kr_channel")
    ports = set(header[1].split())
    body = text[header.end():].partition(".ends")[0]
    nets = set()
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("x"):
            nets.update(words[1:-1])
    return nets - ports


def node(net, instance="xdut", channel=CHANNEL_INSTANCE):
    """Path in a deck of a net of kilnread, or of a node inside one of the channel's blocks (xnet.nst1): inside
    the channel, or on the top for the ramp and its bias lines."""
    inside = "." in net or net in channel_nets()
    return f"{instance}.{channel}.{net}" if inside else f"{instance}.{net}"


def top_wires(instance="xdut"):
    """The include of the wire loads and a capacitor on every net between the leaves of a top instance."""
    return [WIRE_INCLUDE] + [wire(net, node(net, instance)) for net, _, _ in wire_loads()]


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
    with Memory(weight(deck)):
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


class Session:
    """One deck held loaded in an ngspice process (pipe mode), which takes command after command.

    Loading the channel (the kit's models and the expansion of every subcircuit) took about 2.5 s of a
    static point's 3.2 s of CPU, and the operating point 0.3 s (tt, every leaf extracted). A search that
    alters the sources of the trim bits and solves each point in the same process loads the deck once.
    The deck holds no .control section; each command's answer is read up to a marker that it echoes.
    """

    def __init__(self, deck, folder, name, slots=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.path = self.folder / f"{name}.spice"
        self.path.write_text(deck)
        self.log = self.folder / f"{name}.log"
        self.log.write_text("")
        self.marks = 0
        self.last_cpu = 0.0
        self.taken_cpu = 0.0
        self.memory = Memory(weight(deck) if slots is None else slots)
        self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        env=os.environ | {"OMP_NUM_THREADS": "1"})
        self.command(["set noaskquit", "set num_threads=1"])

    def command(self, lines, wanted=(), tolerated=None):
        """Send the lines, and return the {name: value} that they printed and their text. An error in the
        answer, a name of wanted that it lacks or an ngspice that ends raises SimulationError."""
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice of {self.path} has ended (exit code {self.process.returncode})")
        self.marks += 1
        mark = f"session_mark_{self.marks}"
        self.process.stdin.write("\n".join([*lines, f"echo {mark}"]) + "\n")
        self.process.stdin.flush()
        answer = []
        for line in self.process.stdout:
            if PROMPT.sub("", line).strip() == mark:
                break
            answer.append(line)
        else:
            self._write(answer)
            raise SimulationError(f"ngspice of {self.path} ended before it answered (see {self.log})")
        self._write(answer)
        # Echoed commands begin with a verb, so they read as no 'name = value' line.
        answer = [PROMPT.sub("", line) for line in answer]
        text = "".join(answer)
        judged = "\n".join(line for line in answer if not (tolerated and re.search(tolerated, line)))
        if bad := SESSION_ERRORS.search(judged):
            raise SimulationError(f"ngspice failed in {self.path}: {bad.group(0)} (see {self.log})")
        found = values(text)
        if missing := [key for key in wanted if key.lower() not in found]:
            raise SimulationError(f"{self.path} printed no {', '.join(missing)} (see {self.log})")
        return found, text

    def cpu_seconds(self):
        """User plus system time of the ngspice process so far; after it has ended, the last reading."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rpartition(")")[2].split()
        except OSError:
            return self.last_cpu
        if self.process.poll() is None:
            self.last_cpu = (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        return self.last_cpu

    def take_cpu(self):
        """CPU seconds of the process since the last take (its load too, on the first one)."""
        now = self.cpu_seconds()
        cpu, self.taken_cpu = now - self.taken_cpu, now
        return cpu

    def close(self):
        """Ends the process; returns the CPU seconds that no take counted, read just before it quits."""
        cpu = self.take_cpu()
        if self.process.poll() is None:
            self.process.communicate("quit\n")
        self.memory.release()
        return cpu

    def _write(self, answer):
        with self.log.open("a") as log:
            log.writelines(answer)


def bits(name, value, width):
    """DC sources that drive a bus from a code, through 1 kohm of pin resistance."""
    lines = []
    for bit in range(width):
        level = "{vdd}" if value >> bit & 1 else "0"
        lines.append(f"v{name}{bit} {name}{bit}_s 0 {level}")
        lines.append(f"r{name}{bit} {name}{bit}_s {name}{bit} 1k")
    return lines


def includes(files):
    """.include lines of one file, or of several in their order."""
    return [f'.include "{path}"' for path in ([files] if isinstance(files, (str, Path)) else files)]


def _child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
