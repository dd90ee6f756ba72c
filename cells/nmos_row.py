CELL = {
    "primitive": "device_row",
    "device": {"device": "sg13_lv_nmos", "w": 2.96, "l": 0.13, "fingers": 4},
    "pins": {"D": "east", "G": "west", "VSS": "south"},
}
