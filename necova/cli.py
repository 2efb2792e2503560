import argparse
import os
import sys
from dataclasses import replace
from pathlib import Path

from .circuit import CircuitError
from .datasheet import DatasheetError, differences, write as write_datasheet
from .dtpair import Dtpair
from .gmid import PROCESSES, Table, TableError, build_tables, summary
from .ihp import CELLS as IHP_CELLS, IhpError, check as check_ihp
from .kits import KitError, load
from .layout.placement import LayoutError
from .buffer import BufferError
from .predict import PredictionError
from .sizing import SizingError, write_csv
from .spice import NgspiceError
from .vdba import DesignError, read_record
from .vdba_layout import vdba_placement
from .vdba_sizing import csv_rows, explain, predict, report, size, starting_design
from .wells import CELLS, WellsError, check as check_wells


def writable(folder):
    """The folder, made if needed; an error that names it where it cannot be written."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        probe = folder / ".necova-write-test"
        probe.write_text("")
        probe.unlink()
    except OSError as error:
        raise OutputError(f"cannot write to {folder}: {error.strerror or error}") from None
    return folder


class OutputError(ValueError):
    pass


def build(kit_name, folder, width_um=5.0, length_um=2.0, units=2, record=None):
    """Write the netlist, GDS and LEF of dtpair, and the GDS and LEF of the whole VDBA from its design record.
    Nothing is written unless every view can be made."""
    kit = load(kit_name)
    design = Dtpair(width_um, length_um, units)
    netlist = f"* dtpair, written by necova build {kit_name}\n" + design.circuit().spice(kit)
    placement = design.placement(kit)
    abstract = placement.lef(kit)

    block = vdba_placement(kit, read_record(record_path(kit, record)))
    block_abstract = block.lef(kit)

    folder = writable(Path(folder) / kit_name)
    (folder / f"{design.name}.spice").write_text(netlist)
    placement.gds(kit, folder / f"{design.name}.gds")
    (folder / f"{design.name}.lef").write_text(abstract)
    block.gds(kit, folder / f"{block.name}.gds")
    (folder / f"{block.name}.lef").write_text(block_abstract)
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
    making.add_argument("--record", help="the VDBA's design record (default designs/vdba_KIT.toml)")
    tables = commands.add_parser("tables", help="sweep every device of a kit at every corner into gm/ID tables")
    tables.add_argument("kit")
    tables.add_argument("--out", default="build")
    tables.add_argument("--summary", action="store_true",
                        help="print V_GS at 5 nA for W/L = 1 from the tables already built, and run nothing")
    tables.add_argument("--corners", default=",".join(PROCESSES), help="process corners, comma separated")
    tables.add_argument("--jobs", type=int, default=0, help="corners run at once (default: the free cores)")
    sizing = commands.add_parser("size", help="size the VDBA from the locked limits and the tables, and predict "
                                              "every row at every corner")
    sizing.add_argument("kit")
    sizing.add_argument("--out", default="build", help="build folder: tables are read from OUT/gmid, the record "
                                                       "and report go to OUT/designs")
    sizing.add_argument("--limits", help="limits file (default signoff/vdba_KIT.limits.toml)")
    sizing.add_argument("--jobs", type=int, default=0, help="worker processes (default: every core)")
    netlisting = commands.add_parser("netlist", help="write the VDBA netlist of a kit from its design record")
    netlisting.add_argument("kit")
    netlisting.add_argument("--record", help="design record (default designs/vdba_KIT.toml)")
    netlisting.add_argument("--out", default="build", help="the netlist goes to OUT/KIT/vdba.spice")
    predicting = commands.add_parser("predict", help="predict every row of a design record at every corner, and "
                                                     "write nothing but the ngspice runs")
    predicting.add_argument("kit")
    predicting.add_argument("record", help="design record, such as designs/vdba_KIT.toml")
    predicting.add_argument("--out", default="build", help="build folder: tables are read from OUT/gmid")
    predicting.add_argument("--limits", help="limits file (default signoff/vdba_KIT.limits.toml)")
    predicting.add_argument("--jobs", type=int, default=0, help="worker processes (default: every core)")
    predicting.add_argument("--between-grid-sizes", action="store_true",
                            help="interpolate sizes that lie between the tables' grid sizes, which the kit "
                                 "otherwise refuses because I_D there can be far from ngspice's")
    predicting.add_argument("--corner", action="append", help="predict only this corner, again for more")
    sheet = commands.add_parser("datasheet", help="write doc/vdba_KIT.md from the kit's last signoff run and the "
                                                  "sizing tool's report")
    sheet.add_argument("kit")
    sheet.add_argument("--run", help="signoff's run folder (default build/signoff/vdba_KIT)")
    sheet.add_argument("--prediction", help="the sizing report (default build/designs/vdba_KIT.csv)")
    sheet.add_argument("--out", default="doc", help="folder for the datasheet and its layout picture")
    sheet.add_argument("--check", action="store_true",
                       help="write into build/doc instead, and fail where a printed figure differs from doc/")
    checking = commands.add_parser("check", help="the project's own layout checks")
    checks = checking.add_subparsers(dest="check", required=True)
    wells = checks.add_parser("wells", help="check that every n-well island holds units of one device and every "
                                            "input pair unit an island to itself, that DTMOS wells are tapped to "
                                            "their gates and that the substrate ring is closed")
    wells.add_argument("kit")
    wells.add_argument("--cell", action="append", help=f"cell to check, again for more (default {', '.join(CELLS)})")
    wells.add_argument("--out", default="build", help="build folder: cells are read from OUT/KIT")
    ihp = checks.add_parser("ihp", help="measure LU.b and the wide-metal spacing rules of SG13G2, searching each "
                                        "space beside wide metal up to twice the rule's value")
    ihp.add_argument("--cell", action="append",
                     help=f"cell to check, again for more (default {', '.join(IHP_CELLS)})")
    ihp.add_argument("--out", default="build", help="build folder: cells are read from OUT/sg13g2")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "tables":
            return tables_command(arguments)
        if arguments.command == "size":
            return size_command(arguments)
        if arguments.command == "predict":
            return predict_command(arguments)
        if arguments.command == "netlist":
            return netlist_command(arguments)
        if arguments.command == "datasheet":
            return datasheet_command(arguments)
        if arguments.command == "check":
            return ihp_command(arguments) if arguments.check == "ihp" else wells_command(arguments)
        folder = build(arguments.kit, arguments.out, arguments.width, arguments.length, arguments.units,
                       arguments.record)
    except (KitError, CircuitError, LayoutError, TableError, NgspiceError, OutputError, SizingError, DesignError,
            PredictionError, BufferError, WellsError, IhpError, DatasheetError) as error:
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


def sizing_inputs(arguments):
    """Kit, limits file and tables for size and predict, each refused with its cause before any run."""
    kit = load(arguments.kit)
    if arguments.jobs < 0:
        raise SizingError(f"--jobs must be at least 1, not {arguments.jobs}")
    limits = Path(arguments.limits or f"signoff/vdba_{kit.name}.limits.toml")
    if not limits.is_file():
        raise SizingError(f"limits file {limits} not found")
    out = Path(arguments.out)
    if out.exists() and not out.is_dir():
        raise OutputError(f"cannot write to {out}: it is not a folder")
    table = Table(kit, out / "gmid")
    for process in PROCESSES:
        table.corner(process)
    return kit, limits, table


def print_failures(failures, results):
    for check in failures:
        print(f"necova: {explain(check, results)}", file=sys.stderr)


def size_command(arguments):
    kit, limits, table = sizing_inputs(arguments)
    if not kit.vdba_start:
        raise SizingError(f"{kit.name} gives no starting design for the VDBA")
    folder = writable(Path(arguments.out) / "designs")
    start = starting_design(kit)
    record = folder / f"vdba_{kit.name}.toml"
    if record.exists():
        record.unlink()

    design, corners, ledger, results = size(kit, table, limits, start, Path(arguments.out) / "runs" / "size" / kit.name,
                                            report=print, jobs=arguments.jobs or None)
    text = report(corners, ledger, results)
    print(text, end="")
    (folder / f"vdba_{kit.name}.txt").write_text(text)
    write_csv(folder / f"vdba_{kit.name}.csv", *csv_rows(corners, results))
    failures = ledger.failures()
    if failures:
        print_failures(failures, results)
        print(f"necova: {len(failures)} constraints fail, so no design record is written", file=sys.stderr)
        return 3
    header = (f"# written by necova size {kit.name} (necova/vdba_sizing.py) from {limits} and the gm/ID tables; "
              f"regenerate, never edit")
    record.write_text(design.record(header))
    print(f"necova: wrote {record}")
    return 0


def record_path(kit, record=None):
    """The VDBA's committed design record, or the one given."""
    record = Path(record or f"designs/vdba_{kit.name}.toml")
    if not record.is_file():
        raise DesignError(f"design record {record} not found; run 'necova size {kit.name}' and 'make views'")
    return record


def netlist_command(arguments):
    kit = load(arguments.kit)
    record = record_path(kit, arguments.record)
    text = read_record(record).netlist(kit, record)
    path = writable(Path(arguments.out) / kit.name) / "vdba.spice"
    path.write_text(text)
    print(f"necova: wrote {path}")
    return 0


def datasheet_command(arguments):
    kit = load(arguments.kit)
    name = f"vdba_{kit.name}"
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DatasheetError("PDK_ROOT is not set")
    out = Path("build/doc") if arguments.check else Path(arguments.out)
    path = write_datasheet(kit.name, Path.cwd(), arguments.run or f"build/signoff/{name}",
                           arguments.prediction or f"build/designs/{name}.csv", writable(out),
                           Path(pdk_root) / kit.layer_properties)
    print(f"necova: wrote {path}")
    if not arguments.check:
        return 0

    committed = Path(arguments.out) / path.name
    if not committed.is_file():
        raise DatasheetError(f"{committed} not found; write it with 'necova datasheet {kit.name}'")
    found = differences(committed.read_text(), path.read_text())
    for line in found:
        print(f"necova: {committed} differs:\n{line}", file=sys.stderr)
    if found:
        return 1
    print(f"necova: {committed} holds the figures of this run")
    return 0


def predict_command(arguments):
    kit, limits, table = sizing_inputs(arguments)
    if arguments.between_grid_sizes and kit.grid_sizes_only:
        kit = replace(kit, grid_sizes_only=False)
        table = Table(kit, Path(arguments.out) / "gmid")
        print(f"necova: sizes between the {kit.name} grid sizes are interpolated, and their I_D can be far from "
              "ngspice's", file=sys.stderr)
    design = read_record(arguments.record)
    folder = writable(Path(arguments.out) / "runs" / "predict" / kit.name)
    corners, ledger, results = predict(kit, design, table, limits, folder, arguments.jobs or None,
                                       only=set(arguments.corner) if arguments.corner else None)
    print(report(corners, ledger, results), end="")
    failures = ledger.failures()
    if failures:
        print_failures(failures, results)
        print(f"necova: {len(failures)} constraints fail for {arguments.record}", file=sys.stderr)
        return 3
    return 0


def wells_command(arguments):
    return reported(check_wells(load(arguments.kit), arguments.out, arguments.cell or CELLS))


def ihp_command(arguments):
    return reported(check_ihp(arguments.out, arguments.cell or IHP_CELLS))


def reported(results):
    """Every finding of an own layout check on stderr and status 1, or each cell's summary and status 0."""
    findings = [finding for result in results for finding in result.findings]
    for finding in findings:
        print(f"necova: {finding}", file=sys.stderr)
    if findings:
        return 1
    for result in results:
        print(f"necova: {result.summary()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
