from .dtmos import cuts
from .placement import Box, Shape


def substrate_ring(kit, inner, net):
    """A closed p+ tap ring on the substrate around inner, contacted up to metal 1. Returns (shapes, metal boxes)."""
    licon, mcon = kit.rule("licon.1"), kit.rule("ct.1")
    band = licon + 2 * kit.rule("licon.7")
    outer = inner.grown(band)
    sides = [Box(outer.left, outer.bottom, outer.right, inner.bottom), Box(outer.left, inner.top, outer.right, outer.top),
             Box(outer.left, inner.bottom, inner.left, inner.top), Box(inner.right, inner.bottom, outer.right, inner.top)]
    shapes, metal = [], []
    for side in sides:
        shapes += [Shape("tap", side), Shape("li", side), Shape("psdm", side.grown(kit.rule("psd.5b")))]
        metal.append(side)
        shapes.append(Shape("met1", side, net))

    offset = (band - licon) // 2
    for cut, size, space in (("licon", licon, kit.rule("licon.2")), ("mcon", mcon, kit.rule("ct.2"))):
        shapes += band_cuts(inner, outer, cut, size, space, offset)
    return shapes, metal


def band_cuts(inner, outer, cut, size, space, offset):
    """Cuts along the four bands between inner and outer, offset in from the bands' outer edges; the corners
    belong to the horizontal bands."""
    shapes = []
    for bottom in (outer.bottom + offset, inner.top + offset):
        for left in cuts(outer.left, outer.right, size, space, offset):
            shapes.append(Shape(cut, Box(left, bottom, left + size, bottom + size)))
    for left in (outer.left + offset, inner.right + offset):
        for bottom in cuts(inner.bottom, inner.top, size, space, space):
            shapes.append(Shape(cut, Box(left, bottom, left + size, bottom + size)))
    return shapes
