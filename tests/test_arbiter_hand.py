import math
import os
import shutil
import stat

import pytest

from conftest import CASES, bench_script
from epitile.handcheck import HandCheckError

hand = bench_script("arbiter_hand")

RUN = CASES / "arbiter_hand_run"
NETLIST = CASES / "arbiter_placement.spice"
LSB_TABLE = CASES / "arbiter_hand_lsb.toml"
TRIPS = CASES / "arbiter_hand_trip"
CORNERS = hand.CORNERS
NMOS, PMOS = hand.NMOS, hand.PMOS


def run_folder(tmp_path, change=None):
    """The committed run, with its command logs under the name signoff gives them (*.log is ignored in git)."""
    folder = tmp_path / "primitives"
    shutil.copytree(RUN, folder)
    for text in folder.glob("spec/arbiter/*/command.txt"):
        text.rename(text.with_name("command.log"))
    if change:
        change(folder)
    return folder


def stand_in(deck, folder, name):
    """What ngspice printed for the trip-point deck of that corner on the committed run."""
    return (TRIPS / f"{name}.out").read_text()


def edited(corner, figure, value):
    """The stand-in with one printed figure set to value at one corner, or dropped if value is None."""
    def runner(deck, folder, name):
        lines = stand_in(deck, folder, name).splitlines()
        if name == corner:
            lines = [line if not line.startswith(f"{figure} = ") else f"{figure} = {value}" for line in lines
                     if value is not None or not line.startswith(f"{figure} = ")]
        return "\n".join(lines) + "\n"
    return runner


def clocks_table(folder, spread=None):
    """A samples table whose clocks arrive alike in every sample, or with spread {(corner, clock): ps}: seeds
    alternate that far either side of 150 ps, so the 40 samples' sigma is spread * sqrt(40 / 39)."""
    samples = bench_script("arbiter_samples")
    lines = []
    for corner in CORNERS:
        lines += [f"[{corner}]"]
        for seed in range(1, samples.SAMPLES + 1):
            sign = 1 if seed % 2 else -1
            ck = 150.0 + sign * (spread or {}).get((corner, "ck_ps"), 0.0)
            ckb = 150.0 + sign * (spread or {}).get((corner, "ckb_ps"), 0.0)
            lines.append(f"seed_{seed} = {{ offset_rise_ps = 0.0, offset_fall_ps = 0.0, ck_ps = {ck!r}, "
                         f"ckb_ps = {ckb!r} }}")
    path = folder.parent / "clocks.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def check(folder, runner=stand_in, spread=None):
    return hand.check(folder, NETLIST, LSB_TABLE, run=folder.parent / "trip", runner=runner,
                      samples_table=clocks_table(folder, spread))


def ratios(folder, runner=stand_in):
    _, _, rows = check(folder, runner)
    return {(row.corner, row.polarity): row.ratio for row in rows}


def test_the_committed_run_lies_inside_the_window(tmp_path):
    found = ratios(run_folder(tmp_path))
    assert len(found) == 10
    low, high = hand.LIMITS
    assert high / low < 2
    assert all(low <= ratio <= high for ratio in found.values())


def test_the_kit_gives_the_nmos_pair_about_28_mv():
    mismatch = hand.threshold_mismatch()
    devices = hand.latch_devices(NETLIST)
    # 3.9 mV um over the square root of 0.3 um by 0.13 um, for each of two devices
    assert hand.offset_sigma_mv(devices, mismatch) == pytest.approx(2 ** 0.5 * 3.9 / (0.3 * 0.13) ** 0.5, rel=1e-9)


def test_the_kit_gives_the_pmos_pair_about_13_mv():
    mismatch = hand.threshold_mismatch()
    devices = hand.latch_devices(NETLIST)
    sigma = hand.offset_sigma_mv(devices, mismatch, PMOS)
    assert sigma == pytest.approx(2 ** 0.5 * 2.2 / (0.45 * 0.13) ** 0.5, rel=1e-9)
    assert sigma == pytest.approx(12.86, abs=0.01)


def test_unequal_devices_add_in_quadrature():
    mismatch = {"sg13_lv_nmos": 0.004}
    devices = {"sg13_lv_nmos": [(1.0, 1.0), (0.25, 1.0)]}
    assert hand.offset_sigma_mv(devices, mismatch) == pytest.approx(1e3 * (0.004 ** 2 + 0.008 ** 2) ** 0.5)


def test_sigma_comes_from_mean_less_and_plus_three_sigma(tmp_path):
    folder = run_folder(tmp_path)
    sigma = hand.measured_sigma(folder / "spec" / "values.csv", "arbiter_offset_rise", "tt")
    assert sigma == pytest.approx((0.12396150953875977 + 0.15403625543875976) / 6)


# pairs and weights

def test_a_falling_row_takes_both_pairs_and_a_rising_row_the_nmos_pair():
    sigma = {NMOS: 28.0, PMOS: 13.0}
    trip = {"trip": 0.6, "gm_n": 60e-6, "gm_p": 40e-6}
    assert hand.held_sigma_mv(sigma, trip, "rise") == (28.0, (NMOS,))
    held, pairs = hand.held_sigma_mv(sigma, trip, "fall")
    assert pairs == (NMOS, PMOS)
    assert held == pytest.approx((16.8 ** 2 + 5.2 ** 2) ** 0.5)


def test_the_committed_run_predicts_from_its_trip_points(tmp_path):
    sigma, trips, rows = check(run_folder(tmp_path))
    assert trips["tt"] == {"trip": pytest.approx(0.6031442), "gm_n": pytest.approx(5.437514e-05),
                           "gm_p": pytest.approx(4.897658e-05)}
    found = {(row.corner, row.polarity): row for row in rows}
    assert all(row.pairs == ((NMOS, PMOS) if row.polarity == "fall" else (NMOS,)) for row in rows)
    weight = 5.437514 / (5.437514 + 4.897658)
    falling = math.hypot(weight * sigma[NMOS], (1 - weight) * sigma[PMOS]) / 16.0136
    assert found[("tt", "fall")].predicted == pytest.approx(falling)
    assert found[("tt", "rise")].predicted == pytest.approx(sigma[NMOS] / 12.1392)


def test_the_clock_spread_adds_in_quadrature(tmp_path):
    # a rising tap takes CK's spread and a falling one CKB's, each in quadrature with the latch's
    plain = {(row.corner, row.polarity): row for row in check(run_folder(tmp_path / "plain"))[2]}
    spread = {("tt", "ck_ps"): 3.0, ("ss_hot", "ckb_ps"): 2.0}
    found = {(row.corner, row.polarity): row for row in check(run_folder(tmp_path / "spread"), spread=spread)[2]}
    sigma = 3.0 * math.sqrt(40 / 39)
    assert found[("tt", "rise")].clock == pytest.approx(sigma)
    assert found[("tt", "rise")].predicted == pytest.approx(math.hypot(plain[("tt", "rise")].predicted, sigma))
    assert found[("tt", "fall")].predicted == pytest.approx(plain[("tt", "fall")].predicted)
    assert found[("ss_hot", "fall")].clock == pytest.approx(2.0 * math.sqrt(40 / 39))
    assert found[("ss_hot", "rise")].clock == 0


def test_a_missing_clocks_table_fails(tmp_path):
    folder = run_folder(tmp_path)
    with pytest.raises(HandCheckError, match="missing"):
        hand.check(folder, NETLIST, LSB_TABLE, run=tmp_path / "trip", runner=stand_in,
                   samples_table=tmp_path / "none.toml")


@pytest.mark.parametrize("gm_n, gm_p, weight", [(90e-6, 30e-6, 0.75), (30e-6, 90e-6, 0.25)])
def test_the_larger_gm_takes_the_larger_share(gm_n, gm_p, weight):
    sigma = {NMOS: 28.0, PMOS: 13.0}
    trip = {"trip": 0.6, "gm_n": gm_n, "gm_p": gm_p}
    assert hand.nmos_weight(trip) == pytest.approx(weight)
    held, _ = hand.held_sigma_mv(sigma, trip, "fall")
    assert held == pytest.approx(math.hypot(weight * 28.0, (1 - weight) * 13.0))
    assert hand.held_sigma_mv(sigma, trip, "rise")[0] == 28.0


# window

def scale_slope(corner, polarity, factor):
    def change(folder):
        log = folder / "spec" / "arbiter" / corner / "command.log"
        name = f"held_slope_{polarity}_mv_ps"
        lines = []
        for line in log.read_text().splitlines():
            if line.startswith(name):
                line = f"{name} = {float(line.split('=')[1]) * factor!r}"
            lines.append(line)
        log.write_text("\n".join(lines) + "\n")
    return change


@pytest.mark.parametrize("polarity", ["rise", "fall"])
def test_a_ratio_just_past_either_end_fails(tmp_path, polarity):
    found = ratios(run_folder(tmp_path))
    ratio = found[("tt", polarity)]
    low, high = hand.LIMITS
    # a steeper held slope shrinks the prediction and raises the ratio, a gentler one lowers it
    for factor, inside in ((high / ratio * 0.999, True), (high / ratio * 1.001, False),
                           (low / ratio * 1.001, True), (low / ratio * 0.999, False)):
        shifted = ratios(run_folder(tmp_path / f"{factor}", scale_slope("tt", polarity, factor)))
        assert (low <= shifted[("tt", polarity)] <= high) is inside


def test_swapped_slopes_fail_at_the_slow_corners(tmp_path):
    def swap(folder):
        log = folder / "spec" / "arbiter" / "ss_cold" / "command.log"
        text = log.read_text().replace("held_slope_rise", "held_slope_spare")
        log.write_text(text.replace("held_slope_fall", "held_slope_rise").replace("held_slope_spare", "held_slope_fall"))
    found = ratios(run_folder(tmp_path, swap))
    low, high = hand.LIMITS
    assert not all(low <= ratio <= high for ratio in found.values())


# signoff's files

def test_a_missing_log_fails(tmp_path):
    folder = run_folder(tmp_path, lambda folder: (folder / "spec" / "arbiter" / "ff_hot" / "command.log").unlink())
    with pytest.raises(HandCheckError, match="missing"):
        check(folder)


def test_a_slope_printed_twice_fails(tmp_path):
    def twice(folder):
        log = folder / "spec" / "arbiter" / "tt" / "command.log"
        log.write_text(log.read_text() + "held_slope_rise_mv_ps = 12.0\n")
    with pytest.raises(HandCheckError, match="2 times"):
        check(run_folder(tmp_path, twice))


def test_a_garbled_slope_fails(tmp_path):
    with pytest.raises(HandCheckError, match="no number"):
        check(run_folder(tmp_path, scale_slope("tt", "fall", float("nan"))))


def test_a_slope_of_zero_fails(tmp_path):
    with pytest.raises(HandCheckError, match="not positive"):
        check(run_folder(tmp_path, scale_slope("ss_hot", "rise", 0.0)))


def test_a_row_without_its_samples_fails(tmp_path):
    def drop(folder):
        values = folder / "spec" / "values.csv"
        kept = [line for line in values.read_text().splitlines() if not line.startswith("arbiter_offset_fall,\"ff_cold")]
        values.write_text("\n".join(kept) + "\n")
    with pytest.raises(HandCheckError, match="gives 0 values"):
        check(run_folder(tmp_path, drop))


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(HandCheckError, match="missing"):
        check(run_folder(tmp_path, lambda folder: (folder / "spec" / "values.csv").unlink()))


# latch and kit

def test_a_latch_with_one_nmos_fails(tmp_path):
    netlist = tmp_path / "arbiter.spice"
    netlist.write_text("\n".join(line for line in NETLIST.read_text().splitlines() if " T REFH FOOT " not in line))
    with pytest.raises(HandCheckError, match="1 sg13_lv_nmos devices between T and REFH"):
        hand.latch_devices(netlist)


def test_a_head_on_en_is_refused(tmp_path):
    netlist = tmp_path / "arbiter.spice"
    netlist.write_text(NETLIST.read_text().replace("HEAD ENB VDD", "HEAD EN VDD"))
    with pytest.raises(HandCheckError, match="a head on ENB"):
        hand.latch_devices(netlist)


def test_mismatch_files_that_lack_the_parameter_or_the_formula_fail(tmp_path):
    parameters = tmp_path / "parameters.lib"
    model = tmp_path / "model.lib"
    parameters.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    model.write_text(hand.MISMATCH_MODEL.read_text())
    with pytest.raises(HandCheckError, match="sg13g2_lv_pmos_delvto_mm 0 times"):
        hand.threshold_mismatch(parameters, model)
    parameters.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n.param sg13g2_lv_pmos_delvto_mm = abc\n")
    with pytest.raises(HandCheckError, match="no number"):
        hand.threshold_mismatch(parameters, model)
    parameters.write_text(hand.MISMATCH.read_text())
    model.write_text("* no mismatch here\n")
    with pytest.raises(HandCheckError, match="does not scale"):
        hand.threshold_mismatch(parameters, model)
    with pytest.raises(HandCheckError, match="missing"):
        hand.threshold_mismatch(tmp_path / "nokit" / "parameters.lib", model)


# trip-point run

def test_the_trip_deck_runs_at_tt(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    devices = hand.latch_devices(NETLIST)
    trip = hand.trip_point(devices, "tt", tmp_path)
    assert trip == pytest.approx(hand.read_prints(stand_in(None, None, "tt"), ["trip", "gm_n", "gm_p"]), rel=1e-4)
    assert "osdi" in (tmp_path / ".spiceinit").read_text()
    deck = (tmp_path / "tt.sp").read_text()
    assert "w=0.3u l=0.13u" in deck and "w=0.45u l=0.13u" in deck


@pytest.mark.parametrize("corner", CORNERS)
def test_each_corner_takes_its_own_section_and_temperature(corner):
    deck = hand.trip_deck(hand.latch_devices(NETLIST), corner)
    section, temperature = hand.PROCESS[corner]
    assert f"cornerMOSlv.lib {section}\n" in deck
    assert f".temp {temperature}\n" in deck
    assert ".option klu\n" in deck and "set num_threads=1\n" in deck


def test_unequal_latch_devices_have_no_one_trip_point():
    devices = {NMOS: [(0.3, 0.13), (0.4, 0.13)], PMOS: [(0.45, 0.13), (0.45, 0.13)]}
    with pytest.raises(HandCheckError, match="sg13_lv_nmos devices differ in size"):
        hand.trip_deck(devices, "tt")


@pytest.mark.parametrize("figure, value, message", [
    ("gm_p", None, "printed gm_p 0 times"),
    ("gm_n", "4.24x4430e-05", "no number"),
    ("gm_n", "nan", "no number"),
    ("gm_p", "0.000000e+00", "gm_p = 0.0 S is not positive"),
    ("trip", "1.250000e+00", "no trip point between the rails"),
    ("trip", "-1.000000e-03", "no trip point between the rails"),
])
def test_a_garbled_trip_run_fails(tmp_path, figure, value, message):
    with pytest.raises(HandCheckError, match=f"latch trip point at ss_hot: .*{message}"):
        check(run_folder(tmp_path), edited("ss_hot", figure, value))


def fake_ngspice(monkeypatch, tmp_path, script):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")


def test_a_failing_trip_run_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, "echo 'Error: no such model' >&2\nexit 1\n")
    with pytest.raises(HandCheckError, match=r"latch trip point at tt: ngspice on .*tt.sp exited 1"):
        check(run_folder(tmp_path), hand.run_deck)
    assert "no such model" in (tmp_path / "trip" / "tt.out").read_text()


def test_a_trip_run_that_prints_nothing_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, "exit 0\n")
    with pytest.raises(HandCheckError, match="latch trip point at tt: ngspice printed trip 0 times"):
        check(run_folder(tmp_path), hand.run_deck)


def test_a_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(HandCheckError, match="ngspice is not on PATH"):
        check(run_folder(tmp_path), hand.run_deck)
