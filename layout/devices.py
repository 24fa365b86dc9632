# SKY130 device drawing with klayout.db: MOS finger rows, poly resistor rows, MIM plates, rings,
# and the row, block and trunk placement that the leaf scripts share

import argparse
import fnmatch
import math
import pathlib
import re

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "polyres": (66, 13), "rpm": (86, 20), "urpm": (79, 20),
}

# MOS models and what each one needs besides diffusion and poly
MOS = {
    "sky130_fd_pr__pfet_01v8": {"implant": "psdm", "well": True, "extra": []},
    "sky130_fd_pr__pfet_01v8_lvt": {"implant": "psdm", "well": True, "extra": ["lvtn"]},
    "sky130_fd_pr__nfet_01v8": {"implant": "nsdm", "well": False, "extra": []},
    "sky130_fd_pr__nfet_01v8_lvt": {"implant": "nsdm", "well": False, "extra": ["lvtn"]},
}
# Poly resistors and the implant marker of each
RESISTORS = {"sky130_fd_pr__res_high_po": "rpm", "sky130_fd_pr__res_xhigh_po": "urpm"}
MIM = "sky130_fd_pr__cap_mim_m3_1"
FIXED_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# Diffusion strip between gates: licon plus 0.06 to the gate on either side
STRIP = 0.29
ISLAND_GAP = 0.40
STUB = 0.26
GATE_LICON = (-0.55, -0.38)
GATE_PAD_BOTTOM = -0.63
POLY_ENDCAP = 0.15
HEAD = 2.1


def grid(value):
    return round(value * 200) / 200


class Canvas:
    """One cell, drawn in um."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        width, height = grid(x1 - x0), grid(y1 - y0)
        x0, y0 = grid(x0), grid(y0)
        x1, y1 = x0 + width, y0 + height
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def pin(self, metal, text, x0, y0, x1, y1):
        number = LAYERS[metal][0]
        pin_layer = self.layout.layer(number, 16)
        label_layer = self.layout.layer(number, 5)
        self.cell.shapes(pin_layer).insert(db.DBox(grid(x0), grid(y0), grid(x1), grid(y1)))
        self.cell.shapes(label_layer).insert(db.DText(text, db.DTrans(db.DVector(grid((x0 + x1) / 2), grid((y0 + y1) / 2)))))


def cut_row(canvas, layer, size, pitch, start, stop, fixed0, fixed1, vertical):
    """Cuts of one size spread over [start, stop], centred, on one line."""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = grid((start + stop) / 2 - (count - 1) * pitch / 2)
    for index in range(count):
        low = first + index * pitch - size / 2
        if vertical:
            canvas.box(layer, fixed0, low, fixed1, low + size)
        else:
            canvas.box(layer, low, fixed0, low + size, fixed1)
    return count


def via_stack(canvas, x, y, bottom, top):
    """Vias between two metals at one point; each metal gets a pad that holds its enclosures."""
    order = ["met1", "met2", "met3", "met4"]
    cuts = {"met1": ("via1", 0.15, 0.085), "met2": ("via2", 0.20, 0.085), "met3": ("via3", 0.20, 0.09)}
    for lower, upper in zip(order[order.index(bottom):order.index(top)], order[order.index(bottom) + 1:order.index(top) + 1]):
        cut, size, enclosure = cuts[lower]
        half = size / 2
        canvas.box(cut, x - half, y - half, x + half, y + half)
        for metal in (lower, upper):
            canvas.box(metal, x - half - enclosure, y - half - enclosure, x + half + enclosure, y + half + enclosure)


def mos_row(canvas, x, y, fingers, model):
    """A row of vertical gate fingers, diffusions aligned at y.

    fingers: dicts with left, gate, right (nets), w, l and an optional tie (a dummy whose gate is
    strapped to its outer strip). Neighbours share a strip when their nets and widths agree, or
    else the diffusion is broken. Returns the terminals (net, x, y, side) and the drawn box.
    """
    kind = MOS[model]
    terminals, strips, islands = [], [], []
    cursor, island_start, previous, height = x, x, None, None
    for finger in fingers:
        if previous is None or previous != finger["left"] or finger.get("apart") or abs(height - finger["w"]) > 1e-6:
            if previous is not None:
                islands.append((island_start, cursor, height))
                cursor += ISLAND_GAP
                island_start = cursor
            height = finger["w"]
            strips.append((cursor, finger["left"], height))
            cursor += STRIP
        finger["x"] = cursor
        cursor += finger["l"]
        strips.append((cursor, finger["right"], height))
        cursor += STRIP
        previous = finger["right"]
    islands.append((island_start, cursor, height))
    width = max(finger["w"] for finger in fingers)

    # diffusion, implant and gates
    for left, right, height in islands:
        canvas.box("diff", left, y, right, y + height)
    canvas.box(kind["implant"], x - 0.125, y - 0.125, cursor + 0.125, y + width + 0.125)
    for layer in kind["extra"]:
        canvas.box(layer, x - 0.18, y - 0.18, cursor + 0.18, y + width + 0.18)
    canvas.box("npc", x, y + GATE_LICON[0] - 0.1, cursor, y + GATE_LICON[1] + 0.1)
    for finger in fingers:
        left, length = finger["x"], finger["l"]
        centre = left + length / 2
        pad = max(length, 0.33)
        canvas.box("poly", left, y + GATE_PAD_BOTTOM + 0.33, left + length, y + finger["w"] + POLY_ENDCAP)
        canvas.box("poly", centre - pad / 2, y + GATE_PAD_BOTTOM, centre + pad / 2, y + GATE_PAD_BOTTOM + 0.33)
        count = cut_row(canvas, "licon", 0.17, 0.34, centre - pad / 2 + 0.08, centre + pad / 2 - 0.08,
                        y + GATE_LICON[0], y + GATE_LICON[1], vertical=False)
        reach = (count - 1) * 0.34 / 2 + 0.085 + 0.08
        canvas.box("li", centre - reach, y + GATE_LICON[0] - 0.05, centre + reach, y + GATE_LICON[1] + 0.05)
        mid = y + sum(GATE_LICON) / 2
        canvas.box("mcon", centre - 0.085, mid - 0.085, centre + 0.085, mid + 0.085)
        canvas.box("met1", centre - STUB / 2, mid - 0.085 - 0.06, centre + STUB / 2, mid + 0.085 + 0.06)
        finger["gate_y"] = mid - 0.085 - 0.06
        if not finger.get("tie"):
            terminals.append((finger["gate"], centre, mid - 0.085 - 0.06, "down"))

    # contacted strips
    for left, net, height in strips:
        centre = left + STRIP / 2
        cut_row(canvas, "licon", 0.17, 0.34, y + 0.06, y + height - 0.06, centre - 0.085, centre + 0.085, vertical=True)
        canvas.box("li", centre - 0.085, y - 0.03, centre + 0.085, y + height + 0.03)
        cut_row(canvas, "mcon", 0.17, 0.36, y + 0.12, y + height - 0.12, centre - 0.085, centre + 0.085, vertical=True)
        canvas.box("met1", centre - STUB / 2, y + 0.06, centre + STUB / 2, y + height)
        terminals.append((net, centre, y + height, "up"))

    # dummies: gate strapped to the outer strip below the diffusion
    for finger in fingers:
        if finger.get("tie"):
            centre = finger["x"] + finger["l"] / 2
            outer = finger["x"] - STRIP / 2 if finger["tie"] == "left" else finger["x"] + finger["l"] + STRIP / 2
            low = finger["gate_y"]
            canvas.box("met1", outer - STUB / 2, low, outer + STUB / 2, y + 0.3)
            canvas.box("met1", min(outer, centre) - STUB / 2, low, max(outer, centre) + STUB / 2, low + 0.32)

    bottom = y + GATE_PAD_BOTTOM - 0.05
    return terminals, (x - 0.2, bottom, cursor + 0.2, y + width + POLY_ENDCAP)


def resistor_row(canvas, x, y, segments, gap=1.0, marker="rpm"):
    """Poly resistor segments side by side, each vertical with its heads at y and y + l.

    segments: dicts with top, bottom (nets), w, l. Returns terminals and the drawn box.
    """
    terminals, cursor, height = [], x, max(segment["l"] for segment in segments)
    for segment in segments:
        width, length = segment["w"], segment["l"]
        left, right = cursor, cursor + width
        centre = (left + right) / 2
        base = y + grid((height - length) / 2)
        canvas.box("polyres", left, base, right, base + length)
        canvas.box("poly", left, base - HEAD, right, base + length + HEAD)
        for end, sign in ((base + length, 1), (base, -1)):
            slots = max(1, math.floor((width + 0.1) / 0.71))
            cut_row(canvas, "licon", 0.19, 0.71, centre - (slots - 1) * 0.355 - 0.095, centre + (slots - 1) * 0.355 + 0.095,
                    end + sign * 0.02, end + sign * 2.02, vertical=False)
            canvas.box("li", left, end - sign * 0.06, right, end + sign * 2.1)
            columns = max(1, math.floor(width / 0.36))
            for row in range(6):
                low = end + sign * (0.035 + row * 0.36)
                cut_row(canvas, "mcon", 0.17, 0.36, centre - (columns - 1) * 0.18 - 0.085, centre + (columns - 1) * 0.18 + 0.085,
                        low, low + sign * 0.17, vertical=False)
            metal = max(width - 0.1, STUB)
            canvas.box("met1", centre - metal / 2, end - sign * 0.035, centre + metal / 2, end + sign * 2.07)
        terminals.append((segment["top"], centre, base + length + 2.07, "up"))
        terminals.append((segment["bottom"], centre, base - 2.07, "down"))
        segment["x"] = centre
        cursor = right + gap
    right = cursor - gap
    bottom, top = y - HEAD, y + height + HEAD
    canvas.box("psdm", x - 0.3, bottom - 0.2, right + 0.3, top + 0.2)
    canvas.box("npc", x - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
    canvas.box(marker, x - 0.4, bottom - 0.2, right + 0.4, top + 0.2)
    return terminals, (x - 0.4, bottom - 0.2, right + 0.4, top + 0.2)


def ring(canvas, box, tap, band=0.5):
    """A tap ring just outside box: n+ (tap = "n") or p+ (tap = "p"), contacted up to metal 1."""
    x0, y0, x1, y1 = box
    implant = "nsdm" if tap == "n" else "psdm"
    sides = [(x0 - band, y0 - band, x1 + band, y0), (x0 - band, y1, x1 + band, y1 + band),
             (x0 - band, y0, x0, y1), (x1, y0, x1 + band, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        canvas.box("tap", sx0, sy0, sx1, sy1)
        canvas.box("li", sx0, sy0, sx1, sy1)
        canvas.box("met1", sx0, sy0, sx1, sy1)
        canvas.box(implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        vertical = (sy1 - sy0) > (sx1 - sx0)
        if vertical:
            middle = (sx0 + sx1) / 2
            cut_row(canvas, "licon", 0.17, 0.51, sy0 + 0.3, sy1 - 0.3, middle - 0.085, middle + 0.085, vertical=True)
            cut_row(canvas, "mcon", 0.17, 0.51, sy0 + 0.3, sy1 - 0.3, middle - 0.085, middle + 0.085, vertical=True)
        else:
            middle = (sy0 + sy1) / 2
            cut_row(canvas, "licon", 0.17, 0.51, sx0 + 0.3, sx1 - 0.3, middle - 0.085, middle + 0.085, vertical=False)
            cut_row(canvas, "mcon", 0.17, 0.51, sx0 + 0.3, sx1 - 0.3, middle - 0.085, middle + 0.085, vertical=False)
    if tap == "n":
        canvas.box("nwell", x0 - band - 0.3, y0 - band - 0.3, x1 + band + 0.3, y1 + band + 0.3)
    return (x0 - band, y0 - band, x1 + band, y1 + band)


def mim(canvas, x, y, width, length, pitch=2.0):
    """cap_mim_m3_1: capm of width x length at (x, y) on a metal 3 plate, the top plate in metal 4.

    Returns the bottom plate's box (metal 3) and the top plate's box (metal 4).
    """
    canvas.box("capm", x, y, x + width, y + length)
    plate = (x - 0.5, y - 0.5, x + width + 0.5, y + length + 0.5)
    canvas.box("met3", *plate)
    top = (x + 0.3, y + 0.3, x + width - 0.3, y + length - 0.3)
    canvas.box("met4", *top)
    columns = max(1, int((width - 1.0) / pitch) + 1)
    rows = max(1, int((length - 1.0) / pitch) + 1)
    x_first = x + width / 2 - (columns - 1) * pitch / 2
    y_first = y + length / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            cx, cy = x_first + column * pitch, y_first + row * pitch
            canvas.box("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    return plate, top


def tap_strip(canvas, x0, x1, y, tap, height=0.4):
    """A contacted tap strip on local interconnect, to be joined to a ring at both ends."""
    canvas.box("tap", x0, y, x1, y + height)
    canvas.box("li", x0, y, x1, y + height)
    canvas.box("nsdm" if tap == "n" else "psdm", x0, y - 0.125, x1, y + height + 0.125)
    middle = y + height / 2
    cut_row(canvas, "licon", 0.17, 0.51, x0 + 0.3, x1 - 0.3, middle - 0.085, middle + 0.085, vertical=False)

# Placement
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
    """The devices under top, named and netted as in the layout (x1/x2/net), with skipped elements.

    A kit device copied with m=N and mult=N becomes N units named NAME.1 to NAME.N, which LVS merges
    back into one; m without an equal mult is refused, because the copies would share one draw.
    """
    found, skipped = {}, []

    def walk(cell, prefix, mapping):
        for element in subcircuits[cell]["elements"]:
            name = prefix + element["name"]
            if not element["name"].startswith("x"):
                skipped.append(name)
                continue
            *nets, model = element["nodes"]
            nets = [mapping.get(net, prefix + net) for net in nets]
            if model in subcircuits:
                walk(model, name + "/", dict(zip(subcircuits[model]["ports"], nets)))
                continue
            sizes = {key: number(value) for key, value in element["values"].items() if key in ("w", "l", "m", "mult")}
            copies = int(sizes.pop("m", 1))
            if sizes.pop("mult", copies) != copies:
                raise SystemExit(f"{name}: m={copies} needs mult={copies}, or every copy shares one draw")
            names = [name] if copies == 1 else [f"{name}.{index}" for index in range(1, copies + 1)]
            for unit in names:
                found[unit] = {"name": unit, "model": model, "nets": nets, **sizes}

    walk(top, "", {port: port for port in subcircuits[top]["ports"]})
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
                            "w": grid(device["w"] / count), "l": device["l"]})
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
        fingers = with_dummies(orient(fingers))
        # Gates shorter than about 0.25 um put their contact pads too close when fingers share a
        # strip, so the option apart gives every finger its own diffusion.
        if options.get("apart"):
            for finger in fingers:
                finger["apart"] = True
        rows.append({"kind": "mos", "model": model, "fingers": fingers, "names": part})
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
                                    "w": grid(device["w"] / (share * periods)), "l": device["l"]})
            rows.append({"kind": "mos", "model": devices[fingers[0]["device"]]["model"],
                         "fingers": with_dummies(orient(fingers)), "names": []})
    rows[0]["names"] = sorted(names, key=natural)
    return rows


def resistor_segments(devices, names, longest=SEGMENT_MAX):
    segments = []
    for name in names:
        device = devices[name]
        if device["model"] not in RESISTORS:
            raise SystemExit(f"{name}: {device['model']} is not a drawn resistor")
        if not any(abs(device["w"] - width) < 1e-6 for width in FIXED_WIDTHS):
            ODD_WIDTHS.setdefault(device["w"], []).append(name)
        first, second = device["nets"][:2]
        count = max(1, math.ceil(device["l"] / longest - 1e-9))
        length = grid(device["l"] / count)
        nodes = [first] + [f"{name}#{index}" for index in range(1, count)] + [second]
        for index in range(count):
            segments.append({"device": name, "ends": (nodes[index], nodes[index + 1]), "w": device["w"], "l": length})
    return segments


def res_row(devices, items, options):
    """Segments of at most SEGMENT_MAX (or the option segment_max); a chain keeps its joints on one side, so they need no trunk."""
    names, segments, sides = [], [], {}
    longest = options.get("segment_max", SEGMENT_MAX)
    for item in items:
        if isinstance(item, tuple):
            first, second = pick(devices, item[1]), pick(devices, item[2])
            names += first + second
            segments += abba(resistor_segments(devices, first, longest), resistor_segments(devices, second, longest))
        else:
            names += pick(devices, item)
            segments += resistor_segments(devices, pick(devices, item), longest)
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
    return {"kind": "res", "segments": segments, "names": names, "marker": RESISTORS[devices[names[0]]["model"]]}


def build_rows(devices, block):
    rows = []
    for kind, items, options in block["rows"]:
        if kind == "mos":
            rows += mos_rows(devices, items, options)
        elif kind == "centroid":
            rows += centroid_rows(devices, items, options)
        else:
            rows.append(res_row(devices, items, options))
    return rows


def draw_row(canvas, row, x, y):
    if row["kind"] == "mos":
        return mos_row(canvas, x, y, [dict(finger) for finger in row["fingers"]], row["model"])
    return resistor_row(canvas, x, y, [dict(segment) for segment in row["segments"]], marker=row["marker"])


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
        canvas = Canvas(scratch, scratch.create_cell("scratch"))
        self.shapes = [draw_row(canvas, row, 0.0, 0.0) for row in self.rows]
        self.ring_net = self.ring_net_of(devices)

    def ring_net_of(self, devices):
        names = [name for row in self.rows for name in row["names"]]
        if self.rows[0]["kind"] == "res":
            return devices[names[0]]["nets"][2]
        if any(MOS[row["model"]]["well"] != (self.spec["ring"] == "n") for row in self.rows):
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
                canvas.box("met1", x - STUB / 2, bottom, x + STUB / 2, top)
                stubs.setdefault((channel, net), []).append(x)

        # one via where stubs of a net land close together on their lane
        for (channel, net), xs in stubs.items():
            lane_y = self.lane_y(channel, net)
            xs, last = sorted(xs), None
            for x in xs:
                if last is None or x - last > 0.5:
                    via_stack(canvas, x, lane_y, "met1", "met2")
                    last = x
            for a, b in zip(xs, xs[1:]):
                if b - a < 1.0:
                    canvas.box("met1", a - 0.16, lane_y - 0.16, b + 0.16, lane_y + 0.16)

        inner = (x0 - self.margin, self.origin_y - self.margin,
                 x0 + self.width + self.margin, self.origin_y + self.inner_height + self.margin)
        outer = ring(canvas, inner, self.spec["ring"], ring_band)
        for strip_y in self.strip_y:
            tap_strip(canvas, inner[0] - 0.1, inner[2] + 0.1, self.origin_y + strip_y, self.spec["ring"])
        ring_x = outer[2] - ring_band / 2 if self.side == "left" else outer[0] + ring_band / 2
        tracks, self.lane_points = [], {}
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
                        via_stack(canvas, ring_x, lane_y, "met1", "met2")
                elif xs:
                    low, high = min(xs) - 0.2, max(xs) + 0.2
                else:
                    continue
                canvas.box("met2", low, lane_y - TRACK / 2, high, lane_y + TRACK / 2)
                self.lane_points.setdefault(net, ((low + high) / 2, lane_y))
        self.outer = outer
        return tracks


# Floorplan

def check_placed(devices, columns, groups):
    placed = [name for blocks in columns.values() for block in blocks for row in block.rows for name in row["names"]]
    placed += [name for group in groups for name in group]
    missing = sorted(set(devices) - set(placed), key=natural)
    doubled = sorted({name for name in placed if placed.count(name) > 1}, key=natural)
    if missing or doubled:
        raise SystemExit(f"devices not placed: {missing}; placed twice: {doubled}")


def mim_plates(devices, pattern):
    """The MIM units of one pattern: one width, one pair of nets, top plate first."""
    names = pick(devices, pattern)
    plates = [devices[name] for name in names]
    if {(plate["model"], plate["w"], *plate["nets"][:2]) for plate in plates} != {(MIM, plates[0]["w"], *plates[0]["nets"][:2])}:
        raise SystemExit(f"the plates of one array must be MIMs of one width on one pair of nets: {names}")
    return names, plates


def floorplan(top, devices, ports, columns, mims=(), output=None, trunk_order=(), labels=()):
    """Two columns of blocks with a field of metal 3 trunks between them, and MIM arrays over a block.

    columns: {"left": [block spec], "right": [block spec]}. mims: dicts with pattern, side (the
    column whose trunks the plates join), over (index of the block they sit over, default the top one)
    and across (plates a row, default 1). Every port gets a pin where its trunk meets the top edge.
    trunk_order lists nets whose trunks come first after the supplies, and whose bars between the
    columns come first below the blocks, in that order, to keep chosen wires short or apart. labels
    names inner nets that get a text on one of their metal 2 lanes, so that the extraction keeps
    their names for probes.
    """
    columns = {side: [Block(devices, spec, side) for spec in specs] for side, specs in columns.items()}
    arrays = []
    for spec in mims:
        names, plates = mim_plates(devices, spec["pattern"])
        arrays.append({"side": spec.get("side", "right"), "over": spec.get("over", -1),
                       "across": spec.get("across", 1), "names": names, "plates": plates})
    check_placed(devices, columns, [array["names"] for array in arrays])

    # which nets need a trunk
    where = {}
    for side, blocks in columns.items():
        for block in blocks:
            for channel, nets in block.channels().items():
                for net in nets:
                    where.setdefault(net, set()).add((side, block.name, channel))
            where.setdefault(block.ring_net, set()).add((side, block.name, "ring"))
    global_by_side = {side: set() for side in ("left", "right")}
    for array in arrays:
        global_by_side[array["side"]] |= set(array["plates"][0]["nets"][:2])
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
    canvas = Canvas(layout, layout.create_cell(top))

    # trunk fields between the two columns
    def trunk_width(net):
        return SUPPLY_TRUNK if net in SUPPLIES else TRUNK

    rank = {net: index for index, net in enumerate(trunk_order)}
    order = {side: sorted(nets, key=lambda net: (net not in SUPPLIES, rank.get(net, len(rank)), net not in ports, natural(net)))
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
    tops = {"left": 0.0, "right": 0.0}
    for side, blocks in columns.items():
        y = 0.0
        for block in blocks:
            tracks[side] += block.draw(canvas, left_edge if side == "left" else right_edge, y)
            y += block.height + 2.0
        tops[side] = y

    # tracks reach across the field to their trunks
    spans = {side: {} for side in ("left", "right")}
    for side in columns:
        edge = left_edge if side == "left" else right_edge
        for net, lane_y in tracks[side]:
            x = trunk_x[side][net]
            low, high = (edge, x + 0.3) if side == "left" else (x - 0.3, edge)
            canvas.box("met2", low, lane_y - TRACK / 2, high, lane_y + TRACK / 2)
            via_stack(canvas, x, lane_y, "met2", "met3")
            spans[side].setdefault(net, []).append(lane_y)

    # MIM arrays: plates in rows over their block, bottom plates on one metal 3 sheet, top plates
    # joined by a metal 4 spine in each column of plates
    high_y = max(*tops.values())
    for array in arrays:
        side, plates, across = array["side"], array["plates"], array["across"]
        block = columns[side][array["over"]]
        width, length, gap = plates[0]["w"], max(plate["l"] for plate in plates), 2.0
        rows = math.ceil(len(plates) / across)
        grid_width = across * width + (across - 1) * gap
        grid_height = rows * length + (rows - 1) * gap
        cap_x = block.outer[0] + (block.outer[2] - block.outer[0] - grid_width) / 2
        cap_y = block.outer[1] + (block.outer[3] - block.outer[1] - grid_height) / 2
        cap_x = max(cap_x, right_edge + 2.0) if side == "right" else min(cap_x, left_edge - 2.0 - grid_width)
        drawn = []
        for index, plate in enumerate(plates):
            row, column = divmod(index, across)
            drawn.append(mim(canvas, cap_x + column * (width + gap), cap_y + row * (length + gap), width, plate["l"]))
        sheet = (min(box[0] for box, _ in drawn), min(box[1] for box, _ in drawn),
                 max(box[2] for box, _ in drawn), max(box[3] for box, _ in drawn))
        canvas.box("met3", *sheet)
        upper, lower = plates[0]["nets"][:2]
        high_y = max(high_y, sheet[3] + 1.0) + 1.0
        arms = [top_plate[0] + 1.0 for _, top_plate in drawn[:across]]
        for arm in arms:
            canvas.box("met4", arm - 0.5, drawn[0][1][1] + 0.5, arm + 0.5, high_y + 0.5)
        far = max(arms) if side == "right" else min(arms)
        canvas.box("met4", min(trunk_x[side][upper], far) - 0.5, high_y - 0.5, max(trunk_x[side][upper], far) + 0.5, high_y + 0.5)
        via_stack(canvas, trunk_x[side][upper], high_y, "met3", "met4")
        spans[side].setdefault(upper, []).append(high_y)
        edge = sheet[0] if side == "right" else sheet[2] - 0.6
        plate_arm = edge + 0.3
        low_y = high_y + 2.0
        canvas.box("met3", edge, sheet[1], edge + 0.6, low_y + 0.4)
        canvas.box("met2", min(trunk_x[side][lower], plate_arm) - 0.3, low_y - 0.2, max(trunk_x[side][lower], plate_arm) + 0.3, low_y + 0.2)
        via_stack(canvas, plate_arm, low_y, "met2", "met3")
        via_stack(canvas, trunk_x[side][lower], low_y, "met2", "met3")
        spans[side].setdefault(lower, []).append(low_y)
        high_y = low_y + 1.0

    # nets on both sides meet on metal 4 below the blocks
    shared = sorted(set(order["left"]) & set(order["right"]), key=lambda net: (rank.get(net, len(rank)), natural(net)))
    for index, net in enumerate(shared):
        bar_y = -2.0 - index * 1.2
        xs = (trunk_x["left"][net], trunk_x["right"][net])
        canvas.box("met4", xs[0] - 0.4, bar_y - 0.4, xs[1] + 0.4, bar_y + 0.4)
        for side, x in zip(("left", "right"), xs):
            via_stack(canvas, x, bar_y, "met3", "met4")
            spans[side][net].append(bar_y)

    # trunks, and port pins in one row along the top edge, where the macro's routes meet them
    drawn_top = max([canvas.cell.dbbox().top] + [max(ys) + 0.5 for nets in spans.values() for ys in nets.values()])
    pin_y = drawn_top + 1.0
    labelled = set()
    for side in ("left", "right"):
        for net, ys in spans[side].items():
            x, half = trunk_x[side][net], trunk_width(net) / 2
            low, high = min(ys) - 0.5, max(ys) + 0.5
            if net in ports and net not in labelled:
                high = pin_y + 1.0
                canvas.pin("met3", net, x - half, pin_y, x + half, high)
                labelled.add(net)
            canvas.box("met3", x - half, low, x + half, high)
    spare_x = right_edge + 1.0
    for net in ports:
        if net not in labelled:
            canvas.box("met3", spare_x, pin_y, spare_x + 0.6, pin_y + 1.0)
            canvas.pin("met3", net, spare_x, pin_y, spare_x + 0.6, pin_y + 1.0)
            labelled.add(net)
            spare_x += 1.5
    for net in labels:
        points = [block.lane_points[net] for blocks in columns.values() for block in blocks if net in block.lane_points]
        if not points:
            raise SystemExit(f"label {net}: no metal 2 lane carries this net")
        x, y = points[0]
        canvas.cell.shapes(layout.layer(LAYERS["met2"][0], 5)).insert(db.DText(net, db.DTrans(db.DVector(grid(x), grid(y)))))

    if output is not None:
        layout.write(str(output))
    for width, names in sorted(ODD_WIDTHS.items()):
        print(f"note: {len(names)} resistors at w={width:g}, not a fixed kit width ({names[0]} ... {names[-1]})")
    box = canvas.cell.dbbox()
    print(f"{top}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
    return layout


def draw(top, columns, mims=(), **options):
    """The command line of every leaf script: draws top from its netlist into a GDS.

    columns is the floorplan's columns, or a function that makes them from the devices.
    """
    root = pathlib.Path(__file__).resolve().parent.parent
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default=str(root / f"build/gds/{top}.gds"))
    parser.add_argument("--netlist", default=str(root / f"circuits/{top}.spice"))
    arguments = parser.parse_args()
    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    subcircuits = read_spice(arguments.netlist)
    devices, skipped = flatten(subcircuits, top)
    if skipped:
        print(f"left out (not drawn devices): {' '.join(skipped)}")
    if callable(columns):
        columns = columns(devices)
    floorplan(top, devices, subcircuits[top]["ports"], columns, mims, output, **options)
