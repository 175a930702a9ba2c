"""Drawing helpers shared by the cell generators: a laygo2 design, the row background and GDS out."""

from pathlib import Path

import gdstk
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Rect, Text

from layout import template as tp


class CellLayout:
    """One cell on the nelvet7t row, built up as a laygo2 design."""

    def __init__(self, name, sites):
        self.name = name
        self.sites = sites
        self.width = tp.cell_width(sites)
        self.height = tp.ROW_HEIGHT
        self.design = Design(name=name, libname="nelvet")
        self.grid = tp.routing_grid(self.width)
        self.ports = []

    # Primitive shapes
    def rect(self, layer, x0, y0, x1, y1, purpose="drawing"):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} rectangle {x0},{y0} {x1},{y1}")
        for value in (x0, y0, x1, y1):
            if value % tp.MFG_GRID_NM:
                raise ValueError(f"{self.name}: {layer} edge {value} nm is off the manufacturing grid")
        self.design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def licon(self, x, y):
        self.square("licon1", x, y, tp.rule("licon_size"))

    def mcon(self, x, y):
        self.square("mcon", x, y, tp.rule("mcon_size"))

    def track_wire(self, track, x0, x1):
        """A met1 wire along a horizontal track, routed on the laygo2 grid's track."""
        y = tp.met1_track_y(track)
        half = tp.rule("mcon_size") // 2 + tp.rule("met1_over_mcon")
        end = tp.rule("mcon_size") // 2 + tp.rule("met1_over_mcon_one_way")
        self.rect("met1", x0 - end, y - half, x1 + end, y + half)
        self.mcon(x0, y)
        self.mcon(x1, y)

    def track_net(self, track, xs):
        """A minimum-width met1 wire along a track, with an mcon and its landing at each x."""
        y = tp.met1_track_y(track)
        half = tp.rule("met1_width") // 2
        across = tp.rule("mcon_size") // 2 + tp.rule("met1_over_mcon")
        along = tp.rule("mcon_size") // 2 + tp.rule("met1_over_mcon_one_way")
        xs = sorted(set(xs))
        if len(xs) > 1:
            self.rect("met1", xs[0], y - half, xs[-1], y + half)
        for x in xs:
            self.rect("met1", x - along, y - across, x + along, y + across)
            self.mcon(x, y)

    def label(self, text, layer, purpose, x, y):
        self.design.append(Text(xy=[x, y], layer=[layer, purpose], text=text))

    def pin(self, net, column, row):
        """An li1 pin square with its label, at an li1 column and met1 track of the routing grid."""
        if not 0 <= column < self.sites or row not in tp.PIN_ROWS:
            raise ValueError(f"{self.name}: pin {net} at column {column}, track {row} is off the pin grid")
        x, y = (int(value) for value in self.grid[column, row])
        tp.check_pin_center(x, y)
        half = tp.PIN_SIZE // 2
        self.rect("li1", x - half, y - half, x + half, y + half, purpose="pin")
        self.label(net, "li1", "label", x, y)
        self.ports.append(net)
        return x, y

    # Row background
    def rails(self):
        rail_half = tp.RAIL_MET1_WIDTH // 2
        li_half = tp.RAIL_LI_WIDTH // 2
        for net, y in (("VGND", 0), ("VPWR", self.height)):
            self.rect("met1", 0, y - rail_half, self.width, y + rail_half)
            self.rect("li1", 0, y - li_half, self.width, y + li_half)
            for column in range(self.sites):
                self.mcon(tp.li_column_x(column), y)
            half = tp.PIN_SIZE // 2
            self.rect("met1", tp.LI_OFFSET - half, y - half, tp.LI_OFFSET + half, y + half, purpose="pin")
            self.label(net, "met1", "label", tp.LI_OFFSET, y)
            self.ports.append(net)

    def body_labels(self):
        half = tp.PIN_SIZE // 2
        self.rect("nwell", tp.LI_OFFSET - half, self.height - half, tp.LI_OFFSET + half,
                  self.height + half, purpose="pin")
        self.label("VPB", "nwell", "label", tp.LI_OFFSET, self.height)
        self.rect("pwell", tp.LI_OFFSET - half, -half, tp.LI_OFFSET + half, half, purpose="pin")
        self.label("VNB", "pwell", "label", tp.LI_OFFSET, 0)
        self.ports += ["VPB", "VNB"]

    def wells(self):
        self.rect("nwell", -tp.WELL_OVERHANG, tp.NWELL_EDGE, self.width + tp.WELL_OVERHANG,
                  self.height + tp.WELL_OVERHANG)

    def logic_implants(self):
        self.rect("nsdm", 0, -tp.WELL_OVERHANG, self.width, tp.NSDM_TOP)
        self.rect("psdm", 0, tp.PSDM_BOTTOM, self.width, self.height + tp.WELL_OVERHANG)
        self.rect("lvtn", 0, -tp.WELL_OVERHANG, self.width, tp.NWELL_EDGE)

    def finish(self, logic=True):
        """Row background: implants of a logic cell, wells, rails, body labels and marker."""
        if logic:
            self.logic_implants()
        self.wells()
        self.rails()
        self.body_labels()
        self.marker()
        return self

    def marker(self):
        self.rect("areaid", 0, 0, self.width, self.height, purpose="standardc")

    # Output
    def write_gds(self, path):
        library = gdstk.Library(name="nelvet", unit=1e-6, precision=1e-9)
        cell = library.new_cell(self.name)
        scale = 1.0 / tp.DBU_PER_UM
        for _, item in self.design.items():
            for shape, (layer, purpose) in _flatten(item):
                number, datatype = tp.LAYERS[(layer, purpose)]
                if isinstance(shape, Text):
                    x, y = np.asarray(shape.xy) * scale
                    cell.add(gdstk.Label(shape.text, (x, y), layer=number, texttype=datatype))
                    continue
                (x0, y0), (x1, y1) = np.asarray(shape.xy)
                x0, x1 = x0 - shape.hextension, x1 + shape.hextension
                y0, y1 = y0 - shape.vextension, y1 + shape.vextension
                cell.add(gdstk.rectangle((x0 * scale, y0 * scale), (x1 * scale, y1 * scale),
                                         layer=number, datatype=datatype))
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))
        return cell


def _flatten(item):
    if isinstance(item, (Rect, Text)):
        yield item, tuple(item.layer)
        return
    elements = getattr(item, "native_elements", None)
    if elements is None:
        raise TypeError(f"cannot write {type(item).__name__} to GDS")
    offset = np.asarray(item.xy)
    for element in elements.values():
        moved = Rect(xy=np.asarray(element.xy) + offset, layer=list(element.layer))
        yield moved, tuple(element.layer)
