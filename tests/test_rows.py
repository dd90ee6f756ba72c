import klayout.db as kdb
import pytest

from epitile.gds import write_gds
from epitile.primitives import device_row
from epitile.rows import Gate, RowBuilder


def two_rows(kit, n_width, p_width):
    rows = {
        "n": ([Gate("A", n_width, "L1"), Gate("A", n_width, "L1")], ["VSS", "Y", "VSS"]),
        "p": ([Gate("A", p_width, "L1"), Gate("A", p_width, "L1")], ["VDD", "Y", "VDD"]),
    }
    return RowBuilder("case", ["A", "Y", "VDD", "VSS"], rows, kit=kit)


def layer(layout, cell, kit, name):
    number, datatype = kit.layer(name)
    index = layout.find_layer(number, datatype)
    return kdb.Region(cell.begin_shapes_rec(index)) if index is not None else kdb.Region()


@pytest.mark.parametrize("n_width, p_width", [(150, 1000), (1000, 150)])
def test_column_gap_is_the_larger_need_of_either_row(kit, n_width, p_width):
    builder = two_rows(kit, n_width, p_width)
    rule = kit.rule
    landing = rule("Cnt_a") + 2 * (rule("Gat_d") + rule("Cnt_c"))
    assert builder.gap(2) == landing
    assert builder.x_gate[2] - builder.x_gate[1] == builder.length + landing


@pytest.mark.parametrize("left, right", [(300, 1000), (1000, 300)])
def test_contact_sits_beside_the_wider_finger(kit, left, right):
    rows = {"n": ([Gate("A", left, "L1"), Gate("B", right, "L1")], ["VSS", "Y", "VSS"])}
    builder = RowBuilder("case", ["A", "B", "Y", "VSS"], rows, kit=kit, lanes=1)
    reach = kit.rule("Cnt_f") + kit.rule("Cnt_a") // 2
    x = builder.x_contact["n"][2]
    if left > right:
        assert x == builder.x_gate[1] + builder.half_right + reach
    else:
        assert x == builder.x_gate[2] - builder.half_left - reach


def test_narrow_finger_lands_its_contacts_on_wider_diffusion(kit, tmp_path):
    placement, _ = device_row("case", "n", 150, 130, 2, kit=kit)
    path = tmp_path / "case.gds"
    write_gds(placement, path, kit)
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    active = layer(layout, cell, kit, "Activ.drawing")
    poly = layer(layout, cell, kit, "GatPoly.drawing")
    contacts = layer(layout, cell, kit, "Cont.drawing")
    on_active = contacts.interacting(active)
    assert on_active.count() and (on_active.sized(kit.rule("Cnt_c")) - active).is_empty()
    assert (on_active.sized(kit.rule("Cnt_f")) & poly).is_empty()


@pytest.mark.parametrize("fingers", [1, 3])
def test_odd_row_puts_its_drain_end_dummy_across_a_break(kit, tmp_path, fingers):
    placement, builder = device_row("case", "p", 300, 130, fingers, kit=kit)
    dummies = [device for device in placement.devices if device.dummy]
    assert len(dummies) == 2
    assert all(set(device.terminals.values()) == {"VDD"} for device in dummies)
    path = tmp_path / "case.gds"
    write_gds(placement, path, kit)
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    islands = layer(layout, cell, kit, "Activ.drawing").merged()
    # the ntap rail, the row and the dummy island
    assert islands.count() == 3
    assert islands.space_check(kit.rule("Act_b")).is_empty()
