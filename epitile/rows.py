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


class RowBuilder:
    """Draws one NMOS row, one PMOS row, or both sharing gate columns.

    Columns are gate positions. regions[i] is the diffusion left of column i, and
    regions[-1] the one right of the last column; None marks an uncontacted series
    node. A dummy finger is added at each end, so both end regions must be the supply.
    """

    def __init__(self, name, ports, rows, length=None, kit=None, lanes=2):
        self.kit = kit or Kit()
        self.rule = self.kit.rule
        self.placement = Placement(name, list(ports))
        length = length or self.rule("Gat_a1")
        self.length = length
        self.rows = {}
        count = None
        for side, (gates, regions) in rows.items():
            if side not in KINDS:
                raise PlacementError(f"{name}: row '{side}' is neither 'n' nor 'p'")
            if len(regions) != len(gates) + 1:
                raise PlacementError(f"{name}: row {side} has {len(gates)} gates but {len(regions)} regions")
            if count is not None and len(gates) != count:
                raise PlacementError(f"{name}: rows have different column counts")
            count = len(gates)
            supply = SUPPLY[side]
            if regions[0] != supply or regions[-1] != supply:
                raise PlacementError(f"{name}: row {side} must start and end on {supply} to take its dummies")
            if not gates or not all(isinstance(gate, Gate) for gate in gates):
                raise PlacementError(f"{name}: row {side} needs a Gate for every column")
            dummy_left = Gate(supply, gates[0].w, "rail")
            dummy_right = Gate(supply, gates[-1].w, "rail")
            self.rows[side] = ([dummy_left] + list(gates) + [dummy_right], [supply] + list(regions) + [supply])
        if count is None:
            raise PlacementError(f"{name}: no rows")
        if length < self.rule("Gat_a1"):
            raise PlacementError(f"{name}: gate length {length} nm is below the kit's minimum")
        self.columns = count + 2
        self.lanes = lanes
        self.node_count = 0
        self.layout_x()
        self.layout_y()

    # x positions

    def contacted(self, index):
        return any(regions[index] is not None for _, regions in self.rows.values())

    def unequal(self, index):
        """True where a contacted region sits between fingers of different widths."""
        for gates, regions in self.rows.values():
            if 0 < index < len(gates) and regions[index] is not None:
                left, right = gates[index - 1], gates[index]
                if left.w != right.w:
                    return True
        return False

    def layout_x(self):
        rule = self.rule
        reach = self.length // 2 + rule("Cnt_f") + rule("Cnt_a") // 2
        contacted = 2 * reach
        stepped = reach + rule("Cnt_a") // 2 + rule("Cnt_c") + rule("Gat_d") + self.length // 2
        bare = self.length + rule("Gat_b")
        end = rule("Cnt_c") + rule("Cnt_a") // 2 + reach
        self.x_gate = []
        x = end
        for column in range(self.columns):
            if column:
                if not self.contacted(column):
                    x += bare
                elif self.unequal(column):
                    x += stepped
                else:
                    x += contacted
            self.x_gate.append(x)
        self.width = x + end
        self.x_region = [self.x_gate[0] - reach]
        self.x_region += [(self.x_gate[i] + self.x_gate[i + 1]) // 2 for i in range(self.columns - 1)]
        self.x_region.append(self.x_gate[-1] + reach)
        self.x_contact = {}
        for side, (gates, regions) in self.rows.items():
            places = list(self.x_region)
            for index in range(1, len(gates)):
                left, right = gates[index - 1], gates[index]
                if left.w != right.w:
                    places[index] = self.x_gate[index - 1] + reach if left.w > right.w else self.x_gate[index] - reach
            self.x_contact[side] = places

    # y positions

    def layout_y(self):
        rule = self.rule
        self.tap = rule("Cnt_a") + 2 * rule("Cnt_c")
        dummy_contact = rule("Cnt_e") + rule("Cnt_a") + rule("Cnt_d") + rule("Gat_d")
        self.rail_gap = {"n": max(dummy_contact, rule("pSD_c1") + rule("pSD_j")),
                         "p": max(dummy_contact, rule("pSD_i") + rule("pSD_d"))}
        self.strap_inset = rule("Cnt_c") - rule("M1_c1")
        lane = rule("Cnt_a")
        widths = {side: max(g.w for g in gates) for side, (gates, _) in self.rows.items()}
        self.y = {}
        y = 0
        if "n" in self.rows:
            y = self.tap + self.rail_gap["n"]
            self.y["n"] = (y, y + widths["n"])
            band = y + widths["n"]
            lane1 = band + max(rule("Cnt_e"), rule("M1_b") - self.strap_inset)
        else:
            band = 0
            lane1 = rule("M1_b")
        self.lane_y = [lane1 + i * (lane + rule("M1_b")) for i in range(self.lanes)]
        top_lane = self.lane_y[-1] + lane
        if "p" in self.rows:
            bottom = top_lane + max(rule("Cnt_e"), rule("M1_b") - self.strap_inset)
            if "n" in self.rows:
                bottom = max(bottom, band + rule("NW_c") + rule("NW_d"), band + rule("pSD_i") + rule("pSD_j"))
            self.y["p"] = (bottom, bottom + widths["p"])
            tap0 = bottom + widths["p"] + self.rail_gap["p"]
            self.y["vdd_tap"] = (tap0, tap0 + self.tap)
            self.height = tap0 + self.tap
        else:
            self.height = top_lane + rule("M1_b")
        self.band = (band, self.y["p"][0] if "p" in self.rows else self.height)

    def lane(self, index):
        y0 = self.lane_y[index]
        return y0, y0 + self.rule("Cnt_a")

    def diffusion(self, side, width):
        """Activ span of a finger of this width, aligned to the band edge of its row."""
        y0, y1 = self.y[side]
        return (y1 - width, y1) if side == "n" else (y0, y0 + width)

    # drawing helpers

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

    def m2_line(self, x0, y0, x1, y1, net):
        half = self.rule("Mn_a") // 2
        if y0 == y1:
            return self.m2(min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half, net)
        return self.m2(x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half, net)

    def internal_net(self):
        self.node_count += 1
        return f"x{self.node_count}"

    # the rows

    def draw(self):
        for side, (gates, regions) in self.rows.items():
            nets = [net if net is not None else self.internal_net() for net in regions]
            self.draw_diffusion(side, gates, regions)
            self.draw_devices(side, gates, nets)
            self.draw_implants(side)
        self.draw_rails()
        self.draw_gates()
        self.placement.boundary = Box(0, 0, self.width, self.height)
        return self.placement

    def draw_diffusion(self, side, gates, regions):
        rule = self.rule
        half = self.length // 2
        for index, gate in enumerate(gates):
            y0, y1 = self.diffusion(side, gate.w)
            x = self.x_gate[index]
            self.shape("Activ.drawing", x - half, y0, x + half, y1)
        edge = rule("Cnt_a") // 2 + rule("Cnt_c")
        for index, net in enumerate(regions):
            left_gate = gates[index - 1] if index else None
            right_gate = gates[index] if index < len(gates) else None
            left = self.x_gate[index - 1] + half if index else self.x_region[0] - edge
            right = self.x_gate[index] - half if right_gate else self.x_region[-1] + edge
            widths = [g.w for g in (left_gate, right_gate) if g]
            narrow, wide = min(widths), max(widths)
            x = self.x_contact[side][index]
            y0, y1 = self.diffusion(side, narrow)
            self.shape("Activ.drawing", left, y0, right, y1)
            if wide != narrow:
                w0, w1 = self.diffusion(side, wide)
                if left_gate and left_gate.w == wide:
                    self.shape("Activ.drawing", left, w0, x + edge, w1)
                else:
                    self.shape("Activ.drawing", x - edge, w0, right, w1)
                y0, y1 = w0, w1
            if net is None:
                continue
            inset = rule("Cnt_c")
            self.contacts(x, y0 + inset, y1 - inset, net)
            s0, s1 = y0 + self.strap_inset, y1 - self.strap_inset
            if net == SUPPLY[side]:
                if side == "n":
                    s0 = self.tap // 2
                else:
                    s1 = self.height - self.tap // 2
            else:
                s0, s1 = self.min_area_span(s0, s1, side)
            self.strap_x(x, s0, s1, net)

    def via_y(self, side, width):
        """Height of a via on a strap of a finger this wide, clear of the band lanes."""
        y0, y1 = self.diffusion(side, width)
        reach = self.rule("V1_a") // 2 + self.rule("V1_c1")
        if side == "n":
            return min((y0 + y1) // 2, y1 - self.strap_inset - reach)
        return max((y0 + y1) // 2, y0 + self.strap_inset + reach)

    def min_area_span(self, s0, s1, side):
        """Lengthen a short strap away from the band so that it meets the Metal1 area rule."""
        need = self.kit.snap_up(-(-self.kit.area_rule("M1_d") // self.rule("Cnt_a")))
        if s1 - s0 >= need:
            return s0, s1
        if side == "n":
            return s1 - need, s1
        return s0, s0 + need

    def draw_devices(self, side, gates, nets):
        groups = {}
        order = []
        for index, gate in enumerate(gates):
            left, right = nets[index], nets[index + 1]
            dummy = index if index in (0, len(gates) - 1) else None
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
        x0 = self.x_region[0] - rule("Cnt_a") // 2 - rule("Cnt_c")
        x1 = self.x_region[-1] + rule("Cnt_a") // 2 + rule("Cnt_c")
        y0, y1 = self.y[side]
        if side == "p":
            grow = rule("pSD_c")
            self.shape("pSD.drawing", x0 - grow, y0 - rule("pSD_i"), x1 + grow, y1 + rule("pSD_i"))

    def draw_rails(self):
        rule = self.rule
        x0, x1 = 0, self.width
        if "n" in self.rows:
            self.tap_strip(x0, x1, 0, "ptap")
        if "p" in self.rows:
            self.tap_strip(x0, x1, self.y["vdd_tap"][0], "ntap")
            well_bottom = self.y["p"][0] - rule("NW_c")
            grow = max(rule("NW_c"), rule("NW_e"))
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
        self.contacts((y0 + y1) // 2, x0 + inset, x1 - inset, net, horizontal=True)
        self.m1(x0, y0, x1, y1, net)

    def draw_gates(self):
        rule = self.rule
        half = self.length // 2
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
            shared = len(spans) == 2 and len(nets) == 1
            if shared:
                low = min(s[2] for s in spans)
                high = max(s[3] for s in spans)
                self.shape("GatPoly.drawing", x - half, low, x + half, high)
            else:
                for _, _, low, high in spans:
                    self.shape("GatPoly.drawing", x - half, low, x + half, high)
            for side, gate, low, high in spans:
                if gate.contact is None:
                    continue
                if gate.contact == "rail":
                    y0, y1 = self.diffusion(side, gate.w)
                    if side == "n":
                        c1 = y0 - rule("Cnt_e")
                        c0 = c1 - rule("Cnt_a")
                        m0, m1 = self.tap // 2, c1 + rule("M1_c1")
                    else:
                        c0 = y1 + rule("Cnt_e")
                        c1 = c0 + rule("Cnt_a")
                        m0, m1 = c0 - rule("M1_c1"), self.height - self.tap // 2
                    self.shape("GatPoly.drawing", x - pad_half, c0 - rule("Cnt_d"), x + pad_half, c1 + rule("Cnt_d"))
                    self.shape("GatPoly.drawing", x - half, min(low, c0), x + half, max(high, c1))
                    self.shape("Cont.drawing", x - rule("Cnt_a") // 2, c0, x + rule("Cnt_a") // 2, c1, gate.net)
                    self.supply_fill(side, column, m0, m1, gate.net)
                    continue
                lane = int(gate.contact[1:]) - 1
                c0, c1 = self.lane(lane)
                self.shape("GatPoly.drawing", x - pad_half, c0 - rule("Cnt_d"), x + pad_half, c1 + rule("Cnt_d"))
                self.shape("GatPoly.drawing", x - half, min(low, c0), x + half, max(high, c1))
                self.shape("Cont.drawing", x - rule("Cnt_a") // 2, c0, x + rule("Cnt_a") // 2, c1, gate.net)
                self.m1(x - rule("Cnt_a") // 2 - rule("M1_c1"), c0, x + rule("Cnt_a") // 2 + rule("M1_c1"), c1, gate.net)

    def supply_fill(self, side, column, y0, y1, net):
        """Metal1 joining a dummy's gate contact to the straps beside it, so no notch is left."""
        half = self.rule("Cnt_a") // 2
        places = self.x_contact[side]
        left = places[column] - half
        right = places[column + 1] + half
        self.m1(left, y0, right, y1, net)

    # pins

    def pin(self, name, layer, x0, y0, x1, y1, side):
        self.placement.add_pin(name, layer, Box(x0, y0, x1, y1), side)

    def rail_pins(self):
        if "n" in self.rows:
            self.pin("VSS", "Metal1", 0, 0, self.width, self.tap, "south")
        if "p" in self.rows:
            y0 = self.y["vdd_tap"][0]
            self.pin("VDD", "Metal1", 0, y0, self.width, y0 + self.tap, "north")
