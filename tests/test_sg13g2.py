import re
from pathlib import Path

import pytest

from necova import vdba_sizing as sizing
from necova.cli import main
from necova.gmid import PROCESSES, Table
from necova.kits import load
from necova.predict import Devices
from necova.sizing import Check
from necova.spice import run_ngspice
from necova.vdba import Size, read_record
from single_device import device_deck, printed

RECORD = Path(__file__).resolve().parent.parent / "designs" / "vdba_sg13g2.toml"


@pytest.fixture(scope="module")
def kit():
    return load("sg13g2")


@pytest.fixture(scope="module")
def table(kit, tables_folder):
    return Table(kit, tables_folder)


# leakage of sg13_lv_nmos

@pytest.mark.parametrize("width_um, length_um, vds", [(3.0, 15.0, 0.25), (5.0, 1.0, 0.25)])
def test_off_current_against_ngspice(kit, table, tmp_path, width_um, length_um, vds):
    """At V_GS = 0, tt and 27 C. The first size lies between the tables' W and L points."""
    deck = device_deck(kit, "nfet", "tt", 27, width_um, length_um, "source", ["op", "print i(vprobe)"],
                       vgs=0.0, vds=vds)
    simulated = printed(run_ngspice(kit, deck, tmp_path), "i(vprobe)")
    predicted = Devices(table, "tt", 27).current("nfet", "source", Size(width_um, length_um), 0.0, vds)
    assert simulated > 1e-12
    assert predicted == pytest.approx(simulated, rel=0.20)


@pytest.mark.parametrize("shares, expected", [({"nbm": 0.02, "nb1": 0.05}, "nb1"), ({"nb1": 0.05, "nbm": 0.02}, "nb1"),
                                              ({"nla": 0.3, "nza": 0.1}, "nla"), ({"nza": 0.1, "nla": 0.3}, "nla")])
def test_leakiest_in_both_orders(shares, expected):
    assert sizing.leakiest({"leakage": shares})[0] == expected


def test_leakiest_without_shares_fails():
    with pytest.raises(ValueError):
        sizing.leakiest({"leakage": {}})
    with pytest.raises(KeyError):
        sizing.leakiest({})


def test_failure_names_the_leakiest_nfet():
    check = Check("follower_gain", "ff_85c_0v50", 0.85, minimum=0.9)
    text = sizing.explain(check, {"ff_85c_0v50": {"leakage": {"nbm": 0.012, "nb1": 0.25}}})
    assert text.startswith("follower_gain at ff_85c_0v50: 0.85")
    assert "leakiest nfet there is nb1, off-current 25.0 % of its branch current" in text


# nfet off-current is largest at ff and 85 C, and the typical corner adds one where it is small
LEAKY_CORNERS = ("ff_85c_0v80", "ff_85c_0v50", "typ_27c_0v50")


def predicted_record(path, out, capsys):
    corners = [word for corner in LEAKY_CORNERS for word in ("--corner", corner)]
    status = main(["predict", "sg13g2", str(path), "--out", str(out), *corners])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def leakage_table(report):
    """Shares in % by corner and device from the report's leakage table."""
    lines = report.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("nfet off-current")) + 2
    header = lines[start].split()
    found = {}
    for line in lines[start + 1:]:
        if not line.strip():
            break
        words = line.split()
        found[words[0]] = dict(zip(header[1:-1], (float(word) for word in words[1:-1])))
    return found


def test_mirror_nfet_twice_as_wide(tables_folder, tmp_path, capsys):
    """The buffer mirror (nbm, nb1) at twice the width the tool chose: a failure must name the device, the
    corner and its leakage share; a pass shows the new least margins."""
    out = tmp_path / "build"
    out.mkdir()
    (out / "gmid").symlink_to(tables_folder)
    design = read_record(RECORD)
    wide = tmp_path / "wide.toml"
    wide.write_text(RECORD.read_text().replace(
        f"buffer_mirror = {{ width_um = {design.buffer_mirror.width_um:g},",
        f"buffer_mirror = {{ width_um = {2 * design.buffer_mirror.width_um:g},"))
    assert read_record(wide).buffer_mirror.width_um == 2 * design.buffer_mirror.width_um

    status, clean, _ = predicted_record(RECORD, out, capsys)
    assert status == 0
    status, report, errors = predicted_record(wide, out, capsys)
    before, after = leakage_table(clean), leakage_table(report)
    assert sorted(before) == sorted(LEAKY_CORNERS)
    for corner in before:
        print(f"nbm at {corner}: {before[corner]['nbm']:g} % at the committed width, {after[corner]['nbm']:g} % "
              "at twice the width")
        assert after[corner]["nbm"] > before[corner]["nbm"]
    if status == 3:
        print("the wide record fails")
        failures = [line for line in errors.splitlines() if " at " in line and "constraints fail" not in line]
        assert failures
        # the area check holds for the block as a whole, so only the corner checks name a leaky nfet
        for line in failures:
            if " at every corner: " in line:
                continue
            assert re.search(r" at \w+_\w+_\w+: .*leakiest nfet there is n\w+, off-current [0-9.]+ % of its "
                             r"branch current", line)
    else:
        assert status == 0
        print("the wide record passes")
        margins = report.split("Least margin of each constraint")[1]
        print(margins)
        assert re.search(r"all \d+ checks pass", report)


# bad input

def test_unknown_kit_fails_for_predict(capsys):
    assert main(["predict", "nokit", str(RECORD)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_missing_sg13g2_tables_fail_and_write_nothing(tmp_path, capsys):
    assert main(["size", "sg13g2", "--out", str(tmp_path)]) == 2
    assert "run 'necova tables sg13g2' first" in capsys.readouterr().err
    assert not list(tmp_path.rglob("*"))


def test_one_missing_sg13g2_table_fails_and_writes_nothing(tables_folder, tmp_path, capsys):
    folder = tmp_path / "gmid" / "sg13g2"
    folder.mkdir(parents=True)
    for process in PROCESSES[:-1]:
        (folder / f"{process}.npz").symlink_to(tables_folder / "sg13g2" / f"{process}.npz")
    assert main(["size", "sg13g2", "--out", str(tmp_path)]) == 2
    assert f"{PROCESSES[-1]}.npz" in capsys.readouterr().err
    assert not (tmp_path / "designs").exists()
    assert not (tmp_path / "runs").exists()
