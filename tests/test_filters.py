import math

import pytest

from necova import filters
from necova.filters import FilterError
from necova.spice import NgspiceError, run_ngspice

# gm1, gm2 (S), C1, C2 (F)
FIRST = (80e-9, 200e-9, 10e-12, 30e-12)
SECOND = (150e-9, 70e-9, 22e-12, 4.7e-12)
CASES = {"first": FIRST, "first_swapped": (FIRST[1], FIRST[0]) + FIRST[2:],
         "second": SECOND, "second_swapped": (SECOND[1], SECOND[0]) + SECOND[2:]}

# exponents of gm1, gm2, C1, C2 in the pole frequency and in Q
EXPECTED = {"pole_frequency": {"gm1": 0.5, "gm2": 0.5, "c1": -0.5, "c2": -0.5},
            "quality_factor": {"gm1": 0.5, "gm2": -0.5, "c1": -0.5, "c2": 0.5}}

OUTPUT = """
Circuit: vdba biquad of ideal elements, gm1=8e-08 gm2=2e-07 c1=1e-11 c2=3e-11

No. of Data Rows : 7001
crossing            =  1.162304e+03
gain                =  1.095447e+00
necova_pole_frequency = 7.302971415276063e+03
necova_quality_factor = 1.095447000000000e+00
Note: Simulation executed from .control section
"""


@pytest.fixture(scope="module")
def sensitivities(tmp_path_factory):
    return filters.sensitivities(*FIRST, tmp_path_factory.mktemp("sensitivities"))


@pytest.mark.parametrize("case", sorted(CASES))
def test_simulated_response_matches_formulas(case, tmp_path):
    values = CASES[case]
    response = filters.simulate(*values, tmp_path)
    assert filters.within(response.pole_frequency, filters.pole_frequency(*values)), response
    assert filters.within(response.quality_factor, filters.quality_factor(*values)), response


def test_swapped_transconductances_are_caught(tmp_path):
    gm1, gm2, c1, c2 = FIRST
    response = filters.simulate(gm2, gm1, c1, c2, tmp_path)
    assert not filters.within(response.quality_factor, filters.quality_factor(gm1, gm2, c1, c2))


@pytest.mark.parametrize("name", filters.PARAMETERS)
@pytest.mark.parametrize("quantity", sorted(EXPECTED))
def test_sensitivity_sign(sensitivities, quantity, name):
    value = getattr(sensitivities[name], quantity)
    assert math.copysign(1, value) == math.copysign(1, EXPECTED[quantity][name]), value


@pytest.mark.parametrize("name", filters.PARAMETERS)
@pytest.mark.parametrize("quantity", sorted(EXPECTED))
def test_sensitivity_value(sensitivities, quantity, name):
    value = getattr(sensitivities[name], quantity)
    assert abs(value - EXPECTED[quantity][name]) <= 0.02, value


def test_comparison_limit():
    assert filters.within(1.0, 1.009)
    assert filters.within(1.0, 0.991)
    assert not filters.within(1.0, 1.012)
    assert not filters.within(1.0, 0.988)


def test_comparison_rejects_missing_figures():
    for measured, expected in ((math.nan, 1.0), (1.0, math.nan), (None, 1.0), (1.0, 0.0)):
        with pytest.raises(FilterError):
            filters.within(measured, expected)


def test_deck_elements():
    lines = filters.deck(*FIRST).splitlines()
    assert lines[0].startswith("VDBA biquad")
    elements = [line.split() for line in lines[1:lines.index(".control")] if not line.startswith("*")]
    assert sorted(words[0] for words in elements) == ["c1", "c2", "e1", "e2", "g1", "g2", "v1", "v2"]
    for words in elements:
        if words[0].startswith("e"):
            assert words[2:] == ["0", words[1].replace("w", "z"), "0", "1"], words
    assert {words[0]: float(words[-1]) for words in elements if words[0][0] in "gc"} == \
        dict(zip(("g1", "g2", "c1", "c2"), FIRST))
    assert lines[-1] == ".end"


@pytest.mark.parametrize("function", [filters.pole_frequency, filters.quality_factor, filters.deck])
@pytest.mark.parametrize("position", range(4))
@pytest.mark.parametrize("value", [0.0, -80e-9, math.nan, math.inf, None, "80n"])
def test_bad_parameter(function, position, value):
    values = list(FIRST)
    values[position] = value
    with pytest.raises(FilterError, match=filters.PARAMETERS[position]):
        function(*values)


def test_omitted_parameter():
    with pytest.raises(TypeError):
        filters.pole_frequency(*FIRST[:3])
    with pytest.raises(TypeError):
        filters.quality_factor(*FIRST[:3])


def test_bad_parameter_stops_before_a_run(tmp_path):
    with pytest.raises(FilterError):
        filters.simulate(FIRST[0], math.nan, *FIRST[2:], tmp_path)
    with pytest.raises(FilterError):
        filters.sensitivities(*FIRST[:3], -1e-12, tmp_path)
    assert not list(tmp_path.iterdir())


def test_parse_output():
    response = filters.parse(OUTPUT)
    assert response.pole_frequency == pytest.approx(7302.971415276063, rel=1e-12)
    assert response.quality_factor == pytest.approx(1.095447, rel=1e-12)


@pytest.mark.parametrize("vector", sorted(filters.FIGURES.values()))
def test_parse_missing_figure(vector):
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(vector))
    with pytest.raises(FilterError, match=f"no {vector}"):
        filters.parse(text)


@pytest.mark.parametrize("garbled", ["7.30297141527606e+0x3", "7.302 971", "", "nan", "0.000000000000000e+00",
                                     "-7.302971415276063e+03"])
def test_parse_garbled_figure(garbled):
    text = OUTPUT.replace("7.302971415276063e+03", garbled)
    with pytest.raises(FilterError, match="necova_pole_frequency"):
        filters.parse(text)


def test_parse_repeated_figure():
    with pytest.raises(FilterError, match="2 times"):
        filters.parse(OUTPUT + "necova_quality_factor = 1.2e+00\n")


def test_sweep_without_pole_fails(tmp_path):
    text = filters.deck(*FIRST)
    narrow = text.replace("ac dec 1000 1 1e+07", "ac dec 1000 1 10")
    assert narrow != text
    with pytest.raises(NgspiceError):
        run_ngspice(None, narrow, tmp_path, "biquad.sp")
