#!/usr/bin/env python3
# kilnread macro: the drawn leaves and the kit buffers around one routing channel, and its LEF abstract

import argparse
import os
import pathlib
import re
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices as dev  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "kilnread"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_PREFIX = "sky130_fd_sc_hd__"

# Floorplan
# Every leaf has its pins in one row along its top edge. The leaves below the channel face up, those
# above are mirrored to face down, and the pin fields of the two rows never share an x, so a metal 3
# riser from one row can never meet one from the other. The x of each leaf's left edge is given.
BELOW = [("xdac", 5.0), ("xcore", 232.4), ("xnet", 422.5)]
ABOVE = [("xramp", 5.0), ("xcomp", 179.0), ("xbias", 275.0)]
MARGIN = 5.0

# Channel bands, from the lower row up. The preamplifier, network and amplifier nets lie next to the
# lower row, the bias lines and the ramp next to the upper one, and the logic lines between them,
# with vss and vdda as the shields between the groups.
BANDS = [
    ["det_a", "det_b", "pre_sig", "pre_ref", "inp", "inn", "aout"],
    ["vss"],
    ["otrim*", "rtrim*", "sel*", "sel_a*", "ramp_rst", "rst_a", "cmp", "cmp_a", "vddd"],
    ["vdda"],
    ["iref", "level", "vbp", "vbpc", "vbn", "vbnc", "ramp"],
]
LEFT_PORTS = ["det_a", "det_b", "iref", "vdda", "vss", "otrim*"]
RIGHT_PORTS = ["sel*", "ramp_rst", "cmp", "rtrim*", "vddd"]

# Wire widths, um
TRACK = 0.4
TRACK_PITCH = 0.9
WIDE = {"vdda": 3.0, "vss": 3.0, "vddd": 1.5}
PIN_LENGTH = 2.0
CHANNEL_CLEARANCE = 1.5

# Buffer row, above the channel to the right of every leaf's pins: a tap at each end and after every
# third buffer, and a fill cell after each buffer, so the risers from A and X stay 1 um apart or more.
BUFFERS = ["xbrst", "xbsel0", "xbsel1", "xbsel2", "xbsel3", "xbsel4", "xbsel5", "xbsel6", "xbsel7", "xbcmp"]
BUFFER_X = 556.0
TAP = "tapvpwrvgnd_1"
FILL = "fill_4"
KIT_PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "X")


def matches(net, patterns):
    return any(re.fullmatch(pattern.replace("*", r"\d+"), net) for pattern in patterns)


def netlist(path, top=TOP):
    """{instance: (cell, {cell port: top net})} and the top's ports, from the schematic top. A level above
    the leaves (a cell with no layout script, such as kr_channel) is opened, its instances keep their own
    names and its inner nets theirs, so the macro holds one channel as flat leaves."""
    cells = dev.read_spice(path)
    instances = {}
    for element in cells[top]["elements"]:
        if not element["name"].startswith("x"):
            raise SystemExit(f"{element['name']}: the top holds instances only")
        *nets, cell = element["nodes"]
        if cell.startswith(KIT_PREFIX):
            ports = KIT_PORTS
        else:
            ports = dev.read_spice(ROOT / f"circuits/{cell}.spice")[cell]["ports"]
        if len(ports) != len(nets):
            raise SystemExit(f"{element['name']}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        if cell.startswith(KIT_PREFIX) or (ROOT / f"layout/{cell}.py").is_file():
            instances[element["name"]] = (cell, dict(zip(ports, nets)))
            continue
        inner, inner_ports = netlist(ROOT / f"circuits/{cell}.spice", cell)
        outer = dict(zip(inner_ports, nets))
        for name, (leaf, pins) in inner.items():
            if name in instances:
                raise SystemExit(f"{name} of {cell} repeats an instance name of {top}")
            instances[name] = (leaf, {port: outer.get(net, net) for port, net in pins.items()})
    return instances, cells[top]["ports"]


def copy_cell(layout, path, name):
    """Copy a cell tree from a GDS without its texts and pin shapes.

    The flat extraction would otherwise see the leaves' own port names (a leaf's sel0 is the top's
    sel_a0, its inp may be the ramp) and every buffer's A and X, and join or rename nets by them.
    Returns the new cell and the pins of the source's top ({name: [DBox]}, metal 3 only).
    """
    source = db.Layout()
    source.read(str(path))
    cell = source.cell(name) if name else source.top_cell()
    pins = {}
    pin_layer, label_layer = source.find_layer(70, 16), source.find_layer(70, 5)
    if pin_layer is not None and label_layer is not None:
        texts = [shape.dtext for shape in cell.shapes(label_layer).each() if shape.is_text()]
        for shape in cell.shapes(pin_layer).each():
            box = shape.dbbox()
            for text in texts:
                if box.contains(text.position()):
                    pins.setdefault(text.string, []).append(box)
    target = layout.create_cell(cell.name)
    target.copy_tree(cell)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for child in [target.cell_index()] + list(target.called_cells()):
            shapes = layout.cell(child).shapes(index)
            doomed = [shape for shape in shapes.each() if shape.is_text() or info.datatype == 16]
            for shape in doomed:
                shapes.erase(shape)
    return target, pins


def kit_pins(cell):
    """The li1 rectangles of pins A and X of a kit cell, from the kit's LEF."""
    text = (KIT / "lef/sky130_fd_sc_hd.lef").read_text()
    block = re.search(rf"MACRO {cell}\n(.*?)\nEND {cell}\n", text, re.S).group(1)
    pins = {}
    for pin in ("A", "X"):
        body = re.search(rf"PIN {pin}\n(.*?)END {pin}\n", block, re.S).group(1)
        pins[pin] = [tuple(map(float, rect)) for rect in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", body)]
    width = float(re.search(r"SIZE ([\d.]+) BY", block).group(1))
    return pins, width


def contact_point(rects):
    """A point on a li1 pin where an mcon (0.17 um) fits, taken on the widest rectangle."""
    x0, y0, x1, y1 = max(rects, key=lambda rect: min(rect[2] - rect[0], rect[3] - rect[1]))
    return (x0 + x1) / 2, (y0 + y1) / 2


def li_stack(canvas, x, y):
    """li1 up to metal 3 at one point."""
    canvas.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    canvas.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    dev.via_stack(canvas, x, y, "met1", "met3")


def via3_array(canvas, x0, x1, y0, y1):
    """Metal 3 to metal 4 cuts over an overlap, 0.2 um at a 0.4 um pitch, inside both enclosures."""
    rows = max(1, int((y1 - y0 - 0.18 - 0.2) / 0.4 + 1e-6) + 1)
    for row in range(rows):
        dev.cut_row(canvas, "via3", 0.2, 0.4, x0 + 0.09, x1 - 0.09, y0 + 0.09 + 0.4 * row, y0 + 0.29 + 0.4 * row, vertical=False)


def pack(intervals, ports):
    """Lanes of one band: {net: lane}, counted from 0, with nets in one lane 2 um apart or more.

    Inner nets go first, by left end. Ports follow bus by bus, each bit in a lane above the one before,
    so that a bus reaches the boundary in order.
    """
    taken, lanes = [], {}

    def free(lane, low, high):
        return all(high + 2.0 < start or low > end + 2.0 for start, end in taken[lane])

    def place(net, low, high, first=0):
        lane = first
        while lane < len(taken) and not free(lane, low, high):
            lane += 1
        if lane == len(taken):
            taken.append([])
        taken[lane].append((low, high))
        lanes[net] = lane

    inner = sorted((item for item in intervals if item[0] not in ports), key=lambda item: (item[1], dev.natural(item[0])))
    for net, low, high in inner:
        place(net, low, high)
    above = {}
    for net, low, high in sorted((item for item in intervals if item[0] in ports), key=lambda item: dev.natural(item[0])):
        bus = re.sub(r"\d+$", "", net)
        place(net, low, high, above.get(bus, 0))
        above[bus] = lanes[net] + 1
    return lanes, len(taken)


def draw(gds, lef, schematic):
    instances, ports = netlist(schematic)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    canvas = dev.Canvas(layout, top)

    # leaves, and the lower row's edge
    leaves = {}
    for name, x in BELOW + ABOVE:
        cell_name = instances[name][0]
        cell, pins = copy_cell(layout, ROOT / f"build/gds/{cell_name}.gds", None)
        box = cell.dbbox()
        missing = sorted(set(instances[name][1]) - set(pins))
        if missing:
            raise SystemExit(f"{cell_name}: no pin for {missing}")
        leaves[name] = {"cell": cell, "pins": pins, "box": box, "x": x, "above": (name, x) in ABOVE}
    lower_edge = MARGIN + max(leaf["box"].height() for leaf in leaves.values() if not leaf["above"])

    # kit cells for the buffer row
    kit_cells, kit_geometry = {}, {}
    for name in {instances[buffer][0] for buffer in BUFFERS} | {KIT_PREFIX + TAP, KIT_PREFIX + FILL}:
        kit_cells[name], _ = copy_cell(layout, KIT / "gds/sky130_fd_sc_hd.gds", name)
        if name.split("__")[1] not in (TAP, FILL):
            kit_geometry[name] = kit_pins(name)

    # every leaf pin becomes a riser: its net, its x range, and whether it rises from the lower row
    risers = []
    for name, leaf in leaves.items():
        for port, boxes in leaf["pins"].items():
            if port not in instances[name][1]:
                continue
            net = instances[name][1][port]
            for box in boxes:
                shift = leaf["x"] - leaf["box"].left
                risers.append({"net": net, "x0": box.left + shift, "x1": box.right + shift, "up": not leaf["above"]})

    # buffer row cells and their pins
    row, cursor = [(KIT_PREFIX + TAP, BUFFER_X)], BUFFER_X + 0.46
    for placed, buffer in enumerate(BUFFERS, 1):
        cell_name = instances[buffer][0]
        pins, width = kit_geometry[cell_name]
        row.append((cell_name, cursor))
        for pin in ("A", "X"):
            x, y = contact_point(pins[pin])
            risers.append({"net": instances[buffer][1][pin], "x0": cursor + x - 0.2, "x1": cursor + x + 0.2,
                           "buffer": (cursor + x, y), "up": False})
        cursor += width
        row.append((KIT_PREFIX + FILL, cursor))
        cursor += 1.84
        if placed % 3 == 0 or buffer == BUFFERS[-1]:
            row.append((KIT_PREFIX + TAP, cursor))
            cursor += 0.46
    row_right = cursor

    # rail risers at the row's ends: vss from the ground rail, vddd from the supply rail
    risers.append({"net": "vss", "x0": BUFFER_X - 2.2, "x1": BUFFER_X - 0.6, "rail": "VGND", "up": False})
    risers.append({"net": "vddd", "x0": row_right + 0.6, "x1": row_right + 2.2, "rail": "VPWR", "up": False})
    width = max(row_right + 2.2, *(leaf["x"] + leaf["box"].width() for leaf in leaves.values())) + MARGIN

    # riser fields of the two rows must not share an x
    lower = [(riser["x0"], riser["x1"]) for riser in risers if riser["up"]]
    for riser in risers:
        if not riser["up"] and any(riser["x0"] < high + 0.3 and riser["x1"] > low - 0.3 for low, high in lower):
            raise SystemExit(f"riser of {riser['net']} at x {riser['x0']:.2f} meets one from the lower row")

    # tracks: each net's span, out to the boundary for ports
    spans = {}
    for riser in risers:
        low, high = spans.get(riser["net"], (1e9, -1e9))
        spans[riser["net"]] = (min(low, riser["x0"]), max(high, riser["x1"]))
    for net in ports:
        low, high = spans.get(net, (1e9, -1e9))
        if matches(net, LEFT_PORTS):
            spans[net] = (0.0, high)
        elif matches(net, RIGHT_PORTS):
            spans[net] = (low, width)
        else:
            raise SystemExit(f"port {net} has no side")
    unplaced = sorted(net for net in spans if not any(matches(net, band) for band in BANDS))
    if unplaced:
        raise SystemExit(f"nets in no band: {unplaced}")

    track_y, cursor = {}, lower_edge + CHANNEL_CLEARANCE
    for band in BANDS:
        nets = [net for net in spans if matches(net, band)]
        wide = [net for net in nets if net in WIDE]
        for net in wide:
            track_y[net] = cursor + WIDE[net] / 2
            cursor += WIDE[net] + 0.6
        narrow = [(net, spans[net][0] - 0.5, spans[net][1] + 0.5) for net in nets if net not in WIDE]
        lanes, count = pack(narrow, ports)
        for net, lane in lanes.items():
            track_y[net] = cursor + lane * TRACK_PITCH + TRACK / 2
        cursor += count * TRACK_PITCH + 0.3
    upper_edge = cursor + CHANNEL_CLEARANCE

    # place the leaves and the buffer row
    for name, leaf in leaves.items():
        box, shift_x = leaf["box"], leaf["x"] - leaf["box"].left
        if leaf["above"]:
            trans = db.DTrans(db.DTrans.M0, db.DVector(shift_x, upper_edge + box.top))
        else:
            trans = db.DTrans(db.DVector(shift_x, lower_edge - box.top))
        top.insert(db.DCellInstArray(leaf["cell"].cell_index(), trans))
    row_y = upper_edge + 1.0
    for cell_name, x in row:
        top.insert(db.DCellInstArray(kit_cells[cell_name].cell_index(), db.DTrans(db.DVector(x, row_y))))

    # tracks on metal 4
    for net, y in track_y.items():
        half = WIDE.get(net, TRACK) / 2
        low, high = spans[net]
        low, high = (low, high) if net in ports else (low - 0.2, high + 0.2)
        canvas.box("met4", low, y - half, high, y + half)
        label_x = (low + high) / 2
        if net in ports:
            pin_x = 0.0 if low <= 0.0 else high - PIN_LENGTH
            canvas.pin("met4", net, pin_x, y - half, pin_x + PIN_LENGTH, y + half)
        else:
            canvas.cell.shapes(layout.layer(71, 5)).insert(db.DText(net, db.DTrans(db.DVector(dev.grid(label_x), dev.grid(y)))))

    # risers on metal 3, from each pin to its track
    for riser in risers:
        net, x0, x1 = riser["net"], riser["x0"], riser["x1"]
        y = track_y[net]
        half = WIDE.get(net, TRACK) / 2
        if "buffer" in riser:
            x, y_pin = riser["buffer"]
            y_pin += row_y
            li_stack(canvas, x, y_pin)
            canvas.box("met3", x - 0.2, y - half, x + 0.2, y_pin + 0.2)
            dev.via_stack(canvas, x, y, "met3", "met4")
            continue
        if "rail" in riser:
            rail_y = row_y + (0.0 if riser["rail"] == "VGND" else 2.72)
            reach = BUFFER_X if riser["rail"] == "VGND" else row_right
            canvas.box("met1", min(x0, reach), rail_y - 0.24, max(x1, reach), rail_y + 0.24)
            for x in (x0 + 0.4, x1 - 0.4):
                dev.via_stack(canvas, x, rail_y, "met1", "met3")
            canvas.box("met3", x0, y - half, x1, rail_y + 0.3)
            via3_array(canvas, x0, x1, y - half, y + half)
            continue
        if riser["up"]:
            canvas.box("met3", x0, lower_edge - 0.5, x1, y + half)
        else:
            canvas.box("met3", x0, y - half, x1, upper_edge + 0.5)
        if x1 - x0 > 1.0 or half > TRACK / 2:
            via3_array(canvas, x0, x1, y - half, y + half)
        else:
            dev.via_stack(canvas, (x0 + x1) / 2, y, "met3", "met4")

    # boundary
    height = upper_edge + MARGIN + max(leaf["box"].height() for leaf in leaves.values() if leaf["above"])
    top.shapes(layout.layer(235, 4)).insert(db.DBox(0.0, 0.0, width, height))
    unrouted = sorted(set(ports) - set(track_y))
    if unrouted:
        raise SystemExit(f"ports with no track: {unrouted}")

    gds = pathlib.Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    leaf_area = sum(leaf["box"].width() * leaf["box"].height() for leaf in leaves.values())
    write_lef(lef, width, height, {net: (spans[net], track_y[net], WIDE.get(net, TRACK)) for net in ports}, leaf_area)
    print(f"{TOP}: {width:.1f} x {height:.1f} um, {width * height:.0f} um2, channel {upper_edge - lower_edge:.1f} um, "
          f"leaves {leaf_area:.0f} um2")


DIRECTIONS = {"cmp": ("OUTPUT", "SIGNAL"), "vdda": ("INOUT", "POWER"), "vddd": ("INOUT", "POWER"),
              "vss": ("INOUT", "GROUND"), "det_a": ("INPUT", "ANALOG"), "det_b": ("INPUT", "ANALOG"),
              "iref": ("INPUT", "ANALOG")}


def write_lef(path, width, height, pins, leaf_area):
    """Every port a met4 pin at its end of the channel; all else obstruction."""
    lines = [f"# {TOP} abstract, written by layout/kilnread.py", f"# The leaves' bounding boxes cover {leaf_area:.0f} um2",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {TOP}", "  CLASS BLOCK ;", f"  FOREIGN {TOP} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;"]
    for net in sorted(pins, key=dev.natural):
        (low, high), y, wire = pins[net]
        x0 = 0.0 if low <= 0.0 else high - PIN_LENGTH
        direction, use = DIRECTIONS.get(net, ("INPUT", "SIGNAL"))
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  "      LAYER met4 ;",
                  f"        RECT {x0:.3f} {y - wire / 2:.3f} {x0 + PIN_LENGTH:.3f} {y + wire / 2:.3f} ;",
                  "    END", f"  END {net}"]
    lines += ["  OBS"]
    for layer in ("li1", "met1", "met2", "met3"):
        lines += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;"]
    lines += ["    LAYER met4 ;", f"      RECT {PIN_LENGTH:.3f} 0.000 {width - PIN_LENGTH:.3f} {height:.3f} ;"]
    lines += ["  END", f"END {TOP}", "", "END LIBRARY", ""]
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build/gds/kilnread.gds"))
    parser.add_argument("--lef", default=str(ROOT / "build/lef/kilnread.lef"))
    parser.add_argument("--netlist", default=str(ROOT / "circuits/kilnread.spice"))
    arguments = parser.parse_args()
    draw(arguments.gds, arguments.lef, arguments.netlist)
