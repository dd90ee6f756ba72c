CELL = {
    "primitive": "device_row",
    "device": {"device": "sg13_lv_nmos", "w": 0.29, "l": 0.13, "fingers": 2},
    "pins": {"D": "east", "G": "west", "VSS": "south"},
}
