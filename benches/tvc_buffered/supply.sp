supply: current from VDD, the converter's supply, and from VDDA, the buffer's, ramp held in reset

Vsupply vdd 0 {vdd}
Vdda vdda 0 {vdd}
xblock vdd vdda 0 vbuf vramp vdd vsen tvc_buffered
Cload vbuf 0 2p
* the cells' own nets are named apart in the schematic and the extracted netlist, so the nodeset holds to the top's
.nodeset v(vsen)=0.5 v(vbuf)=0.5 v(xblock.ibias)=0.66

.control
set num_threads=1
op
let idd_ua = -1e6 * i(vsupply)
let idda_ua = -1e6 * i(vdda)
let vbuf_mv = 1000 * v(vbuf)
let offset_mv = 1000 * (v(vbuf) - v(vsen))
print idd_ua idda_ua vbuf_mv offset_mv
* the buffer's offset at both ends of the range with R flat, beside the tempco bench's with R's coefficient
option temp=0
op
let offset_0c_mv = 1000 * (v(vbuf) - v(vsen))
print offset_0c_mv
option temp=100
op
let offset_100c_mv = 1000 * (v(vbuf) - v(vsen))
print offset_100c_mv
.endc
.end
