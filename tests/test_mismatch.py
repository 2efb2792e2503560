import math
import re

import numpy as np
import pytest

from necova.equations import threshold_sigma
from necova.gmid import Table
from necova.kits import KitError, load
from necova.mismatch import (SAMPLES, SEED, STRUCTURES, MismatchError, deck, deviation, devices, figures, predicted,
                             run, within)

KITS = ("sky130", "sg13g2")
CASES = [(kit, name) for kit in KITS for name in STRUCTURES]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """One seeded run of each structure, made when a test first asks for it."""
    folder = tmp_path_factory.mktemp("mismatch")
    found = {}

    def get(kit, name):
        if (kit, name) not in found:
            found[kit, name] = run(kit, name, folder / kit / name)
        return found[kit, name]
    return get


@pytest.fixture(scope="module")
def expected(tables_folder):
    found = {}

    def get(kit, name):
        if (kit, name) not in found:
            found[kit, name] = predicted(kit, name, Table(load(kit), tables_folder))
        return found[kit, name]
    return get


def side_difference(result, name):
    units = STRUCTURES[name].units
    return result.shifts[:, :units].mean(axis=1) - result.shifts[:, units:].mean(axis=1)


# spread against the equations

@pytest.mark.parametrize("kit, name", CASES)
def test_spread_within_a_quarter_of_the_equations(kit, name, measured, expected):
    sigma = deviation(measured(kit, name).samples)
    prediction = expected(kit, name)
    assert within(sigma, prediction.sigma), (f"{kit} {name}: sigma {sigma:.4g} against {prediction.sigma:.4g} "
                                             f"predicted, {100 * (sigma / prediction.sigma - 1):+.1f} %")


@pytest.mark.parametrize("kit, name", CASES)
def test_each_sample_follows_its_own_threshold_draws(kit, name, measured, expected):
    # magnitude only, because the two kits give a pfet's delvto opposite signs
    result = measured(kit, name)
    slope = abs(np.polyfit(side_difference(result, name), result.samples, 1)[0])
    prediction = expected(kit, name)
    wanted = prediction.input_factor if name == "pair" else prediction.gain * prediction.gm_id
    assert within(slope, wanted), f"{kit} {name}: slope {slope:.4g} against {wanted:.4g}"


@pytest.mark.parametrize("kit", KITS)
def test_pair_offsets_average_near_zero(kit, measured, expected):
    samples = measured(kit, "pair").samples
    bound = 3 * expected(kit, "pair").sigma / math.sqrt(len(samples))
    assert abs(samples.mean()) < bound, f"{kit}: mean offset {samples.mean():.4g} V, bound {bound:.4g} V"


@pytest.mark.parametrize("kit", KITS)
def test_mirror_mean_is_the_tables_systematic_error(kit, measured, expected):
    samples = measured(kit, "mirror").samples
    prediction = expected(kit, "mirror")
    bound = 3 * prediction.sigma / math.sqrt(len(samples))
    assert abs(samples.mean() - (prediction.gain - 1)) < bound, (
        f"{kit}: mean error {samples.mean():.4g} against {prediction.gain - 1:.4g} from the tables")


# samples and seeds

@pytest.mark.parametrize("kit, name", CASES)
def test_every_device_draws_its_own_threshold(kit, name, measured):
    result = measured(kit, name)
    structure = STRUCTURES[name]
    shifts = result.shifts.ravel()
    assert result.shifts.shape == (SAMPLES, len(devices(structure)))
    assert len(np.unique(shifts)) == shifts.size
    assert len(np.unique(result.samples)) == SAMPLES
    kind = load(kit).device(structure.role)
    assert within(deviation(shifts), threshold_sigma(kind, structure.width_um, structure.length_um))


@pytest.mark.parametrize("kit", KITS)
def test_same_seed_repeats_and_another_seed_differs(kit, measured, tmp_path):
    first = measured(kit, "mirror")
    again = run(kit, "mirror", tmp_path / "again")
    other = run(kit, "mirror", tmp_path / "other", seed=SEED + 1)
    assert np.array_equal(first.samples, again.samples)
    assert np.array_equal(first.shifts, again.shifts)
    assert not np.any(np.isin(other.shifts, first.shifts))


@pytest.mark.parametrize("kit, name", CASES)
def test_deck_repeats_each_device_without_multiplier(kit, name):
    text = deck(kit, name)
    instances = [line.split() for line in text.splitlines() if line.lower().startswith("x")]
    assert len(instances) == SAMPLES * len(devices(STRUCTURES[name]))
    assert not any(word.lower().startswith(("m=", "mult=")) for words in instances for word in words)
    assert f".options seed={SEED}" in text.splitlines()
    assert load(kit).simulation.section("tt", mismatch=True) in text.splitlines()[2]


# failures

def test_process_without_mismatch_section_fails(tmp_path):
    with pytest.raises(KitError, match="no mismatch section for the process 'll'"):
        run("sky130", "pair", tmp_path / "ll", process="ll")
    assert not (tmp_path / "ll").exists()


def test_unknown_kit_fails(tmp_path, tables_folder):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        deck("nokit", "pair")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        run("nokit", "pair", tmp_path / "nokit")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        predicted("nokit", "pair", tables_folder)
    assert not (tmp_path / "nokit").exists()


def test_unknown_structure_fails():
    with pytest.raises(MismatchError, match="no test structure 'ladder'"):
        deck("sky130", "ladder")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        deck("sg13g2", "pair")


@pytest.fixture
def printed(measured):
    return (measured("sg13g2", "pair").folder / "pair.out").read_text()


def test_printed_figures_read_back(printed, measured):
    samples, shifts = figures(printed, STRUCTURES["pair"])
    assert np.array_equal(samples, measured("sg13g2", "pair").samples)
    assert np.array_equal(shifts, measured("sg13g2", "pair").shifts)


@pytest.mark.parametrize("doctor, message", [
    (lambda text: re.sub(r"(?m)^sample_17 = .*\n", "", text), "printed no sample 17"),
    (lambda text: re.sub(r"(?m)^shift_9_b2 = .*\n", "", text), "printed no shift 9 b2"),
    (lambda text: re.sub(r"(?m)^(sample_3 = ).*$", r"\1garbage", text), "'sample_3 = garbage' does not hold"),
    (lambda text: re.sub(r"(?m)^(sample_5 = ).*$", r"\1nan", text), "'sample_5 = nan' does not hold"),
    (lambda text: re.sub(r"(?m)^(shift_2_a1 = ).*$", r"\1", text), "'shift_2_a1 =' does not hold"),
    (lambda text: re.sub(r"(?m)^sample_12 = ", "sample_12 : ", text), "unreadable line 'sample_12 :"),
    (lambda text: text + "sample_2 = 1.0e-03\n", "sample 2 is printed twice"),
    (lambda text: text + "sample_41 = 1.0e-03\n", "names no sample"),
    (lambda text: text + "shift_4_c1 = 1.0e-03\n", "names no sample"),
    (lambda text: text[:text.rindex("\n", 0, len(text) // 2) + 1], "printed no"),
    (lambda text: text[:text.index("=", len(text) // 2)], "unreadable line"),
    (lambda text: "", "printed no sample 1, sample 2"),
])
def test_doctored_output_fails(printed, doctor, message):
    with pytest.raises(MismatchError, match=re.escape(message)):
        figures(doctor(printed), STRUCTURES["pair"])


# the comparison helper

@pytest.mark.parametrize("ratio, inside", [(1.24, True), (1.26, False), (0.76, True), (0.74, False)])
def test_limit_of_a_quarter(ratio, inside):
    assert within(ratio * 2.61e-3, 2.61e-3) is inside


def test_comparison_of_unusable_figures_fails():
    for measured_value, expected_value in ((1.0, 0.0), (1.0, -1.0), (math.nan, 1.0), (1.0, math.inf), (-1.0, 1.0)):
        with pytest.raises(MismatchError, match="cannot compare"):
            within(measured_value, expected_value)
    with pytest.raises(MismatchError, match="at least two finite samples"):
        deviation([1e-3])
    with pytest.raises(MismatchError, match="1 are not finite"):
        deviation([1e-3, math.nan, 2e-3])
