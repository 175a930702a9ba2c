"""FILL1: one site of the row's wells, implants and rails, with no device."""

import sys

from layout.draw import CellLayout

NAME = "nelvet__fill1"


def build():
    return CellLayout(NAME, sites=1).finish(logic=True)


if __name__ == "__main__":
    build().write_gds(sys.argv[1])
