"""TAP: an n tap to VPWR and a p tap to VGND in one site."""

import sys

from layout import template as tp
from layout.draw import CellLayout

NAME = "nelvet__tap_1"
TAP_WIDTH = tp.rule("licon_size")
TAP_ENCLOSURE = tp.rule("tap_over_licon_one_way")


def tap_length():
    length = -(-tp.rule("tap_area") // TAP_WIDTH)
    length += -length % (2 * tp.MFG_GRID_NM)
    return max(length, TAP_WIDTH + 2 * TAP_ENCLOSURE)


def build():
    cell = CellLayout(NAME, sites=1)
    center = cell.width // 2
    half = TAP_WIDTH // 2
    li_half = tp.rule("li_width") // 2
    length = tap_length()

    # Implants: the taps get the opposite implant of the logic cells, but the bands at
    # the rails match theirs and the tap's own edges stay one implant width off the
    # logic cells' edges.
    band = tp.rule("implant_width") // 2
    psdm_top = tp.PSDM_BOTTOM - tp.rule("implant_width")
    nsdm_bottom = tp.NSDM_TOP + tp.rule("implant_width")
    cell.rect("nsdm", 0, -band, cell.width, band)
    cell.rect("psdm", 0, band, cell.width, psdm_top)
    cell.rect("nsdm", 0, nsdm_bottom, cell.width, cell.height - band)
    cell.rect("psdm", 0, cell.height - band, cell.width, cell.height + band)

    # p tap to VGND
    ptap_bottom = band + tp.rule("implant_over_diff")
    ptap_top = ptap_bottom + length
    if ptap_top > psdm_top - tp.rule("implant_over_diff") or ptap_top > tp.NWELL_EDGE - tp.rule("ptap_to_nwell"):
        raise ValueError("p tap does not fit below the implant and nwell edges")
    licon_y = (ptap_bottom + ptap_top) // 2
    cell.rect("tap", center - half, ptap_bottom, center + half, ptap_top)
    cell.licon(center, licon_y)
    cell.rect("li1", center - li_half, 0, center + li_half,
              licon_y + half + tp.rule("li_over_licon_one_way"))

    # n tap to VPWR
    ntap_top = cell.height - band - tp.rule("implant_over_diff")
    ntap_bottom = ntap_top - length
    if ntap_bottom < max(tp.NWELL_EDGE + tp.rule("nwell_over_ntap"), nsdm_bottom + tp.rule("implant_over_diff")):
        raise ValueError("n tap does not fit above the implant and nwell edges")
    licon_y = (ntap_bottom + ntap_top) // 2
    cell.rect("tap", center - half, ntap_bottom, center + half, ntap_top)
    cell.licon(center, licon_y)
    cell.rect("li1", center - li_half, licon_y - half - tp.rule("li_over_licon_one_way"),
              center + li_half, cell.height)

    return cell.finish(logic=False)


if __name__ == "__main__":
    build().write_gds(sys.argv[1])
