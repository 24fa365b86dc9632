"""Comparator delay and offset on kr_bias and kr_comp with a 39 mV/us ramp."""

import os
import sys
from pathlib import Path

import numpy as np

from .ramp import SimulationError, read_waveforms, run_ngspice

SLOPE = 0.039e6
START_BELOW = 0.06
RUN_UP = 1e-6
SOURCE_OHMS = 10e3
LEVELS = {"low": 0.25, "high": 1.38}

# The ramp reaches inp through a resistor and inn sits behind about the closed-loop OTA's output
# impedance, so both inputs see a real source.
DECK = """kr_comp delay at {level} V
.include "{header}"
.include "{netlist}"

vdd vdda 0 {{vdd}}
iref 0 iref 1u
xbias vdda 0 iref level vbp vbpc vbn vbnc kr_bias

vlevel inn_src 0 {level}
rinn inn_src inn {ohms}
vramp inp_src 0 pwl(0 {start} {run_up} {start} {stop} {end})
rinp inp_src inp {ohms}

xdut vdda 0 inp inn out vbp vbpc vbn vbnc kr_comp
xload out 0 0 vdda vdda cmp sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(inp) v(inn) v(out)
tran 1n {stop}
wrdata {data} v(inp) v(inn) v(out)
echo "deck_done"
.endc
.end
"""


STATIC_DECK = """kr_comp static trip at {level} V
.include "{header}"
.include "{netlist}"

vdd vdda 0 {{vdd}}
iref 0 iref 1u
xbias vdda 0 iref level vbp vbpc vbn vbnc kr_bias

vlevel inn_src 0 {level}
rinn inn_src inn {ohms}
vramp inp_src 0 {level}
rinp inp_src inp {ohms}

xdut vdda 0 inp inn out vbp vbpc vbn vbnc kr_comp
xload out 0 0 vdda vdda cmp sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(inp) v(inn) v(out)
dc vramp {start} {end} 0.1m
wrdata {data} v(inp) v(inn) v(out)
echo "deck_done"
.endc
.end
"""


def first_rising(time, signal, threshold):
    above = signal > threshold
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    if len(edges) == 0:
        raise SimulationError("no rising crossing found")
    k = edges[0]
    return time[k] + (threshold - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def comparator_crossing(workdir, header, netlist, level):
    """Simulates one ramp through the level; returns (effective offset in V, delay in s)."""
    start = level - START_BELOW
    end = level + START_BELOW
    stop = RUN_UP + 2 * START_BELOW / SLOPE
    name = f"comparator_{level:.3f}".replace(".", "v")
    data = f"{name}.txt"
    deck = DECK.format(level=level, header=header, netlist=netlist, ohms=SOURCE_OHMS, start=start,
                       end=end, run_up=RUN_UP, stop=stop, data=data)
    run_ngspice(deck, workdir, name)
    time, (inp, inn, out) = read_waveforms(Path(workdir) / data, 3, stop)

    supply = float(os.environ.get("SIGNOFF_VDD", "0") or 0) or float(np.max(out))
    if np.max(out) < 0.9 * supply or out[0] > 0.1 * supply:
        raise SimulationError(f"comparator output never switched cleanly at {level} V")
    fired = first_rising(time, out, supply / 2)
    crossed = first_rising(time, inp - inn, 0.0)
    offset = float(np.interp(fired, time, inp) - np.interp(fired, time, inn))
    return offset, fired - crossed


def static_offset(workdir, header, netlist, level):
    """Input difference at which out crosses vdd/2 in a DC sweep, V."""
    name = f"comparator_static_{level:.3f}".replace(".", "v")
    data = f"{name}.txt"
    start, end = level - START_BELOW, level + START_BELOW
    deck = STATIC_DECK.format(level=level, header=header, netlist=netlist, ohms=SOURCE_OHMS,
                              start=start, end=end, data=data)
    run_ngspice(deck, workdir, name)
    sweep, (inp, inn, out) = read_waveforms(Path(workdir) / data, 3, end)
    supply = float(os.environ.get("SIGNOFF_VDD", "0") or 0) or float(np.max(out))
    if np.max(out) < 0.9 * supply or out[0] > 0.1 * supply:
        raise SimulationError(f"comparator output never switched in the sweep at {level} V")
    trip = first_rising(sweep, out, supply / 2)
    return float(np.interp(trip, sweep, inp - inn))


def comparator_figures(workdir, header, netlist, level):
    """Effective offset on the ramp (V), delay counted from the static trip point (s), static offset (V).

    The delay is counted from the moment the ramp passes the static trip point, so a systematic
    offset does not make it negative. The effective offset is the one that the trim target uses.
    """
    offset, _ = comparator_crossing(workdir, header, netlist, level)
    static = static_offset(workdir, header, netlist, level)
    return offset, (offset - static) / SLOPE, static


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")) / "comparator"
    for label, level in LEVELS.items():
        offset, delay, static = comparator_figures(workdir, header, netlist, level)
        print(f"cmp_delay_ns_{label} = {delay * 1e9:.2f}")
        print(f"cmp_offset_mv_{label} = {offset * 1e3:.3f}")
        print(f"cmp_static_offset_mv_{label} = {static * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
