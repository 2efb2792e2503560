import argparse
import sys
from pathlib import Path

from .circuit import CircuitError
from .dtpair import Dtpair
from .gmid import PROCESSES, Table, TableError, build_tables, summary
from .kits import KitError, load
from .layout.placement import LayoutError
from .spice import NgspiceError


def build(kit_name, folder, width_um=5.0, length_um=2.0, units=2):
    """Write the netlist, GDS and LEF of dtpair. Nothing is written unless every view can be made."""
    kit = load(kit_name)
    design = Dtpair(width_um, length_um, units)
    netlist = f"* dtpair, written by necova build {kit_name}\n" + design.circuit().spice(kit)
    placement = design.placement(kit)
    abstract = placement.lef(kit)

    folder = Path(folder) / kit_name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{design.name}.spice").write_text(netlist)
    placement.gds(kit, folder / f"{design.name}.gds")
    (folder / f"{design.name}.lef").write_text(abstract)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="necova")
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("build", help="write the netlist, GDS and LEF of every cell of a kit")
    making.add_argument("kit")
    making.add_argument("--out", default="build")
    making.add_argument("--width", type=float, default=5.0, help="unit width in um")
    making.add_argument("--length", type=float, default=2.0, help="unit length in um")
    making.add_argument("--units", type=int, default=2, help="units on each side of the pair")
    tables = commands.add_parser("tables", help="sweep every device of a kit at every corner into gm/ID tables")
    tables.add_argument("kit")
    tables.add_argument("--out", default="build")
    tables.add_argument("--summary", action="store_true",
                        help="print V_GS at 5 nA for W/L = 1 from the tables already built, and run nothing")
    tables.add_argument("--corners", default=",".join(PROCESSES), help="process corners, comma separated")
    tables.add_argument("--jobs", type=int, default=0, help="corners run at once (default: the free cores)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "tables":
            return tables_command(arguments)
        folder = build(arguments.kit, arguments.out, arguments.width, arguments.length, arguments.units)
    except (KitError, CircuitError, LayoutError, TableError, NgspiceError) as error:
        print(f"necova: {error}", file=sys.stderr)
        return 2
    print(f"necova: wrote {folder}")
    return 0


def tables_command(arguments):
    kit = load(arguments.kit)
    if arguments.summary:
        print(summary(kit, Table(kit, Path(arguments.out) / "gmid")))
        return 0
    processes = tuple(word for word in arguments.corners.split(",") if word)
    for process in processes:
        kit.simulation.section(process)
    if arguments.jobs < 0:
        raise TableError(f"--jobs must be at least 1, not {arguments.jobs}")
    for path in build_tables(kit, arguments.out, processes, arguments.jobs or None):
        print(f"necova: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
