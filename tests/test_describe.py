import runpy
import tomllib

import pytest

from epitile.__main__ import build_cells
from epitile.describe import DescriptionError, build, load
from conftest import CASES, CELL_FILES, ROOT

ROW = {
    "name": "case_row",
    "primitive": "device_row",
    "device": {"device": "sg13_lv_nmos", "w": 1.48, "l": 0.13, "fingers": 2},
    "pins": {"D": "east", "G": "west", "VSS": "south"},
}


def with_changes(**changes):
    cell = dict(ROW)
    cell["device"] = dict(ROW["device"])
    for key, value in changes.items():
        if key in cell["device"]:
            cell["device"][key] = value
        else:
            cell[key] = value
    return cell


def test_every_cell_builds(kit):
    assert CELL_FILES
    for path in CELL_FILES:
        cells = load(path, kit)
        if path.stem != "size_grid":
            assert [cell["name"] for cell in cells] == [path.stem]
        for cell in cells:
            assert build(cell, kit).name == cell["name"]


def test_signoff_lists_every_cell():
    listed = []
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        table = tomllib.loads(config.read_text())
        if "library" in table:
            listed += table["library"]["cells"]
    described = [cell["name"] for path in CELL_FILES for cell in load(path)]
    assert sorted(listed) == sorted(described)


def test_missing_description():
    with pytest.raises(DescriptionError, match="does not exist"):
        load(CASES / "no_such_cell.py")


def test_garbled_description():
    with pytest.raises(DescriptionError, match="does not parse: line 3"):
        load(CASES / "garbled_cell.py")


def test_description_without_cell_table():
    with pytest.raises(DescriptionError, match="defines no CELL table"):
        load(CASES / "cell_without_table.py")


@pytest.mark.parametrize("changes, message", [
    ({"w": 1.483}, "off the 5 nm grid"),
    ({"w": -1.48}, "positive number"),
    ({"l": 0.12}, "below the kit's minimum"),
    ({"w": "wide"}, "positive number of um, not 'wide'"),
    ({"w": 0}, "positive number"),
    ({"l": -0.13}, "positive number"),
    ({"fingers": 2.0}, "positive whole number"),
    ({"fingers": 0}, "positive whole number"),
    ({"device": "sg13_hv_nmos"}, "is not one of"),
    ({"primitive": "inverter"}, "primitive 'inverter'"),
    ({"colour": "red"}, "unknown keys"),
    ({"ring": "ntap"}, "does not suit"),
    ({"pins": {"D": "east", "G": "west"}}, "port VSS has no side"),
    ({"pins": {"D": "east", "G": "up", "VSS": "south"}}, "side 'up'"),
])
def test_bad_descriptions_fail_clearly(kit, changes, message):
    with pytest.raises(DescriptionError, match=message):
        build(with_changes(**changes), kit)


def test_gate_length_just_at_the_minimum_builds(kit):
    placement = build(with_changes(l=0.13), kit)
    assert all(device.l == 130 for device in placement.devices)


def test_width_just_below_the_minimum_is_refused_at_load(kit):
    least = kit.value("Act_a")
    with pytest.raises(DescriptionError, match=rf"cell narrow_finger device: sg13_lv_nmos finger width 0.145 um "
                                               rf"is below the kit's minimum Activ width Act_a = {least:g} um"):
        load(CASES / "narrow_finger.py", kit)


def test_length_just_below_the_minimum_is_refused_at_load(kit):
    least = kit.value("Gat_a2")
    with pytest.raises(DescriptionError, match=rf"cell short_gate device: sg13_lv_pmos l = 0.125 um is below "
                                               rf"the kit's minimum gate length Gat_a2 = {least:g} um"):
        load(CASES / "short_gate.py", kit)


def test_the_minimum_itself_builds(kit):
    [cell] = load(CASES / "minimum_row.py", kit)
    placement = build(cell, kit)
    device = next(d for d in placement.devices if not d.dummy)
    assert (device.w, device.l, device.fingers) == (150, 130, 1)


def test_odd_finger_counts_build(kit):
    for fingers in (1, 3, 5, 7):
        placement = build(with_changes(fingers=fingers, w=round(0.3 * fingers, 2)), kit)
        device = next(d for d in placement.devices if not d.dummy)
        assert (device.w, device.fingers) == (300 * fingers, fingers)
        assert len([d for d in placement.devices if d.dummy]) == 2


def test_refused_cell_writes_nothing(kit, tmp_path):
    with pytest.raises(DescriptionError, match="below the kit's minimum"):
        build_cells([CASES / "minimum_row.py", CASES / "narrow_finger.py"], tmp_path, kit.name)
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]


@pytest.mark.parametrize("case, message", [
    ("both_tables.py", "defines both CELL and CELLS"),
    ("unnamed_cells.py", "every table in CELLS needs a name"),
    ("cells_twice.py", r"names \['twice'\] more than once"),
])
def test_bad_cell_lists_fail_clearly(kit, case, message):
    with pytest.raises(DescriptionError, match=message):
        load(CASES / case, kit)


def test_size_grid_holds_the_widths_fingers_and_lengths(kit):
    cells = runpy.run_path(str(ROOT / "cells" / "size_grid.py"))["CELLS"]
    rows = [cell for cell in cells if cell["primitive"] == "device_row"]
    sizes = {(cell["device"]["device"], round(cell["device"]["w"] / cell["device"]["fingers"] * 1000),
              cell["device"]["fingers"]) for cell in rows}
    for kind in ("sg13_lv_nmos", "sg13_lv_pmos"):
        for width in (150, 200, 300, 500, 1000, 2000):
            for fingers in (1, 2, 4):
                assert (kind, width, fingers) in sizes
        lengths = {cell["device"]["l"] for cell in rows if cell["device"]["device"] == kind}
        assert min(lengths) == kit.value("Gat_a1") and max(lengths) >= 1.0
        assert any(cell.get("ring") for cell in rows if cell["device"]["device"] == kind)
    stages = [cell for cell in cells if cell["primitive"] == "nand_stage"]
    widths = {cell[key]["w"] / 2 for cell in stages for key in ("nand_nmos", "nand_pmos", "tap_nmos", "tap_pmos")}
    assert min(widths) == kit.value("Act_a") and max(cell["tap_nmos"]["l"] for cell in stages) >= 1.0


def test_wide_nand_stage_builds(kit):
    [cell] = load(CELL_FILES[[p.stem for p in CELL_FILES].index("nand_stage")], kit)
    cell["nand_nmos"] = dict(cell["nand_nmos"], w=4.44)
    placement = build(cell, kit)
    widths = {d.finger_width for d in placement.devices if d.kind == "sg13_lv_nmos" and not d.dummy}
    assert 2220 in widths
