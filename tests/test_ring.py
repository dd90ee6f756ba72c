import os

import klayout.db as kdb
import pytest

from epitile.__main__ import build_cells
from epitile.describe import DescriptionError, build, load
from epitile.gds import write_gds
from epitile.tiler import read_plan
from conftest import CASES, ROOT

NODES = [f"N{k}" for k in range(1, 10)]


@pytest.fixture(scope="module")
def ring(placements):
    return placements["ring_tdc"]


def stage_of(ring):
    """{stage number: its instance}, from the nets the plan gives each stage."""
    stages = {}
    for child in ring.children:
        output = child.nets.get("Y", "")
        if output in NODES:
            stages[int(output[1:])] = child
    return stages


def test_nine_stages_close_one_inverting_ring(ring):
    stages = stage_of(ring)
    assert sorted(stages) == list(range(1, 10))
    for k, child in stages.items():
        assert child.nets["A"] == f"N{9 if k == 1 else k - 1}"
    assert stages[1].nets["EN"] == "START"
    assert all("EN" not in child.placement.ports for k, child in stages.items() if k > 1)
    assert (stages[9].nets["LB"], stages[9].nets["LO"]) == ("LAPB", "LAP")
    assert all("LO" not in child.nets for k, child in stages.items() if k < 9)


def test_stage_inputs_b_sit_at_vdd_after_the_first(ring):
    stages = stage_of(ring)
    tied = stages[2].placement
    gates = {device.terminals["g"] for device in tied.devices}
    assert "VDD" in gates and "EN" not in gates


def test_every_ring_wire_spans_at_most_two_stage_tiles(ring):
    stages = stage_of(ring)
    order = sorted(stages, key=lambda k: stages[k].dx)
    position = {k: order.index(k) for k in stages}
    for k in stages:
        following = 1 if k == 9 else k + 1
        assert abs(position[following] - position[k]) <= 2, f"N{k}"


def test_ring_nodes_are_labelled_on_metal3_in_the_top_cell(ring, kit, tmp_path):
    path = tmp_path / "ring_tdc.gds"
    write_gds(ring, path, kit)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    metal = layout.find_layer(*kit.layer("Metal3.drawing"))
    text = layout.find_layer(*kit.layer("Metal3.text"))
    drawn = kdb.Region(top.begin_shapes_rec(metal))
    labels = {}
    for shape in top.shapes(text).each():
        point = shape.text.trans.disp
        probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        labels[shape.text.string] = (probe & drawn).count() > 0
    assert all(labels.get(node) for node in NODES), labels


def test_tiles_abut_with_no_gap(ring):
    rows = {}
    for child in ring.children:
        rows.setdefault(child.dy, []).append(child)
    assert len(rows) == 2
    for row in rows.values():
        x = row[0].dx
        for child in row:
            assert child.dx == x
            x += child.placement.boundary.width


def test_the_plan_in_plans_is_the_ring_cells(kit):
    plan = read_plan(ROOT / "plans" / "ring_tdc.toml", kit)
    assert plan.cell == "ring_tdc" and plan.guard_ring == "ptap"
    assert set(plan.dummy_edges) == {"west", "east"}


def test_a_garbled_plan_refuses_the_cell_and_writes_nothing(kit, tmp_path):
    text = (ROOT / "cells" / "ring_tdc.py").read_text()
    assert '"plans/ring_tdc.toml"' in text
    description = tmp_path / "ring_bad_plan.py"
    description.write_text(text.replace('"plans/ring_tdc.toml"', f'"{CASES / "plan_garbled.toml"}"'))
    out = tmp_path / "build"
    with pytest.raises(DescriptionError, match="does not parse"):
        build_cells([ROOT / "cells" / "nand_stage.py", description], out, kit.name)
    assert not any(out.rglob("*.gds")) and not any(out.rglob("*.spice"))


def test_a_plan_for_another_cell_is_refused(kit):
    cell = load(ROOT / "cells" / "ring_tdc.py", kit)[0]
    cell["name"] = "other_ring"
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        with pytest.raises(DescriptionError, match="is for ring_tdc"):
            build(cell, kit)
    finally:
        os.chdir(here)
