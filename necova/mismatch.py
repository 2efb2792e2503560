import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .equations import mirror_current_sigma, pair_offset_sigma
from .gmid import Table
from .kits import Kit, KitError, load
from .spice import run_ngspice

SAMPLES = 40
SEED = 1
TEMPERATURE = 27
SUPPLY = 0.5
MIRROR_DRAIN = 0.3
LIMIT = 0.25
SHIFT = "delvto"
LINE = re.compile(r"^\s*(sample|shift)_(\d+)(?:_([a-z]\d+))?\s*=\s*(.*?)\s*$", re.IGNORECASE)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?$", re.IGNORECASE)


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class Structure:
    """Two matched sides of units identical devices each, fed current (A) on each side."""

    name: str
    role: str
    tie: str
    width_um: float
    length_um: float
    units: int
    current: float
    sides: tuple


# SG13G2 keeps the SKY130 geometry, which is the generator's own pair and lies inside its tables and
# model range. At these areas the absolute W and L draws of its wrapper (4 nm, 2 nm) stay far below the
# threshold term, which the equations leave out.
STRUCTURES = {
    "pair": Structure("pair", "pfet", "gate", 5.0, 2.0, 2, 5e-9, ("a", "b")),
    "mirror": Structure("mirror", "nfet", "source", 2.0, 4.0, 1, 5e-9, ("d", "o")),
}


@dataclass(frozen=True)
class Run:
    samples: np.ndarray
    shifts: np.ndarray
    folder: Path


@dataclass(frozen=True)
class Prediction:
    sigma: float
    vgs: float
    gm_id: float
    input_factor: float
    gain: float


def kit_of(kit):
    return kit if isinstance(kit, Kit) else load(kit)


def structure_of(name):
    try:
        return STRUCTURES[name]
    except KeyError:
        raise MismatchError(f"no test structure {name!r}; known: {', '.join(STRUCTURES)}") from None


def devices(structure):
    return [f"{side}{unit}" for side in structure.sides for unit in range(1, structure.units + 1)]


def deck(kit, name, process="tt", samples=SAMPLES, seed=SEED):
    """Copies of the structure in one netlist, one for each sample. Every kit device draws its own AGAUSS values when its
    subcircuit is expanded, so each copy is an independent sample."""
    kit = kit_of(kit)
    structure = structure_of(name)
    section = kit.simulation.section(process, mismatch=True)
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    library = Path(pdk_root) / kit.simulation.library
    if not library.is_file():
        raise KitError(f"{kit.name}: model library {library} not found")
    kind = kit.device(structure.role)
    parameters = kit.instance_parameters(structure.width_um, structure.length_um)

    lines = [f"{structure.name} mismatch, {samples} samples at {process}, written by necova mismatch {kit.name}",
             f".options seed={seed}",
             f'.lib "{library}" {section}',
             f".temp {TEMPERATURE}",
             ".options num_threads=1"]
    if structure.name == "pair":
        lines.append(f"vdd vdd 0 {SUPPLY}")
    figures, probes = [], []
    for sample in range(1, samples + 1):
        if structure.name == "pair":
            for side in structure.sides:
                node = f"{side}{sample}"
                for unit in range(1, structure.units + 1):
                    lines.append(f"x{side}{unit}_{sample} {node} {node} vdd {node} {kind.model} {parameters}")
                lines.append(f"i{side}{sample} {node} 0 {structure.current:g}")
            # V_SG(a) - V_SG(b)
            figures.append(f"let sample_{sample} = v(b{sample}) - v(a{sample})")
        else:
            gate, drain = f"g{sample}", f"o{sample}"
            for unit in range(1, structure.units + 1):
                lines.append(f"xd{unit}_{sample} {gate} {gate} 0 0 {kind.model} {parameters}")
                lines.append(f"xo{unit}_{sample} {drain} {gate} 0 0 {kind.model} {parameters}")
            lines.append(f"i{sample} 0 {gate} {structure.current:g}")
            lines.append(f"v{sample} {drain} 0 {MIRROR_DRAIN}")
            figures.append(f"let sample_{sample} = -i(v{sample}) / {structure.current:g} - 1")
        for device in devices(structure):
            instance = f"x{device}_{sample}"
            probe = kit.simulation.probe.format(instance=instance, model=kind.model, name=SHIFT)
            probes.append(f"let shift_{sample}_{device} = {probe}")

    names = [line.split()[1] for line in figures + probes]
    lines += [".control", "set numdgt=9", "op"] + figures + probes
    for start in range(0, len(names), 8):
        lines.append("print " + " ".join(names[start:start + 8]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(kit, name, folder, process="tt", seed=SEED, samples=SAMPLES):
    """Run one structure's deck in folder, which must be this run's own, and read every sample back."""
    kit = kit_of(kit)
    # the seed goes in the deck: set rndseed in .spiceinit leaves the netlist's AGAUSS draws unseeded on
    # ngspice 45, so every run would differ
    text = run_ngspice(kit, deck(kit, name, process, samples, seed), folder, f"{name}.sp")
    found, shifts = figures(text, structure_of(name), samples, where=Path(folder) / f"{name}.out")
    return Run(found, shifts, Path(folder))


def figures(text, structure, samples=SAMPLES, where="ngspice output"):
    """Samples and per-device threshold shifts from the printed output. A garbled, repeated or missing
    figure is an error."""
    wanted = devices(structure)
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            if re.match(r"^\s*(sample|shift)_", line, re.IGNORECASE):
                raise MismatchError(f"{where}: unreadable line '{line.strip()}'")
            continue
        kind, sample, device, value = match.group(1).lower(), int(match.group(2)), match.group(3), match.group(4)
        device = device.lower() if device else None
        if kind == "sample" and device or kind == "shift" and not device:
            raise MismatchError(f"{where}: unreadable line '{line.strip()}'")
        if not NUMBER.match(value) or not math.isfinite(float(value)):
            raise MismatchError(f"{where}: {line.strip()!r} does not hold a finite number")
        key = (kind, sample, device)
        if key in values:
            raise MismatchError(f"{where}: {' '.join(str(word) for word in key if word)} is printed twice")
        if not 1 <= sample <= samples or device and device not in wanted:
            raise MismatchError(f"{where}: {line.strip()!r} names no sample of this {structure.name}")
        values[key] = float(value)

    missing = [f"sample {sample}" for sample in range(1, samples + 1) if ("sample", sample, None) not in values]
    missing += [f"shift {sample} {device}" for sample in range(1, samples + 1) for device in wanted
                if ("shift", sample, device) not in values]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise MismatchError(f"{where}: ngspice printed no {shown}")
    found = np.array([values[("sample", sample, None)] for sample in range(1, samples + 1)])
    shifts = np.array([[values[("shift", sample, device)] for device in wanted] for sample in range(1, samples + 1)])
    return found, shifts


def operating_point(kit, name, table, process="tt"):
    """Table point of one unit, diode connected (V_DS = V_GS) at its share of the side's current."""
    kit = kit_of(kit)
    structure = structure_of(name)
    table = table if isinstance(table, Table) else Table(kit, table)
    current = structure.current / structure.units
    vgs = 0.2
    for _ in range(30):
        following = table.vgs_at(structure.role, process, TEMPERATURE, structure.tie, structure.length_um,
                                  structure.width_um, vgs, current)
        if abs(following - vgs) < 1e-6:
            break
        vgs = following
    else:
        raise MismatchError(f"{kit.name} {name}: the diode voltage does not settle in the tables")
    return following, table.lookup(structure.role, process, TEMPERATURE, structure.tie, structure.length_um,
                                   structure.width_um, following, following)


def predicted(kit, name, table, process="tt"):
    """Sigma of the sample figure from the equations, at the operating point in the tables."""
    kit = kit_of(kit)
    structure = structure_of(name)
    kind = kit.device(structure.role)
    table = table if isinstance(table, Table) else Table(kit, table)
    vgs, point = operating_point(kit, name, table, process)
    if structure.name == "pair":
        # the input moves gate and body together, so the current-factor term is referred to the input by
        # the gate-tied g_m/I_D and the threshold term by n_DT/n = g_m / g_m,gate-tied
        gm_id = point.gm_gate_tied_id
        factor = point.gm / point.gm_gate_tied
        sigma = pair_offset_sigma(kind, structure.width_um, structure.length_um, gm_id, structure.units, factor)
        return Prediction(sigma, vgs, gm_id, factor, 1.0)

    # the figure is I_out / I_in - 1, so its spread scales with the nominal output current, which the
    # output's higher V_DS lifts above I_in
    output = table.lookup(structure.role, process, TEMPERATURE, structure.tie, structure.length_um,
                          structure.width_um, vgs, MIRROR_DRAIN)
    gain = output.id / point.id
    sigma = gain * mirror_current_sigma(kind, structure.width_um, structure.length_um, point.gm_id, structure.units)
    return Prediction(sigma, vgs, point.gm_id, 1.0, gain)


def deviation(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 2 or not np.all(np.isfinite(samples)):
        raise MismatchError(f"a standard deviation needs at least two finite samples, not {samples.size} "
                            f"values of which {np.count_nonzero(~np.isfinite(samples))} are not finite")
    return float(np.std(samples, ddof=1))


def within(measured, expected, limit=LIMIT):
    """True where measured lies within limit (a fraction) of expected."""
    if not (math.isfinite(measured) and math.isfinite(expected)) or expected <= 0 or measured < 0:
        raise MismatchError(f"cannot compare {measured!r} with {expected!r}")
    return bool(abs(measured / expected - 1) <= limit)
