primitive = "mim"
name = "mim_small"
kit = "sky130"
unit = 10.0
columns = 2
rows = 0
