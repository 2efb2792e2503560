from .placement import LayoutError

METALS = ("li", "met1", "met2", "met3", "met4", "met5", "topmet1", "topmet2")


def run_beside(first, second, within):
    """Length over which box second runs along box first at a gap below within, on either side; 0 where the
    boxes overlap, touch or stand apart."""
    horizontal_gap = max(second.left - first.right, first.left - second.right)
    vertical_gap = max(second.bottom - first.top, first.bottom - second.top)
    if horizontal_gap > 0 and vertical_gap < 0 and horizontal_gap < within:
        return min(first.top, second.top) - max(first.bottom, second.bottom)
    if vertical_gap > 0 and horizontal_gap < 0 and vertical_gap < within:
        return min(first.right, second.right) - max(first.left, second.left)
    return 0


def beside(placement, first, second, within_nm):
    """Total length, in nm, over which metal of net first runs beside metal of net second on the same layer,
    closer than within_nm. Both nets must be drawn on metal."""
    if within_nm <= 0:
        raise LayoutError(f"a distance for runs beside must be positive, not {within_nm}")
    if first == second:
        raise LayoutError(f"a net runs beside another net, not beside itself ({first})")
    boxes = {}
    for net in (first, second):
        boxes[net] = [(shape.layer, shape.box) for shape in placement.shapes
                      if shape.net == net and shape.layer in METALS]
        if not boxes[net]:
            raise LayoutError(f"{placement.name} has no metal on the net {net}")
    return sum(run_beside(box, other, within_nm) for layer, box in boxes[first]
               for other_layer, other in boxes[second] if layer == other_layer)
