CELL = {"primitive": "device_row"}
CELLS = [{"name": "other", "primitive": "device_row"}]
