import argparse
import hashlib
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from arbiter_offset import (CORNERS, DECK, ERROR, LOG, LSB_TABLE, SETTLED_SHARE, BenchError, Session,  # noqa: E402
                            bracket, commit, environment, lsb_of, read_log)
from epitile.handcheck import HandCheckError, read_prints  # noqa: E402
from ring_dnl import (EDGES_KEYS, EDGES_REGENERATE, EDGES_TABLE, LAPS, LEAST_GAP_V, STAGES, TABLES,  # noqa: E402
                      DnlError, aperture_name, edges_entry, gap_name, read_edges, shifts, time_name)
from ring_skew import SkewError, cell_of, spiceinit, static_guess  # noqa: E402

CELL = "ring_tdc"
PORTS = ["vdd", "vss", "start", "stop", "lap"] + [f"q{stage}" for stage in range(1, STAGES + 1)]
STDCELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

BENCH = "edges"
FOLDER = ROOT / "build" / "signoff" / f"ring_tdc.sim.{BENCH}"
EDGES_FILE = "edges.toml"
COMMAND_LOG = "command.log"
HEADER = "header.spice"
TABLES = TABLES | {"lsb": LSB_TABLE}

# CODE_EDGES=all searches all eighteen code edges for the table; unset, the bench holds the table's two
# edges of one bin to the block
MODE = "CODE_EDGES"

# the bin from tap 1 falling to tap 2 rising in lap 2, and every tap in laps 2 and 3
PAIR = {"fall": (1, 2), "rise": (2, 2)}
PAIR_EDGES = list(PAIR.values())
ALL_EDGES = [(tap, lap) for lap in LAPS for tap in range(1, STAGES + 1)]

# times in ps, STOP's by its 50% point at the block's pin
RAMP_PS = 100.0
PARKED_PS = 10000.0
FREE_LIMIT_PS = 2600.0
FREE_MARGIN_PS = 20.0
GAP_AFTER_PS = 10.0
TRAN = "5p {end:.1f}p 0 5p"

# reads of v(tap) - v(refh) after STOP: an early one that stays linear over at least 8 ps either side of
# the flip and steers the search, and a late one, linear over at least 1 ps either side, that places it.
# The latch regenerates fast enough that a read late enough to follow the running ring's kicks is no longer
# linear, so the late read can lie up to about 1 ps from the settled decision, and the confirming runs
# place the edge. Chosen from reads of tap 1 falling and tap 2 rising in lap 2 every 25 ps after STOP,
# STOP stepped from 8 ps before the edge to 8 ps after it, and moved 30 to 49 ps earlier with the clocks
# when the generator's stages were widened. They must be chosen again when the ring's lap, the clocks' delay
# or the latch's speed changes
WINDOWS_PS = {
    "tt": (315.0, 465.0),
    "ss_cold": (455.0, 755.0),
    "ss_hot": (450.0, 600.0),
    "ff_cold": (220.0, 370.0),
    "ff_hot": (265.0, 365.0),
}
LINEAR_V = 0.4

# the table's run only: STOP buffer's lag from its input's midpoint to the pin's 50% point, and the pin
# time less the tap's crossing at the flip of a falling and of a rising tap. The first edge of each polarity
# starts from these, every later one from the mean aperture found for its polarity so far
PRIORS_PS = {
    "tt": (79.88, -129.4, -128.1),
    "ss_cold": (93.61, -149.4, -152.9),
    "ss_hot": (94.54, -163.6, -163.4),
    "ff_cold": (70.05, -104.8, -103.1),
    "ff_hot": (70.35, -115.0, -113.4),
}
LAG_SLACK_PS = 200.0

# slopes of the oriented early and late reads in V per ps near the flip. The late one lies between 0.05 and
# 0.17 at the five corners, so a single late read within 0.03 V of zero places the flip within 0.6 ps
PRIOR_SLOPES = (0.03, 0.1)
ONE_READ_V = 0.03

# search: steps toward the flip, doubled while the reads stay on one side, until a late read is linear, then
# the secant
COARSE_STEP_PS = 20.0
FINE_STEP_PS = 1.0
SEARCH_SPAN_PS = 200.0
CLOSE_PS = 1.0
READS = 12

# confirming runs either side of the flip, each run until a latch node has fallen near ground and then on,
# by up to three more steps while Q has not reached a tenth of VDD from a rail. Q of tap 3 stood at 0.88 VDD
# 300 ps after its latch decided at ss_hot, and latches 0.25 ps from the flip decided up to 2,480 ps after
# STOP at ss_cold. A late read places the flip up to about 1 ps off the settled decision, so a pair that
# misses the flip moves on by its spacing, four times at most
CONFIRM_PS = 0.25
WALKS = 4
RUN_ON_PS = 300.0
SETTLES = 3
DECIDE_LIMIT_PS = 3500.0

# the table may drift this far from the sign-off run's edges, the confirming runs' half spacing
DRIFT_PS = 0.25

# signoff extracts the block again in every run, and Magic places parts of CK's, CKB's and REF's capacitance
# on device terminals that it picks by memory order, so the edges move between extractions of one layout by
# more than DRIFT_PS (doc/misses.rst). While that holds, the drift stands open on signoff/pending as a tool
# row, and the table's record of the layout it was made on, the GDS's SHA-256, stands in for it
LAYOUT = ROOT / "build" / "gds" / f"{CELL}.gds"
PENDING = ROOT / "signoff" / "pending"
TABLE_ROW = "epitile:check:code_table"

# the table's run halves the confirming runs' bracket three times, so that its edge lies within 0.032 ps of
# the flip and the sign-off run's settled runs 0.25 ps either side of it stand at least 0.21 ps clear of the
# flip, on the same extracted netlist. Another extraction of the same layout moves the flip by up to about
# 0.5 ps (doc/misses.rst), which the halvings do not remove
HALVINGS = 3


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


@dataclass(frozen=True)
class Block:
    kind: str
    edge: tuple
    polarity: str
    stop: float
    values: dict


def direction(tap, lap):
    """Odd taps start low and even taps high while START is low, and each turns once a lap."""
    return "rise" if (tap + lap) % 2 == 0 else "fall"


def orientation(polarity):
    """A later STOP holds a rising tap higher and a falling tap lower."""
    return 1 if polarity == "rise" else -1


def edge_name(edge):
    tap, lap = edge
    return f"tap {tap} {'rising' if direction(tap, lap) == 'rise' else 'falling'} in lap {lap}"


def mode():
    value = os.environ.get(MODE, "")
    if value not in ("", "all"):
        raise EdgesError(f"{MODE} is {value!r}: set it to all for the eighteen edges, or leave it unset")
    return value or "pair"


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

def free_commands(crossings, vdd):
    """STOP low until 20 ps after the last of the crossings, by a breakpoint on each crossing of its tap. A
    ring that stops runs to the limit, and its measures fail."""
    tap, lap = crossings[-1]
    commands = ["echo @@ free", f"alter @vstopin[pwl] = [ {ramp(PARKED_PS, vdd)} ]"]
    for count in range(1, lap + 1):
        sense = "gt" if direction(tap, count) == "rise" else "lt"
        commands += ["delete all", f"stop when xdut.t{tap} {sense} xdut.ref"]
        commands.append(f"tran {TRAN.format(end=FREE_LIMIT_PS)}" if count == 1 else "resume")
    commands += [
        "delete all",
        f"let last = time[length(time) - 1] + {FREE_MARGIN_PS:g}e-12",
        "stop when time gt $&last",
        "resume",
        "delete all",
    ]
    for tap, lap in crossings:
        commands.append(f"meas tran {time_name(tap, lap)} when v(xdut.t{tap})=v(xdut.ref) cross={lap}")
    for tap, lap in crossings:
        commands += [f"let gap = v(xdut.t{tap}) - v(xdut.ref)",
                     f"let after = {time_name(tap, lap)} + {GAP_AFTER_PS:g}e-12",
                     f"meas tran {gap_name(tap, lap)} find gap at=$&after"]
    return commands + ["destroy all"]


def stop_commands(kind, edge, stop_ps, lag_ps, window, vdd):
    """STOP's buffer driven so that the pin crosses mid-rail near stop_ps, the run paused there and taken on
    to the late read. The buffer's lag is measured in every run."""
    tap, lap = edge
    limit = stop_ps + LAG_SLACK_PS + (window[1] if kind == "read" else DECIDE_LIMIT_PS + RUN_ON_PS * (1 + SETTLES))
    middle = stop_ps - lag_ps
    return [
        f"echo @@ {kind} {tap} {lap} {direction(tap, lap)} {stop_ps:.4f}",
        f"alter @vstopin[pwl] = [ {ramp(middle, vdd)} ]",
        "delete all",
        f"stop when v(stop) gt {vdd / 2:g}",
        f"tran {TRAN.format(end=limit)}",
        f"meas tran pin when v(stop)={vdd / 2:g} rise=1",
        f"let lag = pin - {middle:.4f}e-12",
        "print lag",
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


def read_commands(edge, stop_ps, lag_ps, window, vdd):
    return stop_commands("read", edge, stop_ps, lag_ps, window, vdd) + read_values(edge[0], window) + ["destroy all"]


def confirm_commands(kind, edge, stop_ps, lag_ps, window, vdd):
    """A read run taken on until one latch node has fallen near ground and then for Q to settle, and Q read
    at its end. A prior run is the same run at the table's edge. The run stays, for settle_commands."""
    tap = edge[0]
    low = SETTLED_SHARE * vdd
    return stop_commands(kind, edge, stop_ps, lag_ps, window, vdd) + [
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
    ]


def settle_commands(edge, stop_ps):
    """The confirming run taken on by another step, and Q read again."""
    tap, lap = edge
    return [
        f"echo @@ settle {tap} {lap} {direction(tap, lap)} {stop_ps:.4f}",
        f"let last = time[length(time) - 1] + {RUN_ON_PS:g}e-12",
        "stop when time gt $&last",
        "resume",
        "delete all",
        f"let q = v(q{tap})[length(time) - 1]",
        "print q",
    ]


# log

MARKER = re.compile(r"^@@ (free|read|prior|confirm|settle)(?: (\d+) (\d+) (rise|fall) (\S+))?\s*$")
EXPECTED = {
    "read": ("pin", "lag", "early", "late"),
    "prior": ("pin", "lag", "early", "late", "decided", "q"),
    "confirm": ("pin", "lag", "early", "late", "decided", "q"),
    "settle": ("q",),
}


def free_names(crossings):
    return tuple(name for crossing in crossings for name in (time_name(*crossing), gap_name(*crossing)))


def marker_of(line, count):
    found = MARKER.match(line)
    unreadable = EdgesError(f"{LOG} line {count}: unreadable marker {line!r}")
    if not found or (found.group(1) == "free") != (found.group(2) is None):
        raise unreadable
    kind, tap, lap, polarity, stop = found.groups()
    if kind == "free":
        return kind, None, None, None
    edge = (int(tap), int(lap))
    if not 1 <= edge[0] <= STAGES or edge[1] not in LAPS or polarity != direction(*edge):
        raise unreadable
    try:
        return kind, edge, polarity, float(stop)
    except ValueError:
        raise unreadable from None


def parse_log(text, crossings=PAIR_EDGES):
    """The blocks of an ngspice log, each with exactly the values its kind prints, the free run those of the
    given crossings. A settling step gives the run before it its new Q."""
    blocks, current = [], None
    expected = EXPECTED | {"free": free_names(crossings)}

    def close():
        if current is None:
            return
        kind, edge, polarity, stop, lines, opened = current
        what = f"the {kind} run" + (f" of {edge_name(edge)}" if edge else "")
        try:
            values = read_prints("\n".join(lines), expected[kind])
        except HandCheckError as error:
            raise EdgesError(f"{LOG}: {what} opened at line {opened}: {error}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise EdgesError(f"{LOG}: {what} opened at line {opened} prints a value that is not finite")
        if kind != "settle":
            blocks.append(Block(kind, edge, polarity, stop, values))
        elif blocks and blocks[-1].kind in ("prior", "confirm") and (blocks[-1].edge, blocks[-1].stop) == (edge, stop):
            blocks[-1] = replace(blocks[-1], values=blocks[-1].values | values)
        else:
            raise EdgesError(f"{LOG}: {what} opened at line {opened} follows no settled run of that edge and STOP")

    for count, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("ngspice") and "->" in line:
            continue
        if line.startswith("@@"):
            close()
            current = (*marker_of(line, count), [], count)
            continue
        if ERROR.search(line):
            raise EdgesError(f"{LOG} line {count}: ngspice says {line!r}")
        if current is not None:
            current[4].append(line)
    close()
    if not blocks:
        raise EdgesError(f"{LOG} holds no run")
    return blocks


def free_block(blocks):
    free = [block for block in blocks if block.kind == "free"]
    if len(free) != 1:
        raise EdgesError(f"{LOG} holds {len(free)} free runs, not one")
    return free[0]


def crossings_of(values, crossings=PAIR_EDGES):
    """{(tap, lap): (ps, polarity)} of the free run, which must cross in the ring's order and directions."""
    found = {}
    for tap, lap in crossings:
        time, gap = values[time_name(tap, lap)] * 1e12, values[gap_name(tap, lap)]
        if abs(gap) < LEAST_GAP_V:
            raise EdgesError(f"{LOG}: {gap_name(tap, lap)} = {gap:g} V, so the direction of tap {tap} in lap {lap} "
                             "is unclear")
        polarity = "rise" if gap > 0 else "fall"
        if polarity != direction(tap, lap):
            raise EdgesError(f"{LOG}: tap {tap} crosses REF in lap {lap} as a {polarity}, not a "
                             f"{direction(tap, lap)}")
        found[(tap, lap)] = (time, polarity)
    order = sorted(found, key=lambda crossing: found[crossing][0])
    if order != list(crossings):
        raise EdgesError(f"{LOG}: the crossings come in the order "
                         f"{', '.join(time_name(*crossing) for crossing in order)}, not the ring's")
    return found


def read_of(block):
    sign = orientation(block.polarity)
    return Read(block.values["pin"] * 1e12, sign * block.values["early"], sign * block.values["late"])


def settled(q, vdd):
    return not SETTLED_SHARE * vdd < q < (1 - SETTLED_SHARE) * vdd


def decision_of(block, vdd):
    """The settled decision of a confirming run: after where a later STOP's decision lies."""
    stop, q, decided = block.values["pin"] * 1e12, block.values["q"], block.values["decided"] * 1e12
    name = edge_name(block.edge)
    if decided > DECIDE_LIMIT_PS:
        raise EdgesError(f"the latch of {name} has not decided {DECIDE_LIMIT_PS:g} ps after STOP at {stop:.4f} ps")
    if not settled(q, vdd):
        raise EdgesError(f"Q reads {q:.3f} V {RUN_ON_PS * (1 + SETTLES):g} ps after the latch of {name} decided, "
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


def search(measure, start, name, slopes=PRIOR_SLOPES, reads_allowed=READS):
    """Reads from start until the flip converges. measure(stop) gives one Read."""
    reads = [measure(start)]
    while (flip := converged(reads, slopes)) is None:
        if len(reads) >= reads_allowed:
            raise EdgesError(f"the search of {name} does not converge in {reads_allowed} reads, from "
                             f"{min(read.stop for read in reads):.3f} to {max(read.stop for read in reads):.3f} ps")
        stop = next_stop(reads, start, slopes)
        if abs(stop - start) > SEARCH_SPAN_PS - 1e-3 and any(abs(read.stop - stop) < 1e-3 for read in reads):
            raise EdgesError(f"the search of {name} finds no flip within {SEARCH_SPAN_PS:g} ps of {start:.3f} ps")
        reads.append(measure(stop))
    return flip


def brackets(decisions):
    """True where the earlier of two settled decisions lies before the flip and the later after it."""
    early, late = sorted(decisions, key=lambda decision: decision.stop)
    return not early.after and late.after


def judge_confirms(decisions, name, halvings=0):
    """The edge between the last settled decision before the flip and the first after it."""
    if not 2 <= len(decisions) <= 2 + WALKS + halvings:
        raise EdgesError(f"{name} has {len(decisions)} confirming runs, not 2 to {2 + WALKS + halvings}")
    ends = bracket(decisions)
    if ends is None:
        early, late = (function(decisions, key=lambda decision: decision.stop) for function in (min, max))
        held = {True: "past", False: "short of"}
        raise EdgesError(f"the confirming runs of {name} do not bracket the flip: STOP at {early.stop:.4f} ps "
                         f"decides {held[early.after]} it and at {late.stop:.4f} ps {held[late.after]} it")
    return (ends[0].stop + ends[1].stop) / 2


def find_edge(measure, decide, start, name, slopes=PRIOR_SLOPES, halvings=0):
    """Search from start, then confirm either side of the flip, and move the pair on by its spacing while both
    runs fall on one side. Then halve the bracket that many times. decide(stop) gives one Decision."""
    flip = search(measure, start, name, slopes)
    decisions = [decide(flip - CONFIRM_PS), decide(flip + CONFIRM_PS)]
    for _ in range(WALKS):
        if bracket(decisions):
            break
        stops = [decision.stop for decision in decisions]
        step = 2 * CONFIRM_PS
        decisions.append(decide(min(stops) - step) if decisions[0].after else decide(max(stops) + step))
    if bracket(decisions):
        for _ in range(halvings):
            low, high = bracket(decisions)
            decisions.append(decide(round((low.stop + high.stop) / 2, 4)))
    return judge_confirms(decisions, name, halvings)


def held_edge(prior, decide, search_edge):
    """The table's edge where the settled runs either side of it bracket the flip, else search_edge()."""
    if brackets([decide(prior - CONFIRM_PS), decide(prior + CONFIRM_PS)]):
        return prior
    return search_edge()


# figures

def edges_of(blocks, edges, vdd, halvings=0):
    """{edge: ps} from the settled runs: the prior runs' midpoint where they bracket the flip, else the
    confirming runs of the search, with as many halvings."""
    found = {}
    for edge in edges:
        name = edge_name(edge)
        runs = {kind: [decision_of(block, vdd) for block in blocks if block.kind == kind and block.edge == edge]
                for kind in ("prior", "confirm")}
        if runs["prior"]:
            if len(runs["prior"]) != 2:
                raise EdgesError(f"{name} has {len(runs['prior'])} prior runs, not two")
            if brackets(runs["prior"]):
                if runs["confirm"]:
                    raise EdgesError(f"{name} was searched although its prior runs bracket the flip")
                found[edge] = sum(decision.stop for decision in runs["prior"]) / 2
                continue
        found[edge] = judge_confirms(runs["confirm"], name, halvings)
    return found


def pair_figures(edges, crossings, lsb):
    """The block's own bin from tap 1 falling to tap 2 rising in lap 2."""
    edge = {polarity: edges[PAIR[polarity]] for polarity in PAIR}
    crossing = {polarity: crossings[PAIR[polarity]][0] for polarity in PAIR}
    code_bin = (edge["rise"] - edge["fall"]) / lsb - 1
    return {
        "edge_fall_ps": edge["fall"],
        "edge_rise_ps": edge["rise"],
        "crossing_fall_ps": crossing["fall"],
        "crossing_rise_ps": crossing["rise"],
        "lsb_ps": lsb,
        "aperture_gap_ps": (edge["rise"] - crossing["rise"]) - (edge["fall"] - crossing["fall"]),
        "code_bin_lsb": code_bin,
        "code_dnl_lsb": abs(code_bin),
    }


def figures(text, corner, vdd, tables=TABLES):
    """The bench's figures from its log, with the DNL bench's edges of the same two taps at the nominal
    point."""
    blocks = parse_log(text)
    crossings = crossings_of(free_block(blocks).values)
    edges = edges_of(blocks, PAIR_EDGES, vdd)
    try:
        lsb = lsb_of(corner, tables["lsb"])
        shift = shifts({edge: crossings[edge] for edge in PAIR_EDGES}, corner, None, tables)
    except (BenchError, DnlError) as error:
        raise EdgesError(str(error)) from None
    values = pair_figures(edges, crossings, lsb)
    bench = {polarity: crossings[edge][0] + shift[edge] for polarity, edge in PAIR.items()}
    bench_bin = (bench["rise"] - bench["fall"]) / lsb - 1
    return values | {
        "bench_bin_lsb": bench_bin,
        "bench_error_lsb": abs(values["code_bin_lsb"] - bench_bin),
        "searches": sum(any(block.kind == "confirm" and block.edge == edge for block in blocks) for edge in PAIR_EDGES),
        "runs": len(blocks),
    }


def all_figures(text, corner, vdd, tables=TABLES):
    """Every arbiter's aperture for both polarities, the buffer's mean lag and the block's own bin of tap 1
    and tap 2, from the log of the table's run."""
    blocks = parse_log(text, ALL_EDGES)
    crossings = crossings_of(free_block(blocks).values, ALL_EDGES)
    edges = edges_of(blocks, ALL_EDGES, vdd, HALVINGS)
    try:
        lsb = lsb_of(corner, tables["lsb"])
    except BenchError as error:
        raise EdgesError(str(error)) from None
    apertures = {aperture_name(tap, crossings[(tap, lap)][1]): edges[(tap, lap)] - crossings[(tap, lap)][0]
                 for tap, lap in ALL_EDGES}
    measured = [block.values["lag"] * 1e12 for block in blocks if block.kind != "free"]
    return ({"lag_ps": sum(measured) / len(measured)} | dict(sorted(apertures.items()))
            | pair_figures(edges, crossings, lsb) | {"runs": len(blocks)})


# run

class Runs:
    """The bench's transients in one ngspice process, STOP moved by alter between them."""

    def __init__(self, session, corner, vdd, lag):
        self.session, self.window, self.vdd, self.lag = session, WINDOWS_PS[corner], vdd, lag

    def parsed(self, text, crossings=PAIR_EDGES):
        block = parse_log(text, crossings)[0]
        if block.kind != "free":
            self.lag = block.values["lag"] * 1e12
        return block

    def block(self, commands, crossings=PAIR_EDGES):
        return self.parsed(self.session.ask(commands), crossings)

    def free(self, crossings):
        return crossings_of(self.block(free_commands(crossings, self.vdd), crossings).values, crossings)

    def measure(self, edge):
        return lambda stop: read_of(self.block(read_commands(edge, stop, self.lag, self.window, self.vdd)))

    def decide(self, edge, kind="confirm"):
        def decide(stop):
            text = self.session.ask(confirm_commands(kind, edge, stop, self.lag, self.window, self.vdd))
            block = self.parsed(text)
            for _ in range(SETTLES):
                if settled(block.values["q"], self.vdd):
                    break
                text += self.session.ask(settle_commands(edge, block.stop))
                block = parse_log(text)[0]
            self.session.ask(["destroy all"])
            return decision_of(block, self.vdd)
        return decide


def pair_run(runs, entry):
    """The two edges of the bin, each held at the table's edge and searched only where that fails."""
    crossings = runs.free(PAIR_EDGES)
    for polarity, edge in PAIR.items():
        prior = round(crossings[edge][0] + entry[aperture_name(edge[0], polarity)], 4)
        held_edge(prior, runs.decide(edge, "prior"),
                  lambda: find_edge(runs.measure(edge), runs.decide(edge), prior, edge_name(edge)))


def all_run(runs, corner):
    crossings = runs.free(ALL_EDGES)
    found = {"rise": [], "fall": []}
    priors = dict(zip(("fall", "rise"), PRIORS_PS[corner][1:]))
    for edge in ALL_EDGES:
        crossing, polarity = crossings[edge]
        same = found[polarity]
        start = round(crossing + (sum(same) / len(same) if same else priors[polarity]), 4)
        same.append(find_edge(runs.measure(edge), runs.decide(edge), start, edge_name(edge),
                              halvings=HALVINGS) - crossing)


def run(folder, header, netlist, corner, vdd, kind, entry=None):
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
        if kind == "all":
            all_run(Runs(session, corner, vdd, PRIORS_PS[corner][0]), corner)
        else:
            pair_run(Runs(session, corner, vdd, entry["lag_ps"]), entry)
    finally:
        cpu = session.close()
    return read_log(folder), cpu


def bench():
    kind = mode()
    folder, header, netlist, corner, vdd, nominal = environment()
    # the DNL bench's edges that the block's are held to are those of the nominal point
    if not nominal:
        raise EdgesError(f"{header} draws mismatch, but the bench compares the nominal point only")
    if corner not in WINDOWS_PS or corner not in PRIORS_PS:
        raise EdgesError(f"no read window or prior for corner {corner}")
    if kind == "all":
        text, cpu = run(folder, header, netlist, corner, vdd, kind)
        values = all_figures(text, corner, vdd)
        lines = [f"[{corner}]"] + [f"{name} = {values[name]!r}" for name in EDGES_KEYS]
        (folder / EDGES_FILE).write_text("\n".join(lines) + "\n")
    else:
        try:
            entry = read_edges()[corner]
        except DnlError as error:
            raise EdgesError(str(error)) from None
        text, cpu = run(folder, header, netlist, corner, vdd, kind, entry)
        values = figures(text, corner, vdd)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.3f}")


# table

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def shown(path):
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return Path(path)


def nominal_folder(folder, corner):
    """One corner's run folder of the bench, which must be a nominal run."""
    run_folder = Path(folder) / "spec" / BENCH / corner
    header = run_folder / HEADER
    if not header.is_file():
        raise EdgesError(f"{header} is missing: {corner} has no run in {folder}")
    if "_mismatch" in header.read_text(errors="replace"):
        raise EdgesError(f"{header} draws mismatch, so {run_folder} is no nominal run")
    return run_folder


def run_record(folder, corner):
    """The eighteen apertures and the lag of one corner, from the edges file of a run with CODE_EDGES=all."""
    path = nominal_folder(folder, corner) / EDGES_FILE
    if not path.is_file():
        raise EdgesError(f"{path} is missing: that run was made without {MODE}=all, or signoff did not pass "
                         f"{MODE} on to the bench; run {EDGES_REGENERATE}")
    try:
        record = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise EdgesError(f"{path} does not parse: {error}") from None
    if set(record) != {corner}:
        raise EdgesError(f"{path} holds {', '.join(sorted(record)) or 'nothing'}, not corner {corner}")
    try:
        return edges_entry(record[corner], f"{path}: {corner}")
    except DnlError as error:
        raise EdgesError(str(error)) from None


def digest(layout=LAYOUT):
    """The SHA-256 of the block's GDS."""
    layout = Path(layout)
    if not layout.is_file():
        raise EdgesError(f"{layout} is missing: make builds it")
    return hashlib.sha256(layout.read_bytes()).hexdigest()


def recorded_digest(path=EDGES_TABLE):
    """The SHA-256 of the layout that the table's runs were made on, from its second line."""
    lines = Path(path).read_text(errors="replace").splitlines()
    found = re.fullmatch(r"# layout \S+ sha256 ([0-9a-f]{64})", lines[1]) if len(lines) > 1 else None
    if not found:
        raise EdgesError(f"{path} names no layout on its second line: make the table again with "
                         f"{EDGES_REGENERATE}, then python3 benches/code_edges.py --table")
    return found.group(1)


def write_table(folder, path=EDGES_TABLE, revision=None, layout=LAYOUT):
    records = {corner: run_record(folder, corner) for corner in CORNERS}
    lines = [f"# generated by python3 benches/code_edges.py --table {shown(folder)} from the runs of "
             f"{EDGES_REGENERATE}, commit {revision or commit()}",
             f"# layout {shown(layout)} sha256 {digest(layout)}"]
    for corner, record in records.items():
        lines += ["", f"[{corner}]"] + [f"{name} = {record[name]!r}" for name in EDGES_KEYS]
    Path(path).write_text("\n".join(lines) + "\n")
    try:
        read_edges(path)
    except DnlError as error:
        raise EdgesError(str(error)) from None


def signoff_apertures(folder, corner):
    """The two apertures of the bin that one corner's sign-off run measured, from its command.log."""
    log = nominal_folder(folder, corner) / COMMAND_LOG
    if not log.is_file():
        raise EdgesError(f"{log} is missing: {corner} has no run in {folder}")
    text = log.read_text(errors="replace")
    values = {}
    for polarity in PAIR:
        for name in (f"edge_{polarity}_ps", f"crossing_{polarity}_ps"):
            found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
            if len(found) != 1 or not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
                raise EdgesError(f"{log} prints {name} {len(found)} times or not as a number")
            values[name] = float(found[0])
    return {polarity: values[f"edge_{polarity}_ps"] - values[f"crossing_{polarity}_ps"] for polarity in PAIR}


def pending_reason(pending=PENDING, row=TABLE_ROW):
    """The reason of the table's row on signoff/pending, or None where it has no row."""
    pending = Path(pending)
    if not pending.is_file():
        raise EdgesError(f"{pending} is missing")
    reasons = [line.split(None, 1)[1:] for line in pending.read_text(errors="replace").splitlines()
               if line.split(None, 1)[:1] == [row]]
    if len(reasons) > 1:
        raise EdgesError(f"{pending} holds {row} {len(reasons)} times")
    return (reasons[0] or [""])[0].strip() if reasons else None


def check(folder, path=EDGES_TABLE, layout=LAYOUT, pending=PENDING):
    """The committed table against the layout it was made on, then against the two edges that the sign-off
    run measured at every corner. A drift past DRIFT_PS fails unless signoff/pending holds it as a tool row."""
    try:
        table = read_edges(path)
    except DnlError as error:
        raise EdgesError(str(error)) from None
    recorded, drawn = recorded_digest(path), digest(layout)
    if recorded != drawn:
        raise EdgesError(f"{path} was made on a layout of SHA-256 {recorded[:12]}, and {layout} reads "
                         f"{drawn[:12]}; make the table again with {EDGES_REGENERATE}, then "
                         "python3 benches/code_edges.py --table")
    worst, past = 0.0, []
    for corner in CORNERS:
        measured = signoff_apertures(folder, corner)
        for polarity, (tap, _) in PAIR.items():
            name = aperture_name(tap, polarity)
            drift = abs(measured[polarity] - table[corner][name])
            if drift > DRIFT_PS:
                past.append(f"{corner} {name} reads {table[corner][name]:.4f} ps and the run in {folder} "
                            f"{measured[polarity]:.4f} ps")
            worst = max(worst, drift)
    print(f"{Path(path).name} was made on {shown(layout)} as now drawn (SHA-256 {drawn[:12]})")
    reason = pending_reason(pending)
    if past:
        # every edge past the drift is named, since an extraction of the block can move several at once
        drifts = f"{path}: {'; '.join(past)}"
        if not (reason or "").startswith("tool:"):
            raise EdgesError(f"{drifts}; make the table again with {EDGES_REGENERATE}, then "
                             "python3 benches/code_edges.py --table")
        print(f"open on signoff/pending as {TABLE_ROW}, past {DRIFT_PS} ps: {drifts}")
    else:
        print(f"{Path(path).name} matches {folder} within {DRIFT_PS} ps (largest drift {worst:.3g} ps)")
        if reason is not None:
            print(f"{TABLE_ROW} stays on signoff/pending: another extraction of the same layout can move the "
                  "edges past the drift (doc/misses.rst)")


def main(arguments):
    parser = argparse.ArgumentParser(description="code edges of ring_tdc, STOP raised against the running ring")
    parser.add_argument("--table", nargs="?", const=FOLDER, type=Path, metavar="FOLDER",
                        help=f"write benches/code_edges.toml from the runs of {EDGES_REGENERATE} in FOLDER "
                             f"(default build/signoff/ring_tdc.sim.{BENCH})")
    parser.add_argument("--check", type=Path, metavar="FOLDER",
                        help=f"compare benches/code_edges.toml with the layout it was made on, and with the sign-off "
                             f"run in FOLDER to {DRIFT_PS} ps")
    args = parser.parse_args(arguments)
    if args.table:
        write_table(args.table)
    elif args.check:
        check(args.check)
    else:
        bench()


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        sys.exit(f"code_edges: {error}")
