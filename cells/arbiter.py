def nmos(width, fingers=1):
    return {"device": "sg13_lv_nmos", "w": width, "l": 0.13, "fingers": fingers}


def pmos(width, fingers=1):
    return {"device": "sg13_lv_pmos", "w": width, "l": 0.13, "fingers": fingers}


CELL = {
    "primitive": "arbiter",
    # REF held through a gate, and loaded as the tap is by the LAP buffer's input
    "hold_nmos": nmos(0.3, 2),
    "hold_pmos": pmos(2.9, 2),
    "load_nmos": nmos(0.3, 2),
    "load_pmos": pmos(0.44, 2),
    # latch on the held tap and the held reference
    "latch_nmos": nmos(0.6),
    "latch_pmos": pmos(0.45),
    "foot_nmos": nmos(0.6, 2),
    "head_pmos": pmos(0.9, 2),
    "enable_nmos": nmos(0.6),
    "enable_pmos": pmos(1.2),
    # gating into the SR latch, and the SR latch
    "gating_nmos": nmos(0.15),
    "gating_pmos": pmos(0.15),
    "nand_nmos": nmos(0.3),
    "nand_pmos": pmos(0.3),
    "pins": {"VDD": "north", "VSS": "south", "T": "west", "REF": "west", "CK": "west", "CKB": "west", "Q": "east"},
}
