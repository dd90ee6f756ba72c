CELL = {
    "primitive": "cross_pair",
    "device": {"device": "sg13_lv_nmos", "w": 1.5, "l": 0.13, "fingers": 3},
    "pins": {"DA": "west", "DB": "east", "S": "west", "VSS": "south"},
}
