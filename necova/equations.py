import math
from dataclasses import dataclass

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
