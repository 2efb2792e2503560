import dataclasses
import random

import pytest

from necova.cli import build, main
from necova.dtpair import Dtpair
from necova.kits import KitError, load
from necova.layout.dtmos import dtmos_unit
from necova.layout.placement import Box, Placement
from necova.layout.ring import substrate_ring
from necova.wells import Instance, WellsError, check

KIT = load("sky130")
MODEL = KIT.device("pfet").model


def within(box, outer):
    return outer.left <= box.left and box.right <= outer.right and outer.bottom <= box.bottom and box.top <= outer.top


def wells(placement):
    return sorted((shape.box for shape in placement.shapes if shape.layer == "nwell"), key=lambda box: box.left)


def drawn(tmp_path, change=None):
    """A built dtpair, its GDS redrawn after change edits the placement."""
    folder = build("sky130", tmp_path)
    if change:
        placement = Dtpair().placement(KIT)
        change(placement)
        placement.gds(KIT, folder / "dtpair.gds")
    return folder


def run(tmp_path, capsys, *words):
    status = main(["check", "wells", "sky130", "--out", str(tmp_path), *(words or ("--cell", "dtpair"))])
    output = capsys.readouterr()
    return status, output.out, output.err


def unit_tap(placement, index):
    well = wells(placement)[index]
    return next(shape for shape in placement.shapes if shape.layer == "tap" and within(shape.box, well))


# drawn as built

def test_built_dtpair_passes(tmp_path, capsys):
    drawn(tmp_path)
    status, out, err = run(tmp_path, capsys)
    assert (status, err) == (0, "")
    assert out == "necova: dtpair: 6 DTMOS islands, 0 other islands, substrate ring closed\n"


def test_bulk_driven_unit_passes_as_other(tmp_path, capsys):
    # a1's tap leaves its gate for a labelled net z, and the netlist puts a1's body on z
    def retie(placement):
        strap = cut_gate_from_tap(placement, 1)
        contact = Box(strap.left + 100, strap.bottom + 50, strap.left + 270, strap.bottom + 220)
        placement.add("mcon", contact)
        placement.add("met1", contact.grown(60), "z")
        placement.pin("z", "met1", contact.grown(60))

    folder = drawn(tmp_path, retie)
    netlist = folder / "dtpair.spice"
    netlist.write_text(netlist.read_text().replace("xa1 da p tail p", "xa1 da p tail z"))
    status, out, err = run(tmp_path, capsys)
    assert (status, err) == (0, "")
    assert "5 DTMOS islands, 1 other island," in out


def test_dtmos_well_where_netlist_wants_other_fails(tmp_path, capsys):
    folder = drawn(tmp_path)
    netlist = folder / "dtpair.spice"
    netlist.write_text(netlist.read_text().replace("xa1 da p tail p", "xa1 da p tail z"))
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "a1 at (7.425, 5.735) um has its n-tap on its gate p, and the netlist puts its body on z" in err
    assert "6 n-well islands tied to the gates of their pfets against 5 DTMOS units in the netlist" in err
    assert "0 other n-well islands against 1 other device in the netlist" in err


def test_undrawn_netlist_pfet_fails(tmp_path, capsys):
    folder = drawn(tmp_path)
    netlist = folder / "dtpair.spice"
    text = netlist.read_text()
    netlist.write_text(text.replace(".ends", "xa3 da p tail p sky130_fd_pr__pfet_01v8_lvt w=5 l=2\n.ends"))
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "a3 (gate p, drain da, source tail) is not drawn" in err


# faults drawn into the pair

def test_two_units_in_one_island_fail(tmp_path, capsys):
    def join(placement):
        first, second = wells(placement)[1:3]
        placement.add("nwell", Box(first.right, first.bottom, second.left, first.top))

    drawn(tmp_path, join)
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert ("holds 2 pfets, and an input pair unit must have an island of its own: a1 at (7.425, 5.735) um, "
            "b1 at (12.085, 5.735) um") in err
    assert "are on one net" in err


@pytest.mark.parametrize("index, name, other", [(1, "a1", "a2"), (4, "a2", "a1")])
def test_well_without_tap_fails(tmp_path, capsys, index, name, other):
    def untap(placement):
        tap = unit_tap(placement, index)
        doomed = [tap] + [shape for shape in placement.shapes if shape.layer in ("licon", "nsdm")
                          and (within(shape.box, tap.box) or within(tap.box, shape.box))]
        placement.shapes = [shape for shape in placement.shapes if shape not in doomed]

    drawn(tmp_path, untap)
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert f"has no n-tap for {name} at" in err
    assert f"for {other} at" not in err


def cut_gate_from_tap(placement, index):
    """Splits the li that joins the gate contact and the n-tap of a unit between its mcon and the tap licon,
    and returns the part on the tap."""
    tap = unit_tap(placement, index).box
    strap = next(shape for shape in placement.shapes if shape.layer == "li" and shape.box.bottom < tap.bottom
                 and shape.box.left >= tap.left and shape.box.right <= tap.right and shape.box.top > tap.bottom)
    box = strap.box
    inside = [shape.box for shape in placement.shapes if within(shape.box, box)]
    low = max(item.top for item in inside if item.top < tap.bottom and item.bottom > box.bottom)
    high = min(item.bottom for item in inside if item.bottom > tap.bottom)
    placement.shapes.remove(strap)
    placement.add("li", Box(box.left, box.bottom, box.right, low + 5))
    placement.add("li", Box(box.left, high - 5, box.right, box.top))
    return placement.shapes[-1].box


def test_tap_on_the_wrong_net_fails(tmp_path, capsys):
    drawn(tmp_path, lambda placement: cut_gate_from_tap(placement, 1))
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "a1 at (7.425, 5.735) um has its n-tap on an unlabelled net, not on its gate p" in err


def ring_side(placement, side):
    inner = wells(placement)
    taps = [shape for shape in placement.shapes if shape.layer == "tap"
            and not any(within(shape.box, well) for well in inner)]
    upright = sorted((shape for shape in taps if shape.box.height > shape.box.width), key=lambda shape: shape.box.left)
    return upright[0] if side == "left" else upright[-1]


@pytest.mark.parametrize("side", ["left", "right"])
def test_ring_with_one_grid_step_gap_fails(tmp_path, capsys, side):
    def open_ring(placement):
        band = ring_side(placement, side)
        box = band.box
        middle = (box.bottom + box.top) // 2 // 5 * 5
        placement.shapes.remove(band)
        placement.add("tap", Box(box.left, box.bottom, box.right, middle))
        placement.add("tap", Box(box.left, middle + KIT.grid_nm, box.right, box.top))
        open_ring.gap = Box(box.left, middle, box.right, middle + KIT.grid_nm)

    drawn(tmp_path, open_ring)
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    gap = open_ring.gap
    assert (f"ring around the input pair is open from ({gap.left / 1000:.3f}, {gap.bottom / 1000:.3f}) to "
            f"({gap.right / 1000:.3f}, {gap.top / 1000:.3f}) um") in err


def test_ring_without_a_side_fails(tmp_path, capsys):
    drawn(tmp_path, lambda placement: placement.shapes.remove(ring_side(placement, "right")))
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "no closed p+ tap ring encloses the input pair a1 at (7.425, 5.735) um, b1 at" in err


# units that share a well

def packed(tmp_path, groups, lines):
    """A cell of DTMOS units in a p+ ring, each group of (gate, drain) nets drawn as units whose wells abut, and
    its netlist from the instance lines."""
    unit = dtmos_unit(KIT, 2.0, 0.5)
    placement = Placement("packed")
    x = 0
    for group in groups:
        for gate, drain in group:
            drawn = unit.moved(x, 0)
            placement.extend(drawn.shapes)
            for net, box in ((gate, drawn.gate_pad), (drain, drawn.drain_strip), ("s", drawn.source_strip)):
                placement.add("met1", box, net)
                placement.pin(net, "met1", box)
            x += unit.well.width
        x += KIT.rule("nwell.2a") + 130
    shapes, _ = substrate_ring(KIT, placement.extent.grown(600), "vss")
    placement.extend(shapes)

    folder = tmp_path / "sky130"
    folder.mkdir()
    placement.gds(KIT, folder / "packed.gds")
    body = "".join(f"{line} {MODEL} w=2 l=0.5\n" for line in lines)
    (folder / "packed.spice").write_text(f".subckt packed p g da db vss\n{body}.ends packed\n")


def test_device_is_the_name_without_its_unit_number():
    names = {"ptail10": "ptail", "a1": "a", "dummy_left": "dummy_left", "7": "7"}
    for name, device in names.items():
        assert Instance(name, "d", "g", "s", "g").device == device


@pytest.mark.parametrize("units", [("xq1", "xq2"), ("xq2", "xq1")])
def test_units_of_one_device_share_a_well(tmp_path, capsys, units):
    # units of one device share every net, and pieces that carry one label are one net here
    packed(tmp_path, [[("p", "dp")], [("g", "da"), ("g", "da")]],
           ["xa1 dp p s p"] + [f"{unit} da g s g" for unit in units])
    status, out, err = run(tmp_path, capsys, "--cell", "packed")
    assert (status, err) == (0, "")
    assert out == "necova: packed: 2 DTMOS islands, 0 other islands, substrate ring closed\n"


@pytest.mark.parametrize("drains, left, right", [(("da", "db"), "q1", "r1"), (("db", "da"), "r1", "q1")])
def test_units_of_two_devices_in_one_well_fail(tmp_path, capsys, drains, left, right):
    packed(tmp_path, [[("p", "dp")], [("g", drain) for drain in drains]],
           ["xa1 dp p s p", "xq1 da g s g", "xr1 db g s g"])
    status, _, err = run(tmp_path, capsys, "--cell", "packed")
    assert status == 1
    assert (f"the n-well island at (4.740, 1.605) um holds units of the devices q and r: {left} at (3.860, 1.000) "
            f"um, {right} at (5.620, 1.000) um") in err
    assert "2 n-well islands tied to the gates of their pfets against 3 DTMOS devices in the netlist" in err


def test_input_pair_units_in_one_well_fail(tmp_path, capsys):
    packed(tmp_path, [[("p", "da"), ("p", "db")]], ["xa1 da p s p", "xa2 db p s p"])
    status, _, err = run(tmp_path, capsys, "--cell", "packed")
    assert status == 1
    assert ("the n-well island at (1.580, 1.605) um holds 2 pfets, and an input pair unit must have an island of "
            "its own: a1 at (0.700, 1.000) um, a2 at (2.460, 1.000) um") in err
    assert "units of the devices" not in err


@pytest.mark.parametrize("drains, lacking", [(("da", "db"), "(5.620, 1.000)"), (("db", "da"), "(3.860, 1.000)")])
def test_shared_well_with_a_pfet_the_netlist_lacks_fails(tmp_path, capsys, drains, lacking):
    packed(tmp_path, [[("p", "dp")], [("g", drain) for drain in drains]], ["xa1 dp p s p", "xq1 da g s g"])
    status, _, err = run(tmp_path, capsys, "--cell", "packed")
    assert status == 1
    assert (f"the n-well island at (4.740, 1.605) um holds 2 pfets, and their device cannot be told because a pfet "
            f"at {lacking} um is not in the netlist") in err


# inputs that stop the check

def test_missing_gds_fails(tmp_path, capsys):
    (drawn(tmp_path) / "dtpair.gds").unlink()
    status, _, err = run(tmp_path, capsys)
    assert status == 2
    assert "dtpair.gds not found" in err


@pytest.mark.parametrize("garble", [lambda data: random.Random(7).randbytes(4096), lambda data: data[:len(data) // 2]])
def test_garbled_gds_fails(tmp_path, capsys, garble):
    layout = drawn(tmp_path) / "dtpair.gds"
    layout.write_bytes(garble(layout.read_bytes()))
    status, _, err = run(tmp_path, capsys)
    assert status == 2
    assert "cannot read layout" in err


def test_missing_netlist_fails(tmp_path, capsys):
    (drawn(tmp_path) / "dtpair.spice").unlink()
    status, _, err = run(tmp_path, capsys)
    assert status == 2
    assert "dtpair.spice not found" in err


@pytest.mark.parametrize("line", ["m1 da p tail p pmos", "xa9 da p", "xa9 da p tail sky130_fd_pr__pfet_01v8_lvt",
                                  "xa9 da p tail p nosuchmodel w=5", ".include extra.spice"])
def test_unreadable_netlist_line_fails(tmp_path, capsys, line):
    netlist = drawn(tmp_path) / "dtpair.spice"
    netlist.write_text(netlist.read_text().replace(".ends", f"{line}\n.ends"))
    status, _, err = run(tmp_path, capsys)
    assert status == 2
    assert "dtpair.spice:9:" in err


def test_cell_missing_from_gds_fails(tmp_path, capsys):
    folder = drawn(tmp_path)
    (folder / "other.spice").write_text((folder / "dtpair.spice").read_text().replace("dtpair", "other"))
    (folder / "other.gds").write_bytes((folder / "dtpair.gds").read_bytes())
    status, _, err = run(tmp_path, capsys, "--cell", "other")
    assert status == 2
    assert "holds no cell other; it holds dtpair" in err


def test_no_input_pair_fails(tmp_path):
    def unlabel(placement):
        placement.pins = [pin for pin in placement.pins if pin.net not in ("p", "n")]

    drawn(tmp_path, unlabel)
    with pytest.raises(WellsError, match="no label p or n on metal"):
        check(KIT, tmp_path)


def test_layer_the_kit_does_not_name_fails(tmp_path):
    drawn(tmp_path)
    kit = dataclasses.replace(KIT, layers={name: value for name, value in KIT.layers.items() if name != "nsdm"})
    with pytest.raises(KitError, match="no layer named nsdm"):
        check(kit, tmp_path)


def test_sg13g2_without_a_build_fails(tmp_path, capsys):
    assert main(["check", "wells", "sg13g2", "--out", str(tmp_path)]) == 2
    assert "netlist" in capsys.readouterr().err


def test_a_kit_without_a_recipe_fails(tmp_path):
    with pytest.raises(WellsError, match="cannot read the layers of nokit"):
        check(dataclasses.replace(load("sky130"), name="nokit"), tmp_path)


def test_unknown_kit_fails(tmp_path, capsys):
    assert main(["check", "wells", "nokit", "--out", str(tmp_path)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
