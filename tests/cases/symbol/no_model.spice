divider with an unknown subcircuit
V1 a 0 3.3
R1 a vsen 1k
X2 vsen 0 nokit_resistor
.control
set num_threads=1
op
let vsen_mv = 1000 * v(vsen)
print vsen_mv
.endc
.end
