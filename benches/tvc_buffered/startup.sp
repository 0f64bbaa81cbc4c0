startup: converter and buffer from one 10 us ramp of both supplies from 0 V, 2 ms, against the started operating point

Vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xblock vdd vdd 0 vbuf vramp vdd vsen tvc_buffered
Cload vbuf 0 2p
* the nodeset guides only the operating point; the transient's own starts at 0 V, where it has no effect
.nodeset v(vsen)=0.5 v(vbuf)=0.5 v(xblock.ibias)=0.66
.option klu

.control
set num_threads=1
tran 2u 2m
wrdata vbuf.dat v(vbuf)
wrdata vsen.dat v(vsen)
* the started point is solved afresh from the nodeset: from the transient's last state the first Newton step
* overflowed a resistor's body source at R and the MiM high and 0 C, and the logged error voided the run
reset
option itl1=300
op
let vbuf_final_v = v(vbuf)
let vsen_final_v = v(vsen)
print vbuf_final_v vsen_final_v
.endc
.end
