#!/usr/bin/env python3
# kr_core layout: device sizes and nets come from the netlists, placement from the groups below

import argparse
import fnmatch
import math
import pathlib
import re
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices as dev  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "kr_core"

LANE = 0.6
TRACK = 0.3
TRUNK = 0.6
SUPPLY_TRUNK = 1.6
TRUNK_SPACE = 0.5
SUPPLIES = ("vdda", "vss")
FINGER_MAX = 25.0
TAP_STRIP = 1.0
# Each extra segment adds a pair of heads that the schematic's instance does not have, so a
# segment is split only past this length.
SEGMENT_MAX = 90.0

# Placement groups, by instance name inside kr_core. Every device must land in exactly one row.
PREAMP = [
    {"name": "loads", "ring": "p", "rows": [
        ("res", [("ABBA", "xpre/xrs[0-9]*", "xpre/xrr[0-9]*")], {"dummies": True}),
    ]},
    {"name": "pair", "ring": "n", "rows": [
        ("centroid", {"A": "xpre/xms_a*", "B": "xpre/xms_b*", "R": "xpre/xmr_*"},
         {"patterns": ["ARRBBRRA", "RBARRABR"]}),
    ]},
    {"name": "tail", "ring": "n", "rows": [
        ("mos", ["xpre/xmtc*"], {}),
        ("mos", ["xpre/xmt[0-9]*"], {}),
    ]},
    {"name": "input", "ring": "n", "rows": [
        ("centroid", {"A": "xota/xm1_*", "B": "xota/xm2_*"},
         {"patterns": ["ABBA", "BAAB"]}),
    ]},
]

OTA = [
    {"name": "resistors", "ring": "p", "rows": [
        ("res", ["xota/xrb*", "xota/xrc"], {"dummies": True}),
        ("res", [("ABBA", "xota/xrs1_*", "xota/xrs2_*"), "xota/xrz*"], {"dummies": True}),
    ]},
    {"name": "sinks", "ring": "p", "rows": [
        ("mos", ["xota/xmbn", "xota/xmbc", "xota/xm5"], {}),
        ("mos", [("ABBA", "xota/xmc1_*", "xota/xmc2_*")], {}),
        ("mos", [("ABBA", "xota/xmf1_*", "xota/xmf2_*")], {"rows": 2}),
    ]},
    {"name": "loads", "ring": "n", "rows": [
        ("mos", ["xota/xmbp1", "xota/xmbp2", "xota/xmbp1c", "xota/xmbp2c"], {}),
        ("mos", [("ABBA", "xota/xmpc1_*", "xota/xmpc2_*")], {}),
        ("mos", [("ABBA", "xota/xmp1_*", "xota/xmp2_*")], {}),
        ("mos", ["xota/xm6_*"], {}),
        ("mos", ["xota/xmt[0-9]*"], {}),
    ]},
]

# The Miller capacitor's plates sit in a column over the top block of the amplifier
MILLER = "xota/xcc*"

# Resistors drawn at a width the kit does not characterise, by width
ODD_WIDTHS = {}


# Netlist

def read_spice(path, found=None):
    found = {} if found is None else found
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".include":
            read_spice(pathlib.Path(path).parent / words[1].strip("\"'"), found)
        elif head == ".subckt":
            current = found[words[1]] = {"ports": words[2:], "elements": []}
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            current["elements"].append({"name": words[0].lower(), "nodes": nodes, "values": values})
    return found


def number(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text)
    value, suffix = float(match.group(1)), match.group(2)
    return value * scale.get(suffix[:1], 1.0) if suffix else value


def flatten(subcircuits, top):
    """kr_core's devices one level down, with nets named as in the layout (x1/net)."""
    found, skipped = {}, []
    for instance in subcircuits[top]["elements"]:
        if not instance["name"].startswith("x"):
            skipped.append(instance["name"])
            continue
        child = subcircuits[instance["nodes"][-1]]
        mapping = dict(zip(child["ports"], instance["nodes"][:-1]))
        for element in child["elements"]:
            name = f"{instance['name']}/{element['name']}"
            if not element["name"].startswith("x"):
                skipped.append(name)
                continue
            *nets, model = element["nodes"]
            nets = [mapping.get(net, f"{instance['name']}/{net}") for net in nets]
            sizes = {key: number(value) for key, value in element["values"].items() if key in ("w", "l", "m", "mult")}
            if sizes.get("m", 1) != 1 or sizes.get("mult", 1) != 1:
                raise SystemExit(f"{name}: m and mult are not drawn, repeat the instance instead")
            found[name] = {"name": name, "model": model, "nets": nets, **sizes}
    return found, skipped


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def pick(devices, pattern):
    names = sorted((name for name in devices if fnmatch.fnmatchcase(name, pattern)), key=natural)
    if not names:
        raise SystemExit(f"no device matches {pattern}")
    return names


def abba(first, second):
    """Two lists interleaved A B B A A B ..., so both have nearly one centroid."""
    order, a, b = [], list(first), list(second)
    while a or b:
        for take in (a, b, b, a):
            if take:
                order.append(take.pop(0))
    return order


# Rows

def mos_fingers(devices, names):
    fingers, model = [], None
    for name in names:
        device = devices[name]
        model = model or device["model"]
        if device["model"] != model:
            raise SystemExit(f"{name}: one model a row ({model})")
        drain, gate, source, _ = device["nets"]
        count = max(1, math.ceil(device["w"] / FINGER_MAX - 1e-9))
        for _ in range(count):
            fingers.append({"device": name, "d": drain, "s": source, "gate": gate,
                            "w": dev.grid(device["w"] / count), "l": device["l"]})
    return fingers, model


def orient(fingers):
    """Flip fingers so that neighbours share a strip wherever their nets allow."""
    previous = None
    for index, finger in enumerate(fingers):
        source, drain = finger["s"], finger["d"]
        if previous in (source, drain):
            finger["left"] = previous
            finger["right"] = drain if previous == source else source
        else:
            following = fingers[index + 1] if index + 1 < len(fingers) else None
            if index > 0 and following and drain in (following["s"], following["d"]) and source not in (following["s"], following["d"]):
                finger["left"], finger["right"] = source, drain
            elif index > 0 and following and source in (following["s"], following["d"]):
                finger["left"], finger["right"] = drain, source
            else:
                finger["left"], finger["right"] = source, drain
        previous = finger["right"]

    # end the row on a source too, so the two dummies load the same kind of node
    start = max(index for index, finger in enumerate(fingers) if index == 0 or finger["left"] != fingers[index - 1]["right"])
    island = fingers[start:]
    if start > 0 and island[-1]["right"] != island[-1]["s"] and len({(finger["s"], finger["d"]) for finger in island}) == 1:
        for finger in island:
            finger["left"], finger["right"] = finger["right"], finger["left"]
    return fingers


def with_dummies(fingers):
    # A dummy's gate, source and drain all take the net of the strip it continues, so LVS
    # drops it as shorted. A PMOS dummy at vdda would forward-bias a well that sits at the tail.
    first, last = fingers[0], fingers[-1]
    left = {"device": None, "w": first["w"], "l": first["l"], "tie": "left",
            "left": first["left"], "right": first["left"], "gate": first["left"]}
    right = {"device": None, "w": last["w"], "l": last["l"], "tie": "right",
             "left": last["right"], "right": last["right"], "gate": last["right"]}
    return [left, *fingers, right]


def mos_rows(devices, items, options):
    """One row, or several that split the order in turn and mirror every second part."""
    names = []
    for item in items:
        if isinstance(item, tuple):
            names += abba(pick(devices, item[1]), pick(devices, item[2]))
        else:
            names += pick(devices, item)
    count = options.get("rows", 1)
    size = math.ceil(len(names) / count)
    rows = []
    for index in range(count):
        part = names[index * size:(index + 1) * size]
        if index % 2:
            part = part[::-1]
        fingers, model = mos_fingers(devices, part)
        rows.append({"kind": "mos", "model": model, "fingers": with_dummies(orient(fingers)), "names": part})
    return rows


def centroid_rows(devices, groups, options):
    """Rows of two-finger slots after the patterns, repeated until a finger is at most FINGER_MAX wide."""
    patterns = options["patterns"]
    members = {letter: pick(devices, pattern) for letter, pattern in groups.items()}
    letters = list(members)
    slots = {letter: sum(pattern.count(letter) for pattern in patterns) for letter in letters}
    sizes = {(round(devices[name]["w"], 6), devices[name]["l"], devices[name]["model"]) for group in members.values() for name in group}
    if len(sizes) != 1:
        raise SystemExit(f"the devices of a centroid array must be equal: {sorted(sizes)}")
    shares = {letter: slots[letter] * 2 / len(members[letter]) for letter in letters}
    if len(set(shares.values())) != 1:
        raise SystemExit(f"the patterns give the devices unequal finger counts: {shares}")
    share = next(iter(shares.values()))
    periods = max(1, math.ceil(next(iter(sizes))[0] / share / FINGER_MAX - 1e-9))
    cycle = {letter: 0 for letter in letters}
    rows, names = [], set()
    for _ in range(periods):
        for pattern in patterns:
            fingers = []
            for letter in pattern:
                for _ in range(2):
                    name = members[letter][cycle[letter] % len(members[letter])]
                    cycle[letter] += 1
                    names.add(name)
                    device = devices[name]
                    drain, gate, source, _ = device["nets"]
                    fingers.append({"device": name, "d": drain, "s": source, "gate": gate,
                                    "w": dev.grid(device["w"] / (share * periods)), "l": device["l"]})
            rows.append({"kind": "mos", "model": devices[fingers[0]["device"]]["model"],
                         "fingers": with_dummies(orient(fingers)), "names": []})
    rows[0]["names"] = sorted(names, key=natural)
    return rows


def resistor_segments(devices, names):
    segments = []
    for name in names:
        device = devices[name]
        if device["model"] not in dev.RESISTORS:
            raise SystemExit(f"{name}: {device['model']} is not a drawn resistor")
        if not any(abs(device["w"] - width) < 1e-6 for width in dev.FIXED_WIDTHS):
            ODD_WIDTHS.setdefault(device["w"], []).append(name)
        first, second = device["nets"][:2]
        count = max(1, math.ceil(device["l"] / SEGMENT_MAX - 1e-9))
        length = dev.grid(device["l"] / count)
        nodes = [first] + [f"{name}#{index}" for index in range(1, count)] + [second]
        for index in range(count):
            segments.append({"device": name, "ends": (nodes[index], nodes[index + 1]), "w": device["w"], "l": length})
    return segments


def resistor_row(devices, items, options):
    """Segments of at most SEGMENT_MAX; a chain keeps its joints on one side, so they need no trunk."""
    names, segments, sides = [], [], {}
    for item in items:
        if isinstance(item, tuple):
            first, second = pick(devices, item[1]), pick(devices, item[2])
            names += first + second
            segments += abba(resistor_segments(devices, first), resistor_segments(devices, second))
        else:
            names += pick(devices, item)
            segments += resistor_segments(devices, pick(devices, item))
    for segment in segments:
        a, b = segment.pop("ends")
        if sides.get(b) == "top" or sides.get(a) == "bottom":
            a, b = b, a
        sides[a], sides[b] = "top", "bottom"
        segment["top"], segment["bottom"] = a, b
    if options.get("dummies"):
        body = devices[names[0]]["nets"][2]
        for end in (0, -1):
            segments.insert(len(segments) if end else 0, {"device": None, "top": body, "bottom": body,
                                                          "w": segments[end]["w"], "l": segments[end]["l"]})
    return {"kind": "res", "segments": segments, "names": names}


def build_rows(devices, block):
    rows = []
    for kind, items, options in block["rows"]:
        if kind == "mos":
            rows += mos_rows(devices, items, options)
        elif kind == "centroid":
            rows += centroid_rows(devices, items, options)
        else:
            rows.append(resistor_row(devices, items, options))
    return rows


def draw_row(canvas, row, x, y):
    if row["kind"] == "mos":
        return dev.mos_row(canvas, x, y, [dict(finger) for finger in row["fingers"]], row["model"])
    return dev.resistor_row(canvas, x, y, [dict(segment) for segment in row["segments"]])


# Channels and lanes

def pack(intervals):
    """Intervals (net, low, high) into lanes; returns {net: lane}."""
    lanes, placed = [], {}
    for net, low, high in sorted(intervals, key=lambda item: (item[1], item[2])):
        for index, end in enumerate(lanes):
            if low > end + 0.6:
                lanes[index] = high
                placed[net] = index
                break
        else:
            lanes.append(high)
            placed[net] = len(lanes) - 1
    return placed, len(lanes)


class Block:
    def __init__(self, devices, spec, side):
        self.spec, self.side = spec, side
        self.name = spec["name"]
        self.rows = build_rows(devices, spec)
        scratch = db.Layout()
        scratch.dbu = 0.001
        canvas = dev.Canvas(scratch, scratch.create_cell("scratch"))
        self.shapes = [draw_row(canvas, row, 0.0, 0.0) for row in self.rows]
        self.ring_net = self.ring_net_of(devices)

    def ring_net_of(self, devices):
        names = [name for row in self.rows for name in row["names"]]
        if self.rows[0]["kind"] == "res":
            return devices[names[0]]["nets"][2]
        if any(dev.MOS[row["model"]]["well"] != (self.spec["ring"] == "n") for row in self.rows):
            raise SystemExit(f"block {self.name}: PMOS rows need an n ring, NMOS rows a p ring")
        bodies = {devices[name]["nets"][3] for name in names}
        if len(bodies) != 1:
            raise SystemExit(f"block {self.name}: one body net a ring ({sorted(bodies)})")
        return bodies.pop()

    def channels(self):
        """{channel: {net: {"up": [x], "down": [x]}}}; channel k lies below row k."""
        found = {}
        for index, (terminals, _) in enumerate(self.shapes):
            for net, x, _, side in terminals:
                channel = index + 1 if side == "up" else index
                found.setdefault(channel, {}).setdefault(net, {"up": [], "down": []})[side].append(x)
        return found

    def plan(self, global_nets):
        """Lanes of each channel and the rows' heights."""
        self.global_nets = global_nets
        self.lanes, self.lane_counts = {}, {}
        channels = self.channels()
        if not any(self.ring_net in nets for nets in channels.values()):
            channels.setdefault(len(self.rows), {})[self.ring_net] = {"up": [], "down": []}
        for channel in range(len(self.rows) + 1):
            nets = channels.get(channel, {})
            placed, total = {}, 0
            for group in ("up", "both", "down"):
                intervals = []
                for net, sides in nets.items():
                    kind = "both" if sides["up"] and sides["down"] else ("up" if sides["up"] else "down")
                    if kind != group:
                        continue
                    xs = sides["up"] + sides["down"]
                    low, high = (min(xs) - 0.3, max(xs) + 0.3) if xs else (0.0, 0.0)
                    if net in global_nets:
                        low, high = (low, 1e9) if self.side == "left" else (-1e9, high)
                    intervals.append((net, low, high))
                lanes, count = pack(intervals)
                placed.update({net: total + lane for net, lane in lanes.items()})
                total += count
            self.lanes[channel], self.lane_counts[channel] = placed, total
        self.width = max(box[2] for _, box in self.shapes) - min(box[0] for _, box in self.shapes)
        # a tap strip right above and right below every MOS row keeps its diffusion near a tap
        strips = self.rows[0]["kind"] == "mos"
        cursor = 0.0
        self.row_y, self.channel_y, self.strip_y = [], [], []
        for index in range(len(self.rows) + 1):
            if strips and index > 0:
                self.strip_y.append(cursor + 0.4)
                cursor += TAP_STRIP
            self.channel_y.append(cursor + 0.4)
            cursor += 0.4 + self.lane_counts[index] * LANE + 0.3
            if strips and index < len(self.rows):
                self.strip_y.append(cursor)
                cursor += TAP_STRIP
            if index < len(self.rows):
                box = self.shapes[index][1]
                self.row_y.append(cursor - box[1])
                cursor += box[3] - box[1]
        self.inner_height = cursor
        self.margin = 0.8
        self.height = cursor + 2 * self.margin + 2 * 0.5 + (0.6 if self.spec["ring"] == "n" else 0)

    def lane_y(self, channel, net):
        return self.origin_y + self.channel_y[channel] + self.lanes[channel][net] * LANE + TRACK / 2

    def draw(self, canvas, x_field_edge, y):
        """Draw at y with the field side at x_field_edge; returns the tracks that go on to a trunk (net, y)."""
        left_shift = min(box[0] for _, box in self.shapes)
        ring_band = 0.5
        skin = self.margin + ring_band + (0.3 if self.spec["ring"] == "n" else 0)
        if self.side == "left":
            x0 = x_field_edge - skin - self.width
        else:
            x0 = x_field_edge + skin
        self.origin_x, self.origin_y = x0 - left_shift, y + skin
        stubs = {}
        for index, row in enumerate(self.rows):
            terminals, box = draw_row(canvas, row, self.origin_x, self.origin_y + self.row_y[index])
            for net, x, ty, side in terminals:
                channel = index + 1 if side == "up" else index
                lane_y = self.lane_y(channel, net)
                top = max(ty, lane_y + 0.16) if side == "up" else ty
                bottom = ty if side == "up" else min(ty, lane_y - 0.16)
                canvas.box("met1", x - dev.STUB / 2, bottom, x + dev.STUB / 2, top)
                stubs.setdefault((channel, net), []).append(x)

        # one via where stubs of a net land close together on their lane
        for (channel, net), xs in stubs.items():
            lane_y = self.lane_y(channel, net)
            xs, last = sorted(xs), None
            for x in xs:
                if last is None or x - last > 0.5:
                    dev.via_stack(canvas, x, lane_y, "met1", "met2")
                    last = x
            for a, b in zip(xs, xs[1:]):
                if b - a < 1.0:
                    canvas.box("met1", a - 0.16, lane_y - 0.16, b + 0.16, lane_y + 0.16)

        inner = (x0 - self.margin, self.origin_y - self.margin,
                 x0 + self.width + self.margin, self.origin_y + self.inner_height + self.margin)
        outer = dev.ring(canvas, inner, self.spec["ring"], ring_band)
        for strip_y in self.strip_y:
            dev.tap_strip(canvas, inner[0] - 0.1, inner[2] + 0.1, self.origin_y + strip_y, self.spec["ring"])
        ring_x = outer[2] - ring_band / 2 if self.side == "left" else outer[0] + ring_band / 2
        tracks = []
        for channel, nets in self.lanes.items():
            for net in nets:
                xs = stubs.get((channel, net), [])
                lane_y = self.lane_y(channel, net)
                if net in self.global_nets:
                    if self.side == "left":
                        low, high = (min(xs) if xs else ring_x) - 0.2, x_field_edge
                    else:
                        low, high = x_field_edge, (max(xs) if xs else ring_x) + 0.2
                    tracks.append((net, lane_y))
                    if net == self.ring_net:
                        dev.via_stack(canvas, ring_x, lane_y, "met1", "met2")
                elif xs:
                    low, high = min(xs) - 0.2, max(xs) + 0.2
                else:
                    continue
                canvas.box("met2", low, lane_y - TRACK / 2, high, lane_y + TRACK / 2)
        self.outer = outer
        return tracks


# Floorplan

def layout_core(netlist, output):
    subcircuits = read_spice(netlist)
    devices, skipped = flatten(subcircuits, TOP)
    if skipped:
        print(f"left out (not drawn devices): {' '.join(skipped)}")
    ports = subcircuits[TOP]["ports"]

    columns = {"left": [Block(devices, spec, "left") for spec in PREAMP],
               "right": [Block(devices, spec, "right") for spec in OTA]}
    placed = [name for blocks in columns.values() for block in blocks for row in block.rows for name in row["names"]]
    millers = pick(devices, MILLER)
    placed += millers
    missing = sorted(set(devices) - set(placed), key=natural)
    doubled = sorted({name for name in placed if placed.count(name) > 1}, key=natural)
    if missing or doubled:
        raise SystemExit(f"devices not placed: {missing}; placed twice: {doubled}")
    plates = [devices[name] for name in millers]
    if {(plate["model"], plate["w"], *plate["nets"][:2]) for plate in plates} != {(dev.MIM, plates[0]["w"], *plates[0]["nets"][:2])}:
        raise SystemExit(f"the Miller plates must be MIMs of one width on one pair of nets: {millers}")
    miller = plates[0]

    # which nets need a trunk
    where = {}
    for side, blocks in columns.items():
        for block in blocks:
            for channel, nets in block.channels().items():
                for net in nets:
                    where.setdefault(net, set()).add((side, block.name, channel))
            where.setdefault(block.ring_net, set()).add((side, block.name, "ring"))
    global_by_side = {"left": set(), "right": set(miller["nets"][:2])}
    for net, places in where.items():
        if len(places) > 1 or net in ports:
            for side, _, _ in places:
                global_by_side[side].add(net)
    for side, blocks in columns.items():
        for block in blocks:
            block.plan(global_by_side[side] | {block.ring_net})
            global_by_side[side].add(block.ring_net)

    layout = db.Layout()
    layout.dbu = 0.001
    canvas = dev.Canvas(layout, layout.create_cell(TOP))

    # trunk fields between the two columns
    def trunk_width(net):
        return SUPPLY_TRUNK if net in SUPPLIES else TRUNK

    order = {side: sorted(nets, key=lambda net: (net not in SUPPLIES, net not in ports, natural(net)))
             for side, nets in global_by_side.items()}
    trunk_x, left_edge = {"left": {}, "right": {}}, 0.0
    cursor = left_edge + 1.0
    for net in order["left"]:
        trunk_x["left"][net] = cursor + trunk_width(net) / 2
        cursor += trunk_width(net) + TRUNK_SPACE
    cursor += 1.0
    for net in reversed(order["right"]):
        trunk_x["right"][net] = cursor + trunk_width(net) / 2
        cursor += trunk_width(net) + TRUNK_SPACE
    right_edge = cursor + 0.5

    tracks = {"left": [], "right": []}
    tops = {}
    for side, blocks in columns.items():
        y = 0.0
        for block in blocks:
            tracks[side] += block.draw(canvas, left_edge if side == "left" else right_edge, y)
            y += block.height + 2.0
        tops[side] = y

    # tracks reach across the field to their trunks
    spans = {side: {} for side in columns}
    for side in columns:
        edge = left_edge if side == "left" else right_edge
        for net, lane_y in tracks[side]:
            x = trunk_x[side][net]
            low, high = (edge, x + 0.3) if side == "left" else (x - 0.3, edge)
            canvas.box("met2", low, lane_y - TRACK / 2, high, lane_y + TRACK / 2)
            dev.via_stack(canvas, x, lane_y, "met2", "met3")
            spans[side].setdefault(net, []).append(lane_y)

    # the Miller capacitor's plates in a column over the top block of the amplifier
    top_block = columns["right"][-1]
    width, gap = miller["w"], 2.0
    column = sum(plate["l"] for plate in plates) + gap * (len(plates) - 1)
    cap_x = top_block.outer[0] + (top_block.outer[2] - top_block.outer[0] - width) / 2
    cap_y = top_block.outer[1] + (top_block.outer[3] - top_block.outer[1] - column) / 2
    cap_x = max(cap_x, right_edge + 2.0)
    drawn = []
    for plate in plates:
        drawn.append(dev.mim(canvas, cap_x, cap_y, width, plate["l"]))
        cap_y += plate["l"] + gap
    plate, top_plate = drawn[-1]
    canvas.box("met3", plate[0], drawn[0][0][1], plate[2], plate[3])
    upper, lower = miller["nets"][:2]
    high_y = max(*tops.values(), plate[3] + 1.0) + 1.0
    arm = top_plate[0] + 1.0
    canvas.box("met4", arm - 0.5, drawn[0][1][1] + 0.5, arm + 0.5, high_y + 0.5)
    canvas.box("met4", trunk_x["right"][upper] - 0.5, high_y - 0.5, arm + 0.5, high_y + 0.5)
    dev.via_stack(canvas, trunk_x["right"][upper], high_y, "met3", "met4")
    spans["right"].setdefault(upper, []).append(high_y)
    plate_arm = plate[0] + 0.3
    low_y = high_y + 2.0
    canvas.box("met3", plate[0], drawn[0][0][1], plate[0] + 0.6, low_y + 0.4)
    canvas.box("met2", trunk_x["right"][lower] - 0.3, low_y - 0.2, plate_arm + 0.3, low_y + 0.2)
    dev.via_stack(canvas, plate_arm, low_y, "met2", "met3")
    dev.via_stack(canvas, trunk_x["right"][lower], low_y, "met2", "met3")
    spans["right"].setdefault(lower, []).append(low_y)

    # nets on both sides meet on metal 4 below the blocks
    shared = sorted(set(order["left"]) & set(order["right"]), key=natural)
    for index, net in enumerate(shared):
        bar_y = -2.0 - index * 1.2
        xs = (trunk_x["left"][net], trunk_x["right"][net])
        canvas.box("met4", xs[0] - 0.4, bar_y - 0.4, xs[1] + 0.4, bar_y + 0.4)
        for side, x in zip(("left", "right"), xs):
            dev.via_stack(canvas, x, bar_y, "met3", "met4")
            spans[side][net].append(bar_y)

    # trunks and port pins
    labelled = set()
    for side in ("left", "right"):
        for net, ys in spans[side].items():
            x, half = trunk_x[side][net], trunk_width(net) / 2
            low, high = min(ys) - 0.5, max(ys) + 0.5
            canvas.box("met3", x - half, low, x + half, high)
            if net in ports and net not in labelled:
                canvas.pin("met3", net, x - half, high - 1.0, x + half, high)
                labelled.add(net)
    spare_x = right_edge + 1.0
    bottom = -2.0 - len(shared) * 1.2 - 2.0
    for net in ports:
        if net not in labelled:
            canvas.box("met3", spare_x, bottom - 2.0, spare_x + 0.6, bottom)
            canvas.pin("met3", net, spare_x, bottom - 2.0, spare_x + 0.6, bottom)
            labelled.add(net)
            spare_x += 1.5

    layout.write(str(output))
    for width, names in sorted(ODD_WIDTHS.items()):
        print(f"note: {len(names)} res_high_po at w={width:g}, not a fixed kit width ({names[0]} ... {names[-1]})")
    box = canvas.cell.dbbox()
    print(f"{TOP}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default=str(ROOT / "build/gds/kr_core.gds"))
    parser.add_argument("--netlist", default=str(ROOT / "circuits/kr_core.spice"))
    arguments = parser.parse_args()
    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout_core(arguments.netlist, output)


if __name__ == "__main__":
    main()
