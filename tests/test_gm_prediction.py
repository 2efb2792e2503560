import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from single_device import printed

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "gm_prediction.py"
DESIGN = ROOT / "build" / "designs" / "vdba_sky130.csv"
CORNER = "typ_27c_0v50"
FIGURE = re.compile(r"^gm_pred_error_pct = (\S+)$", re.MULTILINE)

DESIGN_CSV = "corner,process,vdd,gm_nav\ntyp_27c_0v50,tt,0.5,148.308\ntyp_27c_0v80,tt,0.8,180.006\n"
RUN_LOG = "No. of Data Rows : 401\ngm_nav = 1.4738589171e+02\nrange_mv = 4.3000000000e+01\n"


def run_script(folder, design=DESIGN_CSV, log=RUN_LOG, arguments=None, unset=()):
    """Run the post script as signoff does. A design or log of None leaves that file out."""
    run_folder = folder / "run"
    run_folder.mkdir()
    design_path = folder / "vdba_sky130.csv"
    if design is not None:
        design_path.write_text(design)
    if log is not None:
        (run_folder / "run.log").write_text(log)

    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(run_folder), SIGNOFF_CORNER=CORNER, SIGNOFF_PROCESS="tt",
                       SIGNOFF_VDD="0.5", SIGNOFF_TEMP="27", SIGNOFF_SEED="1")
    for name in unset:
        del environment[name]

    if arguments is None:
        arguments = [str(design_path)]
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figure(result):
    assert result.returncode == 0, result.stderr
    values = FIGURE.findall(result.stdout)
    assert len(values) == 1, result.stdout
    return float(values[0])


# figure on each side of the 20 % limit

@pytest.mark.parametrize("predicted, simulated, expected", [
    (1.205 * 147.4, 147.4, 20.5),
    (0.795 * 147.4, 147.4, 20.5),
    (1.195 * 147.4, 147.4, 19.5),
    (0.805 * 147.4, 147.4, 19.5),
    (120.0, 100.0, 20.0),
    (100.0, 120.0, 16.667),
], ids=["20.5 above", "20.5 below", "19.5 above", "19.5 below", "120 against 100", "100 against 120"])
def test_error_figure(tmp_path, predicted, simulated, expected):
    result = run_script(tmp_path, design=f"corner,gm_nav\n{CORNER},{predicted!r}\n",
                        log=f"gm_nav = {simulated:.10e}\n")
    assert figure(result) == pytest.approx(expected, abs=0.01)


# a prediction that is missing or damaged drops only its own figure, and the bench keeps its others

NO_PREDICTION = {
    "missing csv": dict(design=None),
    "no gm_nav column": dict(design="corner,process,gm\ntyp_27c_0v50,tt,148.308\n"),
    "gm_nav not a number": dict(design="corner,gm_nav\ntyp_27c_0v50,148.3x\n"),
    "gm_nav infinite": dict(design="corner,gm_nav\ntyp_27c_0v50,inf\n"),
    "missing corner": dict(design="corner,gm_nav\ntyp_27c_0v80,180.006\n"),
    "duplicated corner": dict(design="corner,gm_nav\ntyp_27c_0v50,148.308\ntyp_27c_0v50,148.308\n"),
    "binary csv": dict(design="\x00\x01\x02"),
}


@pytest.mark.parametrize("case", NO_PREDICTION.values(), ids=NO_PREDICTION.keys())
def test_no_prediction(tmp_path, case):
    result = run_script(tmp_path, **case)
    assert result.returncode == 0
    assert "gm_pred_error_pct" not in result.stdout
    assert "no prediction" in result.stderr


# refusals

REFUSALS = {
    "no csv argument": dict(arguments=[]),
    "missing run.log": dict(log=None),
    "run.log without gm_nav": dict(log="No. of Data Rows : 401\nrange_mv = 4.3000000000e+01\n"),
    "differing gm_nav values": dict(log="gm_nav = 1.4738589171e+02\ngm_nav = 1.5000000000e+02\n"),
    "zero simulated gm": dict(log="gm_nav = 0.0000000000e+00\n"),
    "SIGNOFF_CORNER unset": dict(unset=["SIGNOFF_CORNER"]),
    "SIGNOFF_DIR unset": dict(unset=["SIGNOFF_DIR"]),
}


@pytest.mark.parametrize("case", REFUSALS.values(), ids=REFUSALS.keys())
def test_refusal(tmp_path, case):
    result = run_script(tmp_path, **case)
    assert result.returncode != 0
    assert "gm_pred_error_pct" not in result.stdout
    assert result.stderr.strip()


# hand check against the gm bench at tt, 27 C, 0.5 V

def test_typical_corner_against_ngspice(tmp_path, gm_bench):
    simulated = printed(gm_bench(), "gm_nav")

    with open(DESIGN, newline="") as stream:
        predicted = float(next(row for row in csv.DictReader(stream) if row["corner"] == CORNER)["gm_nav"])
    assert simulated == pytest.approx(predicted, rel=0.1)

    result = run_script(tmp_path, log=f"gm_nav = {simulated!r}\n", arguments=[str(DESIGN.relative_to(ROOT))])
    assert figure(result) == pytest.approx(abs(predicted - simulated) / simulated * 100, abs=0.01)
