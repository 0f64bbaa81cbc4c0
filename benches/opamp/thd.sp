thd: unity-gain buffer driven by 1 Vpp at 1 kHz about 0.75 V, three periods

Vsupply vdd 0 {vdd}
Vdda vdda 0 {vdd}
xtvc vdd 0 vsen vramp vdd ibias tvc
xopamp vdda 0 inp out out ibias opamp
Vin inp 0 dc 0.75 sin(0.75 0.5 1k)
Cload out 0 2p
.nodeset v(xtvc.pg)={vdd - 0.9} v(xtvc.ng)=0.65

.option klu

.control
set num_threads=1
tran 1u 3m 0 1u
wrdata thd.dat v(out)
set fourgridsize=4096
fourier 1k v(out)
.endc
.end
