CELL = {
    "primitive": "ring_tdc",
    "plan": "plans/ring_tdc.toml",
    "nand_nmos": {"device": "sg13_lv_nmos", "w": 1.32, "l": 0.13, "fingers": 2},
    "nand_pmos": {"device": "sg13_lv_pmos", "w": 1.32, "l": 0.13, "fingers": 2},
    "tap_nmos": {"device": "sg13_lv_nmos", "w": 0.8, "l": 0.13, "fingers": 2},
    "tap_pmos": {"device": "sg13_lv_pmos", "w": 1.48, "l": 0.13, "fingers": 2},
    # the tap's clock fingers, which hold it while STOP is high
    "clock_nmos": {"device": "sg13_lv_nmos", "w": 2.4, "l": 0.13, "fingers": 2},
    "clock_pmos": {"device": "sg13_lv_pmos", "w": 3.6, "l": 0.13, "fingers": 2},
    # the LAP buffer's first stage, drawn on every tap so that the nine taps carry one load
    "load_nmos": {"device": "sg13_lv_nmos", "w": 0.3, "l": 0.13, "fingers": 2},
    "load_pmos": {"device": "sg13_lv_pmos", "w": 0.44, "l": 0.13, "fingers": 2},
    "lap_nmos": {"device": "sg13_lv_nmos", "w": 0.3, "l": 0.13, "fingers": 2},
    "lap_pmos": {"device": "sg13_lv_pmos", "w": 0.44, "l": 0.13, "fingers": 2},
    # the arbiters' reference: two stacks of four series fingers on each side, whose PMOS fingers are wider
    # than the tap inverter's ratio, since the narrow NMOS fingers would put REF below the tap's switching point
    "reference_nmos": {"device": "sg13_lv_nmos", "w": 1.2, "l": 0.13, "fingers": 8},
    "reference_pmos": {"device": "sg13_lv_pmos", "w": 3.2, "l": 0.13, "fingers": 8},
    # on CKB between the reference's stacks, so that REF takes from CKB's fall the charge that CK's rise puts
    # on it through the arbiters' hold gates and the bus
    "counter_nmos": {"device": "sg13_lv_nmos", "w": 6.0, "l": 0.13, "fingers": 5},
    "counter_pmos": {"device": "sg13_lv_pmos", "w": 9.0, "l": 0.13, "fingers": 5},
    # the arbiters, as described for the primitive, and the clock generator that drives them from STOP
    "arbiter": "cells/arbiter.py",
    # STOP drives only the input inverter, so that the pin's edge moves CK and CKB alike; CK follows through
    # one inverter more than CKB. The stages before the drivers are as wide as the column's rows take, since
    # the mismatch of a weak stage into a heavy gate load moves CK against CKB, and the predrive's width sets
    # how late CK rises against CKB's fall
    "clock": {
        "input_nmos": {"device": "sg13_lv_nmos", "w": 2.4, "l": 0.13, "fingers": 2},
        "input_pmos": {"device": "sg13_lv_pmos", "w": 3.2, "l": 0.13, "fingers": 2},
        "buffer_nmos": {"device": "sg13_lv_nmos", "w": 2.8, "l": 0.13, "fingers": 2},
        "buffer_pmos": {"device": "sg13_lv_pmos", "w": 3.2, "l": 0.13, "fingers": 2},
        "stop_nmos": {"device": "sg13_lv_nmos", "w": 2.8, "l": 0.13, "fingers": 2},
        "stop_pmos": {"device": "sg13_lv_pmos", "w": 3.2, "l": 0.13, "fingers": 2},
        "ck_nmos": {"device": "sg13_lv_nmos", "w": 6.4, "l": 0.13, "fingers": 8},
        "ck_pmos": {"device": "sg13_lv_pmos", "w": 12.8, "l": 0.13, "fingers": 8},
        "predrive_nmos": {"device": "sg13_lv_nmos", "w": 2.5, "l": 0.13, "fingers": 2},
        "predrive_pmos": {"device": "sg13_lv_pmos", "w": 2.85, "l": 0.13, "fingers": 2},
        "ckb_nmos": {"device": "sg13_lv_nmos", "w": 8.4, "l": 0.13, "fingers": 6},
        "ckb_pmos": {"device": "sg13_lv_pmos", "w": 6.0, "l": 0.13, "fingers": 6},
    },
    "pins": {"VDD": "north", "VSS": "south", "START": "west", "STOP": "east", "LAP": "west",
             **{f"Q{number}": "north" for number in range(1, 10)}},
}
