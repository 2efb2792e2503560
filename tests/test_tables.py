from necova.equations import thermal_voltage
import os
import shutil

import numpy as np
import pytest

from necova import gmid
from necova.cli import main
from necova.gmid import Table, TableError, spread
from necova.kits import KitError, load
from necova.spice import NgspiceError, read_raw, run_ngspice
from single_device import operating_point, printed

KITS = ("sky130", "sg13g2")
ROLES = ("pfet", "nfet")


@pytest.fixture(scope="module", params=KITS)
def table(request, tables_folder):
    return Table(load(request.param), tables_folder)


# axes: just inside passes, just outside fails

def axis_cases(table):
    data = table.corner("tt")
    lengths, widths = data["pfet.lengths"], data["pfet.widths"]
    vds = data["vds"][1]
    vgs = data["vgs"]
    base = dict(role="pfet", process="tt", temperature=27, tie="gate", length_um=1.0, width_um=1.0,
                vgs=0.2, vds=0.2)
    step = 1e-4
    return base, [
        ("length_um", lengths[0], lengths[0] * (1 - step), "L ="),
        ("length_um", lengths[-1], lengths[-1] * (1 + step), "L ="),
        ("width_um", widths[0], widths[0] * (1 - step), "W ="),
        ("width_um", widths[-1], widths[-1] * (1 + step), "W ="),
        ("vds", vds[0], vds[0] - step, "V_DS ="),
        ("vds", vds[-1], vds[-1] + step, "V_DS ="),
        ("vgs", vgs[0], vgs[0] - step, "V_GS ="),
        ("vgs", vgs[-1], vgs[-1] + step, "V_GS ="),
        ("temperature", 85, 85.5, "temperature 85.5"),
        ("temperature", -40, -40.5, "temperature -40.5"),
    ]


def test_lookup_inside_each_axis_passes_and_just_outside_fails(table):
    base, cases = axis_cases(table)
    for key, inside, outside, message in cases:
        point = table.lookup(**dict(base, **{key: inside}))
        assert np.isfinite(point.id) and point.id != 0
        with pytest.raises(TableError, match=message):
            table.lookup(**dict(base, **{key: outside}))


def test_lookup_at_exactly_one_thermal_voltage_passes(table):
    base, _ = axis_cases(table)
    for temperature in (-40, 27, 85):
        point = table.lookup(**dict(base, temperature=temperature, vds=thermal_voltage(temperature)))
        assert point.id > 0


def test_lookup_of_an_unknown_corner_tie_or_device_fails(table):
    base, _ = axis_cases(table)
    with pytest.raises(KitError, match="no model section for the process 'tf'"):
        table.lookup(**dict(base, process="tf"))
    with pytest.raises(TableError, match="body tie 'drain'"):
        table.lookup(**dict(base, tie="drain"))
    with pytest.raises(TableError, match="no device 'pnp'"):
        table.lookup(**dict(base, role="pnp"))


# the tables against a separate ngspice run of one device

POINTS = {
    ("sky130", "pfet"): dict(process="ss", temperature=85, tie="source", length_um=2, width_um=5, vgs=0.2125, vds=0.25),
    ("sky130", "nfet"): dict(process="ff", temperature=-40, tie="gate", length_um=4, width_um=2, vgs=0.3125, vds=0.25),
    ("sg13g2", "pfet"): dict(process="sf", temperature=27, tie="gate", length_um=1, width_um=1, vgs=0.1525, vds=0.25),
    ("sg13g2", "nfet"): dict(process="fs", temperature=85, tie="source", length_um=20, width_um=0.5, vgs=0.2025,
                             vds=0.25),
}


@pytest.mark.parametrize("kit_name,role", sorted(POINTS))
def test_table_point_equals_a_single_device_run(kit_name, role, tables_folder, tmp_path):
    kit = load(kit_name)
    point = POINTS[(kit_name, role)]
    found = Table(kit, tables_folder).lookup(role, **point)

    current, gm = operating_point(kit, role, tmp_path, process=point["process"],
                                  temperature=point["temperature"], width_um=point["width_um"],
                                  length_um=point["length_um"], tie=point["tie"], vgs=point["vgs"], vds=point["vds"])
    assert found.id == pytest.approx(current, rel=0.01)
    assert found.gm == pytest.approx(gm, rel=0.01)


# DTMOS: the gate-tied transconductance against the gate-only gm

@pytest.mark.parametrize("kit_name", KITS)
def test_gate_tied_transconductance_exceeds_gate_only_gm_by_the_slope_factor(kit_name, tables_folder):
    point = Table(load(kit_name), tables_folder).lookup("pfet", "tt", 27, "gate", 2, 5, 0.15, 0.2)
    ratio = point.gm_gate_tied / point.gm
    assert 1.1 <= ratio <= 1.6
    # the same from the model's own body transconductance
    assert point.gm_gate_tied == pytest.approx(point.gm + point.gmb, rel=0.02)


def test_body_at_source_transconductance_is_the_gate_only_gm(tables_folder):
    point = Table(load("sky130"), tables_folder).lookup("pfet", "tt", 27, "source", 2, 5, 0.15, 0.2)
    assert point.gm_gate_tied == pytest.approx(point.gm, rel=0.01)


def test_gate_tied_derivative_of_an_exponential_is_exact():
    step = 0.005
    vgs = np.arange(0, 0.2, step)
    current = 1e-9 * np.exp(vgs / 0.03)
    assert np.allclose(gmid.gate_tied(current, step)[1:-1], current[1:-1] / 0.03, rtol=1e-9)
    # next to a current at or below zero the plain difference stands
    line = np.linspace(-1e-9, 1e-9, 5)
    assert np.allclose(gmid.gate_tied(line, step)[:4], 0.5e-9 / step)


# V_GS at 5 nA against a fine sweep of the same device

def test_vgs_at_five_nanoamperes_equals_a_fine_sweep(tables_folder, tmp_path):
    kit = load("sky130")
    found = Table(kit, tables_folder).vgs_at("nfet", "tt", 27, "source", 1, 1, 0.2, 5e-9)
    deck = "\n".join([
        "nfet at 5 nA",
        f'.lib "{os.environ["PDK_ROOT"]}/{kit.simulation.library}" tt',
        "vg g 0 0", "vd d 0 0.2", "vprobe d dd 0",
        f"xm dd g 0 0 sky130_fd_pr__nfet_01v8_lvt {kit.instance_parameters(1, 1)}",
        ".control", "dc vg 0 0.6 0.0001",
        "meas dc vgs_at find v(g) when i(vprobe)=5e-9", ".endc", ".end", ""])
    text = run_ngspice(kit, deck, tmp_path)
    assert found == pytest.approx(printed(text, "vgs_at"), abs=0.5e-3)


def test_vgs_at_a_current_out_of_reach_fails(tables_folder):
    table = Table(load("sky130"), tables_folder)
    with pytest.raises(TableError, match="is not reached"):
        table.vgs_at("nfet", "tt", 27, "source", 1, 1, 0.2, 1.0)
    with pytest.raises(TableError, match="is not reached"):
        table.vgs_at("nfet", "tt", 27, "source", 1, 1, 0.2, 1e-30)


def test_spread_is_the_same_in_both_orders():
    assert spread([0.31, 0.12, 0.2]) == pytest.approx(0.19)
    assert spread([0.12, 0.2, 0.31]) == pytest.approx(0.19)
    with pytest.raises(TableError):
        spread([])


# missing, truncated and garbled tables, and a wrong kit

def test_missing_table_fails_with_the_command_to_build_it(tmp_path):
    with pytest.raises(TableError, match="run 'necova tables sky130' first"):
        Table(load("sky130"), tmp_path).corner("tt")


def test_truncated_table_fails(tables_folder, tmp_path):
    folder = tmp_path / "sky130"
    folder.mkdir()
    blob = (tables_folder / "sky130" / "tt.npz").read_bytes()
    (folder / "tt.npz").write_bytes(blob[: len(blob) // 2])
    with pytest.raises(TableError, match="truncated or garbled"):
        Table(load("sky130"), tmp_path).corner("tt")


def test_garbled_table_fails(tmp_path):
    folder = tmp_path / "sky130"
    folder.mkdir()
    (folder / "tt.npz").write_bytes(b"PK\x03\x04 not a table at all")
    with pytest.raises(TableError, match="truncated or garbled"):
        Table(load("sky130"), tmp_path).corner("tt")


def test_table_with_a_missing_quantity_or_a_nan_fails(tables_folder, tmp_path):
    with np.load(tables_folder / "sky130" / "tt.npz") as stored:
        data = {key: stored[key] for key in stored.files}
    folder = tmp_path / "sky130"
    folder.mkdir()

    without = {key: value for key, value in data.items() if key != "nfet.gate.gm"}
    np.savez(folder / "tt.npz", **without)
    with pytest.raises(TableError, match="has no nfet.gate.gm"):
        Table(load("sky130"), tmp_path).corner("tt")

    data["pfet.source.id"] = data["pfet.source.id"].copy()
    data["pfet.source.id"][0, 0, 0, 0, 3] = np.nan
    np.savez(folder / "tt.npz", **data)
    with pytest.raises(TableError, match="pfet.source.id holds values that are not finite"):
        Table(load("sky130"), tmp_path).corner("tt")


def test_table_of_another_corner_fails(tables_folder, tmp_path):
    folder = tmp_path / "sky130"
    folder.mkdir()
    shutil.copy(tables_folder / "sky130" / "ff.npz", folder / "tt.npz")
    with pytest.raises(TableError, match="process 'ff'"):
        Table(load("sky130"), tmp_path).corner("tt")


def test_nokit_fails_and_writes_nothing(tmp_path, capsys):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load("nokit")
    assert main(["tables", "nokit", "--out", str(tmp_path)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_summary_without_tables_fails(tmp_path, capsys):
    assert main(["tables", "sky130", "--summary", "--out", str(tmp_path)]) == 2
    assert "run 'necova tables sky130' first" in capsys.readouterr().err


# the raw-file reader

def test_raw_reader_reads_a_sweep_and_refuses_a_truncated_file(tmp_path):
    kit = load("sky130")
    deck = "\n".join(["divider", "v1 a 0 1", "r1 a b 1k", "r2 b 0 3k", ".control", "set filetype=binary",
                      "dc v1 0 1 0.25", "write divider.raw", ".endc", ".end", ""])
    run_ngspice(kit, deck, tmp_path)
    vectors = read_raw(tmp_path / "divider.raw")
    assert np.allclose(vectors["v(b)"], 0.75 * np.arange(0, 1.01, 0.25))
    assert np.allclose(vectors["i(v1)"], -np.arange(0, 1.01, 0.25) / 4000)

    blob = (tmp_path / "divider.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(blob[:-8])
    with pytest.raises(NgspiceError, match="truncated"):
        read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_bytes(blob[:40])
    with pytest.raises(NgspiceError, match="no binary section"):
        read_raw(tmp_path / "text.raw")
    with pytest.raises(NgspiceError, match="no raw file"):
        read_raw(tmp_path / "absent.raw")


def test_failed_ngspice_run_raises(tmp_path):
    with pytest.raises(NgspiceError):
        run_ngspice(load("sky130"), "broken\nxm a b c d no_such_model\n.end\n", tmp_path)
