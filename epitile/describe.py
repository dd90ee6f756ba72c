import dataclasses
import runpy
from pathlib import Path

from . import arbiter as arbiter_cell
from .kit import Kit
from .pair import cross_pair, pair_order
from .placement import SIDES, PlacementError
from .primitives import device_row, guard_ring, nand_stage
from .ring import STACK, ring_tdc
from .tiler import PlanError, read_plan

DEVICE_KEYS = {"device", "w", "l", "fingers"}
SIDE_OF_DEVICE = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
LENGTH_RULE = {"sg13_lv_nmos": "Gat_a1", "sg13_lv_pmos": "Gat_a2"}
DEVICE_TABLES = {"device_row": ("device",), "nand_stage": ("nand_nmos", "nand_pmos", "tap_nmos", "tap_pmos"),
                 "cross_pair": ("device",), "arbiter": arbiter_cell.DEVICES,
                 "ring_tdc": ("nand_nmos", "nand_pmos", "tap_nmos", "tap_pmos", "load_nmos", "load_pmos",
                              "lap_nmos", "lap_pmos", "clock_nmos", "clock_pmos")}
REFERENCE_TABLES = ("reference_nmos", "reference_pmos")
COUNTER_TABLES = ("counter_nmos", "counter_pmos")


class DescriptionError(Exception):
    pass


def load(path, kit=None):
    """The cell tables of a description file, a CELL table or a CELLS list, with their sizes checked."""
    path = Path(path)
    if not path.is_file():
        raise DescriptionError(f"cell description {path} does not exist")
    try:
        scope = runpy.run_path(str(path))
    except SyntaxError as error:
        raise DescriptionError(f"cell description {path} does not parse: line {error.lineno}: {error.msg}") from error
    except Exception as error:
        raise DescriptionError(f"cell description {path} failed to load: {error}") from error
    if "CELL" in scope and "CELLS" in scope:
        raise DescriptionError(f"cell description {path} defines both CELL and CELLS")
    if "CELLS" in scope:
        cells = scope["CELLS"]
        if not isinstance(cells, (list, tuple)) or not cells:
            raise DescriptionError(f"cell description {path}: CELLS must be a list of cell tables")
        for cell in cells:
            if not isinstance(cell, dict) or not isinstance(cell.get("name"), str):
                raise DescriptionError(f"cell description {path}: every table in CELLS needs a name")
        cells = [dict(cell) for cell in cells]
    elif isinstance(scope.get("CELL"), dict):
        cells = [dict(scope["CELL"])]
        cells[0].setdefault("name", path.stem)
    else:
        raise DescriptionError(f"cell description {path} defines no CELL table")
    names = [cell["name"] for cell in cells]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise DescriptionError(f"cell description {path} names {twice} more than once")
    kit = kit or Kit()
    for cell in cells:
        for key, spec in device_tables(cell):
            what = f"cell {cell['name']} {key}"
            fingers = device(spec, what, kit)[3]
            if cell.get("primitive") == "cross_pair":
                try:
                    pair_order(fingers)
                except PlacementError as error:
                    raise DescriptionError(f"{what}: {error}") from error
        stage_sizes = cell.get("stage_sizes") if cell.get("primitive") == "ring_tdc" else None
        if isinstance(stage_sizes, dict):
            for instance, devices in stage_sizes.items():
                for key, spec in (devices.items() if isinstance(devices, dict) else ()):
                    device(spec, f"cell {cell['name']} {instance} {key}", kit)
    return cells


def device_tables(cell):
    """The device tables that a cell's primitive takes, by key."""
    keys = DEVICE_TABLES.get(cell.get("primitive"), ())
    if cell.get("primitive") == "ring_tdc":
        keys += REFERENCE_TABLES + COUNTER_TABLES
    return [(key, cell.get(key)) for key in keys]


def nanometres(value, what, grid):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
        raise DescriptionError(f"{what} must be a positive number of um, not {value!r}")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % grid:
        raise DescriptionError(f"{what} = {value} um is off the {grid} nm grid")
    return nm


def device(spec, what, kit):
    """Side, finger width, length and finger count of a device table, in nm, within the kit's limits."""
    if not isinstance(spec, dict):
        raise DescriptionError(f"{what} must be a table with {sorted(DEVICE_KEYS)}")
    missing = DEVICE_KEYS - set(spec)
    extra = set(spec) - DEVICE_KEYS
    if missing or extra:
        raise DescriptionError(f"{what}: missing {sorted(missing)}, unknown {sorted(extra)}")
    kind = spec["device"]
    if kind not in SIDE_OF_DEVICE:
        raise DescriptionError(f"{what}: device '{kind}' is not one of {sorted(SIDE_OF_DEVICE)}")
    fingers = spec["fingers"]
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise DescriptionError(f"{what}: fingers must be a positive whole number, not {fingers!r}")
    grid = kit.grid
    total = nanometres(spec["w"], f"{what} w", grid)
    if total % (fingers * grid):
        raise DescriptionError(f"{what}: w = {spec['w']} um does not split into {fingers} fingers on the grid")
    width = total // fingers
    length = nanometres(spec["l"], f"{what} l", grid)
    least = kit.rule("Act_a")
    if width < least:
        raise DescriptionError(f"{what}: {kind} finger width {width / 1000:g} um is below the kit's minimum "
                               f"Activ width Act_a = {least / 1000:g} um")
    rule = LENGTH_RULE[kind]
    least = kit.rule(rule)
    if length < least:
        raise DescriptionError(f"{what}: {kind} l = {spec['l']} um is below the kit's minimum gate length "
                               f"{rule} = {least / 1000:g} um")
    return SIDE_OF_DEVICE[kind], width, length, fingers


def two_finger_devices(cell, kit):
    """Finger width and length of each device of a stage cell, every one in two fingers and of one length."""
    name = cell["name"]
    parts = {}
    for key in DEVICE_TABLES[cell["primitive"]]:
        side, width, length, fingers = device(cell.get(key), f"cell {name} {key}", kit)
        expected = "n" if key.endswith("nmos") else "p"
        if side != expected:
            raise DescriptionError(f"cell {name}: {key} is drawn in the {expected} row")
        if fingers != 2:
            raise DescriptionError(f"cell {name}: {key} takes 2 fingers, so every stage ends on its supplies")
        parts[key] = (width, length)
    if len({length for _, length in parts.values()}) != 1:
        raise DescriptionError(f"cell {name}: every device in a stage takes one gate length")
    return parts


def arbiter_devices(cell, kit):
    """Finger width of each arbiter device, and the one gate length that they share."""
    name = cell["name"]
    widths, lengths = {}, set()
    for key in arbiter_cell.DEVICES:
        side, width, length, fingers = device(cell.get(key), f"cell {name} {key}", kit)
        expected = "n" if key.endswith("nmos") else "p"
        if side != expected:
            raise DescriptionError(f"cell {name}: {key} is drawn in the {expected} row")
        wanted = arbiter_cell.FINGERS.get(key, 1)
        if fingers != wanted:
            raise DescriptionError(f"cell {name}: {key} is drawn in {wanted} finger{'s' if wanted > 1 else ''}, "
                                   f"not {fingers}")
        widths[key] = width
        lengths.add(length)
    if len(lengths) != 1:
        raise DescriptionError(f"cell {name}: every arbiter device takes one gate length")
    return widths, lengths.pop()


def reference_devices(cell, kit):
    """Finger width and length of the reference's devices, each in two stacks of series fingers, and of the
    counter fingers on CKB between the stacks, with their one finger count."""
    parts, counts = {}, set()
    for key in REFERENCE_TABLES + COUNTER_TABLES:
        side, width, length, fingers = device(cell.get(key), f"cell {cell['name']} {key}", kit)
        if side != ("n" if key.endswith("nmos") else "p"):
            raise DescriptionError(f"cell {cell['name']}: {key} is drawn in the {'n' if key.endswith('nmos') else 'p'} row")
        if key in REFERENCE_TABLES and fingers != 2 * STACK:
            raise DescriptionError(f"cell {cell['name']}: {key} takes {2 * STACK} fingers, two stacks of {STACK} in series")
        if key in COUNTER_TABLES:
            counts.add(fingers)
        parts[key] = (width, length)
    if len(counts) != 1 or min(counts) < 2:
        raise DescriptionError(f"cell {cell['name']}: counter_nmos and counter_pmos take one finger count of at least "
                               f"2, not {sorted(counts)}")
    return parts, counts.pop()


def own_stage_sizes(cell, plan, length, kit):
    """Finger widths of the stages that the description sizes apart from the rest, by instance."""
    name = cell["name"]
    tables = cell.get("stage_sizes", {})
    if not isinstance(tables, dict):
        raise DescriptionError(f"cell {name}: stage_sizes must map stage instances to device tables")
    found = {}
    for instance, devices in tables.items():
        if instance not in plan.instances:
            raise DescriptionError(f"cell {name}: stage_sizes names {instance}, which {plan.source} does not place")
        if not isinstance(devices, dict) or not devices:
            raise DescriptionError(f"cell {name}: stage_sizes of {instance} must be a table of device tables")
        unknown = sorted(set(devices) - set(DEVICE_TABLES["ring_tdc"]))
        if unknown:
            raise DescriptionError(f"cell {name}: stage_sizes of {instance} names {unknown}, which are no stage devices")
        widths = {}
        for key, spec in devices.items():
            side, width, own_length, fingers = device(spec, f"cell {name} {instance} {key}", kit)
            if side != ("n" if key.endswith("nmos") else "p"):
                raise DescriptionError(f"cell {name}: {instance} {key} is drawn in the wrong row")
            if fingers != 2 or own_length != length:
                raise DescriptionError(f"cell {name}: {instance} {key} takes 2 fingers of the ring's gate length")
            widths[key] = width
        found[instance] = widths
    return found


def ring_arbiter(cell, kit):
    """The arbiter that ring_tdc places, drawn from the arbiter's own description, and the clock generator."""
    name = cell["name"]
    source = cell.get("arbiter")
    if source is None and cell.get("clock") is None:
        return None, None
    if not isinstance(source, str):
        raise DescriptionError(f"cell {name}: arbiter must name the arbiter's description file")
    tables = [table for table in load(source, kit) if table.get("primitive") == "arbiter"]
    if len(tables) != 1:
        raise DescriptionError(f"cell {name}: {source} must describe exactly one arbiter")
    widths, length = arbiter_devices(tables[0], kit)
    arbiter, _ = arbiter_cell.arbiter("arbiter", widths, length, kit)
    clock = cell.get("clock")
    if not isinstance(clock, dict):
        raise DescriptionError(f"cell {name}: clock must be a table of the clock generator's device tables")
    unknown = sorted(set(clock) - set(arbiter_cell.CLOCK_DEVICES))
    missing = sorted(set(arbiter_cell.CLOCK_DEVICES) - set(clock))
    if unknown or missing:
        raise DescriptionError(f"cell {name}: clock lacks {missing} and names unknown {unknown}")
    sizes, fingers, lengths = {}, {}, set()
    for key in arbiter_cell.CLOCK_DEVICES:
        side, width, own_length, count = device(clock[key], f"cell {name} clock {key}", kit)
        if side != ("n" if key.endswith("nmos") else "p"):
            raise DescriptionError(f"cell {name}: clock {key} is drawn in the {'n' if key.endswith('nmos') else 'p'} row")
        stage = key.rsplit("_", 1)[0]
        if fingers.setdefault(stage, count) != count:
            raise DescriptionError(f"cell {name}: clock {stage} takes one finger count on both sides")
        sizes[key] = width
        lengths.add(own_length)
    if len(lengths) != 1:
        raise DescriptionError(f"cell {name}: every device of the clock generator takes one gate length")
    generator, _ = arbiter_cell.clock_generator("clock_generator", sizes, fingers, lengths.pop(), kit,
                                                arbiter.boundary.width)
    return arbiter, generator


def check_keys(cell, allowed):
    extra = set(cell) - allowed
    if extra:
        raise DescriptionError(f"cell {cell['name']}: unknown keys {sorted(extra)}")


def apply_sides(placement, pins):
    if not isinstance(pins, dict):
        raise DescriptionError(f"cell {placement.name}: pins must map each port to a side")
    for port in placement.ports:
        if port not in pins:
            raise DescriptionError(f"cell {placement.name}: port {port} has no side in pins")
    for name, side in pins.items():
        if name not in placement.ports:
            raise DescriptionError(f"cell {placement.name}: pins names {name}, which is no port")
        if side not in SIDES:
            raise DescriptionError(f"cell {placement.name}: pin {name} side '{side}' is not one of {SIDES}")
    for pin in placement.pins:
        pin.side = pins[pin.name]


def build(cell, kit=None):
    """The placement of a description."""
    kit = kit or Kit()
    name = cell.get("name")
    primitive = cell.get("primitive")
    try:
        if primitive == "device_row":
            check_keys(cell, {"name", "primitive", "device", "pins", "ring"})
            side, width, length, fingers = device(cell.get("device"), f"cell {name} device", kit)
            placement, builder = device_row(name, side, width, length, fingers, kit=kit)
            ring = cell.get("ring")
            if ring is not None:
                if ring not in ("ptap", "ntap"):
                    raise DescriptionError(f"cell {name}: ring must be 'ptap' or 'ntap', not {ring!r}")
                if (ring == "ptap") != (side == "n"):
                    raise DescriptionError(f"cell {name}: a {ring} ring does not suit a {cell['device']['device']} row")
                placement, builder = guard_ring(name, builder, ring)
        elif primitive == "cross_pair":
            check_keys(cell, {"name", "primitive", "device", "pins"})
            side, width, length, fingers = device(cell.get("device"), f"cell {name} device", kit)
            placement, _ = cross_pair(name, side, width, length, fingers, kit)
        elif primitive == "nand_stage":
            check_keys(cell, {"name", "primitive", "stages", "nand_nmos", "nand_pmos", "tap_nmos", "tap_pmos", "pins"})
            parts = two_finger_devices(cell, kit)
            lengths = {length for _, length in parts.values()}
            stages = cell.get("stages", 2)
            if not isinstance(stages, int) or isinstance(stages, bool) or stages < 1:
                raise DescriptionError(f"cell {name}: stages must be a positive whole number")
            placement, builder = nand_stage(name, parts["nand_nmos"][0], parts["nand_pmos"][0],
                                            parts["tap_nmos"][0], parts["tap_pmos"][0], lengths.pop(),
                                            stages=stages, kit=kit)
        elif primitive == "ring_tdc":
            check_keys(cell, {"name", "primitive", "plan", "variant_of", *DEVICE_TABLES["ring_tdc"], *REFERENCE_TABLES,
                              *COUNTER_TABLES,
                              "stage_sizes", "pins", "arbiter", "clock"})
            parts = two_finger_devices(cell, kit)
            reference, counter = reference_devices(cell, kit)
            parts.update(reference)
            if len({length for _, length in parts.values()}) != 1:
                raise DescriptionError(f"cell {name}: the reference takes the stages' gate length")
            plan = read_plan(cell.get("plan", ""), kit)
            # a sized variant of a ring takes that ring's plan under a name of its own
            if plan.cell != cell.get("variant_of", name):
                raise DescriptionError(f"cell {name}: its plan {plan.source} is for {plan.cell}")
            plan = dataclasses.replace(plan, cell=name)
            widths = {key: width for key, (width, _) in parts.items()}
            widths["counter_fingers"] = counter
            stage_sizes = own_stage_sizes(cell, plan, parts["nand_nmos"][1], kit)
            arbiter, generator = ring_arbiter(cell, kit)
            placement = ring_tdc(name, widths, parts["nand_nmos"][1], plan, kit, stage_sizes, arbiter, generator)
        elif primitive == "arbiter":
            check_keys(cell, {"name", "primitive", "pins", *arbiter_cell.DEVICES})
            widths, length = arbiter_devices(cell, kit)
            placement, _ = arbiter_cell.arbiter(name, widths, length, kit)
        else:
            raise DescriptionError(f"cell {name}: primitive '{primitive}' is not one of {', '.join(sorted(DEVICE_TABLES))}")
    except (PlacementError, PlanError) as error:
        raise DescriptionError(str(error)) from error
    apply_sides(placement, cell.get("pins"))
    return placement
