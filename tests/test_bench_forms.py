"""The benches as signoff runs them against their earlier forms (tests/cases/benches_before), which took their
figures from fine sweeps, on the schematic of the committed SKY130 record at tt, 27 C and 0.5 V; and the gm
bench's range finder on a stand-in block of ideal elements whose curve is known in closed form."""
import math
import os
from pathlib import Path

import pytest

from necova.kits import load
from necova.spice import run_ngspice
from necova.vdba import read_record
from single_device import printed

ROOT = Path(__file__).resolve().parent.parent
BEFORE = ROOT / "tests" / "cases" / "benches_before"
BLOCK = "xdut vdd 0 ibias p"


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """Runs a bench's text on the schematic and returns ngspice's output, once for each name."""
    kit = load("sky130")
    record = ROOT / "designs" / "vdba_sky130.toml"
    folder = tmp_path_factory.mktemp("bench_forms")
    netlist = folder / "vdba.spice"
    netlist.write_text(read_record(record).netlist(kit, record))
    library = Path(os.environ["PDK_ROOT"]) / kit.simulation.library
    outputs = {}

    def run(name, text):
        if name not in outputs:
            title, body = text.split("\n", 1)
            deck = "\n".join([title, f'.lib "{library}" {kit.simulation.section("tt")}', ".temp 27",
                              ".options num_threads=1", ".param vdd=0.5", f'.include "{netlist}"', body])
            outputs[name] = run_ngspice(kit, deck, folder / name)
        return outputs[name]
    return run


def both(schematic, bench, before_text=None):
    before = before_text or (BEFORE / f"{bench}.sp").read_text()
    return (schematic(f"{bench}_before", before),
            schematic(f"{bench}_now", (ROOT / "benches" / f"{bench}.sp").read_text()))


@pytest.mark.parametrize("bench, figure", [("follower", "gain"), ("follower", "peaking_db"),
                                           ("buffer", "gain"), ("buffer_vcm", "gain")])
def test_figure_as_before(schematic, bench, figure):
    before, now = both(schematic, bench)
    old, new = printed(before, figure), printed(now, figure)
    print(f"{bench}.{figure}: before {old:.6g}, now {new:.6g}")
    assert new == pytest.approx(old, rel=0.01, abs=1e-6)


def test_offset_as_before(schematic):
    before, now = both(schematic, "offset")
    old, new = printed(before, "offset_mv"), printed(now, "offset_mv")
    print(f"offset.offset_mv: before {old:.4f} mV, now {new:.4f} mV")
    assert abs(new - old) <= 0.2


def test_offset_servo_against_the_sweep_with_a_shifted_input(schematic):
    """A 12 mV source in series with n shifts the offset by 12 mV in both forms."""
    shift = "en n 0 vcm 0 1"
    shifted = "en n nx vcm 0 1\nvshift nx 0 0.012"
    before = (BEFORE / "offset.sp").read_text().replace(shift, shifted)
    now = (ROOT / "benches" / "offset.sp").read_text().replace(shift, shifted)
    assert shift in (BEFORE / "offset.sp").read_text() and shift in (ROOT / "benches" / "offset.sp").read_text()
    old = printed(schematic("offset_shift_before", before), "offset_mv")
    new = printed(schematic("offset_shift_now", now), "offset_mv")
    print(f"offset with n 12 mV up: before {old:.4f} mV, now {new:.4f} mV")
    assert abs(new - old) <= 0.2
    assert new == pytest.approx(12, abs=1.0)


@pytest.mark.parametrize("figure", ["gm_nav", "gm_bw_hz", "z_capacitance_pf"])
def test_gm_figure_as_before(schematic, figure):
    before, now = both(schematic, "gm")
    old, new = printed(before, figure), printed(now, figure)
    print(f"gm.{figure}: before {old:.6g}, now {new:.6g}")
    assert new == pytest.approx(old, rel=0.01)


def test_range_as_the_earlier_count_on_a_fine_grid(schematic):
    """The earlier bench counted whole 2 mV steps, which can lose up to 4 mV. The same count on a 0.1 mV
    grid holds the width within 0.2 mV, and the interpolated crossings of the 5 mV sweep must agree with it."""
    text = (BEFORE / "gm.sp").read_text()
    for old, new in [("dc vd -0.2 0.2 0.002", "dc vd -0.2 0.2 0.0001"), ("let middle = 100", "let middle = 2000"),
                     ("let range_mv = (high - low) * 2", "let range_mv = (high - low) * 0.1")]:
        assert old in text
        text = text.replace(old, new)
    coarse, now = both(schematic, "gm")
    fine = schematic("gm_before_fine", text)
    counted, interpolated = printed(fine, "range_mv"), printed(now, "range_mv")
    print(f"gm.range_mv: before {printed(coarse, 'range_mv'):.1f} mV on 2 mV steps, {counted:.1f} mV on "
          f"0.1 mV steps, now {interpolated:.2f} mV")
    assert interpolated == pytest.approx(counted, rel=0.01)


# the range finder on a stand-in block: z sources I0 tanh((Vp - Vn - shift) / a), summed over one or two
# pairs, so that dIz/dVd is a sech^2 curve (or two) of known width

def stand_in(pairs, scale_v, current_a=5e-9):
    terms = " + ".join(f"tanh((v(p) - v(n) - {shift}) / {scale_v})" for shift in pairs)
    return "\n".join([
        ".subckt vdba vdd vss ibias p n z w vcm",
        "vref vcm vss 0.25",
        "rbias ibias vss 1meg",
        f"bz vss z i = {current_a} * ({terms})",
        "rz z vss 1e15",
        "ew w vss z vss 1",
        ".ends"])


def range_run(tmp_path, pairs, scale_v):
    title, body = (ROOT / "benches" / "gm.sp").read_text().split("\n", 1)
    deck = "\n".join([title, ".param vdd=0.5", stand_in(pairs, scale_v), body])
    return run_ngspice(None, deck, tmp_path)


def test_range_of_a_sech_squared_curve(tmp_path):
    """n = 1.3 at 27 C gives a = 2 n U_T and a width of 1.3098 n U_T, within 1%."""
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    slope_factor = 1.3
    width = 2 * math.acosh(1 / math.sqrt(0.9)) * 2 * slope_factor * thermal
    text = range_run(tmp_path, [0], 2 * slope_factor * thermal)
    print(f"range_mv {printed(text, 'range_mv'):.3f} against {width * 1e3:.3f}")
    assert printed(text, "range_mv") == pytest.approx(width * 1e3, rel=0.01)
    assert printed(text, "gm_nav") == pytest.approx(5e-9 / (2 * slope_factor * thermal) * 1e9, rel=0.001)


def test_range_of_a_curve_with_its_peak_off_centre(tmp_path):
    """A 9 mV offset keeps the same width while zero stays inside the run, in either sense."""
    scale = 0.06
    width = 2 * math.acosh(1 / math.sqrt(0.9)) * scale * 1e3
    for shift in (0.009, -0.009):
        text = range_run(tmp_path / f"shift_{shift}", [shift], scale)
        assert printed(text, "range_mv") == pytest.approx(width, rel=0.01)


def test_range_where_the_centre_dips(tmp_path):
    """Two pairs at +-40 mV with a = 30 mV put the centre at 0.48 of the peak: the range is 0."""
    text = range_run(tmp_path, [0.04, -0.04], 0.03)
    assert printed(text, "range_mv") == 0


@pytest.mark.parametrize("shift, width", [(0.034, 86.56), (0.035, 0)])
def test_range_either_side_of_the_centre_limit(tmp_path, shift, width):
    """Two pairs at +-34 mV with a = 40 mV hold the centre at 0.914 of the peak, and the run spans both lobes
    (86.56 mV from the same curve at 1 uV steps in numpy); at +-35 mV the centre falls to 0.894 and the range
    is 0."""
    text = range_run(tmp_path, [shift, -shift], 0.04)
    assert printed(text, "range_mv") == pytest.approx(width, rel=0.01)


def test_range_cut_by_the_end_of_the_sweep(tmp_path):
    """a = 0.3 V keeps dIz/dVd within 10% of its peak over the whole 120 mV sweep: no width is printed."""
    text = range_run(tmp_path, [0], 0.3)
    assert "reaches the end of the sweep" in text
    with pytest.raises(AssertionError, match="printed no range_mv"):
        printed(text, "range_mv")


def offset_run(tmp_path, pairs, scale_v, current_a=5e-9, constant_a=0.0):
    title, body = (ROOT / "benches" / "offset.sp").read_text().split("\n", 1)
    block = stand_in(pairs, scale_v, current_a).replace("rz z vss 1e15", f"rz z vss 1e15\niz vss z {constant_a}")
    return run_ngspice(None, "\n".join([title, ".param vdd=0.5", block, body]), tmp_path)


@pytest.mark.parametrize("shift", [0.025, -0.025, 0.0004])
def test_offset_of_a_shifted_curve(tmp_path, shift):
    """The z current crosses zero exactly at the stand-in's shift, in either sense and close to zero."""
    text = offset_run(tmp_path, [shift], 0.06)
    assert printed(text, "offset_mv") == pytest.approx(shift * 1e3, abs=0.001)


def test_offset_of_a_curve_without_a_zero(tmp_path):
    """6 nA out of z on top of at most 5 nA from the pair: no secant step finds a zero, and no figure is
    printed."""
    text = offset_run(tmp_path, [0], 0.06, constant_a=6e-9)
    assert "keeps its sign" in text
    with pytest.raises(AssertionError, match="printed no offset_mv"):
        printed(text, "offset_mv")
