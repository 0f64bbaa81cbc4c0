startup: extracted converter and buffer from a 10 us supply ramp from 0 V, VSEN buffered, 1 ms

Vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vdda vdda 0 dc {vdd} pwl(0 0 10u {vdd})
xtvc vdd 0 vsen vramp vdd ibias tvc_extracted
xopamp vdda 0 vsen out out ibias opamp
Cload out 0 2p
* the nodeset guides only the operating point; the transient's own starts at 0 V, where it has no effect
.nodeset v(xtvc.pg)={vdd - 0.9} v(xtvc.ng)=0.65

.option klu

.control
set num_threads=1
tran 0.5u 1m
wrdata startup.dat v(out)
* more Newton iterations for the started point: with the extracted converter 100 were too few at ss and 0 C,
* and the gmin stepping that followed overflowed in a unit of the nulling resistor
option itl1=300
op
let out_final_v = v(out)
let follower_error_mv = 1000 * (v(out) - v(vsen))
print out_final_v follower_error_mv
.endc
.end
