ramp: crossing times of VRAMP after the reset is released at 20 us

Vsupply vdd 0 {vdd}
Vrst rst 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)
xtvc vdd 0 vsen vramp rst ibias tvc
* IBIAS into the op-amp's bias diode: four 10/8 um nfet_g5v0d10v5, as the units of mirror_tvc_n
xload_0 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
xload_1 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
xload_2 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
xload_3 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
.nodeset v(xtvc.pg)={vdd - 0.9} v(xtvc.ng)=0.65
* KLU and a 2 us step, because the wiring resistors of the extracted netlist made the transient at
* 0.2 us eight times slower (300 s at tt); so it takes 18 s, and the INL moved by 1.3 % of itself
.option klu

.control
set num_threads=1
tran 2u 1.5m
let vr = v(vramp)
meas tran cross_010 when vr=0.010 rise=1
meas tran cross_020 when vr=0.020 rise=1
meas tran cross_030 when vr=0.030 rise=1
meas tran cross_040 when vr=0.040 rise=1
meas tran cross_050 when vr=0.050 rise=1
meas tran cross_060 when vr=0.060 rise=1
meas tran cross_070 when vr=0.070 rise=1
meas tran cross_080 when vr=0.080 rise=1
meas tran cross_090 when vr=0.090 rise=1
meas tran cross_100 when vr=0.100 rise=1
meas tran cross_110 when vr=0.110 rise=1
meas tran cross_120 when vr=0.120 rise=1
meas tran cross_130 when vr=0.130 rise=1
meas tran cross_140 when vr=0.140 rise=1
meas tran cross_150 when vr=0.150 rise=1
meas tran cross_160 when vr=0.160 rise=1
meas tran cross_170 when vr=0.170 rise=1
meas tran cross_180 when vr=0.180 rise=1
meas tran cross_190 when vr=0.190 rise=1
meas tran cross_200 when vr=0.200 rise=1
meas tran cross_210 when vr=0.210 rise=1
meas tran cross_220 when vr=0.220 rise=1
meas tran cross_230 when vr=0.230 rise=1
meas tran cross_240 when vr=0.240 rise=1
meas tran cross_250 when vr=0.250 rise=1
meas tran cross_260 when vr=0.260 rise=1
meas tran cross_270 when vr=0.270 rise=1
meas tran cross_280 when vr=0.280 rise=1
meas tran cross_290 when vr=0.290 rise=1
meas tran cross_300 when vr=0.300 rise=1
meas tran window_300 when vr=0.300 rise=1
meas tran window_350 when vr=0.350 rise=1
meas tran window_400 when vr=0.400 rise=1
meas tran window_450 when vr=0.450 rise=1
meas tran window_500 when vr=0.500 rise=1
meas tran window_550 when vr=0.550 rise=1
meas tran window_600 when vr=0.600 rise=1
meas tran window_650 when vr=0.650 rise=1
meas tran window_700 when vr=0.700 rise=1
.endc
.end
