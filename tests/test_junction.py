import math
import os

import pytest

from necova.junction import JunctionError, forward_current, junction
from necova.kits import KitError, load
from necova.spice import run_ngspice
from single_device import device_deck, printed


def body_current(kit_name, process, temperature, bias, folder, library=None):
    """Forward current of the source-to-well junction of a DTMOS pfet of W = 5 um, L = 4 um, with the
    source at bias and gate, well and drain at 0. library replaces the kit's model library."""
    kit = load(kit_name)
    deck = device_deck(kit, "pfet", process, temperature, 5, 4, "gate", ["op", "print i(vbody)"],
                       vgs=bias, vds=bias)
    if library is not None:
        deck = deck.replace(f"{os.environ['PDK_ROOT']}/{kit.simulation.library}", str(library))
    return -printed(run_ngspice(kit, deck, folder), "i(vbody)")


# against ngspice

# ngspice's gmin of 1e-12 S adds exactly gmin * V (1.9e-13 A at 0.19 V) to the sky130 body current. That
# is more than the junction's own current at 27 C and nearly all of it at -40 C, so the sky130 case is
# compared at 85 C only. The sg13g2 models add no such floor, so their 27 C case stands.
@pytest.mark.parametrize("kit_name,process,temperature,bias", [
    ("sky130", "sf", 85, 0.19),
    ("sg13g2", "fs", 85, 0.19),
    ("sg13g2", "fs", 85, 0.3),
    ("sg13g2", "fs", 27, 0.19),
])
def test_forward_current_within_thirty_percent_of_ngspice(kit_name, process, temperature, bias, tmp_path):
    simulated = body_current(kit_name, process, temperature, bias, tmp_path)
    assert forward_current(kit_name, "pfet", process, 5, 4, bias, temperature) == pytest.approx(simulated, rel=0.30)


# hand calculation

def test_sky130_saturation_current_and_law_by_hand():
    # .model plowvt_model.9 in sky130A/libs.tech/combined/continuous/models_fet.spice, the bin for L 4 to 8 um
    # and W 5 to 7 um: jss = 2.1483e-5 A/m2, jsws = 1.4472e-10 A/m, no jswgs, njs = 1.3632, tnom = 30,
    # dwc = 0, so the gate edge is the full 5 um. The kit gives 0.29 um of diffusion beside the gate, so
    # as = 5 * 0.29 um2 and ps = 2 * (5 + 0.29) um, of which 5 um is gate edge and the rest sidewall.
    area = 5e-6 * 0.29e-6
    sidewall = 2 * (5e-6 + 0.29e-6) - 5e-6
    saturation = 2.1483e-5 * area + 1.4472e-10 * sidewall
    assert saturation == pytest.approx(8.387e-16, rel=1e-3)

    found = junction("sky130", "pfet", "sf", 5, 4)
    assert found.saturation_current(30) == pytest.approx(saturation, rel=1e-6)

    thermal = 1.380649e-23 * (30 + 273.15) / 1.602176634e-19
    expected = saturation * (math.exp(0.19 / (1.3632 * thermal)) - 1)
    assert forward_current("sky130", "pfet", "sf", 5, 4, 0.19, 30) == pytest.approx(expected, rel=1e-3)


# temperature and bias

@pytest.mark.parametrize("kit_name,process", [("sky130", "sf"), ("sg13g2", "fs")])
def test_current_rises_with_temperature(kit_name, process):
    temperatures = [-40, 27, 85]
    rising = [forward_current(kit_name, "pfet", process, 5, 4, 0.19, value) for value in temperatures]
    falling = [forward_current(kit_name, "pfet", process, 5, 4, 0.19, value) for value in reversed(temperatures)]
    assert rising == list(reversed(falling))
    assert all(low < high for low, high in zip(rising, rising[1:]))
    assert all(high > low for high, low in zip(falling, falling[1:]))


@pytest.mark.parametrize("kit_name,process", [("sky130", "sf"), ("sg13g2", "fs")])
def test_current_rises_with_bias(kit_name, process):
    biases = [0.05, 0.19, 0.3, 0.45]
    rising = [forward_current(kit_name, "pfet", process, 5, 4, value, 85) for value in biases]
    falling = [forward_current(kit_name, "pfet", process, 5, 4, value, 85) for value in reversed(biases)]
    assert rising == list(reversed(falling))
    assert all(low < high for low, high in zip(rising, rising[1:]))
    assert all(high > low for high, low in zip(falling, falling[1:]))


def test_zero_bias_gives_zero_current():
    assert forward_current("sky130", "pfet", "sf", 5, 4, 0.0, 85) == 0.0
    assert forward_current("sg13g2", "pfet", "fs", 5, 4, 0.0, 85) == 0.0


# failures

def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        forward_current("nokit", "pfet", "sf", 5, 4, 0.19, 85)


@pytest.mark.parametrize("kit_name,process", [("sky130", "sf"), ("sg13g2", "fs")])
def test_reverse_bias(kit_name, process):
    with pytest.raises(JunctionError, match="reverse bias"):
        forward_current(kit_name, "pfet", process, 5, 4, -0.1, 85)


@pytest.mark.parametrize("kit_name,process", [("sky130", "sf"), ("sg13g2", "fs")])
def test_bias_past_exponential_limit(kit_name, process):
    limit = junction(kit_name, "pfet", process, 5, 4).bias_limit(85)
    assert 0.5 < limit < 1.5
    forward_current(kit_name, "pfet", process, 5, 4, limit * 0.999, 85)
    with pytest.raises(JunctionError, match="leaves the exponential law"):
        forward_current(kit_name, "pfet", process, 5, 4, limit + 0.01, 85)


@pytest.mark.parametrize("width,length,what", [(0.1, 4, "width"), (200, 4, "width"), (5, 0.1, "length"),
                                                (5, 30, "length")])
def test_size_outside_kit_range(width, length, what):
    with pytest.raises(JunctionError, match=f"sky130 pfet {what} .* is outside"):
        forward_current("sky130", "pfet", "sf", width, length, 0.19, 85)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(JunctionError, match="PDK_ROOT is not set"):
        forward_current("sky130", "pfet", "sf", 5, 4, 0.19, 85)


def test_missing_library(tmp_path):
    with pytest.raises(JunctionError, match="model library .*none.lib not found"):
        forward_current("sky130", "pfet", "sf", 5, 4, 0.19, 85, library=tmp_path / "none.lib")


# small libraries

def sky130_library(folder, section="sf", jss="2.1483e-5", diomod=1):
    path = folder / "pfet.lib"
    path.write_text(f"""* one sky130 pfet card
.lib {section}
.option scale=1e-6
.model sky130_fd_pr__pfet_01v8_lvt pmos level=54 diomod={diomod}
+ jss={jss} jsws=1.4472e-10 njs=1.3632 xtis=5.2 tnom=30
.endl {section}
""")
    return path


def sg13g2_library(folder, swjuncap=3, swjunexp=0):
    parameters = {"swjuncap": swjuncap, "swjunexp": swjunexp, "trj": 21, "imax": 1e-3, "xjunsti": 1e-7,
                  "xjungat": 1e-7}
    for part in ("bot", "sti", "gat"):
        parameters.update({f"idsatr{part}": 1e-12 if part == "bot" else 1e-18, f"phig{part}": 1.16,
                           f"cjor{part}": 1e-3 if part == "bot" else 1e-9, f"vbir{part}": 1.0, f"p{part}": 0.5,
                           f"csrh{part}": 100.0 if part == "bot" else 1e-4,
                           f"ctat{part}": 100.0 if part == "bot" else 1e-4, f"mefftat{part}": 0.25,
                           f"cbbt{part}": 1e-12 if part == "bot" else 1e-18, f"fbbtr{part}": 1e9,
                           f"stfbbt{part}": -1e-3})
    card = "\n".join(f"+ {name}={value}" for name, value in parameters.items())
    path = folder / "pmos.lib"
    path.write_text(f"""* one sg13g2 pmos card
.lib mos_fs
.subckt sg13_lv_pmos d g s b w=1u l=1u
Nsg13_lv_pmos d g s b pmos_card w=w l=l as='w*0.34e-6' ps='2*(w+0.34e-6)'
.ends
.model pmos_card psp103va type=-1 level=103
{card}
.endl mos_fs
""")
    return path


def test_small_sky130_library_matches_kit(tmp_path):
    kit_current = forward_current("sky130", "pfet", "sf", 5, 4, 0.19, 85)
    small = forward_current("sky130", "pfet", "sf", 5, 4, 0.19, 85, library=sky130_library(tmp_path))
    assert small == pytest.approx(kit_current, rel=1e-9)


def test_tunnelling_terms_of_small_sg13g2_card_against_ngspice(tmp_path):
    # the card's thin STI-edge and gate-edge depletion layers let both tunnelling terms carry most of the
    # current, where the kit's own card leaves nearly all of it to SRH
    library = sg13g2_library(tmp_path)
    parts = junction("sg13g2", "pfet", "fs", 5, 4, library=library).excess_currents(0.19, 85)
    srh, tat, bbt = (sum(terms) for terms in zip(*parts))
    assert tat > 10 * srh and bbt > 10 * srh

    simulated = body_current("sg13g2", "fs", 85, 0.19, tmp_path / "run", library)
    predicted = forward_current("sg13g2", "pfet", "fs", 5, 4, 0.19, 85, library=library)
    assert predicted == pytest.approx(simulated, rel=0.01)


def test_library_without_section(tmp_path):
    with pytest.raises(JunctionError, match="has no section sf"):
        forward_current("sky130", "pfet", "sf", 5, 4, 0.19, 85, library=sky130_library(tmp_path, section="tt"))


def test_garbled_number(tmp_path):
    library = sky130_library(tmp_path, jss="2.1483e-5q")
    message = r"pfet.lib:4 \(sky130_fd_pr__pfet_01v8_lvt jss\): garbled number in '2\.1483e-5q'"
    with pytest.raises(JunctionError, match=message):
        forward_current("sky130", "pfet", "sf", 5, 4, 0.19, 85, library=library)


def test_diomod_2(tmp_path):
    with pytest.raises(JunctionError, match="has diomod 2; only diomod 1 is modelled"):
        forward_current("sky130", "pfet", "sf", 5, 4, 0.19, 85, library=sky130_library(tmp_path, diomod=2))


def test_swjuncap_1(tmp_path):
    with pytest.raises(JunctionError, match="has swjuncap 1; only 2 and 3"):
        forward_current("sg13g2", "pfet", "fs", 5, 4, 0.19, 85, library=sg13g2_library(tmp_path, swjuncap=1))


def test_juncap_express(tmp_path):
    with pytest.raises(JunctionError, match="has swjunexp 1; only the full JUNCAP2 model"):
        forward_current("sg13g2", "pfet", "fs", 5, 4, 0.19, 85, library=sg13g2_library(tmp_path, swjunexp=1))
