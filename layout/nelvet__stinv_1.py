"""STINV_1: the Al-Sarawi Schmitt inverter with wide feedback, every device in fingers."""

import argparse
from dataclasses import dataclass
from pathlib import Path

from layout import template as tp
from layout.draw import CellLayout
from nelvet.cells import read_cell_table, read_schematic

NAME = "nelvet__stinv_1"
ROOT = Path(__file__).resolve().parent.parent

# Three groups of gate columns, each shared by a p and an n device, left to right:
#   Y (M3 over M4) and g (M5 over M6), which share a vm column, then a gap, then A (M1
#   over M2), so that the vm columns of M1 and M2 carry nothing else. Contact columns
#   lie on the li1 grid, one per li1 pitch:
#   V  vmn below, vmp above, each on its met1 track
#   G  g, n and p joined by li1
#   R  VGND below, VPWR above
#   O  Y, n and p joined by li1
#   Y: V Y G Y V ... | g: (V) g R g V ... | gap | A: ... O A V
# A device with fewer fingers than its partner takes the group's first gates, and its
# partner's other gates stop at the poly bar.
ROLES = {
    "XM1": ("p", "A", {"Y", "vmp"}),
    "XM2": ("n", "A", {"Y", "vmn"}),
    "XM3": ("p", "Y", {"g", "vmp"}),
    "XM4": ("n", "Y", {"g", "vmn"}),
    "XM5": ("p", "g", {"vmp", "VPWR"}),
    "XM6": ("n", "g", {"vmn", "VGND"}),
}
GROUPS = (("Y", "XM3", "XM4", "VG"), ("g", "XM5", "XM6", "RV"), ("A", "XM1", "XM2", "VO"))
FIRST_COLUMN = 1
STRIP_END = tp.rule("licon_size") // 2 + tp.rule("diff_over_licon_one_way")

# Rows (y of centres, nm)
N_CONTACT_Y = tp.met1_track_y(1)
P_CONTACT_Y = tp.met1_track_y(5)
PAD_Y = 1045
G_TRACK = 2
Y_TRACK = 3
PIN_TRACK = 3


@dataclass(frozen=True)
class Column:
    slot: int
    role: str
    kinds: frozenset


@dataclass(frozen=True)
class Gate:
    slot: int
    net: str
    devices: dict

    @property
    def kinds(self):
        return frozenset(self.devices)


@dataclass(frozen=True)
class Island:
    kind: str
    first: int
    last: int
    width: int


def read_core(schematic):
    """Fingers and finger width (nm) of each device."""
    circuit = read_schematic(schematic, NAME)
    if set(circuit.devices) != set(ROLES):
        raise ValueError(f"{schematic}: STINV_1 has exactly the devices {sorted(ROLES)}")
    core = {}
    for name, (kind, gate, channel) in ROLES.items():
        device = circuit.devices[name]
        if device.kind != kind or device.gate != gate or {device.drain, device.source} != channel:
            raise ValueError(f"{schematic}: {name} must be the {kind} device with gate {gate} "
                             f"between {' and '.join(sorted(channel))}")
        if abs(device.length - 0.15) > 1e-9:
            raise ValueError(f"{schematic}: {name} must have L = 0.15 um")
        core[name] = (device.fingers, tp.nm(device.width))
    switch = max(core["XM3"][0], core["XM4"][0])
    if switch % 2:
        raise ValueError(f"{schematic}: the Y gates (M3 over M4) must be even in number, not {switch}")
    return core


def layout_plan(core):
    """Contact columns and gates by slot."""
    columns = {}
    gates = []
    slot = 0
    for net, p_name, n_name, roles in GROUPS:
        count = max(core[p_name][0], core[n_name][0])
        if net == "A":
            slot += 2
            names = [roles[(count - i) % 2] for i in range(count + 1)]
        else:
            names = [roles[i % 2] for i in range(count + 1)] if net == "Y" else [roles[(i + 1) % 2] for i in range(count + 1)]
        for i, role in enumerate(names):
            columns.setdefault(slot + i, role)
        for i in range(count):
            devices = {kind: name for kind, name in (("p", p_name), ("n", n_name)) if i < core[name][0]}
            gates.append(Gate(slot + i, net, devices))
        slot += count

    kinds = {position: set() for position in columns}
    for gate in gates:
        kinds[gate.slot] |= gate.kinds
        kinds[gate.slot + 1] |= gate.kinds
    placed = [Column(position, columns[position], frozenset(kinds[position])) for position in sorted(columns)]
    return placed, gates


def islands(core, gates):
    """Runs of diffusion of each kind; neighbours must keep the diffusion spacing."""
    found = []
    for kind in ("n", "p"):
        run = None
        for gate in sorted(gates, key=lambda gate: gate.slot):
            name = gate.devices.get(kind)
            if name is None:
                continue
            width = core[name][1]
            if run and run.last == gate.slot:
                if run.width != width:
                    raise ValueError(f"{kind} fingers of different widths share a diffusion column at slot {gate.slot}")
                run = Island(kind, run.first, gate.slot + 1, width)
            else:
                if run:
                    found.append(run)
                run = Island(kind, gate.slot, gate.slot + 1, width)
        found.append(run)
    for one, other in zip(found, found[1:]):
        if one.kind == other.kind and \
                (other.first - one.last) * tp.LI_PITCH - 2 * STRIP_END < tp.rule("diff_space"):
            raise ValueError(f"{one.kind} diffusion at slots {one.last} and {other.first} is too close")
    return found


def sites_for(core):
    placed, _ = layout_plan(core)
    return placed[-1].slot + FIRST_COLUMN + 2


def slot_x(slot):
    return tp.li_column_x(FIRST_COLUMN + slot)


def check_island(island):
    half_contact = tp.rule("licon_size") // 2
    contact_reach = half_contact + tp.rule("diff_over_licon")
    pad_half = half_contact + tp.rule("poly_over_licon_one_way")
    if island.kind == "n":
        top = tp.NDIFF_BOTTOM + island.width
        if top > tp.NDIFF_TOP_MAX:
            raise ValueError("n finger widths leave the diffusion zone of the template")
        if top < N_CONTACT_Y + contact_reach:
            raise ValueError("n fingers too narrow for their contacts")
        if PAD_Y - half_contact - top < tp.rule("poly_licon_to_diff") or PAD_Y - pad_half - top < tp.rule("poly_to_diff"):
            raise ValueError("the gate pads do not fit above the n fingers")
        return tp.NDIFF_BOTTOM, top
    bottom = tp.PDIFF_TOP - island.width
    if bottom < tp.PDIFF_BOTTOM_MIN:
        raise ValueError("p finger widths leave the diffusion zone of the template")
    if bottom > P_CONTACT_Y - contact_reach:
        raise ValueError("p fingers too narrow for their contacts")
    if bottom - PAD_Y - half_contact < tp.rule("poly_licon_to_pdiff") or bottom - PAD_Y - pad_half < tp.rule("poly_to_diff"):
        raise ValueError("the gate pads do not fit below the p fingers")
    return bottom, tp.PDIFF_TOP


def build(schematic, sites=None):
    core = read_core(schematic)
    placed, gates = layout_plan(core)
    needed = sites_for(core)
    if sites is not None and sites != needed:
        raise ValueError(f"STINV_1 with these fingers takes {needed} sites, the cell table gives {sites}")
    runs = islands(core, gates)
    cell = CellLayout(NAME, needed)
    half_contact = tp.rule("licon_size") // 2
    narrow = tp.rule("li_width") // 2
    gate_half = tp.rule("poly_width") // 2
    to_gate = tp.LI_PITCH // 2
    li_reach = tp.rule("li_over_licon_one_way")
    pad_half_x = half_contact + tp.rule("poly_over_licon")
    pad_half_y = half_contact + tp.rule("poly_over_licon_one_way")

    # Diffusion
    for island in runs:
        y0, y1 = check_island(island)
        cell.rect("diff", slot_x(island.first) - STRIP_END, y0, slot_x(island.last) + STRIP_END, y1)

    # Gates, each over its own fingers, and one poly bar per net between the rows
    poly_bottom = tp.NDIFF_BOTTOM - tp.rule("poly_past_gate")
    poly_top = tp.PDIFF_TOP + tp.rule("poly_past_gate")
    bar_bottom, bar_top = PAD_Y - pad_half_y, PAD_Y + pad_half_y
    bars = {}
    for gate in gates:
        x = slot_x(gate.slot) + to_gate
        low = poly_bottom if "n" in gate.kinds else bar_bottom
        high = poly_top if "p" in gate.kinds else bar_top
        cell.rect("poly", x - gate_half, low, x + gate_half, high)
        left, right = bars.get(gate.net, (x, x))
        bars[gate.net] = (min(left, x), max(right, x))

    # Gate pads: Y at the first vm column, g at the first rail column, A at the last column
    pads = {
        "Y": slot_x(placed[0].slot),
        "g": slot_x(next(column.slot for column in placed if column.role == "R")),
        "A": slot_x(placed[-1].slot),
    }
    for net, x in pads.items():
        left, right = bars[net]
        cell.rect("poly", min(left - gate_half, x - pad_half_x), bar_bottom,
                  max(right + gate_half, x + pad_half_x), bar_top)
        cell.licon(x, PAD_Y)
    npc = tp.rule("npc_over_poly_licon")
    cell.rect("npc", min(pads.values()) - half_contact - npc, PAD_Y - half_contact - npc,
              max(pads.values()) + half_contact + npc, PAD_Y + half_contact + npc)

    # Pad li1 up to the Y track (Y, A) or down to the g track (g)
    y_top = tp.met1_track_y(Y_TRACK) + half_contact
    g_bottom = tp.met1_track_y(G_TRACK) - half_contact
    for net, x in pads.items():
        if net == "g":
            cell.rect("li1", x - narrow, g_bottom, x + narrow, PAD_Y + half_contact + li_reach)
        else:
            cell.rect("li1", x - narrow, PAD_Y - half_contact - li_reach, x + narrow, y_top)

    # Contact columns. li.5 asks for li1 past each licon on two opposite sides: vm, g and Y
    # columns reach up and down, rail columns reach sideways, so no two neighbours do.
    wide = half_contact + li_reach
    contact_y = {"n": N_CONTACT_Y, "p": P_CONTACT_Y}
    for column in placed:
        x = slot_x(column.slot)
        for kind in column.kinds:
            cell.licon(x, contact_y[kind])
        if column.role == "V":
            for kind in column.kinds:
                y = contact_y[kind]
                cell.rect("li1", x - narrow, y - wide, x + narrow, y + wide)
        elif column.role == "R":
            for kind in column.kinds:
                y = contact_y[kind]
                cell.rect("li1", x - wide, y - half_contact, x + wide, y + half_contact)
                if kind == "n":
                    cell.rect("li1", x - narrow, 0, x + narrow, y)
                else:
                    cell.rect("li1", x - narrow, y, x + narrow, cell.height)
        else:
            cell.rect("li1", x - narrow, N_CONTACT_Y - wide, x + narrow, P_CONTACT_Y + wide)

    # met1: vmn and vmp along tracks 1 and 5, g on its track, Y on its track
    vmn = [slot_x(column.slot) for column in placed if column.role == "V" and "n" in column.kinds]
    vmp = [slot_x(column.slot) for column in placed if column.role == "V" and "p" in column.kinds]
    cell.track_net(1, vmn)
    cell.track_net(5, vmp)
    cell.track_net(G_TRACK, [slot_x(column.slot) for column in placed if column.role == "G"] + [pads["g"]])
    cell.track_net(Y_TRACK, [pads["Y"]] + [slot_x(column.slot) for column in placed if column.role == "O"])

    output = next(column.slot for column in placed if column.role == "O")
    cell.pin("A", FIRST_COLUMN + placed[-1].slot, PIN_TRACK)
    cell.pin("Y", FIRST_COLUMN + output, Y_TRACK)
    return cell.finish()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--schematic", default=ROOT / "cells" / f"{NAME}.spice")
    arguments = parser.parse_args()
    sites = read_cell_table(ROOT / "cells" / "cells.toml")[NAME]["sites"]
    build(arguments.schematic, sites).write_gds(arguments.gds)


if __name__ == "__main__":
    main()
