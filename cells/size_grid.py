WIDTHS = (0.15, 0.2, 0.3, 0.5, 1.0, 2.0)
FINGERS = (1, 2, 4)
KINDS = {
    "nmos": ("sg13_lv_nmos", "VSS", "south", "ptap"),
    "pmos": ("sg13_lv_pmos", "VDD", "north", "ntap"),
}


def row(kind, width, fingers, length=0.13, ring=False):
    device, supply, side, tap = KINDS[kind]
    name = f"grid_{kind}_w{round(width * 1000)}_f{fingers}"
    if length != 0.13:
        name += f"_l{round(length * 1000)}"
    cell = {
        "name": name,
        "primitive": "device_row",
        "device": {"device": device, "w": round(width * fingers, 3), "l": length, "fingers": fingers},
        "pins": {"D": "east", "G": "west", supply: side},
    }
    if ring:
        cell["name"] += "_ring"
        cell["ring"] = tap
    return cell


CELLS = [row(kind, width, fingers) for kind in KINDS for width in WIDTHS for fingers in FINGERS]
CELLS += [row(kind, width, fingers) for kind in KINDS for width in (0.15, 1.0) for fingers in (3, 8)]
CELLS += [row(kind, width, fingers, length=1.0) for kind in KINDS for width in (0.15, 0.5, 2.0) for fingers in (1, 4)]
CELLS += [row(kind, 0.15, 2, length=0.135) for kind in KINDS]
CELLS += [row(kind, width, fingers, ring=True) for kind in KINDS for width in (0.15, 0.3, 2.0) for fingers in (1, 2)]


def stage(name, nand_nmos, nand_pmos, tap_nmos, tap_pmos, length=0.13, stages=3):
    ports = {"VDD": "north", "VSS": "south", "EN": "west", "IN": "west"}
    for k in range(1, stages + 1):
        ports[f"N{k}"] = "east" if k == stages else "north"
        ports[f"T{k}"] = "north"
    sizes = {"nand_nmos": nand_nmos, "nand_pmos": nand_pmos, "tap_nmos": tap_nmos, "tap_pmos": tap_pmos}
    cell = {"name": f"grid_nand_{name}", "primitive": "nand_stage", "stages": stages, "pins": ports}
    for key, width in sizes.items():
        device = "sg13_lv_nmos" if key.endswith("nmos") else "sg13_lv_pmos"
        cell[key] = {"device": device, "w": round(2 * width, 3), "l": length, "fingers": 2}
    return cell


CELLS += [
    stage("w150", 0.15, 0.15, 0.15, 0.15),
    stage("w2000", 2.0, 2.0, 2.0, 2.0, stages=1),
    stage("mixed", 2.0, 1.0, 0.15, 0.3),
    stage("l135", 0.74, 0.74, 0.3, 0.45, length=0.135),
    stage("l1000", 0.5, 0.5, 0.15, 0.3, length=1.0),
]


def pair(kind, width, fingers, length=0.13):
    device, supply, side, _ = KINDS[kind]
    name = f"grid_pair_{kind}_w{round(width * 1000)}_f{fingers}"
    if length != 0.13:
        name += f"_l{round(length * 1000)}"
    return {
        "name": name,
        "primitive": "cross_pair",
        "device": {"device": device, "w": round(width * fingers, 3), "l": length, "fingers": fingers},
        "pins": {"DA": "west", "DB": "east", "S": "west", supply: side},
    }


CELLS += [pair(kind, width, fingers) for kind in KINDS for width in (0.15, 0.5, 2.0) for fingers in (1, 2)]
CELLS += [pair(kind, 0.5, 4) for kind in KINDS]
CELLS += [pair("nmos", 0.5, 2, length=1.0)]
