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
     - width of one finger and gate length, in um, on a 10 nm grid (the generator centres the device)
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

A ring alone is a primitive too (``primitive = "ring"``), with ``kind`` (``ptap`` or ``ntap``), ``inner_width`` and ``inner_height`` (the free space inside), ``ring_width`` and ``net`` (the single port). An n+ tap ring draws its n-well 0.4 um beyond the tap.

Own layout check
----------------

``python3 -m petrel.layoutcheck GDS ...`` (``make check-layout``) reads each GDS with KLayout. It fails, naming the cell, when a device gate is not inside a closed tap ring of its own type, when a cell without devices holds no closed ring, or when a row of two or more units lacks a dummy at either end. A dummy is a unit whose gates and diffusion pieces all lie on one net, found by connectivity through the contacts and metals. A file that is missing, is not GDS or lacks its top cell fails too. The planted patches ``tests/faults/no_ring.patch`` and ``tests/faults/no_dummies.patch`` are [[fault]] entries of ``signoff/primitives.toml``, and the check must fail on each.
