import math
import os
import re
from pathlib import Path

import pytest

from necova import vdba_sizing as sizing
from necova.cli import main
from necova.equations import thermal_voltage, threshold_sigma
from necova.gmid import Table
from necova.kits import load
from necova.predict import Devices
from necova.sizing import Check, Ledger, SizingError, read_limits
from necova.spice import run_ngspice
from necova.vdba import Block, DesignError, Size, read_record
from single_device import printed

CASES = Path(__file__).parent / "cases"
TWO_CORNERS = CASES / "limits_two_corners.toml"


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


@pytest.fixture(scope="module")
def table(kit, tables_folder):
    return Table(kit, tables_folder)


@pytest.fixture(scope="module")
def design(kit):
    return sizing.starting_design(kit)


@pytest.fixture(scope="module")
def predicted(kit, design, table, tmp_path_factory):
    """One prediction of the starting design at two corners."""
    return sizing.predict(kit, design, table, TWO_CORNERS, tmp_path_factory.mktemp("predict"), jobs=2)


def typical_block(design, table):
    return Block(design, Devices(table, "tt", 27), 0.5, lambda vsg: 0.0)


# hand checks at tt, 27 C

def hand_gm(design, table, with_pair_conductance):
    block = typical_block(design, table)
    vcm = block.reference()[0]
    tail_v, tail, side_a, _ = block.front(vcm, vcm)
    # n_DT from the slope of the tables' gate-tied I_D over 2 mV at the pair's operating point
    vsg, vsd = tail_v - vcm, tail_v - side_a[2]
    current = [block.devices.current("pfet", "gate", design.pair, vsg + step, vsd) for step in (-1e-3, 1e-3)]
    thermal = thermal_voltage(27)
    slope_factor = 2e-3 / (math.log(current[1] / current[0]) * thermal)
    ratio = design.load_output.units * design.load_output.width_um / design.load_output.length_um / (
        design.load.units * design.load.width_um / design.load.length_um)
    hand = ratio * tail.id / (2 * slope_factor * thermal)
    if with_pair_conductance:
        # the pair's own g_ds works against its diode load
        pair = block.devices.point("pfet", "gate", design.pair, vsg, vsd)
        load = block.devices.point("nfet", "source", design.load, side_a[2], side_a[2])
        hand /= 1 + pair.gds / (load.gm + load.gds)
    assert 1.05 < slope_factor < 1.6
    return block.transconductance(vcm, 0.25), hand


@pytest.mark.xfail(strict=True, reason="B I_T/(2 n U_T) leaves out the pair's g_ds against its diode load, "
                                       "3 % at the first record's 5/1 pair")
def test_gm_equals_the_hand_formula(table):
    predicted, hand = hand_gm(read_record(CASES / "vdba_sky130_first.toml"), table, with_pair_conductance=False)
    assert predicted == pytest.approx(hand, rel=0.02)


def test_gm_equals_the_hand_formula_at_the_starting_pair(design, table):
    # the starting design's 5/2 pair has less g_ds against its load than the first record's 5/1
    predicted, hand = hand_gm(design, table, with_pair_conductance=False)
    assert predicted == pytest.approx(hand, rel=0.02)


def test_gm_equals_the_hand_formula_with_the_pair_conductance(design, table):
    predicted, hand = hand_gm(design, table, with_pair_conductance=True)
    assert predicted == pytest.approx(hand, rel=0.01)


def test_supply_is_the_sum_of_the_branch_currents(design, predicted):
    corners, _, results = predicted
    figures = results["typ_27c_0v50"]
    unit = 10e-9 * design.bias_output_units / design.bias_diode_units / design.pfet_diode_units
    # the tail sits a few U_T below vdd, where the weak-inversion drain term takes its share
    tail = design.tail_units * unit * (1 - math.exp(-figures["vds_ut"]["ptail"]))
    nominal = (design.pfet_diode_units + design.reference_copy_units) * unit + 2 * tail + figures["buffer_na"] * 1e-9
    assert figures["supply_na"] == pytest.approx(nominal * 1e9, rel=0.10)


def test_pair_offset_is_pelgrom_times_the_slope_ratio(kit, design, table):
    block = typical_block(design, table)
    vcm = block.reference()[0]
    tail_v, _, side_a, _ = block.front(vcm, vcm)
    point = block.devices.point("pfet", "gate", design.pair, tail_v - vcm, tail_v - side_a[2])
    kind = kit.device("pfet")
    per_device = kind.vt_mismatch_mv_um * 1e-3 / math.sqrt(design.pair.width_um * design.pair.length_um
                                                             * design.pair.units)
    assert per_device == pytest.approx(threshold_sigma(kind, design.pair.width_um, design.pair.length_um,
                                                       design.pair.units))
    expected = math.sqrt(2) * per_device * point.gm / point.gm_gate_tied
    assert sizing.pair_offset(kind, design.pair, point) == pytest.approx(expected, rel=1e-9)
    assert 0.6 < point.gm / point.gm_gate_tied < 0.95


def test_dtpair_offset_against_signoffs_samples(kit, table):
    # signoff's 40-sample run of dtpair (5/2, two units a side, tt, 27 C, 0.5 V) gave 2.42 mV
    devices = Devices(table, "tt", 27)
    size = Size(5, 2, 2)
    vsg = devices.vgs_for("pfet", "gate", size, 0.2, 2.5e-9)
    point = devices.point("pfet", "gate", size, vsg, 0.2)
    assert sizing.pair_offset(kit.device("pfet"), size, point) == pytest.approx(2.42e-3, rel=0.25)


# copy error of the pfet bias diode at the hot fast corner

def test_copy_error_at_fs_85_against_ngspice(kit, design, table, tmp_path):
    devices = Devices(table, "fs", 85)
    current = 4e-9
    diode = design.bias_pfet.times(design.pfet_diode_units)
    vsg = devices.diode("pfet", "gate", diode, current)
    predicted = devices.current("pfet", "gate", design.bias_pfet, vsg, 0.25) / (current / design.pfet_diode_units)
    parameters = kit.instance_parameters(design.bias_pfet.width_um, design.bias_pfet.length_um)
    model = kit.device("pfet").model
    units = "\n".join(f"xd{index} bp bp vdd bp {model} {parameters}" for index in range(design.pfet_diode_units))
    deck = "\n".join([
        "pfet bias diode and one copy at fs, 85 C",
        f'.lib "{os.environ["PDK_ROOT"]}/{kit.simulation.library}" fs', ".temp 85", ".options num_threads=1",
        "vdd vdd 0 0.5", f"ib bp 0 {current:g}", units, f"xc c bp vdd bp {model} {parameters}", "vc c 0 0.25",
        ".control", "op", "print i(vc) v(bp)", ".endc", ".end", ""])
    text = run_ngspice(kit, deck, tmp_path)
    measured = printed(text, "i(vc)") / (current / design.pfet_diode_units)
    assert 0.5 - printed(text, "v(bp)") == pytest.approx(vsg, abs=0.003)
    assert predicted > 1.05
    assert predicted == pytest.approx(measured, rel=0.05)


# constraints just past their limits

def limits_with(tmp_path, moves):
    """The two-corner limits with each (row, bound, value) of moves written in."""
    text = TWO_CORNERS.read_text()
    for row, bound, value in moves:
        block = re.search(rf'(\[\[spec\]\]\nname = "{row}"\n(?:.*\n)*?){bound} = [-\d.]+', text)
        assert block, f"no {bound} in row {row}"
        text = text[:block.start()] + block.group(1) + f"{bound} = {value:.4f}" + text[block.end():]
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


MOVED = [
    ("supply_current", "max", lambda ledger: worst(ledger, "supply_current"), -1),
    ("gm", "min", lambda ledger: worst(ledger, "gm", low=True), +1),
]


def moved_value(ledger, corner_value, sense, past):
    return corner_value(ledger).value + sense * (0.05 if past else -0.05)


@pytest.fixture(scope="module")
def moved(kit, design, table, predicted, tmp_path_factory):
    """One prediction with every row of MOVED just past its limit, and one with every row just inside. The
    supply and gm checks read no other row's bound, so the rows can move together."""
    _, ledger, _ = predicted
    found = {}

    def get(past):
        if past not in found:
            folder = tmp_path_factory.mktemp("past" if past else "inside")
            moves = [(row, bound, moved_value(ledger, corner_value, sense, past))
                     for row, bound, corner_value, sense in MOVED]
            found[past] = sizing.predict(kit, design, table, limits_with(folder, moves), folder, jobs=2)
        return found[past]
    return get


@pytest.mark.parametrize("row, bound, corner_value, sense", MOVED)
@pytest.mark.parametrize("past", [True, False])
def test_row_just_past_its_limit_fails_and_just_inside_passes(predicted, moved, row, bound, corner_value, sense,
                                                              past):
    _, ledger, _ = predicted
    check = corner_value(ledger)
    value = moved_value(ledger, corner_value, sense, past)
    corners, checked, _ = moved(past)
    found = [item for item in checked.checks if item.constraint == row and item.corner == check.corner
             and not item.met]
    if past:
        assert found, f"{row} at {check.corner} passed {bound} = {value}"
        assert check.corner in found[0].describe() and row in found[0].describe()
    else:
        assert not found


def worst(ledger, constraint, low=False):
    checks = [check for check in ledger.checks if check.constraint == constraint
              and (check.minimum is not None if low else check.maximum is not None)]
    return min(checks, key=lambda check: check.margin)


def test_a_failing_diode_names_the_device():
    ledger = Ledger()
    ledger.add("diode_fit", "sf_m40c_0v50", 0.04, minimum=0.06, device="pbd")
    assert "diode_fit (pbd) at sf_m40c_0v50" in ledger.failures()[0].describe()


# worst-corner selection

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_corner_is_the_same_in_both_orders(order):
    values = {"a": 75.0, "b": 71.0}
    ledger = Ledger()
    for corner in order:
        ledger.add("gm", corner, values[corner], minimum=70)
    assert [check.corner for check in ledger.worst()] == ["b"]
    ledger = Ledger()
    for corner in order:
        ledger.add("supply_current", corner, {"a": 60.0, "b": 79.0}[corner], maximum=80)
    assert [check.corner for check in ledger.worst()] == ["b"]


def test_check_margins_by_hand():
    assert Check("gm", "x", 71.0, minimum=70, maximum=250).margin == pytest.approx(1.0)
    assert Check("gm", "x", 249.0, minimum=70, maximum=250).margin == pytest.approx(1.0)
    assert not Check("supply_current", "x", 80.01, maximum=80).met
    assert not Check("gm", "x", math.nan, minimum=70).met


# bad input

def test_missing_tables_fail_and_write_nothing(tmp_path, capsys):
    assert main(["size", "sky130", "--out", str(tmp_path)]) == 2
    assert "run 'necova tables sky130' first" in capsys.readouterr().err
    assert not list((tmp_path / "designs").glob("*.toml"))


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(TWO_CORNERS.read_text().replace('vdd = 0.5\n', 'vdd = "half"\n', 1))
    with pytest.raises(SizingError, match="corner 1 is incomplete or garbled"):
        read_limits(path)
    path.write_text("[[corner]\nname =")
    with pytest.raises(SizingError, match=str(path)):
        read_limits(path)


def test_record_round_trip_and_unknown_device(design, tmp_path):
    path = tmp_path / "vdba.toml"
    path.write_text(design.record("# test record"))
    assert read_record(path) == design
    path.write_text(path.read_text().replace("[sizes]\n", "[sizes]\nwidget = { width_um = 1, length_um = 1, "
                                                            "units = 1 }\n"))
    with pytest.raises(DesignError, match="unknown devices or counts: widget"):
        read_record(path)


def test_unknown_kit_fails(capsys):
    assert main(["size", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


@pytest.mark.parametrize("command", [["size", "sky130"], ["build", "sky130"]])
def test_output_below_a_file_fails_clearly(tmp_path, capsys, command):
    blocker = tmp_path / "file"
    blocker.write_text("")
    assert main(command + ["--out", str(blocker)]) == 2
    assert "cannot write to" in capsys.readouterr().err


# the whole block against one ngspice operating point

def block_deck(kit, design, process, temperature, vdd):
    lines = [f".subckt vdba {' '.join(port.name for port in design.circuit().ports)}"]
    for device in design.devices():
        lines.append(f"x{device.name} {' '.join(device.terminals)} {kit.device(device.role).model} "
                     f"{kit.instance_parameters(device.width_um, device.length_um)}")
    # an ideal Miller capacitor, since this deck checks operating points only
    lines += [f"cmiller b1 w {design.miller_pf:g}p", ".ends vdba"]
    return "\n".join([
        f"vdba operating point at {process}, {temperature} C, {vdd} V",
        f'.lib "{os.environ["PDK_ROOT"]}/{kit.simulation.library}" {process}', f".temp {temperature}",
        ".options num_threads=1", *lines,
        f"vsup vdd 0 {vdd}", "ib 0 ibias 10n", f"vz z 0 {vdd / 2}",
        "ep p 0 vcm pd 1", "vd pd 0 0", "en n 0 vcm 0 1",
        "xdut vdd 0 ibias p n z w vcm vdba",
        ".control", "op", "print v(vcm) v(xdut.bp) v(xdut.tail) i(vsup)",
        "dc vd -0.001 0.001 0.001", "let gm = -deriv(i(vz))", "print gm[1]", ".endc", ".end", ""])


@pytest.mark.parametrize("corner", ["typ_27c_0v50", "sf_85c_0v50"])
def test_operating_point_against_ngspice(kit, design, table, predicted, tmp_path, corner):
    corners, _, results = predicted
    found = [item for item in corners if item.name == corner][0]
    text = run_ngspice(kit, block_deck(kit, design, found.process, found.temperature_c, found.vdd), tmp_path)
    block = Block(design, Devices(table, found.process, found.temperature_c), found.vdd, lambda vsg: 0.0)
    vcm = block.reference()[0]
    assert vcm == pytest.approx(printed(text, "v(vcm)"), abs=0.005)
    assert found.vdd - block.chain.vsg_bias == pytest.approx(printed(text, "v(xdut.bp)"), abs=0.003)
    assert block.front(vcm, vcm)[0] == pytest.approx(printed(text, "v(xdut.tail)"), abs=0.005)
    # p is vcm less vd in the deck, so dIz/dVp is the negative slope over vd
    assert results[corner]["gm_nav"] * 1e-9 == pytest.approx(printed(text, "gm[1]"), rel=0.10)
    # the transistor models hold no pnp, so its predicted substrate current is left out here
    without_pnp = (results[corner]["supply_na"] - results[corner]["pnp_na"]) * 1e-9
    assert without_pnp == pytest.approx(-printed(text, "i(vsup)"), rel=0.05)
