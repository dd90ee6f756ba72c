CELL = {
    "primitive": "device_row",
    "device": {"device": "sg13_lv_pmos", "w": 2.96, "l": 0.13, "fingers": 4},
    "pins": {"D": "east", "G": "west", "VDD": "north"},
}
