supply: total supply current of the converter at its corner, ramp held in reset

Vsupply vdd 0 {vdd}
xtvc vdd 0 vsen vramp vdd ibias tvc
Vload ibias load 0
* IBIAS into the op-amp's bias diode: four 10/8 um nfet_g5v0d10v5, as the units of mirror_tvc_n
xload_0 load load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
xload_1 load load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
xload_2 load load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
xload_3 load load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
.nodeset v(xtvc.pg)={vdd - 0.9} v(xtvc.ng)=0.65

.control
set num_threads=1
op
let idd_ua = -1e6 * i(vsupply)
let ibias_na = 1e9 * i(vload)
print idd_ua ibias_na
print v(vsen) v(xtvc.pg) v(xtvc.ng) v(xtvc.vcasc)
* IBIAS at both ends of the range; the supply row reads the run's own temperature above
option temp=0
op
let ibias_0c_na = 1e9 * i(vload)
print ibias_0c_na
option temp=100
op
let ibias_100c_na = 1e9 * i(vload)
print ibias_100c_na
.endc
.end
