import math
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from arbiter_offset import CORNERS, NOMINAL_TABLE, POLARITIES, BenchError, nominal_entry  # noqa: E402
from arbiter_samples import CLOCKS, SAMPLES, TABLE as SAMPLES_TABLE, SamplesError, read_table as read_samples  # noqa: E402
from epitile.handcheck import HandCheckError, read_prints  # noqa: E402

STAGES = 9
LAPS = (2, 3)
LOG = "run.log"

# crossings in the order the ring makes them, tap 1 of lap 4 closing the last bin
CROSSINGS = [(tap, lap) for lap in LAPS for tap in range(1, STAGES + 1)] + [(1, LAPS[-1] + 1)]

EDGES_TABLE = ROOT / "benches" / "code_edges.toml"
TABLES = {"samples": SAMPLES_TABLE, "nominal": NOMINAL_TABLE, "edges": EDGES_TABLE}
EDGES_REGENERATE = "CODE_EDGES=all signoff sim signoff/ring_tdc.toml edges --samples 0"

# v(t_k) - v(ref) 10 ps after each crossing gives its direction; a tap still this close to REF has not
# crossed cleanly
LEAST_GAP_V = 0.01


class DnlError(Exception):
    pass


def time_name(tap, lap):
    return f"t{tap}_lap{lap}"


def gap_name(tap, lap):
    return f"gap{tap}_lap{lap}"


def aperture_name(tap, polarity):
    return f"aperture_ps_{tap}_{polarity}"


EDGES_KEYS = ("lag_ps",) + tuple(aperture_name(tap, polarity)
                             for tap in range(1, STAGES + 1) for polarity in POLARITIES)


def edges_entry(entry, where):
    """One corner of the code-edge table as {key: ps}, every key of EDGES_KEYS a finite number."""
    if not isinstance(entry, dict):
        raise DnlError(f"{where} is no table")
    if set(entry) != set(EDGES_KEYS):
        missing, unknown = sorted(set(EDGES_KEYS) - set(entry)), sorted(set(entry) - set(EDGES_KEYS))
        raise DnlError(f"{where} lacks {', '.join(missing) or 'nothing'} and holds {', '.join(unknown) or 'nothing'} "
                       "besides")
    for name, value in entry.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DnlError(f"{where}.{name} reads {value!r}")
    if entry["lag_ps"] <= 0:
        raise DnlError(f"{where}.lag_ps must be positive")
    return {name: float(value) for name, value in entry.items()}


def read_edges(path=EDGES_TABLE):
    """{corner: {key: ps}} of the code-edge table, complete at every corner."""
    path = Path(path)
    if not path.is_file():
        raise DnlError(f"{path} is missing: make it with {EDGES_REGENERATE}, then python3 benches/code_edges.py "
                       "--table")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DnlError(f"{path} does not parse: {error}") from None
    extra = sorted(set(table) - set(CORNERS))
    if extra:
        raise DnlError(f"{path} holds corners {', '.join(extra)}, which signoff does not run")
    missing = [corner for corner in CORNERS if corner not in table]
    if missing:
        raise DnlError(f"{path} has no corner {', '.join(missing)}")
    return {corner: edges_entry(table[corner], f"{path}: {corner}") for corner in CORNERS}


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


def sample_offset(own, entry, polarity, clock_ps):
    """An arbiter's offset in ps of STOP from its arbiter bench sample own, less the nominal part of entry,
    with the arrival of the clock that holds its polarity moved from its own sample's to clock_ps."""
    clock = CLOCKS[polarity]
    return (own[f"offset_{polarity}_ps"] - (entry[f"aperture_ps_{polarity}"] - entry["aperture_ps"])
            + own[clock] - clock_ps)


def shifts(crossings, corner, seed, tables=TABLES):
    """How far each bin edge lies from its tap's crossing of REF, in ps of STOP, less the mean over the
    eighteen code edges of the block.

    The code-edge table gives every arbiter's aperture in the block for each polarity at the nominal point,
    its own clock skew included. A mismatch sample adds its arbiter's offset from the arbiter bench, less the
    nominal part that arbiter_offset.py leaves in it, since it takes each offset against the mean of both
    nominal apertures. A positive offset needs a later STOP to flip the decision, so it moves the edge
    later. Each bench sample draws a clock generator of its own, but the block's nine arbiters share one:
    DNL sample N gives every arbiter the generator of bench sample N. A clock that holds the tap 1 ps later
    moves the flip 1 ps earlier in STOP, so an arbiter's offset gains its own sample's arrival of the clock
    that holds its polarity and loses sample N's."""
    try:
        edges = read_edges(tables["edges"])
        if corner not in edges:
            raise DnlError(f"{tables['edges']} has no corner {corner!r}")
        apertures = {(tap, polarity): edges[corner][aperture_name(tap, polarity)]
                     for tap in range(1, STAGES + 1) for polarity in POLARITIES}
        mean = sum(apertures.values()) / len(apertures)
        offsets = {key: 0.0 for key in apertures}
        if seed is not None:
            entry = nominal_entry(corner, tables["nominal"])
            samples = read_samples(tables["samples"])[corner]
            offsets = {(tap, polarity): sample_offset(samples[arbiter_sample(seed, tap)], entry, polarity,
                                                      samples[seed][CLOCKS[polarity]])
                       for tap, polarity in apertures}
    except (SamplesError, BenchError) as error:
        raise DnlError(str(error)) from None
    return {(tap, lap): apertures[(tap, polarity)] - mean + offsets[(tap, polarity)]
            for (tap, lap), (_, polarity) in crossings.items()}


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
    """dnl_lsb with the block's code edges in the bin edges, and delay_dnl_lsb from the crossings alone."""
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
