import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from epitile.arbiter import CLOCK_CHAIN  # noqa: E402
from epitile.describe import DescriptionError, load  # noqa: E402
from epitile.kit import KitError  # noqa: E402

NOMINAL_TABLE = ROOT / "benches" / "arbiter_nominal.toml"
LSB_TABLE = ROOT / "benches" / "ring_lsb.toml"
REGENERATE = ("signoff sim signoff/primitives.toml arbiter --samples 0, "
              "then python3 benches/arbiter_offset.py --nominal-table")
SIGNOFF_FOLDER = ROOT / "build" / "signoff" / "primitives.sim.arbiter"
NOMINAL_FILE = "nominal.toml"
LOG = "run.log"
DECK = "run.sp"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
POLARITIES = ("rise", "fall")

# tap inverter and the LAP-buffer input's load copy as drawn in ring_tdc, and the wiring that joins the tap
# to its arbiter there (the extracted tap less what the arbiter cell holds itself)
TAP_NMOS = "w=0.8u l=0.13u ng=2"
TAP_PMOS = "w=1.48u l=0.13u ng=2"
LAP_NMOS = "w=0.3u l=0.13u ng=2"
LAP_PMOS = "w=0.44u l=0.13u ng=2"
TAP_WIRE = "3f"

# clock fingers of the frozen tap, at its rails, as drawn in ring_tdc's stage tile
TAP_CLOCK_NMOS = "w=2.4u l=0.13u ng=2"
TAP_CLOCK_PMOS = "w=3.6u l=0.13u ng=2"

DESCRIPTION = ROOT / "cells" / "ring_tdc.py"
ARBITERS = 9

# gates of the other eight frozen taps and of the other eight arbiters' enable inverters, whose hold gates
# load the clocks from the reference model. The wiring is fitted to the block's arrivals
# (studies/arbiter/clock_model.py) rather than summed from ring_tdc's extracted capacitors (CK 35.7 fF,
# CKB 50.3 fF), because CK and CKB couple to each other as they switch apart and the wiring's resistance
# delays CKB further
OTHER_ARBITERS = """\
XCKLOAD vdd ck vdd vdd sg13_lv_pmos w=28.8u l=0.13u ng=16
XCKBLOAD vss ckb vss vss sg13_lv_nmos w=24u l=0.13u ng=24
XCKBLOADP vdd ckb vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=8
CCKWIRE ck vss 60f
CCKBWIRE ckb vss 104f"""

# the self-biased replica of the tap inverter, four series fingers a side
REFERENCE = """\
.subckt reference vdd vss out
XN0 out out n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XN1 n1 out n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XN2 n2 out n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XN3 n3 out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XP0 out out p1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XP1 p1 out p2 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XP2 p2 out p3 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XP3 p3 out vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
.ends reference"""

# REF's wiring outside the arbiter cell, from signoff extract signoff/ring_tdc.toml ring_tdc at commit
# a3dfd1a: REF carries 33.70 fF in the block, 5.91 to CK, 3.43 to CKB, 1.435 to each arbiter's REFH,
# 5.14 to VDD, 4.46 to VSS and 1.87 to the taps and the arbiters' inner nets, less what the extracted
# arbiter cell holds itself (0.24 to CK, 0.26 to CKB, 0.36 to VDD, 0.46 to VSS, 0.09 to its inner nets and
# its own REFH). The taps and inner nets are lumped on VSS
REFERENCE_WIRING = """\
CREFCK ref ck 5.67f
CREFCKB ref ckb 3.17f
CREFREFH ref refh_others 11.48f
CREFVDD ref vdd 4.78f
CREFVSS ref vss 5.78f"""

# the other eight arbiters' REFH as one node: each REFH's wiring in the extracted arbiter cell less its
# coupling to REF, and the gates and diffusions that the arbiter puts on REFH, eight times over. Those devices
# carry 23.4 fF for eight REFH at tt, 21.0 to 25.0 fF over the corners and within 0.3 fF from 0.55 to
# 0.65 V, so a capacitor stands for them at a fifth less CPU a read than the devices
REFH_WIRING = """\
CREFHCK refh_others ck 1.02f
CREFHCKB refh_others ckb 1.42f
CREFHVSS refh_others vss 59.3f"""

# STOP at the pin, from a 100 ps ramp through a kit buffer on a supply of its own
STOP_DRIVER = "sg13g2_buf_4"
STOP_RAMP_PS = 100.0

# times in ps; STOP is given by its 50% point at the pin. STOP flips the decision 133 to 213 ps before the
# free tap crosses REF, and the driver's ramp starts 120 to 145 ps before that, so the ring node ramps late
# enough at each corner that the ramp starts some 35 ps into the run at the nominal flip, well after the
# reset of the SR latch
NODE_START_PS = {"tt": 250.0, "ss_cold": 280.0, "ss_hot": 300.0, "ff_cold": 220.0, "ff_hot": 230.0}
NODE_EDGE_PS = 60.0
PARKED_PS = 10000.0
FREE_RUN_PS = 250.0
FREE_MARGIN_PS = 15.0
RESET_PS = (40.0, 55.0)
TRAN = "0.5p {end}p 0 4p"
FINE_TRAN = "0.5p {end}p 0 2p"

# A read's run ends a margin past its late read. The first read of a run places STOP's pin by the table's or
# the prior's delay of the driver, which mismatch moved by up to 5.1 ps in 40 samples at ss_cold, and each
# later read by the delay that the run before it measured.
GUESS_MARGIN_PS = 15.0
READ_MARGIN_PS = 2.0

# reads of v(tap) - v(xa.refh) after STOP, per corner: a coarse read that stays linear over many ps and
# steers the search, and an early and a late read near the end of the latch's slow mode. The windows follow
# the latch's regeneration, so they must be chosen again when the cell or the clock generator changes
WINDOWS_PS = {
    "tt": (305.0, 505.0, 605.0),
    "ss_cold": (325.0, 825.0, 1125.0),
    "ss_hot": (335.0, 735.0, 885.0),
    "ff_cold": (285.0, 485.0, 585.0),
    "ff_hot": (295.0, 395.0, 545.0),
}
LINEAR_V = 0.5
STILL_V = 0.05

# The latch nodes carry a slow mode besides the regenerative one. The late read alone puts the flip early
# and the growth from the early read puts it late, so the linear read weighs the early read by a half. At
# the nominal point of every corner that put the flip within 0.01 ps of the latest single read that stays
# linear, 0.8 to 2.4 ns after STOP.
EARLY_WEIGHT = 0.5

# secant on STOP, a sample's flip to a quarter of a ps (about 0.005 LSB) and the nominal run's, which is
# every sample's reference, to a tenth. A read past a root lands half the tolerance beyond it, or the
# nominal run's reads could straddle the root forever
TOLERANCE_PS = 0.25
NOMINAL_TOLERANCE_PS = 0.1
OVERSHOOT_PS = TOLERANCE_PS / 2
STEP_LIMIT_PS = 4.0
# ten reads: with the 0.6 um latch one sample at ss_hot held its rising tap's flip within 0.7 ps after eight
READS = 10

# The coarse read at the flip moves with mismatch by several ps of STOP at ss_cold, so a read steered by it
# steps at least 1 ps away from the side its late read names, and twice its last step while the reads stay
# on one side.
COARSE_STEP_PS = 1.0

# the nominal run uses no table, so it starts from a rough aperture, driver delay and slopes and takes
# longer steps
PRIOR_APERTURE_PS = {"tt": -170.0, "ss_cold": -195.0, "ss_hot": -215.0, "ff_cold": -140.0, "ff_hot": -155.0}
PRIOR_DRIVER_DELAY_PS = {"tt": 79.0, "ss_cold": 93.0, "ss_hot": 94.0, "ff_cold": 70.0, "ff_hot": 70.0}
PRIOR_SLOPES = (0.1, 0.015, -0.02)
NOMINAL_STEP_LIMIT_PS = 10.0
NOMINAL_READS = 16

# settling of Q for STOP either side of the flip, nominal run only
SETTLE_AROUND_PS = 0.5
SETTLE_RUN_PS = 2700.0

# the plain halving search that checks the secant, on Q read 5 ps before the end of a run long enough for
# STOP within 0.05 ps of the flip
HALVING_SPAN_PS = 16.0
HALVING_STEPS = 9
HALVING_RUN_PS = {"tt": 2100.0, "ss_cold": 3650.0, "ss_hot": 3150.0, "ff_cold": 1700.0, "ff_hot": 1700.0}
SETTLED_SHARE = 0.1


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Read:
    """One read at STOP's pin time in ps, in V and oriented so that it rises with STOP."""
    stop: float
    coarse: float
    early: float
    late: float

    @property
    def growth(self):
        return self.late - EARLY_WEIGHT * self.early

    @property
    def linear(self):
        return abs(self.late) < LINEAR_V

    @property
    def coarse_linear(self):
        return abs(self.coarse) < LINEAR_V

    @property
    def after(self):
        """True on the side of the flip where the decision of a later STOP lies."""
        return (self.growth if self.linear else self.late) > 0


# deck

def described(path=DESCRIPTION):
    """ring_tdc's description, and the description of the arbiter that it places."""
    try:
        cells = load(path)
        if len(cells) != 1 or cells[0].get("primitive") != "ring_tdc":
            raise BenchError(f"{path} describes no single ring_tdc")
        arbiters = [cell for cell in load(ROOT / cells[0]["arbiter"]) if cell.get("primitive") == "arbiter"]
    except (DescriptionError, KitError) as error:
        raise BenchError(str(error)) from None
    if len(arbiters) != 1:
        raise BenchError(f"{cells[0]['arbiter']} describes {len(arbiters)} arbiters, not one")
    return cells[0], arbiters[0]


def device_table(table, key, where):
    spec = table.get(key) if isinstance(table, dict) else None
    if not isinstance(spec, dict):
        raise BenchError(f"{where} has no device table {key}")
    return spec


def mos(name, drain, gate, source, spec, scale=1):
    bulk = "vss" if spec["device"] == "sg13_lv_nmos" else "vdd"
    return (f"{name} {drain} {gate} {source} {bulk} {spec['device']} w={scale * spec['w']:g}u l={spec['l']:g}u "
            f"ng={scale * spec['fingers']}")


def clock_generator(ring):
    """The generator's inverters in the order of CLOCK_CHAIN, at the sizes of ring_tdc's clock table."""
    lines = []
    for stage, gate, out in CLOCK_CHAIN:
        for side, rail in (("n", "vss"), ("p", "vdd")):
            spec = device_table(ring.get("clock"), f"{stage}_{side}mos", "ring_tdc's clock")
            lines.append(mos(f"X{stage.upper()}_{side.upper()}", out.lower(), gate.lower(), rail, spec))
    return lines


def reference_devices(ring, arbiter, others=ARBITERS - 1):
    """The counter fingers on CKB, and the other arbiters' hold gates into one node for their REFH."""
    lines = [mos(f"XCOUNTER_{side.upper()}", "ref", "ckb", "ref", device_table(ring, f"counter_{side}mos", "ring_tdc"))
             for side in "np"]
    for side, clock in (("n", "ckb"), ("p", "ck")):
        spec = device_table(arbiter, f"hold_{side}mos", "the arbiter")
        lines.append(mos(f"XHOLD_{side.upper()}", "ref", clock, "refh_others", spec, others))
    return lines


def stdcells():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / \
        "sg13g2_stdcell.spice"


def deck(header, netlist, vdd, description=DESCRIPTION):
    """Arbiter k on the frozen tap T_k, its ring node a ramp, with the clocks and REF that it shares with
    the other eight arbiters."""
    ring, arbiter = described(description)
    if not stdcells().is_file():
        raise BenchError(f"{stdcells()} is missing, which holds STOP's driver {STOP_DRIVER}")
    lines = [
        "arbiter decision offset, held tap against the held reference",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells()}",
        REFERENCE,
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VNODE node 0 PWL({ramp('rise', PARKED_PS, vdd)})",
        "",
        "* stop",
        f"VSTOPVDD stop_vdd 0 {vdd}",
        f"VSTOP stop_ramp 0 PULSE({pulse(PARKED_PS, vdd)})",
        f"XDRIVER stop stop_ramp stop_vdd vss {STOP_DRIVER}",
        "",
        "* clocks",
        *clock_generator(ring),
        OTHER_ARBITERS,
        "",
        "* frozen tap with the load copy of a LAP-buffer input",
        f"XTNC tap_n ckb vss vss sg13_lv_nmos {TAP_CLOCK_NMOS}",
        f"XTN tap node tap_n vss sg13_lv_nmos {TAP_NMOS}",
        f"XTPC tap_p ck vdd vdd sg13_lv_pmos {TAP_CLOCK_PMOS}",
        f"XTP tap node tap_p vdd sg13_lv_pmos {TAP_PMOS}",
        f"XLAPN vss tap vss vss sg13_lv_nmos {LAP_NMOS}",
        f"XLAPP vdd tap vdd vdd sg13_lv_pmos {LAP_PMOS}",
        f"CTAP tap vss {TAP_WIRE}",
        "",
        "* reference, its counter fingers and the other arbiters' hold gates",
        "XREF vdd vss ref reference",
        *reference_devices(ring, arbiter),
        REFERENCE_WIRING,
        REFH_WIRING,
        "",
        "XA vdd vss tap ref ck ckb q arbiter",
        "",
        "* the SR latch starts reset through a device on q, because .ic does not take on a port node",
        "XRESET q reset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1",
        f"VRESET reset 0 PWL(0 {vdd} {RESET_PS[0]:g}p {vdd} {RESET_PS[1]:g}p 0)",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ramp(polarity, start_ps, vdd):
    """The ring node falls for a rising tap and rises for a falling one."""
    low, high = (vdd, 0) if polarity == "rise" else (0, vdd)
    return f"0 {low} {start_ps:g}p {low} {start_ps + NODE_EDGE_PS:g}p {high}"


def pulse(ramp_ps, vdd):
    """STOP's ramp at the driver's input, by its 50% point."""
    start = ramp_ps - STOP_RAMP_PS / 2
    if start < 0:
        raise BenchError(f"STOP's ramp for {ramp_ps:.4f} ps would start before the run")
    return f"0 {vdd} {start:.4f}p {STOP_RAMP_PS:g}p {STOP_RAMP_PS:g}p 20n 40n"


# commands; each block opens with a marker that the log keeps

def free_commands(polarity, start_ps, end_ps, vdd):
    return [
        f"echo @@ free {polarity}",
        f"alter @vnode[pwl] = [ {ramp(polarity, start_ps, vdd)} ]",
        f"alter @vstop[pulse] = [ {pulse(PARKED_PS, vdd)} ]",
        f"tran {TRAN.format(end=f'{end_ps:.1f}')}",
        "meas tran cross when v(tap)=v(ref) cross=1",
        "destroy all",
    ]


def pin_commands(vdd, **offsets):
    """STOP's 50% point at the pin, and the times that lie the given ps after it."""
    commands = [f"meas tran pin when v(stop)={vdd / 2:g} rise=1"]
    return commands + [f"let at_{name} = pin + {offset:g}e-12" for name, offset in offsets.items()]


def read_commands(polarity, ramp_ps, delay_ps, window, vdd, margin_ps=READ_MARGIN_PS):
    coarse, early, late = window
    return [
        f"echo @@ read {polarity} {ramp_ps:.4f}",
        f"alter @vstop[pulse] = [ {pulse(ramp_ps, vdd)} ]",
        f"tran {TRAN.format(end=f'{ramp_ps + delay_ps + late + margin_ps:.1f}')}",
        *pin_commands(vdd, coarse=coarse, early=early, late=late),
        "let gap = v(tap) - v(xa.refh)",
        "meas tran coarse find gap at=$&at_coarse",
        "meas tran early find gap at=$&at_early",
        "meas tran late find gap at=$&at_late",
        "destroy all",
    ]


def settle_commands(polarity, ramp_ps, delay_ps, changes, window, vdd):
    """A long run either side of the flip. Q starts low, so only the decision that sets it moves Q,
    and the other is timed on the latch nodes alone. The latch nodes start far apart while the held tap
    still shares charge with its clock devices, so they are timed only from the coarse read on."""
    kind = "settle" if changes else "hold"
    commands = [
        f"echo @@ {kind} {polarity} {ramp_ps:.4f}",
        f"alter @vstop[pulse] = [ {pulse(ramp_ps, vdd)} ]",
        f"tran {TRAN.format(end=f'{ramp_ps + delay_ps + SETTLE_RUN_PS:.1f}')}",
        *pin_commands(vdd, coarse=window[0]),
        "let gap = abs(v(tap) - v(xa.refh))",
        f"meas tran latched when gap={vdd / 2} rise=1 td=$&at_coarse",
        "let difference = v(tap) - v(xa.refh)",
        f"meas tran held find difference when v(xa.en)={vdd / 2} rise=1 td=$&pin",
    ]
    if changes:
        commands.append(f"meas tran settled when v(q)={vdd / 2} rise=1")
    return commands + ["destroy all"]


def decide_commands(polarity, ramp_ps, delay_ps, run_ps, vdd):
    end = ramp_ps + delay_ps + run_ps
    return [
        f"echo @@ decide {polarity} {ramp_ps:.4f}",
        f"alter @vstop[pulse] = [ {pulse(ramp_ps, vdd)} ]",
        f"tran {FINE_TRAN.format(end=f'{end:.1f}')}",
        *pin_commands(vdd),
        f"meas tran decision find v(q) at={end - 5:.4f}p",
        "destroy all",
    ]


# log

MARKER = re.compile(r"^@@ (free|read|settle|hold|decide) (rise|fall)(?: (\S+))?\s*$")
VALUE = re.compile(r"^(\w+)\s+=\s+(\S+)")
ERROR = re.compile(r"error|failed|out of interval|not found|no such vector|aborted|timestep too small", re.I)
EXPECTED = {
    "free": ("cross",),
    "read": ("pin", "coarse", "early", "late"),
    "settle": ("pin", "latched", "settled", "held"),
    "hold": ("pin", "latched", "held"),
    "decide": ("pin", "decision"),
}
READ_VALUES = ("coarse", "early", "late")


@dataclass(frozen=True)
class Block:
    """One run of the log. ramp is the 50% point of STOP's ramp at the driver, which the bench sets, and
    pin the 50% point at the STOP pin, which the run measures, both in ps."""
    kind: str
    polarity: str
    ramp: float
    values: dict

    @property
    def pin(self):
        return self.values["pin"] * 1e12


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: {text!r} is not finite")
    return value


def parse_log(text):
    """The blocks of an ngspice log, each with exactly the measures its kind prints."""
    blocks, current, where = [], None, "log"

    def close():
        if current is None:
            return
        kind, polarity, stop, values, opened = current
        missing = [name for name in EXPECTED[kind] if name not in values]
        if missing:
            raise BenchError(f"{opened}: the {kind} run of the {polarity} tap printed no {', '.join(missing)}")
        blocks.append(Block(kind, polarity, stop, values))

    for count, line in enumerate(text.splitlines(), start=1):
        where = f"{LOG} line {count}"
        line = line.strip()
        if line.startswith("ngspice") and "->" in line:
            continue
        marker = MARKER.match(line)
        if line.startswith("@@"):
            if not marker:
                raise BenchError(f"{where}: unreadable marker {line!r}")
            close()
            kind, polarity, stop = marker.groups()
            if (stop is None) != (kind == "free"):
                raise BenchError(f"{where}: unreadable marker {line!r}")
            current = (kind, polarity, number(stop, where) if stop else None, {}, where)
            continue
        if ERROR.search(line):
            raise BenchError(f"{where}: ngspice says {line!r}")
        value = VALUE.match(line)
        if value and current is not None and value.group(1) in EXPECTED[current[0]]:
            name = value.group(1)
            if name in current[3]:
                raise BenchError(f"{where}: {name} printed twice in one run")
            current[3][name] = number(value.group(2), where)
    close()
    if not blocks:
        raise BenchError(f"{LOG} holds no run")
    return blocks


def sorted_blocks(blocks):
    """Free run, reads and settling runs of each polarity, in the order they were taken."""
    found = {polarity: {kind: [] for kind in EXPECTED} for polarity in POLARITIES}
    for block in blocks:
        found[block.polarity][block.kind].append(block)
    for polarity, kinds in found.items():
        if len(kinds["free"]) != 1:
            raise BenchError(f"{LOG} holds {len(kinds['free'])} free runs of the {polarity} tap, not one")
    return found


def reads_of(blocks):
    """Reads at STOP's pin time in ps and in V, oriented so that they rise with STOP for either polarity."""
    reads = []
    for block in blocks:
        orientation = 1 if block.polarity == "rise" else -1
        reads.append(Read(block.pin, *(orientation * block.values[name] for name in READ_VALUES)))
    return reads


# search

def bracket(reads):
    """The latest read before the flip and the earliest after it."""
    before = [read for read in reads if not read.after]
    after = [read for read in reads if read.after]
    if not before or not after:
        return None
    low, high = max(before, key=lambda read: read.stop), min(after, key=lambda read: read.stop)
    if low.stop >= high.stop:
        raise BenchError(f"the decision is not monotonic in STOP: early side at {low.stop:.4f} ps, "
                         f"late side at {high.stop:.4f} ps")
    return low, high


def interpolate(low, high, value, level=0.0):
    """STOP at which value, taken linearly between the two reads, reaches level."""
    return low.stop + (high.stop - low.stop) * (level - value(low)) / (value(high) - value(low))


def root(low, high):
    return interpolate(low, high, lambda read: read.growth)


def converged(reads, tolerance=TOLERANCE_PS):
    """The flip, once a linear bracket holds it within the tolerance of one of its ends, or None."""
    ends = bracket(reads)
    if not ends or not all(read.linear for read in ends):
        return None
    low, high = ends
    flip = root(low, high)
    if min(flip - low.stop, high.stop - flip) <= tolerance:
        return flip
    return None


def estimate(reads, value, slope):
    """Zero of a read value by the secant of the last two reads, or by the given slope from the last one."""
    last = reads[-1]
    if len(reads) >= 2 and reads[-2].stop != last.stop:
        secant = (value(last) - value(reads[-2])) / (last.stop - reads[-2].stop)
        if secant > 0:
            slope = secant
    return last.stop, last.stop - value(last) / slope


def next_stop(reads, slope, coarse_slope, coarse_at_flip, step_limit=STEP_LIMIT_PS, overshoot=OVERSHOOT_PS):
    """Where to read next. Inside a bracket of linear reads, just past its root toward the far end, so that
    the next read brackets the root tightly. Otherwise the secant of the linear reads, or of the coarse
    reads less their value at the flip, kept within the step limit and inside any bracket, and moved on by
    the overshoot."""
    ends = bracket(reads)
    if ends and all(read.linear for read in ends):
        low, high = ends
        flip = root(low, high)
        toward = 1 if high.stop - flip > flip - low.stop else -1
        return round(flip + toward * overshoot, 4)
    fine = [read for read in reads if read.linear]
    coarse = [read for read in reads if read.coarse_linear]
    if fine:
        start, target = estimate(fine, lambda read: read.growth, slope)
    elif coarse:
        _, target = estimate(coarse, lambda read: read.coarse - coarse_at_flip, coarse_slope)
        start, toward = reads[-1].stop, -1 if reads[-1].after else 1
        least = COARSE_STEP_PS
        if len(reads) >= 2 and reads[-2].after == reads[-1].after:
            least = max(least, 2 * abs(start - reads[-2].stop))
        target = start + toward * max(least, toward * (target - start))
    else:
        start = reads[-1].stop
        target = start + (-step_limit if reads[-1].after else step_limit)
    target = max(start - step_limit, min(start + step_limit, target))
    target += math.copysign(overshoot, target - start)
    if ends and not ends[0].stop + overshoot < target < ends[1].stop - overshoot:
        target = (ends[0].stop + ends[1].stop) / 2
    return round(target, 4)


def judge_search(reads, polarity, tolerance=TOLERANCE_PS):
    if not reads:
        raise BenchError(f"the {polarity} tap has no reads")
    if not bracket(reads):
        if all(abs(read.late) < STILL_V for read in reads):
            raise BenchError(f"the latch of the {polarity} tap does not regenerate: v(tap) - v(xa.refh) stays "
                             f"within {STILL_V} V in all {len(reads)} reads")
        side = "late" if reads[0].after else "early"
        raise BenchError(f"the search of the {polarity} tap does not bracket the flip: all {len(reads)} reads "
                         f"from {min(r.stop for r in reads):.3f} to {max(r.stop for r in reads):.3f} ps lie on "
                         f"its {side} side")
    flip = converged(reads, tolerance)
    if flip is None:
        low, high = bracket(reads)
        raise BenchError(f"the search of the {polarity} tap does not converge in {len(reads)} reads: the flip "
                         f"lies between {low.stop:.4f} and {high.stop:.4f} ps")
    return flip


def decisions_of(blocks, vdd):
    """(stop, after) of each settled decision: after where a later STOP's decision lies."""
    found = []
    for block in blocks:
        value = block.values["decision"]
        if SETTLED_SHARE * vdd < value < (1 - SETTLED_SHARE) * vdd:
            raise BenchError(f"Q reads {value:.3f} V for STOP at {block.pin:.4f} ps on the {block.polarity} tap, "
                             f"5 ps before the end of its run: the decision has not settled")
        found.append((block.pin, (value > vdd / 2) == (block.polarity == "rise")))
    return found


def halving_flip(decisions, polarity):
    before = [stop for stop, after in decisions if not after]
    after = [stop for stop, after in decisions if after]
    if not before or not after:
        raise BenchError(f"the halving search of the {polarity} tap does not bracket the flip")
    if max(before) >= min(after):
        raise BenchError(f"the decision of the {polarity} tap is not monotonic in STOP")
    return (max(before) + min(after)) / 2


def halving(session, driver, polarity, centre, run_ps, vdd):
    def after(stop):
        block = driver.measured(parse_log(session.ask(decide_commands(polarity, driver.ramp(stop), driver.delay,
                                                                      run_ps, vdd)))[0])
        return decisions_of([block], vdd)[0][1]

    early, later = round(centre - HALVING_SPAN_PS, 4), round(centre + HALVING_SPAN_PS, 4)
    if after(early) or not after(later):
        return
    for _ in range(HALVING_STEPS):
        middle = round((early + later) / 2, 4)
        if after(middle):
            later = middle
        else:
            early = middle


def slopes_at(reads):
    """Growth per ps, coarse read per ps and the coarse read at the flip, across the final bracket."""
    low, high = bracket(reads)
    span = high.stop - low.stop
    slope = (high.growth - low.growth) / span
    coarse_slope = (high.coarse - low.coarse) / span
    flip = root(low, high)
    return slope, coarse_slope, low.coarse + coarse_slope * (flip - low.stop)


# tables

POLARITY_KEYS = ("cross_ps", "aperture_ps", "slope_v_per_ps", "coarse_slope_v_per_ps", "coarse_v")


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing: {what}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"{path} does not parse: {error}") from None


def table_number(table, corner, key, path):
    value = table.get(corner, {}).get(key) if isinstance(table.get(corner), dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{path}: {corner}.{key} reads {value!r}")
    return float(value)


def nominal_entry(corner, path=NOMINAL_TABLE):
    table = read_toml(path, f"make it with {REGENERATE}")
    if corner not in table:
        raise BenchError(f"{path} has no corner {corner}: make it with {REGENERATE}")
    keys = ["aperture_ps"] + [f"{name}_{polarity}" for polarity in POLARITIES for name in POLARITY_KEYS]
    keys.append("driver_delay_ps")
    entry = {key: table_number(table, corner, key, path) for key in keys}
    for key in keys:
        if ("slope" in key or key == "driver_delay_ps") and entry[key] <= 0:
            raise BenchError(f"{path}: {corner}.{key} must be positive")
    return entry


def lsb_of(corner, path=LSB_TABLE):
    table = read_toml(path, "make it with python3 benches/ring_lsb.py")
    if corner not in table:
        raise BenchError(f"{path} has no LSB for corner {corner}")
    lsb = table_number(table, corner, "lsb_ps", path)
    if lsb <= 0:
        raise BenchError(f"{path}: {corner}.lsb_ps must be positive")
    return lsb


# figures

def apertures_of(found, vdd, tolerance=TOLERANCE_PS):
    """STOP's 50% point at the flip less the free tap's crossing of REF, for each polarity."""
    apertures = {}
    for polarity in POLARITIES:
        cross = found[polarity]["free"][0].values["cross"] * 1e12
        if found[polarity]["decide"]:
            flip = halving_flip(decisions_of(found[polarity]["decide"], vdd), polarity)
        else:
            flip = judge_search(reads_of(found[polarity]["read"]), polarity, tolerance)
        apertures[polarity] = flip - cross
    return apertures


def figures(text, corner, nominal, entry, lsb, vdd, tolerance=TOLERANCE_PS):
    """The bench's figures from its log. entry is the table's row of the corner. A sample's offsets are
    taken against the table's A_nom. The nominal run takes its offsets against its own A_nom, and its drift
    from the table is a figure, so that a stale table or a fault that moves the aperture fails a row. A log
    of the halving search gives the same figures."""
    found = sorted_blocks(parse_log(text))
    apertures = apertures_of(found, vdd, tolerance)
    values = {}
    if nominal:
        reference = sum(apertures.values()) / len(apertures)
    else:
        reference = entry["aperture_ps"]
    for polarity in POLARITIES:
        offset = apertures[polarity] - reference
        values[f"offset_{polarity}_ps"] = offset
        values[f"offset_{polarity}_lsb"] = offset / lsb
    if nominal:
        settle = []
        for polarity in POLARITIES:
            runs = (len(found[polarity]["settle"]), len(found[polarity]["hold"]))
            if runs != (1, 1):
                raise BenchError(f"{LOG} holds {sum(runs)} settling runs of the {polarity} tap, "
                                 "not one either side")
            blocks = found[polarity]["settle"] + found[polarity]["hold"]
            for block in blocks:
                settle += [value * 1e12 - block.pin for name, value in block.values.items()
                           if name not in ("held", "pin")]
            # the held difference either side of the flip, for the hand check of the offset's spread
            (late, early) = sorted(blocks, key=lambda block: -block.pin)
            values[f"held_slope_{polarity}_mv_ps"] = (abs(late.values["held"] - early.values["held"]) * 1e3
                                                      / (late.pin - early.pin))
        values["settle_ps"] = max(settle)
        values["table_drift_ps"] = max(abs(apertures[polarity] - entry[f"aperture_ps_{polarity}"])
                                       for polarity in POLARITIES)
    return values, apertures


def nominal_record(text, corner):
    """What the nominal run found, for the table: crossings, apertures and slopes of both polarities."""
    found = sorted_blocks(parse_log(text))
    record = {}
    for polarity in POLARITIES:
        cross = found[polarity]["free"][0].values["cross"] * 1e12
        reads = reads_of(found[polarity]["read"])
        flip = judge_search(reads, polarity)
        slope, coarse_slope, coarse = slopes_at(reads)
        record[f"cross_ps_{polarity}"] = cross
        record[f"aperture_ps_{polarity}"] = flip - cross
        record[f"slope_v_per_ps_{polarity}"] = slope
        record[f"coarse_slope_v_per_ps_{polarity}"] = coarse_slope
        record[f"coarse_v_{polarity}"] = coarse
    record["aperture_ps"] = (record["aperture_ps_rise"] + record["aperture_ps_fall"]) / 2
    delays = [block.pin - block.ramp for polarity in POLARITIES for block in found[polarity]["read"]]
    record["driver_delay_ps"] = sum(delays) / len(delays)
    return record


# ngspice

class Session:
    """One ngspice process in pipe mode. Every reply goes to the log as ngspice printed it."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.log = open(self.folder / LOG, "w")
        self.count = 0
        self.cpu = None
        self.process = subprocess.Popen(["ngspice", "-p", DECK], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        for count, line in enumerate(self.ask([]).splitlines(), start=1):
            if ERROR.search(line):
                self.close()
                raise BenchError(f"{LOG} line {count}: ngspice says {line.strip()!r} while reading {DECK}")

    def ask(self, commands):
        self.count += 1
        end = f"@@end {self.count}"
        self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {end}\n")
        self.process.stdin.flush()
        reply = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(reply))
                self.close()
                last = " / ".join(text.strip() for text in reply[-3:] if text.strip())
                raise BenchError(f"ngspice ended with status {self.status} ({last}); see {self.folder / LOG}")
            if line.strip() == end:
                break
            reply.append(line)
        text = "".join(reply)
        self.log.write(text)
        self.log.flush()
        return text

    def close(self):
        if self.cpu is not None:
            return self.cpu
        if self.process.stdin and not self.process.stdin.closed:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = self.status = os.waitstatus_to_exitcode(status)
        self.cpu = usage.ru_utime + usage.ru_stime
        self.log.close()
        return self.cpu


def write_run(folder, header, netlist, vdd):
    folder = Path(folder)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {kit / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / DECK).write_text(deck(header, netlist, vdd))


def search(measure, start, slopes, step_limit=STEP_LIMIT_PS, reads_allowed=READS, tolerance=TOLERANCE_PS):
    """Reads from start until the flip converges or the reads run out. measure(stop) gives one Read."""
    reads = [measure(start)]
    while converged(reads, tolerance) is None and len(reads) < reads_allowed:
        reads.append(measure(next_stop(reads, *slopes, step_limit, tolerance / 2)))
    return reads


class Driver:
    """The ramp that puts STOP's pin at a wanted time, by the driver's delay that the last run measured."""

    def __init__(self, delay):
        self.delay = delay
        self.margin = GUESS_MARGIN_PS

    def ramp(self, pin):
        return round(pin - self.delay, 4)

    def measured(self, block):
        self.delay = block.pin - block.ramp
        self.margin = READ_MARGIN_PS
        return block


def measure_with(session, driver, polarity, window, vdd):
    def measure(stop):
        commands = read_commands(polarity, driver.ramp(stop), driver.delay, window, vdd, driver.margin)
        return reads_of([driver.measured(parse_log(session.ask(commands))[0])])[0]
    return measure


def free_run(session, polarity, start_ps, end_ps, vdd):
    return parse_log(session.ask(free_commands(polarity, start_ps, end_ps, vdd)))[0].values["cross"] * 1e12


def run(folder, header, netlist, corner, vdd, entry, nominal, tolerance=TOLERANCE_PS, plain=False):
    """Every transient of one sample in one ngspice process. Returns the log's text and the CPU seconds."""
    write_run(folder, header, netlist, vdd)
    driver = Driver(PRIOR_DRIVER_DELAY_PS[corner] if nominal else entry["driver_delay_ps"])
    node_start = NODE_START_PS[corner]
    session = Session(folder)
    try:
        for polarity in POLARITIES:
            window = WINDOWS_PS[corner]
            measure = measure_with(session, driver, polarity, window, vdd)
            if nominal:
                cross = free_run(session, polarity, node_start, node_start + FREE_RUN_PS, vdd)
                reads = search(measure, round(cross + PRIOR_APERTURE_PS[corner], 4), PRIOR_SLOPES,
                               NOMINAL_STEP_LIMIT_PS, NOMINAL_READS, min(tolerance, NOMINAL_TOLERANCE_PS))
                flip = judge_search(reads, polarity, tolerance)
                # Q rises for a later STOP on a rising tap and for an earlier one on a falling tap
                rises_late = polarity == "rise"
                for stop, changes in ((flip - SETTLE_AROUND_PS, not rises_late),
                                      (flip + SETTLE_AROUND_PS, rises_late)):
                    session.ask(settle_commands(polarity, driver.ramp(stop), driver.delay, changes, window, vdd))
                continue
            cross = free_run(session, polarity, node_start, entry[f"cross_ps_{polarity}"] + FREE_MARGIN_PS, vdd)
            start = round(cross + entry[f"aperture_ps_{polarity}"], 4)
            if plain:
                halving(session, driver, polarity, start, HALVING_RUN_PS[corner], vdd)
                continue
            slopes = tuple(entry[f"{name}_{polarity}"] for name in POLARITY_KEYS[2:])
            search(measure, start, slopes, STEP_LIMIT_PS, READS, tolerance)
    finally:
        cpu = session.close()
    return read_log(folder), cpu


def read_log(folder):
    path = Path(folder) / LOG
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


# entry points

PORTS = ("VDD", "VSS", "T", "REF", "CK", "CKB", "Q")
PROBED = ("REFH", "EN")


def check_cell(netlist):
    """The arbiter must have the ports the deck drives and the latch nodes it probes."""
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    body, ports = None, None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == "arbiter":
            ports, body = tuple(word.upper() for word in words[2:]), []
        elif body is not None and words and words[0].lower().startswith(".ends"):
            break
        elif body is not None:
            body += [word.upper().split("__")[0] for word in words[1:] if "=" not in word]
    if ports is None:
        raise BenchError(f"{path} has no subcircuit arbiter")
    if ports != PORTS:
        raise BenchError(f"the arbiter's ports are {' '.join(ports)}, but the bench drives {' '.join(PORTS)}")
    missing = [net for net in PROBED if net not in body]
    if missing:
        raise BenchError(f"the arbiter has no net {' or '.join(missing)}, which the bench probes")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: signoff runs this bench")
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in WINDOWS_PS:
        raise BenchError(f"no read window for corner {corner}")
    vdd = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    header = Path(os.environ["SIGNOFF_HEADER"])
    seed = os.environ.get("SIGNOFF_SEED", "")
    mismatch = "_mismatch" in header.read_text()
    if mismatch != bool(seed):
        raise BenchError(f"SIGNOFF_SEED is {seed!r}, but the header {'draws' if mismatch else 'has no'} mismatch")
    return Path(os.environ["SIGNOFF_DIR"]), header, Path(os.environ["SIGNOFF_NETLIST"]), corner, vdd, not seed


def bench(plain=False):
    folder, header, netlist, corner, vdd, nominal = environment()
    check_cell(netlist)
    lsb = lsb_of(corner)
    if nominal:
        text, cpu = run(folder, header, netlist, corner, vdd, None, nominal=True)
        record = nominal_record(text, corner)
        lines = [f"[{corner}]"] + [f"{key} = {value:.6g}" for key, value in record.items()]
        (folder / NOMINAL_FILE).write_text("\n".join(lines) + "\n")
        entry = nominal_entry(corner)
    else:
        entry = nominal_entry(corner)
        text, cpu = run(folder, header, netlist, corner, vdd, entry, nominal=False, plain=plain)
    values, _ = figures(text, corner, nominal, entry, lsb, vdd)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.3f}")


def commit():
    done = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"git rev-parse HEAD failed: {done.stderr.strip()}")
    return done.stdout.strip()


def nominal_table(folder, path=NOMINAL_TABLE):
    """Collect the nominal runs' records from a signoff folder into the committed table."""
    folder = Path(folder)
    try:
        shown = folder.resolve().relative_to(ROOT)
    except ValueError:
        shown = folder
    lines = [f"# generated by python3 benches/arbiter_offset.py --nominal-table from the nominal runs of "
             f"{REGENERATE.split(', then')[0]} in {shown}, commit {commit()}"]
    for corner in CORNERS:
        source = folder / "spec" / "arbiter" / corner / NOMINAL_FILE
        record = read_toml(source, f"run {REGENERATE.split(', then')[0]} first")
        if corner not in record:
            raise BenchError(f"{source} holds no corner {corner}")
        lines.append("")
        lines.append(f"[{corner}]")
        for key, value in record[corner].items():
            lines.append(f"{key} = {value}")
    path.write_text("\n".join(lines) + "\n")
    for corner in CORNERS:
        nominal_entry(corner, path)


def main(arguments):
    parser = argparse.ArgumentParser(description="decision offset of the arbiter, held tap against the held reference")
    parser.add_argument("--nominal-table", nargs="?", const=SIGNOFF_FOLDER, type=Path, metavar="FOLDER",
                        help="write benches/arbiter_nominal.toml from signoff's nominal runs in FOLDER")
    parser.add_argument("--halving", action="store_true",
                        help="in a mismatch run, find each flip by plain halving on settled decisions instead")
    args = parser.parse_args(arguments)
    if args.nominal_table:
        nominal_table(args.nominal_table)
    else:
        bench(args.halving)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        sys.exit(f"arbiter_offset: {error}")
