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
STOP_PS = 200.0


def model(corner, folder):
    """50% points of CK's rise and CKB's fall after STOP's, in the arbiter bench's clock model."""
    source = ARBITER / corner
    run = folder / corner
    run.mkdir(parents=True, exist_ok=True)
    bench.write_run(run, source / "header.spice", source / "cells.spice", 1.2)
    deck = (run / bench.DECK).read_text().replace(".end\n", "")
    deck = deck.replace(bench.pulse(bench.PARKED_STOP_PS, 1.2), bench.pulse(STOP_PS, 1.2))
    deck += ("\n".join([".control", "tran 0.2p 400p 0 1p", "meas tran ck when v(ck)=0.6 rise=1",
                        "meas tran ckb when v(ckb)=0.6 fall=1", ".endc", ".end"]) + "\n")
    (run / "edges.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=run, capture_output=True, text=True).stdout
    found = {name: re.search(rf"^{name}\s*=\s*(\S+)", out, re.M) for name in ("ck", "ckb")}
    if not all(found.values()):
        sys.exit(f"clock_model: the model's run at {corner} printed no crossing; see {run}")
    return {name: float(match.group(1)) * 1e12 - STOP_PS for name, match in found.items()}


def block(corner):
    """Mean arrival of CK and CKB at the block's clock gates, from the skew bench's nominal run."""
    log = SKEW / corner / "command.log"
    if not log.is_file():
        sys.exit(f"clock_model: {log} is missing; run signoff sim signoff/ring_tdc.toml skew --samples 0")
    pairs = re.findall(r"^arrival_ps_(ckb?)(?:__\S+)? = (\S+)", log.read_text(), re.M)
    return {name: statistics.mean(float(value) for net, value in pairs if net == name) for name in ("ck", "ckb")}


def main():
    parser = argparse.ArgumentParser(description="CK and CKB in the arbiter bench's model against the block")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot"])
    parser.add_argument("--run-dir", type=Path, default=Path("/tmp/clock_model"))
    args = parser.parse_args()
    for corner in args.corners:
        ours, theirs = model(corner, args.run_dir), block(corner)
        print(f"{corner}: model CK {ours['ck']:.1f} ps, CKB {ours['ckb']:.1f} ps, CK - CKB {ours['ck'] - ours['ckb']:.1f} ps;"
              f" block CK {theirs['ck']:.1f} ps, CKB {theirs['ckb']:.1f} ps, CK - CKB {theirs['ck'] - theirs['ckb']:.1f} ps")


if __name__ == "__main__":
    main()
