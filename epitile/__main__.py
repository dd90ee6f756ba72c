import argparse
import sys
from pathlib import Path

from .describe import DescriptionError, build, load
from .gds import write_gds
from .kit import Kit, KitError
from .netlist import netlist
from .placement import PlacementError


def build_cells(paths, out, kit_name):
    kit = Kit(kit_name)
    for path in paths:
        placement = build(load(path), kit)
        spice = out / "spice" / f"{placement.name}.spice"
        gds = out / "gds" / f"{placement.name}.gds"
        spice.parent.mkdir(parents=True, exist_ok=True)
        gds.parent.mkdir(parents=True, exist_ok=True)
        text = netlist(placement)
        write_gds(placement, gds, kit)
        spice.write_text(text)
        print(f"{placement.name}: {len(placement.devices)} devices, {gds}, {spice}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="epitile")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="netlist and GDS of leaf cells")
    make.add_argument("cells", nargs="*", type=Path, help="description files (default: cells/*.py)")
    make.add_argument("--out", type=Path, default=Path("build"))
    make.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)
    paths = args.cells or sorted(Path("cells").glob("*.py"))
    if not paths:
        print("epitile: no cell descriptions found", file=sys.stderr)
        return 2
    try:
        build_cells(paths, args.out, args.kit)
    except (DescriptionError, KitError, PlacementError) as error:
        print(f"epitile: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
