primitive = "pair"
name = "pair_case"
kit = "sky130"
polarity = "nmos"
arrangement = "interdigitated"
unit_w = 8.0
unit_l = 2.0
fingers = 1
units = 0
