"""How much of the arbiter bench's offset spread each group of devices draws.

Reruns the sample decks of a signoff run of the arbiter bench with the kit's mismatch switched off
(mm_ok=0, an instance parameter of sg13_lv_nmos and sg13_lv_pmos) on every device outside one group, and
prints the sigma of the rising and falling taps' offsets over the samples. Run first, from the
repository's root:

    signoff sim signoff/primitives.toml arbiter --corner tt --samples 16

then, for example:

    python3 studies/arbiter/mismatch_share.py --corner tt --samples 16 latch_nmos latch_pmos tap none
"""
import argparse
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import arbiter_offset as bench  # noqa: E402

SIGNOFF = ROOT / "build" / "signoff" / "primitives.sim.arbiter" / "spec" / "arbiter"
RUNS = ROOT / "build" / "studies" / "mismatch_share"
GENERATOR = tuple(f"X{stage.upper()}_{side}" for stage, _, _ in bench.CLOCK_CHAIN for side in "NP")


def base(net):
    return net.split("__")[0].upper()


def in_group(group, name, drain, gate, source):
    """Whether a device of the deck or of the extracted arbiter belongs to the group."""
    nets = {base(drain), base(source)}
    latch = base(gate) in ("T", "REFH") and nets & {"FOOT", "HEAD"}
    if group == "latch_nmos":
        return bool(latch and "FOOT" in nets)
    if group == "latch_pmos":
        return bool(latch and "HEAD" in nets)
    if group == "hold":
        return base(gate) in ("CK", "CKB") and nets == {"REF", "REFH"}
    if group == "arbiter":
        return name[1:2].isdigit()
    if group == "tap":
        return re.fullmatch(r"XT[NP]C?(_\d+)?", name) is not None
    if group == "generator":
        return re.sub(r"_\d+$", "", name) in GENERATOR
    if group == "none":
        return False
    raise ValueError(f"no group {group}")


def restricted(text, group):
    """The netlist text with mismatch off on every MOS device outside the group."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][:1].upper() == "X" and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            if not in_group(group, words[0], words[1], words[2], words[3]):
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def offsets(corner, seed, group, vdd=1.2):
    source = SIGNOFF / f"{corner}_sample_{seed}"
    folder = RUNS / group / f"{corner}_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(restricted((source / "cells.spice").read_text(), group))
    entry = bench.nominal_entry(corner)
    text, _ = bench.run(folder, source / "header.spice", cells, corner, vdd, entry, nominal=False)
    values, _ = bench.figures(text, corner, False, entry, bench.lsb_of(corner), vdd)
    return values["offset_rise_ps"], values["offset_fall_ps"]


def main():
    parser = argparse.ArgumentParser(description="the arbiter bench's offset sigma, mismatch on one group only")
    parser.add_argument("groups", nargs="+",
                        help="latch_nmos, latch_pmos, hold, arbiter, tap, generator or none")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=16)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    deck = bench.deck
    for group in args.groups:
        # the bench writes its deck through bench.deck, so the deck's own devices are restricted there
        bench.deck = lambda header, netlist, vdd, description=bench.DESCRIPTION, group=group: restricted(
            deck(header, netlist, vdd, description), group)
        with ThreadPoolExecutor(args.jobs) as pool:
            found = list(pool.map(lambda seed: offsets(args.corner, seed, group), range(1, args.samples + 1)))
        bench.deck = deck
        rise, fall = zip(*found)
        print(f"{group:12s} {args.corner}: sigma rising {statistics.stdev(rise):.2f} ps, "
              f"falling {statistics.stdev(fall):.2f} ps over {args.samples} samples")


if __name__ == "__main__":
    main()
