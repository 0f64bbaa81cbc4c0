step: both supplies stepped down by 0.3 V and back up in 1 us, each held 500 us, ramp held in reset

* VDD and VDDA are tied on the tag, so one source feeds both; the steps start at 0 and 500 us, where
* petrel/measures.py expects them (RECOVERY_SEGMENT)
Vsupply vdd 0 dc {vdd} pwl(0 {vdd} 1u {vdd - 0.3} 500u {vdd - 0.3} 501u {vdd})
xblock vdd vdd 0 vbuf vramp vdd vsen tvc_buffered
Cload vbuf 0 2p
* without the nodeset Newton's first try at the starting point overflowed at tt, in an xhigh_po resistor's body
* term, and the error voided the run
.nodeset v(vsen)=0.5 v(vbuf)=0.5 v(xblock.ibias)=0.66

.option klu

.control
set num_threads=1
tran 0.5u 1m
wrdata step.dat v(vbuf)
.endc
.end
