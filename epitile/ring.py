import dataclasses
import math

from .placement import Box, PlacementError
from .rows import Drawer, Gate, RowBuilder
from .arbiter_row import CLOCK, COLUMN, END, MIRRORED, column_tiles, row_gap, wire_arbiters
from .tiler import moved, tile

CELLS = {"start": "ring_start", "stage": "ring_stage", "lap": "ring_stage_lap", "end": "ring_end",
         "reference": "ring_reference"}
STACK = 4


def access(builder, net, x, low, high, lanes=()):
    """A Metal2 column of a net at x over the tile's routing span, reached from lane lines through Via1."""
    for lane in lanes:
        y0, y1 = builder.lane(lane)
        builder.via1_across(x, (y0 + y1) // 2, net)
    builder.m2_line(x, low, x, high, net)
    half = builder.rule("Mn_a") // 2
    builder.placement.access[net] = x
    builder.pin(net, "Metal2", x - half, low - half, x + half, high + half, "north")


def span(builder):
    """Lowest and highest Metal2 height that every tile of the row can reach: the via heights of a band-wide finger."""
    return builder.via_y("n", builder.band["n"]), builder.via_y("p", builder.band["p"])


def tie_to_supply(builder, column):
    """Contact a gate above the p row and join it to the VDD strap on its right, so the gate sits at VDD.

    The contact is pushed towards that strap, clear of the signal strap on the left and of the
    gate beyond the strap. That gate must be inside the tile, since a neighbouring tile's dummy
    may have a contact of its own at this height.
    """
    rule = builder.rule
    x = builder.x_gate[column]
    half, pad_half = rule("Cnt_a") // 2, rule("Cnt_a") // 2 + rule("Cnt_d")
    y1 = builder.y["p"][1]
    c0 = y1 + rule("Cnt_e")
    c1 = c0 + rule("Cnt_a")
    strap = builder.x_contact["p"][column + 1]
    signal = builder.x_contact["p"][column]
    lift = (c0 - rule("M1_c1")) - (y1 - builder.strap_inset)
    corner = builder.kit.snap_up(math.sqrt(max(0, rule("M1_b") ** 2 - lift ** 2)))
    least = corner + 2 * half - abs(signal - x)
    most = abs(strap - x) + half + rule("Cnt_f") - pad_half - rule("Gat_b")
    if least > most:
        raise PlacementError(f"{builder.placement.name}: no room to tie gate column {column} to VDD")
    offset = builder.kit.snap(max(0, (least + most) / 2))
    xc = x + offset
    builder.shape("GatPoly.drawing", xc - pad_half, c0 - rule("Cnt_d"), xc + pad_half, c1 + rule("Cnt_d"))
    # from the finger's own top, which lies below the band's when the finger is narrower than the band
    finger_top = builder.diffusion("p", builder.rows["p"][0][column].w)[1]
    builder.gate_poly(x, finger_top, c1 + rule("Cnt_d"))
    builder.shape("Cont.drawing", xc - half, c0, xc + half, c1, "VDD")
    builder.m1(xc - half, c0 - rule("M1_c1"), strap + half, builder.y["vdd_tap"][0], "VDD")


def join_band(kit, tap):
    """Least band in which the tap's rail join passes beside the tap output's strap, which the Metal1 area
    rule lengthens away from the channel."""
    rule = kit.rule
    inset = rule("Cnt_c") - rule("M1_c1")
    need = kit.snap_up(-(-kit.area_rule("M1_d") // rule("Cnt_a")))
    strap = max(tap - 2 * inset, need)
    return kit.snap_up(2 * inset + rule("M1_a") + rule("M1_b") + strap)


def clock_room(kit):
    """Rail gap that a clock bar needs: its contact's Metal1 clear of the rail and of the tap rail's strap."""
    rule = kit.rule
    landing = rule("V1_a") // 2 + rule("V1_c")
    inset = rule("Cnt_c") - rule("M1_c1")
    return 2 * (rule("M1_b") + landing) - inset


def clock_gates(builder, side, columns, region, net):
    """Join the clock fingers of one row by a poly bar in the rail gap, contacted beyond a tap rail region.

    The tap rail's strap stops at the diffusion, so the bar's contact and its Via1 fit between that
    strap and the supply rail. Returns where the Via1 stands.
    """
    rule = builder.rule
    y0, y1 = builder.y[side]
    half = rule("Cnt_a") // 2
    pad = half + rule("Cnt_d")
    landing = rule("V1_a") // 2 + rule("V1_c")
    if side == "n":
        middle = y0 + builder.strap_inset - rule("M1_b") - landing
    else:
        middle = y1 - builder.strap_inset + rule("M1_b") + landing
    for column in columns:
        x = builder.x_gate[column]
        builder.gate_poly(x, min(middle - pad, y0), max(middle + pad, y1))
    left, right = builder.x_gate[columns[0]], builder.x_gate[columns[-1]]
    builder.shape("GatPoly.drawing", left - builder.half_left, middle - pad, right + builder.half_right, middle + pad)
    x = builder.x_region[region]
    builder.shape("Cont.drawing", x - half, middle - half, x + half, middle + half, net)
    builder.via1_across(x, middle, net)
    tall = 2 * landing
    wide = builder.min_length(tall)
    builder.m1(x - wide // 2, middle - landing, x + wide - wide // 2, middle + landing, net)
    return x, middle


def stage_tile(name, sizes, length, band, pitch, start, kit, rail_gap=None, lap=False, least_width=0):
    """One ring stage: NAND2 drawn B A A B, its frozen tap, and on the tap the LAP buffer's two inverters.

    The tap inverter stands between clock fingers, NMOS on CKB and PMOS on CK, that cut it off its
    rails while STOP is high, so the tap holds what it had when STOP rose. Only stage 9's tile (lap)
    drives LAP. Every other tile carries the buffer's first stage as a load of the same gates with its
    channels on the rails, and its second stage as dummies, so that the nine taps see one load and
    nothing else switches. The ring stage's own tile ties input B to VDD above the p row, and stage 1's
    tile brings B out as EN.
    """
    nand_n, nand_p, tap_n, tap_p, load_n, load_p, lap_n, lap_p, clock_n, clock_p = (
        sizes[key] for key in ("nand_nmos", "nand_pmos", "tap_nmos", "tap_pmos", "load_nmos", "load_pmos",
                               "lap_nmos", "lap_pmos", "clock_nmos", "clock_pmos"))
    b = "EN" if start else "VDD"
    ports = ["VDD", "VSS"] + (["EN"] if start else []) + ["A", "Y", "T"] + (["LB", "LO"] if lap else []) + ["CK", "CKB"]
    if lap:
        buffer_n = [Gate("T", load_n, "L1"), Gate("T", load_n), Gate("LB", lap_n, "L2"), Gate("LB", lap_n)]
        buffer_p = [Gate("T", load_p), Gate("T", load_p), Gate("LB", lap_p), Gate("LB", lap_p)]
        outputs_n, outputs_p = ["VSS", "LB", "VSS", "LO", "VSS"], ["VDD", "LB", "VDD", "LO", "VDD"]
    else:
        buffer_n = [Gate("T", load_n, "L1"), Gate("T", load_n), Gate("VSS", lap_n, "rail"), Gate("VSS", lap_n, "rail")]
        buffer_p = [Gate("T", load_p), Gate("T", load_p), Gate("VDD", lap_p, "rail"), Gate("VDD", lap_p, "rail")]
        outputs_n, outputs_p = ["VSS"] * 5, ["VDD"] * 5
    n_gates = [Gate(b, nand_n, "L1"), Gate("A", nand_n, "L2"), Gate("A", nand_n), Gate(b, nand_n, "L1"),
               Gate("CKB", clock_n), Gate("Y", tap_n, "L2"), Gate("Y", tap_n, "L2"), Gate("CKB", clock_n)] + buffer_n
    p_gates = [Gate(b, nand_p), Gate("A", nand_p), Gate("A", nand_p), Gate(b, nand_p),
               Gate("CK", clock_p), Gate("Y", tap_p), Gate("Y", tap_p), Gate("CK", clock_p)] + buffer_p
    n_regions = ["VSS", None, "Y", None, "VSS", "TN", "T", "TN"] + outputs_n
    p_regions = ["VDD", "Y", "VDD", "Y", "VDD", "TP", "T", "TP"] + outputs_p
    builder = RowBuilder(name, ports, {"n": (n_gates, n_regions), "p": (p_gates, p_regions)}, length, kit,
                         ends="tile", band=band, pitch=pitch, lane_vias=True, rail_gap=rail_gap,
                         least_width=least_width)
    placement = builder.draw()
    rule = builder.rule
    x_gate, x_region = builder.x_gate, builder.x_region
    pad = rule("Cnt_a") // 2 + rule("M1_c1")
    half = rule("Cnt_a") // 2
    lane1, lane2 = builder.lane(0), builder.lane(1)
    low, high = span(builder)

    # input B on lane 1, brought out as EN or tied to VDD above the p row
    builder.m1(x_gate[0] - pad, lane1[0], x_gate[3] + pad, lane1[1], b)
    if start:
        builder.pin("EN", "Metal1", x_gate[0] - pad, lane1[0], x_gate[0] + pad, lane1[1], "west")
    else:
        tie_to_supply(builder, 3)

    # input A: poly bar over both fingers, lane 2 out to the tile's west edge
    builder.shape("GatPoly.drawing", x_gate[1], lane2[0], x_gate[2], lane2[1])
    reach = builder.via1_reach()
    builder.m1(-reach, lane2[0], x_gate[1] + pad, lane2[1], "A")
    access(builder, "A", 0, low, high, lanes=[1])

    # output: N strap up to the P straps on metal 2, P strap down to the tap gates
    n_mid = builder.via_y("n", nand_n)
    p_mid = builder.via_y("p", nand_p)
    builder.via1(x_region[2], n_mid, "Y")
    builder.via1(x_region[1], p_mid, "Y")
    builder.via1(x_region[3], p_mid, "Y")
    builder.m2_line(x_region[1], p_mid, x_region[3], p_mid, "Y")
    p_bottom = builder.y["p"][0] + builder.strap_inset
    builder.strap_x(x_region[3], lane2[0], p_bottom, "Y")
    builder.m1(x_region[3] - half, lane2[0], x_gate[6] + pad, lane2[1], "Y")
    access(builder, "Y", x_region[2], low, high)

    # the tap's rails between the clock fingers and the tap, joined beyond the narrow tap fingers, at the
    # far end of the clock fingers' straps
    for side, net in (("n", "TN"), ("p", "TP")):
        y0, y1 = builder.diffusion(side, clock_n if side == "n" else clock_p)
        if side == "n":
            join = (y0 + builder.strap_inset, y0 + builder.strap_inset + rule("M1_a"))
        else:
            join = (y1 - builder.strap_inset - rule("M1_a"), y1 - builder.strap_inset)
        builder.m1(x_region[5] - half, join[0], x_region[7] + half, join[1], net)
        placement.add_label(net, "Metal1", Box(x_region[5] - half, join[0], x_region[7] + half, join[1]))

    # clock fingers: CKB on a Metal2 line through the tile below the n row, and CK on a Metal3 line above
    # the p row, both clear of the ring's tracks, so the ring nodes do not couple to the clocks
    half_wire = rule("Mn_a") // 2
    x, y = clock_gates(builder, "n", (4, 7), 5, "CKB")
    line = builder.m2(0, y - half_wire, builder.width, y + half_wire, "CKB").box
    placement.lanes["CKB"] = line
    builder.pin("CKB", "Metal2", 0, line.y0, builder.width, line.y1, "west")
    x, y = clock_gates(builder, "p", (4, 7), 7, "CK")
    builder.via2(x, y, "CK")
    side = builder.kit.snap_up(builder.kit.area_rule("Mn_d") ** 0.5)
    builder.m2(x - side // 2, y - side // 2, x + side - side // 2, y + side - side // 2, "CK")
    line = builder.shape("Metal3.drawing", 0, y - half_wire, builder.width, y + half_wire, "CK").box
    placement.lanes["CK"] = line
    builder.pin("CK", "Metal3", 0, line.y0, builder.width, line.y1, "west")

    # tap output: both straps on metal 2, and lane 1 to the load gates
    builder.via1(x_region[6], builder.via_y("n", tap_n), "T")
    builder.via1(x_region[6], builder.via_y("p", tap_p), "T")
    builder.shape("GatPoly.drawing", x_gate[8], lane1[0], x_gate[9], lane1[1])
    builder.m1(x_region[6] - reach, lane1[0], x_gate[8] + pad, lane1[1], "T")
    access(builder, "T", x_region[6], low, high, lanes=[0])

    if not lap:
        builder.rail_pins()
        return placement

    # LAP buffer: first stage out on lane 2 to the second stage's gates
    builder.via1(x_region[9], builder.via_y("n", load_n), "LB")
    builder.via1(x_region[9], builder.via_y("p", load_p), "LB")
    builder.shape("GatPoly.drawing", x_gate[10], lane2[0], x_gate[11], lane2[1])
    builder.m1(x_region[9] - reach, lane2[0], x_gate[10] + pad, lane2[1], "LB")
    access(builder, "LB", x_region[9], low, high, lanes=[1])
    builder.via1(x_region[11], builder.via_y("n", lap_n), "LO")
    builder.via1(x_region[11], builder.via_y("p", lap_p), "LO")
    access(builder, "LO", x_region[11], low, high)
    builder.rail_pins()
    return placement


def end_tile(name, length, band, pitch, kit, rail_gap=None):
    """The row-end tile: one dummy finger in each row, all on its supply."""
    rows = {"n": ([Gate("VSS", band["n"], "rail")], ["VSS", "VSS"]),
            "p": ([Gate("VDD", band["p"], "rail")], ["VDD", "VDD"])}
    builder = RowBuilder(name, ["VDD", "VSS"], rows, length, kit, ends="tile", band=band, pitch=pitch,
                         lane_vias=True, rail_gap=rail_gap)
    placement = builder.draw()
    builder.rail_pins()
    return placement


def reference_tile(name, sizes, length, band, pitch, kit, rail_gap=None):
    """The arbiters' shared reference: the tap inverter's ratio, self-biased, in stacks of four series fingers,
    and between the stacks the counter fingers on CKB, whose source and drain are REF.

    Each side holds two stacks in parallel, from its supply to REF and back to its supply, so the tile
    ends on its supplies like every ring tile. Stacking keeps the tap inverter's switching point at about
    a tenth of its current, where a long single finger would not track it over the corners.
    """
    count = sizes["counter_fingers"]
    if count < 2:
        raise PlacementError(f"{name}: the reference takes at least two counter fingers on CKB, not {count}, so "
                             "that CKB's contact stands between two of them")
    # the stacks' fingers stand closer than two gate contacts can, so a poly bar joins each stack's gates and
    # one gate of each is contacted
    east = STACK + count
    n_gates = ([Gate("REF", sizes["reference_nmos"], "L1" if index == STACK - 1 else None) for index in range(STACK)]
               + [Gate("CKB", sizes["counter_nmos"]) for _ in range(count)]
               + [Gate("REF", sizes["reference_nmos"], "L1" if index == 0 else None) for index in range(STACK)])
    p_gates = ([Gate("REF", sizes["reference_pmos"]) for _ in range(STACK)]
               + [Gate("CKB", sizes["counter_pmos"]) for _ in range(count)]
               + [Gate("REF", sizes["reference_pmos"]) for _ in range(STACK)])
    series = [None] * (STACK - 1)
    n_regions = ["VSS", *series, *["REF"] * (count + 1), *series, "VSS"]
    p_regions = ["VDD", *series, *["REF"] * (count + 1), *series, "VDD"]
    builder = RowBuilder(name, ["VDD", "VSS", "REF", "CKB"], {"n": (n_gates, n_regions), "p": (p_gates, p_regions)},
                         length, kit, ends="tile", band=band, pitch=pitch, lane_vias=True, rail_gap=rail_gap)
    placement = builder.draw()
    rule = builder.rule
    pad = rule("Cnt_a") // 2 + rule("M1_c1")
    lane1 = builder.lane(0)
    low, high = span(builder)

    # stack gates on lane 1, the REF regions joined on metal 2 at each row's via height, which the lane joins
    cap = rule("Cnt_d")
    builder.shape("GatPoly.drawing", builder.x_gate[0], lane1[0] - cap, builder.x_gate[STACK - 1], lane1[1] + cap)
    builder.shape("GatPoly.drawing", builder.x_gate[east], lane1[0] - cap, builder.x_gate[-1], lane1[1] + cap)
    builder.m1(builder.x_gate[STACK - 1] - pad, lane1[0], builder.x_gate[east] + pad, lane1[1], "REF")
    regions = [builder.x_region[index] for index in range(STACK, east + 1)]
    for side, key in (("n", "reference_nmos"), ("p", "reference_pmos")):
        y = builder.via_y(side, sizes[key])
        for x in regions:
            builder.via1(x, y, "REF")
        if len(regions) > 1:
            builder.m2_line(regions[0], y, regions[-1], y, "REF")
    access(builder, "REF", regions[0], low, high, lanes=[0])

    # counter fingers: CKB on a Metal2 line through the tile below the n row, as in the stage tiles
    half_wire = rule("Mn_a") // 2
    x, y = clock_gates(builder, "n", tuple(range(STACK, east)), STACK + count // 2, "CKB")
    line = builder.m2(0, y - half_wire, builder.width, y + half_wire, "CKB").box
    placement.lanes["CKB"] = line
    builder.pin("CKB", "Metal2", 0, line.y0, builder.width, line.y1, "west")
    builder.rail_pins()
    return placement


def ring_tiles(sizes, length, pitch, kit, variants=None, least_width=0):
    """Every tile of the ring, drawn on one band so that their rails and rows line up.

    variants maps a tile name to the sizes of a stage drawn apart from the others, and to whether it is stage 1.
    """
    variants = variants or {}
    every = [sizes] + [merged for merged, *_ in variants.values()]
    band = {side: max(table[key] for table in every for key in table if key.endswith(f"{side}mos")) for side in "np"}
    # every tile keeps the clock bars' rail gap, so that rows and rails line up
    room = {side: clock_room(kit) for side in "np"}
    for table in every:
        for side in "np":
            tap, clock = table[f"tap_{side}mos"], table[f"clock_{side}mos"]
            least = join_band(kit, tap)
            if clock < least:
                raise PlacementError(f"a {clock / 1000:g} um clock finger leaves no room to join the tap's rails "
                                     f"beside a {tap / 1000:g} um tap finger, which needs {least / 1000:g} um "
                                     f"(Metal1 width M1_a, space M1_b and area M1_d)")
    tiles = {
        CELLS["start"]: stage_tile(CELLS["start"], sizes, length, band, pitch, True, kit, room,
                                   least_width=least_width),
        CELLS["stage"]: stage_tile(CELLS["stage"], sizes, length, band, pitch, False, kit, room,
                                   least_width=least_width),
        CELLS["lap"]: stage_tile(CELLS["lap"], sizes, length, band, pitch, False, kit, room, lap=True,
                                 least_width=least_width),
        CELLS["end"]: end_tile(CELLS["end"], length, band, pitch, kit, room),
        CELLS["reference"]: reference_tile(CELLS["reference"], sizes, length, band, pitch, kit, room),
    }
    for tile_name, (merged, start, lap) in variants.items():
        tiles[tile_name] = stage_tile(tile_name, merged, length, band, pitch, start, kit, room, lap, least_width)
    heights = {placement.boundary.height for placement in tiles.values()}
    if len(heights) != 1:
        raise PlacementError(f"ring tiles differ in height {sorted(heights)}")
    return tiles


def close_notches(drawer, landing, shapes, net):
    """Fill the gap between a Via2's Metal2 landing and a shape of its own net above or below it, where the
    gap is narrower than a Metal2 space and would be a notch."""
    space = drawer.rule("Mn_b")
    for shape in shapes:
        x0, x1 = max(landing.x0, shape.x0), min(landing.x1, shape.x1)
        if x1 <= x0:
            continue
        if 0 < shape.y0 - landing.y1 < space:
            drawer.m2(x0, landing.y1, x1, shape.y0, net)
        elif 0 < landing.y0 - shape.y1 < space:
            drawer.m2(x0, shape.y1, x1, landing.y0, net)


def route(array, kit):
    """Every net that joins two or more tile columns gets one Metal3 track over the row, with Via2 down to each column.

    Tracks are given out left to right, each to the lowest track free at that point.
    """
    tiles = [child for child in array.children if child.placement.access]
    if not tiles:
        return {}
    low = min(pin.box.y0 for child in tiles for pin in child.placement.pins if pin.name in child.placement.access)
    high = max(pin.box.y1 for child in tiles for pin in child.placement.pins if pin.name in child.placement.access)
    rule = kit.rule
    half = rule("Mn_a") // 2
    end = rule("Vn_a") // 2 + rule("Vn_c1")
    pitch = rule("Mn_a") + rule("Mn_b")
    tracks = list(range(low + half, high - half + 1, pitch))

    columns = {}
    metal2 = {}
    for child in tiles:
        if child.flip_y:
            raise PlacementError(f"{array.name}: tile {child.name} is upside down, and tracks run over upright rows only")
        for port, x in child.placement.access.items():
            net = child.nets.get(port)
            if net is None:
                continue
            at = -x + child.dx if child.flip_x else x + child.dx
            columns.setdefault(net, []).append(at)
            metal2.setdefault(net, []).extend(moved(shape.box, child) for shape in child.placement.shapes
                                              if shape.layer == "Metal2.drawing" and shape.net == port)
    wires = sorted((min(xs), max(xs), net, sorted(xs)) for net, xs in columns.items() if len(xs) > 1)
    free_from = [None] * len(tracks)
    given = []
    for left, right, net, xs in wires:
        for number, start in enumerate(free_from):
            if start is None or left - end >= start:
                break
        else:
            raise PlacementError(f"{array.name}: {len(tracks)} Metal3 tracks are too few for net {net}")
        free_from[number] = right + end + rule("Mn_b")
        given.append((number, left, right, net, xs))
    if not given:
        return {}

    # the tracks in use are spread over the whole span, to keep the ring's wires apart
    count = 1 + max(number for number, *_ in given)
    if count == 1:
        heights = [kit.snap((tracks[0] + tracks[-1]) / 2)]
    else:
        heights = [tracks[0] + kit.snap_down((tracks[-1] - tracks[0]) * number / (count - 1)) for number in range(count)]

    used = {}
    drawer = Drawer(array, kit)
    for number, left, right, net, xs in given:
        y = heights[number]
        drawer.shape("Metal3.drawing", left - end, y - half, right + end, y + half, net)
        for x in xs:
            drawer.via2(x, y, net)
            close_notches(drawer, Box(x - end, y - half, x + end, y + half), metal2.get(net, []), net)
        used[net] = Box(left - end, y - half, right + end, y + half)
    return used


# where, in nm, the arbiter row's supply straps run above the turned cells' feet, and how far east of its
# column's west edge each of Q1 to Q9 rises to the top
STACKS = {"VSS": 13200, "VDD": 13750, "port": 1000}


def ring_tdc(name, sizes, length, plan, kit, stage_sizes=None, arbiter=None, generator=None):
    """The ring laid out whole: the plan's tiles in a row inside the guard ring, the ring wires on Metal3, and
    above each stage its arbiter, turned upright, with the clock generator at the east end.

    stage_sizes maps a stage instance to the sizes in which it differs from the others; it gets a tile of its own.
    """
    variants = {}
    instances = dict(plan.instances)
    for instance, changed in (stage_sizes or {}).items():
        kind = instances[instance].kind
        if kind not in (CELLS["start"], CELLS["stage"], CELLS["lap"]):
            raise PlacementError(f"{name}: {instance} is a {kind} tile, and only stages take sizes of their own")
        tile_name = f"{kind}_{instance}"
        variants[tile_name] = ({**sizes, **changed}, kind == CELLS["start"], kind == CELLS["lap"])
        instances[instance] = dataclasses.replace(instances[instance], kind=tile_name)
    plan = dataclasses.replace(plan, instances=instances)
    gap = row_gap(kit, plan.pitch[1])
    kinds = {instance.kind for instance in plan.instances.values()}
    turned_kinds = {COLUMN, MIRRORED, CLOCK, END}
    # a stage is drawn at least as wide as the arbiter that stands over it, turned upright
    least = arbiter.boundary.height if arbiter is not None and kinds & turned_kinds else 0
    tiles = ring_tiles(sizes, length, plan.pitch, kit, variants, least)
    if kinds & turned_kinds:
        if arbiter is None or generator is None:
            raise PlacementError(f"{name}: the plan places arbiters, but the description gives no arbiter or clock")
        stage_width = max(placement.boundary.width for kind, placement in tiles.items()
                          if kind not in (CELLS["end"], CELLS["reference"]))
        tiles.update(column_tiles(arbiter, generator, gap, tiles[CELLS["end"]].boundary.width, stage_width, kit))
    array, _ = tile(plan, tiles, kit)
    wires = route(array, kit)
    pins = {}
    if kinds & turned_kinds:
        by_name = {child.name: child for child in array.children}
        number = {instance.name: int(instance.nets["T"][1:]) for instance in plan.instances.values()
                  if instance.kind not in turned_kinds and "T" in instance.nets}
        stages = {number[child]: by_name[child] for child in number}
        arbiters = {int(instance.nets["T"][1:]): by_name[instance.name] for instance in plan.instances.values()
                    if instance.kind in (COLUMN, MIRRORED)}
        reference = next(child for child in array.children if child.placement.name == CELLS["reference"])
        clock = next(child for child in array.children if child.placement.name == CLOCK)
        ring_top = tiles[CELLS["stage"]].boundary.height
        pins, _ = wire_arbiters(array, kit, gap, ring_top, stages, arbiters, reference, clock, STACKS)
        for port, box in pins.items():
            layer = "Metal3" if port == "STOP" else "Metal4"
            array.add_pin(port, layer, box, "east" if port == "STOP" else "north")

    # a pin for every port on its tile's own metal, a label on every other routed net
    for port in array.ports:
        if port in pins:
            continue
        for child in array.children:
            found = [pin for pin in child.placement.pins if child.nets.get(pin.name) == port]
            if found:
                array.add_pin(port, found[0].layer, moved(found[0].box, child), found[0].side)
                break
        else:
            raise PlacementError(f"{name}: port {port} is on no tile pin")
    for net, box in sorted(wires.items()):
        if net not in array.ports:
            array.add_label(net, "Metal3", box)

    # taps and reference are probed by the benches, so they are named in the top cell too
    for child in array.children:
        for pin in child.placement.pins:
            net = child.nets.get(pin.name)
            if pin.name in child.placement.access and net and net not in array.ports and net not in wires:
                array.add_label(net, pin.layer, moved(pin.box, child))
    return array
