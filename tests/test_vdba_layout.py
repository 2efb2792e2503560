from dataclasses import fields, replace
from pathlib import Path

import pytest

from necova.cli import main
from necova.kits import load
from necova.layout.placement import LayoutError
from necova.vdba import Vdba, read_record
from necova.vdba_layout import PAIR_DEVICES, ROW_WIDTH, build_row, grouped, row_nets, unit_for, vdba_placement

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


def test_rows_stay_within_their_width(kit, design):
    others = [device for device in design.devices() if not PAIR_DEVICES.fullmatch(device.name)]
    rows = grouped(kit, others)
    assert sum(len(members) for members in rows) == len(others)
    for members in rows:
        width = sum(unit.outline.width for _, unit in members)
        assert width <= ROW_WIDTH or len(members) == 1


def test_gates_up_sources_drains_and_wells_down(kit, design):
    devices = [device for device in design.devices() if device.name.startswith(("pbz", "pbt", "nbm"))]
    row = build_row(kit, [(device, unit_for(kit, device)) for device in devices], 0)
    above = {net for side, net in row.buses if side == "above"}
    below = {net for side, net in row.buses if side == "below"}
    assert above == {device.gate for device in devices}
    assert below == ({device.source for device in devices} | {device.drain for device in devices}
                     | {"z", "vss"})
    assert max(box.top for box in row.buses.values()) == 0
    for device, unit in row.members:
        assert max(box.top for (side, _), box in row.buses.items() if side == "below") < unit.outline.bottom
        assert min(box.bottom for (side, _), box in row.buses.items() if side == "above") > unit.outline.top


def test_row_nets_keep_first_use_order(kit, design):
    devices = [device for device in design.devices() if device.name in ("nla1", "nza1", "pmd")]
    above, below = row_nets([(device, unit_for(kit, device)) for device in devices])
    assert above == ["da", "pm"]
    assert below == ["vss", "da", "z", "vdd", "pm"]


def test_every_port_pinned_once_on_metal_1(kit, design):
    placement = vdba_placement(kit, design)
    assert sorted(pin.net for pin in placement.pins) == sorted(PORTS)
    assert {pin.layer for pin in placement.pins} == {"met1"}
    extent = placement.extent
    assert (extent.left, extent.bottom) == (0, 0)


def test_a_port_that_no_device_reaches_is_refused(kit, design):
    def without_vcm(devices):
        return tuple(replace(device, **{terminal: "vcm2" for terminal in ("drain", "gate", "source", "body")
                                        if getattr(device, terminal) == "vcm"}) for device in devices)

    with pytest.raises(LayoutError, match="port vcm"):
        vdba_placement(kit, Edited(design, without_vcm))


def test_a_device_in_no_row_group_is_refused(kit, design):
    def renamed(devices):
        return tuple(replace(device, name="nextra") if device.name == "ncl" else device for device in devices)

    with pytest.raises(LayoutError, match="nextra belongs to no row group"):
        vdba_placement(kit, Edited(design, renamed))


def test_buses_start_at_their_leftmost_connection(kit, design):
    devices = [device for device in design.devices() if device.name in ("nbm1", "nb11", "nbw1")]
    row = build_row(kit, [(device, unit_for(kit, device)) for device in devices], 0)
    left = {device.name: unit.outline.left for device, unit in row.members}
    # bm is a gate of nbm1 and nb11, b1 only of nbw1, the last of the three
    assert row.buses[("above", "bm")].left < left["nb11"]
    assert row.buses[("above", "b1")].left > left["nbw1"]
    assert len({box.right for box in row.buses.values()}) == 1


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
    pfets = [device for device in design.devices() if device.role == "pfet"]
    tied = sum(device.body == device.gate for device in pfets)
    assert f"{tied} DTMOS islands, {len(pfets) - tied} other islands, substrate ring closed" in output.out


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


def test_wells_check_finds_a_bulk_well_on_the_wrong_net(tmp_path, kit, design, capsys):
    def misplaced(devices):
        return tuple(replace(device, body="w") if device.name == "pbz1" else device for device in devices)

    status, output = wells(tmp_path, kit, design, Edited(design, misplaced), capsys)
    assert status == 1
    assert "has its n-tap on w, and the netlist puts its body on z" in output.err
