import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .kits import KitError
from .spice import NgspiceError, run_ngspice

STEP = 0.001
BUFFER_DEVICES = ("pbt", "pbz", "pbw", "nbm", "nb1", "nbw", "pbl", "prs", "pbr", "nrg")
DRAIN_DEVICES = ("nza", "pmz")
NODES = ("b1", "bm", "vg")


class BufferError(ValueError):
    pass


@dataclass(frozen=True)
class Setting:
    """One corner of the characterisation: the bias node and the nfet bias gate from the tables, and the
    level of vcm at which the AC response is taken."""

    label: str
    temperature_c: float
    vdd: float
    bias_v: float
    nfet_gate_v: float
    vcm: float
    load_v: float = 0.0      # gate of the OTA's nfet output on z
    mirror_v: float = 0.0    # gate and well of its pfet output on z


@dataclass(frozen=True)
class Response:
    z: np.ndarray            # swept z
    w: np.ndarray
    supply: np.ndarray       # into vdd
    z_current: np.ndarray    # injected into z by the wells on z
    bias_current: np.ndarray  # into the bias node from the wells of the pfet copies
    nodes: dict              # first-stage, mirror and replica gate nodes against z
    frequency: np.ndarray
    transfer: np.ndarray     # complex w/z at vcm
    crossings: tuple         # resting levels of the open-loop sweep, up and down
    pnp_bias: np.ndarray
    pnp_gain: np.ndarray
    admittance: np.ndarray = None      # complex current into the buffer from z, per volt, z at vcm
    admittance_mid: np.ndarray = None  # the same with z at mid-rail
    drains_mid: np.ndarray = None      # into the OTA's two output drains on z, z at mid-rail

    def admittance_at(self, frequency, level="vcm"):
        """Admittance on z from the buffer, and at mid-rail from the OTA's drains too, at any frequency."""
        values = self.admittance if level == "vcm" else self.admittance_mid + self.drains_mid
        if values is None:
            raise BufferError("the response holds no admittance on z")
        axis = np.log(self.frequency)
        where = np.log(np.asarray(frequency, dtype=float))
        return np.interp(where, axis, values.real) + 1j * np.interp(where, axis, values.imag)

    def at(self, vector, level):
        values = self.nodes[vector] if vector in self.nodes else getattr(self, vector)
        return float(np.interp(level, self.z, values))

    def gain(self, low, high):
        """Slope of w over z between two levels."""
        return (self.at("w", high) - self.at("w", low)) / (high - low)

    def least_gain(self, low, high, span=0.005):
        """Smallest slope over windows of span inside low to high."""
        starts = np.arange(low, high - span + 1e-12, STEP)
        if not len(starts):
            return self.gain(low, high)
        return min(self.gain(start, start + span) for start in starts)


BUFFER_NETS = ("z", "w", "b1", "bm", "vg", "bt", "rs")
OTA_NETS = ("da", "db", "pm")


def layout_capacitances(kit, nets=BUFFER_NETS):
    """The kit's layout capacitances that join two of nets, or one of them to the substrate, each checked."""
    found = []
    for entry in kit.layout_ff:
        try:
            net, other, value = entry
        except (TypeError, ValueError):
            raise KitError(f"{kit.name}: layout capacitance {entry!r} is not (net, other net, fF)") from None
        if not (isinstance(value, (int, float)) and value > 0):
            raise KitError(f"{kit.name}: layout capacitance {net}-{other} must be a positive number of fF, "
                           f"not {value!r}")
        if net == other:
            raise KitError(f"{kit.name}: layout capacitance {net}-{other} joins a net to itself")
        unknown = sorted({net, other} - set(BUFFER_NETS) - set(OTA_NETS) - {"0"})
        if unknown:
            raise KitError(f"{kit.name}: layout capacitance {net}-{other} names no inner net of the VDBA "
                           f"({', '.join(unknown)})")
        if {net, other} <= set(nets) | {"0"}:
            found.append((net, other, float(value)))
    return found


def subcircuit(kit, design):
    """The buffer of the block with the well of its w-side device on a pin of its own, x."""
    lines = [".subckt buffer vdd bp ibias z w x"]
    for device in design.devices():
        if not device.name.startswith(BUFFER_DEVICES):
            continue
        terminals = [("x" if net == "w" and device.name.startswith("pbw") and index == 3 else
                      "0" if net == "vss" else net) for index, net in enumerate(device.terminals)]
        model = kit.device(device.role).model
        lines.append(f"x{device.name} {' '.join(terminals)} {model} "
                     f"{kit.instance_parameters(device.width_um, device.length_um)}")
    lines.append(f"cmiller b1 w {design.miller_pf:g}p")
    for index, (net, other, value) in enumerate(layout_capacitances(kit)):
        lines.append(f"clayout{index} {net} {other} {value:g}f")
    lines.append(".ends buffer")

    # the OTA's two outputs on z with their gates held, for z's own admittance
    lines.append(".subckt drains vdd z da pm")
    for device in design.devices():
        if device.name.startswith(DRAIN_DEVICES):
            terminals = ["0" if net == "vss" else net for net in device.terminals]
            model = kit.device(device.role).model
            lines.append(f"x{device.name} {' '.join(terminals)} {model} "
                         f"{kit.instance_parameters(device.width_um, device.length_um)}")
    lines.append(".ends drains")
    return lines


def deck(kit, design, process, settings):
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    pnp = kit.simulation.pnp
    if not pnp:
        raise KitError(f"{kit.name} names no vertical pnp")
    lines = [f"vdba buffer alone at {process}, written by necova size {kit.name}",
             f'.lib "{Path(pdk_root) / kit.simulation.library}" {kit.simulation.section(process)}',
             *[f'.lib "{Path(pdk_root) / library}" {section}' for library, section in kit.simulation.pnp_libraries],
             ".options num_threads=1",
             *subcircuit(kit, design),
             "vsup vdd 0 0.5", "vbp bp 0 0.3", "vnb ibias 0 0.3", "vz z 0 0.25 ac 1",
             "xclosed vdd bp ibias z w w buffer",
             "vsupo vddo 0 0.5", "vbpo bpo 0 0.3", "vnbo ibiaso 0 0.3", "vzo zo 0 0.25", "vx x 0 0",
             "xopen vddo bpo ibiaso zo wo x buffer",
             "vsupd vddd 0 0.5", "vzd zd 0 0.25 ac 1", "vda da 0 0.2", "vpm pm 0 0.3",
             "xdrains vddd zd da pm drains",
             "ve e 0 0", "vb b 0 0", "vc c 0 0",
             f"xq {pnp.format(collector='c', base='b', emitter='e')}",
             ".control", "set units=degrees"]
    for setting in settings:
        label = setting.label
        lines += [f"option temp={setting.temperature_c:g}", "option gmin=1e-12"]
        for source, value in (("vsup", setting.vdd), ("vsupo", setting.vdd), ("vbp", setting.bias_v),
                              ("vbpo", setting.bias_v), ("vnb", setting.nfet_gate_v),
                              ("vnbo", setting.nfet_gate_v), ("vzo", setting.vcm), ("vsupd", setting.vdd),
                              ("vzd", setting.vdd / 2), ("vda", setting.load_v),
                              ("vpm", setting.vdd - setting.mirror_v)):
            lines.append(f"alter {source} dc={value:.6f}")
        lines += [f"dc vz 0 {setting.vdd:.6f} {STEP}",
                  f"wrdata {label}_dc.txt v(w) i(vsup) i(vz) i(vbp) {' '.join(f'v(xclosed.{node})' for node in NODES)}",
                  f"alter vz dc={setting.vcm:.6f}",
                  "ac dec 20 0.1 1meg",
                  "let magnitude = mag(v(w))", "let phase = ph(v(w))",
                  # a source's current is positive into its own positive pin, so the buffer draws -i(vz)
                  "let into_real = -real(i(vz))", "let into_imag = -imag(i(vz))",
                  f"wrdata {label}_ac.txt magnitude phase into_real into_imag",
                  f"alter vz dc={setting.vdd / 2:.6f}",
                  "ac dec 20 0.1 1meg",
                  "let into_real = -real(i(vz))", "let into_imag = -imag(i(vz))",
                  "let drains_real = -real(i(vzd))", "let drains_imag = -imag(i(vzd))",
                  f"wrdata {label}_mid.txt into_real into_imag drains_real drains_imag",
                  f"dc vx 0 {setting.vdd:.6f} {STEP}", f"wrdata {label}_up.txt v(wo)",
                  f"dc vx {setting.vdd:.6f} 0 -{STEP}", f"wrdata {label}_down.txt v(wo)",
                  # the pnp's base current is far below gmin times V_EB at these biases
                  "option gmin=1e-20",
                  "dc ve 0.02 0.6 0.005", f"wrdata {label}_pnp.txt i(vc) i(vb)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def columns(path, count):
    path = Path(path)
    if not path.is_file():
        raise BufferError(f"ngspice wrote no {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BufferError(f"{path} is garbled: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 3:
        raise BufferError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, not {2 * count} "
                          f"columns of a sweep")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def resting_levels(sweep, output):
    """Levels where the open-loop output crosses its input; a run of samples exactly on the input counts once."""
    difference = np.asarray(output, dtype=float) - np.asarray(sweep, dtype=float)
    found, last, touched = [], None, False
    for index, value in enumerate(difference):
        if value == 0:
            if not touched:
                found.append(float(sweep[index]))
            touched = True
            continue
        if last is not None and not touched and (value > 0) != (difference[last] > 0):
            low, high = difference[last], value
            found.append(float(sweep[last] + low / (low - high) * (sweep[index] - sweep[last])))
        if touched and last is not None and (value > 0) == (difference[last] > 0):
            found.pop()
        last, touched = index, False
    return found


def read(folder, setting):
    folder = Path(folder)
    z, (w, supply, z_current, bias_current, *nodes) = columns(folder / f"{setting.label}_dc.txt", 4 + len(NODES))
    frequency, (magnitude, phase, into_real, into_imag) = columns(folder / f"{setting.label}_ac.txt", 4)
    mid_frequency, (mid_real, mid_imag, drains_real, drains_imag) = columns(folder / f"{setting.label}_mid.txt", 4)
    if len(mid_frequency) != len(frequency) or not np.allclose(mid_frequency, frequency):
        raise BufferError(f"{folder}: the two AC runs of {setting.label} have different frequencies")
    up_x, (up_w,) = columns(folder / f"{setting.label}_up.txt", 1)
    down_x, (down_w,) = columns(folder / f"{setting.label}_down.txt", 1)
    bias, (collector, base) = columns(folder / f"{setting.label}_pnp.txt", 2)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = np.where(np.abs(base) > 0, collector / base, 0.0)
    crossings = tuple(sorted(set(round(level, 3) for level in
                                 resting_levels(up_x, up_w) + resting_levels(down_x, down_w))))
    transfer = magnitude * np.exp(1j * np.radians(phase))
    return Response(z, w, -supply, z_current, bias_current, dict(zip(NODES, nodes)), frequency, transfer, crossings,
                    bias, gain, into_real + 1j * into_imag, mid_real + 1j * mid_imag, drains_real + 1j * drains_imag)


def characterise(kit, design, process, settings, folder):
    """Run the buffer alone at every setting of one process, one model load, and read each response."""
    if not settings:
        raise BufferError(f"no setting to characterise at {process}")
    labels = [setting.label for setting in settings]
    if len(set(labels)) != len(labels):
        raise BufferError("a setting label is used twice")
    run_ngspice(kit, deck(kit, design, process, settings), folder, f"buffer_{process}.sp")
    return {setting.label: read(folder, setting) for setting in settings}


def pnp_gain(response):
    """Collector over base current of the kit's vertical pnp against V_EB, as a function."""
    bias, gain = response.pnp_bias, response.pnp_gain

    def gain_at(vsg):
        if vsg <= bias[0]:
            return float(max(gain[0], 0.0))
        return float(max(np.interp(vsg, bias, gain), 0.0))
    return gain_at


__all__ = ["BufferError", "NgspiceError", "Response", "Setting", "characterise", "pnp_gain"]
