"""TH22_1: the hand plan of the C-element's gate groups and routes."""

from pathlib import Path

from layout import gate_groups as gg

NAME = "nelvet__th22_1"
PORTS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")
ROOT = Path(__file__).resolve().parent.parent

# Groups left to right: yb (output stage, then M3 over M4), g (M5 over M6, then the hold
# gates), B and A. The hold gates of g, B and A sit at the ends of their groups, and
# XH0G reaches XH0B through plain p diffusion over two bare slots. Widths of 0.42 um and
# 0.53 um cannot share an island on this pitch (poly.7), so the yb group stands alone.
# The B and A pads sit on bare columns, so that the router's contact on each pin has
# room on met1 between the tracks above and below it.
COLUMNS = gg.columns_from([
    # n      p       pad
    ("Y",    "Y",    "."),   # 0
    ("VGND", "VPWR", "."),
    (".",    ".",    "yb"),
    ("vmn",  "vmp",  "."),
    ("g",    "g",    "."),
    ("vmn",  "vmp",  "."),   # 5
    (".",    ".",    "."),
    ("vmn",  "vmp",  "."),
    ("VGND", "VPWR", "."),
    ("vmn",  "vmp",  "."),
    (".",    "(h0)", "g"),   # 10
    ("yb",   "(h0)", "."),
    ("h1",   "h0",   "."),
    ("vmn",  "yb",   "."),
    ("s1",   "r1",   "."),
    ("vmn",  "yb",   "."),   # 15
    ("s1",   "r1",   "."),
    ("vmn",  "yb",   "."),
    ("s1",   ".",    "."),
    (".",    ".",    "B"),
    ("s1",   ".",    "."),   # 20
    ("yb",   "r1",   "."),
    ("s1",   "vmp",  "."),
    ("yb",   "r1",   "."),
    ("s1",   "vmp",  "."),
    ("yb",   "r1",   "."),   # 25
    (".",    ".",    "A"),
    ("vmn",  "yb",   "."),
    ("h1",   "h0",   "."),
])

GATES = gg.gates_from([
    # net  n       p
    ("yb", "XO2",  "XO1"),   # 0
    (".",  ".",    "."),
    (".",  ".",    "."),
    ("yb", "XM4",  "XM3"),
    ("yb", "XM4",  "XM3"),
    (".",  ".",    "."),     # 5
    (".",  ".",    "."),
    ("g",  "XM6",  "XM5"),
    ("g",  "XM6",  "XM5"),
    ("g",  ".",    "XH0G"),
    (".",  ".",    "."),     # 10
    ("g",  "XH1G", "."),
    ("B",  "XH1B", "XH0B"),
    ("B",  "XS2",  "XR2"),
    ("B",  "XS2",  "XR2"),
    ("B",  "XS2",  "XR2"),   # 15
    ("B",  "XS2",  "XR2"),
    ("B",  "XS2",  "."),
    (".",  ".",    "."),
    (".",  ".",    "."),
    ("A",  "XS1",  "."),     # 20
    ("A",  "XS1",  "XR1"),
    ("A",  "XS1",  "XR1"),
    ("A",  "XS1",  "XR1"),
    ("A",  "XS1",  "XR1"),
    (".",  ".",    "."),     # 25
    (".",  ".",    "."),
    ("A",  "XH1A", "XH0A"),
])

# Every track carries five nets over B and A, so the nets that only pass (h1, h0 and
# vmp towards XR1) go up to met2. yb leaves track 4 for track 3 at column 20, where it
# changes from the p drains of XR2 to the n drains of XS1.
ROUTES = {
    "vmn": "m1 1 3-27",
    "g": "m1 2 4-10",
    "s1": "m1 2 14-24",
    "yb": "m1 4 2-20, m1 col 20 3-4, m1 3 20-27",
    "r1": "m1 5 14-25",
    "vmp": "m1 3 3-9, via 9 3, m2 col 9 3-4, m2 4 9-24, via 22 4, via 24 4",
    "h1": "via 12 2, m2 2 12-28, m2 col 28 1-2, via 28 1",
    "h0": "via 12 5, m2 5 12-28, m2 col 28 3-5, via 28 3",
}

PINS = {"Y": (0, 3), "B": (19, 3), "A": (26, 2)}

PLAN = gg.Plan(NAME, PORTS, COLUMNS, GATES, ROUTES, PINS)



def main():
    gg.main(PLAN, ROOT / "cells" / f"{NAME}.spice", ROOT / "cells" / "cells.toml")


if __name__ == "__main__":
    main()
