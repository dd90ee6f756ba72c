import shutil

import pytest

from conftest import CASES, bench_script
from epitile.handcheck import HandCheckError

hand = bench_script("arbiter_hand")

RUN = CASES / "arbiter_hand_run"
NETLIST = CASES / "arbiter_placement.spice"
CORNERS = hand.CORNERS


def run_folder(tmp_path, change=None):
    """The committed run, with its command logs under the name signoff gives them (*.log is ignored in git)."""
    folder = tmp_path / "primitives"
    shutil.copytree(RUN, folder)
    for text in folder.glob("spec/arbiter/*/command.txt"):
        text.rename(text.with_name("command.log"))
    if change:
        change(folder)
    return folder


def ratios(folder):
    _, rows = hand.check(folder, NETLIST)
    return {(corner, polarity): ratio for corner, polarity, _, _, _, ratio in rows}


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


def test_unequal_devices_add_in_quadrature():
    mismatch = {"sg13_lv_nmos": 0.004}
    devices = {"sg13_lv_nmos": [(1.0, 1.0), (0.25, 1.0)]}
    assert hand.offset_sigma_mv(devices, mismatch) == pytest.approx(1e3 * (0.004 ** 2 + 0.008 ** 2) ** 0.5)


def test_sigma_comes_from_mean_less_and_plus_three_sigma(tmp_path):
    folder = run_folder(tmp_path)
    sigma = hand.measured_sigma(folder / "spec" / "values.csv", "arbiter_offset_rise", "tt")
    assert sigma == pytest.approx((0.15813731811521017 + 0.17086949611521016) / 6)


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


def test_a_missing_log_fails(tmp_path):
    folder = run_folder(tmp_path, lambda folder: (folder / "spec" / "arbiter" / "ff_hot" / "command.log").unlink())
    with pytest.raises(HandCheckError, match="missing"):
        hand.check(folder, NETLIST)


def test_a_slope_printed_twice_fails(tmp_path):
    def twice(folder):
        log = folder / "spec" / "arbiter" / "tt" / "command.log"
        log.write_text(log.read_text() + "held_slope_rise_mv_ps = 12.0\n")
    with pytest.raises(HandCheckError, match="2 times"):
        hand.check(run_folder(tmp_path, twice), NETLIST)


def test_a_garbled_slope_fails(tmp_path):
    with pytest.raises(HandCheckError, match="no number"):
        hand.check(run_folder(tmp_path, scale_slope("tt", "fall", float("nan"))), NETLIST)


def test_a_slope_of_zero_fails(tmp_path):
    with pytest.raises(HandCheckError, match="not positive"):
        hand.check(run_folder(tmp_path, scale_slope("ss_hot", "rise", 0.0)), NETLIST)


def test_a_row_without_its_samples_fails(tmp_path):
    def drop(folder):
        values = folder / "spec" / "values.csv"
        kept = [line for line in values.read_text().splitlines() if not line.startswith("arbiter_offset_fall,\"ff_cold")]
        values.write_text("\n".join(kept) + "\n")
    with pytest.raises(HandCheckError, match="gives 0 values"):
        hand.check(run_folder(tmp_path, drop), NETLIST)


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(HandCheckError, match="missing"):
        hand.check(run_folder(tmp_path, lambda folder: (folder / "spec" / "values.csv").unlink()), NETLIST)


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
