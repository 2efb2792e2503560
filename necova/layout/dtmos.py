from dataclasses import dataclass

from .placement import Box, LayoutError, Shape


@dataclass(frozen=True)
class Unit:
    """A drawn transistor, origin at the lower left of its diffusion. The caller runs metal 1 straight up or
    down from the source and drain strips and straight up from the gate pad, and two units whose outlines
    touch are clean."""

    shapes: tuple
    well: Box
    source_strip: Box
    drain_strip: Box
    gate_pad: Box
    outline: Box

    def moved(self, dx, dy):
        return Unit(tuple(shape.moved(dx, dy) for shape in self.shapes), self.well.moved(dx, dy),
                    self.source_strip.moved(dx, dy), self.drain_strip.moved(dx, dy), self.gate_pad.moved(dx, dy),
                    self.outline.moved(dx, dy))


def cuts(start, end, size, space, margin):
    """Positions of cuts of the given size spread over start..end, each at least margin from both ends."""
    room = end - start - 2 * margin
    if room < size:
        raise LayoutError(f"no room for a {size} nm cut in {end - start} nm with {margin} nm margins")
    count = (room - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    first = start + snap((end - start - span) // 2)
    return [first + index * (size + space) for index in range(count)]


def wire_width(kit):
    """Strips and buses: one strip via with its enclosure on both sides."""
    routing = kit.wiring()
    return kit.rule(routing.strip_via_size) + 2 * max(kit.rule(name) for name in routing.strip_via_enclosures)


def strip(kit, placement, start, bus, net):
    """A strip from a pad to a bus, with one via at the bus."""
    routing = kit.wiring()
    width, half_via = wire_width(kit), kit.rule(routing.strip_via_size) // 2
    centre = (start.left + start.right) // 2
    centre -= centre % kit.grid_nm
    bottom, top = (bus.bottom, start.top) if bus.top < start.bottom else (start.bottom, bus.top)
    placement.add(routing.strip, Box(centre - width // 2, bottom, centre + width // 2, top), net)
    middle = (bus.bottom + bus.top) // 2
    placement.add(routing.strip_via, Box(centre - half_via, middle - half_via, centre + half_via, middle + half_via),
                  net)


def half(kit, value):
    """Half of a spacing, rounded up to the grid, for each of two units that meet at their outlines."""
    step = 2 * kit.grid_nm
    return -(-value // step) * kit.grid_nm


def half_spacing(kit):
    """Half of nwell.2a rounded up to the grid, the margin between a well and its unit's outline."""
    return half(kit, kit.rule("nwell.2a"))


class Shapes(list):
    """The shapes of one unit, collected as they are drawn."""

    def add(self, layer, left, bottom, right, top):
        return self.add_box(layer, Box(left, bottom, right, top))

    def add_box(self, layer, box):
        self.append(Shape(layer, box))
        return box


def contact_column(kit, shapes, left, width, margin):
    """licon, li and mcon over a source or drain of height width at x = left, and the metal 1 strip over them."""
    licon, mcon = kit.rule("licon.1"), kit.rule("ct.1")
    li_over, m1_over, strip = kit.rule("li.5"), kit.rule("m1.5"), wire_width(kit)
    rows = cuts(0, width, licon, kit.rule("licon.2"), margin)
    for bottom in rows:
        shapes.add("licon", left, bottom, left + licon, bottom + licon)
    pad = shapes.add("li", left - li_over, rows[0] - li_over, left + licon + li_over, rows[-1] + licon + li_over)
    mcon_rows = cuts(pad.bottom, pad.top, mcon, kit.rule("ct.2"), 0)
    for bottom in mcon_rows:
        shapes.add("mcon", left, bottom, left + mcon, bottom + mcon)
    centre = left + licon // 2
    return Box(centre - strip // 2, mcon_rows[0] - m1_over, centre + strip // 2, mcon_rows[-1] + mcon + m1_over)


def snap(value, grid=5):
    return value - value % grid


def even(kit, value):
    """value rounded up to a whole number of double grid steps, so that it halves on the grid."""
    step = 2 * kit.grid_nm
    return -(-value // step) * step


def dtmos_unit(kit, width_um, length_um):
    """A pfet in its own n-well, the n-tap above the gate head tied to the gate (DTMOS)."""
    width, length = round(width_um * 1000), round(length_um * 1000)
    kind = kit.device("pfet")
    if width < round(kind.min_width_um * 1000) or length < round(kind.min_length_um * 1000):
        raise LayoutError(f"a DTMOS unit of W = {width_um:g} um, L = {length_um:g} um is below {kind.model}'s "
                          f"minimum of W = {kind.min_width_um:g} um, L = {kind.min_length_um:g} um")
    if width % kit.grid_nm or length % kit.grid_nm:
        raise LayoutError(f"W = {width_um:g} um and L = {length_um:g} um must lie on the {kit.grid_nm} nm grid")

    licon, licon_space = kit.rule("licon.1"), kit.rule("licon.2")
    mcon, mcon_space = kit.rule("ct.1"), kit.rule("ct.2")
    li_over = kit.rule("li.5")
    m1_over = kit.rule("m1.5")

    # the contact sits as far from the gate as from the diffusion edge
    side = 2 * 140 + licon
    if 140 < max(kit.rule("licon.11"), kit.rule("licon.5c")) or side < kit.rule("poly.7"):
        raise LayoutError("source and drain contact spacing breaks licon.11, licon.5c or poly.7")
    total = 2 * side + length
    shapes = Shapes()
    add, add_box = shapes.add, shapes.add_box

    diffusion = add("diff", 0, 0, total, width)
    add_box("psdm", diffusion.grown(kit.rule("psd.5a")))

    # source and drain contacts
    strips = [contact_column(kit, shapes, left, width, 80) for left in (140, side + length + 140)]

    # gate with its contact head above the diffusion
    poly_top = width + 550
    add("poly", side, -kit.rule("poly.8"), side + length, poly_top)
    gate_columns = cuts(side, side + length, licon, licon_space, kit.rule("licon.8a"))
    contact_bottom = width + 300
    if contact_bottom - width < kit.rule("licon.14") or poly_top - contact_bottom - licon < kit.rule("licon.8a"):
        raise LayoutError("the poly contact breaks licon.14 or licon.8a")
    for left in gate_columns:
        add("licon", left, contact_bottom, left + licon, contact_bottom + licon)
    npc = kit.rule("licon.15")
    npc_box = add("npc", gate_columns[0] - npc, contact_bottom - npc, gate_columns[-1] + licon + npc, contact_bottom + licon + npc)
    if npc_box.bottom - width < kit.rule("npc.4") or contact_bottom - (width + kit.rule("psd.5a")) < kit.rule("licon.9"):
        raise LayoutError("the poly contact head breaks npc.4 or licon.9")

    mcon_bottom = width + 610
    gate_pad = Box(side, mcon_bottom - m1_over, side + length, mcon_bottom + mcon + m1_over)
    tap_height = licon + 2 * kit.rule("licon.7")

    # n-tap that ties the well to the gate
    tap_bottom = width + 800
    tap = add("tap", 0, tap_bottom, total, tap_bottom + tap_height)
    nsdm = add_box("nsdm", tap.grown(kit.rule("nsd.5b")))
    if nsdm.bottom - (contact_bottom + licon) < kit.rule("licon.9") or tap_bottom - poly_top < kit.rule("poly.5"):
        raise LayoutError("the well tap breaks licon.9 or poly.5")
    for left in gate_columns:
        add("licon", left, tap_bottom + kit.rule("licon.7"), left + licon, tap_bottom + kit.rule("licon.7") + licon)
    add("li", side, contact_bottom - li_over, side + length, tap_bottom + kit.rule("licon.7") + licon + li_over)
    well = Box(-kit.rule("difftap.8"), -kit.rule("difftap.8"), total + kit.rule("difftap.10"),
               tap.top + kit.rule("difftap.10"))

    # gate to metal 1
    for left in cuts(side, side + length, mcon, mcon_space, m1_over):
        add("mcon", left, mcon_bottom, left + mcon, mcon_bottom + mcon)

    shapes.append(Shape("nwell", well))
    shapes.append(Shape("lvtn", well))
    outline = well.grown(half_spacing(kit))
    for box in [shape.box for shape in shapes] + [gate_pad]:
        outline = outline.joined(box)
    return Unit(tuple(shapes), well, strips[0], strips[1], gate_pad, outline)
