pair_id_n_small: input offset of pair_id_n_small, 0.5 uA a side, gate B against gate A at equal current a unit

* supply
Vsupply vdd 0 {vdd}

* a tail current into the common source, drains held by 0 V meters, gate A at 1.5 V, and gate B
* driven by a loop of gain 1000 V per unit of relative current error, held within 0.3 V of gate A,
* until the current a unit of B equals that of A
* the nodeset on the common source starts Newton near the working point; with the wiring resistance
* of the extracted cell gmin stepping failed from the gate's nodeset alone
Itail_id_n_small s_id_n_small 0 1u
Vdrain_id_n_small dd_id_n_small 0 1.65
Vda_id_n_small dd_id_n_small da_id_n_small 0
Vdb_id_n_small dd_id_n_small db_id_n_small 0
Vga_id_n_small ga_id_n_small 0 1.5
Bgb_id_n_small gb_id_n_small 0 V = 1.5 + 0.3 * tanh(1000 / 0.3 * (i(Vda_id_n_small) / 4 - i(Vdb_id_n_small) / 4) / 0.125u)
.nodeset v(gb_id_n_small)=1.5 v(s_id_n_small)=0.58
xid_n_small da_id_n_small db_id_n_small ga_id_n_small gb_id_n_small s_id_n_small 0 pair_id_n_small

.control
set num_threads=1
op
let offset_mv = 1000 * (v(gb_id_n_small) - v(ga_id_n_small))
let unit_a_na = 1e9 * i(Vda_id_n_small) / 4
let unit_b_na = 1e9 * i(Vdb_id_n_small) / 4
print offset_mv unit_a_na unit_b_na
.endc
.end
