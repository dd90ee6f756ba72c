import argparse
import math
import os
import re
import statistics
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from arbiter_offset import BenchError, lsb_of  # noqa: E402
from arbiter_samples import CLOCKS, TABLE as SAMPLES_TABLE, SamplesError, read_table as read_samples  # noqa: E402
from epitile.handcheck import HandCheckError, read_prints, read_series  # noqa: E402
from epitile.spice import SpiceError, logical_lines  # noqa: E402
from nand_hand import run  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
PROCESS = {"tt": ("mos_tt", 27), "ss_cold": ("mos_ss", -40), "ss_hot": ("mos_ss", 125), "ff_cold": ("mos_ff", -40),
           "ff_hot": ("mos_ff", 125)}
POLARITIES = ("rise", "fall")
VDD = 1.2
SIGNOFF = ROOT / "build" / "signoff" / "primitives"
NETLIST = ROOT / "build" / "spice" / "arbiter.spice"
LSB_TABLE = ROOT / "benches" / "ring_lsb.toml"
RUN = ROOT / "build" / "handcheck" / "arbiter"
SAMPLES = 40
NGSPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = NGSPICE / "models"
MISMATCH = MODELS / "sg13g2_moslv_mismatch.lib"
MISMATCH_MODEL = MODELS / "sg13g2_moslv_mod_mismatch.lib"

# the prediction counts the latch pairs' thresholds and, in quadrature, the spread of the arrival of the
# clock that holds the tap, which each sample's own clock generator draws and which moves the flip by as
# much (benches/arbiter_samples.toml). The hold gate, the frozen tap and the mobility terms push the ratio
# up, while the PMOS pair's small share on a rising tap, left out here, pulls it down
LIMITS = (0.8, 1.5)
KINDS = ("sg13_lv_nmos", "sg13_lv_pmos")
NMOS, PMOS = KINDS
PAIRS = {("sg13_lv_nmos",): "NMOS pair", ("sg13_lv_nmos", "sg13_lv_pmos"): "NMOS and PMOS pairs"}


class Row(NamedTuple):
    corner: str
    polarity: str
    slope: float
    pairs: tuple
    latch: float
    clock: float
    predicted: float
    measured: float
    ratio: float


def threshold_mismatch(parameters=MISMATCH, model=MISMATCH_MODEL):
    """delvto_mm of each device in V um, which the kit divides by the square root of W L in um2."""
    for path in (parameters, model):
        if not Path(path).is_file():
            raise HandCheckError(f"{path} is missing")
    formula = Path(model).read_text(errors="replace")
    found = {}
    for kind in KINDS:
        short = kind.replace("sg13_", "sg13g2_")
        pattern = rf"delvto='agauss\(0,\s*{short}_delvto_mm/sqrt\(m\*l\*w\*1e12\),"
        if not re.search(pattern, formula):
            raise HandCheckError(f"{model} does not scale {short}_delvto_mm as one over sqrt(m l w) in um2")
        values = re.findall(rf"^\s*\.param\s+{short}_delvto_mm\s*=\s*(\S+)", Path(parameters).read_text(),
                            re.MULTILINE)
        if len(values) != 1:
            raise HandCheckError(f"{parameters} gives {short}_delvto_mm {len(values)} times, expected once")
        try:
            found[kind] = float(values[0])
        except ValueError:
            raise HandCheckError(f"{parameters}: {short}_delvto_mm = {values[0]!r} is no number") from None
        if not found[kind] > 0:
            raise HandCheckError(f"{parameters}: {short}_delvto_mm = {found[kind]} is not positive")
    return found


def latch_devices(path=NETLIST):
    """W and L in um of the four latch devices, by kind, from the arbiter's placement netlist."""
    path = Path(path)
    if not path.is_file():
        raise HandCheckError(f"{path} is missing: run make first")
    try:
        lines = [text for _, text in logical_lines(path)]
    except SpiceError as error:
        raise HandCheckError(f"{path}: {error}") from error
    wanted = {("sg13_lv_nmos", "FOOT"), ("sg13_lv_pmos", "HEAD")}
    found = {kind: [] for kind in KINDS}
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X"):
            continue
        drain, gate, source, _, kind = words[1:6]
        if (kind, source) in wanted and {drain, gate} == {"T", "REFH"}:
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            try:
                width, length = (float(sizes[key].rstrip("u")) for key in ("w", "l"))
            except (KeyError, ValueError):
                raise HandCheckError(f"{path}: {line!r} gives no W and L in um") from None
            found[kind].append((width, length))
    for kind, devices in found.items():
        if len(devices) != 2:
            raise HandCheckError(f"{path}: the latch has {len(devices)} {kind} devices between T and REFH, "
                                 "expected a cross-coupled pair")
    channels = {(words[1], words[2], words[5]) for words in (line.split() for line in lines) if len(words) > 5}
    for needed, what in ((("FOOT", "EN", "sg13_lv_nmos"), "a foot on EN"), (("HEAD", "ENB", "sg13_lv_pmos"), "a head on ENB"),
                         (("ENB", "EN", "sg13_lv_nmos"), "ENB driven from EN")):
        if needed not in channels:
            raise HandCheckError(f"{path}: the latch has no {what}, so the NMOS pair need not decide first")
    return found


def offset_sigma_mv(devices, mismatch, kind=NMOS):
    """sigma of the threshold difference of one pair, in mV."""
    return 1e3 * math.sqrt(sum((mismatch[kind] / math.sqrt(width * length)) ** 2 for width, length in devices[kind]))


def one_size(devices, kind):
    sizes = set(devices[kind])
    if len(sizes) != 1:
        raise HandCheckError(f"the latch's {kind} devices differ in size {sorted(sizes)}, so no one inverter "
                             "gives their trip point")
    return sizes.pop()


def trip_deck(devices, corner, models=MODELS):
    """One latch NMOS and one latch PMOS as an inverter with its input on its output, at the corner's process
    and temperature: the trip point, and the gm of each device there."""
    section, temperature = PROCESS[corner]
    (n_width, n_length), (p_width, p_length) = (one_size(devices, kind) for kind in KINDS)
    lines = [f"latch inverter trip point at {corner}", f".lib {Path(models) / 'cornerMOSlv.lib'} {section}",
             ".option klu", f".temp {temperature}", f"vdd vdd 0 {VDD}",
             f"xn m m 0 0 sg13_lv_nmos w={n_width:g}u l={n_length:g}u ng=1",
             f"xp m m vdd vdd sg13_lv_pmos w={p_width:g}u l={p_length:g}u ng=1",
             ".control", "set num_threads=1", "op", "let trip = v(m)",
             "let gm_n = @n.xn.nsg13_lv_nmos[gm]", "let gm_p = @n.xp.nsg13_lv_pmos[gm]",
             "print trip gm_n gm_p", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(deck, folder, name):
    """ngspice on one deck in folder, with the kit's .spiceinit. Returns what it printed."""
    return run(deck, Path(folder), name, NGSPICE / ".spiceinit")


def trip_point(devices, corner, folder=RUN, runner=run_deck, models=MODELS):
    """Trip point in V and gm_n and gm_p in S of the latch inverter at one corner."""
    try:
        found = read_prints(runner(trip_deck(devices, corner, models), folder, corner), ["trip", "gm_n", "gm_p"])
    except HandCheckError as error:
        raise HandCheckError(f"latch trip point at {corner}: {error}") from error
    if not 0 < found["trip"] < VDD:
        raise HandCheckError(f"latch trip point at {corner}: {found['trip']} V, no trip point between the rails")
    for name in ("gm_n", "gm_p"):
        if not found[name] > 0:
            raise HandCheckError(f"latch trip point at {corner}: {name} = {found[name]} S is not positive")
    return found


def nmos_weight(trip):
    """The NMOS pair's share of the latch's gm at the trip point."""
    return trip["gm_n"] / (trip["gm_n"] + trip["gm_p"])


def held_sigma_mv(sigma, trip, polarity):
    """sigma of the latch's offset referred to the held difference, in mV, and the pairs that it takes.

    A falling tap leaves the head charged near VDD, so the PMOS pair conducts before EN and both pairs
    regenerate together, each weighted by its gm. A rising tap leaves the head level with T and REFH, so the
    NMOS pair decides alone."""
    if polarity == "rise":
        return sigma[NMOS], (NMOS,)
    weight = nmos_weight(trip)
    return math.hypot(weight * sigma[NMOS], (1 - weight) * sigma[PMOS]), (NMOS, PMOS)


def measured_sigma(values, row, corner, samples=SAMPLES):
    """sigma of a sample row from signoff's mean less and plus three sigma at one corner."""
    found = read_series(values, row, f"{corner}, 3sigma of {samples} samples")
    if len(found) != 2:
        raise HandCheckError(f"{values}: {row} at {corner} gives {len(found)} values, expected mean less and "
                             "plus three sigma")
    low, high = sorted(found)
    return (high - low) / 6


def held_slopes(log):
    """The held difference's slope of each polarity, in mV per ps of STOP, from the nominal run's output."""
    log = Path(log)
    if not log.is_file():
        raise HandCheckError(f"{log} is missing: run signoff first")
    prints = read_prints(log.read_text(errors="replace"), [f"held_slope_{p}_mv_ps" for p in POLARITIES])
    for name, value in prints.items():
        if not value > 0:
            raise HandCheckError(f"{log}: {name} = {value} is not positive")
    return {polarity: prints[f"held_slope_{polarity}_mv_ps"] for polarity in POLARITIES}


def lsb_ps(corner, path=LSB_TABLE):
    try:
        return lsb_of(corner, path)
    except BenchError as error:
        raise HandCheckError(str(error)) from error


def clock_sigma(corner, polarity, table):
    """sigma over the samples of the arrival of the clock that holds the polarity's tap, in ps."""
    return statistics.stdev(entry[CLOCKS[polarity]] for entry in table[corner].values())


def check(folder=SIGNOFF, netlist=NETLIST, lsb_table=LSB_TABLE, mismatch=MISMATCH, model=MISMATCH_MODEL,
          run=RUN, runner=run_deck, samples_table=SAMPLES_TABLE):
    folder = Path(folder)
    try:
        clocks = read_samples(samples_table)
    except SamplesError as error:
        raise HandCheckError(str(error)) from error
    values = folder / "spec" / "values.csv"
    devices = latch_devices(netlist)
    thresholds = threshold_mismatch(mismatch, model)
    sigma = {kind: offset_sigma_mv(devices, thresholds, kind) for kind in KINDS}
    trips = {corner: trip_point(devices, corner, run, runner) for corner in CORNERS}
    rows = []
    for corner in CORNERS:
        slopes = held_slopes(folder / "spec" / "arbiter" / corner / "command.log")
        lsb = lsb_ps(corner, lsb_table)
        for polarity in POLARITIES:
            measured = measured_sigma(values, f"arbiter_offset_{polarity}", corner) * lsb
            held, pairs = held_sigma_mv(sigma, trips[corner], polarity)
            latch, clock = held / slopes[polarity], clock_sigma(corner, polarity, clocks)
            predicted = math.hypot(latch, clock)
            rows.append(Row(corner, polarity, slopes[polarity], pairs, latch, clock, predicted, measured,
                            measured / predicted))
    return sigma, trips, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="spread of the arbiter's offset against the latch's mismatch")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF, help="signoff's folder of primitives")
    parser.add_argument("--run", type=Path, default=RUN, help="folder for the trip-point decks")
    args = parser.parse_args(argv)
    try:
        sigma, trips, rows = check(args.signoff, run=args.run)
    except HandCheckError as error:
        print(f"arbiter_hand: {error}", file=sys.stderr)
        return 1
    print(f"arbiter hand check: latch pairs' threshold difference at one sigma {sigma[NMOS]:.2f} mV (NMOS) and "
          f"{sigma[PMOS]:.2f} mV (PMOS), from the kit's mismatch model")
    low, high = LIMITS
    failed = []
    for corner in CORNERS:
        trip = trips[corner]
        print(f"  {corner:8s} trip point {trip['trip']:.3f} V, gm_n {trip['gm_n'] * 1e6:.1f} uS, "
              f"gm_p {trip['gm_p'] * 1e6:.1f} uS, w_n {nmos_weight(trip):.3f}")
        for row in rows:
            if row.corner != corner:
                continue
            verdict = "pass" if low <= row.ratio <= high else "FAIL"
            print(f"  {corner:8s} {row.polarity:4s} {PAIRS[row.pairs]:19s} held slope {row.slope:6.2f} mV/ps, "
                  f"latch {row.latch:.3f} ps and clock {row.clock:.3f} ps, predicted sigma {row.predicted:.3f} ps, "
                  f"measured {row.measured:.3f} ps, ratio {row.ratio:.3f}  "
                  f"{verdict}")
            if verdict == "FAIL":
                failed.append(f"{corner} {row.polarity}")
    if failed:
        print(f"arbiter_hand: measured over predicted sigma outside {low} to {high} at {', '.join(failed)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
