Buffered converter
==================

The buffered converter is the block that a tag uses: the temperature-to-voltage converter with the two-stage Miller op-amp buffering Vsen in unity gain, in one top cell (``designs/tvc_buffered.toml``). The top places the signed-off ``tvc`` and ``opamp`` cells as they are and adds only wiring. VSEN goes into the op-amp's INP, OUT is strapped to INN at VBUF, and the converter's IBIAS biases the op-amp. The converter and the buffer have supply ports of their own, tied together on the tag, so the converter's 1 uA supply row is still measured on the converter alone (third review, finding 1). ``make layouts`` writes the netlist ``build/spice/tvc_buffered.spice`` and the layout ``build/gds/tvc_buffered.gds`` from the same parameter set, and ``signoff run signoff/tvc_buffered.toml`` holds the layout to DRC and LVS, extracts it with wiring resistance, and holds the extracted netlist to every row at the five corners.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - description
   * - ``VDD``
     - the converter's supply, 3.0 to 3.6 V
   * - ``VDDA``
     - the buffer's supply, tied to VDD on the tag
   * - ``VSS``
     - ground and substrate of both cells
   * - ``VBUF``
     - buffered Vsen, load 2 pF
   * - ``VRAMP``
     - the converter's ramp, as in the converter
   * - ``RST``
     - the ramp's reset, as in the converter
   * - ``VSEN``
     - the converter's Vsen, kept as a port for test; at most 1 pF beside the buffer's input

.. list-table:: Wiring in the top cell
   :header-rows: 1

   * - net
     - converter port
     - op-amp port
   * - VDD
     - VDD
     -
   * - VDDA
     -
     - VDD
   * - VSS
     - VSS
     - VSS
   * - VSEN
     - VSEN
     - INP
   * - VBUF
     -
     - OUT, INN
   * - IBIAS (inner)
     - IBIAS
     - IBIAS
   * - VRAMP, RST
     - VRAMP, RST
     -

The wiring is one table of the parameter set, the nets of each cell's ports, which both the netlist writer and the layout read (``petrel/buffered.py``). The loader refuses a cell of the wrong kind, a port of a cell left without a net, a port of the block that reaches no cell, and an inner net that reaches only one port.

Layout
------

The converter stands at the bottom. A channel of 16 um above it holds one metal 3 track for each net of the top, and the op-amp stands above the channel, shifted 90 um to the right so that its ports, which lie along its left edge, come over the converter's, which lie in the middle of the converter's core pair. Each cell's port is its labelled metal 3 track, and the top reaches it with a metal 4 column from its own track, so OUT and INN meet on the VBUF track. The block's seven ports and IBIAS are labelled on their tracks.

.. list-table:: Floorplan, ``python3 -m petrel.plan designs/tvc_buffered.toml`` on the layout of ``make layouts``, 2026-12-24
   :header-rows: 1

   * - instance
     - cell
     - x (um)
     - y (um)
     - area (um²)
   * - ``xconverter``
     - ``tvc``
     - 0.00 to 287.15
     - 0.00 to 108.15
     - 31,055
   * - ``xbuffer``
     - ``opamp``
     - 90.00 to 233.19
     - 124.15 to 242.87
     - 17,000

The block measures 287.15 x 242.87 um, 69,740 um², of which the two cells take 48,055 um² (69 %). The top's own wiring is 144 um of metal 3 and 424 um of metal 4, a third of it on VSS. The DRC, LVS and extraction of ``signoff run signoff/tvc_buffered.toml`` pass on it. ``make check-layout`` checks the top cell too: the layout check descends into the placed blocks, holds each of their cells to its ring and its rows to their dummies, and checks the wells and ties of the whole, with the labels of the top and of both blocks naming the nets. ``tests/test_faults.py`` plants the op-amp's pair without its ring and the converter's sensor without its tap and holds the check's failure on the top cell.

Benches
-------

Every bench places the extracted block, loads VBUF with 2 pF and holds RST at VDD, so the ramp stays in reset. The line, start-up and step benches feed VDD and VDDA from one source, as the tag does. The decks guess VSEN, VBUF and IBIAS for the operating point. The tempco bench guesses the converter's PG and NG and the op-amp's X, DA, TAIL and PB as well, under the names of the netlist that it is given.

.. list-table::
   :header-rows: 1

   * - bench
     - figures
     - method
   * - supply
     - ``idd_ua``, ``idda_ua``, ``vbuf_mv``, ``offset_mv``
     - operating point; the currents from VDD and from VDDA
   * - tempco
     - ``slope_mv_per_c``, ``fit_error_c``, ``vbuf_mv``, ``offset_mv``, ``offset_c``, ``offset_drift_c``, ``trim_one_point_decoded_c``, and the same of VSEN
     - ``python3 benches/tvc_buffered/tempco.py``: one ngspice run a corner or sample, R's declared coefficient written into every res_xhigh_po unit of both cells (``petrel/drift.py``), VBUF and VSEN at 0 to 100 C in 10 C steps and at 27 C; slope and largest residual of the least-squares line, the buffer's offset in mV and in C at the decoding's nominal slope (1.9402 mV/C), its largest change from its value at 27 C, and the one-point trim with the design-wide decoding (``views/tvc_decoding.toml``)
   * - line
     - ``vbuf_change_mv``, ``vsen_change_mv``
     - both supplies swept together from 3.0 to 3.6 V
   * - startup
     - ``vbuf_settle_us``, ``vsen_settle_us``
     - one 10 us ramp of both supplies from 0 V, 2 ms at 2 us steps, against the operating point solved afresh from the nodeset; the time after which each stays within 1 mV of it (``python3 -m petrel.measures settling vbuf_settling``)
   * - psrr
     - ``psrr_vdd_1k_db``, ``psrr_vdd_375k_db``, ``psrr_vdda_1k_db``, ``psrr_vdda_375k_db``
     - AC on VDD alone, then on VDDA alone, at 1 kHz and at 375 kHz, the counter's clock; -20 log10 of VBUF against the supply
   * - step
     - ``recover_down_us``, ``recover_up_us``, ``recover_us``
     - both supplies stepped down by 0.3 V in 1 us and back up 500 us later; the time from each step until VBUF stays within 1 mV of its value at the end of that hold, the worse of the two (``python3 -m petrel.measures recovery``)

The tempco bench fails a run in which VBUF lies more than 100 mV from VSEN at any temperature. The op-amp in unity gain has a second solution with its output at a rail, and gmin stepping found it in one to six of the 40 samples when the nodeset held only the ports, the ports and IBIAS, or the ports and the converter's two nets, with or without KLU (``signoff sim signoff/tvc_buffered.toml tempco`` at tt, 2026-12-24). With the op-amp's nets guessed as well, none of the 40 samples fell there, and only one run of 45 needed gmin stepping at all. The start-up transient from 0 V never reaches the rail solution.

The tempco bench solves with ngspice's default sparse solver. KLU took 26 s for one sample's run against 44 s without it, in a copy run by hand, but in the sign-off runs six samples of 40 landed at the rail solution with KLU even with 300 Newton iterations. The transients (start-up, step) run KLU, as every transient of the extracted converter does.

Results
-------

``signoff run signoff/tvc_buffered.toml -j 4`` at 87b92c4 on 2026-12-24 passed drc, lvs, pex, lef, rebuilt and lock on the block's layout, held the extracted netlist to every row at the five corners, 3.3 V and 27 C, caught both faults, and ended in SIGNOFF PASS (412 s on four cores, 237 s of it the benches). The figures are the worst of the five corners unless a temperature or the samples are named. The clean-clone CI run at 0bb2f0d gave the same figures to 1e-4, except the settling times, which moved by up to 0.3 % (53.27 us at fs and 0 C).

.. list-table:: Rows of the specification, extracted block
   :header-rows: 1

   * - row
     - limit
     - figure
     - where
   * - supply_current (VDD)
     - at most 1 uA
     - 0.3842 uA
     - ff
   * - buffer_supply_current (VDDA), stretch
     - at most 5 uA
     - 3.314 uA
     - ff
   * - sensitivity
     - at least 1 mV/C
     - 1.9369 mV/C
     - ss
   * - linearity
     - at most 1.5 C
     - 0.594 C
     - sf
   * - line_regulation
     - at most 3 mV
     - 1.325 mV
     - fs
   * - vbuf_settling
     - at most 1000 us
     - 53.26 us
     - fs, 0 C
   * - vbuf_sigma, stretch
     - at most 3 mV
     - 2.966 mV
     - tt, 40 samples

vbuf_sigma is met with 1 % to spare. The converter's own Vsen spreads by 1.57 mV sigma in the same samples and the buffer's offset by 2.31 mV, and the two add almost in quadrature (2.79 mV against 2.97 mV), so the buffer's offset is the larger share.

.. list-table:: Own rows, extracted block
   :header-rows: 1

   * - row
     - figure
     - where
   * - sensitivity_vsen, linearity_vsen
     - 1.9374 to 1.9427 mV/C, at most 0.593 C
     - five corners
   * - line_regulation_vsen
     - 1.327 mV
     - fs
   * - vsen_settling
     - 53.28 us
     - fs, 0 C
   * - buffer_offset
     - 0.050 to 0.200 mV
     - five corners
   * - buffer_offset_sigma, buffer_offset_sigma_c
     - 2.314 mV, 1.193 C
     - tt, 40 samples
   * - buffer_offset_drift
     - 0.0206 to 0.0230 C
     - five corners
   * - buffer_offset_drift_mismatch
     - at most 0.097 C
     - tt, 40 samples
   * - trim_one_point_decoded (at VBUF)
     - 0.029 to 0.134 C
     - five corners
   * - trim_one_point_decoded_mismatch (at VBUF)
     - at most 0.180 C
     - tt, 40 samples
   * - trim_one_point_decoded_vsen_mismatch (at VSEN)
     - at most 0.167 C
     - tt, 40 samples
   * - psrr_vdd_1k, psrr_vdd_375k
     - 52.85 dB, 8.40 dB
     - tt, sf and fs at 0 and 100 C
   * - psrr_vdda_1k, psrr_vdda_375k
     - 64.55 dB, 14.28 dB
     - tt, sf and fs at 0 and 100 C
   * - supply_step_recovery
     - 23.99 us
     - tt, sf and fs at 0 and 100 C

VBUF's line regulation and settling time differ from VSEN's by at most 0.003 mV and 0.1 us, and its slope and fit error from VSEN's by at most 0.001 mV/C and 0.002 C. Its offset is a constant to within 0.1 C over 0 to 100 C in every sample, so the one-point trim removes it with the converter's own offset: after the trim and the decoding, the worst sample reads 0.180 C off at VBUF against 0.167 C at VSEN.

The rejection of VDD at 1 kHz, 53 dB, is the converter's own: VSEN moves by the same 2.2 mV/V as VBUF in the line bench. At 375 kHz the ripple on VDD reaches VBUF attenuated by only 8.4 dB, and that on VDDA by 14.3 dB, because the converter's current sources and the buffer's loop both have little gain left there. A counter clock coupled into either supply will therefore appear at the comparator's input nearly whole, which the comparator's design must allow for. A step of both supplies by 0.3 V in 1 us moves VBUF by about 100 mV, and VBUF is back within 1 mV 24 us later.

``make check-buffered`` (``petrel/bufferedcheck.py``) holds the tempco bench's figures, which signoff takes as printed, to second calculations at the five corners: the slopes at VSEN and at VBUF to the converter's own tempco run in ``signoff/tvc.toml`` within 0.5 % and 1 %, VSEN's fit error to the converter's within 0.05 C, the buffer's offset to the supply deck's operating point within 0.02 mV, its drift to the supply deck's offsets at 0 and 100 C with R flat within 30 %, and the one-point trim at VBUF to the converter's at VSEN within 1.1 times the buffer's drift plus 0.002 C. The offset sigma is held to the op-amp's hand figure from the gate areas and the kit's threshold mismatch (2.479 mV) within 30 %. In the clean-clone CI run at 0bb2f0d the sigma read 2.314 mV, 6.7 % below the hand figure, the drift came out 1 to 9 % below the supply deck's figure with R flat, and the trim at VBUF lay at most 0.023 C from the converter's, against a bound of 0.025 C at ss. ``tests/test_bufferedcheck.py`` runs it just inside and just past each tolerance on both sides, with either end of the drift the farther, and on a missing row, a missing corner, a missing sigma, a garbled table and an absent one.

Crossings
---------

The converter's current, and with it IBIAS and the buffer's current, moves with R's sheet resistance and the temperature. The study ``doc/studies/tvc_buffered_crossings.toml`` runs the tempco and start-up benches on the extracted block, outside CI, at typical transistors with R and the MiM both high and both low, each at 0 and 100 C, and at tt at 0, 27 and 100 C. Its figures are kept in ``doc/studies/tvc_buffered_crossings/values.csv``, with the run's command, date and commit in ``run.toml``.

.. list-table:: Extracted block, typical transistors, ``signoff run doc/studies/tvc_buffered_crossings.toml --only spec -j 3`` on 2026-12-24
   :header-rows: 1

   * - corner
     - sensitivity (mV/C)
     - linearity (C)
     - vbuf_settling (us)
     - buffer_offset (mV)
     - trim_one_point_decoded (C)
   * - tt, 27 C
     - 1.9397
     - 0.582
     - 40.1
     - 0.126
     - 0.029
   * - R and MiM high, 0 C
     - 1.9653
     - 0.575
     - 51.4
     - 0.117
     - 0.967
   * - R and MiM high, 100 C
     - 1.9653
     - 0.575
     - 44.4
     - 0.170
     - 0.967
   * - R and MiM low, 0 C
     - 1.9100
     - 0.586
     - 38.6
     - 0.113
     - 1.185
   * - R and MiM low, 100 C
     - 1.9100
     - 0.586
     - 35.1
     - 0.164
     - 1.185

Every row is met at the crossings. The tempco bench sweeps 0 to 100 C in each run, so the slope, the fit error and the trim are the same at both temperatures of one setting of the passives; only the offset and the settling follow the corner's own temperature. The trim's error of about 1 C at R's extremes is the converter's: the design-wide decoding is fitted at typical R, and a part whose slope differs by 1.3 to 1.6 % reads the ends of the range that much off after a one-point trim.

Planted faults
--------------

.. list-table:: Fault entries of ``signoff/tvc_buffered.toml``, caught in ``signoff run signoff/tvc_buffered.toml`` of Results
   :header-rows: 1

   * - entry and patch
     - what it plants
     - caught by
   * - ``opened_unity_strap``, ``tests/faults/opened_unity_strap.patch``
     - the op-amp's INN taken to a track of its own in the layout only, so the strap from OUT to INN is open there and the netlist keeps it
     - lvs: 23 nets in the layout against 22 in the schematic, the INN gate of the pair on a net of its own
   * - ``swapped_buffer_inputs``, ``tests/faults/swapped_buffer_inputs.patch``
     - VSEN into INN and VBUF into INP in the wiring table that both writers read, so the loop feeds back positively and the copy still passes LVS
     - vbuf_settling: 2000 us, the end of the run, at all 15 corners and temperatures, so VBUF never settles within 1 mV of the operating point that the nodeset gives

Not yet covered
---------------

- The process corners with the passives at their extremes, and the supply at 3.0 and 3.6 V, were not run for the block. The crossing study uses typical transistors.
- The supply rejection and the step recovery are own figures with no limit. Rejection at the counter's clock is poor (8.4 dB from VDD), and no row holds it until the comparator's specification sets one.
- The tempco bench's operating points depend on the nodeset of the op-amp's inner nets, written at their tt values. A run that falls into the rail solution fails rather than reporting it, but a corner far from tt could need other values.
- The top adds no decoupling and no shielding between the counter's future clock and VSEN or VBUF.
