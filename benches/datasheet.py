"""Writes doc/datasheet.md and its plots from the last sign-off run in build/signoff."""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from kilnread import spice  # noqa: E402
from kilnread.model import GAINS, Model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
RUN_NOTE = ROOT / "build" / "signoff-run.txt"
DOC = ROOT / "doc"
CONFIGS = ("kilnread", "kilnread_column", "kilnread_macro", "kr_core", "kr_ramp", "kr_gainnet", "kr_trimdac",
           "kr_comp", "kr_bias", "ff_hot_loop")
LEAVES = ("kr_core", "kr_ramp", "kr_gainnet", "kr_trimdac", "kr_comp", "kr_bias")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
NOISE_POINTS = {"100": 1e2, "1k": 1e3, "10k": 1e4, "100k": 1e5, "1meg": 1e6}
LEF = ROOT / "build" / "lef" / "kilnread.lef"
CONTROL_DEF = RUNS / "kilnread" / "spec" / "flow" / "tt" / "results" / "sky130hd" / "kr_ctrl" / "base" / "6_final.def"
CONTROL_PINS = ("ramp_rst", "sel", "cmp")

HEAD = """# kilnread datasheet

kilnread is a hard-macro readout channel in SKY130 for one pixel of a sub-terahertz imager. The two drains of
an antenna-coupled detector drive a self-biased subthreshold PMOS preamplifier; a switched-gain difference
amplifier (36 to 43 dB referred to the drains, in 1 dB steps) feeds a continuous-time comparator against a
trimmed current ramp, and the conversion control counts 10 MHz clocks until the comparator fires. A frame is
one dark and one lit conversion, each an 8-bit code, and the channel is trimmed to code 16 in the dark.

This file and its plots are written by `make datasheet` (benches/datasheet.py) from the last sign-off run
in build/signoff. {run}

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda, vddd, vss | supply | Analog and digital 1.8 V, ground |
| det_a, det_b | in | Detector drains, near 0 V, source resistance about 1 Mohm |
| iref | in | 1 uA reference current into the pin |
| clk | in | 10 MHz clock |
| rst_n | in | Reset, active low: asserted asynchronously, released synchronously to clk by the chip |
| start, lit | in | start begins a conversion; lit, sampled with start, picks the frame register |
| gain[2:0] | in | 0 is 36 dB, 7 is 43 dB, referred to the drains |
| otrim[6:0] | in | Offset trim; 64 puts the nominal dark level at code 16 |
| rtrim[3:0] | in | Ramp trim; 8 is nominal |
| code_dark[7:0], code_lit[7:0] | out | The frame's codes |
| done | out | One clock high after a lit conversion |

## Operating conditions

| Condition | Range |
|---|---|
| Supply (vdda, vddd) | 1.62 to 1.98 V |
| Temperature | 0 to 85 C |
| Reference current | 1 uA |
| Clock | 10 MHz |
| Conversion | 259 clocks plus the 224-clock reset dwell |

The sign-off corners are tt (27 C, 1.8 V), ss_hot (85 C, 1.62 V), ss_cold (0 C, 1.62 V) and ff_cold
(0 C, 1.98 V). Every analog leaf is drawn, and every bench of signoff/kilnread.toml simulates each leaf's
extraction (capacitance only) with the wires between leaves as the loads listed below. Each leaf also has its own
configuration, which checks its DRC, LVS and its own row on the extraction, and the drawn macro's configuration
runs the start-up row on the macro's whole flat extraction. A model row's figure comes from the
model fitted to block simulations at that corner, and model agreement compares it with one conversion of the
transistors (extracted leaves).

## Results

{tables}
The comparator's delay is kr_comp's row: from the moment its inputs pass the static trip point to its output
at half the supply, at most 100 ns. The frame bench prints the same delay (cmp_delay_ns) and, apart from it,
the effective offset on the ramp (cmp_effective_offset_mv), the input difference at the output's edge, which
the comparator's own kick moves by a few millivolts through the 10 kohm source. The trim's first offset
search uses the effective offset. Its lag behind the static trip on the 39 mV/us ramp (cmp_lag_ns) is the
model's comparator term, and is no delay.

{wires}
{column}
## Transfer

![Code against detector voltage](datasheet_transfer.png)

Code against the detector voltage at the eight gains, from the model fitted at tt and trimmed by the
trim procedure (model bench of the run above).

![Gain steps](datasheet_gain.png)

Gain from the drains at each setting and corner (gain bench, extracted leaves).

![Ramp against rtrim](datasheet_ramp.png)

Ramp full scale over 256 counts against rtrim at each corner, from the model's ramp fitted to kr_ramp
transients (model bench).

![Input noise](datasheet_noise.png)

Input-referred noise at 43 dB against frequency, detector resistance excluded (noise bench, extracted leaves,
.noise with each res_xhigh_po segment's thermal noise added).

## Layout

![kilnread macro](macro_layout.png)

layout/kilnread.py places the drawn leaves in two rows that face one routing channel: kr_trimdac, kr_core and
kr_gainnet below, and kr_ramp, kr_comp and kr_bias above, mirrored so that their pins face down. Every leaf
brings its ports to pins along the edge that faces the channel, and the pin fields of the two rows never share
an x. The channel holds straight metal 4 tracks, each joined to its pins by metal 3 risers, in three bands:
the preamplifier, network and amplifier nets next to the lower row, the logic lines in the middle, and the bias
lines and the ramp next to the upper row, with vss and vdda between the bands as shields. The ten kit buffers
sit in a row of their own at the upper right, next to the ports of the logic. The detector inputs, iref, otrim,
vdda and vss enter at the left edge, and sel, ramp_rst, cmp, rtrim and vddd at the right edge, where kr_ctrl is
placed.

{macro}
![Drawn leaves](leaves_layout.png)

From left to right: kr_core (preamplifier and main amplifier), kr_ramp, kr_gainnet, kr_trimdac, kr_comp and
kr_bias, each drawn by its script under layout/ from its netlist.

## Views for integration

| View | Where | Made by |
|---|---|---|
| SPICE leaves | circuits/kr_*.spice | written by hand |
| SPICE top | circuits/kilnread.spice (instances only), circuits/kilnread_macro.spice (leaves and top, for LVS) | written by hand |
| GDS | build/gds/kilnread.gds | `make layout` |
| LEF abstract | build/lef/kilnread.lef | `make layout` |
| Extracted netlist, flat, capacitance only | build/extracted/kilnread.spice | `signoff extract signoff/kilnread_macro.toml kilnread` |
| Wire loads between leaves for the decks | benches/wireloads.spice | `make wireloads` |
| Python model | kilnread/model.py, fitted by kilnread/fit.py | the model bench of signoff/kilnread.toml |
| SystemVerilog stand-in of the channel | benches/logic/kr_channel_stub.sv | written by hand, used by the logic bench |
| Conversion control, routed | build/signoff/kilnread/spec/flow/tt/results/sky130hd/kr_ctrl/base/6_final.gds and .def | the flow bench of signoff/kilnread.toml (`signoff sim signoff/kilnread.toml flow`) |
"""


def wire_table(path=spice.WIRE_LOADS):
    """The section on the wire loads between leaves, from the file that the decks include."""
    try:
        loads = spice.wire_loads(path)
    except spice.SimulationError as error:
        raise SystemExit(str(error)) from None
    head = Path(path).read_text().split("\n\n", 1)[0].splitlines()
    first = next((k for k, line in enumerate(head) if line.startswith("* Generated by ")), None)
    if first is None:
        raise SystemExit(f"{path} does not say how it was generated")
    told = []
    for line in head[first:]:
        told.append(line.lstrip("* ").strip())
        if line.endswith("."):
            break
    origin = " ".join(told)
    lines = ["## Wire loads between leaves", "",
             "Every deck that holds the top, or leaves joined as in the top, loads each net between the leaves "
             "with the capacitance below, taken from benches/wireloads.spice. layout/wireloads.py writes that "
             "file, either from the macro's extraction less each drawn leaf's own capacitance on its ports or from "
             "the estimates made before the macro was drawn. The decks simulate the kit buffers from their "
             "schematics, so the buffers' own wiring stays in the load."
             f" The file in use was {origin[0].lower()}{origin[1:]}", "",
             "| Net | Load (fF) | Source |", "|---|---|---|"]
    lines += [f"| {net} | {value:.1f} | {source} |" for net, value, source in loads]
    return "\n".join(lines) + "\n"


def lef_pins(path=LEF):
    """The macro's size and its pins [(name, direction, layer, (x0, y0, x1, y1))], from its LEF."""
    if not path.is_file():
        raise SystemExit(f"no {path}: run make layout first")
    text = path.read_text()
    size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", text, re.M)
    leaves = re.search(r"^# The leaves' bounding boxes cover (\d+) um2", text, re.M)
    pins = []
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1\n", text, re.M | re.S):
        direction = re.search(r"DIRECTION (\w+)", body)[1]
        layer = re.search(r"LAYER (\w+)", body)[1]
        box = tuple(float(value) for value in re.search(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", body).groups())
        pins.append((name, direction, layer, box))
    if not size or not pins or not leaves:
        raise SystemExit(f"{path} has no SIZE, no PIN or no leaf area")
    return (float(size[1]), float(size[2])), pins, float(leaves[1])


def def_pins(path=CONTROL_DEF):
    """The routed block's die size and its pins {name: (layer, x, y)} in um, from its DEF."""
    if not path.is_file():
        raise SystemExit(f"no {path}: the run of the flow bench left no DEF")
    text = path.read_text()
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text)[1])
    die = [float(value) / units for value in re.search(r"DIEAREA \( (\S+) (\S+) \) \( (\S+) (\S+) \)", text).groups()]
    block = re.search(r"^PINS \d+ ;\n(.*?)^END PINS", text, re.M | re.S)[1]
    pins = {}
    for entry in re.split(r"(?m)^\s*- ", block)[1:]:
        name = entry.split()[0]
        layer, place = re.search(r"LAYER (\w+)", entry), re.search(r"PLACED \( (\S+) (\S+) \)", entry)
        if layer and place:
            pins[name] = (layer[1], float(place[1]) / units, float(place[2]) / units)
    return (die[2] - die[0], die[3] - die[1]), pins


def side(x, y, width, height):
    """The edge that a point lies on, and its place along that edge."""
    if x <= 1.0:
        return "left", y
    if x >= width - 1.0:
        return "right", y
    return ("bottom" if y <= 1.0 else "top"), x


def macro_section():
    """The macro's outline and pin table from its LEF, and kr_ctrl's outline and the pins between them."""
    (width, height), pins, leaf_area = lef_pins()
    lines = [f"The macro is {width:.1f} x {height:.1f} um ({width * height / 1e6:.3f} mm2), the size in "
             f"build/lef/kilnread.lef, of which the leaves' own bounding boxes cover {leaf_area / 1e6:.3f} mm2. "
             "The leaves alone are larger than one 455 um pixel pitch squared (0.207 mm2), and kr_core alone is "
             "taller than the pitch, so no floorplan of these leaves meets the area stretch row. Every pin is a "
             "2 um length of its metal 4 track at the boundary, and the LEF covers everything else on li1 to "
             "metal 4 as obstruction.", "",
             "| Pin | Direction | Side | Centre from the corner (um) | Width (um) | Metal |", "|---|---|---|---|---|---|"]
    macro = {name: side((x0 + x1) / 2 if x0 > 0 else 0.0, (y0 + y1) / 2, width, height)
             for name, _, _, (x0, y0, x1, y1) in pins}
    for name, direction, layer, (x0, y0, x1, y1) in pins:
        edge, place = macro[name]
        across = y1 - y0 if edge in ("left", "right") else x1 - x0
        lines.append(f"| {name} | {direction.lower()} | {edge} | {place:.2f} | {across:.2f} | {layer} |")
    (die_width, die_height), control = def_pins()
    lines += ["", f"kr_ctrl is routed by the flow bench into a {die_width:g} x {die_height:g} um die (flow/config.mk), "
              "to be placed beside the macro's right edge by the chip. Its pins toward the macro, from the DEF of "
              "that run, are placed by the flow and not yet lined up with the macro's:", "",
              "| Net | Macro pin (side, um) | kr_ctrl pin (side, um, metal) |", "|---|---|---|"]
    for name in sorted(control, key=lambda pin: [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", pin)]):
        base = re.sub(r"\[(\d+)\]", r"\1", name)
        if not any(base.startswith(prefix) for prefix in CONTROL_PINS):
            continue
        if base not in macro:
            raise SystemExit(f"kr_ctrl pin {name} has no macro pin {base}")
        layer, x, y = control[name]
        edge, place = side(x, y, die_width, die_height)
        lines.append(f"| {base} | {macro[base][0]}, {macro[base][1]:.2f} | {edge}, {place:.2f}, {layer} |")
    return "\n".join(lines) + "\n"


def run_note():
    """Which commit the run was made from, as the Makefile's signoff target recorded it."""
    if not RUN_NOTE.is_file():
        raise SystemExit(f"no {RUN_NOTE.relative_to(ROOT)}: run make signoff first")
    return RUN_NOTE.read_text().strip()


def rows(config):
    """Every [[spec]] of a configuration and the files it includes: {name: spec}."""
    path = ROOT / "signoff" / f"{config}.toml"
    found = {}
    while path:
        data = tomllib.loads(path.read_text())
        for spec in data.get("spec", []):
            found[spec["name"]] = spec
        path = ROOT / data["include"] if "include" in data else None
    return found


def values(config):
    """{row: {corner: [(value, netlist)]}} from the run's values.csv."""
    path = RUNS / config / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"no {path.relative_to(ROOT)}: the run of {config} left no values")
    found = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            corner = line["where"].split(" sample")[0]
            corner = "layout" if corner.startswith("the bounding box") else corner
            found.setdefault(line["row"], {}).setdefault(corner, []).append((float(line["value"]), line["netlist"]))
    return found


def verdict(config):
    report = json.loads((RUNS / config / "report.json").read_text())
    return report["verdict"]


def limit(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "printed"
    return text + (" (stretch)" if spec.get("stretch") else "")


def cell(points):
    if not points:
        return ""
    numbers = sorted(value for value, _ in points)
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{numbers[0]:.4g} to {numbers[-1]:.4g} ({len(numbers)} samples)"


def benches(config):
    """{bench: its [[bench]] entry} over a configuration and its includes, with the configuration's drawn cells."""
    path, found, drawn = ROOT / "signoff" / f"{config}.toml", {}, set()
    while path:
        data = tomllib.loads(path.read_text())
        found |= {bench["name"]: bench for bench in data.get("bench", [])}
        drawn |= {cell["name"] for cell in data.get("cell", []) if "layout" in cell}
        drawn |= set(data.get("library", {}).get("cells", [])) if "layout" in data.get("library", {}) else set()
        path = ROOT / data["include"] if "include" in data else None
    return found, drawn


def source(spec, config):
    """Where a row's figure comes from: the model, the RTL, the flow, or the netlist the bench simulated."""
    bench_name = spec["figure"].split(".")[0]
    if bench_name == "model":
        return "model (code_error against the extracted leaves)" if spec["figure"] == "model.code_error" else "model"
    if bench_name in ("logic", "flow"):
        return {"logic": "RTL in Icarus", "flow": "routed kr_ctrl"}[bench_name]
    if spec["figure"].endswith(".area_um2"):
        return "drawn layout"
    found, drawn = benches(config)
    bench = found.get(bench_name, {})
    if "deck" in bench:
        cells = (ROOT / bench["deck"]).read_text()
        cells += "".join((ROOT / "benches" / name).read_text() for name in re.findall(r"\.include\s+(\S+\.spice)", cells)
                         if (ROOT / "benches" / name).is_file())
        uses = {cell for cell in drawn if re.search(rf"\b{cell}\b", cells)}
    else:
        uses = drawn & set(bench.get("cell", []))
    if not uses:
        return "schematic"
    if "kilnread" in uses:
        return "extracted macro, flat"
    if uses >= set(LEAVES):
        return "extracted leaves" + (", kr_irefs schematic" if "kr_irefs" in bench.get("cell", []) else "")
    return "extracted " + ", ".join(sorted(uses)) + ", other blocks schematic"


def table(config):
    specs, found = rows(config), values(config)
    corners = [corner for corner in CORNERS if any(corner in found.get(name, {}) for name in specs)]
    corners += sorted({corner for row in found.values() for corner in row} - set(corners))
    lines = [f"### signoff/{config}.toml, {verdict(config)}", "",
             "| Row | Limit | Unit | " + " | ".join(corners) + " | Source |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    for name, spec in specs.items():
        points = found.get(name, {})
        lines.append(f"| {spec.get('about', name)} | {limit(spec)} | {spec.get('unit', '')} | "
                     + " | ".join(cell(points.get(corner)) for corner in corners)
                     + f" | {source(spec, config)} |")
    return "\n".join(lines) + "\n"


def printed(bench, corner, config="kilnread"):
    """{name: value} of a bench's printed figures at one corner."""
    folder = RUNS / config / "spec" / bench / corner
    for log in ("command.log", "run.log"):
        if (folder / log).is_file():
            text = (folder / log).read_text()
            return {name: float(value) for name, value in
                    re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", text)}
    raise SystemExit(f"no log of bench {bench} at {corner} in {folder.relative_to(ROOT)}")


COLUMN_FIGURES = (("rtrim_code", "Shared ramp's rtrim code", "{:.0f}"),
                  ("fs_rtrim0_v", "Full scale at rtrim 0 (V)", "{:.3f}"),
                  ("fs_rtrim15_v", "Full scale at rtrim 15 (V)", "{:.3f}"),
                  ("channel_load_ff", "Ramp load a channel adds (fF)", "{:.1f}"),
                  ("n_max", "Channels at which the trim runs out at its top", "{:.1f}"),
                  ("n_min", "Channels below which it runs out at its bottom", "{:.1f}"),
                  ("xtalk_64_lsb", "Crosstalk, victim near code 64 (LSB)", "{:+.3f}"),
                  ("xtalk_240_lsb", "Crosstalk, victim near code 240 (LSB)", "{:+.3f}"),
                  ("xtalk_step_lsb", "Step term of one aggressor (LSB)", "{:+.4f}"),
                  ("xtalk_slope_lsb", "Slope term of one aggressor (LSB a code)", "{:+.6f}"),
                  ("xtalk_63_lsb", "Crosstalk of 63 aggressors, estimate (LSB)", "{:+.2f}"),
                  ("analog_uw_channel", "Analog power a channel, ramp shared out (uW)", "{:.1f}"))


def column_section():
    """The column's ports and its printed figures at every corner, from the run's column bench."""
    found = {corner: printed("column", corner, "kilnread_column") for corner in CORNERS}
    lines = ["## Column of channels", "",
             "circuits/kilnread_column.spice puts four channels (circuits/kr_channel.spice, each with its own kr_bias) on "
             "one shared ramp. The ramp has a kr_bias of its own, and kr_irefs gives each of the five biases a "
             "cascoded copy of the 1 uA reference. kr_ctrl runs with CHANNELS = 4: one dwell and one count, and a "
             "synchroniser, a code pair and a latch flag for each comparator. The column trim searches the ramp bits "
             "once with every comparator on the ramp, then every channel's offset bits side by side from the same "
             "static points and conversions. The column is not drawn; its benches simulate every drawn leaf from its "
             "extraction, kr_irefs and the levels above the leaves from their schematics, and 45.5 fF of column wire "
             "a channel on the ramp.", "",
             "| Pin | Direction | Description |", "|---|---|---|",
             "| vdda, vddd, vss | supply | Analog and digital 1.8 V, ground |",
             "| iref | in | 1 uA reference current into the pin, copied by kr_irefs |",
             "| ramp_rst | in | Ramp reset from kr_ctrl, shared |",
             "| sel[7:0], rtrim[3:0] | in | Gain select and ramp trim, shared |",
             "| det_aK, det_bK | in | Detector drains of channel K (0 to 3) |",
             "| otrimK_[6:0] | in | Offset trim of channel K |",
             "| cmpK | out | Comparator of channel K, to its synchroniser in kr_ctrl |", "",
             "Printed figures of the column bench at each corner, from the same run (estimates for a longer column are "
             "fitted to the four-channel figures):", "",
             "| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, label, form in COLUMN_FIGURES:
        cells = [form.format(found[corner][name]) if name in found[corner] else "" for corner in CORNERS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines += ["", "The trimmed dark level of every channel over the mismatch run is recorded in doc/column_mismatch.md "
              "(`make column`, outside CI).", ""]
    return "\n".join(lines)


def small_figure():
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, name, run):
    """The run and the source go above the plot, so that each figure names the run that made it."""
    figure.axes[0].set_title(run.replace(", ", ",\n", 1) if len(run) > 70 else run, fontsize=7, loc="left")
    figure.tight_layout()
    figure.savefig(DOC / name)
    plt.close(figure)


def plot_transfer(run):
    path = RUNS / "kilnread" / "spec" / "model" / "tt" / "model.json"
    if not path.is_file():
        raise SystemExit(f"no {path.relative_to(ROOT)}: the model bench wrote no fitted model at tt")
    model = Model(**{key: tuple(value) if isinstance(value, list) else value
                     for key, value in json.loads(path.read_text()).items()})
    figures = printed("model", "tt")
    rtrim, otrim = int(figures["rtrim_code"]), int(figures["otrim_code"])
    figure, axes = small_figure()
    for sel in range(GAINS):
        top = model.threshold(255, sel, rtrim, otrim) * 1.05
        volts = [top * step / 400 for step in range(401)]
        axes.plot([volt * 1e3 for volt in volts], [model.code(volt, sel, rtrim, otrim) for volt in volts],
                  label=f"{36 + sel} dB", linewidth=1)
    axes.set_xlabel("Detector voltage (mV)")
    axes.set_ylabel("Code")
    axes.legend(fontsize=6, ncol=2)
    save(figure, "datasheet_transfer.png", run + ", model at tt")


def plot_corners(run, bench, name, points, xlabel, ylabel, where, logarithmic=False, band=None):
    """One curve for each corner from a bench's printed figures; points maps x to the figure's name."""
    figure, axes = small_figure()
    for corner in CORNERS:
        figures = printed(bench, corner)
        axes.plot(list(points), [figures[key] for key in points.values()], "o-", markersize=3, label=corner,
                  linewidth=1)
    if logarithmic:
        axes.set_xscale("log")
        axes.set_yscale("log")
    if band:
        axes.axhspan(*band, color="0.85", label=f"{band[0]:g} to {band[1]:g}")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=7)
    save(figure, name, f"{run}, {where}")


def plot_gain(run):
    plot_corners(run, "gain", "datasheet_gain.png", {sel: f"gain_db_sel{sel}" for sel in range(GAINS)},
                 "gain[2:0]", "Gain from the drains (dB)", "gain bench, extracted leaves")


def plot_ramp(run):
    plot_corners(run, "model", "datasheet_ramp.png", {code: f"ramp_fs_rtrim{code}_v" for code in range(16)},
                 "rtrim", "Ramp over 256 counts (V)", "model fitted to kr_ramp", band=(0.97, 1.03))


def plot_noise(run):
    plot_corners(run, "noise", "datasheet_noise.png",
                 {hertz: f"spectrum_nv_{name}" for name, hertz in NOISE_POINTS.items()},
                 "Frequency (Hz)", "Input noise (nV/rtHz)", "noise bench, extracted leaves", logarithmic=True)


def main():
    run = run_note()
    title = run.splitlines()[0]
    tables = "\n".join(table(config) for config in CONFIGS)
    for plot in (plot_transfer, plot_gain, plot_ramp, plot_noise):
        plot(title)
    times = [re.match(r"Wall time of (\S+): (\d+) s.*?(?:CPU time (\d+) s)?$", line) for line in run.splitlines()[1:]]
    took = ", ".join(f"{found[2]} s for {found[1]}" + (f" ({found[3]} s of CPU)" if found[3] else "")
                     for found in times if found)
    total = re.search(r"(?m)^CPU time of the whole sign-off: (\d+) s", run)
    sentence = f"{title}." + (f" It took {took}." if took else "")
    sentence += f" The whole sign-off took {int(total[1]) / 60:.0f} CPU-minutes." if total else ""
    (DOC / "datasheet.md").write_text(HEAD.format(run=sentence, tables=tables, wires=wire_table(),
                                                   macro=macro_section(), column=column_section()))
    print(f"wrote {DOC / 'datasheet.md'} and its plots from: {title}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
