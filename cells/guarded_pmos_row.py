CELL = {
    "primitive": "device_row",
    "device": {"device": "sg13_lv_pmos", "w": 1.48, "l": 0.13, "fingers": 2},
    "ring": "ntap",
    "pins": {"D": "east", "G": "west", "VDD": "north"},
}
