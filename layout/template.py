"""nelvet row template: layers, rule values, the 2.38 um row and its laygo2 grids."""

from dataclasses import dataclass

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

# Database unit is 1 nm; every coordinate handed to laygo2 is an integer in nm.
DBU_PER_UM = 1000


def nm(value_um):
    """Convert um to database units, refusing values off the 5 nm manufacturing grid."""
    scaled = round(value_um * DBU_PER_UM)
    if abs(scaled - value_um * DBU_PER_UM) > 1e-6 or scaled % MFG_GRID_NM:
        raise ValueError(f"{value_um} um is off the {MFG_GRID_NM} nm manufacturing grid")
    return scaled


def on_grid(value_nm, pitch_nm, offset_nm=0):
    """Index of a coordinate on a pitch/offset grid; a value off the grid is refused."""
    index, rest = divmod(value_nm - offset_nm, pitch_nm)
    if rest:
        raise ValueError(f"{value_nm} nm is not on the {pitch_nm}/{offset_nm} nm grid")
    return index


# Layers (sky130 GDS layer/datatype)
LAYERS = {
    ("nwell", "drawing"): (64, 20),
    ("nwell", "label"): (64, 5),
    ("nwell", "pin"): (64, 16),
    ("pwell", "label"): (64, 59),
    ("pwell", "pin"): (122, 16),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("licon1", "drawing"): (66, 44),
    ("npc", "drawing"): (95, 20),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("lvtn", "drawing"): (125, 44),
    ("li1", "drawing"): (67, 20),
    ("li1", "label"): (67, 5),
    ("li1", "pin"): (67, 16),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "label"): (68, 5),
    ("met1", "pin"): (68, 16),
    ("via", "drawing"): (68, 44),
    ("met2", "drawing"): (69, 20),
    ("areaid", "standardc"): (81, 4),
}


@dataclass(frozen=True)
class Rule:
    value: int
    name: str


# Rule values from the kit's DRC decks (Magic sky130A.tech and KLayout sky130A_mr.drc), in nm
MFG_GRID_NM = 5
RULES = {
    "diff_width": Rule(150, "difftap.1"),
    "diff_space": Rule(270, "difftap.3"),
    "ndiff_to_nwell": Rule(340, "difftap.9"),
    "nwell_over_pdiff": Rule(180, "difftap.8"),
    "nwell_over_ntap": Rule(180, "difftap.10"),
    "ptap_to_nwell": Rule(130, "difftap.11"),
    "nwell_width": Rule(840, "nwell.1"),
    "nwell_space": Rule(1270, "nwell.2a"),
    "poly_width": Rule(150, "poly.1a"),
    "poly_space": Rule(210, "poly.2"),
    "poly_to_diff": Rule(75, "poly.4"),
    "diff_past_gate": Rule(250, "poly.7"),
    "poly_past_gate": Rule(130, "poly.8"),
    "licon_size": Rule(170, "licon.1"),
    "tap_area": Rule(70110, "nsd.10b / psd.10b (nm2)"),
    "licon_space": Rule(170, "licon.2"),
    "diff_over_licon": Rule(40, "licon.5a"),
    "diff_over_licon_one_way": Rule(60, "licon.5c"),
    "tap_over_licon_one_way": Rule(120, "licon.7"),
    "poly_over_licon": Rule(50, "licon.8"),
    "poly_over_licon_one_way": Rule(80, "licon.8a"),
    "poly_licon_to_pdiff": Rule(235, "licon.9 + psdm.5a"),
    "licon_to_gate": Rule(55, "licon.11"),
    "poly_licon_to_diff": Rule(190, "licon.14"),
    # drawn at 0.1 um, more than the deck's 0.045 um, as the foundry's licon.15 asks
    "npc_over_poly_licon": Rule(100, "licon.6"),
    "diff_licon_to_npc": Rule(90, "licon.4"),
    "npc_width": Rule(270, "npc.1"),
    "npc_space": Rule(270, "npc.2"),
    "implant_width": Rule(380, "nsd.1 / psd.1"),
    "implant_over_diff": Rule(125, "nsd.5a / psd.5a"),
    "lvtn_width": Rule(380, "lvtn.1a"),
    "lvtn_space": Rule(380, "lvtn.2"),
    "li_width": Rule(170, "li.1"),
    "li_space": Rule(170, "li.3"),
    "li_over_licon_one_way": Rule(80, "li.5"),
    "li_area": Rule(56100, "li.6 (nm2)"),
    "mcon_size": Rule(170, "ct.1"),
    "mcon_space": Rule(190, "ct.2"),
    "met1_width": Rule(140, "m1.1"),
    "met1_space": Rule(140, "m1.2"),
    "met1_over_mcon": Rule(30, "m1.4"),
    "met1_over_mcon_one_way": Rule(60, "m1.5"),
    "met1_area": Rule(83000, "m1.6 (nm2)"),
}


def rule(key):
    return RULES[key].value


# Row
SITE_NAME = "nelvet7t"
SITE_WIDTH = 460
ROW_HEIGHT = 2380
RAIL_MET1_WIDTH = 480
RAIL_LI_WIDTH = 170

# Tracks: met1 horizontal, li1 and met2 vertical
MET1_PITCH, MET1_OFFSET = 340, 170
LI_PITCH, LI_OFFSET = 460, 230
UPPER_TRACKS = {"met2": (460, 230), "met3": (680, 340), "met4": (920, 460), "met5": (3400, 1700)}

# Pins sit on li1, centred on the li1 columns and on met1 tracks 1 to 5
PIN_ROWS = range(1, 6)
PIN_SIZE = 170

# Wells and implants. These edges are the same for every cell so that any two cells
# abut in every flip. Logic cells carry nsdm up to NSDM_TOP and psdm from PSDM_BOTTOM.
# The tap cell swaps the implants over its taps and keeps its own edges one implant
# width (nsd.1) away from these, so that no nsdm or psdm corner meets another diagonally.
NWELL_EDGE = 1110
NSDM_TOP = 1110
PSDM_BOTTOM = 1240
WELL_OVERHANG = 190
NDIFF_BOTTOM = 235
NDIFF_TOP_MAX = min(NWELL_EDGE - rule("ndiff_to_nwell"), NSDM_TOP - rule("implant_over_diff"))
PDIFF_TOP = ROW_HEIGHT - 235
PDIFF_BOTTOM_MIN = max(NWELL_EDGE + rule("nwell_over_pdiff"), PSDM_BOTTOM + rule("implant_over_diff"))

# Side margins that make abutment clean: half of each layer's spacing rule
SIDE_MARGIN = {
    "diff": rule("diff_space") // 2 + 5,
    "poly": rule("poly_space") // 2 + 5,
    "li1": rule("li_space") // 2 + 5,
    "met1": rule("met1_space") // 2,
    "npc": rule("npc_space") // 2 + 5,
}

# Tap rule (latch-up): any cell within this distance of a tap of the same well
TAP_DISTANCE_UM = 15.0


def cell_width(sites):
    return sites * SITE_WIDTH


def met1_track_y(index):
    return MET1_OFFSET + index * MET1_PITCH


def li_column_x(index):
    return LI_OFFSET + index * LI_PITCH


def pin_center(column, row):
    if row not in PIN_ROWS:
        raise ValueError(f"pin row {row} is not one of tracks 1 to 5")
    return li_column_x(column), met1_track_y(row)


def check_pin_center(x_nm, y_nm):
    column = on_grid(x_nm, LI_PITCH, LI_OFFSET)
    row = on_grid(y_nm, MET1_PITCH, MET1_OFFSET)
    if row not in PIN_ROWS:
        raise ValueError(f"pin at y = {y_nm} nm is on track {row}, outside tracks 1 to 5")
    return column, row


def _mapping(values, dtype=int):
    return CircularMapping(elements=np.array(values, dtype=dtype), dtype=dtype)


def _layer_mapping(layer):
    mapping = CircularMapping(elements=np.empty(1, dtype=object), dtype=object)
    mapping.elements[0] = list(layer)
    return mapping


def placement_grid():
    """Cell origins: one site across, one row up."""
    sites = OneDimGrid(name="sites", scope=[0, SITE_WIDTH], elements=[0])
    rows = OneDimGrid(name="rows", scope=[0, ROW_HEIGHT], elements=[0])
    return PlacementGrid(name=SITE_NAME, vgrid=sites, hgrid=rows)


def routing_grid(via_template=None):
    """li1 columns (vertical) and met1 tracks (horizontal) of the row."""
    vertical = OneDimGrid(name="li1_columns", scope=[0, LI_PITCH], elements=[LI_OFFSET])
    horizontal = OneDimGrid(name="met1_tracks", scope=[0, MET1_PITCH], elements=[MET1_OFFSET])
    viamap = CircularMappingArray(elements=np.array([[via_template]], dtype=object), dtype=object)
    return RoutingGrid(
        name="li1_met1",
        vgrid=vertical,
        hgrid=horizontal,
        vwidth=_mapping([rule("li_width")]),
        hwidth=_mapping([rule("met1_width")]),
        vextension=_mapping([rule("li_width") // 2]),
        hextension=_mapping([rule("met1_width") // 2]),
        vlayer=_layer_mapping(("li1", "drawing")),
        hlayer=_layer_mapping(("met1", "drawing")),
        pin_vlayer=_layer_mapping(("li1", "pin")),
        pin_hlayer=_layer_mapping(("met1", "pin")),
        viamap=viamap,
        primary_grid="horizontal",
    )
