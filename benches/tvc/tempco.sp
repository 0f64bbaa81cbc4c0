tempco: Vsen from 0 to 100 C, and at the corner's temperature for the mismatch spread

Vsupply vdd 0 {vdd}
xtvc vdd 0 vsen vramp vdd tvc
.nodeset v(xtvc.pg)={vdd - 0.9} v(xtvc.ng)=0.65

.control
set num_threads=1
op
let vsen_mv = 1000 * v(vsen)
print vsen_mv
dc temp 0 100 10
wrdata tempco.dat v(vsen)
.endc
.end
