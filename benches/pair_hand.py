import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from epitile.describe import DescriptionError, build, load  # noqa: E402
from epitile.handcheck import (HandCheckError, judge, read_prints, read_report, read_values,  # noqa: E402
                               same_as_judged)
from epitile.kit import Kit, KitError  # noqa: E402
from epitile.netlist import netlist  # noqa: E402
from epitile.spice import SpiceError, logical_lines, number  # noqa: E402
from nand_hand import FREQUENCY, VDD, run  # noqa: E402

CORNER = "tt"
ROW = "pair_tau"

# both sides take the same small-signal model of the same devices, so they agree within a few percent;
# the window is still far narrower than a factor of two either way
LIMITS = (0.85, 1.15)


@dataclass(frozen=True)
class Size:
    kind: str
    w: float
    l: float
    fingers: int

    def spice(self):
        return f"{self.kind} w={self.w:.4g} l={self.l:.4g} ng={self.fingers}"


def pair_size(placement):
    """Size of one device of an NMOS pair, which must have A on DB and B on DA."""
    devices = [device for device in placement.devices if not device.dummy]
    found = {}
    for device in devices:
        terms = device.terminals
        channel = {terms["d"], terms["s"]}
        for drain, gate in (("DA", "DB"), ("DB", "DA")):
            if channel == {drain, "S"} and terms["g"] == gate:
                found[drain] = device
    if len(devices) != 2 or len(found) != 2:
        raise HandCheckError(f"{placement.name} is no cross-coupled pair: each of DA and DB must drain one "
                             "device whose gate is the other")
    sizes = {(device.kind, device.w, device.l, device.fingers) for device in found.values()}
    if len(sizes) != 1:
        raise HandCheckError(f"{placement.name}: the two devices differ in size {sorted(sizes)}")
    kind, width, length, fingers = sizes.pop()
    if kind != "sg13_lv_nmos":
        raise HandCheckError(f"{placement.name} is a {kind} pair, but the bench completes an NMOS pair")
    return Size(kind, width * 1e-9, length * 1e-9, fingers)


def deck_loads(path):
    """Size of the two cross-coupled PMOS loads of the bench deck, which must be equal."""
    path = Path(path)
    if not path.is_file():
        raise HandCheckError(f"{path} is missing")
    try:
        lines = logical_lines(path)
    except SpiceError as error:
        raise HandCheckError(str(error)) from None
    loads = {}
    for count, text in lines[1:]:
        words = text.split()
        if not words[0].upper().startswith("X") or "sg13_lv_pmos" not in words:
            continue
        if len(words) < 6 or words[5] != "sg13_lv_pmos":
            raise HandCheckError(f"{path}:{count}: {words[0]} needs d g s b and the device")
        d, g, s, b = (word.lower() for word in words[1:5])
        params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if {d, g} != {"da", "db"} or d == g or s != "vdd" or b != "vdd":
            raise HandCheckError(f"{path}:{count}: {words[0]} is no cross-coupled load from vdd on da and db")
        try:
            size = Size("sg13_lv_pmos", number(params["w"]), number(params["l"]), int(params.get("ng", "1")))
        except (KeyError, ValueError, SpiceError) as error:
            raise HandCheckError(f"{path}:{count}: {words[0]} has no readable w, l and ng ({error})") from None
        if d in loads:
            raise HandCheckError(f"{path}:{count}: a second load drains {d}")
        loads[d] = size
    if set(loads) != {"da", "db"}:
        raise HandCheckError(f"{path}: expected a PMOS load on each of da and db, found {sorted(loads)}")
    if loads["da"] != loads["db"]:
        raise HandCheckError(f"{path}: the loads differ, {loads['da']} and {loads['db']}")
    return loads["da"]


def cell_nodes(extracted, cell):
    """Nodes for the extracted cell's ports in their written order: DA and DB, with S and the rail on ground."""
    nodes = {"DA": "da", "DB": "db", "S": "0", "VSS": "0"}
    try:
        lines = logical_lines(extracted)
    except SpiceError as error:
        raise HandCheckError(str(error)) from None
    for _, text in lines:
        words = text.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = [port.upper() for port in words[2:]]
            if sorted(ports) != sorted(nodes):
                raise HandCheckError(f"{extracted}: {cell} has ports {words[2:]}, not {sorted(nodes)}")
            return [nodes[port] for port in ports]
    raise HandCheckError(f"{extracted} has no subcircuit {cell}")


def bias_deck(pair, load, models):
    """One side of the latch with its input on its output: the metastable point, and gm and gds there."""
    lines = ["pair bias at the metastable point", f".lib {models} mos_{CORNER}", ".temp 27", f"vdd vdd 0 {VDD}",
             f"xn m m 0 0 {pair.spice()}", f"xp m m vdd vdd {load.spice()}",
             ".control", "set num_threads=1", "op", "let vm = v(m)",
             "let gm_n = @n.xn.nsg13_lv_nmos[gm]", "let gds_n = @n.xn.nsg13_lv_nmos[gds]",
             "let gm_p = @n.xp.nsg13_lv_pmos[gm]", "let gds_p = @n.xp.nsg13_lv_pmos[gds]",
             "print vm gm_n gds_n gm_p gds_p", ".endc", ".end", ""]
    return "\n".join(lines)


def capacitance_deck(extracted, cell, load, vm, models):
    """The extracted pair and the bench's loads, with DA and DB driven apart about the metastable point."""
    lines = ["pair node capacitance in the differential mode", f".lib {models} mos_{CORNER}", ".temp 27",
             f".include {extracted}", f"vdd vdd 0 {VDD}",
             f"xdut {' '.join(cell_nodes(extracted, cell))} {cell}", f"xpa da db vdd vdd {load.spice()}", f"xpb db da vdd vdd {load.spice()}",
             f"vda da 0 dc {vm:.6g} ac 1 0", f"vdb db 0 dc {vm:.6g} ac 1 180",
             ".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
             f"let c_da = imag(-i(vda)) / (2 * pi * {FREQUENCY:g})",
             f"let c_db = imag(i(vdb)) / (2 * pi * {FREQUENCY:g})", "print c_da c_db", ".endc", ".end", ""]
    return "\n".join(lines)


def hand_tau(capacitance, bias):
    """C over the latch's net negative conductance, gm less gds of both devices on a node."""
    if not capacitance > 0 or not math.isfinite(capacitance):
        raise HandCheckError(f"node capacitance {capacitance} F is not positive")
    gain = bias["gm_n"] + bias["gm_p"] - bias["gds_n"] - bias["gds_p"]
    if not gain > 0 or not math.isfinite(gain):
        raise HandCheckError(f"gm less gds is {gain} S, so the latch would not regenerate")
    return capacitance / gain


def read_signoff(folder):
    """The tt figure of the pair row and the hashes of the inputs, from a signoff run that ran the spec check."""
    folder = Path(folder)
    inputs = read_report(folder).get("inputs", {})
    tau = read_values(folder / "spec" / "values.csv", ROW, CORNER)
    if not math.isfinite(tau) or tau <= 0:
        raise HandCheckError(f"{ROW} at {CORNER} reads {tau}")
    return tau * 1e-12, inputs


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand check of the cross-coupled pair's regeneration time at tt")
    parser.add_argument("--cell", type=Path, default=ROOT / "cells" / "cross_pair.py")
    parser.add_argument("--deck", type=Path, default=ROOT / "benches" / "cross_pair.sp")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff" / "primitives")
    parser.add_argument("--extracted", type=Path, help="default: netlists/CELL.spice in the signoff folder")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "handcheck" / "pair")
    args = parser.parse_args(argv)
    try:
        kit = Kit()
        cells = load(args.cell, kit)
        if len(cells) != 1:
            raise HandCheckError(f"{args.cell} describes {len(cells)} cells, not one pair")
        placement = build(cells[0], kit)
        pair = pair_size(placement)
        load_size = deck_loads(args.deck)
        simulated, inputs = read_signoff(args.signoff)
        extracted = args.extracted or args.signoff / "netlists" / f"{placement.name}.spice"
        if not extracted.is_file():
            raise HandCheckError(f"{extracted} is missing: run signoff first")

        # the cell and the loads must be those that signoff simulated
        same_as_judged(inputs, f"build/spice/{placement.name}.spice", netlist(placement).encode())
        deck = args.deck.resolve()
        if not deck.is_relative_to(ROOT):
            raise HandCheckError(f"{args.deck} is not the project's deck")
        same_as_judged(inputs, str(deck.relative_to(ROOT)), deck.read_bytes())

        ngspice = kit.root / "libs.tech" / "ngspice"
        models = ngspice / "models" / "cornerMOSlv.lib"
        spiceinit = ngspice / ".spiceinit"
        bias = read_prints(run(bias_deck(pair, load_size, models), args.run, "bias", spiceinit),
                           ["vm", "gm_n", "gds_n", "gm_p", "gds_p"])
        if not 0 < bias["vm"] < VDD:
            raise HandCheckError(f"the metastable point reads {bias['vm']} V, outside the rails")
        node = read_prints(run(capacitance_deck(extracted.resolve(), placement.name, load_size, bias["vm"], models),
                               args.run, "capacitance", spiceinit), ["c_da", "c_db"])

        # the wiring of DA and DB differs, and the mode that grows sees about the mean of the two
        capacitance = (node["c_da"] + node["c_db"]) / 2
        hand = hand_tau(capacitance, bias)

        print(f"metastable point {bias['vm']:.3f} V: NMOS gm {bias['gm_n'] * 1e6:.1f} uS, gds {bias['gds_n'] * 1e6:.1f} uS; "
              f"PMOS load gm {bias['gm_p'] * 1e6:.1f} uS, gds {bias['gds_p'] * 1e6:.1f} uS")
        print(f"node capacitance with DA and DB driven apart: {node['c_da'] * 1e15:.2f} fF on DA, "
              f"{node['c_db'] * 1e15:.2f} fF on DB")
        failure = None
        try:
            judge(simulated, hand, *LIMITS)
            verdict = "ok"
        except HandCheckError as error:
            verdict, failure = "FAIL", str(error)
        print(f"tau: signoff {simulated * 1e12:.1f} ps, hand {hand * 1e12:.1f} ps, ratio {simulated / hand:.3f} "
              f"({verdict}, limits {LIMITS[0]} to {LIMITS[1]})")
        if failure:
            print(f"pair hand check failed: {failure}", file=sys.stderr)
            return 1
    except (DescriptionError, HandCheckError, KitError) as error:
        print(f"pair hand check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
