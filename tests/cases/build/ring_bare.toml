primitive = "ring"
name = "ring_bare"
kit = "sky130"
kind = "ptap"
inner_width = 10.0
inner_height = 10.0
ring_width = 0.8
net = "VSS"
