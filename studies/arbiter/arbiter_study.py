import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
VDD = 1.2

CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ss_hot": ("ss", 125),
    "ff_cold": ("ff", -40),
    "ff_hot": ("ff", 125),
}

# STOP searches run between these two times of its rising edge; a free-running tap crosses near 160 ps
# and a frozen one near 200 ps, later where it is loaded more or at the slow corners
EARLIEST_PS = 100.0
LATEST_PS = 420.0
SEARCH_STEPS = 11
STOP_EDGE_PS = 15.0

# widths of the frozen tap's clock devices and of the latch on the frozen nodes, in um, set by --clock and --latch
SIZES = {"clock": (1.2, 1.8), "latch": (0.3, 0.45, 0.13)}
LATE_PS = 10.0


class Netlist:
    def __init__(self):
        self.lines = []

    def nmos(self, drain, gate, source, width, length=0.13, fingers=1):
        self.lines.append(f"XN{len(self.lines)} {drain} {gate} {source} vss sg13_lv_nmos "
                          f"w={width}u l={length}u ng={fingers}")

    def pmos(self, drain, gate, source, width, length=0.13, fingers=1):
        self.lines.append(f"XP{len(self.lines)} {drain} {gate} {source} vdd sg13_lv_pmos "
                          f"w={width}u l={length}u ng={fingers}")

    def nand(self, out, a, b, width=0.3):
        self.pmos(out, a, "vdd", width)
        self.pmos(out, b, "vdd", width)
        self.nmos(out, a, f"{out}_x", width)
        self.nmos(f"{out}_x", b, "vss", width)

    def subckt(self, name, ports):
        return "\n".join([f".subckt {name} {ports}", *self.lines, f".ends {name}"])


def sr_latch(cell, set_low, reset_low):
    """NAND SR latch: q rises when set_low falls."""
    cell.nand("q", set_low, "qb")
    cell.nand("qb", reset_low, "q")


def gated_latch(cell, a, b, enable, enable_b, sizes=(0.3, 0.45, 0.13)):
    """Cross-coupled CMOS latch on a and b, powered while enable is high, into the SR latch through NAND gates."""
    nmos, pmos, length = sizes
    cell.nmos(a, b, "foot", nmos, length)
    cell.nmos(b, a, "foot", nmos, length)
    cell.pmos(a, b, "head", pmos, length)
    cell.pmos(b, a, "head", pmos, length)
    cell.nmos("foot", enable, "vss", 0.6)
    cell.pmos("head", enable_b, "vdd", 0.9)
    cell.nand("set_low", a, enable)
    cell.nand("reset_low", b, enable)
    sr_latch(cell, "set_low", "reset_low")


def strongarm():
    """NMOS-input StrongARM latch on the tap, outputs precharged high while STOP is low."""
    cell = Netlist()
    cell.nmos("tail", "stop", "vss", 1.0, fingers=2)
    cell.nmos("xp", "in", "tail", 0.6, fingers=2)
    cell.nmos("xn", "ref", "tail", 0.6, fingers=2)
    cell.nmos("op", "on", "xp", 0.3)
    cell.nmos("on", "op", "xn", 0.3)
    cell.pmos("op", "on", "vdd", 0.45)
    cell.pmos("on", "op", "vdd", 0.45)
    for node in ("op", "on", "xp", "xn"):
        cell.pmos(node, "stop", "vdd", 0.3)
    sr_latch(cell, "op", "on")
    return cell.subckt("arbiter", "vdd vss in ref stop ck ckb q qb")


def sampled_latch():
    """Transmission gates track tap and reference onto a cross-coupled pair, which latches when they open."""
    cell = Netlist()
    for source, node in (("in", "a"), ("ref", "b")):
        cell.nmos(node, "ckb", source, 0.3)
        cell.pmos(node, "ck", source, 0.9)
    gated_latch(cell, "a", "b", "ck", "ckb")
    return cell.subckt("arbiter", "vdd vss in ref stop ck ckb q qb")


def double_tail():
    """Complementary double tail: an NMOS and a PMOS input pair integrate, and a latch takes the first to finish.

    The NMOS pair discharges nodes precharged high and the PMOS pair charges nodes held low. Each
    first-stage node drives the latch output of its own side, so once both pairs have finished,
    nothing fights the latch.
    """
    cell = Netlist()
    cell.nmos("ntail", "ck", "vss", 0.6)
    cell.nmos("dna", "in", "ntail", 0.3)
    cell.nmos("dnb", "ref", "ntail", 0.3)
    cell.pmos("dna", "ck", "vdd", 0.3)
    cell.pmos("dnb", "ck", "vdd", 0.3)
    cell.pmos("ptail", "ckb", "vdd", 0.9)
    cell.pmos("dpa", "in", "ptail", 0.45)
    cell.pmos("dpb", "ref", "ptail", 0.45)
    cell.nmos("dpa", "ckb", "vss", 0.3)
    cell.nmos("dpb", "ckb", "vss", 0.3)
    cell.nmos("op", "on", "foot", 0.3)
    cell.nmos("on", "op", "foot", 0.3)
    cell.pmos("op", "on", "vdd", 0.45)
    cell.pmos("on", "op", "vdd", 0.45)
    cell.nmos("foot", "ck", "vss", 1.2)
    cell.nmos("on", "dna", "foot", 0.3)
    cell.nmos("op", "dnb", "foot", 0.3)
    cell.pmos("on", "dpa", "vdd", 0.45)
    cell.pmos("op", "dpb", "vdd", 0.45)
    sr_latch(cell, "op", "on")
    return cell.subckt("arbiter", "vdd vss in ref stop ck ckb q qb")


def frozen_latch():
    """The frozen tap and the held reference are the two nodes of a cross-coupled CMOS latch.

    The latch is enabled a little after the tap is cut from its driver, and regenerates from
    the held difference with both devices of each inverter near mid-rail.
    """
    cell = Netlist()
    gated_latch(cell, "in", "ref", "late", "late_b", SIZES["latch"])
    return cell.subckt("arbiter", "vdd vss in ref stop ck ckb late late_b q qb")


REFERENCE = Netlist()
for index in range(4):
    # four series fingers per side keep the tap inverter's ratio at a quarter of its current
    REFERENCE.nmos(f"n{index}" if index else "out", "out", f"n{index + 1}" if index < 3 else "vss", 0.3)
    REFERENCE.pmos(f"p{index}" if index else "out", "out", f"p{index + 1}" if index < 3 else "vdd", 0.45)
REFERENCE = REFERENCE.subckt("reference", "vdd vss out")

# free-running tap inverter, or one whose output is cut from both rails while STOP is high
TAPS = {
    "live": """\
XTN tap node vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XTP tap node vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=2""",
    "frozen": """\
XTN tap_n node vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XTNC tap ckb tap_n vss sg13_lv_nmos w={clock_n}u l=0.13u ng=2
XTP tap_p node vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=2
XTPC tap ck tap_p vdd sg13_lv_pmos w={clock_p}u l=0.13u ng=2""",
}

# the arbiter's reference input: the shared node itself, or a copy held like the frozen tap
REFERENCE_INPUTS = {
    "shared": "XA vdd vss tap ref stop ck ckb PORTS q qb arbiter",
    "held": """\
XHN ref_held ckb ref vss sg13_lv_nmos w={clock_n}u l=0.13u ng=2
XHP ref_held ck ref vdd sg13_lv_pmos w={clock_p}u l=0.13u ng=2
XHLN ref_load ref_held vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XHLP ref_load ref_held vdd vdd sg13_lv_pmos w=0.44u l=0.13u ng=2
CHW ref_held vss 1f
XA vdd vss tap ref_held stop ck ckb PORTS q qb arbiter""",
}

TOPOLOGIES = {
    "strongarm": (strongarm, "live", "shared"),
    "sampled_latch": (sampled_latch, "live", "shared"),
    "double_tail": (double_tail, "live", "shared"),
    "frozen_strongarm": (strongarm, "frozen", "held"),
    "frozen_double_tail": (double_tail, "frozen", "held"),
    "frozen_latch": (frozen_latch, "frozen", "held"),
}


def deck(topology, corner, direction, stop_ps, seed=None):
    make, tap, reference_input = TOPOLOGIES[topology]
    process, temperature = CORNERS[corner]
    section = f"mos_{process}_mismatch" if seed else f"mos_{process}"
    # a falling ring node gives a rising tap
    node = "PWL(0 1.2 100p 1.2 160p 0)" if direction == "rise" else "PWL(0 0 100p 0 160p 1.2)"
    stop_end = stop_ps + STOP_EDGE_PS
    return f"""arbiter decision against a moving tap
.lib {MODELS / 'cornerMOSlv.lib'} {section}
.option seed={seed or 1}
.temp {temperature}
{make()}
{REFERENCE}
VDD vdd 0 {VDD}
VSS vss 0 0
VNODE node 0 {node}
VSTOP stop 0 PWL(0 0 {stop_ps}p 0 {stop_end}p {VDD})
* ideal complementary clocks, so that the study compares input stages and not clock buffers
BCK ck 0 V=v(stop)
BCKB ckb 0 V={VDD}-v(stop)
* the latch of frozen_latch is enabled once the tap is cut off
BLATE late 0 V=v(stop_late)
BLATEB late_b 0 V={VDD}-v(stop_late)
VLATE stop_late 0 PWL(0 0 {stop_ps + LATE_PS}p 0 {stop_end + LATE_PS}p {VDD})
{TAPS[tap].format(clock_n=SIZES["clock"][0], clock_p=SIZES["clock"][1])}
XLN lap_in tap vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XLP lap_in tap vdd vdd sg13_lv_pmos w=0.44u l=0.13u ng=2
CWIRE tap vss 1f
XREF vdd vss ref reference
CREF ref vss 50f
{REFERENCE_INPUTS[reference_input].replace("PORTS ", "late late_b " if make is frozen_latch else "").format(
    clock_n=SIZES["clock"][0], clock_p=SIZES["clock"][1])}
.control
set num_threads=1
tran 0.5p 1200p 0 2p
meas tran vref find v(ref) at=50p
meas tran cross when v(tap)=v(ref) cross=1
meas tran decision find v(q) at=1190p
.endc
.end
"""


def simulate(text):
    with tempfile.TemporaryDirectory(prefix="arbiter_") as folder:
        Path(folder, "run.sp").write_text(text)
        shutil.copy(SPICEINIT, Path(folder, ".spiceinit"))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "PDK": "ihp-sg13g2"})
    if done.returncode:
        raise RuntimeError(f"ngspice exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    values = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            pass
    return values


class NoDecision(Exception):
    pass


def decision_time(topology, corner, direction, seed=None):
    """STOP's 50% time at which the decision flips, less the time the free-running tap crosses the reference, in ps."""
    free = simulate(deck(topology, corner, direction, 700.0, seed))
    if "cross" not in free:
        raise NoDecision(f"{topology} {corner} {direction}: the tap never crosses the reference")

    def decides_high(stop_ps):
        values = simulate(deck(topology, corner, direction, stop_ps, seed))
        if "decision" not in values:
            raise NoDecision(f"{topology} {corner} {direction}: no decision printed at STOP {stop_ps} ps")
        return values["decision"] > VDD / 2

    early, late = EARLIEST_PS, LATEST_PS
    first, last = decides_high(early), decides_high(late)
    if first == last:
        raise NoDecision(f"{topology} {corner} {direction}: the same decision for STOP at {early} and {late} ps")
    for _ in range(SEARCH_STEPS):
        middle = (early + late) / 2
        if decides_high(middle) == first:
            early = middle
        else:
            late = middle
    return (early + late) / 2 + STOP_EDGE_PS / 2 - free["cross"] * 1e12, free["vref"]


def both_directions(job):
    topology, corner, seed = job
    try:
        rise, vref = decision_time(topology, corner, "rise", seed)
        fall, _ = decision_time(topology, corner, "fall", seed)
    except NoDecision as error:
        return job, None, str(error)
    return job, (rise, fall, vref), ""


def compare(args):
    jobs = [(topology, corner, None) for topology in args.topologies for corner in args.corners]
    with ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(both_directions, jobs))
    print("| topology | corner | reference (V) | rising tap (ps) | falling tap (ps) | offset (ps) |")
    print("|---|---|---|---|---|---|")
    for (topology, corner, _), found, error in results:
        if found is None:
            print(f"| {topology} | {corner} | | no decision | | {error} |")
            continue
        rise, fall, vref = found
        print(f"| {topology} | {corner} | {vref:.3f} | {rise:.2f} | {fall:.2f} | {(rise - fall) / 2:.2f} |")


def mismatch(args):
    jobs = [(args.topology, corner, seed) for corner in args.corners for seed in range(1, args.samples + 1)]
    with ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(both_directions, jobs))
    print("| corner | samples | undecided | offset mean (ps) | offset sigma (ps) | aperture mean (ps) | aperture sigma (ps) |")
    print("|---|---|---|---|---|---|---|")
    for corner in args.corners:
        found = [result for (_, where, _), result, _ in results if where == corner and result]
        undecided = sum(1 for (_, where, _), result, _ in results if where == corner and not result)
        offsets = [(rise - fall) / 2 for rise, fall, _ in found]
        apertures = [(rise + fall) / 2 for rise, fall, _ in found]
        if len(found) < 2:
            print(f"| {corner} | {len(found)} | {undecided} | | | | |")
            continue
        print(f"| {corner} | {len(found)} | {undecided} | {statistics.fmean(offsets):.2f} | "
              f"{statistics.stdev(offsets):.2f} | {statistics.fmean(apertures):.2f} | {statistics.stdev(apertures):.2f} |")


def reference(args):
    print("| corner | tap inverter (V) | tap inverter (uA) | reference (V) | reference (uA) |")
    print("|---|---|---|---|---|")
    for corner in args.corners:
        process, temperature = CORNERS[corner]
        found = simulate(f"""switching points
.lib {MODELS / 'cornerMOSlv.lib'} mos_{process}
.temp {temperature}
{REFERENCE}
VDD vdd 0 {VDD}
VSS vss 0 0
VTAP vdd tap_vdd 0
XTN tap tap vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XTP tap tap tap_vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=2
VREF vdd ref_vdd 0
XREF ref_vdd vss ref reference
.control
set num_threads=1
op
let tap_v = v(tap)
let tap_ua = i(vtap)*1e6
let ref_v = v(ref)
let ref_ua = i(vref)*1e6
print tap_v tap_ua ref_v ref_ua
.endc
.end
""")
        print(f"| {corner} | {found['tap_v']:.3f} | {found['tap_ua']:.2f} | {found['ref_v']:.3f} | {found['ref_ua']:.2f} |")


def main():
    parser = argparse.ArgumentParser(description="arbiter input stages against a moving tap")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated, of " + ", ".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--clock", default="1.2,1.8", help="NMOS,PMOS widths of the frozen tap's clock devices in um")
    parser.add_argument("--latch", default="0.3,0.45,0.13", help="NMOS,PMOS widths and length of frozen_latch's latch in um")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("reference")
    chosen = commands.add_parser("compare")
    chosen.add_argument("topologies", nargs="+", choices=list(TOPOLOGIES))
    chosen = commands.add_parser("mismatch")
    chosen.add_argument("topology", choices=list(TOPOLOGIES))
    chosen.add_argument("--samples", type=int, default=16)
    args = parser.parse_args()
    args.corners = args.corners.split(",")
    try:
        SIZES["clock"] = tuple(float(value) for value in args.clock.split(","))
        SIZES["latch"] = tuple(float(value) for value in args.latch.split(","))
    except ValueError:
        parser.error("--clock and --latch take numbers in um, separated by commas")
    if len(SIZES["clock"]) != 2 or len(SIZES["latch"]) != 3 or min(SIZES["clock"] + SIZES["latch"]) <= 0:
        parser.error("--clock takes two widths and --latch two widths and a length, all positive")
    unknown = [corner for corner in args.corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corners {unknown}")
    if not shutil.which("ngspice"):
        sys.exit("arbiter_study: ngspice is not on PATH")
    {"reference": reference, "compare": compare, "mismatch": mismatch}[args.command](args)


if __name__ == "__main__":
    main()
