import itertools

import klayout.db as db
import pytest

from necova.kits import load
from necova.layout.dtmos import dtmos_unit, wire_width
from necova.layout.nfet import nfet_unit
from necova.layout.placement import Box, LayoutError

KIT = load("sky130")
SIZES = [(0.42, 0.15), (1, 0.155), (2, 0.315), (3, 0.32), (5, 2), (10, 20), (14.52, 1)]
SPACINGS = {"diff": "difftap.3", "tap": "difftap.3", "poly": "poly.2", "li": "li.3", "nsdm": "psd.1",
            "psdm": "psd.1", "lvtn": "lvtn.2", "met1": "m1.2"}
RUN = 50_000  # how far the caller's metal 1 runs up and down from a unit, in nm


def gate(unit):
    diffusion = next(shape.box for shape in unit.shapes if shape.layer == "diff")
    poly = db.Region([as_db(shape.box) for shape in unit.shapes if shape.layer == "poly"])
    return (poly & db.Region(as_db(diffusion))).bbox()


def metal(unit):
    """The unit's metal 1 with the caller's: strips run both ways, the gate column up, the body column down."""
    top, bottom = unit.outline.top + RUN, unit.outline.bottom - RUN
    boxes = [Box(strip.left, bottom, strip.right, top) for strip in (unit.source_strip, unit.drain_strip)]
    half = wire_width(KIT) // 2
    for pad, upward in ((unit.gate_pad, True), (unit.body_pad, False)):
        if pad is None:
            continue
        centre = (pad.left + pad.right) // 2
        centre -= centre % KIT.grid_nm
        column = Box(centre - half, pad.bottom, centre + half, top) if upward else \
            Box(centre - half, bottom, centre + half, pad.top)
        boxes += [pad, column]
    return boxes + [shape.box for shape in unit.shapes if shape.layer == "met1"]


def region(unit, layer):
    boxes = metal(unit) if layer == "met1" else [shape.box for shape in unit.shapes if shape.layer == layer]
    return db.Region([as_db(box) for box in boxes])


def as_db(box):
    return db.Box(box.left, box.bottom, box.right, box.top)


@pytest.mark.parametrize("width, length", SIZES)
def test_shapes_on_grid(width, length):
    unit = nfet_unit(KIT, width, length)
    boxes = [shape.box for shape in unit.shapes]
    boxes += [unit.source_strip, unit.drain_strip, unit.gate_pad, unit.body_pad, unit.outline]
    for box in boxes:
        assert all(value % KIT.grid_nm == 0 for value in (box.left, box.bottom, box.right, box.top)), box


@pytest.mark.parametrize("width, length", SIZES)
def test_device_drawn_as_asked(width, length):
    unit = nfet_unit(KIT, width, length)
    assert unit.well is None
    assert not [shape for shape in unit.shapes if shape.layer == "nwell"]
    channel = gate(unit)
    assert (channel.width(), channel.height()) == (round(length * 1000), round(width * 1000))
    assert (channel.left, channel.bottom) != (0, 0)
    diffusion = next(shape.box for shape in unit.shapes if shape.layer == "diff")
    assert (diffusion.left, diffusion.bottom) == (0, 0)


@pytest.mark.parametrize("width, length", [(0.415, 1), (1, 0.145), (100.005, 1), (1, 20.005)])
def test_sizes_past_the_model_refused(width, length):
    with pytest.raises(LayoutError, match="outside sky130_fd_pr__nfet_01v8_lvt"):
        nfet_unit(KIT, width, length)


@pytest.mark.parametrize("width, length", [(1.002, 1), (1, 0.151)])
def test_off_grid_refused(width, length):
    with pytest.raises(LayoutError, match="5 nm grid"):
        nfet_unit(KIT, width, length)


@pytest.mark.parametrize("width, length", [(None, 1), ("1", 1), (1, True), (1, float("nan"))])
def test_garbled_size_refused(width, length):
    with pytest.raises(LayoutError):
        nfet_unit(KIT, width, length)


def test_tap_reach_limits_the_width():
    nfet_unit(KIT, 14.52, 20)
    with pytest.raises(LayoutError, match="lu.2"):
        nfet_unit(KIT, 14.525, 0.15)


@pytest.mark.parametrize("width, length", SIZES)
def test_body_pad_below_diffusion_over_the_gate(width, length):
    unit = nfet_unit(KIT, width, length)
    pad, channel = unit.body_pad, gate(unit)
    assert pad.top < 0
    assert channel.left <= (pad.left + pad.right) // 2 <= channel.right
    if channel.width() >= wire_width(KIT):
        assert channel.left <= pad.left and pad.right <= channel.right
    taps = [shape.box for shape in unit.shapes if shape.layer == "tap"]
    contacts = [shape.box for shape in unit.shapes if shape.layer == "mcon"]
    under = [box for box in contacts if pad.left <= box.left and box.right <= pad.right
             and pad.bottom <= box.bottom and box.top <= pad.top]
    assert under and all(any(tap.bottom <= box.bottom and box.top <= tap.top for tap in taps) for box in under)


@pytest.mark.parametrize("width, length", SIZES)
def test_no_own_metal_in_the_strip_columns(width, length):
    unit = nfet_unit(KIT, width, length)
    space = KIT.rule("m1.2")
    strips = (unit.source_strip, unit.drain_strip)
    for box in metal(unit):
        if any(box.left == strip.left and box.right == strip.right for strip in strips):
            continue
        for strip in strips:
            assert box.right + space <= strip.left or box.left >= strip.right + space, (box, strip)


@pytest.mark.parametrize("width, length", SIZES)
def test_outline_bounds_the_unit(width, length):
    unit = nfet_unit(KIT, width, length)
    for box in [shape.box for shape in unit.shapes] + [unit.source_strip, unit.drain_strip, unit.gate_pad,
                                                        unit.body_pad]:
        assert unit.outline.joined(box) == unit.outline, box


def units():
    found = [nfet_unit(KIT, width, length) for width, length in SIZES[:6]]
    return found + [dtmos_unit(KIT, 2, 0.35)]


@pytest.mark.parametrize("shift", [0, -1235])
def test_abutted_units_keep_their_spacing(shift):
    found = units()
    for first, second in itertools.product(found, found):
        second = second.moved(first.outline.right - second.outline.left, shift)
        for layer, rule in SPACINGS.items():
            near, far = region(first, layer), region(second, layer)
            assert (near & far).is_empty(), layer
            assert near.separation_check(far, KIT.rule(rule)).is_empty(), layer
        for one, other in ((first, second), (second, first)):
            assert region(one, "diff").separation_check(region(other, "nwell"), KIT.rule("difftap.9")).is_empty()
