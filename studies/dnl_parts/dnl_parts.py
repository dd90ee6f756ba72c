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


def clock_ps(samples, corner, seed, tap, polarity, generator):
    """The arrival of the clock that holds the tap: DNL sample N's generator's where the nine share one, the
    arbiter's own sample's where each has its own, and the mean over the samples where none has mismatch."""
    clock = CLOCKS[polarity]
    if generator == "shared":
        return samples[corner][seed][clock]
    if generator == "apart":
        return samples[corner][ring_dnl.arbiter_sample(seed, tap)][clock]
    return statistics.mean(sample[clock] for sample in samples[corner].values())


def figure(corner, generator, samples, lsb):
    """mean, sigma and mean plus three sigma of dnl_lsb over the samples, the taps' crossings equal."""
    crossings = equal_crossings(lsb)
    nominal = nominal_entry(corner, ring_dnl.NOMINAL_TABLE)
    apertures = ring_dnl.shifts(crossings, corner, None)
    values = []
    for seed in range(1, SAMPLES + 1):
        shift = {(tap, lap): apertures[(tap, lap)]
                 + ring_dnl.sample_offset(samples[corner][ring_dnl.arbiter_sample(seed, tap)], nominal, polarity,
                                          clock_ps(samples, corner, seed, tap, polarity, generator))
                 for (tap, lap), (_, polarity) in crossings.items()}
        values.append(max(abs(value) for value in ring_dnl.dnl(crossings, shift)))
    average, sigma = statistics.mean(values), statistics.stdev(values)
    return average, sigma, average + 3 * sigma


def main():
    parser = argparse.ArgumentParser(description="the DNL bench's figure from the arbiters' offsets alone")
    parser.parse_args()
    samples = read_table()
    lsbs = tomllib.loads(LSB_TABLE.read_text())
    for corner in CORNERS:
        found = [figure(corner, generator, samples, lsbs[corner]["lsb_ps"]) for generator in GENERATORS]
        print(f"{corner:8s} " + "  ".join(f"{generator} {mean:.3f}, {sigma:.3f}, {top:.3f}"
                                         for generator, (mean, sigma, top) in zip(GENERATORS, found)))


if __name__ == "__main__":
    main()
