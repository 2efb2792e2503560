"""The sizing tool's follower, z conductance and gm bandwidth models against ngspice runs of the same netlists."""
import os
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from necova import vdba_sizing as sizing
from necova.gmid import Table
from necova.kits import load
from necova.sizing import Check, Ledger
from necova.spice import run_ngspice
from necova.vdba import read_record
from single_device import printed

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vdba_sky130.limits.toml"
FIRST = ROOT / "tests" / "cases" / "vdba_sky130_first.toml"
RECORD = ROOT / "designs" / "vdba_sky130.toml"
CORNERS = {"fs_85c_0v80": ("fs", 85, 0.8), "typ_27c_0v50": ("tt", 27, 0.5), "typ_27c_0v80": ("tt", 27, 0.8)}


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


@pytest.fixture(scope="module")
def table(kit, tables_folder):
    return Table(kit, tables_folder)


@pytest.fixture(scope="module")
def first(kit, table, tmp_path_factory):
    """The first record predicted at the three corners of the comparison."""
    _, _, results = sizing.predict(kit, read_record(FIRST), table, LIMITS, tmp_path_factory.mktemp("first"),
                                   only=set(CORNERS))
    return results


def header(kit, record, corner, folder):
    process, temperature, vdd = CORNERS[corner]
    netlist = folder / "vdba.spice"
    netlist.write_text(read_record(record).netlist(kit, record))
    return [f'.lib "{Path(os.environ["PDK_ROOT"]) / kit.simulation.library}" {kit.simulation.section(process)}',
            f".temp {temperature}", ".options num_threads=1", f'.include "{netlist}"', f"vsup vdd 0 {vdd}",
            "ib 0 ibias 10n"]


def least_slope(sweep, output, span=sizing.SPAN):
    """Smallest dVw/dVp over windows of span, as the follower bench reads it."""
    points = int(round(span / (sweep[1] - sweep[0])))
    return min((output[index + points] - output[index]) / (sweep[index + points] - sweep[index])
               for index in range(len(sweep) - points))


def simulated_follower(kit, record, corner, folder):
    lines = ["vdba follower, w joined to n, 10 pF on z", *header(kit, record, corner, folder),
             "xdut vdd 0 ibias p w z w vcm vdba", "cz z 0 10p", "vsh sh 0 0", "bp p 0 v = v(vcm) + v(sh)",
             ".control", "dc vsh -0.025 0.025 0.001", "wrdata follower.txt v(w) v(p)", ".endc", ".end", ""]
    run_ngspice(kit, "\n".join(lines), folder)
    data = np.loadtxt(folder / "follower.txt")
    return least_slope(data[:, 3], data[:, 1])


# the follower slope of the first record, whose pair rests 44 mV apart at fs, 85 C, 0.8 V

@pytest.mark.parametrize("corner, tolerance", [("fs_85c_0v80", 0.03), ("typ_27c_0v50", 0.01),
                                               ("typ_27c_0v80", 0.01)])
def test_first_record_follower(kit, first, corner, tolerance, tmp_path):
    simulated = simulated_follower(kit, FIRST, corner, tmp_path)
    predicted = first[corner]["follower_nominal"]
    print(f"{corner}: predicted {predicted:.4f}, simulated {simulated:.4f}")
    assert predicted == pytest.approx(simulated, abs=tolerance)


def test_first_record_conductance_on_z(kit, first, tmp_path):
    """gm over everything that loads z rests on this figure: z driven at the predicted rest, p on vcm, n held
    where w rests, and the real part of z's admittance at 0.1 Hz."""
    figures = first["fs_85c_0v80"]
    lines = ["vdba admittance on z at rest", *header(kit, FIRST, "fs_85c_0v80", tmp_path),
             "xdut vdd 0 ibias p n z w vcm vdba", "bp p 0 v = v(vcm)",
             f"vn n 0 {figures['z_rest'] + figures['pair_apart_mv'] * 1e-3 + 0.0:.6f}",
             f"vz z 0 {figures['z_rest']:.6f} ac 1", ".control", "ac lin 1 0.1 0.1",
             "let conductance_ns = -real(i(vz)) * 1e9", "print conductance_ns", ".endc", ".end", ""]
    simulated = printed(run_ngspice(kit, "\n".join(lines), tmp_path), "conductance_ns")
    print(f"conductance on z at fs_85c_0v80: predicted {figures['z_conductance_ns']:.2f} nS, simulated "
          f"{simulated:.2f} nS")
    assert figures["z_conductance_ns"] == pytest.approx(simulated, rel=0.25)


# the gm bandwidth of the committed record, the model without the wiring allowance against the schematic

def test_gm_bandwidth_against_the_bench(kit, table, gm_bench, tmp_path):
    schematic = replace(kit, z_wiring_ff=0.0, layout_ff=())
    _, _, results = sizing.predict(schematic, read_record(RECORD), table, LIMITS, tmp_path / "predict",
                                   only={"typ_27c_0v50"})
    text = gm_bench()
    simulated, capacitance = printed(text, "gm_bw_hz"), printed(text, "z_capacitance_pf")
    figures = results["typ_27c_0v50"]
    print(f"typ_27c_0v50: gm bandwidth predicted {figures['gm_bw_hz']:.0f} Hz, simulated {simulated:.0f} Hz; "
          f"z capacitance predicted {figures['z_capacitance_pf']:.3f} pF, simulated {capacitance:.3f} pF")
    assert figures["gm_bw_hz"] == pytest.approx(simulated, rel=0.15)


# the pass band read as the gm bench reads it

def flat_response(capacitance_pf):
    """The current into 1 pF over gm with z's own capacitance beside it and the mirror's poles far away."""
    frequency = sizing.bench_frequencies()
    admittance = 2j * np.pi * frequency * capacitance_pf * 1e-12 + 1e-15
    return frequency, sizing.load_current(1.0, (1e12, 1e12, 1e12), admittance, frequency)


def test_z_capacitance_just_inside_the_pass_band():
    # 1 / (1 + C) = 0.7071 at C = 0.41421 pF
    frequency, level = flat_response(0.4140)
    assert sizing.pass_band_edge(frequency, level) == pytest.approx(frequency[-1])


def test_z_capacitance_just_outside_the_pass_band():
    frequency, level = flat_response(0.4145)
    assert sizing.pass_band_edge(frequency, level) == 0.0


def test_pass_band_edge_interpolates_the_fall():
    frequency = np.array([100.0, 1000.0, 10000.0])
    level = np.array([0.8, 0.75, 0.65])
    # the fall through 0.70711 lies 0.42889 of the way from 1 kHz to 10 kHz in log f
    assert sizing.pass_band_edge(frequency, level) == pytest.approx(1000 * 10 ** 0.42889, rel=1e-4)


def test_pass_band_edge_after_the_peak():
    frequency = np.array([1.0, 10.0, 100.0, 1000.0])
    level = np.array([0.1, 0.9, 0.9, 0.1])
    edge = sizing.pass_band_edge(frequency, level)
    assert 100 < edge < 1000


@pytest.mark.parametrize("order", [(1500.0, 9000.0), (9000.0, 1500.0)], ids=["low first", "low second"])
def test_worst_corner_of_the_bandwidth(order):
    ledger = Ledger()
    for corner, figure in zip(("sf_m40c_0v50", "fs_85c_0v50"), order):
        ledger.add("gm_bandwidth", corner, figure, minimum=1000)
    worst = [check for check in ledger.worst() if check.constraint == "gm_bandwidth"]
    assert len(worst) == 1 and isinstance(worst[0], Check)
    assert worst[0].value == 1500.0
    assert worst[0].corner == ("sf_m40c_0v50" if order[0] == 1500.0 else "fs_85c_0v50")
