import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from epitile.budget import BudgetError, node_totals  # noqa: E402
from epitile.budget import read_netlist as read_capacitors  # noqa: E402
from epitile.describe import DescriptionError, build, load  # noqa: E402
from epitile.handcheck import (NUMBER, HandCheckError, judge, read_prints, read_report, read_series,  # noqa: E402
                               same_as_judged)
from epitile.kit import Kit, KitError  # noqa: E402
from epitile.placement import DEVICE_KINDS, Device, Placement  # noqa: E402
from epitile.spice import SpiceError, logical_lines, number  # noqa: E402
from nand_hand import FREQUENCY, VDD, current_deck, run, size, stage_devices  # noqa: E402

STAGES = 9
CORNER = "tt"
RUNNING_HIGH = ("VDD", "START")

# every window is narrower than a factor of two, so a figure that passes fails once doubled or halved
DELAY_LIMITS = (0.6, 1.15)
SUPPLY_LIMITS = (0.85, 1.6)
AREA_LIMITS = (0.8, 1.55)

# N9 first crosses about a lap after START and the part-lap at the end of the window is not counted, so the
# count lies between 1.5 laps below and half a lap above 20 ns over the lap. At the 16 laps that the ring must
# make at least, and with laps up to 2% apart, that is 0.89 to 1.05 of the estimate
WINDOW = 20e-9
OSCILLATION_LIMITS = (0.85, 1.1)

# the static run reads 2 to 3% below the budget's sum at any frequency, because the driving stage draws the probe
# current through the wire resistors and the pieces away from the label follow the source by only 97 to 100%.
# Coupling to a net that follows the node counts in the sum but not in the run. On devices hold the own tap output
# to under 0.2% of the probe here, but the lower limit leaves room for its whole coupling (up to 8% of a node) to
# drop out. The run exceeds the sum only through nets that follow without being pieces of the node, such as the
# stack nodes, whose wiring is well under 1%
WIRING_LIMITS = (0.85, 1.05)

# START low holds N1 high and every stage inverts, so the ring sits still
# STOP low arms the arbiters, and each Q is left to its own SR latch
STATIC_PORTS = {"VDD": "vdd", "VSS": "0", "START": "0", "STOP": "0", "LAP": "lap",
                **{f"Q{stage}": f"q{stage}" for stage in range(1, 10)}}

# a probe source at the wrong level fights an on device and carries hundreds of uA
HELD_CURRENT = 1e-6



@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    resistors: list = field(default_factory=list)


def spice_value(text, what):
    try:
        return number(text)
    except SpiceError:
        raise HandCheckError(f"{what} reads {text!r}, which is no number") from None


def element(circuit, text, where):
    words = text.split()
    params = dict(word.split("=", 1) for word in words if "=" in word)
    nodes = [word for word in words if "=" not in word]
    letter = nodes[0][0].upper()
    if letter == "C":
        return
    if letter == "R" and len(nodes) == 4 and not params:
        circuit.resistors.append((nodes[0], nodes[1], nodes[2], where))
    elif letter == "X" and nodes[-1] in DEVICE_KINDS:
        if len(nodes) != 6 or "w" not in params or "l" not in params:
            raise HandCheckError(f"{where}: device {nodes[0]} needs d g s b, w and l")
        fingers = params.get("ng", "1")
        if not fingers.isdigit() or int(fingers) < 1 or params.get("m", "1") != "1":
            raise HandCheckError(f"{where}: device {nodes[0]} has ng={fingers}, m={params.get('m', '1')}")
        width = round(spice_value(params["w"], f"{where}: w") * 1e9)
        length = round(spice_value(params["l"], f"{where}: l") * 1e9)
        if width <= 0 or length <= 0:
            raise HandCheckError(f"{where}: device {nodes[0]} has w={params['w']} l={params['l']}")
        terminals = dict(zip("dgsb", nodes[1:5]))
        circuit.devices.append(Device(nodes[0], nodes[-1], width, length, int(fingers), 0, 0, terminals))
    elif letter == "X" and len(nodes) > 2 and not params:
        circuit.instances.append((nodes[0], nodes[1:-1], nodes[-1], where))
    else:
        raise HandCheckError(f"{where}: unparsed line {text!r}")


def read_netlist(path):
    """The subcircuits of a placement or extracted netlist: devices, instances and wire resistors.

    Capacitors are left to epitile.budget, which sums them per node.
    """
    path = Path(path)
    if not path.is_file():
        raise HandCheckError(f"{path} is missing")
    circuits, circuit = {}, None
    try:
        lines = logical_lines(path)
    except SpiceError as error:
        raise HandCheckError(str(error)) from None
    for count, text in lines:
        where = f"{path}:{count}"
        word = text.split()[0].lower()
        if word == ".subckt":
            if circuit or len(text.split()) < 2:
                raise HandCheckError(f"{where}: unexpected {text!r}")
            name, *ports = text.split()[1:]
            if name in circuits:
                raise HandCheckError(f"{where}: subcircuit {name} is defined twice")
            circuit = circuits[name] = Circuit(name, ports)
        elif word == ".ends":
            if not circuit:
                raise HandCheckError(f"{where}: .ends outside a subcircuit")
            circuit = None
        elif word == ".end" and not circuit:
            break
        elif circuit:
            element(circuit, text, where)
        else:
            raise HandCheckError(f"{where}: unparsed line {text!r} outside a subcircuit")
    if circuit:
        raise HandCheckError(f"{path}: subcircuit {circuit.name} has no .ends")
    return circuits


def flatten(circuits, top):
    """Devices of the top cell, with inner nets named by instance path.

    Net names are taken in upper case, as SPICE ignores case and Magic writes labels in lower case.
    Pieces of a net that RC extraction split (NET__*) are joined again, and every resistor must
    lie between pieces of one net.
    """
    if top not in circuits:
        raise HandCheckError(f"the netlist has no subcircuit {top}")
    devices = []

    def walk(circuit, nets, prefix, depth):
        if depth > 20:
            raise HandCheckError(f"subcircuit {circuit.name} contains itself")

        def net(name):
            name = name.split("__")[0].upper()
            return nets.get(name, prefix + name)

        for device in circuit.devices:
            terminals = {key: net(value) for key, value in device.terminals.items()}
            devices.append(replace(device, name=prefix + device.name, terminals=terminals))
        for name, a, b, where in circuit.resistors:
            if net(a) != net(b):
                raise HandCheckError(f"{where}: resistor {name} joins {a} and {b}, which are not pieces of one net")
        for name, nodes, cell, where in circuit.instances:
            child = circuits.get(cell)
            if not child or len(child.ports) != len(nodes):
                raise HandCheckError(f"{where}: {name} calls {cell}, which is no subcircuit of {len(nodes)} ports")
            walk(child, {port.upper(): net(node) for port, node in zip(child.ports, nodes)},
                 f"{prefix}{name.upper()}/", depth + 1)

    walk(circuits[top], {port.upper(): port.upper() for port in circuits[top].ports}, "", 0)
    return devices


def held_rails(devices):
    """VDD and VSS, each with the nets that a clock finger joins to it, which are the frozen taps' rails."""
    high, low = {"VDD"}, {"VSS"}
    for device in devices:
        terms = device.terminals
        ends = {terms["d"], terms["s"]}
        if device.kind == "sg13_lv_pmos" and terms["g"] == "CK" and "VDD" in ends:
            high |= ends
        if device.kind == "sg13_lv_nmos" and terms["g"] == "CKB" and "VSS" in ends:
            low |= ends
    return high, low


def inverter_outputs(devices, net, rails=({"VDD"}, {"VSS"})):
    """Nets that an inverter on the given net drives: pulled up by a PMOS to a high rail and down by an NMOS
    to a low rail, both gated by the net. A NAND2's output, whose NMOS stands in a stack, is none."""
    high, low = rails
    ups, downs = set(), set()
    for device in devices:
        terms = device.terminals
        if terms["g"] != net:
            continue
        for rail, found, kind in ((high, ups, "sg13_lv_pmos"), (low, downs, "sg13_lv_nmos")):
            if device.kind == kind and (terms["d"] in rail or terms["s"] in rail):
                found.add(terms["s"] if terms["d"] in rail else terms["d"])
    return (ups & downs) - high - low


def switching_nodes(devices):
    """Every net that changes once per lap, by its role in the ring: N and T of each stage, and LB and LO of
    stage 9, whose LAP buffer is the only one that switches. The other taps carry a load copy, which
    drives nothing."""
    ring = [f"N{k}" for k in range(1, STAGES + 1)]
    nets = {device_net for device in devices for device_net in device.terminals.values()}
    missing = [node for node in ring if node not in nets]
    if missing:
        raise HandCheckError(f"ring nodes {missing} are not in the netlist")
    roles = {node: node for node in ring}
    rails = held_rails(devices)

    def one_output(parent, role):
        outputs = inverter_outputs(devices, parent, rails)
        if len(outputs) != 1:
            raise HandCheckError(f"{parent} should drive one inverter to {role}, but drives {sorted(outputs)}")
        output = outputs.pop()
        if output in roles:
            raise HandCheckError(f"{output} is both {roles[output]} and {role}")
        roles[output] = role
        return output

    for k in range(1, STAGES + 1):
        tap = one_output(ring[k - 1], f"T{k}")
        if k < STAGES:
            if stray := inverter_outputs(devices, tap, rails):
                raise HandCheckError(f"T{k} ({tap}) should drive no inverter, but drives {sorted(stray)}")
            continue
        buffered = one_output(tap, f"LB{k}")
        lap = one_output(buffered, f"LO{k}")
        if stray := inverter_outputs(devices, lap, rails):
            raise HandCheckError(f"LO{k} ({lap}) should drive nothing, but drives {sorted(stray)}")

    # the bench loads the port LAP, so the last buffer must be the one that drives it
    if lap != "LAP":
        raise HandCheckError(f"the LAP buffer of stage {STAGES} drives {lap}, not the port LAP")
    return {role: net for net, role in roles.items()}


def device_deck(nodes, devices, models):
    """AC run of the kit's devices on each switching node, once with the node high and once low.

    The node's other nets sit at their running levels: the switching ones opposite to the node,
    VDD and START high, the stack nodes low. Wiring is not in this deck.
    """
    switching = set(nodes.values())
    lines = ["device capacitance of every switching node", f".lib {models} mos_tt", ".temp 27", f"vdd vdd 0 {VDD}"]
    names = []
    for role, net in nodes.items():
        attached = [d for d in devices if net in d.terminals.values()]
        for level, bias, opposite in (("high", "vdd", "0"), ("low", "0", "vdd")):
            tag = f"{role.lower()}_{level}"
            for index, device in enumerate(attached):
                mapped = []
                for key in "dgsb":
                    other = device.terminals[key]
                    if other == net:
                        mapped.append(tag)
                    elif other in RUNNING_HIGH:
                        mapped.append("vdd")
                    elif other in switching:
                        mapped.append(opposite)
                    else:
                        mapped.append("0")
                lines.append(f"x{tag}_{index} {' '.join(mapped)} {device.kind} {size(device)}")
            lines.append(f"r{tag} {tag} {bias} 1meg")
            lines.append(f"i{tag} 0 {tag} dc 0 ac 1")
            names.append(tag)
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for tag in names:
        lines.append(f"let c_{tag} = imag(1 / v({tag})) / (2 * pi * {FREQUENCY:g})")
        lines.append(f"print c_{tag}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), [f"c_{tag}" for tag in names]


def enable_named(devices):
    """Devices with a gate on VDD or START renamed EN, the enable net that stage_devices looks for."""
    return [replace(d, terminals={**d.terminals, "g": "EN"}) if d.terminals["g"] in RUNNING_HIGH else d
            for d in devices]


def resistance(full, half):
    """Equivalent resistance of a device over the output swing from its rail to mid-rail."""
    if min(full, half) <= 0 or not math.isfinite(full + half):
        raise HandCheckError(f"device currents {full} A and {half} A are not both positive")
    return (VDD / full + VDD / 2 / half) / 2


def gate_pitch(kit, length):
    """Contacted gate pitch: the gate and one contact with its gate clearance on either side."""
    return length + kit.rule("Cnt_a") + 2 * kit.rule("Cnt_f")


def footprint(devices, kit):
    """Sum over the fingers of the finger's width, or the contact landing where that is taller, times the
    contacted gate pitch, in um2."""
    landing = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    return sum(device.fingers * max(device.w / device.fingers, landing) * gate_pitch(kit, device.l)
               for device in devices) / 1e6


@dataclass
class AreaModel:
    """Rows as the NAND stage draws them, inside a guard ring as the guarded NMOS row draws it."""

    density: float
    height: float
    band: float

    def area(self, drawn):
        length = drawn * self.density / self.height
        return (length + 2 * self.band) * (self.height + 2 * self.band)


def one_cell(path, kit):
    cells = load(path, kit)
    if len(cells) != 1:
        raise HandCheckError(f"{path} describes {len(cells)} cells, not one")
    return cells[0]


def area_model(reference, guarded, kit):
    """Row area per unit of footprint and row height from the NAND stage, and the guard ring's band.

    The band runs from the row's boundary to the outer edge of everything drawn, so it takes in
    the implant beyond the ring as signoff's bounding box does.
    """
    stage = build(one_cell(reference, kit), kit)
    if stage.boundary is None:
        raise HandCheckError(f"{stage.name} has no boundary")
    density = stage.boundary.width * stage.boundary.height / 1e6 / footprint(stage.devices, kit)
    cell = one_cell(guarded, kit)
    if cell.get("ring") is None:
        raise HandCheckError(f"{guarded} draws no guard ring")
    bare = build({key: value for key, value in cell.items() if key != "ring"}, kit).boundary
    outer = build(cell, kit).bbox()
    band = (outer.width - bare.width + outer.height - bare.height) / 4 / 1000
    return AreaModel(density, stage.boundary.height / 1000, band)


def worst(ratios, low, high):
    """The key and ratio with the least room to either limit."""
    if not ratios:
        raise HandCheckError("no ratios to judge")
    key = min(ratios, key=lambda k: min(ratios[k] / low, high / ratios[k]))
    return key, ratios[key]


def read_signoff(folder, cell):
    """What signoff measured on the ring: stage delays, supply current and area at tt, laps at every corner."""
    folder = Path(folder)
    path = folder / "report.json"
    report = read_report(folder, f"run signoff on {cell} first")
    if not isinstance(report.get("figures"), dict):
        raise HandCheckError(f"{path} has no figures table")
    area = report["figures"].get(f"{cell}.area_um2")
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
        raise HandCheckError(f"{path}: figure {cell}.area_um2 reads {area!r}")

    values = folder / "spec" / "values.csv"
    stages = {corner: stage_delays(folder, values, corner) for corner in bench_corners(values)}
    if CORNER not in stages:
        raise HandCheckError(f"{values} holds no stage_delay at {CORNER}")
    supply = read_series(values, "supply", CORNER)
    if len(supply) != 1:
        raise HandCheckError(f"{values}: expected one supply value at {CORNER}, found {len(supply)}")
    if not math.isfinite(supply[0]) or supply[0] <= 0:
        raise HandCheckError(f"{values}: supply at {CORNER} must be positive, read {supply[0]}")

    # the ring bench prints stages 1 to 9 on the third 50% crossing of each output, then on the fourth.
    # START makes N1 fall first and the edge alternates along the ring, so even positions are falling outputs
    delays = {"fall": {}, "rise": {}}
    for position, value in enumerate(stages[CORNER]):
        delays["fall" if position % 2 == 0 else "rise"][position % STAGES + 1] = value * 1e-12

    # the first nine values span lap 2 at N9, from its second crossing to its third
    laps = {corner: (lap_count(values, corner), sum(series[:STAGES]) * 1e-12) for corner, series in stages.items()}
    inputs = report.get("inputs", {})
    return {"delays": delays, "supply": supply[0] * 1e-6, "area": float(area), "laps": laps, "inputs": inputs}


def bench_corners(path):
    """Corners at which values.csv holds stage delays or an oscillation count, in the order of the file."""
    path = Path(path)
    if not path.is_file():
        raise HandCheckError(f"{path} is missing: run signoff first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where"} <= set(reader.fieldnames):
            raise HandCheckError(f"{path} has no row and where columns")
        corners = []
        for line in reader:
            if line["row"] in ("stage_delay", "oscillation"):
                if not line["where"]:
                    raise HandCheckError(f"{path} line {reader.line_num}: {line['row']} names no corner")
                corners.append(line["where"])
    if not corners:
        raise HandCheckError(f"{path} holds no stage_delay or oscillation row")
    return list(dict.fromkeys(corners))


def stage_delays(folder, values, corner):
    """The ring bench's stage delays at one corner in the order it printed them, from its run log.

    signoff's values.csv lists a value that the bench prints twice at one corner only once, so it cannot give
    the order. The log must hold the values that values.csv lists, so that both come from one run.
    """
    log = Path(folder) / "spec" / "ring" / corner / "run.log"
    if not log.is_file():
        raise HandCheckError(f"{log} is missing: run signoff first")
    printed = re.findall(r"^\s*stage_ps\s*=\s*(\S+)", log.read_text(errors="replace"), re.MULTILINE)
    if len(printed) != 2 * STAGES:
        raise HandCheckError(f"{log}: expected {2 * STAGES} stage_ps values, found {len(printed)}")
    if wrong := [word for word in printed if not re.fullmatch(NUMBER, word)]:
        raise HandCheckError(f"{log}: stage_ps reads {wrong[0]!r}, which is no number")
    stages = [float(word) for word in printed]
    if any(not math.isfinite(value) or value <= 0 for value in stages):
        raise HandCheckError(f"{log}: stage_ps must be positive, read {stages}")

    # both print six significant digits
    listed = {float(f"{value:.6g}") for value in read_series(values, "stage_delay", corner)}
    if listed != {float(f"{value:.6g}") for value in stages}:
        raise HandCheckError(f"{log} does not hold the stage delays that {values} lists at {corner}: "
                             "the log and the list come from different runs")
    return stages


def lap_count(values, corner):
    counts = read_series(values, "oscillation", corner)
    if len(counts) != 1:
        raise HandCheckError(f"{values}: expected one oscillation count at {corner}, found {len(counts)}")
    count = counts[0]
    if not math.isfinite(count) or count != int(count):
        raise HandCheckError(f"{values}: oscillation at {corner} reads {count}, which is no whole number of laps")
    if count < 1:
        raise HandCheckError(f"{values}: oscillation at {corner} reads {count:g} laps, but the ring bench timed its stages")
    return int(count)


def compare(name, signoff, hand, limits):
    try:
        judge(signoff, hand, *limits)
        return signoff / hand, "ok", None
    except HandCheckError as error:
        return signoff / hand, "FAIL", f"{name}: {error}"


def delay_check(measured, devices, capacitance, models, spiceinit, folder):
    renamed = Placement("ring", devices=enable_named(devices))
    hand = {"fall": {}, "rise": {}}
    print(f"stage delay at {CORNER}, signoff against 0.69 R C (limits {DELAY_LIMITS[0]} to {DELAY_LIMITS[1]})")
    print(f"{'node':<6}{'devices':>9}{'wiring':>10}" + f"{'signoff':>12}{'hand':>10}{'ratio':>7}" * 2
          + "   (falling output, then rising)")
    for k in range(1, STAGES + 1):
        node = f"N{k}"
        stacks, pull_ups = stage_devices(renamed, f"N{(k - 2) % STAGES + 1}", node)
        currents = read_prints(run(current_deck(stacks, pull_ups, models), folder, f"currents_{k}", spiceinit),
                               ["pull_down_full", "pull_down_half", "pull_up_full", "pull_up_half"])
        load = sum(capacitance[node])
        hand["fall"][k] = 0.69 * resistance(currents["pull_down_full"], currents["pull_down_half"]) * load
        hand["rise"][k] = 0.69 * resistance(currents["pull_up_full"], currents["pull_up_half"]) * load
        line = f"{node:<6}" + "".join(f"{value * 1e15:{width}.2f} fF" for value, width in zip(capacitance[node], (6, 7)))
        for edge in ("fall", "rise"):
            signoff = measured["delays"][edge][k]
            line += f"{signoff * 1e12:9.1f} ps{hand[edge][k] * 1e12:7.1f} ps{signoff / hand[edge][k]:7.2f}"
        print(line)

    failures = []
    for edge, label in (("fall", "falling"), ("rise", "rising")):
        signoff = measured["delays"][edge]
        k, _ = worst({k: signoff[k] / hand[edge][k] for k in hand[edge]}, *DELAY_LIMITS)
        ratio, verdict, failure = compare(f"{label} output of stage {k}", signoff[k], hand[edge][k], DELAY_LIMITS)
        failures += [failure] if failure else []
        print(f"{label} output, least room at stage {k}: signoff {signoff[k] * 1e12:.1f} ps, "
              f"hand {hand[edge][k] * 1e12:.1f} ps, ratio {ratio:.2f} ({verdict})")
    return failures


def supply_check(measured, capacitance):
    # each node rises once in two laps, and the two laps hold every stage once falling and once rising
    switched = sum(sum(parts) for parts in capacitance.values())
    two_laps = sum(sum(measured["delays"][edge].values()) for edge in ("fall", "rise"))
    current = VDD * switched / two_laps
    ratio, verdict, failure = compare("supply current", measured["supply"], current, SUPPLY_LIMITS)
    print(f"supply current at {CORNER}: signoff {measured['supply'] * 1e6:.1f} uA, hand C V f {current * 1e6:.1f} uA, "
          f"ratio {ratio:.2f} ({verdict}, limits {SUPPLY_LIMITS[0]} to {SUPPLY_LIMITS[1]})")
    print(f"  {len(capacitance)} nodes of {switched * 1e15:.1f} fF in all, charged once in two laps of "
          f"{two_laps * 1e12:.0f} ps. Left out: short-circuit current, leakage, the stack nodes, the swing between "
          f"the rails, and the bench's load on LAP")
    return [failure] if failure else []


def turned(device):
    """True for a device of an arbiter or of the clock generator, which stand in the row above the ring."""
    first = device.name.split("/")[0].removeprefix("X")
    return first == "CLOCK" or (first[:1] == "A" and first[1:].isdigit())


def area_check(measured, devices, reference, guarded, kit, arbiter=None):
    model = area_model(reference, guarded, kit)
    ring = [device for device in devices if not turned(device)]
    above = [device for device in devices if turned(device)]
    occupied = footprint(ring, kit)
    if above:
        # the arbiter row packs its devices as the arbiter cell does, over the ring row's length
        if arbiter is None:
            raise HandCheckError("the block holds arbiters, but no arbiter cell is given for their rows")
        cell = build(one_cell(arbiter, kit), kit)
        density = cell.boundary.width * cell.boundary.height / 1e6 / footprint(cell.devices, kit)
        length = occupied * model.density / model.height
        height = model.height + footprint(above, kit) * density / length
        estimate = (length + 2 * model.band) * (height + 2 * model.band)
    else:
        estimate = model.area(occupied)
    ratio, verdict, failure = compare("area", measured["area"], estimate, AREA_LIMITS)
    print(f"area: signoff {measured['area']:.1f} um2, hand {estimate:.1f} um2, ratio {ratio:.2f} "
          f"({verdict}, limits {AREA_LIMITS[0]} to {AREA_LIMITS[1]})")
    print(f"  device footprint {occupied:.2f} um2, in rows {model.height:.2f} um high that take {model.density:.2f} um2 "
          f"for each um2 of footprint, inside a guard ring band of {model.band:.2f} um")
    if above:
        print(f"  arbiters and clock generator {footprint(above, kit):.2f} um2 of footprint, packed as the arbiter "
              f"cell packs its own, {density:.2f} um2 for each um2, above the ring row")
    return [failure] if failure else []


def oscillation_check(measured):
    print(f"oscillation in the first {WINDOW * 1e9:.0f} ns after START, signoff count against {WINDOW * 1e9:.0f} ns "
          f"over the lap (limits {OSCILLATION_LIMITS[0]} to {OSCILLATION_LIMITS[1]})")
    print(f"{'corner':<10}{'lap':>10}{'signoff':>9}{'hand':>7}{'ratio':>7}")
    failures = []
    for corner, (count, lap) in measured["laps"].items():
        estimate = WINDOW / lap
        ratio, verdict, failure = compare(f"oscillation at {corner}", count, estimate, OSCILLATION_LIMITS)
        failures += [failure] if failure else []
        print(f"{corner:<10}{lap * 1e12:7.1f} ps{count:9d}{estimate:7.1f}{ratio:7.2f} ({verdict})")
    return failures


def ring_levels():
    return {f"N{k}": VDD if k % 2 else 0.0 for k in range(1, STAGES + 1)}


def probe_cell(path, cell, nodes, capacitors=True):
    """The extracted subcircuits with the labelled piece of every node added to the cell's ports.

    Returns the subcircuit text, the cell's own ports and the added pieces.
    """
    circuits = read_netlist(path)
    if cell not in circuits:
        raise HandCheckError(f"{path} has no subcircuit {cell}")
    circuit = circuits[cell]
    nets = set(circuit.ports)
    nets.update(net for device in circuit.devices for net in device.terminals.values())
    nets.update(net for _, a, b, _ in circuit.resistors for net in (a, b))
    nets.update(net for _, nodes_of, _, _ in circuit.instances for net in nodes_of)
    pieces = []
    for node in nodes:
        labelled = [net for net in nets if net.lower() == node.lower()]
        if len(labelled) != 1:
            raise HandCheckError(f"{path}: {cell} has {len(labelled)} nets named {node}, so there is no "
                                 "labelled piece to probe")
        if labelled[0] in circuit.ports:
            raise HandCheckError(f"{path}: {node} is a port of {cell}, not an inner net")
        pieces.append(labelled[0])
    unknown = [port for port in circuit.ports if port.upper() not in STATIC_PORTS]
    if unknown:
        raise HandCheckError(f"{path}: no static level for port {', '.join(unknown)} of {cell}")

    text = []
    for _, line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".end":
            break
        if words[0].lower() == ".subckt" and words[1] == cell:
            line = " ".join(words + pieces)
        elif words[0][0] in "cC" and not capacitors:
            continue
        text.append(line)
    return "\n".join(text), circuit.ports, pieces


def wiring_deck(subcircuits, ports, cell, models, capacitors):
    """AC run that probes one ring node at a time, with every ring node held at its static level."""
    levels = ring_levels()
    title = "extracted capacitors" if capacitors else "every capacitor removed"
    # KLU, since each of the ten operating points takes the default solver about 16 s on the extracted block
    lines = [f"ring node capacitance, {title}", f".lib {models} mos_tt", ".temp 27", ".option klu", subcircuits,
             f"vdd vdd 0 {VDD}"]
    outer = [STATIC_PORTS[port.upper()] for port in ports] + [f"probe_{node.lower()}" for node in levels]
    lines.append(f"xring {' '.join(outer)} {cell}")
    for node, level in levels.items():
        lines.append(f"v{node.lower()} probe_{node.lower()} 0 dc {level:g} ac 0")

    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let held_{node.lower()} = i(v{node.lower()})" for node in levels]
    lines.append("print " + " ".join(f"held_{node.lower()}" for node in levels))
    for node in levels:
        source = f"v{node.lower()}"
        lines += [f"alter @{source}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let c_{node.lower()} = imag(-i({source})) / (2 * pi * {FREQUENCY:g})",
                  f"print c_{node.lower()}", f"alter @{source}[acmag] = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def wiring_values(text):
    """Capacitance on each ring node from a wiring run, which must have found the ring in its static state."""
    levels = ring_levels()
    held = read_prints(text, [f"held_{node.lower()}" for node in levels])
    for node in levels:
        current = held[f"held_{node.lower()}"]
        if abs(current) > HELD_CURRENT:
            raise HandCheckError(f"{node} is not at its static level: its probe source carries {current:.3g} A")
    printed = read_prints(text, [f"c_{node.lower()}" for node in levels])
    return {node: printed[f"c_{node.lower()}"] for node in levels}


def simulated_wiring(netlist, cell, models, spiceinit, folder):
    """Each ring node's capacitance with the extracted capacitors and with none, from one run of each."""
    found = {}
    for capacitors, name in ((True, "wiring_caps"), (False, "wiring_bare")):
        subcircuits, ports, _ = probe_cell(netlist, cell, list(ring_levels()), capacitors)
        deck = wiring_deck(subcircuits, ports, cell, models, capacitors)
        found[capacitors] = wiring_values(run(deck, folder, name, spiceinit))
    return {node: (found[True][node], found[False][node]) for node in ring_levels()}


def wiring_check(budget, simulated):
    print(f"ring node wiring at {CORNER}, simulated against epitile.budget "
          f"(limits {WIRING_LIMITS[0]} to {WIRING_LIMITS[1]})")
    print(f"{'node':<6}{'budget':>11}{'with':>11}{'without':>11}{'simulated':>11}{'ratio':>7}")
    wiring, failures = {}, []
    for node, (loaded, bare) in simulated.items():
        if node not in budget:
            raise HandCheckError(f"epitile.budget gave no sum for {node}")
        wiring[node] = loaded - bare
        if wiring[node] <= 0:
            raise HandCheckError(f"{node} reads {loaded * 1e15:.3f} fF with the extracted capacitors and "
                                 f"{bare * 1e15:.3f} fF without them")
        ratio, verdict, failure = compare(f"wiring of {node}", wiring[node], budget[node], WIRING_LIMITS)
        failures += [failure] if failure else []
        print(f"{node:<6}" + "".join(f"{value * 1e15:8.3f} fF" for value in (budget[node], loaded, bare, wiring[node]))
              + f"{ratio:7.3f} ({verdict})")

    node, ratio = worst({node: wiring[node] / budget[node] for node in wiring}, *WIRING_LIMITS)
    verdict = "ok" if WIRING_LIMITS[0] <= ratio <= WIRING_LIMITS[1] else "FAIL"
    print(f"least room at {node}: simulated {wiring[node] * 1e15:.3f} fF, budget {budget[node] * 1e15:.3f} fF, "
          f"ratio {ratio:.3f} ({verdict})")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="hand checks of the ring's stage delay, supply current, area and node wiring at tt, "
                    "and of its lap count")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "spice" / "ring_tdc.spice")
    parser.add_argument("--cell", default="ring_tdc")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff" / "ring_tdc")
    parser.add_argument("--extracted", type=Path, help="default: netlists/CELL.spice in the signoff folder")
    parser.add_argument("--budget-netlist", type=Path,
                        help="netlist for the budget's sums and the wiring runs (default: the signoff one)")
    parser.add_argument("--reference", type=Path, default=ROOT / "cells" / "nand_stage.py")
    parser.add_argument("--guarded", type=Path, default=ROOT / "cells" / "guarded_nmos_row.py")
    parser.add_argument("--arbiter", type=Path, default=ROOT / "cells" / "arbiter.py")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "handcheck" / "ring")
    args = parser.parse_args(argv)
    extracted = args.extracted or args.signoff / "netlists" / f"{args.cell}.spice"
    wiring_netlist = args.budget_netlist or extracted
    try:
        kit = Kit()
        measured = read_signoff(args.signoff, args.cell)
        netlist = args.netlist.resolve()
        if not netlist.is_file():
            raise HandCheckError(f"{args.netlist} is missing")
        if not netlist.is_relative_to(ROOT):
            raise HandCheckError(f"{args.netlist} is not the project's netlist")
        same_as_judged(measured["inputs"], str(netlist.relative_to(ROOT)), netlist.read_bytes())
        devices = flatten(read_netlist(args.netlist), args.cell)
        if not extracted.is_file():
            raise HandCheckError(f"{extracted} is missing: run signoff on {args.cell} first")
        nodes = switching_nodes(devices)
        layout_nodes = switching_nodes(flatten(read_netlist(extracted), args.cell))

        # every capacitor on a node counts in full, coupling to another switching node included
        capacitors, nets = read_capacitors(extracted, args.cell)
        wires = node_totals(capacitors, nets, list(layout_nodes.values()))

        # devices from the placement netlist, wiring from the extracted one
        ngspice = kit.root / "libs.tech" / "ngspice"
        models = ngspice / "models" / "cornerMOSlv.lib"
        spiceinit = ngspice / ".spiceinit"
        deck, names = device_deck(nodes, devices, models)
        printed = read_prints(run(deck, args.run, "devices", spiceinit), names)
        capacitance = {}
        for role in nodes:
            on_devices = (printed[f"c_{role.lower()}_high"] + printed[f"c_{role.lower()}_low"]) / 2
            if on_devices <= 0:
                raise HandCheckError(f"device capacitance of {role} reads {on_devices} F")
            capacitance[role] = (on_devices, wires[layout_nodes[role]])

        failures = delay_check(measured, devices, capacitance, models, spiceinit, args.run)
        failures += supply_check(measured, capacitance)
        failures += area_check(measured, devices, args.reference, args.guarded, kit, args.arbiter)
        failures += oscillation_check(measured)

        # wiring by simulation against the budget's sum, on the netlist that make budget judges
        if not wiring_netlist.is_file():
            raise HandCheckError(f"{wiring_netlist} is missing")
        ring = list(ring_levels())
        budget = node_totals(*read_capacitors(wiring_netlist, args.cell), ring)
        failures += wiring_check(budget, simulated_wiring(wiring_netlist, args.cell, models, spiceinit, args.run))
    except (BudgetError, DescriptionError, HandCheckError, KitError) as error:
        print(f"ring hand check: {error}", file=sys.stderr)
        return 1
    if failures:
        print("ring hand check failed: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
