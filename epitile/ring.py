import math

from .placement import Box, PlacementError
from .rows import Drawer, Gate, RowBuilder
from .tiler import moved, tile

CELLS = {"start": "ring_start", "stage": "ring_stage", "end": "ring_end"}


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
    builder.gate_poly(x, y1, c1 + rule("Cnt_d"))
    builder.shape("Cont.drawing", xc - half, c0, xc + half, c1, "VDD")
    builder.m1(xc - half, c0 - rule("M1_c1"), strap + half, builder.y["vdd_tap"][0], "VDD")


def stage_tile(name, sizes, length, band, pitch, start, kit):
    """One ring stage: NAND2 drawn B A A B, its tap inverter, and the two inverters of a LAP buffer on the tap.

    Every stage carries the whole LAP buffer, so that the nine taps see one load; only stage 9's
    drives LAP. The ring stage's own tile ties input B to VDD above the p row, and stage 1's tile
    brings B out as EN.
    """
    nand_n, nand_p, tap_n, tap_p, load_n, load_p, lap_n, lap_p = (
        sizes[key] for key in ("nand_nmos", "nand_pmos", "tap_nmos", "tap_pmos", "load_nmos", "load_pmos",
                               "lap_nmos", "lap_pmos"))
    b = "EN" if start else "VDD"
    ports = ["VDD", "VSS"] + (["EN"] if start else []) + ["A", "Y", "T", "LB", "LO"]
    n_gates = [Gate(b, nand_n, "L1"), Gate("A", nand_n, "L2"), Gate("A", nand_n), Gate(b, nand_n, "L1"),
               Gate("Y", tap_n, "L2"), Gate("Y", tap_n, "L2"), Gate("T", load_n, "L1"), Gate("T", load_n),
               Gate("LB", lap_n, "L2"), Gate("LB", lap_n)]
    p_gates = [Gate(b, nand_p), Gate("A", nand_p), Gate("A", nand_p), Gate(b, nand_p),
               Gate("Y", tap_p), Gate("Y", tap_p), Gate("T", load_p), Gate("T", load_p),
               Gate("LB", lap_p), Gate("LB", lap_p)]
    n_regions = ["VSS", None, "Y", None, "VSS", "T", "VSS", "LB", "VSS", "LO", "VSS"]
    p_regions = ["VDD", "Y", "VDD", "Y", "VDD", "T", "VDD", "LB", "VDD", "LO", "VDD"]
    builder = RowBuilder(name, ports, {"n": (n_gates, n_regions), "p": (p_gates, p_regions)}, length, kit,
                         ends="tile", band=band, pitch=pitch, lane_vias=True)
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
    builder.m1(x_region[3] - half, lane2[0], x_gate[5] + pad, lane2[1], "Y")
    access(builder, "Y", x_region[2], low, high)

    # tap output: both straps on metal 2, and lane 1 to the load gates
    builder.via1(x_region[5], builder.via_y("n", tap_n), "T")
    builder.via1(x_region[5], builder.via_y("p", tap_p), "T")
    builder.shape("GatPoly.drawing", x_gate[6], lane1[0], x_gate[7], lane1[1])
    builder.m1(x_region[5] - reach, lane1[0], x_gate[6] + pad, lane1[1], "T")
    access(builder, "T", x_region[5], low, high, lanes=[0])

    # LAP buffer: first stage out on lane 2 to the second stage's gates
    builder.via1(x_region[7], builder.via_y("n", load_n), "LB")
    builder.via1(x_region[7], builder.via_y("p", load_p), "LB")
    builder.shape("GatPoly.drawing", x_gate[8], lane2[0], x_gate[9], lane2[1])
    builder.m1(x_region[7] - reach, lane2[0], x_gate[8] + pad, lane2[1], "LB")
    access(builder, "LB", x_region[7], low, high, lanes=[1])
    builder.via1(x_region[9], builder.via_y("n", lap_n), "LO")
    builder.via1(x_region[9], builder.via_y("p", lap_p), "LO")
    access(builder, "LO", x_region[9], low, high)
    builder.rail_pins()
    return placement


def end_tile(name, length, band, pitch, kit):
    """The row-end tile: one dummy finger in each row, all on its supply."""
    rows = {"n": ([Gate("VSS", band["n"], "rail")], ["VSS", "VSS"]),
            "p": ([Gate("VDD", band["p"], "rail")], ["VDD", "VDD"])}
    builder = RowBuilder(name, ["VDD", "VSS"], rows, length, kit, ends="tile", band=band, pitch=pitch,
                         lane_vias=True)
    placement = builder.draw()
    builder.rail_pins()
    return placement


def ring_tiles(sizes, length, pitch, kit):
    """Every tile of the ring, drawn on one band so that their rails and rows line up."""
    keys_n = [key for key in sizes if key.endswith("nmos")]
    keys_p = [key for key in sizes if key.endswith("pmos")]
    band = {"n": max(sizes[key] for key in keys_n), "p": max(sizes[key] for key in keys_p)}
    tiles = {
        CELLS["start"]: stage_tile(CELLS["start"], sizes, length, band, pitch, True, kit),
        CELLS["stage"]: stage_tile(CELLS["stage"], sizes, length, band, pitch, False, kit),
        CELLS["end"]: end_tile(CELLS["end"], length, band, pitch, kit),
    }
    heights = {placement.boundary.height for placement in tiles.values()}
    if len(heights) != 1:
        raise PlacementError(f"ring tiles differ in height {sorted(heights)}")
    return tiles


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
    for child in tiles:
        if child.flip_y:
            raise PlacementError(f"{array.name}: tile {child.name} is upside down, and tracks run over upright rows only")
        for port, x in child.placement.access.items():
            net = child.nets.get(port)
            if net is None:
                continue
            at = -x + child.dx if child.flip_x else x + child.dx
            columns.setdefault(net, []).append(at)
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
        used[net] = Box(left - end, y - half, right + end, y + half)
    return used


def ring_tdc(name, sizes, length, plan, kit):
    """The ring laid out whole: the plan's tiles in a row inside the guard ring, the ring wires on Metal3."""
    tiles = ring_tiles(sizes, length, plan.pitch, kit)
    array, _ = tile(plan, tiles, kit)
    wires = route(array, kit)

    # a pin for every port on its tile's own metal, a label on every other routed net
    for port in array.ports:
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
    return array
