psrr: rejection at VBUF of a ripple on VDD, the converter's supply, then on VDDA, the buffer's, ramp held in reset

Vsupply vdd 0 dc {vdd} ac 1
Vdda vdda 0 dc {vdd} ac 0
xblock vdd vdda 0 vbuf vramp vdd vsen tvc_buffered
Cload vbuf 0 2p
.nodeset v(vsen)=0.5 v(vbuf)=0.5 v(xblock.ibias)=0.66

.control
set num_threads=1

* three points put 1 kHz and 375 kHz, the counter's clock, on the sweep; lin 2 gives 1 kHz alone
ac lin 3 1k 375k
let vdd_gain = v(vbuf)
let psrr_vdd_1k_db = -db(vdd_gain[0])
let psrr_vdd_375k_db = -db(vdd_gain[2])
print psrr_vdd_1k_db psrr_vdd_375k_db

alter vsupply acmag=0
alter vdda acmag=1
ac lin 3 1k 375k
let vdda_gain = v(vbuf)
let psrr_vdda_1k_db = -db(vdda_gain[0])
let psrr_vdda_375k_db = -db(vdda_gain[2])
print psrr_vdda_1k_db psrr_vdda_375k_db
.endc
.end
