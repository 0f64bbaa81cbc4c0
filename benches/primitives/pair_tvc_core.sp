pair_tvc_core: input offset of pair_tvc_core, the converter's M1 and M2, 8.75 nA a unit as in M1, gate B against gate A at equal current a unit

* supply
Vsupply vdd 0 {vdd}

* a tail current into the common source, drains held by 0 V meters, gate A at 1.5 V, and gate B
* driven by a loop of gain 1000 V per unit of relative current error, held within 0.3 V of gate A,
* until the current a unit of B equals that of A
* the nodeset on the common source starts Newton near the working point; with the wiring resistance
* of the extracted cell gmin stepping failed from the gate's nodeset alone
Itail_tvc_core vdd s_tvc_core 78.75n
Vdrain_tvc_core dd_tvc_core 0 1.0
Vda_tvc_core da_tvc_core dd_tvc_core 0
Vdb_tvc_core db_tvc_core dd_tvc_core 0
Vga_tvc_core ga_tvc_core 0 1.5
Bgb_tvc_core gb_tvc_core 0 V = 1.5 - 0.3 * tanh(1000 / 0.3 * (i(Vda_tvc_core) / 8 - i(Vdb_tvc_core) / 1) / 8.75n)
.nodeset v(gb_tvc_core)=1.5 v(s_tvc_core)=2.28
xtvc_core da_tvc_core db_tvc_core ga_tvc_core gb_tvc_core s_tvc_core s_tvc_core pair_tvc_core

.control
set num_threads=1
op
let offset_mv = 1000 * (v(gb_tvc_core) - v(ga_tvc_core))
let unit_a_na = 1e9 * i(Vda_tvc_core) / 8
let unit_b_na = 1e9 * i(Vdb_tvc_core) / 1
print offset_mv unit_a_na unit_b_na
.endc
.end
