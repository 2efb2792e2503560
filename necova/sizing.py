import csv
import io
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature_c: float
    vdd: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    corners: tuple = ()


def read_toml(path, what, error=None):
    """A TOML file as a dict; a missing or garbled file raises error (SizingError by default)."""
    error = error or SizingError
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{what} {path} not found") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: {problem}") from None


def read_limits(path):
    """Corners and binding rows of a locked limits file."""
    path = Path(path)
    data = read_toml(path, "limits file")

    corners = []
    for index, entry in enumerate(data.get("corner", []), 1):
        try:
            corners.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"]),
                                  float(entry["vdd"])))
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"{path}: corner {index} is incomplete or garbled ({error})") from None
    if not corners:
        raise SizingError(f"{path} names no corner")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise SizingError(f"{path}: a corner name is used twice")

    rows = {}
    for entry in data.get("spec", []):
        if entry.get("stretch"):
            continue
        if "name" not in entry or "figure" not in entry:
            raise SizingError(f"{path}: a spec row without name or figure")
        unknown = [name for name in entry.get("corners", []) if name not in names]
        if unknown:
            raise SizingError(f"{path}: row {entry['name']} names unknown corners {', '.join(unknown)}")
        rows[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                                  tuple(entry.get("corners", [])))
    return tuple(corners), rows


@dataclass(frozen=True)
class Check:
    """One predicted figure against its limit. margin is positive where the limit is met, in the unit of the
    figure."""

    constraint: str
    corner: str
    value: float
    minimum: float = None
    maximum: float = None
    device: str = ""
    note: str = ""

    @property
    def margin(self):
        if not math.isfinite(self.value):
            return -math.inf
        found = [math.inf]
        if self.minimum is not None:
            found.append(self.value - self.minimum)
        if self.maximum is not None:
            found.append(self.maximum - self.value)
        return min(found)

    @property
    def met(self):
        return self.margin >= 0

    def describe(self):
        bounds = []
        if self.minimum is not None:
            bounds.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            bounds.append(f"at most {self.maximum:g}")
        where = f" ({self.device})" if self.device else ""
        note = f", {self.note}" if self.note else ""
        return (f"{self.constraint}{where} at {self.corner}: {self.value:.4g} against "
                f"{' and '.join(bounds)}{note}")


@dataclass
class Ledger:
    checks: list = field(default_factory=list)

    def add(self, constraint, corner, value, minimum=None, maximum=None, device="", note=""):
        check = Check(constraint, corner, float(value), minimum, maximum, device, note)
        self.checks.append(check)
        return check

    def failures(self):
        return [check for check in self.checks if not check.met]

    def worst(self):
        """The check with the least margin of each constraint, relative to its limit."""
        found = {}
        for check in self.checks:
            scale = max(abs(bound) for bound in (check.minimum, check.maximum, 1e-30) if bound is not None)
            relative = check.margin / scale
            if check.constraint not in found or relative < found[check.constraint][0]:
                found[check.constraint] = (relative, check)
        return [check for _, check in found.values()]


def format_table(header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip()]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines)


def write_csv(path, header, rows):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(header)
    writer.writerows(rows)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(buffer.getvalue())
