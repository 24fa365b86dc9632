"""Fits of the channel model from simulations of the blocks alone, at the corner that signoff sets."""

import math
import re
from pathlib import Path

import numpy as np

from . import oppoint, spice
from .static import START_GUESS, warm_start
from .comparator import SLOPE as COMPARATOR_SLOPE
from .comparator import comparator_crossing, on_trip, servo_deck
from .ramp import MAX_STEP as RAMP_MAX_STEP
from .ramp import read_waveforms
from .model import GAINS, OFFSET_BITS, RAMP_BITS, Model
from .spice import ROOT, SimulationError

CLOCK = 100e-9
COUNTS = 256
LIT_VOLTS = 3.0e-3
RAMP_RELEASE = 1e-6
# The ramp's rise at code 128, where the model bench compares a conversion
MID_SCALE_RISE = 0.5
SEL_43DB = GAINS - 1
OTRIM_MIDDLE = 1 << (OFFSET_BITS - 1)
DETECTOR = ROOT / "benches" / "detector.spice"
# Band of the comparator's input-referred noise estimate, from 1 kHz up to the 10 MHz clock
NOISE_BAND = (1e3, 10e6)
AMPLIFIER_NODES = ("out", "diff", "level", "inputs")


class FitError(ValueError):
    """A fit input is missing, garbled or not a finite number."""


def number(printed, name):
    """A finite float from what a deck printed under name."""
    if name not in printed:
        raise FitError(f"no value printed for {name}")
    value = printed[name]
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} holds {value!r}, not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{name} holds {value!r}, not a finite number")
    return value


def read_printed(path):
    """{name: text} of every 'name = value' line in a log; the fits judge the values."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no log at {path}")
    return {name.lower(): value for name, value in
            re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", path.read_text(errors="replace"))}


# Amplifier

def amplifier_points(lit=LIT_VOLTS):
    """(sel, otrim, vdet) of every operating point: dark and lit at each gain, then the single otrim
    bits at 43 dB."""
    points = []
    for sel in range(GAINS):
        points += [(sel, OTRIM_MIDDLE, 0.0), (sel, OTRIM_MIDDLE, lit)]
    points += [(SEL_43DB, otrim, 0.0) for otrim in [0] + [1 << k for k in range(OFFSET_BITS - 1)]]
    return points


def point_name(sel, otrim, vdet):
    return f"g{sel}_o{otrim}_{'lit' if vdet else 'dark'}"


def amplifier_netlist(header, netlist, point, start=None, detector=DETECTOR):
    """Bias, core, trim DAC and network with the comparator as load, set to point (sel, otrim, vdet).
    start ({node: volts}) gives a nodeset on every node; without it the solver starts from guesses on
    the level, the amplifier and the network."""
    sel, otrim, vdet = point
    lines = ["kilnread model fit: amplifier operating points",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{detector}"', spice.WIRE_INCLUDE, "",
             "* Supply and reference", "vdda vdda 0 {vdd}", "iref vdda iref dc 1u", ""]

    # The element order follows the amplifier benches' fixture, whose operating points converge at
    # every corner in this order.
    lines += ["* Channel",
              f"xdet det_a det_b 0 kr_detector vdet={vdet:.9g}",
              "xbias vdda 0 iref level vbp vbpc vbn vbnc kr_bias", spice.BIAS_WIRES,
              "xcore vdda 0 det_a det_b pre_sig pre_ref inp inn aout_core vbp vbpc kr_core",
              "xdac vdda 0 otrim0 otrim1 otrim2 otrim3 otrim4 otrim5 otrim6 pre_sig pre_ref vbn vbnc kr_trimdac",
              "xnet vdda 0 pre_sig_net pre_ref_net level aout inp inn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 kr_gainnet",
              "", "* Comparator as the load, with the ramp held at the level",
              "xcomp vdda 0 level aout cmp vbp vbpc vbn vbnc kr_comp",
              spice.wire("aout"), ""]
    lines += ["* Offset trim", *spice.bits("otrim", otrim, OFFSET_BITS)]
    lines += ["* Gain select, one-hot", *spice.bits("sel", 1 << sel, GAINS)]
    lines += ["", "* Zero-volt links in place of the loop and string probes",
              "vprobe aout aout_core 0", "vam_sig pre_sig pre_sig_net 0", "vam_ref pre_ref pre_ref_net 0", "",
              "* Wire loads", *[spice.wire(net) for net in ("pre_sig", "pre_ref", "inp", "inn")], ""]

    # The res_xhigh_po strings admit false points far off the rails, so every node gets a 1 Tohm
    # shunt and the solver starts near the true point.
    lines += ["* Solver", ".option rshunt=1e12 klu"]
    lines += [f".nodeset v({node})={volts:.10g}" for node, volts in (start or START_GUESS).items()]
    return lines + [""]


def solve(name=None):
    """Control lines for one checked operating point. A false point (kilnread.oppoint) is solved again
    with the spice3 gmin ladder and finer source steps, and NAME_false says whether it stayed false."""
    check = oppoint.check_lines()
    return ["option gminsteps=1", "op", *check,
            "if wild", "  let const.retries = const.retries + 1", "  option gminsteps=100 srcsteps=300",
            "  op", *["  " + line for line in check], "end", f"let {name}_false = wild", f"print {name}_false"]


def start_deck(header, netlist, point):
    """The first point alone, from the guesses, with every node voltage written to start_point.txt."""
    control = [".control", "set num_threads=1", "set numdgt=12", "let retries = 0", *solve("start"),
               "unlet wild start_false", "print all > start_point.txt", "echo start_done", ".endc", ".end", ""]
    return "\n".join(amplifier_netlist(header, netlist, point) + control)


def amplifier_deck(header, netlist, points, start=None):
    """Every point in turn. Each prints NAME_out (aout less the level), NAME_diff (pre_ref less pre_sig),
    NAME_level, NAME_inputs (inp less inn) and NAME_false, and the deck prints vdet_lit.

    Each op starts again from the nodesets, and alter keeps the circuit, which reset would build again
    at a second or more a point.
    """
    high = "$&supply"
    control = [".control", "set num_threads=1", "set numdgt=12", "let retries = 0", "let supply = @vdda[dc]",
               f"let vdet_lit = {max(vdet for _, _, vdet in points):.9g}", "print vdet_lit"]
    for sel, otrim, vdet in points:
        name = point_name(sel, otrim, vdet)
        control += [f"* {name}"]
        control += [f"alter vsel{k} dc = {high if k == sel else 0}" for k in range(GAINS)]
        control += [f"alter votrim{k} dc = {high if otrim >> k & 1 else 0}" for k in range(OFFSET_BITS)]
        control += [f"alter v.xdet.vsrc_{side} dc = {vdet:.9g}" for side in "ab"]
        control += solve(name)
        control += [f"let {name}_out = v(aout) - v(level)", f"let {name}_diff = v(pre_ref) - v(pre_sig)",
                    f"let {name}_level = v(level)", f"let {name}_inputs = v(inp) - v(inn)"]
        control += [f"print {name}_{node}" for node in AMPLIFIER_NODES]
    control += ["print const.retries", "echo amplifier_done", ".endc", ".end", ""]
    return "\n".join(amplifier_netlist(header, netlist, points[0], start) + control)


def read_start(path):
    """{node: volts} of the circuit's nodes in a 'print all' listing. Device-internal nodes are left out,
    and so are the nodes that the sources of each point drive and those that kilnread.static.warm_start
    leaves out."""
    point = {}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"^\s*(?:v\()?([\w.]+)\)?\s*=\s*(\S+)\s*$", line)
        if found and not re.match(r"m\.|@|(otrim|sel)\d(_s)?$|det_[ab]$|xdet\.|vdda$", found[1].lower()):
            point[found[1].lower()] = float(found[2])
    return warm_start(point)


def run_amplifier(folder, header, netlist, lit=LIT_VOLTS):
    """Runs the amplifier deck; returns the path of its log and the CPU seconds.

    A first run solves the first point alone, and its node voltages become the nodesets of the main
    run. From them most points converge without gmin stepping: both runs took 43 s of CPU, where one run
    from the guesses took 110 s (this deck, ss_hot, extracted core). Where that first point is false,
    the main run starts from the guesses.
    """
    folder = Path(folder)
    points = amplifier_points(lit)
    printed, cpu = spice.run(start_deck(header, netlist, points[0]), folder, "start_point", ["start_false"])
    start = None if printed["start_false"] else read_start(folder / "start_point.txt")
    _, more = spice.run(amplifier_deck(header, netlist, points, start), folder, "amplifier")
    log = folder / "amplifier.log"
    if "amplifier_done" not in log.read_text():
        raise SimulationError(f"{log}: the amplifier deck did not finish")
    return log, cpu + more


def fit_amplifier(printed):
    """Preamp, network and trim DAC parameters, and the level, from the amplifier deck's values.

    The network's input arms load the preamp differently at each tap, so the preamp difference is
    taken at 43 dB, and the network gain of every other setting is its drain gain over that preamp
    gain. The model's gain is then exact at every setting, and exact in difference terms at 43 dB.
    """
    points = amplifier_points(number(printed, "vdet_lit"))
    values = {}
    for point in points:
        name = point_name(*point)
        if number(printed, f"{name}_false") != 0:
            raise FitError(f"the operating point {name} stayed false after a second solve")
        values[point] = {node: number(printed, f"{name}_{node}") for node in AMPLIFIER_NODES}
    lit = points[1][2]
    if lit <= 0:
        raise FitError(f"the lit detector voltage is {lit!r}, not positive")

    def at(sel, otrim, vdet, node):
        return values[sel, otrim, vdet][node]

    top = SEL_43DB
    preamp_gain = (at(top, OTRIM_MIDDLE, lit, "diff") - at(top, OTRIM_MIDDLE, 0.0, "diff")) / lit
    if not preamp_gain > 0:
        raise FitError(f"the preamp difference falls with light ({preamp_gain:.4g} V/V)")

    # Trim DAC at 43 dB
    dac_zero = at(top, 0, 0.0, "diff")
    dac_weights = tuple(at(top, 1 << k, 0.0, "diff") - dac_zero for k in range(OFFSET_BITS - 1))
    dac_weights += (at(top, OTRIM_MIDDLE, 0.0, "diff") - dac_zero,)
    dac_middle = dac_zero + dac_weights[-1]

    network_gain, network_offset = [], []
    for sel in range(GAINS):
        dark, bright = at(sel, OTRIM_MIDDLE, 0.0, "out"), at(sel, OTRIM_MIDDLE, lit, "out")
        gain = (bright - dark) / lit / preamp_gain
        if not gain > 0:
            raise FitError(f"aout does not rise with light at gain setting {sel}")
        network_gain.append(gain)
        network_offset.append(dark - gain * dac_middle)
    return {"preamp_gain": preamp_gain, "network_gain": tuple(network_gain),
            "network_offset": tuple(network_offset), "dac_zero": dac_zero, "dac_weights": dac_weights,
            "level": at(top, OTRIM_MIDDLE, 0.0, "level")}


# Ramp

def ramp_codes():
    return [0] + [1 << k for k in range(RAMP_BITS)]


def ramp_deck(header, netlist, codes):
    """kr_bias and kr_ramp with the loads that the top gives the ramp: the comparator, whose other input
    sits above the ramp's range as aout does before a crossing, and the top's wire loads. One transient
    for each rtrim code writes ramp_rtrimN.txt (time and the ramp, ramp_rst at the ramp and the level)."""
    stop = RAMP_RELEASE + (COUNTS + 5) * CLOCK
    lines = ["kilnread model fit: ramp at rtrim 0 and each single bit",
             f'.include "{header}"', f'.include "{netlist}"', spice.WIRE_INCLUDE, "",
             "vdd vdda 0 {vdd}", "iref 0 iref 1u",
             "xbias vdda 0 iref level vbp vbpc vbn vbnc kr_bias", spice.BIAS_WIRES, "",
             "* ramp_rst through the kit buffer of the top",
             f"vrst rst_src 0 pwl(0 {{vdd}} {RAMP_RELEASE:g} {{vdd}} {RAMP_RELEASE + 1e-9:g} 0)",
             "xbrst rst_src 0 0 vdda vdda rst_a sky130_fd_sc_hd__buf_2", "",
             *[f"vrtrim{k} rtrim{k} 0 0" for k in range(RAMP_BITS)],
             "xramp vdda 0 level ramp rst_a rtrim0 rtrim1 rtrim2 rtrim3 vbn vbnc kr_ramp", "",
             "* Comparator as the load",
             "vinn inn 0 {vdd}",
             "xcomp vdda 0 ramp inn cmp_a vbp vbpc vbn vbnc kr_comp",
             "xbcmp cmp_a 0 0 vdda vdda cmp sky130_fd_sc_hd__buf_1", "",
             "* Wire loads of the top",
             spice.wire("ramp"), spice.wire("rst_a"), "", ".option klu", "",
             ".control", "set num_threads=1", "let supply = @vdd[dc]", "save v(ramp) v(rst_a) v(level)"]
    high = "$&supply"
    for code in codes:
        lines += [f"alter vrtrim{k} dc = {high if code >> k & 1 else 0}" for k in range(RAMP_BITS)]
        lines += [f"tran 20n {stop:.6g} 0 {RAMP_MAX_STEP:g}", f"wrdata ramp_rtrim{code}.txt v(ramp) v(rst_a) v(level)"]
    lines += ["echo ramp_done", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ramp(folder, header, netlist):
    """Runs the ramp deck; returns {rtrim: waveform file} and the CPU seconds."""
    folder = Path(folder)
    _, cpu = spice.run(ramp_deck(header, netlist, ramp_codes()), folder, "ramp")
    if "ramp_done" not in (folder / "ramp.log").read_text():
        raise SimulationError(f"{folder / 'ramp.log'}: the ramp deck did not finish")
    return {code: folder / f"ramp_rtrim{code}.txt" for code in ramp_codes()}, cpu


def read_ramp(path):
    """time, ramp, ramp_rst and level from a wrdata file of the ramp deck."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no ramp waveform at {path}")
    try:
        time, (ramp, reset, level) = read_waveforms(path, 3, RAMP_RELEASE + COUNTS * CLOCK)
    except SimulationError as error:
        raise FitError(str(error)) from None
    return time, ramp, reset, level


def ramp_counts_fit(path):
    """(pedestal, slope, bow) of one ramp waveform: the ramp less the level at the fall of ramp_rst,
    against counts from that fall, a quadratic through counts 1 to 256.

    The level is taken at the fall, because the comparator's edge as the ramp passes its input kicks
    the shared bias lines and moves the level by a few millivolts for about a microsecond. In a
    conversion that edge ends the count.
    """
    time, ramp, reset, level = read_ramp(path)
    supply = reset[0]
    if not supply > 0:
        raise FitError(f"{path}: ramp_rst does not start high")
    falls = np.flatnonzero((reset[:-1] > supply / 2) & (reset[1:] <= supply / 2))
    if len(falls) != 1:
        raise FitError(f"{path}: ramp_rst falls {len(falls)} times, not once")
    k = falls[0]
    fall = time[k] + (reset[k] - supply / 2) / (reset[k] - reset[k + 1]) * (time[k + 1] - time[k])
    counts = np.arange(1, COUNTS + 1)
    moments = fall + counts * CLOCK
    if moments[-1] > time[-1]:
        raise FitError(f"{path} ends before count {COUNTS}")
    rise = np.interp(moments, time, ramp) - np.interp(fall, time, level)
    bow, slope, pedestal = np.polyfit(counts, rise, 2)
    if not slope > 0:
        raise FitError(f"{path}: the ramp does not rise")
    return float(pedestal), float(slope), float(bow)


def fit_ramp(files):
    """Ramp parameters from {rtrim: waveform file} at rtrim 0 and each single bit.

    The slope of each bit is its own slope less that of rtrim 0; the pedestal and bow are the means
    over the runs.
    """
    missing = [code for code in ramp_codes() if code not in files]
    if missing:
        raise FitError(f"no ramp waveform for rtrim {', '.join(map(str, missing))}")
    fits = {code: ramp_counts_fit(files[code]) for code in ramp_codes()}
    base = fits[0][1]
    return {"ramp_base": base,
            "ramp_weights": tuple(fits[1 << k][1] - base for k in range(RAMP_BITS)),
            "ramp_bow": float(np.mean([bow for _, _, bow in fits.values()])),
            "ramp_pedestal": float(np.mean([pedestal for pedestal, _, _ in fits.values()]))}


# Comparator

def comparator_deck(header, netlist, level, band=NOISE_BAND):
    """The comparator's servo deck at the level, with the input-referred noise over band there
    (cmp_noise_v) and the static offset at mid-scale (mid_static_mv)."""
    low, high = band
    return servo_deck(header, netlist, level, [
        f"noise v(out) vin dec 50 {low:g} {high:g} 1",
        "let cmp_noise_v = inoise_total", "print cmp_noise_v",
        f"alter vlevel dc = {level + MID_SCALE_RISE:.9g}",
        "op", "let mid_static_mv = (v(inp) - v(inn)) * 1000", "let mid_out_v = v(out)",
        "print mid_static_mv mid_out_v"])


def run_comparator(folder, header, netlist, level):
    """The comparator bench's ramp deck at the level and at mid-scale, and the servo deck: the numbers
    that they gave."""
    folder = Path(folder)
    printed, _ = spice.run(comparator_deck(header, netlist, level), folder, "comparator",
                           ["static_mv", "mid_static_mv", "cmp_noise_v", "out_v", "mid_out_v", "supply_v"])
    on_trip(printed, folder / "comparator.log", ("out_v", "mid_out_v"))
    effective, _ = comparator_crossing(folder, header, netlist, level)
    middle, _ = comparator_crossing(folder, header, netlist, level + MID_SCALE_RISE)
    return {"effective_offset": effective, "static_offset": printed["static_mv"] * 1e-3,
            "mid_effective_offset": middle, "mid_static_offset": printed["mid_static_mv"] * 1e-3,
            "noise": printed["cmp_noise_v"]}


def comparator_delay(effective, static):
    """The effective offset's lag behind the static trip on the comparator bench's ramp, s. It holds the
    kick of the comparator's edge, so it is longer than the delay that kr_comp's row measures."""
    return (effective - static) / COMPARATOR_SLOPE


def fit_comparator(printed):
    """Comparator parameters from what its decks gave: the static offset, the effective offset on a ramp
    of about one LSB a clock (which gives the delay from the static trip), both at the level and at
    mid-scale, and the input noise."""
    static = number(printed, "static_offset")
    delay = comparator_delay(number(printed, "effective_offset"), static)
    mid_static = number(printed, "mid_static_offset")
    mid_delay = comparator_delay(number(printed, "mid_effective_offset"), mid_static)
    noise = number(printed, "noise")
    for where, value in (("the level", delay), ("mid-scale", mid_delay)):
        if value < 0:
            raise FitError(f"the comparator's effective offset at {where} lies below its static offset, "
                           "which gives it a negative delay")
    if noise < 0:
        raise FitError(f"the comparator noise reads {noise:.4g} V")
    return {"comparator_offset_v": static, "comparator_delay": delay, "comparator_noise_v": noise,
            "comparator_offset_slope": (mid_static - static) / MID_SCALE_RISE,
            "comparator_delay_slope": (mid_delay - delay) / MID_SCALE_RISE}


# Whole model

def build(amplifier, ramp, comparator):
    """The model from the three fits' dicts."""
    fields = amplifier | ramp | comparator
    fields.pop("level", None)
    try:
        return Model(**fields)
    except (TypeError, ValueError) as error:
        raise FitError(f"the fitted parameters make no model: {error}") from None


def fit(folder, header, netlist):
    """Runs every block deck in folder: the model, and the comparator's numbers at the level and at
    mid-scale."""
    folder = Path(folder)
    log, _ = run_amplifier(folder / "amplifier", header, netlist)
    amplifier = fit_amplifier(read_printed(log))
    files, _ = run_ramp(folder / "ramp", header, netlist)
    ramp = fit_ramp(files)
    comparator = run_comparator(folder / "comparator", header, netlist, amplifier["level"])
    return build(amplifier, ramp, fit_comparator(comparator)), comparator
