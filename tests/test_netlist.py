import os
import re
from pathlib import Path

import pytest

from necova.cli import main
from necova.junction import forward_current
from necova.kits import load
from necova.spice import run_ngspice
from necova.vdba import read_record
from single_device import printed

ROOT = Path(__file__).resolve().parent.parent
KITS = ("sky130", "sg13g2")


def record_path(kit_name):
    return ROOT / "designs" / f"vdba_{kit_name}.toml"


def written(kit_name, folder, capsys):
    assert main(["netlist", kit_name, "--record", str(record_path(kit_name)), "--out", str(folder)]) == 0
    capsys.readouterr()
    return (folder / kit_name / "vdba.spice").read_text()


def instances(text):
    """Instance lines by name, as (nets, model, parameters); any line that is not read fails."""
    found = {}
    lines = text.splitlines()
    assert lines[0].startswith("* vdba, written by necova netlist")
    assert lines[1] == ".subckt vdba vdd vss ibias p n z w vcm"
    assert lines[-1] == ".ends vdba"
    for line in lines[2:-1]:
        words = line.split()
        assert words and words[0].startswith("x"), f"unexpected line '{line}'"
        assert words[0] not in found, f"{words[0]} is given twice"
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        found[words[0]] = (tuple(positional[:-1]), positional[-1], {name: float(value) for name, value in
                                                                    parameters.items()})
    return found


# netlist

@pytest.mark.parametrize("kit_name", KITS)
def test_every_device_once(kit_name, tmp_path, capsys):
    kit, design = load(kit_name), read_record(record_path(kit_name))
    found = instances(written(kit_name, tmp_path, capsys))
    expected = {f"x{device.name}": device for device in design.devices()}
    assert set(found) - {"xcm"} == set(expected)
    for name, device in expected.items():
        nets, model, parameters = found[name]
        assert nets == device.terminals
        assert model == kit.device(device.role).model


@pytest.mark.parametrize("kit_name", KITS)
def test_miller_capacitor_is_mim(kit_name, tmp_path, capsys):
    kit, design = load(kit_name), read_record(record_path(kit_name))
    text = written(kit_name, tmp_path, capsys)
    assert not [line for line in text.splitlines() if line.lower().startswith("c")]
    nets, model, parameters = instances(text)["xcm"]
    assert (nets, model) == (("b1", "w"), kit.mim_model)
    expected = dict(word.split("=") for word in kit.mim_parameters(design.miller_pf).split())
    assert parameters == {name: float(value) for name, value in expected.items()}


def test_sky130_mim_by_hand(tmp_path, capsys):
    # 2 fF/um2 and 0.15 fF/um of edge, read from two AC runs of the model at 14.14 and 28.28 um sides
    design = read_record(record_path("sky130"))
    parameters = instances(written("sky130", tmp_path, capsys))["xcm"][2]
    side_w, side_l = parameters["w"], parameters["l"]
    by_hand = (2 * side_w * side_l + 0.15 * 2 * (side_w + side_l)) / 1000
    assert by_hand == pytest.approx(design.miller_pf, rel=0.01)


def test_sky130_mim_against_ngspice(tmp_path, capsys):
    kit, design = load("sky130"), read_record(record_path("sky130"))
    line = next(line for line in written("sky130", tmp_path, capsys).splitlines() if line.startswith("xcm"))
    words = line.split()
    deck = "\n".join([
        "miller capacitor alone",
        f'.lib "{os.environ["PDK_ROOT"]}/{kit.simulation.library}" {kit.simulation.section("tt")}',
        ".options num_threads=1",
        " ".join(["xcm", "top", "0", *words[3:]]),
        "vtop top 0 0 ac 1",
        ".control", "ac lin 1 1k 1k", "let capacitance_pf = mag(i(vtop)) / (2 * pi * 1000) * 1e12",
        "print capacitance_pf", ".endc", ".end", ""])
    measured = printed(run_ngspice(kit, deck, tmp_path), "capacitance_pf")
    assert measured == pytest.approx(design.miller_pf, rel=0.01)


@pytest.mark.parametrize("kit_name", KITS)
def test_no_multiplier(kit_name, tmp_path, capsys):
    text = written(kit_name, tmp_path, capsys)
    assert not [line for line in text.splitlines() if re.search(r"(^|\s)m\s*=", line, re.IGNORECASE)]


def test_sky130_pfets_carry_junctions(tmp_path, capsys):
    found = instances(written("sky130", tmp_path, capsys))
    pfets = {name: item[2] for name, item in found.items() if item[1] == "sky130_fd_pr__pfet_01v8_lvt"}
    assert pfets
    for name, parameters in pfets.items():
        for word in ("as", "ad", "ps", "pd"):
            assert parameters.get(word, 0) > 0, f"{name} has no {word}"


def test_sg13g2_sizes_in_metres(tmp_path, capsys):
    found = instances(written("sg13g2", tmp_path, capsys))
    transistors = {name: item[2] for name, item in found.items() if name != "xcm"}
    assert transistors
    for name, parameters in transistors.items():
        assert 0 < parameters["w"] < 1e-3 and 0 < parameters["l"] < 1e-3, name
        assert "as" not in parameters and "ad" not in parameters, name


# bad input

def test_unknown_kit_writes_nothing(tmp_path, capsys):
    assert main(["netlist", "nokit", "--out", str(tmp_path / "out")]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_missing_record_writes_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert main(["netlist", "sky130"]) == 2
    assert "designs/vdba_sky130.toml" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# pair junction against the equation layer

def test_pair_gate_current_matches_junction(tmp_path):
    kit, design = load("sky130"), read_record(record_path("sky130"))
    netlist = tmp_path / "vdba.spice"
    netlist.write_text(design.netlist(kit, record_path("sky130")))

    # p and n follow vcm through controlled sources, so vp and vn carry only the inputs' own currents
    deck = "\n".join([
        "vdba pair gate current",
        f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" sf',
        ".temp 85",
        ".options num_threads=1",
        f'.include "{netlist}"',
        "vsup vdd 0 0.5",
        "ib 0 ibias 10n",
        "vz z 0 0.25",
        "ep p pm vcm 0 1",
        "vp pm 0 0",
        "en n nm vcm 0 1",
        "vn nm 0 0",
        "xdut vdd 0 ibias p n z w vcm vdba",
        ".control", "op", "print v(xdut.tail) v(p) i(vp)", ".endc", ".end", ""])
    text = run_ngspice(kit, deck, tmp_path)
    vsg = printed(text, "v(xdut.tail)") - printed(text, "v(p)")
    measured = printed(text, "i(vp)")

    assert measured > 1e-12
    predicted = forward_current(kit, "pfet", "sf", design.pair.width_um, design.pair.length_um, vsg, 85)
    assert measured / design.pair.units == pytest.approx(predicted, rel=0.30)
