from dataclasses import replace

import klayout.db as db
import pytest

from necova.kits import Rule, load
from necova.layout.dtmos import dtmos_unit, half_spacing, wire_width
from necova.layout.placement import LayoutError, as_db

SIZES = [(0.42, 0.35), (5.0, 2.0), (10.0, 8.0)]
TAP_SIZES = [(0.42, 0.47), (5.0, 2.0), (10.0, 8.0)]


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


def region(unit, layer):
    return db.Region([as_db(shape.box) for shape in unit.shapes if shape.layer == layer])


def boxes(unit, layer):
    return [shape.box for shape in unit.shapes if shape.layer == layer]


def inside(inner, outer):
    return (outer.left <= inner.left and outer.bottom <= inner.bottom
            and inner.right <= outer.right and inner.top <= outer.top)


def gate_reaches_tap(unit):
    """True where one piece of li joins a poly contact to a tap contact."""
    poly, tap = region(unit, "poly"), region(unit, "tap")
    licon = region(unit, "licon")
    on_poly, on_tap = licon & poly, licon & tap
    for piece in region(unit, "li").merged().each():
        piece = db.Region(piece)
        if not (piece & on_poly).is_empty() and not (piece & on_tap).is_empty():
            return True
    return False


# outline

def test_half_spacing_rounds_up_to_the_grid(kit):
    assert half_spacing(kit) == 635
    wider = replace(kit, rules={**kit.rules, "nwell.2a": Rule(1.275, "nwell spacing")})
    assert half_spacing(wider) == 640


@pytest.mark.parametrize("body, sizes", [("gate", SIZES), ("tap", TAP_SIZES)])
def test_outline_is_the_well_grown_by_half_the_spacing(kit, body, sizes):
    for width, length in sizes:
        unit = dtmos_unit(kit, width, length, body=body)
        assert unit.outline == unit.well.grown(635)
        pads = [pad for pad in (unit.gate_pad, unit.body_pad) if pad]
        for box in [shape.box for shape in unit.shapes] + pads:
            assert inside(box, unit.outline), box


@pytest.mark.parametrize("left, right", [("tap", "tap"), ("tap", "gate"), ("gate", "tap"), ("gate", "gate")])
def test_abutted_outlines_keep_the_well_spacing(kit, left, right):
    first = dtmos_unit(kit, 10, 8, body=left)
    second = dtmos_unit(kit, 5, 2, body=right)
    spacing = kit.rule("nwell.2a")

    def wells(dx):
        moved = second.moved(first.outline.right - second.outline.left + dx, 0)
        return db.Region([as_db(first.well), as_db(moved.well)])

    assert wells(0).space_check(spacing).is_empty()
    assert wells(0).merged().count() == 2
    assert not wells(-5).space_check(spacing).is_empty()


# body tied to the gate

def test_gate_body_has_no_pad(kit):
    unit = dtmos_unit(kit, 5, 2)
    assert unit.body_pad is None
    assert gate_reaches_tap(unit)
    assert dtmos_unit(kit, 5, 2, body="gate") == unit


# body on its own net

@pytest.mark.parametrize("width, length", TAP_SIZES)
def test_tap_body_pad_below_the_diffusion_under_the_gate(kit, width, length):
    unit = dtmos_unit(kit, width, length, body="tap")
    (diffusion,), (poly,), (tap,) = boxes(unit, "diff"), boxes(unit, "poly"), boxes(unit, "tap")
    pad = unit.body_pad
    assert tap.top < diffusion.bottom and pad.top < diffusion.bottom
    for box in (tap, pad):
        assert poly.left <= box.left and box.right <= poly.right
    assert not gate_reaches_tap(unit)

    # a wire-wide strip straight down from the pad clears the source and drain strips
    space = kit.rule("m1.2")
    assert pad.width >= wire_width(kit)
    assert pad.left - unit.source_strip.right >= space
    assert unit.drain_strip.left - pad.right >= space


@pytest.mark.parametrize("body, width, length", [("gate", 5, 2), ("tap", 10, 8), ("tap", 0.42, 0.47)])
def test_one_device_in_each_well(kit, body, width, length):
    unit = dtmos_unit(kit, width, length, body=body)
    (well,) = boxes(unit, "nwell")
    assert well == unit.well
    gates = (region(unit, "diff") & region(unit, "poly")).merged()
    assert gates.count() == 1
    assert (region(unit, "diff") - db.Region(as_db(well))).is_empty()
    assert (region(unit, "tap") - db.Region(as_db(well))).is_empty()


def test_tap_body_needs_room_for_its_strip(kit):
    dtmos_unit(kit, 0.42, 0.47, body="tap")
    with pytest.raises(LayoutError, match="no room for a 320 nm body strip"):
        dtmos_unit(kit, 0.42, 0.465, body="tap")


@pytest.mark.parametrize("body", ["bulk", "Tap", "", None, 1])
def test_unknown_body_is_refused(kit, body):
    with pytest.raises(LayoutError, match="body must be one of gate, tap"):
        dtmos_unit(kit, 5, 2, body=body)
