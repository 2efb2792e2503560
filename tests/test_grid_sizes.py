import re
from types import SimpleNamespace

import numpy as np
import pytest

from necova.gmid import Table, TableError
from necova.kits import load
from necova.predict import Devices

BIAS = dict(process="tt", temperature=27, tie="gate", vgs=0.2, vds=0.2)
BINNED = "the binned models are not interpolated between grid sizes"


@pytest.fixture(scope="module")
def sky130(tables_folder):
    return Table(load("sky130"), tables_folder)


@pytest.fixture(scope="module")
def sg13g2(tables_folder):
    return Table(load("sg13g2"), tables_folder)


# sky130 refuses sizes between its table axes

def test_dtmos_pfet_between_grid_sizes_is_refused(sky130):
    # W = 7 um is a column of the pfet grid, so 7/1.5 is refused for its length alone
    with pytest.raises(TableError) as refused:
        sky130.lookup("pfet", length_um=1.5, width_um=7, **BIAS)
    message = str(refused.value)
    assert "sky130 pfet sky130_fd_pr__pfet_01v8_lvt" in message
    assert "L = 1.5 um is not one of the table lengths (0.35, 0.5, 1, 2, 4, 8, 16 um)" in message
    assert "W =" not in message
    assert BINNED in message


def test_both_sizes_between_grid_sizes_are_named(sky130):
    with pytest.raises(TableError) as refused:
        sky130.lookup("pfet", length_um=1.5, width_um=3, **BIAS)
    message = str(refused.value)
    assert "L = 1.5 um is not one of the table lengths" in message
    assert "W = 3 um is not one of the table widths (0.42, 1, 2, 5, 7, 10 um)" in message


@pytest.mark.parametrize("role", ("pfet", "nfet"))
def test_width_alone_off_the_grid_is_refused(sky130, role):
    with pytest.raises(TableError, match=re.escape("W = 3 um is not one of the table widths")) as refused:
        sky130.lookup(role, length_um=2, width_um=3, **BIAS)
    assert "L =" not in str(refused.value)
    assert BINNED in str(refused.value)


def test_length_alone_off_the_grid_is_refused(sky130):
    with pytest.raises(TableError, match=re.escape("L = 1.5 um is not one of the table lengths")) as refused:
        sky130.lookup("pfet", length_um=1.5, width_um=5, **BIAS)
    assert "W =" not in str(refused.value)
    assert BINNED in str(refused.value)


def test_sizing_lookups_refuse_off_the_grid_too(sky130):
    with pytest.raises(TableError, match=re.escape(BINNED)):
        sky130.vgs_at("pfet", "tt", 27, "gate", 1.5, 7, 0.2, 5e-9)
    devices = Devices(sky130, "tt", 27)
    with pytest.raises(TableError, match=re.escape(BINNED)):
        devices.point("pfet", "gate", SimpleNamespace(width_um=7, length_um=1.5, units=1), 0.2, 0.2)


def test_outside_the_table_keeps_its_own_message(sky130):
    with pytest.raises(TableError, match="outside the table"):
        sky130.lookup("pfet", length_um=2, width_um=20, **BIAS)


# grid sizes as before

def test_dtmos_pfet_on_the_grid_is_looked_up(sky130):
    point = sky130.lookup("pfet", length_um=2, width_um=5, **BIAS)
    assert np.isfinite(point.id) and point.id > 0
    column = sky130.column("pfet", "tt", 27, "gate", 2, 5, 0.2)["id"]
    index = int(np.argmin(np.abs(sky130.corner("tt")["vgs"] - 0.2)))
    assert point.id == pytest.approx(column[index], rel=1e-6)


def test_a_size_within_rounding_of_the_grid_is_on_it(sky130):
    exact = sky130.lookup("pfet", length_um=0.35, width_um=0.42, **BIAS)
    rounded = sky130.lookup("pfet", length_um=0.35 * (1 + 1e-9), width_um=0.1 + 0.32, **BIAS)
    assert rounded.id == pytest.approx(exact.id, rel=1e-6)


# sg13g2 keeps interpolating between grid sizes

def test_sg13g2_between_grid_sizes_interpolates(sg13g2):
    point = sg13g2.lookup("pfet", length_um=1.5, width_um=3, **BIAS)
    neighbours = [sg13g2.lookup("pfet", length_um=length, width_um=width, **BIAS).id
                  for length in (1, 2) for width in (2, 5)]
    assert min(neighbours) < point.id < max(neighbours)
