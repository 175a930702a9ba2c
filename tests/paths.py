"""Puts layout/ and char/ on sys.path, since the generators import their neighbours as top-level modules."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"

for folder in ("char", "layout"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))
