primitive = "mirror"
name = "mirror_n_small"
kit = "sky130"
polarity = "nfet"
unit_w = 2.0
unit_l = 1.0
fingers = 2
input_units = 1
output_units = [2]
