from .arbiter import stack_clearance
from .placement import Box, Child, Placement, PlacementError
from .rows import Drawer

COLUMN = "arbiter_column"
MIRRORED = "arbiter_column_mirrored"
CLOCK = "clock_column"
END = "arbiter_end"


def row_gap(kit, pitch):
    """Room between the ring's row and the turned cells above it: the ring's well overhang, then the well
    space to the arbiters' NMOS diffusion, on the pitch."""
    rule = kit.rule
    least = rule("NW_e") + rule("NW_c")
    return -(-least // pitch) * pitch


def turned(name, inner, gap, mirrored, shift=0, width=None):
    """A cell turned upright, its foot gap above the tile's own and moved shift east: the cell's VSS rail
    faces east, or west when mirrored."""
    size = inner.boundary
    placement = Placement(name, list(inner.ports))
    placement.children.append(Child(inner, "core", shift + (0 if mirrored else size.height), gap, flip_x=mirrored,
                                    nets={port: port for port in inner.ports}, rotate=True))
    placement.boundary = Box(0, 0, width or size.height, size.width + gap)
    return placement


def rail_width(placement):
    pin = next(pin for pin in placement.pins if pin.name == "VSS")
    return pin.box.height


def column_tiles(arbiter, generator, gap, end_width, stage_width, kit):
    """The tiles of the arbiter row: the arbiter turned both ways, the clock generator and the west filler."""
    if arbiter.boundary.height > stage_width:
        raise PlacementError(f"the arbiter is {arbiter.boundary.height / 1000:g} um high, and a ring stage only "
                             f"{stage_width / 1000:g} um wide; turned upright it must fit the stage's column")
    if generator.boundary.width > arbiter.boundary.width:
        raise PlacementError(f"the clock generator is {generator.boundary.width / 1000:g} um long, longer than "
                             f"the arbiter's {arbiter.boundary.width / 1000:g} um")
    height = arbiter.boundary.width + gap
    end = Placement(END, [])
    end.boundary = Box(0, 0, end_width, height)
    # a column is as wide as the stage below it; a mirrored arbiter lies on its west neighbour's VSS rail,
    # whose shapes it repeats exactly, and the generator's rail, which is no copy of the arbiter's, keeps a
    # rail's width clear of it
    rail = rail_width(arbiter)
    spare = stage_width - arbiter.boundary.height
    clock = turned(CLOCK, generator, gap, True, rail - spare, generator.boundary.height + rail - spare)
    clock.boundary = Box(0, 0, clock.boundary.width, height)
    fill_clock(clock, rail, spare, kit)
    column = turned(COLUMN, arbiter, gap, False, width=stage_width)
    # the VDD rails of neighbouring columns stand a rail and twice the spare apart, so their wells are joined
    wells = [column.children[0].box(shape.box) for shape in arbiter.shapes if shape.layer == "NWell.drawing"]
    low, high = min(box.y0 for box in wells), max(box.y1 for box in wells)
    column.add_shape("NWell.drawing", Box(-rail - 2 * spare, low, 0, high))
    mirrored = turned(MIRRORED, arbiter, gap, True, -rail - spare, stage_width)
    return {COLUMN: column, MIRRORED: mirrored, CLOCK: clock, END: end}


def fill_clock(clock, rail, spare, kit):
    """Implant and well that join the generator to its neighbours: pSD over the rail's width between its VSS
    rail and the last arbiter's, and NWell down through the row gap to the ring row's well, which would
    otherwise meet the generator's at a corner."""
    core = clock.children[0]
    inner = core.placement
    implant = [core.box(shape.box) for shape in inner.shapes if shape.layer == "pSD.drawing"]
    rails = [core.box(pin.box) for pin in inner.pins if pin.name == "VSS"]
    beside = [box for box in implant if box.x0 < max(rail.x1 for rail in rails)]
    low = min(box.y0 for box in beside)
    high = max(box.y1 for box in beside)
    clock.add_shape("pSD.drawing", Box(-spare - rail, low, 2 * rail - spare, high))
    # the fill overlaps the ring row's well by a well width each way, so the joint has no neck
    width = kit.rule("NW_a")
    wells = [core.box(shape.box) for shape in inner.shapes if shape.layer == "NWell.drawing"]
    x0, x1 = min(box.x0 for box in wells), max(box.x1 for box in wells)
    clock.add_shape("NWell.drawing", Box(x0 - width, kit.rule("NW_e") - width, x1, min(box.y0 for box in wells)))


def inner_frame(child, box):
    """A box of a turned cell in the array's frame."""
    core = child.placement.children[0]
    return child.box(core.box(box))


def spot(placement, net, target, kit, avoid=()):
    """Where along a net's lane a via stack can stand, nearest target (along the lane, in the cell's frame):
    its Metal2 landings clear of every other net's Metal2 and of the heights in avoid."""
    rule = kit.rule
    lane = placement.lanes.get(net)
    if lane is None:
        raise PlacementError(f"{placement.name} has no lane of net {net}")
    reach = rule("V1_a") // 2 + rule("V1_c1")
    side, _, keep = stack_clearance(kit)
    half = side // 2
    clear = rule("Mn_b")
    middle = (lane.y0 + lane.y1) // 2
    others = [shape.box for shape in placement.shapes if shape.layer == "Metal2.drawing" and shape.net != net]
    # a contact or a via on the lane would leave a notch beside the stack's Metal1 landing
    on_lane = [(shape.box.x0 + shape.box.x1) // 2 for shape in placement.shapes
               if shape.layer in ("Cont.drawing", "Via1.drawing")
               and shape.box.y0 < lane.y1 and lane.y0 < shape.box.y1]
    low, high = lane.x0 + reach, lane.x1 - reach
    step = kit.grid
    for along in sorted(range(low, high + 1, step), key=lambda along: (abs(along - target), along)):
        pad = Box(along - half - clear, middle - half - clear, along + half + clear, middle + half + clear)
        if any(pad.x0 < box.x1 and box.x0 < pad.x1 and pad.y0 < box.y1 and box.y0 < pad.y1 for box in others):
            continue
        if any(abs(along - x) < keep for x in on_lane):
            continue
        if any(abs(along - height) < 2 * reach + clear for height in avoid):
            continue
        return along, middle
    raise PlacementError(f"{placement.name}: no room for a via stack on the lane of {net}")


def child_pin(child, name):
    for pin in child.placement.pins:
        if pin.name == name:
            return child.box(pin.box)
    raise PlacementError(f"{child.name} has no pin {name}")


def lane_spot(child, net, kit):
    """The place that a turned cell keeps on a port's lane for a via stack, in the array's frame."""
    inner = child.placement.children[0].placement
    along, across = spot(inner, net, inner.stacks[net], kit)
    if along != inner.stacks[net]:
        raise PlacementError(f"{inner.name}: the stack on {net} does not fit where the cell keeps it")
    box = inner_frame(child, Box(along - 1, across - 1, along + 1, across + 1))
    return (box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2


def rails(child):
    """x of the VDD and VSS rails of a turned cell, each the middle of its rail."""
    inner = child.placement.children[0].placement
    found = {}
    for pin in inner.pins:
        if pin.name in ("VDD", "VSS"):
            box = inner_frame(child, pin.box)
            found[pin.name] = (box.x0 + box.x1) // 2
    return found


class Verticals:
    """Metal4 lines claimed so far, so that two never come closer than a Metal4 space."""

    def __init__(self, kit):
        self.space = kit.rule("Mn_b") + kit.rule("Mn_a")
        self.lines = []

    def claim(self, net, x, low, high):
        low, high = min(low, high), max(low, high)
        for other, at, start, stop in self.lines:
            if other != net and abs(at - x) < self.space and low < stop + self.space and start < high + self.space:
                raise PlacementError(f"Metal4 of {net} at x {x / 1000:g} um meets that of {other} at {at / 1000:g} um")
        self.lines.append((net, x, low, high))


def wire_arbiters(array, kit, gap, ring_top, stages, arbiters, reference, clock, heights):
    """Join the arbiter row to the ring row and bring STOP and Q1 to Q9 out.

    stages and arbiters map a stage number to its ring tile and its arbiter column, and heights gives the heights of the supply straps and the
    ports' offset in their columns. Returns the pins of STOP and of Q1 to Q9.
    """
    rule = kit.rule
    d = Drawer(array, kit)
    m4 = Verticals(kit)
    middle = ring_top + gap // 2
    pins = {}
    half = rule("Mn_a") // 2

    side = stack_clearance(kit)[0]

    def square(layer, x, y, net):
        d.shape(layer, x - side // 2, y - side // 2, x + side - side // 2, y + side - side // 2, net)

    def up(x, y, net, top=3, tall=False):
        d.via1(x, y, net)
        d.via2(x, y, net)
        square("Metal2.drawing", x, y, net)
        if top == 4:
            d.via3(x, y, net)
            if tall:
                length = kit.snap_up(kit.area_rule("Mn_d") / rule("Mn_a"))
                d.shape("Metal3.drawing", x - half, y - half, x + half, y - half + length, net)
            else:
                square("Metal3.drawing", x, y, net)

    # taps: Metal2 up into the gap, a Metal3 jog there and Metal4 up to the arbiter's lane, every jog as long
    taps = {}
    for number, stage in stages.items():
        x = stage.dx + stage.placement.access["T"]
        top = child_pin(stage, "T").y1 - half
        lane_x, lane_y = lane_spot(arbiters[number], "T", kit)
        taps[number] = (x, top, lane_x, lane_y)
    longest = max(abs(lane_x - x) for x, _, lane_x, _ in taps.values())
    inner = clock.placement.children[0]
    rise = clock.box(inner.box(inner.placement.boundary)).x0 + side
    reference_x = reference.dx + reference.placement.access["REF"]
    reach = rule("Vn_a") // 2 + rule("Vn_c1")
    busy = (min(rise, reference_x) - rule("Mn_b") - reach, max(rise, reference_x) + rule("Mn_b") + reach)
    for number, (x, top, lane_x, lane_y) in taps.items():
        net = f"T{number}"
        d.line("Metal2", x, top, x, middle, net)
        d.via2(x, middle, net)
        # the jog is lengthened away from the lane to the longest, within the stage's own column
        stage = stages[number]
        away = -1 if lane_x > x else 1
        edge = stage.dx + (0 if away < 0 else stage.placement.boundary.width)
        room = abs(edge - x) - rule("Mn_b") - half
        if away > 0 and busy[0] > x:
            room = min(room, busy[0] - x - half)
        if away < 0 and busy[1] < x:
            room = min(room, x - busy[1] - half)
        stub = max(0, min(longest - abs(lane_x - x), room))
        d.line("Metal3", x + away * stub, middle, lane_x, middle, net)
        d.via3(lane_x, middle, net)
        m4.claim(net, lane_x, middle, lane_y)
        d.line("Metal4", lane_x, middle, lane_x, lane_y, net)
        up(lane_x, lane_y, net, 4)

    # REF, CK and CKB on Metal3 buses across the row, each at one height of every arbiter
    buses = {}
    for net in ("REF", "CK", "CKB"):
        points = [lane_spot(column, net, kit) for column in arbiters.values()]
        ys = {y for _, y in points}
        if len(ys) != 1:
            raise PlacementError(f"the arbiters' stacks on {net} stand at different heights")
        y = ys.pop()
        for x, _ in points:
            up(x, y, net)
        buses[net] = [min(x for x, _ in points), max(x for x, _ in points), y]

    # the clock generator: CK and CKB down on Metal4 beside their lanes to the buses and on to the stage
    # tiles' clock lines, STOP across on Metal3 to the east edge
    east = array.boundary.x1
    offsets = {"CK": 2 * rule("Mn_a") + 3 * rule("Mn_b") + 300, "CKB": rule("Mn_a") + 3 * rule("Mn_b")}
    for net in ("CK", "CKB"):
        x, y = lane_spot(clock, net, kit)
        up(x, y, net)
        beside = x + kit.snap(offsets[net])
        d.line("Metal3", x, y, beside, y, net)
        d.via3(beside, y, net)
        # the stage tiles' clock line, carried east from the last stage to the drop
        last = max(stages.values(), key=lambda stage: stage.dx)
        line = last.box(last.placement.lanes[net])
        low = (line.y0 + line.y1) // 2
        layer = "Metal2" if net == "CKB" else "Metal3"
        m4.claim(net, beside, low, y)
        d.line("Metal4", beside, low, beside, y, net)
        d.via3(beside, buses[net][2], net)
        buses[net][1] = max(buses[net][1], beside)
        if beside + side // 2 > line.x1:
            d.shape(f"{layer}.drawing", line.x1 - half, line.y0, beside + side // 2, line.y1, net)
        if layer == "Metal2":
            d.via2(beside, low, net)
        d.via3(beside, low, net)
        square("Metal3.drawing", beside, low, net)
    x, y = lane_spot(clock, "STOP", kit)
    up(x, y, "STOP")
    d.line("Metal3", x, y, east, y, "STOP")
    pins["STOP"] = Box(east - 2 * half, y - half, east, y + half)

    # REF from the reference tile's column into the gap, west there on Metal3 to the generator's foot, and up
    # on Metal4 to its bus, which so ends west of the generator's stacks
    x = reference_x
    top = child_pin(reference, "REF").y1 - half
    d.line("Metal2", x, top, x, middle, "REF")
    d.via2(x, middle, "REF")
    d.line("Metal3", min(x, rise), middle, max(x, rise), middle, "REF")
    d.via3(rise, middle, "REF")
    m4.claim("REF", rise, middle, buses["REF"][2])
    d.line("Metal4", rise, middle, rise, buses["REF"][2], "REF")
    d.via3(rise, buses["REF"][2], "REF")
    buses["REF"][1] = max(buses["REF"][1], rise)
    for net, (left, right, y) in buses.items():
        d.line("Metal3", left, y, right, y, net)

    # Q1 to Q9: down on Metal4 to a track of their own between the buses and the taps' stacks, across to
    # their port's column and up to the top edge
    top = array_top = max(column.dy + column.placement.boundary.height for column in arbiters.values())
    order = sorted(arbiters.values(), key=lambda column: column.dx)
    inner = order[0].placement.children[0].placement
    landing = rule("Vn_a") // 2 + rule("Vn_c1")
    # a via3 lands along its track, so neighbouring tracks stand a Metal3 pitch apart
    pitch = 2 * half + rule("Mn_b")
    # the tracks lie between the buses and the tap's stack, or between the tap's stack and Q's
    clear = side // 2 + rule("Mn_b") + landing
    bands = [(max(inner.stacks[net] for net in ("REF", "CK", "CKB")) + pitch, inner.stacks["T"] - clear),
             (inner.stacks["T"] + clear, inner.stacks["Q"] - clear)]
    need = kit.snap_up(pitch * 8)
    for first, last in bands:
        if last - first >= need:
            break
    else:
        raise PlacementError(f"{array.name}: Q1 to Q9 need {need} nm of tracks, and at most "
                             f"{max(last - first for first, last in bands)} nm are free beside the taps' stacks")
    tracks_q = [first + kit.snap_up(pitch * number) for number in range(9)]
    for number, column in sorted(arbiters.items()):
        net = f"Q{number}"
        x, y = lane_spot(column, "Q", kit)
        up(x, y, net, 4)
        track = tracks_q[number - 1] + column.dy + gap
        m4.claim(net, x, track, y)
        d.line("Metal4", x, track, x, y, net)
        d.via3(x, track, net)
        # each port stands in the column of its place in stage order, clear of that column's tap and Q
        port = order[number - 1]
        port_x = port.dx + heights["port"]
        d.line("Metal3", x, track, port_x, track, net)
        d.via3(port_x, track, net)
        m4.claim(net, port_x, track, array_top)
        d.line("Metal4", port_x, track, port_x, array_top - half, net)
        pins[net] = Box(port_x - half, array_top - 4 * half, port_x + half, array_top)

    # supplies of the turned cells: Metal3 straps over their rails, VSS out to the guard ring, VDD down on
    # Metal4 to the ring row's VDD rail over the row's west end
    outer = array.boundary
    cells = list(arbiters.values()) + [clock]
    base = cells[0].dy + gap
    for net in ("VSS", "VDD"):
        y = base + heights[net]
        xs = sorted({rails(cell)[net] for cell in cells})
        for x in xs:
            up(x, y, net)
        if net == "VSS":
            ends = (outer.x0 + rule("Cnt_a") // 2 + rule("Cnt_c"), outer.x1 - rule("Cnt_a") // 2 - rule("Cnt_c"))
            for x in ends:
                up(x, y, net)
        else:
            west = kit.snap(min(cell.dx for cell in cells) / 2)
            rail = ring_top - (rule("Cnt_a") + 2 * rule("Cnt_c")) // 2
            d.via3(west, y, net)
            m4.claim(net, west, rail, y)
            d.line("Metal4", west, rail, west, y, net)
            # the landing on the rail runs up, clear of the first stage's CK line beside it
            up(west, rail, net, 4, tall=True)
            ends = (west, xs[-1])
        d.line("Metal3", ends[0], y, ends[1], y, net)
    del top
    return pins, m4
