"""The sizing tool's predictions of the own rows against the same connection simulated by ngspice on the
record's netlist, at the corners where the signoff run of the schematic found them apart."""
import csv
import os
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from necova import vdba_sizing as sizing
from necova.gmid import Table
from necova.kits import load
from necova.spice import run_ngspice
from necova.vdba import read_record
from single_device import printed

ROOT = Path(__file__).resolve().parent.parent
SPAN = 0.005     # the follower bench's window
SWING = 0.025    # p over V(vcm) +- 25 mV


def predicted(kit_name, corner):
    path = ROOT / "build" / "designs" / f"vdba_{kit_name}.csv"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run 'make designs' first")
    with path.open() as handle:
        rows = {row["corner"]: row for row in csv.DictReader(handle)}
    if corner not in rows:
        pytest.fail(f"{path} has no corner {corner}")
    return rows[corner]


def header(kit, process, temperature_c, vdd, folder):
    kit_design = read_record(ROOT / "designs" / f"vdba_{kit.name}.toml")
    netlist = folder / "vdba.spice"
    netlist.write_text(kit_design.netlist(kit, ROOT / "designs" / f"vdba_{kit.name}.toml"))
    return [f'.lib "{Path(os.environ["PDK_ROOT"]) / kit.simulation.library}" {kit.simulation.section(process)}',
            f".temp {temperature_c}", ".options num_threads=1", f'.include "{netlist}"',
            f"vsup vdd 0 {vdd}", "ib 0 ibias 10n"]


def least_slope(sweep, output, span=SPAN):
    """Smallest dVw/dVp over windows of span, as the follower bench reads it."""
    step = sweep[1] - sweep[0]
    points = int(round(span / step))
    return min((output[index + points] - output[index]) / (sweep[index + points] - sweep[index])
               for index in range(len(sweep) - points))


def test_least_slope_reads_the_window():
    sweep = np.linspace(-0.025, 0.025, 51)
    output = np.where(sweep < 0, 0.95 * sweep, 0.8 * sweep)
    assert least_slope(sweep, output) == pytest.approx(0.8)
    assert least_slope(sweep, output[::-1] * -1) == pytest.approx(0.8)


def test_follower_prediction_against_ngspice(tmp_path):
    """fs, 85 C, 0.8 V on SKY130: the predicted slope carries the 3 sigma offsets against it, so it must not
    lie above the nominal simulation."""
    kit = load("sky130")
    lines = ["vdba follower, w joined to n, 10 pF on z", *header(kit, "fs", 85, 0.8, tmp_path),
             "xdut vdd 0 ibias p w z w vcm vdba", "cz z 0 10p", "vsh sh 0 0", "bp p 0 v = v(vcm) + v(sh)",
             ".control", f"dc vsh {-SWING} {SWING} 0.001", "wrdata follower.txt v(w) v(p)", ".endc", ".end", ""]
    run_ngspice(kit, "\n".join(lines), tmp_path)
    data = np.loadtxt(tmp_path / "follower.txt")
    simulated = least_slope(data[:, 3], data[:, 1])
    figure = float(predicted("sky130", "fs_85c_0v80")["follower_gain"])
    print(f"follower slope at fs_85c_0v80: predicted {figure:.3f} with the 3 sigma offsets, simulated "
          f"{simulated:.3f} without mismatch")
    assert figure <= simulated + 0.01


def test_gm_bandwidth_prediction_against_ngspice(tmp_path, tables_folder):
    """sf, -40 C, 0.5 V on SKY130: the current into 1 pF on z against gm_nav, as the gm bench reads it. The
    schematic holds no layout capacitance, so the tool predicts it here without the kit's layout allowance."""
    kit = load("sky130")
    lines = ["vdba gm with 1 pF on z", *header(kit, "sf", -40, 0.5, tmp_path),
             "xdut vdd 0 ibias p n z w vcm vdba", "lz z zm 1e12", "vz zm 0 0.25", "cz z zc 1p", "vcz zc 0 0",
             "vd d 0 0 ac 1", "bp p 0 v = v(vcm) + v(d) / 2", "bn n 0 v = v(vcm) - v(d) / 2",
             ".control", "dc vd -0.001 0.001 0.001", "let gm = (i(vz)[2] - i(vz)[0]) / 0.002", "print gm",
             "ac dec 50 0.01 1meg", "let current = mag(i(vcz))", "wrdata current.txt current", ".endc", ".end", ""]
    text = run_ngspice(kit, "\n".join(lines), tmp_path)
    gm = printed(text, "gm")
    data = np.loadtxt(tmp_path / "current.txt")
    frequency, level = data[:, 0], data[:, 1] / gm
    peak = int(np.argmax(level))
    below = np.nonzero(level[peak:] < 1 / np.sqrt(2))[0]
    simulated = float(frequency[peak + below[0]]) if level[peak] >= 1 / np.sqrt(2) and len(below) else 0.0
    schematic = replace(kit, z_wiring_ff=0.0, layout_ff=())
    table = Table(schematic, tables_folder)
    _, _, results = sizing.predict(schematic, read_record(ROOT / "designs" / "vdba_sky130.toml"), table,
                                   ROOT / "signoff" / "vdba_sky130.limits.toml", tmp_path / "predict",
                                   only={"sf_m40c_0v50"})
    figure = results["sf_m40c_0v50"]["gm_bw_hz"]
    print(f"gm bandwidth at sf_m40c_0v50: predicted {figure:.0f} Hz, simulated {simulated:.0f} Hz (peak of the "
          f"current into 1 pF {level[peak]:.3f} of gm)")
    if simulated == 0:
        assert figure == 0, "the simulation has no pass band within 3 dB of gm, and the tool predicts one"
    else:
        assert figure == pytest.approx(simulated, rel=0.25)
