import argparse
import sys
from pathlib import Path

from .circuit import CircuitError
from .dtpair import Dtpair
from .kits import KitError, load
from .layout.placement import LayoutError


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
    arguments = parser.parse_args(argv)

    try:
        folder = build(arguments.kit, arguments.out, arguments.width, arguments.length, arguments.units)
    except (KitError, CircuitError, LayoutError) as error:
        print(f"necova: {error}", file=sys.stderr)
        return 2
    print(f"necova: wrote {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
