Primitives
==========

Every primitive is built from one parameter set in ``designs/``, a TOML file with the keys ``primitive``, ``name`` and ``kit`` and the primitive's own keys. Lengths are in um and must lie on the kit's 5 nm grid. ``python3 -m petrel.build designs/NAME.toml`` writes ``build/spice/NAME.spice`` and ``build/gds/NAME.gds``, and leaves Magic's script, cells and log in ``build/mag/NAME/``. A parameter set that cannot be built stops with a message that names the key, before anything is written.

The layout script places the kit's own device generators (``sky130::sky130_fd_pr__nfet_g5v0d10v5``, ``pfet_g5v0d10v5``, ``res_xhigh_po_0p35`` and its other widths, and ``cap_mim_m3_1``, through ``magic::gencell``) with their guard rings turned off, one unit to a cell, and draws the wiring, taps and labels itself. The whole script runs inside a ``catch`` that exits 1, and the target GDS is deleted before Magic starts, because Magic exits 0 after a Tcl error.

Ratioed current mirror
----------------------

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - ``polarity``
     - ``nmos`` or ``pmos``
   * - ``unit_w``, ``unit_l``
     - width of one finger and gate length, in um, on a 10 nm grid (the generator centres the device). An NMOS finger must be at least 0.47 um wide, above the kit's 0.42 um, because Magic widens a thick-oxide marker narrower than 0.84 um unevenly and a row of narrower units failed hvi.2a (a scratch ``signoff run --only drc`` on units 0.42 and 0.45 um wide). A PMOS row lies in one n-well, whose marker is wide, and 0.42 um passed there.
   * - ``fingers``
     - fingers of one unit
   * - ``input_units``
     - units of the diode-connected input
   * - ``output_units``
     - list of unit counts, one for each output
   * - ``cascoded``
     - optional list of true or false, one for each output
   * - ``mid_ports``
     - optional, true to make the sources of the cascodes ports (default false). It needs a cascoded output.
   * - ``ring_width``
     - optional, width of the guard ring (default 0.8 um, at least 0.6 um)

.. list-table:: Ports
   :header-rows: 1

   * - port
     - description
   * - ``IN``
     - input, gate and drain of the input units
   * - ``OUT1`` ... ``OUTn``
     - outputs; for a cascoded output, the cascode's drain
   * - ``MID1`` ... ``MIDn``
     - only with ``mid_ports``, one for each cascoded output and numbered as it, after the outputs. Each is the drain of its output's first-row units and the source of its cascodes.
   * - ``CASC``
     - gate of the cascode devices, only when an output is cascoded
   * - ``VSS`` or ``VDD``
     - sources, body and guard ring (``VSS`` for NMOS, ``VDD`` for PMOS)

All units of the mirror stand in one row, with the branches interleaved so that each is spread evenly along it, and one dummy unit at each end. The dummies have gate, source and drain on the rail. The gates of the row share one metal 1 bar above it, which is joined to the input bus. Sources and drains drop in metal 1 to horizontal metal 2 buses in a channel below the row. The cascode devices, one unit for each unit of a cascoded output, stand in a second row below the channel, turned through 180 degrees, with their own dummies and their own gate bar (``CASC``). The cascode row is shifted along x until no metal 1 strip of one row can meet a strip of another net from the other row.

Each mirror carries its guard ring: p+ tap for NMOS, n+ tap in an n-well for PMOS, both of thick-oxide (``mv``) types. A tap strip across the ring lies below the first row, and another above the cascode row, so that every diffusion lies within the kit's 15 um latch-up distance of a tap. The ring and the strips carry li1 and metal 1, and the rail bus meets the ring on both sides.

Guard rings
-----------

A ring is a primitive too (``primitive = "ring"``), with ``kind`` (``ptap`` or ``ntap``), ``inner_width`` and ``inner_height`` (the free space inside), ``ring_width`` and ``net``. An n+ tap ring draws its n-well 0.4 um beyond the tap. The other primitives draw the same ring around their own devices.

A ring cell is signed off around one transistor, as a user places it, because LVS needs a device to compare. The key ``device`` is an inline table of ``w``, ``l`` and ``fingers`` (um, as for a mirror unit). The device is an nfet_g5v0d10v5 in a p+ tap ring and a pfet_g5v0d10v5 in an n+ tap ring, and its body is the ring's net. It is placed at the centre of the ring, and the inner size must leave 1 um between the ring and the device with its wiring. A ring without ``device`` is drawn bare, with its one port labelled on the ring's metal 1.

.. list-table:: Ports of a ring cell with a device
   :header-rows: 1

   * - port
     - description
   * - ``D``, ``S``
     - drain and source columns, each joined by its own metal 2 bus below the device
   * - ``G``
     - gate, the metal 1 bar over the gate contacts
   * - ``VSS`` or ``VDD`` (``net``)
     - the ring and the device's body. The port is labelled on a metal 2 bus that crosses the ring and meets it through a via on each side.

Scratch ring cells passed drc and lvs (``signoff run --only drc,lvs`` on a scratch copy of the configuration, 2026-12-22) at the least room that the parameter check allows, with an NMOS of 0.47/0.5 um and a PMOS of 0.42/0.5 um in 0.6 um rings, and with an NMOS of 12/2 um x 3 fingers, an NMOS of 0.42/0.5 um x 1 and x 3 fingers and a PMOS of 3/0.5 um x 4 fingers. A lone NMOS keeps its thick-oxide marker clean at 0.42 um, so the 0.47 um floor of a mirror row does not apply here.

Resistor array
--------------

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - ``unit_w``
     - width of a unit in um, one of the kit's res_xhigh_po widths: 0.35, 0.69, 1.41, 2.85 or 5.73. Each width is a device of its own (``sky130_fd_pr__res_xhigh_po_0p35`` and so on).
   * - ``unit_l``
     - length of a unit's body in um, at least 0.5 um, on a 10 nm grid. Each unit adds a contact head of 2.08 um at each end.
   * - ``units``
     - units between A and B, at least 1
   * - ``strap``
     - ``series`` or ``parallel``
   * - ``ring_width``
     - optional, width of the guard ring (default 0.8 um, at least 0.6 um)

.. list-table:: Ports and labelled nets
   :header-rows: 1

   * - net
     - description
   * - ``A``, ``B``
     - ends of the array, each on a metal 1 lead that leaves the end unit's head outwards by 1 um
   * - ``SUB``
     - body of every unit (the substrate under the poly), the p+ tap ring and both dummies
   * - ``N1`` ... ``Nn-1``
     - series array only: the node between unit k and unit k+1, labelled on its strap and not a port, so that a bench can probe it as ``v(xr.n1)``

The units stand side by side at a pitch of the unit width plus 0.48 um, the generator's own pitch (0.27 um of nitride poly cut between units). A dummy unit of the same size stands at each end, with both heads tied by metal 1 to the ring. In series the chain runs up and down the row: unit k joins unit k+1 at its top head when k is odd and at its bottom head when k is even, so every strap is the same 0.5 um metal 1 bar across one pitch. In parallel one bar at each end joins every unit's head. The SPICE subcircuit lists every unit and both dummies as a kit device with its ``l``, so LVS compares each one. signoff's LVS merges series and parallel resistors before it compares, and an opened strap still fails, because it leaves a chain of two pieces where the schematic has one.

The ring stands 1 um outside the units' urpm marker and the leads. It is a p+ tap of the thick-oxide (``mv``) type, as around the mirrors.

Shielded MiM capacitor
----------------------

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - ``unit``
     - side of a square cap_mim_m3_1 unit in um, from 10 to 30 um on a 10 nm grid. The kit allows 2 um. Below 10 um the bottom plate's fringe is too large a share of the capacitance (design review, finding 10).
   * - ``columns``, ``rows``
     - units along x and y, each at least 1
   * - ``ring_width``
     - optional, width of the guard ring (default 0.8 um, at least 0.6 um)

.. list-table:: Ports
   :header-rows: 1

   * - port
     - description
   * - ``TOP``
     - top plates (capm), joined in metal 4 up each column to a metal 4 bus above the array
   * - ``BOT``
     - bottom plates (metal 3), joined through each unit's via3 strip and metal 4 down each column to a metal 4 bus below the array
   * - ``SHIELD``
     - one metal 1 plate under all bottom plates and both buses, 1 um beyond them, on no other net
   * - ``SUB``
     - the p+ tap ring, 1 um outside the shield

Each unit's bottom plate is its own metal 3 island, so no metal 3 lies outside the units but the generator's 0.2 um enclosure and its contact strip. The islands stand 1.2 um apart (capm.2b), which also keeps each top plate 1.4 um from the next unit's bottom plate (capm.11, 1.34 um). The shield is in metal 1, two levels below the bottom plate, as the plan requires; a metal 2 shield would put 4.9 to 6 % on the bottom plate (finding 10). The SPICE subcircuit lists one device for each unit, top plate first, and a port for the shield and the ring with no device on them.

Matched pairs
-------------

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - ``polarity``
     - ``nmos`` or ``pmos``
   * - ``arrangement``
     - ``interdigitated`` (ABAB... in one row), ``common_centroid`` (ABBA... over BAAB... in two rows) or ``centred`` (the units of B at the centre of A's, each side in an n-well of its own)
   * - ``unit_w``, ``unit_l``, ``fingers``
     - one unit, as for a mirror, with the same 0.47 um floor of an NMOS row
   * - ``units``
     - units a side, at least 1; even for a common-centroid pair, half of each side in each row
   * - ``units_a``, ``units_b``
     - centred pair only, in place of ``units``: units of A (even, half on each side of B) and of B
   * - ``ring_width``
     - optional, width of the guard ring (default 0.8 um, at least 0.6 um)

.. list-table:: Ports
   :header-rows: 1

   * - port
     - description
   * - ``DA``, ``DB``
     - drains of side A and side B, on metal 2 buses below the first row
   * - ``GA``, ``GB``
     - gates, on metal 2 buses above the first row
   * - ``S``
     - common source (interdigitated and common-centroid)
   * - ``VSS`` or ``VDD``
     - body, dummies and guard ring (interdigitated and common-centroid)
   * - ``SA``, ``SB``
     - centred pair: the source of each side, which is also its n-well, its ring and its dummies

Each unit has its own metal 1 bar over its gate contacts and a metal 1 riser to its gate bus; drain and source columns drop in metal 1 to the buses below, past a tap strip, as in the mirror. End dummies have gate, source and drain on one metal 1 plate, joined to the tap strip.

The common-centroid pair stands in two rows with a channel between them. The second row is turned through 180 degrees and lies under the first, unit above unit, so that ABBA stands over BAAB. Each row has its own tap strip beside the channel, and its own drain buses, in the order DA, DB from the first row and DB, DA from the second, with S between them shared. Its gate buses are GA, GB above the first row and GB, GA below the second. A side thus has half its drain and gate connections on the nearer bus and half on the farther, and crosses the same buses; the two drain buses of a net are joined by a metal 1 link beyond the row, A's on the left and B's on the right, and so are the two gate buses. A row of dummies stands above the top gate buses and another below the bottom ones, each on one metal 1 plate that reaches the ring, so the pair has dummies on all four sides.

The centred pair is the converter's core (M1 against M2). The plan ties M1's n-well to its own source, and M2's to VDD, its source, so the two sides cannot share a well. Its one row is cut into three islands, each an n-well with its own n+ tap ring, 2.5 um apart (hvnwell.8 asks 2.0 um): half of A, then B, then the other half of A, each island with a dummy at both ends. The islands' rings are tied to their source buses through a via on each side. B's centre is the centre of the row, and so A's centroid.

Interdigitated pairs are routed as one row of the common-centroid pair, so the drains of B reach one bus further than those of A.

Matched pair cells
~~~~~~~~~~~~~~~~~~

.. list-table:: From ``signoff run signoff/primitives.toml`` on 2026-12-22; gate area a side from the parameters
   :header-rows: 1

   * - cell
     - pair
     - gate a side (um²)
     - area (um²)
   * - ``pair_opamp_p``
     - PMOS common centroid, the op-amp's input pair, 4 units a side of 10/3 um x 2 fingers
     - 240
     - 3,207
   * - ``pair_tvc_core``
     - PMOS centred, the converter's M1 (8 units) and M2 (1 unit) of 20/4 um x 4 fingers, wells on SA and SB
     - 2,560 and 320
     - 9,295
   * - ``pair_cc_n_small``
     - NMOS common centroid, 4 units a side of 8/2 um
     - 64
     - 1,399
   * - ``pair_cc_p_small``
     - PMOS common centroid, 4 units a side of 8/4 um
     - 128
     - 2,062
   * - ``pair_id_n_small``
     - NMOS interdigitated, 4 units a side of 8/2 um
     - 64
     - 666
   * - ``pair_id_p_small``
     - PMOS interdigitated, 4 units a side of 8/4 um
     - 128
     - 1,077

M2 is the B unit of ``pair_tvc_core``, one 80/4 um unit as in the plan's table of devices, and the converter copies its current through ``mirror_tvc_out``, which has no input units. ``mirror_tvc_p``, whose input holds four such units, stays a signed-off cell that the converter does not use. The core pair alone is 9,295 um² against the plan's 10,000 um² for the core and sensor.

Cells
-----

.. list-table:: Cells of ``signoff/primitives.toml``, figures from ``signoff run signoff/primitives.toml`` on 2026-12-22, the op-amp's cells on 2026-12-23 and the folded-cascode op-amp's mirrors on 2026-12-24
   :header-rows: 1

   * - cell
     - primitive
     - area (um²)
     - drc, lvs, pex
   * - ``mirror_n_small``
     - NMOS 1:2, unit 2/1 um x 2 fingers
     - 227
     - pass
   * - ``mirror_p_small``
     - PMOS 1:1:2, OUT2 cascoded, unit 4/1 um
     - 369
     - pass
   * - ``mirror_tvc_n``
     - NMOS 1:1, the converter's core mirror (M3, M4), unit 10/8 um x 2 fingers
     - 2,050
     - pass
   * - ``mirror_tvc_p``
     - PMOS 4:4:1, both outputs cascoded, the converter's M2, M5 and M7, unit 20/4 um x 4 fingers
     - 11,105
     - pass
   * - ``mirror_tvc_out``
     - PMOS 0:4:1:4, no input units (IN is the gate only), all three outputs cascoded, the converter's M5, M7 and M9 (IBIAS), unit 20/4 um
     - 3,457
     - pass
   * - ``mirror_opamp_bias``
     - NMOS 1:2, the op-amp's bias input (IBIAS into four 10/8 um fingers), unit 10/8 um x 2 fingers
     - 2,712
     - pass
   * - ``mirror_opamp_p``
     - PMOS 1:5:15, the op-amp's tail current and second-stage load, unit 8/4 um
     - 2,260
     - pass
   * - ``mirror_opamp_load``
     - NMOS 1:1, the op-amp's input-pair load, 2 units of 5/2 um a side
     - 313
     - pass
   * - ``mirror_folded_p``
     - PMOS 1:12:1:1, the folded-cascode op-amp's tail, the sinks' diode and the NMOS cascode bias, unit 8/4 um
     - 1,780
     - pass
   * - ``mirror_folded_sink``
     - NMOS 1:8:8:1, OUT1 and OUT2 cascoded with the cascodes' sources as ports (MID1, MID2), the folded-cascode op-amp's sinks under the folds and the PMOS cascode bias current, unit 5/2 um
     - 1,704
     - pass
   * - ``mirror_folded_load``
     - PMOS 0:1:1, no input units (IN is the gate only), both outputs cascoded, the folded-cascode op-amp's load, unit 6/3 um
     - 552
     - pass
   * - ``ring_ptap_small``
     - p+ tap ring, 10 x 10 um inside, around one NMOS of 2/1 um x 2 fingers
     - 143
     - pass
   * - ``ring_ntap_small``
     - n+ tap ring in n-well, 10 x 12 um inside, around one PMOS of 4/1 um
     - 179
     - pass
   * - ``res_tvc``
     - ten res_xhigh_po units of 0.35 x 20.31 um in series, 203 um of body in all, the converter's R as sized (design review, finding 5)
     - 437
     - pass
   * - ``res_small``
     - four units of 0.69 x 5 um in series
     - 172
     - pass
   * - ``res_parallel_small``
     - three units of 1.41 x 4 um in parallel
     - 195
     - pass
   * - ``res_opamp_null``
     - four units of 0.69 x 5.99 um in series, the op-amp's nulling resistor as sized
     - 184
     - pass
   * - ``mim_ramp``
     - six cap_mim_m3_1 units of 30 x 30 um, three columns by two rows, the converter's ramp capacitor
     - 7,481
     - pass
   * - ``mim_small``
     - four units of 10 x 10 um, two by two
     - 988
     - pass
   * - ``mim_opamp_miller``
     - four units of 10.09 x 10.09 um, two by two, the op-amp's Miller capacitor as sized
     - 999
     - pass

The five op-amp cells were added on 2026-12-23. The op-amp was sized again the same day, for the passives' extremes (the op-amp's design note, Crossings), which changed ``mirror_opamp_p`` from 1:5:16 to 1:5:15, ``res_opamp_null`` and ``mim_opamp_miller``. Their areas and figures come from ``signoff run signoff/primitives.toml`` on the resized cells, on 2026-12-23, which ended in SIGNOFF PASS. Each output of the three mirrors meets the mirror_ratio row at its working current (73.5 nA into ``mirror_opamp_bias``, 147 nA into ``mirror_opamp_p``, 0.39 uA into ``mirror_opamp_load``). ``res_opamp_null`` reads a ratio error of 0.0024 % at 1 uA and 75.75 kOhm, 0.23 % above its hand figure, and ``mim_opamp_miller`` a bottom-plate share of 3.20 % and 0.881 pF, 4.2 % above its hand figure. Under the kit's mismatch (stretch rows, 30 samples at tt, 3 sigma about the mean) ``mirror_opamp_bias`` spreads by -2.4 to 2.3 %, ``mirror_opamp_p`` by -11.3 to 11.8 % (OUT1) and -11.2 to 10.5 % (OUT2), ``mirror_opamp_load`` by -15.2 to 13.7 %, and the first unit of ``res_opamp_null`` by -5.9 to 6.6 %.

The three mirrors of the folded-cascode op-amp were added on 2026-12-24. ``mirror_folded_sink`` sets ``mid_ports``, so the sources of its cascodes are the ports MID1 and MID2, where the input pair's drains fold into the sinks. ``mirror_folded_load`` has no input units, as ``mirror_tvc_out``. Their areas and figures come from ``signoff run signoff/primitives.toml`` on 2026-12-24, which ended in SIGNOFF PASS. Every output meets the mirror_ratio row at its working current (147 nA into ``mirror_folded_p`` and ``mirror_folded_sink``, 0.3 uA into a PMOS diode of one 6/3 um unit outside ``mirror_folded_load``) at the five corners and 0, 27 and 100 C. The table gives each output's worst figure and its spread under the kit's mismatch (stretch rows ``mismatch_folded_p_out1`` and so on, 30 samples at tt, 3 sigma about the mean).

.. list-table:: The folded-cascode op-amp's mirrors, ``signoff run signoff/primitives.toml`` on 2026-12-24
   :header-rows: 1

   * - output
     - ratio
     - worst ratio_error_pct (%)
     - at
     - mismatch, 3 sigma (%)
   * - ``mirror_folded_p`` OUT1
     - 12
     - 0.0038
     - fs, 0 C
     - -12.7 to 14.3
   * - ``mirror_folded_p`` OUT2
     - 1
     - 0.0019
     - fs, 0 C
     - -17.6 to 18.9
   * - ``mirror_folded_p`` OUT3
     - 1
     - 0.0034
     - fs, 0 C
     - -16.1 to 18.2
   * - ``mirror_folded_sink`` OUT1
     - 8
     - 0.0103
     - sf, 100 C
     - -16.3 to 17.6
   * - ``mirror_folded_sink`` OUT2
     - 8
     - 0.0090
     - sf, 100 C
     - -16.5 to 18.2
   * - ``mirror_folded_sink`` OUT3
     - 1
     - 0.0016
     - every corner, 0 C
     - -21.0 to 22.3
   * - ``mirror_folded_load`` OUT1
     - 1
     - 0.031
     - sf, 0 C
     - -14.7 to 15.6
   * - ``mirror_folded_load`` OUT2
     - 1
     - 0.032
     - sf, 0 C
     - -17.3 to 19.7

The spread of ``mirror_folded_load`` includes the mismatch of the diode outside the cell.

The pairs are listed under Matched pairs above. The converter's PMOS mirror alone is larger than the plan's 10,000 um² for the converter's core and sensor. Its units are the 80/4 um PMOS units of the plan's Vsen spread estimate, and the converter's sizing must weigh that area against the spread.

Own layout check
----------------

``python3 -m petrel.layoutcheck GDS ...`` (``make check-layout``) reads each GDS with KLayout. It fails, naming the cell, when a device gate is not inside a closed tap ring of its own type, when a resistor body (poly under the kit's poly resistor marker) or a MiM top plate (capm) is not inside a closed p+ tap ring, when a cell without devices holds no closed ring, when a closed tap ring is on no net that carries a port label, or when a row of two or more transistor units or resistor bodies lacks a dummy at either end. Units and bodies are put in rows by the y of their diffusion or body, so the rows of a common-centroid pair and its dummy rows are each checked at both ends. A row of two or more is then split by the innermost closed tap ring around its members, and every piece must have a dummy at both ends, even a piece of one unit. The three islands of a centred pair stand at one y in rings of their own, so each is checked as a row of its own and ``pair_tvc_core`` reports three rows. A transistor dummy is a unit whose gates and diffusion pieces all lie on one net, and a resistor dummy is a body whose two heads lie on one net, both found by connectivity through the contacts and metals; a resistor's body does not join its heads. The net of an end dummy must also be the net of the innermost closed tap ring around it, so a dummy that is shorted to itself but cut from the ring's rail fails. MiM units have no dummies. A file that is missing, is not GDS or lacks its top cell fails too.

The n-well is checked against the n+ taps. Every n+ tap must lie inside the n-well with at least 0.33 um of well beyond its edges (diff/tap.19), so a well pulled back from under one side of a ring, or split by a gap under it, fails. Every PMOS unit (the diffusion of a gate over n-well) must lie wholly inside one n-well polygon that an n+ tap on a net with a port label overlaps, so each island of a centred pair must be tied by its own ring.

.. list-table:: Planted faults, each applied to a copy of ``petrel/`` and ``designs/``
   :header-rows: 1

   * - patch
     - what it breaks
     - gate that must catch it
   * - ``tests/faults/no_ring.patch``
     - every guard ring is left out
     - own layout check ("not inside a closed p+ tap ring")
   * - ``tests/faults/no_dummies.patch``
     - the mirrors lose their end dummies
     - own layout check ("has no dummy at its left end")
   * - ``tests/faults/no_ring_tie.patch``
     - the two vias between a ring cell's labelled bus and its ring are left out
     - LVS of ``ring_ptap_small`` and of ``ring_ntap_small`` (the body is on an unlabelled net), and the own layout check ("is tied to no port label"), three entries
   * - ``tests/faults/no_ring.patch``
     - the same patch, for the passives
     - own layout check ("resistor bodies not inside a closed p+ tap ring", "MiM top plates not inside a closed p+ tap ring"), two entries
   * - ``tests/faults/no_resistor_dummies.patch``
     - the resistor arrays lose their end dummies and the dummies' ties
     - own layout check ("resistor row at y=0.0 um has no dummy")
   * - ``tests/faults/opened_strap.patch``
     - the strap at N2 of each series array is left out of the layout, and the netlist keeps it
     - LVS of ``res_tvc`` and of ``res_small``, two entries
   * - ``tests/faults/no_ring.patch``
     - the same patch, for the pairs
     - own layout check ("pair_opamp_p: FAIL 48 PMOS gates not inside a closed n+ tap ring", and for the three islands of ``pair_tvc_core``), two entries
   * - ``tests/faults/no_pair_dummies.patch``
     - the pairs lose every dummy: the ends of their rows, the dummy rows and the ends of the islands
     - own layout check ("pair_opamp_p: FAIL row at y=-18.175 um has no dummy at its left end", and for ``pair_tvc_core``), two entries
   * - ``tests/faults/well_pulled_back.patch``
     - the n-well under every n+ tap ring stops at the inner edge of the ring's right side
     - own layout check ("n+ taps not over one unbroken n-well") on ``mirror_p_small``, ``mirror_tvc_p``, ``pair_opamp_p``, ``pair_tvc_core`` and the other n-well cells, one entry
   * - ``tests/faults/split_well.patch``
     - the n-well under every n+ tap ring is split by a 1 um gap running along under the ring's left side
     - own layout check ("n+ taps not over one unbroken n-well") on the same cells, one entry
   * - ``tests/faults/no_dummy_strap.patch``
     - the end dummies of the pairs lose their metal 1 straps to the tap strip and stay shorted to themselves
     - own layout check ("pair_id_p_small: FAIL row at y=-0.025 um has its left end dummy off the net of its tap ring", and for ``pair_tvc_core``), one entry
   * - ``tests/faults/no_island_dummies.patch``
     - the centred pair loses the dummies at the inner ends of its islands and keeps the two at the outer ends of its row
     - own layout check ("row at y=-0.025 um has no dummy" four times in the FAIL line of ``pair_tvc_core``, for the right end of the left island, both ends of the middle one and the left end of the right one), one entry

The entries are [[fault]] entries of ``signoff/primitives.toml``, and ``tests/test_faults.py`` rebuilds and checks each cell named in the table on its own. An entry against the own layout check runs ``make check-layout`` on every cell. All eighteen signoff entries were caught in ``signoff run signoff/primitives.toml`` on 2026-12-23. The LVS of the opened strap reported, for ``res_tvc``, two resistors and five nets in the layout against one resistor and three nets in the schematic once series units were merged, with the two open ends of N2 unmatched.

Mirror bench
------------

``benches/primitives/mirror.sp`` instantiates the signed-off mirrors and prints ``ratio_error_pct`` once for every output, as 100 |I_out/(ratio I_in) - 1|. Each input is driven by an ideal current (1 uA for the small mirrors, 70 nA for the converter's, and the working currents of the two op-amps for their mirrors), measured in a 0 V source. A plain output is held at the input's gate voltage by an E source. A cascoded PMOS output is held at 0.6 V, the top of the converter's Vsen range, and CASC is taken from a diode-connected replica of one unit whose source is held at V(IN), so that the cascode keeps the drain of the mirror device near the input's gate voltage.

The cascoded outputs of ``mirror_folded_sink`` are held at 1.65 V, the middle of the supply, and its CASC comes from an NMOS replica of one 5/2 um unit at 147 nA in the same way. Its MID ports are joined to nothing outside the cell, so each cascode alone holds the drains below it. The deck prints their offset from V(IN), which stayed within 0.24 mV at every corner and temperature of the 2026-12-24 run. The drains under the cascodes of ``mirror_folded_load`` stayed within 1.8 mV of V(IN). That cell takes its gate from a 6/3 um PMOS diode in the bench, as ``mirror_tvc_out`` takes its gate from a diode of four units.

.. list-table:: ratio_error_pct, extracted netlists, ``signoff sim signoff/primitives.toml mirror --corner C`` for each corner (0, 27 and 100 C)
   :header-rows: 1

   * - corner
     - mirror_n_small OUT1
     - mirror_tvc_n OUT1
     - mirror_p_small OUT1
     - mirror_p_small OUT2
     - mirror_tvc_p OUT1, OUT2
   * - tt
     - below 1e-6
     - below 1e-6
     - below 1e-6
     - 0.0069 / 0.0111 / 0.0252
     - 0.0900 / 0.0900 / 0.1023
   * - ss
     - below 1e-6
     - below 1e-6
     - below 1e-6
     - 0.0029 / 0.0067 / 0.0190
     - 0.0897 / 0.0897 / 0.1019
   * - ff
     - below 1e-6
     - below 1e-6
     - below 1e-6
     - 0.0115 / 0.0163 / 0.0327
     - 0.0903 / 0.0902 / 0.1028
   * - sf
     - below 1e-6
     - below 1e-6
     - below 1e-6
     - 0.0003 / 0.0033 / 0.0150
     - 0.0894 / 0.0894 / 0.1014
   * - fs
     - below 1e-6
     - below 1e-6
     - below 1e-6
     - 0.0151 / 0.0201 / 0.0374
     - 0.0907 / 0.0907 / 0.1037

``mirror_tvc_out``, the converter's M5, M7 and M9 with no input units of their own, read 0.027, 0.028 and 0.040 % for M5 and M7 at 0, 27 and 100 C at tt before M9 was added (``signoff sim signoff/primitives.toml mirror --corner tt`` on 2026-12-22); M9, the output OUT3 for IBIAS, is a copy of M5 and is held to the same row. Its gate comes from a diode of four 20/4 um PMOS in the bench, standing for M2, which is a kit device that no layout holds. Under the kit's mismatch its outputs spread by -4.79 to 5.10 % (OUT1), -9.05 to 9.54 % (OUT2) and -4.38 to 5.56 % (OUT3), 3 sigma about the mean of 30 samples after extraction (stretch rows ``mismatch_tvc_out_out1``, ``_out2`` and ``_out3``, ``signoff run signoff/primitives.toml`` on 2026-12-23), the diode's own mismatch included. The cell grew from 2,199 to 3,457 um² with M9.

The row's limit is 1.0 %. A plain output held at V(IN) copies an input unit exactly at DC, so its figure is solver noise. Mismatch is not part of this row. The cascoded output of ``mirror_p_small`` is off by DIBL, because the replica works at V_SD = V_SG while the cascode works at 1.5 to 1.8 V, which leaves the mirror drain within 3.4 mV of V(IN). The converter's mirror carries 4.4 nA a finger, and about 3.5 pA of n-well junction leakage (mostly from the cascode drain, reverse-biased by 2.7 V) makes up most of its 0.09 %. A scratch run at tt and 27 C that removed the drain offset lowered it only from 0.090 to 0.081 %. Extraction adds drain area and raises the figure at 100 C from 0.091 % (schematic) to 0.102 %.

The measure was compared once with scratch copies of the deck run directly in ngspice at tt and 27 C on the schematic netlists. One finger added in parallel with the output of ``mirror_n_small`` read 24.9999 % against 25 % expected. 7 nA drawn from OUT1 of ``mirror_tvc_p`` read 9.9096 % against 9.9095 %, and 1.75 nA injected into its OUT2 read 10.0904 % against 10.0904 %, which fixes the sense of the meters. A ratio of 2.02 in place of 2 for OUT2 of ``mirror_p_small`` read 0.9792 % against 0.9792 %.

Mirror mismatch
---------------

The same deck prints the signed deviation 100 (I_out/(ratio I_in) - 1) of every output under a name of its own (``deviation_n_small_out1_pct`` and so on). Each name has a stretch row of ``signoff/primitives.toml`` (``mismatch_n_small_out1`` and so on) that runs 30 fixed-seed mismatch samples at tt and 27 C and reports the mean plus and minus 3 sigma. These rows have no limit and gate nothing. The kit varies only the threshold under mismatch, by sw_mm_vth0 / sqrt(W L) for each device instance (8.2 mV um for nfet_g5v0d10v5, 12 mV um for pfet_g5v0d10v5). Every finger is an instance of its own in the schematic and in the extracted netlist.

The hand calculation is ``python3 doc/studies/mirror_mismatch.py``. It reads sw_mm_vth0 from the kit's models and g_m/I_D from an ngspice operating point of the diode-connected input units at the bench's current, and gives 3 sigma = 300 (g_m/I_D) sigma_finger sqrt(1/n_in + 1/n_out) in %, with n_in and n_out the fingers of the input and of the output.

.. list-table:: 3-sigma ratio deviation in %, extracted netlists, tt, 27 C
   :header-rows: 1

   * - output
     - 30 samples (mean)
     - 300 samples (mean)
     - hand calculation (g_m/I_D in 1/V)
   * - mirror_n_small OUT1
     - 32.32 (1.51)
     - 29.19 (0.78)
     - 25.99 (17.25)
   * - mirror_tvc_n OUT1
     - 2.77 (-0.12)
     - 3.36 (-0.01)
     - 3.43 (17.64)
   * - mirror_p_small OUT1
     - 50.78 (2.22)
     - 40.52 (1.52)
     - 37.92 (14.90)
   * - mirror_p_small OUT2
     - 35.02 (2.75)
     - 32.55 (1.41)
     - 32.84 (14.90)
   * - mirror_tvc_p OUT1
     - 2.46 (0.33)
     - 2.84 (0.05)
     - 2.92 (20.54)
   * - mirror_tvc_p OUT2
     - 4.80 (0.06)
     - 4.55 (-0.06)
     - 4.62 (20.54)

The 30-sample column is from ``signoff run signoff/primitives.toml`` and the 300-sample column from ``signoff sim signoff/primitives.toml mirror --corner tt --samples 300``, both on 2026-12-22. The 300-sample figures lie within 12 % of the hand calculation, and within 3 % for the converter's mirrors. The 30-sample figures scatter by up to 34 %. One standard error of a sigma estimated from 30 samples is about 13 %. The small mirrors read above the calculation in both columns. Their spread of about 10 % in current is not small against the exponential law of weak inversion, which the linear calculation leaves out, but that cause was not checked separately. The converter's mirrors carry a 3-sigma spread of 3.4 % (M3 against M4), 2.8 % (M5 against M2) and 4.6 % (the ramp source M7), and the converter's sizing must carry these into the Vsen spread and the ramp slope.

Resistor bench
--------------

``benches/primitives/resistors.sp`` forces the array's working current from A to B, with B and SUB at 0 V: 70 nA into ``res_tvc`` (the converter's branch current) and 1 uA into ``res_small``. Unit k is the voltage between the k-th and the next node of the chain (A, N1, N2 ... B) over the current, so each unit carries the half straps on either side of it, its contacts and heads. The deck prints ``ratio_error_pct``, the largest of 100 abs(R_k - mean)/mean over the units of one array, once for each series array, and each value is held to the resistor_ratio row. The extracted netlists of the three arrays carry the resistance of their wiring (``parasitics = "rc"`` in ``signoff/primitives.toml``), 22 ohm or so for each piece of strap in ``res_small``. A parallel array's units cannot be told apart from its ports, so ``res_parallel_small`` gives only its total resistance, at 10 uA.

.. list-table:: resistor_ratio (limit 0.5 %), from ``signoff run signoff/primitives.toml`` on 2026-12-22
   :header-rows: 1

   * - cell
     - ratio error, each of the five corners (%)
     - total resistance (kOhm)
   * - ``res_tvc``
     - 0.0031
     - 1496.2
   * - ``res_small``
     - 0.0022
     - 63.25
   * - ``res_parallel_small``
     - not measured
     - 1.993

The five locked corners vary the transistors and leave the resistors typical, and signoff says so in a note. ``signoff run doc/studies/passives_extremes.toml --only spec`` runs the two benches at tt and at four corners of the passives (ss with res and cap high, ff with both low, tt with res high and cap low, tt with res low and cap high), on 2026-12-22: the ratio error stayed at or below 0.0034 %, and the total of ``res_tvc`` went from 1272 to 1721 kOhm.

The measure was compared once with a scratch copy of the deck run directly in ngspice at tt on the schematic netlists, in which the second unit of ``res_small`` was drawn 5.05 um long in place of 5 um. It read a ratio error of 0.7474 % against 0.7483 % from the kit's formula, and the first unit read -0.2502 % against -0.2494 %, which fixes the sense.

The units are alike by construction, so the row measures only what the layout adds: the straps and leads, and the substrate voltage coefficient of the model, which differs along the chain. The kit's mismatch is left out of the row, which has no samples. The deck also prints the signed departure of the first unit from its array's mean (``deviation_tvc_unit1_pct``, ``deviation_small_unit1_pct``), which two stretch rows (``mismatch_res_tvc_unit1``, ``mismatch_res_small_unit1``) run over 30 fixed-seed mismatch samples at tt. The kit varies a unit's body by 4.64 % / sqrt(W L) with W and L in um, so one unit departs from the mean of n by sigma = 4.64 sqrt(1 - 1/n) / sqrt(W L) %, by hand.

.. list-table:: Departure of the first unit under the kit's mismatch, 30 samples at tt, from ``signoff run signoff/primitives.toml`` on 2026-12-22
   :header-rows: 1

   * - cell
     - 3 sigma, 30 samples (%)
     - 3 sigma by hand (%)
   * - ``res_tvc``
     - -6.13 to 5.92
     - 4.95
   * - ``res_small``
     - -7.18 to 6.66
     - 6.49

The mismatch of one unit is ten times the row's limit, so the row says nothing of random matching, only of the drawn array. For the converter it is the sum that counts: the total of ``res_tvc`` spread by 9.4 kOhm (sigma, 0.63 %) over the same 30 samples (``signoff sim signoff/primitives.toml resistors --corner tt --samples 30``), against 4.64 / sqrt(0.35 x 203.1) = 0.55 % by hand.

MiM bench
---------

``benches/primitives/mim.sp`` drives each array's bottom plate with 1 V of AC at 1 MHz, and holds its top plate, shield and ring at ground through 0 V sources. The top plate's current gives the capacitance between the ports, and the shield's and ring's currents together give the bottom plate's capacitance to the shield and the substrate. ``bottom_parasitic_pct`` is the second over the first, in %, once for each array, and each value is held to the mim_parasitic row.

.. list-table:: mim_parasitic (limit 5 %), from ``signoff run signoff/primitives.toml`` on 2026-12-22
   :header-rows: 1

   * - cell
     - bottom plate parasitic, each of the five corners (%)
     - to shield and substrate (fF)
     - between the ports (pF)
   * - ``mim_ramp``
     - 2.12
     - 241
     - 11.39
   * - ``mim_small``
     - 3.21
     - 27.8
     - 0.865

The measure was compared once with a scratch copy of the deck run directly in ngspice at tt on the schematic netlists, which have no wiring capacitance, with 10 fF added from the bottom plate of ``mim_small`` to its shield and 100 fF between its plates. It read 10.000 fF of parasitic and 924.18 fF between the ports, so 1.082 %, and 0 fF of parasitic on ``mim_ramp``, which had nothing added.

These agree with the plan's 2 to 3 % for a metal 1 shield. The capacitance between the ports includes the wiring between the two plates' metals, 0.49 pF in ``mim_ramp`` and 41 fF in ``mim_small`` in Magic's extraction, so the share against the devices alone would be about 4 % larger, 2.2 and 3.4 %. At the corners of the passives (the same run of ``doc/studies/passives_extremes.toml``) the share went from 1.90 % (ramp, cap high) to 3.65 % (small, cap low).

Hand calculations
-----------------

``python3 -m petrel.handcalc build/signoff/primitives/spec/values.csv`` (``make check-hand``, run by ``.ci/run`` after ``make signoff``) computes the total resistance of every resistor array and the capacitance of every MiM in ``designs/`` by hand, and holds each to the value of its stretch row (``resistance_res_tvc``, ``capacitance_mim_ramp`` and so on) at tt within 10 %. It fails when a row is missing, has other than one value at tt, has another unit, or when the table cannot be read.

The resistance follows the kit's res_xhigh_po formula at tt, with no temperature coefficient, as ngspice simulates it (finding 5): each unit is 2000 ohm x (L - 0.0592) / W_eff for the body and 188.2 / (W_eff + 1.41) ohm for each head, with W_eff = W - 0.056 - 0.0672 max(0.69 - W, 0) um, which is 0.271 um for the 0.35 um width. The capacitance is 2 fF/um² of area and 0.19 fF/um of perimeter for each unit.

.. list-table:: From ``make check-hand`` after ``signoff run signoff/primitives.toml`` on 2026-12-22
   :header-rows: 1

   * - row
     - extracted
     - by hand
     - departure
   * - ``resistance_res_tvc``
     - 1496.2 kOhm
     - 1496.0 kOhm
     - +0.02 %
   * - ``resistance_res_small``
     - 63.25 kOhm
     - 63.08 kOhm
     - +0.27 %
   * - ``resistance_res_parallel_small``
     - 1.993 kOhm
     - 1.986 kOhm
     - +0.37 %
   * - ``capacitance_mim_ramp``
     - 11.39 pF
     - 10.94 pF
     - +4.19 %
   * - ``capacitance_mim_small``
     - 0.865 pF
     - 0.830 pF
     - +4.22 %

The op-amp's passives, resized on 2026-12-23, read 75.75 kOhm against 75.57 kOhm by hand (``resistance_res_opamp_null``, +0.23 %) and 0.881 pF against 0.845 pF (``capacitance_mim_opamp_miller``, +4.21 %) in ``make check-hand`` after ``signoff run signoff/primitives.toml`` of that day. The resistors read high by their straps (two pieces of about 22 ohm for each unit of ``res_small``, and the two bars of ``res_parallel_small``) and the body's voltage coefficient. The capacitors read high by the wiring between the plates' metals, which the hand calculation leaves out. ``tests/test_handcalc.py`` holds the formulas to figures worked apart from them, and the comparison to cases just inside and just past 10 % on either side, a factor of 2, and missing and garbled tables in ``tests/cases/handcalc/``.

Pair bench
----------

Each pair has its own deck: ``benches/primitives/pair.sp`` holds the op-amp's input pair and ``benches/primitives/pair_CELL.sp`` each of the others (``pair_tvc_core.sp`` and so on). A deck feeds the pair's common source from a tail current, holds both drains at one voltage through 0 V meters (1.65 V for NMOS, 1.0 V for PMOS), puts gate A at 1.5 V, and drives gate B from a behavioural loop of gain 1000 V per unit of relative current error, held within 0.3 V of gate A, until the current a unit of B equals that of A. The offset is V(GB) - V(GA). The kit varies only the threshold under mismatch, so the offset is the difference of the sides' mean thresholds, and a pair's 3 sigma is 3 sqrt(A²/(W L n_A) + A²/(W L n_B)) by hand, with A = 12 mV um for the PMOS and 8.2 mV um for the NMOS and W L n the gate area of a side. The centred pair is fed 78.75 nA, 8.75 nA a unit, which is M1's current a unit in the converter; its sources are joined, and each well stays on its source. The loop and the tail are elements of the bench, not of a cell.

The pairs were split into one deck each when the pair cells began to extract with wiring resistance. In 24 of the 35 runs of the one deck of all six pairs, Newton's method and gmin stepping then failed and the operating point fell back to source stepping, which took 90 to 130 s a run against 4 s before (copies of the sign-off run's decks run alone in ngspice on 2026-12-23). Each deck now also sets a nodeset on the common source, and a sample of all six took about 20 s in ``signoff run signoff/primitives.toml`` on 2026-12-23. A loop that cannot settle rails at 300 mV, which fails the row. The split changed the order of the devices in each deck, so the mismatch draws of the five own rows differ from those before it; the op-amp's pair keeps its draws.

A statistic over samples needs one value a sample under a name, so each deck prints ``offset_mv``. The specification's pair_offset row holds ``pair.offset_mv``, the offset of the op-amp's input pair, and the other pairs have rows of their own (``pair_offset_tvc_core`` on ``pair_tvc_core.offset_mv`` and so on) with the same limit, samples and statistic, which gate as the specification's row does.

.. list-table:: pair_offset (limit 6 mV, 3 sigma about the mean of 30 fixed-seed samples at tt), from ``signoff run signoff/primitives.toml`` with wiring resistance on 2026-12-23
   :header-rows: 1

   * - cell
     - row
     - mean - 3 sigma, mean + 3 sigma (mV)
     - 3 sigma by hand (mV)
   * - ``pair_opamp_p``
     - pair_offset
     - -2.82, 2.64
     - 3.29
   * - ``pair_tvc_core``
     - pair_offset_tvc_core
     - -2.04, 2.08
     - 2.13
   * - ``pair_cc_n_small``
     - pair_offset_cc_n_small
     - -3.67, 4.85
     - 4.35
   * - ``pair_cc_p_small``
     - pair_offset_cc_p_small
     - -4.74, 4.72
     - 4.50
   * - ``pair_id_n_small``
     - pair_offset_id_n_small
     - -3.05, 4.52
     - 4.35
   * - ``pair_id_p_small``
     - pair_offset_id_p_small
     - -4.92, 4.20
     - 4.50

Every pair meets the limit. The 30-sample figures lie within 25 % of the hand calculation, against a standard error of about 13 % for a sigma from 30 samples. The small pairs, at 128 um² a side, come within 1.2 mV of the limit on their worst side; the plan's floor of 115 um² leaves less.

Wiring of the two sides
-----------------------

``python3 -m petrel.wiring build/signoff/primitives/netlists`` (``make check-wiring``, run by ``.ci/run`` after ``make signoff``) sums the wiring capacitance on each net of the extracted netlist of every common-centroid pair in ``designs/``, and fails when DA and DB, or GA and GB, lie more than 1 % apart, or when a netlist, a net or a value is missing or unreadable. ``tests/test_wiring.py`` runs it on netlists of its own in ``tests/cases/wiring/``, just inside and just past 1 % with either side the larger.

With wiring resistance (``parasitics = "rc"``) Magic splits a net into pieces joined by resistors Rw, and names every piece but the net itself NET__ and a suffix (DA__label2xt0). The check adds the capacitance of each piece to its net. A name is read as a piece only when the part before a ``__`` is a port or another net of the cell, so DAX__1 stays apart from DA. A capacitor between two pieces of one net is left out, because it couples the net to no other. On the 23 cells extracted both ways from the same layouts, every net sums to within 0.0004 % of its figure without wiring resistance. The cases whose names begin with ``rc_`` repeat the limits and the failures on split nets, with a piece that belongs to no net of the cell.

.. list-table:: Wiring capacitance from the extracted netlists of ``signoff run signoff/primitives.toml`` on 2026-12-22 (fF)
   :header-rows: 1

   * - cell
     - DA
     - DB
     - GA
     - GB
   * - ``pair_opamp_p``
     - 19.165
     - 19.165
     - 32.870
     - 32.870
   * - ``pair_cc_n_small``
     - 11.999
     - 11.999
     - 14.592
     - 14.592
   * - ``pair_cc_p_small``
     - 14.283
     - 14.283
     - 20.168
     - 20.168
   * - ``pair_id_n_small`` (not gated)
     - 10.578
     - 11.454
     - 10.170
     - 10.916

The common-centroid pairs come out equal to the last digit that Magic writes. The interdigitated pair, routed as one row, is 8 % heavier on B, which the extraction shows as the issue expected.

Gradient study
--------------

The build writes ``build/units/CELL.csv`` for every pair: each active unit's side, the centre of its gate in um and its gate area, from the same placement that the layout script draws. ``python3 -m petrel.gradient build/units/*.csv`` takes the area-weighted centroid of each side and gives the offset dVt(B) - dVt(A) that a threshold rising by 1 mV/mm leaves, along x and along y, for the whole cell and for each row alone. ``tests/test_gradient.py`` checks that the written centres are the gates of the built GDS.

.. list-table:: Offset left by a threshold gradient of 1 mV/mm (uV), from ``python3 -m petrel.gradient build/units/*.csv`` on 2026-12-22
   :header-rows: 1

   * - cell
     - along x
     - along y
     - rows
   * - ``pair_opamp_p``
     - 0
     - 0
     - ABBA over BAAB, 0 each
   * - ``pair_cc_n_small``, ``pair_cc_p_small``
     - 0
     - 0
     - ABBA over BAAB, 0 each
   * - ``pair_tvc_core``
     - 0
     - 0
     - AAAA B AAAA
   * - ``pair_id_n_small``
     - +3.18
     - 0
     - ABABABAB
   * - ``pair_id_p_small``
     - +5.18
     - 0
     - ABABABAB

By hand, a four-unit row ABBA at pitch p has both centroids at 1.5 p and leaves nothing, and ABAB has A at p and B at 2 p, so B's threshold is higher by one pitch of gradient, g p. ``tests/test_gradient.py`` builds an ABAB pair of 8/2 um units (pitch 3.18 um) and reads +3.18 uV for 1 mV/mm, and reads 0 for the ABBA row of ``pair_cc_n_small``; a table with A and B swapped reads the opposite sign. An interdigitated pair of any length leaves one pitch of gradient, whatever its units. A gradient of 1 mV/mm leaves 3 to 5 uV in the interdigitated pairs, about a thousandth of their 3-sigma mismatch, so in these cells the common centroid is worth more for its equal wiring than for gradients.
