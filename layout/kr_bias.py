#!/usr/bin/env python3
# kr_bias layout: device sizes and nets come from the netlist, placement from the groups below

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices as dev  # noqa: E402

TOP = "kr_bias"

# Placement groups, by instance name inside kr_bias. Every device must land in exactly one row.
# The diode's strings (R) and the copy that sets the PMOS reference (P) alternate as R P P R R P,
# a string at a time, so each string keeps its shared diffusions. Three strings a side in one row of
# six cannot share a centroid, and this order leaves them a third of a string's pitch apart (2.6 um).
NMOS = [
    {"name": "resistors", "ring": "p", "rows": [
        ("res", ["xrl*", "xr_vbn", "xrn_nc", "xrp_pcb"], {"dummies": True}),
    ]},
    {"name": "nmos", "ring": "p", "rows": [
        ("mos", ["xmn_ref1?", "xmn_p1?", "xmn_p2?", "xmn_ref2?", "xmn_ref3?", "xmn_p3?", "xmn_pcb"], {}),
        ("mos", ["xmn_refc", "xmn_pc", "xmn_pcbc", "xmn_nc", "xmn_st"], {}),
    ]},
]

# The ten level units sit either side of the PMOS reference unit, their cascodes likewise
PMOS = [
    {"name": "pmos", "ring": "n", "rows": [
        ("mos", ["xmp_l[1-5]", "xmp_p", "xmp_nc", "xmp_l[6-9]", "xmp_l10"], {}),
        ("mos", ["xmp_lc[1-5]", "xmp_pc", "xmp_ncc", "xmp_lc[6-9]", "xmp_lc10", "xmp_pcb"], {}),
    ]},
]

# The level's decoupling plates sit in two rows over the PMOS block
DECOUPLING = {"pattern": "xcl*", "side": "right", "across": 4}


if __name__ == "__main__":
    dev.draw(TOP, {"left": NMOS, "right": PMOS}, [DECOUPLING])
