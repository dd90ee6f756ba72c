import copy

import pytest

from epitile.describe import DescriptionError, load
from epitile.placement import Box, Placement, PlacementError
from epitile.ring import STACK, close_notches, reference_tile
from epitile.rows import Drawer
from conftest import ROOT, built

WIDE = {"nand_nmos": {"device": "sg13_lv_nmos", "w": 4.44, "l": 0.13, "fingers": 2},
        "nand_pmos": {"device": "sg13_lv_pmos", "w": 4.44, "l": 0.13, "fingers": 2}}


def test_reference_is_two_stacks_of_four_on_each_side(placements):
    ring = placements["ring_tdc"]
    reference = next(child for child in ring.children if child.nets.get("REF") == "REF").placement
    for kind in ("sg13_lv_nmos", "sg13_lv_pmos"):
        devices = [device for device in reference.devices if device.kind == kind and device.terminals["g"] == "REF"]
        assert len(devices) == 2 * STACK
        assert {device.terminals["g"] for device in reference.devices if device.kind == kind} == {"REF", "CKB"}
        # each stack touches REF once and its supply once
        ends = [net for device in devices for net in (device.terminals["d"], device.terminals["s"])]
        supply = "VSS" if kind.endswith("nmos") else "VDD"
        assert ends.count("REF") == 2 and ends.count(supply) == 2


def test_counter_fingers_sit_on_ckb_with_source_and_drain_on_ref(placements, ring_description):
    ring = placements["ring_tdc"]
    child = next(child for child in ring.children if child.placement.name == "ring_reference")
    assert child.nets["CKB"] == "CKB"
    for kind, key in (("sg13_lv_nmos", "counter_nmos"), ("sg13_lv_pmos", "counter_pmos")):
        counter = [device for device in child.placement.devices if device.kind == kind and device.terminals["g"] == "CKB"]
        assert counter, key
        assert all(device.terminals["d"] == device.terminals["s"] == "REF" for device in counter), key
        assert sum(device.fingers for device in counter) == ring_description[key]["fingers"]
        assert sum(device.w for device in counter) == round(ring_description[key]["w"] * 1000)


def test_reference_ckb_line_continues_the_stages(placements):
    ring = placements["ring_tdc"]
    lines = {child.name: next(pin for pin in child.placement.pins if pin.name == "CKB")
             for child in ring.children if child.name in ("s4", "reference")}
    assert lines["reference"].layer == lines["s4"].layer == "Metal2"
    assert (lines["reference"].box.y0, lines["reference"].box.y1) == (lines["s4"].box.y0, lines["s4"].box.y1)
    reference = next(child.placement for child in ring.children if child.name == "reference")
    assert (lines["reference"].box.x0, lines["reference"].box.x1) == (0, reference.boundary.width)


def test_taps_and_reference_are_named_in_the_top_cell(placements):
    labels = {label.name for label in placements["ring_tdc"].labels}
    assert {f"T{k}" for k in range(1, 10)} | {"REF"} <= labels
    assert not {"VDD", "VSS", "START", "LAP"} & labels


@pytest.mark.parametrize("key, change, message", [
    ("reference_nmos", {"fingers": 6}, "takes 8 fingers"),
    ("reference_pmos", {"device": "sg13_lv_nmos"}, "drawn in the p row"),
    ("reference_pmos", {"l": 0.2}, "the reference takes the stages' gate length"),
    ("counter_nmos", {"device": "sg13_lv_pmos"}, "counter_nmos is drawn in the n row"),
    ("counter_pmos", {"l": 0.2}, "the reference takes the stages' gate length"),
])
def test_a_bad_reference_is_refused(ring_description, kit, key, change, message):
    cell = copy.deepcopy(ring_description)
    cell[key].update(change)
    with pytest.raises(DescriptionError, match=message):
        built(cell, kit)


@pytest.mark.parametrize("fingers, message", [
    ((1, 1), r"counter_nmos and counter_pmos take one finger count of at least 2, not \[1\]"),
    ((4, 6), r"counter_nmos and counter_pmos take one finger count of at least 2, not \[4, 6\]"),
])
def test_counter_finger_counts_are_checked_at_load(ring_description, kit, fingers, message):
    cell = copy.deepcopy(ring_description)
    for key, count in zip(("counter_nmos", "counter_pmos"), fingers):
        cell[key]["fingers"] = count
    with pytest.raises(DescriptionError, match=message):
        built(cell, kit)


def test_a_stage_size_below_the_kit_minimum_is_refused_at_load(kit, tmp_path):
    text = (ROOT / "cells" / "ring_tdc.py").read_text()
    narrow = '    "stage_sizes": {"s5": {"nand_nmos": {"device": "sg13_lv_nmos", "w": 0.28, "l": 0.13, "fingers": 2}}},\n'
    anchor = '    "pins": {"VDD": "north"'
    assert anchor in text
    path = tmp_path / "ring_narrow_stage.py"
    path.write_text(text.replace(anchor, narrow + anchor))
    with pytest.raises(DescriptionError, match="Act_a"):
        load(path, kit)


def test_a_stage_of_its_own_size_gets_its_own_tile(ring_description, kit):
    cell = copy.deepcopy(ring_description)
    cell["stage_sizes"] = {"s5": WIDE}
    ring = built(cell, kit)
    kinds = {child.name: child.placement.name for child in ring.children}
    assert kinds["s5"] == "ring_stage_s5" and kinds["s4"] == "ring_stage"
    widths = {device.w for device in ring.children[[child.name for child in ring.children].index("s5")].placement.devices
              if device.terminals["g"] == "A"}
    assert 4440 in widths
    heights = {child.placement.boundary.height for child in ring.children if child.dy == 0}
    assert len(heights) == 1


@pytest.mark.parametrize("sizes, message", [
    ({"s10": WIDE}, "does not place"),
    ({"reference": WIDE}, "only stages take sizes"),
    ({"s5": {"wire": WIDE["nand_nmos"]}}, "no stage devices"),
    ({"s5": {"nand_nmos": dict(WIDE["nand_nmos"], fingers=4)}}, "takes 2 fingers"),
    ({"s5": {"nand_nmos": dict(WIDE["nand_nmos"], l=0.2)}}, "takes 2 fingers of the ring's gate length"),
    ({"s5": {"nand_nmos": WIDE["nand_pmos"]}}, "wrong row"),
    ({"s5": "wide"}, "table of device tables"),
    (["s5"], "must map stage instances"),
])
def test_bad_stage_sizes_are_refused(ring_description, kit, sizes, message):
    cell = copy.deepcopy(ring_description)
    cell["stage_sizes"] = sizes
    with pytest.raises(DescriptionError, match=message):
        built(cell, kit)


def test_tie_to_vdd_reaches_a_finger_narrower_than_the_band(kit):
    sizes = {"nand_nmos": 740, "nand_pmos": 740, "tap_nmos": 300, "tap_pmos": 450, "load_nmos": 150,
             "load_pmos": 220, "lap_nmos": 150, "lap_pmos": 220, "clock_nmos": 950, "clock_pmos": 950}
    from epitile.ring import stage_tile
    band = {"n": 2220, "p": 2220}
    tile = stage_tile("ring_stage", sizes, 130, band, (50, 50), False, kit)
    builder_rows = [shape for shape in tile.shapes if shape.layer == "GatPoly.drawing"]
    contacts = [shape for shape in tile.shapes if shape.layer == "Cont.drawing" and shape.net == "VDD"
                and shape.box.y0 > 0 and shape.box.x0 > 0]
    # the contact that ties B sits above the band and must join the poly of a 0.74 um finger below it
    gate_contacts = [contact for contact in contacts if any(
        poly.box.x0 <= contact.box.x0 and contact.box.x1 <= poly.box.x1 and poly.box.y0 <= contact.box.y0
        and contact.box.y1 <= poly.box.y1 for poly in builder_rows)]
    assert gate_contacts, "no poly-contacted VDD tie"
    contact = max(gate_contacts, key=lambda shape: shape.box.y0).box
    ties = [device for device in tile.devices if device.kind == "sg13_lv_pmos" and device.terminals["g"] == "VDD"]
    finger_top = max(device.y + device.w // device.fingers for device in ties)
    assert finger_top < contact.y0
    column = [poly.box for poly in builder_rows if poly.box.x0 < contact.x1 and contact.x0 < poly.box.x1
              or any(poly.box.x0 <= device.x <= poly.box.x1 for device in ties)]
    covered = finger_top
    for box in sorted(column, key=lambda box: box.y0):
        if box.y0 <= covered:
            covered = max(covered, box.y1)
    assert covered >= contact.y1, "poly from the finger to the tie contact is broken"


def notch_case(kit, gap, above=True):
    placement = Placement("notch", ["A"])
    drawer = Drawer(placement, kit)
    landing = Box(0, 0, 290, 200)
    shape = Box(-500, 200 + gap, 800, 400 + gap) if above else Box(-500, -200 - gap, 800, -gap)
    close_notches(drawer, landing, [shape], "A")
    return [s.box for s in placement.shapes]


def test_a_notch_under_a_metal2_space_is_filled(kit):
    assert notch_case(kit, 70) == [Box(0, 200, 290, 270)]
    assert notch_case(kit, 70, above=False) == [Box(0, -70, 290, 0)]


def test_a_gap_of_a_metal2_space_is_left(kit):
    space = kit.rule("Mn_b")
    assert notch_case(kit, space) == []
    assert notch_case(kit, space - 5) != []


def test_overlapping_or_distant_shapes_are_left(kit):
    assert notch_case(kit, 0) == []
    assert notch_case(kit, 1000) == []


def test_reference_tile_refuses_nothing_at_its_least_fingers(kit):
    sizes = {"reference_nmos": 150, "reference_pmos": 150, "counter_nmos": 150, "counter_pmos": 150,
             "counter_fingers": 2}
    tile = reference_tile("ring_reference", sizes, 130, {"n": 740, "p": 740}, (50, 50), kit)
    assert {pin.name for pin in tile.pins} == {"VDD", "VSS", "REF", "CKB"}
    assert next(pin for pin in tile.pins if pin.name == "CKB").layer == "Metal2"


def test_reference_tile_refuses_a_single_counter_finger(kit):
    sizes = {"reference_nmos": 150, "reference_pmos": 150, "counter_nmos": 150, "counter_pmos": 150,
             "counter_fingers": 1}
    with pytest.raises(PlacementError, match="at least two counter fingers on CKB, not 1"):
        reference_tile("ring_reference", sizes, 130, {"n": 740, "p": 740}, (50, 50), kit)


def test_a_variant_takes_the_ring_plan_under_its_own_name(ring_description, kit):
    cell = copy.deepcopy(ring_description)
    cell["name"] = "grid_ring_test"
    cell["variant_of"] = "ring_tdc"
    ring = built(cell, kit)
    assert ring.name == "grid_ring_test" and len(ring.children) == len(built(ring_description, kit).children)


def test_a_variant_of_another_ring_is_refused(ring_description, kit):
    cell = copy.deepcopy(ring_description)
    cell["name"] = "grid_ring_test"
    cell["variant_of"] = "other_ring"
    with pytest.raises(DescriptionError, match="is for ring_tdc"):
        built(cell, kit)
