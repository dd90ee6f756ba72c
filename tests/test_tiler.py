import copy
import tomllib

import klayout.db as db
import pytest

from epitile.ring import clock_room, end_tile, route, stage_tile
from epitile.tiler import PlanError, plan_from_table, read_plan, tile
from conftest import CASES

PAIR = tomllib.loads((CASES / "plan_pair.toml").read_text())
PITCH = (50, 50)
SIZES = {"nand_nmos": 500, "nand_pmos": 500, "tap_nmos": 300, "tap_pmos": 450, "load_nmos": 300,
         "load_pmos": 450, "lap_nmos": 300, "lap_pmos": 450, "clock_nmos": 950, "clock_pmos": 950}


def stage(name, kit, band):
    return stage_tile(name, SIZES, 130, band, PITCH, False, kit, {side: clock_room(kit) for side in "np"})


@pytest.fixture(scope="module")
def tiles(kit):
    band = {"n": 950, "p": 950}
    room = {side: clock_room(kit) for side in "np"}
    return {"inverter": stage("inverter", kit, band), "end": end_tile("end", 130, band, PITCH, kit, room)}


def changed(**keys):
    table = copy.deepcopy(PAIR)
    for key, value in keys.items():
        if value is None:
            table.pop(key)
        else:
            table[key] = value
    return table


def test_tiles_abut_on_the_pitch(kit, tiles):
    array, core = tile(plan_from_table(PAIR, kit=kit), tiles, kit)
    names = [child.name for child in array.children]
    assert names == ["dummy_west0", "first", "second", "dummy_east0"]
    x = 0
    for child in array.children:
        assert (child.dx, child.dy) == (x, 0)
        assert child.dx % PITCH[0] == 0
        x += child.placement.boundary.width
    assert core.x1 == x
    assert array.boundary.x0 < core.x0 and array.boundary.x1 > core.x1
    assert {side for _, side, _ in array.ring} == {"north", "south", "east", "west"}


def test_nets_follow_the_plan(kit, tiles):
    array, _ = tile(plan_from_table(PAIR, kit=kit), tiles, kit)
    first = array.children[1]
    assert first.nets == {"VDD": "VDD", "VSS": "VSS", "A": "IN", "Y": "MID"}
    assert array.children[0].nets == {"VDD": "VDD", "VSS": "VSS"}


def test_a_net_between_tiles_gets_a_track(kit, tiles):
    array, _ = tile(plan_from_table(PAIR, kit=kit), tiles, kit)
    wires = route(array, kit)
    assert sorted(wires) == ["MID"]
    first, second = array.children[1], array.children[2]
    box = wires["MID"]
    assert box.x0 < first.dx + first.placement.access["Y"] and box.x1 > second.dx + second.placement.access["A"]


def test_no_net_between_tiles_draws_no_track(kit, tiles):
    apart = changed()
    apart["instance"]["second"]["nets"]["A"] = "IN2"
    array, _ = tile(plan_from_table(apart, kit=kit), tiles, kit)
    assert route(array, kit) == {}
    assert not [shape for shape in array.shapes if shape.layer == "Metal3.drawing"]


@pytest.mark.parametrize("style, net, side", [("ptap", "VSS", "south"), ("ntap", "VDD", "north")])
def test_the_ring_joins_the_rails_of_its_net_along_the_core_edge(kit, tiles, style, net, side):
    array, core = tile(plan_from_table(changed(guard_ring=style), kit=kit), tiles, kit)
    band = next(box for _, ring_side, box in array.ring if ring_side == side)
    y0, y1 = (band.y1, core.y0) if side == "south" else (core.y1, band.y0)
    assert y1 > y0
    metal = db.Region([db.Box(s.box.x0, s.box.y0, s.box.x1, s.box.y1) for s in array.shapes
                       if s.layer == "Metal1.drawing" and s.net == net])
    assert (db.Region(db.Box(core.x0, y0, core.x1, y1)) - metal).is_empty()
    other = "VDD" if net == "VSS" else "VSS"
    assert not any(s.net == other for s in array.shapes if s.layer == "Metal1.drawing")


def test_mirrored_columns_flip_every_second_tile(kit, tiles):
    array, _ = tile(plan_from_table(changed(mirror="columns", dummy_edges=[]), kit=kit), tiles, kit)
    first, second = array.children
    width = first.placement.boundary.width
    assert (first.flip_x, second.flip_x) == (False, True)
    assert second.dx == 2 * width


def test_dummy_rows_on_north_and_south(kit, tiles):
    plan = plan_from_table(changed(dummy_edges=["north", "south"], guard_ring="none"), kit=kit)
    array, core = tile(plan, {"inverter": tiles["inverter"], "end": tiles["inverter"]}, kit)
    rows = sorted({child.dy for child in array.children})
    assert len(rows) == 3 and core.y1 == 3 * tiles["inverter"].boundary.height
    assert sum(child.name.startswith("dummy_south") for child in array.children) == 2


@pytest.mark.parametrize("keys, message", [
    ({"rows": 2}, "2 \\[\\[row\\]\\] tables|rows = 2"),
    ({"columns": 3}, "has 2 tiles, but columns = 3"),
    ({"columns": 0}, "at least 1"),
    ({"row": [{"tiles": ["first", "first"]}]}, "placed more than once"),
    ({"row": [{"tiles": ["first", "third"]}]}, "placed but not defined \\['third'\\]"),
    ({"row": [{"tiles": ["first"]}], "columns": 1}, "defined but not placed \\['second'\\]"),
    ({"mirror": "diagonal"}, "mirror must be one of"),
    ({"guard_ring": "nwell"}, "guard_ring must be one of"),
    ({"dummy_edges": ["up"]}, "dummy_edges must name"),
    ({"dummy_edges": ["west", "west"]}, "dummy_edges must name"),
    ({"dummy": None}, "need a dummy tile kind"),
    ({"pitch": [0.052, 0.05]}, "off the kit's 5 nm grid"),
    ({"pitch": [0, 0.05]}, "positive number"),
    ({"pitch": [0.05]}, "pitch must be"),
    ({"ports": None}, "no 'ports'"),
    ({"spacing": 1}, "unknown keys \\['spacing'\\]"),
    ({"instance": {"first": {"kind": "inverter"}, "second": {"kind": "inverter", "flip": True}}}, "nothing else"),
])
def test_inconsistent_plans_are_refused(kit, keys, message):
    with pytest.raises(PlanError, match=message):
        plan_from_table(changed(**keys), kit=kit)


def test_garbled_and_missing_plans_are_refused(kit):
    with pytest.raises(PlanError, match="does not parse"):
        read_plan(CASES / "plan_garbled.toml", kit)
    with pytest.raises(PlanError, match="does not exist"):
        read_plan(CASES / "no_such_plan.toml", kit)


def test_tiles_must_suit_the_plan(kit, tiles):
    plan = plan_from_table(PAIR, kit=kit)
    with pytest.raises(PlanError, match="no tile is drawn for kinds \\['end'\\]"):
        tile(plan, {"inverter": tiles["inverter"]}, kit)
    coarse = plan_from_table(changed(pitch=[0.35, 0.05]), kit=kit)
    with pytest.raises(PlanError, match="off the plan's 0.35 by 0.05 um pitch"):
        tile(coarse, tiles, kit)
    wrong = changed()
    wrong["instance"]["first"]["nets"]["B"] = "X"
    with pytest.raises(PlanError, match="names \\['B'\\], which are no ports of inverter"):
        tile(plan_from_table(wrong, kit=kit), tiles, kit)


def test_rows_of_unequal_height_are_refused(kit, tiles):
    taller = stage("taller", kit, {"n": 1200, "p": 1250})
    assert taller.boundary.height != tiles["inverter"].boundary.height
    for pair in (("taller", "inverter"), ("inverter", "taller")):
        table = changed(dummy_edges=[])
        table["instance"]["first"]["kind"], table["instance"]["second"]["kind"] = pair
        with pytest.raises(PlanError, match="differ in height"):
            tile(plan_from_table(table, kit=kit), {**tiles, "taller": taller}, kit)
