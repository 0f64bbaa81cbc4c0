primitive = "mirror"
name = "mirror_case_load"
kit = "sky130"
polarity = "nmos"
unit_w = 4.0
unit_l = 4.0
fingers = 1
input_units = 1
output_units = [1]
