block = "opamp"
name = "opamp"
kit = "sky130"

[cells]
pair = "pair_case_p"
load = "pair_case_p"

[sizing]
bandwidth_mhz = 1.3
load_pf = 2
gm_pair_us = 10.0
id_pair_ua = 0.5
gm_load_us = 5.0
