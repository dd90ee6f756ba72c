CELL = {
    "primitive": "nand_stage",
    "stages": 3,
    "nand_nmos": {"device": "sg13_lv_nmos", "w": 1.48, "l": 0.13, "fingers": 2},
    "nand_pmos": {"device": "sg13_lv_pmos", "w": 1.48, "l": 0.13, "fingers": 2},
    "tap_nmos": {"device": "sg13_lv_nmos", "w": 0.6, "l": 0.13, "fingers": 2},
    "tap_pmos": {"device": "sg13_lv_pmos", "w": 0.9, "l": 0.13, "fingers": 2},
    "pins": {"VDD": "north", "VSS": "south", "EN": "west", "IN": "west",
             "N1": "north", "N2": "north", "N3": "east", "T1": "north", "T2": "north", "T3": "north"},
}
