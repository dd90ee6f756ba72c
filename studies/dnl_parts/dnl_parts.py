import argparse
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ring_dnl  # noqa: E402
from arbiter_offset import CORNERS, nominal_entry  # noqa: E402
from arbiter_samples import CLOCKS, SAMPLES, read_table  # noqa: E402

LSB_TABLE = ROOT / "benches" / "ring_lsb.toml"
# how each arbiter's clock generator enters: shared as the DNL bench takes it, drawn apart for every arbiter
# as the arbiter bench's samples hold it, or left out
GENERATORS = ("shared", "apart", "none")


def equal_crossings(lsb):
    """The DNL deck's crossings for a ring of equal bins, the directions alternating along the ring."""
    crossings = {}
    for index, (tap, lap) in enumerate(ring_dnl.CROSSINGS):
        time = 500 + (lap - 2) * 9 * lsb + (tap - 1) * lsb
        crossings[(tap, lap)] = (time, "rise" if index % 2 == 0 else "fall")
    return crossings


def offset(samples, corner, seed, tap, polarity, nominal, generator):
    entry = samples[corner][ring_dnl.arbiter_sample(seed, tap)]
    moved = entry[f"offset_{polarity}_ps"] - (nominal[f"aperture_ps_{polarity}"] - nominal["aperture_ps"])
    clock = CLOCKS[polarity]
    if generator == "shared":
        return moved + entry[clock] - samples[corner][seed][clock]
    if generator == "none":
        return moved + entry[clock] - statistics.mean(sample[clock] for sample in samples[corner].values())
    return moved


def figure(corner, generator, samples, edges, lsb):
    """mean, sigma and mean plus three sigma of dnl_lsb over the samples, the taps' crossings equal."""
    crossings = equal_crossings(lsb)
    nominal = nominal_entry(corner, ring_dnl.NOMINAL_TABLE)
    apertures = {(tap, polarity): edges[corner][ring_dnl.aperture_name(tap, polarity)]
                 for tap in range(1, ring_dnl.STAGES + 1) for polarity in ("rise", "fall")}
    mean = sum(apertures.values()) / len(apertures)
    values = []
    for seed in range(1, SAMPLES + 1):
        shift = {(tap, lap): apertures[(tap, polarity)] - mean
                 + offset(samples, corner, seed, tap, polarity, nominal, generator)
                 for (tap, lap), (_, polarity) in crossings.items()}
        values.append(max(abs(value) for value in ring_dnl.dnl(crossings, shift)))
    average, sigma = statistics.mean(values), statistics.stdev(values)
    return average, sigma, average + 3 * sigma


def main():
    parser = argparse.ArgumentParser(description="the DNL bench's figure from the arbiters' offsets alone")
    parser.parse_args()
    samples, edges = read_table(), ring_dnl.read_edges()
    lsbs = tomllib.loads(LSB_TABLE.read_text())
    for corner in CORNERS:
        found = [figure(corner, generator, samples, edges, lsbs[corner]["lsb_ps"]) for generator in GENERATORS]
        print(f"{corner:8s} " + "  ".join(f"{generator} {mean:.3f}, {sigma:.3f}, {top:.3f}"
                                         for generator, (mean, sigma, top) in zip(GENERATORS, found)))


if __name__ == "__main__":
    main()
