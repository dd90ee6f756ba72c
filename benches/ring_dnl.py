import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from arbiter_offset import NOMINAL_TABLE, BenchError, nominal_entry  # noqa: E402
from arbiter_samples import SAMPLES, TABLE as SAMPLES_TABLE, SamplesError, read_table as read_samples  # noqa: E402
from epitile.handcheck import HandCheckError, read_prints  # noqa: E402
from ring_skew import TABLE as SKEW_TABLE, SkewError, read_table as read_skew  # noqa: E402

STAGES = 9
LAPS = (2, 3)
LOG = "run.log"

# crossings in the order the ring makes them, tap 1 of lap 4 closing the last bin
CROSSINGS = [(tap, lap) for lap in LAPS for tap in range(1, STAGES + 1)] + [(1, LAPS[-1] + 1)]

TABLES = {"samples": SAMPLES_TABLE, "nominal": NOMINAL_TABLE, "skew": SKEW_TABLE}

# v(t_k) - v(ref) 10 ps after each crossing gives its direction; a tap still this close to REF has not
# crossed cleanly
LEAST_GAP_V = 0.01


class DnlError(Exception):
    pass


def time_name(tap, lap):
    return f"t{tap}_lap{lap}"


def gap_name(tap, lap):
    return f"gap{tap}_lap{lap}"


def read_crossings(text):
    """{(tap, lap): (ps, polarity)} from the deck's printed crossings, polarity "rise" for a tap that rises
    through REF. Along the ring's order the times must increase and the directions alternate."""
    names = [time_name(*crossing) for crossing in CROSSINGS] + [gap_name(*crossing) for crossing in CROSSINGS]
    try:
        values = read_prints(text, names)
    except HandCheckError as error:
        raise DnlError(f"{LOG}: {error}") from None
    crossings, previous = {}, None
    for crossing in CROSSINGS:
        time, gap = values[time_name(*crossing)] * 1e12, values[gap_name(*crossing)]
        if abs(gap) < LEAST_GAP_V:
            raise DnlError(f"{LOG}: {gap_name(*crossing)} = {gap:g} V, so the direction of tap {crossing[0]} "
                           f"in lap {crossing[1]} is unclear")
        polarity = "rise" if gap > 0 else "fall"
        if previous is not None:
            before, (last_time, last_polarity) = previous, crossings[previous]
            if time <= last_time:
                raise DnlError(f"{LOG}: {time_name(*crossing)} does not follow {time_name(*before)}")
            if polarity == last_polarity:
                raise DnlError(f"{LOG}: tap {crossing[0]} in lap {crossing[1]} and tap {before[0]} in lap "
                               f"{before[1]} both {polarity}, but the ring's edges alternate")
        crossings[crossing] = (time, polarity)
        previous = crossing
    return crossings


def arbiter_sample(seed, tap):
    """The arbiter bench's sample that arbiter k takes in DNL sample N, so that every sample sees nine
    different arbiters."""
    return (seed - 1 + tap - 1) % SAMPLES + 1


def shifts(crossings, corner, seed, tables=TABLES):
    """How far each code edge lies from its tap's crossing of REF, in ps of STOP, less the aperture common to
    all nine arbiters.

    arbiter_offset.py takes a sample's offset as its aperture (STOP at the flip less the crossing) less the
    mean of both nominal apertures of its corner. A positive offset needs a later STOP to flip the decision,
    so it moves the edge later, and it already holds its polarity's nominal part. The nominal run takes that
    part alone. A clock that reaches arbiter k late freezes its tap late, so a positive skew (a late arrival)
    moves the edge earlier."""
    try:
        skew = read_skew(tables["skew"])
        if corner not in skew:
            raise DnlError(f"{tables['skew']} has no corner {corner!r}")
        skew = skew[corner]
        if seed is None:
            entry = nominal_entry(corner, tables["nominal"])
            offsets = {tap: {polarity: entry[f"aperture_ps_{polarity}"] - entry["aperture_ps"]
                             for polarity in ("rise", "fall")} for tap in range(1, STAGES + 1)}
        else:
            samples = read_samples(tables["samples"])[corner]
            offsets = {tap: {polarity: samples[arbiter_sample(seed, tap)][f"offset_{polarity}_ps"]
                             for polarity in ("rise", "fall")} for tap in range(1, STAGES + 1)}
    except (SkewError, SamplesError, BenchError) as error:
        raise DnlError(str(error)) from None
    return {(tap, lap): offsets[tap][polarity] - skew[tap] for (tap, lap), (_, polarity) in crossings.items()}


def dnl(crossings, shift=None):
    """DNL of the eighteen single-stage bins. Bin k runs from edge k to edge k + 1, and bin 9 to edge 1 of
    the next lap. The LSB is a ninth of the ring's own lap at tap 1, as the deck takes it, because the
    edges of arbiter 1 move by different offsets in consecutive laps."""
    shift = shift or {}
    edge = {crossing: time + shift.get(crossing, 0.0) for crossing, (time, _) in crossings.items()}
    values = []
    for lap in LAPS:
        lsb = (crossings[(1, lap + 1)][0] - crossings[(1, lap)][0]) / STAGES
        for tap in range(1, STAGES + 1):
            after = (tap + 1, lap) if tap < STAGES else (1, lap + 1)
            values.append((edge[after] - edge[(tap, lap)]) / lsb - 1)
    return values


def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER") if not os.environ.get(name)]
    if "SIGNOFF_SEED" not in os.environ:
        missing.append("SIGNOFF_SEED")
    if missing:
        raise DnlError(f"{', '.join(missing)} not set: signoff runs this script after benches/ring_dnl.sp")
    text = os.environ["SIGNOFF_SEED"].strip()
    if not text:
        seed = None
    elif not text.isdigit() or not 1 <= int(text) <= SAMPLES:
        raise DnlError(f"SIGNOFF_SEED is {text!r}, but {SAMPLES_TABLE.name} holds seeds 1 to {SAMPLES}")
    else:
        seed = int(text)
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"], seed


def figures(text, corner, seed, tables=TABLES):
    """dnl_lsb with the arbiters' offsets and STOP's skew in the bin edges, and delay_dnl_lsb without."""
    crossings = read_crossings(text)
    moved = dnl(crossings, shifts(crossings, corner, seed, tables))
    return {"dnl_lsb": max(abs(value) for value in moved),
            "delay_dnl_lsb": max(abs(value) for value in dnl(crossings))}


def main():
    folder, corner, seed = environment()
    log = folder / LOG
    if not log.is_file():
        raise DnlError(f"{log} is missing")
    for name, value in figures(log.read_text(errors="replace"), corner, seed).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except DnlError as error:
        sys.exit(f"ring_dnl: {error}")
