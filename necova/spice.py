import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

FAILURE = re.compile(r"^\s*(error|fatal)|could not find|singular matrix|timestep too small|no convergence|"
                     r"aborted|iteration limit|unknown (subckt|model|parameter)", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


def read_raw(path):
    """Vectors of an ngspice binary raw file with real data, by lower-case name. Branch currents are named
    i(SOURCE), as in a control script."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"no raw file {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise NgspiceError(f"{path}: no binary section, the file is truncated or not a binary raw file")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()

    fields, names, in_variables = {}, [], False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NgspiceError(f"{path}: the header gives no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise NgspiceError(f"{path}: complex data is not read here")
    if len(names) != count:
        raise NgspiceError(f"{path}: the header lists {len(names)} variables, not {count}")

    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != count * points:
        raise NgspiceError(f"{path}: {data.size} values where {count} variables at {points} points need "
                           f"{count * points}, the file is truncated")
    data = data.reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        vectors[re.sub(r"^(.*)#branch$", r"i(\1)", name)] = data[:, index].copy()
    return vectors


def run_ngspice(kit, text, folder, name="deck.sp", init=()):
    """Run one deck in its own folder with one thread and the folder as HOME, so no user start-up file is
    read. The folder's .spiceinit is the kit's, if it has one, followed by the init lines (a seed, say).
    kit may be None for a deck of ideal elements. Returns ngspice's output; a failed run raises NgspiceError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on the path")
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder.resolve()))
    start = []
    if kit is not None:
        pdk_root = os.environ.get("PDK_ROOT", "")
        if not pdk_root:
            raise NgspiceError("PDK_ROOT is not set")
        environment["PDK"] = kit.pdk
        if kit.simulation.spiceinit:
            start.append((Path(pdk_root) / kit.simulation.spiceinit).read_text())
    start += [f"{line}\n" for line in init]
    spiceinit = folder / ".spiceinit"
    if start:
        spiceinit.write_text("".join(start))
    elif spiceinit.exists():
        spiceinit.unlink()

    log = folder / f"{Path(name).stem}.out"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise NgspiceError(f"{folder / name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if FAILURE.search(line):
            raise NgspiceError(f"{folder / name}: ngspice said '{line.strip()}', see {log}")
    return text
