import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from arbiter_offset import (DECK, ERROR, LOG, SETTLED_SHARE, BenchError, Block, Session, bracket,  # noqa: E402
                            environment, read_log)
from epitile.handcheck import HandCheckError, read_prints  # noqa: E402
from ring_dnl import LEAST_GAP_V, STAGES, TABLES, DnlError, gap_name, shifts, time_name  # noqa: E402
from ring_skew import SkewError, cell_of, spiceinit, static_guess  # noqa: E402

CELL = "ring_tdc"
PORTS = ["vdd", "vss", "start", "stop", "lap"] + [f"q{stage}" for stage in range(1, STAGES + 1)]
STDCELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# the bin from tap 1 to tap 2 in lap 2, and tap 1 in lap 3 for the LSB. Tap 1 starts low while START is
# low, so its even crossings fall
EDGES = {"fall": (1, 2), "rise": (2, 2)}
CROSSINGS = {(1, 2): "fall", (2, 2): "rise", (1, 3): "rise"}
CLOSING = (1, 3)

# times in ps, STOP's by its 50% point at the block's pin
RAMP_PS = 100.0
PARKED_PS = 10000.0
FREE_LIMIT_PS = 2300.0
FREE_MARGIN_PS = 20.0
GAP_AFTER_PS = 10.0
TRAN = "5p {end:.1f}p 0 5p"

# reads of v(tap) - v(refh) after STOP: an early one that stays linear over many ps and steers the search,
# and a late one that places the flip. The running ring kicks the held nodes about a lap after STOP, while
# the latch near its flip is still close to balance, so a read before the kick puts the flip up to 0.8 ps
# off the settled decision at tt. At ss_cold a read between the first kick and the second is still 0.7 ps
# off. Each late read follows the last kick that matters, and must be chosen again when the ring's lap or
# the latch's speed changes
WINDOWS_PS = {
    "tt": (350.0, 700.0),
    "ss_cold": (450.0, 1400.0),
    "ss_hot": (450.0, 950.0),
    "ff_cold": (300.0, 550.0),
    "ff_hot": (300.0, 550.0),
}
LINEAR_V = 0.4

# STOP buffer's lag from its input's midpoint to the pin's 50% point, and the pin time less the tap's
# crossing at the flip of a falling and of a rising tap, from the extracted block. The first STOP takes the
# lag from here and every later one the lag measured in the run before. The rising tap starts from the
# falling tap's aperture as found, moved by the difference of the two priors
PRIORS_PS = {
    "tt": (103.80, -102.69, -89.53),
    "ss_cold": (119.15, -121.71, -105.68),
    "ss_hot": (125.11, -127.14, -112.24),
    "ff_cold": (88.81, -83.24, -72.91),
    "ff_hot": (92.04, -87.60, -78.78),
}
LAG_SLACK_PS = 200.0

# slopes of the oriented early and late reads in V per ps near the flip. The late one lies between 0.20 and
# 0.65 at the five corners, so a single late read within 0.03 V of zero places the flip within 0.07 ps
PRIOR_SLOPES = (0.03, 0.35)
ONE_READ_V = 0.03

# search: steps toward the flip, doubled while the reads stay on one side, until a late read is linear, then
# the secant
COARSE_STEP_PS = 20.0
FINE_STEP_PS = 1.0
SEARCH_SPAN_PS = 200.0
CLOSE_PS = 1.0
READS = 12

# confirming runs either side of the flip, each run until a latch node has fallen near ground and then on
CONFIRM_PS = 0.25
RUN_ON_PS = 300.0
DECIDE_LIMIT_PS = 2500.0


class EdgesError(BenchError):
    pass


@dataclass(frozen=True)
class Read:
    """STOP's measured pin time in ps and the reads in V, oriented so that they rise with STOP."""
    stop: float
    early: float
    late: float

    @property
    def after(self):
        """True on the side of the flip where a later STOP's decision lies."""
        return self.late > 0


@dataclass(frozen=True)
class Decision:
    stop: float
    after: bool


def orientation(polarity):
    """A later STOP holds a rising tap higher and a falling tap lower."""
    return 1 if polarity == "rise" else -1


# deck

def stdcells():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    if not path.is_file():
        raise EdgesError(f"{path} is missing")
    return path


def deck(header, netlist, ports, vdd, cells):
    if sorted(ports) != sorted(PORTS):
        raise EdgesError(f"{CELL}'s ports are {' '.join(ports)}, but the bench drives {' '.join(PORTS)}")
    lines = [
        "code edges of ring_tdc, STOP raised against the running ring",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VSTARTSUPPLY start_vdd 0 {vdd}",
        f"VSTOPSUPPLY stop_vdd 0 {vdd}",
        f"VSTARTIN start_in 0 PWL(0 0 {RAMP_PS:g}p {vdd})",
        f"VSTOPIN stop_in 0 PWL({ramp(PARKED_PS, vdd)})",
        "XSTART start start_in start_vdd vss sg13g2_buf_2",
        "XSTOP stop stop_in stop_vdd vss sg13g2_buf_4",
        f"XDUT {' '.join(ports)} {CELL}",
        "CLAP lap vss 2f",
    ]
    for stage in range(1, STAGES + 1):
        lines += [f"XLOAD{stage} q{stage}_b q{stage} vdd vss sg13g2_inv_1", f"CQ{stage} q{stage} vss 2f"]
    lines += [
        "",
        # without it every transient prints its initial solution, a line for each node of the extracted block
        ".option noinit",
        *static_guess(vdd, output="q{stage}"),
        ".end",
        "",
    ]
    return "\n".join(lines)


def ramp(middle_ps, vdd):
    """PWL points of STOP's buffer input, rising through its midpoint at middle_ps."""
    return f"0 0 {middle_ps - RAMP_PS / 2:.4f}p 0 {middle_ps + RAMP_PS / 2:.4f}p {vdd}"


# commands; each block opens with a marker that the log keeps

def free_commands(vdd):
    """STOP low until 20 ps after tap 1's third crossing, by breakpoints on tap 1. A ring that stops runs to
    the limit, and its measures fail."""
    commands = [
        "echo @@ free",
        f"alter @vstopin[pwl] = [ {ramp(PARKED_PS, vdd)} ]",
        "delete all",
        "stop when xdut.t1 gt xdut.ref",
        f"tran {TRAN.format(end=FREE_LIMIT_PS)}",
    ]
    for sense in ("lt", "gt"):
        commands += ["delete all", f"stop when xdut.t1 {sense} xdut.ref", "resume"]
    commands += [
        "delete all",
        f"let last = time[length(time) - 1] + {FREE_MARGIN_PS:g}e-12",
        "stop when time gt $&last",
        "resume",
        "delete all",
    ]
    for tap, lap in CROSSINGS:
        commands.append(f"meas tran {time_name(tap, lap)} when v(xdut.t{tap})=v(xdut.ref) cross={lap}")
    for tap, lap in CROSSINGS:
        commands += [f"let gap = v(xdut.t{tap}) - v(xdut.ref)",
                     f"let after = {time_name(tap, lap)} + {GAP_AFTER_PS:g}e-12",
                     f"meas tran {gap_name(tap, lap)} find gap at=$&after"]
    return commands + ["destroy all"]


def stop_commands(kind, polarity, stop_ps, lag_ps, window, vdd):
    """STOP's buffer driven so that the pin crosses mid-rail near stop_ps, the run paused there and taken on
    to the late read."""
    limit = stop_ps + LAG_SLACK_PS + (window[1] if kind == "read" else DECIDE_LIMIT_PS + RUN_ON_PS)
    return [
        f"echo @@ {kind} {polarity} {stop_ps:.4f}",
        f"alter @vstopin[pwl] = [ {ramp(stop_ps - lag_ps, vdd)} ]",
        "delete all",
        f"stop when v(stop) gt {vdd / 2:g}",
        f"tran {TRAN.format(end=limit)}",
        f"meas tran pin when v(stop)={vdd / 2:g} rise=1",
        "delete all",
        f"let last = pin + {window[1] + 2:g}e-12",
        "stop when time gt $&last",
        "resume",
        "delete all",
    ]


def read_values(tap, window):
    commands = [f"let gap = v(xdut.t{tap}) - v(xdut.xa{tap}_xcore_refh)"]
    for name, after in zip(("early", "late"), window):
        commands += [f"let at = pin + {after:g}e-12", f"meas tran {name} find gap at=$&at"]
    return commands


def read_commands(polarity, stop_ps, lag_ps, window, vdd):
    tap = EDGES[polarity][0]
    return stop_commands("read", polarity, stop_ps, lag_ps, window, vdd) + read_values(tap, window) + ["destroy all"]


def confirm_commands(polarity, stop_ps, lag_ps, window, vdd):
    """A read run taken on until one latch node has fallen near ground and then for Q to settle, and Q read
    at its end."""
    tap = EDGES[polarity][0]
    low = SETTLED_SHARE * vdd
    return stop_commands("confirm", polarity, stop_ps, lag_ps, window, vdd) + [
        f"stop when xdut.t{tap} lt {low:g}",
        f"stop when xdut.xa{tap}_xcore_refh lt {low:g}",
        "resume",
        "delete all",
        "let decided = time[length(time) - 1] - pin",
        "print decided",
        f"let last = time[length(time) - 1] + {RUN_ON_PS:g}e-12",
        "stop when time gt $&last",
        "resume",
        "delete all",
        *read_values(tap, window),
        f"let q = v(q{tap})[length(time) - 1]",
        "print q",
        "destroy all",
    ]


# log

MARKER = re.compile(r"^@@ (free|read|confirm)(?: (rise|fall) (\S+))?\s*$")
EXPECTED = {
    "free": tuple(name for crossing in CROSSINGS for name in (time_name(*crossing), gap_name(*crossing))),
    "read": ("pin", "early", "late"),
    "confirm": ("pin", "early", "late", "decided", "q"),
}


def parse_log(text):
    """The blocks of an ngspice log, each with exactly the values its kind prints."""
    blocks, current = [], None

    def close():
        if current is None:
            return
        kind, polarity, stop, lines, opened = current
        try:
            values = read_prints("\n".join(lines), EXPECTED[kind])
        except HandCheckError as error:
            raise EdgesError(f"{LOG}: the {' '.join(filter(None, (kind, polarity)))} run opened at line {opened}: "
                             f"{error}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise EdgesError(f"{LOG}: the {kind} run opened at line {opened} prints a value that is not finite")
        blocks.append(Block(kind, polarity, stop, values))

    for count, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("ngspice") and "->" in line:
            continue
        if line.startswith("@@"):
            marker = MARKER.match(line)
            if not marker or (marker.group(1) == "free") != (marker.group(2) is None):
                raise EdgesError(f"{LOG} line {count}: unreadable marker {line!r}")
            close()
            kind, polarity, stop = marker.groups()
            try:
                stop = float(stop) if stop else None
            except ValueError:
                raise EdgesError(f"{LOG} line {count}: unreadable marker {line!r}") from None
            current = (kind, polarity, stop, [], count)
            continue
        if ERROR.search(line):
            raise EdgesError(f"{LOG} line {count}: ngspice says {line!r}")
        if current is not None:
            current[3].append(line)
    close()
    if not blocks:
        raise EdgesError(f"{LOG} holds no run")
    return blocks


def crossings_of(values):
    """{(tap, lap): (ps, polarity)} of the free run, which must cross in the ring's order and directions."""
    crossings = {}
    for (tap, lap), expected in CROSSINGS.items():
        time, gap = values[time_name(tap, lap)] * 1e12, values[gap_name(tap, lap)]
        if abs(gap) < LEAST_GAP_V:
            raise EdgesError(f"{LOG}: {gap_name(tap, lap)} = {gap:g} V, so the direction of tap {tap} in lap {lap} "
                             "is unclear")
        polarity = "rise" if gap > 0 else "fall"
        if polarity != expected:
            raise EdgesError(f"{LOG}: tap {tap} crosses REF in lap {lap} as a {polarity}, not a {expected}")
        crossings[(tap, lap)] = (time, polarity)
    order = sorted(crossings, key=lambda crossing: crossings[crossing][0])
    if order != list(CROSSINGS):
        raise EdgesError(f"{LOG}: the crossings come in the order "
                         f"{', '.join(time_name(*crossing) for crossing in order)}, not the ring's")
    return crossings


def read_of(block):
    sign = orientation(block.polarity)
    return Read(block.values["pin"] * 1e12, sign * block.values["early"], sign * block.values["late"])


def decision_of(block, vdd):
    """The settled decision of a confirming run: after where a later STOP's decision lies."""
    stop, q, decided = block.values["pin"] * 1e12, block.values["q"], block.values["decided"] * 1e12
    if decided > DECIDE_LIMIT_PS:
        raise EdgesError(f"the latch of the {block.polarity} tap has not decided {DECIDE_LIMIT_PS:g} ps after STOP "
                         f"at {stop:.4f} ps")
    if SETTLED_SHARE * vdd < q < (1 - SETTLED_SHARE) * vdd:
        raise EdgesError(f"Q reads {q:.3f} V {RUN_ON_PS:g} ps after the latch of the {block.polarity} tap decided, "
                         f"for STOP at {stop:.4f} ps: the decision has not settled")
    return Decision(stop, (q > vdd / 2) == (block.polarity == "rise"))


# search

def secant(reads, name, slope):
    """Zero of one read and True, by the secant of the two linear reads nearest zero, or False, by the prior
    slope from the nearest where only one is linear or the two do not rise with STOP. None without a linear
    read."""
    linear = sorted((read for read in reads if abs(getattr(read, name)) < LINEAR_V),
                    key=lambda read: abs(getattr(read, name)))
    if not linear:
        return None
    nearest = linear[0]
    others = [read for read in linear[1:] if read.stop != nearest.stop]
    if others:
        found = (getattr(nearest, name) - getattr(others[0], name)) / (nearest.stop - others[0].stop)
        if found > 0:
            return nearest.stop - getattr(nearest, name) / found, True
    return nearest.stop - getattr(nearest, name) / slope, False


def converged(reads, slopes=PRIOR_SLOPES):
    """The flip by the secant of two late reads in their linear range once one of them lies within 1 ps of
    it, or by the prior slope from a lone late read close to zero, or None."""
    late = [read for read in reads if abs(read.late) < LINEAR_V]
    if not late:
        return None
    flip, rising = secant(late, "late", slopes[1])
    if rising:
        return flip if min(abs(read.stop - flip) for read in late) <= CLOSE_PS else None
    if len(late) == 1 and abs(late[0].late) < ONE_READ_V:
        return flip
    return None


def next_stop(reads, start, slopes=PRIOR_SLOPES):
    """The secant of the late reads where one is linear. Otherwise, inside a bracket, the early reads'
    secant where it lies a fine step clear of both ends, else the bracket's middle. Without a bracket, a step
    toward the flip from the nearest read on the last read's side: as far as the early reads' secant but a
    fine step at least, since the early read's zero may lie a few ps short of the flip, or a coarse step
    while no early read is linear, each doubled while the reads stay on that side. Kept within the search
    span of start."""
    ends = bracket(reads)
    late = secant(reads, "late", slopes[1])
    early = secant(reads, "early", slopes[0])
    if late:
        target = late[0]
    elif ends:
        low, high = ends[0].stop + FINE_STEP_PS, ends[1].stop - FINE_STEP_PS
        target = early[0] if early and low <= early[0] <= high else (ends[0].stop + ends[1].stop) / 2
    else:
        last = reads[-1]
        toward = -1 if last.after else 1
        side = [read for read in reads if read.after == last.after]
        nearest = max(side, key=lambda read: toward * read.stop)
        if early:
            steered = sum(abs(read.early) < LINEAR_V for read in side)
            step = max(toward * (early[0] - nearest.stop), FINE_STEP_PS * 2 ** (steered - 1))
        else:
            step = COARSE_STEP_PS * 2 ** (len(side) - 1)
        target = nearest.stop + toward * step
    if ends and not ends[0].stop < target < ends[1].stop:
        target = (ends[0].stop + ends[1].stop) / 2
    return round(min(max(target, start - SEARCH_SPAN_PS), start + SEARCH_SPAN_PS), 4)


def search(measure, start, polarity, slopes=PRIOR_SLOPES, reads_allowed=READS):
    """Reads from start until the flip converges. measure(stop) gives one Read."""
    reads = [measure(start)]
    while (flip := converged(reads, slopes)) is None:
        if len(reads) >= reads_allowed:
            raise EdgesError(f"the search of the {polarity} tap does not converge in {reads_allowed} reads, from "
                             f"{min(read.stop for read in reads):.3f} to {max(read.stop for read in reads):.3f} ps")
        stop = next_stop(reads, start, slopes)
        if abs(stop - start) > SEARCH_SPAN_PS - 1e-3 and any(abs(read.stop - stop) < 1e-3 for read in reads):
            raise EdgesError(f"the search of the {polarity} tap finds no flip within {SEARCH_SPAN_PS:g} ps of "
                             f"{start:.3f} ps")
        reads.append(measure(stop))
    return flip


def judge_confirms(decisions, polarity):
    """The edge between two settled decisions, the earlier STOP's before the flip and the later's after it."""
    if len(decisions) != 2:
        raise EdgesError(f"the {polarity} tap has {len(decisions)} confirming runs, not two")
    early, late = sorted(decisions, key=lambda decision: decision.stop)
    if early.after or not late.after:
        held = {True: "past", False: "short of"}
        raise EdgesError(f"the confirming runs of the {polarity} tap do not bracket the flip: STOP at "
                         f"{early.stop:.4f} ps decides {held[early.after]} it and at {late.stop:.4f} ps "
                         f"{held[late.after]} it")
    return (early.stop + late.stop) / 2


def find_edge(measure, decide, start, polarity, slopes=PRIOR_SLOPES):
    """Search from start, then confirm either side of the flip. decide(stop) gives one Decision."""
    flip = search(measure, start, polarity, slopes)
    return judge_confirms([decide(flip - CONFIRM_PS), decide(flip + CONFIRM_PS)], polarity)


# figures

def figures(text, corner, vdd, tables=TABLES):
    """The bench's figures from its log, with the DNL bench's edges of the same two taps at the nominal point."""
    blocks = parse_log(text)
    free = [block for block in blocks if block.kind == "free"]
    if len(free) != 1:
        raise EdgesError(f"{LOG} holds {len(free)} free runs, not one")
    crossings = crossings_of(free[0].values)
    lsb = (crossings[CLOSING][0] - crossings[EDGES["fall"]][0]) / STAGES
    edges = {}
    for polarity in EDGES:
        confirms = [block for block in blocks if block.kind == "confirm" and block.polarity == polarity]
        edges[polarity] = judge_confirms([decision_of(block, vdd) for block in confirms], polarity)
    measured = {EDGES[polarity]: crossings[EDGES[polarity]] for polarity in EDGES}
    try:
        shift = shifts(measured, corner, None, tables)
    except DnlError as error:
        raise EdgesError(str(error)) from None
    crossing = {polarity: crossings[EDGES[polarity]][0] for polarity in EDGES}
    bench = {polarity: crossing[polarity] + shift[EDGES[polarity]] for polarity in EDGES}
    code_bin = (edges["rise"] - edges["fall"]) / lsb - 1
    bench_bin = (bench["rise"] - bench["fall"]) / lsb - 1
    return {
        "edge_fall_ps": edges["fall"],
        "edge_rise_ps": edges["rise"],
        "crossing_fall_ps": crossing["fall"],
        "crossing_rise_ps": crossing["rise"],
        "lsb_ps": lsb,
        "aperture_gap_ps": (edges["rise"] - crossing["rise"]) - (edges["fall"] - crossing["fall"]),
        "code_bin_lsb": code_bin,
        "bench_bin_lsb": bench_bin,
        "code_dnl_lsb": abs(code_bin),
        "bench_error_lsb": abs(code_bin - bench_bin),
        "runs": len(blocks),
    }


# run

def start_of(polarity, crossing, corner, fall_aperture=None):
    """Where the search of one tap starts: its crossing moved by the prior aperture, and for the rising tap
    by as much again as the falling tap's aperture came out off its prior."""
    _, fall, rise = PRIORS_PS[corner]
    prior = fall if polarity == "fall" else rise
    if fall_aperture is not None:
        prior += fall_aperture - fall
    return round(crossing + prior, 4)


class Runs:
    """The bench's transients in one ngspice process, STOP moved by alter between them."""

    def __init__(self, session, corner, vdd):
        self.session, self.window, self.vdd = session, WINDOWS_PS[corner], vdd
        self.lag = PRIORS_PS[corner][0]

    def block(self, commands):
        block = parse_log(self.session.ask(commands))[0]
        if block.stop is not None:
            self.lag += block.values["pin"] * 1e12 - block.stop
        return block

    def free(self):
        return crossings_of(self.block(free_commands(self.vdd)).values)

    def measure(self, polarity):
        return lambda stop: read_of(self.block(read_commands(polarity, stop, self.lag, self.window, self.vdd)))

    def decide(self, polarity):
        return lambda stop: decision_of(self.block(confirm_commands(polarity, stop, self.lag, self.window, self.vdd)),
                                        self.vdd)


def run(folder, header, netlist, corner, vdd):
    """Every transient of one corner in one ngspice process. Returns the log's text and the CPU seconds."""
    folder = Path(folder)
    try:
        ports, _ = cell_of(netlist)
    except SkewError as error:
        raise EdgesError(str(error)) from None
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / DECK).write_text(deck(Path(header).resolve(), Path(netlist).resolve(), ports, vdd, stdcells()))
    session = Session(folder)
    try:
        runs = Runs(session, corner, vdd)
        crossings = runs.free()
        aperture = None
        for polarity in ("fall", "rise"):
            crossing = crossings[EDGES[polarity]][0]
            start = start_of(polarity, crossing, corner, aperture)
            aperture = find_edge(runs.measure(polarity), runs.decide(polarity), start, polarity) - crossing
    finally:
        cpu = session.close()
    return read_log(folder), cpu


def main():
    folder, header, netlist, corner, vdd, nominal = environment()
    # the DNL bench's edges that the block's are held to are those of the nominal point
    if not nominal:
        raise EdgesError(f"{header} draws mismatch, but the bench compares the nominal point only")
    if corner not in WINDOWS_PS or corner not in PRIORS_PS:
        raise EdgesError(f"no read window or prior for corner {corner}")
    text, cpu = run(folder, header, netlist, corner, vdd)
    for name, value in figures(text, corner, vdd).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"code_edges: {error}")
