import pytest

from necova.kits import KitError, load

KIT = load("sg13g2")


# layers

@pytest.mark.parametrize("name, layer", [
    ("met1", (8, 0)), ("met1.pin", (8, 2)), ("met1.label", (8, 25)), ("via", (19, 0)), ("met2", (10, 0)),
    ("topmet1.label", (126, 25)), ("mim", (36, 0)), ("vmim", (129, 0)), ("boundary", (189, 4)),
    ("diff", (1, 0)), ("tap", (1, 0)), ("psdm", (14, 0)),
])
def test_layer_numbers(name, layer):
    assert KIT.layer(name) == layer


def test_every_metal_has_a_pin_and_a_label():
    for metal in ("met1", "met2", "met3", "met4", "met5", "topmet1", "topmet2"):
        number = KIT.layer(metal)[0]
        assert KIT.layer(f"{metal}.pin") == (number, 2)
        assert KIT.layer(f"{metal}.label") == (number, 25)


def test_no_nsd_layer():
    with pytest.raises(KitError):
        KIT.layer("nsdm")


# rules, in nm; each pair differs, so a swap shows

@pytest.mark.parametrize("name, value_nm", [
    ("NW.b", 620), ("NW.b1", 1800), ("Cnt.a", 160), ("Cnt.b", 180), ("V1.c", 10), ("V1.c1", 50),
    ("Mn.c", 5), ("Mn.c1", 50), ("MIM.d", 360), ("TV1.d", 420), ("LU.a", 20000), ("LU.d1", 6000),
])
def test_rule_values(name, value_nm):
    assert KIT.rule(name) == value_nm


def test_area_rules_in_um2():
    assert KIT.rules["M1.d"].value_um == pytest.approx(0.09)
    assert KIT.rules["Mn.d"].value_um == pytest.approx(0.144)
    assert KIT.rules["MIM.f"].value_um == pytest.approx(1.3)


def test_well_fields_follow_the_rules():
    assert KIT.well_spacing_um == KIT.rules["NW.b1"].value_um == 1.8
    assert KIT.well_enclosure_um == KIT.rules["NW.c"].value_um == 0.31


def test_sky130_rule_name_fails():
    with pytest.raises(KitError, match="sg13g2 has no rule named nwell.2a"):
        KIT.rule("nwell.2a")


# smallest cap_cmim square: 1.14 um meets MIM.a but not MIM.f

def test_mim_square_just_below_the_area_rule_fails():
    with pytest.raises(KitError, match="below the 1.145 um"):
        KIT.mim_parameters(0.00213)


def test_mim_square_at_the_area_rule_passes():
    assert KIT.mim_parameters(0.00217) == "w=1.15e-06 l=1.15e-06"
