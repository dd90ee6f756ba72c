from dataclasses import dataclass

from .placement import PlacementError
from .rows import SUPPLY, Break, Gate, RowBuilder

PORTS = ["VDD", "VSS", "T", "REF", "CK", "CKB", "Q"]

# finger count of each device table, every other device being one finger; the foot and the head have one
# finger in each half of the latch
FINGERS = {"hold_nmos": 2, "hold_pmos": 2, "load_nmos": 2, "load_pmos": 2, "foot_nmos": 2, "head_pmos": 2}
DEVICES = ("hold_nmos", "hold_pmos", "load_nmos", "load_pmos", "latch_nmos", "latch_pmos", "foot_nmos", "head_pmos",
           "enable_nmos", "enable_pmos", "gating_nmos", "gating_pmos", "nand_nmos", "nand_pmos")

# lanes between two terminals of different nets that run towards each other in one column
APART = 2

# the cell's size is rounded to this step, in nm: its width to ring_tdc's pitch grid, and its height to
# 0.1 um, so that an arbiter turned upright fills a column as wide as a ring stage
PITCH = (50, 100)


@dataclass
class Terminal:
    net: str
    x: int
    side: str
    kind: str
    height: int = None
    # where the p row's contact of a column met from both rows stands, when not at x
    x_p: int = None
    height_p: int = None


def hold(sizes):
    """REF onto REFH through a gate that is open while CK is low, in two fingers each side of REFH."""
    n = [Gate("CKB", sizes["hold_nmos"]), Gate("CKB", sizes["hold_nmos"])]
    p = [Gate("CK", sizes["hold_pmos"]), Gate("CK", sizes["hold_pmos"])]
    return n, p, ["REF", "REFH", "REF"], ["REF", "REFH", "REF"]


def load_copy(sizes):
    """Gates on REFH of the size of the tap's LAP-buffer input, with their channels on the rails."""
    n = [Gate("REFH", sizes["load_nmos"]), Gate("REFH", sizes["load_nmos"])]
    p = [Gate("REFH", sizes["load_pmos"]), Gate("REFH", sizes["load_pmos"])]
    return n, p, ["VSS", "VSS", "VSS"], ["VDD", "VDD", "VDD"]


def latch(sizes):
    """The cross-coupled inverters on T and REFH, powered through a foot on EN and a head on ENB.

    Each half stands on its own foot and head, mirrored about the diffusion break between T and REFH.
    """
    n = [Gate("EN", sizes["foot_nmos"]), Gate("REFH", sizes["latch_nmos"]), Gate("T", sizes["latch_nmos"]),
         Gate("EN", sizes["foot_nmos"])]
    p = [Gate("ENB", sizes["head_pmos"]), Gate("REFH", sizes["latch_pmos"]), Gate("T", sizes["latch_pmos"]),
         Gate("ENB", sizes["head_pmos"])]
    return (n, p, ["VSS", "FOOT", Break("T", "REFH"), "FOOT", "VSS"],
            ["VDD", "HEAD", Break("T", "REFH"), "HEAD", "VDD"])


def enable(sizes):
    """EN one inverter after CKB, and ENB one after EN, so the latch powers up once the tap is held."""
    n = [Gate("CKB", sizes["enable_nmos"]), Gate("EN", sizes["enable_nmos"])]
    p = [Gate("CKB", sizes["enable_pmos"]), Gate("EN", sizes["enable_pmos"])]
    return n, p, ["VSS", Break("EN", "ENB"), "VSS"], ["VDD", Break("EN", "ENB"), "VDD"]


def nand_pair(sizes, key, first, second, inputs_first, inputs_second):
    """Two NAND2 gates sharing a VDD contact: first from inputs_first, second from inputs_second.

    Each gate's outer input is nearer its supply and its inner input nearer its output.
    """
    outer_first, inner_first = inputs_first
    inner_second, outer_second = inputs_second
    nets = (outer_first, inner_first, inner_second, outer_second)
    n = [Gate(net, sizes[f"{key}_nmos"]) for net in nets]
    p = [Gate(net, sizes[f"{key}_pmos"]) for net in nets]
    return n, p, ["VSS", None, Break(first, second), None, "VSS"], ["VDD", first, "VDD", second, "VDD"]


def chained(groups):
    """Device groups laid end to end in both rows, sharing a region where neighbours meet on one net."""
    n, p, n_regions, p_regions = [], [], [], []
    for group_n, group_p, own_n, own_p in groups:
        n += group_n
        p += group_p
        for regions, own in ((n_regions, own_n), (p_regions, own_p)):
            if regions:
                last = regions.pop()
                own = [last if last == own[0] else Break(last, own[0])] + own[1:]
            regions += own
    return n, p, n_regions, p_regions


def rows(sizes):
    """Gates and regions of both rows, from west to east: REF's hold and its load, the latch, its enable,
    the gating into the SR latch and the SR latch."""
    groups = [hold(sizes), load_copy(sizes), latch(sizes), enable(sizes),
              nand_pair(sizes, "gating", "SETB", "RSTB", ("EN", "T"), ("REFH", "EN")),
              nand_pair(sizes, "nand", "Q", "QB", ("QB", "SETB"), ("RSTB", "Q"))]
    return chained(groups)


def terminals(builder):
    """Where every signal net meets the channel: region contacts and gate columns, by side or both.

    A region whose contacts carry one net in both rows is one column, even where the two contacts
    stand apart because the fingers beside them differ in width.
    """
    found = []
    for index in range(builder.columns + 1):
        pieces = {side: [part for part in builder.parts[side][index] if part.net not in (None, SUPPLY[side])]
                  for side in builder.rows}
        twins = {part.net: part for part in pieces["p"]}
        for part in pieces["n"]:
            twin = twins.pop(part.net, None)
            if twin:
                found.append(Terminal(part.net, part.x, "both", "region", part.height, twin.x, twin.height))
            else:
                found.append(Terminal(part.net, part.x, "n", "region", part.height))
        found += [Terminal(part.net, part.x, "p", "region", part.height) for part in twins.values()]
    gates_n, gates_p = builder.rows["n"][0], builder.rows["p"][0]
    for column, (gate_n, gate_p) in enumerate(zip(gates_n, gates_p)):
        x = builder.x_gate[column]
        if gate_n.contact == "rail" or gate_p.contact == "rail":
            for side, gate in (("n", gate_n), ("p", gate_p)):
                if gate.contact != "rail":
                    found.append(Terminal(gate.net, x, side, "gate"))
            continue
        if gate_n.net == gate_p.net:
            found.append(Terminal(gate_n.net, x, "both", "gate"))
        else:
            found.append(Terminal(gate_n.net, x, "n", "gate"))
            found.append(Terminal(gate_p.net, x, "p", "gate"))
    return found


def constraints(found, builder):
    """Pairs (lower, upper) of nets whose lanes must stand APART lanes apart, lower nearer the n row."""
    rule = builder.rule
    reach = rule("Mn_a") + rule("Mn_b")
    pairs = set()
    for low in found:
        for high in found:
            if low.net == high.net or low.side != "n" or high.side != "p":
                continue
            if low.kind == "gate" and high.kind == "gate" and low.x == high.x:
                pairs.add((low.net, high.net))
            if low.kind == "region" and high.kind == "region" and abs(low.x - high.x) < reach:
                pairs.add((low.net, high.net))
    for column in (terminal for terminal in found if terminal.side == "both" and terminal.kind == "region"):
        for other in found:
            near = min(abs(other.x - column.x), abs(other.x - column.x_p))
            if other.net != column.net and other.kind == "region" and near < reach:
                raise PlacementError(f"{builder.placement.name}: net {other.net} has no room beside the "
                                     f"column of {column.net}")
    return pairs


def intervals(found, builder):
    """Extent of every net's lane, from its leftmost to its rightmost landing, at least the Metal1 area long."""
    pad = builder.rule("Cnt_a") // 2 + builder.rule("M1_c1")
    reach = builder.via1_reach()
    least = builder.min_length(builder.rule("Cnt_a"))
    spans = {}
    for terminal in found:
        half = reach if terminal.kind == "region" else pad
        low, high = spans.get(terminal.net, (terminal.x - half, terminal.x + half))
        if terminal.x_p is not None:
            low, high = min(low, terminal.x_p - half), max(high, terminal.x_p + half)
        spans[terminal.net] = (min(low, terminal.x - half), max(high, terminal.x + half))
    for net, (low, high) in spans.items():
        short = least - (high - low)
        if short > 0:
            grow = builder.kit.snap_up(short / 2)
            spans[net] = (low - grow, high + grow)
    return spans


def stack_clearance(kit):
    """How far a via stack on a lane must stand, along the lane, from another net's Metal2 stub, and from a
    contact or via of its own lane: its square Metal2 landing a Metal2 space off the stub, and its landings
    a space off those of its own lane's vias and contacts, so that no notch is left."""
    rule = kit.rule
    area = kit.area_rule("Mn_d")
    side = max(kit.snap_up(area ** 0.5), rule("Mn_a"))
    while side * side < area:
        side += kit.grid
    reach = rule("V1_a") // 2 + rule("V1_c1")
    stub = side // 2 + rule("Mn_b") + rule("Mn_a") // 2
    own = max(stub, 2 * reach + rule("M1_b"))
    return side, stub, own


def reachable(net, extent, found, builder, taken):
    """Where along the channel a via stack from above lands on a port's lane, and the lane's extent,
    lengthened where needed to take it.

    The stack stands clear of every other net's Metal2 stub, of its own lane's contacts and vias, and of
    the stacks already taken, whose square landings it must not meet on any lane.
    """
    side, stub, own = stack_clearance(builder.kit)
    apart = side + builder.rule("Mn_b")
    reach = builder.rule("V1_a") // 2 + builder.rule("V1_c1")
    stubs, marks = [], []
    for terminal in found:
        xs = [terminal.x] + ([terminal.x_p] if terminal.x_p is not None else [])
        if terminal.net != net and terminal.kind == "region":
            stubs += xs
        elif terminal.net == net:
            marks.append(terminal.x)
    low, high = extent
    step = builder.kit.grid
    for distance in range(0, builder.width, step):
        for along in (low + reach + distance, high - reach - distance, low + reach - distance, high - reach + distance):
            if along - max(reach, side // 2) < 0 or along + max(reach, side // 2) > builder.width:
                continue
            if (all(abs(along - x) >= stub for x in stubs) and all(abs(along - x) >= own for x in marks)
                    and all(abs(along - x) >= apart for x in taken)):
                return along, (min(low, along - reach), max(high, along + reach))
    raise PlacementError(f"{builder.placement.name}: no place along the channel for a via stack on {net}")


def assign_lanes(spans, pairs, space, name="arbiter"):
    """Lane of every net, lowest first, keeping each constraint's lower net APART lanes below its upper net.

    The constrained nets are taken first, in order of their depth in the constraints and then from left
    to right, and the free nets after them from left to right. Each goes into the lowest lane that its
    constraints allow and that is free over its extent.
    """
    below = {net: set() for net in spans}
    for low, high in pairs:
        below[high].add(low)
    depth = {}

    def level(net, trail=()):
        if net in trail:
            raise PlacementError(f"{name}: the lane constraints of nets {sorted(trail)} form a loop")
        if net not in depth:
            depth[net] = max((level(other, trail + (net,)) + 1 for other in below[net]), default=0)
        return depth[net]

    for net in spans:
        level(net)
    lanes, used = {}, []
    bound = {net for pair in pairs for net in pair}
    for net in sorted(spans, key=lambda net: (net not in bound, depth[net], spans[net][0], net)):
        low, high = spans[net]
        lane = max((lanes[other] + APART for other in below[net]), default=0)
        while True:
            while len(used) <= lane:
                used.append([])
            if all(high + space <= start or stop + space <= low for start, stop in used[lane]):
                break
            lane += 1
        used[lane].append((low, high))
        lanes[net] = lane
    return lanes


def arbiter(name, sizes, length, kit=None):
    """The rising-edge arbiter: a latch on the held tap T and the held reference REFH, gated into a NAND SR latch.

    One NMOS and one PMOS row share gate columns, and every signal net runs on a Metal1 lane of the
    channel between them, reached from its region contacts by Metal2 and from its gates by poly.
    Q rises when T stands above REF at the rising edge of CK.
    """
    n, p, n_regions, p_regions = rows(sizes)
    return laned(name, PORTS, {"n": (n, n_regions), "p": (p, p_regions)}, length, kit)


def laned(name, ports, layout_rows, length, kit=None, pitch=PITCH):
    """One NMOS and one PMOS row sharing gate columns, every signal net on a Metal1 lane between them."""
    trial = RowBuilder(name, ports, layout_rows, length, kit, lanes=1, lane_vias=True, pitch=pitch)
    found = terminals(trial)
    spans = intervals(found, trial)
    stacks = {}
    for port in ports:
        if port in spans and port not in SUPPLY.values():
            stacks[port], spans[port] = reachable(port, spans[port], found, trial, list(stacks.values()))
    lanes = assign_lanes(spans, constraints(found, trial), trial.rule("M1_b"), name)
    count = 1 + max(lanes.values())

    # a dummy's poly comes down to the channel's edge, so no gate of the other row is contacted on the top lane
    columns = trial.x_gate
    for terminal in found:
        if terminal.kind == "gate" and terminal.side == "n" and lanes[terminal.net] == count - 1:
            column = columns.index(terminal.x)
            if trial.rows["p"][0][column].contact == "rail":
                count += 1
                break

    # gate contacts on their nets' lanes
    for side in ("n", "p"):
        gates = layout_rows[side][0]
        for index, gate in enumerate(gates):
            if gate.contact == "rail":
                continue
            other = layout_rows["p" if side == "n" else "n"][0][index]
            if side == "p" and other.net == gate.net and other.contact != "rail":
                continue
            gate.contact = f"L{lanes[gate.net] + 1}"
    builder = RowBuilder(name, ports, layout_rows, length, kit, lanes=count, lane_vias=True, pitch=pitch)
    placement = builder.draw()
    if builder.x_gate != trial.x_gate:
        raise PlacementError(f"{name}: gate columns moved between the trial and the drawn rows")

    # lanes, and region contacts down or up to them on Metal2
    boxes = {}
    for net, (low, high) in sorted(spans.items()):
        y0, y1 = builder.lane(lanes[net])
        boxes[net] = builder.m1(low, y0, high, y1, net).box
    for terminal in found:
        if terminal.kind != "region":
            continue
        y0, y1 = builder.lane(lanes[terminal.net])
        middle = (y0 + y1) // 2
        ends = [middle]
        for side in ("n", "p") if terminal.side == "both" else (terminal.side,):
            if side == "p" and terminal.x_p is not None:
                y = builder.via_y("p", terminal.height_p)
                builder.via1(terminal.x_p, y, terminal.net)
                builder.m2_line(terminal.x_p, y, terminal.x, y, terminal.net)
            else:
                y = builder.via_y(side, terminal.height)
                builder.via1(terminal.x, y, terminal.net)
            ends.append(y)
        builder.m2_line(terminal.x, min(ends), terminal.x, max(ends), terminal.net)
        builder.via1_across(terminal.x, middle, terminal.net)

    # pins on the lanes, and every inner net named for the benches
    half = builder.rule("Cnt_a") // 2
    for port in ports:
        if port in boxes and port not in SUPPLY.values():
            box = boxes[port]
            x = builder.kit.snap((box.x0 + box.x1) / 2)
            builder.pin(port, "Metal1", x - half, box.y0, x + half, box.y1, "west")
    for net, box in sorted(boxes.items()):
        if net not in ports:
            placement.add_label(net, "Metal1", box)
    placement.lanes = dict(boxes)
    placement.stacks = stacks
    builder.rail_pins()
    return placement, builder


CLOCK_PORTS = ["VDD", "VSS", "STOP", "CK", "CKB"]
CLOCK_STAGES = ("input", "buffer", "predrive", "stop", "ck", "ckb")
CLOCK_DEVICES = tuple(f"{stage}_{side}mos" for stage in CLOCK_STAGES for side in "np")

# input, output and the device table of every stage, west to east. STOP's own inverter is small, so the
# pin's edge does not set the clocks' timing. CK follows STOP through three more inverters and CKB through
# two, and the extra inverter sets how late CK rises against CKB's fall
CLOCK_CHAIN = (("input", "STOP", "STOPN"), ("buffer", "STOPN", "STOPI"), ("predrive", "STOPN", "STOPD"),
               ("stop", "STOPI", "STOPB"), ("ck", "STOPB", "CK"), ("ckb", "STOPD", "CKB"))


def clock_rows(sizes, fingers):
    """The clock generator's rows, every stage an inverter of an even finger count that starts and ends on
    the supplies, so that neighbouring stages share their supply regions. fingers gives each stage's count."""
    groups = []
    for key, gate, out in CLOCK_CHAIN:
        count = fingers[key]
        if count % 2:
            raise PlacementError(f"the clock generator's {key} stage takes an even finger count, not {count}")
        n = [Gate(gate, sizes[f"{key}_nmos"]) for _ in range(count)]
        p = [Gate(gate, sizes[f"{key}_pmos"]) for _ in range(count)]
        regions = [(out if index % 2 else None) for index in range(count + 1)]
        groups.append((n, p, [net or "VSS" for net in regions], [net or "VDD" for net in regions]))
    return chained(groups)


def clock_generator(name, sizes, fingers, length, kit=None, width=None):
    """CK and CKB from STOP for the arbiters and the frozen taps of ring_tdc, drawn as long as width, so that
    its rails run the whole height of the arbiters beside it."""
    n, p, n_regions, p_regions = clock_rows(sizes, fingers)
    pitch = (width or PITCH[0], PITCH[1])
    return laned(name, CLOCK_PORTS, {"n": (n, n_regions), "p": (p, p_regions)}, length, kit, pitch=pitch)
