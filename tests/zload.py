import math
import os
from pathlib import Path

import numpy as np

from necova.kits import KitError
from necova.spice import run_ngspice

OUTPUT = "admittance.txt"


class AdmittanceError(ValueError):
    pass


def bulk_driven_unit(kit, name, width_um, length_um, well, drain_v, gate_v, source_v, role="pfet"):
    """Lines for one bulk-driven unit with its well on the net well and its drain, gate and source held
    by sources of their own at fixed levels against ground."""
    kind = kit.device(role)
    words = f"{kit.instance_parameters(width_um, length_um)} {kit.instance_words}".strip()
    return [f"x{name} d_{name} g_{name} s_{name} {well} {kind.model} {words}",
            f"vd_{name} d_{name} 0 {drain_v:g}",
            f"vg_{name} g_{name} 0 {gate_v:g}",
            f"vs_{name} s_{name} 0 {source_v:g}"]


def deck(kit, lines, node, source, level_v, frequency_hz, process="tt", temperature_c=27):
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    if not frequency_hz > 0:
        raise AdmittanceError(f"the frequency must be positive, not {frequency_hz!r}")
    if not source.lower().startswith("v"):
        raise AdmittanceError(f"{source} is no voltage source name, which must begin with v")
    return "\n".join([
        f"admittance into {node} at {frequency_hz:g} Hz, {process}, {temperature_c:g} C, written by necova",
        f'.lib "{Path(pdk_root) / kit.simulation.library}" {kit.simulation.section(process)}',
        ".options num_threads=1",
        *lines,
        f"{source} {node} 0 {level_v:.6f} ac 1",
        ".control",
        f"option temp={temperature_c:g}",
        f"ac lin 1 {frequency_hz:.9g} {frequency_hz:.9g}",
        # a source's current is positive into its own positive pin, so the node draws -i(source)
        f"let into_real = -real(i({source}))",
        f"let into_imag = -imag(i({source}))",
        f"wrdata {OUTPUT} into_real into_imag",
        ".endc",
        ".end"]) + "\n"


def read(path, frequency_hz):
    """The one complex admittance in a file that wrdata wrote, at frequency_hz."""
    path = Path(path)
    if not path.is_file():
        raise AdmittanceError(f"ngspice wrote no {path}")
    if not path.read_bytes().strip():
        raise AdmittanceError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise AdmittanceError(f"{path} is garbled: {error}") from None
    if data.shape != (1, 4):
        raise AdmittanceError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, not 4 columns "
                              f"at one frequency")
    first, real, second, imaginary = data[0]
    if not all(math.isfinite(value) for value in data[0]):
        raise AdmittanceError(f"{path} holds a value that is not a finite number")
    for value in (first, second):
        if not math.isclose(value, frequency_hz, rel_tol=1e-6):
            raise AdmittanceError(f"{path} is at {value:g} Hz, not {frequency_hz:g} Hz")
    return complex(real, imaginary)


def admittance(kit, lines, node, source, level_v, frequency_hz, folder, process="tt", temperature_c=27):
    """Complex admittance in A/V into node from one ngspice AC run in folder. The source named in the call
    holds the node at level_v with 1 V of AC, and lines hold the devices on the node and their bias sources."""
    folder = Path(folder)
    (folder / OUTPUT).unlink(missing_ok=True)
    run_ngspice(kit, deck(kit, lines, node, source, level_v, frequency_hz, process, temperature_c), folder,
                "admittance.sp")
    return read(folder / OUTPUT, frequency_hz)


def capacitance_pf(value, frequency_hz):
    return value.imag / (2 * math.pi * frequency_hz) * 1e12


__all__ = ["AdmittanceError", "admittance", "bulk_driven_unit", "capacitance_pf"]
