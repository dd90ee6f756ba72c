import argparse
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import arbiter_offset as bench  # noqa: E402

ARBITER = ROOT / "build" / "signoff" / "primitives.sim.arbiter" / "spec" / "arbiter"
SKEW = ROOT / "build" / "signoff" / "ring_tdc.sim.skew" / "spec" / "skew"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
STOP_PS = 200.0
STOP_EDGE_PS = 15.0
RUN_PS = 500.0


def edges(source, run, vdd=1.2):
    """50% points of CK's rise and CKB's fall after STOP's in the arbiter bench's deck for the header and
    netlist in source, with the pin on the skew bench's ideal edge. The driver stays in the deck on an open
    output, so that a mismatch sample draws the same values for every device as the bench's own run."""
    run.mkdir(parents=True, exist_ok=True)
    bench.write_run(run, source / "header.spice", source / "cells.spice", vdd)
    deck = (run / bench.DECK).read_text().replace(".end\n", "")
    drivers = [line for line in deck.splitlines() if line.split()[-1:] == [bench.STOP_DRIVER]]
    if len(drivers) != 1:
        sys.exit(f"clock_model: the bench's deck drives STOP through {len(drivers)} {bench.STOP_DRIVER}, not one")
    start = STOP_PS - STOP_EDGE_PS / 2
    deck = deck.replace(drivers[0], drivers[0].replace(" stop ", " stop_open ", 1))
    deck += "\n".join([f"VPIN stop 0 PULSE(0 {vdd} {start:g}p {STOP_EDGE_PS:g}p {STOP_EDGE_PS:g}p 20n 40n)",
                       ".control", f"tran 0.2p {RUN_PS:g}p 0 1p",
                       f"meas tran ck when v(ck)={vdd / 2:g} rise=1 td={start:g}p",
                       f"meas tran ckb when v(ckb)={vdd / 2:g} fall=1 td={start:g}p", ".endc", ".end"]) + "\n"
    (run / "edges.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=run, capture_output=True, text=True).stdout
    found = {name: re.search(rf"^{name}\s*=\s*(\S+)", out, re.M) for name in ("ck", "ckb")}
    if not all(found.values()):
        sys.exit(f"clock_model: the model's run for {source} printed no crossing; see {run}")
    return {name: float(match.group(1)) * 1e12 - STOP_PS for name, match in found.items()}


def model(corner, folder):
    """CK and CKB after STOP in the model of the corner's nominal run."""
    return edges(ARBITER / corner, folder / corner)


def block(corner):
    """Mean arrival of CK and CKB at the block's clock gates, from the skew bench's nominal run."""
    log = SKEW / corner / "command.log"
    if not log.is_file():
        sys.exit(f"clock_model: {log} is missing; run signoff sim signoff/ring_tdc.toml skew --samples 0")
    pairs = re.findall(r"^arrival_ps_(ckb?)(?:__\S+)? = (\S+)", log.read_text(), re.M)
    if not {net for net, _ in pairs} >= {"ck", "ckb"}:
        sys.exit(f"clock_model: {log} gives no arrival of CK and CKB")
    return {name: statistics.mean(float(value) for net, value in pairs if net == name) for name in ("ck", "ckb")}


def main():
    parser = argparse.ArgumentParser(description="CK and CKB in the arbiter bench's model against the block")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--run-dir", type=Path, default=Path("/tmp/clock_model"))
    args = parser.parse_args()
    for corner in args.corners:
        ours, theirs = model(corner, args.run_dir), block(corner)
        print(f"{corner}: model CK {ours['ck']:.1f} ps, CKB {ours['ckb']:.1f} ps, CK - CKB {ours['ck'] - ours['ckb']:.1f} ps;"
              f" block CK {theirs['ck']:.1f} ps, CKB {theirs['ckb']:.1f} ps, CK - CKB {theirs['ck'] - theirs['ckb']:.1f} ps")


if __name__ == "__main__":
    main()
