import csv
import hashlib
import json
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .sizing import SizingError, read_limits, read_toml


class DatasheetError(ValueError):
    pass


PIN_FUNCTIONS = {
    "vdd": "supply, 0.5 to 0.8 V",
    "vss": "ground and substrate",
    "ibias": "bias current input, 10 nA into the pin",
    "p": "non-inverting input",
    "n": "inverting input",
    "z": "current output, gm (Vp - Vn)",
    "w": "buffered copy of V(z)",
    "vcm": "the block's own common-mode level, for its inputs and the filter's reference",
}

# use in a filter. The SG13G2 block was not run with 1 pF on z or with its inputs off V(vcm), so its
# datasheet gives only the least capacitor.
FEEDBACK = "In the feedback connection z needs at least 10 pF, the capacitor of the follower rows."
FEEDBACK_FAILURE = {"sky130": "With 1 pF on z the connection oscillates."}
INPUT_LEVEL = {"sky130": "gm holds its row with both inputs at V(vcm). With both inputs 25 mV above V(vcm), gm falls "
                         "below {minimum:g} nA/V at -40 °C and 0.5 V."}

# the block's figures against the sizing tool's prediction, in the units of both files
PREDICTED = [("gm", "gm_nav", "nA/V"), ("supply_current", "supply_na", "nA"), ("follower_gain", "follower_gain", "V/V"),
             ("gm_bandwidth", "gm_bw_hz", "Hz")]

# Başak and Kaçar, "Ultra-Low Voltage VDBA Design by Using PMOS DTMOS Transistors", section 2 (Table 2) and
# section 3 (Figure 11)
PAPER = {
    "process": "TSMC 0.18 um, LTspice simulation",
    "supply": "0.4 (±0.2)",
    "power": "6.22",
    "gm": "64",
    "bandwidth": "3.66",
    "thd": "under 2% at 50 mVpp and 100 Hz, in its biquad filter",
}


@dataclass(frozen=True)
class Row:
    name: str
    kind: str
    about: str
    unit: str
    minimum: float = None
    maximum: float = None

    @property
    def limit(self):
        bounds = []
        if self.minimum is not None:
            bounds.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            bounds.append(f"at most {self.maximum:g}")
        return ", ".join(bounds) or "none"

    def margin(self, value):
        """Distance to the nearer limit, positive where the row holds; None for a row without limits."""
        found = []
        if self.minimum is not None:
            found.append(value - self.minimum)
        if self.maximum is not None:
            found.append(self.maximum - value)
        return min(found) if found else None


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_rows(limits_path, config_path):
    """Every row of the locked limits and of the configuration, in their order, as binding, own or stretch."""
    rows = []
    for path, kind in ((limits_path, "binding"), (config_path, "own")):
        try:
            data = read_toml(path, "specification file", DatasheetError)
        except SizingError as error:
            raise DatasheetError(str(error)) from None
        for entry in data.get("spec", []):
            if "name" not in entry:
                raise DatasheetError(f"{path}: a spec row without a name")
            rows.append(Row(entry["name"], "stretch" if entry.get("stretch") else kind, entry.get("about", ""),
                            entry.get("unit", ""), entry.get("min"), entry.get("max")))
    if not rows:
        raise DatasheetError(f"{limits_path} and {config_path} hold no spec row")
    return rows


def read_values(path):
    """signoff's spec/values.csv as a list of values; a missing file or a garbled line raises."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found; run signoff run on the configuration first")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "row,where,value,unit,netlist":
        raise DatasheetError(f"{path}: the first line is not the header row,where,value,unit,netlist")
    values = []
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        try:
            row, where, value, unit, netlist = fields
            values.append(Value(row, where, float(value), unit, netlist))
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: cannot read {','.join(fields)!r}") from None
    return values


def read_report(path):
    """signoff's report.json, which must hold the spec and faults checks."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found; run signoff run on the configuration first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise DatasheetError(f"{path} has no checks")
    for name in ("spec", "faults"):
        if not isinstance(checks.get(name), dict) or "items" not in checks[name]:
            raise DatasheetError(f"{path} has no {name} section")
    return report


def read_prediction(path):
    """The sizing tool's report, build/designs/vdba_KIT.csv, as a figure map for each corner."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found; run necova size first")
    corners = {}
    with open(path) as lines:
        for number, entry in enumerate(csv.DictReader(lines), 2):
            try:
                corners[entry["corner"]] = {key: float(value) for key, value in entry.items()
                                            if key not in ("corner", "process")}
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}, line {number}: cannot read the line") from None
    if not corners:
        raise DatasheetError(f"{path} holds no corner")
    return corners


def worst(row, values):
    """The value with the least margin against the row's limits, the first of equal ones; None without limits."""
    found = None
    for value in values:
        margin = row.margin(value.value)
        if margin is None:
            return None
        if found is None or margin < found[1]:
            found = (value, margin)
    return found


def values_of(values, row):
    found = [value for value in values if value.row == row]
    if not found:
        raise DatasheetError(f"values.csv has no value of the row {row}")
    return found


def value_at(values, row, corner):
    found = [value for value in values_of(values, row) if value.where == corner]
    if len(found) != 1:
        raise DatasheetError(f"values.csv has {len(found)} values of the row {row} at {corner}, not one")
    return found[0].value


def power_nw(values, corners, row="supply_current"):
    """Supply current times vdd at each typical corner, in nW."""
    return [(corner.name, value_at(values, row, corner.name) * corner.vdd) for corner in corners
            if corner.process == "tt"]


def figure(value, digits=3):
    """Three significant digits, in plain decimals from 0.001 up to a million."""
    if value == 0 or not 1e-3 <= abs(value) < 1e6:
        return f"{value:.{digits}g}"
    exponent = math.floor(math.log10(abs(value)))
    decimals = digits - 1 - exponent
    if decimals >= 0:
        return f"{value:.{decimals}f}"
    return f"{round(value, decimals):.0f}"


def at_resolution_of(value, reference, digits=3):
    """value rounded to the last printed place of reference, as a margin is printed beside its figure."""
    if reference == 0:
        return figure(value, digits)
    place = math.floor(math.log10(abs(reference))) - digits + 1
    rounded = round(value, -place)
    return f"{rounded:.{max(0, -place)}f}"


def relative(value, reference):
    return f"{100 * (value - reference) / abs(reference):+.1f}"


def floor_of(row):
    """Below a tenth of a lone upper limit a figure is printed only as under that tenth, because such
    figures (a start-up distance of microvolts, a peak of 1e-11 dB) move from run to run of one commit."""
    if row.minimum is None and row.maximum is not None and row.maximum > 0:
        return row.maximum / 10
    return None


def shown(row, value):
    """A least or greatest figure: two significant digits for a row without limits, whose figures are only
    measured, and some of which (gm over dIz/dVz) move by a few percent from run to run."""
    floor = floor_of(row)
    if floor is not None and abs(value) < floor:
        return f"< {floor:g}"
    if row.minimum is None and row.maximum is None:
        return figure(value, 2)
    return figure(value)


def caught(text):
    """The check that caught a fault, or the own command's message."""
    if text.startswith("caught by "):
        return text[len("caught by "):].split(": ")[0]
    return text.split("; ")[0].strip()


def stale_inputs(report, root):
    """The run's inputs whose files have changed or gone since the run."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError("report.json lists no inputs, so its run cannot be matched with these files")
    return [name for name, digest in inputs.items()
            if not (Path(root) / name).is_file()
            or hashlib.sha256((Path(root) / name).read_bytes()).hexdigest() != digest]


def commit(root):
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git describe failed in {root}: {result.stderr.strip()}")
    found = result.stdout.strip()
    return f"{found[:-6]} with uncommitted changes" if found.endswith("-dirty") else found


def pins(netlist_path, symbol_path):
    netlist = Path(netlist_path).read_text()
    found = re.search(r"^\.subckt vdba (.*)$", netlist, flags=re.MULTILINE | re.IGNORECASE)
    if not found:
        raise DatasheetError(f"{netlist_path} has no .subckt vdba line")
    directions = dict(re.findall(r"^B 5 [^{]*\{name=(\S+) dir=(\S+)\}", Path(symbol_path).read_text(),
                                 flags=re.MULTILINE))
    table = []
    for name in found.group(1).split():
        if name not in directions or name not in PIN_FUNCTIONS:
            raise DatasheetError(f"pin {name} of {netlist_path} is not in {symbol_path} or has no function")
        table.append((name, directions[name], PIN_FUNCTIONS[name]))
    return table


RUN_LINE = "Run "


def render(kit_name, rows, values, report, prediction, corners, pin_table, picture, runs):
    """The datasheet as Markdown. runs maps the run labels R1 (signoff) and R2 (sizing) to their lines."""
    title = {"sky130": "SKY130", "sg13g2": "IHP SG13G2"}.get(kit_name, kit_name)
    verdict = report.get("verdict", "")
    area = report.get("figures", {}).get("vdba.area_um2")
    if area is None:
        raise DatasheetError("report.json has no figure vdba.area_um2")
    lines = [f"# VDBA on {title}", "",
             "A voltage differencing buffered amplifier for nanowatt filters below 1 V. A weak-inversion OTA with a "
             "PMOS DTMOS input pair drives the current output z, and a unity-gain buffer copies z to w. The block is "
             f"signed off after R-C extraction at 22 corners (SIGNOFF {verdict} in R1).", "",
             *[f"{RUN_LINE}{label}: {text}" for label, text in runs.items()], "",
             "## Pins", "", "| Pin | Direction | Function |", "|---|---|---|",
             *[f"| {name} | {direction} | {function} |" for name, direction, function in pin_table], "",
             "The subcircuit is `vdba` with its pins in the order above (`views/"
             f"{kit_name}/vdba.spice`), and `views/vdba.sym` is its xschem symbol.", "",
             "## Specification", "",
             "Each row's worst figure over the corners and mismatch samples of R1, after extraction, to three "
             "significant digits. The margin is the distance to the nearer limit, at the figure's last place. A row "
             "without limits gives only its least and greatest figures, to two digits, and a figure below a tenth "
             "of a lone upper limit is given only as under that tenth.", "",
             "| Row | Kind | Limit | Unit | Worst (R1) | Where | Margin | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        found = values_of(values, row.name)
        least = min(value.value for value in found)
        greatest = max(value.value for value in found)
        chosen = worst(row, found)
        floor = floor_of(row)
        if chosen is None:
            cells, status = ["", "", ""], "measured"
        elif floor is not None and abs(chosen[0].value) < floor:
            cells, status = [shown(row, chosen[0].value), "every corner", f"> {row.maximum - floor:g}"], "met"
        else:
            value, margin = chosen
            cells = [figure(value.value), value.where, at_resolution_of(margin, value.value)]
            status = "met" if margin >= 0 else "missed"
        lines.append(f"| {row.name} | {row.kind} | {row.limit} | {row.unit} | {' | '.join(cells)} | "
                     f"{shown(row, least)} | {shown(row, greatest)} | {status} |")

    if kit_name in INPUT_LEVEL:
        minimum = {row.name: row.minimum for row in rows}.get("gm")
        if minimum is None:
            raise DatasheetError("the specification has no lower limit on gm")
        lines += ["", INPUT_LEVEL[kit_name].format(minimum=minimum)]
    lines += ["", " ".join(filter(None, (FEEDBACK, FEEDBACK_FAILURE.get(kit_name))))]

    lines += ["", "## Power", "", "Supply current times vdd at the typical corners of R1.", "",
              "| Corner | vdd (V) | Supply current (nA) | Power (nW, R1) |", "|---|---|---|---|"]
    by_name = {corner.name: corner for corner in corners}
    for name, power in power_nw(values, corners):
        lines.append(f"| {name} | {by_name[name].vdd:g} | {figure(value_at(values, 'supply_current', name))} "
                     f"| {figure(power)} |")

    gm_values = [value for value in values_of(values, "gm") if value.where in by_name]
    lowest = min(gm_values, key=lambda value: value.value).where
    highest = max(gm_values, key=lambda value: value.value).where
    chosen = list(dict.fromkeys([name for name in ("typ_27c_0v50", "typ_27c_0v80") if name in by_name]
                                + [lowest, highest]))
    lines += ["", "## Prediction against the block", "",
              f"The sizing tool's figures (R2) against the extracted block (R1) at tt, 27 °C and at the corners of the "
              f"lowest ({lowest}) and highest ({highest}) gm.", "",
              "| Figure | Corner | Unit | Predicted (R2) | Simulated (R1) | Difference (%) |", "|---|---|---|---|---|---|"]
    for row, key, unit in PREDICTED:
        for name in chosen:
            if name not in prediction or key not in prediction[name]:
                raise DatasheetError(f"the prediction has no {key} at {name}")
            predicted, simulated = prediction[name][key], value_at(values, row, name)
            lines.append(f"| {row} | {name} | {unit} | {figure(predicted)} | {figure(simulated)} | "
                         f"{relative(predicted, simulated)} |")

    typical = "typ_27c_0v50"
    ours = {"process": f"{title}, ngspice after R-C extraction", "supply": "0.5 and 0.8",
            "power": figure(dict(power_nw(values, corners))[typical]),
            "gm": figure(value_at(values, "gm", typical)),
            "bandwidth": figure(value_at(values, "gm_bandwidth", typical) / 1000),
            "thd": "not measured yet, the biquad comes later"}
    lines += ["", "## Against the paper", "",
              f"This block's figures are at {typical} (R1), the gm bandwidth with 1 pF on z. The paper's are "
              "simulations of its own circuit and gate nothing here.", "",
              "| Figure | Unit | This block | Başak and Kaçar (2017) |", "|---|---|---|---|",
              *[f"| {label} | {unit} | {ours[key]} | {PAPER[key]} |" for key, label, unit in
                (("process", "Process", ""), ("supply", "Supply", "V"), ("power", "Power", "nW"),
                 ("gm", "Transconductance", "nA/V"), ("bandwidth", "gm bandwidth", "kHz"), ("thd", "THD", ""))]]

    lines += ["", "## Layout", "", f"![layout of the VDBA]({picture})", "",
              f"The block is {figure(area, 4)} um² (R1), drawn by `necova build {kit_name}`.", "",
              "## Faults", "", "Each fault is planted in a copy of the project by R1, which must catch it.", "",
              "| Fault | Caught by (R1) |", "|---|---|"]
    faults = sorted(report["checks"]["faults"]["items"], key=lambda item: str(item.get("name", "")))
    if not faults:
        raise DatasheetError("report.json lists no fault")
    for item in faults:
        lines.append(f"| {item.get('name', '?')} | {caught(item.get('text', '')).replace('|', '/')} |")
    return "\n".join(lines) + "\n"


NUMBER = re.compile(r"[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?")


def resolution(text):
    """One unit in the last printed place of a number, and at least in its third significant digit."""
    mantissa, _, exponent = text.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    value = abs(float(text))
    place = 10.0 ** (-decimals + (int(exponent) if exponent else 0))
    if value == 0:
        return place
    return max(place, 10.0 ** (math.floor(math.log10(value)) - 2))


def cells_agree(old, new):
    """Two table cells agree when their text is equal, or both are numbers that differ by at most one unit
    of their printed precision, which a rounding boundary allows."""
    if old == new:
        return True
    if not (NUMBER.fullmatch(old) and NUMBER.fullmatch(new)):
        return False
    return abs(float(old) - float(new)) <= 1.0001 * max(resolution(old), resolution(new))


def differences(committed, built):
    """Lines that differ between two datasheets at their printed precision, the run lines aside."""
    def kept(text):
        return [line for line in text.splitlines() if not line.startswith(RUN_LINE)]

    def agree(old, new):
        if old == new:
            return True
        if not (old.startswith("|") and new.startswith("|")):
            return False
        old_cells, new_cells = old.strip("|").split("|"), new.strip("|").split("|")
        return len(old_cells) == len(new_cells) and all(
            cells_agree(a.strip(), b.strip()) for a, b in zip(old_cells, new_cells))

    old, new = kept(committed), kept(built)
    found = [f"- {a}\n+ {b}" for a, b in zip(old, new) if not agree(a, b)]
    if len(old) != len(new):
        found.append(f"{len(old)} lines against {len(new)}")
    return found


def picture(gds, layer_properties, path):
    """A PNG of the layout at the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = 1200
    view.save_image(str(path), width, max(200, int(width * box.height() / box.width()) + 40))


def write(kit_name, root, run_folder, prediction_path, out_folder, layer_properties):
    root = Path(root)
    run_folder = Path(run_folder)
    corners, _ = read_limits(root / "signoff" / f"vdba_{kit_name}.limits.toml")
    rows = read_rows(root / "signoff" / f"vdba_{kit_name}.limits.toml", root / "signoff" / f"vdba_{kit_name}.toml")
    values = read_values(run_folder / "spec" / "values.csv")
    report = read_report(run_folder / "report.json")
    prediction = read_prediction(prediction_path)
    pin_table = pins(root / "views" / kit_name / "vdba.spice", root / "views" / "vdba.sym")
    stale = stale_inputs(report, root)
    if stale:
        raise DatasheetError(f"{run_folder} was run on other files than these: {', '.join(stale)}")

    revision = commit(root)
    runs = {"R1": f"`signoff run signoff/vdba_{kit_name}.toml` at {revision}, {run_folder}",
            "R2": f"`necova size {kit_name}` at {revision}, {prediction_path}"}
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    image = f"vdba_{kit_name}.png"
    picture(root / "build" / kit_name / "vdba.gds", layer_properties, out_folder / image)
    text = render(kit_name, rows, values, report, prediction, corners, pin_table, image, runs)
    path = out_folder / f"vdba_{kit_name}.md"
    path.write_text(text)
    return path
