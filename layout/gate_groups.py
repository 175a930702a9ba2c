"""Gate groups on the nelvet row: drawing and plan checks for the hand-planned cells."""

import argparse
from dataclasses import dataclass, field

from layout import template as tp
from layout.draw import CellLayout
from nelvet.cells import read_cell_table, read_schematic

RAILS = {"n": "VGND", "p": "VPWR"}
STRIP_END = tp.rule("licon_size") // 2 + tp.rule("diff_over_licon_one_way")
HALF_CONTACT = tp.rule("licon_size") // 2
LI_HALF = tp.rule("li_width") // 2
LI_REACH = tp.rule("li_over_licon_one_way")
GATE_HALF = tp.rule("poly_width") // 2
PAD_HALF_X = HALF_CONTACT + tp.rule("poly_over_licon")
PAD_HALF_Y = HALF_CONTACT + tp.rule("poly_over_licon_one_way")
MET1_HALF = tp.rule("met1_width") // 2
LANDING_ALONG = HALF_CONTACT + tp.rule("met1_over_mcon_one_way")
LANDING_ACROSS = HALF_CONTACT + tp.rule("met1_over_mcon")
TO_GATE = tp.LI_PITCH // 2

# Rows (y of centres, nm)
N_CONTACT_Y = tp.met1_track_y(1)
P_CONTACT_Y = tp.met1_track_y(5)
PAD_Y = 1045
N_LI_TOP = N_CONTACT_Y + HALF_CONTACT + LI_REACH
P_LI_BOTTOM = P_CONTACT_Y - HALF_CONTACT - LI_REACH
PAD_LI = (PAD_Y - HALF_CONTACT - LI_REACH, PAD_Y + HALF_CONTACT + LI_REACH)
POLY_BOTTOM = tp.NDIFF_BOTTOM - tp.rule("poly_past_gate")
POLY_TOP = tp.PDIFF_TOP + tp.rule("poly_past_gate")

# via1 and met2 (sky130 via.1a, via.2, via.4a, via.5a, m2.1, m2.2, m2.4, m2.5)
VIA_SIZE = 150
VIA_ALONG = VIA_SIZE // 2 + 85
VIA_ACROSS = VIA_SIZE // 2 + 55
MET2_HALF = 70
MET2_SPACE = 140


@dataclass(frozen=True)
class Node:
    """A row's diffusion at one column: its net and whether a contact lands on it."""
    net: str
    contact: bool = True


@dataclass(frozen=True)
class Column:
    n: Node | None
    p: Node | None
    pad: str | None = None


@dataclass(frozen=True)
class Gate:
    net: str | None
    n: str | None = None
    p: str | None = None


@dataclass(frozen=True)
class Wire:
    """A straight piece of one net's route: layer met1 or met2, along a track or up a column."""
    layer: str
    along: bool
    at: int
    start: int
    end: int


@dataclass
class Plan:
    name: str
    ports: tuple
    columns: list
    gates: list
    routes: dict
    pins: dict
    first_column: int = 1
    landings: dict = field(default_factory=dict)

    @property
    def sites(self):
        return self.first_column + len(self.columns) + 1


class PlanError(ValueError):
    pass


# Plan text

def node(text):
    """'vmn' is a contacted node, '(h0)' plain diffusion of h0, '.' no diffusion."""
    if text == ".":
        return None
    if text.startswith("(") and text.endswith(")"):
        return Node(text[1:-1], contact=False)
    return Node(text)


def columns_from(rows):
    """Columns from (n, p, pad) text triples."""
    return [Column(node(n), node(p), None if pad == "." else pad) for n, p, pad in rows]


def gates_from(rows):
    """Gates from (net, n device, p device) text triples; '.' for none."""
    return [Gate(*(None if word == "." else word for word in row)) for row in rows]


def wires_from(text):
    """Route pieces: 'm1 4 2-18' along track 4 from column 2 to 18, 'm1 col 18 3-4' up column
    18 from track 3 to 4, 'via 9 3' a via1 at column 9 on track 3; the same for m2."""
    wires, vias = [], []
    for piece in text.split(","):
        words = piece.split()
        if not words:
            continue
        if words[0] == "via":
            vias.append((int(words[1]), int(words[2])))
            continue
        layer = {"m1": "met1", "m2": "met2"}[words[0]]
        if words[1] == "col":
            start, end = (int(value) for value in words[3].split("-"))
            wires.append(Wire(layer, False, int(words[2]), start, end))
        else:
            start, end = (int(value) for value in words[2].split("-"))
            wires.append(Wire(layer, True, int(words[1]), start, end))
    return wires, vias


# Schematic against plan

def check_devices(plan, schematic):
    circuit = read_schematic(schematic, plan.name)
    if tuple(circuit.ports) != tuple(plan.ports):
        raise PlanError(f"{schematic}: ports {circuit.ports}, the plan has {plan.ports}")
    placed = {name: 0 for name in circuit.devices}
    widths = {}
    if len(plan.gates) != len(plan.columns) - 1:
        raise PlanError("a plan has one gate slot between each pair of neighbouring columns")
    for slot, gate in enumerate(plan.gates):
        for kind in ("n", "p"):
            name = getattr(gate, kind)
            if name is None:
                continue
            device = circuit.devices.get(name)
            if device is None:
                raise PlanError(f"slot {slot}: {name} is not in {schematic}")
            if device.kind != kind or device.gate != gate.net:
                raise PlanError(f"slot {slot}: {name} is the {device.kind} device on {device.gate}, "
                                f"not a {kind} finger on {gate.net}")
            if abs(device.length - 0.15) > 1e-9:
                raise PlanError(f"{name} must have L = 0.15 um")
            sides = [getattr(plan.columns[index], kind) for index in (slot, slot + 1)]
            if None in sides or {side.net for side in sides} != {device.drain, device.source}:
                raise PlanError(f"slot {slot}: {name} joins {device.drain} and {device.source}, "
                                f"but its columns carry {[side and side.net for side in sides]}")
            placed[name] += 1
            widths[(slot, kind)] = tp.nm(device.width)
    for name, count in placed.items():
        if count != circuit.devices[name].fingers:
            raise PlanError(f"{name} has {circuit.devices[name].fingers} fingers, the plan places {count}")
    return widths


def islands(plan, widths):
    """Runs of diffusion of each kind, as (kind, first column, last column, width)."""
    found = []
    for kind in ("n", "p"):
        run = None
        for index, column in enumerate(plan.columns):
            here = getattr(column, kind)
            if here is None:
                if run:
                    found.append(run)
                run = None
                continue
            if run is None:
                run = [kind, index, index, None]
                continue
            width = widths.get((index - 1, kind))
            if width is None:
                previous = getattr(plan.columns[index - 1], kind)
                if previous.net != here.net:
                    raise PlanError(f"{kind} diffusion of {previous.net} and {here.net} meets at slot "
                                    f"{index - 1} with no gate between")
            elif run[3] not in (None, width):
                raise PlanError(f"{kind} fingers of different widths share the diffusion at slot {index - 1}")
            run[2] = index
            run[3] = run[3] or width
        if run:
            found.append(run)
    for kind, first, last, width in found:
        if width is None:
            raise PlanError(f"{kind} diffusion at columns {first} to {last} has no finger")
        for index in (first, last):
            if not getattr(plan.columns[index], kind).contact:
                raise PlanError(f"{kind} diffusion ends at column {index} without a contact")
    return [tuple(run) for run in found]


def diffusion_box(kind, width):
    if kind == "n":
        top = tp.NDIFF_BOTTOM + width
        if top > tp.NDIFF_TOP_MAX or top < N_CONTACT_Y + HALF_CONTACT + tp.rule("diff_over_licon"):
            raise PlanError(f"n fingers of {width} nm do not fit the n zone with their contacts")
        if PAD_Y - HALF_CONTACT - top < tp.rule("poly_licon_to_diff") or PAD_Y - PAD_HALF_Y - top < tp.rule("poly_to_diff"):
            raise PlanError("the gate pads do not fit above the n fingers")
        return tp.NDIFF_BOTTOM, top
    bottom = tp.PDIFF_TOP - width
    if bottom < tp.PDIFF_BOTTOM_MIN or bottom > P_CONTACT_Y - HALF_CONTACT - tp.rule("diff_over_licon"):
        raise PlanError(f"p fingers of {width} nm do not fit the p zone with their contacts")
    if bottom - PAD_Y - HALF_CONTACT < tp.rule("poly_licon_to_pdiff") or bottom - PAD_Y - PAD_HALF_Y < tp.rule("poly_to_diff"):
        raise PlanError("the gate pads do not fit below the p fingers")
    return bottom, tp.PDIFF_TOP


def groups(plan):
    """Slots of each gate net as one run (first, last); a run may hold bare slots."""
    runs = {}
    for slot, gate in enumerate(plan.gates):
        if gate.net is None:
            if gate.n or gate.p:
                raise PlanError(f"slot {slot} has fingers but no gate net")
            continue
        if not (gate.n or gate.p):
            raise PlanError(f"slot {slot} has a gate net but no finger")
        first, _ = runs.get(gate.net, (slot, slot))
        runs[gate.net] = (first, slot)
    for net, (first, last) in runs.items():
        for slot in range(first, last + 1):
            other = plan.gates[slot].net
            if other not in (None, net):
                raise PlanError(f"{other} at slot {slot} splits the gates of {net}")
    return runs


def check_pads(plan, runs):
    pads = {}
    for index, column in enumerate(plan.columns):
        if column.pad is None:
            continue
        if column.pad in pads:
            raise PlanError(f"{column.pad} has two pads")
        for slot in (index - 1, index):
            if 0 <= slot < len(plan.gates) and plan.gates[slot].net not in (None, column.pad):
                raise PlanError(f"the {column.pad} pad at column {index} sits beside a gate of {plan.gates[slot].net}")
        first, last = runs[column.pad]
        if not first - 1 <= index <= last + 2:
            raise PlanError(f"the {column.pad} pad at column {index} is off its bar")
        pads[column.pad] = index
    missing = set(runs) - set(pads)
    if missing:
        raise PlanError(f"no pad for {sorted(missing)}")
    return pads


# Routes

def routes(plan):
    found = {}
    for net, text in plan.routes.items():
        wires, vias = wires_from(text)
        for wire in wires:
            if wire.along and wire.at not in tp.PIN_ROWS:
                raise PlanError(f"{net}: track {wire.at} is not one of tracks 1 to 5")
            if wire.start >= wire.end:
                raise PlanError(f"{net}: {wire} runs backwards or nowhere")
        found[net] = (wires, vias)
    return found


def met1_tracks_at(wires, vias, index):
    """Tracks on which a net's met1 reaches a column."""
    tracks = {track for column, track in vias if column == index}
    for wire in wires:
        if wire.layer != "met1":
            continue
        if wire.along and wire.start <= index <= wire.end:
            tracks.add(wire.at)
        if not wire.along and wire.at == index:
            tracks.update((wire.start, wire.end))
    return tracks


def landing(plan, found, index, kind, net):
    """The track on which a contact's li1 meets its net's met1, or None for a local net."""
    key = (index, kind)
    if key in plan.landings:
        return plan.landings[key]
    if net not in found:
        return None
    tracks = met1_tracks_at(*found[net], index)
    if len(tracks) != 1:
        raise PlanError(f"{net} at column {index} ({kind}) reaches met1 on tracks {sorted(tracks)}; "
                        f"the plan must name one")
    return tracks.pop()


@dataclass(frozen=True)
class Strap:
    """li1 up one column, with the tracks where an mcon joins it to met1."""
    net: str
    bottom: int
    top: int
    tracks: tuple
    side: bool = False


def straps(plan, found, index):
    column = plan.columns[index]
    pieces = []
    n, p = column.n, column.p
    full = n and p and n.contact and p.contact and n.net == p.net and n.net not in RAILS.values()
    if full:
        tracks = {landing(plan, found, index, "n", n.net)} - {None}
        pieces.append(Strap(n.net, N_CONTACT_Y - HALF_CONTACT - LI_REACH,
                            P_CONTACT_Y + HALF_CONTACT + LI_REACH, tuple(tracks)))
    else:
        for kind, here in (("n", n), ("p", p)):
            if here is None or not here.contact:
                continue
            if here.net == RAILS[kind]:
                if kind == "n":
                    pieces.append(Strap(here.net, 0, N_CONTACT_Y + HALF_CONTACT, (), side=True))
                else:
                    pieces.append(Strap(here.net, P_CONTACT_Y - HALF_CONTACT, tp.ROW_HEIGHT, (), side=True))
                continue
            track = landing(plan, found, index, kind, here.net)
            if kind == "n":
                top = N_LI_TOP if track is None else max(N_LI_TOP, tp.met1_track_y(track) + HALF_CONTACT)
                pieces.append(Strap(here.net, N_CONTACT_Y - HALF_CONTACT - LI_REACH, top,
                                    () if track is None else (track,)))
            else:
                bottom = P_LI_BOTTOM if track is None else min(P_LI_BOTTOM, tp.met1_track_y(track) - HALF_CONTACT)
                pieces.append(Strap(here.net, bottom, P_CONTACT_Y + HALF_CONTACT + LI_REACH,
                                    () if track is None else (track,)))
    if column.pad:
        track = landing(plan, found, index, "pad", column.pad)
        reach = [tp.met1_track_y(track)] if track else []
        pin = plan.pins.get(column.pad)
        if pin and pin[0] == index:
            reach.append(tp.met1_track_y(pin[1]))
        bottom = min([PAD_LI[0]] + [y - HALF_CONTACT for y in reach])
        top = max([PAD_LI[1]] + [y + HALF_CONTACT for y in reach])
        pieces.append(Strap(column.pad, bottom, top, () if track is None else (track,)))
    for net, (column_index, track) in plan.pins.items():
        if column_index != index:
            continue
        y = tp.met1_track_y(track)
        if not any(piece.net == net and piece.bottom <= y - tp.PIN_SIZE // 2 and
                   y + tp.PIN_SIZE // 2 <= piece.top for piece in pieces):
            raise PlanError(f"the {net} pin at column {index}, track {track} is off its net's li1")
    pieces.sort(key=lambda piece: piece.bottom)
    for lower, upper in zip(pieces, pieces[1:]):
        if upper.bottom - lower.top < tp.rule("li_space"):
            raise PlanError(f"column {index}: li1 of {lower.net} and {upper.net} are closer than li.3")
        for one in lower.tracks:
            for other in upper.tracks:
                if abs(one - other) < 2:
                    raise PlanError(f"column {index}: mcons of {lower.net} and {upper.net} on tracks "
                                    f"{one} and {other} are closer than ct.2")
    return pieces


def rectangles(plan, found, layer):
    """Every met1 or met2 rectangle of each net, for the spacing check and the drawing."""
    shapes = []
    for net, (wires, vias) in found.items():
        for wire in wires:
            if wire.layer != layer:
                continue
            half = MET1_HALF if layer == "met1" else MET2_HALF
            if wire.along:
                y = tp.met1_track_y(wire.at)
                shapes.append((net, column_x(plan, wire.start) - half, y - half,
                               column_x(plan, wire.end) + half, y + half))
            else:
                x = column_x(plan, wire.at)
                shapes.append((net, x - half, tp.met1_track_y(wire.start) - half,
                               x + half, tp.met1_track_y(wire.end) + half))
        for index, track in vias:
            x, y = column_x(plan, index), tp.met1_track_y(track)
            shapes.append((net, x - VIA_ALONG, y - VIA_ACROSS, x + VIA_ALONG, y + VIA_ACROSS))
    if layer == "met1":
        for index in range(len(plan.columns)):
            for strap in straps(plan, found, index):
                for track in strap.tracks:
                    x, y = column_x(plan, index), tp.met1_track_y(track)
                    shapes.append((strap.net, x - LANDING_ALONG, y - LANDING_ACROSS,
                                   x + LANDING_ALONG, y + LANDING_ACROSS))
    return shapes


def check_spacing(shapes, space, layer):
    for index, (net, x0, y0, x1, y1) in enumerate(shapes):
        for other, u0, v0, u1, v1 in shapes[index + 1:]:
            if other == net:
                continue
            dx = max(u0 - x1, x0 - u1, 0)
            dy = max(v0 - y1, y0 - v1, 0)
            if dx < space and dy < space and (dx * dx + dy * dy) < space * space:
                raise PlanError(f"{layer} of {net} and {other} are closer than {space} nm "
                                f"near ({x0}, {y0}) and ({u0}, {v0})")


def check_landed(plan, found):
    """Every via sits where met1 of the same net reaches it, and every routed net lands."""
    for net, (wires, vias) in found.items():
        for index, track in vias:
            met1 = met1_tracks_at(wires, [], index)
            lands = any(track in strap.tracks for strap in straps(plan, found, index) if strap.net == net)
            if track not in met1 and not lands:
                raise PlanError(f"{net}: via at column {index}, track {track} has no met1 under it")


def column_x(plan, index):
    return tp.li_column_x(plan.first_column + index)


# Drawing

def build(plan, schematic):
    widths = check_devices(plan, schematic)
    runs = islands(plan, widths)
    bars = groups(plan)
    pads = check_pads(plan, bars)
    found = routes(plan)
    for net in found:
        if net in RAILS.values():
            raise PlanError(f"{net} is a rail and takes no route")
    all_straps = [straps(plan, found, index) for index in range(len(plan.columns))]
    met1 = rectangles(plan, found, "met1")
    met2 = rectangles(plan, found, "met2")
    check_spacing(met1, tp.rule("met1_space"), "met1")
    check_spacing(met2, MET2_SPACE, "met2")
    check_landed(plan, found)
    cell = CellLayout(plan.name, plan.sites)
    if column_x(plan, len(plan.columns) - 1) + STRIP_END + tp.SIDE_MARGIN["diff"] > cell.width:
        raise PlanError("the last column is too close to the cell edge")

    # Diffusion
    for kind, first, last, width in runs:
        y0, y1 = diffusion_box(kind, width)
        cell.rect("diff", column_x(plan, first) - STRIP_END, y0, column_x(plan, last) + STRIP_END, y1)

    # Gates, and one poly bar per net between the rows
    bar_bottom, bar_top = PAD_Y - PAD_HALF_Y, PAD_Y + PAD_HALF_Y
    for slot, gate in enumerate(plan.gates):
        if gate.net is None:
            continue
        x = column_x(plan, slot) + TO_GATE
        low = POLY_BOTTOM if gate.n else bar_bottom
        high = POLY_TOP if gate.p else bar_top
        cell.rect("poly", x - GATE_HALF, low, x + GATE_HALF, high)
    for net, (first, last) in bars.items():
        pad_x = column_x(plan, pads[net])
        left = min(column_x(plan, first) + TO_GATE - GATE_HALF, pad_x - PAD_HALF_X)
        right = max(column_x(plan, last) + TO_GATE + GATE_HALF, pad_x + PAD_HALF_X)
        cell.rect("poly", left, bar_bottom, right, bar_top)
        cell.licon(pad_x, PAD_Y)
    npc = tp.rule("npc_over_poly_licon") + HALF_CONTACT
    pad_xs = [column_x(plan, index) for index in pads.values()]
    cell.rect("npc", min(pad_xs) - npc, PAD_Y - npc, max(pad_xs) + npc, PAD_Y + npc)

    # Diffusion contacts
    contact_y = {"n": N_CONTACT_Y, "p": P_CONTACT_Y}
    for index, column in enumerate(plan.columns):
        for kind in ("n", "p"):
            here = getattr(column, kind)
            if here is not None and here.contact:
                cell.licon(column_x(plan, index), contact_y[kind])

    # li1 straps and their mcons. li.5 asks for li1 past each licon on two opposite sides:
    # straps reach up and down past their contacts, rail straps sideways.
    wide = HALF_CONTACT + LI_REACH
    for index, pieces in enumerate(all_straps):
        x = column_x(plan, index)
        for strap in pieces:
            cell.rect("li1", x - LI_HALF, strap.bottom, x + LI_HALF, strap.top)
            if strap.side:
                y = N_CONTACT_Y if strap.net == RAILS["n"] else P_CONTACT_Y
                cell.rect("li1", x - wide, y - HALF_CONTACT, x + wide, y + HALF_CONTACT)
            for track in strap.tracks:
                cell.mcon(x, tp.met1_track_y(track))

    # met1, via1 and met2
    for net, x0, y0, x1, y1 in met1:
        cell.rect("met1", x0, y0, x1, y1)
    for net, x0, y0, x1, y1 in met2:
        cell.rect("met2", x0, y0, x1, y1)
    for net, (wires, vias) in found.items():
        for index, track in vias:
            cell.square("via", column_x(plan, index), tp.met1_track_y(track), VIA_SIZE)

    for net, (index, track) in plan.pins.items():
        cell.pin(net, plan.first_column + index, track)
    return cell.finish()


def report(plan):
    """The plan as a table, one line per column, for reading beside the drawing."""
    found = routes(plan)
    lines = []
    for index, column in enumerate(plan.columns):
        gate = plan.gates[index] if index < len(plan.gates) else None
        parts = []
        for strap in straps(plan, found, index):
            parts.append(f"{strap.net}@{','.join(map(str, strap.tracks)) or '-'}")
        text = f"{index:3d}  n={column.n.net if column.n else '.':5s} p={column.p.net if column.p else '.':5s} " \
               f"pad={column.pad or '.':3s} li: {' '.join(parts)}"
        if gate and gate.net:
            text += f"   | {gate.net}: {gate.n or '.'} / {gate.p or '.'}"
        lines.append(text)
    return "\n".join(lines)


def main(plan, schematic, cells_table, argv=None):
    """Command line of a plan module: the GDS path, --schematic and --report."""
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--schematic", default=schematic)
    parser.add_argument("--report", action="store_true", help="print the plan column by column")
    arguments = parser.parse_args(argv)
    sites = read_cell_table(cells_table)[plan.name]["sites"]
    if sites != plan.sites:
        raise SystemExit(f"{plan.name}: the plan takes {plan.sites} sites, the cell table gives {sites}")
    cell = build(plan, arguments.schematic)
    if arguments.report:
        print(report(plan))
    cell.write_gds(arguments.gds)
