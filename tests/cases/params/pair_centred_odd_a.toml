primitive = "pair"
name = "pair_case"
kit = "sky130"
polarity = "pmos"
arrangement = "centred"
unit_w = 8.0
unit_l = 2.0
fingers = 1
units_a = 7
units_b = 1
