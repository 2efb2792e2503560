import math

from ..circuit import Device
from .dtmos import Shapes, Unit, cuts, even, half, snap, wire_width
from .fingers import Fingers, body_kind, size_nm
from .mim import MimCapacitor, mim_side
from .placement import Box, LayoutError, Shape, enclosing
from .ring import band_cuts

# half of each layer's spacing kept from a block's outline, so that two blocks whose outlines touch are clean
SPACINGS = {"diff": "Act.b", "poly": "Gat.b", "cont": "Cnt.b", "met1": "M1.b", "via": "V1.b", "met2": "Mn.b",
            "psdm": "pSD.b", "nwell": "NW.b1"}


def column_cuts(kit, bottom, top):
    """Cont rows over a source or drain from bottom to top, each Cnt.c inside."""
    return cuts(bottom, top, kit.rule("Cnt.a"), kit.rule("Cnt.b"), kit.rule("Cnt.c"))


def fingers(kit, device, count):
    """count units of device side by side on one Activ, sources and drains alternating from a source at the left
    end. Cont joins Activ and GatPoly to Metal1, which carries the ties inside the device, and every pad that
    the router meets is Metal2: the sources and drains at the foot of their columns, led down, and the gate
    (and a bulk-driven device's body) led up."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise LayoutError(f"{device.name}: a finger count must be a whole number of at least 1, not {count!r}")
    body = body_kind(device)
    width, length = size_nm(kit, device)
    pfet = device.role == "pfet"
    rule = kit.rule
    contact, contact_space, activ_over = rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.c")
    strip = wire_width(kit)
    via, via_over, via_end = rule("V1.a"), rule("V1.c"), rule("V1.c1")

    # a unit narrower than a contact gets Activ tabs below it at each column, clear of the gates by Gat.d
    tab = contact + 2 * activ_over
    narrow = width < tab
    side = even(kit, max(2 * rule("Cnt.f") + contact, tab + 2 * (rule("Gat.d") + 10)))
    pitch = side + length
    total = count * length + (count + 1) * side
    gates = [side + index * pitch for index in range(count)]
    shapes = Shapes()
    add, add_box = shapes.add, shapes.add_box

    add("diff", 0, 0, total, width)
    columns = [index * pitch for index in range(count + 1)]
    low = width - tab if narrow else 0
    for left in columns:
        if narrow:
            add("diff", left + (side - tab) // 2, low, left + (side + tab) // 2, width)
    diffusion_bottom = low

    # sources and drains: Cont up the column, Metal1 over it, and Via1 to a Metal2 pad at its foot
    nets = [device.source if index % 2 == 0 else device.drain for index in range(count + 1)]
    rows = column_cuts(kit, low, width)
    metal_half = (via + 2 * via_over) // 2
    pads, centres = [], []
    for left in columns:
        centre = snap(left + side // 2, kit.grid_nm)
        centres.append(centre)
        cut_left = centre - contact // 2
        for bottom in rows:
            add("cont", cut_left, bottom, cut_left + contact, bottom + contact)
        via_y = rows[0] + contact // 2
        column_top = max(rows[-1] + contact + rule("M1.c1"), via_y + via // 2 + via_end)
        column_bottom = min(rows[0] - rule("M1.c1"), via_y - via // 2 - via_end)
        # a short column is grown down to the Metal1 area rule
        least = math.ceil(kit.rules["M1.d"].value_um * 1e6 / (2 * metal_half))
        column_bottom = min(column_bottom, snap(column_top - least, kit.grid_nm))
        column = Box(centre - metal_half, column_bottom, centre + metal_half, column_top)
        add_box("met1", column)
        add("via", centre - via // 2, via_y - via // 2, centre + via // 2, via_y + via // 2)
        pads.append(Box(centre - strip // 2, via_y - via // 2 - rule("Mn.c1"), centre + strip // 2,
                        via_y + via // 2 + rule("Mn.c1")))
    columns_top = max(shape.box.top for shape in shapes if shape.layer == "met1")

    # gates joined above the Activ by a contacted GatPoly bar
    gate_metal = via + 2 * via_over
    contact_bottom = even(kit, max(width + rule("Cnt.e"), columns_top + rule("M1.b") + (gate_metal - contact) // 2))
    poly_over = rule("Cnt.d")
    bar_bottom = contact_bottom - poly_over
    if bar_bottom - width < rule("Gat.d"):
        raise LayoutError("the gate bar breaks Gat.d")
    head = contact + 2 * poly_over
    spans = []
    for left in gates:
        centre = snap(left + length // 2, kit.grid_nm)
        spans.append((min(left, centre - head // 2), max(left + length, centre + head // 2)))
        add("poly", left, diffusion_bottom - rule("Gat.c") if narrow else -rule("Gat.c"), left + length,
            contact_bottom + contact + poly_over)
    bar = add("poly", spans[0][0], bar_bottom, spans[-1][1], contact_bottom + contact + poly_over)
    gate_cuts = [left for start, end in spans for left in cuts(start, end, contact, contact_space, poly_over)]
    for left in gate_cuts:
        add("cont", left, contact_bottom, left + contact, contact_bottom + contact)
    gate_y = contact_bottom + contact // 2
    gate_bar = Box(bar.left - rule("M1.c1"), gate_y - gate_metal // 2, bar.right + rule("M1.c1"), gate_y + gate_metal // 2)
    middle = snap(gates[count // 2] + length // 2, kit.grid_nm)
    add("via", middle - via // 2, gate_y - via // 2, middle + via // 2, gate_y + via // 2)
    gate_pad = Box(middle - strip // 2, gate_y - via // 2 - rule("Mn.c1"), middle + strip // 2,
                   gate_y + via // 2 + rule("Mn.c1"))
    up = [(device.gate, gate_pad)]
    metal2 = [gate_pad] + pads

    # the tie band below the Activ: an n-tap in the pfet's NWell, a substrate tie beside an nfet
    band = contact + 2 * activ_over
    if pfet:
        below = rule("pSD.i") + rule("pSD.d1")
    else:
        below = rule("pSD.j") + rule("pSD.c1")
    tap_top = snap(diffusion_bottom - max(below, rule("Act.b")), kit.grid_nm)
    tap_top = min(tap_top, -rule("Gat.c") - rule("Gat.d"))
    riser_right = centres[0] - metal_half - rule("M1.b")
    riser_left = riser_right - rule("M1.a")
    tap_left = min(0, riser_left - rule("M1.c1") - activ_over) if body == "gate" else 0
    tap_cut_y = tap_top - band + activ_over
    metal1 = [gate_bar]

    if pfet and body == "pad":
        # one tap under a bulk-driven device, its Metal2 body pad led up beside the first column
        pieces = [Box(0, tap_top - band, total, tap_top)]
        reach = rule("LU.a") - activ_over
        if math.hypot(total, width - tap_top + band) > reach:
            raise LayoutError(f"{device.name}: {count} fingers reach beyond LU.a from one tap")
    else:
        pieces = [Box(tap_left, tap_top - band, total, tap_top)]
    p_plus = [shape.box for shape in shapes if shape.layer == "diff"]
    tap_cuts = []
    for piece in pieces:
        add_box("diff", piece)
        tap_cuts += cuts(piece.left, piece.right, contact, contact_space, activ_over)
    for left in tap_cuts:
        add("cont", left, tap_cut_y, left + contact, tap_cut_y + contact)
    tap_metal = Box(tap_cuts[0] - rule("M1.c1"), tap_cut_y, tap_cuts[-1] + contact + rule("M1.c1"), tap_cut_y + contact)
    metal1.append(tap_metal)

    if pfet and body == "gate":
        metal1.append(Box(riser_left, tap_metal.bottom, riser_right, gate_bar.top))
        metal1[0] = Box(min(gate_bar.left, riser_left), gate_bar.bottom, gate_bar.right, gate_bar.top)
    elif pfet:
        body_x = snap(pads[0].left - rule("Mn.b") - strip // 2, kit.grid_nm)
        body_y = tap_cut_y + contact // 2
        add("via", body_x - via // 2, body_y - via // 2, body_x + via // 2, body_y + via // 2)
        tap_metal = Box(min(tap_metal.left, body_x - via // 2 - via_end), tap_metal.bottom, tap_metal.right,
                        tap_metal.top)
        metal1[1] = Box(tap_metal.left, min(tap_metal.bottom, body_y - via // 2 - via_over),
                        tap_metal.right, max(tap_metal.top, body_y + via // 2 + via_over))
        body_pad = Box(body_x - strip // 2, body_y - via // 2 - rule("Mn.c1"), body_x + strip // 2,
                       body_y + via // 2 + rule("Mn.c1"))
        up.insert(0, (device.body, body_pad))
        metal2.append(body_pad)
    else:
        # each source column runs down on Metal1 into the tie band
        for centre, net in zip(centres, nets):
            if net == device.source:
                metal1.append(Box(centre - metal_half, tap_metal.top - rule("M1.c1"), centre + metal_half, rows[0]))

    for box in metal1:
        add_box("met1", box)

    # implants and wells
    if pfet:
        add_box("psdm", enclosing(p_plus).grown(rule("pSD.i")))
        well = enclosing(p_plus).grown(rule("NW.c")).joined(enclosing(pieces).grown(rule("NW.e")))
        if body == "gate":
            well = well.joined(Box(riser_left - rule("NW.e"), well.bottom, well.right, well.top))
        shapes.append(Shape("nwell", well))
        outline = well.grown(half(kit, rule("NW.b1")))
    else:
        add_box("psdm", enclosing(pieces).grown(rule("pSD.c1")))
        outline = None

    drawn = list(shapes) + [Shape("met2", box) for box in metal2]
    margin_box = enclosing(shape.box for shape in drawn)
    if not pfet:
        # an nfet's n+ Activ keeps NW.d from a neighbour's NWell, which stands half of NW.b1 inside its outline
        margin = max(0, rule("NW.d") - half(kit, rule("NW.b1")))
        for shape in drawn:
            margin = max(margin, half(kit, rule(SPACINGS[shape.layer])))
        outline = margin_box.grown(margin)
    for shape in drawn:
        outline = outline.joined(shape.box.grown(half(kit, rule(SPACINGS.get(shape.layer, "Mn.b")))))
    shapes.extend(Shape("met2", box) for box in metal2)
    down = tuple(zip(nets, pads))
    return Fingers(device, count, tuple(shapes), outline, tuple(up), down)


def dtmos_unit(kit, width_um, length_um):
    """One DTMOS pfet as the input pair draws it: a single finger with its source at the left."""
    drawn = fingers(kit, Device("unit", "pfet", width_um, length_um, "d", "g", "s", "g"), 1)
    well = next(shape.box for shape in drawn.shapes if shape.layer == "nwell")
    return Unit(drawn.shapes, well, drawn.down[0][1], drawn.down[1][1], drawn.up[0][1], drawn.outline)


def substrate_ring(kit, inner, net):
    """A closed p+ substrate tie ring around inner, contacted to Metal1 and stitched to a Metal2 ring by Via1.
    Returns (shapes, Metal2 boxes)."""
    rule = kit.rule
    contact, via = rule("Cnt.a"), rule("V1.a")
    band = even(kit, max(contact + 2 * rule("Cnt.c"), via + 2 * rule("V1.c1"), wire_width(kit)))
    outer = inner.grown(band)
    sides = [Box(outer.left, outer.bottom, outer.right, inner.bottom), Box(outer.left, inner.top, outer.right, outer.top),
             Box(outer.left, inner.bottom, inner.left, inner.top), Box(inner.right, inner.bottom, outer.right, inner.top)]
    shapes, metal = [], []
    for side in sides:
        shapes += [Shape("diff", side), Shape("psdm", side.grown(rule("pSD.c1"))), Shape("met1", side, net),
                   Shape("met2", side, net)]
        metal.append(side)

    for cut, size, space in (("cont", contact, rule("Cnt.b")), ("via", via, rule("V1.b"))):
        shapes += band_cuts(inner, outer, cut, size, space, (band - size) // 2)
    return shapes, metal


LANDINGS = ("met4",)


def mim_capacitor(kit, side_um, landing="met4"):
    """A square cap_cmim with its MIM from the origin: the bottom plate on Metal5, the top plate on TopMetal1
    through a Vmim array, each led to a Metal4 pad left of the plate through Via4 (the top plate by TopVia1
    down to a Metal5 island first)."""
    if landing not in LANDINGS:
        raise LayoutError(f"a cap_cmim's pads land on {' or '.join(LANDINGS)}, not {landing!r}")
    side = mim_side(kit, side_um)
    rule = kit.rule
    via4, top_via = rule("Vn.a"), rule("TV1.a")
    shapes = Shapes()
    add, add_box = shapes.add, shapes.add_box

    # plates and the Vmim array
    mim = add("mim", 0, 0, side, side)
    plate = add_box("met5", mim.grown(rule("MIM.c")))
    places = cuts(0, side, top_via, rule("TV1.b"), rule("MIM.d"))
    for left in places:
        for bottom in places:
            add("vmim", left, bottom, left + top_via, bottom + top_via)
    top_plate = add_box("topmet1", Box(places[0], places[0], places[-1] + top_via, places[-1] + top_via)
                        .grown(rule("TV1.d")))

    # pads: a Metal4 square under a Via4 on each, enclosed on two sides by Vn.c1
    pad = even(kit, max(via4 + 2 * max(rule("Vn.c1"), rule("Mn.c1")),
                        math.ceil(math.sqrt(kit.rules["Mn.d"].value_um) * 1000)))

    def landing_pad(centre_x, centre_y):
        add("via4", centre_x - via4 // 2, centre_y - via4 // 2, centre_x + via4 // 2, centre_y + via4 // 2)
        box = Box(centre_x - pad // 2, centre_y - pad // 2, centre_x + pad // 2, centre_y + pad // 2)
        add_box("met4", box)
        return box

    # bottom plate: a Metal5 tongue at the plate's foot, out to the left
    tongue = add("met5", plate.left - pad, plate.bottom, plate.left, plate.bottom + pad)
    bottom_pad = landing_pad((tongue.left + tongue.right) // 2, (tongue.bottom + tongue.top) // 2)

    # top plate: TopMetal1 out to the left over a Metal5 island that holds TopVia1, then Via4
    strap = even(kit, max(rule("TM1.a"), top_via + 2 * rule("TV1.d")))
    island_side = even(kit, max(top_via + 2 * rule("TV1.c"), pad))
    # a trunk on the bottom plate's pad fits between the tongue and the top plate's trunk above the island
    routing = kit.wiring()
    trunk = kit.rule(routing.trunk_via_size) + 2 * kit.rule(routing.trunk_via_enclosures[1])
    apart = 2 * kit.rule(routing.trunk_space) + 3 * trunk // 2 + 2 * kit.grid_nm
    gap = even(kit, max(rule("Mn.f"), apart + pad - island_side // 2))
    middle = snap(top_plate.top - strap // 2, kit.grid_nm)
    island = add("met5", plate.left - gap - island_side, middle - island_side // 2, plate.left - gap,
                 middle + island_side // 2)
    centre_x, centre_y = (island.left + island.right) // 2, middle
    add("topvia1", centre_x - top_via // 2, centre_y - top_via // 2, centre_x + top_via // 2, centre_y + top_via // 2)
    add("topmet1", min(island.left, centre_x - top_via // 2 - rule("TV1.d")), middle - strap // 2, top_plate.left + strap,
        middle + strap // 2)
    top_pad = landing_pad(centre_x, centre_y - island_side // 2 + pad // 2)
    if top_pad.bottom - bottom_pad.top < rule("Mn.b"):
        raise LayoutError("the plates' Metal4 pads break Mn.b")

    extent = enclosing(shape.box for shape in shapes)
    margin = even(kit, max(rule("MIM.b"), rule("Mn.f"), rule("TM1.b"))) // 2
    return MimCapacitor(tuple(shapes), extent.grown(margin), top_pad, bottom_pad, mim)
