import argparse
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "studies" / "arbiter"))

import clock_model  # noqa: E402

SAMPLES = ROOT / "build" / "signoff" / "primitives.sim.arbiter" / "spec" / "arbiter"
# a rising tap is held by its PMOS clock finger on CK, a falling one by its NMOS finger on CKB
CLOCK_OF = {"rise": "ck", "fall": "ckb"}


def offsets(source):
    log = (source / "command.log").read_text()
    values = {polarity: re.findall(rf"^offset_{polarity}_ps = (\S+)$", log, re.M) for polarity in CLOCK_OF}
    if any(len(found) != 1 for found in values.values()):
        sys.exit(f"generator_spread: {source / 'command.log'} gives no offsets")
    return {polarity: float(found[0]) for polarity, found in values.items()}


def fit(x, y):
    """Slope of y on x, and the spread of y that x leaves."""
    slope = statistics.covariance(x, y) / statistics.variance(x)
    residual = [b - slope * a for a, b in zip(x, y)]
    return slope, statistics.stdev(residual), statistics.correlation(x, y)


def main():
    parser = argparse.ArgumentParser(description="the arbiter bench's offsets against its clock generator's mismatch")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--run-dir", type=Path, default=Path("/tmp/generator_spread"))
    args = parser.parse_args()
    rows = []
    for seed in range(1, args.samples + 1):
        source = SAMPLES / f"{args.corner}_sample_{seed}"
        if not (source / "command.log").is_file():
            sys.exit(f"generator_spread: {source} has no run; run signoff sim signoff/primitives.toml arbiter")
        rows.append((clock_model.edges(source, args.run_dir / f"{args.corner}_{seed}"), offsets(source)))
    for polarity, clock in CLOCK_OF.items():
        x = [clock_of[clock] for clock_of, _ in rows]
        y = [found[polarity] for _, found in rows]
        slope, left, correlation = fit(x, y)
        print(f"{args.corner} {polarity}: offset sigma {statistics.stdev(y):.2f} ps, {clock.upper()} arrival sigma "
              f"{statistics.stdev(x):.2f} ps, {slope:+.2f} ps per ps of {clock.upper()} (correlation "
              f"{correlation:+.2f}), sigma without it {left:.2f} ps")


if __name__ == "__main__":
    main()
