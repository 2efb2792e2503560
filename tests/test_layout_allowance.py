"""The layout capacitance that the sizing tool adds to its models, the buffer's own peak and the pass band's
peak, each against a hand calculation."""
import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from necova import buffer as buffers
from necova import vdba_sizing as sizing
from necova.kits import KitError, load
from necova.predict import PredictionError
from necova.vdba import read_record

RECORD = Path(__file__).resolve().parent.parent / "designs" / "vdba_sky130.toml"


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


# the kit's entries

@pytest.mark.parametrize("entry, message", [
    (("z", "0", 0), "positive number"),
    (("z", "0", -3), "positive number"),
    (("z", "0", "8"), "positive number"),
    (("w", "w", 5), "joins a net to itself"),
    (("q", "0", 5), "names no inner net"),
    (("z", "0"), "is not"),
    ("z", "is not"),
])
def test_a_bad_layout_capacitance_is_refused(kit, entry, message):
    with pytest.raises(KitError, match=message):
        buffers.layout_capacitances(replace(kit, layout_ff=(entry,)))


def test_the_buffer_deck_holds_the_buffer_entries_only(kit):
    entries = (("z", "vg", 8), ("w", "0", 50), ("da", "0", 36), ("pm", "z", 3))
    lines = buffers.subcircuit(replace(kit, layout_ff=entries), read_record(RECORD))
    written = [line for line in lines if line.startswith("clayout")]
    assert written == ["clayout0 z vg 8f", "clayout1 w 0 50f"]


def test_no_entries_write_no_capacitor(kit):
    lines = buffers.subcircuit(replace(kit, layout_ff=()), read_record(RECORD))
    assert not [line for line in lines if line.startswith("clayout")]


# the OTA's poles with the layout's capacitance on da, db and pm

class Point(SimpleNamespace):
    pass


class FakeDevices:
    """Every device at g_m = 100 nS, g_ds = 1 nS and C_gg = 0.5 pF."""

    def point(self, role, tie, size, vgs, vds, where=None):
        return Point(gm=100e-9, gds=1e-9, gm_gate_tied=100e-9, cgg=0.5e-12)


class FakeBlock:
    def __init__(self, design):
        self.design, self.devices, self.vdd = design, FakeDevices(), 0.5

    def front(self, vp, vn):
        return 0.4, None, (0, 0, 0.2), (0, 0, 0.2)

    def ota(self, vp, vn, vz):
        return SimpleNamespace(mirror_vsg=0.3)


def test_poles_against_the_hand_sum(kit):
    block = FakeBlock(read_record(RECORD))
    plain = sizing.poles(replace(kit, layout_ff=()), block, 0.2, 0.25)
    # each node holds two devices: 101 nS over 2 pi times 1 pF
    assert plain == pytest.approx([101e-9 / (2 * math.pi * 1e-12)] * 3)
    drawn = sizing.poles(replace(kit, layout_ff=(("da", "0", 100), ("da", "db", 50), ("pm", "0", 250))),
                         block, 0.2, 0.25)
    # da holds 150 fF more, db 50 fF and pm 250 fF
    assert drawn == pytest.approx([plain[0] / 1.15, plain[1] / 1.05, plain[2] / 1.25])


# the buffer's own peak

def second_order(quality):
    frequency = np.logspace(0, 6, 6001)
    s = 1j * frequency / 1e3
    return SimpleNamespace(transfer=1 / (1 + s / quality + s * s), frequency=frequency)


def test_buffer_peak_of_a_second_order_response_against_the_hand_formula():
    # the peak of 1 / (1 + s/Q + s^2) is Q / sqrt(1 - 1/(4 Q^2)): 1.5910 at Q = 1.5, 4.033 dB
    peak = sizing.buffer_peaking(second_order(1.5))
    assert peak == pytest.approx(20 * math.log10(1.5 / math.sqrt(1 - 1 / 9)), abs=2e-3)


@pytest.mark.parametrize("decibels, passes", [(0.99, True), (1.01, False)])
def test_buffer_peak_either_side_of_the_limit(decibels, passes):
    transfer = np.array([1.0, 10 ** (decibels / 20), 0.5])
    assert (sizing.buffer_peaking(SimpleNamespace(transfer=transfer)) <= sizing.BUFFER_PEAK_DB) is passes


@pytest.mark.parametrize("first, second", [(1.2, 1.1), (1.1, 1.2)])
def test_buffer_peak_is_the_greatest_in_either_order(first, second):
    transfer = np.array([1.0, first, second, 0.3])
    assert sizing.buffer_peaking(SimpleNamespace(transfer=transfer)) == pytest.approx(20 * math.log10(1.2))


@pytest.mark.parametrize("transfer", [[], [1.0], [0.0, 1.0, 0.5], [1.0, math.nan, 0.5]])
def test_an_empty_or_garbled_buffer_response_fails(transfer):
    with pytest.raises(buffers.BufferError, match="empty, garbled or zero"):
        sizing.buffer_peaking(SimpleNamespace(transfer=np.array(transfer)))


# the peak of the current into 1 pF, off the cliff

def flat_level(capacitance_pf):
    frequency = sizing.bench_frequencies()
    admittance = 2j * np.pi * frequency * capacitance_pf * 1e-12 + 1e-15
    return sizing.load_current(1.0, (1e12, 1e12, 1e12), admittance, frequency)


def test_band_peak_against_the_hand_formula():
    # with the poles far away the current peaks at 1 / (1 + C / 1 pF): 0.8 at 0.25 pF, so 0.8 sqrt 2
    assert sizing.band_peak(flat_level(0.25)) == pytest.approx(0.8 * math.sqrt(2), rel=1e-4)


@pytest.mark.parametrize("capacitance_pf, passes", [(0.3725, True), (0.3735, False)])
def test_band_peak_either_side_of_the_margin(capacitance_pf, passes):
    # sqrt 2 / (1 + C) = 1.03 at C = 0.37301 pF
    assert (sizing.band_peak(flat_level(capacitance_pf)) >= sizing.BAND_PEAK_MARGIN) is passes


@pytest.mark.parametrize("first, second", [(0.72, 0.75), (0.75, 0.72)])
def test_band_peak_is_the_greatest_in_either_order(first, second):
    assert sizing.band_peak([0.1, first, second, 0.2]) == pytest.approx(0.75 * math.sqrt(2))


@pytest.mark.parametrize("level", [[], [0.7, math.nan]])
def test_an_empty_or_garbled_level_fails(level):
    with pytest.raises(PredictionError, match="empty or garbled"):
        sizing.band_peak(level)
