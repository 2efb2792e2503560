import dataclasses
import math

import pytest

from necova.kits import Rule, load
from necova.layout.mim import mim_capacitor, mim_side
from necova.layout.placement import Box, LayoutError

KIT = load("sky130")


def boxes(capacitor, layer):
    return [shape.box for shape in capacitor.shapes if shape.layer == layer]


def inside(inner, outer, by):
    return (inner.left - outer.left >= by and inner.bottom - outer.bottom >= by and outer.right - inner.right >= by
            and outer.top - inner.top >= by)


def distance(first, second):
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return math.hypot(dx, dy)


def overlaps(first, second):
    return first.left < second.right and second.left < first.right and first.bottom < second.top and second.bottom < first.top


def bottom_plate(capacitor):
    return next(box for box in boxes(capacitor, "met3") if inside(capacitor.capm, box, 0))


def islands(capacitor):
    plate = bottom_plate(capacitor)
    return [box for box in boxes(capacitor, "met3") if distance(box, plate) > 0]


def with_rule(name, value_um):
    return dataclasses.replace(KIT, rules={**KIT.rules, name: Rule(value_um, KIT.rules[name].text)})


@pytest.mark.parametrize("side_um, side_nm", [(13.99, 13990), (7.005, 7005), (2.0, 2000), (30, 30000)])
def test_side_is_exact(side_um, side_nm):
    capacitor = mim_capacitor(KIT, side_um)
    assert capacitor.capm == Box(0, 0, side_nm, side_nm)
    assert boxes(capacitor, "capm") == [capacitor.capm]


def test_side_from_the_netlist_parameters():
    side = float(KIT.mim_parameters(0.4).split()[0].split("=")[1])
    assert mim_capacitor(KIT, side).capm.width == round(side * 1000)


@pytest.mark.parametrize("side_um", [13.992, 2.001, 7.0051])
def test_off_grid_side_is_refused(side_um):
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        mim_side(KIT, side_um)


def test_side_just_below_minimum_is_refused():
    assert mim_side(KIT, KIT.mim_min_side_um) == 2000
    with pytest.raises(LayoutError, match="below the 2 um"):
        mim_capacitor(KIT, KIT.mim_min_side_um - 0.005)


@pytest.mark.parametrize("side_um", [0, 0.0, -13.99, "13.99", None, True, float("nan"), float("inf")])
def test_garbled_side_is_refused(side_um):
    with pytest.raises(LayoutError):
        mim_capacitor(KIT, side_um)


@pytest.mark.parametrize("side_um", [2.0, 13.99])
def test_pads_on_metal_2_outside_the_plates(side_um):
    capacitor = mim_capacitor(KIT, side_um)
    plate = bottom_plate(capacitor)
    via_side = KIT.rule("via2.1a") + 2 * KIT.rule("via2.5")
    for pad in (capacitor.top_pad, capacitor.bottom_pad):
        assert pad in boxes(capacitor, "met2")
        assert not overlaps(pad, plate) and not overlaps(pad, capacitor.capm)
        assert min(pad.width, pad.height) >= via_side
        assert min(pad.width, pad.height) >= KIT.rule("via.1a") + 2 * KIT.rule("m2.5")
        assert sum(overlaps(via, pad) for via in boxes(capacitor, "via2")) == 1
    assert not overlaps(capacitor.top_pad, capacitor.bottom_pad)


@pytest.mark.parametrize("side_um", [2.0, 13.99])
def test_capm_inside_the_bottom_plate(side_um):
    capacitor = mim_capacitor(KIT, side_um)
    assert inside(capacitor.capm, bottom_plate(capacitor), KIT.rule("capm.3"))


@pytest.mark.parametrize("side_um", [2.0, 13.99])
def test_top_plate_contacts_inside_capm_and_metal_4(side_um):
    capacitor = mim_capacitor(KIT, side_um)
    on_capm = [via for via in boxes(capacitor, "via3") if overlaps(via, capacitor.capm)]
    assert len(on_capm) > 1
    for via in on_capm:
        assert inside(via, capacitor.capm, KIT.rule("capm.4"))
        assert any(inside(via, metal, KIT.rule("m4.3")) for metal in boxes(capacitor, "met4"))


@pytest.mark.parametrize("side_um", [2.0, 13.99])
def test_top_island_keeps_apart_from_the_bottom_plate(side_um):
    capacitor = mim_capacitor(KIT, side_um)
    found = islands(capacitor)
    assert len(found) == 1
    assert distance(found[0], bottom_plate(capacitor)) >= KIT.rule("m3.3d")
    assert distance(found[0], capacitor.capm) >= KIT.rule("capm.2b") + KIT.rule("capm.3")
    assert overlaps(found[0], capacitor.top_pad)


def test_outline_holds_every_shape_with_half_the_bottom_plate_spacing():
    capacitor = mim_capacitor(KIT, 13.99)
    for shape in capacitor.shapes:
        assert inside(shape.box, capacitor.outline, KIT.rule("capm.2b") // 2)


def test_every_shape_on_the_grid():
    for shape in mim_capacitor(KIT, 7.005).shapes:
        box = shape.box
        assert not any(value % KIT.grid_nm for value in (box.left, box.bottom, box.right, box.top)), shape


def test_moved_keeps_the_pads_on_their_plates():
    capacitor = mim_capacitor(KIT, 4.0)
    moved = capacitor.moved(1000, -2000)
    assert moved.capm == capacitor.capm.moved(1000, -2000)
    assert moved.top_pad == capacitor.top_pad.moved(1000, -2000)
    assert moved.bottom_pad == capacitor.bottom_pad.moved(1000, -2000)
    assert moved.outline == capacitor.outline.moved(1000, -2000)
    assert moved.shapes == tuple(shape.moved(1000, -2000) for shape in capacitor.shapes)


@pytest.mark.parametrize("rule, fits, breaks, message", [
    ("capm.8", 0.225, 0.23, "capm.8"),
    ("m3.4", 0.085, 0.09, "m3.4"),
])
def test_via2_guards(rule, fits, breaks, message):
    mim_capacitor(with_rule(rule, fits), 4.0)
    with pytest.raises(LayoutError, match=message):
        mim_capacitor(with_rule(rule, breaks), 4.0)
