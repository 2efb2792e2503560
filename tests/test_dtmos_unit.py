from dataclasses import replace

import klayout.db as db
import pytest

from necova.kits import Rule, load
from necova.layout.dtmos import dtmos_unit, half_spacing
from necova.layout.placement import LayoutError, as_db

SIZES = [(0.42, 0.35), (5.0, 2.0), (10.0, 8.0)]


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


@pytest.mark.parametrize("width, length", SIZES)
def test_outline_is_the_well_grown_by_half_the_spacing(kit, width, length):
    unit = dtmos_unit(kit, width, length)
    assert unit.outline == unit.well.grown(635)
    for box in [shape.box for shape in unit.shapes] + [unit.gate_pad]:
        assert inside(box, unit.outline), box


@pytest.mark.parametrize("left, right", [((10, 8), (5, 2)), ((5, 2), (10, 8))])
def test_abutted_outlines_keep_the_well_spacing(kit, left, right):
    first = dtmos_unit(kit, *left)
    second = dtmos_unit(kit, *right)
    spacing = kit.rule("nwell.2a")

    def wells(dx):
        moved = second.moved(first.outline.right - second.outline.left + dx, 0)
        return db.Region([as_db(first.well), as_db(moved.well)])

    assert wells(0).space_check(spacing).is_empty()
    assert wells(0).merged().count() == 2
    assert not wells(-5).space_check(spacing).is_empty()


# body tied to the gate

@pytest.mark.parametrize("width, length", SIZES)
def test_one_device_in_each_well_tapped_to_its_gate(kit, width, length):
    unit = dtmos_unit(kit, width, length)
    (well,) = boxes(unit, "nwell")
    assert well == unit.well
    gates = (region(unit, "diff") & region(unit, "poly")).merged()
    assert gates.count() == 1
    assert (region(unit, "diff") - db.Region(as_db(well))).is_empty()
    assert (region(unit, "tap") - db.Region(as_db(well))).is_empty()
    assert gate_reaches_tap(unit)



# bad sizes

@pytest.mark.parametrize("width, length, words", [(0.41, 2, "below"), (5, 0.34, "below"), (5.002, 2, "grid")])
def test_sizes_below_the_model_or_off_the_grid_are_refused(kit, width, length, words):
    with pytest.raises(LayoutError, match=words):
        dtmos_unit(kit, width, length)
