from dataclasses import fields, replace
from pathlib import Path

import pytest

from necova.cli import main
from necova.kits import load
from necova.layout.coupling import beside
from necova.layout.placement import Box, LayoutError, Placement, Shape
from necova.vdba import Vdba, read_record
from necova.vdba_layout import (BESIDE_W_LIMIT_NM, BESIDE_W_NM, FLOORPLAN, QUIET_NETS, check_beside_w, rows_of,
                                vdba_placement)
from necova.vdba_sizing import area_estimate

ROOT = Path(__file__).resolve().parent.parent
PORTS = ("vdd", "vss", "ibias", "p", "n", "z", "w", "vcm")


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


@pytest.fixture(scope="module")
def design():
    return read_record(ROOT / "designs" / "vdba_sky130.toml")


class Edited(Vdba):
    """The record with its device list changed by a function, for layouts that the netlist must refuse."""

    def __init__(self, design, change):
        super().__init__(**{field.name: getattr(design, field.name) for field in fields(design)})
        object.__setattr__(self, "change", change)

    def devices(self):
        return self.change(super().devices())


def test_every_port_pinned_once_on_metal(kit, design):
    placement = vdba_placement(kit, design)
    assert sorted(pin.net for pin in placement.pins) == sorted(PORTS)
    assert {pin.layer for pin in placement.pins} <= {"met2", "met3"}
    extent = placement.extent
    assert (extent.left, extent.bottom) == (0, 0)


def test_a_port_that_no_device_reaches_is_refused(kit, design):
    def without_vcm(devices):
        return tuple(replace(device, **{terminal: "vcm2" for terminal in ("drain", "gate", "source", "body")
                                        if getattr(device, terminal) == "vcm"}) for device in devices)

    with pytest.raises(LayoutError, match="port vcm"):
        vdba_placement(kit, Edited(design, without_vcm))


def test_a_device_the_floorplan_leaves_out_is_refused(kit, design):
    def renamed(devices):
        return tuple(replace(device, name="nextra") if device.name == "ncl" else device for device in devices)

    with pytest.raises(LayoutError, match="leaves out nextra"):
        vdba_placement(kit, Edited(design, renamed))


def test_a_floorplan_that_names_no_device_is_refused(kit, design):
    floorplan = FLOORPLAN[:-1] + ((True, ("nbo", "ncl", "nspare")),)
    with pytest.raises(LayoutError, match="names nspare, which is no device"):
        vdba_placement(kit, design, floorplan)


def test_a_floorplan_that_takes_too_many_units_is_refused(kit, design):
    floorplan = tuple((flip, tuple("nbd*11" if entry == "nbd*5" else entry for entry in entries))
                      for flip, entries in FLOORPLAN)
    with pytest.raises(LayoutError, match="takes more units of nbd"):
        vdba_placement(kit, design, floorplan)


def test_units_of_unequal_size_do_not_share_a_diffusion(kit, design):
    def widened(devices):
        return tuple(replace(device, width_um=3) if device.name == "nbd2" else device for device in devices)

    with pytest.raises(LayoutError, match="units of nbd differ"):
        vdba_placement(kit, Edited(design, widened))


def test_units_of_one_device_share_one_diffusion(kit, design):
    rows = rows_of(kit, design, FLOORPLAN)
    items = [item.name for row in rows for item in row]
    units = [device.name for device in design.devices() if device.name.startswith("nbd")]
    # nbd's ten units in two rows of five, every other device in one place
    assert items.count("nbd") == 2 and len(units) == 10
    assert len(items) == len(set(items)) + 1
    # five fingers: six source and drain strips and one gate strip, in either orientation
    strips = [len(item.up) + len(item.down) for row in rows for item in row if item.name == "nbd"]
    assert strips == [7, 7]


def test_drawn_area_within_fifteen_percent_of_the_prediction(kit, design):
    extent = vdba_placement(kit, design).extent
    drawn = extent.width * extent.height / 1e6
    predicted = area_estimate(kit, design)
    assert abs(drawn / predicted - 1) <= 0.15, f"drawn {drawn:.0f} um2 against {predicted:.0f} um2 predicted"


def beside_bm(placement, length):
    """The placement with a metal 2 wire on w laid 0.5 um above bm's first bus, length nm long."""
    bus = next(shape.box for shape in placement.shapes if shape.net == "bm" and shape.layer == "met2")
    wire = Box(bus.left, bus.top + 500, bus.left + length, bus.top + 820)
    return Placement(placement.name, placement.shapes + [Shape("met2", wire, "w")], placement.pins)


def test_the_block_keeps_bm_and_z_from_running_beside_w(kit, design):
    placement = vdba_placement(kit, design)
    for net in QUIET_NETS:
        assert beside(placement, net, "w", BESIDE_W_NM) <= BESIDE_W_LIMIT_NM


def test_a_run_of_bm_beside_w_just_past_the_limit_is_refused(kit, design):
    placement = vdba_placement(kit, design)
    drawn = beside(placement, "bm", "w", BESIDE_W_NM)
    bus = next(shape.box for shape in placement.shapes if shape.net == "bm" and shape.layer == "met2")
    room = BESIDE_W_LIMIT_NM - drawn
    assert 0 < room <= bus.width
    check_beside_w(beside_bm(placement, room))
    with pytest.raises(LayoutError, match="bm runs beside w for"):
        check_beside_w(beside_bm(placement, room + 5))


def wells(tmp_path, kit, design, layout_design, capsys):
    folder = tmp_path / "sky130"
    folder.mkdir()
    vdba_placement(kit, layout_design).gds(kit, folder / "vdba.gds")
    (folder / "vdba.spice").write_text(design.netlist(kit, "designs/vdba_sky130.toml"))
    status = main(["check", "wells", "sky130", "--cell", "vdba", "--out", str(tmp_path)])
    return status, capsys.readouterr()


def test_wells_check_passes_the_block(tmp_path, kit, design, capsys):
    status, output = wells(tmp_path, kit, design, design, capsys)
    assert status == 0, output.err
    # one island for each pfet device drawn as fingers, and one for each unit and dummy of the input pair
    pfets = [item.device for row in rows_of(kit, design, FLOORPLAN) for item in row if item.name != "pair"
             and item.device.role == "pfet"]
    tied = sum(device.body == device.gate for device in pfets) + 2 * design.pair.units + 2
    others = sum(device.body != device.gate for device in pfets)
    assert f"{tied} DTMOS islands, {others} other islands, substrate ring closed" in output.out


def test_wells_check_pairs_bulk_driven_units_in_either_order(tmp_path, kit, design, capsys):
    # pbw drawn before pbz: both have gate vg and source bt, and only their wells tell them apart
    def swapped(devices):
        first = [device for device in devices if device.name.startswith("pbz")]
        second = [device for device in devices if device.name.startswith("pbw")]
        rest = [device for device in devices if device not in first and device not in second]
        index = devices.index(first[0])
        return tuple(rest[:index] + second + first + rest[index:])

    status, output = wells(tmp_path, kit, design, Edited(design, swapped), capsys)
    assert status == 0, output.err


def test_wells_check_finds_a_bulk_well_on_the_wrong_net(tmp_path, kit, design, capsys, monkeypatch):
    # pbz's wells on w run z's old place beside w, which the layout would refuse before the wells check sees it
    monkeypatch.setattr("necova.vdba_layout.check_beside_w", lambda placement: None)

    def misplaced(devices):
        return tuple(replace(device, body="w") if device.name.startswith("pbz") else device for device in devices)

    status, output = wells(tmp_path, kit, design, Edited(design, misplaced), capsys)
    assert status == 1
    assert "has its n-tap on w, and the netlist puts its body on z" in output.err


def test_a_trunk_pitch_below_the_metal_3_spacing_is_refused(kit, design, monkeypatch):
    trunk = kit.rule("via2.1a") + 2 * kit.rule("m3.4")
    monkeypatch.setattr("necova.vdba_layout.TRUNK_PITCH", trunk + kit.rule("m3.2") - 5)
    with pytest.raises(LayoutError, match="breaks m3.2 or m2.2"):
        vdba_placement(kit, design)
    monkeypatch.setattr("necova.vdba_layout.TRUNK_PITCH", trunk + kit.rule("m3.2"))
    vdba_placement(kit, design)
