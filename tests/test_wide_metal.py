import klayout.db as db
import pytest

from epitile.kit import KitError
from epitile.wide_metal import WideMetalError, check, main, read_cell, rules, violations

METAL1, METAL2 = (8, 0), (10, 0)


def write(folder, name, shapes):
    """A layout of one cell, shapes being (layer, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def line_pair(layer, width, gap, run, length=3.0):
    """A wide line along y = 0, and a 0.2 um line above it over run."""
    return [(layer, 0, 0, length, width), (layer, 0, width + gap, run, width + gap + 0.2)]


def found(path, kit):
    layout, cell = read_cell(path)
    return violations(layout, cell, rules(kit))


@pytest.mark.parametrize("layer, width, gap, run, rule", [
    (METAL1, 0.305, 0.215, 2.0, "M1.e"),
    (METAL1, 0.305, 0.215, 1.005, "M1.e"),
    (METAL2, 0.395, 0.235, 2.0, "M2.e"),
    (METAL1, 10.005, 0.595, 10.005, "M1.f"),
])
def test_a_space_just_under_the_rule_fails(tmp_path, kit, layer, width, gap, run, rule):
    length = max(3.0, run)
    assert list(found(write(tmp_path, "near", line_pair(layer, width, gap, run, length)), kit)) == [rule]


@pytest.mark.parametrize("layer, width, gap, run", [
    (METAL1, 0.305, 0.22, 2.0),
    (METAL1, 0.30, 0.215, 2.0),
    (METAL1, 0.305, 0.215, 1.0),
    (METAL2, 0.395, 0.24, 2.0),
    (METAL2, 0.39, 0.235, 2.0),
    (METAL1, 10.005, 0.6, 10.005),
    (METAL1, 10.005, 0.595, 10.0),
])
def test_a_space_at_the_rule_or_a_line_that_is_not_wide_passes(tmp_path, kit, layer, width, gap, run):
    length = max(3.0, run)
    assert found(write(tmp_path, "clear", line_pair(layer, width, gap, run, length)), kit) == {}


def test_a_wide_part_of_a_narrow_rail_is_found_where_the_kit_deck_is_shielded(tmp_path, kit):
    # a 0.3 um rail, 1.32 um of it widened by source joins, 0.21 um above a 0.3 um ring band that joins
    # it at the west end, as ring_tdc's south edge stood before the gap was filled
    path = write(tmp_path, "rail", [(METAL1, 0, 0, 3.0, 0.3), (METAL1, 0.84, 0, 2.16, 0.76),
                                    (METAL1, 0, -0.51, 3.0, -0.21), (METAL1, 0, -0.51, 0.3, 0.3)])
    assert found(path, kit) == {"M1.e": [(1.5, -0.105)]}
    layout, cell = read_cell(path)
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*METAL1))).merged()
    wide = metal.sized(-150).sized(150)
    assert metal.separation_check(wide, 220, False, db.Metrics.Euclidian, None, 1001, None, True).is_empty()


def test_one_failing_layout_fails_the_run_in_either_order(tmp_path, kit):
    bad = write(tmp_path, "bad", line_pair(METAL1, 0.305, 0.215, 2.0))
    good = write(tmp_path, "good", line_pair(METAL1, 0.305, 0.22, 2.0))
    for paths in ([bad, good], [good, bad]):
        lines, clean = check(paths, kit)
        assert not clean and lines[-1].endswith("FAILED")
        assert [line.split(":")[0] for line in lines[:-1]] == ["bad/M1.e"]
    lines, clean = check([good], kit)
    assert clean and lines == [lines[-1]] and lines[-1].endswith("clean")


def test_main_exits_by_the_verdict(tmp_path, capsys):
    assert main([str(write(tmp_path, "good", line_pair(METAL1, 0.305, 0.22, 2.0)))]) == 0
    assert main([str(write(tmp_path, "bad", line_pair(METAL1, 0.305, 0.215, 2.0)))]) == 1
    assert "bad/M1.e: 1 at (1.023, 0.412)" in capsys.readouterr().out
    assert main([str(tmp_path / "none.gds")]) == 2
    assert main([]) == 2


def test_a_missing_garbled_or_empty_layout_fails(tmp_path, kit):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 20)
    renamed = write(tmp_path, "other", line_pair(METAL1, 0.305, 0.22, 2.0)).rename(tmp_path / "renamed.gds")
    cases = [(tmp_path / "none.gds", "is missing"), (garbled, "does not read as a layout"),
             (renamed, "holds no cell renamed"), (write(tmp_path, "empty", []), "holds no shapes")]
    for path, message in cases:
        with pytest.raises(WideMetalError, match=message):
            check([path], kit)
    with pytest.raises(WideMetalError, match="no layout given"):
        check([], kit)


class KitWithout:
    def __init__(self, kit, missing):
        self.kit, self.missing = kit, missing

    def layer(self, name):
        return self.kit.layer(name)

    def rule(self, name):
        if name == self.missing:
            raise KitError(f"rule '{name}' is not in the rule file")
        return self.kit.rule(name)


def test_a_rule_missing_from_the_kit_fails(tmp_path, kit):
    path = write(tmp_path, "good", line_pair(METAL1, 0.305, 0.22, 2.0))
    with pytest.raises(KitError, match="Mn_f_cr"):
        check([path], KitWithout(kit, "Mn_f_cr"))
