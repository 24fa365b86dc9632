# SKY130 device drawing with klayout.db: MOS finger rows, poly resistor rows, MIM plates, rings

import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "polyres": (66, 13), "rpm": (86, 20),
}

# MOS models and what each one needs besides diffusion and poly
MOS = {
    "sky130_fd_pr__pfet_01v8": {"implant": "psdm", "well": True, "extra": []},
    "sky130_fd_pr__pfet_01v8_lvt": {"implant": "psdm", "well": True, "extra": ["lvtn"]},
    "sky130_fd_pr__nfet_01v8": {"implant": "nsdm", "well": False, "extra": []},
}
RESISTORS = ("sky130_fd_pr__res_high_po",)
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
        if previous is None or previous != finger["left"] or abs(height - finger["w"]) > 1e-6:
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


def resistor_row(canvas, x, y, segments, gap=1.0):
    """res_high_po segments side by side, each vertical with its heads at y and y + l.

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
    canvas.box("rpm", x - 0.4, bottom - 0.2, right + 0.4, top + 0.2)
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
