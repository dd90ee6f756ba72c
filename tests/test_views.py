import re
import time

import klayout.db as kdb
import pytest

from epitile.__main__ import build_cells
from epitile.gds import write_gds
from epitile.netlist import netlist
from epitile.placement import SUPPLIES, Box, Device, Placement, PlacementError
from conftest import ROOT

CELL = ROOT / "cells" / "nand_stage.py"


def parse_devices(text):
    devices = {}
    for line in text.splitlines():
        if not line.startswith("X") or "sg13_lv_" not in line:
            continue
        words = line.split()
        params = dict(word.split("=") for word in words[6:])
        devices[words[0][1:]] = {
            "nodes": words[1:5], "kind": words[5],
            "w": round(float(params["w"].rstrip("u")) * 1000),
            "l": round(float(params["l"].rstrip("u")) * 1000),
            "ng": int(params["ng"]),
        }
    return devices


def read_gds(placement, kit, folder):
    path = folder / f"{placement.name}.gds"
    write_gds(placement, path, kit)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, cell, kit, name):
    number, datatype = kit.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def cells_with_devices(placements):
    """Every placement and every tile within one, once each, that holds devices of its own."""
    found = {}
    waiting = list(placements.values())
    while waiting:
        placement = waiting.pop()
        found.setdefault(placement.name, placement)
        waiting += [child.placement for child in placement.children]
    return [placement for placement in found.values() if placement.devices]


def test_netlist_devices_equal_the_placement(placements):
    for placement in cells_with_devices(placements):
        listed = parse_devices(netlist(placement))
        assert len(listed) == len(placement.devices)
        for device in placement.devices:
            line = listed[device.name]
            assert line["kind"] == device.kind
            assert (line["w"], line["l"], line["ng"]) == (device.w, device.l, device.fingers)
            assert line["nodes"] == [device.terminals[key] for key in ("d", "g", "s", "b")]


def test_dummies_are_tied_to_one_supply(placements):
    for placement in placements.values():
        assert any(d.dummy for d in placement.flat_devices()), f"{placement.name} has no dummies"
    for placement in cells_with_devices(placements):
        listed = parse_devices(netlist(placement))
        for dummy in [d for d in placement.devices if d.dummy]:
            nodes = set(listed[dummy.name]["nodes"])
            assert len(nodes) == 1 and nodes.pop() in SUPPLIES


def rows_of(placement):
    """Devices by row: a cell's own, the tiles of each row of an array, and each turned cell on its own."""
    rows = {"own": list(placement.flat_devices()) if not placement.children else list(placement.devices)}
    for child in placement.children:
        turned = any(inner.rotate for inner in child.placement.children)
        key = child.name if turned else child.dy
        rows.setdefault(key, []).extend(child.placement.flat_devices(child.dx, -1 if child.flip_x else 1))
    return [devices for devices in rows.values() if devices]


def test_every_row_end_has_a_dummy(placements):
    for placement in placements.values():
        for devices in rows_of(placement):
            for kind in {d.kind for d in devices}:
                row = [d for d in devices if d.kind == kind]
                dummy_x = [d.x for d in row if d.dummy]
                assert min(dummy_x) == min(d.x for d in row), placement.name
                assert max(dummy_x) == max(d.x for d in row), placement.name


def test_drawn_gate_area_equals_the_placement(placements, kit, tmp_path):
    for placement in placements.values():
        layout, cell = read_gds(placement, kit, tmp_path)
        gates = region(layout, cell, kit, "GatPoly.drawing") & region(layout, cell, kit, "Activ.drawing")
        drawn = sum(polygon.area() for polygon in gates.merged().each())
        devices = list(placement.flat_devices())
        expected = sum(device.w * device.l for device in devices)
        assert drawn == expected, placement.name
        fingers = sum(device.fingers for device in devices)
        assert gates.merged().count() == fingers, placement.name


def test_every_port_is_labelled_on_its_metal(placements, kit, tmp_path):
    for placement in placements.values():
        layout, cell = read_gds(placement, kit, tmp_path)
        for port in placement.ports:
            found = False
            for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
                drawn = region(layout, cell, kit, f"{metal}.drawing")
                number, datatype = kit.layer(f"{metal}.text")
                index = layout.find_layer(number, datatype)
                if index is None:
                    continue
                for shape in cell.shapes(index).each():
                    if shape.is_text() and shape.text.string == port:
                        point = shape.text.trans.disp
                        probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                        assert (probe & drawn).count(), f"{placement.name}: {port} label is off {metal}"
                        pins = region(layout, cell, kit, f"{metal}.pin")
                        assert (probe & pins).count(), f"{placement.name}: {port} has no pin shape"
                        found = True
            assert found, f"{placement.name}: port {port} has no label"


def test_build_repeats_across_a_second(kit, tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    build_cells([CELL], first, kit.name)
    start = int(time.time())
    while int(time.time()) < start + 2:
        time.sleep(0.1)
    build_cells([CELL], second, kit.name)
    for view in ("gds/nand_stage.gds", "spice/nand_stage.spice"):
        assert (first / view).read_bytes() == (second / view).read_bytes(), view


def test_netlist_carries_no_date_or_path(placements):
    for placement in placements.values():
        text = netlist(placement)
        assert "/" not in text
        assert not re.search(r"\b(19|20)\d\d\b", text)


def test_dummy_on_a_signal_net_is_refused():
    placement = Placement("case", ["A", "VSS"])
    placement.add_device(Device("D1", "sg13_lv_nmos", 740, 130, 1, 0, 0,
                                {"d": "A", "g": "VSS", "s": "VSS", "b": "VSS"}, dummy=True))
    placement.add_pin("A", "Metal1", Box(0, 0, 10, 10), "west")
    placement.add_pin("VSS", "Metal1", Box(0, 0, 10, 10), "south")
    with pytest.raises(PlacementError, match="not tied to one supply"):
        placement.check()


def test_unlabelled_port_is_refused():
    placement = Placement("case", ["A", "VSS"])
    placement.add_device(Device("M1", "sg13_lv_nmos", 740, 130, 1, 0, 0,
                                {"d": "A", "g": "A", "s": "VSS", "b": "VSS"}))
    placement.add_pin("VSS", "Metal1", Box(0, 0, 10, 10), "south")
    with pytest.raises(PlacementError, match=r"\['A'\] have no pin"):
        placement.check()


def test_unknown_device_kind_and_empty_box():
    placement = Placement("case", ["A"])
    with pytest.raises(PlacementError, match="is not one of"):
        placement.add_device(Device("M1", "sg13_hv_nmos", 740, 130, 1, 0, 0, {}))
    with pytest.raises(PlacementError, match="empty box"):
        Box(0, 0, 0, 10)
