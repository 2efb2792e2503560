import math
from dataclasses import dataclass

from .dtmos import cuts, even
from .placement import Box, LayoutError, Shape


@dataclass(frozen=True)
class MimCapacitor:
    """A square sky130_fd_pr__cap_mim_m3_1 with its capm from the origin. Both metal 2 pads lie left of the
    bottom plate, the top plate's level with the top row of via3 and the bottom plate's at the plate's foot,
    so each can be led on to the left on metal 2 or met by a metal 1 strip from above or below."""

    shapes: tuple
    outline: Box
    top_pad: Box
    bottom_pad: Box
    capm: Box

    def moved(self, dx, dy):
        return MimCapacitor(tuple(shape.moved(dx, dy) for shape in self.shapes), self.outline.moved(dx, dy),
                            self.top_pad.moved(dx, dy), self.bottom_pad.moved(dx, dy), self.capm.moved(dx, dy))


def mim_side(kit, side_um):
    """The side in nm, exactly as given."""
    if isinstance(side_um, bool) or not isinstance(side_um, (int, float)) or not math.isfinite(side_um):
        raise LayoutError(f"a MIM side must be a length in um, not {side_um!r}")
    side = round(side_um * 1000)
    if abs(side_um * 1000 - side) > 1e-6 or side % kit.grid_nm:
        raise LayoutError(f"a MIM side of {side_um!r} um is off the {kit.grid_nm} nm grid")
    if side < round(kit.mim_min_side_um * 1000):
        raise LayoutError(f"a MIM side of {side_um:g} um is below the {kit.mim_min_side_um:g} um that "
                          f"{kit.mim_model} allows")
    return side


LANDINGS = ("met2", "met3")


def mim_capacitor(kit, side_um, landing="met2"):
    """With landing="met3" the pads are the plates' own met3, for a trunk that runs onto them."""
    if landing not in LANDINGS:
        raise LayoutError(f"a MIM's pads land on {' or '.join(LANDINGS)}, not {landing!r}")
    side = mim_side(kit, side_um)

    via2, via3 = kit.rule("via2.1a"), kit.rule("via3.1")
    pad = even(kit, max(via2 + 2 * kit.rule("via2.5"), kit.rule("via.1a") + 2 * max(kit.rule("via.5a"), kit.rule("m2.5"))))
    inset = (pad - via2) // 2
    if inset < kit.rule("m3.4"):
        raise LayoutError("a metal 2 pad narrower than its met3 breaks m3.4")

    # plates and the top plate's via3 array
    capm = Box(0, 0, side, side)
    plate = capm.grown(kit.rule("capm.3"))
    shapes = [Shape("capm", capm), Shape("met3", plate)]
    places = cuts(0, side, via3, kit.rule("via3.2"), kit.rule("capm.4"))
    for left in places:
        for bottom in places:
            shapes.append(Shape("via3", Box(left, bottom, left + via3, bottom + via3)))
    top_plate = Box(places[0], places[0], places[-1] + via3, places[-1] + via3).grown(kit.rule("m4.3"))
    shapes.append(Shape("met4", top_plate))

    # bottom plate to metal 2 through a met3 tongue at the plate's foot
    bottom_pad = Box(plate.left - pad, plate.bottom, plate.left, plate.bottom + pad)
    bottom_via = Box(bottom_pad.left + inset, bottom_pad.bottom + inset, bottom_pad.right - inset, bottom_pad.top - inset)
    if capm.left - bottom_via.right < kit.rule("capm.8"):
        raise LayoutError("the bottom plate's via2 breaks capm.8")
    shapes.append(Shape("met3", bottom_pad))
    if landing == "met2":
        shapes += [Shape("via2", bottom_via), Shape("met2", bottom_pad)]

    # top plate on met4 out to a met3 island, which keeps the spacing of another bottom plate from the capm
    strip = even(kit, max(kit.rule("m4.1"), via3 + 2 * kit.rule("m4.3")))
    island_width = even(kit, max(kit.rule("m3.1"), via3 + 2 * kit.rule("via3.5")))
    area = kit.rules["m3.6"].value_um * 1e6
    island_length = max(pad + island_width, even(kit, math.ceil(area / island_width)))
    gap = max(kit.rule("capm.11"), kit.rule("capm.2b") + kit.rule("capm.3"), kit.rule("m3.3d") + kit.rule("capm.3"))
    middle = top_plate.top - strip // 2
    island = Box(capm.left - gap - island_length, middle - island_width // 2, capm.left - gap, middle + island_width // 2)
    enclosure = kit.rule("via3.5")
    island_via = Box(island.right - enclosure - via3, middle - via3 // 2, island.right - enclosure, middle + via3 // 2)
    shapes.append(Shape("met3", island))
    shapes.append(Shape("via3", island_via))
    shapes.append(Shape("met4", Box(island_via.left - kit.rule("m4.3"), middle - strip // 2, top_plate.left + strip,
                                    middle + strip // 2)))
    top_pad = Box(island.left, middle - pad // 2, island.left + pad, middle + pad // 2)
    top_via = Box(top_pad.left + inset, top_pad.bottom + inset, top_pad.right - inset, top_pad.top - inset)
    if min(top_via.left - island.left, top_via.bottom - island.bottom, island.top - top_via.top) < kit.rule("m3.4"):
        raise LayoutError("the top plate's via2 breaks m3.4")
    if landing == "met2":
        shapes += [Shape("via2", top_via), Shape("met2", top_pad)]

    # another capacitor whose outline touches this one keeps capm.2b
    extent = shapes[0].box
    for shape in shapes[1:]:
        extent = extent.joined(shape.box)
    margin = even(kit, max(kit.rule("capm.2b"), kit.rule("m3.3d"), kit.rule("via3.2"), kit.rule("m2.2"))) // 2
    return MimCapacitor(tuple(shapes), extent.grown(margin), top_pad, bottom_pad, capm)
