"""Conversions of the whole channel at transistor level, with kr_ctrl co-simulated in Icarus."""

import dataclasses
import os
import re
from pathlib import Path

import numpy as np

from . import spice
from .comparator import first_rising
from .ramp import read_waveforms
from .spice import ROOT, SimulationError
from .static import AOUT, DEFAULT_DETECTOR, DEFAULT_TOP, LEVEL, RAMP, static_point

CLOCK = 100e-9
EDGE = 1e-9
FIRST_EDGE = 50e-9 + EDGE / 2
COUNTS = 256
START_EDGE = 3
RESTART_LEAD = 2
# A bound on one conversion, far above any dwell plus the count. The transient stops on kr_ctrl's
# markers long before it; one that runs into the bound is an error.
BOUND_CLOCKS = 1024
RELEASE = 20e-9
RESET_END = 220e-9
START_TOLERANCE = 2e-3
# Largest move of the level or aout from their start values before the first count, V (0.01 LSB). The
# deck holds the channel at its operating point until ramp_rst first falls, so the short dwell costs
# nothing only while both stay there.
REST_TOLERANCE = 0.01 / 256
WAVEFORM_DATA = "conversion_waves.txt"
# Largest time step of a conversion, and of its second run after a time reversal in the Icarus shim.
# The deck puts a time point on every rising clock edge and halfway between, so half a clock lets the
# steps fall on that grid. The crossings of the frame's conversions at ff_cold and tt lay within 0.009
# counts of 10 ns runs.
MAX_STEP = CLOCK / 2
RETRY_STEP = 10e-9
PIN_OHMS = "1k"

# kr_ctrl_cosim as the Makefile's rtl rule builds it: with kr_ctrl's own dwell, and with the short dwell
# that a conversion from the static operating point runs
RTL_IMAGES = ROOT / "build" / "rtl"
PRODUCT_IMAGE = "kr_ctrl_cosim.vvp"
SHORT_DWELL_IMAGE = "kr_ctrl_cosim_short_dwell.vvp"

# Bit order of the d_cosim vectors, as in rtl/kr_ctrl_cosim.sv
INPUTS = (["clk", "rst_n", "start", "lit", "gain0", "gain1", "gain2", "cmp", "further0", "further1"]
          + [f"lit_after{k}" for k in range(3)] + ["restart"] + [f"restart_count{k}" for k in range(8)])
PIN_INPUTS = ["rst_n", "start", "lit", "gain0", "gain1", "gain2"]
def padded(outputs):
    """The image's outputs with the low bits of the ports that they leave empty: kr_ctrl_cosim sends its
    outputs in three ports of up to 32 bits, each at least one bit wide."""
    return outputs + [f"pad{k}" for k in range(3 - min(3, (len(outputs) + 31) // 32))]


OUTPUTS = padded(["ramp_rst"] + [f"sel{k}" for k in range(8)] + [f"code_dark{k}" for k in range(8)]
                 + [f"code_lit{k}" for k in range(8)] + ["done", "latched", "latched_late", "ended", "finished",
                                                         "last_latched_late"])

REVERSAL = r"time reversal \(.*\) in Icarus Shim"
LOG_FAULTS = re.compile(r"MIF-ERROR|interrupted due to error|mismatched XSPICE/co-simulator|already run|"
                        r"Cannot open|Icarus shim failed|d_cosim failed|time reversal|"
                        r"simulated event is in the past|impossible delay", re.I)


@dataclasses.dataclass
class Result:
    codes: tuple
    latch_times: tuple
    cpu_seconds: float
    level_shift: float | None
    folder: Path
    position: float | None = None
    count_starts: tuple = ()
    static_aout: float | None = None
    analog_uw: float | None = None
    rest_moves: dict = dataclasses.field(default_factory=dict)
    reversals: int = 0

    @property
    def code(self):
        return self.codes[-1]


def edge_time(edge):
    """Middle of the rising clock edge number edge."""
    return FIRST_EDGE + edge * CLOCK


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def _pulse_points(edges, high="{vdd}"):
    """A one-clock pulse around each rising edge, launched on the falling edge before it."""
    points = [(0, 0)]
    for edge in edges:
        rise = edge_time(edge) - CLOCK / 2
        points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, high),
                   (rise + CLOCK - EDGE / 2, high), (rise + CLOCK + EDGE / 2, 0)]
    return points


def _detector(path, vdet):
    """The detector bench model, instantiated from the ports and parameters of its own file."""
    if not path.is_file():
        raise SimulationError(f"no detector model at '{path}'")
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.search(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", text)
    if not found:
        raise SimulationError(f"{path} defines no subcircuit")
    name, rest = found[1], found[2]
    ports = [word.lower() for word in re.split(r"\s+params:", rest, flags=re.I)[0].split() if "=" not in word]
    has_parameter = "vdet" in (word.lower() for word in re.findall(r"(\w+)\s*=", rest))

    lines, nodes = ["* Detector", f'.include "{path}"'], []
    for port in ports:
        if port in ("det_a", "det_b"):
            nodes.append(port)
        elif port in ("0", "gnd", "vss"):
            nodes.append("0")
        elif not has_parameter:
            # A port that is no drain or ground carries the self-mixing voltage.
            nodes.append("vdet")
            lines.append(f"vdet vdet 0 {vdet:.9g}")
        else:
            raise SimulationError(f"{path}: no rule for the detector port {port}")
    if nodes.count("det_a") != 1 or nodes.count("det_b") != 1 or nodes.count("vdet") > 1:
        raise SimulationError(f"{path}: {name} has ports {ports}, which do not fit det_a, det_b and one source")
    setting = f" vdet={vdet:.9g}" if has_parameter else ""
    return lines + [f"xdetector {' '.join(nodes)} {name}{setting}"]


def image(product_dwell=False):
    """File name of the kr_ctrl image that a deck runs."""
    return PRODUCT_IMAGE if product_dwell else SHORT_DWELL_IMAGE


def logic_lines(gain, first_lit, settings, inputs, outputs, vvp):
    """The clock, its grid of time points, the logic inputs and test settings, kr_ctrl in Icarus with the
    inputs and outputs of its image (d_ prefixed digital nodes), and the idle levels of ramp_rst and sel at
    the operating point."""
    vdd = "{vdd}"
    lines = []
    lit_edge = edge_time(START_EDGE) - 0.6 * CLOCK
    # The clock reaches only kr_ctrl, so it is made in the event domain. As an analog pulse through
    # the pin resistance it drove no analog node, and its edges took three quarters of the transient's
    # time points.
    lines += ["* Clock, rising at FIRST_EDGE and every CLOCK after it",
              "vclk_control clk_control 0 1",
              "aclk clk_control d_clk clock",
              f".model clock d_osc(cntl_array=[0 2] freq_array=[{1 / CLOCK:g} {1 / CLOCK:g}] duty_cycle=0.5 "
              f"init_phase=0 rise_delay={FIRST_EDGE - CLOCK / 2:.6g} fall_delay={FIRST_EDGE - CLOCK / 2:.6g})", ""]
    # kr_ctrl's outputs change on a rising edge, one step after it in ngspice's time. d_cosim then cuts
    # that step back to just after the edge, and ngspice solves it again as a backward Euler step from the
    # last time point. From a point up to a whole step before the edge, that step often failed its
    # truncation-error check, and the shorter step that replaced it ended before the time kr_ctrl had
    # already reached (a time reversal in the Icarus shim). The square wave's breakpoints put a time point
    # on every edge, so the step solved again is under a nanosecond long. They are temporary breakpoints,
    # so no short steps follow them as they follow a source's corners.
    lines += ["* Time points on the clock edges and halfway between",
              "agrid clk_control grid grid",
              f".model grid square(cntl_array=[0 2] freq_array=[{1 / CLOCK:g} {1 / CLOCK:g}] out_low=0 out_high=1 "
              f"duty_cycle=0.5 rise_time={CLOCK / 2:g} fall_time={CLOCK / 2:g})",
              "rgrid grid 0 1meg", ""]
    lines += ["* Logic inputs, with real edges through the pin resistance",
              f"vrst_n rst_n_s 0 {_pwl([(0, 0), (RESET_END, 0), (RESET_END + EDGE, vdd)])}",
              f"vstart start_s 0 {_pwl(_pulse_points([START_EDGE]))}",
              f"vlit lit_s 0 {_pwl([(0, 0), (lit_edge, 0), (lit_edge + EDGE, vdd if first_lit else 0)])}"]
    lines += [f"vgain{k} gain{k}_s 0 {vdd if gain >> k & 1 else 0}" for k in range(3)]
    lines += [f"r{name} {name}_s {name} {PIN_OHMS}" for name in PIN_INPUTS]
    lines += ["* Test settings"]
    lines += [f"v{name} {name} 0 {vdd if level else 0}" for name, level in settings.items()]
    lines += [""]

    lines += ["* kr_ctrl in Icarus",
              f"ain [{' '.join(inputs[1:])}] [{' '.join('d_' + name for name in inputs[1:])}] pin_in",
              f".model pin_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=100p fall_delay=100p)",
              f"actrl [{' '.join('d_' + name for name in inputs)}] [{' '.join('d_' + name for name in outputs)}] ctrl",
              f'.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"]', ""]

    # d_cosim gives every output ZERO at the operating point, so the latches hold the idle levels there.
    pins = ["ramp_rst"] + [f"sel{k}" for k in range(8)]
    idle = {"ramp_rst": 1} | {f"sel{k}": int(k == gain) for k in range(8)}
    lines += ["* Idle levels at the operating point",
              f"vrelease release_s 0 {_pwl([(0, 0), (RELEASE, 0), (RELEASE + EDGE, vdd)])}",
              "arelease [release_s] [d_release] pin_in"]
    lines += [f"ahold_{pin} d_{pin} d_release null null d_{pin}_held null hold{idle[pin]}" for pin in pins]
    lines += [".model hold0 d_dlatch(ic=0)", ".model hold1 d_dlatch(ic=1)",
              f"aout [{' '.join(f'd_{pin}_held' for pin in pins)}] [{' '.join(f'{pin}_o' for pin in pins)}] pin_out",
              f".model pin_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)"]
    lines += [f"r{pin} {pin}_o {pin} {PIN_OHMS}" for pin in pins] + [""]

    return lines


def conversion_deck(header, netlist, vvp=None, *, product_dwell=False, lits=(False,), vdet=0.0, gain=7,
                    otrim=64, rtrim=8, stop_after_latch=False, restart=None, start_point=None,
                    top=DEFAULT_TOP, detector=DEFAULT_DETECTOR, max_step=MAX_STEP, supply_power=False):
    """The text of a deck for one conversion, or several back to back, each started by the test logic one
    clock after the previous one ends. lits gives lit for each conversion. With restart, the first of
    them starts during count number restart of an earlier conversion, which it cuts short. kr_ctrl runs
    its short dwell unless product_dwell is set, which conversions after another one need; vvp overrides
    the image's relative path. start_point
    ({node: volts}) becomes the nodesets of the transient's operating point. The deck prints
    conv{n}_bit{k} for the frame register that conversion n wrote, latch{n}_s, the start values of the
    level, aout and the ramp, and writes ramp_rst, cmp, vddd, the level and aout to WAVEFORM_DATA. With
    supply_power it also prints analog_uw, the mean power from vdda from the start edge to the end, with
    the reference current's 1 uA counted at the supply."""
    if not 1 <= len(lits) <= 3 + (restart is None) or not 0 <= gain < 8 or not 0 <= otrim < 128 or not 0 <= rtrim < 16:
        raise ValueError("lits holds one to four conversions, three with a restart; gain, otrim and rtrim must fit")
    if restart is not None and not RESTART_LEAD <= restart < COUNTS:
        raise ValueError(f"a restart comes during one of the counts {RESTART_LEAD} to {COUNTS - 1}")
    vvp = vvp or f"./{image(product_dwell)}"
    if vvp != vvp.lower() or os.path.isabs(vvp):
        raise ValueError("ngspice lowers the case of sim_args, so give a relative lower-case path")
    detector = Path(detector)
    starts = len(lits) + (restart is not None)
    vdd = "{vdd}"

    lines = [f"kilnread conversion at gain {gain}, otrim {otrim}, rtrim {rtrim}, vdet {vdet:.6g} V",
             f'.include "{header}"', f'.include "{netlist}"', *spice.includes(top), ""]

    # A 1 Tohm shunt on every node keeps early Newton steps from overflowing the res_xhigh_po body.
    # KLU takes about 40% less CPU than the default solver on this netlist, with the same codes and latch
    # times.
    lines += ["* Solver", ".option rshunt=1e12 klu"]
    if start_point:
        lines += ["* Operating point of the static channel deck"]
        lines += [f".nodeset v({node})={volts:.9g}" for node, volts in sorted(start_point.items())]
    lines += [""]

    lines += ["* Channel",
              "xdut vdda vddd 0 det_a det_b iref ramp_rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cmp",
              "+ otrim0 otrim1 otrim2 otrim3 otrim4 otrim5 otrim6 rtrim0 rtrim1 rtrim2 rtrim3 kilnread",
              *spice.top_wires(),
              "ccmp cmp 0 5f $ wire-load estimate: cmp to the logic", "",
              "* Supplies and reference", f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd}", "iref 0 iref 1u", ""]
    lines += _detector(detector, vdet) + [""]
    lines += ["* Trims", *spice.bits("otrim", otrim, 7), *spice.bits("rtrim", rtrim, 4), ""]

    # The first start comes from the start pin; the test logic in kr_ctrl_cosim makes the others.
    first_lit = lits[0]
    after = list(lits) if restart is not None else list(lits[1:])
    after += [False] * (3 - len(after))
    settings = {"further0": (starts - 1) & 1, "further1": (starts - 1) >> 1 & 1,
                "restart": int(restart is not None)}
    settings |= {f"lit_after{k}": int(lit) for k, lit in enumerate(after)}
    settings |= {f"restart_count{k}": (restart or 0) >> k & 1 for k in range(8)}
    lines += logic_lines(gain, first_lit, settings, INPUTS, OUTPUTS, vvp)

    stop_flag = "last_latched_late" if stop_after_latch else "finished"
    readout = [name for name in OUTPUTS if name.startswith("code_")] + ["latched", "ended", stop_flag]
    lines += ["* Read-out",
              f"aread [{' '.join('d_' + name for name in readout)}] [{' '.join(readout)}] bit_out",
              ".model bit_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)", ""]

    probes = [LEVEL, AOUT, RAMP]
    saved = [f"v({name})" for name in readout] + ["v(ramp_rst)", "v(cmp)", "v(vddd)"]
    saved += [f"v({name})" for name in probes]
    saved += ["i(vdda)", "v(vdda)"] if supply_power else []
    stop = edge_time(START_EDGE + BOUND_CLOCKS * starts)
    control = [".control", "set num_threads=1", f"save {' '.join(saved)}",
               f"stop when v({stop_flag}) > 0.5",
               f"tran {EDGE:g} {stop:.6g} 0 {max_step:g}",
               "let last = length(time) - 1",
               f"wrdata {WAVEFORM_DATA} v(ramp_rst) v(cmp) v(vddd) v({LEVEL}) v({AOUT})"]
    for name in probes:
        label = name.split(".")[-1]
        control += [f"let start_{label} = v({name})[0]", f"print start_{label}"]
    for index, lit in enumerate(lits, 1):
        control.append(f"meas tran latch{index}_s when v(latched)=0.5 rise={index}")
        register = "code_lit" if lit else "code_dark"
        for bit in range(8):
            name = f"conv{index}_bit{bit}"
            if index < len(lits):
                control.append(f"meas tran {name} find v({register}{bit}) when v(ended)=0.5 rise={index}")
            else:
                control += [f"let {name} = v({register}{bit})[last]", f"print {name}"]
    control += ["let end_s = time[last]", "print end_s", f"let bound_s = {stop:.6g}", "print bound_s"]
    if supply_power:
        control += [f"meas tran vdda_amps avg i(vdda) from={edge_time(START_EDGE):.6g} to=$&end_s",
                    "let analog_uw = (1e-6 - vdda_amps) * v(vdda)[last] * 1e6", "print analog_uw"]
    control += ["echo conversion_done", ".endc", ".end", ""]
    return "\n".join(lines + control)


def _code(found, index):
    code = 0
    for bit in range(8):
        value = found.get(f"conv{index}_bit{bit}")
        if value is None:
            raise SimulationError(f"conversion {index} printed no bit {bit}")
        if abs(value) < 0.1:
            continue
        if abs(value - 1) < 0.1:
            code |= 1 << bit
            continue
        raise SimulationError(f"conversion {index} bit {bit} reads {value:.3g}, neither 0 nor 1")
    return code


def falling_times(time, signal, supply):
    """Times at which signal falls through half the supply."""
    above = signal - supply / 2
    index = np.flatnonzero((above[:-1] > 0) & (above[1:] <= 0))
    return time[index] + above[index] / (above[index] - above[index + 1]) * (time[index + 1] - time[index])


def rising_count(time, signal, supply, begin, end):
    """How many times signal rises through half the supply from begin to end."""
    inside = (time >= begin) & (time <= end)
    above = signal[inside] > supply[inside] / 2
    return int(np.count_nonzero(~above[:-1] & above[1:]))


def level_shift(time, level, begin, end):
    """The level's largest move from its value at count start, from begin to end: signed, V."""
    if not begin < end <= time[-1]:
        raise SimulationError(f"no level-shift window between {begin:.4g} s and {end:.4g} s")
    start = np.interp(begin, time, level)
    inside = (time >= begin) & (time <= end)
    moves = np.append(level[inside] - start, np.interp(end, time, level) - start)
    return float(moves[np.argmax(np.abs(moves))])


def run_deck(deck_at, folder, name, wanted, compared, first_step=MAX_STEP):
    """Runs the deck that deck_at(largest step) writes, and once more at RETRY_STEP after a time reversal in
    the Icarus shim: the printed {name: value}, the CPU seconds and the number of reversals. A failed run, a
    deck that ran to its bound, or two runs with a reversal whose figures named by compared disagree raises."""
    cpu = 0.0
    runs, reversals = [], 0
    for step in (first_step, RETRY_STEP):
        found, more = spice.run(deck_at(step), folder, name, wanted, tolerated=REVERSAL)
        cpu += more
        log = (folder / f"{name}.log").read_text()
        runs.append(found)
        if not re.search(REVERSAL, log):
            break
        reversals += 1
        (folder / f"{name}.log").rename(folder / f"{name}_step{len(runs)}.log")
    else:
        # Icarus cannot step back, so a time step that ngspice rejects after kr_ctrl has run ahead
        # shows as a time reversal. The grid of time points on the clock edges removes the cause that
        # the conversions met, and this second run with shorter steps stays as a guard. Where it meets
        # a reversal too, the conversion stands only if both runs wrote the same codes at the same times.
        keys = [key for key in runs[0] if re.fullmatch(compared, key)]
        if any(abs(runs[0][key] - runs[1].get(key, float("inf"))) > 1e-9 for key in keys):
            raise SimulationError(f"{folder / name}: two runs with a time reversal in the Icarus shim disagree")
        log = re.sub(rf"(?m)^.*{REVERSAL}.*$", "", log)
    if "conversion_done" not in log or (fault := LOG_FAULTS.search(log)):
        raise SimulationError(f"co-simulation failed in {folder / name}.log: "
                              f"{fault[0] if 'conversion_done' in log else 'the deck did not finish'}")
    if found["end_s"] >= found["bound_s"] - CLOCK:
        raise SimulationError(f"{folder / name}: the transient ran to its bound without the marker it stops on")
    return found, cpu, reversals


def simulate(folder, *, header=None, netlist=None, vvp=None, name="conversion", level_shift_window=None,
             point=None, product_dwell=False, **options):
    """Writes the deck into folder, runs it from the static channel's operating point and returns a
    Result. A failed or garbled run, or a start that differs from that point, raises. kr_ctrl runs the
    short dwell of its image for conversions from that point, and its own dwell with product_dwell; vvp
    names another image. level_shift_window
    (seconds before the crossing) asks for the level's move from count start to that time, which is
    None when the crossing comes sooner. point is that operating point where a static_point at the same
    gain, codes and detector input has already found it; otherwise it is found here."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(header or os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    vvp = Path(vvp or RTL_IMAGES / image(product_dwell))
    for label, path in (("header", header), ("netlist", netlist), ("kr_ctrl image", vvp)):
        if not path.is_file():
            raise SimulationError(f"no {label} at '{path}'")

    link = folder / image(product_dwell)
    link.unlink(missing_ok=True)
    link.symlink_to(vvp.resolve())
    if "SPICE_USERINIT_DIR" not in os.environ:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    crossing = options.pop("crossing", False)
    lits = tuple(options.get("lits", (False,)))
    static_cpu = 0.0
    if point is None:
        point, static_cpu = static_point(folder, header, netlist, gain=options.get("gain", 7),
                                         otrim=options.get("otrim", 64), rtrim=options.get("rtrim", 8),
                                         vdet=options.get("vdet", 0.0))
    wanted = [f"conv{len(lits)}_bit{bit}" for bit in range(8)] + ["end_s", "bound_s"]
    wanted += ["start_level", "start_aout", "start_ramp"] + (["analog_uw"] if options.get("supply_power") else [])
    def deck_at(step):
        return conversion_deck(header, netlist, product_dwell=product_dwell, start_point=point,
                               **(options | {"max_step": step}))

    found, cpu, reversals = run_deck(deck_at, folder, name, wanted, r"conv\d+_bit\d|latch\d+_s",
                                     options.get("max_step", MAX_STEP))

    # Start against the static operating point
    for label in ("level", "aout", "ramp"):
        moved = found[f"start_{label}"] - point[spice.node(label)]
        if abs(moved) > START_TOLERANCE:
            raise SimulationError(f"{folder / name}: the transient starts with {label} at "
                                  f"{found[f'start_{label}']:.4f} V, {moved * 1e3:+.1f} mV from the static "
                                  "operating point")

    codes = tuple(_code(found, index) for index in range(1, len(lits) + 1))
    latches = tuple(found.get(f"latch{index}_s") for index in range(1, len(lits) + 1))
    if any(time is None for time in latches):
        raise SimulationError(f"a conversion in {folder} never latched")

    # Count starts from the simulated fall of ramp_rst; a cut conversion's fall comes first
    time, (ramp_rst, cmp, supply, level, aout) = read_waveforms(folder / WAVEFORM_DATA, 5, found["end_s"])
    falls = falling_times(time, ramp_rst, supply)
    cut = options.get("restart") is not None
    if len(falls) != len(lits) + cut:
        raise SimulationError(f"ramp_rst fell {len(falls)} times for {len(lits) + cut} starts")
    begins = falls[cut:]
    moves = rest_moves(time, {"level": level, "aout": aout}, falls[0])
    for label, move in moves.items():
        if abs(move) > REST_TOLERANCE:
            raise SimulationError(f"{folder / name}: {label} moved {move * 1e6:+.1f} uV from its start value "
                                  "before the first count")
    for index, (begin, latch) in enumerate(zip(begins, latches)):
        if not begin < latch <= begin + (COUNTS + 3) * CLOCK:
            raise SimulationError(f"conversion {index + 1} latched at {latch:.4g} s, outside its count")
        if (rises := rising_count(time, cmp, supply, begin, latch)) > 1:
            raise SimulationError(f"{folder / name}: cmp rose {rises} times in conversion {index + 1} before its "
                                  "latch, so the comparator chattered at its crossing")

    position = shift = None
    if crossing or level_shift_window is not None:
        position = crossing_position(time, cmp, supply, begins[-1])
        if abs(int(position) - codes[-1]) > 1:
            raise SimulationError(f"cmp rose at count {position:.2f}, but the conversion wrote code {codes[-1]}")
    if level_shift_window is not None:
        # A crossing within the window of the count start leaves no level shift to measure.
        end = begins[-1] + position * CLOCK - level_shift_window
        shift = level_shift(time, level, begins[-1], end) if end > begins[-1] else None
    return Result(codes, latches, cpu + static_cpu, shift, folder, position, tuple(begins), point[AOUT],
                  found.get("analog_uw"), moves, reversals)


def rest_moves(time, waves, begin):
    """{name: the signed largest move of each waveform from its first value} up to a quarter clock before
    begin, ahead of the falling edge of ramp_rst."""
    before = time <= begin - CLOCK / 4
    if not before.any():
        raise SimulationError(f"no time point before the count start at {begin:.4g} s")
    moves = {}
    for name, wave in waves.items():
        move = wave[before] - wave[0]
        moves[name] = float(move[np.argmax(np.abs(move))])
    return moves


def crossing_position(time, cmp, supply, begin):
    """Place of cmp's first rise after count 0 begins, in counts: a rise during count N lies in [N, N + 1).

    A cmp already high when the count begins gives 0, and one that never rises gives COUNTS.
    """
    after = time >= begin
    if not after.any():
        raise SimulationError("the waveform ends before the count begins")
    time, above = time[after], cmp[after] - supply[after] / 2
    if above[0] > 0:
        return 0.0
    if not (above > 0).any():
        return float(COUNTS)
    return (first_rising(time, above, 0.0) - begin) / CLOCK
