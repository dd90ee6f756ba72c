import copy

import pytest

from epitile import arbiter
from epitile.describe import DescriptionError, arbiter_devices, build, load
from epitile.placement import PlacementError

CELL = load("cells/arbiter.py")[0]

# the latch on the held tap and the held reference: (drain, gate, source) of every device that is not a
# dummy or in a series stack, by kind
EXPECTED = {
    ("sg13_lv_nmos", "REFH", "CKB", "REF"), ("sg13_lv_pmos", "REFH", "CK", "REF"),
    ("sg13_lv_nmos", "VSS", "REFH", "VSS"), ("sg13_lv_pmos", "VDD", "REFH", "VDD"),
    ("sg13_lv_nmos", "FOOT", "EN", "VSS"), ("sg13_lv_pmos", "HEAD", "ENB", "VDD"),
    ("sg13_lv_nmos", "T", "REFH", "FOOT"), ("sg13_lv_nmos", "REFH", "T", "FOOT"),
    ("sg13_lv_pmos", "T", "REFH", "HEAD"), ("sg13_lv_pmos", "REFH", "T", "HEAD"),
    ("sg13_lv_nmos", "EN", "CKB", "VSS"), ("sg13_lv_pmos", "EN", "CKB", "VDD"),
    ("sg13_lv_nmos", "ENB", "EN", "VSS"), ("sg13_lv_pmos", "ENB", "EN", "VDD"),
    ("sg13_lv_pmos", "SETB", "EN", "VDD"), ("sg13_lv_pmos", "SETB", "T", "VDD"),
    ("sg13_lv_pmos", "RSTB", "REFH", "VDD"), ("sg13_lv_pmos", "RSTB", "EN", "VDD"),
    ("sg13_lv_pmos", "Q", "QB", "VDD"), ("sg13_lv_pmos", "Q", "SETB", "VDD"),
    ("sg13_lv_pmos", "QB", "RSTB", "VDD"), ("sg13_lv_pmos", "QB", "Q", "VDD"),
}


def arbiter_sizes(kit):
    return arbiter_devices(CELL, kit)[0]


def connections(placement):
    """Every device that is not a dummy and not in the SR latch's series stacks, as (kind, gate, channel nets)."""
    found = set()
    for device in placement.devices:
        terms = device.terminals
        if device.dummy or terms["d"].startswith("x") or terms["s"].startswith("x"):
            continue
        found.add((device.kind, terms["g"], frozenset((terms["d"], terms["s"]))))
    return found


def nand_stacks(placement):
    """Series NMOS stacks of the NAND2 gates as (output, gate at the output, gate at VSS)."""
    stacks = []
    series = [device for device in placement.devices if device.kind == "sg13_lv_nmos" and device.terminals["d"].startswith("x")]
    for net in sorted({device.terminals["d"] for device in series}):
        pair = [device.terminals for device in series if device.terminals["d"] == net]
        top = next(terms for terms in pair if terms["s"] != "VSS")
        bottom = next(terms for terms in pair if terms["s"] == "VSS")
        stacks.append((top["s"], top["g"], bottom["g"]))
    return sorted(stacks)


def test_devices_are_the_latch_its_hold_and_the_sr_latch(kit):
    placement = build(CELL, kit)
    assert placement.ports == ["VDD", "VSS", "T", "REF", "CK", "CKB", "Q"]
    assert connections(placement) == {(kind, gate, frozenset((drain, source))) for kind, drain, gate, source in EXPECTED}
    assert nand_stacks(placement) == [("Q", "SETB", "QB"), ("QB", "RSTB", "Q"), ("RSTB", "REFH", "EN"), ("SETB", "T", "EN")]
    widths = {(device.terminals["g"], device.terminals["d"]): (device.w, device.fingers) for device in placement.devices}
    assert widths[("CKB", "REFH")] == (300, 2) and widths[("CK", "REFH")] == (2900, 2)
    assert widths[("EN", "FOOT")] == (600, 2) and widths[("ENB", "HEAD")] == (900, 2)


def test_the_latch_halves_mirror_each_other(kit):
    n, p, n_regions, p_regions = arbiter.rows(arbiter_sizes(kit))
    start = 4
    assert [gate.net for gate in n[start:start + 4]] == ["EN", "REFH", "T", "EN"]
    assert [gate.net for gate in p[start:start + 4]] == ["ENB", "REFH", "T", "ENB"]
    assert n_regions[start + 1] == "FOOT" and n_regions[start + 3] == "FOOT"
    assert p_regions[start + 1] == "HEAD" and p_regions[start + 3] == "HEAD"


def test_groups_join_on_their_supplies_or_across_a_break(kit):
    n, p, n_regions, p_regions = arbiter.rows(arbiter_sizes(kit))
    assert len(n_regions) == len(n) + 1 and len(p_regions) == len(p) + 1
    assert n_regions[0] == "REF" and n_regions[2] == arbiter.Break("REF", "VSS")
    assert n_regions[-1] == "VSS" and p_regions[-1] == "VDD"


def test_lanes_keep_each_constraint_apart():
    spans = {"low": (0, 1000), "middle": (500, 1500), "high": (0, 3000), "free": (2000, 2500)}
    lanes = arbiter.assign_lanes(spans, {("low", "middle"), ("middle", "high")}, 180)
    assert lanes["middle"] - lanes["low"] >= arbiter.APART
    assert lanes["high"] - lanes["middle"] >= arbiter.APART
    assert lanes["free"] == 0


def test_nets_that_overlap_take_separate_lanes():
    lanes = arbiter.assign_lanes({"left": (0, 1000), "right": (1100, 2000)}, set(), 180)
    assert lanes["left"] != lanes["right"]
    lanes = arbiter.assign_lanes({"left": (0, 1000), "right": (1180, 2000)}, set(), 180)
    assert lanes["left"] == lanes["right"]


def test_a_loop_of_constraints_is_refused():
    with pytest.raises(PlacementError, match="loop"):
        arbiter.assign_lanes({"a": (0, 10), "b": (0, 10)}, {("a", "b"), ("b", "a")}, 180)


def test_each_lane_carries_one_net_at_a_time(kit):
    placement = build(CELL, kit)
    lanes = {}
    for shape in placement.shapes:
        if shape.layer == "Metal1.drawing" and shape.net and shape.net not in ("VDD", "VSS"):
            lanes.setdefault(shape.box.y0, []).append(shape)
    for shapes in lanes.values():
        for first in shapes:
            for second in shapes:
                if first.net != second.net:
                    apart = max(second.box.x0 - first.box.x1, first.box.x0 - second.box.x1)
                    assert apart >= kit.rule("M1_b") or first.box.y1 <= second.box.y0 or second.box.y1 <= first.box.y0


@pytest.mark.parametrize("key, change, message", [
    ("hold_nmos", {"fingers": 1, "w": 0.6}, "hold_nmos is drawn in 2 fingers, not 1"),
    ("latch_nmos", {"fingers": 2, "w": 0.6}, "latch_nmos is drawn in 1 finger, not 2"),
    ("latch_pmos", {"device": "sg13_lv_nmos"}, "latch_pmos is drawn in the p row"),
    ("nand_nmos", {"l": 0.2}, "one gate length"),
    ("gating_pmos", {"w": 0.14}, "below the kit's minimum Activ width Act_a = 0.15 um"),
])
def test_sizes_that_cannot_be_drawn_are_refused(kit, key, change, message):
    cell = copy.deepcopy(CELL)
    cell[key].update(change)
    with pytest.raises(DescriptionError, match=message):
        build(cell, kit)


def test_a_missing_device_table_is_refused(kit):
    cell = copy.deepcopy(CELL)
    del cell["foot_nmos"]
    with pytest.raises(DescriptionError, match="foot_nmos must be a table"):
        build(cell, kit)


def test_inner_nets_are_named_for_the_benches(kit):
    placement = build(CELL, kit)
    assert {label.name for label in placement.labels} == {"REFH", "EN", "ENB", "FOOT", "HEAD", "SETB", "RSTB", "QB"}
