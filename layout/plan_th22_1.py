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
    ("vmn",  "yb",   "B"),   # 15
    ("s1",   "r1",   "."),
    ("vmn",  "yb",   "."),
    ("s1",   ".",    "."),
    ("yb",   "r1",   "."),
    ("s1",   "vmp",  "."),   # 20
    ("yb",   "r1",   "."),
    ("s1",   "vmp",  "."),
    ("yb",   "r1",   "."),
    (".",    ".",    "A"),
    ("vmn",  "yb",   "."),   # 25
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
    ("A",  "XS1",  "."),
    ("A",  "XS1",  "XR1"),
    ("A",  "XS1",  "XR1"),   # 20
    ("A",  "XS1",  "XR1"),
    ("A",  "XS1",  "XR1"),
    (".",  ".",    "."),
    (".",  ".",    "."),
    ("A",  "XH1A", "XH0A"),  # 25
])

# Every track carries five nets over B and A, so the nets that only pass (h1, h0 and
# vmp towards XR1) go up to met2. yb leaves track 4 for track 3 at column 18, where it
# changes from the p drains of XR2 to the n drains of XS1.
ROUTES = {
    "vmn": "m1 1 3-25",
    "g": "m1 2 4-10",
    "s1": "m1 2 14-22",
    "yb": "m1 4 2-18, m1 col 18 3-4, m1 3 18-25",
    "r1": "m1 5 14-23",
    "vmp": "m1 3 3-9, via 9 3, m2 col 9 3-4, m2 4 9-22, via 20 4, via 22 4",
    "h1": "via 12 2, m2 2 12-26, m2 col 26 1-2, via 26 1",
    "h0": "via 12 5, m2 5 12-26, m2 col 26 3-5, via 26 3",
}

PINS = {"Y": (0, 3), "B": (15, 3), "A": (24, 2)}

PLAN = gg.Plan(NAME, PORTS, COLUMNS, GATES, ROUTES, PINS)



def main():
    gg.main(PLAN, ROOT / "cells" / f"{NAME}.spice", ROOT / "cells" / "cells.toml")


if __name__ == "__main__":
    main()
