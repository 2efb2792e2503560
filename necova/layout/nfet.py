import math

from .dtmos import Shapes, Unit, contact_column, cuts, half, snap, wire_width
from .placement import Box, LayoutError, Shape


def on_grid(kit, value_um):
    steps = value_um * 1000 / kit.grid_nm
    return abs(steps - round(steps)) < 1e-6


def nfet_unit(kit, width_um, length_um):
    """An nfet on the substrate with its own p+ tap below the diffusion. The gate and body pads sit over the
    gate's centre, one wire width wide where the gate is shorter than that."""
    kind = kit.device("nfet")
    for name, value, low, high in (("W", width_um, kind.min_width_um, kind.max_width_um),
                                   ("L", length_um, kind.min_length_um, kind.max_length_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LayoutError(f"{name} of an nfet unit must be a number of um, not {value!r}")
        if not low <= value <= high:
            raise LayoutError(f"an nfet unit with {name} = {value:g} um is outside {kind.model}'s "
                              f"minimum of {low:g} um and maximum of {high:g} um")
        if not on_grid(kit, value):
            raise LayoutError(f"{name} = {value:g} um must lie on the {kit.grid_nm} nm grid")
    width, length = round(width_um * 1000), round(length_um * 1000)

    licon, licon_space = kit.rule("licon.1"), kit.rule("licon.2")
    mcon, mcon_space = kit.rule("ct.1"), kit.rule("ct.2")
    li_over, m1_over = kit.rule("li.5"), kit.rule("m1.5")
    strip = wire_width(kit)

    # source and drain contacts near the outer edges, the gate's metal at least m1.2 from their strips
    inset = max(kit.rule("licon.5c"), li_over, strip // 2 - licon // 2)
    strip_right = inset + licon // 2 + strip // 2
    side = strip_right + kit.rule("m1.2") + max(0, strip // 2 - snap(length // 2, kit.grid_nm))
    if side - inset - licon < kit.rule("licon.11") or side < kit.rule("poly.7"):
        raise LayoutError("source and drain contact spacing breaks licon.11 or poly.7")
    total = 2 * side + length
    centre = side + snap(length // 2, kit.grid_nm)
    shapes = Shapes()
    add, add_box = shapes.add, shapes.add_box

    diffusion = add("diff", 0, 0, total, width)
    add_box("nsdm", diffusion.grown(kit.rule("nsd.5a")))
    lvtn = kit.rule("lvtn.4b")
    add("lvtn", -kit.rule("nsd.5a"), -lvtn, total + kit.rule("nsd.5a"), width + lvtn)

    # source and drain contacts
    strips = [contact_column(kit, shapes, left, width, li_over) for left in (inset, total - inset - licon)]

    # gate pad over the whole gate, or one wire wide over its centre where the gate is shorter
    if length >= strip:
        pad_left, pad_right = side, side + length
    else:
        pad_left, pad_right = centre - strip // 2, centre + strip // 2

    # gate with a contact head above the diffusion, as wide as the gate or one licon with its enclosure
    contact_bottom = width + max(kit.rule("licon.14"), kit.rule("npc.4") + kit.rule("licon.15"),
                                 kit.rule("poly.4") + kit.rule("licon.8a"))
    head_half = licon // 2 + kit.rule("licon.8a")
    head = Box(min(side, centre - head_half), contact_bottom - kit.rule("licon.8a"),
               max(side + length, centre + head_half), contact_bottom + licon + kit.rule("licon.8a"))
    add("poly", side, -kit.rule("poly.8"), side + length, head.bottom)
    add_box("poly", head)
    gate_columns = cuts(head.left, head.right, licon, licon_space, kit.rule("licon.8a"))
    for left in gate_columns:
        add("licon", left, contact_bottom, left + licon, contact_bottom + licon)
    npc = kit.rule("licon.15")
    add("npc", gate_columns[0] - npc, contact_bottom - npc, gate_columns[-1] + licon + npc,
        contact_bottom + licon + npc)
    add_box("li", head)
    for left in cuts(pad_left, pad_right, mcon, mcon_space, m1_over):
        add("mcon", left, contact_bottom, left + mcon, contact_bottom + mcon)
    gate_pad = Box(pad_left, contact_bottom - m1_over, pad_right, contact_bottom + mcon + m1_over)

    # p+ tap below the diffusion, as wide as the diffusion, brought up to metal 1 under the gate
    tap_top = -max(kit.rule("difftap.3"), kit.rule("poly.8") + kit.rule("poly.5"))
    tap = add("tap", 0, tap_top - licon - 2 * kit.rule("licon.7"), total, tap_top)
    add_box("psdm", tap.grown(kit.rule("psd.5b")))
    cut_bottom = tap.bottom + kit.rule("licon.7")
    tap_columns = cuts(0, total, licon, licon_space, li_over)
    for left in tap_columns:
        add("licon", left, cut_bottom, left + licon, cut_bottom + licon)
    add("li", tap_columns[0] - li_over, cut_bottom - li_over, tap_columns[-1] + licon + li_over,
        cut_bottom + licon + li_over)
    add("mcon", centre - mcon // 2, cut_bottom, centre + mcon // 2, cut_bottom + mcon)
    body_pad = Box(centre - strip // 2, cut_bottom - m1_over, centre + strip // 2, cut_bottom + mcon + m1_over)

    # latch-up: the top corners and the top points between tap contacts are the farthest from them
    centres = [left + licon // 2 for left in tap_columns]
    across = max([centres[0], total - centres[-1]] + [(right - left) / 2 for left, right in zip(centres, centres[1:])])
    reach = math.hypot(across, width - (cut_bottom + licon / 2))
    if reach > kit.rule("lu.2"):
        raise LayoutError(f"W = {width_um:g} um puts the top of the diffusion {reach / 1000:.2f} um from the body "
                          f"tap, beyond the {kit.rule('lu.2') / 1000:g} um of lu.2; draw narrower units")

    # each layer keeps half of its spacing from the outline, and the diffusion keeps difftap.9 from the well
    # of a DTMOS unit beside it; nsdm, psdm and lvtn set the margin (psd.1 and lvtn.2 beyond nsd.5a)
    spacings = {"diff": "difftap.3", "tap": "difftap.3", "poly": "poly.2", "npc": "npc.2", "licon": "licon.2",
                "li": "li.3", "mcon": "ct.2", "nsdm": "psd.1", "psdm": "psd.1", "lvtn": "lvtn.2"}
    metal = [Shape("met1", box) for box in (*strips, gate_pad, body_pad)]
    margin = kit.rule("difftap.9") - half(kit, kit.rule("nwell.2a"))
    for shape in shapes + metal:
        rule = "m1.2" if shape.layer == "met1" else spacings[shape.layer]
        inside = min(shape.box.left, total - shape.box.right)
        margin = max(margin, half(kit, kit.rule(rule)) - inside)
    bottom = min(shape.box.bottom for shape in shapes + metal)
    top = max(shape.box.top for shape in shapes + metal)
    outline = Box(-margin, bottom, total + margin, top)
    return Unit(tuple(shapes), None, strips[0], strips[1], gate_pad, body_pad, outline)
