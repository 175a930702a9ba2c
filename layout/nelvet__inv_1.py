"""INV_1: the compact Al-Sarawi Schmitt inverter on six sites."""

import argparse
from pathlib import Path

from layout import template as tp
from layout.draw import CellLayout
from nelvet.cells import read_schematic

NAME = "nelvet__inv_1"
SITES = 6
ROOT = Path(__file__).resolve().parent.parent

# Device strips, left to right:
#   strip 2: g | M3/M4 (gate Y) | vm'
#   strip 1: rail | M5/M6 (gate g) | vm | M1/M2 (gate A) | Y
# The two vm contacts are joined on met1 tracks 1 (vmn) and 5 (vmp). Below the
# poly pads li1 carries g from the left contact column to the g pad, above them it
# carries Y from the right contact column to the Y pad, so the two never cross.
# Diffusion contact to gate centre; licon.11 needs 215 nm
CONTACT_TO_GATE = 240
STRIP_END = tp.rule("licon_size") // 2 + tp.rule("diff_over_licon_one_way")
STRIP_GAP = tp.rule("diff_space")
SIDE = STRIP_END + tp.SIDE_MARGIN["diff"]
A_PAD_COLUMN = 4
A_PAD_TO_Y = tp.rule("li_space") + tp.rule("li_width")

# Rows of the cell (y of centres, nm)
N_CONTACT_Y = tp.met1_track_y(1)
P_CONTACT_Y = tp.met1_track_y(5)
PAD_Y = tp.met1_track_y(3)
# The A pad's li1 runs vertically, so the pad drops by its li.5 overlap to clear the Y channel.
A_PAD_Y = PAD_Y - tp.rule("li_over_licon_one_way")
# Gate pitch between M5/M6 and M1/M2 when they share a width, and the g pad's shift to
# the left of its gate, which keep the g and A pads poly.2 apart.
SAME_WIDTH_SPAN = 520
G_PAD_SHIFT = 60
G_CHANNEL_Y = tp.met1_track_y(2)
Y_CHANNEL_Y = tp.met1_track_y(4)


def device_widths(schematic):
    circuit = read_schematic(schematic, NAME)
    expected = {"XM1": ("p", "A"), "XM2": ("n", "A"), "XM3": ("p", "Y"),
                "XM4": ("n", "Y"), "XM5": ("p", "g"), "XM6": ("n", "g")}
    widths = {}
    for name, (kind, gate) in expected.items():
        device = circuit.devices.get(name)
        if device is None or device.kind != kind or device.gate != gate:
            raise ValueError(f"{schematic}: {name} must be the {kind} device with gate {gate}")
        if abs(device.length - 0.15) > 1e-9:
            raise ValueError(f"{schematic}: {name} must have L = 0.15 um")
        if device.fingers != 1:
            raise ValueError(f"{schematic}: {name} is drawn as one finger, so it takes no m")
        widths[name] = tp.nm(device.width)
    if set(circuit.devices) != set(expected):
        raise ValueError(f"{schematic}: INV_1 has exactly the devices {sorted(expected)}")
    return widths


def slots(widths):
    same_strip = widths["XM1"] == widths["XM5"] and widths["XM2"] == widths["XM6"]
    # A width step between M5/M6 and M1/M2 must sit poly.7 away from both gates.
    span = SAME_WIDTH_SPAN if same_strip else 2 * (tp.rule("diff_past_gate") + tp.rule("poly_width") // 2)
    a_pad = tp.li_column_x(A_PAD_COLUMN)
    s6_min = a_pad + A_PAD_TO_Y - CONTACT_TO_GATE
    x0 = max(SIDE, s6_min - (2 * CONTACT_TO_GATE + 2 * STRIP_END + STRIP_GAP + CONTACT_TO_GATE + span))
    s = {0: x0, 1: x0 + CONTACT_TO_GATE, 2: x0 + 2 * CONTACT_TO_GATE}
    s[3] = s[2] + 2 * STRIP_END + STRIP_GAP
    s[4] = s[3] + CONTACT_TO_GATE
    s[6] = s[4] + span
    s[5] = (s[4] + s[6]) // 2
    s[7] = s[6] + CONTACT_TO_GATE
    width = tp.cell_width(SITES)
    if s[7] + SIDE > width:
        raise ValueError("INV_1 devices do not fit in six sites")
    offset = s[6] - a_pad
    if offset < A_PAD_TO_Y - CONTACT_TO_GATE:
        raise ValueError("A pad too close to the Y contact column")
    return s, a_pad


def _spacing(first, second):
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def build(schematic):
    widths = device_widths(schematic)
    s, a_pad = slots(widths)
    cell = CellLayout(NAME, SITES)
    half_contact = tp.rule("licon_size") // 2
    wide = half_contact + tp.rule("li_over_licon_one_way")
    narrow = tp.rule("li_width") // 2
    gate_half = tp.rule("poly_width") // 2

    # Diffusion
    diffusions = []
    n_bottom = tp.NDIFF_BOTTOM
    p_top = tp.PDIFF_TOP
    for kind, strip in (("n", ("XM4",)), ("p", ("XM3",))):
        w = widths[strip[0]]
        y0, y1 = (n_bottom, n_bottom + w) if kind == "n" else (p_top - w, p_top)
        diffusions.append(("diff", (s[0] - STRIP_END, y0, s[2] + STRIP_END, y1)))
    for left, right in (("XM6", "XM2"), ("XM5", "XM1")):
        for device, x0, x1 in ((left, s[3] - STRIP_END, s[5]), (right, s[5], s[7] + STRIP_END)):
            w = widths[device]
            n_type = device in ("XM6", "XM2")
            y0, y1 = (n_bottom, n_bottom + w) if n_type else (p_top - w, p_top)
            diffusions.append(("diff", (x0, y0, x1, y1)))
    for layer, box in diffusions:
        cell.rect(layer, *box)
    n_top = n_bottom + max(widths[d] for d in ("XM2", "XM4", "XM6"))
    p_bottom = p_top - max(widths[d] for d in ("XM1", "XM3", "XM5"))
    if n_top > tp.NDIFF_TOP_MAX or p_bottom < tp.PDIFF_BOTTOM_MIN:
        raise ValueError("device widths leave the diffusion zones of the template")
    if n_bottom + min(widths[d] for d in ("XM2", "XM4", "XM6")) < N_CONTACT_Y + half_contact + tp.rule("diff_over_licon_one_way"):
        raise ValueError("n devices too narrow for their contacts")

    # Gates run from below the n diffusion to above the p diffusion
    poly_bottom = n_bottom - tp.rule("poly_past_gate")
    poly_top = p_top + tp.rule("poly_past_gate")
    for slot in (1, 4, 6):
        cell.rect("poly", s[slot] - gate_half, poly_bottom, s[slot] + gate_half, poly_top)

    # Poly pads: licon with 0.05 um of poly beside it and 0.08 um above and below
    pad_x = tp.rule("poly_over_licon")
    pad_y = tp.rule("poly_over_licon_one_way")
    g_pad = s[4] - G_PAD_SHIFT
    pads = {"Y": (s[2], PAD_Y), "g": (g_pad, PAD_Y), "A": (a_pad, A_PAD_Y)}
    for net, (x, y) in pads.items():
        x0 = x - half_contact - pad_x
        if net == "Y":
            x0 = s[1] - gate_half
        cell.rect("poly", x0, y - half_contact - pad_y, x + half_contact + pad_x, y + half_contact + pad_y)
        cell.licon(x, y)
        licon = (x - half_contact, y - half_contact, x + half_contact, y + half_contact)
        for layer, box in diffusions:
            limit = tp.rule("poly_licon_to_pdiff") if box[3] > tp.NWELL_EDGE else tp.rule("poly_licon_to_diff")
            if _spacing(licon, box) < limit:
                raise ValueError(f"{net} pad is closer than {limit} nm to the diffusion at {box}")
    npc = tp.rule("npc_over_poly_licon")
    cell.rect("npc", s[2] - half_contact - npc, A_PAD_Y - half_contact - npc,
              a_pad + half_contact + npc, PAD_Y + half_contact + npc)

    # Diffusion contacts
    for slot in (0, 2, 3, 5, 7):
        for y in (N_CONTACT_Y, P_CONTACT_Y):
            cell.licon(s[slot], y)
    for slot in (2, 3, 5):
        for y in (N_CONTACT_Y, P_CONTACT_Y):
            cell.rect("li1", s[slot] - wide, y - half_contact, s[slot] + wide, y + half_contact)
    cell.rect("li1", s[3] - narrow, 0, s[3] + narrow, N_CONTACT_Y)
    cell.rect("li1", s[3] - narrow, P_CONTACT_Y, s[3] + narrow, cell.height)

    # g: left column, channel under the pads, g pad
    column_bottom = N_CONTACT_Y - half_contact - tp.rule("li_over_licon_one_way")
    column_top = P_CONTACT_Y + half_contact + tp.rule("li_over_licon_one_way")
    for slot in (0, 7):
        cell.rect("li1", s[slot] - narrow, column_bottom, s[slot] + narrow, column_top)
    cell.rect("li1", s[0] - narrow, G_CHANNEL_Y - narrow, g_pad + narrow, G_CHANNEL_Y + narrow)
    cell.rect("li1", g_pad - narrow, G_CHANNEL_Y, g_pad + narrow, PAD_Y)
    cell.rect("li1", g_pad - wide, PAD_Y - half_contact, g_pad + wide, PAD_Y + half_contact)

    # Y: right column, channel over the pads, Y pad
    cell.rect("li1", s[2] - narrow, Y_CHANNEL_Y - narrow, s[7] + narrow, Y_CHANNEL_Y + narrow)
    cell.rect("li1", s[2] - narrow, PAD_Y, s[2] + narrow, Y_CHANNEL_Y)
    cell.rect("li1", s[2] - wide, PAD_Y - half_contact, s[2] + wide, PAD_Y + half_contact)

    # A pad
    cell.rect("li1", a_pad - narrow, A_PAD_Y - wide, a_pad + narrow, A_PAD_Y + wide)

    # vmn and vmp on met1
    cell.track_wire(1, s[2], s[5])
    cell.track_wire(5, s[2], s[5])

    cell.pin("A", A_PAD_COLUMN, 3)
    cell.pin("Y", 2, 4)
    return cell.finish()


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--schematic", default=ROOT / "cells" / f"{NAME}.spice")
    arguments = parser.parse_args()
    build(arguments.schematic).write_gds(arguments.gds)
