CELL = {
    "primitive": "cross_pair",
    "device": {"device": "sg13_lv_nmos", "w": 1.0, "l": 0.13, "fingers": 2},
    "pins": {"DA": "west", "DB": "east", "S": "west", "VSS": "south"},
}
