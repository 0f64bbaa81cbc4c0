primitive = "pair"
name = "pair_case_p"
kit = "sky130"
polarity = "pmos"
arrangement = "common_centroid"
unit_w = 5.0
unit_l = 5.0
fingers = 1
units = 4
