from .placement import Box, PlacementError
from .rows import SUPPLY, Gate, RowBuilder


def device_row(name, side, width, length, fingers, gate="G", drain="D", kit=None):
    """Fingers of one device in one diffusion, with a dummy at each end.

    An odd finger count ends on the drain, so the dummy there stands across a diffusion break.
    """
    if fingers < 1:
        raise PlacementError(f"{name}: a device row takes at least one finger (got {fingers})")
    supply = SUPPLY[side]
    gates = [Gate(gate, width, "L1") for _ in range(fingers)]
    regions = [supply if i % 2 == 0 else drain for i in range(fingers + 1)]
    builder = RowBuilder(name, [drain, gate, supply], {side: (gates, regions)}, length, kit, lanes=1)
    placement = builder.draw()
    rule = builder.rule

    # gate line, lengthened for a lone finger so that it meets the Metal1 area rule
    lane0, lane1 = builder.lane(0)
    first, last = builder.x_gate[1], builder.x_gate[-2]
    pad = rule("Cnt_a") // 2 + rule("M1_c1")
    short = builder.min_length(lane1 - lane0) - (last - first + 2 * pad)
    grow = builder.kit.snap_up(max(0, short) / 2)
    builder.m1(first - pad - grow, lane0, last + pad + grow, lane1, gate)

    drains = [builder.x_contact[side][i] for i in range(2, fingers + 2, 2)]
    middle = builder.via_y(side, width)
    if len(drains) > 1:
        for x in drains:
            builder.via1(x, middle, drain)
        builder.m2_line(drains[0], middle, drains[-1], middle, drain)

    half = rule("Cnt_a") // 2
    builder.pin(gate, "Metal1", first - pad, lane0, first + pad, lane1, "west")
    metal = "Metal2" if len(drains) > 1 else "Metal1"
    builder.pin(drain, metal, drains[-1] - half, middle - half, drains[-1] + half, middle + half, "east")
    builder.rail_pins()
    return placement, builder


def nand_stage(name, nmos, pmos, tap_nmos, tap_pmos, length, stages=2, kit=None):
    """NAND2 ring stages in a row, each with its tap inverter, sharing supply diffusion.

    Stage k drives stage k+1 and its own tap inverter, so every stage but the last carries its ring load.
    Each NAND2 is drawn B A A B with two parallel series stacks in the NMOS row.
    """
    if stages < 1:
        raise PlacementError(f"{name}: at least one stage")
    inputs = ["IN"] + [f"N{k}" for k in range(1, stages)]
    outputs = [f"N{k}" for k in range(1, stages + 1)]
    taps = [f"T{k}" for k in range(1, stages + 1)]
    ports = ["VDD", "VSS", "EN", "IN"] + outputs + taps
    n_gates, p_gates, n_regions, p_regions = [], [], ["VSS"], ["VDD"]
    for stage in range(stages):
        a, out, tap = inputs[stage], outputs[stage], taps[stage]
        n_gates += [Gate("EN", nmos, "L1"), Gate(a, nmos, "L2"), Gate(a, nmos), Gate("EN", nmos, "L1"),
                    Gate(out, tap_nmos, "L2"), Gate(out, tap_nmos, "L2")]
        p_gates += [Gate("EN", pmos), Gate(a, pmos), Gate(a, pmos), Gate("EN", pmos),
                    Gate(out, tap_pmos), Gate(out, tap_pmos)]
        n_regions += [None, out, None, "VSS", tap, "VSS"]
        p_regions += [out, "VDD", out, "VDD", tap, "VDD"]
    builder = RowBuilder(name, ports, {"n": (n_gates, n_regions), "p": (p_gates, p_regions)}, length, kit)
    placement = builder.draw()
    rule = builder.rule
    x_gate, x_region = builder.x_gate, builder.x_region
    pad = rule("Cnt_a") // 2 + rule("M1_c1")
    half = rule("Cnt_a") // 2
    lane1 = builder.lane(0)
    lane2 = builder.lane(1)
    n_mid = builder.via_y("n", nmos)
    p_mid = builder.via_y("p", pmos)
    tap_n_mid = builder.via_y("n", tap_nmos)
    tap_p_mid = builder.via_y("p", tap_pmos)

    # enable line on lane 1 through every stage
    builder.m1(x_gate[1] - pad, lane1[0], x_gate[6 * stages - 2] + pad, lane1[1], "EN")
    builder.pin("EN", "Metal1", x_gate[1] - pad, lane1[0], x_gate[1] + pad, lane1[1], "west")

    for stage in range(stages):
        base = 1 + 6 * stage
        column = [base + j for j in range(6)]
        region = [base + r for r in range(7)]
        a, out, tap = inputs[stage], outputs[stage], taps[stage]

        # input A: contact on the first A finger, poly bar to the second
        builder.shape("GatPoly.drawing", x_gate[column[1]], lane2[0], x_gate[column[2]], lane2[1])
        if stage == 0:
            left = x_region[region[0]] - half
            builder.m1(left, lane2[0], x_gate[column[1]] + pad, lane2[1], a)
            builder.pin(a, "Metal1", left, lane2[0], left + 2 * half, lane2[1], "west")

        # output: N strap up to the P straps on metal 2, P strap down to the tap gate line
        builder.via1(x_region[region[2]], n_mid, out)
        builder.via1(x_region[region[1]], p_mid, out)
        builder.via1(x_region[region[3]], p_mid, out)
        builder.m2_line(x_region[region[1]], p_mid, x_region[region[3]], p_mid, out)
        builder.m2_line(x_region[region[2]], n_mid, x_region[region[2]], p_mid, out)
        p_bottom = builder.y["p"][0] + builder.strap_inset
        builder.strap_x(x_region[region[3]], lane2[0], p_bottom, out)
        reach = x_gate[column[5]] + pad if stage == stages - 1 else x_gate[column[5] + 2] + pad
        builder.m1(x_region[region[3]] - half, lane2[0], reach, lane2[1], out)
        side = "east" if stage == stages - 1 else "north"
        pin_x = x_gate[column[4]]
        builder.pin(out, "Metal1", pin_x - half, lane2[0], pin_x + half, lane2[1], side)

        # tap output joined on metal 2
        builder.via1(x_region[region[5]], tap_n_mid, tap)
        builder.via1(x_region[region[5]], tap_p_mid, tap)
        builder.m2_line(x_region[region[5]], tap_n_mid, x_region[region[5]], tap_p_mid, tap)
        builder.pin(tap, "Metal2", x_region[region[5]] - half, tap_p_mid - half,
                    x_region[region[5]] + half, tap_p_mid + half, "north")

    builder.rail_pins()
    return placement, builder


def guard_ring(name, inner, style="ptap"):
    """A closed, contacted tap ring around a drawn row, joined to the row's own rail."""
    builder = inner
    rule = builder.rule
    placement = builder.placement
    placement.name = name
    net = "VSS" if style == "ptap" else "VDD"
    if net not in placement.ports:
        raise PlacementError(f"{name}: a {style} ring needs {net} among the ports")
    gap = max(rule("Act_b"), rule("pSD_d") + rule("pSD_c1"))
    if style == "ntap":
        gap = max(gap, rule("pSD_c") + rule("pSD_d"))
    width = builder.tap
    core = Box(0, 0, builder.width, builder.height)
    x0, y0 = core.x0 - gap - width, core.y0 - gap - width
    x1, y1 = core.x1 + gap + width, core.y1 + gap + width
    draw_ring(builder, Box(x0, y0, x1, y1), width, style, net)
    if style == "ptap" and "n" in builder.rows:
        grow = rule("pSD_c1")
        builder.shape("pSD.drawing", x0 - grow, y0 - grow, x1 + grow, builder.tap + grow)

    # join the row's rail to the ring at both ends
    rail = (0, builder.tap) if net == "VSS" else builder.y["vdd_tap"]
    builder.m1(x0 + width, rail[0], core.x0, rail[1], net)
    builder.m1(core.x1, rail[0], x1 - width, rail[1], net)
    placement.boundary = Box(x0, y0, x1, y1)
    return placement, builder


def draw_ring(drawer, outer, width, style, net):
    """Four contacted tap segments filling the band of this width inside outer, with their implant or well."""
    rule = drawer.rule
    x0, y0, x1, y1 = outer.x0, outer.y0, outer.x1, outer.y1
    segments = [
        ("south", Box(x0, y0, x1, y0 + width)),
        ("north", Box(x0, y1 - width, x1, y1)),
        ("west", Box(x0, y0 + width, x0 + width, y1 - width)),
        ("east", Box(x1 - width, y0 + width, x1, y1 - width)),
    ]
    inset = rule("Cnt_c")
    for side, box in segments:
        drawer.shape("Activ.drawing", box.x0, box.y0, box.x1, box.y1)
        drawer.m1(box.x0, box.y0, box.x1, box.y1, net)
        if side in ("south", "north"):
            drawer.contacts((box.y0 + box.y1) // 2, box.x0 + inset, box.x1 - inset, net, horizontal=True)
        else:
            clear = rule("Cnt_b")
            drawer.contacts((box.x0 + box.x1) // 2, box.y0 + clear, box.y1 - clear, net)
        drawer.placement.ring.append((style, side, box))
    if style == "ptap":
        grow = rule("pSD_c1")
        drawer.shape("pSD.drawing", x0 - grow, y0 - grow, x1 + grow, y0 + width + grow)
        drawer.shape("pSD.drawing", x0 - grow, y1 - width - grow, x1 + grow, y1 + grow)
        drawer.shape("pSD.drawing", x0 - grow, y0 - grow, x0 + width + grow, y1 + grow)
        drawer.shape("pSD.drawing", x1 - width - grow, y0 - grow, x1 + grow, y1 + grow)
    else:
        grow = rule("NW_e")
        drawer.shape("NWell.drawing", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    return segments
