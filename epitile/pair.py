from .placement import PlacementError
from .rows import SUPPLY, Gate, RowBuilder

DRAIN = {"A": "DA", "B": "DB"}
GATE = {"A": "DB", "B": "DA"}

# lanes counted from the diffusion outwards: the source line nearest, then each drain's gate line
LANE_ORDER = ("S", "DA", "DB")


def pair_order(fingers):
    """Device of each finger, left to right: A B for one finger each, A B B A repeated for an even count."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise PlacementError(f"a cross-coupled pair takes a positive whole number of fingers, not {fingers!r}")
    if fingers == 1:
        return ["A", "B"]
    if fingers % 2:
        raise PlacementError(f"a cross-coupled pair is drawn A B with 1 finger per device or common-centroid "
                             f"(A B B A) with an even count, so {fingers} fingers per device cannot be drawn")
    return ["A", "B", "B", "A"] * (fingers // 2)


def pair_regions(order):
    """Net of the diffusion left of every finger and right of the last, sharing S wherever neighbours allow."""
    regions = [DRAIN[order[0]]]
    for device in order:
        left = regions[-1]
        if left not in (DRAIN[device], "S"):
            raise PlacementError(f"finger of device {device} cannot stand on {left}")
        regions.append("S" if left == DRAIN[device] else DRAIN[device])
    return regions


def lane_labels(side):
    labels = {net: f"L{index + 1}" for index, net in enumerate(LANE_ORDER)}
    if side == "p":
        # a lone p row has its lanes below it, so the last lane is the one next to the diffusion
        labels = {net: f"L{len(LANE_ORDER) - index}" for index, net in enumerate(LANE_ORDER)}
    return labels


def cross_pair(name, side, width, length, fingers, kit=None):
    """Two devices of one type sharing source S, the gate of each on the other's drain.

    Device A drains to DA with its gate on DB, and device B drains to DB with its gate on DA.
    The row ends on DA, so both end dummies stand across a diffusion break.
    """
    supply = SUPPLY[side]
    order = pair_order(fingers)
    regions = pair_regions(order)
    labels = lane_labels(side)
    gates = [Gate(GATE[device], width, labels[GATE[device]]) for device in order]
    builder = RowBuilder(name, ["DA", "DB", "S", supply], {side: (gates, regions)}, length, kit,
                         lanes=len(LANE_ORDER), lane_vias=True)
    placement = builder.draw()
    rule = builder.rule
    half = rule("Cnt_a") // 2
    pad = half + rule("M1_c1")
    reach = builder.via1_reach()
    lanes = {net: builder.lane(int(label[1:]) - 1) for net, label in labels.items()}

    # contacted pieces of the pair's own regions, which sit between the end dummies
    pieces = [next(part for part in builder.parts[side][index + 1] if part.net == net)
              for index, net in enumerate(regions)]

    # sources up to their lane and along it
    y0, y1 = builder.y[side]
    lane0, lane1 = lanes["S"]
    sources = [part.x for part in pieces if part.net == "S"]
    for x in sources:
        if side == "n":
            builder.strap_x(x, y1 - builder.strap_inset, lane1, "S")
        else:
            builder.strap_x(x, lane0, y0 + builder.strap_inset, "S")
    builder.m1(sources[0] - half, lane0, sources[-1] + half, lane1, "S")
    builder.pin("S", "Metal1", sources[0] - half, lane0, sources[0] + half, lane1, "west")

    # each drain on Metal2 to the lane of the gates it drives, crossing the lanes between
    ends = {}
    for net in ("DA", "DB"):
        lane0, lane1 = lanes[net]
        middle = (lane0 + lane1) // 2
        reaches = []
        for part in pieces:
            if part.net != net:
                continue
            y = builder.via_y(side, part.height)
            builder.via1(part.x, y, net)
            builder.m2_line(part.x, y, part.x, middle, net)
            builder.via1_across(part.x, middle, net)
            reaches += [part.x - reach, part.x + reach]
        for column, gate in enumerate(gates, 1):
            if gate.net == net:
                x = builder.x_gate[column]
                reaches += [x - pad, x + pad]
        low, high = min(reaches), max(reaches)
        short = builder.min_length(lane1 - lane0) - (high - low)
        grow = builder.kit.snap_up(max(0, short) / 2)
        builder.m1(low - grow, lane0, high + grow, lane1, net)
        ends[net] = (low - grow, high + grow)

    builder.pin("DA", "Metal1", ends["DA"][0], lanes["DA"][0], ends["DA"][0] + 2 * half, lanes["DA"][1], "west")
    builder.pin("DB", "Metal1", ends["DB"][1] - 2 * half, lanes["DB"][0], ends["DB"][1], lanes["DB"][1], "east")
    builder.rail_pins()
    return placement, builder
