Views of the converter
======================

The converter is delivered in three more views besides its netlist and GDS: an xschem symbol with a testbench, a LEF abstract for a digital flow, and a Verilog-A model for fast simulation of the tag. Each is written from, or fitted to, the converter as laid out, and each is held to it in CI. The ports of every view come from the list ``PORTS`` in ``petrel/tvc.py``, which the netlist writer also reads. The netlist carries them as a ``*.PININFO`` line after ``.subckt tvc``.

.. list-table:: Ports of every view
   :header-rows: 1

   * - pin
     - number
     - direction
     - LEF use
   * - ``VDD``
     - 1
     - inout
     - POWER
   * - ``VSS``
     - 2
     - inout
     - GROUND
   * - ``VSEN``
     - 3
     - output
     - ANALOG
   * - ``VRAMP``
     - 4
     - output
     - ANALOG
   * - ``RST``
     - 5
     - input
     - SIGNAL
   * - ``IBIAS``
     - 6
     - output
     - ANALOG

Symbol and testbench
--------------------

``views/tvc.sym`` places the converter in xschem. Its pins follow the subcircuit in name, order and direction. xschem orders the netlist's pins by their order in the symbol file, not by ``pinnumber``, so both are kept equal. The symbol includes ``build/spice/tvc.spice`` when a schematic that uses it is netlisted. ``views/xschemrc`` adds ``views/`` and the kit's xschem library to the search path.

``views/tvc_tb.sch`` runs the converter at tt, 3.3 V and 27 C with RST held at VDD and IBIAS into four 10/8 um nfet_g5v0d10v5 diodes, as the benches load it, and prints ``vsen_mv``. It is netlisted in batch with ``xschem -n -s -q -x --rcfile views/xschemrc -o build/views -N tvc_tb.spice views/tvc_tb.sch`` and run by ngspice in ``build/views/``.

``tests/test_symbol.py`` compares the symbol's pins with ``PORTS`` and with the netlist's ``.subckt`` and ``*.PININFO`` lines, and fails on cases with two pins swapped, a wrong direction, a missing or extra pin, pin numbers out of place and a garbled file (``tests/cases/symbol/``). It then netlists and runs the testbench, runs ``signoff sim signoff/tvc.toml tempco --corner tt --samples 0 --schematic``, and holds the testbench's Vsen to the bench's ``vsen_mv`` within 1 mV. On 2026-12-23 the testbench gave 500.31 mV and the bench 500.60 mV. The 0.28 mV is R's declared coefficient at 27 C, which the bench writes into R and plain ngspice leaves out: a copy of the bench's deck with R flat, run once and not kept, gave 500.31 mV.

LEF
---

``views/tvc.lef`` is the converter's abstract, CLASS BLOCK, 287.15 by 108.15 um, the floorplan's box. Each pin is the 0.4 by 0.6 um metal 3 shape under its port label, and every other shape is an obstruction. ``python3 -m petrel.lef designs/tvc.toml build/lef/tvc.lef``, which ``make layouts`` runs, reads the GDS into Magic, sets the block's class and box and each port's index, direction and use, reads every pin back, and writes the LEF with ``lef write -pinonly``. Magic names an inout port bidirectional, and writes it as INOUT. The first line of the file names its generator. Because the committed copy is generated, it must be copied from ``build/lef/`` whenever the layout changes.

``signoff run signoff/tvc.toml`` checks the LEF against the layout (``lef``: size, pins on their own net's metal, no metal outside a pin or obstruction), and its ``[[rebuilt]]`` entry requires the committed LEF to equal the one just built. ``tests/test_lef.py`` holds the pins to ``PORTS`` and the size to the floorplan, and fails on a missing or garbled GDS, a GDS without the RST label, and a missing, garbled or primitive design file.

Verilog-A model
---------------

``views/tvc.va`` is the module ``petrel_tvc`` with the converter's six ports in order. It contains no transistor. Vsen is a source behind the small-signal conductance of M6, the ramp is C charged by the mirrored current and discharged by the reset switch, and IBIAS and the rest of the supply current are sources from VDD. With x = T - 27 C:

- Vsen = v0 + v1 x + v2 x^2 + v3 x^3 + nsen (kT/q) ln(s) + (kv0 + kv1 x)(VDD - 3.3 V)
- I_ramp = s (r0 + r1 x + r2 x^2), I_bias = s (b0 + b1 x + b2 x^2)(1 + kbias (VDD - 3.3 V)), and the core's current follows the same form with kcore
- VRAMP: (C + cfeed) dV/dt = I_ramp, with cfeed from RST to VRAMP, and 5 kOhm to VSS while RST is above 1 V
- every current and Vsen fade out below a 2 V supply

The factor s is the fit's R over the model's R at the temperature. Every current is a copy of I_r, which goes as 1/R, and Vsen moves by nsen kT/q per e-fold of it. The fit is made with R's declared coefficient (tc1 = -2.47e-3/C and tc2 = 2.7e-6/C^2 about 25 C), so s = 1 with the defaults. ``rtc = 0`` gives R flat, as ngspice simulates res_xhigh_po, and ``tc1`` and ``tc2`` can be set to other values. The ramp current and the decoding of the crossing time follow R's coefficient, so it is on by default (review of the layout, views and op-amp plan, finding 2).

.. list-table:: Model parameters
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - ``corner``
     - 0
     - coefficient set: 0 tt, 1 ss, 2 ff, 3 sf, 4 fs
   * - ``rtc``
     - 1
     - 1 applies R's coefficient, 0 holds R flat
   * - ``tc1``, ``tc2``
     - -2.47e-3, 2.7e-6
     - R's coefficient about 25 C
   * - ``cramp``
     - 11.39 pF
     - ramp capacitor, as ``mim_ramp`` extracts
   * - ``ron``
     - 5 kOhm
     - reset switch
   * - ``vswitch``
     - 1.0 V
     - RST threshold
   * - ``vmin``
     - 2.0 V
     - supply below which the outputs fade

In ngspice the model is compiled with ``openvaf -I views -o build/osdi/tvc.osdi views/tvc.va`` (``make layouts`` does it), loaded with ``osdi build/osdi/tvc.osdi`` in ``.spiceinit``, and placed as ``Ntvc vdd 0 vsen vramp rst ibias tvc_va`` with ``.model tvc_va petrel_tvc corner=0``. ``signoff/tvc.toml`` loads it through ``[spice] osdi``.

Coefficients
~~~~~~~~~~~~

``views/tvc_coefficients.vams`` holds one coefficient set per process corner and is included by the model. It is generated from ``views/tvc_model_runs.csv``, the committed figures of the characterisation runs, and says so in its first lines. ``python3 -m petrel.vamodel characterise`` extracts the converter with ``signoff extract``, with the wiring resistance that ``signoff/tvc.toml`` sets for the cell, writes R's coefficient into the extracted netlist as the tempco bench does, runs one ngspice deck per corner through the kit's corner section, writes the CSV and fits. ``python3 -m petrel.vamodel fit`` fits the committed CSV alone. Each deck solves the operating point from 0 to 100 C in 5 C steps with R flat and with R's coefficient, the supply's ends of 3.0 and 3.6 V at 0, 27 and 100 C, and the ramp after the reset's release at 0, 25, 50, 75 and 100 C, with IBIAS into its bias diode. The points of the characterisation are the plan ``FIT`` in ``petrel/vamodel.py``. Each name carries its temperature to a tenth of a degree (``drift_vsen_012p5`` is Vsen at 12.5 C).

The fit takes a cubic of Vsen, nsen from the difference between R flat and R drifting, kv from the supply's ends, the ramp's slope and start from the crossings of 50 to 700 mV, IBIAS and the rest of the current as quadratics, and kbias and kcore from the supply's ends at 27 C. The ramp starts 2.0 to 2.1 mV below zero at the release because M8's channel charge is drawn from VRAMP, and cfeed gives the model that step.

The decks run with the ngspice settings of signoff's benches (``ngbehavior=hsa``). Without them the kit's ss models put Vsen 0.135 mV lower at 0 C and its ff models 0.152 mV higher, and a model fitted so differs from the extracted converter's Vsen by 0.13 and 0.16 mV at those corners instead of 0.004 and 0.005 mV. With the wiring resistance every deck takes about 15 minutes, so ``--jobs 3`` runs three corners at once. On 2026-12-23 the characterisation took 26 minutes with three jobs on three cores.

.. list-table:: Fitted coefficients at 27 C and 3.3 V, characterisation run of 2026-12-23 on the extracted converter with wiring resistance (``views/tvc_model_runs.csv``)
   :header-rows: 1

   * - corner
     - Vsen (mV)
     - dVsen/dT (mV/C)
     - nsen
     - kv0 (mV/V)
     - I_ramp (nA)
     - cfeed (fF)
     - IBIAS (nA)
     - core (nA)
   * - tt
     - 500.58
     - -1.974
     - 2.192
     - 2.19
     - 18.33
     - 7.19
     - 73.80
     - 293.0
   * - ss
     - 533.89
     - -1.971
     - 2.195
     - 2.19
     - 18.29
     - 7.28
     - 73.64
     - 292.4
   * - ff
     - 467.31
     - -1.977
     - 2.188
     - 2.19
     - 18.37
     - 7.08
     - 73.96
     - 293.7
   * - sf
     - 426.82
     - -1.976
     - 2.185
     - 2.17
     - 18.32
     - 6.99
     - 73.75
     - 292.8
   * - fs
     - 574.45
     - -1.972
     - 2.195
     - 2.22
     - 18.35
     - 7.33
     - 73.86
     - 293.3

The cubic holds every characterised Vsen within 3 uV. ``tests/test_vamodel.py`` holds three figures to a hand calculation or a second simulation. The ramp current is a quarter of IBIAS at 0, 27 and 100 C within 3 % at every corner, because one unit of ``mirror_tvc_out`` charges the ramp and four leave at IBIAS (18.33 against 73.80 / 4 = 18.45 nA at tt). nsen is held within 5 % to the single point at 100 C, where R's factor is 0.83 and the flat and drifting Vsen differ by 13.1 mV. It is also held within 2 % to Id / (gm kT/q) of one finger of M6 in an operating point of the schematic at tt and 27 C, which gave 2.189 against the fitted 2.192 on 2026-12-23. Vsen follows ln I_r with the slope factor of the thick-oxide sensor in weak inversion.

Comparison with the extracted converter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``model`` (``benches/tvc/model.py``) runs the extracted converter and the model side by side at each of the five corners of ``signoff/tvc.toml``, with R's coefficient on both sides, and prints the largest difference of each kind. It writes every point to ``model_table.md`` in its run folder. Three own rows hold the figures.

The comparison is made at points that the characterisation never saw, so the figures measure how well the model interpolates between its fitted points rather than the residual of its fit. Its temperatures lie between the 5 C steps of ``FIT``, its supplies inside the characterised ends of 3.0 and 3.6 V, and its ramp levels between the characterised ones. The points are the plan ``COMPARE`` in ``petrel/vamodel.py``. As in the characterisation, the temperatures are stepped within one ngspice run per corner and side, by ``alterparam`` of R's drift factor, ``reset`` and ``option temp``, so each run solves 15 operating points and three ramps. Its ramps run with KLU at a 2 us step (the characterisation keeps 0.2 us and the default solver, with which its committed runs were made), so one run of the extracted converter took 25 s at tt in the CI run, against 232 s at 0.2 us with the default solver on one idle core. The solver and the step moved no figure by more than 0.003 mV or 0.003 % at any corner.

.. list-table:: Comparison points
   :header-rows: 1

   * - row
     - points
     - limit
   * - ``model_vsen``
     - Vsen at 2.5 to 92.5 C in 10 C steps and at 97.5 C, at 3.3 V, and at 3.15 and 3.45 V at 13 and 63 C
     - 2 mV
   * - ``model_crossing``
     - time from the reset's release to VRAMP crossing 150, 450 and 650 mV, at 12.5, 62.5 and 87.5 C and 3.3 V
     - 2 %
   * - ``model_current``
     - supply current and IBIAS at the points of ``model_vsen``
     - 5 %

.. list-table:: Model against the extracted converter, ``signoff run signoff/tvc.toml`` in the clean-clone CI run at commit 38cb207 on 2026-12-23
   :header-rows: 1

   * - corner
     - ``model_vsen`` (mV)
     - ``model_crossing`` (%)
     - ``model_current`` (%)
   * - tt
     - 0.0068
     - 0.442
     - 0.068
   * - ss
     - 0.0037
     - 0.451
     - 0.070
   * - ff
     - 0.0049
     - 0.434
     - 0.068
   * - sf
     - 0.0035
     - 0.421
     - 0.073
   * - fs
     - 0.0060
     - 0.456
     - 0.065

At 3.3 V the model's Vsen lies within 0.7 uV of the converter's at tt. The worst Vsen and the worst current lie at every corner on the supply's steps (Vsen at 3.15 V and 63 C, at tt at 3.15 V and 13 C, the supply current at 3.45 V and 63 C), where the model takes kv as a line through three temperatures and kbias and kcore from 27 C alone.

The model crosses early at every level and corner. The largest time difference is at 150 mV, 0.42 to 0.46 % at 62.5 or 87.5 C, and at 650 mV it is at most 0.13 %. The fit sets cfeed as if the whole fall of RST reached VRAMP, but the model's reset switch drains part of that step while RST is still above ``vswitch``. The compiled model alone at tt and 27 C starts its ramp 0.57 mV above the fitted start of -2.08 mV, which alone makes its crossing of 150 mV 0.37 % early there.

The planted fault ``tests/faults/model_flat_r.patch`` turns R's coefficient off by default in a copy of the model, which then reads Vsen with R flat. The hottest comparison point is 97.5 C, where R's factor is 0.835 and the hand figure nsen (kT/q) ln(s) is 12.6 mV. With the patch applied, ``signoff sim signoff/tvc.toml model --corner tt`` gave 12.61 mV on 2026-12-23, and the fault's entry in ``signoff/tvc.toml`` expects ``model_vsen`` to fail.

``tests/test_vamodel.py`` also regenerates the coefficients from the committed CSV and compares them byte for byte, and fails on a CSV without its generator line, with a garbled row, a value that is no number, an unknown corner, a missing corner or a missing point. It asserts that ``FIT`` and ``COMPARE`` share no temperature, supply, ramp level or point, and that every name carries its temperature to a tenth of a degree. The comparison is tested on the extracted converter's own printed figures at tt (``tests/cases/vamodel/compare_tt.out``), with one off-grid point of the model's side moved. A move just past a limit (2.01 mV, 2.01 %, 5.01 %) gives a figure above it and a move just inside one below it, in either direction. The worst point is found when the larger difference is the first of its kind in the order of points and when it is the last. The comparison fails on ngspice output that is garbled, missing a figure, printed twice with different values or crossing before the release, and on two runs that do not hold the same points. It runs the compiled model at tt against its own coefficients: Vsen at 27 C equals v0, with ``rtc = 0`` Vsen at 100 C moves by nsen kT/q ln(s), and the crossing of 300 mV at 27 C lies within 0.5 % of (0.3 V - start)(C + cfeed)/I_ramp.

Views of the op-amp
===================

The op-amp is delivered with an xschem symbol and testbench and a LEF abstract besides its netlist and GDS, each held to the netlist or the layout as the converter's views are. Their ports come from the list ``PORTS`` in ``petrel/opamp.py``, which the netlist carries as a ``*.PININFO`` line after ``.subckt opamp``. IBIAS is an input of the op-amp and is fed by the converter's IBIAS output.

.. list-table:: Ports of the op-amp's views
   :header-rows: 1

   * - pin
     - number
     - direction
     - LEF use
   * - ``VDD``
     - 1
     - inout
     - POWER
   * - ``VSS``
     - 2
     - inout
     - GROUND
   * - ``INP``
     - 3
     - input
     - ANALOG
   * - ``INN``
     - 4
     - input
     - ANALOG
   * - ``OUT``
     - 5
     - output
     - ANALOG
   * - ``IBIAS``
     - 6
     - input
     - ANALOG

Symbol and testbench
--------------------

``views/opamp.sym`` draws the op-amp as a triangle with INP (+) and INN (-) on the left, OUT on the right, VDD above, VSS below and IBIAS at the lower left. Its pins follow the subcircuit in name, order and direction, and it includes ``build/spice/opamp.spice`` when a schematic that uses it is netlisted, as the converter's symbol includes its own netlist.

``views/opamp_tb.sch`` places the op-amp as the supply bench does, in unity gain with INN tied to OUT, INP at 0.5 V and OUT loaded by 2 pF, biased from the IBIAS output of the converter's symbol with RST held at VDD. One 3.3 V source feeds both at tt and 27 C, where the bench gives the op-amp a source of its own to measure its current. The testbench prints ``follower_error_mv``, OUT less INP at the operating point. It is netlisted with ``xschem -n -s -q -x --rcfile views/xschemrc -o build/views/opamp -N opamp_tb.spice views/opamp_tb.sch`` and run by ngspice in ``build/views/opamp/``.

``tests/test_symbol.py`` compares the symbol's pins with ``PORTS`` and with the netlist's ``.subckt`` and ``*.PININFO`` lines, and fails on cases with INP and INN swapped, IBIAS drawn as an output, OUT missing and a PININFO line without IBIAS (``tests/cases/symbol/opamp_*``), and on the converter's symbol read against the op-amp's ports. It requires the testbench's netlist to place the op-amp and the converter as the supply bench does, with the 2 pF load and the 0.5 V input and without a current source. It then runs the testbench and ``signoff sim signoff/opamp.toml supply --corner tt --schematic``, and holds the testbench's figure to the bench's ``follower_error_mv`` within 0.01 mV. Both solve the same circuit at reltol=1e-5, which lets a node at 0.5 V move by 5 uV. In the run of ``python3 -m pytest tests/test_symbol.py`` on 2026-12-23, on the op-amp's first sizing, the testbench gave -0.142514 mV and the bench printed -0.14251 mV.

LEF
---

``views/opamp.lef`` is the op-amp's abstract, CLASS BLOCK, 143.13 by 118.72 um, the floorplan's box, with the pins and obstructions drawn as in the converter's. It is written by ``python3 -m petrel.lef designs/opamp.toml build/lef/opamp.lef`` and copied from ``build/lef/`` whenever the layout changes. The writer takes each block's ports, in order and with their directions, from the ``PORTS`` of the block's own module, and fails when they are not the ports that the block's netlist is written with. VDD and VSS are POWER and GROUND, RST is the one SIGNAL pin of the blocks, and every other pin is ANALOG. The committed copy was written on 2026-12-23 from ``build/gds/opamp.gds`` of the present sizing, committed with it in 7cc3df7.

``signoff run signoff/opamp.toml`` checks the LEF against the layout through the configuration's ``lef`` key, and its ``[[rebuilt]]`` entry requires the committed LEF to equal ``build/lef/opamp.lef``. ``tests/test_lef.py`` writes the LEF of both blocks and holds each one's pins to its ``PORTS`` in order with their directions and uses, and its size to the floorplan. It fails on a GDS of either block without one port label (RST of the converter, IBIAS of the op-amp), on pins read back short of a port, in another order or with a pin too many, on a macro of another name, on a block whose ``ports()`` and ``PORTS`` differ or whose ``PORTS`` is missing or has an unknown direction, and on a block without a layout.

Views of the buffered converter
===============================

The buffered converter has an xschem symbol and testbench and a LEF abstract, held to its netlist and layout as the other blocks' views are. Their ports come from ``PORTS`` in ``petrel/buffered.py``.

.. list-table:: Ports of the buffered converter's views
   :header-rows: 1

   * - pin
     - number
     - direction
     - LEF use
   * - ``VDD``
     - 1
     - inout
     - POWER
   * - ``VDDA``
     - 2
     - inout
     - POWER
   * - ``VSS``
     - 3
     - inout
     - GROUND
   * - ``VBUF``
     - 4
     - output
     - ANALOG
   * - ``VRAMP``
     - 5
     - output
     - ANALOG
   * - ``RST``
     - 6
     - input
     - SIGNAL
   * - ``VSEN``
     - 7
     - output
     - ANALOG

``views/tvc_buffered.sym`` draws the supplies, RST and VSS on the left and VBUF, VRAMP and VSEN on the right, and includes ``build/spice/tvc_buffered.spice`` when a schematic that uses it is netlisted. ``views/tvc_buffered_tb.sch`` places it as the supply bench does, with VDD and VDDA from two 3.3 V sources, RST at VDD and 2 pF on VBUF, and prints ``idd_ua``, ``idda_ua`` and ``vbuf_mv``. ``tests/test_symbol.py`` holds the symbol's pins to ``PORTS`` and to the netlist's ``*.PININFO`` line, fails on a symbol with VDD and VDDA swapped and on one without VSEN, and runs the testbench against ``signoff sim signoff/tvc_buffered.toml supply --corner tt --schematic``, the currents within 1e-4 uA and VBUF within 0.01 mV. The supply deck's nodeset names only the top's nets (VSEN, VBUF, IBIAS), which the schematic and the extracted netlist share.

``views/tvc_buffered.lef`` is the block's abstract, CLASS BLOCK, 287.15 by 242.87 um, written by ``python3 -m petrel.lef designs/tvc_buffered.toml build/lef/tvc_buffered.lef``. VDDA is POWER beside VDD. ``signoff run signoff/tvc_buffered.toml`` checks it against the layout, its ``[[rebuilt]]`` entry requires the committed copy to equal the one just built, and ``tests/test_lef.py`` holds its pins and size as it does the other blocks'.
