import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, bench_script

SCRIPT = ROOT / "benches" / "osc_count.py"
osc_count = bench_script("osc_count")


def count(name):
    return osc_count.count_laps(osc_count.read_waveform(CASES / name))


def run_in(folder, case=None):
    if case:
        shutil.copy(CASES / case, folder / osc_count.DATA)
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("name", ["osc_running.txt", "osc_running_low.txt"])
def test_running_ring_counts_every_lap(name):
    assert count(name) == 48


@pytest.mark.parametrize("name, laps", [("osc_stopped.txt", 0), ("osc_stopped_once.txt", 1)])
def test_stopped_ring_counts_low(name, laps):
    assert count(name) == laps


def test_ripple_about_mid_rail_is_not_counted():
    assert count("osc_mid_rail.txt") == 0


def test_swing_just_inside_and_outside_the_band():
    assert count("osc_band_inside.txt") == 0
    assert count("osc_band_outside.txt") == 20


def test_sample_exactly_on_the_level_counts_once():
    assert count("osc_exact_level.txt") == 48


def test_last_lap_either_side_of_the_window_end():
    assert count("osc_window_inside.txt") == 16
    assert count("osc_window_outside.txt") == 15


def test_crossing_time_is_interpolated():
    times, values = [0.0, 1e-9, 2e-9, 3e-9], [0.0, 0.3, 0.9, 1.2]
    assert osc_count.crossings(times, values, 0.6, 0.12) == [(pytest.approx(1.5e-9), True)]


@pytest.mark.parametrize("name, message", [
    ("osc_short.txt", "before the window ends"),
    ("osc_running_short.txt", "before the window ends"),
    ("osc_stopped_too_soon.txt", "before the window ends"),
    ("osc_no_start.txt", "START never rises"),
    ("osc_garbled_header.txt", "has the columns"),
    ("osc_garbled_value.txt", "line 41 is not 4 numbers"),
    ("osc_garbled_columns.txt", "line 41 is not 4 numbers"),
    ("osc_time_backwards.txt", "line 42: time .* does not follow"),
    ("osc_empty.txt", "is empty"),
    ("osc_one_point.txt", "fewer than two time points"),
    ("osc_absent.txt", "is missing"),
])
def test_bad_data_fails(name, message):
    with pytest.raises(osc_count.CountError, match=message):
        count(name)


def test_script_prints_the_count(tmp_path):
    done = run_in(tmp_path, "osc_running.txt")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "laps = 48\n"


def test_script_fails_on_missing_data(tmp_path):
    done = run_in(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "osc_n9.txt is missing" in done.stderr


def test_script_fails_on_garbled_data(tmp_path):
    done = run_in(tmp_path, "osc_garbled_value.txt")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "is not 4 numbers" in done.stderr


def test_script_fails_without_a_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_a_stopped_ring_may_end_its_run_early():
    # the deck ends the run 5 ns after START when N9 has not once crossed mid-rail
    assert count("osc_stopped_early.txt") == 0
