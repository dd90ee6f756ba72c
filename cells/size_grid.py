import runpy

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


def ring_device(kind, width, length=0.13, fingers=2):
    return {"device": f"sg13_lv_{kind}", "w": width, "l": length, "fingers": fingers}


BLOCK = runpy.run_path("cells/ring_tdc.py")["CELL"]


def ring(name, widths, stage_sizes=None, length=0.13):
    cell = {
        "name": f"grid_ring_{name}",
        "primitive": "ring_tdc",
        "plan": "plans/ring_tdc.toml",
        "variant_of": "ring_tdc",
        "reference_nmos": ring_device("nmos", 1.2, length, 8),
        "reference_pmos": ring_device("pmos", 1.8, length, 8),
        "counter_nmos": ring_device("nmos", BLOCK["counter_nmos"]["w"], length, BLOCK["counter_nmos"]["fingers"]),
        "counter_pmos": ring_device("pmos", BLOCK["counter_pmos"]["w"], length, BLOCK["counter_pmos"]["fingers"]),
        "arbiter": BLOCK["arbiter"],
        "clock": BLOCK["clock"],
        "pins": BLOCK["pins"],
    }
    for part, (nmos, pmos) in widths.items():
        cell[f"{part}_nmos"] = ring_device("nmos", nmos, length)
        cell[f"{part}_pmos"] = ring_device("pmos", pmos, length)
    if stage_sizes:
        cell["stage_sizes"] = stage_sizes
    return cell


RING = {"nand": (1.48, 1.48), "tap": (0.6, 0.9), "load": (0.3, 0.44), "lap": (0.3, 0.44), "clock": (2.4, 3.6)}
# the clock fingers keep the band that the tap's rail joins need
LEAST = {**{part: (0.3, 0.3) for part in RING}, "clock": (1.9, 1.9)}

# the ring as drawn with stage 5's NAND2 three times as wide, so that every other tile stands in a band
# taller than its fingers; every device at the least two-finger width; and every gate 0.5 um long
CELLS += [
    ring("wide_stage", RING, {"s5": {"nand_nmos": ring_device("nmos", 4.44), "nand_pmos": ring_device("pmos", 4.44)}}),
    ring("least", LEAST),
    ring("l500", RING, length=0.5),
]


def arbiter(name, widths, length=0.13):
    """An arbiter with every finger of a side at one width, or at the widths given per device."""
    cell = {"name": f"grid_arbiter_{name}", "primitive": "arbiter",
            "pins": {"VDD": "north", "VSS": "south", "T": "west", "REF": "west", "CK": "west", "CKB": "west",
                     "Q": "east"}}
    for key in ARBITER_FINGERS:
        kind = "nmos" if key.endswith("nmos") else "pmos"
        width = widths[key] if key in widths else widths[kind]
        fingers = ARBITER_FINGERS[key]
        cell[key] = ring_device(kind, round(width * fingers, 3), length, fingers)
    return cell


ARBITER_FINGERS = {"hold_nmos": 2, "hold_pmos": 2, "load_nmos": 2, "load_pmos": 2, "latch_nmos": 1,
                   "latch_pmos": 1, "foot_nmos": 2, "head_pmos": 2, "enable_nmos": 1, "enable_pmos": 1,
                   "gating_nmos": 1, "gating_pmos": 1, "nand_nmos": 1, "nand_pmos": 1}

# every finger at the least width, at 2 um, at unequal widths in each row, and 1 um long
CELLS += [
    arbiter("least", {"nmos": 0.15, "pmos": 0.15}),
    arbiter("w2000", {"nmos": 2.0, "pmos": 2.0}),
    arbiter("mixed", {"nmos": 0.15, "pmos": 0.3, "hold_nmos": 2.0, "foot_nmos": 1.0, "hold_pmos": 0.5,
                      "head_pmos": 2.0, "latch_nmos": 0.5, "nand_pmos": 1.0, "enable_pmos": 0.15}),
    arbiter("l1000", {"nmos": 0.3, "pmos": 0.45}, length=1.0),
]
