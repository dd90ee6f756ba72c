from dataclasses import dataclass

from .kit import Kit
from .placement import Box, Device, Placement, PlacementError

KINDS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
SUPPLY = {"n": "VSS", "p": "VDD"}


@dataclass
class Gate:
    """One finger in a row: its gate net, width and where its gate contact sits."""

    net: str
    w: int
    contact: str = None


@dataclass(frozen=True)
class Break:
    """A diffusion break: the diffusion ends on one net and starts again on another."""

    left: str
    right: str


@dataclass
class Part:
    """One piece of diffusion between two gates, or between a gate and the row end."""

    net: str
    left: Gate
    right: Gate
    x: int = None
    height: int = None
    landing: int = None


class Drawer:
    """Shapes of one placement on the kit's layers, with the kit's rule values at hand."""

    def __init__(self, placement, kit=None):
        self.kit = kit or Kit()
        self.rule = self.kit.rule
        self.placement = placement

    def min_length(self, width):
        """Shortest Metal1 of this width that meets the area rule."""
        return self.kit.snap_up(-(-self.kit.area_rule("M1_d") // width))

    def shape(self, layer, x0, y0, x1, y1, net=None):
        return self.placement.add_shape(layer, Box(x0, y0, x1, y1), net)

    def contacts(self, x, y0, y1, net, horizontal=False):
        """A line of contacts centred in [y0, y1] at x (or in [x0, x1] at y)."""
        rule = self.rule
        size, space = rule("Cnt_a"), rule("Cnt_b")
        count = max(1, (y1 - y0 + space) // (size + space))
        span = count * size + (count - 1) * space
        start = self.kit.snap(y0 + (y1 - y0 - span) / 2)
        boxes = []
        for i in range(count):
            c0 = start + i * (size + space)
            if horizontal:
                boxes.append(self.shape("Cont.drawing", c0, x - size // 2, c0 + size, x + size // 2, net))
            else:
                boxes.append(self.shape("Cont.drawing", x - size // 2, c0, x + size // 2, c0 + size, net))
        return boxes

    def m1(self, x0, y0, x1, y1, net):
        return self.shape("Metal1.drawing", x0, y0, x1, y1, net)

    def m2(self, x0, y0, x1, y1, net):
        return self.shape("Metal2.drawing", x0, y0, x1, y1, net)

    def strap_x(self, x, y0, y1, net):
        half = self.rule("Cnt_a") // 2
        return self.m1(x - half, y0, x + half, y1, net)

    def via1(self, x, y, net):
        """Via1 with Metal1 and Metal2 landings, long in y."""
        rule = self.rule
        half = rule("V1_a") // 2
        self.shape("Via1.drawing", x - half, y - half, x + half, y + half, net)
        m1_side, m1_end = half + rule("V1_c"), half + rule("V1_c1")
        m2_side, m2_end = half + rule("Vn_c"), half + rule("Vn_c1")
        m2_side = max(m2_side, rule("Mn_a") // 2)
        self.m1(x - m1_side, y - m1_end, x + m1_side, y + m1_end, net)
        self.m2(x - m2_side, y - m2_end, x + m2_side, y + m2_end, net)

    def via1_reach(self):
        """Half length of a Via1's Metal1 landing along its long side."""
        return self.rule("V1_a") // 2 + self.rule("V1_c1")

    def via1_across(self, x, y, net):
        """Via1 with a Metal1 landing long in x, for a lane, and a Metal2 landing long in y."""
        rule = self.rule
        half = rule("V1_a") // 2
        self.shape("Via1.drawing", x - half, y - half, x + half, y + half, net)
        self.m1(x - self.via1_reach(), y - half - rule("V1_c"), x + self.via1_reach(), y + half + rule("V1_c"), net)
        m2_side = max(half + rule("Vn_c"), rule("Mn_a") // 2)
        self.m2(x - m2_side, y - half - rule("Vn_c1"), x + m2_side, y + half + rule("Vn_c1"), net)

    def via2(self, x, y, net):
        """Via2 with Metal2 and Metal3 landings, long in x."""
        rule = self.rule
        half = rule("Vn_a") // 2
        self.shape("Via2.drawing", x - half, y - half, x + half, y + half, net)
        side, end = max(half + rule("Vn_c"), rule("Mn_a") // 2), half + rule("Vn_c1")
        self.m2(x - end, y - side, x + end, y + side, net)
        self.shape("Metal3.drawing", x - end, y - side, x + end, y + side, net)

    def via3(self, x, y, net):
        """Via3 with a Metal3 landing long in x and a Metal4 landing long in y, for Metal3 run along x and
        Metal4 along y."""
        rule = self.rule
        half = rule("Vn_a") // 2
        self.shape("Via3.drawing", x - half, y - half, x + half, y + half, net)
        side, end = max(half + rule("Vn_c"), rule("Mn_a") // 2), half + rule("Vn_c1")
        self.shape("Metal3.drawing", x - end, y - side, x + end, y + side, net)
        self.shape("Metal4.drawing", x - side, y - end, x + side, y + end, net)

    def line(self, layer, x0, y0, x1, y1, net):
        """A wire of the least width on Metal2 to Metal4, along x or along y."""
        half = self.rule("Mn_a") // 2
        if y0 == y1:
            return self.shape(f"{layer}.drawing", min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half, net)
        return self.shape(f"{layer}.drawing", x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half, net)

    def m2_line(self, x0, y0, x1, y1, net):
        half = self.rule("Mn_a") // 2
        if y0 == y1:
            return self.m2(min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half, net)
        return self.m2(x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half, net)

    def pin(self, name, layer, x0, y0, x1, y1, side):
        self.placement.add_pin(name, layer, Box(x0, y0, x1, y1), side)


class RowBuilder(Drawer):
    """Draws one NMOS row, one PMOS row, or both sharing gate columns.

    Columns are gate positions. regions[i] is the diffusion left of column i, and
    regions[-1] the one right of the last column; None marks an uncontacted series
    node. A dummy finger is added at each end. A row that ends on a signal net gets
    its dummy across a diffusion break, so that every dummy stays on the supply.

    A tile (ends="tile") has no dummies and ends on its supplies, with the end contacts
    centred on its boundary, so that tiles abut sharing that diffusion. Its end landings
    are as tall as the band, which every tile of a row must share (band, in nm per row).
    A tile's width and height are rounded up to the pitch (x, y in nm), and so are a cell's
    when a pitch is given.

    With lane_vias, the lanes stand far enough apart, and off the rows' straps, for a Via1
    landing anywhere along them.
    """

    def __init__(self, name, ports, rows, length=None, kit=None, lanes=2, ends="dummy", band=None, pitch=None,
                 lane_vias=False, rail_gap=None, least_width=0):
        super().__init__(Placement(name, list(ports)), kit)
        if ends not in ("dummy", "tile"):
            raise PlacementError(f"{name}: row ends must be 'dummy' or 'tile', not {ends!r}")
        self.tile = ends == "tile"
        self.rounded = self.tile or pitch is not None
        self.pitch = pitch or (self.kit.grid, self.kit.grid)
        if any(step <= 0 or step % self.kit.grid for step in self.pitch):
            raise PlacementError(f"{name}: pitch {self.pitch} nm is not a positive multiple of the {self.kit.grid} nm grid")
        band = band or {}
        length = length or self.rule("Gat_a1")
        if length < self.rule("Gat_a1"):
            raise PlacementError(f"{name}: gate length {length} nm is below the kit's minimum")
        self.length = length
        self.half_left = self.kit.snap_down(length / 2)
        self.half_right = length - self.half_left
        self.rows = {}
        self.band = {}
        count = None
        for side, (gates, regions) in rows.items():
            if side not in KINDS:
                raise PlacementError(f"{name}: row '{side}' is neither 'n' nor 'p'")
            if len(regions) != len(gates) + 1:
                raise PlacementError(f"{name}: row {side} has {len(gates)} gates but {len(regions)} regions")
            if count is not None and len(gates) != count:
                raise PlacementError(f"{name}: rows have different column counts")
            count = len(gates)
            if not gates or not all(isinstance(gate, Gate) for gate in gates):
                raise PlacementError(f"{name}: row {side} needs a Gate for every column")
            if regions[0] is None or regions[-1] is None:
                raise PlacementError(f"{name}: row {side} must end on contacted diffusion at both ends")
            supply = SUPPLY[side]
            if self.tile:
                if regions[0] != supply or regions[-1] != supply:
                    raise PlacementError(f"{name}: a tile's {side} row must end on {supply} at both ends")
                least = self.rule("Cnt_a") + 2 * self.rule("Cnt_c")
                self.band[side] = max([least, band.get(side, 0)] + [gate.w for gate in gates])
                self.rows[side] = (list(gates), list(regions))
                continue
            first = regions[0] if regions[0] == supply else Break(supply, regions[0])
            last = regions[-1] if regions[-1] == supply else Break(regions[-1], supply)
            gates = [Gate(supply, gates[0].w, "rail")] + list(gates) + [Gate(supply, gates[-1].w, "rail")]
            self.rows[side] = (gates, [supply, first] + list(regions[1:-1]) + [last, supply])
        if count is None:
            raise PlacementError(f"{name}: no rows")
        self.columns = count if self.tile else count + 2
        self.lanes = lanes
        self.lane_vias = lane_vias
        self.least_rail_gap = rail_gap or {}
        self.least_width = least_width
        self.node_count = 0
        self.parts = {side: [self.split(side, index) for index in range(self.columns + 1)] for side in self.rows}
        self.layout_x()
        self.layout_y()

    # x positions

    def split(self, side, index):
        """The parts of one region, left to right."""
        gates, regions = self.rows[side]
        left = gates[index - 1] if index else None
        right = gates[index] if index < self.columns else None
        region = regions[index]
        if isinstance(region, Break):
            return [Part(region.left, left, None), Part(region.right, None, right)]
        if self.tile and index in (0, self.columns):
            return [Part(region, left, right, landing=self.band[side])]
        return [Part(region, left, right)]

    def contact_height(self, part):
        """Activ height at a part's contact: the wider finger, or the least that encloses a contact."""
        if part.landing:
            return part.landing
        widths = [gate.w for gate in (part.left, part.right) if gate]
        if part.net is None:
            return max(widths)
        return max([self.rule("Cnt_a") + 2 * self.rule("Cnt_c")] + widths)

    def clearance(self, finger, height):
        """Gate edge to contact edge beside a finger, keeping a taller contact landing Gat_d off the gate."""
        if finger.w >= height:
            return self.rule("Cnt_f")
        return max(self.rule("Cnt_f"), self.rule("Gat_d") + self.rule("Cnt_c"))

    def span(self, part):
        """Length of diffusion a part needs between its gate edges, or to the row end."""
        rule = self.rule
        if part.net is None:
            return rule("Gat_b")
        height = self.contact_height(part)
        total = rule("Cnt_a")
        for gate in (part.left, part.right):
            total += self.clearance(gate, height) if gate else rule("Cnt_c")
        return total

    def gap(self, index):
        """Room for region index, the largest that any row needs."""
        needs = []
        for parts in self.parts.values():
            pieces = parts[index]
            needs.append(sum(self.span(part) for part in pieces) + (len(pieces) - 1) * self.rule("Act_b"))
        return max(needs)

    def layout_x(self):
        edge = self.rule("Cnt_a") // 2 + self.rule("Cnt_c")
        # a tile's end regions are halved by its boundary, through the end contacts
        halved = edge if self.tile else 0
        self.x_gate = []
        x = self.gap(0) - halved + self.half_left
        for column in range(self.columns):
            if column:
                x += self.length + self.gap(column)
            self.x_gate.append(x)
        self.width = max(x + self.half_right + self.gap(self.columns) - halved, self.least_width)
        if self.rounded:
            self.width = -(-self.width // self.pitch[0]) * self.pitch[0]
        if self.tile:
            edge = 0
        self.x_region = [edge]
        for index in range(1, self.columns):
            low, high = self.x_gate[index - 1] + self.half_right, self.x_gate[index] - self.half_left
            self.x_region.append(low + self.kit.snap_down((high - low) / 2))
        self.x_region.append(self.width - edge)
        for parts in self.parts.values():
            for index, pieces in enumerate(parts):
                self.place(index, pieces)
        self.x_contact = {side: [pieces[0].x for pieces in parts] for side, parts in self.parts.items()}

    def beyond(self):
        """How far a tile's end diffusion reaches past its boundary."""
        return self.rule("Cnt_a") // 2 + self.rule("Cnt_c") if self.tile else 0

    def edges(self, index):
        """Left and right end of region index: gate edges, or the row ends."""
        beyond = self.beyond()
        low = self.x_gate[index - 1] + self.half_right if index else -beyond
        high = self.x_gate[index] - self.half_left if index < self.columns else self.width + beyond
        return low, high

    def place(self, index, pieces):
        """Contact positions: at the row end, next to the wider finger, or in the middle."""
        half = self.rule("Cnt_a") // 2
        low, high = self.edges(index)
        for part in pieces:
            part.height = self.contact_height(part)
            if part.net is None:
                continue
            left = self.clearance(part.left, part.height) if part.left else None
            right = self.clearance(part.right, part.height) if part.right else None
            if left is None:
                part.x = self.x_region[0] if index == 0 else high - right - half
            elif right is None:
                part.x = self.x_region[-1] if index == self.columns else low + left + half
            elif left < right:
                part.x = low + left + half
            elif right < left:
                part.x = high - right - half
            else:
                part.x = self.x_region[index]

    # y positions

    def layout_y(self):
        rule = self.rule
        self.tap = rule("Cnt_a") + 2 * rule("Cnt_c")
        self.strap_inset = rule("Cnt_c") - rule("M1_c1")
        widths = {side: max(part.height for pieces in self.parts[side] for part in pieces) for side in self.rows}
        # a short signal strap is lengthened towards the rail, so the rail stands off far enough for it
        strap_room = {side: rule("M1_b") + self.strap_inset + self.min_length(rule("Cnt_a")) - widths[side]
                      for side in self.rows}
        dummy_contact = rule("Cnt_e") + rule("Cnt_a") + rule("Cnt_d") + rule("Gat_d")
        self.rail_gap = {"n": max(dummy_contact, rule("pSD_c1") + rule("pSD_j"), strap_room.get("n", 0),
                                  self.least_rail_gap.get("n", 0)),
                         "p": max(dummy_contact, rule("pSD_i") + rule("pSD_d"), strap_room.get("p", 0),
                                  self.least_rail_gap.get("p", 0))}
        lane = rule("Cnt_a")
        overhang = rule("V1_a") // 2 + rule("V1_c") - lane // 2 if self.lane_vias else 0
        off_band = max(rule("Cnt_e"), rule("M1_b") - self.strap_inset + overhang)
        self.y = {}
        y = 0
        if "n" in self.rows:
            y = self.tap + self.rail_gap["n"]
            self.y["n"] = (y, y + widths["n"])
            band = y + widths["n"]
            lane1 = band + off_band
        else:
            band = 0
            lane1 = rule("M1_b") + overhang
        self.lane_y = [lane1 + i * (lane + rule("M1_b") + 2 * overhang) for i in range(self.lanes)]
        top_lane = self.lane_y[-1] + lane
        if "p" in self.rows:
            bottom = top_lane + off_band
            if "n" in self.rows:
                bottom = max(bottom, band + rule("NW_c") + rule("NW_d"), band + rule("pSD_i") + rule("pSD_j"))
            self.y["p"] = (bottom, bottom + widths["p"])
            tap0 = bottom + widths["p"] + self.rail_gap["p"]
            self.y["vdd_tap"] = (tap0, tap0 + self.tap)
            self.height = tap0 + self.tap
        else:
            self.height = top_lane + rule("M1_b") + overhang
        if self.rounded:
            extra = -(-self.height // self.pitch[1]) * self.pitch[1] - self.height
            self.height += extra
            if "vdd_tap" in self.y:
                self.rail_gap["p"] += extra
                self.y["vdd_tap"] = tuple(y + extra for y in self.y["vdd_tap"])

    def lane(self, index):
        y0 = self.lane_y[index]
        return y0, y0 + self.rule("Cnt_a")

    def diffusion(self, side, width):
        """Activ span of a finger of this width, aligned to the band edge of its row."""
        y0, y1 = self.y[side]
        return (y1 - width, y1) if side == "n" else (y0, y0 + width)

    def internal_net(self):
        self.node_count += 1
        return f"x{self.node_count}"

    # the rows

    def draw(self):
        for side, (gates, _) in self.rows.items():
            self.draw_diffusion(side, gates)
            self.draw_devices(side, gates)
            self.draw_implants(side)
        self.draw_rails()
        self.draw_gates()
        self.placement.boundary = Box(0, 0, self.width, self.height)
        return self.placement

    def draw_diffusion(self, side, gates):
        rule = self.rule
        for index, gate in enumerate(gates):
            y0, y1 = self.diffusion(side, gate.w)
            x = self.x_gate[index]
            self.shape("Activ.drawing", x - self.half_left, y0, x + self.half_right, y1)
        edge = rule("Cnt_a") // 2 + rule("Cnt_c")
        for index, pieces in enumerate(self.parts[side]):
            low, high = self.edges(index)
            if pieces[0].net is None:
                self.series_diffusion(side, pieces[0], low, high)
                continue
            for number, part in enumerate(pieces):
                x0 = low if number == 0 and part.left else part.x - edge
                x1 = high if number == len(pieces) - 1 and part.right else part.x + edge
                self.contacted_diffusion(side, part, x0, x1)

    def series_diffusion(self, side, part, low, high):
        """An uncontacted node between two fingers, stepped Gat_d short of the narrower gate."""
        narrow, wide = sorted((part.left, part.right), key=lambda gate: gate.w)
        y0, y1 = self.diffusion(side, narrow.w)
        self.shape("Activ.drawing", low, y0, high, y1)
        if wide.w != narrow.w:
            y0, y1 = self.diffusion(side, wide.w)
            step = self.rule("Gat_d")
            if wide is part.left:
                self.shape("Activ.drawing", low, y0, high - step, y1)
            else:
                self.shape("Activ.drawing", low + step, y0, high, y1)

    def contacted_diffusion(self, side, part, x0, x1):
        """Diffusion from x0 to x1 around one contact, as tall as each finger beside it and as the landing."""
        rule = self.rule
        edge = rule("Cnt_a") // 2 + rule("Cnt_c")
        landing = (part.x - edge, part.x + edge)
        y0, y1 = self.diffusion(side, part.height)
        if {gate.w for gate in (part.left, part.right) if gate} == {part.height}:
            self.shape("Activ.drawing", x0, y0, x1, y1)
        else:
            self.shape("Activ.drawing", landing[0], y0, landing[1], y1)
            for gate, start, stop in ((part.left, x0, landing[0]), (part.right, landing[1], x1)):
                if gate and start < stop:
                    low, high = self.diffusion(side, gate.w)
                    self.shape("Activ.drawing", start, low, stop, high)
        inset = rule("Cnt_c")
        self.contacts(part.x, y0 + inset, y1 - inset, part.net)
        s0, s1 = y0 + self.strap_inset, y1 - self.strap_inset
        if part.net == SUPPLY[side]:
            if side == "n":
                s0 = self.tap // 2
            else:
                s1 = self.height - self.tap // 2
        else:
            s0, s1 = self.min_area_span(s0, s1, side)
        self.strap_x(part.x, s0, s1, part.net)

    def via_y(self, side, width):
        """Height of a via on a strap of a finger this wide, clear of the band lanes."""
        y0, y1 = self.diffusion(side, width)
        reach = self.rule("V1_a") // 2 + self.rule("V1_c1")
        middle = self.kit.snap_down((y0 + y1) / 2)
        if side == "n":
            return min(middle, y1 - self.strap_inset - reach)
        return max(middle, y0 + self.strap_inset + reach)

    def min_area_span(self, s0, s1, side):
        """Lengthen a short strap away from the band so that it meets the Metal1 area rule."""
        need = self.min_length(self.rule("Cnt_a"))
        if s1 - s0 >= need:
            return s0, s1
        if side == "n":
            return s1 - need, s1
        return s0, s0 + need

    def region_nets(self, side):
        """The net left and right of every column, naming each uncontacted node once."""
        lefts, rights = [], []
        for pieces in self.parts[side]:
            if pieces[0].net is None:
                net = self.internal_net()
                lefts.append(net)
                rights.append(net)
            else:
                lefts.append(pieces[0].net)
                rights.append(pieces[-1].net)
        return lefts, rights

    def draw_devices(self, side, gates):
        starts, ends = self.region_nets(side)
        groups = {}
        order = []
        for index, gate in enumerate(gates):
            left, right = ends[index], starts[index + 1]
            dummy = index if gate.contact == "rail" else None
            key = (gate.net, gate.w, frozenset((left, right)), dummy)
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((index, left, right))
        kind = KINDS[side]
        for number, key in enumerate(order, 1):
            net, width, _, end = key
            dummy = end is not None
            fingers = groups[key]
            index, left, right = fingers[0]
            source, drain = sorted((left, right), key=lambda n: (n != SUPPLY[side], n))
            if dummy:
                name = f"{side.upper()}D{number}"
            else:
                name = f"{side.upper()}{number}"
            self.placement.add_device(Device(
                name=name, kind=kind, w=width * len(fingers), l=self.length, fingers=len(fingers),
                x=self.x_gate[index], y=self.diffusion(side, width)[0],
                terminals={"d": drain, "g": net, "s": source, "b": SUPPLY[side]}, dummy=dummy))

    def draw_implants(self, side):
        rule = self.rule
        y0, y1 = self.y[side]
        if side == "p":
            grow = rule("pSD_c") + self.beyond()
            self.shape("pSD.drawing", -grow, y0 - rule("pSD_i"), self.width + grow, y1 + rule("pSD_i"))

    def draw_rails(self):
        rule = self.rule
        x0, x1 = 0, self.width
        if "n" in self.rows:
            self.tap_strip(x0, x1, 0, "ptap")
        if "p" in self.rows:
            self.tap_strip(x0, x1, self.y["vdd_tap"][0], "ntap")
            well_bottom = self.y["p"][0] - rule("NW_c")
            grow = max(rule("NW_c"), rule("NW_e")) + self.beyond()
            self.shape("NWell.drawing", -grow, well_bottom, self.width + grow, self.height + rule("NW_e"))

    def tap_strip(self, x0, x1, y0, style):
        """A contacted tap line under a Metal1 rail."""
        rule = self.rule
        net = "VSS" if style == "ptap" else "VDD"
        y1 = y0 + self.tap
        self.shape("Activ.drawing", x0, y0, x1, y1)
        if style == "ptap":
            grow = rule("pSD_c1")
            self.shape("pSD.drawing", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
        inset = rule("Cnt_c")
        if self.tile:
            inset = max(inset, self.kit.snap_up(rule("Cnt_b") / 2))
        self.contacts((y0 + y1) // 2, x0 + inset, x1 - inset, net, horizontal=True)
        self.m1(x0, y0, x1, y1, net)

    def gate_poly(self, x, y0, y1):
        return self.shape("GatPoly.drawing", x - self.half_left, y0, x + self.half_right, y1)

    def draw_gates(self):
        rule = self.rule
        pad_half = rule("Cnt_a") // 2 + rule("Cnt_d")
        endcap = rule("Gat_c")
        for column in range(self.columns):
            x = self.x_gate[column]
            spans = []
            for side, (gates, _) in self.rows.items():
                gate = gates[column]
                y0, y1 = self.diffusion(side, gate.w)
                spans.append((side, gate, y0 - endcap, y1 + endcap))
            nets = {gate.net for _, gate, _, _ in spans}
            if len(spans) == 2 and len(nets) == 1:
                self.gate_poly(x, min(s[2] for s in spans), max(s[3] for s in spans))
            else:
                for _, _, low, high in spans:
                    self.gate_poly(x, low, high)
            for side, gate, low, high in spans:
                if gate.contact is None:
                    continue
                if gate.contact == "rail":
                    self.rail_contact(side, column, gate, low, high)
                    continue
                c0, c1 = self.lane(int(gate.contact[1:]) - 1)
                self.shape("GatPoly.drawing", x - pad_half, c0 - rule("Cnt_d"), x + pad_half, c1 + rule("Cnt_d"))
                self.gate_poly(x, min(low, c0), max(high, c1))
                self.shape("Cont.drawing", x - rule("Cnt_a") // 2, c0, x + rule("Cnt_a") // 2, c1, gate.net)
                self.m1(x - rule("Cnt_a") // 2 - rule("M1_c1"), c0, x + rule("Cnt_a") // 2 + rule("M1_c1"), c1, gate.net)

    def rail_contact(self, side, column, gate, low, high):
        """A dummy's gate contact between its diffusion and the rail, Cnt_e clear of every landing beside it."""
        rule = self.rule
        x = self.x_gate[column]
        pad_half = rule("Cnt_a") // 2 + rule("Cnt_d")
        tallest = max(gate.w, self.parts[side][column][-1].height, self.parts[side][column + 1][0].height)
        y0, y1 = self.diffusion(side, tallest)
        if side == "n":
            c1 = y0 - rule("Cnt_e")
            c0 = c1 - rule("Cnt_a")
            m0, m1 = self.tap // 2, c1 + rule("M1_c1")
        else:
            c0 = y1 + rule("Cnt_e")
            c1 = c0 + rule("Cnt_a")
            m0, m1 = c0 - rule("M1_c1"), self.height - self.tap // 2
        self.shape("GatPoly.drawing", x - pad_half, c0 - rule("Cnt_d"), x + pad_half, c1 + rule("Cnt_d"))
        self.gate_poly(x, min(low, c0), max(high, c1))
        self.shape("Cont.drawing", x - rule("Cnt_a") // 2, c0, x + rule("Cnt_a") // 2, c1, gate.net)
        self.supply_fill(side, column, m0, m1, gate.net)

    def supply_fill(self, side, column, y0, y1, net):
        """Metal1 joining a dummy's gate contact to the straps beside it, so no notch is left."""
        half = self.rule("Cnt_a") // 2
        left = self.parts[side][column][-1].x - half
        right = self.parts[side][column + 1][0].x + half
        self.m1(left, y0, right, y1, net)

    def rail_pins(self):
        if "n" in self.rows:
            self.pin("VSS", "Metal1", 0, 0, self.width, self.tap, "south")
        if "p" in self.rows:
            y0 = self.y["vdd_tap"][0]
            self.pin("VDD", "Metal1", 0, y0, self.width, y0 + self.tap, "north")
