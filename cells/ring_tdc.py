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
    # the arbiters' reference: two stacks of four series fingers on each side, at the tap inverter's ratio
    "reference_nmos": {"device": "sg13_lv_nmos", "w": 1.2, "l": 0.13, "fingers": 8},
    "reference_pmos": {"device": "sg13_lv_pmos", "w": 2.24, "l": 0.13, "fingers": 8},
    # the arbiters, as described for the primitive, and the clock generator that drives them from STOP
    "arbiter": "cells/arbiter.py",
    # sized so that the arbiter's rising and falling taps are held alike: CK lands late through a weak STOPB
    # inverter, and CKB's driver and pass gate are strong against CKB's long wiring (doc/arbiter.rst)
    "clock": {
        "stop_nmos": {"device": "sg13_lv_nmos", "w": 3.09, "l": 0.13, "fingers": 3},
        "stop_pmos": {"device": "sg13_lv_pmos", "w": 3.0, "l": 0.13, "fingers": 3},
        "ck_nmos": {"device": "sg13_lv_nmos", "w": 6.4, "l": 0.13, "fingers": 8},
        "ck_pmos": {"device": "sg13_lv_pmos", "w": 12.8, "l": 0.13, "fingers": 8},
        "pass_nmos": {"device": "sg13_lv_nmos", "w": 3.0, "l": 0.13, "fingers": 3},
        "pass_pmos": {"device": "sg13_lv_pmos", "w": 4.8, "l": 0.13, "fingers": 3},
        "ckb_nmos": {"device": "sg13_lv_nmos", "w": 8.4, "l": 0.13, "fingers": 6},
        "ckb_pmos": {"device": "sg13_lv_pmos", "w": 6.0, "l": 0.13, "fingers": 6},
    },
    "pins": {"VDD": "north", "VSS": "south", "START": "west", "STOP": "east", "LAP": "west",
             **{f"Q{number}": "north" for number in range(1, 10)}},
}
