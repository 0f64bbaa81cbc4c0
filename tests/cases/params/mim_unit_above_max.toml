primitive = "mim"
name = "mim_small"
kit = "sky130"
unit = 30.01
columns = 2
rows = 2
