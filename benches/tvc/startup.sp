startup: 10 us supply ramp from 0 V, 2 ms, against the started operating point

Vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xtvc vdd 0 vsen vramp vdd ibias tvc
* IBIAS into the op-amp's bias diode: four 10/8 um nfet_g5v0d10v5, as the units of mirror_tvc_n
xload_0 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
xload_1 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
xload_2 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
xload_3 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
* the nodeset guides only the operating point; the transient's own starts at 0 V, where it has no effect
.nodeset v(xtvc.pg)={vdd - 0.9} v(xtvc.ng)=0.65
* KLU and a 2 us step, as in the ramp deck; the start-up time moved by 0.06 us
.option klu

.control
set num_threads=1
tran 2u 2m
let bias = v(vdd) - v(xtvc.vr)
wrdata startup.dat bias
wrdata vsen.dat v(vsen)
* averaged over the last 50 steps: the trapezoidal rule rings by about 8 nA from one step to the next
meas tran idd_end avg i(vsupply) from=1.9m to=2m
let idd_settled_ua = -1e6 * idd_end
print idd_settled_ua
op
let bias_final_v = v(vdd) - v(xtvc.vr)
let vsen_final_v = v(vsen)
print bias_final_v vsen_final_v
.endc
.end
