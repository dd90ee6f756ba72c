CELLS = [
    {
        "name": "short_gate",
        "primitive": "device_row",
        "device": {"device": "sg13_lv_pmos", "w": 0.3, "l": 0.125, "fingers": 1},
        "pins": {"D": "east", "G": "west", "VDD": "north"},
    },
]
