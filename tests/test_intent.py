import os
import stat

import pytest

from epitile.intent import IntentError, compare, device_counts, main, netgen_result, read_netlist, spice_number
from conftest import CASES

INTENT = CASES / "intent_ring_tdc.spice"
PLACEMENT = CASES / "intent_placement.spice"
DONE = "Comparison output logged to file comp.out\nLVS Done.\n"


def both_orders(first, second):
    return [(first, second), (second, first)]


@pytest.mark.parametrize("placement", ["intent_placement.spice", "intent_placement_one_stage.spice"])
def test_correct_pair_matches_both_ways(placement):
    for first, second in both_orders(INTENT, CASES / placement):
        verdict = compare(first, second, "ring_tdc")
        assert verdict.matched, verdict.details
        assert verdict.details == []
        assert "112 devices" in verdict.line


@pytest.mark.parametrize("case, expected", [
    ("intent_tap_on_a.spice", "netgen: ring_tdc: Netlists do not match."),
    ("intent_tap_w610.spice", "property errors"),
    ("intent_no_lap_port.spice", "failed pin matching"),
])
def test_netgen_finds_the_fault(case, expected):
    for first, second in both_orders(INTENT, CASES / case):
        verdict = compare(first, second, "ring_tdc")
        assert not verdict.matched
        assert verdict.details[0].startswith("netgen: ")
        assert any(expected in detail for detail in verdict.details)
        assert "differ" in verdict.line


# both faults leave the flat circuits alike and only move LAP to another node
@pytest.mark.parametrize("case", ["intent_taps_shifted.spice", "intent_lap_from_lb.spice"])
def test_fault_seen_only_at_the_lap_pin(case):
    for first, second in both_orders(INTENT, CASES / case):
        verdict = compare(first, second, "ring_tdc")
        assert not verdict.matched
        assert verdict.details[0] == "netgen: Top level cell failed pin matching."
        assert "netgen: ring_tdc: Netlists do not match." not in verdict.details


def test_width_within_netgen_tolerance_still_fails():
    for first, second in both_orders(INTENT, CASES / "intent_tap_w605.spice"):
        verdict = compare(first, second, "ring_tdc")
        assert not verdict.matched
        assert not any(detail.startswith("netgen") for detail in verdict.details)
        assert any("9 x sg13_lv_nmos w=0.605u" in detail for detail in verdict.details)


def test_finger_count_fails_although_netgen_drops_ng():
    for first, second in both_orders(INTENT, CASES / "intent_tap_one_finger.spice"):
        verdict = compare(first, second, "ring_tdc")
        assert not verdict.matched
        assert not any(detail.startswith("netgen") for detail in verdict.details)
        assert any("w=0.6u l=0.13u ng=1" in detail for detail in verdict.details)
        assert any("w=0.6u l=0.13u ng=2" in detail for detail in verdict.details)


def test_port_order_fails():
    verdict = compare(INTENT, CASES / "intent_ports_swapped.spice", "ring_tdc")
    assert not verdict.matched
    assert verdict.details == ["ports of ring_tdc: intent VDD VSS START LAP, placement VDD VSS LAP START"]


def test_missing_file_fails(tmp_path):
    missing = tmp_path / "ring_tdc.spice"
    for first, second in both_orders(INTENT, missing):
        with pytest.raises(IntentError, match="does not exist"):
            compare(first, second, "ring_tdc")


def test_absent_cell_fails():
    with pytest.raises(IntentError, match="cell ring_tdx is not a subcircuit"):
        compare(INTENT, PLACEMENT, "ring_tdx")


def test_garbled_netlist_fails():
    for first, second in both_orders(INTENT, CASES / "intent_garbled.spice"):
        with pytest.raises(IntentError, match=r"intent_garbled.spice:19: unread line 'R1 LO VSS 1k'"):
            compare(first, second, "ring_tdc")


def test_missing_netgen_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(IntentError, match="netgen is not on PATH"):
        compare(INTENT, PLACEMENT, "ring_tdc")


def test_missing_setup_fails(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(IntentError, match="netgen setup .* does not exist"):
        compare(INTENT, PLACEMENT, "ring_tdc", pdk_root=tmp_path)


def fake_netgen(monkeypatch, tmp_path, script):
    tool = tmp_path / "bin" / "netgen"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")


def test_crashed_netgen_fails(monkeypatch, tmp_path):
    fake_netgen(monkeypatch, tmp_path, "echo 'segmentation fault' >&2\nexit 139\n")
    with pytest.raises(IntentError, match="netgen exited with 139: segmentation fault"):
        compare(INTENT, PLACEMENT, "ring_tdc")


def test_netgen_without_report_fails(monkeypatch, tmp_path):
    fake_netgen(monkeypatch, tmp_path, "echo 'LVS Done.'\n")
    with pytest.raises(IntentError, match="netgen wrote no report"):
        compare(INTENT, PLACEMENT, "ring_tdc")


def test_unreadable_report_fails(monkeypatch, tmp_path):
    fake_netgen(monkeypatch, tmp_path, "echo 'Circuits match uniquely.' > comp.out\necho 'LVS Done.'\n")
    with pytest.raises(IntentError, match="no final result"):
        compare(INTENT, PLACEMENT, "ring_tdc")


@pytest.mark.parametrize("stdout, report, message", [
    ("Reading netlist file\n", "Final result: Circuits match uniquely.\n", "stopped before"),
    (DONE, "Subcircuit summary:\n", "no final result"),
    (DONE, "Final result: \n.\n\n", "final result is empty"),
    ("Warning:  There were errors reading the setup file\n" + DONE, "Final result: Circuits match uniquely.\n", "setup file"),
])
def test_netgen_output_that_cannot_be_judged(stdout, report, message):
    with pytest.raises(IntentError, match=message):
        netgen_result(stdout, report)


def test_final_result_is_the_last_one():
    report = "Final result: Netlists do not match.\n\nFinal result: Circuits match uniquely.\n.\n"
    assert netgen_result(DONE, report) == ["Circuits match uniquely."]
    report = "Final result: Circuits match uniquely.\n.\n\nThe following cells had property errors:\n ring_stage\n"
    assert netgen_result(DONE, report) == ["Circuits match uniquely.", "The following cells had property errors:", "ring_stage"]


def test_spice_numbers():
    assert spice_number("0.74u", "here") == pytest.approx(0.74e-6)
    assert spice_number("1meg", "here") == pytest.approx(1e6)
    assert spice_number("6e-07", "here") == pytest.approx(6e-7)
    with pytest.raises(IntentError, match="here: '0.74x' is no SPICE number"):
        spice_number("0.74x", "here")


@pytest.mark.parametrize("line, message", [
    ("XN1 Y A VSS VSS sg13_lv_nmos l=0.13u ng=2", "has no w"),
    ("XN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=two", "ng=two m=1, which are no counts"),
    ("XN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u m=0", "ng=1 m=0, which are no counts"),
    ("XN1 Y A VSS VSS sg13_lv_nmos w=1u= l=0.13u", "'1u=' is no SPICE number"),
])
def test_bad_device_lines_fail(tmp_path, line, message):
    path = tmp_path / "cell.spice"
    path.write_text(f"* cell\n.subckt cell A Y VDD VSS\n{line}\n.ends\n")
    with pytest.raises(IntentError, match=message):
        device_counts(read_netlist(path), "cell", path)


@pytest.mark.parametrize("text, message", [
    (".subckt cell A\nXN1 A A A A nmos w=1u l=1u\n", "has no .ends"),
    (".ends\n", ".ends without .subckt"),
    ("XN1 A A A A nmos w=1u l=1u\n", "outside any subcircuit"),
    (".subckt cell A\n.subckt other A\n", ".subckt inside cell"),
    (".subckt cell A\n.ends\n.subckt cell A\n.ends\n", "defined twice"),
    (".subckt cell A\nX1 A cell\n.ends\n", "contains itself"),
    (".subckt cell A\nX1 A B other\n.ends\n.subckt other A\n.ends\n", "gives 2 nodes to other"),
    (".subckt cell A\n+ B\n.ends\n.include models.lib\n", "unread line '.include models.lib'"),
])
def test_bad_structure_fails(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n" + text)
    with pytest.raises(IntentError, match=message):
        device_counts(read_netlist(path), "cell", path)


def test_multiplier_counts_as_devices(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt cell A Y VSS\nXN1 Y A VSS VSS sg13_lv_nmos\n+ w=1u l=0.13u ng=2 m=3\n.ends\n")
    assert device_counts(read_netlist(path), "cell", path) == {("sg13_lv_nmos", 1000, 130, 2): 3}


def test_command_line_verdicts(capsys):
    assert main([str(INTENT), str(PLACEMENT), "ring_tdc"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1 and out[0].startswith("ring_tdc: intent matches placement")

    assert main([str(INTENT), str(CASES / "intent_tap_on_a.spice"), "ring_tdc"]) == 1
    captured = capsys.readouterr()
    assert len(captured.out.splitlines()) == 1 and "differ" in captured.out
    assert "ring_stage" in captured.err

    assert main([str(INTENT), str(CASES / "no_such.spice"), "ring_tdc"]) == 1
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1 and "intent check failed" in out[0] and "does not exist" in out[0]


def test_command_line_keeps_report(tmp_path, capsys):
    report = tmp_path / "comp.out"
    assert main([str(INTENT), str(PLACEMENT), "ring_tdc", "--report", str(report)]) == 0
    assert "Final result: Circuits match uniquely." in report.read_text()
