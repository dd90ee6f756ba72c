import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT, bench_script

SCRIPT = ROOT / "benches" / "arbiter_offset.py"
bench = bench_script("arbiter_offset")
ring_lsb = bench_script("ring_lsb")

SAMPLE = (CASES / "arbiter_sample.txt").read_text()
NOMINAL = (CASES / "arbiter_nominal.txt").read_text()
HALVING = (CASES / "arbiter_halving.txt").read_text()
TABLE = CASES / "arbiter_table.toml"
VDD = 1.2
LSB = 51.0626


def entry(**changes):
    return bench.nominal_entry("tt", TABLE) | changes


def read(stop, growth, late=None, coarse=0.0):
    late = growth / 2 if late is None else late
    return bench.Read(stop, coarse, (late - growth) / bench.EARLY_WEIGHT, late)


def model(flip, slope=0.12, coarse_slope=0.017, coarse_at_flip=-0.02):
    """A latch whose reads saturate away from the flip like the extracted one."""
    def measure(stop):
        x = stop - flip
        late = 1.2 * math.tanh(0.16 * x / 1.2)
        early = 2 * (late - 1.2 * math.tanh(slope * x / 1.2))
        coarse = coarse_at_flip + 0.9 * math.tanh(coarse_slope * x * (1 + x * x / 50) / 0.9)
        return bench.Read(stop, coarse, early, late)
    return measure


def swapped(text):
    """The same log with the falling tap's blocks ahead of the rising tap's."""
    lines = text.splitlines()
    rise, fall = lines.index("@@ free rise"), lines.index("@@ free fall")
    return "\n".join(lines[:rise] + lines[fall:] + lines[rise:fall]) + "\n"


# log

def test_sample_log_reads_both_polarities():
    found = bench.sorted_blocks(bench.parse_log(SAMPLE))
    assert all(len(found[polarity]["read"]) >= 2 for polarity in bench.POLARITIES)
    assert found["rise"]["free"][0].values["cross"] > 0
    assert found["fall"]["read"][0].pin > found["fall"]["read"][0].ramp > 0


def test_reads_are_oriented_to_rise_with_stop():
    values = {"pin": 170e-12, "coarse": 0.01, "early": 0.02, "late": 0.1}
    rise = bench.Block("read", "rise", 100.0, values)
    fall = bench.Block("read", "fall", 100.0, values)
    assert bench.reads_of([rise])[0] == bench.Read(pytest.approx(170.0), 0.01, 0.02, 0.1)
    assert bench.reads_of([fall])[0] == bench.Read(pytest.approx(170.0), -0.01, -0.02, -0.1)
    assert bench.reads_of([rise])[0].growth == pytest.approx(0.1 - bench.EARLY_WEIGHT * 0.02)


def test_reads_and_decisions_are_taken_at_the_stop_pin():
    for text, kind in ((SAMPLE, "read"), (HALVING, "decide"), (NOMINAL, "settle")):
        blocks = [block for block in bench.parse_log(text) if block.kind == kind]
        assert blocks
        for block in blocks:
            assert block.pin == pytest.approx(block.values["pin"] * 1e12)
            assert block.pin - block.ramp == pytest.approx(entry()["driver_delay_ps"], abs=2.0)
    found = bench.sorted_blocks(bench.parse_log(SAMPLE))["rise"]["read"]
    assert [read.stop for read in bench.reads_of(found)] == [block.pin for block in found]
    decided = bench.sorted_blocks(bench.parse_log(HALVING))["rise"]["decide"]
    assert [stop for stop, _ in bench.decisions_of(decided, VDD)] == [block.pin for block in decided]


def first_value(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"{name} "))


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "holds no run"),
    (lambda text: (CASES / "arbiter_empty.txt").read_text(), "holds no run"),
    (lambda text: (CASES / "arbiter_garbled.txt").read_text(), "is no number"),
    (lambda text: text.replace("\n@@ read rise ", "\n@@ read rise\n@@ read rise ", 1), "unreadable marker"),
    (lambda text: text.replace("@@ free fall", "@@ free sideways"), "unreadable marker"),
    (lambda text: text.replace(first_value(text, "late"), ""), "printed no late"),
    (lambda text: text.replace(first_value(text, "late"), "late = nan"), "is not finite"),
    (lambda text: text.replace(first_value(text, "early"), f"{first_value(text, 'early')}\n" * 2), "printed twice"),
    (lambda text: text.replace(first_value(text, "cross"),
                               "Error: measure  cross  when(WHEN) : out of interval"), "ngspice says"),
    (lambda text: text.replace("@@ free fall\n", "@@ free fall\ndoAnalyses: TRAN:  Timestep too small\n"),
     "ngspice says"),
])
def test_bad_log_fails(change, message):
    text = change(SAMPLE)
    assert text != SAMPLE
    with pytest.raises(bench.BenchError, match=message):
        bench.figures(text, "tt", False, entry(), LSB, VDD)


def test_missing_log_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="run.log is missing"):
        bench.read_log(tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("@@ free fall", "@@ free rise", "2 free runs of the rise tap"),
    ("\n@@ free fall\n", "\n", "0 free runs of the fall tap"),
])
def test_free_runs_must_be_one_a_polarity(old, new, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.figures(SAMPLE.replace(old, new), "tt", False, entry(), LSB, VDD)


# search

def test_no_bracket_on_one_side():
    assert bench.bracket([read(0.0, -0.1), read(1.0, -0.05)]) is None
    assert bench.bracket([read(0.0, 0.1), read(1.0, 0.05)]) is None


def test_bracket_takes_the_tightest_ends():
    low, high = bench.bracket([read(0.0, -0.2), read(3.0, 0.3), read(1.0, -0.05), read(2.0, 0.1)])
    assert (low.stop, high.stop) == (1.0, 2.0)


def test_decision_that_is_not_monotonic_fails():
    with pytest.raises(bench.BenchError, match="not monotonic"):
        bench.bracket([read(0.0, 0.1), read(1.0, -0.1)])


def test_a_saturated_read_counts_by_its_late_value():
    saturated = read(0.0, -0.02, late=0.9)
    assert not saturated.linear and saturated.after


@pytest.mark.parametrize("late, linear", [(0.4999, True), (0.5001, False), (-0.4999, True), (-0.5001, False)])
def test_linear_range_just_either_side_of_its_limit(late, linear):
    assert read(0.0, 0.01, late=late).linear is linear


@pytest.mark.parametrize("flip, expected", [(0.2499, 0.2499), (0.2501, None), (0.7501, 0.7501), (0.7499, None)])
def test_converged_just_either_side_of_the_tolerance(flip, expected):
    assert bench.TOLERANCE_PS == 0.25
    reads = [read(0.0, -flip, late=-0.1), read(1.0, 1.0 - flip, late=0.1)]
    found = bench.converged(reads)
    assert found == (None if expected is None else pytest.approx(expected))


@pytest.mark.parametrize("late", [0.5001, -0.5001])
def test_a_bracket_with_an_end_just_past_the_linear_range_has_not_converged(late):
    reads = [read(0.0, -0.01, late=min(late, -0.01)), read(0.05, 0.1, late=max(late, 0.1))]
    assert bench.converged(reads) is None


def test_judge_fails_without_a_bracket():
    with pytest.raises(bench.BenchError, match="does not bracket the flip: all 2 reads .* lie on its early side"):
        bench.judge_search([read(0.0, -0.3), read(4.0, -0.1)], "rise")
    with pytest.raises(bench.BenchError, match="does not bracket the flip: all 2 reads .* lie on its late side"):
        bench.judge_search([read(0.0, 0.3), read(4.0, 0.1)], "fall")


@pytest.mark.parametrize("late, message", [(-0.0499, "does not regenerate"), (-0.0501, "does not bracket")])
def test_judge_names_a_latch_that_does_not_regenerate(late, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.judge_search([read(0.0, -0.01, late=-0.02), read(4.0, -0.01, late=late)], "rise")


def test_judge_fails_without_convergence():
    with pytest.raises(bench.BenchError, match="does not converge in 2 reads: the flip lies between 0.0000 and 1.0000"):
        bench.judge_search([read(0.0, -0.5), read(1.0, 0.5)], "fall")


def test_next_read_overshoots_the_root_toward_the_far_end():
    assert bench.next_stop([read(0.0, -0.2), read(1.0, 0.6)], 0.1, 0.017, -0.02) == pytest.approx(
        0.25 + bench.OVERSHOOT_PS)
    assert bench.next_stop([read(0.0, -0.6), read(1.0, 0.2)], 0.1, 0.017, -0.02) == pytest.approx(
        0.75 - bench.OVERSHOOT_PS)


def test_first_step_uses_the_table_slope():
    assert bench.next_stop([read(10.0, -0.1)], 0.2, 0.017, -0.02) == pytest.approx(10.5 + bench.OVERSHOOT_PS)


def test_step_is_limited():
    assert bench.next_stop([read(10.0, -0.45)], 0.01, 0.017, -0.02) == pytest.approx(
        10 + bench.STEP_LIMIT_PS + bench.OVERSHOOT_PS)


def test_saturated_read_steers_by_its_coarse_read_less_its_value_at_the_flip():
    found = bench.next_stop([read(10.0, -0.3, late=-0.9, coarse=-0.054)], 0.2, 0.017, -0.02)
    assert found == pytest.approx(12 + bench.OVERSHOOT_PS)


@pytest.mark.parametrize("coarse", [-0.0195, -0.01, -0.03])
def test_coarse_steering_steps_at_least_its_least_step_toward_the_flip(coarse):
    assert bench.next_stop([read(10.0, -0.3, late=-0.9, coarse=coarse)], 0.2, 0.017, -0.02) == pytest.approx(
        10 + bench.COARSE_STEP_PS + bench.OVERSHOOT_PS)
    assert bench.next_stop([read(10.0, 0.3, late=0.9, coarse=-coarse - 0.04)], 0.2, 0.017, -0.02) == pytest.approx(
        10 - bench.COARSE_STEP_PS - bench.OVERSHOOT_PS)


def test_coarse_steering_doubles_its_step_while_the_reads_stay_on_one_side():
    reads = [read(10.0, -0.3, late=-0.9, coarse=-0.021), read(11.5, -0.3, late=-0.8, coarse=-0.019)]
    assert bench.next_stop(reads, 0.2, 0.017, -0.02) == pytest.approx(14.5 + bench.OVERSHOOT_PS)
    reads = [read(10.0, -0.3, late=-0.9, coarse=-0.021), read(13.0, -0.3, late=-0.8, coarse=-0.019)]
    assert bench.next_stop(reads, 0.2, 0.017, -0.02) == pytest.approx(13 + bench.STEP_LIMIT_PS + bench.OVERSHOOT_PS)


def test_unusable_reads_step_by_the_limit_away_from_their_side():
    found = bench.next_stop([read(10.0, 0.1, late=0.9, coarse=0.7)], 0.2, 0.017, -0.02, 6.0)
    assert found == pytest.approx(4.0 - bench.OVERSHOOT_PS)


def test_a_mixed_bracket_is_halved_when_the_estimate_leaves_it():
    reads = [read(0.0, -0.3, late=-0.9, coarse=-0.7), read(1.0, 0.3, late=0.9, coarse=0.7)]
    assert bench.next_stop(reads, 0.2, 0.017, -0.02) == pytest.approx(0.5)


@pytest.mark.parametrize("start", [-9.0, -3.0, -0.4, 0.3, 2.5, 9.0])
@pytest.mark.parametrize("coarse_at_flip", [-0.02, -0.05, 0.01])
def test_search_finds_the_flip_from_either_side(start, coarse_at_flip):
    reads = bench.search(model(100.0, coarse_at_flip=coarse_at_flip), 100.0 + start, (0.12, 0.017, -0.02),
                         reads_allowed=bench.READS)
    assert bench.judge_search(reads, "rise") == pytest.approx(100.0, abs=0.01)


@pytest.mark.parametrize("start", [-6.0, -0.3, 0.2, 5.0])
def test_search_to_the_nominal_tolerance_does_not_straddle_the_flip(start):
    def linear(stop):
        late = 0.1 * (stop - 235.007)
        return bench.Read(stop, late / 5, 0.0, late)

    reads = bench.search(linear, 235.007 + start, bench.PRIOR_SLOPES, bench.NOMINAL_STEP_LIMIT_PS,
                         bench.NOMINAL_READS, bench.NOMINAL_TOLERANCE_PS)
    assert len(reads) < bench.NOMINAL_READS
    assert len({read.stop for read in reads}) == len(reads)
    assert bench.judge_search(reads, "rise", bench.NOMINAL_TOLERANCE_PS) == pytest.approx(235.007, abs=1e-6)


def test_search_gives_up_after_its_reads():
    reads = bench.search(model(140.0), 100.0, (0.12, 0.017, 0.5), reads_allowed=bench.READS)
    assert len(reads) == bench.READS
    with pytest.raises(bench.BenchError, match="does not bracket"):
        bench.judge_search(reads, "rise")


# tables

@pytest.mark.parametrize("path, message", [
    (CASES / "arbiter_absent.toml", "is missing: make it with"),
    (CASES / "arbiter_table_garbled.toml", "does not parse"),
    (CASES / "arbiter_table_empty.toml", "has no corner tt"),
])
def test_bad_nominal_table_fails(path, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.nominal_entry("tt", path)


@pytest.mark.parametrize("key, value, message", [
    ("slope_v_per_ps_fall", None, "slope_v_per_ps_fall reads None"),
    ("coarse_slope_v_per_ps_rise", "-0.017", "must be positive"),
    ("aperture_ps_rise", "true", "aperture_ps_rise reads True"),
    ("coarse_v_fall", '"x"', "coarse_v_fall reads 'x'"),
    ("driver_delay_ps", None, "driver_delay_ps reads None"),
    ("driver_delay_ps", "0.0", "driver_delay_ps must be positive"),
])
def test_bad_nominal_entry_fails(tmp_path, key, value, message):
    lines = TABLE.read_text().splitlines()
    tt = lines.index("[tt]")
    row = next(index for index in range(tt, len(lines)) if lines[index].startswith(key + " "))
    lines[row] = "" if value is None else f"{key} = {value}"
    path = tmp_path / "table.toml"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.BenchError, match=message):
        bench.nominal_entry("tt", path)


def test_table_says_it_is_generated():
    assert TABLE.read_text().startswith("# generated by python3 benches/arbiter_offset.py --nominal-table")


def test_lsb_of_each_corner(tmp_path):
    path = tmp_path / "lsb.toml"
    path.write_text('[tt]\nlsb_ps = 51.06\n[ff_cold]\nlsb_ps = 0\n[ss_hot]\nlsb_ps = "64"\n')
    assert bench.lsb_of("tt", path) == 51.06
    with pytest.raises(bench.BenchError, match="must be positive"):
        bench.lsb_of("ff_cold", path)
    with pytest.raises(bench.BenchError, match="reads '64'"):
        bench.lsb_of("ss_hot", path)
    with pytest.raises(bench.BenchError, match="has no LSB for corner ss_cold"):
        bench.lsb_of("ss_cold", path)
    with pytest.raises(bench.BenchError, match="is missing"):
        bench.lsb_of("tt", tmp_path / "absent.toml")
    path.write_text("[tt\n")
    with pytest.raises(bench.BenchError, match="does not parse"):
        bench.lsb_of("tt", path)
    path.write_text("")
    with pytest.raises(bench.BenchError, match="has no LSB for corner tt"):
        bench.lsb_of("tt", path)


# figures

def test_sample_offsets_are_apertures_less_the_nominal():
    values, apertures = bench.figures(SAMPLE, "tt", False, entry(), LSB, VDD)
    table = entry()["aperture_ps"]
    for polarity in bench.POLARITIES:
        assert values[f"offset_{polarity}_ps"] == pytest.approx(apertures[polarity] - table)
        assert values[f"offset_{polarity}_lsb"] == pytest.approx(values[f"offset_{polarity}_ps"] / LSB)
    assert "settle_ps" not in values and "table_drift_ps" not in values


def test_polarities_in_either_order_give_the_same_figures():
    assert bench.figures(swapped(SAMPLE), "tt", False, entry(), LSB, VDD) == \
        bench.figures(SAMPLE, "tt", False, entry(), LSB, VDD)


def test_halving_log_agrees_with_the_secant():
    # over seeds 1 to 4 at tt, ss_cold and ff_cold the linear read put single polarities up to 0.20 ps from the
    # settled flip, and this sample's falling tap 0.198 ps
    _, secant = bench.figures(SAMPLE, "tt", False, entry(), LSB, VDD)
    _, plain = bench.figures(HALVING, "tt", False, entry(), LSB, VDD)
    for polarity in bench.POLARITIES:
        assert plain[polarity] == pytest.approx(secant[polarity], abs=0.2)


def test_unsettled_decision_fails():
    line = first_value(HALVING, "decision")
    text = HALVING.replace(line, "decision            =  6.000000e-01", 1)
    with pytest.raises(bench.BenchError, match="has not settled"):
        bench.figures(text, "tt", False, entry(), LSB, VDD)


@pytest.mark.parametrize("decisions, message", [
    ([(0.0, False), (1.0, False)], "does not bracket"),
    ([(0.0, True), (1.0, True)], "does not bracket"),
    ([(0.0, True), (1.0, False)], "not monotonic"),
])
def test_bad_halving_fails(decisions, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.halving_flip(decisions, "rise")


def test_halving_takes_the_middle_of_the_tightest_bracket():
    assert bench.halving_flip([(0.0, False), (4.0, True), (1.0, False), (1.5, True)], "fall") == 1.25


def nominal_apertures():
    record = bench.nominal_record(NOMINAL, "tt")
    return {polarity: record[f"aperture_ps_{polarity}"] for polarity in bench.POLARITIES}


def nominal_figures(text=NOMINAL, rise=0.0, fall=0.0):
    """The nominal run's figures against a table whose apertures are moved by rise and fall."""
    found = nominal_apertures()
    table = entry(aperture_ps_rise=found["rise"] + rise, aperture_ps_fall=found["fall"] + fall,
                  aperture_ps=(found["rise"] + found["fall"]) / 2 + (rise + fall) / 2)
    values, _ = bench.figures(text, "tt", True, table, LSB, VDD)
    return values


@pytest.mark.parametrize("shift", [-0.0999, 0.0999, -0.1001, 0.1001])
def test_drift_just_either_side_of_its_limit_is_a_figure(shift):
    assert nominal_figures(rise=shift)["table_drift_ps"] == pytest.approx(abs(shift), abs=1e-9)
    assert nominal_figures(fall=shift)["table_drift_ps"] == pytest.approx(abs(shift), abs=1e-9)


@pytest.mark.parametrize("rise, fall", [(0.05, -0.1001), (-0.1001, 0.05), (0.1001, 0.0999), (0.0999, -0.1001)])
def test_drift_takes_the_worse_polarity_in_either_order(rise, fall):
    expected = max(abs(rise), abs(fall))
    assert nominal_figures(rise=rise, fall=fall)["table_drift_ps"] == pytest.approx(expected, abs=1e-9)
    assert nominal_figures(swapped(NOMINAL), rise, fall)["table_drift_ps"] == pytest.approx(expected, abs=1e-9)


def test_nominal_offsets_use_the_fresh_aperture_however_stale_the_table():
    found = nominal_apertures()
    half = (found["rise"] - found["fall"]) / 2
    for shift in (0.0, 3.0, -40.0):
        values = nominal_figures(rise=shift, fall=shift)
        assert values["offset_rise_ps"] == pytest.approx(half)
        assert values["offset_fall_ps"] == pytest.approx(-half)
        assert values["table_drift_ps"] == pytest.approx(abs(shift), abs=1e-9)


def test_nominal_record_matches_the_committed_table():
    record = bench.nominal_record(NOMINAL, "tt")
    for key, value in record.items():
        assert entry()[key] == pytest.approx(value, rel=1e-5, abs=1e-6)


def settle_blocks(text):
    found = bench.sorted_blocks(bench.parse_log(text))
    return [block for polarity in bench.POLARITIES for kind in ("settle", "hold") for block in found[polarity][kind]]


def test_settle_is_the_longest_time_of_the_four_runs():
    longest = max(value * 1e12 - block.pin for block in settle_blocks(NOMINAL)
                  for name, value in block.values.items() if name not in ("held", "pin"))
    assert nominal_figures()["settle_ps"] == pytest.approx(longest)


def test_held_slope_is_the_held_difference_per_ps_of_stop():
    figures = nominal_figures()
    for polarity in bench.POLARITIES:
        blocks = [block for block in settle_blocks(NOMINAL) if block.polarity == polarity]
        assert len(blocks) == 2
        first, second = blocks
        expected = abs(first.values["held"] - second.values["held"]) * 1e3 / abs(first.pin - second.pin)
        assert figures[f"held_slope_{polarity}_mv_ps"] == pytest.approx(expected)
        assert 5 < figures[f"held_slope_{polarity}_mv_ps"] < 50


def test_a_settling_run_without_its_held_difference_fails():
    text = re.sub(r"^held +=.*\n", "", NOMINAL, count=1, flags=re.M)
    with pytest.raises(bench.BenchError, match="printed no held"):
        bench.figures(text, "tt", True, entry(), 51.0, 1.2)


@pytest.mark.parametrize("index", [0, 1, 2, 3])
def test_settle_takes_the_worse_in_either_polarity_and_either_side(index):
    block = settle_blocks(NOMINAL)[index]
    name = "settled" if "settled" in block.values else "latched"
    lines = NOMINAL.splitlines()
    marker = lines.index(f"@@ {block.kind} {block.polarity} {block.ramp:.4f}")
    row = next(number for number in range(marker, len(lines)) if lines[number].startswith(f"{name} "))
    later = block.pin + 3000.0
    lines[row] = f"{name}              =  {later * 1e-12:.6e}"
    text = "\n".join(lines) + "\n"
    assert nominal_figures(text)["settle_ps"] == pytest.approx(3000.0, abs=1e-3)
    assert nominal_figures(swapped(text))["settle_ps"] == pytest.approx(3000.0, abs=1e-3)


def test_nominal_run_needs_a_settling_run_either_side():
    text = NOMINAL.replace("@@ hold fall", "@@ settle fall")
    with pytest.raises(bench.BenchError, match="printed no settled|not one either side"):
        nominal_figures(text)


# nominal table

def test_nominal_table_from_signoff_folder(tmp_path):
    for corner in bench.CORNERS:
        folder = tmp_path / "spec" / "arbiter" / corner
        folder.mkdir(parents=True)
        record = bench.nominal_entry(corner, TABLE)
        folder.joinpath(bench.NOMINAL_FILE).write_text(
            f"[{corner}]\n" + "".join(f"{key} = {value}\n" for key, value in record.items()))
    path = tmp_path / "table.toml"
    bench.nominal_table(tmp_path, path)
    assert path.read_text().startswith("# generated by python3 benches/arbiter_offset.py --nominal-table")
    for corner in bench.CORNERS:
        assert bench.nominal_entry(corner, path) == bench.nominal_entry(corner, TABLE)
    (tmp_path / "spec" / "arbiter" / "ff_hot" / bench.NOMINAL_FILE).unlink()
    with pytest.raises(bench.BenchError, match="ff_hot/nominal.toml is missing"):
        bench.nominal_table(tmp_path, path)


# the cell

def test_drawn_cell_has_the_ports_and_nets_the_bench_needs():
    bench.check_cell(CASES / "arbiter_hand.spice")
    bench.check_cell(CASES / "arbiter_extracted.spice")


@pytest.mark.parametrize("old, new, message", [
    (".subckt arbiter VDD VSS T REF CK CKB Q", ".subckt arbiter VDD VSS A B CK CKB Q", "ports are VDD VSS A B"),
    (".subckt arbiter VDD VSS T REF CK CKB Q", ".subckt arbiter VDD VSS REF T CK CKB Q", "ports are VDD VSS REF T"),
    (".subckt arbiter VDD VSS T REF CK CKB Q", ".subckt judge VDD VSS T REF CK CKB Q", "no subcircuit arbiter"),
    ("REFH", "REFX", "no net REFH"),
])
def test_cell_without_ports_or_nets_fails(tmp_path, old, new, message):
    text = (CASES / "arbiter_hand.spice").read_text()
    assert old in text
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(bench.BenchError, match=message):
        bench.check_cell(path)


def test_extracted_pieces_of_a_probed_net_count(tmp_path):
    text = (CASES / "arbiter_extracted.spice").read_text().replace("refh", "refh__2")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    bench.check_cell(path)


# the deck

def deck_devices(text):
    """{name: (drain, gate, source, bulk, kind, sizes)} of the deck's device lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 6 and words[0].startswith("X") and words[5].startswith("sg13_lv_"):
            sizes = dict(word.split("=", 1) for word in words[6:])
            found[words[0]] = (*words[1:6], sizes)
    return found


def described_sizes(spec, scale=1):
    return {"w": f"{scale * spec['w']:g}u", "l": f"{spec['l']:g}u", "ng": str(scale * spec["fingers"])}


def test_generator_matches_the_clock_table_of_ring_tdc(ring_description):
    from epitile.arbiter import CLOCK_CHAIN
    devices = deck_devices(bench.deck("header.spice", "cells.spice", VDD))
    stages = []
    for stage, gate, out in CLOCK_CHAIN:
        for side, rail, kind in (("n", "vss", "sg13_lv_nmos"), ("p", "vdd", "sg13_lv_pmos")):
            spec = ring_description["clock"][f"{stage}_{side}mos"]
            found = [device for device in devices.values()
                     if device[:5] == (out.lower(), gate.lower(), rail, rail, kind)]
            assert [device[5] for device in found] == [described_sizes(spec)], (stage, side)
            stages.append(found[0])
    generator = {name for name, device in devices.items() if device in stages}
    assert len(generator) == 2 * len(CLOCK_CHAIN)
    drives = {device[0] for device in stages}
    assert {"ck", "ckb"} <= drives and "stop" not in drives


def test_generator_follows_a_changed_description(tmp_path):
    text = (ROOT / "cells" / "ring_tdc.py").read_text()
    old = '"stop_nmos": {"device": "sg13_lv_nmos", "w": 2.8, "l": 0.13, "fingers": 2}'
    assert old in text
    path = tmp_path / "ring_tdc.py"
    path.write_text(text.replace(old, old.replace('"w": 2.8', '"w": 2.5').replace('"fingers": 2', '"fingers": 4')))
    devices = deck_devices(bench.deck("header.spice", "cells.spice", VDD, path))
    assert devices["XSTOP_N"][:5] == ("stopb", "stopi", "vss", "vss", "sg13_lv_nmos")
    assert devices["XSTOP_N"][5] == {"w": "2.5u", "l": "0.13u", "ng": "4"}


@pytest.mark.parametrize("old, new, message", [
    ('"ckb_pmos": {"device": "sg13_lv_pmos", "w": 6.0, "l": 0.13, "fingers": 6},', "",
     "ring_tdc's clock has no device table ckb_pmos"),
    ('"counter_pmos"', '"counter_pmos_gone"', "counter_pmos"),
    ('"arbiter": "cells/arbiter.py"', '"arbiter": "cells/ring_tdc.py"', "describes 0 arbiters"),
])
def test_description_without_the_devices_fails(tmp_path, old, new, message):
    text = (ROOT / "cells" / "ring_tdc.py").read_text()
    assert old in text
    path = tmp_path / "ring_tdc.py"
    path.write_text(text.replace(old, new))
    with pytest.raises(bench.BenchError, match=message):
        bench.deck("header.spice", "cells.spice", VDD, path)


def test_reference_carries_the_counter_fingers_and_the_other_hold_gates(ring_description):
    arbiter = bench.described()[1]
    devices = deck_devices(bench.deck("header.spice", "cells.spice", VDD))
    for side, kind in (("n", "sg13_lv_nmos"), ("p", "sg13_lv_pmos")):
        counter = devices[f"XCOUNTER_{side.upper()}"]
        assert counter[:3] == ("ref", "ckb", "ref") and counter[4] == kind
        assert counter[5] == described_sizes(ring_description[f"counter_{side}mos"])
        hold = devices[f"XHOLD_{side.upper()}"]
        assert hold[:3] == ("ref", "ckb" if side == "n" else "ck", "refh_others") and hold[4] == kind
        assert hold[5] == described_sizes(arbiter[f"hold_{side}mos"], bench.ARBITERS - 1)
    assert "CREF ref vss 50f" not in bench.deck("header.spice", "cells.spice", VDD)


def test_stop_comes_through_the_kit_buffer_on_its_own_supply():
    text = bench.deck("header.spice", "cells.spice", VDD)
    assert f".include {bench.stdcells()}" in text
    assert "XDRIVER stop stop_ramp stop_vdd vss sg13g2_buf_4" in text.splitlines()
    assert f"VSTOPVDD stop_vdd 0 {VDD}" in text.splitlines()
    assert re.search(r"^VSTOP stop_ramp 0 PULSE\(0 1.2 \S+p 100p 100p ", text, re.M)
    assert "subckt sg13g2_buf_4 X A VDD VSS" in bench.stdcells().read_text()


def test_deck_without_the_kit_cells_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "stdcells", lambda: tmp_path / "sg13g2_stdcell.spice")
    with pytest.raises(bench.BenchError, match="holds STOP's driver sg13g2_buf_4"):
        bench.deck("header.spice", "cells.spice", VDD)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(bench.BenchError, match="does not exist"):
        bench.deck("header.spice", "cells.spice", VDD)


def test_ramp_that_would_start_before_the_run_fails():
    assert bench.pulse(bench.STOP_RAMP_PS / 2, VDD).startswith("0 1.2 0.0000p ")
    with pytest.raises(bench.BenchError, match="would start before the run"):
        bench.pulse(bench.STOP_RAMP_PS / 2 - 0.001, VDD)


def test_driver_places_the_pin_by_the_last_measured_delay():
    driver = bench.Driver(70.0)
    assert (driver.ramp(250.0), driver.margin) == (180.0, bench.GUESS_MARGIN_PS)
    driver.measured(bench.Block("read", "rise", 180.0, {"pin": 259.5e-12}))
    assert driver.delay == pytest.approx(79.5)
    assert (driver.ramp(250.0), driver.margin) == (pytest.approx(170.5), bench.READ_MARGIN_PS)


def test_first_read_runs_past_a_guess_of_the_driver_delay():
    late = bench.WINDOWS_PS["ss_cold"][2]
    guessed = bench.read_commands("rise", 100.0, 92.8, bench.WINDOWS_PS["ss_cold"], VDD, bench.GUESS_MARGIN_PS)
    measured = bench.read_commands("rise", 100.0, 92.8, bench.WINDOWS_PS["ss_cold"], VDD)
    assert f"tran 0.5p {100 + 92.8 + late + bench.GUESS_MARGIN_PS:.1f}p 0 4p" in guessed
    assert f"tran 0.5p {100 + 92.8 + late + bench.READ_MARGIN_PS:.1f}p 0 4p" in measured
    # sample 24 at ss_cold put its pin 5.1 ps later than the table's delay
    assert bench.GUESS_MARGIN_PS > 5.1 + bench.READ_MARGIN_PS


def test_nominal_record_takes_the_driver_delay_of_its_reads():
    found = bench.sorted_blocks(bench.parse_log(NOMINAL))
    delays = [block.pin - block.ramp for polarity in bench.POLARITIES for block in found[polarity]["read"]]
    assert max(delays) - min(delays) < 0.01
    assert bench.nominal_record(NOMINAL, "tt")["driver_delay_ps"] == pytest.approx(sum(delays) / len(delays))


# the script

def signoff_environment(tmp_path, seed="", mismatch=False):
    header = tmp_path / "header.spice"
    header.write_text(f".lib cornerMOSlv.lib mos_tt{'_mismatch' if mismatch else ''}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "arbiter_hand.spice").read_text())
    return os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                         "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
                         "SIGNOFF_SEED": seed}


def run_script(environment, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_script_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = run_script(environment)
    assert done.returncode != 0
    assert "signoff runs this bench" in done.stderr


@pytest.mark.parametrize("seed, mismatch", [("3", False), ("", True)])
def test_script_fails_when_seed_and_header_disagree(tmp_path, seed, mismatch):
    done = run_script(signoff_environment(tmp_path, seed, mismatch))
    assert done.returncode != 0
    assert "SIGNOFF_SEED" in done.stderr


def test_script_fails_at_a_corner_without_a_window(tmp_path):
    done = run_script(signoff_environment(tmp_path) | {"SIGNOFF_CORNER": "sf_hot"})
    assert done.returncode != 0
    assert "no read window for corner sf_hot" in done.stderr


# ring LSB

def ring_run(tmp_path, values=None, log=None):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "arbiter_ring_run", folder)
    kept = folder / "spec" / "ring" / "ff_hot" / "run.txt"
    if log is not None:
        kept.write_text(log)
    kept.rename(kept.with_suffix(".log"))
    if values is not None:
        (folder / "spec" / "values.csv").write_text(values)
    return folder


def test_ring_lsb_is_a_ninth_of_lap1(tmp_path):
    path = tmp_path / "lsb.toml"
    path.write_text('[tt]\nlap1_ps = 459.57\nlsb_ps = 51.0633\nsource = "x"\ncommit = "y"\n')
    found = ring_lsb.update(ring_run(tmp_path), path, revision="abc")
    assert found["ff_hot"]["lsb_ps"] == pytest.approx(387.863 / 9, abs=1e-4)
    assert path.read_text().startswith("# generated by python3 benches/ring_lsb.py")
    assert bench.lsb_of("ff_hot", path) == pytest.approx(43.0959)
    assert bench.lsb_of("tt", path) == 51.0633


@pytest.mark.parametrize("values, log, message", [
    ("row,where\n", None, "has no row, where and value columns"),
    ("row,where,value\nstage_delay,tt,40\n", None, "holds no lap_match row"),
    ("row,where,value\nlap_match,,0.42\n", None, "names no corner"),
    ("row,where,value\nlap_match,ff_hot,0.42\nlap_match,ff_hot,0.42\n", None, "twice at ff_hot"),
    ("row,where,value\nlap_match,ff_hot,x\n", None, "reads 'x'"),
    ("row,where,value\nlap_match,ff_hot,0.4240\n", None, "different runs"),
    ("row,where,value\nlap_match,ff_hot,0.42361\n", "lap1_ps = 3.87863e+02\n", "printed lap8_ps 0 times"),
    ("row,where,value\nlap_match,ff_hot,0.42361\n", "lap1_ps = 3.87863e+02\nlap1_ps = 3.87863e+02\n"
     "lap8_ps = 3.89513e+02\n", "printed lap1_ps 2 times"),
    ("row,where,value\nlap_match,ff_hot,0.42361\n", "lap1_ps = 3.8z863e+02\nlap8_ps = 3.89513e+02\n", "which is no number"),
    ("row,where,value\nlap_match,ff_hot,0.42361\n", "", "printed lap1_ps 0 times"),
])
def test_bad_ring_run_fails(tmp_path, values, log, message):
    with pytest.raises(ring_lsb.LsbError, match=message):
        ring_lsb.update(ring_run(tmp_path, values, log), tmp_path / "lsb.toml", revision="abc")


def test_ring_run_without_values_fails(tmp_path):
    with pytest.raises(ring_lsb.LsbError, match="values.csv is missing"):
        ring_lsb.update(tmp_path, tmp_path / "lsb.toml", revision="abc")


# ngspice

def test_nominal_run_of_the_extracted_cell_reproduces_the_committed_table(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit / 'cornerMOSlv.lib'} mos_tt\n.option klu\n.temp 27\n.param vdd=1.2\n")
    text, _ = bench.run(tmp_path, header, CASES / "arbiter_extracted.spice", "tt", VDD, None, nominal=True)
    values, _ = bench.figures(text, "tt", True, bench.nominal_entry("tt"), LSB, VDD)
    assert values["table_drift_ps"] <= 0.1
