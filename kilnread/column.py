"""The column of channels on one ramp at transistor level: its decks, static points and conversions."""

import dataclasses
import os
import sys
import threading
from pathlib import Path

from . import column_ramp, conversion, oppoint, spice, static, trim
from .conversion import (BOUND_CLOCKS, CLOCK, COUNTS, EDGE, MAX_STEP, REST_TOLERANCE, RTL_IMAGES, START_EDGE,
                         START_TOLERANCE, crossing_position, edge_time, falling_times, rest_moves, rising_count)
from .ramp import read_waveforms
from .spice import ROOT, SimulationError

CHANNELS = 4
COLUMN_TOP = ROOT / "circuits" / "kilnread_column.spice"
TOPS = (spice.CHANNEL, COLUMN_TOP)
# Column wire on the shared ramp: 0.1 fF/um along one 455 um pixel pitch a channel. It takes the place of
# the single channel's ramp wire between kr_ramp and kr_comp.
WIRE_FF = 45.5
# The nets of kilnread that each channel of the column has on its own, outside kr_channel
OWN_LINES = ("level", "vbn", "vbnc")
IMAGE = "kr_ctrl_cosim_short_dwell_c4.vvp"
WAVEFORM_DATA = "column_waves.txt"

INPUTS = (["clk", "rst_n", "start", "lit", "gain0", "gain1", "gain2"] + [f"cmp{c}" for c in range(CHANNELS)]
          + ["further0", "further1"] + [f"lit_after{k}" for k in range(3)] + ["restart"]
          + [f"restart_count{k}" for k in range(8)])
OUTPUTS = conversion.padded(["ramp_rst"] + [f"sel{k}" for k in range(8)]
           + [f"code_{kind}{c}_{k}" for c in range(CHANNELS) for kind in ("dark", "lit") for k in range(8)]
           + ["done"] + [f"latched{c}" for c in range(CHANNELS)]
           + ["latched_late", "ended", "finished", "last_latched_late"])


def node(channel, net):
    """Path in a column deck of a net of channel number channel (None for the ramp's own bias and the ramp):
    inside its kr_channel, or on the column for its bias lines, the ramp and the ramp's lines."""
    if channel is None:
        return f"xdut.{net}"
    if net in OWN_LINES:
        return f"xdut.{net}{channel}"
    if "." in net or net in spice.channel_nets():
        return f"xdut.xch{channel}.{net}"
    return f"xdut.{net}"


def wires(channels=CHANNELS):
    """The wire loads of the column: each channel's as in the single channel, the ramp's bias lines as the
    single channel's bias lines, and the column wire on the ramp."""
    lines = [spice.WIRE_INCLUDE]
    for net, _, _ in spice.wire_loads():
        if net == "ramp":
            continue
        if net in OWN_LINES or net in spice.channel_nets():
            lines += [f"cw_{net}{c} {node(c, net)} 0 {{wire_{net}}}" for c in range(channels)]
        if net not in spice.channel_nets():
            lines.append(spice.wire(net, node(None, net)))
    lines.append(f"cw_column xdut.ramp 0 {WIRE_FF * channels:g}f $ column wire")
    return lines


def instance():
    """The column's instance line."""
    ports = ["vdda", "vddd", "0", "iref", "ramp_rst"] + [f"sel{k}" for k in range(8)] + [f"rtrim{k}" for k in range(4)]
    for c in range(CHANNELS):
        ports += [f"det_a{c}", f"det_b{c}", f"cmp{c}"] + [f"otrim{c}_{b}" for b in range(7)]
    return ["xdut " + " ".join(ports) + " kilnread_column"]


def detectors(vdets, detector=static.DEFAULT_DETECTOR):
    """One detector bench model on each channel's drains."""
    return [f'.include "{detector}"'] + [f"xdet{c} det_a{c} det_b{c} 0 kr_detector vdet={vdet:.9g}"
                                        for c, vdet in enumerate(vdets)]


def guess_lines(guess, bias=None):
    """Nodesets from a solved point, or else every channel from the channel's own start guess, where bias
    ({node: volts}) gives no better one."""
    if not guess:
        guess = {node(None, "ramp"): 0.3, node(None, "level"): 0.3}
        for c in range(CHANNELS):
            guess |= {node(c, net): volts for net, volts in static.START_GUESS.items()}
        guess |= bias or {}
    return [f".nodeset v({name})={volts:.9g}" for name, volts in sorted(guess.items())]


def bias_start(settled):
    """{node: volts} of kr_irefs and every kr_bias of the column, taken from the settled ramp deck of
    column_ramp, whose copies feed the same biases. Gmin and source stepping take long or fail on
    kr_irefs' copies into the biases (ss_cold), and the channel's start guesses hold no bias node."""
    lines = {net: net for net in ("level", "vbn", "vbnc", "vbp", "vbpc", "iramp", "ramp")}
    for c in range(CHANNELS):
        lines |= {f"lch{c}": f"level{c}", f"vbnch{c}": f"vbn{c}", f"vbncch{c}": f"vbnc{c}",
                  f"vbpch{c}": f"xch{c}.vbp", f"vbpcch{c}": f"xch{c}.vbpc", f"ich{c}": f"ich{c}"}
    start = {}
    for name, volts in settled.items():
        instance, _, inner = name.partition(".")
        if name in lines:
            start[f"xdut.{lines[name]}"] = volts
        elif instance in ("xirefs", "xbias", "xramp") and inner:
            start[f"xdut.{name}"] = volts
        elif instance.startswith("xbch") and inner:
            start[f"xdut.xch{instance[4:]}.xbias.{inner}"] = volts
    return start


def channel_start(point):
    """{node: volts} of every channel of the column from a static point of the single channel, whose channel
    and bias are the column's own."""
    start = {}
    for name, volts in point.items():
        inner = name[len("xdut."):]
        if name.startswith(f"xdut.{spice.CHANNEL_INSTANCE}."):
            start |= {f"xdut.xch{c}.{inner[len(spice.CHANNEL_INSTANCE) + 1:]}": volts for c in range(CHANNELS)}
        elif inner in OWN_LINES:
            start |= {node(c, inner): volts for c in range(CHANNELS)}
    return start


def static_deck(header, netlist, otrims, rtrim, vdets, gain=static.SEL_43DB, guess=None, bias=None):
    """The column with its logic lines held by DC sources, as while idle, up to its analyses. A cold start
    takes bias ({node: volts}, from bias_start) for the bias nodes where it is given."""
    lines = [f"* static column at gain {gain}, otrims {' '.join(map(str, otrims))}, rtrim {rtrim}",
             f'.include "{header}"', f'.include "{netlist}"', *spice.includes(TOPS),
             *instance(), *wires(), *detectors(vdets),
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}", "iref vdda iref 1u",
             *[f"ccmp{c} cmp{c} 0 5f" for c in range(CHANNELS)],
             ".option rshunt=1e12 klu"]
    for c, otrim in enumerate(otrims):
        lines += spice.bits(f"otrim{c}_", otrim, 7)
    lines += spice.bits("rtrim", rtrim, 4) + spice.bits("sel", 1 << gain, 8)
    lines += ["vrst ramp_rst_s 0 {vdd}", "rrst ramp_rst_s ramp_rst 1k"]
    return lines + guess_lines(guess, bias)


def checks(gain, vdets):
    """The false-point rules of every channel; wild is 1 when any channel breaks one."""
    lines = []
    for c, vdet in enumerate(vdets):
        linear = vdet * 10 ** ((36 + gain) / 20) < static.LINEAR_SWING
        lines += oppoint.check_lines(lambda net, c=c: node(c, net), linear) + [f"let wild{c} = wild"]
    return lines + ["let wild = " + " or ".join(f"wild{c}" for c in range(len(vdets)))]


def required(point):
    """The level and aout of every channel and the ramp must be in a point."""
    names = [node(None, "ramp")] + [node(c, net) for c in range(CHANNELS) for net in ("level", "aout")]
    if missing := [name for name in names if name not in point]:
        raise SimulationError(f"a column point lacks {', '.join(missing)}")
    return point


class StaticColumn:
    """Static points of the column in one ngspice process, each set by altering the sources of the codes
    and detector inputs on the loaded deck. A point that the checks find false, or that fails in the
    process, is solved again by static.solve in a process of its own, with its retries."""

    def __init__(self, folder, header, netlist, *, otrims=(64,) * CHANNELS, rtrim=8, vdets=(0.0,) * CHANNELS,
                 gain=static.SEL_43DB, guess=None, bias=None, name="column_session"):
        self.folder, self.header, self.netlist, self.guess, self.bias = Path(folder), header, netlist, guess, bias
        deck = static_deck(header, netlist, otrims, rtrim, vdets, gain, guess, bias) + [".end", ""]
        self.session = spice.Session("\n".join(deck), folder, name)
        found, _ = self.session.command(["let supply = @vdda[dc]", "print supply"], ["supply"])
        self.supply = found["supply"]

    def _sources(self, gain, otrims, rtrim, vdets):
        high = lambda code, bit: f"{self.supply if code >> bit & 1 else 0:g}"
        lines = [f"alter votrim{c}_{b} = {high(otrim, b)}" for c, otrim in enumerate(otrims) for b in range(7)]
        lines += [f"alter vrtrim{b} = {high(rtrim, b)}" for b in range(4)]
        lines += [f"alter vsel{b} = {self.supply if b == gain else 0:g}" for b in range(8)]
        return lines + [f"alter v.xdet{c}.vsrc_{side} = {vdet:.9g}" for c, vdet in enumerate(vdets) for side in "ab"]

    def point(self, otrims, rtrim, vdets, gain=static.SEL_43DB, name="column_point"):
        """({node: volts}, CPU seconds) of one point; the first point's CPU takes in the process's load."""
        point, cpu = static.held_point(self.session, self._sources(gain, otrims, rtrim, vdets), checks(gain, vdets),
                                       self.folder, name)
        if point:
            return required(point), cpu
        base = static_deck(self.header, self.netlist, otrims, rtrim, vdets, gain, self.guess, self.bias)
        point, more = static.solve(base, checks(gain, vdets), self.folder, name)
        return required(point), cpu + more

    def close(self):
        return self.session.close()


@dataclasses.dataclass
class ColumnResult:
    codes: tuple
    latch_times: tuple
    positions: tuple
    cpu_seconds: float
    folder: Path
    count_start: float
    analog_uw: float
    reversals: int = 0


def deck(header, netlist, vvp, *, otrims, rtrim, vdets, gain=7, start_point=None, stop_channels=None,
         max_step=MAX_STEP):
    """The text of a deck for one dark conversion of the column, from the static point start_point, that
    stops once every channel of stop_channels (all by default) has latched its code."""
    stop_channels = sorted(range(CHANNELS) if stop_channels is None else stop_channels)
    vdd = "{vdd}"
    lines = [f"kilnread column conversion at gain {gain}, otrims {' '.join(map(str, otrims))}, rtrim {rtrim}",
             f'.include "{header}"', f'.include "{netlist}"', *spice.includes(TOPS), "",
             "* Solver", ".option rshunt=1e12 klu"]
    if start_point:
        lines += [f".nodeset v({name})={volts:.9g}" for name, volts in sorted(start_point.items())]
    lines += ["", "* Column", *instance(), *wires(), *[f"ccmp{c} cmp{c} 0 5f" for c in range(CHANNELS)], "",
              "* Supplies and reference", f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd}", "iref 0 iref 1u", "",
              *detectors(vdets), "", "* Trims"]
    for c, otrim in enumerate(otrims):
        lines += spice.bits(f"otrim{c}_", otrim, 7)
    lines += spice.bits("rtrim", rtrim, 4) + [""]

    settings = {"further0": 0, "further1": 0, "restart": 0}
    settings |= {f"lit_after{k}": 0 for k in range(3)} | {f"restart_count{k}": 0 for k in range(8)}
    lines += conversion.logic_lines(gain, False, settings, INPUTS, OUTPUTS, vvp)

    # The transient stops once the channels that the figure needs have latched
    codes = [f"code_dark{c}_{k}" for c in range(CHANNELS) for k in range(8)]
    latched = [f"latched{c}" for c in range(CHANNELS)]
    readout = codes + latched
    lines += ["* Read-out",
              f"aread [{' '.join('d_' + name for name in readout)}] [{' '.join(readout)}] bit_out",
              ".model bit_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)",
              f"aneed [{' '.join(f'd_latched{c}' for c in stop_channels)}] d_needed needed",
              ".model needed d_and(rise_delay=10n fall_delay=10n)",
              "aneeded [d_needed] [needed] bit_out", ""]

    probes = [node(None, "ramp")] + [node(c, net) for c in range(CHANNELS) for net in ("level", "aout")]
    saved = [f"v({name})" for name in readout] + ["v(needed)", "v(ramp_rst)", "v(vddd)", "i(vdda)", "v(vdda)"]
    saved += [f"v(cmp{c})" for c in range(CHANNELS)] + [f"v({name})" for name in probes]
    stop = edge_time(START_EDGE + BOUND_CLOCKS)
    waves = ["v(ramp_rst)", "v(vddd)"] + [f"v(cmp{c})" for c in range(CHANNELS)] + [f"v({name})" for name in probes[1:]]
    control = [".control", "set num_threads=1", f"save {' '.join(saved)}", "stop when v(needed) > 0.5",
               f"tran {EDGE:g} {stop:.6g} 0 {max_step:g}", "let last = length(time) - 1",
               f"wrdata {WAVEFORM_DATA} {' '.join(waves)}"]
    for index, name in enumerate(probes):
        control += [f"let start{index} = v({name})[0]", f"print start{index}"]
    for c in range(CHANNELS):
        control += [f"let code{c}_bit{k} = v(code_dark{c}_{k})[last]" for k in range(8)]
        control += [f"print code{c}_bit{k}" for k in range(8)]
        # A channel that has not latched by the stop has no latch to measure
        control += [f"let latched_at{c} = v(latched{c})[last]", f"print latched_at{c}", f"if latched_at{c} > 0.5",
                    f"  meas tran latch{c}_s when v(latched{c})=0.5 rise=1", "end"]
    control += ["let end_s = time[last]", "print end_s", f"let bound_s = {stop:.6g}", "print bound_s",
                f"meas tran vdda_amps avg i(vdda) from={edge_time(START_EDGE):.6g} to=$&end_s",
                "let analog_uw = (1e-6 - vdda_amps) * v(vdda)[last] * 1e6", "print analog_uw",
                "echo conversion_done", ".endc", ".end", ""]
    return "\n".join(lines + control), probes


def _code(found, channel):
    code = 0
    for bit in range(8):
        value = found[f"code{channel}_bit{bit}"]
        if abs(value - 1) < 0.1:
            code |= 1 << bit
        elif abs(value) >= 0.1:
            raise SimulationError(f"channel {channel} bit {bit} reads {value:.3g}, neither 0 nor 1")
    return code


def simulate(folder, header, netlist, *, otrims, rtrim, vdets, point, gain=7, stop_channels=None,
             name="column_conversion"):
    """One dark conversion of the column from its static point; a ColumnResult. Channels that did not
    latch before the stop read code None. A failed or garbled run, a start away from the static point,
    a channel whose comparator chattered or whose crossing and code disagree raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = RTL_IMAGES / IMAGE
    if not vvp.is_file():
        raise SimulationError(f"no kr_ctrl image at '{vvp}'")
    link = folder / IMAGE
    link.unlink(missing_ok=True)
    link.symlink_to(vvp.resolve())
    if "SPICE_USERINIT_DIR" not in os.environ:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    stop_channels = list(range(CHANNELS) if stop_channels is None else stop_channels)
    wanted = [f"code{c}_bit{k}" for c in range(CHANNELS) for k in range(8)] + ["end_s", "bound_s", "analog_uw"]
    probes = []

    def deck_at(step):
        text, found = deck(header, netlist, f"./{IMAGE}", otrims=otrims, rtrim=rtrim, vdets=vdets, gain=gain,
                           start_point=point, stop_channels=stop_channels, max_step=step)
        probes[:] = found
        return text

    found, cpu, reversals = conversion.run_deck(deck_at, folder, name, wanted, r"code\d_bit\d|latch\d_s")

    for index, probe in enumerate(probes):
        moved = found[f"start{index}"] - point[probe]
        if abs(moved) > START_TOLERANCE:
            raise SimulationError(f"{folder / name}: the transient starts with {probe} {moved * 1e3:+.1f} mV "
                                  "from the static operating point")

    columns = 2 + CHANNELS + 2 * CHANNELS
    time, waves = read_waveforms(folder / WAVEFORM_DATA, columns, found["end_s"])
    ramp_rst, supply, cmps, rest = waves[0], waves[1], waves[2:2 + CHANNELS], waves[2 + CHANNELS:]
    falls = falling_times(time, ramp_rst, supply)
    if len(falls) != 1:
        raise SimulationError(f"{folder / name}: ramp_rst fell {len(falls)} times in one conversion")
    begin = falls[0]
    moves = rest_moves(time, {f"wave{k}": wave for k, wave in enumerate(rest)}, begin)
    for label, move in moves.items():
        if abs(move) > REST_TOLERANCE:
            raise SimulationError(f"{folder / name}: {probes[1 + int(label[4:])]} moved {move * 1e6:+.1f} uV "
                                  "before the first count")

    codes, latches, positions = [], [], []
    for c in range(CHANNELS):
        done = found.get(f"latched_at{c}", 0) > 0.5
        latch = found.get(f"latch{c}_s") if done else None
        if c in stop_channels and latch is None:
            raise SimulationError(f"{folder / name}: channel {c} never latched")
        code = _code(found, c) if done else None
        position = crossing_position(time, cmps[c], supply, begin)
        if done:
            if not begin < latch <= begin + (COUNTS + 3) * CLOCK:
                raise SimulationError(f"{folder / name}: channel {c} latched at {latch:.4g} s, outside its count")
            if (rises := rising_count(time, cmps[c], supply, begin, latch)) > 1:
                raise SimulationError(f"{folder / name}: cmp{c} rose {rises} times before its latch, so its "
                                      "comparator chattered at its crossing")
            if abs(int(position) - code) > 1:
                raise SimulationError(f"{folder / name}: cmp{c} rose at count {position:.2f}, but channel {c} "
                                      f"wrote code {code}")
        codes.append(code)
        latches.append(latch)
        positions.append(position if done else None)
    return ColumnResult(tuple(codes), tuple(latches), tuple(positions), cpu, folder, begin,
                        found["analog_uw"], reversals)


class TransistorColumn:
    """The measurements of the column in the bench's folder: the shared ramp's codes in one ngspice
    process, the static points in another, and each conversion in one of its own."""

    def __init__(self, folder=None, header=None, netlist=None, sel=static.SEL_43DB):
        if folder is None:
            header, netlist, folder = spice.environment()
        self.folder, self.header, self.netlist, self.sel = Path(folder), header, netlist, sel
        self.cpu = 0.0
        self.runs = 0
        self.points = {}
        self.conversions = {}
        self.full_scales = {}
        self.comparator = None
        self.session = None
        # (otrims, rtrim, vdets) of the point that the session's process started from; None when cold
        self.session_start = None
        self.ramp = None
        self.ramp_start = None

    def ramp_full_scale(self, rtrim):
        """Shared ramp's rise over 256 counts with every comparator and the column wire on it, V."""
        if rtrim not in self.full_scales:
            if self.ramp is None:
                self.ramp_start, cpu = column_ramp.settled_point(self.folder / "settle", self.header, self.netlist)
                self.cpu += cpu
                self.ramp = column_ramp.ColumnRamp(self.folder / "ramp", self.header, self.netlist, self.ramp_start)
            self.full_scales[rtrim], _ = self.ramp.full_scale(rtrim)
            self.cpu += self.ramp.take_cpu()
            self.runs += 1
            report(f"shared ramp at rtrim {rtrim}: {self.full_scales[rtrim]:.4f} V over 256 counts")
        return self.full_scales[rtrim]

    def comparator_offset(self, rtrim):
        """The comparator's own effective offset on a ramp at the ramp's level, V, as the channel's trim
        takes it."""
        if self.comparator is None:
            from .comparator import comparator_figures
            level = self.point((64,) * CHANNELS, rtrim, (0.0,) * CHANNELS)[node(None, "level")]
            self.comparator = comparator_figures(self.folder / "comparator", self.header, self.netlist, level)
            report(f"comparator on the ramp: effective offset {self.comparator[0] * 1e3:.2f} mV")
        return self.comparator[0]

    def point(self, otrims, rtrim, vdets):
        """The column's operating point with the ramp held in reset, found once for each set of codes and
        inputs. As in the channel, the first point of a process starts from the start guesses, and the
        process is loaded again from the nearest point found so far when it started cold or at another
        rtrim or inputs than the point asked for; from there each point converges directly."""
        key = (tuple(otrims), rtrim, tuple(vdets))
        if key not in self.points:
            near = min(((k[2] != key[2], k[1] != rtrim, sum(abs(a - b) for a, b in zip(k[0], key[0])), k)
                        for k in self.points), default=None)
            start = near and near[3]
            if (self.session is None or self.session_start is None and start
                    or start and self.session_start[1:] != key[1:] and start[1:] == key[1:]):
                self.close_session()
                name = f"session_{len(self.points)}"
                bias = None
                if not start:
                    # Gmin stepping of the whole column from the channel's start guesses took minutes at
                    # ss_cold, so the first point starts from one channel's own point and the ramp's biases.
                    single, cpu = static.static_point(self.folder / "channel", self.header, self.netlist,
                                                      gain=self.sel, otrim=64, rtrim=rtrim)
                    self.cpu += cpu
                    bias = channel_start(single) | (bias_start(self.ramp_start) if self.ramp_start else {})
                self.session = StaticColumn(self.folder, self.header, self.netlist, otrims=key[0], rtrim=rtrim,
                                            vdets=key[2], gain=self.sel, name=name, bias=bias,
                                            guess=start and static.warm_start(self.points[start]))
                self.session_start = start
            found, cpu = self.session.point(key[0], rtrim, key[2], self.sel, name=f"point_{len(self.points)}")
            self.cpu += cpu
            self.runs += 1
            self.points[key] = found
            levels = ", ".join(f"{(found[node(c, 'aout')] - found[node(c, 'level')]) * 1e3:.2f}"
                               for c in range(CHANNELS))
            report(f"column point at otrims {' '.join(map(str, key[0]))}, rtrim {rtrim}: aout above the level "
                   f"{levels} mV")
        return self.points[key]

    def dark_levels(self, otrims, rtrim, vdets=(0.0,) * CHANNELS):
        point = self.point(otrims, rtrim, vdets)
        return [point[node(c, "aout")] - point[node(c, "level")] for c in range(CHANNELS)]

    def convert(self, otrims, rtrim, vdets=(0.0,) * CHANNELS, stop_channels=None, name=None):
        """One conversion of the column, run once for each set of codes, inputs and latches to wait for."""
        stops = tuple(sorted(range(CHANNELS) if stop_channels is None else stop_channels))
        key = (tuple(otrims), rtrim, tuple(vdets), stops)
        if key not in self.conversions:
            name = name or f"conversion_{len(self.conversions)}"
            point = self.point(key[0], rtrim, key[2])
            # A process of the whole column holds about 3 GB, so the static points' process ends before the
            # conversion's starts, and the next point loads it again.
            self.close_session()
            result = simulate(self.folder / name, self.header, self.netlist, otrims=key[0], rtrim=rtrim,
                              vdets=key[2], point=point, gain=self.sel,
                              stop_channels=stops)
            self.cpu += result.cpu_seconds
            self.runs += 1
            self.conversions[key] = result
            places = ", ".join("-" if place is None else f"{place:.2f}" for place in result.positions)
            report(f"column conversion {name} at otrims {' '.join(map(str, key[0]))}, rtrim {rtrim}: codes "
                   f"{' '.join('-' if code is None else str(code) for code in result.codes)}, crossings {places}")
        return self.conversions[key]

    def close_session(self):
        if self.session is not None:
            self.cpu += self.session.close()
            self.session = None

    def close(self):
        """Ends the processes of the static points and the ramp, counting the CPU that no point took in."""
        self.close_session()
        if self.ramp is not None:
            self.cpu += self.ramp.close()
            self.ramp = None


def report(line):
    """A line of progress on stderr, kept in the bench's log."""
    print(line, file=sys.stderr, flush=True)


class Lockstep:
    """The channels' trims side by side. Each measurement that a channel's trim asks for waits until every
    channel still trimming has asked, and one column deck then answers them all: a static point for the
    dark levels, a conversion for the crossings. A channel that asks nothing keeps its last code."""

    def __init__(self, column, rtrim, otrims=(64,) * CHANNELS):
        self.column, self.rtrim = column, rtrim
        self.otrims = list(otrims)
        self.active = set(range(CHANNELS))
        self.asked, self.answers = {}, {}
        self.lock = threading.Condition()

    def ask(self, channel, kind, rtrim, otrim):
        if rtrim != self.rtrim:
            raise ValueError(f"channel {channel} asks at rtrim {rtrim}, and the shared ramp is at {self.rtrim}")
        with self.lock:
            self.asked[channel] = (kind, otrim)
            self._answer()
            while channel not in self.answers:
                self.lock.wait()
            answer = self.answers.pop(channel)
        if isinstance(answer, BaseException):
            raise answer
        return answer

    def leave(self, channel):
        with self.lock:
            self.active.discard(channel)
            self._answer()

    def _answer(self):
        if not self.asked or not self.active <= set(self.asked):
            return
        for kind in ("level", "position"):
            group = [channel for channel, (asked, _) in self.asked.items() if asked == kind]
            if not group:
                continue
            for channel in group:
                self.otrims[channel] = self.asked[channel][1]
            try:
                if kind == "level":
                    values = self.column.dark_levels(self.otrims, self.rtrim)
                else:
                    values = self.column.convert(self.otrims, self.rtrim).positions
                self.answers.update({channel: values[channel] for channel in group})
            except Exception as error:  # every waiting trim fails with the deck's error
                self.answers.update({channel: error for channel in group})
        self.asked.clear()
        self.lock.notify_all()


class ChannelView:
    """One channel of the column as the trim procedure sees a channel."""

    def __init__(self, column, lockstep, channel):
        self.column, self.lockstep, self.channel = column, lockstep, channel

    def ramp_full_scale(self, rtrim):
        return self.column.full_scales[rtrim]

    def comparator_offset(self, rtrim):
        return self.column.comparator_offset(rtrim)

    def dark_level(self, rtrim, otrim):
        return self.lockstep.ask(self.channel, "level", rtrim, otrim)

    def dark_position(self, rtrim, otrim):
        return self.lockstep.ask(self.channel, "position", rtrim, otrim)


def trim_column(column):
    """The column trim: the shared ramp's bits once, with every comparator on the ramp, then every channel's
    offset bits by the channel's own procedure, all channels from the same static points and conversions.
    Returns the ramp's search and a list of each channel's Trim, or the error that stopped it; the codes
    at which every channel's search ended, a failed one's too, are left in column.ended_otrims."""
    ramp = trim.binary_search(column.ramp_full_scale, trim.RAMP_BITS, trim.FULL_SCALE)
    column.comparator_offset(ramp.code)
    lockstep = Lockstep(column, ramp.code)
    results = [None] * CHANNELS

    def run(channel):
        try:
            results[channel] = trim.trim(ChannelView(column, lockstep, channel))
        except Exception as error:
            results[channel] = error
        finally:
            lockstep.leave(channel)

    threads = [threading.Thread(target=run, args=(channel,)) for channel in range(CHANNELS)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    column.ended_otrims = tuple(lockstep.otrims)
    return ramp, results
