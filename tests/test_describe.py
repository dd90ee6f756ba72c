import pytest

from epitile.describe import DescriptionError, build, load
from conftest import CASES, CELL_FILES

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
        placement = build(load(path), kit)
        assert placement.name == path.stem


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
    ({"fingers": 3, "w": 2.22}, "even finger count"),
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


def test_wide_nand_stage_builds(kit):
    cell = load(CELL_FILES[[p.stem for p in CELL_FILES].index("nand_stage")])
    cell["nand_nmos"] = dict(cell["nand_nmos"], w=4.44)
    placement = build(cell, kit)
    widths = {d.finger_width for d in placement.devices if d.kind == "sg13_lv_nmos" and not d.dummy}
    assert 2220 in widths
