"""SG13G2's device drawings, routing and block, against the kit's rule values."""
import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from necova.circuit import Device
from necova.kits import KitError, load
from necova.layout import sg13g2 as drawings
from necova.layout.cells import cells_for
from necova.layout.placement import Box, LayoutError, metal_name
from necova.vdba import read_record
from necova.vdba_layout import least_length, vdba_placement
from necova.vdba_sizing import area_estimate

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "designs" / "vdba_sg13g2.toml"


@pytest.fixture(scope="module")
def kit():
    return load("sg13g2")


@pytest.fixture(scope="module")
def block(kit):
    return vdba_placement(kit, read_record(RECORD))


def boxes(drawn, layer):
    return [shape.box for shape in drawn.shapes if shape.layer == layer]


# drawings

def test_an_unknown_kit_has_no_drawings(kit):
    with pytest.raises(LayoutError, match="no device drawings for the kit nokit"):
        cells_for(dataclasses.replace(kit, name="nokit"))


def test_a_narrow_nfet_gets_a_contact_tab_at_each_column(kit):
    drawn = drawings.fingers(kit, Device("m", "nfet", 0.15, 20, "d", "g", "vss", "vss"), 2)
    tab = kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c")
    tabs = [box for box in boxes(drawn, "diff") if box.width == tab and box.height == tab]
    assert len(tabs) == 3


@pytest.mark.parametrize("width_um", [0.15, 0.5, 1.0])
def test_every_metal1_shape_meets_the_area_rule(kit, width_um):
    drawn = drawings.fingers(kit, Device("m", "nfet", width_um, 20, "d", "g", "vss", "vss"), 1)
    least = kit.rules["M1.d"].value_um * 1e6
    assert min(box.width * box.height for box in boxes(drawn, "met1")) >= least


def test_a_dtmos_tap_is_joined_to_its_gate_bar(kit):
    drawn = drawings.fingers(kit, Device("m", "pfet", 1, 10, "d", "g", "s", "g"), 2)
    tap = min(boxes(drawn, "met1"), key=lambda box: box.bottom)
    gate_bar = max(boxes(drawn, "met1"), key=lambda box: box.top)
    risers = [box for box in boxes(drawn, "met1") if box.bottom <= tap.top and box.top >= gate_bar.bottom]
    assert risers and all(box.right < 0 for box in risers)


def test_a_bulk_driven_pfet_leads_its_body_up(kit):
    drawn = drawings.fingers(kit, Device("m", "pfet", 10, 2, "d", "g", "s", "z"), 2)
    assert [net for net, _ in drawn.up] == ["z", "g"]


# one tap reaches every point of a bulk-driven pfet: with W = 1 um the tap's far edge lies 1 + 0.33 + 0.30 um
# below the Activ's top, so the Activ may run sqrt(19.93^2 - 1.63^2) = 19.863 um, L = 18.943 um for one finger
@pytest.mark.parametrize("length_um, passes", [(18.94, True), (18.95, False)])
def test_a_bulk_driven_pfet_either_side_of_lu_a(kit, length_um, passes):
    device = Device("m", "pfet", 1, length_um, "d", "g", "s", "z")
    if passes:
        drawings.fingers(kit, device, 1)
    else:
        with pytest.raises(LayoutError, match="LU.a"):
            drawings.fingers(kit, device, 1)


def test_the_ring_is_closed_on_both_metals(kit):
    inner = Box(0, 0, 10000, 6000)
    shapes, metal = drawings.substrate_ring(kit, inner, "vss")
    assert len(metal) == 4
    for layer in ("diff", "met1", "met2"):
        region = db.Region()
        for shape in shapes:
            if shape.layer == layer:
                region.insert(db.Box(shape.box.left, shape.box.bottom, shape.box.right, shape.box.top))
        polygons = list(region.merged().each())
        assert len(polygons) == 1 and polygons[0].holes() == 1
        hole = db.Polygon(list(polygons[0].each_point_hole(0)))
        assert hole.bbox() == db.Box(0, 0, 10000, 6000)


def test_the_capacitor_pads_meet_the_metal4_area(kit):
    capacitor = drawings.mim_capacitor(kit, 14.09)
    least = kit.rules["Mn.d"].value_um * 1e6
    assert capacitor.capm == Box(0, 0, 14090, 14090)
    for pad in (capacitor.top_pad, capacitor.bottom_pad):
        assert pad.width * pad.height >= least


def test_the_capacitor_refuses_another_landing(kit):
    with pytest.raises(LayoutError, match="land on met4"):
        drawings.mim_capacitor(kit, 14.09, landing="met3")


# routing

def test_a_kit_without_routing_is_refused(kit):
    with pytest.raises(KitError, match="gives no routing layers"):
        dataclasses.replace(kit, routing=None).wiring()


def test_a_short_bus_is_lengthened_to_the_area_rule(kit):
    # 0.144 um2 over 0.29 um is 0.4966 um, 0.500 um on the double grid
    assert least_length(kit, 290) == 500
    assert least_length(load("sky130"), 290) == 0


def test_a_layer_without_a_lef_name_is_refused(kit):
    with pytest.raises(LayoutError, match="no LEF name for the layer li"):
        metal_name(kit, "li")


# the block

def test_the_block_meets_the_area_row(block):
    extent = block.extent
    assert extent.width * extent.height / 1e6 <= 10000


def test_every_port_is_pinned(block):
    assert {pin.net for pin in block.pins} == {"vdd", "vss", "ibias", "p", "n", "z", "w", "vcm"}


@pytest.mark.xfail(strict=True, reason="the estimate packs the islands by 1.6, and SG13G2's 80 um nfets and "
                                      "taller pfet rows leave more between them (tests/misses)")
def test_area_estimate_against_the_drawn_block(kit, block):
    extent = block.extent
    drawn = extent.width * extent.height / 1e6
    assert area_estimate(kit, read_record(RECORD)) == pytest.approx(drawn, rel=0.15)
