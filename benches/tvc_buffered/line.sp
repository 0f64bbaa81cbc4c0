line: change of VBUF for VDD and VDDA moved together from 3.0 to 3.6 V, ramp held in reset

Vsupply vdd 0 {vdd}
xblock vdd vdd 0 vbuf vramp vdd vsen tvc_buffered
Cload vbuf 0 2p
* without IBIAS in the nodeset the starting point at ss fell to gmin stepping, which overflowed in a resistor's body
.nodeset v(vsen)=0.5 v(vbuf)=0.5 v(xblock.ibias)=0.66
.option klu

.control
set num_threads=1
dc vsupply 3.0 3.6 0.6
let vbuf_change_mv = 1000 * abs(v(vbuf)[1] - v(vbuf)[0])
let vsen_change_mv = 1000 * abs(v(vsen)[1] - v(vsen)[0])
print vbuf_change_mv vsen_change_mv
.endc
.end
