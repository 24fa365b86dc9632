"""Ramp full scale and bow on kr_bias and kr_ramp, and the rtrim search."""

import os
import sys
from pathlib import Path

import numpy as np

from . import spice
from .spice import SimulationError
from .trim import TrimRangeError, binary_search

CLOCK = 100e-9
COUNTS = 256
RELEASE = 1e-6
EDGE = 1e-9
RTRIM_BITS = 4
TARGET_V = 1.0
# Largest time step of a ramp transient. At tt and rtrim 8, with every leaf extracted, the full scale read
# 0.978663 V with 20 ns, 0.978673 V with 80 ns and 0.978679 V with 160 ns, in 1380, 368 and 200 points.
MAX_STEP = 80e-9
STEP = 20e-9
STOP = RELEASE + (COUNTS + 5) * CLOCK

DECK = """kr_ramp full scale, rtrim {code}
.include "{header}"
.include "{netlist}"
.include "{wire_loads}"

vdd vdda 0 {{vdd}}
iref 0 iref 1u
xbias vdda 0 iref level vbp vbpc vbn vbnc kr_bias
{bias_wires}

* ramp_rst through a kit buffer
vrst rst_src 0 pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)
xbuf rst_src 0 0 vdda vdda ramp_rst sky130_fd_sc_hd__buf_2

{trim_sources}
xramp vdda 0 level ramp ramp_rst rtrim0 rtrim1 rtrim2 rtrim3 vbn vbnc kr_ramp

* Loads that the top gives the ramp: the comparator, whose other input sits above the ramp's range as
* aout does before a crossing, and the top's wire loads. Without the 0.1 pF the trim set the channel's
* ramp 2.2% low.
vinn inn 0 {{vdd}}
xload vdda 0 ramp inn cmp vbp vbpc vbn vbnc kr_comp
cw_ramp ramp 0 {{wire_ramp}}
cw_rst_a ramp_rst 0 {{wire_rst_a}}

.option klu
.end
"""


def run_ngspice(deck, workdir, name):
    """Runs one deck and checks that it reached its end; returns the CPU seconds."""
    _, cpu = spice.run(deck, workdir, name)
    log = (Path(workdir) / f"{name}.log").read_text()
    if "deck_done" not in log:
        raise SimulationError(f"{name} did not finish")
    return cpu


def read_waveforms(path, columns, stop):
    """Reads a wrdata file as time plus the given number of signals; garbled or short data raises."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"garbled waveform file {path}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != 2 * columns:
        raise SimulationError(f"waveform file {path} has shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"waveform file {path} holds non-finite values")
    time = data[:, 0]
    if time[-1] < 0.999 * stop or np.any(np.diff(time) < 0):
        raise SimulationError(f"waveform file {path} ends at {time[-1]:.3g} s, before {stop:.3g} s")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def falling_crossing(time, signal, threshold):
    """Time of the first falling crossing of threshold, by linear interpolation."""
    above = signal > threshold
    edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(edges) == 0:
        raise SimulationError("no falling crossing found")
    k = edges[0]
    return time[k] + (threshold - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def full_scale_from_waveform(time, ramp, release_time):
    """Rise over 256 counts and the slope ratio of the last 16 counts to the middle 16."""
    def at(count):
        moment = release_time + count * CLOCK
        if moment > time[-1]:
            raise SimulationError(f"waveform ends before count {count}")
        return float(np.interp(moment, time, ramp))

    rise = at(COUNTS) - at(0)
    middle = at(136) - at(120)
    last = at(256) - at(240)
    if middle <= 0:
        raise SimulationError("ramp does not rise in the middle of the count")
    return rise, last / middle


def ramp_deck(header, netlist, rtrim):
    """The ramp deck at one code, which RampSession loads and runs."""
    bits = [(rtrim >> k) & 1 for k in range(RTRIM_BITS)]
    trim_sources = "\n".join(f"vtrim{k} rtrim{k} 0 {{vdd*{bit}}}" for k, bit in enumerate(bits))
    return DECK.format(code=rtrim, header=header, netlist=netlist, wire_loads=spice.WIRE_LOADS,
                       bias_wires=spice.BIAS_WIRES, trim_sources=trim_sources, release=RELEASE,
                       release_end=RELEASE + EDGE)


def _figures(path):
    """(full scale, slope ratio) of one wrdata file of the deck."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "0") or 0)
    time, (ramp, reset, level) = read_waveforms(path, 3, STOP)
    # the buffer output's swing gives the supply when the corner does not say
    supply = vdd if vdd > 0 else float(reset[0])
    release_time = falling_crossing(time, reset, supply / 2)
    return full_scale_from_waveform(time, ramp, release_time)


# What ngspice prints when it falls back to a transient for the operating point
OP_FALLBACK = "Transient op started"


class RampSession:
    """The ramp deck loaded once in one ngspice process; each code alters the trim bits' sources and runs
    the transient again. The ramp deck's load took about as long as its transient. Another deck with the
    same trim sources and saved nodes (the column's) can take the single channel's place."""

    def __init__(self, workdir, header, netlist, rtrim=8, deck=None):
        self.workdir = Path(workdir)
        deck = deck or ramp_deck(header, netlist, rtrim)
        # The ramp's held process (about 0.6 GB) takes no memory slot, so the bench's next process waits for
        # its own
        self.session = spice.Session(deck, workdir, "ramp_session", slots=0)
        found, _ = self.session.command(["let supply = @vdd[dc]", "print supply",
                                         "save v(ramp) v(ramp_rst) v(level)"], ["supply"])
        self.supply = found["supply"]
        self.results = {}

    def full_scale(self, rtrim):
        """(full scale in volts, last-16 over middle-16 slope) at one code, simulated once."""
        if rtrim not in self.results:
            data = f"ramp_rtrim{rtrim}.txt"
            lines = [f"alter vtrim{k} = {self.supply if rtrim >> k & 1 else 0:g}" for k in range(RTRIM_BITS)]
            lines += [f"tran {STEP} {STOP} 0 {MAX_STEP}", f"wrdata {data} v(ramp) v(ramp_rst) v(level)",
                      "destroy all"]
            _, text = self.session.command(lines)
            # The fallback can stop short of the settled bias, so its ramp is not trusted.
            if OP_FALLBACK in text:
                raise SimulationError(f"no operating point at rtrim {rtrim}, only the transient fallback")
            self.results[rtrim] = _figures(self.workdir / data)
        return self.results[rtrim]

    def alter(self, lines):
        """Sends alter lines for the deck's other elements; every code is simulated again afterwards."""
        self.session.command(lines)
        self.results.clear()

    def take_cpu(self):
        """CPU seconds of the process since the last take."""
        return self.session.take_cpu()

    def close(self):
        """Ends the process; returns the CPU seconds that no take counted."""
        return self.session.close()


def trim_full_scale(measure):
    """rtrim search onto the target full scale; returns (code, full scale, whether the target was in reach).

    A target beyond the trim range still gives the nearer end of the range and its full scale, so
    the row prints the miss instead of stopping without a figure.
    """
    try:
        found = binary_search(measure, RTRIM_BITS, TARGET_V)
    except TrimRangeError as error:
        print(f"rtrim search: {error}", file=sys.stderr)
        code = min((0, (1 << RTRIM_BITS) - 1), key=lambda end: abs(measure(end) - TARGET_V))
        return code, float(measure(code)), False
    return found.code, found.value, True
