import csv
import math
import os
import re
import sys
from pathlib import Path

GM_LINE = re.compile(r"^\s*gm_nav\s*=(.*)$", re.IGNORECASE)


class PredictionError(Exception):
    pass


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PredictionError(f"{where}: '{text.strip()}' is not a number") from None
    if not math.isfinite(value):
        raise PredictionError(f"{where}: '{text.strip()}' is not a finite number")
    return value


def read_prediction(path, corner):
    """Predicted gm in nA/V for one corner of a design csv written by necova size."""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path}: no such file")
    with open(path, newline="") as stream:
        try:
            rows = list(csv.reader(stream))
        except (csv.Error, UnicodeDecodeError) as error:
            raise PredictionError(f"{path}: not a readable csv ({error})") from None

    if not rows:
        raise PredictionError(f"{path}: empty, no header row")
    header = [name.strip() for name in rows[0]]
    for name in ("corner", "gm_nav"):
        if header.count(name) != 1:
            raise PredictionError(f"{path}: the header holds {header.count(name)} '{name}' columns, not one")
    corner_column, gm_column = header.index("corner"), header.index("gm_nav")

    # check every row, not only the corner's, so a damaged file is refused as a whole
    predictions = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(header):
            raise PredictionError(f"{path}:{number}: {len(row)} fields where the header has {len(header)}")
        value = finite(row[gm_column], f"{path}:{number} gm_nav")
        if row[corner_column].strip() == corner:
            predictions.append(value)

    if len(predictions) != 1:
        raise PredictionError(f"{path}: corner {corner} appears {len(predictions)} times, not once")
    return predictions[0]


def read_simulation(path):
    """Simulated gm in nA/V from the gm bench's ngspice output."""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path}: no such file")

    values = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        found = GM_LINE.match(line)
        if found:
            values.append(finite(found.group(1), f"{path}:{number} gm_nav"))

    if not values:
        raise PredictionError(f"{path}: no gm_nav line")
    if len(set(values)) > 1:
        raise PredictionError(f"{path}: gm_nav printed with differing values {sorted(set(values))}")
    if values[0] <= 0:
        raise PredictionError(f"{path}: simulated gm_nav {values[0]} is not positive")
    return values[0]


def error_pct(predicted, simulated):
    return abs(predicted - simulated) / simulated * 100


def main(arguments):
    try:
        if len(arguments) != 1:
            raise PredictionError("usage: gm_prediction.py DESIGN_CSV")
        for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER"):
            if not os.environ.get(name):
                raise PredictionError(f"{name} is not set")
        corner = os.environ["SIGNOFF_CORNER"]
        simulated = read_simulation(Path(os.environ["SIGNOFF_DIR"]) / "run.log")
    except PredictionError as error:
        print(f"gm_prediction: {error}", file=sys.stderr)
        return 1

    # a missing or damaged prediction leaves out only its own figure, so the bench's gm, range and
    # bandwidth still count and signoff reports gm_pred_error_pct as not measured at this corner
    try:
        predicted = read_prediction(arguments[0], corner)
    except PredictionError as error:
        print(f"gm_prediction: no prediction, so no gm_pred_error_pct: {error}", file=sys.stderr)
        return 0

    print(f"gm_pred_error_pct = {error_pct(predicted, simulated):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
