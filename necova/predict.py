import math
from bisect import bisect_right
from dataclasses import dataclass

import numpy as np

from .equations import thermal_voltage
from .gmid import LOGARITHMIC, NORMALIZED, QUANTITIES, discrete


class PredictionError(ValueError):
    pass


@dataclass(frozen=True)
class Operating:
    """A device of one or more units at a bias, currents and conductances summed over the units. Voltages
    and currents are magnitudes in the conducting sense. ib is the body current, forward from the source
    junction."""

    vgs: float
    vds: float
    id: float
    gm: float
    gm_gate_tied: float
    gds: float
    gmb: float
    cgg: float
    ib: float


def bisect(function, low, high, where, iterations=60):
    """Root of a function that changes sign between low and high."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise PredictionError(f"{where}: no solution between {low:.4g} and {high:.4g}")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)


class Devices:
    """Table lookups for one process and temperature. Below the table's lowest V_DS (one U_T) the current
    follows the weak-inversion drain term from that column, which is where a diode of a few tens of mV sits
    at a hot fast corner."""

    def __init__(self, table, process, temperature_c):
        self.table = table
        self.process = process
        self.temperature_c = temperature_c
        self.thermal = thermal_voltage(temperature_c)
        data = table.corner(process)
        index = discrete(data["temperatures"], temperature_c, "temperature", "C")
        self.vds_axis = np.asarray(data["vds"][index], dtype=float)
        self.vgs_axis = data["vgs"]
        self.drains = [float(value) for value in self.vds_axis]
        self.vds_high = self.drains[-1] + 1e-9
        self.vgs_start = float(self.vgs_axis[0])
        self.vgs_step = float(self.vgs_axis[-1] - self.vgs_axis[0]) / (len(self.vgs_axis) - 1)
        self.vgs_last = len(self.vgs_axis) - 2
        self.vgs_low, self.vgs_high = self.vgs_start - 1e-9, float(self.vgs_axis[-1]) + 1e-9
        self.columns = {}

    def grid(self, role, tie, size):
        """The table's columns at its own V_DS points for one L and W, divided by the drain term and, for
        positive quantities, as logarithms, so a point is a bilinear blend as in Table.lookup."""
        key = (role, tie, size.length_um, size.width_um)
        if key not in self.columns:
            found = {}
            for name in QUANTITIES + ("gm_gate_tied",):
                rows = []
                for vds in self.vds_axis:
                    column = self.table.column(role, self.process, self.temperature_c, tie, size.length_um,
                                               size.width_um, float(vds))[name]
                    if name in NORMALIZED:
                        column = column / (1 - math.exp(-float(vds) / self.thermal))
                    rows.append(column)
                rows = np.array(rows)
                logarithmic = name in LOGARITHMIC and bool(np.all(rows > 0))
                found[name] = (logarithmic, (np.log(rows) if logarithmic else rows).tolist())
            self.columns[key] = found
        return self.columns[key]

    def position(self, vgs, vds, where, role):
        if not (vds > 0 and self.vgs_low <= vgs <= self.vgs_high and vds <= self.vds_high):
            self.refuse(vgs, vds, where, role)
        drains = self.drains
        used = vds if vds > drains[0] else drains[0]
        di = bisect_right(drains, used) - 1
        if di > len(drains) - 2:
            di = len(drains) - 2
        df = (used - drains[di]) / (drains[di + 1] - drains[di])
        gi = int((vgs - self.vgs_start) / self.vgs_step)
        gi = 0 if gi < 0 else (self.vgs_last if gi > self.vgs_last else gi)
        gf = (vgs - self.vgs_start) / self.vgs_step - gi
        return used, di, df, gi, gf

    def refuse(self, vgs, vds, where, role):
        if not vds > 0:
            raise PredictionError(f"{where or role}: V_DS = {vds:.4g} V at {self.process} {self.temperature_c:g} C "
                                  f"leaves the device without a forward drain voltage")
        if vds > self.vds_high:
            raise PredictionError(f"{where or role}: V_DS = {vds:.4g} V is above the tables' {self.drains[-1]:g} V")
        raise PredictionError(f"{where or role}: V_GS = {vgs:.4g} V at {self.process} {self.temperature_c:g} C "
                              f"is outside the tables' {self.vgs_start:g} to {self.vgs_axis[-1]:g} V")

    @staticmethod
    def blend(entry, di, df, gi, gf):
        logarithmic, rows = entry
        low, high = rows[di], rows[di + 1]
        value = ((1 - df) * ((1 - gf) * low[gi] + gf * low[gi + 1])
                 + df * ((1 - gf) * high[gi] + gf * high[gi + 1]))
        return math.exp(value) if logarithmic else float(value)

    def point(self, role, tie, size, vgs, vds, where=""):
        used, di, df, gi, gf = self.position(vgs, vds, where, role)
        values = {name: self.blend(entry, di, df, gi, gf) for name, entry in self.grid(role, tie, size).items()}
        drain = 1 - math.exp(-vds / self.thermal)
        for name in NORMALIZED:
            values[name] *= drain
        if vds < used:
            values["gds"] = values["id"] * math.exp(-vds / self.thermal) / (self.thermal * drain)
        units = size.units
        return Operating(vgs, vds, values["id"] * units, values["gm"] * units, values["gm_gate_tied"] * units,
                         values["gds"] * units, values["gmb"] * units, values["cgg"] * units, values["ib"] * units)

    def current(self, role, tie, size, vgs, vds, where=""):
        _, di, df, gi, gf = self.position(vgs, vds, where, role)
        drain = 1 - math.exp(-vds / self.thermal)
        return self.blend(self.grid(role, tie, size)["id"], di, df, gi, gf) * drain * size.units


    def vgs_for(self, role, tie, size, vds, current, where=""):
        """V_GS at which the device carries current at a fixed V_DS."""
        if not current > 0:
            raise PredictionError(f"{where or role}: a current of {current:.4g} A cannot be carried")
        low, high = float(self.vgs_axis[0]), float(self.vgs_axis[-1])
        if self.current(role, tie, size, high, vds, where) < current:
            raise PredictionError(f"{where or role}: {current * 1e9:.4g} nA is not reached below V_GS = {high:g} V at "
                                  f"{self.process} {self.temperature_c:g} C")
        if self.current(role, tie, size, low, vds, where) > current:
            raise PredictionError(f"{where or role}: {current * 1e9:.4g} nA flows even at V_GS = {low:g} V at "
                                  f"{self.process} {self.temperature_c:g} C")
        return bisect(lambda vgs: self.current(role, tie, size, vgs, vds, where) - current, low, high,
                      where or role, iterations=40)

    def diode(self, role, tie, size, current, where=""):
        """V_GS of a diode-connected device, V_DS = V_GS, carrying current (drain current only)."""
        if not current > 0:
            raise PredictionError(f"{where or role}: a diode current of {current:.4g} A cannot be carried")

        def excess(vgs):
            return self.current(role, tie, size, vgs, vgs, where) - current

        low = 1e-4
        high = float(self.vgs_axis[-1])
        if excess(high) < 0:
            raise PredictionError(f"{where or role}: the diode does not reach {current * 1e9:.4g} nA below "
                                  f"{high:g} V at {self.process} {self.temperature_c:g} C")
        return bisect(excess, low, high, where or role, iterations=40)

