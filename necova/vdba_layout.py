import math
import re
from collections import defaultdict
from dataclasses import dataclass

from .dtpair import Dtpair
from .layout.cells import cells_for
from .layout.coupling import beside
from .layout.dtmos import half, strip, wire_width
from .layout.placement import Box, LayoutError, Placement, Shape
from .vdba import PORTS

PAIR_DEVICES = re.compile(r"p[ab]\d*|pdummy_(left|right)")
PAIR = "pair"

# rows from the top; a flipped row has its gates below and its sources and drains above, and "name*k" takes
# the next k units of a device, the bare name the rest
FLOORPLAN = (
    (False, ("nza", "nmb", "nla", "nlb", PAIR)),
    (False, ("pmz", "pmd", "prd", "nb1", "nbm", "nbw")),
    (True, ("pbz", "pbw")),
    (False, ("pbr", "pbt", "prs")),
    (True, ("ptail", "prc")),
    (False, ("pbl", "pbd")),
    (True, ("nbd*5", "nrs")),
    (False, ("nbd", "nrg")),
    (True, ("nbo", "ncl")),
)

# SG13G2's nanoampere nfets are 80 um long, so their units stand in rows of two, and the input pair sits
# among the tall pfets rather than beside the thin OTA nfets
FLOORPLAN_SG13G2 = (
    (False, ("nza", "nmb", "nla", "nlb", "nbw")),
    (False, ("pmz", "pmd", "prd", "pbz", "pbw", "pbr", PAIR)),
    (True, ("ptail", "prc")),
    (False, ("pbt", "pbl")),
    (True, ("pbd", "prs")),
    (False, ("nb1", "nbm")),
    (True, ("nbd*2",)),
    (False, ("nbd*2",)),
    (True, ("nbd", "nrs")),
    (False, ("nbo",)),
    (True, ("nrg", "ncl")),
)
FLOORPLANS = {"sky130": FLOORPLAN, "sg13g2": FLOORPLAN_SG13G2}

# metal of the buffer's mirror node and of z beside w couples the output back into the follower's loop and
# peaks it, so such runs are held short
QUIET_NETS = ("bm", "z")
BESIDE_W_NM = 1000
BESIDE_W_LIMIT_NM = 5000

TRACK_PITCH = 540
TRACK_MARGIN = 0      # row outline to the nearest bus edge
BUS_GAP = 400           # between two buses on one track
TRUNK_PITCH = 800


@dataclass
class Item:
    """One block of a row: the input pair cell or the fingers of one device."""

    name: str
    shapes: list
    outline: Box
    up: list            # (net, strip-metal pad) led up into the channel above
    down: list          # (net, strip-metal strip) led down into the channel below
    landings: list      # (net, bus-metal box) that a trunk meets with a via where it crosses
    rings: list         # (net, strip-metal box) that a trunk meets through a bus-metal pad
    device: object = None   # the first unit of the fingers' device

    def moved(self, dx, dy):
        return Item(self.name, [shape.moved(dx, dy) for shape in self.shapes], self.outline.moved(dx, dy),
                    [(net, box.moved(dx, dy)) for net, box in self.up],
                    [(net, box.moved(dx, dy)) for net, box in self.down],
                    [(net, box.moved(dx, dy)) for net, box in self.landings],
                    [(net, box.moved(dx, dy)) for net, box in self.rings], self.device)


def flipped(box):
    return Box(box.left, -box.top, box.right, -box.bottom)


def finger_item(kit, device, name, count, flip):
    drawn = cells_for(kit).fingers(kit, device, count)
    shapes = list(drawn.shapes)
    up, down = list(drawn.up), list(drawn.down)
    outline = drawn.outline
    if flip:
        shapes = [Shape(shape.layer, flipped(shape.box), shape.net) for shape in shapes]
        up, down = [(net, flipped(box)) for net, box in down], [(net, flipped(box)) for net, box in up]
        outline = flipped(outline)
    return Item(name, shapes, outline, up, down, [], [], device)


def pair_item(kit, design):
    """The dtpair cell, its outline grown so that its ring's p+ implant keeps its spacing from a neighbour's."""
    routing = kit.wiring()
    cell = Dtpair(design.pair.width_um, design.pair.length_um, design.pair.units, name="vdba_pair").placement(kit)
    landings = [(pin.net, pin.box) for pin in cell.pins if pin.layer == routing.bus]
    rings = [(pin.net, pin.box) for pin in cell.pins if pin.layer == routing.strip]
    # a trunk meets the ring through a bus-metal pad, which must keep its spacing from the buses beside the cell
    margin = max(half(kit, kit.rule(routing.implant_space)), kit.rule(routing.bus_space))
    return Item(PAIR, list(cell.shapes), cell.extent.grown(margin), [], [], landings, rings)


def rows_of(kit, design, floorplan):
    """The floorplan's items. An entry NAME takes the device NAME or its units NAME1, NAME2 ..., in order."""
    devices = [device for device in design.devices() if not PAIR_DEVICES.fullmatch(device.name)]
    names = {entry.partition("*")[0] for _, entries in floorplan for entry in entries if entry != PAIR}
    claimed = {}
    for device in devices:
        owners = [name for name in names if re.fullmatch(re.escape(name) + r"\d*", device.name)]
        if len(owners) > 1:
            raise LayoutError(f"{device.name} is claimed by the floorplan's entries {', '.join(sorted(owners))}")
        if owners:
            claimed.setdefault(owners[0], []).append(device)
    unplaced = [device.name for device in devices if not any(device in units for units in claimed.values())]
    if unplaced:
        raise LayoutError(f"the floorplan leaves out {', '.join(unplaced)}")

    rows = []
    for flip, entries in floorplan:
        row = []
        for entry in entries:
            if entry == PAIR:
                row.append(pair_item(kit, design))
                continue
            name, _, count = entry.partition("*")
            if name not in claimed:
                raise LayoutError(f"the floorplan names {name}, which is no device of the design")
            taken = claimed[name] if not count else claimed[name][:int(count)]
            if not taken or count and len(taken) < int(count):
                raise LayoutError(f"the floorplan takes more units of {name} than the design has")
            claimed[name] = claimed[name][len(taken):]
            shared = {(unit.role, unit.width_um, unit.length_um, unit.drain, unit.gate, unit.source, unit.body)
                      for unit in taken}
            if len(shared) > 1:
                raise LayoutError(f"the units of {name} differ in size or nets, so they cannot share one diffusion")
            row.append(finger_item(kit, taken[0], name, len(taken), flip))
        rows.append(row)
    left = [name for name, units in claimed.items() if units]
    if left:
        raise LayoutError(f"the floorplan leaves units of {', '.join(left)} out")
    return rows


def place_row(kit, row, top):
    """Items abutted from x = 0, bottoms aligned, the highest outline ending at top."""
    placed, x = [], 0
    for item in row:
        dx = x - item.outline.left
        dx -= dx % kit.grid_nm
        placed.append(item.moved(dx, -item.outline.bottom))
        x = placed[-1].outline.right
    height = max(item.outline.top for item in placed)
    dy = top - height
    dy -= dy % kit.grid_nm
    return [item.moved(0, dy) for item in placed]


def centre(box, grid):
    middle = (box.left + box.right) // 2
    return middle - middle % grid


@dataclass
class Channel:
    """The buses between two rows, with the strips that reach them."""

    upper: list         # (net, pad) of the row above
    lower: list         # (net, pad) of the row below
    tracks: dict = None     # net -> track index from the top
    spans: dict = None      # net -> (left, right) of its bus

    def nets(self):
        return list(dict.fromkeys(net for net, _ in self.upper + self.lower))


def least_length(kit, width):
    """The shortest bus-metal shape of the given width that meets the kit's area rule, in nm, on the grid."""
    routing = kit.wiring()
    if not routing.bus_area:
        return 0
    length = math.ceil(kit.rules[routing.bus_area].value_um * 1e6 / width)
    return length + (-length) % (2 * kit.grid_nm)


def assign_tracks(kit, channel, trunks, where):
    """Tracks from the top by the left-edge rule. A net whose strip from above meets a strip from below of
    another net at the same place must lie above that net, or the two strips would cross."""
    width, routing = wire_width(kit), kit.wiring()
    reach = kit.rule(routing.trunk_via_size) // 2 + kit.rule(routing.trunk_via_enclosures[0])
    spans = {}
    for net in channel.nets():
        xs = [centre(pad, kit.grid_nm) for name, pad in channel.upper + channel.lower if name == net]
        low, high = min(xs) - width // 2, max(xs) + width // 2
        if net in trunks:
            low, high = min(low, trunks[net] - reach), max(high, trunks[net] + reach)
        short = least_length(kit, width) - (high - low)
        if short > 0:
            low, high = low - short // 2 - kit.grid_nm, high + short // 2 + kit.grid_nm
        spans[net] = (low - low % kit.grid_nm, high + (-high) % kit.grid_nm)

    clearance = width + kit.rule(routing.strip_space)
    above = defaultdict(set)    # net -> nets that must lie above it
    for net, pad in channel.upper:
        for other, low_pad in channel.lower:
            if other != net and abs(centre(pad, kit.grid_nm) - centre(low_pad, kit.grid_nm)) < clearance:
                above[other].add(net)

    tracks, left = {}, set(spans)
    track = 0
    while left:
        ready = sorted((net for net in left if not (above[net] & left)), key=lambda net: spans[net])
        if not ready:
            raise LayoutError(f"{where}: the nets {', '.join(sorted(left))} cross each other's strips in a cycle")
        end = None
        for net in ready:
            if end is None or spans[net][0] >= end + BUS_GAP:
                tracks[net] = track
                end = spans[net][1]
        left -= {net for net, index in tracks.items() if index == track}
        track += 1
    channel.tracks, channel.spans = tracks, spans
    return track


def trunk_columns(kit, nets, left, right, fixed, keep_out):
    """A trunk column for each net: the free column nearest its wanted place whose levels it can share.
    nets: net -> (wanted x, lowest level, highest level, (low, high) x range that the column must lie in)."""
    columns = defaultdict(list)     # x -> [(low level, high level)]
    chosen = {}
    for net, x in fixed.items():
        chosen[net] = x
        columns[x].append(nets[net][1:3])
    first = left + TRUNK_PITCH
    count = (right - first) // TRUNK_PITCH
    places = [first + index * TRUNK_PITCH for index in range(count)]
    places = [x - x % kit.grid_nm for x in places if not any(low <= x <= high for low, high in keep_out)]
    for net in sorted((net for net in nets if net not in fixed), key=lambda net: nets[net][0]):
        wanted, low, high, (within_low, within_high) = nets[net]
        free = [x for x in places if within_low <= x <= within_high and
                all(high_level < low or low_level > high for low_level, high_level in columns[x])]
        if not free:
            raise LayoutError(f"no trunk column is free for the net {net}")
        x = min(free, key=lambda x: (abs(x - wanted), x))
        chosen[net] = x
        columns[x].append((low, high))
    return chosen


def vdba_placement(kit, design, floorplan=None):
    """The whole VDBA: devices as fingers in rows, the input pair as the dtpair cell, buses in the channels
    between rows, trunks across rows, and the Miller capacitor over the lowest rows."""
    width, routing = wire_width(kit), kit.wiring()
    half_via, half_via2 = kit.rule(routing.strip_via_size) // 2, kit.rule(routing.trunk_via_size) // 2
    bus_over, trunk_over = (kit.rule(name) for name in routing.trunk_via_enclosures)
    trunk_width = kit.rule(routing.trunk_via_size) + 2 * trunk_over
    trunk_width += trunk_width % (2 * kit.grid_nm)
    if TRUNK_PITCH - trunk_width < kit.rule(routing.trunk_space) or TRACK_PITCH - width < kit.rule(routing.bus_space):
        raise LayoutError(f"the trunk pitch of {TRUNK_PITCH} nm or the track pitch of {TRACK_PITCH} nm breaks "
                          f"{routing.trunk_space} or {routing.bus_space} on {kit.name}")
    if floorplan is None:
        if kit.name not in FLOORPLANS:
            raise LayoutError(f"no VDBA floorplan for the kit {kit.name}; known: {', '.join(FLOORPLANS)}")
        floorplan = FLOORPLANS[kit.name]
    rows = rows_of(kit, design, floorplan)

    # first pass: rows at their own heights with empty channels, to find each net's levels and places
    channels = [Channel([], []) for _ in range(len(rows) + 1)]
    placed, top = [], 0
    for index, row in enumerate(rows):
        row = place_row(kit, row, top)
        placed.append(row)
        for item in row:
            channels[index].lower += item.up
            channels[index + 1].upper += item.down
        top = min(item.outline.bottom for item in row)
    right = max(item.outline.right for row in placed for item in row)

    # levels: channel k is level 2k, row k is level 2k + 1
    levels, places, within = defaultdict(set), defaultdict(list), {}
    for index, channel in enumerate(channels):
        for net, pad in channel.upper + channel.lower:
            levels[net].add(2 * index)
            places[net].append(centre(pad, kit.grid_nm))
    for index, row in enumerate(placed):
        for item in row:
            for net, box in item.landings + [(net, box) for net, box in item.rings if box.width > box.height]:
                levels[net].add(2 * index + 1)
                places[net].append(centre(box, kit.grid_nm))
                low, high = within.get(net, (0, right))
                within[net] = (max(low, box.left + width), min(high, box.right - width))

    # the Miller capacitor at the lower right, turned over so that a trunk from above meets each plate's pad
    capacitor = turned(cells_for(kit).mim_capacitor(kit, kit_side(kit, design.miller_pf), landing=routing.trunk))
    cap_dx = right - capacitor.outline.right
    cap_dx -= cap_dx % kit.grid_nm
    capacitor = capacitor.moved(cap_dx, 0)
    # the bottom plate's trunk keeps the wide-metal spacing from the plate and meets its pad through a bridge
    apart = capacitor.bottom_pad.left - kit.rule(routing.trunk_wide_space) - trunk_width // 2
    apart -= apart % kit.grid_nm
    fixed = {"b1": centre(capacitor.top_pad, kit.grid_nm), "w": apart}
    for net in fixed:
        levels[net].add(2 * len(rows))
    keep_out = [(capacitor.outline.left - TRUNK_PITCH, capacitor.outline.right)]

    wanted = {}
    for net, found in levels.items():
        if len(found) > 1 or net in fixed:
            xs = sorted(places[net])
            wanted[net] = (xs[len(xs) // 2], min(found), max(found), within.get(net, (0, right)))
    trunks = trunk_columns(kit, wanted, 0, right, fixed, keep_out)

    # second pass: tracks in every channel, and the rows again with the channels' heights between them
    for index, channel in enumerate(channels):
        assign_tracks(kit, channel, trunks, f"channel {index}")
    placement = Placement("vdba")
    buses, final, top = [], [], 0
    for index, row in enumerate(rows + [None]):
        channel, here = channels[index], {}
        for net, track in channel.tracks.items():
            y = top - TRACK_MARGIN - width // 2 - track * TRACK_PITCH
            y -= y % kit.grid_nm
            low, high = channel.spans[net]
            here[net] = Box(low, y - width // 2, high, y + width // 2)
        buses.append(here)
        if channel.tracks:
            top -= 2 * TRACK_MARGIN + (max(channel.tracks.values()) + 1) * TRACK_PITCH
        if row is None:
            break
        row = place_row(kit, row, top)
        final.append(row)
        top = min(item.outline.bottom for item in row)

    # buses with the strips that reach them
    for index, row in enumerate(final):
        for item in row:
            placement.extend(item.shapes)
            for net, pad in item.up:
                strip(kit, placement, pad, buses[index][net], net)
            for net, pad in item.down:
                strip(kit, placement, pad, buses[index + 1][net], net)
    for here in buses:
        for net, box in here.items():
            placement.add(routing.bus, box, net)

    # trunks, each with a via on every bus and pair bus that it meets; a ring is met through a bus-metal pad
    landings, pads = defaultdict(list), defaultdict(list)
    for here in buses:
        for net, box in here.items():
            if net in trunks:
                landings[net].append((box.bottom + box.top) // 2)
    for row in final:
        for item in row:
            for net, box in item.landings:
                if net in trunks:
                    landings[net].append((box.bottom + box.top) // 2)
            for net, box in item.rings:
                x = trunks.get(net)
                if x is not None and box.width > box.height and box.left + width <= x <= box.right - width:
                    y = (box.bottom + box.top) // 2
                    y -= y % kit.grid_nm
                    placement.add(routing.strip_via, Box(x - half_via, y - half_via, x + half_via, y + half_via), net)
                    pad = half_via2 + bus_over
                    along = max(pad, least_length(kit, 2 * pad) // 2)
                    placement.add(routing.bus, Box(x - along, y - pad, x + along, y + pad), net)
                    landings[net].append(y)
                    break
    cap_dy = top - capacitor.outline.bottom
    cap_dy -= cap_dy % kit.grid_nm
    capacitor = capacitor.moved(0, cap_dy)
    placement.extend(capacitor.shapes)
    for net, pad in (("b1", capacitor.top_pad), ("w", capacitor.bottom_pad)):
        pads[net].append((pad.bottom + pad.top) // 2)
    bottom = capacitor.bottom_pad
    placement.add(routing.trunk, Box(fixed["w"] - trunk_width // 2, bottom.bottom, bottom.right, bottom.top), "w")

    trunk_boxes = {}
    reach = half_via2 + bus_over
    for net, x in trunks.items():
        ys = landings[net] + pads[net]
        if len(ys) < 2:
            raise LayoutError(f"the trunk of {net} meets only {len(ys)} bus")
        box = Box(x - trunk_width // 2, min(ys) - reach, x + trunk_width // 2, max(ys) + reach)
        placement.add(routing.trunk, box, net)
        trunk_boxes[net] = box
        for y in landings[net]:
            placement.add(routing.trunk_via, Box(x - half_via2, y - half_via2, x + half_via2, y + half_via2), net)

    for port in (port.name for port in PORTS):
        if port in trunk_boxes:
            placement.pin(port, routing.trunk, trunk_boxes[port])
            continue
        boxes = [here[port] for here in buses if port in here]
        boxes += [box for row in final for item in row for net, box in item.landings if net == port]
        if not boxes:
            raise LayoutError(f"no device of the design reaches the port {port}")
        placement.pin(port, routing.bus, boxes[0])
    check_beside_w(placement)
    return placement.normalized()


def check_beside_w(placement):
    for net in QUIET_NETS:
        run = beside(placement, net, "w", BESIDE_W_NM)
        if run > BESIDE_W_LIMIT_NM:
            raise LayoutError(f"{net} runs beside w for {run / 1000:g} um closer than {BESIDE_W_NM / 1000:g} um, "
                              f"over the {BESIDE_W_LIMIT_NM / 1000:g} um allowed")


def turned(capacitor):
    """The capacitor mirrored top to bottom about its own outline."""
    middle = capacitor.outline.bottom + capacitor.outline.top

    def mirror(box):
        return Box(box.left, middle - box.top, box.right, middle - box.bottom)

    return type(capacitor)(tuple(Shape(shape.layer, mirror(shape.box), shape.net) for shape in capacitor.shapes),
                           mirror(capacitor.outline), mirror(capacitor.top_pad), mirror(capacitor.bottom_pad),
                           mirror(capacitor.capm))


def kit_side(kit, value_pf):
    """The square side that the netlist gives the kit's MIM device for value_pf."""
    words = dict(word.split("=") for word in kit.mim_parameters(value_pf).split())
    return float(words["w"]) * kit.length_scale / 1e-6
