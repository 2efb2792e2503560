import numpy as np
import pytest

from necova.buffer import BufferError, Response, columns, pnp_gain, resting_levels
from necova.gmid import Table
from necova.kits import load
from necova.predict import Devices, PredictionError
from necova.vdba import Size


def response(w, z=None):
    z = np.linspace(0, 0.5, len(w)) if z is None else z
    flat = np.zeros(len(z))
    return Response(z, np.asarray(w, dtype=float), flat, flat, flat, {}, np.array([1.0, 10.0]), np.array([1, 1]),
                    (0.25,), np.array([0.1, 0.3]), np.array([0.5, 2.0]))


# sweep files

def test_columns_read_back(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("".join(f"{x:.3f} {2 * x:.3f} {x:.3f} {3 * x:.3f}\n" for x in (0.0, 0.1, 0.2)))
    sweep, (first, second) = columns(path, 2)
    assert list(second) == pytest.approx([0.0, 0.3, 0.6])
    assert list(first) == pytest.approx([0.0, 0.2, 0.4])


@pytest.mark.parametrize("text, message", [
    (None, "wrote no"),
    ("0.0 1.0 0.0\n0.1 1.1 0.1\n0.2 1.2 0.2\n", "holds 3 columns"),
    ("0.0 1.0\n", "holds 2 columns and 1 rows"),
    ("0.0 one\n0.1 two\n0.2 three\n", "garbled"),
])
def test_missing_or_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BufferError, match=message):
        columns(path, 2)


# resting states of the open-loop sweep

def test_one_crossing_is_one_resting_level():
    sweep = np.linspace(0, 0.5, 501)
    assert resting_levels(sweep, 0.3 + 0.2 * (sweep - 0.3)) == [pytest.approx(0.3, abs=1e-6)]


@pytest.mark.parametrize("reverse", [False, True])
def test_three_crossings_in_either_direction(reverse):
    sweep = np.linspace(0, 0.5, 501)
    output = sweep + 0.01 * np.sin((sweep - 0.0505) * 2 * np.pi / 0.3)
    if reverse:
        sweep, output = sweep[::-1], output[::-1]
    assert sorted(resting_levels(sweep, output)) == pytest.approx([0.0505, 0.2005, 0.3505], abs=1e-4)


def test_a_touch_without_a_crossing_is_no_resting_level():
    sweep = np.linspace(0, 0.5, 501)
    output = sweep + (sweep - 0.3) ** 2
    assert resting_levels(sweep, output) == []


# the buffer's curve

def test_gain_of_the_curve():
    curve = response(0.01 + 0.95 * np.linspace(0, 0.5, 501))
    assert curve.gain(0.2, 0.3) == pytest.approx(0.95)


def test_admittance_between_frequencies_and_its_absence():
    curve = response(np.linspace(0, 0.5, 11))
    with pytest.raises(BufferError, match="no admittance on z"):
        curve.admittance_at([5.0])
    frequency = np.array([1.0, 10.0])
    capacitance = 2j * np.pi * frequency * 0.2e-12
    names = ("z", "w", "supply", "z_current", "bias_current", "nodes", "frequency", "transfer", "crossings", "pnp_bias",
             "pnp_gain")
    filled = Response(*[getattr(curve, name) for name in names], capacitance, capacitance, 1e-9 + 0 * capacitance)
    # halfway in log f, the imaginary part of a capacitor's admittance is the mean of its two ends
    assert filled.admittance_at([10 ** 0.5])[0].imag == pytest.approx(2 * np.pi * 5.5 * 0.2e-12)
    assert filled.admittance_at([10.0], level="mid")[0] == pytest.approx(1e-9 + capacitance[1])


@pytest.mark.parametrize("low, high", [(0.05, 0.15), (0.15, 0.05)])
def test_least_gain_picks_the_flat_stretch_in_either_order(low, high):
    z = np.linspace(0, 0.5, 501)
    w = np.where(z < 0.1, 0.5 * z, 0.05 + (z - 0.1))
    curve = response(w, z)
    assert curve.least_gain(min(low, high), max(low, high)) == pytest.approx(0.5, abs=1e-6)


def test_pnp_gain_is_read_along_the_bias():
    gain = pnp_gain(response(np.zeros(3)))
    assert gain(0.2) == pytest.approx(1.25)
    assert gain(0.05) == pytest.approx(0.5)


# table lookups refuse what lies outside

@pytest.fixture(scope="module")
def devices(tables_folder):
    return Devices(Table(load("sky130"), tables_folder), "tt", 27)


def test_lookup_outside_the_tables_fails(devices):
    size = Size(5, 2)
    with pytest.raises(PredictionError, match="without a forward drain voltage"):
        devices.point("pfet", "gate", size, 0.2, 0.0)
    with pytest.raises(PredictionError, match="outside the tables"):
        devices.point("pfet", "gate", size, 0.81, 0.2)
    with pytest.raises(PredictionError, match="above the tables"):
        devices.point("pfet", "gate", size, 0.2, 0.9)


def test_units_multiply_and_the_drain_term_extends_below_one_thermal_voltage(devices, tables_folder):
    one, two = Size(5, 2, 1), Size(5, 2, 2)
    assert devices.current("nfet", "source", two, 0.2, 0.2) == pytest.approx(
        2 * devices.current("nfet", "source", one, 0.2, 0.2))
    table = Table(load("sky130"), tables_folder)
    assert devices.point("nfet", "source", one, 0.2, 0.1).id == pytest.approx(
        table.lookup("nfet", "tt", 27, "source", 2, 5, 0.2, 0.1).id, rel=0.01)
    thermal = devices.thermal
    low = devices.current("nfet", "source", one, 0.1, thermal / 2)
    high = devices.current("nfet", "source", one, 0.1, thermal)
    assert low / high == pytest.approx((1 - np.exp(-0.5)) / (1 - np.exp(-1)), rel=1e-6)
