import csv
import shutil

import pytest

from conftest import CASES, ROOT, bench_script
from epitile.budget import node_totals
from epitile.budget import read_netlist as read_capacitors
from epitile.handcheck import HandCheckError

NETLIST = CASES / "ring_hand_netlist.spice"
EXTRACTED = CASES / "ring_hand_extracted.spice"
# the ring before its arbiters: its wiring runs take a fifth of the block's, for cases that test another figure
RING_ONLY = CASES / "ring_hand_wiring_ring.spice"
REPORT = CASES / "ring_hand_report"


script = bench_script("ring_hand")


def with_logs(tmp_path, report=REPORT):
    """A copy of a stand-in signoff folder with a ring bench log at every corner. A case's own log is kept as
    run.txt, since logs are not committed, and a corner without one gets a log that prints the stage delays of
    values.csv in the order listed there, as ngspice prints a measure."""
    if not report.is_dir():
        return report
    copy = tmp_path / report.name
    shutil.copytree(report, copy)
    for kept in copy.glob("spec/ring/*/run.txt"):
        kept.rename(kept.with_suffix(".log"))
    values = copy / "spec" / "values.csv"
    if not values.is_file():
        return copy
    with values.open(newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] == "stage_delay" and row["where"]]
    for corner in dict.fromkeys(row["where"] for row in rows):
        log = copy / "spec" / "ring" / corner / "run.log"
        if not log.exists():
            log.parent.mkdir(parents=True)
            log.write_text("".join(f"stage_ps            =  {float(row['value']):.5e}\n"
                                   for row in rows if row["where"] == corner))
    return copy


def stand_in(tmp_path, report=REPORT, wiring=EXTRACTED):
    return ["--netlist", str(NETLIST), "--extracted", str(EXTRACTED), "--budget-netlist", str(wiring),
            "--signoff", str(with_logs(tmp_path, report)), "--run", str(tmp_path / "run")]


# netlists

def test_placement_netlist_flattens():
    devices = script.flatten(script.read_netlist(NETLIST), "ring_tdc")
    assert len(devices) == 480
    tap = next(d for d in devices if d.name == "XS4/XN6")
    assert tap.terminals == {"d": "XS4/TN", "g": "N4", "s": "T4", "b": "VSS"}
    assert (tap.w, tap.l, tap.fingers) == (800, 130, 2)
    clock = next(d for d in devices if d.name == "XS4/XP3")
    assert clock.terminals == {"d": "XS4/TP", "g": "CK", "s": "VDD", "b": "VDD"}
    load = next(d for d in devices if d.name == "XS4/XN7")
    assert load.terminals == {"d": "VSS", "g": "T4", "s": "VSS", "b": "VSS"}
    buffered = next(d for d in devices if d.name == "XS9/XP6")
    assert buffered.terminals == {"d": "LAP", "g": "LAPB", "s": "VDD", "b": "VDD"}
    assert (buffered.w, buffered.fingers) == (440, 2)
    stack = next(d for d in devices if d.name == "XS1/XN1")
    assert stack.terminals["g"] == "START" and stack.terminals["d"] == "XS1/X1"
    assert next(d for d in devices if d.name == "XS2/XN1").terminals["g"] == "VDD"


def test_rc_pieces_are_joined():
    devices = script.flatten(script.read_netlist(EXTRACTED), "ring_tdc")
    nets = {net for d in devices for net in d.terminals.values()}
    assert "N1" in nets and not [net for net in nets if "__" in net]


def test_wiring_counts_coupling_at_both_ends():
    nodes = script.switching_nodes(script.flatten(script.read_netlist(EXTRACTED), "ring_tdc"))
    wires = node_totals(*read_capacitors(EXTRACTED, "ring_tdc"), [nodes[role] for role in ("N1", "T1", "T9", "LB9", "LO9")])
    # N1 to VSS, VDD, N2, T1 and from N9; T1 to VSS, VDD, REF and from N1; T9 also from LB9; LAP has its port wire
    assert wires[nodes["N1"]] == pytest.approx((0.985 + 1.1 + 0.15 + 0.15 + 0.15) * 1e-15)
    assert wires[nodes["T1"]] == pytest.approx((2.4 + 2.9 + 0.4 + 0.15) * 1e-15)
    assert wires[nodes["T9"]] == pytest.approx((2.4 + 2.9 + 0.4 + 0.15 + 0.1) * 1e-15)
    assert wires[nodes["LB9"]] == pytest.approx((0.15 + 0.15 + 0.1) * 1e-15)
    assert wires[nodes["LO9"]] == pytest.approx((0.12 + 0.1 + 0.3) * 1e-15)


@pytest.mark.parametrize("name, message", [
    ("ring_hand_garbled.spice", "unparsed line 'M1"),
    ("ring_hand_bad_width.spice", "'wide', which is no number"),
    ("ring_hand_unclosed.spice", "has no .ends"),
    ("ring_hand_rc_short.spice", "not pieces of one net"),
    ("ring_hand_unknown_cell.spice", "no subcircuit of 8 ports"),
    ("ring_hand_twice.spice", "subcircuit ring_tdc is defined twice"),
    ("no_such_netlist.spice", "is missing"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(HandCheckError, match=message):
        script.flatten(script.read_netlist(CASES / name), "ring_tdc")


def test_wrong_top_cell_fails():
    with pytest.raises(HandCheckError, match="no subcircuit ring_top"):
        script.flatten(script.read_netlist(NETLIST), "ring_top")


def test_spice_values():
    assert script.spice_value("0.74u", "w") == pytest.approx(0.74e-6)
    assert script.spice_value("85.49999f", "ad") == pytest.approx(85.49999e-15)
    assert script.spice_value("1meg", "r") == pytest.approx(1e6)
    assert script.spice_value("5.161e-17", "c") == pytest.approx(5.161e-17)
    for text in ("nan", "1e999", "0.74 u", "u"):
        with pytest.raises(HandCheckError, match="no number"):
            script.spice_value(text, "w")


# switching nodes

def test_switching_nodes_by_role():
    placement = script.switching_nodes(script.flatten(script.read_netlist(NETLIST), "ring_tdc"))
    layout = script.switching_nodes(script.flatten(script.read_netlist(EXTRACTED), "ring_tdc"))
    roles = [f"{kind}{k}" for kind in ("N", "T") for k in range(1, 10)] + ["LB9", "LO9"]
    assert sorted(placement) == sorted(layout) == sorted(roles)
    assert placement["T3"] == layout["T3"] == "T3" and layout["N3"] == "N3"
    assert placement["LB9"] == layout["LB9"] == "LAPB" and placement["LO9"] == layout["LO9"] == "LAP"


def test_arbiter_gate_on_a_tap_is_no_inverter():
    # the arbiter's NAND2 pulls SETB up with its PMOS on T, but its NMOS on T stands in a stack
    devices = script.flatten(script.read_netlist(NETLIST), "ring_tdc")
    rails = script.held_rails(devices)
    assert "XS4/TP" in rails[0] and "XS4/TN" in rails[1]
    assert script.inverter_outputs(devices, "T4", rails) == set()
    assert script.inverter_outputs(devices, "N4", rails) == {"T4"}


@pytest.mark.parametrize("name, message", [
    ("ring_hand_unfrozen.spice", r"N2 should drive one inverter to T2, but drives \[\]"),
    ("ring_hand_tap_load.spice", r"T1 \(T1\) should drive no inverter, but drives \['XS1/LB'\]"),
    ("ring_hand_no_load.spice", r"T9 should drive one inverter to LB9, but drives \[\]"),
    ("ring_hand_lo_load.spice", r"LO9 \(LAP\) should drive nothing, but drives \['XS9/LX'\]"),
    ("ring_hand_lap_moved.spice", "the LAP buffer of stage 9 drives S9_LO, not the port LAP"),
])
def test_taps_and_lap_buffer_out_of_form_fail(name, message):
    devices = script.flatten(script.read_netlist(CASES / name), "ring_tdc")
    with pytest.raises(HandCheckError, match=message):
        script.switching_nodes(devices)


def test_missing_ring_node_fails():
    devices = script.flatten(script.read_netlist(NETLIST), "ring_tdc")
    with pytest.raises(HandCheckError, match=r"ring nodes \['N9'\]"):
        script.switching_nodes([d for d in devices if "N9" not in d.terminals.values()])


# hand figures

def test_resistance_against_arithmetic():
    assert script.resistance(150e-6, 133e-6) == pytest.approx((1.2 / 150e-6 + 0.6 / 133e-6) / 2)
    for full, half in ((0.0, 1e-4), (1e-4, -1e-6), (float("nan"), 1e-4)):
        with pytest.raises(HandCheckError, match="not both positive"):
            script.resistance(full, half)


def test_footprint_is_width_times_contacted_pitch(kit):
    devices = [d for d in script.flatten(script.read_netlist(NETLIST), "ring_tdc") if d.name.startswith("XS4/")]
    pitch = 130 + kit.rule("Cnt_a") + 2 * kit.rule("Cnt_f")
    # fingers narrower than a contact landing (0.30 um) count at the landing's height: the load copy and dummies
    widths = 4 * 0.66 + 2 * 1.2 + 2 * 0.4 + 4 * 0.66 + 2 * 1.8 + 2 * 0.74 + 8 * 0.3
    assert script.footprint(devices, kit) == pytest.approx(widths * pitch / 1000)


def test_a_narrow_finger_counts_its_landing(kit):
    pitch = 130 + kit.rule("Cnt_a") + 2 * kit.rule("Cnt_f")
    landing = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    narrow = script.Device("XN", "sg13_lv_nmos", 300, 130, 2, 0, 0, {})
    wide = script.Device("XN", "sg13_lv_nmos", 1480, 130, 2, 0, 0, {})
    assert script.footprint([narrow], kit) == pytest.approx(2 * landing * pitch / 1e6)
    assert script.footprint([wide], kit) == pytest.approx(1480 * pitch / 1e6)


def test_area_model_from_the_primitives(kit):
    model = script.area_model(ROOT / "cells" / "nand_stage.py", ROOT / "cells" / "guarded_nmos_row.py", kit)
    assert 2 < model.density < 5 and 3 < model.height < 5 and 0.3 < model.band < 1.5
    assert model.area(model.height / model.density) == pytest.approx(
        (1 + 2 * model.band) * (model.height + 2 * model.band))


def test_area_model_needs_a_guard_ring(kit):
    with pytest.raises(HandCheckError, match="draws no guard ring"):
        script.area_model(ROOT / "cells" / "nand_stage.py", ROOT / "cells" / "nmos_row.py", kit)


# windows

WINDOWS = [("stage delay", script.DELAY_LIMITS), ("supply current", script.SUPPLY_LIMITS),
           ("area", script.AREA_LIMITS), ("oscillation", script.OSCILLATION_LIMITS),
           ("ring node wiring", script.WIRING_LIMITS)]


@pytest.mark.parametrize("name, limits", WINDOWS)
def test_ratio_just_inside_and_outside_each_window(name, limits):
    low, high = limits
    hand = 100.0
    for signoff in (low * hand * 1.001, high * hand * 0.999):
        assert script.compare(name, signoff, hand, limits)[1] == "ok"
    for signoff in (low * hand * 0.999, high * hand * 1.001):
        ratio, verdict, failure = script.compare(name, signoff, hand, limits)
        assert verdict == "FAIL" and failure.startswith(f"{name}: ") and "outside" in failure


@pytest.mark.parametrize("name, limits", WINDOWS)
def test_factor_of_two_leaves_every_window(name, limits):
    low, high = limits
    assert high < 2 * low
    for step in range(11):
        ratio = low + (high - low) * step / 10
        for wrong in (2 * ratio, ratio / 2):
            assert script.compare(name, wrong, 1.0, limits)[1] == "FAIL"


def test_worst_picks_least_room_in_both_orders():
    limits = (0.6, 1.15)
    assert script.worst({1: 0.62, 2: 1.1}, *limits) == (1, 0.62)
    assert script.worst({1: 1.1, 2: 0.62}, *limits) == (2, 0.62)
    assert script.worst({1: 0.7, 2: 1.14}, *limits) == (2, 1.14)
    assert script.worst({1: 1.14, 2: 0.7}, *limits) == (1, 1.14)
    assert script.worst({4: 0.5, 5: 1.0}, *limits) == (4, 0.5)
    with pytest.raises(HandCheckError, match="no ratios"):
        script.worst({}, *limits)


# signoff report

def test_reads_the_stand_in_report(tmp_path):
    measured = script.read_signoff(with_logs(tmp_path), "ring_tdc")
    delays = measured["delays"]
    assert sorted(delays["fall"]) == sorted(delays["rise"]) == list(range(1, 10))
    assert delays["fall"][1] == pytest.approx(52.0938e-12)
    assert delays["rise"][2] == pytest.approx(51.798e-12)
    assert delays["rise"][1] == pytest.approx(52.0425e-12)
    assert delays["fall"][2] == pytest.approx(51.7581e-12)
    assert measured["supply"] == pytest.approx(293.696e-6)
    assert measured["area"] == pytest.approx(1479.707)


def test_reads_laps_at_every_corner_in_file_order(tmp_path):
    laps = script.read_signoff(with_logs(tmp_path), "ring_tdc")["laps"]
    assert list(laps) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert laps["ss_hot"][0] == 33 and laps["ff_cold"][0] == 53
    # lap 2 at tt: the stage delays of rows one to nine
    first_nine = (52.0938, 51.798, 51.836, 52.0154, 52.1441, 52.3433, 52.4903, 52.6221, 52.7401)
    assert laps["tt"] == (42, pytest.approx(sum(first_nine) * 1e-12))


@pytest.mark.parametrize("folder, message", [
    ("ring_hand_no_report", "report.json is missing: run signoff on ring_tdc first"),
    ("ring_hand_report_garbled", "is not JSON"),
    ("ring_hand_report_no_spec", "did not run the spec check"),
    ("ring_hand_report_bad_area", "ring_tdc.area_um2 reads '1479.7 um2'"),
    ("ring_hand_report_no_values", "values.csv is missing"),
    ("ring_hand_report_short", "tt/run.log: expected 18 stage_ps values, found 17"),
    ("ring_hand_report_short_corner", "ss_cold/run.log: expected 18 stage_ps values, found 17"),
    ("ring_hand_report_log_short", "tt/run.log: expected 18 stage_ps values, found 17"),
    ("ring_hand_report_log_long", "tt/run.log: expected 18 stage_ps values, found 19"),
    ("ring_hand_report_log_garbled", "stage_ps reads 'failed', which is no number"),
    ("ring_hand_report_log_other_run", "the log and the list come from different runs"),
    ("ring_hand_report_no_tt", "holds no stage_delay at tt"),
    ("ring_hand_report_no_corner", "line 23: stage_delay names no corner"),
    ("ring_hand_report_no_count", "expected one oscillation count at ff_hot, found 0"),
    ("ring_hand_report_laps_fraction", "oscillation at tt reads 42.5, which is no whole number of laps"),
    ("ring_hand_report_laps_zero", "oscillation at ss_cold reads 0 laps, but the ring bench timed its stages"),
])
def test_bad_reports_fail(tmp_path, folder, message):
    with pytest.raises(HandCheckError, match=message):
        script.read_signoff(with_logs(tmp_path, CASES / folder), "ring_tdc")


def test_missing_bench_log_fails():
    with pytest.raises(HandCheckError, match="tt/run.log is missing: run signoff first"):
        script.read_signoff(REPORT, "ring_tdc")


def test_a_repeated_stage_delay_keeps_its_place(tmp_path):
    # signoff lists stage 5 of lap 3 once, since it equals stage 3 of lap 3, and the log still has all 18
    folder = with_logs(tmp_path, CASES / "ring_hand_report_repeated")
    delays = script.read_signoff(folder, "ring_tdc")["delays"]
    assert delays["rise"][5] == delays["rise"][3] == pytest.approx(51.8907e-12)
    assert delays["fall"][6] == pytest.approx(52.3863e-12)
    assert delays["rise"][9] == pytest.approx(52.714e-12)


# whole check on the stand-in

def test_stand_in_passes(tmp_path, capsys):
    assert script.main(stand_in(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "falling output, least room at stage" in out and "rising output, least room at stage" in out
    assert "supply current at tt: signoff 293.7 uA" in out
    assert "area: signoff 1479.7 um2" in out and "arbiters and clock generator" in out
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        assert [line for line in out.splitlines() if line.startswith(corner + " ") and line.endswith("(ok)")]
    assert "ring node wiring at tt" in out and "least room at N" in out
    assert out.count("(ok") == 19


@pytest.mark.parametrize("folder, message", [
    ("ring_hand_report_supply_doubled", "supply current: simulated"),
    ("ring_hand_report_late_edge", "falling output of stage 5: simulated"),
    ("ring_hand_report_laps_halved", "oscillation at ss_hot: simulated 16 over hand"),
    ("ring_hand_report_laps_doubled", "oscillation at ff_cold: simulated 106 over hand"),
])
def test_stand_in_with_a_wrong_figure_fails(tmp_path, capsys, folder, message):
    assert script.main(stand_in(tmp_path, CASES / folder, wiring=RING_ONLY)) == 1
    captured = capsys.readouterr()
    assert message in captured.err and "FAIL" in captured.out
    assert "wiring of" not in captured.err


def test_netlist_changed_since_signoff_fails(tmp_path, capsys):
    assert script.main(stand_in(tmp_path, CASES / "ring_hand_report_stale")) == 1
    assert "ring_hand_netlist.spice has changed since signoff judged it" in capsys.readouterr().err


def test_netlist_that_signoff_did_not_judge_fails(tmp_path, capsys):
    arguments = stand_in(tmp_path)
    arguments[arguments.index("--netlist") + 1] = str(CASES / "ring_hand_extracted.spice")
    assert script.main(arguments) == 1
    assert "signoff judged no tests/cases/ring_hand_extracted.spice" in capsys.readouterr().err


def test_netlist_outside_the_project_fails(tmp_path, capsys):
    outside = tmp_path / "ring_tdc.spice"
    outside.write_bytes(NETLIST.read_bytes())
    arguments = stand_in(tmp_path)
    arguments[arguments.index("--netlist") + 1] = str(outside)
    assert script.main(arguments) == 1
    assert "is not the project's netlist" in capsys.readouterr().err


def test_missing_extraction_fails(tmp_path, capsys):
    code = script.main(["--netlist", str(NETLIST), "--signoff", str(with_logs(tmp_path)),
                        "--extracted", str(tmp_path / "none.spice"), "--run", str(tmp_path / "run")])
    assert code == 1
    assert "none.spice is missing: run signoff on ring_tdc first" in capsys.readouterr().err


def test_missing_budget_netlist_fails(tmp_path, capsys):
    arguments = stand_in(tmp_path)
    arguments[arguments.index("--budget-netlist") + 1] = str(tmp_path / "none.spice")
    assert script.main(arguments) == 1
    assert "none.spice is missing" in capsys.readouterr().err


# oscillation count

def laps_at(ratios):
    """Counts of 40 laps, with the lap time that puts each at the given ratio to the estimate."""
    return {"laps": {corner: (40, script.WINDOW * ratio / 40) for corner, ratio in ratios.items()}}


def test_oscillation_just_inside_and_outside(capsys):
    low, high = script.OSCILLATION_LIMITS
    assert script.oscillation_check(laps_at({"tt": low * 1.001, "ss_hot": high * 0.999})) == []
    failures = script.oscillation_check(laps_at({"tt": low * 0.999, "ss_hot": high * 1.001}))
    assert [failure.split(":")[0] for failure in failures] == ["oscillation at tt", "oscillation at ss_hot"]
    assert capsys.readouterr().out.count("(FAIL)") == 2


def test_oscillation_judges_every_corner_in_either_order():
    low, high = script.OSCILLATION_LIMITS
    for ratios in ({"tt": 1.0, "ff_hot": high * 1.01}, {"ff_hot": high * 1.01, "tt": 1.0}):
        failures = script.oscillation_check(laps_at(ratios))
        assert len(failures) == 1 and failures[0].startswith("oscillation at ff_hot: ")


def test_oscillation_window_allows_the_first_lap_and_rounding():
    # at 16 laps, N9's first crossing a lap and a half late and the last part-lap dropped, with laps 2% apart
    low, high = script.OSCILLATION_LIMITS
    assert low < 0.98 * (16 - 1.5) / 16 and 1.02 * (16 + 0.5) / 16 < high



# ring node wiring

RING = [f"N{k}" for k in range(1, 10)]


def test_probe_cell_brings_the_labelled_pieces_out():
    text, ports, pieces = script.probe_cell(EXTRACTED, "ring_tdc", RING)
    outputs = [f"Q{k}" for k in range(1, 10)]
    assert ports == ["VDD", "VSS", "START", "STOP", "LAP"] + outputs and pieces == [f"n{k}" for k in range(1, 10)]
    assert f".subckt ring_tdc VDD VSS START STOP LAP {' '.join(outputs)} n1 n2 n3 n4 n5 n6 n7 n8 n9" in text.splitlines()
    capacitors = [line for line in text.splitlines() if line.startswith("Cw")]
    assert len(capacitors) == 73
    bare, _, _ = script.probe_cell(EXTRACTED, "ring_tdc", RING, capacitors=False)
    assert not [line for line in bare.splitlines() if line[0] in "cC"]
    assert len(bare.splitlines()) == len(text.splitlines()) - 73


def test_wiring_deck_holds_the_static_ring():
    text, ports, _ = script.probe_cell(EXTRACTED, "ring_tdc", RING)
    deck = script.wiring_deck(text, ports, "ring_tdc", "models.lib", True).splitlines()
    assert ".lib models.lib mos_tt" in deck and "set num_threads=1" in deck and ".option klu" in deck
    outputs = " ".join(f"q{k}" for k in range(1, 10))
    assert f"xring vdd 0 0 0 lap {outputs} " + " ".join(f"probe_n{k}" for k in range(1, 10)) + " ring_tdc" in deck
    assert "vn1 probe_n1 0 dc 1.2 ac 0" in deck and "vn2 probe_n2 0 dc 0 ac 0" in deck
    assert "vn9 probe_n9 0 dc 1.2 ac 0" in deck
    assert deck.count("ac lin 1 1e+08 1e+08") == 9
    assert deck.index("alter @vn3[acmag] = 1") < deck.index("let c_n3 = imag(-i(vn3)) / (2 * pi * 1e+08)") \
        < deck.index("alter @vn3[acmag] = 0") < deck.index("alter @vn4[acmag] = 1")


@pytest.mark.parametrize("name, message", [
    ("ring_hand_wiring_unlabelled.spice", "ring_tdc has 0 nets named N5, so there is no labelled piece"),
    ("ring_hand_wiring_ports.spice", "no static level for port EN of ring_tdc"),
    ("ring_hand_garbled.spice", "unparsed line 'M1"),
    ("no_such_netlist.spice", "is missing"),
])
def test_bad_wiring_netlists_fail(name, message):
    with pytest.raises(HandCheckError, match=message):
        script.probe_cell(CASES / name, "ring_tdc", RING)


def test_wiring_values_from_ngspice():
    values = script.wiring_values((CASES / "ring_hand_wiring.out").read_text())
    assert list(values) == RING
    assert values["N1"] == pytest.approx(11.18179e-15) and values["N9"] == pytest.approx(10.38896e-15)


@pytest.mark.parametrize("name, message", [
    ("ring_hand_wiring_unheld.out", "N4 is not at its static level: its probe source carries -0.000305 A"),
    ("ring_hand_wiring_garbled.out", "printed c_n7 = nan, which is no number"),
    ("ring_hand_wiring_short.out", "printed c_n9 0 times"),
])
def test_bad_wiring_runs_fail(name, message):
    with pytest.raises(HandCheckError, match=message):
        script.wiring_values((CASES / name).read_text())


def wiring_at(ratios, budget=4e-15):
    """Budget sums and runs that put each node at the given ratio, with 7 fF of devices."""
    return ({node: budget for node in ratios},
            {node: (7e-15 + ratio * budget, 7e-15) for node, ratio in ratios.items()})


def test_wiring_just_inside_and_outside(capsys):
    low, high = script.WIRING_LIMITS
    inside = {node: 1.0 for node in RING} | {"N1": low * 1.001, "N9": high * 0.999}
    assert script.wiring_check(*wiring_at(inside)) == []
    outside = {node: 1.0 for node in RING} | {"N1": low * 0.999, "N9": high * 1.001}
    failures = script.wiring_check(*wiring_at(outside))
    assert [failure.split(":")[0] for failure in failures] == ["wiring of N1", "wiring of N9"]
    assert capsys.readouterr().out.count("(FAIL)") == 3


@pytest.mark.parametrize("ratios, expected", [
    ({"N1": 0.9, "N9": 1.04}, "N9"),
    ({"N9": 1.04, "N1": 0.9}, "N9"),
    ({"N1": 0.86, "N9": 1.0}, "N1"),
    ({"N9": 1.0, "N1": 0.86}, "N1"),
])
def test_wiring_least_room_in_either_order(capsys, ratios, expected):
    assert script.wiring_check(*wiring_at(ratios)) == []
    assert f"least room at {expected}: " in capsys.readouterr().out


def test_wiring_that_capacitors_do_not_raise_fails():
    budget, simulated = wiring_at({"N1": 1.0, "N2": 1.0})
    simulated["N2"] = (7e-15, 7.1e-15)
    with pytest.raises(HandCheckError, match="N2 reads 7.000 fF with the extracted capacitors and 7.100 fF without"):
        script.wiring_check(budget, simulated)


def test_wiring_without_a_budget_sum_fails():
    budget, simulated = wiring_at({"N1": 1.0, "N2": 1.0})
    del budget["N2"]
    with pytest.raises(HandCheckError, match="epitile.budget gave no sum for N2"):
        script.wiring_check(budget, simulated)


def test_wiring_window_holds_the_known_difference():
    # the static run read 2.0 to 2.7% low from wire resistance, and the own tap holds up to 8% of a node
    low, high = script.WIRING_LIMITS
    assert low < (1 - 0.027) * (1 - 0.08) and 1.01 < high < 2 * low
