mirror primitives: output current against the drawn ratio, outputs held at the input gate voltage

* supply
Vsupply vdd 0 {vdd}

* mirror_n_small, 1:2 at 1 uA
Iin_n_small vdd in_n_small_feed 1u
Vin_n_small in_n_small_feed in_n_small 0
xn_small in_n_small out1_n_small 0 mirror_n_small
Vout1_n_small out1_n_small_held out1_n_small 0
Eout1_n_small out1_n_small_held 0 in_n_small 0 1

* mirror_tvc_n, 1:1 at 70 nA
Iin_tvc_n vdd in_tvc_n_feed 70n
Vin_tvc_n in_tvc_n_feed in_tvc_n 0
xtvc_n in_tvc_n out1_tvc_n 0 mirror_tvc_n
Vout1_tvc_n out1_tvc_n_held out1_tvc_n 0
Eout1_tvc_n out1_tvc_n_held 0 in_tvc_n 0 1

* mirror_opamp_bias, 1:2 at the op-amp's 73.5 nA
Iin_opamp_bias vdd in_opamp_bias_feed 73.5n
Vin_opamp_bias in_opamp_bias_feed in_opamp_bias 0
xopamp_bias in_opamp_bias out1_opamp_bias 0 mirror_opamp_bias
Vout1_opamp_bias out1_opamp_bias_held out1_opamp_bias 0
Eout1_opamp_bias out1_opamp_bias_held 0 in_opamp_bias 0 1

* mirror_opamp_load, 1:1 at the op-amp's 0.39 uA a side
Iin_opamp_load vdd in_opamp_load_feed 0.39u
Vin_opamp_load in_opamp_load_feed in_opamp_load 0
xopamp_load in_opamp_load out1_opamp_load 0 mirror_opamp_load
Vout1_opamp_load out1_opamp_load_held out1_opamp_load 0
Eout1_opamp_load out1_opamp_load_held 0 in_opamp_load 0 1

* mirror_p_small, 1:1:2 at 1 uA
Vin_p_small in_p_small in_p_small_sink 0
Iin_p_small in_p_small_sink 0 1u
xp_small in_p_small out1_p_small out2_p_small casc_p_small vdd mirror_p_small
Vout1_p_small out1_p_small out1_p_small_held 0
Eout1_p_small out1_p_small_held 0 in_p_small 0 1
Vout2_p_small out2_p_small out2_p_small_held 0
Vdrain2_p_small out2_p_small_held 0 0.6

* cascode bias, one unit at 1 uA
* the replica's source follows v(in) with its body on vdd, where the cascode's source
* should sit, so its gate lands where the cascode holds the mirror drain at v(in)
Ereplica_p_small replica_p_small 0 in_p_small 0 1
xreplica_p_small casc_p_small casc_p_small replica_p_small vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
Ireplica_p_small casc_p_small 0 1u

* mirror_tvc_p, 4:4:1 at 70 nA
Vin_tvc_p in_tvc_p in_tvc_p_sink 0
Iin_tvc_p in_tvc_p_sink 0 70n
xtvc_p in_tvc_p out1_tvc_p out2_tvc_p casc_tvc_p vdd mirror_tvc_p
Vout1_tvc_p out1_tvc_p out1_tvc_p_held 0
Vdrain1_tvc_p out1_tvc_p_held 0 0.6
Vout2_tvc_p out2_tvc_p out2_tvc_p_held 0
Vdrain2_tvc_p out2_tvc_p_held 0 0.6

* cascode bias, one unit of four fingers at 17.5 nA
Ereplica_tvc_p replica_tvc_p 0 in_tvc_p 0 1
xreplica_tvc_p_0 casc_tvc_p casc_tvc_p replica_tvc_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
xreplica_tvc_p_1 casc_tvc_p casc_tvc_p replica_tvc_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
xreplica_tvc_p_2 casc_tvc_p casc_tvc_p replica_tvc_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
xreplica_tvc_p_3 casc_tvc_p casc_tvc_p replica_tvc_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
Ireplica_tvc_p casc_tvc_p 0 17.5n

* mirror_tvc_out, 0:4:1:4 at 70 nA, its gate from a diode of four units outside the cell, as M2 in the converter
Vin_tvc_out in_tvc_out in_tvc_out_sink 0
Iin_tvc_out in_tvc_out_sink 0 70n
xdiode_tvc_out_0 in_tvc_out in_tvc_out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
xdiode_tvc_out_1 in_tvc_out in_tvc_out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
xdiode_tvc_out_2 in_tvc_out in_tvc_out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
xdiode_tvc_out_3 in_tvc_out in_tvc_out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
xtvc_out in_tvc_out out1_tvc_out out2_tvc_out out3_tvc_out casc_tvc_out vdd mirror_tvc_out
Vout1_tvc_out out1_tvc_out out1_tvc_out_held 0
Vdrain1_tvc_out out1_tvc_out_held 0 0.6
Vout2_tvc_out out2_tvc_out out2_tvc_out_held 0
Vdrain2_tvc_out out2_tvc_out_held 0 0.6
Vout3_tvc_out out3_tvc_out out3_tvc_out_held 0
Vdrain3_tvc_out out3_tvc_out_held 0 0.6

* cascode bias, one unit of one finger at 17.5 nA
Ereplica_tvc_out replica_tvc_out 0 in_tvc_out 0 1
xreplica_tvc_out casc_tvc_out casc_tvc_out replica_tvc_out vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
Ireplica_tvc_out casc_tvc_out 0 17.5n

* mirror_opamp_p, 1:5:15 at the op-amp's 147 nA
Vin_opamp_p in_opamp_p in_opamp_p_sink 0
Iin_opamp_p in_opamp_p_sink 0 147n
xopamp_p in_opamp_p out1_opamp_p out2_opamp_p vdd mirror_opamp_p
Vout1_opamp_p out1_opamp_p out1_opamp_p_held 0
Eout1_opamp_p out1_opamp_p_held 0 in_opamp_p 0 1
Vout2_opamp_p out2_opamp_p out2_opamp_p_held 0
Eout2_opamp_p out2_opamp_p_held 0 in_opamp_p 0 1

* mirror_folded_p, 1:12:1:1 at the folded op-amp's 147 nA
Vin_folded_p in_folded_p in_folded_p_sink 0
Iin_folded_p in_folded_p_sink 0 147n
xfolded_p in_folded_p out1_folded_p out2_folded_p out3_folded_p vdd mirror_folded_p
Vout1_folded_p out1_folded_p out1_folded_p_held 0
Eout1_folded_p out1_folded_p_held 0 in_folded_p 0 1
Vout2_folded_p out2_folded_p out2_folded_p_held 0
Eout2_folded_p out2_folded_p_held 0 in_folded_p 0 1
Vout3_folded_p out3_folded_p out3_folded_p_held 0
Eout3_folded_p out3_folded_p_held 0 in_folded_p 0 1

* mirror_folded_sink, 1:8:8:1 at the folded op-amp's 147 nA
* the cascoded outputs are held at mid-supply, and each MID port is joined to nothing outside
* the cell, so that its cascode alone sets the drain of the row-one units
Iin_folded_sink vdd in_folded_sink_feed 147n
Vin_folded_sink in_folded_sink_feed in_folded_sink 0
xfolded_sink in_folded_sink out1_folded_sink out2_folded_sink out3_folded_sink mid1_folded_sink mid2_folded_sink casc_folded_sink 0 mirror_folded_sink
Vout1_folded_sink out1_folded_sink_held out1_folded_sink 0
Vdrain1_folded_sink out1_folded_sink_held 0 1.65
Vout2_folded_sink out2_folded_sink_held out2_folded_sink 0
Vdrain2_folded_sink out2_folded_sink_held 0 1.65
Vout3_folded_sink out3_folded_sink_held out3_folded_sink 0
Eout3_folded_sink out3_folded_sink_held 0 in_folded_sink 0 1

* cascode bias, one unit at 147 nA
Ereplica_folded_sink replica_folded_sink 0 in_folded_sink 0 1
xreplica_folded_sink casc_folded_sink casc_folded_sink replica_folded_sink 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
Ireplica_folded_sink vdd casc_folded_sink 147n

* mirror_folded_load, 0:1:1 at 0.3 uA a side, its gate from a diode of one unit outside the cell
Vin_folded_load in_folded_load in_folded_load_sink 0
Iin_folded_load in_folded_load_sink 0 0.3u
xdiode_folded_load in_folded_load in_folded_load vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
xfolded_load in_folded_load out1_folded_load out2_folded_load casc_folded_load vdd mirror_folded_load
Vout1_folded_load out1_folded_load out1_folded_load_held 0
Vdrain1_folded_load out1_folded_load_held 0 0.6
Vout2_folded_load out2_folded_load out2_folded_load_held 0
Vdrain2_folded_load out2_folded_load_held 0 0.6

* cascode bias, one unit at 0.3 uA
Ereplica_folded_load replica_folded_load 0 in_folded_load 0 1
xreplica_folded_load casc_folded_load casc_folded_load replica_folded_load vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
Ireplica_folded_load casc_folded_load 0 0.3u

.control
set num_threads=1
op

* branch currents
let i_in_n_small = i(vin_n_small)
let i_out1_n_small = i(vout1_n_small)
let i_in_tvc_n = i(vin_tvc_n)
let i_out1_tvc_n = i(vout1_tvc_n)
let i_in_p_small = i(vin_p_small)
let i_out1_p_small = i(vout1_p_small)
let i_out2_p_small = i(vout2_p_small)
let i_in_tvc_p = i(vin_tvc_p)
let i_out1_tvc_p = i(vout1_tvc_p)
let i_out2_tvc_p = i(vout2_tvc_p)
let i_in_tvc_out = i(vin_tvc_out)
let i_out1_tvc_out = i(vout1_tvc_out)
let i_out2_tvc_out = i(vout2_tvc_out)
let i_out3_tvc_out = i(vout3_tvc_out)
let i_in_opamp_bias = i(vin_opamp_bias)
let i_out1_opamp_bias = i(vout1_opamp_bias)
let i_in_opamp_load = i(vin_opamp_load)
let i_out1_opamp_load = i(vout1_opamp_load)
let i_in_opamp_p = i(vin_opamp_p)
let i_out1_opamp_p = i(vout1_opamp_p)
let i_out2_opamp_p = i(vout2_opamp_p)
let i_in_folded_p = i(vin_folded_p)
let i_out1_folded_p = i(vout1_folded_p)
let i_out2_folded_p = i(vout2_folded_p)
let i_out3_folded_p = i(vout3_folded_p)
let i_in_folded_sink = i(vin_folded_sink)
let i_out1_folded_sink = i(vout1_folded_sink)
let i_out2_folded_sink = i(vout2_folded_sink)
let i_out3_folded_sink = i(vout3_folded_sink)
let i_in_folded_load = i(vin_folded_load)
let i_out1_folded_load = i(vout1_folded_load)
let i_out2_folded_load = i(vout2_folded_load)
print i_in_n_small i_out1_n_small i_in_tvc_n i_out1_tvc_n
print i_in_p_small i_out1_p_small i_out2_p_small i_in_tvc_p i_out1_tvc_p i_out2_tvc_p
print i_in_tvc_out i_out1_tvc_out i_out2_tvc_out i_out3_tvc_out
print i_in_opamp_bias i_out1_opamp_bias i_in_opamp_load i_out1_opamp_load
print i_in_opamp_p i_out1_opamp_p i_out2_opamp_p
print i_in_folded_p i_out1_folded_p i_out2_folded_p i_out3_folded_p
print i_in_folded_sink i_out1_folded_sink i_out2_folded_sink i_out3_folded_sink
print i_in_folded_load i_out1_folded_load i_out2_folded_load

* cascode headroom and mirror drains
let casc_p_small_sd_v = v(in_p_small) - v(out2_p_small)
let casc_tvc_p_sd_v = v(in_tvc_p) - v(out1_tvc_p)
let mid2_p_small_offset_mv = 1000 * (v(xp_small.mid2) - v(in_p_small))
let mid1_tvc_p_offset_mv = 1000 * (v(xtvc_p.mid1) - v(in_tvc_p))
let mid2_tvc_p_offset_mv = 1000 * (v(xtvc_p.mid2) - v(in_tvc_p))
let casc_folded_sink_ds_v = v(out1_folded_sink) - v(in_folded_sink)
let casc_folded_load_sd_v = v(in_folded_load) - v(out1_folded_load)
let mid1_folded_sink_offset_mv = 1000 * (v(mid1_folded_sink) - v(in_folded_sink))
let mid2_folded_sink_offset_mv = 1000 * (v(mid2_folded_sink) - v(in_folded_sink))
let mid1_folded_load_offset_mv = 1000 * (v(xfolded_load.mid1) - v(in_folded_load))
let mid2_folded_load_offset_mv = 1000 * (v(xfolded_load.mid2) - v(in_folded_load))
print casc_p_small_sd_v casc_tvc_p_sd_v casc_folded_sink_ds_v casc_folded_load_sd_v
print mid2_p_small_offset_mv mid1_tvc_p_offset_mv mid2_tvc_p_offset_mv
print mid1_folded_sink_offset_mv mid2_folded_sink_offset_mv mid1_folded_load_offset_mv mid2_folded_load_offset_mv

* ratio errors, one line per output branch, and the signed deviation of each output under its own name
echo mirror_n_small OUT1
let ratio_error_pct = 100 * abs(i_out1_n_small / (2 * i_in_n_small) - 1)
let deviation_n_small_out1_pct = 100 * (i_out1_n_small / (2 * i_in_n_small) - 1)
print ratio_error_pct deviation_n_small_out1_pct
echo mirror_tvc_n OUT1
let ratio_error_pct = 100 * abs(i_out1_tvc_n / (1 * i_in_tvc_n) - 1)
let deviation_tvc_n_out1_pct = 100 * (i_out1_tvc_n / (1 * i_in_tvc_n) - 1)
print ratio_error_pct deviation_tvc_n_out1_pct
echo mirror_p_small OUT1
let ratio_error_pct = 100 * abs(i_out1_p_small / (1 * i_in_p_small) - 1)
let deviation_p_small_out1_pct = 100 * (i_out1_p_small / (1 * i_in_p_small) - 1)
print ratio_error_pct deviation_p_small_out1_pct
echo mirror_p_small OUT2
let ratio_error_pct = 100 * abs(i_out2_p_small / (2 * i_in_p_small) - 1)
let deviation_p_small_out2_pct = 100 * (i_out2_p_small / (2 * i_in_p_small) - 1)
print ratio_error_pct deviation_p_small_out2_pct
echo mirror_tvc_p OUT1
let ratio_error_pct = 100 * abs(i_out1_tvc_p / (1 * i_in_tvc_p) - 1)
let deviation_tvc_p_out1_pct = 100 * (i_out1_tvc_p / (1 * i_in_tvc_p) - 1)
print ratio_error_pct deviation_tvc_p_out1_pct
echo mirror_tvc_p OUT2
let ratio_error_pct = 100 * abs(i_out2_tvc_p / (0.25 * i_in_tvc_p) - 1)
let deviation_tvc_p_out2_pct = 100 * (i_out2_tvc_p / (0.25 * i_in_tvc_p) - 1)
print ratio_error_pct deviation_tvc_p_out2_pct
echo mirror_tvc_out OUT1
let ratio_error_pct = 100 * abs(i_out1_tvc_out / (1 * i_in_tvc_out) - 1)
let deviation_tvc_out_out1_pct = 100 * (i_out1_tvc_out / (1 * i_in_tvc_out) - 1)
print ratio_error_pct deviation_tvc_out_out1_pct
echo mirror_tvc_out OUT2
let ratio_error_pct = 100 * abs(i_out2_tvc_out / (0.25 * i_in_tvc_out) - 1)
let deviation_tvc_out_out2_pct = 100 * (i_out2_tvc_out / (0.25 * i_in_tvc_out) - 1)
print ratio_error_pct deviation_tvc_out_out2_pct
echo mirror_tvc_out OUT3
let ratio_error_pct = 100 * abs(i_out3_tvc_out / (1 * i_in_tvc_out) - 1)
let deviation_tvc_out_out3_pct = 100 * (i_out3_tvc_out / (1 * i_in_tvc_out) - 1)
print ratio_error_pct deviation_tvc_out_out3_pct
echo mirror_opamp_bias OUT1
let ratio_error_pct = 100 * abs(i_out1_opamp_bias / (2 * i_in_opamp_bias) - 1)
let deviation_opamp_bias_out1_pct = 100 * (i_out1_opamp_bias / (2 * i_in_opamp_bias) - 1)
print ratio_error_pct deviation_opamp_bias_out1_pct
echo mirror_opamp_load OUT1
let ratio_error_pct = 100 * abs(i_out1_opamp_load / (1 * i_in_opamp_load) - 1)
let deviation_opamp_load_out1_pct = 100 * (i_out1_opamp_load / (1 * i_in_opamp_load) - 1)
print ratio_error_pct deviation_opamp_load_out1_pct
echo mirror_opamp_p OUT1
let ratio_error_pct = 100 * abs(i_out1_opamp_p / (5 * i_in_opamp_p) - 1)
let deviation_opamp_p_out1_pct = 100 * (i_out1_opamp_p / (5 * i_in_opamp_p) - 1)
print ratio_error_pct deviation_opamp_p_out1_pct
echo mirror_opamp_p OUT2
let ratio_error_pct = 100 * abs(i_out2_opamp_p / (15 * i_in_opamp_p) - 1)
let deviation_opamp_p_out2_pct = 100 * (i_out2_opamp_p / (15 * i_in_opamp_p) - 1)
print ratio_error_pct deviation_opamp_p_out2_pct
echo mirror_folded_p OUT1
let ratio_error_pct = 100 * abs(i_out1_folded_p / (12 * i_in_folded_p) - 1)
let deviation_folded_p_out1_pct = 100 * (i_out1_folded_p / (12 * i_in_folded_p) - 1)
print ratio_error_pct deviation_folded_p_out1_pct
echo mirror_folded_p OUT2
let ratio_error_pct = 100 * abs(i_out2_folded_p / (1 * i_in_folded_p) - 1)
let deviation_folded_p_out2_pct = 100 * (i_out2_folded_p / (1 * i_in_folded_p) - 1)
print ratio_error_pct deviation_folded_p_out2_pct
echo mirror_folded_p OUT3
let ratio_error_pct = 100 * abs(i_out3_folded_p / (1 * i_in_folded_p) - 1)
let deviation_folded_p_out3_pct = 100 * (i_out3_folded_p / (1 * i_in_folded_p) - 1)
print ratio_error_pct deviation_folded_p_out3_pct
echo mirror_folded_sink OUT1
let ratio_error_pct = 100 * abs(i_out1_folded_sink / (8 * i_in_folded_sink) - 1)
let deviation_folded_sink_out1_pct = 100 * (i_out1_folded_sink / (8 * i_in_folded_sink) - 1)
print ratio_error_pct deviation_folded_sink_out1_pct
echo mirror_folded_sink OUT2
let ratio_error_pct = 100 * abs(i_out2_folded_sink / (8 * i_in_folded_sink) - 1)
let deviation_folded_sink_out2_pct = 100 * (i_out2_folded_sink / (8 * i_in_folded_sink) - 1)
print ratio_error_pct deviation_folded_sink_out2_pct
echo mirror_folded_sink OUT3
let ratio_error_pct = 100 * abs(i_out3_folded_sink / (1 * i_in_folded_sink) - 1)
let deviation_folded_sink_out3_pct = 100 * (i_out3_folded_sink / (1 * i_in_folded_sink) - 1)
print ratio_error_pct deviation_folded_sink_out3_pct
echo mirror_folded_load OUT1
let ratio_error_pct = 100 * abs(i_out1_folded_load / (1 * i_in_folded_load) - 1)
let deviation_folded_load_out1_pct = 100 * (i_out1_folded_load / (1 * i_in_folded_load) - 1)
print ratio_error_pct deviation_folded_load_out1_pct
echo mirror_folded_load OUT2
let ratio_error_pct = 100 * abs(i_out2_folded_load / (1 * i_in_folded_load) - 1)
let deviation_folded_load_out2_pct = 100 * (i_out2_folded_load / (1 * i_in_folded_load) - 1)
print ratio_error_pct deviation_folded_load_out2_pct
.endc

.end
