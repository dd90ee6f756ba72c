CELLS = [{"primitive": "device_row"}]
