line: change of Vsen for VDD from 3.0 to 3.6 V, ramp held in reset

Vsupply vdd 0 {vdd}
xtvc vdd 0 vsen vramp vdd ibias tvc
* IBIAS into the op-amp's bias diode: four 10/8 um nfet_g5v0d10v5, as the units of mirror_tvc_n
xload_0 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
xload_1 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
xload_2 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
xload_3 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
.nodeset v(xtvc.pg)={vdd - 0.9} v(xtvc.ng)=0.65

.control
set num_threads=1
dc vsupply 3.0 3.6 0.6
let vsen_change_mv = 1000 * abs(v(vsen)[1] - v(vsen)[0])
print vsen_change_mv
.endc
.end
