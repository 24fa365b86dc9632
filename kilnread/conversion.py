"""Conversions of the whole channel at transistor level, with kr_ctrl co-simulated in Icarus."""

import dataclasses
import os
import re
from pathlib import Path

from . import spice
from .comparator import first_rising
from .ramp import read_waveforms
from .spice import ROOT, SimulationError

CLOCK = 100e-9
EDGE = 1e-9
FIRST_EDGE = 50e-9 + EDGE / 2
DWELL = 64
COUNTS = 256
CONVERSION = 323
START_EDGE = 3
SPACING = CONVERSION + 1
RELEASE = 20e-9
RESET_END = 220e-9
LATCH_DELAY = 3
SHIFT_WINDOW = 2e-6
CROSSING_DATA = "cmp_crossing.txt"
PIN_OHMS = "1k"
VVP_LINK = "kr_ctrl_cosim.vvp"

DEFAULT_VVP = ROOT / "build" / "rtl" / VVP_LINK
DEFAULT_TOP = ROOT / "circuits" / "kilnread.spice"
DEFAULT_DETECTOR = ROOT / "benches" / "detector.spice"

# Bit order of the d_cosim vectors, as in rtl/kr_ctrl_cosim.sv
INPUTS = ["clk", "rst_n", "start", "lit", "gain0", "gain1", "gain2", "cmp"]
OUTPUTS = (["ramp_rst"] + [f"sel{k}" for k in range(8)] + [f"code_dark{k}" for k in range(8)]
           + [f"code_lit{k}" for k in range(8)] + ["done", "latched", "latched_late"])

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

    @property
    def code(self):
        return self.codes[-1]


def edge_time(edge):
    """Middle of the rising clock edge number edge."""
    return FIRST_EDGE + edge * CLOCK


def start_edges(conversions, restart=None):
    """Clock edges of the starts whose codes are read. With restart, a first start at START_EDGE is
    cut short by the next one during its count number restart, and its code is never read."""
    if restart is None:
        return [START_EDGE + SPACING * index for index in range(conversions)]
    return [START_EDGE + DWELL + restart + SPACING * index for index in range(conversions)]


def count_start(conversion=0, restart=None):
    """Time at which ramp_rst falls in the given conversion."""
    return edge_time(start_edges(conversion + 1, restart)[conversion] + DWELL)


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


def conversion_deck(header, netlist, vvp=f"./{VVP_LINK}", *, lits=(False,), vdet=0.0, gain=7,
                    otrim=64, rtrim=8, stop_after_latch=False, level_shift=False, restart=None, crossing=False,
                    top=DEFAULT_TOP, detector=DEFAULT_DETECTOR, level_node="xdut.level", max_step=10e-9):
    """The text of a deck for one conversion, or several back to back, each started one clock after the
    previous done. lits gives lit for each conversion. With restart, the first of them starts during
    count number restart of an earlier conversion, which it cuts short. The deck prints conv{n}_bit{k}
    for the frame register that conversion n wrote, and latch{n}_s; with crossing, it writes cmp and
    vddd to CROSSING_DATA."""
    if not 1 <= len(lits) <= 4 or not 0 <= gain < 8 or not 0 <= otrim < 128 or not 0 <= rtrim < 16:
        raise ValueError("lits holds one to four conversions; gain, otrim and rtrim must fit their pins")
    if restart is not None and not 0 <= restart < 256:
        raise ValueError("a restart comes during one of the 256 counts")
    if vvp != vvp.lower() or os.path.isabs(vvp):
        raise ValueError("ngspice lowers the case of sim_args, so give a relative lower-case path")
    top, detector = Path(top), Path(detector)
    edges = start_edges(len(lits), restart)
    starts = edges if restart is None else [START_EDGE] + edges
    stop = edge_time(edges[-1] + CONVERSION + 2)
    vdd = "{vdd}"

    lines = [f"kilnread conversion at gain {gain}, otrim {otrim}, rtrim {rtrim}, vdet {vdet:.6g} V",
             f'.include "{header}"', f'.include "{netlist}"']
    core = top.parent / "kr_core.spice"
    if core.exists():
        lines.append(f'.include "{core}"')
    lines += [f'.include "{top}"', ""]

    # A 1 Tohm shunt on every node keeps early Newton steps from overflowing the res_xhigh_po body.
    lines += ["* Solver", ".option rshunt=1e12", ""]

    lines += ["* Channel",
              "xdut vdda vddd 0 det_a det_b iref ramp_rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cmp",
              "+ otrim0 otrim1 otrim2 otrim3 otrim4 otrim5 otrim6 rtrim0 rtrim1 rtrim2 rtrim3 kilnread",
              "ccmp cmp 0 5f $ wire-load estimate: cmp to the logic", "",
              "* Supplies and reference", f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd}", "iref 0 iref 1u", ""]
    lines += _detector(detector, vdet) + [""]
    lines += ["* Trims", *spice.bits("otrim", otrim, 7), *spice.bits("rtrim", rtrim, 4), ""]

    # A cut-short first conversion takes the lit of the one that cuts it.
    start_lits = list(lits) if restart is None else [lits[0], *lits]
    lit_points = [(0, 0)]
    for edge, lit in zip(starts, start_lits):
        moment = edge_time(edge) - 0.6 * CLOCK
        level = vdd if lit else 0
        lit_points += [(moment, lit_points[-1][1]), (moment + EDGE, level)]
    lines += ["* Logic inputs, with real edges through the pin resistance",
              f"vclk clk_s 0 pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.6g} {EDGE:g} {EDGE:g} "
              f"{CLOCK / 2 - EDGE:.6g} {CLOCK:.6g})",
              f"vrst_n rst_n_s 0 {_pwl([(0, 0), (RESET_END, 0), (RESET_END + EDGE, vdd)])}",
              f"vstart start_s 0 {_pwl(_pulse_points(starts))}",
              f"vlit lit_s 0 {_pwl(lit_points)}"]
    lines += [f"vgain{k} gain{k}_s 0 {vdd if gain >> k & 1 else 0}" for k in range(3)]
    lines += [f"r{name} {name}_s {name} {PIN_OHMS}" for name in INPUTS if name != "cmp"]
    lines += [""]

    lines += ["* kr_ctrl in Icarus",
              f"ain [{' '.join(INPUTS)}] [{' '.join('d_' + name for name in INPUTS)}] pin_in",
              f".model pin_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=100p fall_delay=100p)",
              f"actrl [{' '.join('d_' + name for name in INPUTS)}] [{' '.join('d_' + name for name in OUTPUTS)}] ctrl",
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

    readout = [name for name in OUTPUTS if name.startswith("code_")] + ["done", "latched"]
    lines += ["* Read-out",
              f"aread [{' '.join('d_' + name for name in readout)}] [{' '.join(readout)}] bit_out",
              ".model bit_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)"]
    if stop_after_latch:
        # The stop is armed only in the last conversion, once the previous latch marker has dropped,
        # and no earlier than the end of the level-shift window.
        arm = edge_time(edges[-1] + LATCH_DELAY + 2)
        if level_shift:
            arm = max(arm, count_start(len(lits) - 1, restart) + SHIFT_WINDOW + CLOCK)
        lines += [f"varm arm_s 0 {_pwl([(0, 0), (arm, 0), (arm + EDGE, vdd)])}",
                  "aarm [arm_s] [d_arm] pin_in",
                  "astop [d_latched_late d_arm] d_stop armed", ".model armed d_and",
                  "astop_out [d_stop] [stop_flag] bit_out"]
    lines += [""]

    saved = ["v(stop_flag)"] * stop_after_latch + [f"v({name})" for name in readout]
    if level_shift:
        saved.append(f"v({level_node})")
    if crossing:
        saved += ["v(cmp)", "v(vddd)"]
    control = [".control", "set num_threads=1", f"save {' '.join(saved)}"]
    if stop_after_latch:
        control.append("stop when v(stop_flag) > 0.5")
    control.append(f"tran {EDGE:g} {stop:.6g} 0 {max_step:g}")
    control.append("let last = length(time) - 1")
    if crossing:
        control.append(f"wrdata {CROSSING_DATA} v(cmp) v(vddd)")
    for index, lit in enumerate(lits, 1):
        control.append(f"meas tran latch{index}_s when v(latched)=0.5 rise={index}")
        register = "code_lit" if lit else "code_dark"
        for bit in range(8):
            name = f"conv{index}_bit{bit}"
            if index < len(lits):
                control.append(f"meas tran {name} find v({register}{bit}) at={edge_time(edges[index]) - CLOCK / 2:.6g}")
            else:
                control += [f"let {name} = v({register}{bit})[last]", f"print {name}"]
    if level_shift:
        begin = count_start(len(lits) - 1, restart)
        control += [f"meas tran level_start find v({level_node}) at={begin - 5 * EDGE:.6g}",
                    f"meas tran level_later find v({level_node}) at={begin + SHIFT_WINDOW:.6g}",
                    "let level_shift_v = level_later - level_start", "print level_shift_v"]
    control += ["let end_s = time[last]", "print end_s", "echo conversion_done", ".endc", ".end", ""]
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


def simulate(folder, *, header=None, netlist=None, vvp=None, name="conversion", **options):
    """Writes the deck into folder, runs it and returns a Result. A failed or garbled run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(header or os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    vvp = Path(vvp or DEFAULT_VVP)
    for label, path in (("header", header), ("netlist", netlist), ("kr_ctrl image", vvp)):
        if not path.is_file():
            raise SimulationError(f"no {label} at '{path}'")

    link = folder / VVP_LINK
    link.unlink(missing_ok=True)
    link.symlink_to(vvp.resolve())
    if "SPICE_USERINIT_DIR" not in os.environ:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    lits = tuple(options.get("lits", (False,)))
    deck = conversion_deck(header, netlist, f"./{VVP_LINK}", **options)
    wanted = [f"conv{len(lits)}_bit{bit}" for bit in range(8)] + ["end_s"]
    found, cpu = spice.run(deck, folder, name, wanted)
    log = (folder / f"{name}.log").read_text()
    if "conversion_done" not in log or (fault := LOG_FAULTS.search(log)):
        raise SimulationError(f"co-simulation failed in {folder / name}.log: "
                              f"{fault[0] if 'conversion_done' in log else 'the deck did not finish'}")

    codes = tuple(_code(found, index) for index in range(1, len(lits) + 1))
    latches = tuple(found.get(f"latch{index}_s") for index in range(1, len(lits) + 1))
    if any(time is None for time in latches):
        raise SimulationError(f"a conversion in {folder} never latched")
    restart = options.get("restart")
    edges = start_edges(len(lits), restart)
    for index, time in enumerate(latches):
        if not count_start(index, restart) < time <= edge_time(edges[index] + CONVERSION):
            raise SimulationError(f"conversion {index + 1} latched at {time:.4g} s, outside its count")
    shift = found.get("level_shift_v") if options.get("level_shift") else None
    if options.get("level_shift") and shift is None:
        raise SimulationError("the level shift was not printed")
    position = None
    if options.get("crossing"):
        time, (cmp, supply) = read_waveforms(folder / CROSSING_DATA, 2, found["end_s"])
        position = crossing_position(time, cmp, supply, count_start(len(lits) - 1, restart))
        if abs(int(position) - codes[-1]) > 1:
            raise SimulationError(f"cmp rose at count {position:.2f}, but the conversion wrote code {codes[-1]}")
    return Result(codes, latches, cpu, shift, folder, position)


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
