block = "opamp_folded"
name = "opamp_folded"
kit = "sky130"

[sizing]
load_pf = 2
gm_pair_us = 18.0
gm_sink_us = 22.0
gm_load_us = 4.5
output_ff = 2.0
input_ff = -248.0
