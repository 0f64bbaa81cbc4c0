line: change of Vsen for VDD from 3.0 to 3.6 V, ramp held in reset

Vsupply vdd 0 {vdd}
xtvc vdd 0 vsen vramp vdd tvc
.nodeset v(xtvc.pg)={vdd - 0.9} v(xtvc.ng)=0.65

.control
set num_threads=1
dc vsupply 3.0 3.6 0.6
let vsen_change_mv = 1000 * abs(v(vsen)[1] - v(vsen)[0])
print vsen_change_mv
.endc
.end
