primitive = "mim"
name = "mim_small"
kit = "sky130"
unit = 9.99
columns = 2
rows = 2
