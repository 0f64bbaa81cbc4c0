primitive = "mirror"
name = "mirror_p_small"
kit = "sky130"
polarity = "pmos"
unit_w = 4.0
unit_l = 1.0
fingers = 1
input_units = 1
output_units = [1, 2]
cascoded = [true]
