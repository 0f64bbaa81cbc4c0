primitive = "resistor"
name = "res_small"
kit = "sky130"
unit_w = 0.69
unit_l = 5.0
units = 0
strap = "series"
