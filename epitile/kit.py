import json
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class KitError(Exception):
    pass


def kit_root(name=KIT_NAME, pdk_root=None):
    if name != KIT_NAME:
        raise KitError(f"unknown kit '{name}': epitile draws for {KIT_NAME} only")
    base = pdk_root or os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    root = Path(base) / name
    if not root.is_dir():
        raise KitError(f"kit folder {root} does not exist")
    return root


class Kit:
    """Layer map and rule values of the kit, read from its KLayout files."""

    def __init__(self, name=KIT_NAME, pdk_root=None):
        self.name = name
        self.root = kit_root(name, pdk_root)
        tech = self.root / "libs.tech" / "klayout" / "tech"
        self.layer_file = tech / "sg13g2.lyp"
        self.rule_file = tech / "drc" / "rule_decks" / "sg13g2_tech_default.json"
        self.layers = read_layers(self.layer_file)
        self.rules = read_rules(self.rule_file)
        if "grid" not in self.rules:
            raise KitError(f"rule file {self.rule_file} gives no grid")
        self.grid = round(self.rules["grid"] * 1000)

    def layer(self, name):
        if name not in self.layers:
            raise KitError(f"layer '{name}' is not in {self.layer_file}")
        return self.layers[name]

    def value(self, name):
        if name not in self.rules:
            raise KitError(f"rule '{name}' is not in {self.rule_file}")
        return self.rules[name]

    def rule(self, name):
        """A rule value in nm, on the kit's grid."""
        value = round(self.value(name) * 1000)
        if value % self.grid:
            raise KitError(f"rule '{name}' = {value} nm is off the {self.grid} nm grid")
        return value

    def area_rule(self, name):
        """An area rule in nm2."""
        return round(self.value(name) * 1e6)

    def snap_up(self, value):
        return int(-(-value // self.grid)) * self.grid

    def snap_down(self, value):
        return int(value // self.grid) * self.grid

    def snap(self, value):
        return int(round(value / self.grid)) * self.grid


def read_layers(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"layer file {path} is missing")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise KitError(f"layer file {path} does not parse: {error}") from error
    layers = {}
    for properties in tree.getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].split("/")
        try:
            layers[name.strip()] = (int(number), int(datatype))
        except ValueError as error:
            raise KitError(f"layer '{name}' in {path} has source '{source}'") from error
    if not layers:
        raise KitError(f"layer file {path} names no layers")
    return layers


def read_rules(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"rule file {path} is missing")
    try:
        data = json.loads(path.read_text())
        rules = data["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitError(f"rule file {path} has no readable drc_rules table: {error}") from error
    return {key: float(value) for key, value in rules.items() if isinstance(value, (int, float))}
