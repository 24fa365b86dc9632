#!/usr/bin/env python3
# kr_core layout: device sizes and nets come from the netlists, placement from the groups below

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices as dev  # noqa: E402

TOP = "kr_core"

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
MILLER = {"pattern": "xota/xcc*", "side": "right"}


if __name__ == "__main__":
    dev.draw(TOP, {"left": PREAMP, "right": OTA}, [MILLER])
