block = "tvc"
name = "tvc
kit = "sky130"
[cells
