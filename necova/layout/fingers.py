import math
from dataclasses import dataclass

from .dtmos import Shapes, contact_column, cuts, half, half_spacing, wire_width
from .placement import Box, LayoutError, Shape, enclosing

# diffusion contact column beside a gate: gate to licon, licon, licon to gate or edge
CONTACT_GAP = 140


@dataclass(frozen=True)
class Fingers:
    """Units of one device drawn as the fingers of one diffusion, with the sources and drains between them
    shared, in one n-well for a pfet. The caller runs metal 1 straight up from the pads in up and straight
    down from the strips in down; two blocks whose outlines touch are clean."""

    device: object
    count: int
    shapes: tuple
    outline: Box
    up: tuple       # (net, metal 1 pad)
    down: tuple     # (net, metal 1 strip)

    def moved(self, dx, dy):
        return Fingers(self.device, self.count, tuple(shape.moved(dx, dy) for shape in self.shapes),
                       self.outline.moved(dx, dy), tuple((net, box.moved(dx, dy)) for net, box in self.up),
                       tuple((net, box.moved(dx, dy)) for net, box in self.down))


def size_nm(kit, device):
    kind = kit.device(device.role)
    for name, value, low, high in (("W", device.width_um, kind.min_width_um, kind.max_width_um),
                                   ("L", device.length_um, kind.min_length_um, kind.max_length_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LayoutError(f"{name} of {device.name} must be a number of um, not {value!r}")
        if not low <= value <= high:
            raise LayoutError(f"{device.name} with {name} = {value:g} um is outside {kind.model}'s minimum of "
                              f"{low:g} um and maximum of {high:g} um")
        steps = value * 1000 / kit.grid_nm
        if abs(steps - round(steps)) > 1e-6:
            raise LayoutError(f"{name} = {value:g} um of {device.name} must lie on the {kit.grid_nm} nm grid")
    return round(device.width_um * 1000), round(device.length_um * 1000)


def body_kind(device):
    if device.role == "pfet":
        if device.body == device.gate:
            return "gate"
        if device.body not in (device.source, device.drain):
            return "pad"
        raise LayoutError(f"{device.name}: a pfet whose well is on its source or drain has no finger layout")
    if device.role == "nfet":
        if device.body != device.source:
            raise LayoutError(f"{device.name}: an nfet's substrate tap is tied to its source, and the netlist puts "
                              f"the body on {device.body}, not on the source {device.source}")
        return "source"
    raise LayoutError(f"{device.name} is a {device.role}, which has no finger layout")


def fingers(kit, device, count):
    """count units of device side by side, sources and drains alternating from a source at the left end."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise LayoutError(f"{device.name}: a finger count must be a whole number of at least 1, not {count!r}")
    body = body_kind(device)
    width, length = size_nm(kit, device)
    pfet = device.role == "pfet"

    licon, licon_space = kit.rule("licon.1"), kit.rule("licon.2")
    mcon, mcon_space = kit.rule("ct.1"), kit.rule("ct.2")
    li_over, m1_over, poly_over = kit.rule("li.5"), kit.rule("m1.5"), kit.rule("licon.8a")
    strip = wire_width(kit)
    if CONTACT_GAP < max(kit.rule("licon.11"), kit.rule("licon.5c")):
        raise LayoutError("source and drain contacts break licon.11 or licon.5c")
    side = 2 * CONTACT_GAP + licon
    pitch = side + length
    total = count * length + (count + 1) * side
    gates = [side + index * pitch for index in range(count)]
    shapes = Shapes()
    add, add_box = shapes.add, shapes.add_box

    diffusion = add("diff", 0, 0, total, width)
    add_box("psdm" if pfet else "nsdm", diffusion.grown(kit.rule("psd.5a" if pfet else "nsd.5a")))

    # sources and drains, alternating from a source at the left end
    columns = [index * pitch + CONTACT_GAP for index in range(count + 1)]
    strips = [contact_column(kit, shapes, left, width, li_over) for left in columns]
    nets = [device.source if index % 2 == 0 else device.drain for index in range(count + 1)]

    # gates joined above the diffusion by a contacted poly bar, as wide as one contact head where a gate is short
    contact_bottom = width + 300
    poly_top = contact_bottom + licon + poly_over
    if contact_bottom - width < kit.rule("licon.14") or contact_bottom - width - poly_over < kit.rule("poly.4"):
        raise LayoutError("the gate contacts break licon.14 or poly.4")
    if pfet and contact_bottom - (width + kit.rule("psd.5a")) < kit.rule("licon.9"):
        raise LayoutError("the gate contacts break licon.9")
    head = licon + 2 * poly_over
    spans = []
    for left in gates:
        centre = left + length // 2
        centre -= centre % kit.grid_nm
        spans.append((min(left, centre - head // 2), max(left + length, centre + head // 2)))
        add("poly", left, -kit.rule("poly.8"), left + length, poly_top)
    bar = add("poly", spans[0][0], contact_bottom - poly_over, spans[-1][1], poly_top)
    gate_cuts = [left for low, high in spans for left in cuts(low, high, licon, licon_space, poly_over)]
    for left in gate_cuts:
        add("licon", left, contact_bottom, left + licon, contact_bottom + licon)
    npc = kit.rule("licon.15")
    npc_box = add("npc", gate_cuts[0] - npc, contact_bottom - npc, gate_cuts[-1] + licon + npc,
                  contact_bottom + licon + npc)
    if npc_box.bottom - width < kit.rule("npc.4"):
        raise LayoutError("the gate contacts' npc breaks npc.4")
    for low, high in spans:
        for left in cuts(low, high, mcon, mcon_space, m1_over):
            add("mcon", left, contact_bottom, left + mcon, contact_bottom + mcon)
    gate_bar = Box(bar.left, contact_bottom - m1_over, bar.right, contact_bottom + mcon + m1_over)
    middle = gates[count // 2] + length // 2
    middle -= middle % kit.grid_nm
    gate_pad = Box(middle - strip // 2, gate_bar.bottom, middle + strip // 2, gate_bar.top)
    up = [(device.gate, gate_pad)]
    metal = [gate_bar, gate_pad]
    gate_li = Box(bar.left, contact_bottom - li_over, bar.right, contact_bottom + licon + li_over)

    tap_top = -max(kit.rule("difftap.3"), kit.rule("poly.8") + kit.rule("poly.5"))
    if pfet:
        # n-tap along the bottom of the well; the well stops just past the diffusion and the gates' bar lies
        # outside it, which keeps the well small and, on a bulk-driven device, its coupling to the gate
        band = licon + 2 * kit.rule("licon.7")
        middle = strips[0].left - kit.rule("m1.2") - strip // 2
        middle -= middle % kit.grid_nm
        tap_left = middle - mcon // 2 - kit.rule("licon.7")
        if body == "gate":
            pieces = [Box(tap_left, tap_top - band, total, tap_top)]
        else:
            # short taps under a bulk-driven device, as far apart as the latch-up rule lets them be, keep its
            # well's area and so its capacitance to the substrate small
            piece = max(2 * licon + licon_space + 2 * kit.rule("licon.7"),
                        kit.rule("nwell.1") - 2 * kit.rule("difftap.10"))
            reach = kit.rule("lu.3") - kit.rule("licon.7")
            pitch = 2 * math.sqrt(max(reach ** 2 - (width - tap_top + band) ** 2, 0)) - piece
            if pitch <= 0:
                raise LayoutError(f"{device.name}: W = {device.width_um:g} um leaves no room for taps under it "
                                  f"within lu.3")
            span = total - tap_left - piece
            count = max(2, math.ceil(span / pitch) + 1)
            pieces = []
            for index in range(count):
                left = tap_left + index * span // (count - 1)
                left -= left % kit.grid_nm
                pieces.append(Box(left, tap_top - band, left + piece, tap_top))
        tap_cut = tap_top - band + kit.rule("licon.7")
        tap_cuts = []
        for tap in pieces:
            add_box("tap", tap)
            add_box("nsdm", tap.grown(kit.rule("nsd.5b")))
            tap_cuts += cuts(tap.left, tap.right, licon, licon_space, kit.rule("licon.7"))
        for left in tap_cuts:
            add("licon", left, tap_cut, left + licon, tap_cut + licon)
        tap_li = add("li", min(pieces[0].left, tap_cuts[0] - li_over), tap_cut - li_over,
                     max(pieces[-1].right, tap_cuts[-1] + licon + li_over), tap_cut + licon + li_over)
        if body == "gate":
            # the tap joins the gate on li up the left end, clear of the first source column
            riser_right = strips[0].left + strip // 2 - licon // 2 - li_over - kit.rule("li.3")
            riser = Box(riser_right - kit.rule("li.1"), tap_li.bottom, riser_right, gate_li.top)
            add_box("li", riser)
            add_box("li", gate_li.joined(Box(riser.left, gate_li.bottom, riser.right, gate_li.top)))
        else:
            add_box("li", gate_li)
            add("mcon", middle - mcon // 2, tap_cut, middle + mcon // 2, tap_cut + mcon)
            body_pad = Box(middle - strip // 2, tap_cut - m1_over, middle + strip // 2, tap_cut + mcon + m1_over)
            up.insert(0, (device.body, body_pad))
            metal.append(body_pad)
        top = width + max(kit.rule("difftap.8"), kit.rule("lvtn.4b"))
        if body == "gate":
            wells = [Box(pieces[0].left - kit.rule("difftap.10"), pieces[0].bottom - kit.rule("difftap.10"),
                         total + kit.rule("difftap.8"), top)]
        else:
            wells = [Box(pieces[0].left - kit.rule("difftap.10"), -kit.rule("difftap.8"), total + kit.rule("difftap.8"),
                         top)]
            wells += [tap.grown(kit.rule("difftap.10")) for tap in pieces]
        for well in wells:
            shapes.append(Shape("nwell", well))
            shapes.append(Shape("lvtn", well))
        outline = enclosing(wells).grown(half_spacing(kit))
        for box in [shape.box for shape in shapes] + metal + strips:
            outline = outline.joined(box)
    else:
        add_box("li", gate_li)
        lvtn = kit.rule("lvtn.4b")
        add("lvtn", -kit.rule("nsd.5a"), -lvtn, total + kit.rule("nsd.5a"), width + lvtn)

        # p+ tap along the bottom, on the sources through li
        band = licon + 2 * kit.rule("licon.7")
        tap = add("tap", 0, tap_top - band, total, tap_top)
        add_box("psdm", tap.grown(kit.rule("psd.5b")))
        tap_cut = tap.bottom + kit.rule("licon.7")
        tap_cuts = cuts(0, total, licon, licon_space, li_over)
        for left in tap_cuts:
            add("licon", left, tap_cut, left + licon, tap_cut + licon)
        tap_li = add("li", tap_cuts[0] - li_over, tap_cut - li_over, tap_cuts[-1] + licon + li_over,
                     tap_cut + licon + li_over)
        for left, net in zip(columns, nets):
            if net == device.source:
                add("li", left - li_over, tap_li.top - li_over, left + licon + li_over, li_over + licon)

        # latch-up: the top corners and the top points between tap contacts are the farthest from them
        centres = [left + licon // 2 for left in tap_cuts]
        across = max([centres[0], total - centres[-1]] + [(right - left) / 2 for left, right in zip(centres, centres[1:])])
        reach = math.hypot(across, width - (tap_cut + licon / 2))
        if reach > kit.rule("lu.2"):
            raise LayoutError(f"{device.name}: W = {device.width_um:g} um puts the top of the diffusion "
                              f"{reach / 1000:.2f} um from the body tap, beyond the {kit.rule('lu.2') / 1000:g} um of "
                              f"lu.2; draw narrower units")

        # each layer keeps half of its spacing from the outline, and the diffusion keeps difftap.9 from a well
        spacings = {"diff": "difftap.3", "tap": "difftap.3", "poly": "poly.2", "npc": "npc.2", "licon": "licon.2",
                    "li": "li.3", "mcon": "ct.2", "nsdm": "psd.1", "psdm": "psd.1", "lvtn": "lvtn.2"}
        margin = kit.rule("difftap.9") - half_spacing(kit)
        drawn = list(shapes) + [Shape("met1", box) for box in metal + strips]
        for shape in drawn:
            rule = "m1.2" if shape.layer == "met1" else spacings[shape.layer]
            inside = min(shape.box.left, total - shape.box.right)
            margin = max(margin, half(kit, kit.rule(rule)) - inside)
        outline = Box(-margin, min(shape.box.bottom for shape in drawn), total + margin,
                      max(shape.box.top for shape in drawn))

    shapes.extend(Shape("met1", box) for box in metal)
    down = tuple(zip(nets, strips))
    return Fingers(device, count, tuple(shapes), outline, tuple(up), down)
