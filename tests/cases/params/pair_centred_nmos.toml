primitive = "pair"
name = "pair_case"
kit = "sky130"
polarity = "nmos"
arrangement = "centred"
unit_w = 8.0
unit_l = 2.0
fingers = 1
units_a = 8
units_b = 1
