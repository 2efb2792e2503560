import json
import math
import os
import shutil
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .kits import KitError
from .spice import read_raw, run_ngspice

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TEMPERATURES = (-40, 27, 85)
PROCESSES = ("tt", "ff", "ss", "fs", "sf")
VGS_START, VGS_STOP, VGS_STEP = -0.3, 0.8, 0.005
THERMAL_MULTIPLES = (1, 2, 3, 4, 6)
VDS_FIXED = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)
TIES = ("source", "gate")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "ib")
NORMALIZED = ("id", "gm", "gmb", "gm_gate_tied")
LOGARITHMIC = NORMALIZED + ("gds", "cgg")
FORMAT = 1


class TableError(ValueError):
    pass


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


def vgs_axis():
    count = round((VGS_STOP - VGS_START) / VGS_STEP) + 1
    return np.round(VGS_START + VGS_STEP * np.arange(count), 6)


def vds_axis(temperature_c):
    low = [multiple * thermal_voltage(temperature_c) for multiple in THERMAL_MULTIPLES]
    return np.round(np.array(low + list(VDS_FIXED)), 6)


@dataclass(frozen=True)
class Sweep:
    role: str
    tie: str
    length_index: int
    width_index: int
    vds_index: int

    @property
    def name(self):
        return f"{self.role[0]}{self.tie[0]}_{self.length_index}_{self.width_index}_{self.vds_index}"


def sweeps(kit):
    plan = kit.simulation
    found = []
    for role in sorted(kit.devices):
        for tie in TIES:
            for length_index in range(len(plan.table_lengths_um[role])):
                for width_index in range(len(plan.table_widths_um[role])):
                    for vds_index in range(len(THERMAL_MULTIPLES) + len(VDS_FIXED)):
                        found.append(Sweep(role, tie, length_index, width_index, vds_index))
    return found


def deck(kit, process):
    """One netlist with every swept device, so the models load once for the corner."""
    plan = kit.simulation
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    library = Path(pdk_root) / plan.library
    if not library.is_file():
        raise KitError(f"{kit.name}: model library {library} not found")

    lines = [f"gm/ID sweep of {kit.name} at {process}, written by necova tables {kit.name}",
             f'.lib "{library}" {plan.section(process)}',
             ".options num_threads=1",
             "vg g 0 0"]
    # a pfet's source sits on the swept node and its gate at ground, so every bias comes from an
    # independent source; with the pfet gate and drains on controlled sources PSP needed about 18 Newton
    # steps a point and fell back to gmin stepping
    count = len(THERMAL_MULTIPLES) + len(VDS_FIXED)
    for index in range(count):
        lines.append(f"vdn{index} dn{index} 0 0.1")
        lines.append(f"vdp{index} g dp{index} 0.1")

    saves = []
    for sweep in sweeps(kit):
        kind = kit.device(sweep.role)
        if kind.polarity == "p":
            drain, gate, source = f"dp{sweep.vds_index}", "0", "g"
        else:
            drain, gate, source = f"dn{sweep.vds_index}", "g", "0"
        body = gate if sweep.tie == "gate" else source
        length = plan.table_lengths_um[sweep.role][sweep.length_index]
        width = plan.table_widths_um[sweep.role][sweep.width_index]
        name = sweep.name
        lines.append(f"vd_{name} {drain} d_{name} 0")
        lines.append(f"vb_{name} {body} b_{name} 0")
        lines.append(f"x{name} d_{name} {gate} {source} b_{name} {kind.model} {kit.instance_parameters(width, length)}")
        saves += [f"i(vd_{name})", f"i(vb_{name})"]
        for probe in ("gm", "gds", "gmb", "cgg"):
            saves.append(probe_name(kit, name, sweep.role, probe))
    for start in range(0, len(saves), 8):
        lines.append(".save " + " ".join(saves[start:start + 8]))

    lines += [".control", "set filetype=binary"]
    for temperature in TEMPERATURES:
        lines.append(f"option temp={temperature}")
        for index, value in enumerate(vds_axis(temperature)):
            lines.append(f"alter vdn{index} dc={value:.6g}")
            lines.append(f"alter vdp{index} dc={value:.6g}")
        lines.append(f"dc vg {VGS_START} {VGS_STOP} {VGS_STEP}")
        lines.append(f"write {raw_name(temperature)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe_name(kit, instance, role, quantity):
    model = kit.device(role).model
    return kit.simulation.probe.format(instance=f"x{instance}", model=model,
                                       name=kit.simulation.operating_point[quantity])


def raw_name(temperature):
    return f"t{'m' if temperature < 0 else ''}{abs(temperature)}.raw"


def run_corner(kit, process, runs):
    """Run one corner's deck in its own folder and return the tables as arrays."""
    folder = Path(runs) / kit.name / process
    if folder.exists():
        shutil.rmtree(folder)
    run_ngspice(kit, deck(kit, process), folder, "sweep.sp")
    return collect(kit, process, folder)


def collect(kit, process, folder):
    plan = kit.simulation
    folder = Path(folder)
    vgs = vgs_axis()
    arrays = {"vgs": vgs, "temperatures": np.array(TEMPERATURES, dtype=float),
              "vds": np.array([vds_axis(temperature) for temperature in TEMPERATURES])}
    for role in kit.devices:
        arrays[f"{role}.lengths"] = np.array(plan.table_lengths_um[role])
        arrays[f"{role}.widths"] = np.array(plan.table_widths_um[role])
        shape = (len(TEMPERATURES), len(plan.table_lengths_um[role]), len(plan.table_widths_um[role]),
                 len(THERMAL_MULTIPLES) + len(VDS_FIXED), len(vgs))
        for tie in TIES:
            for quantity in QUANTITIES:
                arrays[f"{role}.{tie}.{quantity}"] = np.full(shape, np.nan)

    for temperature_index, temperature in enumerate(TEMPERATURES):
        vectors = read_raw(folder / raw_name(temperature))
        sweep_values = vectors.get("v(v-sweep)", vectors.get("v-sweep"))
        if sweep_values is None or len(sweep_values) != len(vgs) or np.max(np.abs(sweep_values - vgs)) > 1e-9:
            raise TableError(f"{folder / raw_name(temperature)}: the V_GS sweep does not match the axis")
        for sweep in sweeps(kit):
            sign = -1.0 if kit.device(sweep.role).polarity == "p" else 1.0
            where = (temperature_index, sweep.length_index, sweep.width_index, sweep.vds_index)
            values = {"id": sign * need(vectors, f"i(vd_{sweep.name})", folder),
                      "ib": sign * need(vectors, f"i(vb_{sweep.name})", folder)}
            for quantity in ("gm", "gds", "gmb", "cgg"):
                values[quantity] = need(vectors, probe_name(kit, sweep.name, sweep.role, quantity), folder)
            for quantity, value in values.items():
                arrays[f"{sweep.role}.{sweep.tie}.{quantity}"][where] = value
    return arrays


def need(vectors, name, folder):
    key = name.lower()
    if key not in vectors:
        raise TableError(f"{folder}: ngspice wrote no vector {name}")
    return vectors[key]


def write_table(kit, process, arrays, folder):
    folder = Path(folder) / kit.name
    folder.mkdir(parents=True, exist_ok=True)
    meta = {"kit": kit.name, "process": process, "section": kit.simulation.section(process), "format": FORMAT,
            "models": {role: kit.device(role).model for role in kit.devices},
            "generator": f"necova tables {kit.name}"}
    path = folder / f"{process}.npz"
    partial = folder / f".{process}.partial.npz"
    np.savez_compressed(partial, meta=np.array(json.dumps(meta)), **arrays)
    partial.replace(path)
    return path


def free_cores():
    """The cores this process may run on. The machine's load average is not subtracted, because under taskset
    it counts other processes' work on other cores and left a two-core run one corner at a time."""
    return len(os.sched_getaffinity(0))


def build_tables(kit, out="build", processes=PROCESSES, jobs=None, report=print):
    """Run every corner of a kit in parallel, one ngspice thread each, and write build/gmid/KIT/*.npz."""
    runs = Path(out) / "runs" / "tables"
    tables = Path(out) / "gmid"
    jobs = jobs or min(len(processes), free_cores())
    started = time.monotonic()
    written = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_corner, kit, process, runs): process for process in processes}
        for future in as_completed(futures):
            process = futures[future]
            arrays = future.result()
            written.append(write_table(kit, process, arrays, tables))
            report(f"tables {kit.name} {process}: {len(sweeps(kit))} sweeps at {len(TEMPERATURES)} temperatures, "
                   f"{time.monotonic() - started:.0f} s")
    report(f"tables {kit.name}: {len(processes)} corners, {len(processes)} model loads, {jobs} at once, "
           f"{time.monotonic() - started:.0f} s")
    return sorted(written)


@dataclass(frozen=True)
class Point:
    id: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    ib: float
    gm_gate_tied: float

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def gm_gate_tied_id(self):
        return self.gm_gate_tied / self.id


class Table:
    """gm/ID tables of one kit, read from build/gmid/KIT/PROCESS.npz."""

    def __init__(self, kit, folder="build/gmid"):
        self.kit = kit
        self.folder = Path(folder) / kit.name
        self.corners = {}

    def corner(self, process):
        self.kit.simulation.section(process)
        if process not in self.corners:
            self.corners[process] = load_table(self.kit, process, self.folder)
        return self.corners[process]

    def column(self, role, process, temperature, tie, length_um, width_um, vds):
        """Every quantity over the whole V_GS axis at one L, W and V_DS, as arrays by name."""
        data = self.corner(process)
        temperature_index = discrete(data["temperatures"], temperature, "temperature", "C")
        if tie not in TIES:
            raise TableError(f"body tie {tie!r} is not one of {', '.join(TIES)}")
        if role not in self.kit.devices:
            raise TableError(f"{self.kit.name} has no device {role!r}; "
                             f"the tables hold {', '.join(sorted(self.kit.devices))}")

        thermal = thermal_voltage(temperature)
        vds_values = data["vds"][temperature_index]
        spots = [bracket(np.log(data[f"{role}.lengths"]), math.log(length_um), "L", length_um, "um",
                         data[f"{role}.lengths"]),
                 bracket(np.log(data[f"{role}.widths"]), math.log(width_um), "W", width_um, "um",
                         data[f"{role}.widths"]),
                 bracket(vds_values, vds, "V_DS", vds, "V", vds_values)]
        if self.kit.grid_sizes_only:
            self.refuse_off_grid(role, data, length_um, width_um)
        drain_factor = 1 - np.exp(-vds_values / thermal)
        return {quantity: interpolate(data[f"{role}.{tie}.{quantity}"][temperature_index], spots, drain_factor,
                                      1 - math.exp(-vds / thermal), normalized=quantity in NORMALIZED,
                                      logarithmic=quantity in LOGARITHMIC)
                for quantity in QUANTITIES + ("gm_gate_tied",)}

    def refuse_off_grid(self, role, data, length_um, width_um):
        faults = []
        for label, value, axis in (("L", length_um, "lengths"), ("W", width_um, "widths")):
            grid = data[f"{role}.{axis}"]
            if not np.any(np.isclose(grid, value, rtol=1e-6, atol=0)):
                faults.append(f"{label} = {value:g} um is not one of the table {axis} "
                              f"({', '.join(f'{size:g}' for size in grid)} um)")
        if faults:
            raise TableError(f"{self.kit.name} {role} {self.kit.device(role).model}: {' and '.join(faults)}; "
                             f"the binned models are not interpolated between grid sizes")

    def lookup(self, role, process, temperature, tie, length_um, width_um, vgs, vds):
        """Interpolated point. V_GS and V_DS are magnitudes in the device's conducting sense (V_SG for a pfet)."""
        columns = self.column(role, process, temperature, tie, length_um, width_um, vds)
        axis = self.corner(process)["vgs"]
        index, fraction = bracket(axis, vgs, "V_GS", vgs, "V", axis)
        values = {}
        for quantity, values_along in columns.items():
            low, high = values_along[index], values_along[index + 1]
            if quantity in LOGARITHMIC and low > 0 and high > 0:
                values[quantity] = float(math.exp((1 - fraction) * math.log(low) + fraction * math.log(high)))
            else:
                values[quantity] = float((1 - fraction) * low + fraction * high)
        return Point(**values)

    def current_column(self, role, process, temperature, tie, length_um, width_um, vds):
        """I_D over the whole V_GS axis at one L, W and V_DS."""
        return self.column(role, process, temperature, tie, length_um, width_um, vds)["id"]

    def vgs_at(self, role, process, temperature, tie, length_um, width_um, vds, current):
        axis = self.corner(process)["vgs"]
        column = self.current_column(role, process, temperature, tie, length_um, width_um, vds)
        above = np.nonzero(column >= current)[0]
        if not len(above) or above[0] == 0 or np.any(column[:above[0]] <= 0):
            raise TableError(f"{role} {process} {temperature} C: {current:g} A is not reached inside "
                             f"V_GS = {axis[0]:g} to {axis[-1]:g} V")
        index = above[0]
        low, high = math.log(column[index - 1]), math.log(column[index])
        return float(axis[index - 1] + (math.log(current) - low) / (high - low) * (axis[index] - axis[index - 1]))


def discrete(axis, value, label, unit):
    matches = np.nonzero(np.isclose(axis, value, rtol=0, atol=1e-9))[0]
    if not len(matches):
        raise TableError(f"{label} {value:g} {unit} is not in the tables ({', '.join(f'{v:g}' for v in axis)})")
    return int(matches[0])


def bracket(axis, position, label, value, unit, shown):
    """Index and fraction along a rising axis; outside it is an error. The tolerance covers the 1 uV rounding
    of the V_DS axis, so a lookup at exactly one U_T stays inside."""
    tolerance = max(1e-6, 1e-9 * abs(axis[-1] - axis[0]))
    if not axis[0] - tolerance <= position <= axis[-1] + tolerance:
        raise TableError(f"{label} = {value:g} {unit} is outside the table's {shown[0]:g} to {shown[-1]:g} {unit}")
    index = int(np.clip(np.searchsorted(axis, position, side="right") - 1, 0, len(axis) - 2))
    fraction = float(np.clip((position - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0))
    return index, fraction


def interpolate(grid, spots, drain_factor, drain_target, normalized, logarithmic):
    """Multilinear in (log L, log W, V_DS) for every V_GS at once. Currents and transconductances are divided by
    1 - exp(-V_DS/U_T) first, which makes them nearly flat between the few-U_T points of V_DS, and positive
    quantities go through their logarithm, which suits their power-law dependence on W and L."""
    (li, lf), (wi, wf), (di, df) = spots
    cube = grid[li:li + 2, wi:wi + 2, di:di + 2, :]
    weights = np.einsum("i,j,k->ijk", [1 - lf, lf], [1 - wf, wf], [1 - df, df])[..., None]
    target = 1.0
    if normalized:
        cube = cube / drain_factor[di:di + 2].reshape(1, 1, 2, 1)
        target = drain_target
    linear = np.sum(weights * cube, axis=(0, 1, 2))
    if not logarithmic:
        return linear * target
    positive = np.all(cube > 0, axis=(0, 1, 2))
    with np.errstate(divide="ignore", invalid="ignore"):
        logarithmic_values = np.exp(np.sum(weights * np.log(np.where(cube > 0, cube, 1.0)), axis=(0, 1, 2)))
    return np.where(positive, logarithmic_values, linear) * target


def load_table(kit, process, folder):
    path = Path(folder) / f"{process}.npz"
    if not path.is_file():
        raise TableError(f"no table {path}; run 'necova tables {kit.name}' first")
    try:
        with np.load(path, allow_pickle=False) as stored:
            data = {key: stored[key] for key in stored.files}
    except (zipfile.BadZipFile, ValueError, OSError, EOFError, KeyError) as error:
        raise TableError(f"{path} is truncated or garbled: {error}") from None

    try:
        meta = json.loads(str(data.pop("meta")))
    except (KeyError, ValueError):
        raise TableError(f"{path} has no readable meta record") from None
    if meta.get("kit") != kit.name or meta.get("process") != process or meta.get("format") != FORMAT:
        raise TableError(f"{path} holds kit {meta.get('kit')!r}, process {meta.get('process')!r}, "
                         f"format {meta.get('format')!r}; expected {kit.name}, {process}, {FORMAT}")

    for key in ("vgs", "temperatures", "vds"):
        if key not in data:
            raise TableError(f"{path} has no axis {key}")
    if data["vgs"].shape != vgs_axis().shape or np.max(np.abs(data["vgs"] - vgs_axis())) > 1e-9:
        raise TableError(f"{path}: the V_GS axis is not {VGS_START:g} to {VGS_STOP:g} V in {VGS_STEP * 1000:g} mV steps")
    for role in kit.devices:
        for axis in ("lengths", "widths"):
            if f"{role}.{axis}" not in data:
                raise TableError(f"{path} has no {axis} axis for {role}")
        shape = (len(data["temperatures"]), len(data[f"{role}.lengths"]), len(data[f"{role}.widths"]),
                 data["vds"].shape[1], len(data["vgs"]))
        for tie in TIES:
            for quantity in QUANTITIES:
                key = f"{role}.{tie}.{quantity}"
                if key not in data:
                    raise TableError(f"{path} has no {key}")
                if data[key].shape != shape:
                    raise TableError(f"{path}: {key} has shape {data[key].shape}, expected {shape}")
                if not np.all(np.isfinite(data[key])):
                    raise TableError(f"{path}: {key} holds values that are not finite")
            data[f"{role}.{tie}.gm_gate_tied"] = gate_tied(data[f"{role}.{tie}.id"], VGS_STEP)
    return data


def gate_tied(current, step):
    """dI_D/dV_G along the sweep, with the body wherever the tie puts it. The derivative is taken of ln I_D
    where the current is positive, which stays exact for an exponential, and of I_D elsewhere."""
    plain = np.gradient(current, step, axis=-1)
    with np.errstate(divide="ignore", invalid="ignore"):
        logarithmic = current * np.gradient(np.log(np.where(current > 0, current, np.nan)), step, axis=-1)
    return np.where(np.isfinite(logarithmic), logarithmic, plain)


def summary(kit, table, current=5e-9, length_um=1.0, width_um=1.0, vds=0.2):
    """V_GS at 5 nA for W/L = 1 um / 1 um, each device, corner and temperature, with the spread over them."""
    lines = [f"V_GS at {current * 1e9:g} nA, W/L = {width_um:g}/{length_um:g} um, V_DS = {vds:g} V ({kit.name})",
             f"{'device':<30}{'corner':<8}{'temp C':>7}{'body at source V':>18}{'body on gate V':>16}"]
    for role in sorted(kit.devices):
        spreads = {tie: [] for tie in TIES}
        for process in PROCESSES:
            for temperature in TEMPERATURES:
                row = {}
                for tie in TIES:
                    row[tie] = table.vgs_at(role, process, temperature, tie, length_um, width_um, vds, current)
                    spreads[tie].append(row[tie])
                lines.append(f"{kit.device(role).model:<30}{process:<8}{temperature:>7}"
                             f"{row['source']:>18.3f}{row['gate']:>16.3f}")
        lines.append(f"{kit.device(role).model:<30}{'spread':<8}{'':>7}"
                     f"{spread(spreads['source']):>18.3f}{spread(spreads['gate']):>16.3f}")
    return "\n".join(lines)


def spread(values):
    if not len(values):
        raise TableError("no values to take a spread of")
    return max(values) - min(values)
