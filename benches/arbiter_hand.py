import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from arbiter_offset import BenchError, lsb_of  # noqa: E402
from epitile.handcheck import HandCheckError, read_prints, read_series  # noqa: E402
from epitile.spice import SpiceError, logical_lines  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
POLARITIES = ("rise", "fall")
SIGNOFF = ROOT / "build" / "signoff" / "primitives"
NETLIST = ROOT / "build" / "spice" / "arbiter.spice"
LSB_TABLE = ROOT / "benches" / "ring_lsb.toml"
SAMPLES = 40
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
MISMATCH = MODELS / "sg13g2_moslv_mismatch.lib"
MISMATCH_MODEL = MODELS / "sg13g2_moslv_mod_mismatch.lib"

# the foot is powered by EN one inverter delay before ENB powers the head, so the NMOS pair regenerates
# first and its threshold difference decides; the hold gate, the frozen tap's devices and the mobility terms
# add to the spread, so the measured sigma may lie somewhat above the prediction
LIMITS = (0.8, 1.5)
KINDS = ("sg13_lv_nmos", "sg13_lv_pmos")
DECIDING = "sg13_lv_nmos"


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


def offset_sigma_mv(devices, mismatch, kind=DECIDING):
    """sigma of the threshold difference of the deciding pair, in mV."""
    return 1e3 * math.sqrt(sum((mismatch[kind] / math.sqrt(width * length)) ** 2 for width, length in devices[kind]))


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


def check(folder=SIGNOFF, netlist=NETLIST, lsb_table=LSB_TABLE, mismatch=MISMATCH, model=MISMATCH_MODEL,
          limits=LIMITS):
    folder = Path(folder)
    values = folder / "spec" / "values.csv"
    sigma_mv = offset_sigma_mv(latch_devices(netlist), threshold_mismatch(mismatch, model))
    rows = []
    for corner in CORNERS:
        slopes = held_slopes(folder / "spec" / "arbiter" / corner / "command.log")
        lsb = lsb_ps(corner, lsb_table)
        for polarity in POLARITIES:
            measured = measured_sigma(values, f"arbiter_offset_{polarity}", corner) * lsb
            predicted = sigma_mv / slopes[polarity]
            rows.append((corner, polarity, slopes[polarity], predicted, measured, measured / predicted))
    return sigma_mv, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="spread of the arbiter's offset against the latch's mismatch")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF, help="signoff's folder of primitives")
    args = parser.parse_args(argv)
    try:
        sigma_mv, rows = check(args.signoff)
    except HandCheckError as error:
        print(f"arbiter_hand: {error}", file=sys.stderr)
        return 1
    print(f"arbiter hand check: NMOS latch pair's threshold difference {sigma_mv:.2f} mV at one sigma, "
          "from the kit's mismatch model")
    low, high = LIMITS
    failed = []
    for corner, polarity, slope, predicted, measured, ratio in rows:
        verdict = "pass" if low <= ratio <= high else "FAIL"
        print(f"  {corner:8s} {polarity:4s} held slope {slope:6.2f} mV/ps, predicted sigma {predicted:.3f} ps, "
              f"measured {measured:.3f} ps, ratio {ratio:.3f}  {verdict}")
        if verdict == "FAIL":
            failed.append(f"{corner} {polarity}")
    if failed:
        print(f"arbiter_hand: measured over predicted sigma outside {low} to {high} at {', '.join(failed)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
