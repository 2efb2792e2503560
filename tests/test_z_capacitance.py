import os

import pytest

from necova.kits import KitError, load
from necova.spice import run_ngspice
from single_device import printed
import zload

FREQUENCY = 1e4


# a known capacitor on z shows in full, so a factor of 2 or a wrong sign in the bench's formula fails

def test_extra_capacitor_on_z(gm_bench):
    alone = printed(gm_bench(), "z_capacitance_pf")
    loaded = printed(gm_bench(["cextra z 0 0.5p"]), "z_capacitance_pf")
    print(f"z alone {alone:.4f} pF, with 0.5 pF added {loaded:.4f} pF")
    assert loaded - alone == pytest.approx(0.5, rel=0.02)


# one 10/8 bulk-driven unit, its well against a slow triangle in a transient run written out here

def test_unit_against_transient(tmp_path):
    kit = load("sky130")
    lines = zload.bulk_driven_unit(kit, "unit", 10, 8, "well", drain_v=0.1, gate_v=0.4, source_v=0.45)
    value = zload.admittance(kit, lines, "well", "vwell", 0.25, FREQUENCY, tmp_path / "ac")
    ac_pf = zload.capacitance_pf(value, FREQUENCY)

    # the well's DC current and conductance are the same on the way up and down through 0.25 V, so
    # half the difference of the two currents is the charging current alone
    slope = 5.0
    deck = "\n".join([
        "one bulk-driven unit, its well under a triangle of 5 mV/ms",
        f'.lib "{os.environ["PDK_ROOT"]}/{kit.simulation.library}" tt',
        ".options num_threads=1 method=gear abstol=1e-18 reltol=1e-6",
        "xm d g s well sky130_fd_pr__pfet_01v8_lvt w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1",
        "vd d 0 0.1", "vg g 0 0.4", "vs s 0 0.45",
        "vwell well 0 pwl(0 0.245 2m 0.255 4m 0.245)",
        ".control", "option temp=27",
        "tran 50u 4m 0 50u",
        "let into = -i(vwell)",
        "meas tran rising find into at=1m",
        "meas tran falling find into at=3m",
        f"let transient_pf = (rising - falling) / (2 * {slope:g}) * 1e12",
        "print transient_pf",
        ".endc", ".end", ""])
    transient_pf = printed(run_ngspice(kit, deck, tmp_path / "tran"), "transient_pf")

    print(f"well of one 10/8 unit: {ac_pf:.4f} pF at 10 kHz, {transient_pf:.4f} pF from the triangle")
    assert ac_pf == pytest.approx(transient_pf, rel=0.1)


# refusals

def test_missing_pdk_root(tmp_path, monkeypatch):
    kit = load("sky130")
    lines = zload.bulk_driven_unit(kit, "unit", 10, 8, "well", drain_v=0.1, gate_v=0.4, source_v=0.45)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        zload.admittance(kit, lines, "well", "vwell", 0.25, FREQUENCY, tmp_path)


GARBLED = {
    "empty": ("", "is empty"),
    "words": ("admittance into well\n", "garbled"),
    "binary": ("\x00\x01\x02\x03", "garbled"),
    "one vector": (" 1.0e+04  1.1e-11\n", "2 columns and 1 rows"),
    "a sweep": (" 1.0e+04  1.1e-11  1.0e+04  1.2e-08\n" * 3, "4 columns and 3 rows"),
    "not finite": (" 1.0e+04  nan  1.0e+04  1.2e-08\n", "not a finite number"),
    "other frequency": (" 1.0e+03  1.1e-11  1.0e+03  1.2e-08\n", "at 1000 Hz, not 10000 Hz"),
}


@pytest.mark.parametrize("text, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_output(tmp_path, text, message):
    path = tmp_path / "admittance.txt"
    path.write_text(text)
    with pytest.raises(zload.AdmittanceError, match=message):
        zload.read(path, FREQUENCY)


def test_no_output(tmp_path):
    with pytest.raises(zload.AdmittanceError, match="ngspice wrote no"):
        zload.read(tmp_path / "admittance.txt", FREQUENCY)
