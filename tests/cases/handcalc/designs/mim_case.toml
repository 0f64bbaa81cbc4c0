primitive = "mim"
name = "mim_case"
kit = "sky130"
unit = 10.0
columns = 2
rows = 2
