Temperature-to-voltage converter
================================

The converter is the PMOS beta-multiplier of the reference paper's section IV, with the degenerated device M1 in n-wells of its own tied to its source, so that equation (1) holds with M2's slope factor m:

I_r = (kT/q) m Kr ln K / R

A copy of I_r biases the diode-connected sensor M6 in weak inversion, whose gate-source voltage is Vsen, and a quarter copy charges the ramp capacitor. The converter is a schematic so far (``designs/tvc.toml``, netlist ``build/spice/tvc.spice``), built from the primitives' subcircuits and a few kit devices, and held to every row of ``signoff/tvc.toml`` at the five corners on that schematic. Its layout is not drawn yet.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - description
   * - ``VDD``
     - supply, 3.0 to 3.6 V
   * - ``VSS``
     - ground and substrate
   * - ``VSEN``
     - Vsen, about 0.57 V at 0 C to 0.36 V at 100 C; no DC load
   * - ``VRAMP``
     - the ramp, top plate of the ramp capacitor
   * - ``RST``
     - high holds VRAMP at VSS

The net ``VR``, between R and the sources of M1, is named in the netlist for the start-up bench.

.. list-table:: Devices
   :header-rows: 1

   * - device
     - part
     - role
   * - M1, M2
     - ``pair_tvc_core``: eight units of 20/4 um x 4 fingers against one, M2 at the centroid of M1, each side's n-well on its own source
     - M1 (K = 8) on VR, M2 diode-connected on VDD; gates on PG
   * - M3, M4
     - ``mirror_tvc_n``: 2 units of 10/8 um x 2 fingers each side
     - NMOS core mirror, M3 diode-connected on NG
   * - R
     - ``tvc_r``, the same array as ``res_tvc``: ten 0.35 x 20.31 um units of res_xhigh_po
     - from VDD to VR, 1.496 MOhm by the kit's formula
   * - M5, M5C, M7, M7C
     - ``mirror_tvc_out``: PMOS units of 20/4 um, no input units, gate on PG, outputs of 4 units (M5, Kr = 1) and 1 unit (M7), both cascoded
     - copies of I_r into M6 and into the ramp capacitor
   * - M6
     - nfet_g5v0d10v5, 4 x 25/1 um
     - diode-connected sensor, Vsen = V_GS
   * - C
     - ``mim_ramp``: six 30 um cap_mim_m3_1 units, 10.94 pF by the kit's formula and 11.39 pF extracted
     - ramp capacitor, shield and ring on VSS
   * - M8
     - nfet_g5v0d10v5, 2/1 um
     - reset switch
   * - MB1, MB2, MB3
     - two PMOS diodes of 4 x 20/4 um, and an NMOS of 4 x 10/8 um on NG
     - cascode bias VCASC, about two diode drops below VDD (1.28 V at tt)
   * - MS1, MS2, MS3
     - PMOS capacitor of 20/20 um from VDD to SU, NMOS diode of 0.42/20 um, NMOS of 1/1 um from PG to VSS
     - start-up

Sizing
------

``python3 -m petrel.sizing`` writes ``designs/tvc.toml``. It starts from a unit length of R, runs ngspice on the converter at tt, 3.3 V and 27 C, takes m = I_D/(g_m kT/q) of M2 from the operating point, evaluates equation (1), solved for R with sympy, at 70 nA with K = 8 and Kr = 1, turns R into a unit length by the kit's res_xhigh_po formula with no temperature coefficient, and repeats until the length moves by less than 5 nm. It then checks weak inversion of M1, M2 and M6: g_m/I_D at the working current must lie within 10 % of its value at a tenth of the current. The devices' other sizes are the script's own table.

.. list-table:: From ``python3 -m petrel.sizing`` on 2026-12-23
   :header-rows: 1

   * - iteration
     - unit length (um)
     - current in R (nA)
     - m
     - R wanted (MOhm)
   * - 1
     - 21.00
     - 69.63
     - 1.9453
     - 1.4947
   * - 2
     - 20.29
     - 72.12
     - 1.9469
     - 1.4959
   * - 3
     - 20.31
     - 72.04
     - 1.9468
     - 1.4959

.. list-table:: Weak inversion, g_m/I_D (1/V), from the same run
   :header-rows: 1

   * - device
     - at 70 nA
     - at 7 nA
     - departure
   * - M1 (8.75 nA a unit)
     - 20.83
     - 21.45
     - -2.9 %
   * - M2
     - 19.88
     - 20.92
     - -4.9 %
   * - M6
     - 17.66
     - 17.63
     - +0.2 %

The current in R comes out 72.0 nA against the 70 nA that equation (1) gives, because m taken from M2 is an approximation of the core's slope.

The script also solves the ramp's slope dV/dt = I_ramp / C for C with sympy. I_ramp is the share of I_r that M7 carries, read from ``mirror_tvc_out`` (one unit against the four of M5), so 17.5 nA at 70 nA. For the planned 1.7 mV/us the run of 2026-12-23 gives a C of 10.29 pF, against 10.94 pF of ``mim_ramp`` by the kit's formula, which gives 1.60 mV/us. Both capacitances are written to the ``[sizing]`` table of ``designs/tvc.toml``.

Model of I_r
------------

``petrel/irmodel.py`` computes I_r from equation (1) with m from M2's operating point at each corner and temperature, and R from the kit's formula. ``tests/test_tvc.py`` holds it within 10 % of the current in R (the body of R's first unit) and of the current in M6, at the five corners and at 0, 27 and 100 C (finding 4).

.. list-table:: Model against ngspice on the schematic (nA), from ``petrel.irmodel.compare``, the function that ``tests/test_tvc.py`` runs, on 2026-12-22
   :header-rows: 1

   * - corner
     - C
     - m
     - model
     - current in R
     - current in M6
   * - tt
     - 0
     - 1.956
     - 63.99
     - 65.77 (-2.7 %)
     - 67.09 (-4.6 %)
   * - tt
     - 27
     - 1.947
     - 70.00
     - 72.04 (-2.8 %)
     - 73.49 (-4.7 %)
   * - tt
     - 100
     - 1.935
     - 86.51
     - 89.35 (-3.2 %)
     - 91.41 (-5.4 %)
   * - ss
     - 0
     - 1.957
     - 64.03
     - 65.67 (-2.5 %)
     - 66.93 (-4.3 %)
   * - ss
     - 27
     - 1.948
     - 70.04
     - 71.95 (-2.6 %)
     - 73.36 (-4.5 %)
   * - ss
     - 100
     - 1.936
     - 86.55
     - 89.16 (-2.9 %)
     - 90.95 (-4.8 %)
   * - ff
     - 0
     - 1.954
     - 63.95
     - 65.88 (-2.9 %)
     - 67.25 (-4.9 %)
   * - ff
     - 27
     - 1.946
     - 69.95
     - 72.16 (-3.1 %)
     - 73.67 (-5.0 %)
   * - ff
     - 100
     - 1.934
     - 86.45
     - 89.43 (-3.3 %)
     - 91.42 (-5.4 %)
   * - sf
     - 0
     - 1.957
     - 64.04
     - 65.72 (-2.6 %)
     - 67.11 (-4.6 %)
   * - sf
     - 27
     - 1.948
     - 70.04
     - 72.00 (-2.7 %)
     - 73.45 (-4.6 %)
   * - sf
     - 100
     - 1.936
     - 86.55
     - 89.26 (-3.0 %)
     - 91.19 (-5.1 %)
   * - fs
     - 0
     - 1.954
     - 63.94
     - 65.82 (-2.9 %)
     - 67.15 (-4.8 %)
   * - fs
     - 27
     - 1.946
     - 69.95
     - 72.10 (-3.0 %)
     - 73.55 (-4.9 %)
   * - fs
     - 100
     - 1.934
     - 86.45
     - 89.34 (-3.2 %)
     - 91.19 (-5.2 %)

The model reads 2.5 to 3.3 % low against R and 4.3 to 5.4 % low against M6. M6 carries more than R because M5's copy, cascoded, still reads M2's V_SD of about 0.9 V against M5's 0.2 to 1 V, and the NMOS mirror's M4 sits at 2.4 V against M3's 0.65 V.

Start-up
--------

The supply ramp lifts SU through MS1, a PMOS used as a capacitor, and MS3 pulls PG down while SU is high, so M1 and M2 conduct from the first microseconds. MS2, a long NMOS diode, drains SU in some hundred microseconds, after which MS3 is off and draws nothing. Injecting the same kick into NG was tried first and did not hold: PG follows VDD through the gate capacitance of M1 (about 7 pF) and stays within 0.15 V of it after the ramp, and M4, driven by the small injected current, could not pull it down before the kick ended, so at 0 and 27 C the core fell back to the off state within 20 us of the ramp's end. Three other start-ups were tried on scratch netlists before this one: a detector of the core current with a leakage pull-down (SU stayed charged after the power-up, so the start-up never fired at 0 C), a chain of PMOS diodes under VDD, and a chain of NMOS diodes from PG to NG. The chains had too little margin between their off and on states across 0 to 100 C and 3.0 to 3.6 V.

The start-up acts only at power-up. A core that stops later, after a brown-out that does not take VDD to 0 V, is not restarted.

The bench of the start-up row runs the transient from the operating point at 0 V supply, not with ``uic``: ngspice takes ``.nodeset`` values as initial conditions under ``uic``, which would start the transient from the on state.

Benches
-------

.. list-table:: Benches of ``signoff/tvc.toml``
   :header-rows: 1

   * - bench
     - figure
     - what it does
   * - ``supply``
     - ``idd_ua``
     - operating point at the corner with RST high, so the ramp current flows through M8
   * - ``tempco``
     - ``slope_mv_per_c``, ``fit_error_c``, ``vsen_mv``, ``slope_flat_mv_per_c``, ``fit_error_flat_c``
     - a command (``benches/tvc/tempco.py``) that solves the operating point at each 10 C step from 0 to 100 C, first with R flat and then with R's declared temperature coefficient, in one ngspice run; ``petrel.measures.tempco`` fits a line to each sweep and gives the slope's magnitude and the largest departure in C; Vsen at the corner's temperature, with the coefficient, for the mismatch spread
   * - ``line``
     - ``vsen_change_mv``
     - Vsen at VDD of 3.0 and 3.6 V
   * - ``ramp``
     - ``inl_pct``
     - the reset is released at 20 us and the crossing times of 10 to 300 mV in 10 mV steps are fitted with a line; INL in % of 290 mV; the window of 300 to 700 mV gives ``inl_window_pct``
   * - ``startup``
     - ``settle_us``, ``idd_settled_ua``
     - 10 us supply ramp from 0 V, 2 ms; the time after which V(VDD) - V(VR) stays within 10 % of the operating point found from a nodeset on the on state, or the end of the run; the supply current at 2 ms
   * - ``crossing``
     - ``decoded_worst_c``, ``worst_c``
     - a command (``benches/tvc/crossing.py``) that runs the ramp at each 10 C step from 0 to 100 C with R's coefficient, in one ngspice run, and reads the time at which VRAMP crosses Vsen

``tests/test_measures.py`` runs each measure on synthetic traces in ``tests/cases/measures/``: a decaying and a rising bias, settling just before and just past 500 us, ramps with a known bow at two slopes, a curvature just inside and past 1.5 C, and missing and garbled files, which fail.

R's temperature coefficient
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit declares tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 for the body of res_xhigh_po (rs = 2000 ohm/sq, 25 C), which is about -0.25 %/C, but ngspice applies neither to this device, so R is flat in every simulation. The sensitivity and linearity rows and the crossing row are therefore judged with the coefficient written into R by the benches themselves. ``petrel/drift.py`` rewrites every res_xhigh_po unit of the bench's copy of the netlist so that its body length is l_loss + (l - l_loss) rdrift, with l_loss = 0.0592 um from the kit's formula and a global parameter rdrift, and the deck steps rdrift with ``alterparam`` and ``reset`` before each temperature. The copy is made from whatever netlist signoff gives the bench, because the extracted netlist holds plain numbers where the schematic would hold a parameter. One ngspice run serves a whole sweep, and a mismatch sample keeps its draw across the resets, because the seed is set in the run's header.

The bench uses the coefficient at the typical sheet resistance in every corner. At the passives' extremes of the crossing runs (1700 and 2300 ohm/sq) the kit's tc1 would be -2.32e-3 and -2.62e-3 against the -2.47e-3 applied.

``tests/test_drift.py`` holds Vsen of the stepped parameter at 0 and 100 C to a netlist with the lengths written out as numbers within 5 uV, holds a mismatch sample to its own Vsen after two resets, and checks the rewriting on the schematic's and the extracted form of a unit line, on lengths that cannot be read and on a unit whose length stands on a continuation line, which must fail. The crossing bench, moved from one process and netlist per temperature to the stepped parameter, gives 0.0932 C decoded and 7.382 C against a straight line at tt, against 0.0933 C and 7.383 C before.

With the coefficient, Vsen falls by 1.94 mV/C instead of 2.10 mV/C at tt, because the rising current of a falling R offsets part of the V_GS slope of M6, and the residual from the best-fit line grows from 0.20 C to 0.58 C. The flat-R figures stay printed as the stretch rows sensitivity_flat_r and linearity_flat_r.

Solver tolerance
~~~~~~~~~~~~~~~~

At ngspice's default reltol of 1e-3, Vsen carried 0.1 to 0.2 mV of solver noise. In a scratch ngspice run of the schematic at tt on 2026-12-23, not kept, the DC temperature sweep and an operating point solved at each temperature from the nodeset differed by up to 0.22 mV (at 100 C), and in the runs of the table the line regulation at fs read 1.87 mV where the converged figure is 1.33 mV. The configuration sets reltol = 1e-5 for every simulation (``[spice] options``, through the variable ``tolerance``). The table compares the five corners at that tolerance with a run at reltol = 1e-7, vntol = 1e-10 V and abstol = 1e-16 A (``signoff run signoff/tvc.toml --only spec -D tolerance="reltol=1e-7 vntol=1e-10 abstol=1e-16"``) and with one at the default (``-D tolerance="reltol=1e-3"``), all on 2026-12-23. For each row the corner with the largest change against its own figure is given. Every change at 1e-5 lies at least 39 times below its figure.

.. list-table:: Solver noise on the schematic, corner with the smallest ratio of figure to change
   :header-rows: 1

   * - row
     - corner
     - reltol 1e-3
     - reltol 1e-5 (CI)
     - reltol 1e-7
     - figure over change at 1e-5
   * - supply_current (uA)
     - tt
     - 0.310020
     - 0.310020
     - 0.310019
     - 366,000
   * - sensitivity (mV/C)
     - fs
     - 1.93651
     - 1.93784
     - 1.93785
     - 194,000
   * - linearity (C)
     - ss
     - 0.6820
     - 0.5781
     - 0.5776
     - 1,130
   * - line_regulation (mV)
     - fs
     - 1.870
     - 1.3297
     - 1.3270
     - 496
   * - ramp_linearity (%)
     - ss
     - 0.000546
     - 0.000560
     - 0.000549
     - 49
   * - startup (us)
     - fs, 0 C
     - 115.715
     - 115.728
     - 115.743
     - 7,720
   * - startup_leakage (uA)
     - ff, 0 C
     - 0.29907
     - 0.29062
     - 0.28946
     - 250
   * - crossing_linearity (C)
     - tt
     - 0.09329
     - 0.09323
     - 0.09317
     - 1,400
   * - linearity_flat_r (C)
     - ss
     - 0.1731
     - 0.1976
     - 0.1971
     - 379
   * - ramp_window (%)
     - ss
     - 0.000707
     - 0.000708
     - 0.000690
     - 40
   * - vsen_sigma (mV), 40 samples
     - tt
     - 1.6488
     - 1.6095
     - 1.6098
     - 4,800

The ramp's two figures are the curvature of a nearly perfect ramp, a few microvolts, and change by about a fortieth of themselves. In single runs of the ramp and start-up decks at tt on 2026-12-23, timed with the shell and not kept, reltol = 1e-5 took 5.5 s and 3.4 s against 5.5 s and 3.3 s at the default.

Results
~~~~~~~

.. list-table:: The schematic at the five corners, from ``signoff run signoff/tvc.toml`` on 2026-12-23
   :header-rows: 1

   * - row
     - limit
     - worst
     - at
   * - supply_current
     - 1 uA
     - 0.311 uA
     - ff
   * - sensitivity
     - at least 1 mV/C
     - 1.937 mV/C
     - ss
   * - linearity
     - 1.5 C
     - 0.594 C
     - sf
   * - line_regulation
     - 3 mV
     - 1.33 mV
     - fs
   * - ramp_linearity
     - 1 %
     - 0.0008 %
     - sf
   * - startup
     - 500 us
     - 236 us
     - sf, 0 C
   * - startup_leakage
     - 1 uA
     - 0.398 uA
     - sf, 100 C
   * - vsen_sigma (stretch)
     - 3 mV
     - 1.61 mV, 40 samples
     - tt
   * - crossing_linearity (own)
     - 1.5 C
     - 0.093 C, decoded
     - tt
   * - sensitivity_flat_r (own stretch)
     - none
     - 2.101 mV/C
     - ss
   * - linearity_flat_r (own stretch)
     - none
     - 0.230 C
     - sf

Every row stands on ``signoff/pending`` because the converter has no layout. The corners leave the passives typical.

Ramp against temperature
------------------------

The ramp current is a copy of I_r, which rises with absolute temperature, and R falls by about 0.25 %/C in silicon, which ngspice does not simulate (finding 5). The crossing time therefore falls faster than a line: against its best-fit line it departs by 7.4 C (``crossing_straight``, a stretch row). Its logarithm is a line to within 0.09 C, so the datasheet gives the decoding T = A + B ln t, with A and B from two calibration points, and the own row crossing_linearity holds the decoded temperature to 1.5 C from 0 to 100 C in 10 C steps with R's coefficient applied (second review, case 1).

Crossing runs
-------------

``signoff run doc/studies/tvc_crossings.toml --only spec`` runs every bench of the converter outside CI at tt and ten more corners: ss at 0 C with res and cap high, ff at 100 C and 3.0 V with res and cap low, sf and fs at 0 and 100 C, and typical transistors with the passives at four of their extremes (both high, both low, and each one high with the other low). The temperature and supply of a corner apply to the supply, line, ramp and start-up benches; the tempco and crossing benches sweep 0 to 100 C themselves, with R's coefficient. The study sets the same tolerance as ``signoff/tvc.toml``. Its last line is ``SIGNOFF FAIL``, because the study has no pending list and the converter no layout, so every row reads "met on the schematic" as a failure; the figures are read from its ``spec/values.csv``.

.. list-table:: Worst of the eleven corners on the schematic, from ``signoff run doc/studies/tvc_crossings.toml --only spec`` on 2026-12-23
   :header-rows: 1

   * - row
     - worst
     - at
   * - supply_current
     - 0.450 uA
     - ff, 100 C, 3.0 V, passives low
   * - sensitivity
     - 1.910 mV/C
     - tt, passives low
   * - linearity
     - 0.594 C
     - sf, 100 C
   * - line_regulation
     - 1.43 mV
     - fs, 100 C
   * - ramp_linearity
     - 0.012 %
     - sf, 100 C
   * - startup
     - 236 us
     - sf, 0 C
   * - startup_leakage
     - 0.462 uA
     - ff, 100 C, 3.0 V, passives low
   * - crossing_linearity, decoded
     - 0.31 C
     - tt, passives low

Every crossing run meets its row. The ramp's slope spans 1.19 to 2.76 mV/us over these corners, and the crossing time against a straight line departs by 7.2 to 7.6 C in every one of them, which the decoding T = A + B ln t removes.

Planted faults
--------------

.. list-table:: [[fault]] entries of ``signoff/tvc.toml``, from ``signoff run signoff/tvc.toml`` in ``.ci/run`` on 2026-12-23
   :header-rows: 1

   * - patch
     - what it breaks
     - outcome
   * - ``tests/faults/no_startup.patch``
     - MS3 is left out
     - caught by startup: 2000 us (the end of the run) at 0 C at every corner, and 744 us or more at 100 C
   * - ``tests/faults/ramp_min_l.patch``
     - the unit of ``mirror_tvc_out`` (M5, M7 and their cascodes) at L = 0.5 um with W/L kept
     - escapes: the ramp runs 19 times faster (31 mV/us at tt) and its INL stays at or below 0.45 % at the five corners against the 1 % row, because the cascode holds M7's drain; on ``signoff/pending``
   * - ``tests/faults/opened_strap.patch``
     - the strap at N2 of every series resistor array is left out of the layout
     - cannot run: the converter has no layout, so its LVS has nothing to compare; on ``signoff/pending``

Bias output
-----------

The plan gives the converter a bias current copied from I_r (port IBIAS) for the op-amp, so that no block needs an ideal bias source. It is not built yet.
