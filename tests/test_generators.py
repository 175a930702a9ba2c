import gdstk
import numpy as np
import pytest

from layout import nelvet__inv_1 as inv
from layout import nelvet__tap_1 as tap
from layout import template as tp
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
