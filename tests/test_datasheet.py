import json
import re
import shutil
from pathlib import Path

import pytest

from necova.datasheet import (DatasheetError, Row, Value, cells_agree, differences, figure, pins, power_nw,
                              read_prediction, read_report, read_rows, read_values, render, shown, stale_inputs, worst)
from necova.sizing import read_limits

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "datasheet"
LIMITS = ROOT / "signoff" / "vdba_sg13g2.limits.toml"
CONFIG = ROOT / "signoff" / "vdba_sg13g2.toml"
RUNS = {"R1": "signoff run of the fixture", "R2": "necova size of the fixture"}


@pytest.fixture(scope="module")
def sheet():
    corners, _ = read_limits(LIMITS)
    values = read_values(FIXTURES / "values_sg13g2.csv")
    text = render("sg13g2", read_rows(LIMITS, CONFIG), values, read_report(FIXTURES / "report_sg13g2.json"),
                  read_prediction(FIXTURES / "prediction_sg13g2.csv"), corners,
                  pins(ROOT / "views" / "sg13g2" / "vdba.spice", ROOT / "views" / "vdba.sym"), "vdba_sg13g2.png", RUNS)
    return text, values, corners


def table_row(text, first, second=None):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == first and (second is None or cells[1] == second):
            return cells
    raise AssertionError(f"no table row {first} {second or ''}")


# inputs that must fail

def test_missing_values(tmp_path):
    with pytest.raises(DatasheetError, match="not found"):
        read_values(tmp_path / "values.csv")


def test_garbled_line(tmp_path):
    text = (FIXTURES / "values_sg13g2.csv").read_text().splitlines()
    text[5] = "supply_current,typ_27c_0v50,forty,nA,layout"
    (tmp_path / "values.csv").write_text("\n".join(text) + "\n")
    with pytest.raises(DatasheetError, match="line 6"):
        read_values(tmp_path / "values.csv")


def test_short_line(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nsupply_current,typ_27c_0v50,40\n")
    with pytest.raises(DatasheetError, match="line 2"):
        read_values(tmp_path / "values.csv")


def test_missing_row():
    corners, _ = read_limits(LIMITS)
    values = [value for value in read_values(FIXTURES / "values_sg13g2.csv") if value.row != "follower_startup"]
    with pytest.raises(DatasheetError, match="follower_startup"):
        render("sg13g2", read_rows(LIMITS, CONFIG), values, read_report(FIXTURES / "report_sg13g2.json"),
               read_prediction(FIXTURES / "prediction_sg13g2.csv"), corners, [], "picture.png", RUNS)


def test_report_without_spec(tmp_path):
    report = json.loads((FIXTURES / "report_sg13g2.json").read_text())
    del report["checks"]["spec"]
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="no spec section"):
        read_report(tmp_path / "report.json")


def test_run_on_other_files(tmp_path):
    report = read_report(FIXTURES / "report_sg13g2.json")
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "gm.sp", tmp_path / "benches" / "gm.sp")
    (tmp_path / "benches" / "gm.sp").write_text((ROOT / "benches" / "gm.sp").read_text() + "\n")
    assert "benches/gm.sp" in stale_inputs(report, tmp_path)
    with pytest.raises(DatasheetError, match="no inputs"):
        stale_inputs({"checks": {}}, tmp_path)


def test_pin_missing_from_the_symbol(tmp_path):
    symbol = (ROOT / "views" / "vdba.sym").read_text().replace("{name=vcm dir=out}", "{name=ref dir=out}")
    (tmp_path / "vdba.sym").write_text(symbol)
    with pytest.raises(DatasheetError, match="pin vcm"):
        pins(ROOT / "views" / "sg13g2" / "vdba.spice", tmp_path / "vdba.sym")


# the worst figure of a row

ROWS = {"min": (Row("gain", "binding", "", "V/V", minimum=0.9), 0.95, 0.93, 0.03),
        "max": (Row("supply", "binding", "", "nA", maximum=80), 51.0, 64.0, 16.0),
        "both": (Row("gm", "binding", "", "nA/V", minimum=70, maximum=250), 96.0, 230.0, 20.0)}


@pytest.mark.parametrize("kind", ROWS)
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two(kind, order):
    row, better, poorer, margin = ROWS[kind]
    values = [Value(row.name, "a", better, row.unit, "layout"), Value(row.name, "b", poorer, row.unit, "layout")]
    value, found = worst(row, values[::order])
    assert value.where == "b" and found == pytest.approx(margin)


def test_missed_row_and_row_without_limits():
    row = Row("input_range", "stretch", "", "mV", minimum=80)
    value, margin = worst(row, [Value("input_range", "a", 26.7, "mV", "layout")])
    assert margin == pytest.approx(-53.3)
    assert worst(Row("psrr", "stretch", "", "dB"), [Value("psrr", "a", 37.6, "dB", "layout")]) is None


# the datasheet of the fixture run

def test_power_is_supply_current_times_vdd(sheet):
    text, values, corners = sheet
    current = [value.value for value in values if value.row == "supply_current" and value.where == "typ_27c_0v80"]
    assert len(current) == 1
    assert dict(power_nw(values, corners))["typ_27c_0v80"] == pytest.approx(current[0] * 0.8)
    cells = table_row(text, "typ_27c_0v80")
    assert cells[1:] == ["0.8", "42.9", "34.3"]
    assert current[0] * 0.8 == pytest.approx(34.31, abs=0.005)


def test_spec_table_of_the_fixture(sheet):
    text, _, _ = sheet
    assert table_row(text, "supply_current", "binding")[4:7] == ["51.7", "ff_85c_0v80", "28.3"]
    assert table_row(text, "gm", "binding")[4:7] == ["226", "ff_m40c_0v80", "24"]
    assert table_row(text, "input_range")[-1] == "missed"
    assert table_row(text, "psrr")[-3:] == ["23", "42", "measured"]
    assert table_row(text, "follower_gain_mc")[5] == "typ_27c_0v80 sample 8"
    assert table_row(text, "follower_startup")[4:7] == ["< 1", "every corner", "> 9"]
    rows = {row.name for row in read_rows(LIMITS, CONFIG)}
    assert len(rows) == 18 and all(table_row(text, name) for name in rows)


def test_prediction_corners_of_the_fixture(sheet):
    text, _, _ = sheet
    assert "lowest (ss_85c_0v50) and highest (ff_m40c_0v80) gm" in text
    assert table_row(text, "gm", "typ_27c_0v50")[3:6] == ["157", "156", "+0.7"]


def test_use_in_a_filter():
    corners, _ = read_limits(LIMITS)
    rows = read_rows(LIMITS, CONFIG)
    values = read_values(FIXTURES / "values_sg13g2.csv")
    arguments = (values, read_report(FIXTURES / "report_sg13g2.json"),
                 read_prediction(FIXTURES / "prediction_sg13g2.csv"), corners, [], "picture.png", RUNS)
    least = "In the feedback connection z needs at least 10 pF, the capacitor of the follower rows."
    level = "With both inputs 25 mV above V(vcm), gm falls below 70 nA/V at -40 °C and 0.5 V."

    sky130 = render("sky130", rows, *arguments)
    assert f"{least} With 1 pF on z the connection oscillates." in sky130 and level in sky130
    assert sky130.index(level) < sky130.index("## Power")

    sg13g2 = render("sg13g2", rows, *arguments)
    assert f"\n{least}\n" in sg13g2 and "oscillates" not in sg13g2 and "25 mV above" not in sg13g2

    without = [row if row.name != "gm" else Row("gm", "binding", "", "nA/V", maximum=250) for row in rows]
    with pytest.raises(DatasheetError, match="no lower limit on gm"):
        render("sky130", without, *arguments)


def test_faults_of_the_fixture(sheet):
    text, _, _ = sheet
    faults = text.split("## Faults")[1]
    assert table_row(faults, "bias_mirror_width")[1] == "spec:supply_current"
    assert table_row(faults, "offset_width")[1] == "spec:offset"
    assert table_row(faults, "ring_open")[1] == "the command exited with 1 and printed 'ring around the input pair is open'"
    assert len([line for line in faults.splitlines() if line.startswith("| ") and "Fault" not in line]) == 8


# the comparison with the committed datasheet

def test_run_line_aside(sheet):
    text, _, _ = sheet
    other = text.replace("Run R1: signoff run of the fixture", "Run R1: signoff run at another commit")
    assert other != text and differences(text, other) == []


def test_figure_one_place_and_two_places_apart(sheet):
    text, _, _ = sheet
    assert "| 51.7 |" in text
    assert differences(text, text.replace("| 51.7 |", "| 51.8 |", 1)) == []
    assert len(differences(text, text.replace("| 51.7 |", "| 51.9 |", 1))) == 1
    assert len(differences(text, text.replace("| ff_85c_0v80 |", "| fs_85c_0v80 |", 1))) == 1


def test_line_missing(sheet):
    text, _, _ = sheet
    shorter = "\n".join(line for line in text.splitlines() if not line.startswith("| tt_85c_0v80"))
    assert differences(text, shorter)


@pytest.mark.parametrize("old, new, agree", [("14500", "14600", True), ("14500", "14700", False),
                                             ("+0.4", "+0.5", True), ("+0.4", "+0.6", False),
                                             ("0.922", "0.923", True), ("0.922", "0.924", False),
                                             ("< 1", "< 1", True), ("< 1", "0.9", False), ("6.37e-11", "6.38e-11", True),
                                             ("typ_27c_0v50", "typ_27c_0v80", False)])
def test_cells(old, new, agree):
    assert cells_agree(old, new) is agree and cells_agree(new, old) is agree


def test_figures():
    assert figure(20867.8) == "20900"
    assert figure(0.095449) == "0.0954"
    assert figure(6.3744e-11) == "6.37e-11"
    assert figure(-8.71836) == "-8.72"
    assert figure(0) == "0"
    assert shown(Row("follower_startup", "own", "", "mV", maximum=10), 0.17) == "< 1"
    assert shown(Row("follower_startup", "own", "", "mV", maximum=10), 1.7) == "1.70"
    assert shown(Row("psrr", "stretch", "", "dB"), 37.57) == "38"
