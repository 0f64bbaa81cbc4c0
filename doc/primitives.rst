Primitives
==========

Every primitive is built from one parameter set in ``designs/``, a TOML file with the keys ``primitive``, ``name`` and ``kit`` and the primitive's own keys. Lengths are in um and must lie on the kit's 5 nm grid. ``python3 -m petrel.build designs/NAME.toml`` writes ``build/spice/NAME.spice`` and ``build/gds/NAME.gds``, and leaves Magic's script, cells and log in ``build/mag/NAME/``. A parameter set that cannot be built stops with a message that names the key, before anything is written.

The layout script places the kit's own device generator (``sky130::sky130_fd_pr__nfet_g5v0d10v5`` or ``pfet_g5v0d10v5`` through ``magic::gencell``) with its guard ring turned off, and draws the wiring, taps and labels itself. The whole script runs inside a ``catch`` that exits 1, and the target GDS is deleted before Magic starts, because Magic exits 0 after a Tcl error.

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

Cells
-----

.. list-table:: Cells of ``signoff/primitives.toml``, figures from ``signoff run signoff/primitives.toml`` on 2026-12-22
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
   * - ``ring_ptap_small``
     - p+ tap ring, 10 x 10 um inside, around one NMOS of 2/1 um x 2 fingers
     - 143
     - pass
   * - ``ring_ntap_small``
     - n+ tap ring in n-well, 10 x 12 um inside, around one PMOS of 4/1 um
     - 179
     - pass

The converter's PMOS mirror alone is larger than the plan's 10,000 um² for the converter's core and sensor. Its units are the 80/4 um PMOS units of the plan's Vsen spread estimate, and the converter's sizing must weigh that area against the spread.

Own layout check
----------------

``python3 -m petrel.layoutcheck GDS ...`` (``make check-layout``) reads each GDS with KLayout. It fails, naming the cell, when a device gate is not inside a closed tap ring of its own type, when a cell without devices holds no closed ring, when a closed tap ring is on no net that carries a port label, or when a row of two or more units lacks a dummy at either end. A dummy is a unit whose gates and diffusion pieces all lie on one net, found by connectivity through the contacts and metals. A file that is missing, is not GDS or lacks its top cell fails too.

.. list-table:: Planted faults, each a [[fault]] entry of ``signoff/primitives.toml`` applied to a copy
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

Mirror bench
------------

``benches/primitives/mirror.sp`` instantiates the four signed-off mirrors and prints ``ratio_error_pct`` once for every output, as 100 |I_out/(ratio I_in) - 1|. Each input is driven by an ideal current (1 uA for the small mirrors, 70 nA for the converter's), measured in a 0 V source. A plain output is held at the input's gate voltage by an E source. A cascoded output is held at 0.6 V, the top of the converter's Vsen range, and CASC is taken from a diode-connected replica of one unit whose source is held at V(IN), so that the cascode keeps the drain of the mirror device near the input's gate voltage.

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
