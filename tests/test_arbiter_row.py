import copy
import tomllib

import pytest

from epitile.arbiter import CLOCK_DEVICES, CLOCK_STAGES, clock_generator, clock_rows
from epitile.arbiter_row import COLUMN, MIRRORED, Verticals, column_tiles, rails, row_gap, spot, turned
from epitile.describe import DescriptionError
from epitile.placement import Box, Placement, PlacementError
from epitile.ring import join_band
from epitile.tiler import PlanError, plan_from_table
from conftest import CASES, ROOT, built


@pytest.fixture(scope="module")
def ring(placements):
    return placements["ring_tdc"]


def columns(ring):
    return {child.name: child for child in ring.children if child.placement.name in (COLUMN, MIRRORED)}


def test_each_arbiter_stands_over_its_stage(ring):
    stages = {child.nets["T"]: child for child in ring.children if "T" in child.nets and child.name.startswith("s")}
    for name, column in columns(ring).items():
        stage = stages[column.nets["T"]]
        assert column.dx == stage.dx, name
        assert column.placement.boundary.width == stage.placement.boundary.width, name


def test_neighbouring_arbiters_face_each_other_with_one_supply(ring):
    ordered = sorted(columns(ring).values(), key=lambda child: child.dx)
    for west, east in zip(ordered, ordered[1:]):
        west_rails, east_rails = rails(west), rails(east)
        facing = max(west_rails, key=west_rails.get)
        assert facing == min(east_rails, key=east_rails.get), (west.name, east.name)
        # VSS rails lie on each other, and VDD rails stand a rail's width apart
        apart = east_rails[facing] - west_rails[facing]
        assert apart == (0 if facing == "VSS" else 600), (west.name, east.name)


def test_turned_cell_fills_its_tile(ring_description, kit):
    arbiter = built(ring_description, kit).children[0].placement
    inner = next(child.placement for child in built(ring_description, kit).children
                 if child.placement.name == COLUMN).children[0]
    assert inner.rotate
    size = inner.placement.boundary
    placement = turned("column", inner.placement, 600, False)
    box = placement.children[0].box(size)
    assert (box.x0, box.y0, box.x1, box.y1) == (0, 600, size.height, size.width + 600)
    mirrored = turned("mirrored", inner.placement, 600, True)
    box = mirrored.children[0].box(size)
    assert (box.x0, box.x1) == (0, size.height)
    del arbiter


def test_an_arbiter_wider_than_the_stage_is_refused(ring_description, kit):
    ring = built(ring_description, kit)
    arbiter = next(child.placement for child in ring.children if child.placement.name == COLUMN).children[0].placement
    generator = next(child.placement for child in ring.children if child.placement.name == "clock_column").children[0].placement
    with pytest.raises(PlacementError, match="must fit the stage's column"):
        column_tiles(arbiter, generator, 600, 550, arbiter.boundary.height - 50, kit)
    long = Placement("long", ["VDD", "VSS"])
    long.boundary = Box(0, 0, arbiter.boundary.width + 50, 5000)
    with pytest.raises(PlacementError, match="longer than the arbiter's"):
        column_tiles(arbiter, long, 600, 550, arbiter.boundary.height, kit)
    del generator


def test_the_row_gap_keeps_the_wells_apart(kit):
    gap = row_gap(kit, 50)
    assert gap % 50 == 0
    assert gap >= kit.rule("NW_e") + kit.rule("NW_c")
    assert gap - 50 < kit.rule("NW_e") + kit.rule("NW_c")


def test_metal4_lines_of_two_nets_must_stand_apart(kit):
    lines = Verticals(kit)
    lines.claim("A", 1000, 0, 5000)
    lines.claim("A", 1200, 0, 5000)
    lines.claim("B", 2000, 0, 5000)
    lines.claim("B", 1000, 6000, 8000)
    with pytest.raises(PlacementError, match="meets that of A"):
        lines.claim("B", 1000 + kit.rule("Mn_b") + kit.rule("Mn_a") - 5, 1000, 2000)
    with pytest.raises(PlacementError, match="meets that of B"):
        lines.claim("A", 2000 - kit.rule("Mn_b") - kit.rule("Mn_a") + 5, 1000, 2000)


def test_a_lane_with_no_room_for_a_stack_is_refused(kit):
    placement = Placement("crowded", ["A"])
    placement.lanes = {"A": Box(0, 0, 1000, 160)}
    placement.add_shape("Metal2.drawing", Box(400, -500, 600, 700), "B")
    with pytest.raises(PlacementError, match="no room for a via stack"):
        spot(placement, "A", 500, kit)
    with pytest.raises(PlacementError, match="has no lane of net Q"):
        spot(placement, "Q", 500, kit)


def test_every_port_of_the_arbiter_keeps_a_stack(placements, kit):
    arbiter = placements["arbiter"]
    for port in ("T", "REF", "CK", "CKB", "Q"):
        along = arbiter.stacks[port]
        assert spot(arbiter, port, along, kit)[0] == along
    taken = sorted(arbiter.stacks.values())
    assert all(high - low >= 590 for low, high in zip(taken, taken[1:]))


def test_clock_fingers_too_narrow_to_join_the_taps_rails_are_refused(ring_description, kit):
    cell = copy.deepcopy(ring_description)
    least = join_band(kit, 300)
    narrow = round((least - 5) * 2 / 1000, 3)
    cell["clock_nmos"] = {"device": "sg13_lv_nmos", "w": narrow, "l": 0.13, "fingers": 2}
    with pytest.raises(DescriptionError, match=f"needs {least / 1000:g} um.*M1_a"):
        built(cell, kit)
    cell["clock_nmos"] = {"device": "sg13_lv_nmos", "w": round(least * 2 / 1000, 3), "l": 0.13, "fingers": 2}
    assert built(cell, kit).name == "ring_tdc"


@pytest.mark.parametrize("change, message", [
    ({"arbiter": 3}, "must name the arbiter's description file"),
    ({"arbiter": "cells/nand_stage.py"}, "exactly one arbiter"),
    ({"clock": "strong"}, "table of the clock generator's device tables"),
    ({"clock": {"stop_nmos": None}}, "clock lacks"),
    ({"clock": {"stop_nmos": {"device": "sg13_lv_pmos", "w": 2.7, "l": 0.13, "fingers": 3}}}, "drawn in the n row"),
    ({"clock": {"stop_pmos": {"device": "sg13_lv_pmos", "w": 2.3, "l": 0.13, "fingers": 4}}}, "one finger count"),
    ({"clock": {"stop_nmos": {"device": "sg13_lv_nmos", "w": 1.8, "l": 0.13, "fingers": 3},
                "stop_pmos": {"device": "sg13_lv_pmos", "w": 2.4, "l": 0.13, "fingers": 3}}},
     "stop stage takes an even finger count, not 3"),
    ({"clock": {"ck_pmos": {"device": "sg13_lv_pmos", "w": 12.8, "l": 0.2, "fingers": 8}}}, "one gate length"),
])
def test_bad_arbiter_or_clock_tables_are_refused(ring_description, kit, change, message):
    cell = copy.deepcopy(ring_description)
    for key, value in change.items():
        if key == "clock" and isinstance(value, dict):
            for device, table in value.items():
                if table is None:
                    del cell["clock"][device]
                else:
                    cell["clock"][device] = table
        else:
            cell[key] = value
    with pytest.raises(DescriptionError, match=message):
        built(cell, kit)


def test_a_generator_longer_than_the_arbiter_is_refused(ring_description, kit):
    cell = copy.deepcopy(ring_description)
    cell["clock"]["ck_nmos"] = {"device": "sg13_lv_nmos", "w": 24.0, "l": 0.13, "fingers": 30}
    cell["clock"]["ck_pmos"] = {"device": "sg13_lv_pmos", "w": 30.0, "l": 0.13, "fingers": 30}
    with pytest.raises(DescriptionError, match="longer than the arbiter's"):
        built(cell, kit)


def test_clock_rows_chain_six_inverters_west_to_east(kit):
    sizes = {key: 1000 for key in CLOCK_DEVICES}
    fingers = {stage: 2 for stage in CLOCK_STAGES}
    n, p, n_regions, p_regions = clock_rows(sizes, fingers)
    gates = [net for net in ("STOP", "STOPN", "STOPN", "STOPI", "STOPB", "STOPD") for _ in range(2)]
    outputs = ("STOPN", "STOPI", "STOPD", "STOPB", "CK", "CKB")
    assert [gate.net for gate in n] == gates
    assert [gate.net for gate in p] == gates
    assert n_regions == ["VSS", *[net for output in outputs for net in (output, "VSS")]]
    assert p_regions == ["VDD", *[net for output in outputs for net in (output, "VDD")]]
    with pytest.raises(PlacementError, match="the clock generator's stop stage takes an even finger count, not 3"):
        clock_rows(sizes, dict(fingers, stop=3))
    placement, _ = clock_generator("clock", sizes, fingers, 130, kit, 14150)
    assert placement.boundary.width == 14150


def test_generator_holds_the_described_inverters_and_fits_the_arbiter(ring, ring_description):
    column = next(child.placement for child in ring.children if child.placement.name == COLUMN)
    clock = next(child.placement for child in ring.children if child.placement.name == "clock_column")
    generator = clock.children[0].placement
    assert generator.boundary.width == column.children[0].placement.boundary.width
    assert clock.boundary.height == column.boundary.height
    chain = (("input", "STOP", "STOPN"), ("buffer", "STOPN", "STOPI"), ("predrive", "STOPN", "STOPD"),
             ("stop", "STOPI", "STOPB"), ("ck", "STOPB", "CK"), ("ckb", "STOPD", "CKB"))
    expected = set()
    for stage, gate, output in chain:
        for side, supply in (("n", "VSS"), ("p", "VDD")):
            table = ring_description["clock"][f"{stage}_{side}mos"]
            expected.add((f"sg13_lv_{side}mos", gate, output, supply, table["fingers"], round(table["w"] * 1000)))
    # one inverter a row in each stage
    found = {(device.kind, device.terminals["g"], device.terminals["d"], device.terminals["s"], device.fingers, device.w)
             for device in generator.devices if not device.dummy}
    assert found == expected
    assert len([device for device in generator.devices if not device.dummy]) == len(expected)


def test_a_row_without_ends_may_hold_its_own_count(kit):
    table = tomllib.loads((CASES / "plan_pair.toml").read_text())
    table["rows"] = 2
    table["row"] = [{"tiles": ["first", "second"]}, {"tiles": ["third"], "ends": False}]
    table["instance"]["third"] = {"kind": "inverter"}
    plan = plan_from_table(table, kit=kit)
    assert plan.bare == (1,)
    table["row"][1]["ends"] = "no"
    with pytest.raises(PlanError, match="ends must be true or false"):
        plan_from_table(table, kit=kit)
    table["row"][1]["ends"] = False
    table["dummy_edges"] = ["west", "north"]
    with pytest.raises(PlanError, match="north and south dummy edges"):
        plan_from_table(table, kit=kit)
    table["dummy_edges"] = ["west", "east"]
    table["row"][1] = {"tiles": ["third"]}
    with pytest.raises(PlanError, match="has 1 tiles, but columns = 2"):
        plan_from_table(table, kit=kit)
