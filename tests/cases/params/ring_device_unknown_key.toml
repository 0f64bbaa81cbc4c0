primitive = "ring"
name = "ring_ptap_small"
kit = "sky130"
kind = "ptap"
inner_width = 10.0
inner_height = 10.0
ring_width = 0.8
net = "VSS"
device = { w = 2.0, l = 1.0, fingers = 2, m = 2 }
