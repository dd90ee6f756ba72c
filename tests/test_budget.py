import re

import pytest

from epitile.budget import BudgetError, farads, main, node_totals, read_netlist
from conftest import CASES

RING = CASES / "budget_ring.spice"


def totals(name, nodes, cell=None):
    capacitors, nets = read_netlist(CASES / name, cell)
    return {node: value * 1e15 for node, value in node_totals(capacitors, nets, nodes).items()}


def run(capsys, *arguments):
    code = main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_ring_nodes_summed_over_pieces_and_coupling():
    assert totals("budget_ring.spice", ["N1", "N2", "N3"]) == pytest.approx(
        {"N1": 2.001, "N2": 1.999, "N3": 1.0})


def test_pieces_summed_and_longer_name_kept_apart():
    assert totals("budget_pieces.spice", ["N1"]) == pytest.approx({"N1": 0.7})
    assert totals("budget_pieces.spice", ["N10"]) == pytest.approx({"N10": 0.8})


def test_coupling_counts_on_both_nodes():
    assert totals("budget_coupling.spice", ["N1", "N2"]) == pytest.approx({"N1": 0.25, "N2": 0.35})


def test_node_names_ignore_case():
    assert totals("budget_coupling.spice", ["n1"]) == pytest.approx({"n1": 0.25})


def test_value_forms():
    assert totals("budget_units.spice", ["A", "B", "C", "D"]) == pytest.approx(
        {"A": 1.2, "B": 1.2, "C": 1.2, "D": 1.2})


@pytest.mark.parametrize("text, value", [
    ("1.2f", 1.2e-15), ("1.2e-15", 1.2e-15), ("1.2fF", 1.2e-15), ("85.49999f", 85.49999e-15),
    ("0.1406p", 0.1406e-12), (".5f", 0.5e-15), ("2meg", 2e6), ("0", 0.0),
])
def test_farads(text, value):
    assert farads(text) == pytest.approx(value)


@pytest.mark.parametrize("text, message", [
    ("1.2.3f", "cannot read"), ("twelve", "cannot read"), ("-1f", "cannot read"),
    ("1.2x", "cannot read"), ("1e-15f", "exponent and a scale"),
])
def test_bad_values_fail(text, message):
    with pytest.raises(BudgetError, match=message):
        farads(text)


def test_node_just_above_fails_and_just_below_passes(capsys):
    code, out, _ = run(capsys, RING, "--nodes", "N1", "N2", "N3", "--max-ff", 2.0)
    assert code == 1
    lines = {line.split()[0]: line for line in out.splitlines()}
    assert lines["N1"].endswith("over")
    assert not lines["N2"].endswith("over")
    assert "FAIL: N1 over 2 fF" in out


def test_node_just_below_the_least_fails_and_at_it_passes(capsys):
    code, out, _ = run(capsys, RING, "--nodes", "N1", "N2", "N3", "--max-ff", 2.002, "--min-ff", 1.001)
    assert code == 1
    lines = {line.split()[0]: line for line in out.splitlines()}
    assert lines["N3"].endswith("under") and not lines["N2"].endswith("under")
    assert "FAIL: N3 under 1.001 fF" in out
    code, out, _ = run(capsys, RING, "--nodes", "N1", "N2", "N3", "--max-ff", 2.002, "--min-ff", 1.0)
    assert code == 0 and "PASS: every node within 1 to 2.002 fF" in out


def test_every_node_within_passes(capsys):
    code, out, _ = run(capsys, RING, "--nodes", "N1", "N2", "N3", "--max-ff", 2.002)
    assert code == 0
    assert "PASS" in out
    assert "over" not in out


def test_node_at_the_budget_passes(capsys):
    code, out, _ = run(capsys, CASES / "budget_exact.spice", "--nodes", "N1", "--max-ff", 0.6)
    assert code == 0
    assert "PASS" in out


@pytest.mark.parametrize("nodes", [["N1", "N2", "N3"], ["N3", "N2", "N1"], ["N2", "N1", "N3"]])
def test_worst_node_and_spread_in_any_order(capsys, nodes):
    code, out, _ = run(capsys, CASES / "budget_order.spice", "--nodes", *nodes, "--max-ff", 2.5)
    assert code == 1
    assert "largest N1 3.000 fF, smallest N2 1.000 fF, spread 2.000 fF" in out
    assert "FAIL: N1 over 2.5 fF" in out


def test_one_line_per_node_in_given_order(capsys):
    _, out, _ = run(capsys, CASES / "budget_order.spice", "--nodes", "N3", "N1", "--max-ff", 5)
    assert [line.split()[0] for line in out.splitlines()[1:3]] == ["N3", "N1"]
    assert out.splitlines()[1].split()[1:3] == ["2.000", "5.000"]


@pytest.mark.parametrize("name, arguments, message", [
    ("budget_absent.spice", ["--nodes", "N1"], "budget_absent.spice is missing"),
    ("budget_ring.spice", ["--nodes", "N1", "N7"], "no net N7"),
    ("budget_garbled.spice", ["--nodes", "N1"], r"budget_garbled.spice:4: cannot read value: '1.2.3f' is no SPICE number"),
    ("budget_scaled_exponent.spice", ["--nodes", "N1"], "exponent and a scale"),
    ("budget_extra_field.spice", ["--nodes", "N1"], "cannot read capacitor line"),
    ("budget_no_caps.spice", ["--nodes", "N1"], "holds no capacitor"),
    ("budget_two_cells.spice", ["--nodes", "N1"], "name one with --cell"),
    ("budget_two_cells.spice", ["--nodes", "N1", "--cell", "third"], "no .subckt third"),
    ("budget_unterminated.spice", ["--nodes", "N1"], "has no .ends"),
    ("budget_ring.spice", ["--nodes", "START"], "no capacitor touches START"),
])
def test_bad_input_fails_with_message(capsys, name, arguments, message):
    code, out, err = run(capsys, CASES / name, *arguments, "--max-ff", 3)
    assert code == 2
    assert out == ""
    assert re.search(message, err), err


def test_cell_chosen_by_name():
    assert totals("budget_two_cells.spice", ["N1"], cell="second") == pytest.approx({"N1": 3.0})


@pytest.mark.parametrize("arguments", [
    ["--nodes", "N1", "--max-ff", "0"],
    ["--nodes", "N1", "--max-ff", "nan"],
    ["--nodes", "N1", "n1", "--max-ff", "3"],
    ["--nodes", "N1", "--max-ff", "3", "--min-ff", "3"],
    ["--nodes", "N1", "--max-ff", "3", "--min-ff", "-1"],
])
def test_bad_options_refused(capsys, arguments):
    with pytest.raises(SystemExit) as stop:
        main([str(RING), *arguments])
    assert stop.value.code == 2
