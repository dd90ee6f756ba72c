import argparse
import sys
from pathlib import Path

import klayout.db as db

from .kit import Kit, KitError

# metal layer and the prefix of its wide-line rules in the kit's rule table
METALS = [("Metal1", "M1"), ("Metal2", "Mn"), ("Metal3", "Mn"), ("Metal4", "Mn"), ("Metal5", "Mn")]
KINDS = ("e", "f")
SHOWN = 3


class WideMetalError(Exception):
    pass


def rules(kit):
    """(rule name, layer, space, width, parallel run) of every wide-line space rule, in nm."""
    found = []
    for layer, prefix in METALS:
        for kind in KINDS:
            key = f"{prefix}_{kind}"
            name = f"{layer.replace('Metal', 'M')}.{kind}"
            found.append((name, kit.layer(f"{layer}.drawing"), kit.rule(key), kit.rule(f"{key}_w"),
                          kit.rule(f"{key}_cr")))
    return found


def read_cell(path):
    """The layout of path and its cell named as the file, which must hold shapes."""
    path = Path(path)
    if not path.is_file():
        raise WideMetalError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WideMetalError(f"{path} does not read as a layout: {error}") from None
    name = path.stem
    if not layout.has_cell(name):
        raise WideMetalError(f"{path} holds no cell {name}")
    cell = layout.cell(name)
    if cell.bbox().empty():
        raise WideMetalError(f"{path}: cell {name} holds no shapes")
    return layout, cell


def violations(layout, cell, found_rules):
    """{rule: [centre of each pair in um]} of the pairs closer than the rule's space.

    A line is wide where a square of the rule's width fits inside the metal, as the kit's deck opens
    it. The pairs are taken unshielded, because the kit's deck, whose separation check is shielded,
    reports none where the two lines are one polygon, as a guard ring joined to a rail at its ends is.
    """
    scale = layout.dbu * 1000
    found = {}
    for name, (number, datatype), space, width, run in found_rules:
        metal = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
        half = round(width / 2 / scale)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, round(space / scale), False, db.Metrics.Euclidian, None,
                                       round(run / scale) + 1, None, False)
        centres = sorted((pair.bbox().center().x * layout.dbu, pair.bbox().center().y * layout.dbu)
                         for pair in pairs.each())
        if centres:
            found[name] = centres
    return found


def report(cell, name, centres):
    places = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in centres[:SHOWN])
    more = f" and {len(centres) - SHOWN} more" if len(centres) > SHOWN else ""
    return f"{cell}/{name}: {len(centres)} at {places}{more}"


def check(paths, kit=None):
    """The lines to print for every layout and whether every one is clean."""
    if not paths:
        raise WideMetalError("no layout given")
    kit = kit or Kit()
    found_rules = rules(kit)
    lines, clean = [], True
    for path in paths:
        layout, cell = read_cell(path)
        found = violations(layout, cell, found_rules)
        for name in sorted(found):
            lines.append(report(cell.name, name, found[name]))
        clean = clean and not found
    names = ", ".join(name for name, *_ in found_rules)
    lines.append(f"wide metal: {len(paths)} layouts against {names}: "
                 + ("clean" if clean else "FAILED"))
    return lines, clean


def main(arguments):
    parser = argparse.ArgumentParser(description="the kit's space rules beside wide metal lines, unshielded")
    parser.add_argument("layouts", nargs="*", type=Path)
    options = parser.parse_args(arguments)
    try:
        lines, clean = check(options.layouts)
    except (WideMetalError, KitError) as error:
        print(f"wide metal: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
