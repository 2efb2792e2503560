"""The follower schematic that places views/vdba.sym, netlisted by xschem, against the follower bench."""
import csv
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from necova.kits import load
from necova.spice import NgspiceError, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CORNER = "typ_27c_0v50"
PROCESS, TEMPERATURE, VDD = "tt", 27, 0.5
TOLERANCE = 0.005
PINS = ["vdd", "vss", "ibias", "p", "n", "z", "w", "vcm"]
# libraries beyond the kit's transistor models that the block's netlist needs: SG13G2's MIM capacitor
OTHER_LIBRARIES = {"sky130": [], "sg13g2": [("ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib", "cap_typ")]}
DIRECTIONS = {"vdd": "inout", "vss": "inout", "ibias": "in", "p": "in", "n": "in", "z": "out", "w": "out",
              "vcm": "out"}


def symbol_pins(text):
    """The symbol's pins as (name, direction) in the order of its file, which is xschem's pin order."""
    return re.findall(r"^B 5 [^{]*\{name=(\S+) dir=(\S+)\}", text, flags=re.MULTILINE)


def subcircuit_pins(text):
    found = re.search(r"^\.subckt vdba (.*)$", text, flags=re.MULTILINE | re.IGNORECASE)
    if not found:
        raise AssertionError("no .subckt vdba line")
    return found.group(1).split()


def xschem_netlist(tree, folder):
    """The follower schematic of tree, netlisted by xschem in batch mode into folder."""
    if shutil.which("xschem") is None:
        raise AssertionError("xschem is not on the path")
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["xschem", "--rcfile", str(tree / "benches/xschem/xschemrc"), "-q", "-x", "-n", "-s",
                             "-o", str(folder), "-N", "follower.spice", str(tree / "benches/xschem/follower.sch")],
                            capture_output=True, text=True, env=dict(os.environ, HOME=str(folder)), timeout=120)
    netlist = folder / "follower.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise AssertionError(f"xschem failed ({result.returncode}): {result.stderr.strip()}")
    return netlist.read_text()


def schematic_follower(kit_name, tree, folder):
    """The follower slope that the schematic's own control block prints, on views/KIT/vdba.spice at the corner,
    or None where ngspice fails or prints no slope."""
    kit = load(kit_name)
    netlist = xschem_netlist(tree, folder / "xschem")
    if re.search(r"^\.subckt vdba\b", netlist, flags=re.MULTILINE | re.IGNORECASE):
        raise AssertionError("xschem wrote a .subckt vdba of its own, which would hide the netlist view")
    pdk_root = Path(os.environ["PDK_ROOT"])
    libraries = [(kit.simulation.library, kit.simulation.section(PROCESS)), *OTHER_LIBRARIES[kit_name]]
    deck = "\n".join(["vdba follower from benches/xschem/follower.sch",
                      *(f'.lib "{pdk_root / library}" {section}' for library, section in libraries),
                      f".temp {TEMPERATURE}",
                      ".options num_threads=1", f".param vdd={VDD}",
                      f'.include "{ROOT / "views" / kit_name / "vdba.spice"}"', netlist])
    try:
        output = run_ngspice(kit, deck, folder / "run")
    except NgspiceError:
        return None
    found = re.search(r"^gain\s*=\s*(\S+)", output, flags=re.MULTILINE)
    return float(found.group(1)) if found else None


@pytest.fixture(scope="module")
def bench_figure(tmp_path_factory):
    """The follower bench's slope from signoff sim on the schematic at the corner, once for each kit."""
    figures = {}

    def figure(kit_name):
        if kit_name not in figures:
            config = f"signoff/vdba_{kit_name}.toml"
            result = subprocess.run(["signoff", "sim", config, "follower", "--corner", CORNER, "--schematic",
                                     "--samples", "0"], cwd=ROOT, capture_output=True, text=True, timeout=600)
            values = ROOT / "build" / "signoff" / f"vdba_{kit_name}.sim.follower" / "spec" / "values.csv"
            if result.returncode != 0 or not values.is_file():
                raise AssertionError(f"signoff sim {config} follower failed: {result.stdout[-400:]}")
            with open(values) as rows:
                found = [float(row["value"]) for row in csv.DictReader(rows)
                         if row["row"] == "follower_gain" and row["where"] == CORNER]
            if len(found) != 1:
                raise AssertionError(f"{values}: no single follower_gain at {CORNER}")
            figures[kit_name] = found[0]
        return figures[kit_name]
    return figure


def agrees(slope, reference):
    return slope is not None and abs(slope - reference) <= TOLERANCE * abs(reference)


def test_symbol_pins_in_the_subcircuit_order():
    symbol = (ROOT / "views" / "vdba.sym").read_text()
    assert symbol_pins(symbol) == [(name, DIRECTIONS[name]) for name in PINS]
    for kit_name in ("sky130", "sg13g2"):
        assert subcircuit_pins((ROOT / "views" / kit_name / "vdba.spice").read_text()) == PINS


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_schematic_follower_equals_the_bench(kit_name, bench_figure, tmp_path):
    slope = schematic_follower(kit_name, ROOT, tmp_path)
    reference = bench_figure(kit_name)
    print(f"{kit_name} {CORNER}: follower slope from the xschem schematic {slope}, from signoff sim {reference}")
    assert agrees(slope, reference)


def copy_with_patch(patch, folder):
    """views/ and benches/xschem/ copied into folder, with patch applied there by patch -p1."""
    for part in ("views", "benches/xschem"):
        shutil.copytree(ROOT / part, folder / part)
    result = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_pins_swapped_misses_the_bench(kit_name, bench_figure, tmp_path):
    patch = ROOT / "tests" / "cases" / "symbol_pins_swapped.patch"
    assert patch.read_text().startswith("deliberate test bug")
    tree = copy_with_patch(patch, tmp_path / "tree")
    assert [name for name, _ in symbol_pins((tree / "views" / "vdba.sym").read_text())][3:5] == ["n", "p"]
    slope = schematic_follower(kit_name, tree, tmp_path)
    print(f"{kit_name}: pins swapped, follower slope {slope} against {bench_figure(kit_name)}")
    assert not agrees(slope, bench_figure(kit_name))


def test_agreement_limit():
    """Just inside and just past 0.5%, on both sides, and no slope at all."""
    assert agrees(0.9951, 1.0) and agrees(1.0049, 1.0)
    assert not agrees(0.9949, 1.0) and not agrees(1.0051, 1.0)
    assert not agrees(None, 1.0)
