import argparse
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import arbiter_samples as samples  # noqa: E402

ARBITER = ROOT / "build" / "signoff" / "primitives.sim.arbiter" / "spec" / "arbiter"
SKEW = ROOT / "build" / "signoff" / "ring_tdc.sim.skew" / "spec" / "skew"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def edges(source, run, vdd=1.2):
    """50% points of CK's rise and CKB's fall after STOP's in the arbiter bench's deck for the header and
    netlist in source, with the pin on the skew bench's ideal edge, by the clock run of benches/arbiter_samples.py."""
    try:
        found = samples.clock_arrivals(source, run, vdd)
    except samples.SamplesError as error:
        sys.exit(f"clock_model: {error}")
    return {"ck": found["ck_ps"], "ckb": found["ckb_ps"]}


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
