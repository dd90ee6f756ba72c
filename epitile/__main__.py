import argparse
import sys
from pathlib import Path

from .describe import DescriptionError, build, load
from .gds import write_gds
from .kit import Kit, KitError
from .netlist import netlist
from .placement import PlacementError


def build_cells(paths, out, kit_name):
    """Every cell of every description is built before the first file is written, so a refused cell leaves nothing."""
    kit = Kit(kit_name)
    placements = {}
    for path in paths:
        for cell in load(path, kit):
            placement = build(cell, kit)
            if placement.name in placements:
                raise DescriptionError(f"cell {placement.name} is described twice")
            placements[placement.name] = placement
    texts = {name: netlist(placement) for name, placement in placements.items()}
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    for name, placement in placements.items():
        spice = out / "spice" / f"{name}.spice"
        gds = out / "gds" / f"{name}.gds"
        partial = gds.with_name(f".{name}.gds.partial")
        write_gds(placement, partial, kit)
        partial.replace(gds)
        partial = spice.with_name(f".{name}.spice.partial")
        partial.write_text(texts[name])
        partial.replace(spice)
        print(f"{name}: {len(list(placement.flat_devices()))} devices, {gds}, {spice}")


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
