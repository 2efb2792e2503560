import ast
import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .kits import load

KELVIN = 273.15

# constants as the model codes have them, which differ from CODATA in the fifth digit
BSIM4_BOLTZMANN_EV = 8.617087e-5
PSP_THERMAL = 1.3806505e-23 / 1.6021918e-19


class JunctionError(ValueError):
    pass


# spice text

SCALES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
          ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?P<suffix>[a-z]*)"
                   r"|(?P<name>[a-z_]\w*)|(?P<operator>\*\*|==|!=|<=|>=|&&|\|\||[-+*/^%(),<>!]))")
ASSIGNMENT = re.compile(r"(?:(?<=\s)|^)([a-z_]\w*)\s*=(?!=)", re.IGNORECASE)
OPERATORS = {"^": "**", "&&": " and ", "||": " or ", "!": " not "}
FUNCTIONS = {
    # statistical functions give their nominal value, as in a run without Monte Carlo
    "agauss": lambda mean, *rest: mean,
    "gauss": lambda mean, *rest: mean,
    "aunif": lambda mean, *rest: mean,
    "unif": lambda mean, *rest: mean,
    "exp": math.exp, "ln": math.log, "log": math.log, "log10": math.log10, "sqrt": math.sqrt,
    "abs": abs, "min": min, "max": max, "pow": math.pow, "pwr": math.pow,
    "floor": math.floor, "ceil": math.ceil, "int": math.trunc, "nint": round,
}
BINARY = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
          ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b, ast.Mod: math.fmod}
COMPARE = {ast.Eq: lambda a, b: a == b, ast.NotEq: lambda a, b: a != b, ast.Lt: lambda a, b: a < b,
           ast.LtE: lambda a, b: a <= b, ast.Gt: lambda a, b: a > b, ast.GtE: lambda a, b: a >= b}


def number(text, where):
    """A SPICE number with an optional scale suffix (5, 0.35u, 1.2meg)."""
    match = TOKEN.fullmatch(text.strip().lower())
    if not match or not match.group("number"):
        raise JunctionError(f"{where}: '{text.strip()}' is not a number")
    return float(match.group("number")) * suffix_scale(match.group("suffix"), text, where)


def suffix_scale(suffix, text, where):
    if not suffix:
        return 1.0
    for letters, scale in SCALES:
        if suffix.startswith(letters):
            return scale
    raise JunctionError(f"{where}: garbled number in '{text.strip()}'")


def python_source(text, where):
    """SPICE expression text as Python source, names prefixed so that 'as' and 'if' stay names."""
    text = text.strip().lower()
    if len(text) >= 2 and text[0] == text[-1] == "'":
        text = text[1:-1]
    text = text.replace("{", "(").replace("}", ")")
    words, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise JunctionError(f"{where}: cannot read '{text}' at '{text[position:].strip()}'")
            break
        position = match.end()
        if match.group("number"):
            value = float(match.group("number")) * suffix_scale(match.group("suffix"), text, where)
            words.append(repr(value))
        elif match.group("name"):
            words.append("p_" + match.group("name"))
        else:
            words.append(OPERATORS.get(match.group("operator"), match.group("operator")))
    return " ".join(words)


def evaluate(text, scope, where):
    source = python_source(text, where)
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise JunctionError(f"{where}: cannot read '{text.strip()}'") from None
    try:
        return float(node_value(tree.body, scope, where))
    except (ArithmeticError, ValueError, TypeError) as error:
        if isinstance(error, JunctionError):
            raise
        raise JunctionError(f"{where}: '{text.strip()}' has no value ({error})") from None


def node_value(node, scope, where):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return node.value
    if isinstance(node, ast.Name):
        return scope.value(node.id[2:], where)
    if isinstance(node, ast.BinOp) and type(node.op) in BINARY:
        return BINARY[type(node.op)](node_value(node.left, scope, where), node_value(node.right, scope, where))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd, ast.Not)):
        operand = node_value(node.operand, scope, where)
        if isinstance(node.op, ast.Not):
            return float(not operand)
        return -operand if isinstance(node.op, ast.USub) else operand
    if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in COMPARE:
        return float(COMPARE[type(node.ops[0])](node_value(node.left, scope, where),
                                                node_value(node.comparators[0], scope, where)))
    if isinstance(node, ast.BoolOp):
        values = [bool(node_value(value, scope, where)) for value in node.values]
        return float(all(values) if isinstance(node.op, ast.And) else any(values))
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
        name = node.func.id[2:]
        if name not in FUNCTIONS:
            raise JunctionError(f"{where}: unknown function {name}()")
        return FUNCTIONS[name](*(node_value(argument, scope, where) for argument in node.args))
    raise JunctionError(f"{where}: unsupported expression '{ast.unparse(node)}'")


class Scope:
    """Parameter expressions by lower-case name, evaluated on first use. Names not found here are looked
    up in the parent scope."""

    def __init__(self, expressions, parent=None):
        self.expressions = expressions
        self.parent = parent
        self.values = {}
        self.pending = set()

    def set(self, name, value):
        self.values[name] = value

    def value(self, name, where):
        if name in self.values:
            return self.values[name]
        if name in self.expressions:
            if name in self.pending:
                raise JunctionError(f"{where}: parameter {name} depends on itself")
            text, origin = self.expressions[name]
            self.pending.add(name)
            try:
                self.values[name] = evaluate(text, self, f"{origin} ({name})")
            finally:
                self.pending.discard(name)
            return self.values[name]
        if self.parent is not None:
            return self.parent.value(name, where)
        raise JunctionError(f"{where}: parameter {name} is not defined")


def assignments(text, where):
    """name = value pairs of a statement tail; the text ahead of the first pair is returned as well."""
    matches = list(ASSIGNMENT.finditer(text))
    head = text[:matches[0].start()] if matches else text
    pairs = {}
    for index, match in enumerate(matches):
        end = matches[index + 1].start() if index + 1 < len(matches) else len(text)
        value = text[match.end():end].strip()
        if not value:
            raise JunctionError(f"{where}: {match.group(1)} has no value")
        pairs[match.group(1).lower()] = (value, where)
    return head, pairs


def statements(path):
    """Logical lines of a SPICE file as (text, 'file:line'), comments removed and continuations joined."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise JunctionError(f"cannot read {path}: {error.strerror or error}") from None
    found = []
    for index, line in enumerate(text.splitlines(), 1):
        line = re.split(r";|(?:^|\s)\$|//", line, maxsplit=1)[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise JunctionError(f"{path}:{index}: continuation line with nothing to continue")
            found[-1][0] += " " + stripped[1:]
        else:
            found.append([stripped, f"{path}:{index}"])
    return [tuple(item) for item in found]


def section(path, name):
    """The statements between '.lib NAME' and '.endl' of a library file."""
    inside, found = False, []
    for text, where in statements(path):
        words = text.split()
        keyword = words[0].lower()
        if not inside and keyword == ".lib" and len(words) == 2 and words[1].lower() == name.lower():
            inside = True
        elif inside and keyword == ".endl":
            return found
        elif inside:
            found.append((text, where))
    if inside:
        raise JunctionError(f"{path}: section {name} has no .endl")
    raise JunctionError(f"{path} has no section {name}")


@dataclass
class Subcircuit:
    name: str
    where: str
    defaults: dict
    body: list
    models: dict


class Library:
    """The parameters, models and the one subcircuit a corner section of a kit library defines for a device.
    Includes after the file that closes the device's subcircuit are not read."""

    def __init__(self, path, section_name, device):
        self.device = device.lower()
        self.parameters = {}
        self.models = {}
        self.scale = 1.0
        self.subcircuit = None
        self.inside = False
        self.skipping = 0
        self.found = False
        self.walk(section(path, section_name), Path(path).parent)
        if not self.found:
            raise JunctionError(f"{path} section {section_name} defines no subcircuit or model {device}")

    def walk(self, items, folder):
        for text, where in items:
            words = text.split()
            keyword = words[0].lower()
            if self.skipping:
                if keyword == ".subckt":
                    self.skipping += 1
                elif keyword == ".ends":
                    self.skipping -= 1
            elif keyword in (".include", ".inc"):
                if not self.found:
                    path = self.resolve(text.split(None, 1)[1] if len(words) > 1 else "", folder, where)
                    self.walk(statements(path), path.parent)
            elif keyword == ".lib" and len(words) == 3:
                if not self.found:
                    path = self.resolve(words[1], folder, where)
                    self.walk(section(path, words[2]), path.parent)
            elif keyword == ".param":
                _, pairs = assignments(text[len(words[0]):], where)
                (self.subcircuit.defaults if self.inside else self.parameters).update(pairs)
            elif keyword.startswith(".option"):
                _, pairs = assignments(text[len(words[0]):], where)
                if "scale" in pairs and not self.inside:
                    self.scale = number(pairs["scale"][0], where)
            elif keyword == ".model":
                if len(words) < 3:
                    raise JunctionError(f"{where}: .model without a name and type")
                name = words[1].lower()
                (self.subcircuit.models if self.inside else self.models)[name] = (text, where)
                if not self.inside and (name == self.device or name.split(".")[0] == self.device):
                    self.found = True
            elif keyword == ".subckt":
                if self.inside:
                    self.skipping = 1
                elif len(words) > 1 and words[1].lower() == self.device and self.subcircuit is None:
                    _, pairs = assignments(text, where)
                    self.subcircuit = Subcircuit(self.device, where, pairs, [], {})
                    self.inside = True
                else:
                    self.skipping = 1
            elif keyword == ".ends":
                if self.inside:
                    self.inside = False
                    self.found = True
            elif self.inside:
                self.subcircuit.body.append((text, where))

    def resolve(self, word, folder, where):
        path = Path(word.strip().strip("'\""))
        if not word.strip():
            raise JunctionError(f"{where}: include without a file name")
        if not path.is_absolute():
            path = folder / path
        if not path.is_file():
            raise JunctionError(f"{where}: included file {path} is missing")
        return path


@lru_cache(maxsize=16)
def read_library(path, section_name, device, stamp):
    return Library(path, section_name, device)


# device line and model card

@dataclass(frozen=True)
class Instance:
    where: str
    model: str
    width_m: float
    length_m: float
    area_m2: float
    perimeter_m: float
    fingers: float
    temperature_offset: float
    scope: Scope


def active_device(subcircuit, scope):
    """The first device line of the subcircuit body that its .if blocks leave in."""
    stack = []
    for text, where in subcircuit.body:
        words = text.split()
        keyword = words[0].lower()
        active = all(state[0] for state in stack)
        if keyword == ".if":
            taken = active and evaluate(text[len(words[0]):], scope, where) != 0
            stack.append([taken, taken])
        elif keyword == ".elseif":
            if not stack:
                raise JunctionError(f"{where}: .elseif without .if")
            outer = all(state[0] for state in stack[:-1])
            taken = outer and not stack[-1][1] and evaluate(text[len(words[0]):], scope, where) != 0
            stack[-1] = [taken, stack[-1][1] or taken]
        elif keyword == ".else":
            if not stack:
                raise JunctionError(f"{where}: .else without .if")
            outer = all(state[0] for state in stack[:-1])
            stack[-1] = [outer and not stack[-1][1], True]
        elif keyword == ".endif":
            if not stack:
                raise JunctionError(f"{where}: .endif without .if")
            stack.pop()
        elif active and keyword[0] in "mn":
            return text, where
        elif active and keyword[0] == "x":
            raise JunctionError(f"{where}: a nested subcircuit is not followed")
    raise JunctionError(f"{subcircuit.where}: subcircuit {subcircuit.name} has no active device line")


def instance(library, device, given, where):
    """Evaluate the device line the kit's subcircuit places for the given instance parameters. A device
    that is a bare model card takes the given parameters as they are."""
    scope = Scope(library.subcircuit.defaults if library.subcircuit else {}, Scope(library.parameters))
    for name, value in given.items():
        scope.set(name, value)
    if library.subcircuit is None:
        line_where, model = where, device.lower()
        pairs = {name: (repr(value), where) for name, value in given.items()}
    else:
        line, line_where = active_device(library.subcircuit, scope)
        head, pairs = assignments(line, line_where)
        words = head.split()
        if len(words) < 3:
            raise JunctionError(f"{line_where}: device line names no model")
        model = words[-1].lower()

    def value(name, default=None):
        if name not in pairs:
            if default is None:
                raise JunctionError(f"{line_where}: the device line gives no {name}")
            return default
        text, origin = pairs[name]
        return evaluate(text, scope, f"{origin} ({name})")

    scale = library.scale
    offset = value("dta") if "dta" in pairs else None
    return Instance(line_where, model, value("w") * scale, value("l") * scale, value("as", 0.0) * scale ** 2,
                    value("ps", 0.0) * scale, value("nf", 1.0), offset, scope)


@dataclass(frozen=True)
class Card:
    name: str
    kind: str
    level: float
    where: str
    pairs: dict
    scope: Scope

    def has(self, name):
        return name in self.pairs

    def value(self, name, default=None):
        if name not in self.pairs:
            if default is None:
                raise JunctionError(f"{self.where}: model {self.name} has no parameter {name}")
            return default
        text, origin = self.pairs[name]
        return evaluate(text, self.scope, f"{origin} ({self.name} {name})")


def card(text, where, scope):
    words = text.split(None, 3)
    tail = words[3] if len(words) > 3 else ""
    stripped = tail.strip()
    if stripped.startswith("(") and stripped.endswith(")"):
        tail = stripped[1:-1]
    _, pairs = assignments(tail, where)
    made = Card(words[1].lower(), words[2].lower(), 0.0, where, pairs, scope)
    level = made.value("level", 1.0)
    return Card(made.name, made.kind, level, where, pairs, scope)


def within(value, low, high):
    close = lambda a, b: math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-15)
    return low < value < high or close(value, low) or close(value, high)


def model_card(library, found):
    """The model card for the instance; for a binned model the first bin, in file order, whose L and W
    ranges hold the device, as ngspice picks it."""
    models = dict(library.models)
    if library.subcircuit is not None:
        models.update(library.subcircuit.models)
    if found.model in models:
        return card(*models[found.model], found.scope)
    bins = [name for name in models if name.rsplit(".", 1)[0] == found.model and name.rsplit(".", 1)[-1].isdigit()]
    if not bins:
        raise JunctionError(f"{found.where}: no model card {found.model} in the kit library")
    ranges = []
    for name in bins:
        candidate = card(*models[name], found.scope)
        limits = [candidate.value(limit) for limit in ("lmin", "lmax", "wmin", "wmax")]
        if within(found.length_m, limits[0], limits[1]) and within(found.width_m, limits[2], limits[3]):
            return candidate
        ranges.append(limits)
    lengths = f"{min(r[0] for r in ranges) * 1e6:g} to {max(r[1] for r in ranges) * 1e6:g} um"
    widths = f"{min(r[2] for r in ranges) * 1e6:g} to {max(r[3] for r in ranges) * 1e6:g} um"
    raise JunctionError(f"no bin of {found.model} holds W = {found.width_m * 1e6:g} um, L = {found.length_m * 1e6:g} "
                        f"um (its {len(bins)} bins span L {lengths}, W {widths})")


# junction models

class Junction:
    """Forward current of one source junction, I = I_sat (exp(V / (N U_T)) - 1), for 0 <= V up to the bias
    where the model leaves the exponential law."""

    def saturation_current(self, temperature_c):
        raise NotImplementedError

    def emission_voltage(self, temperature_c):
        raise NotImplementedError

    def bias_limit(self, temperature_c):
        raise NotImplementedError

    def current(self, bias_v, temperature_c):
        if not temperature_c > -KELVIN:
            raise JunctionError(f"temperature {temperature_c} C is at or below absolute zero")
        if bias_v < 0:
            raise JunctionError(f"bias {bias_v} V is a reverse bias; only forward current is modelled")
        limit = self.bias_limit(temperature_c)
        if bias_v > limit:
            raise JunctionError(f"bias {bias_v} V is past {limit:.4f} V, where {self.model} leaves the "
                                f"exponential law at {temperature_c} C")
        return self.saturation_current(temperature_c) * math.expm1(bias_v / self.emission_voltage(temperature_c))


@dataclass(frozen=True)
class Bsim4Junction(Junction):
    """BSIM4 source junction with diomod 1, temperature scaling as in ngspice's BSIM4."""

    model: str
    area_m2: float
    sidewall_m: float
    gate_edge_m: float
    parameters: dict

    def saturation_current(self, temperature_c):
        p = self.parameters
        temperature, nominal = temperature_c + KELVIN, p["tnom"] + KELVIN
        if p["mtrlmod"]:
            gap = lambda t: p["bg0sub"] - p["tbgasub"] * t * t / (t + p["tbgbsub"])
        else:
            gap = lambda t: 1.16 - 7.02e-4 * t * t / (t + 1108.0)
        factor = 1.0
        if temperature != nominal:
            exponent = (gap(nominal) / (BSIM4_BOLTZMANN_EV * nominal)
                        - gap(temperature) / (BSIM4_BOLTZMANN_EV * temperature)
                        + p["xtis"] * math.log(temperature / nominal))
            factor = math.exp(exponent / p["njs"])
        densities = [max(p[name] * factor, 0.0) for name in ("jss", "jsws", "jswgs")]
        return (self.area_m2 * densities[0] + self.sidewall_m * densities[1] + self.gate_edge_m * densities[2])

    def emission_voltage(self, temperature_c):
        return self.parameters["njs"] * BSIM4_BOLTZMANN_EV * (temperature_c + KELVIN)

    def bias_limit(self, temperature_c):
        # diomod 1 turns linear where the current reaches ijthsfwd
        saturation = self.saturation_current(temperature_c)
        return self.emission_voltage(temperature_c) * math.log(1.0 + self.parameters["ijthsfwd"] / saturation)


BSIM4_REQUIRED = ("jss", "jsws", "njs", "xtis", "tnom")
BSIM4_DEFAULTS = {"jswgs": 0.0, "permod": 1.0, "diomod": 1.0, "ijthsfwd": 0.1, "xw": 0.0, "xl": 0.0,
                  "wint": 0.0, "wl": 0.0, "ww": 0.0, "wwl": 0.0, "wln": 1.0, "wwn": 1.0,
                  "mtrlmod": 0.0, "bg0sub": 1.16, "tbgasub": 7.02e-4, "tbgbsub": 1108.0}


def bsim4(found, model):
    p = {name: model.value(name) for name in BSIM4_REQUIRED}
    for name, default in BSIM4_DEFAULTS.items():
        p[name] = model.value(name, default) if model.has(name) else default
    if p["diomod"] != 1:
        raise JunctionError(f"{model.where}: {model.name} has diomod {p['diomod']:g}; only diomod 1 is modelled")
    if p["ijthsfwd"] <= 0:
        p["ijthsfwd"] = 0.1

    # unset offsets fall back as in BSIM4: dwj to dwc, dwc to wint, wlc to wl and so on
    dwc = model.value("dwc") if model.has("dwc") else p["wint"]
    dwj = model.value("dwj") if model.has("dwj") else dwc
    wlc = model.value("wlc") if model.has("wlc") else p["wl"]
    wwc = model.value("wwc") if model.has("wwc") else p["ww"]
    wwlc = model.value("wwlc") if model.has("wwlc") else p["wwl"]
    length = found.length_m + p["xl"]
    width = found.width_m / found.fingers + p["xw"]
    by_length, by_width = length ** p["wln"], width ** p["wwn"]
    effective_width = width - 2.0 * (dwj + wlc / by_length + wwc / by_width + wwlc / (by_length * by_width))
    if effective_width <= 0:
        raise JunctionError(f"{model.where}: junction width of {model.name} is not positive")
    gate_edge = effective_width * found.fingers
    sidewall = found.perimeter_m - gate_edge if p["permod"] else found.perimeter_m
    p.update(dwj=dwj, weffcj=effective_width)
    return Bsim4Junction(model.name, found.area_m2, sidewall, gate_edge, p)


@dataclass(frozen=True)
class Juncap2Junction(Junction):
    """JUNCAP2 source junction in PSP 103 (full model, swjunexp 0), as the sum over its bottom, STI-edge and
    gate-edge parts of the ideal diffusion current, the Shockley-Read-Hall current, the trap-assisted
    tunnelling current and the band-to-band tunnelling current, each with its own parameters from the model
    card and with the model's temperature scaling. The avalanche factor is left out because it is 1 at
    forward bias. A bias past the point where one finger's largest ideal part reaches imax, beyond which
    JUNCAP2 turns linear, is refused."""

    model: str
    fingers: int
    area_m2: float
    sidewall_m: float
    gate_edge_m: float
    temperature_offset: float
    parameters: dict

    def kelvin(self, temperature_c):
        return max(temperature_c + KELVIN + self.temperature_offset, KELVIN - 250.0)

    def sizes(self):
        return [size / self.fingers for size in (self.area_m2, self.sidewall_m, self.gate_edge_m)]

    def scaling(self, temperature_c):
        """Per part, the factor ftd by which the intrinsic density grows from trj, and the band gap."""
        p = self.parameters
        device, reference = self.kelvin(temperature_c), KELVIN + p["trj"]
        thermal_device, thermal_reference = PSP_THERMAL * device, PSP_THERMAL * reference
        shift = lambda t: -(7.02e-4 * t * t) / (1108.0 + t)
        found = []
        for part in JUNCAP2_PARTS:
            gap = p[f"phig{part}"]
            ratio = (device / reference) ** 1.5 * math.exp(
                0.5 * ((gap + shift(reference)) / thermal_reference - (gap + shift(device)) / thermal_device))
            found.append((ratio, gap + shift(device)))
        return found

    def components(self, temperature_c):
        return [size * self.parameters[f"idsatr{part}"] * ratio * ratio
                for part, size, (ratio, _) in zip(JUNCAP2_PARTS, self.sizes(), self.scaling(temperature_c))]

    def built_in(self, temperature_c):
        p = self.parameters
        thermal = self.emission_voltage(temperature_c)
        stretch = self.kelvin(temperature_c) / (KELVIN + p["trj"])
        found = []
        for part, (ratio, _) in zip(JUNCAP2_PARTS, self.scaling(temperature_c)):
            raw = p[f"vbir{part}"] * stretch - 2.0 * thermal * math.log(ratio)
            found.append(raw + thermal * math.log1p(math.exp((0.05 - raw) / thermal)))
        return found

    def saturation_current(self, temperature_c):
        return self.fingers * sum(self.components(temperature_c))

    def emission_voltage(self, temperature_c):
        return PSP_THERMAL * self.kelvin(temperature_c)

    def bias_limit(self, temperature_c):
        # JUNCAP2 turns linear where one finger's largest component reaches imax
        limits = [self.emission_voltage(temperature_c) * math.log(self.parameters["imax"] / part + 1.0)
                  for part in self.components(temperature_c) if part > 0]
        return min(limits) if limits else math.inf

    def current(self, bias_v, temperature_c):
        ideal = super().current(bias_v, temperature_c)
        return ideal + sum(sum(part) for part in self.excess_currents(bias_v, temperature_c))

    def excess_currents(self, bias_v, temperature_c):
        """Per part, the SRH, trap-assisted and band-to-band currents of all fingers at a forward bias_v."""
        p = self.parameters
        thermal = self.emission_voltage(temperature_c)
        sizes, scaling, built_in = self.sizes(), self.scaling(temperature_c), self.built_in(temperature_c)
        references = [p[f"vbir{part}"] for part in JUNCAP2_PARTS]

        # a part of zero size takes the sum of the other two built-in voltages, as in the model
        lowest = min(value if size > 0 else sum(built_in) - value for value, size in zip(built_in, sizes))
        lowest_reference = min(value if size > 0 else sum(references) - value
                               for value, size in zip(references, sizes))

        # the voltages at which the depletion widths and the tunnelling field are taken stay short of the
        # built-in voltages
        half = math.exp(0.5 * bias_v / thermal)
        inverse = 1.0 / half
        two_psi = 2.0 * thermal * math.log(2.0 + inverse + math.sqrt((inverse + 1.0) * (inverse + 3.0)))
        srh_bias = smooth_minimum(bias_v, lowest - two_psi, thermal)
        reference_kelvin = KELVIN + p["trj"]
        bbt_bias = smooth_minimum(bias_v, lowest_reference - 0.05, PSP_THERMAL * reference_kelvin)

        found = []
        for part, size, (ratio, gap), vbi, reference in zip(JUNCAP2_PARTS, sizes, scaling, built_in, references):
            if size == 0:
                found.append((0.0, 0.0, 0.0))
                continue
            grading = p[f"p{part}"]
            reference_width = SILICON_PERMITTIVITY / p[f"cjor{part}"] * (1.0 if part == "bot" else p[f"xjun{part}"])

            srh = tat = 0.0
            srh_density, tat_density = p[f"csrh{part}"], p[f"ctat{part}"]
            if srh_density != 0 or tat_density != 0:
                depletion_voltage = vbi - srh_bias
                step = 1.0 - math.sqrt(1.0 - two_psi / depletion_voltage)
                correction = 0.0
                if grading != 0.5:
                    correction = (step * step * math.log(step) / (1.0 - step) + step) * (1.0 - 2.0 * grading)
                srh_width = step + correction
                width = reference_width * (depletion_voltage / reference) ** grading
                generation = ratio * (half - 1.0) * width
                srh = srh_density * generation * srh_width
                if tat_density != 0:
                    tat = tat_density * generation * self.tunnelling(part, gap, grading, width, depletion_voltage,
                                                                     srh_width, thermal)

            bbt = 0.0
            if p[f"cbbt{part}"] != 0:
                drop = reference - bbt_bias
                field = drop / reference_width / (1.0 - grading) / (drop / reference) ** grading
                rise = self.kelvin(temperature_c) - reference_kelvin
                normal_field = max(p[f"fbbtr{part}"] * (1.0 + p[f"stfbbt{part}"] * rise), 0.0)
                bbt = p[f"cbbt{part}"] * bias_v * field * field * bounded_exp(-normal_field / field)

            found.append(tuple(self.fingers * size * term for term in (srh, tat, bbt)))
        return found

    def tunnelling(self, part, gap, grading, width, depletion_voltage, srh_width, thermal):
        """Trap-assisted current of one part over its SRH generation term, with the model's closed form of
        the integral over trap energy and its rational approximation of erfc."""
        barrier = max(0.5 * gap, thermal)
        a = barrier / thermal
        b = (math.sqrt(32.0 * self.parameters[f"mefftat{part}"] * ELECTRON_MASS * CHARGE * barrier ** 3)
             / (3.0 * HBAR) * width * (1.0 - grading) / depletion_voltage)
        ratio = 2.0 * a / (3.0 * b)
        peak = ratio * ratio / math.sqrt(ratio ** 4 + 1.0)
        root = math.sqrt(peak)
        gamma_width = (1.0 + b * peak * root) ** (-grading / (1.0 - grading))
        tat_width = srh_width * gamma_width / (srh_width + gamma_width)
        spread = math.sqrt(0.375 * b / root)
        exponent = a * ratio * root - a * peak + 0.5 * b * peak * root
        argument = (2.0 * ratio * root - peak - 1.0) * spread

        term = 1.0 / (1.0 + ERFC_P * abs(argument))
        tail = (ERFC_A * term + ERFC_B * term ** 2 + ERFC_C * term ** 3) * bounded_exp(exponent - argument ** 2)
        if argument <= 0:
            tail = 2.0 * bounded_exp(exponent) - tail
        return math.sqrt(math.pi) * 0.5 * a * tail / spread * tat_width


def smooth_minimum(value, ceiling, width):
    return 0.5 * (value + ceiling - math.sqrt((value - ceiling) ** 2 + 4.0 * width * width))


def bounded_exp(value):
    # PSP's exp with its lower limit, which stays positive far below exp's underflow
    limit = 230.25850929940458
    if value > -limit:
        return math.exp(value)
    excess = -limit - value
    return 1e-100 / (1.0 + excess * (1.0 + 0.5 * excess * (1.0 + excess / 3.0)))


JUNCAP2_PARTS = ("bot", "sti", "gat")
SILICON_PERMITTIVITY = 8.8541878176e-12 * 11.8
CHARGE, ELECTRON_MASS, HBAR = 1.6021918e-19, 9.1093826e-31, 1.05457168e-34
ERFC_A = 0.29214664
ERFC_P = math.sqrt(math.pi) * ERFC_A
ERFC_B = (6.0 - 5.0 * ERFC_A - ERFC_P ** -2) / 3.0
ERFC_C = 1.0 - ERFC_A - ERFC_B

JUNCAP2_REQUIRED = ("swjuncap", "trj", "imax", "xjunsti", "xjungat",
                    *(f"{name}{part}" for name in ("idsatr", "phig", "cjor", "vbir", "p", "csrh", "ctat", "mefftat",
                                                  "cbbt", "fbbtr", "stfbbt")
                      for part in JUNCAP2_PARTS))
JUNCAP2_DEFAULTS = {"swgeo": 1.0, "swjunexp": 0.0, "wot": 0.0, "wvaro": 0.0, "wvarl": 0.0, "wvarw": 0.0, "dta": 0.0}

# lower and upper clips the model puts on its parameters
JUNCAP2_CLIPS = {"trj": (-250.0, math.inf), "imax": (1e-12, math.inf), "cjorbot": (1e-12, math.inf),
                 "cjorsti": (1e-18, math.inf), "cjorgat": (1e-18, math.inf), "xjunsti": (1e-9, math.inf),
                 "xjungat": (1e-9, math.inf),
                 **{f"{name}{part}": limits for part in JUNCAP2_PARTS
                    for name, limits in (("vbir", (0.05, math.inf)), ("p", (0.05, 0.95)), ("idsatr", (0.0, math.inf)),
                                         ("csrh", (0.0, math.inf)), ("ctat", (0.0, math.inf)),
                                         ("mefftat", (1e-2, math.inf)), ("cbbt", (0.0, math.inf)))}}


def juncap2(found, model):
    p = {name: model.value(name) for name in JUNCAP2_REQUIRED}
    for name, default in JUNCAP2_DEFAULTS.items():
        p[name] = model.value(name, default) if model.has(name) else default
    for name, (low, high) in JUNCAP2_CLIPS.items():
        p[name] = min(max(p[name], low), high)
    switch, geometry = math.floor(min(max(p["swjuncap"], 0.0), 3.0) + 0.5), round(p["swgeo"])
    if switch not in (2, 3):
        raise JunctionError(f"{model.where}: {model.name} has swjuncap {switch}; only 2 and 3, which take "
                            f"as and ps, are modelled")
    if geometry not in (1, 2):
        raise JunctionError(f"{model.where}: {model.name} has swgeo {geometry}; only 1 and 2 are modelled")
    if p["swjunexp"] > 0.5:
        raise JunctionError(f"{model.where}: {model.name} has swjunexp {p['swjunexp']:g}; only the full "
                            f"JUNCAP2 model, swjunexp 0, is modelled")

    fingers = max(math.floor(max(found.fingers, 1.0) + 0.5), 1)
    width = max(found.width_m / fingers, 1e-9)
    length = max(found.length_m, 1e-9)
    if geometry == 2:
        offset = p["wvaro"] * (1.0 + p["wvarw"] * 1e-6 / width)
    else:
        offset = p["wvaro"] * (1.0 + p["wvarl"] * 1e-6 / length) * (1.0 + p["wvarw"] * 1e-6 / width)
    effective_width = max(width + offset - 2.0 * p["wot"], 1e-9)
    sidewall = found.perimeter_m / fingers - (effective_width if switch == 3 else 0.0)
    p.update(we=effective_width)
    temperature_offset = p["dta"] if found.temperature_offset is None else found.temperature_offset
    return Juncap2Junction(model.name, fingers, max(found.area_m2, 0.0), fingers * max(sidewall, 0.0),
                           fingers * effective_width, temperature_offset, p)


# entry points

def junction(kit, role, process, width_um, length_um, library=None):
    """The source junction of the kit's device for a role, in a process corner, with the width and length
    the sizing tool gives (in um). Area and perimeter follow Kit.instance_parameters, so a kit with a
    diffusion length gives as and ps itself and any other kit leaves them to its subcircuit. library
    replaces the kit's corner library file."""
    if isinstance(kit, str):
        kit = load(kit)
    kind = kit.device(role)
    for what, value, low, high in (("width", width_um, kind.min_width_um, kind.max_width_um),
                                   ("length", length_um, kind.min_length_um, kind.max_length_um)):
        if not low <= value <= high:
            raise JunctionError(f"{kit.name} {role} {what} {value} um is outside {low} to {high} um")
    if kit.simulation is None:
        raise JunctionError(f"{kit.name} names no model library")
    section_name = kit.simulation.section(process)
    if library is None:
        root = os.environ.get("PDK_ROOT", "")
        if not root:
            raise JunctionError("PDK_ROOT is not set")
        library = Path(root) / kit.simulation.library
    library = Path(library)
    if not library.is_file():
        raise JunctionError(f"{kit.name}: model library {library} not found")

    status = library.stat()
    read = read_library(str(library.resolve()), section_name, kind.model, (status.st_mtime_ns, status.st_size))
    where = f"{kit.name} {role} instance"
    _, pairs = assignments(kit.instance_parameters(width_um, length_um), where)
    given = {name: number(text, where) for name, (text, _) in pairs.items()}
    found = instance(read, kind.model, given, where)
    if found.area_m2 <= 0 and found.perimeter_m <= 0:
        raise JunctionError(f"{found.where}: as and ps are zero, so the source junction is left out")

    model = model_card(read, found)
    if model.kind.startswith("psp10") or round(model.level) == 103:
        return juncap2(found, model)
    if model.kind in ("nmos", "pmos") and round(model.level) in (14, 54):
        return bsim4(found, model)
    raise JunctionError(f"{model.where}: model {model.name} of type {model.kind} level {model.level:g} is not "
                        f"modelled")


def forward_current(kit, role, process, width_um, length_um, bias_v, temperature_c, library=None):
    """Forward current in A of the source-to-body junction of one device at bias_v (V_SG of a pfet whose
    well is tied to its gate) and temperature_c."""
    return junction(kit, role, process, width_um, length_um, library).current(bias_v, temperature_c)
