import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CELSIUS = 273.15


class EquationError(ValueError):
    pass


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + CELSIUS) / CHARGE


# mismatch

def threshold_sigma(kind, width_um, length_um, units=1):
    """Pelgrom sigma of one device's threshold in volts, for units identical devices in parallel."""
    area = width_um * length_um * units
    if area <= 0:
        raise EquationError(f"gate area {area:g} um2 must be positive")
    return kind.vt_mismatch_mv_um * 1e-3 / math.sqrt(area)


def beta_sigma(kind, width_um, length_um, units=1):
    """Relative sigma of one device's current factor."""
    area = width_um * length_um * units
    if area <= 0:
        raise EquationError(f"gate area {area:g} um2 must be positive")
    return kind.beta_mismatch_pct_um * 1e-2 / math.sqrt(area)


def pair_offset_sigma(kind, width_um, length_um, gm_id, units=1, input_factor=1.0):
    """Input offset sigma of a matched pair in volts. Both devices vary, hence the root of two. The current
    factor enters through 1/(g_m/I_D). A DTMOS pair refers its threshold mismatch to the input by
    n_DT/n (input_factor), because the input moves gate and body while a threshold shift acts on the gate."""
    if gm_id <= 0:
        raise EquationError(f"g_m/I_D = {gm_id:g} 1/V must be positive")
    threshold = threshold_sigma(kind, width_um, length_um, units) * input_factor
    beta = beta_sigma(kind, width_um, length_um, units) / gm_id
    return math.sqrt(2) * math.hypot(threshold, beta)


def mirror_current_sigma(kind, width_um, length_um, gm_id, units=1):
    """Relative sigma of the output current of a 1:1 mirror."""
    if gm_id <= 0:
        raise EquationError(f"g_m/I_D = {gm_id:g} 1/V must be positive")
    threshold = threshold_sigma(kind, width_um, length_um, units) * gm_id
    return math.sqrt(2) * math.hypot(threshold, beta_sigma(kind, width_um, length_um, units))


# weak inversion

MODERATE_INVERSION = 1 / (0.5 + math.sqrt(1.25))
PLATEAU = 0.95
FLOOR_A = 1e-11


class FitError(EquationError):
    pass


@dataclass(frozen=True)
class WeakInversion:
    """I_D = I_S (W/L) exp((V_GS - V_TH)/(n U_T)) (1 - exp(-V_DS/U_T)) with
    V_TH = V_T0 + gamma (sqrt(phi0 + V_SB) - sqrt(phi0)), fitted to the tables at one geometry. V_T0 is the
    gate voltage of the moderate-inversion point, where g_m n U_T / I_D has fallen to 0.618, as in EKV at an
    inversion coefficient of 1. Voltages are magnitudes in the device's conducting sense. The law holds over
    plateau_v, the V_GS range of the fit where g_m/I_D stays within 5% of its peak; above it the tables
    must be read instead."""

    role: str
    process: str
    temperature_c: float
    length_um: float
    width_um: float
    slope_factor: float
    specific_current_a: float
    threshold_v: float
    body_factor: float
    surface_potential_v: float
    plateau_v: tuple = (-math.inf, math.inf)

    @property
    def thermal_voltage(self):
        return thermal_voltage(self.temperature_c)

    @property
    def nonphysical(self):
        """A slope factor below 1 is outside the physics of the law; the kit's models give it at short L."""
        return self.slope_factor < 1

    def threshold(self, vsb=0.0):
        if self.surface_potential_v + vsb <= 0:
            raise EquationError(f"V_SB = {vsb:g} V forward-biases past the surface potential "
                                f"{self.surface_potential_v:.3f} V")
        return self.threshold_v + self.body_factor * (math.sqrt(self.surface_potential_v + vsb)
                                                      - math.sqrt(self.surface_potential_v))

    def drain_current(self, vgs, vds, vsb=0.0, width_um=None, length_um=None):
        width_um = self.width_um if width_um is None else width_um
        length_um = self.length_um if length_um is None else length_um
        if vds <= 0 or width_um <= 0 or length_um <= 0:
            raise EquationError(f"V_DS = {vds:g} V, W = {width_um:g} um and L = {length_um:g} um must be positive")
        thermal = self.thermal_voltage
        return (self.specific_current_a * width_um / length_um
                * math.exp((vgs - self.threshold(vsb)) / (self.slope_factor * thermal))
                * (1 - math.exp(-vds / thermal)))

    def transconductance(self, current):
        return current / (self.slope_factor * self.thermal_voltage)

    def dtmos_current(self, vsg, vsd, width_um=None, length_um=None):
        """A pfet with its well on its gate: V_SB = -V_SG."""
        return self.drain_current(vsg, vsd, -vsg, width_um, length_um)

    def dtmos_slope_factor(self, vsg):
        """n_DT: the gate moves the threshold through the well, so dI_D/dV_G = I_D/(n_DT U_T)."""
        coupling = self.body_factor / (2 * math.sqrt(self.surface_potential_v - vsg))
        return self.slope_factor / (1 + coupling)

    def dtmos_transconductance(self, current, vsg):
        return current / (self.dtmos_slope_factor(vsg) * self.thermal_voltage)


def fit(table, role, process, temperature_c, length_um, width_um, vds=0.2):
    """n, I_S and V_T0 from the body-at-source sweep and gamma from the gate-tied one, with phi0 from the
    kit, at one geometry and V_DS. Raises FitError where the sweeps hold no clean weak-inversion stretch or the fit fails."""
    where = f"{role} {process} {temperature_c:g} C W/L = {width_um:g}/{length_um:g}"
    thermal = thermal_voltage(temperature_c)
    vgs = table.corner(process)["vgs"]
    source = table.column(role, process, temperature_c, "source", length_um, width_um, vds)
    current = source["id"]
    gm_id = np.where(current > 0, source["gm"] / np.where(current > 0, current, 1.0), 0.0)

    # weak-inversion stretch: the gm/ID plateau above the leakage floor
    usable = current > FLOOR_A
    if usable.sum() < 5:
        raise FitError(f"{where}: fewer than 5 points above {FLOOR_A:g} A")
    peak = np.max(gm_id[usable])
    if not peak * thermal > 0.2:
        raise FitError(f"{where}: no weak-inversion plateau, g_m U_T/I_D peaks at {peak * thermal:.3g}")
    top = int(np.argmax(np.where(usable, gm_id, 0)))
    stretch = usable & (gm_id >= PLATEAU * peak)
    stretch[top + 1:] &= np.cumprod(stretch[top + 1:]).astype(bool)
    if stretch.sum() < 5:
        raise FitError(f"{where}: the weak-inversion plateau holds {stretch.sum()} points, fewer than 5")
    slope, intercept = np.polyfit(vgs[stretch], np.log(current[stretch]), 1)
    residual = np.max(np.abs(np.log(current[stretch]) - (slope * vgs[stretch] + intercept)))
    if slope <= 0 or residual > 0.05:
        raise FitError(f"{where}: ln I_D is not a line over the plateau (slope {slope:g}/V, residual {residual:.3f})")
    slope_factor = 1 / (slope * thermal)

    # moderate-inversion point sets V_T0
    normalized = gm_id * slope_factor * thermal
    above = np.nonzero((np.arange(len(vgs)) > top) & (normalized <= MODERATE_INVERSION))[0]
    if not len(above):
        raise FitError(f"{where}: g_m/I_D never falls to the moderate-inversion point inside the sweep")
    index = above[0]
    low, high = normalized[index - 1], normalized[index]
    threshold = vgs[index - 1] + (low - MODERATE_INVERSION) / (low - high) * (vgs[index] - vgs[index - 1])
    specific = math.exp(intercept + slope * threshold) * length_um / width_um

    # threshold shift of the gate-tied device at equal currents along the plateau
    shifts, bias = [], []
    for level, gate_source in zip(current[stretch], vgs[stretch]):
        try:
            gate_tied = table.vgs_at(role, process, temperature_c, "gate", length_um, width_um, vds, level)
        except ValueError:
            continue
        shifts.append(gate_tied - gate_source)
        bias.append(-gate_tied)
    if len(shifts) < 4:
        raise FitError(f"{where}: the gate-tied sweep matches {len(shifts)} plateau currents, fewer than 4")
    shifts, bias = np.array(shifts), np.array(bias)

    phi0 = table.kit.simulation.surface_potential_v

    def error(parameters):
        return parameters[0] * (np.sqrt(phi0 + bias) - np.sqrt(phi0)) - shifts

    if phi0 + bias.min() <= 0.05:
        raise FitError(f"{where}: the gate-tied sweep reaches V_SB = {bias.min():.3f} V, too near phi0 = {phi0:g} V")
    result = least_squares(error, x0=[0.5], bounds=([0.0], [3.0]))
    spread = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success or spread > 2e-3:
        raise FitError(f"{where}: the body-effect fit did not converge ({result.message}, rms {spread * 1e3:.2f} mV)")
    gamma = result.x[0]
    plateau = (float(vgs[stretch].min()), float(vgs[stretch].max()))
    return WeakInversion(role, process, temperature_c, length_um, width_um, float(slope_factor), float(specific),
                         float(threshold), float(gamma), float(phi0), plateau)
