CELL = {
    "primitive": "device_row",
    "device": {"device": "sg13_lv_nmos", "w": 1.48, "l": 0.13, "fingers": 2},
    "ring": "ptap",
    "pins": {"D": "east", "G": "west", "VSS": "south"},
}
