"""TH23W2_1: the hand plan of the weighted threshold gate's gate groups and routes."""

from pathlib import Path

from layout import gate_groups as gg

NAME = "nelvet__th23w2_1"
PORTS = ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y")
ROOT = Path(__file__).resolve().parent.parent

# Groups left to right: yb (output stage, then M4 over M3), g, A, B and C. XH0G and XH0A
# share h0 through plain p diffusion over four slots, so h0 takes no contact at all. The
# hold gates of B and C meet at column 28, where h1 and h2 come back from A on met2.
COLUMNS = gg.columns_from([
    # n      p       pad
    ("Y",    "Y",    "."),   # 0
    ("VGND", "VPWR", "."),
    (".",    ".",    "yb"),
    ("vmn",  "vmp",  "."),
    ("g",    "g",    "."),
    ("vmn",  "vmp",  "."),   # 5
    ("g",    ".",    "."),
    ("vmn",  "vmp",  "."),
    (".",    "VPWR", "."),
    ("vmn",  "vmp",  "."),
    ("VGND", "(h0)", "."),   # 10
    ("vmn",  "(h0)", "."),
    (".",    "(h0)", "g"),
    ("yb",   "(h0)", "."),
    ("h1",   "(h0)", "."),
    ("vmn",  "h2",   "."),   # 15
    ("yb",   ".",    "."),
    ("vmn",  "r1",   "."),
    ("yb",   "vmp",  "."),
    ("vmn",  "r1",   "."),
    (".",    "vmp",  "A"),   # 20
    (".",    "r1",   "."),
    (".",    "r2",   "."),
    ("yb",   "r1",   "."),
    ("s1",   "r2",   "."),
    ("yb",   "r1",   "."),   # 25
    (".",    ".",    "B"),
    ("vmn",  "yb",   "."),
    ("h1",   "h2",   "."),
    ("vmn",  "yb",   "."),
    ("s1",   "r2",   "."),   # 30
    ("vmn",  "yb",   "."),
    (".",    "r2",   "C"),
    (".",    "yb",   "."),
])

GATES = gg.gates_from([
    # net  n       p
    ("yb", "XO2",  "XO1"),   # 0
    (".",  ".",    "."),
    (".",  ".",    "."),
    ("yb", "XM4",  "XM3"),
    ("yb", "XM4",  "XM3"),
    ("yb", "XM4",  "."),     # 5
    ("yb", "XM4",  "."),
    ("g",  ".",    "XM5"),
    ("g",  ".",    "XM5"),
    ("g",  "XM6",  "XH0G"),
    ("g",  "XM6",  "."),     # 10
    (".",  ".",    "."),
    (".",  ".",    "."),
    ("g",  "XH1G", "."),
    ("A",  "XH1A", "XH0A"),
    ("A",  "XSA",  "."),     # 15
    ("A",  "XSA",  "."),
    ("A",  "XSA",  "XRA"),
    ("A",  "XSA",  "XRA"),
    ("A",  ".",    "XRA"),
    ("A",  ".",    "XRA"),   # 20
    ("B",  ".",    "XRB"),
    ("B",  ".",    "XRB"),
    ("B",  "XSB",  "XRB"),
    ("B",  "XSB",  "XRB"),
    (".",  ".",    "."),     # 25
    (".",  ".",    "."),
    ("B",  "XH1B", "XH0B"),
    ("C",  "XH1C", "XH0C"),
    ("C",  "XSC",  "XRC"),
    ("C",  "XSC",  "XRC"),   # 30
    ("C",  ".",    "XRC"),
    ("C",  ".",    "XRC"),
])

# h1, h2 and s1 only pass over A and B, where every met1 track is taken, so they run on
# met2. yb moves from track 2 to track 3 at column 27, between the n drains of XSA and
# XSB and the p drains of XH0B and XRC.
ROUTES = {
    "vmn": "m1 1 3-31",
    "yb": "m1 2 2-27, m1 col 27 2-3, m1 3 27-33",
    "g": "m1 3 4-12",
    "r1": "m1 4 17-25",
    "vmp": "m1 5 3-20",
    "r2": "m1 5 22-32",
    "h1": "via 14 3, m2 col 14 2-3, m2 2 14-28, via 28 2",
    "h2": "via 15 3, m2 col 15 3-5, m2 5 15-28, m2 col 28 4-5, via 28 4",
    "s1": "via 24 3, m2 3 24-30, m2 col 30 2-3, via 30 2",
}

LANDINGS = {(27, "p"): 3}
PINS = {"Y": (0, 3), "A": (20, 3), "B": (26, 4), "C": (32, 2)}

PLAN = gg.Plan(NAME, PORTS, COLUMNS, GATES, ROUTES, PINS, landings=LANDINGS)



def main():
    gg.main(PLAN, ROOT / "cells" / f"{NAME}.spice", ROOT / "cells" / "cells.toml")


if __name__ == "__main__":
    main()
