import re

import klayout.db as db
import pytest

from necova.cli import main
from necova.dtpair import Dtpair
from necova.kits import KitError, load
from necova.layout.placement import LayoutError
from necova.circuit import CircuitError

PFET = "sky130_fd_pr__pfet_01v8_lvt"


def instances(netlist):
    """(name, nets, model, parameters) of every instance line."""
    found = []
    for line in netlist.splitlines():
        if line.lower().startswith("x"):
            words = line.split()
            parameters = [word for word in words[1:] if "=" in word]
            nodes = [word for word in words[1:] if "=" not in word]
            found.append((words[0], nodes[:-1], nodes[-1], parameters))
    return found


def test_six_lvt_pfets(built):
    found = instances((built / "dtpair.spice").read_text())
    assert len(found) == 6
    assert {model for _, _, model, _ in found} == {PFET}


def test_each_body_is_its_gate(built):
    for name, (drain, gate, source, body), _, _ in instances((built / "dtpair.spice").read_text()):
        assert body == gate, name


def test_units_in_abba_order_between_dummies(built):
    found = instances((built / "dtpair.spice").read_text())
    gates = [nets[1] for _, nets, _, _ in found]
    assert gates == ["vdd", "p", "n", "n", "p", "vdd"]
    for name, nets, _, _ in (found[0], found[-1]):
        assert nets == ["vdd"] * 4, name


def test_no_multiplier_on_own_subcircuits(built):
    text = (built / "dtpair.spice").read_text()
    own = set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))
    for name, _, model, parameters in instances(text):
        if model in own:
            assert not any(word.lower().startswith("m=") for word in parameters), name


def test_one_well_for_each_unit(built):
    layout = db.Layout()
    layout.read(str(built / "dtpair.gds"))
    top = layout.top_cell()
    wells = db.Region(top.begin_shapes_rec(layout.layer(64, 20))).merged()
    assert wells.count() == 6


def test_ring_is_closed(built):
    layout = db.Layout()
    layout.read(str(built / "dtpair.gds"))
    top = layout.top_cell()
    taps = db.Region(top.begin_shapes_rec(layout.layer(65, 44))).merged()
    rings = [polygon for polygon in taps.each() if polygon.holes() == 1]
    assert len(rings) == 1
    wells = db.Region(top.begin_shapes_rec(layout.layer(64, 20)))
    inside = db.Region(db.Polygon(list(rings[0].each_point_hole(0))))
    assert (wells - inside).is_empty()


def test_lef_pins_are_the_ports(built):
    text = (built / "dtpair.lef").read_text()
    assert re.findall(r"^  PIN (\S+)", text, re.M) == ["tail", "da", "db", "p", "n", "vdd", "vss"]


def test_unknown_kit_writes_nothing(tmp_path, capsys):
    assert main(["build", "nokit", "--out", str(tmp_path)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("width, length", [(0.415, 2.0), (5.0, 0.345)])
def test_below_kit_minimum_writes_nothing(tmp_path, capsys, width, length):
    arguments = ["build", "sky130", "--out", str(tmp_path), "--width", str(width), "--length", str(length)]
    assert main(arguments) == 2
    assert "outside sky130_fd_pr__pfet_01v8_lvt" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_kit_minimum_is_drawn(tmp_path):
    assert main(["build", "sky130", "--out", str(tmp_path), "--width", "0.42", "--length", "0.35"]) == 0
    assert "w=0.42 l=0.35" in (tmp_path / "sky130" / "dtpair.spice").read_text()


def test_off_grid_width_fails(tmp_path):
    assert main(["build", "sky130", "--out", str(tmp_path), "--width", "5.002"]) == 2
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("units", [0, -1, 2.0, "2"])
def test_unit_count_must_be_whole(units):
    with pytest.raises(LayoutError, match="units must be a whole number"):
        Dtpair(units=units)


@pytest.mark.parametrize("units", [2, 4, 6, 8])
def test_unit_counts_keep_centroid(units):
    pair = Dtpair(units=units)
    assert pair.order.count("A") == pair.order.count("B") == units
    centre_a, centre_b = pair.centroids()
    assert centre_a == centre_b == (2 * units - 1) / 2
    assert len(pair.circuit().devices) == 2 * units + 2


@pytest.mark.parametrize("units", [1, 3, 5])
def test_odd_unit_counts_are_refused(units):
    with pytest.raises(LayoutError, match="no common-centroid order"):
        Dtpair(units=units)


def test_odd_unit_count_writes_nothing(tmp_path, capsys):
    assert main(["build", "sky130", "--out", str(tmp_path), "--units", "3"]) == 2
    assert "no common-centroid order" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_centroid_check_sees_an_offset_row():
    # AB and ABBAAB, the orders that odd counts used to get, are off centre by one pitch and by one third
    class Skewed(Dtpair):
        def __post_init__(self):
            pass

        @property
        def order(self):
            return {1: "AB", 3: "ABBAAB"}[self.units]

    assert Skewed(units=1).centroids() == (0.0, 1.0)
    centre_a, centre_b = Skewed(units=3).centroids()
    assert centre_b - centre_a == pytest.approx(1 / 3)


def test_kit_lookups_name_what_is_missing():
    kit = load("sky130")
    with pytest.raises(KitError, match="no rule named nwell.9z"):
        kit.rule("nwell.9z")
    with pytest.raises(KitError, match="no device for the role resistor"):
        kit.device("resistor")


def test_circuit_refuses_twice_used_names():
    from necova.circuit import Circuit, Device, Port
    device = Device("a1", "pfet", 5, 2, "d", "g", "s", "g")
    with pytest.raises(CircuitError, match="device names used twice: a1"):
        Circuit("twice", (Port("d", "output"),), (device, device))


def test_every_instance_gives_its_junctions(built):
    for name, _, _, parameters in instances((built / "dtpair.spice").read_text()):
        given = dict(word.split("=") for word in parameters)
        width = float(given["w"])
        assert float(given["as"]) == pytest.approx(width * 0.29), name
        assert float(given["ad"]) == pytest.approx(width * 0.29), name
        assert float(given["ps"]) == pytest.approx(2 * (width + 0.29)), name
        assert float(given["pd"]) == pytest.approx(2 * (width + 0.29)), name


def test_sg13g2_instances_take_metres_and_leave_junctions_to_the_kit():
    assert load("sg13g2").instance_parameters(2.0, 0.5) == "w=2e-06 l=5e-07"
