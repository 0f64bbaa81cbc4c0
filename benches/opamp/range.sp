range: follower error of the unity-gain buffer, input ramped down from 0.6 to 0 V over 6 ms

Vsupply vdd 0 {vdd}
Vdda vdda 0 {vdd}
xtvc vdd 0 vsen vramp vdd ibias tvc
xopamp vdda 0 inp out out ibias opamp
Vin inp 0 pwl(0 0.6 100u 0.6 6.1m 0)
Cload out 0 2p
.nodeset v(xtvc.pg)={vdd - 0.9} v(xtvc.ng)=0.65

.option klu
* more Newton iterations for the starting point: with 100, a trial sizing's start at tt fell to gmin stepping,
* which overflowed in a unit of the nulling resistor and voided the run
.option itl1=300

.control
set num_threads=1
* a slow ramp, not a DC sweep: at sf the sweep's continuation fell into the converter's zero-current state
* at 0.57 V; the ramp's tracking error, 100 V/s over 2 pi times the bandwidth, is about 15 uV
tran 2u 6.1m 100u 2u
let error_mv = 1000 * (v(out) - v(inp))
let level = v(inp)
setscale level
wrdata range.dat error_mv
.endc
.end
