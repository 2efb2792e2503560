import os
from pathlib import Path

import pytest

from necova.cli import build
from necova.kits import load
from necova.spice import run_ngspice
from necova.vdba import read_record

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    return build("sky130", tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="session")
def tables_folder():
    """Tables built by 'make tables'; a test that needs them fails where they are missing."""
    return ROOT / "build" / "gmid"


@pytest.fixture(scope="session")
def gm_bench(tmp_path_factory):
    """ngspice's output of the gm bench at tt, 27 C and 0.5 V on the schematic of the committed SKY130 record,
    with extra lines placed after the block. The run without extra lines is made once and shared."""
    kit = load("sky130")
    record = ROOT / "designs" / "vdba_sky130.toml"
    folder = tmp_path_factory.mktemp("gm_bench")
    netlist = folder / "vdba.spice"
    netlist.write_text(read_record(record).netlist(kit, record))
    bench = (ROOT / "benches" / "gm.sp").read_text().replace("{vdd/2}", "0.25").replace("{vdd}", "0.5")
    title, body = bench.split("\n", 1)
    block = "xdut vdd 0 ibias p n z w vcm vdba\n"
    outputs = {}

    def run(extra=()):
        extra = tuple(extra)
        if extra not in outputs:
            assert body.count(block) == 1
            deck = "\n".join([
                title,
                f'.lib "{os.environ["PDK_ROOT"]}/{kit.simulation.library}" {kit.simulation.section("tt")}',
                ".temp 27", ".options num_threads=1", f'.include "{netlist}"',
                body.replace(block, block + "".join(f"{line}\n" for line in extra))])
            outputs[extra] = run_ngspice(kit, deck, folder / f"run_{len(outputs)}")
        return outputs[extra]
    return run
