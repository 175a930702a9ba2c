import pytest

from layout import template as tp


# Manufacturing grid

@pytest.mark.parametrize("value_um, expected", [
    (0.46, 460), (2.38, 2380), (0.465, 465), (0.005, 5), (0.0, 0), (-0.19, -190),
])
def test_nm_on_grid(value_um, expected):
    assert tp.nm(value_um) == expected


@pytest.mark.parametrize("value_um", [0.4625, 0.461, 0.464, 0.0001, -0.003])
def test_nm_off_grid(value_um):
    with pytest.raises(ValueError, match="manufacturing grid"):
        tp.nm(value_um)


def test_on_grid():
    assert tp.on_grid(230, 460, 230) == 0
    assert tp.on_grid(690, 460, 230) == 1
    assert tp.on_grid(680, 340) == 2
    assert tp.on_grid(-230, 460, 230) == -1


@pytest.mark.parametrize("value_nm", [231, 229, 460, 689])
def test_on_grid_refuses(value_nm):
    with pytest.raises(ValueError, match="460/230"):
        tp.on_grid(value_nm, 460, 230)


# Pin grid

def test_pin_center():
    assert tp.pin_center(0, 1) == (230, 510)
    assert tp.pin_center(4, 3) == (2070, 1190)
    assert tp.pin_center(5, 5) == (2530, 1870)


@pytest.mark.parametrize("row", [0, 6, -1])
def test_pin_center_refuses_row(row):
    with pytest.raises(ValueError, match="tracks 1 to 5"):
        tp.pin_center(0, row)


@pytest.mark.parametrize("column", range(6))
@pytest.mark.parametrize("row", [1, 2, 3, 4, 5])
def test_check_pin_center_round_trip(column, row):
    assert tp.check_pin_center(*tp.pin_center(column, row)) == (column, row)


@pytest.mark.parametrize("dx, dy", [(1, 0), (-1, 0), (0, 1), (0, -1)])
def test_check_pin_center_one_nm_off(dx, dy):
    x, y = tp.pin_center(2, 3)
    with pytest.raises(ValueError, match="grid"):
        tp.check_pin_center(x + dx, y + dy)


@pytest.mark.parametrize("row", [0, 6])
def test_check_pin_center_outside_rows(row):
    with pytest.raises(ValueError, match="outside tracks 1 to 5"):
        tp.check_pin_center(tp.li_column_x(1), tp.met1_track_y(row))


# Derived constants

def test_ndiff_top():
    assert tp.NDIFF_TOP_MAX == 770
    assert tp.NDIFF_TOP_MAX + tp.rule("ndiff_to_nwell") <= tp.NWELL_EDGE
    assert tp.NDIFF_TOP_MAX + tp.rule("implant_over_diff") <= tp.NSDM_TOP


def test_pdiff_bottom():
    assert tp.PDIFF_BOTTOM_MIN == 1365
    assert tp.PDIFF_BOTTOM_MIN - tp.rule("nwell_over_pdiff") >= tp.NWELL_EDGE
    assert tp.PDIFF_BOTTOM_MIN - tp.rule("implant_over_diff") >= tp.PSDM_BOTTOM


def test_diffusion_zones_mirror_the_row():
    assert tp.NDIFF_BOTTOM == tp.ROW_HEIGHT - tp.PDIFF_TOP
    assert tp.NDIFF_BOTTOM < tp.NDIFF_TOP_MAX < tp.NWELL_EDGE < tp.PDIFF_BOTTOM_MIN < tp.PDIFF_TOP


def test_side_margins_cover_half_the_spacing():
    spacing = {"diff": "diff_space", "poly": "poly_space", "li1": "li_space",
               "met1": "met1_space", "npc": "npc_space"}
    for layer, key in spacing.items():
        assert 2 * tp.SIDE_MARGIN[layer] >= tp.rule(key), layer
        assert tp.SIDE_MARGIN[layer] % tp.MFG_GRID_NM == 0, layer


def test_lengths_on_the_manufacturing_grid():
    lengths = [rule.value for rule in tp.RULES.values() if "nm2" not in rule.name]
    row = [tp.SITE_WIDTH, tp.ROW_HEIGHT, tp.MET1_PITCH, tp.MET1_OFFSET, tp.LI_PITCH, tp.LI_OFFSET,
           tp.NWELL_EDGE, tp.NSDM_TOP, tp.PSDM_BOTTOM, tp.PIN_SIZE // 2]
    for value in lengths + row:
        assert value % tp.MFG_GRID_NM == 0, value


def test_layers_are_distinct():
    assert len(set(tp.LAYERS.values())) == len(tp.LAYERS)


def test_cell_width():
    assert tp.cell_width(1) == 460
    assert tp.cell_width(6) == 2760


# laygo2 grids

def test_placement_grid_steps_by_site_and_row():
    grid = tp.placement_grid()
    assert list(grid[3, 1]) == [3 * tp.SITE_WIDTH, tp.ROW_HEIGHT]
    assert list(grid.mn([2 * tp.SITE_WIDTH, 0])) == [2, 0]


def test_routing_grid_puts_pins_on_columns_and_tracks():
    grid = tp.routing_grid()
    assert list(grid[4, 3]) == [tp.li_column_x(4), tp.met1_track_y(3)]
