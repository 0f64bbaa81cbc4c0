supply: total supply current of the converter at its corner, ramp held in reset

Vsupply vdd 0 {vdd}
xtvc vdd 0 vsen vramp vdd tvc
.nodeset v(xtvc.pg)={vdd - 0.9} v(xtvc.ng)=0.65

.control
set num_threads=1
op
let idd_ua = -1e6 * i(vsupply)
let ir_na = 1e9 * (v(vdd) - v(xtvc.vr)) / 1
print idd_ua
print v(vsen) v(xtvc.pg) v(xtvc.ng) v(xtvc.vcasc)
.endc
.end
