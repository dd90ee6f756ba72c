cell = "pair"
ports = ["VDD", "VSS", "IN", "OUT"]
pitch = [0.05, 0.05]
rows = 1
columns = 2
dummy = "end"
dummy_edges = ["west", "east"]
guard_ring = "ptap"

[[row]]
tiles = ["first", "second"]

[instance.first]
kind = "inverter"
nets = {A = "IN", Y = "MID"}

[instance.second]
kind = "inverter"
nets = {A = "MID", Y = "OUT"}
