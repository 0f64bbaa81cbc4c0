primitive = "pair"
name = "pair_case"
kit = "sky130"
polarity = "pmos"
arrangement = "interdigitated"
unit_w = 8.0
unit_l = 2.0
fingers = 1
units_a = 4
