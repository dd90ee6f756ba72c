CELL = {
    "primitive": "device_row",
    "device": {"device": "sg13_lv_nmos" "w": 1.48},
}
