pair: input offset of pair_opamp_p, the op-amp's input pair, 1 uA a side, gate B against gate A at equal current a unit

* supply
Vsupply vdd 0 {vdd}

* a tail current into the common source, drains held by 0 V meters, gate A at 1.5 V, and gate B
* driven by a loop of gain 1000 V per unit of relative current error, held within 0.3 V of gate A,
* until the current a unit of B equals that of A
* the nodeset on the common source starts Newton near the working point; with the wiring resistance
* of the extracted cell gmin stepping failed from the gate's nodeset alone
Itail_opamp_p vdd s_opamp_p 2u
Vdrain_opamp_p dd_opamp_p 0 1.0
Vda_opamp_p da_opamp_p dd_opamp_p 0
Vdb_opamp_p db_opamp_p dd_opamp_p 0
Vga_opamp_p ga_opamp_p 0 1.5
Bgb_opamp_p gb_opamp_p 0 V = 1.5 - 0.3 * tanh(1000 / 0.3 * (i(Vda_opamp_p) / 4 - i(Vdb_opamp_p) / 4) / 0.25u)
.nodeset v(gb_opamp_p)=1.5 v(s_opamp_p)=2.68
xopamp_p da_opamp_p db_opamp_p ga_opamp_p gb_opamp_p s_opamp_p vdd pair_opamp_p

.control
set num_threads=1
op
let offset_mv = 1000 * (v(gb_opamp_p) - v(ga_opamp_p))
let unit_a_na = 1e9 * i(Vda_opamp_p) / 4
let unit_b_na = 1e9 * i(Vdb_opamp_p) / 4
print offset_mv unit_a_na unit_b_na
.endc
.end
