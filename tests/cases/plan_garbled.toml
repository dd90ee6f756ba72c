cell = "pair"
ports = ["VDD"
pitch = [0.05, 0.05]
