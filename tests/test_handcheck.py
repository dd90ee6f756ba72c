import pytest

from epitile.handcheck import HandCheckError, hand_delay, judge, read_prints, read_values
from conftest import CASES


def test_reads_one_figure():
    assert read_values(CASES / "values.csv", "nand_fall", "tt") == 42.69457
    assert read_values(CASES / "values.csv", "nand_rise", "tt") == 42.22694


@pytest.mark.parametrize("name, row, corner, message", [
    ("values.csv", "nand_fall", "ff_cold", "found 0"),
    ("values_garbled.csv", "nand_fall", "tt", "reads 'forty-two'"),
    ("values_no_columns.csv", "nand_fall", "tt", "no row, where and value"),
    ("no_values.csv", "nand_fall", "tt", "is missing"),
])
def test_bad_values_fail(name, row, corner, message):
    with pytest.raises(HandCheckError, match=message):
        read_values(CASES / name, row, corner)


def test_reads_ngspice_prints():
    text = "c_high = 9.888414e-15\nc_low = 1.031328e-14\n"
    assert read_prints(text, ["c_high", "c_low"]) == {"c_high": 9.888414e-15, "c_low": 1.031328e-14}


@pytest.mark.parametrize("text, message", [
    ("c_high = 9.8e-15\n", "c_low 0 times"),
    ("c_high = 9.8e-15\nc_low = nan\n", "no number"),
    ("c_high = 9.8e-15\nc_high = 9.9e-15\nc_low = 1e-14\n", "c_high 2 times"),
])
def test_bad_prints_fail(text, message):
    with pytest.raises(HandCheckError, match=message):
        read_prints(text, ["c_high", "c_low"])


def test_hand_delay_against_arithmetic():
    assert hand_delay(10e-15, 0.6, [150e-6, 130e-6]) == pytest.approx(10e-15 * 0.6 / 140e-6)


@pytest.mark.parametrize("capacitance, currents", [(0.0, [1e-4]), (1e-14, [1e-4, 0.0]), (1e-14, [])])
def test_hand_delay_refuses_nonsense(capacitance, currents):
    with pytest.raises(HandCheckError):
        hand_delay(capacitance, 0.6, currents)


def test_ratio_just_inside_and_outside_each_limit():
    assert judge(0.6001, 1.0, 0.6, 1.6) == pytest.approx(0.6001)
    assert judge(1.5999, 1.0, 0.6, 1.6) == pytest.approx(1.5999)
    with pytest.raises(HandCheckError, match="outside"):
        judge(0.5999, 1.0, 0.6, 1.6)
    with pytest.raises(HandCheckError, match="outside"):
        judge(1.6001, 1.0, 0.6, 1.6)


def test_factor_of_two_is_caught_both_ways():
    hand = 42.8e-12
    for wrong in (2 * 42.7e-12, 42.7e-12 / 2):
        with pytest.raises(HandCheckError):
            judge(wrong, hand, 0.6, 1.6)


def load_script():
    from conftest import bench_script
    return bench_script("nand_hand")


def test_stage_devices_pick_the_middle_stage(placements):
    script = load_script()
    stacks, pull_ups = script.stage_devices(placements["nand_stage"])
    assert len(stacks) == 2
    for upper, lower in stacks:
        assert upper.terminals["g"] == "N1" and lower.terminals["g"] == "EN"
        assert "N2" in (upper.terminals["d"], upper.terminals["s"])
    assert [d.fingers for d in pull_ups] == [2]
    with pytest.raises(HandCheckError, match="no stage"):
        script.stage_devices(placements["nand_stage"], "N3", "N1")


def test_missing_extraction_fails(tmp_path, capsys):
    script = load_script()
    code = script.main(["--extracted", str(tmp_path / "none.spice"), "--run", str(tmp_path / "run")])
    assert code == 1
    assert "run signoff first" in capsys.readouterr().err
