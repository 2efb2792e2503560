from dataclasses import replace

import pytest

from necova.circuit import Device
from necova.kits import load
from necova.layout.fingers import fingers
from necova.layout.placement import LayoutError

KIT = load("sky130")
DTMOS = Device("mp1", "pfet", 2.0, 0.5, "out", "in", "vdd", "in")
BULK = Device("mp2", "pfet", 2.0, 0.5, "out", "in", "vdd", "bias")
NFET = Device("mn1", "nfet", 2.0, 0.5, "out", "in", "vss", "vss")


def boxes(block, layer):
    return [shape.box for shape in block.shapes if shape.layer == layer]


def inside(inner, outer):
    return (outer.left <= inner.left and outer.bottom <= inner.bottom
            and inner.right <= outer.right and inner.top <= outer.top)


def crosses(gate, diffusion):
    return (gate.bottom < diffusion.bottom and diffusion.top < gate.top
            and diffusion.left < gate.left and gate.right < diffusion.right)


# sources, drains and gates

@pytest.mark.parametrize("device", [DTMOS, BULK, NFET], ids=lambda device: device.name)
@pytest.mark.parametrize("count, nets", [(1, ["vdd", "out"]), (2, ["vdd", "out", "vdd"]),
                                         (3, ["vdd", "out", "vdd", "out"]),
                                         (4, ["vdd", "out", "vdd", "out", "vdd"])])
def test_strips_alternate_from_a_source_at_the_left(device, count, nets):
    if device.role == "nfet":
        nets = ["vss" if net == "vdd" else net for net in nets]
    block = fingers(KIT, device, count)
    assert [net for net, strip in block.down] == nets
    assert len(block.down) == count + 1

    [diffusion] = boxes(block, "diff")
    assert sum(crosses(gate, diffusion) for gate in boxes(block, "poly")) == count


def test_diffusion_length():
    # 3 gates of 0.5 um and 4 contact columns of 140 + 170 + 140 nm
    [diffusion] = boxes(fingers(KIT, DTMOS, 3), "diff")
    assert diffusion.width == 3 * 500 + 4 * 450 == 3300
    assert diffusion.height == 2000


# wells and bodies

def test_dtmos_pfet_leads_only_the_gate_up():
    block = fingers(KIT, DTMOS, 2)
    assert [net for net, pad in block.up] == ["in"]

    [well] = boxes(block, "nwell")
    [diffusion] = boxes(block, "diff")
    [tap] = boxes(block, "tap")
    assert inside(diffusion, well) and inside(tap, well)


def test_bulk_driven_pfet_leads_the_body_up_first():
    block = fingers(KIT, BULK, 2)
    assert [net for net, pad in block.up] == ["bias", "in"]

    body_pad = block.up[0][1]
    first_source = block.down[0][1]
    assert first_source.left - body_pad.right >= KIT.rule("m1.2")


def test_nfet_has_no_well():
    block = fingers(KIT, NFET, 2)
    assert boxes(block, "nwell") == []
    assert [net for net, pad in block.up] == ["in"]


# refusals

@pytest.mark.parametrize("count", [0, 1.5, True])
def test_refuses_a_count_that_is_not_a_whole_number(count):
    with pytest.raises(LayoutError, match="whole number of at least 1"):
        fingers(KIT, DTMOS, count)


@pytest.mark.parametrize("device, message", [
    (replace(NFET, body="vdd"), "substrate tap is tied to its source"),
    (replace(DTMOS, body="vdd"), "well is on its source or drain"),
    (replace(DTMOS, role="resistor"), "is a resistor, which has no finger layout"),
    (replace(DTMOS, width_um=0.41), "W = 0.41 um is outside"),
    (replace(DTMOS, length_um=0.352), "L = 0.352 um of mp1 must lie on the 5 nm grid"),
    (replace(DTMOS, length_um=0.345), "L = 0.345 um is outside"),
], ids=["nfet body", "pfet body on source", "resistor", "narrow", "off grid", "short"])
def test_refuses_a_device_it_cannot_draw(device, message):
    with pytest.raises(LayoutError, match=message):
        fingers(KIT, device, 2)


def test_minimum_length_is_drawn():
    block = fingers(KIT, replace(DTMOS, length_um=0.35), 2)
    [diffusion] = boxes(block, "diff")
    assert diffusion.width == 2 * 350 + 3 * 450


# moving

@pytest.mark.parametrize("device", [DTMOS, BULK, NFET], ids=lambda device: device.name)
def test_moved_moves_every_box(device):
    block = fingers(KIT, device, 3)
    moved = block.moved(1000, -2000)
    assert moved.outline == block.outline.moved(1000, -2000)
    assert [shape.box for shape in moved.shapes] == [shape.box.moved(1000, -2000) for shape in block.shapes]
    assert [shape.layer for shape in moved.shapes] == [shape.layer for shape in block.shapes]
    assert moved.up == tuple((net, pad.moved(1000, -2000)) for net, pad in block.up)
    assert moved.down == tuple((net, strip.moved(1000, -2000)) for net, strip in block.down)
