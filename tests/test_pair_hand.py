import hashlib
import shutil
from dataclasses import replace

import pytest

from conftest import CASES, ROOT, bench_script
from epitile.handcheck import HandCheckError, judge
from epitile.placement import Device, Placement


script = bench_script("pair_hand")
DECK = ROOT / "benches" / "cross_pair.sp"
REPORT = CASES / "pair_hand_report"
EXTRACTED = CASES / "pair_hand_extracted.spice"
BIAS = {"gm_n": 154e-6, "gds_n": 9e-6, "gm_p": 123e-6, "gds_p": 7e-6}


# hand figure

def test_hand_tau_against_arithmetic():
    assert script.hand_tau(7.8e-15, BIAS) == pytest.approx(7.8e-15 / 261e-6)


@pytest.mark.parametrize("capacitance, changes, message", [
    (0.0, {}, "not positive"),
    (-1e-15, {}, "not positive"),
    (float("nan"), {}, "not positive"),
    (7.8e-15, {"gds_n": 300e-6}, "would not regenerate"),
    (7.8e-15, {"gm_n": 0.0, "gm_p": 16e-6}, "would not regenerate"),
    (7.8e-15, {"gm_p": float("nan")}, "would not regenerate"),
])
def test_hand_tau_refuses_nonsense(capacitance, changes, message):
    with pytest.raises(HandCheckError, match=message):
        script.hand_tau(capacitance, {**BIAS, **changes})


def test_ratio_just_inside_and_outside_each_limit():
    low, high = script.LIMITS
    hand = 30e-12
    for ratio in (low * 1.001, high * 0.999):
        assert judge(ratio * hand, hand, low, high) == pytest.approx(ratio)
    for ratio in (low * 0.999, high * 1.001):
        with pytest.raises(HandCheckError, match="outside"):
            judge(ratio * hand, hand, low, high)


def test_factor_of_two_is_caught_both_ways():
    low, high = script.LIMITS
    for step in range(11):
        ratio = low + (high - low) * step / 10
        for wrong in (2 * ratio, ratio / 2):
            with pytest.raises(HandCheckError):
                judge(wrong, 1.0, low, high)


# the pair and the deck's loads

def test_pair_size_of_the_cell(placements):
    size = script.pair_size(placements["cross_pair"])
    assert size == script.Size("sg13_lv_nmos", pytest.approx(1e-6), pytest.approx(0.13e-6), 2)


def pair_placement(a_gate="DB", b_gate="DA", b_width=1000, kind="sg13_lv_nmos"):
    bulk = "VSS" if kind == "sg13_lv_nmos" else "VDD"
    placement = Placement("case", ["DA", "DB", "S", bulk])
    placement.add_device(Device("N1", kind, 1000, 130, 2, 0, 0, {"d": "S", "g": a_gate, "s": "DA", "b": bulk}))
    placement.add_device(Device("N2", kind, b_width, 130, 2, 0, 0, {"d": "DB", "g": b_gate, "s": "S", "b": bulk}))
    return placement


@pytest.mark.parametrize("placement, message", [
    (pair_placement(a_gate="DA", b_gate="DB"), "no cross-coupled pair"),
    (pair_placement(b_gate="DB"), "no cross-coupled pair"),
    (pair_placement(b_width=500), "differ in size"),
    (pair_placement(kind="sg13_lv_pmos"), "completes an NMOS pair"),
])
def test_pairs_out_of_form_fail(placement, message):
    with pytest.raises(HandCheckError, match=message):
        script.pair_size(placement)


def test_extra_device_fails():
    placement = pair_placement()
    placement.add_device(replace(placement.devices[0], name="N3"))
    with pytest.raises(HandCheckError, match="no cross-coupled pair"):
        script.pair_size(placement)


def test_loads_of_the_bench_deck():
    assert script.deck_loads(DECK) == script.Size("sg13_lv_pmos", pytest.approx(1e-6), pytest.approx(0.13e-6), 2)


def edited_deck(tmp_path, old, new):
    text = DECK.read_text()
    assert old in text
    path = tmp_path / "deck.sp"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("XPB db da vdd", "XPB db db vdd", "no cross-coupled load"),
    ("XPB db da vdd vdd", "XPB db da vdd vss", "no cross-coupled load"),
    ("XPB db da vdd vdd sg13_lv_pmos w=1u", "XPB db da vdd vdd sg13_lv_pmos w=2u", "the loads differ"),
    ("XPB db da vdd vdd sg13_lv_pmos w=1u", "XPB db da vdd vdd sg13_lv_pmos w=wide", "no readable w"),
    ("XPB db da vdd vdd sg13_lv_pmos", "* XPB db da vdd vdd sg13_lv_pmos", r"found \['da'\]"),
    ("XPB db da", "XPB da db", "a second load drains da"),
])
def test_decks_out_of_form_fail(tmp_path, old, new, message):
    with pytest.raises(HandCheckError, match=message):
        script.deck_loads(edited_deck(tmp_path, old, new))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(HandCheckError, match="is missing"):
        script.deck_loads(tmp_path / "none.sp")


def test_extracted_ports_in_their_written_order():
    assert script.cell_nodes(EXTRACTED, "cross_pair") == ["0", "0", "db", "da"]


@pytest.mark.parametrize("old, new, message", [
    (".subckt cross_pair VSS S DB DA", ".subckt cross_pair VSS S DB DA EN", "has ports"),
    (".subckt cross_pair VSS S DB DA", ".subckt other_pair VSS S DB DA", "no subcircuit cross_pair"),
])
def test_extracted_out_of_form_fails(tmp_path, old, new, message):
    path = tmp_path / "extracted.spice"
    path.write_text(EXTRACTED.read_text().replace(old, new))
    with pytest.raises(HandCheckError, match=message):
        script.cell_nodes(path, "cross_pair")


# signoff report

def test_reads_the_tt_figure():
    tau, inputs = script.read_signoff(REPORT)
    assert tau == pytest.approx(29.60015e-12)
    assert inputs == {"benches/cross_pair.sp": hashlib.sha256(b"deck").hexdigest()}


def test_changed_input_fails():
    _, inputs = script.read_signoff(REPORT)
    script.same_as_judged(inputs, "benches/cross_pair.sp", b"deck")
    with pytest.raises(HandCheckError, match="has changed since signoff judged it"):
        script.same_as_judged(inputs, "benches/cross_pair.sp", b"deck\n")
    with pytest.raises(HandCheckError, match="judged no build/spice/cross_pair.spice"):
        script.same_as_judged(inputs, "build/spice/cross_pair.spice", b"deck")


def report_copy(tmp_path):
    folder = tmp_path / "report"
    shutil.copytree(REPORT, folder)
    return folder


@pytest.mark.parametrize("name, old, new, message", [
    ("report.json", None, None, "report.json is missing"),
    ("report.json", '"checks"', '"checks" "', "is not JSON"),
    ("report.json", '"spec"', '"lvs"', "did not run the spec check"),
    ("report.json", '{"benches/cross_pair.sp": "d830325906c3d540ae219e6aba0f243d52cd708feea68355a3f63f76aff8da33"}',
     '["benches/cross_pair.sp"]', "inputs is no table"),
    ("spec/values.csv", None, None, "values.csv is missing"),
    ("spec/values.csv", "pair_tau,tt,29.60015", "pair_tau,tt,twenty-nine", "reads 'twenty-nine'"),
    ("spec/values.csv", "pair_tau,tt,29.60015,ps,layout\n", "", "found 0"),
    ("spec/values.csv", "pair_tau,tt,29.60015", "pair_tau,tt,-29.60015", "reads -29.6"),
])
def test_bad_reports_fail(tmp_path, name, old, new, message):
    folder = report_copy(tmp_path)
    path = folder / name
    if old is None:
        path.unlink()
    else:
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    with pytest.raises(HandCheckError, match=message):
        script.read_signoff(folder)


def test_missing_extraction_fails(tmp_path, capsys):
    code = script.main(["--signoff", str(REPORT), "--extracted", str(tmp_path / "none.spice"),
                        "--run", str(tmp_path / "run")])
    assert code == 1
    assert "run signoff first" in capsys.readouterr().err
