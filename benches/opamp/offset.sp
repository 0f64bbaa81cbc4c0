offset: input offset of the unity-gain buffer at the ends of the Vsen window, 0.35 and 0.58 V

Vsupply vdd 0 {vdd}
Vdda vdda 0 {vdd}
xtvc vdd 0 vsen vramp vdd ibias tvc
xopamp vdda 0 inp out out ibias opamp
Vin inp 0 0.35
Cload out 0 2p
.nodeset v(xtvc.pg)={vdd - 0.9} v(xtvc.ng)=0.65

.control
set num_threads=1
* the converter's slope in mV/C, for the offsets in C
let slope = 1.94

op
let offset_low_mv = 1000 * (v(out) - v(inp))
let offset_low_c = offset_low_mv / slope
print offset_low_mv offset_low_c

alter vin dc = 0.58
op
let offset_high_mv = 1000 * (v(out) - v(inp))
let offset_high_c = offset_high_mv / slope
print offset_high_mv offset_high_c
.endc
.end
