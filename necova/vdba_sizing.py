import math
import multiprocessing
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import buffer as buffers
from .equations import FitError, beta_sigma, fit, threshold_sigma
from .predict import Devices, PredictionError, bisect
from .sizing import Ledger, SizingError, format_table, read_limits
from .vdba import Block, DesignError, Size, Vdba

Z_LOAD_F = 10e-12          # the follower rows hold 10 pF on z
BANDWIDTH_LOAD_F = 1e-12   # the gm bandwidth row holds 1 pF on z
Z_CAPACITANCE_HZ = 1e4
AREA_LIMIT_UM2 = 8000.0    # the drawn block must meet the 10000 um2 row with the estimate's error
SWING = 0.025              # z swings 25 mV either side of vcm
SPAN = 0.005               # the follower bench's least slope is read over 5 mV windows
EDGE = SWING - SPAN / 2    # centre of the outermost window
WINDOWS = np.arange(-EDGE, EDGE + 1e-9, SPAN)
OFFSET_AIM_V = 0.020
SIGMAS = 3
SLOPE_FACTOR_FLOOR = 1.0
DIODE_HEADROOM_UT = 3      # V_DS left to the device that feeds a diode at the cold slow corner
BUFFER_PEAK_DB = 1.0       # the buffer's own closed-loop peak, z driven from a source
BAND_PEAK_MARGIN = 1.03    # the current into 1 pF must peak this far above 3 dB below gm, off the cliff


@dataclass(frozen=True)
class Offsets:
    """Input-referred sigmas in V and the relative sigma of every branch current."""

    ota: float
    buffer: float
    vcm: float
    bias: float


@dataclass
class CornerResult:
    corner: object
    block: Block
    response: object
    vcm: float
    window: tuple
    offsets: Offsets
    figures: dict


# mismatch

def mirror_sigma(kind, input_size, input_gm_id, output_size, output_gm_id):
    """Relative sigma of the output current of a copy with unequal unit counts on each side."""
    terms = []
    for size, gm_id in ((input_size, input_gm_id), (output_size, output_gm_id)):
        terms.append(threshold_sigma(kind, size.width_um, size.length_um, size.units) * gm_id)
        terms.append(beta_sigma(kind, size.width_um, size.length_um, size.units))
    return math.sqrt(sum(term * term for term in terms))


def pair_offset(kind, size, point):
    """Input sigma of the DTMOS pair: root two of the per-side Pelgrom sigma, the threshold term through the
    gate alone (times g_m over the gate-tied g_m, n_DT/n) and the current factor over the gate-tied g_m/I_D."""
    return math.sqrt(2) * math.hypot(
        threshold_sigma(kind, size.width_um, size.length_um, size.units) * point.gm / point.gm_gate_tied,
        beta_sigma(kind, size.width_um, size.length_um, size.units) * point.id / point.gm_gate_tied)


def reference_sigma(kit, block, reference):
    """Sigma of vcm: the replica sets it when cold, the clamp when it takes the copy's current."""
    design, devices = block.design, block.devices
    pfet, nfet = kit.device("pfet"), kit.device("nfet")
    _, copy_current, clamp_current = reference
    share = clamp_current / copy_current if copy_current > 0 else 1.0
    replica_vsg = block.replica_vsg(max(copy_current, 1e-15))
    replica = devices.point("pfet", "gate", design.replica, replica_vsg, replica_vsg)
    diode = devices.point("pfet", "gate", design.bias_pfet, block.chain.vsg_bias, block.chain.vsg_bias)
    replica_sigma = math.hypot(
        threshold_sigma(pfet, design.replica.width_um, design.replica.length_um, design.replica.units)
        * replica.gm / replica.gm_gate_tied,
        mirror_sigma(pfet, design.bias_pfet.times(design.pfet_diode_units), diode.gm / diode.id,
                     design.bias_pfet.times(design.reference_copy_units), diode.gm / diode.id)
        * replica.id / replica.gm_gate_tied)
    clamp_sigma = threshold_sigma(nfet, design.clamp.width_um, design.clamp.length_um, design.clamp.units)
    return math.hypot((1 - share) * replica_sigma, share * clamp_sigma)


def offsets(kit, block, vcm, reference):
    design, devices, vdd = block.design, block.devices, block.vdd
    pfet, nfet = kit.device("pfet"), kit.device("nfet")
    tail_v, tail, side_a, side_b = block.front(vcm, vcm)
    pair_vsg = tail_v - vcm

    # transconductor: the pair's threshold through the gate alone, then the three mirrors
    pair = devices.point("pfet", "gate", design.pair, pair_vsg, max(tail_v - side_a[2], 1e-4))
    pair_sigma = pair_offset(pfet, design.pair, pair)
    load = devices.point("nfet", "source", design.load, side_a[2], side_a[2])
    output = devices.point("nfet", "source", design.load_output, side_a[2], vdd / 2)
    ota = block.ota(vcm, vcm, vdd / 2)
    mirror = devices.point("pfet", "gate", design.mirror, ota.mirror_vsg, ota.mirror_vsg)
    mirror_out = devices.point("pfet", "gate", design.mirror_output, ota.mirror_vsg, vdd / 2)
    nfet_copy = mirror_sigma(nfet, design.load, load.gm / load.id, design.load_output, output.gm / output.id)
    pfet_copy = mirror_sigma(pfet, design.mirror, mirror.gm / mirror.id, design.mirror_output,
                             mirror_out.gm / mirror_out.id)
    current_sigma = math.sqrt(2 * nfet_copy ** 2 + pfet_copy ** 2) * pair.id / pair.gm_gate_tied
    ota_sigma = math.hypot(pair_sigma, current_sigma)

    # buffer: the bulk-driven pair refers its threshold to the input by g_m/g_mb
    tail_current = block.copy(design.buffer_tail_units, 0.1, "buffer tail pbt").id
    half = tail_current / 2
    pair_size = design.buffer_pair
    vsg = devices.vgs_for("pfet", "source", pair_size, 0.2, half, "buffer pair pbz")
    bulk = devices.point("pfet", "source", pair_size, vsg, 0.2)
    referred = bulk.gm / bulk.gmb
    mirror_vgs = devices.vgs_for("nfet", "source", design.buffer_mirror, 0.1, half, "buffer mirror nbm")
    buffer_mirror = devices.point("nfet", "source", design.buffer_mirror, mirror_vgs, mirror_vgs)
    buffer_sigma = math.hypot(
        math.sqrt(2) * threshold_sigma(pfet, pair_size.width_um, pair_size.length_um, pair_size.units) * referred,
        mirror_sigma(nfet, design.buffer_mirror, buffer_mirror.gm / buffer_mirror.id, design.buffer_mirror,
                     buffer_mirror.gm / buffer_mirror.id) * half / bulk.gmb)

    # bias chain: the nfet copy into the pfet diode, then the pfet copy into each branch
    chain = block.chain
    bias_point = devices.point("nfet", "source", design.bias_nfet, chain.vgs_bias, chain.vgs_bias)
    pfet_point = devices.point("pfet", "gate", design.bias_pfet, chain.vsg_bias, chain.vsg_bias)
    bias_sigma = math.hypot(
        mirror_sigma(nfet, design.bias_nfet.times(design.bias_diode_units), bias_point.gm / bias_point.id,
                     design.bias_nfet.times(design.bias_output_units), bias_point.gm / bias_point.id),
        mirror_sigma(pfet, design.bias_pfet.times(design.pfet_diode_units), pfet_point.gm / pfet_point.id,
                     design.bias_pfet.times(design.tail_units), pfet_point.gm / pfet_point.id))

    vcm_sigma = reference_sigma(kit, block, reference)
    return Offsets(ota_sigma, buffer_sigma, vcm_sigma, bias_sigma)


# rows at one corner

def window(block, start):
    """Centre and half-width of the input levels at which the pair and its tail keep 3 U_T of V_SD."""
    thermal = block.devices.thermal
    centre = start
    for _ in range(4):
        tail_v, _, side_a, _ = block.front(centre, centre)
        vsg, load_v = tail_v - centre, side_a[2]
        following = (block.vdd + load_v) / 2 - vsg
        if abs(following - centre) < 1e-4:
            centre = following
            break
        centre = min(max(following, 0.0), block.vdd)
    return centre, (block.vdd - load_v) / 2 - 3 * thermal


def poles(kit, block, vin, vz):
    """The two nfet load poles and the pfet mirror pole in Hz, each node with its devices' C_gg and the kit's
    layout capacitance on it (every capacitance that the layout gives the node counted to ground)."""
    d, devices = block.design, block.devices
    drawn = {net: 0.0 for net in buffers.OTA_NETS}
    for net, other, value in buffers.layout_capacitances(kit, buffers.OTA_NETS):
        for end in (net, other):
            if end in drawn:
                drawn[end] += value * 1e-15
    _, _, side_a, side_b = block.front(vin, vin)
    ota = block.ota(vin, vin, vz)
    found = []
    for load_v, net in ((side_a[2], "da"), (side_b[2], "db")):
        load = devices.point("nfet", "source", d.load, load_v, load_v)
        output = devices.point("nfet", "source", d.load_output, load_v, vz)
        found.append((load.gm + load.gds) / (2 * math.pi * (load.cgg + output.cgg + drawn[net])))
    mirror = devices.point("pfet", "gate", d.mirror, ota.mirror_vsg, ota.mirror_vsg)
    output = devices.point("pfet", "gate", d.mirror_output, ota.mirror_vsg, block.vdd - vz)
    found.append((mirror.gm_gate_tied + mirror.gds) / (2 * math.pi * (mirror.cgg + output.cgg + drawn["pm"])))
    return found


def mirror_response(frequency, pole_a, pole_b, pole_mirror):
    s = 1j * frequency
    return 0.5 / (1 + s / pole_a) + 0.5 / ((1 + s / pole_b) * (1 + s / pole_mirror))


def bench_frequencies():
    """The gm bench's AC grid, 20 points a decade from 10 mHz to 1 MHz."""
    return 10.0 ** (np.arange(-2 * 20, 6 * 20 + 1) / 20)


def z_admittance(kit, response, frequency, level="mid"):
    """Everything on z but the load: the buffer's wells, at mid-rail also the OTA's output drains, and the kit's
    wiring allowance."""
    frequency = np.asarray(frequency, dtype=float)
    return response.admittance_at(frequency, level) + 2j * math.pi * frequency * kit.z_wiring_ff * 1e-15


def z_capacitance(kit, response, frequency=Z_CAPACITANCE_HZ):
    """z's own capacitance at mid-rail, in F."""
    return float(z_admittance(kit, response, [frequency])[0].imag) / (2 * math.pi * frequency)


def load_current(gm, pole_list, admittance, frequency, capacitance=BANDWIDTH_LOAD_F):
    """|current into the load| over gm, with the rest of z's admittance sharing the OTA's current."""
    load = 2j * math.pi * frequency * capacitance
    return np.abs(mirror_response(frequency, *pole_list) * load / (load + admittance))


def pass_band_edge(frequency, level, line=1 / math.sqrt(2)):
    """The gm bench's reading: the first fall of level through line after its peak, interpolated in log f, or 0
    where level never reaches line."""
    peak = int(np.argmax(level))
    if level[peak] < line:
        return 0.0
    index = peak
    while index < len(level) - 1 and level[index + 1] >= line:
        index += 1
    if index == len(level) - 1:
        return float(frequency[index])
    fraction = (level[index] - line) / (level[index] - level[index + 1])
    return float(frequency[index] * math.exp(fraction * math.log(frequency[index + 1] / frequency[index])))


def band_level(kit, gm, pole_list, response):
    """The bench's frequencies and |current into 1 pF| over gm at each."""
    frequency = bench_frequencies()
    return frequency, load_current(gm, pole_list, z_admittance(kit, response, frequency), frequency)


def buffer_peaking(response):
    """The buffer's own closed-loop peak over its lowest-frequency gain, in dB."""
    magnitude = np.abs(np.asarray(response.transfer, dtype=complex))
    if magnitude.size < 2 or not np.all(np.isfinite(magnitude)) or not magnitude[0] > 0:
        raise buffers.BufferError("the buffer's closed-loop response is empty, garbled or zero at its lowest "
                                  "frequency")
    return 20 * math.log10(float(np.max(magnitude)) / float(magnitude[0]))


def band_peak(level):
    """Peak of the current into 1 pF over gm, against the bench's line 3 dB below gm."""
    level = np.asarray(level, dtype=float)
    if level.size == 0 or not np.all(np.isfinite(level)):
        raise PredictionError("the current into 1 pF is empty or garbled")
    return float(np.max(level)) * math.sqrt(2)


def peaking(kit, gm, conductance, pole_list, response):
    """Closed-loop peak of the follower with 10 pF on z, z's own admittance at vcm and the OTA's output
    conductance beside it."""
    frequency = response.frequency
    own = conductance + z_admittance(kit, response, frequency, "vcm")
    ota = gm * mirror_response(frequency, *pole_list) / (2j * math.pi * frequency * Z_LOAD_F + own)
    loop = response.transfer * ota
    closed = np.abs(loop / (1 + loop))
    return 20 * math.log10(float(np.max(closed)) / float(closed[0]))


@dataclass(frozen=True)
class Rest:
    """The feedback connection at rest: p at vp, n on w."""

    vp: float
    vz: float
    w: float


def rest(block, response, level, ota_shift=0.0, buffer_shift=0.0, points=41):
    """z where the OTA's current out of z and the wells' current into it cancel, with w on n and the OTA and
    buffer offsets added at p and at w."""
    vp = level + ota_shift

    def excess(vz):
        w = response.at("w", vz) + buffer_shift
        return block.ota(vp, w, vz).z_current + response.at("z_current", vz)

    # the ends of the sweep can fall outside the tables, so the root is bracketed on a coarse grid first,
    # walked up from vss only as far as the first bracket
    previous = None
    for vz in np.linspace(0.005, block.vdd - 0.005, points):
        try:
            point = (float(vz), excess(float(vz)))
        except PredictionError:
            continue
        if previous is not None and previous[1] > 0 >= point[1]:
            vz = bisect(excess, previous[0], point[0], block.where("follower rest"), iterations=30)
            return Rest(vp, vz, response.at("w", vz) + buffer_shift)
        previous = point
    raise PredictionError(f"{block.where('follower rest')}: no level of z balances the OTA with p at {vp:.4g} V")


def z_conductance(block, response, point, step=2e-3):
    """Total DC conductance on z at a rest point: the OTA's outputs and every junction on z."""
    injected = (response.at("z_current", point.vz + step / 2) - response.at("z_current", point.vz - step / 2)) / step
    return block.output_conductance_at(point.vp, point.w, point.vz) - injected


def follower_slope(block, response, level, ota_shift=0.0, buffer_shift=0.0, span=SPAN):
    """dVw/dVp over span around level, each end solved at rest as the follower bench reads it."""
    low = rest(block, response, level - span / 2, ota_shift, buffer_shift)
    high = rest(block, response, level + span / 2, ota_shift, buffer_shift)
    return (high.w - low.w) / span


def evaluate(kit, design, corner, block, response, ledger, offset_corner, rows):
    vdd, name = corner.vdd, corner.name
    figures = {}
    reference = block.reference()
    vcm = reference[0]
    sigma = offsets(kit, block, vcm, reference)
    spread = {key: SIGMAS * value for key, value in sigma.__dict__.items()}
    centre, half = window(block, vcm)
    figures["area_um2"] = area_estimate(kit, design)
    figures.update(vcm=vcm, window_low=centre - half, window_high=centre + half, vcm_3sigma=spread["vcm"],
                   ota_3sigma=spread["ota"], buffer_3sigma=spread["buffer"], bias_3sigma=spread["bias"])

    # supply with z at mid-rail and the inputs at vcm
    ota = block.ota(vcm, vcm, vdd / 2)
    chain = block.chain
    copies_well = chain.well_current
    pnp = ota.pnp + block.pnp_gain(chain.vsg_bias) * copies_well
    copy = block.copy(design.reference_copy_units, max(vdd - vcm - block.replica_vsg(max(reference[1], 1e-15)), 1e-4),
                      "reference copy prc")
    buffer_supply = response.at("supply", vdd / 2) - response.at("bias_current", vdd / 2)
    supply = chain.output_current + ota.supply + copy.id + buffer_supply + pnp
    figures.update(supply_na=supply * 1e9, buffer_na=buffer_supply * 1e9, pnp_na=pnp * 1e9,
                   bias_wells_pa=copies_well * 1e12)
    ledger.add("supply_current", name, supply * (1 + spread["bias"]) * 1e9, maximum=rows["supply_current"].maximum,
               note="3 sigma of the bias chain added")
    _, _, side_a, side_b = block.front(vcm, vcm)
    figures["wells_pa"] = (copies_well + side_a[1] + side_b[1] + response.at("z_current", vdd / 2)) * 1e12

    # the bias mirror output at four times its width
    faulted = Block(replace(design, bias_output_units=4 * design.bias_output_units), block.devices, vdd,
                    block.pnp_gain)
    try:
        faulted_ota = faulted.ota(vcm, vcm, vdd / 2)
        scale = faulted.chain.output_current / chain.output_current
        faulted_copy = faulted.copy(design.reference_copy_units, copy.vds, "reference copy prc")
        figures["supply_fault_na"] = (faulted.chain.output_current + faulted_ota.supply + faulted_copy.id
                                      + buffer_supply * scale) * 1e9
    except PredictionError:
        figures["supply_fault_na"] = math.inf

    # transconductance at mid-rail and at vcm, inputs moved by the reference's spread
    low, high = rows["gm"].minimum, rows["gm"].maximum
    gm_mid = [block.transconductance(vcm + shift, vdd / 2) for shift in (-spread["vcm"], spread["vcm"])]
    figures["gm_nav"] = block.transconductance(vcm, vdd / 2) * 1e9
    ledger.add("gm", name, min(gm_mid) * (1 - spread["bias"]) * 1e9, minimum=low, note="least, bias -3 sigma")
    ledger.add("gm", name, max(gm_mid) * (1 + spread["bias"]) * 1e9, maximum=high, note="greatest, bias +3 sigma")
    at_vcm = [block.transconductance(vcm + shift, vcm + shift + swing)
              for shift in (-spread["vcm"], spread["vcm"]) for swing in (-SWING, 0.0, SWING)]
    figures["gm_vcm_nav"] = min(at_vcm) * 1e9
    ledger.add("gm_at_vcm", name, min(at_vcm) * (1 - spread["bias"]) * 1e9, minimum=low, note="z at vcm and ±25 mV")
    ledger.add("gm_at_vcm", name, max(at_vcm) * (1 + spread["bias"]) * 1e9, maximum=high, note="z at vcm and ±25 mV")

    # bandwidth with 1 pF on z, z's own admittance sharing the OTA's current
    figures["z_capacitance_pf"] = z_capacitance(kit, response) * 1e12
    frequency, level = band_level(kit, block.transconductance(vcm, vdd / 2), poles(kit, block, vcm, vdd / 2),
                                  response)
    figures["gm_bw_hz"] = pass_band_edge(frequency, level)
    figures["band_peak"] = band_peak(level)
    ledger.add("band_peak", name, figures["band_peak"], minimum=BAND_PEAK_MARGIN,
               note="peak of the current into 1 pF over 3 dB below gm, off the edge where a few fF lose the band")
    ledger.add("gm_bandwidth", name, figures["gm_bw_hz"], minimum=rows["gm_bandwidth"].minimum,
               note=f"z's own capacitance {figures['z_capacitance_pf']:.3f} pF at 10 kHz"
               + ("" if figures["gm_bw_hz"] else "; the current into 1 pF never comes within 3 dB of gm"))

    # buffer
    figures["buffer_gain"] = response.gain(vdd / 2 - 0.01, vdd / 2 + 0.01)
    buffer_mean = response.at("w", vcm) - vcm
    figures.update(buffer_mean_mv=buffer_mean * 1e3, buffer_worst_mv=(abs(buffer_mean) + spread["buffer"]) * 1e3)
    ledger.add("buffer_gain", name, figures["buffer_gain"], minimum=rows["buffer_gain"].minimum)
    reach = SWING + spread["vcm"] + spread["buffer"]
    figures["buffer_gain_vcm"] = response.least_gain(vcm - reach, vcm + reach)
    ledger.add("buffer_gain_at_vcm", name, figures["buffer_gain_vcm"], minimum=0.9,
               note="z over vcm ±25 mV widened by the 3 sigma of the reference and buffer")

    # follower in its own feedback connection, solved at rest with every copy error and well current on z,
    # the reference moved by its spread and the offsets in all four signs
    slopes, rests = [], []
    for shift in (-spread["vcm"], spread["vcm"]):
        for swing in (-EDGE, 0.0, EDGE):
            level = vcm + shift + swing
            for ota_shift in (-spread["ota"], spread["ota"]):
                for buffer_shift in (-spread["buffer"], spread["buffer"]):
                    try:
                        slopes.append(follower_slope(block, response, level, ota_shift, buffer_shift))
                        if swing:
                            rests.append(rest(block, response, level, ota_shift, buffer_shift).vz)
                    except (buffers.BufferError, PredictionError):
                        slopes.append(0.0)
                        rests.append(math.nan)
    figures["follower_gain"] = min(slopes)
    ledger.add("follower_gain", name, min(slopes), minimum=0.9, note="3 sigma of OTA, buffer and reference")
    figures.update(z_low=min(rests), z_high=max(rests))

    # the nominal rest: how far apart the pair stands, and gm over everything that loads z there
    try:
        at_rest = rest(block, response, vcm)
    except PredictionError as error:
        ledger.add("follower_rest", name, 0.0, minimum=1.0, note=str(error))
        return figures
    gm_rest = block.transconductance_at(at_rest.vp, at_rest.w, at_rest.vz)
    conductance = z_conductance(block, response, at_rest)
    figures.update(z_rest=at_rest.vz, pair_apart_mv=(at_rest.w - at_rest.vp) * 1e3, gm_rest_nav=gm_rest * 1e9,
                   z_conductance_ns=conductance * 1e9, gm_over_gz=gm_rest / conductance,
                   follower_nominal=min(follower_slope(block, response, vcm + centre) for centre in WINDOWS))
    figures["crossover_hz"] = gm_rest / (2 * math.pi * Z_LOAD_F)
    magnitude = np.abs(response.transfer)
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    figures["buffer_bw_hz"] = float(response.frequency[below[0]]) if len(below) else float(response.frequency[-1])
    ledger.add("buffer_bandwidth", name, figures["buffer_bw_hz"] / figures["crossover_hz"], minimum=3.0,
               note="buffer closed-loop bandwidth over the loop's crossover with 10 pF on z")
    figures["buffer_peaking_db"] = buffer_peaking(response)
    ledger.add("buffer_peaking", name, figures["buffer_peaking_db"], maximum=BUFFER_PEAK_DB,
               note="the buffer's own closed-loop peak, z driven from a source")
    figures["follower_peaking_db"] = peaking(
        kit, gm_rest, block.output_conductance_at(at_rest.vp, at_rest.w, at_rest.vz),
        poles(kit, block, vcm, at_rest.vz), response)
    ledger.add("follower_peaking", name, figures["follower_peaking_db"], maximum=1.0, note="10 pF on z")

    # offset of the transconductor, z held at mid-rail
    systematic = ota.z_current / block.transconductance(vcm, vdd / 2)
    worst = abs(systematic) + spread["ota"]
    figures.update(offset_mean_mv=systematic * 1e3, offset_3sigma_mv=spread["ota"] * 1e3, offset_worst_mv=worst * 1e3)
    if offset_corner:
        ledger.add("offset", name, worst * 1e3, maximum=rows["offset"].maximum, note="|mean| + 3 sigma")
        ledger.add("offset_aim", name, worst * 1e3, maximum=OFFSET_AIM_V * 1e3, note="|mean| + 3 sigma")
        # one input three times wider, on the side whose shift adds to the systematic offset
        faulted = abs(systematic) + pair_slope(block, vcm) * block.devices.thermal * math.log(3)
        figures["fault_low_mv"] = (faulted - spread["ota"]) * 1e3
        figures["fault_high_mv"] = (faulted + spread["ota"]) * 1e3

    # the reference inside its band, the levels at which the table-only rows hold with these offsets
    targets = Targets(rows["gm"].minimum * (1 + spread["bias"]) * 1e-9,
                      rows["gm"].maximum / (1 + spread["bias"]) * 1e-9, 0.9, spread["ota"] + spread["buffer"])
    band = row_window(block, targets, vcm)
    if band is None:
        figures.update(band_low=math.nan, band_high=math.nan)
        ledger.add("vcm_band", name, -1.0, minimum=0.0, note="no level holds the rows")
    else:
        figures.update(band_low=band[0], band_high=band[1])
        ledger.add("vcm_band", name, min(vcm - band[0], band[1] - vcm) * 1e3, minimum=spread["vcm"] * 1e3,
                   note=f"distance of vcm to the nearer edge of its band {band[0]:.3f} to {band[1]:.3f} V, in mV")
        ledger.add("vcm_spread", name, spread["vcm"] * 1e3, maximum=(band[1] - band[0]) / 6 * 1e3,
                   note="3 sigma against a sixth of the band, in mV")

    # every diode fits the supply
    for device, vgs in (("nbd", chain.vgs_bias), ("pbd", chain.vsg_bias), ("nla", ota.load_v[0]),
                        ("pmd", ota.mirror_vsg)):
        ledger.add("diode_fit", name, vdd - vgs, minimum=DIODE_HEADROOM_UT * block.devices.thermal, device=device,
                   note="headroom left to the device that feeds it")

    # one resting state of the buffer
    ledger.add("buffer_states", name, len(response.crossings), minimum=1, maximum=1,
               note="resting levels of the open-loop sweep " + ", ".join(f"{level:.3f}" for level in response.crossings))

    figures["leakage"] = nfet_leakage(block, response, vcm, ota)
    figures["leak_worst_pct"] = max(figures["leakage"].values()) * 100

    # drain voltages over U_T, printed only
    thermal = block.devices.thermal
    tail_v = block.front(vcm, vcm)[0]
    figures["vds_ut"] = {
        "ptail": (vdd - tail_v) / thermal, "pair": (tail_v - ota.load_v[0]) / thermal,
        "nza": (vdd / 2) / thermal, "pmz": (vdd - vdd / 2) / thermal,
        "nbo": (vdd - chain.vsg_bias) / thermal, "nmb": (vdd - ota.mirror_vsg) / thermal,
        "pbd": chain.vsg_bias / thermal, "nla": ota.load_v[0] / thermal, "pmd": ota.mirror_vsg / thermal}
    return figures


def nfet_leakage(block, response, vcm, ota):
    """Off-current at V_GS = 0 over the branch current of every nfet, each at its own V_DS with the inputs at
    vcm and z at mid-rail. Both come from the tables' drain currents, which already carry the leakage into
    every predicted current."""
    d, chain, vdd = block.design, block.chain, block.vdd
    z = vdd / 2
    bm, b1, vg, w = (response.at(node, z) for node in ("bm", "b1", "vg", "w"))
    biases = {
        "nbd": (d.bias_nfet.times(d.bias_diode_units), chain.vgs_bias, chain.vgs_bias),
        "nbo": (d.bias_nfet.times(d.bias_output_units), chain.vgs_bias, vdd - chain.vsg_bias),
        "nla": (d.load, ota.load_v[0], ota.load_v[0]),
        "nlb": (d.load, ota.load_v[1], ota.load_v[1]),
        "nza": (d.load_output, ota.load_v[0], z),
        "nmb": (d.load_output, ota.load_v[1], vdd - ota.mirror_vsg),
        "nrs": (d.bias_nfet.times(d.reference_sink_units), chain.vgs_bias, vcm),
        "ncl": (d.clamp, vcm, vcm),
        "nbm": (d.buffer_mirror, bm, bm),
        "nb1": (d.buffer_mirror, bm, b1),
        "nbw": (d.buffer_output, b1, w),
        "nrg": (d.bias_nfet.times(d.replica_sink_units), chain.vgs_bias, vg),
    }
    found = {}
    for name, (size, vgs, vds) in biases.items():
        where = block.where(name)
        branch = block.devices.current("nfet", "source", size, vgs, vds, where)
        found[name] = block.devices.current("nfet", "source", size, 0.0, vds, where) / branch
    return found


def leakiest(figures):
    """The nfet whose off-current is the largest share of its branch current, and that share."""
    name = max(figures["leakage"], key=figures["leakage"].get)
    return name, figures["leakage"][name]


def explain(check, results):
    """A failed check with the leakiest nfet at its corner, the first suspect on a leaky kit."""
    text = check.describe()
    if check.corner in results and "leakage" in results[check.corner]:
        name, share = leakiest(results[check.corner])
        text += f"; the leakiest nfet there is {name}, off-current {share * 100:.1f} % of its branch current"
    return text


def systematic_offset(block, level, vz=None):
    """Input offset of the transconductor from its copy errors, z at vz (default the level itself)."""
    vz = level if vz is None else vz
    return block.ota(level, level, vz).z_current / block.transconductance(level, vz)


def pair_slope(block, vcm):
    """n_DT of the pair at vcm, from the gate-tied tables."""
    tail_v, _, side_a, _ = block.front(vcm, vcm)
    point = block.devices.point("pfet", "gate", block.design.pair, tail_v - vcm, max(tail_v - side_a[2], 1e-4))
    return point.id / (point.gm_gate_tied * block.devices.thermal)


# all corners

def settings(blocks, corners):
    found = {}
    for corner in corners:
        block = blocks[corner.name]
        vcm = block.reference()[0]
        try:
            ota = block.ota(vcm, vcm, corner.vdd / 2)
            load_v, mirror_v = ota.load_v[0], ota.mirror_vsg
        except PredictionError:
            load_v, mirror_v = block.chain.vgs_bias, block.chain.vsg_bias
        found.setdefault(corner.process, []).append(buffers.Setting(
            corner.name, corner.temperature_c, corner.vdd, corner.vdd - block.chain.vsg_bias,
            block.chain.vgs_bias, vcm, load_v, mirror_v))
    return found


def characterise(kit, design, blocks, corners, folder, jobs):
    by_process = settings(blocks, corners)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(by_process)))) as pool:
        futures = {process: pool.submit(buffers.characterise, kit, design, process, items,
                                        Path(folder) / f"buffer_{process}")
                   for process, items in by_process.items()}
        responses = {}
        for process, future in futures.items():
            responses.update(future.result())
    return responses


def evaluate_one(arguments):
    """One corner, in a worker forked from the process that built every block."""
    kit, design, corner, block, response, offset_corner, rows = arguments
    block.pnp_gain = buffers.pnp_gain(response)
    block.fronts = {}
    ledger = Ledger()
    figures = evaluate(kit, design, corner, block, response, ledger, offset_corner, rows)
    return figures, ledger.checks


def predict(kit, design, table, limits, folder, jobs=None, only=None):
    """Every row as the tool predicts it at every corner of the limits file, or at the corners named in only.
    Returns the corners, the ledger of checks and the figures by corner."""
    corners, rows = read_limits(limits)
    if only is not None:
        unknown = sorted(set(only) - {corner.name for corner in corners})
        if unknown:
            raise SizingError(f"{limits} has no corner {', '.join(unknown)}")
        corners = [corner for corner in corners if corner.name in only]
    jobs = jobs or max(1, len(os.sched_getaffinity(0)))
    blocks = blocks_for(design, table, corners)
    responses = characterise(kit, design, blocks, corners, folder, jobs)

    offset_corners = set(rows["offset"].corners)
    outcomes = parallel(evaluate_one, [(kit, design, corner, blocks[corner.name], responses[corner.name],
                                        corner.name in offset_corners, rows) for corner in corners], jobs)
    ledger = Ledger()
    results = {}
    for corner, (figures, checks) in zip(corners, outcomes):
        results[corner.name] = figures
        ledger.checks.extend(checks)
    ledger.add("area", "every corner", area_estimate(kit, design), maximum=AREA_LIMIT_UM2,
               note="estimated drawn area in um2, which leaves the 10000 um2 row room for the estimate's error")
    return corners, ledger, results


# sizing

def blocks_for(design, table, corners, devices=None):
    devices = {} if devices is None else devices
    found = {}
    for corner in corners:
        key = (corner.process, corner.temperature_c)
        if key not in devices:
            devices[key] = Devices(table, corner.process, corner.temperature_c)
        found[corner.name] = Block(design, devices[key], corner.vdd, lambda vsg: 0.0)
    return found


WORK = None


def parallel(function, items, jobs):
    """function(item) for every item in workers forked from this process, in order."""
    global WORK
    WORK = (function, list(items))
    try:
        if jobs <= 1 or len(WORK[1]) <= 1:
            return [function(item) for item in WORK[1]]
        with multiprocessing.get_context("fork").Pool(processes=min(jobs, len(WORK[1]))) as pool:
            return pool.map(run_work, range(len(WORK[1])), chunksize=1)
    finally:
        WORK = None


def run_work(index):
    function, items = WORK
    return function(items[index])


@dataclass(frozen=True)
class Targets:
    """What the tables alone must show at a level before the buffer is known."""

    gm_low: float
    gm_high: float
    slope: float
    shift: float          # z away from the pair's level by the OTA and buffer offsets
    step: float = 0.005


def level_ok(block, level, targets):
    """gm with the inputs at level and z held 25 mV either side, and the follower slope with the inputs
    25 mV either side, z moved by the offsets in both senses."""
    vdd = block.vdd
    try:
        if not 0.005 < level < vdd - 0.005:
            return False
        mean = systematic_offset(block, level)
        for shift in (mean - targets.shift, mean + targets.shift):
            for swing in (-SWING, 0.0, SWING):
                vz = level + swing + shift
                if not 0.005 < vz < vdd - 0.005:
                    return False
                if not targets.gm_low <= block.transconductance(level, vz) <= targets.gm_high:
                    return False
            for swing in (-SWING, SWING):
                x, vz = level + swing, level + swing + shift
                if not 0.0 <= x <= vdd:
                    return False
                loop = block.transconductance(x, vz) / block.output_conductance(x, vz)
                if loop <= 0 or loop / (1 + loop) < targets.slope:
                    return False
    except PredictionError:
        return False
    return True


def row_window(block, targets, seed):
    """The range of pair levels around seed at which the table-only rows hold, or None."""
    coarse = np.arange(0.02, block.vdd - 0.02 + 1e-9, 0.025)
    good = [bool(level_ok(block, level, targets)) for level in coarse]
    runs, current = [], []
    for level, passed in zip(coarse, good):
        if passed:
            current.append(float(level))
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    if not runs:
        return None
    run = max(runs, key=lambda levels: (len(levels), -abs(sum(levels) / len(levels) - seed)))
    low, high = run[0], run[-1]
    while low - targets.step >= 0 and level_ok(block, low - targets.step, targets):
        low -= targets.step
    while high + targets.step <= block.vdd and level_ok(block, high + targets.step, targets):
        high += targets.step

    # each edge to an eighth of the step, so a reference near the edge is not judged on the coarse grid
    for split in (2, 4, 8):
        step = targets.step / split
        if low - step >= 0 and level_ok(block, low - step, targets):
            low -= step
        if high + step <= block.vdd and level_ok(block, high + step, targets):
            high += step
    return low, high


def corner_window(arguments):
    design, table, corner, targets = arguments
    block = blocks_for(design, table, [corner])[corner.name]
    try:
        seed = window(block, corner.vdd / 2)[0]
    except PredictionError:
        seed = corner.vdd / 2
    return row_window(block, targets, min(max(seed, 0.0), corner.vdd))


def row_windows(design, table, corners, targets, jobs):
    found = parallel(corner_window, [(design, table, corner, targets) for corner in corners], jobs)
    return {corner.name: window_found for corner, window_found in zip(corners, found)}


def window_score(found):
    """Corners with a window first, then the narrowest of those windows in whole mV, so that a candidate
    must be better by a clear step to replace the one before it."""
    widths = [value[1] - value[0] for value in found.values() if value is not None]
    return len(widths), round(min(widths) * 1e3) if widths else -1000


def corner_reference(arguments):
    kit, design, table, corner = arguments
    block = blocks_for(design, table, [corner])[corner.name]
    try:
        reference = block.reference()
        return reference[0], SIGMAS * reference_sigma(kit, block, reference)
    except PredictionError:
        return math.nan, math.nan


def reference_margin(kit, design, table, corners, found_windows, jobs):
    """Least distance of vcm inside its row window, less its own 3 sigma (V)."""
    levels = parallel(corner_reference, [(kit, design, table, corner) for corner in corners], jobs)
    least = math.inf
    for corner, (vcm, spread) in zip(corners, levels):
        span = found_windows[corner.name]
        if span is None:
            continue
        if not (math.isfinite(vcm) and math.isfinite(spread)):
            return -math.inf
        least = min(least, vcm - span[0] - spread, span[1] - vcm - spread, (span[1] - span[0]) / 6 - spread)
    return least


def corner_gm(arguments):
    """The greatest gm over the input levels, z at mid-rail."""
    design, table, corner = arguments
    block = blocks_for(design, table, [corner])[corner.name]
    found = []
    for level in np.arange(0.02, corner.vdd - 0.02 + 1e-9, 0.025):
        try:
            found.append(block.transconductance(level, corner.vdd / 2))
        except PredictionError:
            pass
    return max(found) if found else math.nan


def corner_mirror(arguments):
    """Systematic offset at a level and the headroom the pfet mirror diode leaves its nfet feed, in U_T."""
    design, table, corner, level = arguments
    block = blocks_for(design, table, [corner])[corner.name]
    try:
        offset = systematic_offset(block, level, corner.vdd / 2)
        ota = block.ota(level, level, corner.vdd / 2)
    except PredictionError:
        return math.inf, -math.inf
    return abs(offset), (corner.vdd - ota.mirror_vsg) / block.devices.thermal


def neighbours(table, role, size, low_ratio, high_ratio, units=(1,), same_area=False):
    """The size itself and the sizes one step away on the table's own W and L axes or in unit count,
    inside a range of W/L."""
    data = table.corner("tt")
    widths = [float(value) for value in data[f"{role}.widths"]]
    lengths = [float(value) for value in data[f"{role}.lengths"]]

    def near(axis, value):
        index = min(range(len(axis)), key=lambda position: abs(axis[position] - value))
        return axis[max(0, index - 1):index + 2]

    counts = sorted({count for count in units if abs(count - size.units) <= max(1, size.units // 2)} | {size.units})
    area = size.width_um * size.length_um * size.units
    found = []
    for width in near(widths, size.width_um):
        for length in near(lengths, size.length_um):
            for count in counts:
                candidate = Size(width, length, count)
                if not low_ratio <= count * width / length <= high_ratio:
                    continue
                if same_area and abs(width * length * count / area - 1) > 0.01:
                    continue
                found.append(candidate)
    return found or [size]


def options(table, role, low_ratio, high_ratio, units=(1,)):
    """(W, L) pairs of the table's own axes with W/L inside a range."""
    data = table.corner("tt")
    return [Size(float(width), float(length), count) for length in data[f"{role}.lengths"]
            for width in data[f"{role}.widths"] for count in units
            if low_ratio <= count * width / length <= high_ratio]


def size(kit, table, limits, start, folder, report=print, jobs=None):
    """Size the block from a starting design, then predict every row at every corner."""
    started = time.monotonic()
    say = report

    def report(text):
        say(f"{text} ({time.monotonic() - started:.0f} s)")

    corners, rows = read_limits(limits)
    jobs = jobs or max(1, len(os.sched_getaffinity(0)))
    design = start
    low_supply = min(corner.vdd for corner in corners)
    extremes = [corner for corner in corners if corner.vdd == low_supply and corner.temperature_c != 27]
    typical = [corner for corner in corners if corner.name in rows["offset"].corners][0]

    def targets_for(design, say=False):
        """Row targets with the mismatch of this design at the typical corner."""
        block = blocks_for(design, table, [typical])[typical.name]
        reference = block.reference()
        sigma = offsets(kit, block, reference[0], reference)
        if say:
            report(f"size: 3 sigma of the bias chain {SIGMAS * sigma.bias * 100:.1f} %, OTA "
                   f"{SIGMAS * sigma.ota * 1e3:.1f} mV, buffer {SIGMAS * sigma.buffer * 1e3:.1f} mV at {typical.name}")
        return Targets(rows["gm"].minimum * (1 + SIGMAS * sigma.bias) * 1e-9,
                       rows["gm"].maximum / (1 + SIGMAS * sigma.bias) * 1e-9, 0.9, SIGMAS * (sigma.ota + sigma.buffer))

    targets = targets_for(design, say=True)

    # the pair's slope factor must be physical
    for length in sorted({float(value) for value in table.corner("tt")["pfet.lengths"]}):
        try:
            law = fit(table, "pfet", "tt", 27, length, float(table.corner("tt")["pfet.widths"][-1]))
        except FitError:
            continue
        if law.nonphysical:
            report(f"size: pfet L = {length:g} um fits n = {law.slope_factor:.3f}, below 1, so no device uses it")

    def centre_tail(design):
        """Tail units near the count that centres the peak gm, chosen by the row windows at every corner."""
        target = math.sqrt(rows["gm"].minimum * rows["gm"].maximum) * 1e-9
        values = [value for value in parallel(corner_gm, [(design, table, corner) for corner in corners], jobs)
                  if math.isfinite(value) and value > 0]
        centred = max(1, round(design.tail_units * target / math.sqrt(min(values) * max(values))))
        best = None
        others = sorted({max(1, centred - 1), centred, centred + 1} - {design.tail_units})
        for units in [design.tail_units] + others:
            trial = replace(design, tail_units=units)
            score = window_score(row_windows(trial, table, corners, targets, jobs))
            if best is None or score > best[0]:
                best = (score, units)
        report(f"size: tail {best[1]} units, row windows at {best[0][0]} of {len(corners)} corners, the narrowest "
               f"{best[0][1]} mV")
        return replace(design, tail_units=best[1])

    # loads, then the pair: the most corners with a row window at the lowest supply, then the widest
    design = centre_tail(design)
    pair_area = start.pair.width_um * start.pair.length_um * start.pair.units
    choices = {
        "load": [option for option in neighbours(table, "nfet", design.load, 4, 25, units=(1, 2, 3))
                 if option.length_um >= 0.5],
        "pair": [option for option in options(table, "pfet", 8, 100, units=(2, 4, 8))
                 if abs(option.width_um * option.length_um * option.units / pair_area - 1) < 0.01
                 and 0.5 <= option.width_um * option.units / option.length_um
                 / (design.pair.width_um * design.pair.units / design.pair.length_um) <= 2],
    }
    for knob, values in choices.items():
        best = None
        for value in [getattr(design, knob)] + [value for value in values if value != getattr(design, knob)]:
            trial = replace(design, **{knob: value}, **({"load_output": value} if knob == "load" else {}))
            score = window_score(row_windows(trial, table, extremes, targets_for(trial), jobs))
            if best is None or score > best[0]:
                best = (score, value)
        design = replace(design, **{knob: best[1]}, **({"load_output": best[1]} if knob == "load" else {}))
        report(f"size: {knob} {best[1].width_um:g}/{best[1].length_um:g} x{best[1].units}, windows at "
               f"{best[0][0]} of {len(extremes)} corners, the narrowest {best[0][1]} mV")
    design = centre_tail(design)

    # pfet mirror: the least systematic offset that leaves its nfet feed the diode headroom at every corner
    found = row_windows(design, table, corners, targets_for(design), jobs)
    levels = {name: (sum(value) / 2 if value else None) for name, value in found.items()}
    best = None
    for option in [design.mirror] + [option for option in neighbours(table, "pfet", design.mirror, 0.1, 5)
                                     if option != design.mirror]:
        trial = replace(design, mirror=option, mirror_output=option)
        outcome = parallel(corner_mirror, [(trial, table, corner, levels[corner.name] or corner.vdd / 2)
                                           for corner in corners], jobs)
        worst_offset = max(value[0] for value in outcome)
        headroom = min(value[1] for value in outcome)
        score = (headroom >= DIODE_HEADROOM_UT, -round(worst_offset * 1e4))
        if best is None or score > best[0]:
            best = (score, option, worst_offset, headroom)
    _, option, worst_offset, headroom = best
    design = replace(design, mirror=option, mirror_output=option)
    report(f"size: pfet mirror {option.width_um:g}/{option.length_um:g}, systematic offset at most "
           f"{worst_offset * 1e3:.1f} mV, nfet feed at least {headroom:.1f} U_T")
    targets = targets_for(design, say=True)

    # reference: each knob in turn over its options
    found = row_windows(design, table, corners, targets, jobs)
    knobs = {
        "reference_copy_units": [units for units in range(design.reference_copy_units - 1,
                                                          design.reference_copy_units + 2) if units >= 1],
        "replica": neighbours(table, "pfet", design.replica, 0.5, 20, units=(1, 2, 3, 4)),
        "clamp": neighbours(table, "nfet", design.clamp, 0.001, 4),
        "reference_sink_units": [units for units in (design.reference_sink_units - 1, design.reference_sink_units,
                                                     design.reference_sink_units + 1) if units >= 1],
    }
    missing = [name for name, value in found.items() if value is None]
    if missing:
        report(f"size: no level holds the rows at {', '.join(missing)}")
    margin = reference_margin(kit, design, table, corners, found, jobs)
    for _ in range(2):
        improved = False
        for knob, values in knobs.items():
            for value in values:
                trial = replace(design, **{knob: value})
                trial_margin = reference_margin(kit, trial, table, corners, found, jobs)
                if trial_margin > margin + 1e-3:
                    design, margin, improved = trial, trial_margin, True
        if not improved:
            break
    report(f"size: reference copy {design.reference_copy_units} units, replica {design.replica.width_um:g}/"
           f"{design.replica.length_um:g} x{design.replica.units}, clamp {design.clamp.width_um:g}/"
           f"{design.clamp.length_um:g}, sink {design.reference_sink_units}, least margin {margin * 1e3:.1f} mV")

    corners, ledger, results = predict(kit, design, table, limits, folder, jobs)
    return design, corners, ledger, results


# report

REPORT_COLUMNS = [
    ("corner", None, "{}"), ("gm_nav", "gm_nav", "{:.1f}"), ("gm_vcm", "gm_vcm_nav", "{:.1f}"),
    ("idd_na", "supply_na", "{:.1f}"), ("ota_3s_mv", "ota_3sigma", "{:.1f}", 1e3),
    ("ota_mv", "offset_worst_mv", "{:.1f}"), ("buf_3s_mv", "buffer_3sigma", "{:.1f}", 1e3),
    ("buf_mv", "buffer_worst_mv", "{:.1f}"), ("z_pf", "z_capacitance_pf", "{:.3f}"), ("bw_khz", "gm_bw_hz", "{:.1f}", 1e-3),
    ("buf_gain", "buffer_gain", "{:.3f}"),
    ("buf_gain_vcm", "buffer_gain_vcm", "{:.3f}"), ("buf_bw_khz", "buffer_bw_hz", "{:.1f}", 1e-3),
    ("buf_pk_db", "buffer_peaking_db", "{:.2f}"), ("band_pk", "band_peak", "{:.3f}"),
    ("cross_khz", "crossover_hz", "{:.2f}", 1e-3), ("apart_mv", "pair_apart_mv", "{:.1f}"),
    ("gm_gz", "gm_over_gz", "{:.1f}"), ("slope", "follower_nominal", "{:.3f}"),
    ("follow", "follower_gain", "{:.3f}"),
    ("peak_db", "follower_peaking_db", "{:.2f}"), ("vcm", "vcm", "{:.3f}"), ("band", None, "{}"),
    ("z_rest", None, "{}"), ("wells_pa", "wells_pa", "{:.0f}"), ("pnp_pa", "pnp_na", "{:.0f}", 1e3),
]


def cell(figures, column):
    name, key, form = column[:3]
    if key is None:
        return None
    value = figures.get(key, math.nan)
    if isinstance(value, float) and math.isnan(value):
        return "-"
    return form.format(value * (column[3] if len(column) > 3 else 1))


def report_rows(corners, results):
    header = [column[0] for column in REPORT_COLUMNS]
    rows = []
    for corner in corners:
        figures = results[corner.name]
        row = []
        for column in REPORT_COLUMNS:
            if column[0] == "corner":
                row.append(corner.name)
            elif column[0] == "band":
                row.append(f"{figures['band_low']:.3f}-{figures['band_high']:.3f}"
                           if math.isfinite(figures.get("band_low", math.nan)) else "-")
            elif column[0] == "z_rest":
                row.append(f"{figures['z_low']:.3f}-{figures['z_high']:.3f}")
            else:
                row.append(cell(figures, column))
        rows.append(row)
    return header, rows


def margins_rows(corners, results):
    devices = list(next(iter(results.values()))["vds_ut"])
    header = ["corner"] + [f"{device}" for device in devices]
    rows = [[corner.name] + [f"{results[corner.name]['vds_ut'][device]:.1f}" for device in devices]
            for corner in corners]
    return header, rows


def leakage_rows(corners, results):
    devices = list(next(iter(results.values()))["leakage"])
    header = ["corner"] + devices + ["worst"]
    rows = []
    for corner in corners:
        shares = results[corner.name]["leakage"]
        rows.append([corner.name] + [f"{shares[device] * 100:.2f}" for device in devices]
                    + [leakiest(results[corner.name])[0]])
    return header, rows


def report(corners, ledger, results):
    lines = ["Predicted rows at every corner. ota_mv and buf_mv are |mean| + 3 sigma of each offset, band is the",
             "range of vcm at which the table-only rows hold, and z_rest the span of z in feedback with the swing",
             "and the offsets. z_pf is z's own capacitance at 10 kHz with the wiring allowance, apart_mv how far",
             "w rests from p in feedback, gm_gz gm over the total conductance on z there, slope the follower's",
             "least slope without mismatch and follow the same with the 3 sigma offsets.", ""]
    header, rows = report_rows(corners, results)
    lines += [format_table(header, rows), "", "V_DS over U_T at vcm, z at mid-rail (printed, not gated)", ""]
    header, rows = margins_rows(corners, results)
    lines += [format_table(header, rows), "",
              "nfet off-current at V_GS = 0 over its branch current in %, at its own V_DS (printed, not gated)", ""]
    header, rows = leakage_rows(corners, results)
    lines += [format_table(header, rows), ""]

    lines += ["Planted faults as predicted", ""]
    for corner in corners:
        figures = results[corner.name]
        if "fault_low_mv" in figures:
            lines.append(f"  one input pfet at three times its width, {corner.name}: mean - 3 sigma "
                         f"{figures['fault_low_mv']:.1f} mV, mean + 3 sigma {figures['fault_high_mv']:.1f} mV, "
                         f"margin past 30 mV {figures['fault_high_mv'] - 30:.1f} mV (the row fails when mean + 3 sigma "
                         f"passes it)")
    worst = max(corners, key=lambda corner: results[corner.name]["supply_fault_na"])
    lines.append(f"  bias mirror output at four times its width: {results[worst.name]['supply_fault_na']:.1f} nA "
                 f"at {worst.name}, margin past 80 nA {results[worst.name]['supply_fault_na'] - 80:.1f} nA")
    lines += ["", "Goals where they cost no binding margin", ""]
    for goal, value, limit, sense, unit in goals(corners, results):
        missed = (value - limit) * sense > 0
        lines.append(f"  {goal}: {value:.1f} {unit} against {limit:g} {unit}"
                     + (f", missed by {abs(value - limit):.1f} {unit}" if missed else ", met"))
    lines += ["", "Least margin of each constraint", ""]
    for check in sorted(ledger.worst(), key=lambda check: check.constraint):
        lines.append(f"  {check.describe()} (margin {check.margin:.4g})")
    failures = ledger.failures()
    lines += ["", f"{len(failures)} of {len(ledger.checks)} checks fail" if failures else
              f"all {len(ledger.checks)} checks pass"]
    for check in failures:
        lines.append(f"  FAIL {explain(check, results)}")
    return "\n".join(lines) + "\n"


GOALS = {"worst_supply_na": 50.0, "gm_per_supply": 5.0, "area_um2": 5000.0}


def goals(corners, results):
    worst = max(results[corner.name]["supply_na"] for corner in corners)
    typical = [corner for corner in corners if corner.temperature_c == 27] or corners
    ratio = min(results[corner.name]["gm_nav"] / results[corner.name]["supply_na"] for corner in typical)
    area = next(iter(results.values()))["area_um2"]
    return [("worst-corner supply current", worst, GOALS["worst_supply_na"], 1, "nA"),
            ("gm over typical supply current", ratio, GOALS["gm_per_supply"], -1, "per V"),
            ("area estimate", area, GOALS["area_um2"], 1, "um2")]


PACKING = 1.6              # outline over the summed islands: rows, buses and the space between them
STRIP_UM = 0.5             # diffusion strip with its contact column beside each gate
GATE_END_UM = 0.3          # diffusion and poly past each end of the gate


def island_area(kit, role, size, units):
    """One well island of DTMOS units, or one nfet with its taps, grown by half the well spacing on each side."""
    length = units * (size.length_um + STRIP_UM) + STRIP_UM
    height = size.width_um + 2 * GATE_END_UM
    if role == "pfet":
        grow = 2 * kit.well_enclosure_um + kit.well_spacing_um
        return (length + STRIP_UM + grow) * (height + grow)
    return (length + STRIP_UM) * (height + STRIP_UM)


def area_estimate(kit, design):
    """Drawn area in um2: the units of one device share their well island, except the input pair and its
    dummies, which keep one each; the islands are packed with a stated overhead, and the Miller capacitor
    sits above the transistors."""
    devices = {}
    for device in design.devices():
        base = device.name.rstrip("0123456789")
        key = device.name if base in ("pa", "pb") or device.name.startswith("pdummy") else base
        role, size, count = devices.get(key, (device.role, device, 0))
        devices[key] = (role, size, count + 1)
    islands = sum(island_area(kit, role, Size(size.width_um, size.length_um), count)
                  for role, size, count in devices.values())
    capacitor = design.miller_pf * 1e3 / kit.mim_density_ff_um2
    return max(PACKING * islands, capacitor)


def csv_rows(corners, results):
    keys = sorted({key for figures in results.values() for key, value in figures.items() if not isinstance(value, dict)})
    rows = [[corner.name, corner.process, f"{corner.temperature_c:g}", f"{corner.vdd:g}"]
            + [f"{results[corner.name].get(key, math.nan):.6g}" for key in keys] for corner in corners]
    return ["corner", "process", "temperature_c", "vdd"] + keys, rows


def starting_design(kit):
    """The kit's starting point for the sizing, as a design."""
    values = {}
    for name, value in kit.vdba_start.items():
        values[name] = Size(float(value[0]), float(value[1]), int(value[2])) if isinstance(value, tuple) else value
    try:
        return Vdba(**values)
    except TypeError as error:
        raise DesignError(f"{kit.name}: the starting design is incomplete or names an unknown device ({error})") \
            from None
