import itertools

import klayout.db as kdb
import pytest

from epitile.describe import DescriptionError, build, load
from epitile.pair import cross_pair, pair_order, pair_regions
from epitile.placement import PlacementError
from conftest import CASES

PAIR = {
    "name": "case_pair",
    "primitive": "cross_pair",
    "device": {"device": "sg13_lv_nmos", "w": 1.0, "l": 0.13, "fingers": 2},
    "pins": {"DA": "west", "DB": "east", "S": "west", "VSS": "south"},
}


def pair_cell(**changes):
    cell = dict(PAIR, device=dict(PAIR["device"]))
    cell["device"].update(changes)
    if cell["device"]["device"] == "sg13_lv_pmos":
        cell["pins"] = {"DA": "west", "DB": "east", "S": "west", "VDD": "north"}
    return cell


def centroid(builder, side, net):
    gates = builder.rows[side][0]
    columns = [builder.x_gate[column] for column, gate in enumerate(gates) if gate.net == net and gate.contact != "rail"]
    return sum(columns) / len(columns)


@pytest.mark.parametrize("kind, supply", [("sg13_lv_nmos", "VSS"), ("sg13_lv_pmos", "VDD")])
def test_ports_and_devices(kit, kind, supply):
    placement = build(pair_cell(device=kind), kit)
    assert placement.ports == ["DA", "DB", "S", supply]
    devices = [device for device in placement.devices if not device.dummy]
    assert len(devices) == 2
    crossed = {}
    for device in devices:
        terms = device.terminals
        assert device.kind == kind and terms["b"] == supply
        assert (device.w, device.l, device.fingers) == (1000, 130, 2)
        drain = ({terms["d"], terms["s"]} - {"S"}).pop()
        crossed[drain] = terms["g"]
    assert crossed == {"DA": "DB", "DB": "DA"}
    dummies = [device for device in placement.devices if device.dummy]
    assert len(dummies) == 2 and all(set(d.terminals.values()) == {supply} for d in dummies)


def test_two_fingers_are_drawn_common_centroid(kit):
    assert pair_order(2) == ["A", "B", "B", "A"]
    assert pair_regions(pair_order(2)) == ["DA", "S", "DB", "S", "DA"]
    _, builder = cross_pair("case", "n", 500, 130, 2, kit)
    nets = [gate.net for gate in builder.rows["n"][0]]
    assert nets == ["VSS", "DB", "DA", "DA", "DB", "VSS"]
    assert centroid(builder, "n", "DA") == centroid(builder, "n", "DB")


@pytest.mark.parametrize("fingers", [4, 6])
def test_even_counts_keep_one_centroid(kit, fingers):
    _, builder = cross_pair("case", "p", 300, 130, fingers, kit)
    assert centroid(builder, "p", "DA") == centroid(builder, "p", "DB")
    regions = pair_regions(pair_order(fingers))
    assert regions.count("S") == fingers


def test_one_finger_each_is_drawn_a_b(kit):
    assert pair_order(1) == ["A", "B"]
    assert pair_regions(["A", "B"]) == ["DA", "S", "DB"]
    placement, _ = cross_pair("case", "n", 500, 130, 1, kit)
    assert sorted(d.fingers for d in placement.devices if not d.dummy) == [1, 1]


@pytest.mark.parametrize("fingers", [3, 5, 0, -2, 2.0, True])
def test_undrawable_finger_counts_are_refused(fingers):
    with pytest.raises(PlacementError, match="cross-coupled pair"):
        pair_order(fingers)


def test_three_fingers_are_refused_at_load(kit):
    with pytest.raises(DescriptionError, match=r"cell pair_three_fingers device: a cross-coupled pair is drawn A B "
                                               r"with 1 finger per device or common-centroid \(A B B A\) with an "
                                               r"even count, so 3 fingers per device cannot be drawn"):
        load(CASES / "pair_three_fingers.py", kit)


def test_narrow_pair_is_refused_at_load_with_the_kit_rule(kit):
    least = kit.value("Act_a")
    with pytest.raises(DescriptionError, match=rf"cell pair_narrow device: sg13_lv_nmos finger width 0.145 um is "
                                               rf"below the kit's minimum Activ width Act_a = {least:g} um"):
        load(CASES / "pair_narrow.py", kit)


@pytest.mark.parametrize("changes", [{"w": 0.3, "fingers": 2}, {"w": 0.15, "fingers": 1}, {"l": 0.13}])
def test_just_at_the_limits_builds(kit, changes):
    placement = build(pair_cell(**changes), kit)
    assert len([d for d in placement.devices if not d.dummy]) == 2


def test_pair_takes_no_other_keys(kit):
    with pytest.raises(DescriptionError, match="unknown keys"):
        build(dict(pair_cell(), stages=2), kit)


@pytest.mark.parametrize("kind, width, fingers", [("n", 150, 1), ("n", 2000, 2), ("p", 500, 4), ("p", 150, 2)])
def test_metal_of_different_nets_never_touches(kit, kind, width, fingers):
    placement, _ = cross_pair("case", kind, width, 130, fingers, kit)
    for layer in ("Metal1.drawing", "Metal2.drawing"):
        nets = {}
        for shape in placement.shapes:
            if shape.layer == layer:
                assert shape.net, f"{layer} shape {shape.box} has no net"
                box = shape.box
                nets.setdefault(shape.net, kdb.Region()).insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
        for (one, first), (other, second) in itertools.combinations(nets.items(), 2):
            assert (first.sized(1) & second).is_empty(), f"{layer}: {one} touches {other}"
