#!/usr/bin/env python3
# kr_comp layout: device sizes and nets come from the netlist, placement from the groups below

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices as dev  # noqa: E402

TOP = "kr_comp"

# Placement groups by instance name inside kr_comp, rows from the bottom up. Every device must land
# in exactly one row, and single names keep the order given.
# Every femtofarad on the first gain node x adds delay, and what x has to y is multiplied by the
# second stage's gain. The devices on x therefore sit at the field end of the bottom rows, next to the
# bars between the columns. The input pairs are A B B A. The summing mirrors' diodes sit beside their
# copies with no common centroid (about 8 um apart), because the trim's chain-offset conversion takes
# out the comparator's offset with the rest of the channel's.
NMOS = [
    {"name": "nmos", "ring": "p", "rows": [
        ("mos", ["xmnc", "xmnb", "xmnb2", "xmnx", "xmg"], {}),
        ("mos", ["xmtn.*", "xmon"], {}),
        ("mos", [("ABBA", "xm1.*", "xm2.*")], {}),
    ]},
]

PMOS = [
    {"name": "pmos", "ring": "n", "rows": [
        ("mos", ["xmpx", "xmpb", "xmpb2", "xmpa"], {}),
        ("mos", ["xmop", "xmgl.*", "xmtp.*"], {}),
        ("mos", [("ABBA", "xm3.*", "xm4.*")], {}),
    ]},
]

# x first, so its trunks and its bar are the shortest; y and out, which swing the most, last
TRUNKS = ["x", "nb", "vbn", "vbp", "inn", "inp", "tn", "tp", "nc", "pa", "pb", "y", "out"]


if __name__ == "__main__":
    dev.draw(TOP, {"left": NMOS, "right": PMOS}, trunk_order=TRUNKS)
