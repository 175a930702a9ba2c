"""Prints one field of the cell table for the Makefile (sites, class or width in um)."""

import sys
from pathlib import Path

import template as tp
from schematic import read_cell_table

table = read_cell_table(Path(__file__).resolve().parent.parent / "cells" / "cells.toml")
cell, field = sys.argv[1], sys.argv[2]
entry = table[cell]
if field == "width_um":
    print(f"{tp.cell_width(entry['sites']) / tp.DBU_PER_UM:.3f}")
elif field == "lef_class":
    print("CORE WELLTAP" if entry.get("class") == "welltap" else "CORE")
else:
    raise SystemExit(f"unknown field {field}")
