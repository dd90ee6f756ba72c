import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from epitile.describe import DescriptionError, build, load  # noqa: E402
from epitile.handcheck import HandCheckError, hand_delay, judge, read_prints, read_values  # noqa: E402
from epitile.kit import Kit, KitError  # noqa: E402
from epitile.netlist import micron  # noqa: E402

VDD = 1.2

# the input edge in a ring is about as slow as the output edge, so while the output
# swings from its rail to mid-rail the input swings from mid-rail to its rail
DRIVE = 0.75 * VDD
FREQUENCY = 100e6
LIMITS = (0.6, 1.6)


def stage_devices(placement, node_in="N1", node_out="N2"):
    """The pull-down stacks and pull-up devices of the stage from node_in to node_out."""
    devices = placement.devices
    stacks, pull_ups = [], []
    for device in devices:
        terms = device.terminals
        if terms["g"] != node_in or node_out not in (terms["d"], terms["s"]):
            continue
        if device.kind == "sg13_lv_pmos":
            pull_ups.append(device)
            continue
        middle = terms["s"] if terms["d"] == node_out else terms["d"]
        partners = [d for d in devices if d is not device and d.kind == device.kind
                    and middle in (d.terminals["d"], d.terminals["s"]) and d.terminals["g"] == "EN"]
        if len(partners) != 1:
            raise HandCheckError(f"stack of {device.name} has {len(partners)} enable devices")
        stacks.append((device, partners[0]))
    if not stacks or not pull_ups:
        raise HandCheckError(f"no stage from {node_in} to {node_out} in {placement.name}")
    return stacks, pull_ups


def size(device):
    return f"w={micron(device.w)} l={micron(device.l)} ng={device.fingers}"


def current_deck(stacks, pull_ups, models):
    lines = ["stage currents at three quarters of vdd gate drive",
             f".lib {models} mos_tt", ".temp 27",
             f"vdd vdd 0 {VDD}", f"vgn gn 0 {DRIVE}", f"vgp gp 0 {VDD - DRIVE}"]
    for label, vds in (("full", VDD), ("half", VDD / 2)):
        lines.append(f"vn{label} n{label} 0 {vds}")
        lines.append(f"vp{label} p{label} 0 {VDD - vds}")
        for number, (upper, lower) in enumerate(stacks):
            lines.append(f"xnu{label}{number} n{label} gn m{label}{number} 0 sg13_lv_nmos {size(upper)}")
            lines.append(f"xnl{label}{number} m{label}{number} vdd 0 0 sg13_lv_nmos {size(lower)}")
        for number, device in enumerate(pull_ups):
            lines.append(f"xp{label}{number} p{label} gp vdd vdd sg13_lv_pmos {size(device)}")
    lines += [".control", "set num_threads=1", "op",
              "let pull_down_full = -i(vnfull)", "let pull_down_half = -i(vnhalf)",
              "let pull_up_full = i(vpfull)", "let pull_up_half = i(vphalf)",
              "print pull_down_full pull_down_half pull_up_full pull_up_half", ".endc", ".end", ""]
    return "\n".join(lines)


def capacitance_deck(placement, extracted, models):
    ports = placement.ports
    lines = ["node capacitance of the measured stage output", f".lib {models} mos_tt", ".temp 27",
             f".include {extracted}", f"vdd vdd 0 {VDD}", "vss vss 0 0"]
    for state, n1, inp in (("high", 0, VDD), ("low", VDD, 0)):
        nets = {"VDD": "vdd", "VSS": "vss", "EN": "vdd", "IN": f"{state}_in"}
        nodes = [nets.get(port, f"{state}_{port.lower()}") for port in ports]
        lines.append(f"x{state} {' '.join(nodes)} {placement.name}")
        lines.append(f"vin{state} {state}_in 0 {inp}")
        lines.append(f"vn1{state} {state}_n1 0 {n1}")
        lines.append(f"i{state} 0 {state}_n2 dc 0 ac 1")
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"let c_high = imag(1 / v(high_n2)) / (2 * pi * {FREQUENCY:g})",
              f"let c_low = imag(1 / v(low_n2)) / (2 * pi * {FREQUENCY:g})",
              "print c_high c_low", ".endc", ".end", ""]
    return "\n".join(lines)


def run(deck, folder, name, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    if not shutil.which("ngspice"):
        raise HandCheckError("ngspice is not on PATH")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as error:
        raise HandCheckError(f"ngspice on {path} did not finish") from error
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise HandCheckError(f"ngspice on {path} exited {result.returncode}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand check of the NAND stage delay at tt")
    parser.add_argument("--cell", type=Path, default=ROOT / "cells" / "nand_stage.py")
    parser.add_argument("--extracted", type=Path,
                        default=ROOT / "build" / "signoff" / "primitives" / "netlists" / "nand_stage.spice")
    parser.add_argument("--values", type=Path, default=ROOT / "build" / "signoff" / "primitives" / "spec" / "values.csv")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "handcheck")
    args = parser.parse_args(argv)
    try:
        kit = Kit()
        cells = load(args.cell, kit)
        if len(cells) != 1:
            raise HandCheckError(f"{args.cell} describes {len(cells)} cells, not one NAND stage")
        placement = build(cells[0], kit)
        if not args.extracted.is_file():
            raise HandCheckError(f"{args.extracted} is missing: run signoff first")
        simulated = {edge: read_values(args.values, f"nand_{edge}", "tt") * 1e-12 for edge in ("fall", "rise")}
        ngspice = kit.root / "libs.tech" / "ngspice"
        models = ngspice / "models" / "cornerMOSlv.lib"
        stacks, pull_ups = stage_devices(placement)
        currents = read_prints(run(current_deck(stacks, pull_ups, models), args.run, "currents", ngspice / ".spiceinit"),
                               ["pull_down_full", "pull_down_half", "pull_up_full", "pull_up_half"])
        node = read_prints(run(capacitance_deck(placement, args.extracted.resolve(), models), args.run,
                               "capacitance", ngspice / ".spiceinit"), ["c_high", "c_low"])
        capacitance = (node["c_high"] + node["c_low"]) / 2
        hand = {
            "fall": hand_delay(capacitance, VDD / 2, [currents["pull_down_full"], currents["pull_down_half"]]),
            "rise": hand_delay(capacitance, VDD / 2, [currents["pull_up_full"], currents["pull_up_half"]]),
        }
        print(f"node N2: {node['c_high'] * 1e15:.2f} fF output high, {node['c_low'] * 1e15:.2f} fF output low")
        print(f"pull-down: {currents['pull_down_full'] * 1e6:.0f} uA at {VDD} V, "
              f"{currents['pull_down_half'] * 1e6:.0f} uA at {VDD / 2} V")
        print(f"pull-up: {currents['pull_up_full'] * 1e6:.0f} uA at {VDD} V, "
              f"{currents['pull_up_half'] * 1e6:.0f} uA at {VDD / 2} V")
        failures = []
        for edge in ("fall", "rise"):
            try:
                ratio = judge(simulated[edge], hand[edge], *LIMITS)
                verdict = "ok"
            except HandCheckError as error:
                ratio, verdict = simulated[edge] / hand[edge], "FAIL"
                failures.append(str(error))
            print(f"{edge}: signoff {simulated[edge] * 1e12:.1f} ps, hand {hand[edge] * 1e12:.1f} ps, "
                  f"ratio {ratio:.2f} ({verdict}, limits {LIMITS[0]} to {LIMITS[1]})")
        if failures:
            print("hand check failed: " + "; ".join(failures), file=sys.stderr)
            return 1
    except (DescriptionError, HandCheckError, KitError) as error:
        print(f"hand check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
