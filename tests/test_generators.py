import gdstk
import numpy as np
import pytest

from layout import nelvet__fill1 as fill
from layout import nelvet__inv_1 as inv
from layout import nelvet__stinv_1 as stinv
from layout import nelvet__tap_1 as tap
from layout import template as tp
from nelvet.cells import read_cell_table
from tests.paths import CASES, CELLS

INV_SCHEMATIC = CELLS / "nelvet__inv_1.spice"
REAL_WIDTHS = {"XM1": 650, "XM2": 500, "XM3": 420, "XM4": 420, "XM5": 420, "XM6": 420}


def _read_back(layout, path):
    layout.write_gds(path)
    library = gdstk.read_gds(str(path))
    (cell,) = [cell for cell in library.cells if cell.name == layout.name]
    return cell


def _labels(cell):
    return {(label.text, label.layer, label.texttype): tuple(label.origin) for label in cell.labels}


def _shapes(cell, layer, purpose):
    number, datatype = tp.LAYERS[(layer, purpose)]
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def _on_manufacturing_grid(points_um):
    scaled = np.asarray(points_um, dtype=float) * tp.DBU_PER_UM
    return np.allclose(scaled, np.round(scaled / tp.MFG_GRID_NM) * tp.MFG_GRID_NM, atol=1e-6)


# INV_1 device widths

def test_device_widths_of_the_schematic():
    assert inv.device_widths(INV_SCHEMATIC) == REAL_WIDTHS


@pytest.mark.parametrize("case, message", [
    ("inv_1_wrong_kind", "XM2 must be the n device with gate A"),
    ("inv_1_wrong_gate", "XM2 must be the n device with gate A"),
    ("inv_1_missing_device", "XM6 must be the n device with gate g"),
    ("inv_1_long_gate", "XM4 must have L = 0.15 um"),
    ("inv_1_extra_device", "exactly the devices"),
    ("inv_1_off_grid_width", "manufacturing grid"),
])
def test_device_widths_refused(case, message):
    with pytest.raises(ValueError, match=message):
        inv.device_widths(CASES / f"{case}.spice")


# INV_1 slots

def _check_slots(slots, a_pad):
    assert sorted(slots) == list(range(8))
    assert [slots[index] for index in range(8)] == sorted(slots.values())
    assert slots[0] - inv.STRIP_END >= tp.SIDE_MARGIN["diff"]
    assert slots[7] + inv.SIDE <= tp.cell_width(inv.SITES)
    assert a_pad == tp.li_column_x(inv.A_PAD_COLUMN)
    assert all(value % tp.MFG_GRID_NM == 0 for value in slots.values())


def test_slots_with_a_width_step():
    slots, a_pad = inv.slots(REAL_WIDTHS)
    _check_slots(slots, a_pad)

    # the step between M5/M6 and M1/M2 keeps poly.7 from both gates
    assert slots[6] - slots[4] == 2 * (tp.rule("diff_past_gate") + tp.rule("poly_width") // 2)
    assert slots[5] - slots[4] == slots[6] - slots[5]


def test_slots_with_equal_widths():
    widths = dict.fromkeys(REAL_WIDTHS, 420)
    slots, a_pad = inv.slots(widths)
    _check_slots(slots, a_pad)
    assert slots[6] - slots[4] == 520


# INV_1 layout

def test_inverter_layout(tmp_path):
    layout = inv.build(INV_SCHEMATIC)
    cell = _read_back(layout, tmp_path / "nelvet__inv_1.gds")
    labels = _labels(cell)

    # signal pins on the pin grid
    li1_label = tp.LAYERS[("li1", "label")]
    for net, column, row in (("A", 4, 3), ("Y", 2, 4)):
        x, y = labels[(net, *li1_label)]
        assert (x, y) == pytest.approx((tp.li_column_x(column) / 1000, tp.met1_track_y(row) / 1000))
        assert tp.check_pin_center(round(x * 1000), round(y * 1000)) == (column, row)
        pins = [polygon.bounding_box() for polygon in _shapes(cell, "li1", "pin")]
        assert any(np.allclose(box, ((x - 0.085, y - 0.085), (x + 0.085, y + 0.085))) for box in pins), net

    # supply and body labels
    met1_label = tp.LAYERS[("met1", "label")]
    assert labels[("VGND", *met1_label)] == pytest.approx((0.23, 0.0))
    assert labels[("VPWR", *met1_label)] == pytest.approx((0.23, 2.38))
    assert ("VPB", *tp.LAYERS[("nwell", "label")]) in labels
    assert ("VNB", *tp.LAYERS[("pwell", "label")]) in labels

    # cell boundary
    (boundary,) = _shapes(cell, "areaid", "standardc")
    assert np.allclose(boundary.bounding_box(), ((0.0, 0.0), (2.76, 2.38)))

    # every vertex and label on the 5 nm grid
    assert cell.polygons
    for polygon in cell.polygons:
        assert _on_manufacturing_grid(polygon.points), (polygon.layer, polygon.datatype, polygon.points)
    assert _on_manufacturing_grid([label.origin for label in cell.labels])


def test_inverter_diffusion_stays_in_its_zones(tmp_path):
    cell = _read_back(inv.build(INV_SCHEMATIC), tmp_path / "nelvet__inv_1.gds")
    for polygon in _shapes(cell, "diff", "drawing"):
        (_, bottom), (_, top) = np.round(polygon.bounding_box(), 6) * 1000
        if top < tp.NWELL_EDGE:
            assert bottom >= tp.NDIFF_BOTTOM and top <= tp.NDIFF_TOP_MAX
        else:
            assert bottom >= tp.PDIFF_BOTTOM_MIN and top <= tp.PDIFF_TOP


@pytest.mark.parametrize("case, message", [
    ("inv_1_wide_n", "diffusion zones"),
    ("inv_1_wide_p", "diffusion zones"),
    ("inv_1_narrow_n", "too narrow for their contacts"),
])
def test_inverter_layout_refuses_widths(case, message):
    with pytest.raises(ValueError, match=message):
        inv.build(CASES / f"{case}.spice")


# TAP

def test_tap_length_meets_the_area_rule():
    length = tap.tap_length()
    assert length * tap.TAP_WIDTH >= tp.rule("tap_area")
    assert length >= tp.rule("licon_size") + 2 * tp.rule("tap_over_licon_one_way")

    # an even number of grid steps, so the centred licon lands on the grid
    assert length % (2 * tp.MFG_GRID_NM) == 0
    assert (length - 2 * tp.MFG_GRID_NM) * tap.TAP_WIDTH < tp.rule("tap_area")


def test_tap_layout(tmp_path):
    cell = _read_back(tap.build(), tmp_path / "nelvet__tap_1.gds")
    labels = _labels(cell)
    met1_label = tp.LAYERS[("met1", "label")]
    assert labels[("VGND", *met1_label)] == pytest.approx((0.23, 0.0))
    assert labels[("VPWR", *met1_label)] == pytest.approx((0.23, 2.38))

    taps = _shapes(cell, "tap", "drawing")
    assert len(taps) == 2
    for polygon in taps:
        assert polygon.area() * 1e6 >= tp.rule("tap_area") - 1e-3

    (boundary,) = _shapes(cell, "areaid", "standardc")
    assert np.allclose(boundary.bounding_box(), ((0.0, 0.0), (0.46, 2.38)))
    for polygon in cell.polygons:
        assert _on_manufacturing_grid(polygon.points)


# FILL1

def test_fill_layout_is_the_row_background_alone(tmp_path):
    cell = _read_back(fill.build(), tmp_path / "nelvet__fill1.gds")
    for layer in ("diff", "tap", "poly", "licon1"):
        assert not _shapes(cell, layer, "drawing"), layer
    (boundary,) = _shapes(cell, "areaid", "standardc")
    assert np.allclose(boundary.bounding_box(), ((0.0, 0.0), (0.46, 2.38)))

    # the same wells and implants as a logic cell, so that it closes any gap between two of them
    logic = _read_back(inv.build(INV_SCHEMATIC), tmp_path / "nelvet__inv_1.gds")
    for layer in ("nwell", "nsdm", "psdm", "lvtn"):
        (shape,) = _shapes(cell, layer, "drawing")
        (x0, y0), (x1, y1) = shape.bounding_box()
        reference = [polygon.bounding_box() for polygon in _shapes(logic, layer, "drawing")]
        assert any(np.isclose(y0, ry0) and np.isclose(y1, ry1) for (_, ry0), (_, ry1) in reference), layer
    labels = _labels(cell)
    met1_label = tp.LAYERS[("met1", "label")]
    assert labels[("VGND", *met1_label)] == pytest.approx((0.23, 0.0))
    assert labels[("VPWR", *met1_label)] == pytest.approx((0.23, 2.38))


# STINV_1

STINV_SCHEMATIC = CELLS / "nelvet__stinv_1.spice"


def test_stinv_core_of_a_case():
    core = stinv.read_core(CASES / "stinv_1_fingers.spice")
    assert core == {"XM1": (2, 650), "XM2": (2, 420), "XM3": (4, 780), "XM4": (4, 530),
                    "XM5": (2, 780), "XM6": (2, 530)}


@pytest.mark.parametrize("case, message", [
    ("stinv_1_odd_switch", "the Y gates .M3 over M4. must be even in number, not 3"),
    ("stinv_1_wrong_channel", "XM2 must be the n device with gate A between Y and vmn"),
    ("stinv_1_wrong_gate", "XM6 must be the n device with gate g"),
    ("stinv_1_long_gate", "XM4 must have L = 0.15 um"),
    ("stinv_1_extra_device", "exactly the devices"),
])
def test_stinv_core_refused(case, message):
    with pytest.raises(ValueError, match=message):
        stinv.read_core(CASES / f"{case}.spice")


def _plan(case):
    core = stinv.read_core(CASES / f"{case}.spice")
    placed, gates = stinv.layout_plan(core)
    return core, placed, gates


def test_stinv_plan_of_a_case():
    core, placed, gates = _plan("stinv_1_fingers")
    assert "".join(column.role for column in placed) == "VGVGVRV" + "VOV"
    assert [column.slot for column in placed] == [0, 1, 2, 3, 4, 5, 6, 8, 9, 10]
    assert [gate.net for gate in gates] == ["Y"] * 4 + ["g"] * 2 + ["A"] * 2
    assert [gate.slot for gate in gates] == [0, 1, 2, 3, 4, 5, 8, 9]
    assert all(gate.kinds == {"n", "p"} for gate in gates)
    assert stinv.sites_for(core) == 2 + 4 + 2 + 5

    # M3 to M6 on one run of each kind, M1 and M2 on their own
    runs = stinv.islands(core, gates)
    assert [(run.kind, run.first, run.last, run.width) for run in runs] == [
        ("n", 0, 6, 530), ("n", 8, 10, 420), ("p", 0, 6, 780), ("p", 8, 10, 650)]


def test_stinv_plan_with_odd_fingers():
    core, placed, gates = _plan("stinv_1_odd_fingers")

    # M5/M6 end on a rail column, and the M1/M2 group starts on Y so that it ends on vm
    assert "".join(column.role for column in placed) == "VGVGVRVR" + "OV"
    assert [gate.net for gate in gates] == ["Y"] * 4 + ["g"] * 3 + ["A"]
    assert stinv.sites_for(core) == 1 + 4 + 3 + 5


def test_stinv_plan_with_uneven_fingers():
    core, placed, gates = _plan("stinv_1_uneven")

    # one M4 finger under the first of four M3 fingers, on a run of its own width
    assert [sorted(gate.kinds) for gate in gates[:4]] == [["n", "p"], ["p"], ["p"], ["p"]]
    kinds = {column.slot: column.kinds for column in placed}
    assert kinds[0] == kinds[1] == {"n", "p"} and kinds[2] == kinds[3] == {"p"} and kinds[4] == {"n", "p"}
    runs = stinv.islands(core, gates)
    assert ("n", 0, 1, 420) in [(run.kind, run.first, run.last, run.width) for run in runs]
    assert ("n", 4, 6, 530) in [(run.kind, run.first, run.last, run.width) for run in runs]


@pytest.mark.parametrize("case, message", [
    ("stinv_1_mixed_n", "n fingers of different widths share a diffusion column at slot 4"),
    ("stinv_1_mixed_p", "p fingers of different widths share a diffusion column at slot 4"),
    ("stinv_1_close_islands", "n diffusion at slots 3 and 4 is too close"),
])
def test_stinv_plan_refused(case, message):
    core, _, gates = _plan(case)
    with pytest.raises(ValueError, match=message):
        stinv.islands(core, gates)


def test_stinv_sites_agree_with_the_cell_table():
    core = stinv.read_core(STINV_SCHEMATIC)
    sites = read_cell_table(CELLS / "cells.toml")["nelvet__stinv_1"]["sites"]
    assert stinv.sites_for(core) == sites
    with pytest.raises(ValueError, match=f"takes {sites} sites, the cell table gives {sites + 1}"):
        stinv.build(STINV_SCHEMATIC, sites + 1)


def test_stinv_layout(tmp_path):
    layout = stinv.build(CASES / "stinv_1_fingers.spice")
    cell = _read_back(layout, tmp_path / "nelvet__stinv_1.gds")
    labels = _labels(cell)

    # A on the last vm column, Y on the first output column, both on track 3
    li1_label = tp.LAYERS[("li1", "label")]
    for net, slot in (("A", 10), ("Y", 9)):
        x, y = labels[(net, *li1_label)]
        column = stinv.FIRST_COLUMN + slot
        assert (x, y) == pytest.approx((tp.li_column_x(column) / 1000, tp.met1_track_y(3) / 1000))

    (boundary,) = _shapes(cell, "areaid", "standardc")
    assert np.allclose(boundary.bounding_box(), ((0.0, 0.0), (13 * 0.46, 2.38)))

    # two runs of each kind, inside their zones
    strips = _shapes(cell, "diff", "drawing")
    assert len(strips) == 4
    for polygon in strips:
        (_, bottom), (_, top) = np.round(polygon.bounding_box(), 6) * 1000
        if top < tp.NWELL_EDGE:
            assert bottom >= tp.NDIFF_BOTTOM and top <= tp.NDIFF_TOP_MAX
        else:
            assert bottom >= tp.PDIFF_BOTTOM_MIN and top <= tp.PDIFF_TOP

    # one licon per gate pad and two per contact column
    assert len(_shapes(cell, "licon1", "drawing")) == 3 + 2 * 10
    for polygon in cell.polygons:
        assert _on_manufacturing_grid(polygon.points), (polygon.layer, polygon.datatype, polygon.points)


@pytest.mark.parametrize("case, message", [
    ("stinv_1_wide_n", "n finger widths leave the diffusion zone"),
    ("stinv_1_wide_p", "p finger widths leave the diffusion zone"),
    ("stinv_1_narrow_n", "n fingers too narrow for their contacts"),
    ("stinv_1_narrow_p", "p fingers too narrow for their contacts"),
])
def test_stinv_layout_refuses_widths(case, message):
    with pytest.raises(ValueError, match=message):
        stinv.build(CASES / f"{case}.spice")
