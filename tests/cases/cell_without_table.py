ROW = {"primitive": "device_row"}
