#!/usr/bin/env python3
# kr_ramp layout: device sizes and nets come from the netlist, placement from the groups below

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices as dev  # noqa: E402

TOP = "kr_ramp"

# Source array: base cells (U), replica diode (R) and the trim cells of bits 0 to 3 (A to D) in two-finger
# slots, point-symmetric about the centre slot, so every group has its centroid on the array's centre.
# Bit 0 has a single slot and takes the centre itself, which needs an odd count of slots in every row.
# Every row holds four groups, so every channel between rows has as many lanes and the rows sit at one
# pitch, which keeps the centroids together in y as well.
HALF = ["RURBRUDUR",
        "URCRURDRU",
        "RURDUCRUR"]
MIDDLE = "UURD" + "A" + "DRUU"
SOURCE_PATTERNS = HALF + [MIDDLE] + [row[::-1] for row in reversed(HALF)]
SOURCE_GROUPS = {"U": "xmu*", "R": "xmp_d.*", "A": "xmt0*", "B": "xmt1*", "C": "xmt2*", "D": "xmt3*"}

# The sink's two strings run from vss up to their common top and down again, so the series units
# share one diffusion
SINK = [f"xmn_a{index}" for index in range(13, 0, -1)] + [f"xmn_b{index}" for index in range(1, 15)] + ["xmn_bc"]

LEFT = [
    {"name": "resistor", "ring": "p", "rows": [
        ("res", ["xr_b*"], {"dummies": True}),
    ]},
    {"name": "sink", "ring": "p", "rows": [
        ("mos", SINK, {}),
    ]},
    {"name": "sources", "ring": "n", "rows": [
        ("centroid", SOURCE_GROUPS, {"patterns": SOURCE_PATTERNS}),
    ]},
]

# Logic, cascodes and switches, with the reset and dump switches at the top, under the capacitor's plates
RIGHT = [
    {"name": "logic", "ring": "n", "rows": [
        ("mos", ["xms[0-9]", "xmi[0-9]p"], {"apart": True}),
    ]},
    {"name": "steering", "ring": "n", "rows": [
        ("mos", [("ABBA", "xmp_dc.*", "xmc.*")], {"rows": 2}),
        ("mos", ["xmsrp", "xmsdp", "xmrip"], {"apart": True}),
    ]},
    {"name": "switches", "ring": "p", "rows": [
        ("mos", ["xmi[0-9]n", "xmrin"], {"apart": True}),
        ("mos", ["xmsrn", "xmsdn", "xmrst"], {"apart": True}),
        ("mos", ["xmdl"], {}),
    ]},
]

# The four 0.89 pF plates in a square over the switches
CAPACITOR = {"pattern": "xc*", "side": "right", "across": 2}


if __name__ == "__main__":
    dev.draw(TOP, {"left": LEFT, "right": RIGHT}, [CAPACITOR])
