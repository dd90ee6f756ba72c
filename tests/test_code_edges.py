import hashlib
import math
import os
import subprocess
import sys

import pytest

from conftest import ROOT, bench_script

edges = bench_script("code_edges")

VDD = 1.2
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LAYOUT_BYTES = b"a stand-in for the block's GDS"
APERTURE_KEYS = [f"aperture_ps_{tap}_{polarity}" for tap in range(1, 10) for polarity in ("rise", "fall")]


# synthetic logs

def block(marker, **values):
    lines = [f"ngspice 7 -> echo {marker}", marker] + [f"{name:<20}=  {value:.6e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def free(crossings=edges.PAIR_EDGES, times=None, gaps=None):
    """A free run whose crossings follow each other by 60 ps from 700 ps in the ring's directions."""
    values = {}
    for index, (tap, lap) in enumerate(crossings):
        values[f"t{tap}_lap{lap}"] = (times[index] if times else 700.0 + 60.0 * index) * 1e-12
        values[f"gap{tap}_lap{lap}"] = gaps[index] if gaps else (0.15 if edges.direction(tap, lap) == "rise" else -0.15)
    return block("@@ free", **values)


def settled(kind, edge, stop, after, q=None, decided=1000.0, lag=80.0):
    polarity = edges.direction(*edge)
    high = after == (polarity == "rise")
    q = (VDD if high else 0.0) if q is None else q
    return block(f"@@ {kind} {edge[0]} {edge[1]} {polarity} {stop:.4f}", pin=stop * 1e-12, lag=lag * 1e-12,
                 early=0.01, late=0.05, decided=decided * 1e-12, q=q)


def read(edge, stop):
    return block(f"@@ read {edge[0]} {edge[1]} {edges.direction(*edge)} {stop:.4f}", pin=stop * 1e-12, lag=80e-12,
                 early=-0.01, late=-0.02)


def pair_log(fall=600.0, rise=664.0, searched=None):
    """The sign-off run's log: the prior runs either side of each edge, and for a searched edge prior runs
    that both fall past the flip, then a read and the confirming runs either side of searched."""
    text = free()
    for polarity, edge in edges.PAIR.items():
        centre = fall if polarity == "fall" else rise
        if polarity == searched:
            text += settled("prior", edge, centre - 10.25, True) + settled("prior", edge, centre - 9.75, True)
            text += read(edge, centre + 0.1)
            text += settled("confirm", edge, centre - 0.25, False) + settled("confirm", edge, centre + 0.25, True)
        else:
            text += settled("prior", edge, centre - 0.25, False) + settled("prior", edge, centre + 0.25, True)
    return text


def edges_text(apertures=None, corners=CORNERS, lag=80.0):
    """A code-edge table of -98 ps at every edge but tap 1 falling at -100 and tap 2 rising at -96 ps, so that
    the mean of the eighteen is -98 ps."""
    apertures = {"aperture_ps_1_fall": -100.0, "aperture_ps_2_rise": -96.0} | (apertures or {})
    lines = ["# generated for a test"]
    for corner in corners:
        lines += ["", f"[{corner}]", f"lag_ps = {lag!r}"] + [f"{key} = {apertures.get(key, -98.0)!r}"
                                                             for key in APERTURE_KEYS]
    return "\n".join(lines) + "\n"


def tables(tmp_path, apertures=None):
    paths = {"samples": tmp_path / "unused.toml", "nominal": tmp_path / "unused.toml",
             "edges": tmp_path / "edges.toml", "lsb": tmp_path / "lsb.toml"}
    paths["edges"].write_text(edges_text(apertures))
    paths["lsb"].write_text("".join(f"[{corner}]\nlsb_ps = 60.0\n" for corner in CORNERS))
    return paths


# bins, from crossings at 700 ps (tap 1 falling) and 760 ps (tap 2 rising) and an LSB of 60 ps. The table
# puts the block's edges at 600 and 664 ps, and the DNL bench's at 698 and 762 ps, a bin of 1/15 LSB

def test_edges_held_at_the_table_read_the_dnl_benchs_bin(tmp_path):
    found = edges.figures(pair_log(), "tt", VDD, tables(tmp_path))
    assert found["edge_fall_ps"] == pytest.approx(600.0)
    assert found["edge_rise_ps"] == pytest.approx(664.0)
    assert found["crossing_fall_ps"] == pytest.approx(700.0)
    assert found["crossing_rise_ps"] == pytest.approx(760.0)
    assert found["lsb_ps"] == pytest.approx(60.0)
    assert found["aperture_gap_ps"] == pytest.approx(4.0)
    assert found["code_bin_lsb"] == pytest.approx(1 / 15)
    assert found["bench_bin_lsb"] == pytest.approx(1 / 15)
    assert found["bench_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["searches"] == 0
    assert found["runs"] == 5


@pytest.mark.parametrize("searched, rise, code_bin", [("rise", 670.0, 1 / 6), ("fall", 664.0, -1 / 30)])
def test_a_searched_edge_reads_where_its_confirming_runs_put_it(tmp_path, searched, rise, code_bin):
    fall = 606.0 if searched == "fall" else 600.0
    found = edges.figures(pair_log(fall=fall, rise=rise, searched=searched), "tt", VDD, tables(tmp_path))
    assert found["code_bin_lsb"] == pytest.approx(code_bin)
    assert found["bench_error_lsb"] == pytest.approx(abs(code_bin - 1 / 15))
    assert found["searches"] == 1
    assert found["runs"] == 8


@pytest.mark.parametrize("apertures, bench_bin", [
    ({}, 1 / 15),
    ({"aperture_ps_1_fall": -96.0, "aperture_ps_2_rise": -100.0}, -1 / 15),
])
def test_bench_bin_takes_the_tables_apertures_less_their_mean(tmp_path, apertures, bench_bin):
    found = edges.figures(pair_log(), "tt", VDD, tables(tmp_path, apertures))
    assert found["bench_bin_lsb"] == pytest.approx(bench_bin)
    assert found["bench_error_lsb"] == pytest.approx(abs(1 / 15 - bench_bin))


def test_a_searched_edge_with_bracketing_priors_fails(tmp_path):
    text = pair_log() + settled("confirm", (1, 2), 600.0, False) + settled("confirm", (1, 2), 600.5, True)
    with pytest.raises(edges.EdgesError, match="searched although its prior runs bracket the flip"):
        edges.figures(text, "tt", VDD, tables(tmp_path))


def test_prior_runs_that_miss_without_a_search_fail(tmp_path):
    text = free() + settled("prior", (1, 2), 599.75, False) + settled("prior", (1, 2), 600.25, True)
    text += settled("prior", (2, 2), 653.75, True) + settled("prior", (2, 2), 654.25, True)
    with pytest.raises(edges.EdgesError, match="tap 2 rising in lap 2 has 0 confirming runs"):
        edges.figures(text, "tt", VDD, tables(tmp_path))


def test_the_table_must_hold_the_corner(tmp_path):
    paths = tables(tmp_path)
    paths["edges"].write_text(edges_text(corners=CORNERS[1:]))
    with pytest.raises(edges.EdgesError, match="has no corner tt"):
        edges.figures(pair_log(), "tt", VDD, paths)


# log

def first_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"{name} "))


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "holds no run"),
    (lambda text: text.replace(first_line(text, "late"), "late                =  9.44x-04"), "is no number"),
    (lambda text: text.replace(first_line(text, "late"), ""), "printed late 0 times"),
    (lambda text: text.replace(first_line(text, "lag"), ""), "printed lag 0 times"),
    (lambda text: text.replace(first_line(text, "q"), ""), "printed q 0 times"),
    (lambda text: text.replace(first_line(text, "t2_lap2"), ""), "printed t2_lap2 0 times"),
    (lambda text: text.replace(first_line(text, "late"), "Error: measure  late  find(AT) : out of interval"),
     "ngspice says"),
    (lambda text: text.replace("\n@@ prior 1 2 fall", "\n@@ prior 1 2 sideways", 1), "unreadable marker"),
    (lambda text: text.replace("\n@@ prior 1 2 fall", "\n@@ prior 1 2 rise", 1), "unreadable marker"),
    (lambda text: text.replace("\n@@ prior 1 2 fall", "\n@@ prior 1 4 fall", 1), "unreadable marker"),
    (lambda text: text.replace("\n@@ free", "\n@@ free 1 2 fall 1.0"), "unreadable marker"),
    (lambda text: text + free(), "holds 2 free runs"),
    (lambda text: text + settled("prior", (1, 2), 601.0, True), "tap 1 falling in lap 2 has 3 prior runs"),
])
def test_a_garbled_log_fails(tmp_path, change, message):
    with pytest.raises(edges.EdgesError, match=message):
        edges.figures(change(pair_log()), "tt", VDD, tables(tmp_path))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(edges.BenchError, match="run.log is missing"):
        edges.read_log(tmp_path)


# directions of the free run

@pytest.mark.parametrize("times, gaps, message", [
    ((700.0, 760.0), (0.15, 0.15), "tap 1 crosses REF in lap 2 as a rise, not a fall"),
    ((700.0, 760.0), (-0.15, -0.15), "tap 2 crosses REF in lap 2 as a fall, not a rise"),
    ((700.0, 760.0), (-0.15, 0.004), "unclear"),
    ((700.0, 690.0), (-0.15, 0.15), "not the ring's"),
])
def test_free_run_must_cross_in_the_rings_order_and_directions(tmp_path, times, gaps, message):
    text = free(times=times, gaps=gaps) + pair_log()[len(free()):]
    with pytest.raises(edges.EdgesError, match=message):
        edges.figures(text, "tt", VDD, tables(tmp_path))


def test_every_tap_turns_once_a_lap():
    assert [edges.direction(tap, 2) for tap in (1, 2, 9)] == ["fall", "rise", "fall"]
    assert [edges.direction(tap, 3) for tap in (1, 2, 9)] == ["rise", "fall", "rise"]


# all eighteen edges

def all_log(apertures, drop=None, halved=()):
    """The table's run: every edge 0.25 ps either side of its crossing plus its aperture, and for an edge in
    halved three halving runs that put the flip 0.2 ps past the middle."""
    text = free(edges.ALL_EDGES)
    for index, edge in enumerate(edges.ALL_EDGES):
        if edge == drop:
            continue
        centre = 700.0 + 60.0 * index + apertures[edge]
        text += read(edge, centre + 0.1)
        text += settled("confirm", edge, centre - 0.25, False, lag=79.0 + index % 3)
        text += settled("confirm", edge, centre + 0.25, True, lag=79.0 + index % 3)
        if edge in halved:
            for stop, after in ((0.0, False), (0.125, False), (0.1875, True)):
                text += settled("confirm", edge, centre + stop, after, lag=79.0 + index % 3)
    return text


def test_all_edges_give_every_arbiters_aperture_for_both_polarities(tmp_path):
    apertures = {(tap, lap): -167.0 - tap / 10 - (lap - 2) / 100 for tap, lap in edges.ALL_EDGES}
    found = edges.all_figures(all_log(apertures), "tt", VDD, tables(tmp_path))
    # tap 1 falls in lap 2 and rises in lap 3, tap 2 the reverse
    assert found["aperture_ps_1_fall"] == pytest.approx(-167.1)
    assert found["aperture_ps_1_rise"] == pytest.approx(-167.11)
    assert found["aperture_ps_2_rise"] == pytest.approx(-167.2)
    assert found["aperture_ps_2_fall"] == pytest.approx(-167.21)
    assert found["aperture_ps_9_fall"] == pytest.approx(-167.9)
    assert found["aperture_ps_9_rise"] == pytest.approx(-167.91)
    assert sorted(key for key in found if key.startswith("aperture_ps_")) == sorted(APERTURE_KEYS)
    assert found["lag_ps"] == pytest.approx(80.0)
    assert found["code_bin_lsb"] == pytest.approx((60.0 - 0.1) / 60.0 - 1)
    assert found["runs"] == 1 + 18 * 3


def test_all_edges_take_the_halved_bracket(tmp_path):
    apertures = {edge: -167.0 for edge in edges.ALL_EDGES}
    found = edges.all_figures(all_log(apertures, halved=[(1, 2), (5, 3)]), "tt", VDD, tables(tmp_path))
    assert found["aperture_ps_1_fall"] == pytest.approx(-167.0 + 0.15625, abs=1e-3)
    assert found["aperture_ps_5_rise"] == pytest.approx(-167.0 + 0.15625, abs=1e-3)
    assert found["aperture_ps_2_rise"] == pytest.approx(-167.0)
    assert found["runs"] == 1 + 18 * 3 + 2 * 3


def test_all_edges_need_every_edge(tmp_path):
    apertures = {edge: -167.0 for edge in edges.ALL_EDGES}
    with pytest.raises(edges.EdgesError, match="tap 7 rising in lap 3 has 0 confirming runs"):
        edges.all_figures(all_log(apertures, drop=(7, 3)), "tt", VDD, tables(tmp_path))


def test_all_edges_need_the_free_runs_every_crossing(tmp_path):
    text = all_log({edge: -167.0 for edge in edges.ALL_EDGES})
    with pytest.raises(edges.EdgesError, match="printed t9_lap3 0 times"):
        edges.all_figures(text.replace(first_line(text, "t9_lap3"), ""), "tt", VDD, tables(tmp_path))


def test_the_free_run_stops_on_the_last_crossing_it_needs():
    commands = edges.free_commands(edges.ALL_EDGES, VDD)
    assert [command for command in commands if command.startswith("stop when xdut")] == [
        "stop when xdut.t9 gt xdut.ref", "stop when xdut.t9 lt xdut.ref", "stop when xdut.t9 gt xdut.ref"]
    commands = edges.free_commands(edges.PAIR_EDGES, VDD)
    assert [command for command in commands if command.startswith("stop when xdut")] == [
        "stop when xdut.t2 lt xdut.ref", "stop when xdut.t2 gt xdut.ref"]
    assert not any("t1_lap3" in command for command in commands)


# confirming runs

@pytest.mark.parametrize("decisions, message", [
    ([(599.75, True), (600.25, True)], "past it and at 600.2500 ps past it"),
    ([(599.75, False), (600.25, False)], "short of it and at 600.2500 ps short of it"),
    ([(599.75, False)], f"1 confirming runs, not 2 to {2 + edges.WALKS}"),
])
def test_confirming_runs_must_bracket_the_flip(decisions, message):
    runs = [edges.Decision(stop, after) for stop, after in decisions]
    with pytest.raises(edges.EdgesError, match=message):
        edges.judge_confirms(runs, "tap 1 falling in lap 2")


def test_confirming_runs_out_of_order_fail():
    runs = [edges.Decision(599.75, True), edges.Decision(600.25, False)]
    with pytest.raises(edges.BenchError, match="not monotonic"):
        edges.judge_confirms(runs, "tap 1 falling in lap 2")


def test_confirming_runs_in_either_order():
    runs = [edges.Decision(600.25, True), edges.Decision(599.75, False)]
    assert edges.judge_confirms(runs, "tap 2 rising in lap 2") == pytest.approx(600.0)


def test_a_walked_pair_takes_the_two_runs_round_the_flip():
    runs = [edges.Decision(stop, stop > 600.6) for stop in (599.75, 600.25, 600.75)]
    assert edges.judge_confirms(runs, "tap 2 rising in lap 2") == pytest.approx(600.5)


@pytest.mark.parametrize("polarity, q, after", [("fall", VDD, False), ("fall", 0.0, True),
                                                ("rise", VDD, True), ("rise", 0.0, False)])
def test_q_gives_the_side_of_the_flip(polarity, q, after):
    edge = edges.PAIR[polarity]
    found = edges.parse_log(settled("confirm", edge, 600.0, after, q=q))[0]
    assert edges.decision_of(found, VDD) == edges.Decision(600.0, after)


@pytest.mark.parametrize("q, decided, message", [(0.6, 1000.0, "has not settled"), (1.0, 1000.0, "has not settled"),
                                                 (VDD, 3600.0, "has not decided 3500 ps after STOP")])
def test_an_unsettled_decision_fails(q, decided, message):
    found = edges.parse_log(settled("confirm", (2, 2), 600.0, True, q=q, decided=decided))[0]
    with pytest.raises(edges.EdgesError, match=message):
        edges.decision_of(found, VDD)


# search on stand-in latches

def latch(flip, zero=None, slope=0.1, curve=0.0, early_off=0.8):
    """Reads that rise with STOP, saturating away from zero, with the late read's zero at zero and the
    settled decision flipping at flip. stops lists every run, decided the settled ones."""
    zero = flip if zero is None else zero
    stops, decided = [], []

    def measure(stop):
        stops.append(stop)
        x = stop - zero
        late = 1.2 * math.tanh(slope * x * (1 + curve * math.tanh(x)) / 1.2)
        early = 1.2 * math.tanh(0.03 * (x - early_off) / 1.2)
        return edges.Read(stop, early, late)

    def decide(stop):
        stops.append(stop)
        decided.append(stop)
        return edges.Decision(stop, stop > flip)

    decide.stops = decided
    return measure, decide, stops


# a late slope unlike the prior's puts the search's estimate, and with it the edge between the confirming
# runs, up to 0.25 ps from the flip; these three cases miss the 0.1 ps and are listed in doc/misses.rst
MISSES = {(-0.7, 0.17), (3.0, 0.17), (-12.0, 0.05)}


@pytest.mark.parametrize("slope, curve, within", [(0.1, 0.0, 0.01), (0.05, 0.3, 0.1), (0.17, -0.3, 0.1)])
@pytest.mark.parametrize("offset", [-0.7, 0.02, 3.0, -12.0])
def test_secant_finds_the_flip(request, slope, curve, within, offset):
    if (offset, slope) in MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason="doc/misses.rst, failing test cases"))
    measure, decide, stops = latch(637.3, slope=slope, curve=curve)
    found = edges.find_edge(measure, decide, 637.3 + offset, "tap 1 falling in lap 2")
    assert found == pytest.approx(637.3, abs=within)
    assert len(stops) <= 7


@pytest.mark.parametrize("offset", [-150.0, -60.0, 45.0, 120.0])
def test_a_wide_prior_is_bracketed_first(offset):
    measure, decide, stops = latch(705.7, curve=0.2)
    assert edges.find_edge(measure, decide, 705.7 + offset, "tap 2 rising in lap 2") == pytest.approx(705.7, abs=0.05)
    assert len(stops) <= edges.READS + 2


@pytest.mark.parametrize("zero", [0.2, -0.2])
def test_a_flip_just_inside_the_confirm_tolerance(zero):
    measure, decide, stops = latch(600.0, zero=600.0 + zero)
    assert edges.find_edge(measure, decide, 601.0, "tap 1 falling in lap 2") == pytest.approx(600.0 + zero, abs=0.05)
    assert len(stops) <= 5


@pytest.mark.parametrize("zero, walks", [(0.4, 1), (-0.4, 1), (0.9, 2), (-0.9, 2), (1.9, 4), (-1.9, 4)])
def test_a_confirming_pair_that_misses_the_flip_walks_on(zero, walks):
    measure, decide, _ = latch(600.0, zero=600.0 + zero)
    found = edges.find_edge(measure, decide, 601.0, "tap 1 falling in lap 2")
    assert abs(found - 600.0) <= edges.CONFIRM_PS
    assert len(decide.stops) == 2 + walks


@pytest.mark.parametrize("flip", [600.01, 600.2, 599.76, 600.24])
@pytest.mark.parametrize("zero", [0.0, 0.9, -0.9])
def test_the_tables_run_halves_the_bracket(flip, zero):
    measure, decide, _ = latch(flip, zero=flip + zero)
    found = edges.find_edge(measure, decide, 601.0, "tap 1 falling in lap 2", halvings=edges.HALVINGS)
    assert abs(found - flip) <= 2 * edges.CONFIRM_PS / 2 ** (edges.HALVINGS + 1)
    walks = round(abs(zero) / (2 * edges.CONFIRM_PS))
    assert len(decide.stops) == 2 + walks + edges.HALVINGS


def test_the_halvings_take_the_runs_either_side_of_the_flip():
    # the flip 0.2 ps past the confirming runs' first run: 600.0 and 600.5, then their middle 600.25, then
    # 600.125 and 600.1875, and the edge lies between the last and 600.25
    measure, decide, _ = latch(600.2, zero=600.25)
    found = edges.find_edge(measure, decide, 601.0, "tap 1 falling in lap 2", halvings=3)
    assert decide.stops == pytest.approx([600.0, 600.5, 600.25, 600.125, 600.1875], abs=1e-3)
    assert found == pytest.approx(600.21875, abs=1e-3)


def test_the_signoff_run_does_not_halve():
    measure, decide, _ = latch(600.2, zero=600.25)
    edges.find_edge(measure, decide, 601.0, "tap 1 falling in lap 2")
    assert decide.stops == pytest.approx([600.0, 600.5], abs=1e-3)


@pytest.mark.parametrize("halvings", [0, 3])
def test_more_confirming_runs_than_the_walks_and_halvings_fail(halvings):
    most = 2 + edges.WALKS + halvings
    runs = [edges.Decision(599.0 + index / 10, index >= 2) for index in range(most + 1)]
    with pytest.raises(edges.EdgesError, match=f"{most + 1} confirming runs, not 2 to {most}"):
        edges.judge_confirms(runs, "tap 1 falling in lap 2", halvings)
    assert edges.judge_confirms(runs[:most], "tap 1 falling in lap 2", halvings) == pytest.approx(599.15)


@pytest.mark.parametrize("zero", [2.3, -2.3])
def test_a_flip_past_the_walks_fails(zero):
    measure, decide, _ = latch(600.0, zero=600.0 + zero)
    with pytest.raises(edges.EdgesError, match="do not bracket the flip"):
        edges.find_edge(measure, decide, 601.0, "tap 1 falling in lap 2")


def test_a_flip_beyond_the_search_span_fails():
    measure, decide, _ = latch(600.0)
    with pytest.raises(edges.EdgesError, match="finds no flip within 200 ps of 1000.000 ps"):
        edges.find_edge(measure, decide, 1000.0, "tap 2 rising in lap 2")


def test_reads_that_never_cross_run_out():
    def measure(stop):
        return edges.Read(stop, 0.1, 0.2)
    with pytest.raises(edges.EdgesError, match=f"does not converge in {edges.READS} reads"):
        edges.search(measure, 600.0, "tap 1 falling in lap 2")


def test_reads_out_of_order_fail():
    reads = [edges.Read(600.0, 0.1, 0.5), edges.Read(601.0, -0.1, -0.5)]
    with pytest.raises(edges.BenchError, match="not monotonic"):
        edges.next_stop(reads, 600.0)


def test_one_late_read_near_zero_is_enough():
    flip = edges.converged([edges.Read(600.0, -0.02, 0.02)])
    assert flip == pytest.approx(600.0 - 0.02 / edges.PRIOR_SLOPES[1])
    assert edges.converged([edges.Read(600.0, -0.02, 0.04)]) is None


# the sign-off run's path

@pytest.mark.parametrize("flip", [599.8, 600.2])
def test_the_tables_edge_is_taken_where_its_settled_runs_bracket_it(flip):
    _, decide, stops = latch(flip)
    assert edges.held_edge(600.0, decide, lambda: pytest.fail("searched")) == 600.0
    assert stops == [599.75, 600.25]


@pytest.mark.parametrize("flip", [599.7, 600.3, 580.0])
def test_a_table_edge_off_the_flip_falls_back_to_the_search(flip):
    measure, decide, stops = latch(flip)
    found = edges.held_edge(600.0, decide, lambda: edges.find_edge(measure, decide, 600.0, "tap 1 falling in lap 2"))
    assert found == pytest.approx(flip, abs=0.05)
    assert stops[:2] == [599.75, 600.25]
    assert len(stops) > 4


class Session:
    """ngspice for the drive loops: crossings 60 ps apart from 700 ps, every flip at the crossing less
    167.5 ps plus a tenth of a ps for each tap, and a buffer lag of 80 ps."""

    def __init__(self, q=()):
        self.runs, self.q, self.settles = [], list(q), 0

    def ask(self, commands):
        if commands == ["destroy all"]:
            return ""
        marker = commands[0].removeprefix("echo ")
        self.runs.append(marker)
        if marker == "@@ free":
            return free(edges.ALL_EDGES)
        kind, tap, lap, polarity, _ = marker.split()[1:]
        edge = (int(tap), int(lap))
        if kind == "settle":
            self.settles += 1
            return block(marker, q=self.q.pop(0))
        middle = float(next(command for command in commands if command.startswith("let lag")).split()[-1][:-4])
        stop = middle + 80.0
        flip = 532.5 + 60.0 * edges.ALL_EDGES.index(edge) + edge[0] / 10
        late = math.tanh(0.3 * (stop - flip)) * edges.orientation(polarity)
        text = block(marker, pin=stop * 1e-12, lag=80e-12, early=late / 10, late=late)
        if kind != "read":
            high = (stop > flip) == (polarity == "rise")
            text += f"decided = 1e-9\nq = {(VDD if high else 0.0) if not self.q else self.q.pop(0)}\n"
        return text


def test_the_table_run_searches_every_edge(monkeypatch):
    # the stand-in's flips lie 167.5 ps before the crossings, so the priors are set to that
    monkeypatch.setitem(edges.PRIORS_PS, "tt", (80.0, -167.5, -167.5))
    session = Session()
    edges.all_run(edges.Runs(session, "tt", VDD, 79.0), "tt")
    assert session.runs[0] == "@@ free"
    assert sum(run.startswith("@@ confirm") for run in session.runs) == 18 * (2 + edges.HALVINGS)
    assert not any(run.startswith("@@ prior") for run in session.runs)


def test_the_signoff_run_holds_two_edges_in_four_settled_runs():
    session = Session()
    entry = {key: -167.5 for key in APERTURE_KEYS} | {"aperture_ps_2_rise": -167.3, "lag_ps": 80.0}
    edges.pair_run(edges.Runs(session, "tt", VDD, entry["lag_ps"]), entry)
    assert session.runs == ["@@ free", "@@ prior 1 2 fall 532.2500", "@@ prior 1 2 fall 532.7500",
                            "@@ prior 2 2 rise 592.4500", "@@ prior 2 2 rise 592.9500"]


def test_the_signoff_run_searches_an_edge_off_the_table():
    session = Session()
    entry = {key: -167.5 for key in APERTURE_KEYS} | {"aperture_ps_2_rise": -168.3, "lag_ps": 80.0}
    edges.pair_run(edges.Runs(session, "tt", VDD, entry["lag_ps"]), entry)
    assert session.runs[3:5] == ["@@ prior 2 2 rise 591.4500", "@@ prior 2 2 rise 591.9500"]
    assert session.runs[5].startswith("@@ read 2 2 rise")
    assert [run.split()[1] for run in session.runs[-2:]] == ["confirm", "confirm"]


@pytest.mark.parametrize("q, settles", [((1.05, 1.1), 1), ((0.09,), 0), ((0.2, 0.6, 0.9, 0.02), 3)])
def test_a_settled_run_goes_on_until_q_reaches_a_rail(q, settles):
    session = Session(q)
    decide = edges.Runs(session, "tt", VDD, 80.0).decide((1, 2), "prior")
    assert decide(600.0).after == (q[-1] < VDD / 2)
    assert session.settles == settles


def test_a_q_that_never_settles_fails():
    session = Session((0.2, 0.6, 0.9, 1.0))
    decide = edges.Runs(session, "tt", VDD, 80.0).decide((1, 2), "prior")
    with pytest.raises(edges.EdgesError, match="Q reads 1.000 V 1200 ps after the latch of tap 1 falling"):
        decide(600.0)


def test_a_settling_step_gives_its_run_the_new_q(tmp_path):
    text = pair_log().replace(first_line(pair_log(), "q"), "q                   =  6.000000e-01", 1)
    step = block("@@ settle 1 2 fall 599.7500", q=VDD)
    opened = text.index("ngspice 7 -> echo @@ prior 1 2 fall 600.2500")
    found = edges.figures(text[:opened] + step + text[opened:], "tt", VDD, tables(tmp_path))
    assert found["edge_fall_ps"] == pytest.approx(600.0)
    assert found["runs"] == 5
    with pytest.raises(edges.EdgesError, match="follows no settled run of that edge and STOP"):
        edges.figures(text[:opened] + step.replace("599.7500", "599.7600") + text[opened:], "tt", VDD,
                      tables(tmp_path))


# deck and commands

PORTS = ["vdd", "vss", "start", "stop", "lap"] + [f"q{stage}" for stage in range(1, 10)]


def test_deck_drives_the_block_through_kit_buffers():
    ports = PORTS[::-1]
    text = edges.deck("header.spice", "cells.spice", ports, VDD, "cells.lib")
    assert f"XDUT {' '.join(ports)} ring_tdc" in text
    assert "XSTOP stop stop_in stop_vdd vss sg13g2_buf_4" in text
    assert "XSTART start start_in start_vdd vss sg13g2_buf_2" in text
    assert "XLOAD9 q9_b q9 vdd vss sg13g2_inv_1" in text and "CQ9 q9 vss 2f" in text
    assert "+ v(q3)=0 v(xdut.xa3_xcore_qb)=1.2" in text
    assert text.index(".nodeset") < text.index(".end")


def test_deck_refuses_other_ports():
    with pytest.raises(edges.EdgesError, match="but the bench drives"):
        edges.deck("h", "n", PORTS[:-1], VDD, "c")


def test_confirming_run_reads_q_once_a_latch_node_has_fallen():
    commands = edges.confirm_commands("prior", (2, 2), 705.5, 80.0, edges.WINDOWS_PS["tt"], VDD)
    assert commands[0] == "echo @@ prior 2 2 rise 705.5000"
    assert "stop when xdut.t2 lt 0.12" in commands and "stop when xdut.xa2_xcore_refh lt 0.12" in commands
    assert commands.index("stop when xdut.t2 lt 0.12") < commands.index("print q")
    assert "alter @vstopin[pwl] = [ 0 0 575.5000p 0 675.5000p 1.2 ]" in commands
    assert "let lag = pin - 625.5000e-12" in commands


# table

def run_folder(tmp_path, apertures=None, skip=None, mismatch=None, logs=None):
    """A signoff folder of the bench's runs: an edges file of every corner from the table's run, or for
    logs a command.log of the sign-off run, {corner: (edge_fall_ps, edge_rise_ps)} with crossings at 700 and
    760 ps."""
    for corner in CORNERS:
        if corner == skip:
            continue
        run = tmp_path / "spec" / "edges" / corner
        run.mkdir(parents=True)
        section = "mos_tt_mismatch" if corner == mismatch else "mos_tt"
        (run / "header.spice").write_text(f".lib cornerMOSlv.lib {section}\n")
        if logs:
            fall, rise = logs[corner]
            (run / "command.log").write_text(f"edge_fall_ps = {fall:.6g}\nedge_rise_ps = {rise:.6g}\n"
                                             "crossing_fall_ps = 700\ncrossing_rise_ps = 760\nruns = 5\n")
            continue
        values = {key: -167.0 - index / 100 for index, key in enumerate(APERTURE_KEYS)} | (apertures or {})
        lines = [f"[{corner}]", "lag_ps = 79.88"] + [f"{key} = {value!r}" for key, value in values.items()]
        (run / "edges.toml").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_table_from_the_runs_of_all_edges(tmp_path):
    path = tmp_path / "code_edges.toml"
    edges.write_table(run_folder(tmp_path / "signoff"), path, revision="abc", layout=layout(tmp_path))
    first = path.read_text().splitlines()[0]
    assert first.startswith("# generated by python3 benches/code_edges.py --table ")
    assert "CODE_EDGES=all signoff sim signoff/ring_tdc.toml edges --samples 0" in first and "commit abc" in first
    assert edges.recorded_digest(path) == hashlib.sha256(LAYOUT_BYTES).hexdigest()
    table = edges.read_edges(path)
    assert sorted(table) == sorted(CORNERS)
    assert table["ss_hot"]["aperture_ps_1_fall"] == pytest.approx(-167.01)
    assert table["ff_cold"]["lag_ps"] == pytest.approx(79.88)


@pytest.mark.parametrize("folder, message", [
    (lambda path: run_folder(path, skip="ss_cold"), "ss_cold has no run"),
    (lambda path: run_folder(path, mismatch="ff_hot"), "no nominal run"),
    (lambda path: run_folder(path, apertures={"aperture_ps_4_rise": float("nan")}), "aperture_ps_4_rise reads nan"),
    (lambda path: run_folder(path, logs={corner: (600.0, 664.0) for corner in CORNERS}),
     "made without CODE_EDGES=all, or signoff did not pass CODE_EDGES"),
])
def test_table_refuses_a_bad_run(tmp_path, folder, message):
    with pytest.raises(edges.EdgesError, match=message):
        edges.write_table(folder(tmp_path / "signoff"), tmp_path / "code_edges.toml", revision="abc",
                          layout=layout(tmp_path))
    assert not (tmp_path / "code_edges.toml").exists()


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("aperture_ps_3_fall = -167.05", "aperture_ps_3_fall = -167.0.5"), "does not parse"),
    (lambda text: text.replace("aperture_ps_3_fall = -167.05\n", ""), "lacks aperture_ps_3_fall"),
    (lambda text: text.replace("[ss_hot]", "[ss_warm]"), "holds ss_warm, not corner ss_hot"),
])
def test_table_refuses_a_garbled_edges_file(tmp_path, change, message):
    folder = run_folder(tmp_path / "signoff")
    path = folder / "spec" / "edges" / "ss_hot" / "edges.toml"
    path.write_text(change(path.read_text()))
    with pytest.raises(edges.EdgesError, match=message):
        edges.write_table(folder, tmp_path / "code_edges.toml", revision="abc", layout=layout(tmp_path))


def layout(tmp_path, content=LAYOUT_BYTES):
    """A stand-in for the block's GDS."""
    path = tmp_path / "ring_tdc.gds"
    path.write_bytes(content)
    return path


def table_text(corners=CORNERS, content=LAYOUT_BYTES):
    """edges_text with the layout line that the table's generator writes."""
    lines = edges_text(corners=corners).splitlines(keepends=True)
    line = f"# layout build/gds/ring_tdc.gds sha256 {hashlib.sha256(content).hexdigest()}\n"
    return lines[0] + line + "".join(lines[1:])


TOOL_ROW = "epitile:check:code_table                 tool: the extraction moves the edges\n"
OTHER_ROW = "ring_tdc:spec:jitter                     the jitter bench is not built yet\n"


def check(tmp_path, folder, path=None, pending=OTHER_ROW):
    """edges.check with a test layout and a pending list of the given text."""
    if path is None:
        path = tmp_path / "code_edges.toml"
        path.write_text(table_text())
    (tmp_path / "pending").write_text(pending)
    edges.check(folder, path, layout=tmp_path / "ring_tdc.gds", pending=tmp_path / "pending")


def check_folder(tmp_path, drift, falling=()):
    """A sign-off folder whose rising edge at ss_cold lies drift ps from the table of edges_text, as does the
    falling edge at the corners in falling. It writes the test layout beside it."""
    layout(tmp_path)
    logs = {corner: (600.0 + (drift if corner in falling else 0.0), 664.0 + (drift if corner == "ss_cold" else 0.0))
            for corner in CORNERS}
    return run_folder(tmp_path / f"signoff_{drift}_{len(falling)}", logs=logs)


def test_check_holds_the_table_to_the_signoff_run(tmp_path, capsys):
    check(tmp_path, check_folder(tmp_path, 0.0))
    check(tmp_path, check_folder(tmp_path, edges.DRIFT_PS * 0.96))
    assert "matches" in capsys.readouterr().out
    with pytest.raises(edges.EdgesError, match="ss_cold aperture_ps_2_rise reads -96.0000 ps"):
        check(tmp_path, check_folder(tmp_path, edges.DRIFT_PS * 1.04))
    with pytest.raises(edges.EdgesError, match="ss_cold aperture_ps_2_rise"):
        check(tmp_path, check_folder(tmp_path, -edges.DRIFT_PS * 1.04))


def test_check_names_every_edge_past_the_drift(tmp_path):
    with pytest.raises(edges.EdgesError) as error:
        check(tmp_path, check_folder(tmp_path, edges.DRIFT_PS * 1.04, falling=("tt", "ff_hot")))
    message = str(error.value)
    assert all(f"{corner} {name} reads" in message for corner, name in
               [("tt", "aperture_ps_1_fall"), ("ss_cold", "aperture_ps_2_rise"), ("ff_hot", "aperture_ps_1_fall")])
    assert message.count(" reads ") == 3


def test_a_tool_row_on_pending_holds_the_drift_open(tmp_path, capsys):
    folder = check_folder(tmp_path, edges.DRIFT_PS * 1.04, falling=("tt",))
    check(tmp_path, folder, pending=OTHER_ROW + TOOL_ROW)
    out = capsys.readouterr().out
    assert "open on signoff/pending as epitile:check:code_table" in out
    assert "tt aperture_ps_1_fall reads" in out and "ss_cold aperture_ps_2_rise reads" in out
    check(tmp_path, check_folder(tmp_path, 0.0), pending=TOOL_ROW)
    assert "stays on signoff/pending" in capsys.readouterr().out


@pytest.mark.parametrize("pending, message", [
    (OTHER_ROW, "make the table again"),
    (TOOL_ROW.replace("tool: ", ""), "make the table again"),
    ("epitile:check:code_table\n", "make the table again"),
    (TOOL_ROW + TOOL_ROW, "holds epitile:check:code_table 2 times"),
])
def test_a_drift_without_one_tool_row_fails(tmp_path, pending, message):
    with pytest.raises(edges.EdgesError, match=message):
        check(tmp_path, check_folder(tmp_path, edges.DRIFT_PS * 1.04), pending=pending)


def test_a_missing_pending_list_fails(tmp_path):
    folder = check_folder(tmp_path, 0.0)
    path = tmp_path / "code_edges.toml"
    path.write_text(table_text())
    with pytest.raises(edges.EdgesError, match="/pending is missing"):
        edges.check(folder, path, layout=tmp_path / "ring_tdc.gds", pending=tmp_path / "pending")


@pytest.mark.parametrize("change, message", [
    (lambda tmp_path, folder, path: (folder / "spec" / "edges" / "ff_hot" / "command.log").unlink(),
     "command.log is missing"),
    (lambda tmp_path, folder, path: (folder / "spec" / "edges" / "tt" / "command.log").write_text(
        "edge_fall_ps = 600\n"), "prints crossing_fall_ps 0 times"),
    (lambda tmp_path, folder, path: (folder / "spec" / "edges" / "tt" / "command.log").write_text(
        "edge_fall_ps = 6x0\nedge_rise_ps = 664\ncrossing_fall_ps = 700\ncrossing_rise_ps = 760\n"),
     "prints edge_fall_ps 1 times or not as a number"),
    (lambda tmp_path, folder, path: path.write_text(table_text(corners=CORNERS[:-1])), "has no corner ff_hot"),
    (lambda tmp_path, folder, path: path.write_text(table_text().replace("lag_ps = 80.0", "lag_ps = \"80\"", 1)),
     "tt.lag_ps reads '80'"),
    (lambda tmp_path, folder, path: path.unlink(), "is missing: make it with CODE_EDGES=all"),
    (lambda tmp_path, folder, path: layout(tmp_path, LAYOUT_BYTES + b"x"), "was made on a layout of SHA-256"),
    (lambda tmp_path, folder, path: (tmp_path / "ring_tdc.gds").unlink(), "ring_tdc.gds is missing"),
    (lambda tmp_path, folder, path: path.write_text(edges_text()), "names no layout on its second line"),
    (lambda tmp_path, folder, path: path.write_text(table_text().replace("sha256 ", "sha256 0", 1)),
     "names no layout"),
    (lambda tmp_path, folder, path: path.write_text(
        table_text().replace("# layout build/gds/ring_tdc.gds ", "# ", 1)), "names no layout"),
])
def test_check_fails_on_a_missing_or_garbled_run_table_or_layout(tmp_path, change, message):
    folder, path = check_folder(tmp_path, 0.0), tmp_path / "code_edges.toml"
    path.write_text(table_text())
    change(tmp_path, folder, path)
    with pytest.raises(edges.EdgesError, match=message):
        check(tmp_path, folder, path)


def test_check_fails_on_a_missing_folder(tmp_path):
    layout(tmp_path)
    with pytest.raises(edges.EdgesError, match="tt has no run"):
        check(tmp_path, tmp_path / "nothing")


def test_committed_table_is_complete():
    table = edges.read_edges()
    assert sorted(table) == sorted(CORNERS)
    assert (ROOT / "benches" / "code_edges.toml").read_text().startswith(
        "# generated by python3 benches/code_edges.py --table build/signoff/ring_tdc.sim.edges ")
    assert len(edges.recorded_digest()) == 64


# entry point

def bench_run(tmp_path, **environment):
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_") and name != "CODE_EDGES"} | environment
    return subprocess.run([sys.executable, "benches/code_edges.py"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


def test_bench_needs_signoff(tmp_path):
    done = bench_run(tmp_path)
    assert done.returncode != 0
    assert "not set: signoff runs this bench" in done.stderr


def test_bench_refuses_a_mismatch_sample(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt_mismatch\n")
    done = bench_run(tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST="cells.spice",
                     SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_SEED="3")
    assert done.returncode != 0
    assert "compares the nominal point only" in done.stderr


@pytest.mark.parametrize("value", ["yes", "ALL", "1"])
def test_bench_refuses_an_unknown_mode(tmp_path, value):
    done = bench_run(tmp_path, CODE_EDGES=value)
    assert done.returncode != 0
    assert f"CODE_EDGES is {value!r}: set it to all" in done.stderr
