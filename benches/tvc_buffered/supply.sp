supply: current from VDD, the converter's supply, and from VDDA, the buffer's, ramp held in reset

Vsupply vdd 0 {vdd}
Vdda vdda 0 {vdd}
xblock vdd vdda 0 vbuf vramp vdd vsen tvc_buffered
Cload vbuf 0 2p
.nodeset v(xblock.xconverter_pg)={vdd - 0.9} v(xblock.xconverter_ng)=0.65

.control
set num_threads=1
op
let idd_ua = -1e6 * i(vsupply)
let idda_ua = -1e6 * i(vdda)
let vbuf_mv = 1000 * v(vbuf)
let offset_mv = 1000 * (v(vbuf) - v(vsen))
print idd_ua idda_ua vbuf_mv offset_mv
.endc
.end
