import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

from .spice import run_ngspice

PARAMETERS = ("gm1", "gm2", "c1", "c2")
LIMIT = 0.01
STEP = 0.01
POINTS_PER_DECADE = 1000
DECADES_AROUND = 3
FIGURES = {"pole_frequency": "necova_pole_frequency", "quality_factor": "necova_quality_factor"}


class FilterError(ValueError):
    pass


@dataclass(frozen=True)
class Response:
    pole_frequency: float
    quality_factor: float


@dataclass(frozen=True)
class Sensitivity:
    pole_frequency: float
    quality_factor: float


def checked(name, value):
    if value is None:
        raise FilterError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise FilterError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise FilterError(f"{name} is not finite: {value}")
    if value <= 0:
        raise FilterError(f"{name} must be positive, got {value:g}")
    return value


def parameters(gm1, gm2, c1, c2):
    return {name: checked(name, value) for name, value in zip(PARAMETERS, (gm1, gm2, c1, c2))}


def pole_frequency(gm1, gm2, c1, c2):
    """Pole frequency in rad/s from the transconductances (S) and capacitors (F)."""
    values = parameters(gm1, gm2, c1, c2)
    return math.sqrt(values["gm1"] * values["gm2"] / (values["c1"] * values["c2"]))


def quality_factor(gm1, gm2, c1, c2):
    values = parameters(gm1, gm2, c1, c2)
    return math.sqrt(values["gm1"] * values["c2"] / (values["gm2"] * values["c1"]))


def deck(gm1, gm2, c1, c2):
    """Biquad of two ideal VDBAs (a G element into z, an E buffer from z to w) and two capacitors. V1 drives
    the low-pass output w2 and V2 is held at zero. The pole frequency is read where the phase of w2 crosses
    -90 degrees and Q as the gain there, because a second-order low-pass with unity DC gain has exactly that
    phase and a gain of exactly Q at its pole frequency."""
    values = parameters(gm1, gm2, c1, c2)
    hertz = pole_frequency(**values) / (2 * math.pi)
    start = 10.0 ** (math.floor(math.log10(hertz)) - DECADES_AROUND)
    stop = 10.0 ** (math.ceil(math.log10(hertz)) + DECADES_AROUND)
    lines = [f"VDBA biquad of ideal elements, gm1={values['gm1']:.9g} gm2={values['gm2']:.9g} "
             f"C1={values['c1']:.9g} C2={values['c2']:.9g}",
             "v1 in1 0 dc 0 ac 1",
             "v2 in2 0 dc 0",
             "* vdba1: p=in1 n=w2 z=z1 w=w1",
             f"g1 0 z1 in1 w2 {values['gm1']:.12g}",
             "e1 w1 0 z1 0 1",
             f"c1 z1 0 {values['c1']:.12g}",
             "* vdba2: p=w1 n=w2 z=z2 w=w2",
             f"g2 0 z2 w1 w2 {values['gm2']:.12g}",
             "e2 w2 0 z2 0 1",
             f"c2 z2 in2 {values['c2']:.12g}",
             ".control",
             "set numdgt=15",
             f"ac dec {POINTS_PER_DECADE} {start:.6g} {stop:.6g}",
             "let phase = cph(v(w2))",
             f"meas ac crossing when phase={-math.pi / 2:.15g}",
             "meas ac gain find vm(w2) at=$&crossing",
             f"let {FIGURES['pole_frequency']} = 2*pi*crossing",
             f"let {FIGURES['quality_factor']} = gain",
             f"print {FIGURES['pole_frequency']}",
             f"print {FIGURES['quality_factor']}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def figure(text, vector, source):
    found = re.findall(rf"^\s*{vector}\s*=(.*)$", text, re.MULTILINE)
    if not found:
        raise FilterError(f"{source}: ngspice printed no {vector}")
    if len(found) > 1:
        raise FilterError(f"{source}: ngspice printed {vector} {len(found)} times")
    try:
        value = float(found[0].strip())
    except ValueError:
        raise FilterError(f"{source}: {vector} is not a number: '{found[0].strip()}'") from None
    if not math.isfinite(value) or value <= 0:
        raise FilterError(f"{source}: {vector} must be a positive finite number, got {value}")
    return value


def parse(text, source="ngspice output"):
    return Response(**{name: figure(text, vector, source) for name, vector in FIGURES.items()})


def simulate(gm1, gm2, c1, c2, folder):
    """Pole frequency (rad/s) and Q read from the ngspice response, run in the given folder."""
    text = run_ngspice(None, deck(gm1, gm2, c1, c2), folder, "biquad.sp")
    return parse(text, Path(folder) / "biquad.out")


def sensitivities(gm1, gm2, c1, c2, folder, step=STEP):
    """Central differences of the logarithms, each parameter moved by +step and -step in its own run."""
    values = parameters(gm1, gm2, c1, c2)
    step = checked("step", step)
    if step >= 1:
        raise FilterError(f"step must be below 1, got {step:g}")

    span = math.log(1 + step) - math.log(1 - step)
    found = {}
    for name in PARAMETERS:
        responses = []
        for direction, factor in (("up", 1 + step), ("down", 1 - step)):
            moved = dict(values, **{name: values[name] * factor})
            responses.append(simulate(**moved, folder=Path(folder) / f"{name}_{direction}"))
        up, down = responses
        found[name] = Sensitivity(
            pole_frequency=(math.log(up.pole_frequency) - math.log(down.pole_frequency)) / span,
            quality_factor=(math.log(up.quality_factor) - math.log(down.quality_factor)) / span)
    return found


def relative_error(measured, expected):
    measured = checked("measured", measured)
    expected = checked("expected", expected)
    return (measured - expected) / expected


def within(measured, expected, limit=LIMIT):
    return abs(relative_error(measured, expected)) <= limit
