ROW = {
    "primitive": "device_row",
    "device": {"device": "sg13_lv_nmos", "w": 0.3, "l": 0.13, "fingers": 1},
    "pins": {"D": "east", "G": "west", "VSS": "south"},
}
CELLS = [dict(ROW, name="twice"), dict(ROW, name="twice")]
