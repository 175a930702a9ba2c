"""Prints one field of a cell for the Makefile: width_um, height_um, site or lef_class."""

import sys
from pathlib import Path

from layout import template as tp
from nelvet.cells import LEF_CLASSES, read_cell_table

table = read_cell_table(Path(__file__).resolve().parent.parent / "cells" / "cells.toml")
cell, field = sys.argv[1], sys.argv[2]
entry = table[cell]
if field == "width_um":
    print(f"{tp.cell_width(entry['sites']) / tp.DBU_PER_UM:.3f}")
elif field == "height_um":
    print(f"{tp.ROW_HEIGHT / tp.DBU_PER_UM:.3f}")
elif field == "site":
    print(tp.SITE_NAME)
elif field in ("inputs", "outputs"):
    print(" ".join(entry.get(field, [])))
elif field == "lef_class":
    print(LEF_CLASSES.get(entry.get("class"), "CORE"))
else:
    raise SystemExit(f"unknown field {field}")
