#!/usr/bin/env python3
# kr_trimdac layout: device sizes and nets come from the netlist, placement from the groups below

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices as dev  # noqa: E402

TOP = "kr_trimdac"

# Unit cell array
# Every unit lands on one of ROWS x COLUMNS places together with its mirror image through the
# centre, so each bit's centroid sits on the array's centre. Bit 0 takes the centre pair with the
# dummy unit. The other pairs go out from the centre, each to the group that has the largest share
# still unplaced, so every bit spreads over the whole array rather than a ring of it.
ROWS, COLUMNS = 8, 19
GROUPS = {"bit6": "xmc6_*", "bit5": "xmc5_*", "fixed": "xmf_*", "bit4": "xmc4_*", "bit3": "xmc3_*",
          "bit2": "xmc2_*", "bit1": "xmc1_*"}
CENTRE = ("xmc0_1", "xmc_dummy")


def array_rows(devices):
    places = [(row, column) for row in range(ROWS) for column in range(COLUMNS)]
    pairs = sorted({min(place, (ROWS - 1 - place[0], COLUMNS - 1 - place[1])) for place in places},
                   key=lambda place: ((place[0] - (ROWS - 1) / 2) ** 2 + (place[1] - (COLUMNS - 1) / 2) ** 2, place))
    members = {group: dev.pick(devices, pattern) for group, pattern in GROUPS.items()}
    if 2 * len(pairs) != sum(map(len, members.values())) + len(CENTRE):
        raise SystemExit(f"{ROWS} x {COLUMNS} places do not fit the units")
    grid = {}
    grid[pairs[0]], grid[(ROWS - 1 - pairs[0][0], COLUMNS - 1 - pairs[0][1])] = CENTRE
    placed = {group: 0 for group in members}
    for row, column in pairs[1:]:
        group = max(members, key=lambda name: ((len(members[name]) - placed[name]) / len(members[name]), len(members[name])))
        first, second = members[group][placed[group]:placed[group] + 2]
        placed[group] += 2
        grid[(row, column)], grid[(ROWS - 1 - row, COLUMNS - 1 - column)] = first, second
    return [("mos", [grid[(row, column)] for column in range(COLUMNS)], {"apart": True}) for row in range(ROWS)]


def groups(devices):
    # The 40 diodes that set the cell current sit in a row above and a row below the cells, so
    # their centroid is the cells' own.
    diodes = dev.pick(devices, "xmp2_*")
    half = len(diodes) // 2
    array = {"name": "cells", "ring": "n", "rows": [
        ("mos", diodes[:half], {"apart": True}),
        *array_rows(devices),
        ("mos", diodes[half:], {"apart": True}),
    ]}
    pmos = {"name": "pmos", "ring": "n", "rows": [
        ("mos", ["xmp1_[1-4]", "xmp1_o", "xmp1_[5-9]"], {}),
        ("mos", ["xms[0-2][rs]"], {}),
        ("mos", ["xms[3-6][rs]*", "xmsf*"], {}),
        ("mos", ["xmi[0-6]p"], {"apart": True}),
    ]}
    nmos = {"name": "nmos", "ring": "p", "rows": [
        ("mos", ["xmn_u", "xmn_uc"], {}),
        ("mos", ["xmn1_d", "xmn1_o"], {}),
        ("mos", ["xmi[0-6]n"], {"apart": True}),
    ]}
    return {"left": [array], "right": [nmos, pmos]}


if __name__ == "__main__":
    dev.draw(TOP, groups)
