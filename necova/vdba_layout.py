import re
from dataclasses import dataclass

from .dtpair import Dtpair
from .layout.dtmos import dtmos_unit, strip, wire_width
from .layout.mim import mim_capacitor
from .layout.nfet import nfet_unit
from .layout.placement import Box, LayoutError, Placement, enclosing

ROW_WIDTH = 90_000
BUS_PITCH = 1_200
BUS_GAP = 400
ROW_GAP = 1_500
TRACK_PITCH = 1_200
SPINE_GAP = 2_000
PAIR_DEVICES = re.compile(r"p[ab]\d*|pdummy_(left|right)")

# rows by function, the buffer's core last and nearest the Miller capacitor, to keep its nodes short
GROUPS = (("nbd", "nbo", "nrs", "nrg"), ("pbd", "ptail", "prc", "pbt", "pbl", "prs"),
          ("nla", "nlb", "nza", "nmb", "pmd", "pmz", "prd", "ncl"), ("pbw", "nbm", "nb1", "nbw", "pbz", "pbr"))


@dataclass(frozen=True)
class Row:
    """Units abutted by their outlines, gates wired up to buses above, sources, drains and separate bodies
    down to buses below."""

    members: tuple      # (device, unit) in place
    buses: dict         # (side, net) -> metal 2 box

    @property
    def extent(self):
        return enclosing([unit.outline for _, unit in self.members] + list(self.buses.values()))


def unit_for(kit, device):
    if device.role == "nfet":
        return nfet_unit(kit, device.width_um, device.length_um)
    return dtmos_unit(kit, device.width_um, device.length_um, body="gate" if device.body == device.gate else "tap")


def grouped(kit, devices):
    """Devices in the design's order, cut into rows of about ROW_WIDTH."""
    rows, current, width = [], [], 0
    for device in devices:
        unit = unit_for(kit, device)
        if current and width + unit.outline.width > ROW_WIDTH:
            rows.append(current)
            current, width = [], 0
        current.append((device, unit))
        width += unit.outline.width
    if current:
        rows.append(current)
    return rows


def group_of(device):
    for index, prefixes in enumerate(GROUPS):
        if any(re.fullmatch(prefix + r"\d*", device.name) for prefix in prefixes):
            return index
    raise LayoutError(f"{device.name} belongs to no row group of the VDBA layout")


def terminals(device, unit):
    """(side, net, pad) of every connection that a unit's metal 1 takes to a bus."""
    found = [("above", device.gate, unit.gate_pad), ("below", device.source, unit.source_strip),
             ("below", device.drain, unit.drain_strip)]
    if unit.body_pad is not None:
        found.append(("below", device.body, unit.body_pad))
    return found


def row_nets(members):
    found = {"above": [], "below": []}
    for device, unit in members:
        for side, net, _ in terminals(device, unit):
            found[side].append(net)
    return list(dict.fromkeys(found["above"])), list(dict.fromkeys(found["below"]))


def build_row(kit, members, top):
    """Place the members from x = 0 with their buses, the highest bus ending at top."""
    width = wire_width(kit)
    placed, x = [], 0
    for device, unit in members:
        placed.append((device, unit.moved(x - unit.outline.left, 0)))
        x += unit.outline.width
    above, below = row_nets(placed)
    outline_top = max(unit.outline.top for _, unit in placed)
    outline_bottom = min(unit.outline.bottom for _, unit in placed)
    local = {}
    for index, net in enumerate(above):
        local[("above", net)] = outline_top + BUS_GAP + width // 2 + index * BUS_PITCH
    for index, net in enumerate(below):
        local[("below", net)] = outline_bottom - BUS_GAP - width // 2 - index * BUS_PITCH
    highest = max(local.values()) + width // 2
    dy = top - highest
    dy -= dy % kit.grid_nm
    # each bus starts at its leftmost connection and runs right, toward the tracks
    right = placed[-1][1].outline.right
    starts = {}
    for device, unit in placed:
        for side, net, pad in terminals(device, unit):
            centre = (pad.left + pad.right) // 2
            starts[(side, net)] = min(starts.get((side, net), centre), centre)
    buses = {}
    for key, y in local.items():
        left = starts[key] - width
        left -= left % kit.grid_nm
        buses[key] = Box(left, y + dy - width // 2, right, y + dy + width // 2)
    return Row(tuple((device, unit.moved(0, dy)) for device, unit in placed), buses)


def draw_row(kit, placement, row):
    for device, unit in row.members:
        placement.extend(unit.shapes)
        placement.add("met1", unit.gate_pad, device.gate)
        if unit.body_pad is not None:
            placement.add("met1", unit.body_pad, device.body)
        for side, net, pad in terminals(device, unit):
            strip(kit, placement, pad, row.buses[(side, net)], net)


def vdba_placement(kit, design):
    """The whole VDBA: the input pair as the dtpair cell on top, the other devices in rows below it, every
    net joined across rows by a metal 1 track on the right, and the Miller capacitor below the rows."""
    devices = design.devices()
    pair_units = [device for device in devices if PAIR_DEVICES.fullmatch(device.name)]
    others = [device for device in devices if not PAIR_DEVICES.fullmatch(device.name)]
    if len(pair_units) != 2 * design.pair.units + 2:
        raise LayoutError(f"the design has {len(pair_units)} pair devices, not {2 * design.pair.units + 2}")
    width, half_via = wire_width(kit), kit.rule("via.1a") // 2
    placement = Placement("vdba")
    attach = {}         # net -> list of (y, metal 2 box that must reach the net's track)

    # input pair with its own buses and ring
    pair = Dtpair(design.pair.width_um, design.pair.length_um, design.pair.units, name="vdba_pair").placement(kit)
    pair_top = 0
    dy = pair_top - pair.extent.top
    dy -= dy % kit.grid_nm
    placement.extend(pair.shapes, 0, dy)
    ring_boxes = []
    for pin in pair.pins:
        box = pin.box.moved(0, dy)
        if pin.layer == "met2":
            attach.setdefault(pin.net, []).append(box)
        else:
            ring_boxes.append(box)
    pair_extent = pair.extent.moved(0, dy)

    # the other devices, row under row
    top = pair_extent.bottom - ROW_GAP
    rows = []
    ordered = sorted(others, key=group_of)
    row_members = [members for index in range(len(GROUPS))
                   for members in grouped(kit, [device for device in ordered if group_of(device) == index])]
    for members in row_members:
        row = build_row(kit, members, top)
        draw_row(kit, placement, row)
        for (side, net), box in row.buses.items():
            attach.setdefault(net, []).append(box)
        rows.append(row)
        top = row.extent.bottom - ROW_GAP
    right = max([pair_extent.right] + [row.extent.right for row in rows])

    # the ring's right side joins vss through a via and a metal 2 stub at the middle of the pair
    ring_right = max(ring_boxes, key=lambda box: box.left)
    middle = (pair_extent.bottom + pair_extent.top) // 2
    middle -= middle % kit.grid_nm
    centre = (ring_right.left + ring_right.right) // 2
    centre -= centre % kit.grid_nm
    placement.add("via", Box(centre - half_via, middle - half_via, centre + half_via, middle + half_via), "vss")
    attach.setdefault("vss", []).append(Box(centre - width // 2, middle - width // 2, centre + width // 2,
                                            middle + width // 2))

    # Miller capacitor under the rows, its pads brought left on metal 2 below every bus
    capacitor = mim_capacitor(kit, kit_side(kit, design.miller_pf))
    cap_top = top - ROW_GAP
    cap_dx = right + SPINE_GAP + (len(attach) + 2) * TRACK_PITCH + SPINE_GAP - capacitor.outline.left
    cap_dy = cap_top - capacitor.outline.top
    cap_dx -= cap_dx % kit.grid_nm
    cap_dy -= cap_dy % kit.grid_nm
    placement.extend(capacitor.shapes, cap_dx, cap_dy)
    for net, pad in (("b1", capacitor.top_pad), ("w", capacitor.bottom_pad)):
        pad = pad.moved(cap_dx, cap_dy)
        placement.add("met2", pad, net)
        attach.setdefault(net, []).append(pad)

    # one metal 1 track for each net on the right, each bus running on to its own track
    tracks = {}
    for index, net in enumerate(sorted(attach)):
        x = right + SPINE_GAP + index * TRACK_PITCH
        x -= x % kit.grid_nm
        ys = []
        for box in attach[net]:
            y = (box.bottom + box.top) // 2
            ys.append(y)
            if box.left < x:
                placement.add("met2", Box(box.left, box.bottom, max(box.right, x + width // 2), box.top), net)
            else:
                placement.add("met2", Box(x - width // 2, box.bottom, box.right, box.top), net)
            placement.add("via", Box(x - half_via, y - half_via, x + half_via, y + half_via), net)
        track = Box(x - width // 2, min(ys) - width // 2, x + width // 2, max(ys) + width // 2)
        placement.add("met1", track, net)
        tracks[net] = track

    for port in ("vdd", "vss", "ibias", "p", "n", "z", "w", "vcm"):
        if port not in tracks:
            raise LayoutError(f"no device of the design reaches the port {port}")
        placement.pin(port, "met1", tracks[port])
    return placement.normalized()


def kit_side(kit, value_pf):
    """The square side that the netlist gives the kit's MIM device for value_pf."""
    words = dict(word.split("=") for word in kit.mim_parameters(value_pf).split())
    return float(words["w"]) * kit.length_scale / 1e-6
