pair: input offset of each matched pair, gate B against gate A at equal current a unit

* supply
Vsupply vdd 0 {vdd}

* each pair: a tail current into the common source, drains held by 0 V meters, gate A at 1.5 V,
* and gate B driven by a loop of gain 1000 V per unit of relative current error, held within
* 0.3 V of gate A, until the current a unit of B equals that of A

* pair_opamp_p, the op-amp's input pair, 1 uA a side
Itail_opamp_p vdd s_opamp_p 2u
Vdrain_opamp_p dd_opamp_p 0 1.0
Vda_opamp_p da_opamp_p dd_opamp_p 0
Vdb_opamp_p db_opamp_p dd_opamp_p 0
Vga_opamp_p ga_opamp_p 0 1.5
Bgb_opamp_p gb_opamp_p 0 V = 1.5 - 0.3 * tanh(1000 / 0.3 * (i(Vda_opamp_p) / 4 - i(Vdb_opamp_p) / 4) / 0.25u)
.nodeset v(gb_opamp_p)=1.5
xopamp_p da_opamp_p db_opamp_p ga_opamp_p gb_opamp_p s_opamp_p vdd pair_opamp_p

* pair_tvc_core, the converter's M1 and M2, 8.75 nA a unit as in M1
Itail_tvc_core vdd s_tvc_core 78.75n
Vdrain_tvc_core dd_tvc_core 0 1.0
Vda_tvc_core da_tvc_core dd_tvc_core 0
Vdb_tvc_core db_tvc_core dd_tvc_core 0
Vga_tvc_core ga_tvc_core 0 1.5
Bgb_tvc_core gb_tvc_core 0 V = 1.5 - 0.3 * tanh(1000 / 0.3 * (i(Vda_tvc_core) / 8 - i(Vdb_tvc_core) / 1) / 8.75n)
.nodeset v(gb_tvc_core)=1.5
xtvc_core da_tvc_core db_tvc_core ga_tvc_core gb_tvc_core s_tvc_core s_tvc_core pair_tvc_core

* pair_cc_n_small, 0.5 uA a side
Itail_cc_n_small s_cc_n_small 0 1u
Vdrain_cc_n_small dd_cc_n_small 0 1.65
Vda_cc_n_small dd_cc_n_small da_cc_n_small 0
Vdb_cc_n_small dd_cc_n_small db_cc_n_small 0
Vga_cc_n_small ga_cc_n_small 0 1.5
Bgb_cc_n_small gb_cc_n_small 0 V = 1.5 + 0.3 * tanh(1000 / 0.3 * (i(Vda_cc_n_small) / 4 - i(Vdb_cc_n_small) / 4) / 0.125u)
.nodeset v(gb_cc_n_small)=1.5
xcc_n_small da_cc_n_small db_cc_n_small ga_cc_n_small gb_cc_n_small s_cc_n_small 0 pair_cc_n_small

* pair_cc_p_small, 0.5 uA a side
Itail_cc_p_small vdd s_cc_p_small 1u
Vdrain_cc_p_small dd_cc_p_small 0 1.0
Vda_cc_p_small da_cc_p_small dd_cc_p_small 0
Vdb_cc_p_small db_cc_p_small dd_cc_p_small 0
Vga_cc_p_small ga_cc_p_small 0 1.5
Bgb_cc_p_small gb_cc_p_small 0 V = 1.5 - 0.3 * tanh(1000 / 0.3 * (i(Vda_cc_p_small) / 4 - i(Vdb_cc_p_small) / 4) / 0.125u)
.nodeset v(gb_cc_p_small)=1.5
xcc_p_small da_cc_p_small db_cc_p_small ga_cc_p_small gb_cc_p_small s_cc_p_small vdd pair_cc_p_small

* pair_id_n_small, 0.5 uA a side
Itail_id_n_small s_id_n_small 0 1u
Vdrain_id_n_small dd_id_n_small 0 1.65
Vda_id_n_small dd_id_n_small da_id_n_small 0
Vdb_id_n_small dd_id_n_small db_id_n_small 0
Vga_id_n_small ga_id_n_small 0 1.5
Bgb_id_n_small gb_id_n_small 0 V = 1.5 + 0.3 * tanh(1000 / 0.3 * (i(Vda_id_n_small) / 4 - i(Vdb_id_n_small) / 4) / 0.125u)
.nodeset v(gb_id_n_small)=1.5
xid_n_small da_id_n_small db_id_n_small ga_id_n_small gb_id_n_small s_id_n_small 0 pair_id_n_small

* pair_id_p_small, 0.5 uA a side
Itail_id_p_small vdd s_id_p_small 1u
Vdrain_id_p_small dd_id_p_small 0 1.0
Vda_id_p_small da_id_p_small dd_id_p_small 0
Vdb_id_p_small db_id_p_small dd_id_p_small 0
Vga_id_p_small ga_id_p_small 0 1.5
Bgb_id_p_small gb_id_p_small 0 V = 1.5 - 0.3 * tanh(1000 / 0.3 * (i(Vda_id_p_small) / 4 - i(Vdb_id_p_small) / 4) / 0.125u)
.nodeset v(gb_id_p_small)=1.5
xid_p_small da_id_p_small db_id_p_small ga_id_p_small gb_id_p_small s_id_p_small vdd pair_id_p_small

.control
set num_threads=1
op

* offset of each pair, and its current a unit on each side
let offset_opamp_p_mv = 1000 * (v(gb_opamp_p) - v(ga_opamp_p))
let unit_a_opamp_p_na = 1e9 * i(Vda_opamp_p) / 4
let unit_b_opamp_p_na = 1e9 * i(Vdb_opamp_p) / 4
print offset_opamp_p_mv unit_a_opamp_p_na unit_b_opamp_p_na
let offset_tvc_core_mv = 1000 * (v(gb_tvc_core) - v(ga_tvc_core))
let unit_a_tvc_core_na = 1e9 * i(Vda_tvc_core) / 8
let unit_b_tvc_core_na = 1e9 * i(Vdb_tvc_core) / 1
print offset_tvc_core_mv unit_a_tvc_core_na unit_b_tvc_core_na
let offset_cc_n_small_mv = 1000 * (v(gb_cc_n_small) - v(ga_cc_n_small))
let unit_a_cc_n_small_na = 1e9 * i(Vda_cc_n_small) / 4
let unit_b_cc_n_small_na = 1e9 * i(Vdb_cc_n_small) / 4
print offset_cc_n_small_mv unit_a_cc_n_small_na unit_b_cc_n_small_na
let offset_cc_p_small_mv = 1000 * (v(gb_cc_p_small) - v(ga_cc_p_small))
let unit_a_cc_p_small_na = 1e9 * i(Vda_cc_p_small) / 4
let unit_b_cc_p_small_na = 1e9 * i(Vdb_cc_p_small) / 4
print offset_cc_p_small_mv unit_a_cc_p_small_na unit_b_cc_p_small_na
let offset_id_n_small_mv = 1000 * (v(gb_id_n_small) - v(ga_id_n_small))
let unit_a_id_n_small_na = 1e9 * i(Vda_id_n_small) / 4
let unit_b_id_n_small_na = 1e9 * i(Vdb_id_n_small) / 4
print offset_id_n_small_mv unit_a_id_n_small_na unit_b_id_n_small_na
let offset_id_p_small_mv = 1000 * (v(gb_id_p_small) - v(ga_id_p_small))
let unit_a_id_p_small_na = 1e9 * i(Vda_id_p_small) / 4
let unit_b_id_p_small_na = 1e9 * i(Vdb_id_p_small) / 4
print offset_id_p_small_mv unit_a_id_p_small_na unit_b_id_p_small_na

* the specification's row holds the op-amp's input pair; the others have rows of their own
let offset_mv = offset_opamp_p_mv
print offset_mv
.endc
.end
