"""Comparator delay and offset on kr_bias and kr_comp with a 39 mV/us ramp."""

import os
from pathlib import Path

import numpy as np

from . import spice
from .ramp import SimulationError, read_waveforms, run_ngspice

SLOPE = 0.039e6
START_BELOW = 0.06
RUN_UP = 1e-6
SOURCE_OHMS = 10e3

# The ramp reaches inp through a resistor and inn sits behind about the closed-loop OTA's output
# impedance, so both inputs see a real source.
DECK = """kr_comp delay at {level} V
.include "{header}"
.include "{netlist}"
.include "{wire_loads}"

vdd vdda 0 {{vdd}}
iref 0 iref 1u
xbias vdda 0 iref level vbp vbpc vbn vbnc kr_bias
{bias_wires}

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


# Half the supply on out, as the static trip point
SERVO_TOLERANCE = 0.01


def first_rising(time, signal, threshold):
    above = signal > threshold
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    if len(edges) == 0:
        raise SimulationError("no rising crossing found")
    k = edges[0]
    return time[k] + (threshold - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def comparator_crossing(workdir, header, netlist, level, static=0.0):
    """Simulates one ramp through the level; returns (effective offset in V, delay in s).

    The effective offset is the input difference at out's edge, after the comparator's own kick through
    the source resistance. The delay runs from the moment the inputs pass static (the static trip point,
    V) to that edge, as kr_comp's delay row counts it."""
    start = level - START_BELOW
    end = level + START_BELOW
    stop = RUN_UP + 2 * START_BELOW / SLOPE
    name = f"comparator_{level:.3f}".replace(".", "v")
    data = f"{name}.txt"
    deck = DECK.format(level=level, header=header, netlist=netlist, wire_loads=spice.WIRE_LOADS,
                       bias_wires=spice.BIAS_WIRES, ohms=SOURCE_OHMS, start=start, end=end, run_up=RUN_UP,
                       stop=stop, data=data)
    run_ngspice(deck, workdir, name)
    time, (inp, inn, out) = read_waveforms(Path(workdir) / data, 3, stop)

    supply = float(os.environ.get("SIGNOFF_VDD", "0") or 0) or float(np.max(out))
    if np.max(out) < 0.9 * supply or out[0] > 0.1 * supply:
        raise SimulationError(f"comparator output never switched cleanly at {level} V")
    fired = first_rising(time, out, supply / 2)
    crossed = first_rising(time, inp - inn, static)
    offset = float(np.interp(fired, time, inp) - np.interp(fired, time, inn))
    return offset, fired - crossed


def servo_deck(header, netlist, level, control=()):
    """kr_comp held at its trip point by a DC servo with inn at level; control adds lines after the
    operating point, which prints static_mv, out_v and supply_v.

    The servo drives inp - inn from out through 1 Gohm and 1 F, so it holds out near half the supply at
    DC and leaves the loop open above a fraction of a nanohertz. One operating point replaces a DC sweep
    of the input, which restarts every point with gmin stepping under signoff's HSPICE compatibility
    mode (158 s of CPU for a 1201-point sweep at tt, against 4 s for this deck).
    """
    return "\n".join([
        f"kr_comp static trip at {level:.4g} V",
        f'.include "{header}"', f'.include "{netlist}"', spice.WIRE_INCLUDE, "",
        "vdd vdda 0 {vdd}", "iref 0 iref 1u",
        "xbias vdda 0 iref level vbp vbpc vbn vbnc kr_bias", spice.BIAS_WIRES, "",
        "* Inputs through the delay deck's source resistance, noiseless",
        f"vlevel inn_src 0 {level:.9g}", f"rinn inn_src inn {SOURCE_OHMS:g} noisy=0",
        "einp inp_trip inn_src servo 0 1", "vin inp_src inp_trip dc 0 ac 1",
        f"rinp inp_src inp {SOURCE_OHMS:g} noisy=0", "",
        "xdut vdda 0 inp inn out vbp vbpc vbn vbnc kr_comp",
        "xload out 0 0 vdda vdda cmp sky130_fd_sc_hd__buf_1", "",
        "* DC servo onto the trip point",
        "bservo servo_in 0 v=100*({vdd}/2-v(out))",
        "rservo servo_in servo 1g noisy=0", "cservo servo 0 1", "",
        ".control", "set num_threads=1", "set numdgt=12", "let supply_v = @vdd[dc]", "print supply_v",
        "op", "let static_mv = (v(inp) - v(inn)) * 1000", "let out_v = v(out)", "print static_mv out_v",
        *control, "echo servo_done", ".endc", ".end", ""])


def on_trip(printed, path, names=("out_v",)):
    """Raises where the servo left out away from half the supply."""
    for name in names:
        if abs(printed[name] - printed["supply_v"] / 2) > SERVO_TOLERANCE:
            raise SimulationError(f"{path}: the servo left out at {printed[name]:.4f} V, off the trip point")


def static_offset(workdir, header, netlist, level):
    """Input difference at which out sits at half the supply, V."""
    name = f"comparator_static_{level:.3f}".replace(".", "v")
    printed, _ = spice.run(servo_deck(header, netlist, level), workdir, name, ["static_mv", "out_v", "supply_v"])
    on_trip(printed, Path(workdir) / f"{name}.log")
    return printed["static_mv"] * 1e-3


def comparator_figures(workdir, header, netlist, level):
    """Effective offset on the ramp (V), delay counted from the static trip point (s), static offset (V).

    The effective offset is the one that the trim target uses. It holds the kick of out's edge, so it
    lies further above the static offset than the delay times the slope.
    """
    static = static_offset(workdir, header, netlist, level)
    offset, delay = comparator_crossing(workdir, header, netlist, level, static)
    return offset, delay, static
