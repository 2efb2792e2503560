import math

import numpy as np
import pytest

from necova import equations
from necova.equations import EquationError, FitError, WeakInversion, fit, thermal_voltage
from necova.gmid import Table, TableError
from necova.kits import load
from necova.spice import run_ngspice
from single_device import devices_deck, operating_points, printed

DEVICES = [("sky130", "pfet"), ("sky130", "nfet"), ("sg13g2", "pfet"), ("sg13g2", "nfet")]
GEOMETRY = {"sky130": (5, 2), "sg13g2": (5, 2)}
LONG = {"sky130": (2, 4), "sg13g2": (2, 5)}
FRACTIONS = (1 / 3, 2 / 3)
BELOW = (0.2, 0.12)
STEP = 1e-3


def fitted(tables_folder, geometry):
    found = {}
    for kit_name, role in DEVICES:
        width, length = geometry[kit_name]
        found[(kit_name, role)] = fit(Table(load(kit_name), tables_folder), role, "tt", 27, length, width)
    return found


@pytest.fixture(scope="module")
def fits(tables_folder):
    return fitted(tables_folder, GEOMETRY)


@pytest.fixture(scope="module")
def long_fits(tables_folder):
    return fitted(tables_folder, LONG)


def biases(kit_name, fits, long_fits, tables_folder):
    """Every single-device operating point of the comparisons below, by test and case, all at tt and 27 C."""
    thermal = thermal_voltage(27)
    found = {}
    for role in ("pfet", "nfet"):
        width, length = GEOMETRY[kit_name]
        short = dict(role=role, width_um=width, length_um=length, tie="source", vds=0.2)
        law = fits[(kit_name, role)]
        low, high = law.plateau_v
        for fraction in FRACTIONS:
            found["weak", role, fraction] = dict(short, vgs=round(low + fraction * (high - low), 4))
        for below in BELOW:
            found["below", role, below] = dict(short, vgs=round(law.threshold_v - below, 4))

        width, length = LONG[kit_name]
        long_law = long_fits[(kit_name, role)]
        for name, vgs in (("plateau", round(sum(long_law.plateau_v) / 2, 4)),
                          ("threshold", round(long_law.threshold_v - 0.15, 4))):
            for vds in (thermal, 6 * thermal):
                found[name, role, vds] = dict(role=role, width_um=width, length_um=length, tie="source", vgs=vgs,
                                              vds=vds)

    width, length = GEOMETRY[kit_name]
    vsg = round(Table(load(kit_name), tables_folder).vgs_at("pfet", "tt", 27, "gate", length, width, 0.2, 1e-10), 4)
    for vgs in (vsg - STEP, vsg + STEP):
        found["gate tied", vgs] = dict(role="pfet", width_um=width, length_um=length, tie="gate", vgs=vgs,
                                      vds=0.2)
    return found


@pytest.fixture(scope="module")
def simulated(fits, long_fits, tables_folder, tmp_path_factory):
    """Drain currents at every bias of a kit from one ngspice run, made when a test first asks for the kit."""
    found = {}

    def get(kit_name):
        if kit_name not in found:
            points = biases(kit_name, fits, long_fits, tables_folder)
            currents = operating_points(load(kit_name), tmp_path_factory.mktemp(f"points_{kit_name}"), "tt", 27,
                                        points)
            found[kit_name] = {key: (points[key], currents[key]) for key in points}
        return found[kit_name]
    return get


def test_thermal_voltage_is_kt_over_q():
    assert thermal_voltage(27) == pytest.approx(0.0258649, rel=1e-5)
    assert thermal_voltage(-40) / thermal_voltage(85) == pytest.approx(233.15 / 358.15)


# drain current in weak inversion against single-device runs

MODERATE = "the exponential law leaves the device here: V_GS lies above the g_m/I_D plateau of the fit"
BELOW_THRESHOLD_MISSES = {("sky130", "pfet", 0.2), ("sky130", "pfet", 0.12), ("sky130", "nfet", 0.12)}
DRAIN = "the model's current keeps a drain-voltage dependence beyond 1 - exp(-V_DS/U_T) at this geometry"
DRAIN_TERM_MISSES = {("sky130", "pfet"), ("sky130", "nfet"), ("sg13g2", "nfet")}


def miss_if(condition, reason=MODERATE):
    return [pytest.mark.xfail(strict=True, reason=reason)] if condition else []


@pytest.mark.parametrize("kit_name,role", DEVICES)
@pytest.mark.parametrize("fraction", FRACTIONS)
def test_weak_inversion_current_within_ten_percent(kit_name, role, fraction, fits, simulated):
    law = fits[(kit_name, role)]
    bias, current = simulated(kit_name)["weak", role, fraction]
    assert law.drain_current(bias["vgs"], 0.2) == pytest.approx(current, rel=0.10)


@pytest.mark.parametrize("kit_name,role,below", [
    pytest.param(kit_name, role, below, marks=miss_if((kit_name, role, below) in BELOW_THRESHOLD_MISSES))
    for below in BELOW for kit_name, role in DEVICES])
def test_current_below_threshold_within_ten_percent(kit_name, role, below, fits, simulated):
    law = fits[(kit_name, role)]
    bias, current = simulated(kit_name)["below", role, below]
    assert law.drain_current(bias["vgs"], 0.2) == pytest.approx(current, rel=0.10)


def drain_term(points, name, role, law):
    thermal = thermal_voltage(27)
    (bias, low), (_, high) = points[name, role, thermal], points[name, role, 6 * thermal]
    vgs = bias["vgs"]
    expected = (1 - math.exp(-1)) / (1 - math.exp(-6))
    assert expected == pytest.approx(0.632 / 0.998, rel=1e-3)
    assert law.drain_current(vgs, thermal) / law.drain_current(vgs, 6 * thermal) == pytest.approx(expected)
    return low / high, expected


@pytest.mark.parametrize("kit_name,role", [
    pytest.param(kit_name, role, marks=miss_if((kit_name, role) in DRAIN_TERM_MISSES, DRAIN))
    for kit_name, role in DEVICES])
def test_drain_term_at_one_thermal_voltage(kit_name, role, long_fits, simulated):
    measured, expected = drain_term(simulated(kit_name), "plateau", role, long_fits[(kit_name, role)])
    assert measured == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("kit_name,role", [
    pytest.param(kit_name, role, marks=miss_if((kit_name, role) in DRAIN_TERM_MISSES, DRAIN))
    for kit_name, role in DEVICES])
def test_drain_term_below_threshold(kit_name, role, long_fits, simulated):
    measured, expected = drain_term(simulated(kit_name), "threshold", role, long_fits[(kit_name, role)])
    assert measured == pytest.approx(expected, rel=0.05)


# DTMOS slope and threshold shift

def gate_tied_derivative(points, vsg):
    """g_m/I_D of a gate-tied device from two ngspice operating points a step either side of vsg."""
    (_, low), (_, high) = points["gate tied", vsg - STEP], points["gate tied", vsg + STEP]
    return math.log(high / low) / (2 * STEP)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_dtmos_gm_over_id_uses_the_gate_tied_slope(kit_name, fits, tables_folder, simulated):
    kit = load(kit_name)
    law = fits[(kit_name, "pfet")]
    width, length = GEOMETRY[kit_name]
    vsg = round(Table(kit, tables_folder).vgs_at("pfet", "tt", 27, "gate", length, width, 0.2, 1e-10), 4)
    measured = gate_tied_derivative(simulated(kit_name), vsg)

    predicted = law.dtmos_transconductance(1.0, vsg)
    body_at_source = law.transconductance(1.0)
    assert predicted == pytest.approx(measured, rel=0.05)
    assert abs(body_at_source / measured - 1) > 0.15


def thresholds(kit, role, width, length, body_biases, current, folder):
    """V_GS at which the drain current reaches current, for each body bias from the source (negative is
    forward). One device for each bias sits in one deck, and each is swept in turn."""
    polarity = kit.device(role).polarity
    drive, node = ("vg", "g") if polarity == "n" else ("vs", "s")
    devices = {str(index): dict(role=role, width_um=width, length_um=length, tie="bias", vbs=vbs)
               for index, vbs in enumerate(body_biases)}
    control = []
    for index in devices:
        control += [f"dc {drive}_{index} 0 0.6 0.0002",
                    f"meas dc at_{index} find v({node}_{index}) when "
                    f"i(vprobe_{index})={'' if polarity == 'n' else '-'}{current}"]
    text = run_ngspice(kit, devices_deck(kit, "tt", 27, devices, control), folder)
    return [printed(text, f"at_{index}") for index in devices]


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_threshold_shift_at_a_forward_body_bias(kit_name, fits, tmp_path):
    kit = load(kit_name)
    law = fits[(kit_name, "pfet")]
    width, length = GEOMETRY[kit_name]
    current = law.drain_current(law.threshold_v - 0.15, 0.2)
    # a pfet's body below its source is forward-biased, which the deck writes as vbs = +0.2 from the source
    zero, forward = thresholds(kit, "pfet", width, length, (0.0, 0.2), current, tmp_path)
    assert law.threshold(-0.2) - law.threshold(0.0) == pytest.approx(forward - zero, abs=0.010)
    assert forward < zero


# fits on synthetic sweeps with a known answer

class Synthetic:
    """A table-like object from an EKV-style law with known n, gamma and threshold."""

    def __init__(self, slope_factor=1.4, gamma=0.5, threshold=0.45, specific=4e-7, temperature=27, noise=0.0):
        self.kit = load("sky130")
        self.slope_factor, self.gamma, self.threshold, self.specific = slope_factor, gamma, threshold, specific
        self.thermal = thermal_voltage(temperature)
        self.noise = noise
        self.vgs = np.round(np.arange(-0.3, 0.8001, 0.005), 6)

    def corner(self, process):
        return {"vgs": self.vgs}

    def current(self, vgs, vsb):
        phi0 = self.kit.simulation.surface_potential_v
        threshold = self.threshold + self.gamma * (np.sqrt(phi0 + vsb) - np.sqrt(phi0))
        argument = (vgs - threshold) / (2 * self.slope_factor * self.thermal)
        return self.specific * np.log1p(np.exp(argument)) ** 2

    def column(self, role, process, temperature, tie, length_um, width_um, vds):
        vsb = -self.vgs if tie == "gate" else 0.0
        current = self.current(self.vgs, vsb)
        gm = np.gradient(current, self.vgs)
        if tie == "gate":
            current = current * (1 + self.noise * np.sin(self.vgs * 400))
        return {"id": current, "gm": gm}

    def vgs_at(self, role, process, temperature, tie, length_um, width_um, vds, current):
        column = self.column(role, process, temperature, tie, length_um, width_um, vds)["id"]
        return float(np.interp(np.log(current), np.log(column), self.vgs))


def test_fit_recovers_a_known_law():
    law = fit(Synthetic(), "pfet", "tt", 27, 1.0, 1.0)
    assert law.slope_factor == pytest.approx(1.4, rel=0.02)
    assert law.body_factor == pytest.approx(0.5, rel=0.05)
    assert not law.nonphysical
    # in weak inversion the law returns the synthetic current
    synthetic = Synthetic()
    assert law.drain_current(0.2, 1.0) / (1 - math.exp(-1.0 / law.thermal_voltage)) == pytest.approx(
        synthetic.current(0.2, 0.0), rel=0.02)


def test_fit_flags_a_slope_factor_below_one():
    law = fit(Synthetic(slope_factor=0.9), "pfet", "tt", 27, 1.0, 1.0)
    assert law.slope_factor == pytest.approx(0.9, rel=0.02)
    assert law.nonphysical


def test_fit_without_a_weak_inversion_plateau_fails():
    flat = Synthetic()
    flat.column = lambda *arguments: {"id": np.full(len(flat.vgs), 1e-9), "gm": np.zeros(len(flat.vgs))}
    with pytest.raises(FitError, match="no weak-inversion plateau"):
        fit(flat, "pfet", "tt", 27, 1.0, 1.0)


def test_fit_of_a_noisy_body_effect_fails():
    with pytest.raises(FitError, match="body-effect fit"):
        fit(Synthetic(noise=0.3), "pfet", "tt", 27, 1.0, 1.0)


def test_fit_without_tables_fails(tmp_path):
    with pytest.raises(TableError, match="run 'necova tables sky130' first"):
        fit(Table(load("sky130"), tmp_path), "pfet", "tt", 27, 2, 5)


def test_fit_outside_the_tables_fails(tables_folder):
    with pytest.raises(TableError, match="L = 30"):
        fit(Table(load("sky130"), tables_folder), "pfet", "tt", 27, 30, 5)


# the law's own limits

def law():
    return WeakInversion("pfet", "tt", 27, 2.0, 5.0, 1.4, 4e-7, 0.45, 0.5, 0.85)


def test_threshold_beyond_the_surface_potential_fails():
    assert law().threshold(-0.84) < law().threshold(0.0)
    with pytest.raises(EquationError, match="surface potential"):
        law().threshold(-0.86)


def test_drain_current_refuses_a_zero_drain_voltage_or_size():
    assert law().drain_current(0.2, 1e-6) > 0
    for vds, width, length in ((0.0, 5, 2), (-0.1, 5, 2), (0.2, 0, 2), (0.2, 5, -1)):
        with pytest.raises(EquationError):
            law().drain_current(0.2, vds, width_um=width, length_um=length)


def test_dtmos_slope_factor_by_hand():
    # n_DT = n / (1 + gamma / (2 sqrt(phi0 - V_SG))) = 1.4 / (1 + 0.5 / (2 sqrt(0.7))) at V_SG = 0.15 V
    assert law().dtmos_slope_factor(0.15) == pytest.approx(1.4 / 1.298807, rel=1e-5)


# Pelgrom

def test_pair_sigma_by_hand():
    kind = load("sky130").device("pfet")
    # 10.89 mV um over sqrt(5 um x 2 um x 2 units), times sqrt 2 for the pair
    assert equations.pair_offset_sigma(kind, 5, 2, 25.0, units=2) == pytest.approx(
        math.sqrt(2) * 10.89e-3 / math.sqrt(20), rel=1e-9)
    assert equations.pair_offset_sigma(kind, 5, 2, 25.0, units=2, input_factor=0.76) == pytest.approx(
        0.76 * math.sqrt(2) * 10.89e-3 / math.sqrt(20), rel=1e-9)


def test_mirror_sigma_by_hand():
    kind = load("sg13g2").device("nfet")
    threshold = 3.9e-3 / math.sqrt(8) * 30.0
    beta = 0.5e-2 / math.sqrt(8)
    assert equations.mirror_current_sigma(kind, 2, 4, 30.0) == pytest.approx(
        math.sqrt(2) * math.hypot(threshold, beta), rel=1e-9)


def test_pelgrom_refuses_a_zero_area_or_slope():
    kind = load("sky130").device("nfet")
    with pytest.raises(EquationError):
        equations.threshold_sigma(kind, 0, 2)
    with pytest.raises(EquationError):
        equations.pair_offset_sigma(kind, 5, 2, 0.0)
    with pytest.raises(EquationError):
        equations.mirror_current_sigma(kind, 5, 2, -1.0)
