import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .kit import Kit
from .placement import Box, Child, Placement
from .primitives import draw_ring
from .rows import Drawer

PLAN_KEYS = {"cell", "ports", "pitch", "rows", "columns", "mirror", "dummy", "dummy_edges", "guard_ring",
             "row", "instance"}
MIRRORS = ("none", "columns", "rows", "both")
EDGES = ("north", "south", "east", "west")
RINGS = ("ptap", "ntap", "none")


class PlanError(Exception):
    pass


@dataclass
class Instance:
    name: str
    kind: str
    nets: dict = field(default_factory=dict)


@dataclass
class Plan:
    cell: str
    ports: list
    pitch: tuple
    rows: list
    instances: dict
    mirror: str = "none"
    dummy: str = None
    dummy_edges: tuple = ()
    guard_ring: str = "none"
    source: str = "plan"
    bare: tuple = ()


def whole(value, what, least=1):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise PlanError(f"{what} must be a whole number of at least {least}, not {value!r}")
    return value


def read_plan(path, kit=None):
    """A tile plan from its TOML file, checked for consistency before anything is placed."""
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"tile plan {path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"tile plan {path} does not parse: {error}") from error
    return plan_from_table(table, str(path), kit)


def plan_from_table(table, source="plan", kit=None):
    kit = kit or Kit()
    extra = set(table) - PLAN_KEYS
    if extra:
        raise PlanError(f"{source}: unknown keys {sorted(extra)}")
    for key in ("cell", "ports", "pitch", "rows", "columns", "row", "instance"):
        if key not in table:
            raise PlanError(f"{source}: no '{key}'")
    cell = table["cell"]
    if not isinstance(cell, str) or not cell:
        raise PlanError(f"{source}: cell must be a name")
    ports = table["ports"]
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) for port in ports):
        raise PlanError(f"{source}: ports must be a list of net names")

    # pitch in um, onto the kit's grid
    pitch = table["pitch"]
    if not isinstance(pitch, list) or len(pitch) != 2:
        raise PlanError(f"{source}: pitch must be [x, y] in um")
    steps = []
    for axis, value in zip("xy", pitch):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise PlanError(f"{source}: pitch {axis} must be a positive number of um, not {value!r}")
        nm = round(value * 1000)
        if abs(nm - value * 1000) > 1e-6 or nm % kit.grid:
            raise PlanError(f"{source}: pitch {axis} = {value} um is off the kit's {kit.grid} nm grid")
        steps.append(nm)

    # rows of instance names, left to right, bottom row first
    count = whole(table["rows"], f"{source}: rows")
    columns = whole(table["columns"], f"{source}: columns")
    rows = table["row"]
    if not isinstance(rows, list) or not all(isinstance(row, dict) and "tiles" in row and set(row) <= {"tiles", "ends"}
                                             for row in rows):
        raise PlanError(f"{source}: every [[row]] holds tiles, and may hold ends")
    if not all(isinstance(row.get("ends", True), bool) for row in rows):
        raise PlanError(f"{source}: a row's ends must be true or false")
    if len(rows) != count:
        raise PlanError(f"{source}: rows = {count}, but {len(rows)} [[row]] tables are given")
    names = []
    for number, row in enumerate(rows):
        tiles = row["tiles"]
        if not isinstance(tiles, list) or not all(isinstance(name, str) for name in tiles):
            raise PlanError(f"{source}: row {number} tiles must be a list of instance names")
        # a row without end tiles takes its own count and may be narrower or wider than the others
        if row.get("ends", True) and len(tiles) != columns:
            raise PlanError(f"{source}: row {number} has {len(tiles)} tiles, but columns = {columns}")
        names += tiles
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise PlanError(f"{source}: instances {twice} are placed more than once")

    instances = {}
    given = table["instance"]
    if not isinstance(given, dict):
        raise PlanError(f"{source}: [instance.NAME] tables are needed")
    for name, spec in given.items():
        if not isinstance(spec, dict) or "kind" not in spec or set(spec) - {"kind", "nets"}:
            raise PlanError(f"{source}: instance {name} needs a kind and may have nets, nothing else")
        nets = spec.get("nets", {})
        if not isinstance(nets, dict) or not all(isinstance(net, str) for net in nets.values()):
            raise PlanError(f"{source}: instance {name} nets must map tile ports to net names")
        instances[name] = Instance(name, spec["kind"], dict(nets))
    unplaced = sorted(set(instances) - set(names))
    undefined = sorted(set(names) - set(instances))
    if unplaced or undefined:
        raise PlanError(f"{source}: instances defined but not placed {unplaced}, placed but not defined {undefined}")

    mirror = table.get("mirror", "none")
    if mirror not in MIRRORS:
        raise PlanError(f"{source}: mirror must be one of {MIRRORS}, not {mirror!r}")
    edges = table.get("dummy_edges", [])
    if not isinstance(edges, list) or any(edge not in EDGES for edge in edges) or len(set(edges)) != len(edges):
        raise PlanError(f"{source}: dummy_edges must name each of {EDGES} at most once")
    dummy = table.get("dummy")
    if edges and not isinstance(dummy, str):
        raise PlanError(f"{source}: dummy_edges {edges} need a dummy tile kind")
    ring = table.get("guard_ring", "none")
    if ring not in RINGS:
        raise PlanError(f"{source}: guard_ring must be one of {RINGS}, not {ring!r}")
    grid = [row["tiles"] for row in rows]
    bare = tuple(number for number, row in enumerate(rows) if not row.get("ends", True))
    if edges and set(edges) & {"north", "south"} and bare:
        raise PlanError(f"{source}: north and south dummy edges need every row to take its end tiles")
    return Plan(cell, list(ports), tuple(steps), grid, instances, mirror, dummy, tuple(edges), ring, source, bare)


def layer_extent(placement, layers):
    """Bounding box of the shapes on the given layers, children included, in the placement's frame."""
    boxes = [shape.box for shape in placement.shapes if shape.layer in layers]
    for child in placement.children:
        inner = layer_extent(child.placement, layers)
        if inner:
            boxes.append(child.box(inner))
    if not boxes:
        return None
    return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes), max(b.x1 for b in boxes), max(b.y1 for b in boxes))


def moved(box, child):
    return child.box(box)


def with_dummies(plan):
    """The plan's rows with the dummy tiles of its dummy edges, as (instance name, kind, nets)."""
    rows = [[(name, plan.instances[name].kind, plan.instances[name].nets) for name in row] for row in plan.rows]
    for number, row in enumerate(rows):
        if number in plan.bare:
            continue
        if "west" in plan.dummy_edges:
            row.insert(0, (f"dummy_west{number}", plan.dummy, {}))
        if "east" in plan.dummy_edges:
            row.append((f"dummy_east{number}", plan.dummy, {}))
    width = len(rows[0])
    if "south" in plan.dummy_edges:
        rows.insert(0, [(f"dummy_south{column}", plan.dummy, {}) for column in range(width)])
    if "north" in plan.dummy_edges:
        rows.append([(f"dummy_north{column}", plan.dummy, {}) for column in range(width)])
    return rows


def tile(plan, tiles, kit=None):
    """The array's placement: every tile abutting its neighbours on the pitch grid, then the guard ring.

    tiles maps each kind to its placement, whose boundary starts at the origin. Returns the
    placement and the core box that the tiles fill.
    """
    kit = kit or Kit()
    step_x, step_y = plan.pitch
    rows = with_dummies(plan)
    kinds = {kind for row in rows for _, kind, _ in row}
    missing = sorted(kind for kind in kinds if kind not in tiles)
    if missing:
        raise PlanError(f"{plan.source}: no tile is drawn for kinds {missing}")
    for kind in sorted(kinds):
        boundary = tiles[kind].boundary
        if boundary is None or (boundary.x0, boundary.y0) != (0, 0):
            raise PlanError(f"tile {kind} has no boundary starting at the origin")
        if boundary.width % step_x or boundary.height % step_y:
            raise PlanError(f"tile {kind} is {boundary.width / 1000:g} by {boundary.height / 1000:g} um, "
                            f"off the plan's {step_x / 1000:g} by {step_y / 1000:g} um pitch")

    array = Placement(plan.cell, list(plan.ports))
    y = 0
    width = None
    widest = 0
    for number, row in enumerate(rows):
        heights = {tiles[kind].boundary.height for _, kind, _ in row}
        if len(heights) != 1:
            raise PlanError(f"{plan.source}: the tiles of row {number} differ in height {sorted(heights)}")
        height = heights.pop()
        x = 0
        for column, (name, kind, nets) in enumerate(row):
            placement = tiles[kind]
            unknown = sorted(set(nets) - set(placement.ports))
            if unknown:
                raise PlanError(f"{plan.source}: instance {name} names {unknown}, which are no ports of {kind}")
            flip_x = plan.mirror in ("columns", "both") and column % 2 == 1
            flip_y = plan.mirror in ("rows", "both") and number % 2 == 1
            size = placement.boundary
            joined = {port: port for port in placement.ports if port in ("VDD", "VSS")}
            joined.update(nets)
            array.children.append(Child(placement, name, x + (size.width if flip_x else 0),
                                        y + (size.height if flip_y else 0), flip_x, flip_y, joined))
            x += size.width
        if number not in plan.bare:
            if width is not None and x != width:
                raise PlanError(f"{plan.source}: row {number} is {x / 1000:g} um wide, row 0 {width / 1000:g} um")
            width = x
        widest = max(widest, x)
        y += height
    core = Box(0, 0, widest, y)
    array.boundary = core
    if plan.guard_ring != "none":
        array.boundary = guard_ring(array, core, plan.guard_ring, kit)
    return array, core


def guard_ring(array, core, style, kit):
    """A contacted tap ring around the array, clear of its diffusion and wells, joined to the outer tiles' rails."""
    drawer = Drawer(array, kit)
    rule = drawer.rule
    width = rule("Cnt_a") + 2 * rule("Cnt_c")
    net = "VSS" if style == "ptap" else "VDD"
    if net not in array.ports:
        raise PlanError(f"{array.name}: a {style} ring needs {net} among the ports")
    activ = layer_extent(array, {"Activ.drawing"})
    well = layer_extent(array, {"NWell.drawing"})
    if style == "ptap":
        clear = max(rule("Act_b"), rule("pSD_d") + rule("pSD_c1"))
        inner = Box(activ.x0 - clear, activ.y0 - clear, activ.x1 + clear, activ.y1 + clear)
        if well:
            reach = rule("NW_f")
            inner = Box(min(inner.x0, well.x0 - reach), min(inner.y0, well.y0 - reach),
                        max(inner.x1, well.x1 + reach), max(inner.y1, well.y1 + reach))
    else:
        clear = max(rule("Act_b"), rule("pSD_c") + rule("pSD_d"))
        inner = Box(activ.x0 - clear, activ.y0 - clear, activ.x1 + clear, activ.y1 + clear)
    inner = Box(kit.snap_down(inner.x0), kit.snap_down(inner.y0), kit.snap_up(inner.x1), kit.snap_up(inner.y1))
    outer = Box(inner.x0 - width, inner.y0 - width, inner.x1 + width, inner.y1 + width)
    draw_ring(drawer, outer, width, style, net)
    grow = rule("pSD_c1")

    # join the ring to the rails of its net: those of the first and last tile in every row, and those
    # along the south and north edges over their whole length, where the ring's Activ clearance can leave
    # a Metal1 gap narrower than M1.e beside a rail's wide parts (0.21 um from Act.b at ring_tdc's south
    # edge). Fill the implant between a ptap ring and a ptap rail, which would otherwise leave a pSD gap
    # below pSD.b
    for child in array.children:
        for pin in child.placement.pins:
            if pin.name != net or child.nets.get(net) != net:
                continue
            box = moved(pin.box, child)
            if box.y0 == core.y0:
                if style == "ptap":
                    drawer.shape("pSD.drawing", box.x0 - grow, outer.y0 - grow, box.x1 + grow, box.y1 + grow)
                drawer.m1(box.x0, inner.y0, box.x1, box.y0, net)
            if box.y1 == core.y1:
                drawer.m1(box.x0, box.y1, box.x1, inner.y1, net)
            if box.x0 == core.x0:
                drawer.m1(inner.x0, box.y0, box.x0, box.y1, net)
            if box.x1 == core.x1:
                drawer.m1(box.x1, box.y0, inner.x1, box.y1, net)
    return outer
