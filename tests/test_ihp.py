import math
import re

import klayout.db as db
import pytest

from necova.cli import main
from necova.ihp import LAYERS

GRID = 0.005

# rule: layer, space, width and run thresholds, and the width of the narrow line beside the wide one
RULES = {
    "M1.e": ("Metal1", 0.22, 0.3, 1.0, 0.16),
    "M1.f": ("Metal1", 0.6, 10.0, 10.0, 0.16),
    "M3.e": ("Metal3", 0.24, 0.39, 1.0, 0.2),
    "M3.f": ("Metal3", 0.6, 10.0, 10.0, 0.2),
    "TM2.bR": ("TopMetal2", 5.0, 5.0, 50.0, 2.0),
}

# steps from the width, run and space thresholds, in grid units, and whether the rule fails
VARIANTS = {
    "space just inside": (1, 1, -1, True),
    "space at the limit": (1, 1, 0, False),
    "width at the threshold": (0, 1, -1, False),
    "width just below": (-1, 1, -1, False),
    "run at the threshold": (1, 0, -1, False),
    "run just below": (1, -1, -1, False),
}


def nm(value_um):
    return round(value_um * 1000)


def write(tmp_path, shapes, cell="vdba", name="vdba"):
    """OUT/sg13g2/NAME.gds holding one cell of boxes given as (layer, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, *box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*(nm(value) for value in box)))
    folder = tmp_path / "sg13g2"
    folder.mkdir(exist_ok=True)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def run(tmp_path, capsys, *words):
    status = main(["check", "ihp", "--out", str(tmp_path), *words])
    output = capsys.readouterr()
    return status, output.out, output.err


def tie(left, bottom, right, top):
    return [("Activ", left, bottom, right, top), ("pSD", left, bottom, right, top)]


def nplus(left, bottom, right, top):
    return [("Activ", left, bottom, right, top)]


def figures(line):
    return [float(word) for word in re.findall(r"-?\d+\.\d+", line)]


# LU.b

def straight(reach):
    """A tie and an N+ box to its right whose far edge lies reach um from the tie."""
    return tie(0, 0, 1, 1) + nplus(reach, 0.2, 1 + reach, 0.8)


def corner(far_x, far_y):
    """A tie and an N+ box above and right of it, its far corner (far_x, far_y) um from the tie's corner."""
    return tie(0, 0, 1, 1) + nplus(far_x, far_y, 1 + far_x, 1 + far_y)


@pytest.mark.parametrize("shapes, reach", [
    (straight(19.95), 19.95), (corner(11.97, 15.96), 19.95)], ids=["straight", "corner"])
def test_latchup_just_inside_passes(tmp_path, capsys, shapes, reach):
    write(tmp_path, shapes)
    status, out, err = run(tmp_path, capsys)
    assert (status, err) == (0, "")
    assert f"vdba: N+ Activ at most {reach:.3f} um from a substrate tie," in out


@pytest.mark.parametrize("shapes, far", [
    (straight(20.05), (21.05, 0.5)), (corner(12.03, 16.04), (13.03, 17.04))], ids=["straight", "corner"])
def test_latchup_just_past_fails(tmp_path, capsys, shapes, far):
    write(tmp_path, shapes)
    status, out, err = run(tmp_path, capsys)
    assert (status, out) == (1, "")
    lines = err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("necova: vdba: LU.b: N+ Activ at (")
    assert lines[0].endswith("um from the nearest substrate tie, more than 20 um")
    x, y, distance = figures(lines[0])
    assert (x, y) == pytest.approx(far, abs=0.002)
    assert distance == pytest.approx(20.05, abs=0.001)


def test_latchup_distance_against_hand(tmp_path, capsys):
    write(tmp_path, corner(9, 12))
    status, out, _ = run(tmp_path, capsys)
    assert status == 0
    assert figures(out)[0] == pytest.approx(math.hypot(9, 12), abs=0.001)


@pytest.mark.parametrize("right, up", [(20.05, 20.5), (20.5, 20.05)])
def test_latchup_worst_area_first(tmp_path, capsys, right, up):
    write(tmp_path, tie(0, 0, 1, 1) + nplus(10, 0.2, 1 + right, 0.8) + nplus(0.2, 10, 0.8, 1 + up))
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    distances = [figures(line)[2] for line in err.splitlines()]
    assert distances == pytest.approx([20.5, 20.05], abs=0.001)


@pytest.mark.parametrize("right, up", [(10, 15), (15, 10)])
def test_latchup_reports_the_farthest_area(tmp_path, capsys, right, up):
    write(tmp_path, tie(0, 0, 1, 1) + nplus(5, 0.2, 1 + right, 0.8) + nplus(0.2, 5, 0.8, 1 + up))
    status, out, _ = run(tmp_path, capsys)
    assert status == 0
    assert "N+ Activ at most 15.000 um from a substrate tie" in out


def test_nplus_in_nwell_is_no_area(tmp_path, capsys):
    write(tmp_path, [("NWell", 0, 0, 5, 5)] + nplus(1, 1, 4, 4))
    status, out, err = run(tmp_path, capsys)
    assert (status, err) == (0, "")
    assert "vdba: no N+ Activ in the p-well," in out


def test_pplus_in_nwell_is_no_tie(tmp_path, capsys):
    write(tmp_path, [("NWell", 0, 0, 5, 5)] + tie(1, 1, 4, 4) + nplus(10, 0, 12, 2))
    status, out, err = run(tmp_path, capsys)
    assert (status, out) == (2, "")
    assert "vdba holds N+ Activ in the p-well and no substrate tie" in err


# wide metal

def lines(rule, width, run, space, left=0.0):
    """A wide line and a narrow one above it over a parallel run, from left in um."""
    layer, *_, narrow = RULES[rule]
    return [(layer, left, 0, left + run + 4, width),
            (layer, left + 2, width + space, left + 2 + run, width + space + narrow)]


@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("rule", RULES)
def test_wide_metal_limits(tmp_path, capsys, rule, variant):
    layer, space, width, run_um, _ = RULES[rule]
    steps = VARIANTS[variant]
    drawn = [threshold + step * GRID for threshold, step in zip((width, run_um, space), steps)]
    write(tmp_path, lines(rule, *drawn))
    status, out, err = run(tmp_path, capsys)
    if steps[3]:
        assert (status, out) == (1, "")
        found = err.splitlines()
        assert len(found) == 1
        assert found[0].startswith(f"necova: vdba: {rule} on {layer}: {drawn[2]:.3f} um at (")
        assert found[0].endswith(f"um beside metal wider than {width:g} um over a run above {run_um:g} um, less "
                                 f"than {space:g} um")
        assert figures(found[0])[1:3] == pytest.approx((2 + drawn[1] / 2, drawn[0] + drawn[2] / 2), abs=0.001)
    else:
        assert (status, err) == (0, "")


def test_space_against_hand(tmp_path, capsys):
    shapes = lines("M1.e", 0.5, 3, 0.3)
    write(tmp_path, shapes)
    status, out, _ = run(tmp_path, capsys)
    assert status == 0
    gap = shapes[1][2] - shapes[0][4]
    assert f"least space beside wide metal M1.e {gap:.3f} um," in out


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_every_lower_metal_is_checked(tmp_path, capsys, layer):
    write(tmp_path, [(layer, 0, 0, 5, 0.4), (layer, 1, 0.635, 3, 0.835)])
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    rule = f"M{layer[-1]}.e"
    assert err.startswith(f"necova: vdba: {rule} on {layer}: 0.235 um at ")


def test_two_wide_lines_fail(tmp_path, capsys):
    write(tmp_path, [("Metal1", 0, 0, 5, 0.305), ("Metal1", 1, 0.52, 4, 0.825)])
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert err.startswith("necova: vdba: M1.e on Metal1: 0.215 um at ")


def test_topmetal2_under_ind_is_exempt(tmp_path, capsys):
    shapes = lines("TM2.bR", 5.005, 50.005, 4.995)
    write(tmp_path, shapes + [("IND", -1, -1, 55.005, 6.005)])
    status, _, err = run(tmp_path, capsys)
    assert (status, err) == (0, "")


@pytest.mark.parametrize("first, second", [(0.2, 0.215), (0.215, 0.2)])
def test_least_space_first(tmp_path, capsys, first, second):
    write(tmp_path, lines("M1.e", 0.5, 2, first) + lines("M1.e", 0.5, 2, second, left=20))
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    spaces = [figures(line)[0] for line in err.splitlines()]
    assert spaces == [0.2, 0.215]


@pytest.mark.parametrize("first, second", [(0.25, 0.3), (0.3, 0.25)])
def test_least_space_reported(tmp_path, capsys, first, second):
    write(tmp_path, lines("M1.e", 0.5, 2, first) + lines("M1.e", 0.5, 2, second, left=20))
    status, out, _ = run(tmp_path, capsys)
    assert status == 0
    assert "least space beside wide metal M1.e 0.250 um," in out


# inputs

def test_missing_layout_fails(tmp_path, capsys):
    status, out, err = run(tmp_path, capsys)
    assert (status, out) == (2, "")
    assert err == f"necova: layout {tmp_path}/sg13g2/vdba.gds not found; run 'make build'\n"


@pytest.mark.parametrize("garble", ["text", "truncated"])
def test_garbled_layout_fails(tmp_path, capsys, garble):
    path = write(tmp_path, straight(5))
    if garble == "text":
        path.write_text("not a layout\n")
    else:
        path.write_bytes(path.read_bytes()[:100])
    status, out, err = run(tmp_path, capsys)
    assert (status, out) == (2, "")
    assert err.startswith(f"necova: cannot read layout {path}: ")


def test_layout_without_the_cell_fails(tmp_path, capsys):
    write(tmp_path, straight(5), cell="other")
    status, out, err = run(tmp_path, capsys)
    assert (status, out) == (2, "")
    assert err.endswith("vdba.gds holds no cell vdba; it holds other\n")


def test_no_substrate_tie_fails(tmp_path, capsys):
    write(tmp_path, nplus(0, 0, 2, 2))
    status, out, err = run(tmp_path, capsys)
    assert (status, out) == (2, "")
    assert "no substrate tie (p+ Activ in the p-well), so LU.b cannot be measured" in err


def test_every_cell_named_is_read(tmp_path, capsys):
    write(tmp_path, straight(5))
    write(tmp_path, straight(7), cell="dtpair", name="dtpair")
    status, out, _ = run(tmp_path, capsys, "--cell", "vdba", "--cell", "dtpair")
    assert status == 0
    assert [line.split(",")[0] for line in out.splitlines()] == [
        "necova: vdba: N+ Activ at most 5.000 um from a substrate tie",
        "necova: dtpair: N+ Activ at most 7.000 um from a substrate tie"]
