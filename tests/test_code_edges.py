import math
import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, bench_script

edges = bench_script("code_edges")

VDD = 1.2
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
REAL = (CASES / "code_edges_tt.txt").read_text()


# synthetic logs

def block(marker, **values):
    lines = [f"ngspice 7 -> echo {marker}", marker] + [f"{name:<20}=  {value:.6e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def free(times=(700.0, 760.0, 1240.0), gaps=(-0.15, 0.15, 0.15)):
    values = {}
    for (tap, lap), time, gap in zip(edges.CROSSINGS, times, gaps):
        values[f"t{tap}_lap{lap}"] = time * 1e-12
        values[f"gap{tap}_lap{lap}"] = gap
    return block("@@ free", **values)


def confirm(polarity, stop, after, q=None, decided=1000.0):
    high = after == (polarity == "rise")
    q = (VDD if high else 0.0) if q is None else q
    return block(f"@@ confirm {polarity} {stop:.4f}", pin=stop * 1e-12, early=0.01, late=0.05,
                 decided=decided * 1e-12, q=q)


def synthetic(fall=600.0, rise=670.0, **changes):
    """A log whose falling edge lies at fall and rising edge at rise, each between two confirming runs."""
    return (free(**changes) + block("@@ read fall 600.1000", pin=600.1e-12, early=-0.01, late=-0.02)
            + confirm("fall", fall - 0.25, False) + confirm("fall", fall + 0.25, True)
            + confirm("rise", rise - 0.25, False) + confirm("rise", rise + 0.25, True))


def tables(tmp_path, skew=(0.5, -0.5)):
    """Tables of the DNL bench: the nominal apertures put a rising tap's edge 2 ps later and a falling tap's
    2 ps earlier, and skew gives taps 1 and 2 their clocks' delays."""
    lines = []
    for corner in CORNERS:
        values = {stage: 0.0 for stage in range(1, 10)} | {1: skew[0], 2: skew[1]}
        lines += [f"[{corner}]"] + [f"skew_ps_{stage} = {value!r}" for stage, value in values.items()]
        lines.append(f"skew_max_ps = {max(abs(value) for value in values.values())!r}")
    path = tmp_path / "skew.toml"
    path.write_text("\n".join(lines) + "\n")
    return {"samples": tmp_path / "unused.toml", "nominal": CASES / "code_edges_nominal.toml", "skew": path}


# bins and apertures, from crossings at 700 ps (falling) and 760 ps (rising) and a lap of 540 ps, an LSB of 60 ps.
# The DNL bench's edges lie at 697.5 and 762.5 ps

@pytest.mark.parametrize("rise, code_bin, gap", [(670.0, 1 / 6, 10.0), (650.0, -1 / 6, -10.0)])
def test_code_bin_and_aperture_gap(tmp_path, rise, code_bin, gap):
    found = edges.figures(synthetic(rise=rise), "tt", VDD, tables(tmp_path))
    assert found["edge_fall_ps"] == pytest.approx(600.0)
    assert found["edge_rise_ps"] == pytest.approx(rise)
    assert found["crossing_fall_ps"] == pytest.approx(700.0)
    assert found["crossing_rise_ps"] == pytest.approx(760.0)
    assert found["lsb_ps"] == pytest.approx(60.0)
    assert found["aperture_gap_ps"] == pytest.approx(gap)
    assert found["code_bin_lsb"] == pytest.approx(code_bin)
    assert found["code_dnl_lsb"] == pytest.approx(abs(code_bin))
    assert found["bench_bin_lsb"] == pytest.approx(1 / 12)
    assert found["bench_error_lsb"] == pytest.approx(abs(code_bin - 1 / 12))
    assert found["runs"] == 6


@pytest.mark.parametrize("skew, bench_bin", [((0.5, -0.5), 1 / 12), ((-0.5, 0.5), 1 / 20)])
def test_bench_bin_takes_apertures_and_skew(tmp_path, skew, bench_bin):
    found = edges.figures(synthetic(), "tt", VDD, tables(tmp_path, skew))
    assert found["bench_bin_lsb"] == pytest.approx(bench_bin)
    assert found["bench_error_lsb"] == pytest.approx(1 / 6 - bench_bin)


def test_real_log_reads(tmp_path):
    found = edges.figures(REAL, "tt", VDD, tables(tmp_path))
    assert found["edge_fall_ps"] == pytest.approx((637.7622 + 638.2623) / 2, abs=1e-4)
    assert found["edge_rise_ps"] == pytest.approx((705.4411 + 705.9415) / 2, abs=1e-4)
    assert found["lsb_ps"] == pytest.approx((1253.010 - 740.7038) / 9, abs=1e-3)
    assert found["runs"] == 7


# log

def first_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"{name} "))


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "holds no run"),
    (lambda text: text.replace(first_line(text, "late"), "late                =  9.44x-04"), "is no number"),
    (lambda text: text.replace(first_line(text, "late"), ""), "printed late 0 times"),
    (lambda text: text.replace(first_line(text, "q"), ""), "printed q 0 times"),
    (lambda text: text.replace(first_line(text, "t1_lap3"), ""), "printed t1_lap3 0 times"),
    (lambda text: text.replace(first_line(text, "late"), "Error: measure  late  find(AT) : out of interval"),
     "ngspice says"),
    (lambda text: text.replace("\n@@ read fall", "\n@@ read sideways", 1), "unreadable marker"),
    (lambda text: text.replace("\n@@ free", "\n@@ free rise 1.0"), "unreadable marker"),
    (lambda text: text + free(), "holds 2 free runs"),
])
def test_a_garbled_log_fails(tmp_path, change, message):
    with pytest.raises(edges.EdgesError, match=message):
        edges.figures(change(REAL), "tt", VDD, tables(tmp_path))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(edges.BenchError, match="run.log is missing"):
        edges.read_log(tmp_path)


# directions of the free run

@pytest.mark.parametrize("times, gaps, message", [
    ((700.0, 760.0, 1240.0), (0.15, 0.15, 0.15), "tap 1 crosses REF in lap 2 as a rise, not a fall"),
    ((700.0, 760.0, 1240.0), (-0.15, -0.15, 0.15), "tap 2 crosses REF in lap 2 as a fall, not a rise"),
    ((700.0, 760.0, 1240.0), (-0.15, 0.004, 0.15), "unclear"),
    ((700.0, 690.0, 1240.0), (-0.15, 0.15, 0.15), "not the ring's"),
])
def test_free_run_must_cross_in_the_rings_order_and_directions(tmp_path, times, gaps, message):
    with pytest.raises(edges.EdgesError, match=message):
        edges.figures(synthetic(times=times, gaps=gaps), "tt", VDD, tables(tmp_path))


# confirming runs

@pytest.mark.parametrize("decisions, message", [
    ([(599.75, True), (600.25, True)], "past it and at 600.2500 ps past it"),
    ([(599.75, False), (600.25, False)], "short of it and at 600.2500 ps short of it"),
    ([(599.75, True), (600.25, False)], "past it and at 600.2500 ps short of it"),
    ([(599.75, False)], "1 confirming runs"),
])
def test_confirming_runs_must_bracket_the_flip(decisions, message):
    runs = [edges.Decision(stop, after) for stop, after in decisions]
    with pytest.raises(edges.EdgesError, match=message):
        edges.judge_confirms(runs, "fall")


def test_confirming_runs_in_either_order():
    runs = [edges.Decision(600.25, True), edges.Decision(599.75, False)]
    assert edges.judge_confirms(runs, "rise") == pytest.approx(600.0)


@pytest.mark.parametrize("polarity, q, after", [("fall", VDD, False), ("fall", 0.0, True),
                                                ("rise", VDD, True), ("rise", 0.0, False)])
def test_q_gives_the_side_of_the_flip(tmp_path, polarity, q, after):
    found = edges.parse_log(confirm(polarity, 600.0, after, q=q))[0]
    assert edges.decision_of(found, VDD) == edges.Decision(600.0, after)


@pytest.mark.parametrize("q, decided, message", [(0.6, 1000.0, "has not settled"), (1.0, 1000.0, "has not settled"),
                                                 (VDD, 2600.0, "has not decided 2500 ps after STOP")])
def test_an_unsettled_decision_fails(q, decided, message):
    found = edges.parse_log(confirm("rise", 600.0, True, q=q, decided=decided))[0]
    with pytest.raises(edges.EdgesError, match=message):
        edges.decision_of(found, VDD)


# search on stand-in latches

def latch(flip, zero=None, slope=0.35, curve=0.0, early_off=0.8):
    """Reads that rise with STOP, saturating away from zero, with the late read's zero at zero and the
    settled decision flipping at flip."""
    zero = flip if zero is None else zero
    stops = []

    def measure(stop):
        stops.append(stop)
        x = stop - zero
        late = 1.2 * math.tanh(slope * x * (1 + curve * math.tanh(x)) / 1.2)
        early = 1.2 * math.tanh(0.03 * (x - early_off) / 1.2)
        return edges.Read(stop, early, late)

    def decide(stop):
        stops.append(stop)
        return edges.Decision(stop, stop > flip)

    return measure, decide, stops


@pytest.mark.parametrize("slope, curve, within", [(0.35, 0.0, 0.01), (0.2, 0.3, 0.1), (0.65, -0.3, 0.1)])
@pytest.mark.parametrize("offset", [-0.7, 0.02, 3.0, -12.0])
def test_secant_finds_the_flip(slope, curve, within, offset):
    measure, decide, stops = latch(637.3, slope=slope, curve=curve)
    found = edges.find_edge(measure, decide, 637.3 + offset, "fall")
    assert found == pytest.approx(637.3, abs=within)
    assert len(stops) <= 7


@pytest.mark.parametrize("offset", [-150.0, -60.0, 45.0, 120.0])
def test_a_wide_prior_is_bracketed_first(offset):
    measure, decide, stops = latch(705.7, curve=0.2)
    assert edges.find_edge(measure, decide, 705.7 + offset, "rise") == pytest.approx(705.7, abs=0.05)
    assert len(stops) <= edges.READS + 2


@pytest.mark.parametrize("zero", [0.2, -0.2])
def test_a_flip_just_inside_the_confirm_tolerance(zero):
    measure, decide, _ = latch(600.0, zero=600.0 + zero)
    assert edges.find_edge(measure, decide, 601.0, "fall") == pytest.approx(600.0 + zero, abs=0.05)


@pytest.mark.parametrize("zero", [0.3, -0.3])
def test_a_flip_just_past_the_confirm_tolerance_fails(zero):
    measure, decide, _ = latch(600.0, zero=600.0 + zero)
    with pytest.raises(edges.EdgesError, match="do not bracket the flip"):
        edges.find_edge(measure, decide, 601.0, "fall")


def test_a_flip_beyond_the_search_span_fails():
    measure, decide, _ = latch(600.0)
    with pytest.raises(edges.EdgesError, match="finds no flip within 200 ps of 1000.000 ps"):
        edges.find_edge(measure, decide, 1000.0, "rise")


def test_reads_that_never_cross_run_out():
    def measure(stop):
        return edges.Read(stop, 0.1, 0.2)
    with pytest.raises(edges.EdgesError, match=f"does not converge in {edges.READS} reads"):
        edges.search(measure, 600.0, "fall")


def test_reads_out_of_order_fail():
    reads = [edges.Read(600.0, 0.1, 0.5), edges.Read(601.0, -0.1, -0.5)]
    with pytest.raises(edges.BenchError, match="not monotonic"):
        edges.next_stop(reads, 600.0)


def test_one_late_read_near_zero_is_enough():
    flip = edges.converged([edges.Read(600.0, -0.02, 0.02)])
    assert flip == pytest.approx(600.0 - 0.02 / edges.PRIOR_SLOPES[1])
    assert edges.converged([edges.Read(600.0, -0.02, 0.04)]) is None


def test_the_rising_tap_starts_from_the_falling_taps_aperture():
    _, fall, rise = edges.PRIORS_PS["ss_hot"]
    assert edges.start_of("fall", 900.0, "ss_hot") == pytest.approx(900.0 + fall)
    assert edges.start_of("rise", 960.0, "ss_hot", fall + 3.0) == pytest.approx(960.0 + rise + 3.0)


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
    commands = edges.confirm_commands("rise", 705.5, 104.0, edges.WINDOWS_PS["tt"], VDD)
    assert commands[0] == "echo @@ confirm rise 705.5000"
    assert "stop when xdut.t2 lt 0.12" in commands and "stop when xdut.xa2_xcore_refh lt 0.12" in commands
    assert commands.index("stop when xdut.t2 lt 0.12") < commands.index("print q")
    assert "alter @vstopin[pwl] = [ 0 0 551.5000p 0 651.5000p 1.2 ]" in commands


# entry point

def bench_run(tmp_path, **environment):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")} | environment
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
