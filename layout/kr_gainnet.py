#!/usr/bin/env python3
# kr_gainnet layout: device sizes and nets come from the netlist, placement from the groups below

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices as dev  # noqa: E402

TOP = "kr_gainnet"

# Placement groups, by instance name inside kr_gainnet. Every device must land in exactly one row.
# Both strings alternate segment by segment (ABBA), the tap segments in the bottom row beside the
# switches and the pieces of R_above above them.
STRINGS = [
    {"name": "strings", "ring": "p", "rows": [
        ("res", [("ABBA", "xrns_[0-9i]*", "xrps_[0-9i]*")], {"dummies": True}),
        ("res", [("ABBA", "xrns_top*", "xrps_top*")], {"dummies": True, "segment_max": 160.0}),
    ]},
]

SWITCHES = [
    {"name": "nmos", "ring": "p", "rows": [
        ("mos", ["xmns[0-7]n", "xmps[0-7]n"], {"apart": True}),
        ("mos", ["xmi[0-7]n"], {"apart": True}),
    ]},
    {"name": "pmos", "ring": "n", "rows": [
        ("mos", ["xmns[0-7]p", "xmps[0-7]p"], {"apart": True}),
        ("mos", ["xmi[0-7]p"], {"apart": True}),
    ]},
]

# The benches check and guess the joints of R_above by name (nst1 and the like), and LVS merges the
# series pieces, so only a label keeps a joint's name in the extraction.
PROBES = [f"{side}st{quarter}" for side in "np" for quarter in (1, 2, 3)]
PROBES += [f"{side}st{quarter}_{piece}" for side in "np" for quarter in (1, 2, 3, 4) for piece in (1, 2, 3)]


if __name__ == "__main__":
    dev.draw(TOP, {"left": STRINGS, "right": SWITCHES}, labels=PROBES)
