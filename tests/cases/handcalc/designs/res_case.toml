primitive = "resistor"
name = "res_case"
kit = "sky130"
unit_w = 0.35
unit_l = 19.0
units = 10
strap = "series"
