import pytest

from epitile.kit import Kit, KitError, read_layers, read_rules
from conftest import CASES


def test_layers_and_rules_come_from_the_kit(kit):
    assert kit.layer("Activ.drawing") == (1, 0)
    assert kit.layer("Metal1.pin") == (8, 2)
    assert kit.rule("Cnt_a") == 160
    assert kit.layer_file.is_file() and kit.rule_file.is_file()


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit("nokit")


def test_missing_kit_folder(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        Kit(pdk_root=str(tmp_path))


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()


def test_unknown_layer_and_rule(kit):
    with pytest.raises(KitError, match="layer 'Nolayer.drawing'"):
        kit.layer("Nolayer.drawing")
    with pytest.raises(KitError, match="rule 'No_rule'"):
        kit.rule("No_rule")


def test_garbled_layer_file():
    with pytest.raises(KitError, match="does not parse"):
        read_layers(CASES / "garbled.lyp")


def test_missing_layer_file(tmp_path):
    with pytest.raises(KitError, match="is missing"):
        read_layers(tmp_path / "none.lyp")


def test_rule_file_without_table():
    with pytest.raises(KitError, match="no readable drc_rules"):
        read_rules(CASES / "rules_without_table.json")


def test_rule_off_grid(kit, monkeypatch):
    monkeypatch.setitem(kit.rules, "Cnt_a", 0.1615)
    with pytest.raises(KitError, match="off the 5 nm grid"):
        kit.rule("Cnt_a")


def test_rule_file_without_grid(tmp_path, kit):
    tech = tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    (tech / "drc" / "rule_decks").mkdir(parents=True)
    (tech / "sg13g2.lyp").write_bytes(kit.layer_file.read_bytes())
    (tech / "drc" / "rule_decks" / "sg13g2_tech_default.json").write_text('{"drc_rules": {"Cnt_a": 0.16}}')
    with pytest.raises(KitError, match="gives no grid"):
        Kit(pdk_root=str(tmp_path))
