Temperature-to-voltage converter
================================

The converter is the PMOS beta-multiplier of the reference paper's section IV, with the degenerated device M1 in n-wells of its own tied to its source, so that equation (1) holds with M2's slope factor m:

I_r = (kT/q) m Kr ln K / R

A copy of I_r biases the diode-connected sensor M6 in weak inversion, whose gate-source voltage is Vsen, a quarter copy charges the ramp capacitor, and a third copy leaves at IBIAS as the op-amp's bias. The converter (``designs/tvc.toml``) is drawn whole from the signed-off primitives: ``make layouts`` writes its netlist ``build/spice/tvc.spice`` and its layout ``build/gds/tvc.gds`` from the one parameter set, and ``signoff run signoff/tvc.toml`` judges every row after extraction at the five corners (Layout, Results).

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
   * - ``IBIAS``
     - bias current out of the converter, sourced from VDD by a cascoded copy of I_r; 73.5 nA at tt and 27 C into the op-amp's bias diode (Bias output)

The inner nets ``VR`` (between R and the sources of M1), ``PG``, ``NG``, ``VCASC``, ``SU`` and ``BIAS`` are labelled on metal 3 in the top cell, so that the benches probe and nodeset them by name in the extracted netlist as in the schematic (review of the layout plan, finding 4).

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
   * - M5, M5C, M7, M7C, M9, M9C
     - ``mirror_tvc_out``: PMOS units of 20/4 um, no input units, gate on PG, outputs of 4 units (M5, Kr = 1), 1 unit (M7) and 4 units (M9), all cascoded
     - copies of I_r into M6, into the ramp capacitor and out at IBIAS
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

M6, M8, MB1 to MB3 and MS1 to MS3 are drawn each alone in a cell of the library's ring primitive (``tvc_m6`` to ``tvc_ms3``). Both the netlist writer and the layout writer read them from the one list ``OWN`` in ``petrel/tvc.py``, so a device that is changed or left out changes both views.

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

After extraction
~~~~~~~~~~~~~~~~

Extraction renumbers the devices, so the check of the extracted converter reads no device probe (review of the layout plan, finding 4). ``petrel/irlayout.py`` reads R from the extracted res_xhigh_po units, each by the kit's formula, as the resistance between VDD and VR of the network they form, so that a unit of wrong length or a short shows in R. The current is V(VDD, VR) of an operating point of the extracted netlist over that R, and m stays from the schematic's operating point. ``make check-ir`` runs it on the extracted netlist of the last ``signoff run signoff/tvc.toml`` and fails when a point lies more than 10 % from the model, or when the netlist cannot be read.

.. list-table:: Model against the extracted converter (nA), from ``python3 -m petrel.irlayout`` on the extracted netlist of ``signoff run signoff/tvc.toml`` of 2026-12-23; R = 1.4959 MOhm
   :header-rows: 1

   * - corner
     - C
     - m
     - model
     - extracted current in R
   * - tt
     - 0
     - 1.956
     - 63.99
     - 65.66 (-2.5 %)
   * - tt
     - 27
     - 1.947
     - 70.00
     - 71.92 (-2.7 %)
   * - tt
     - 100
     - 1.935
     - 86.51
     - 89.19 (-3.0 %)
   * - ss
     - 0
     - 1.957
     - 64.03
     - 65.55 (-2.3 %)
   * - ss
     - 27
     - 1.948
     - 70.04
     - 71.82 (-2.5 %)
   * - ss
     - 100
     - 1.936
     - 86.55
     - 89.00 (-2.8 %)
   * - ff
     - 0
     - 1.954
     - 63.95
     - 65.76 (-2.8 %)
   * - ff
     - 27
     - 1.946
     - 69.95
     - 72.03 (-2.9 %)
   * - ff
     - 100
     - 1.934
     - 86.45
     - 89.26 (-3.2 %)
   * - sf
     - 0
     - 1.957
     - 64.04
     - 65.61 (-2.4 %)
   * - sf
     - 27
     - 1.948
     - 70.04
     - 71.87 (-2.5 %)
   * - sf
     - 100
     - 1.936
     - 86.55
     - 89.09 (-2.9 %)
   * - fs
     - 0
     - 1.954
     - 63.94
     - 65.71 (-2.7 %)
   * - fs
     - 27
     - 1.946
     - 69.95
     - 71.97 (-2.8 %)
   * - fs
     - 100
     - 1.934
     - 86.45
     - 89.18 (-3.1 %)

The model reads 2.3 to 3.2 % low against the extracted current, as against the schematic's. The extracted R equals the array's 1.4959 MOhm by the kit's formula, and the extracted current at tt and 27 C (71.92 nA) lies within 0.2 % of the current in R's first unit of the schematic (72.04 nA); ``tests/test_tvc.py`` holds both, on a netlist that it extracts with ``signoff extract``. The same test writes one unit of R at a tenth of its length into a copy of the extracted netlist, which ngspice then runs as well: R reads 9 % low, the current rises with it, and the check fails. ``tests/test_tvc.py`` also runs the reading of R on small netlists in ``tests/cases/irlayout/``: a chain with a parallel pair and a dummy by hand (1.5 units), and a unit with no length, a length that is no number, a model that names no width, an open chain, no unit and another cell's name, which must fail; and the 10 % bound just inside and just past it, with the model above and below the current.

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
     - ``idd_ua``, ``ibias_na``, ``ibias_0c_na``, ``ibias_100c_na``
     - operating point at the corner with RST high, so the ramp current flows through M8; the current from VDD, IBIAS into its load included, and IBIAS at the corner's temperature and at 0 and 100 C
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

.. list-table:: Worst of the five corners, schematic against extracted; schematic from ``signoff sim signoff/tvc.toml supply tempco line ramp startup crossing --schematic``, extracted from ``signoff run signoff/tvc.toml``, both on 2026-12-23
   :header-rows: 1

   * - row
     - limit
     - schematic
     - extracted
     - change
   * - supply_current
     - 1 uA
     - 0.3844 uA, ff
     - 0.3844 uA, ff
     - 0.0 %
   * - sensitivity
     - at least 1 mV/C
     - 1.9373 mV/C, ss
     - 1.9374 mV/C, ss
     - 0.0 %
   * - linearity
     - 1.5 C
     - 0.594 C, sf
     - 0.593 C, sf
     - -0.3 %
   * - line_regulation
     - 3 mV
     - 1.327 mV, fs
     - 1.330 mV, fs
     - +0.2 %
   * - ramp_linearity
     - 1 %
     - 0.00076 %, sf
     - 0.0061 %, fs
     - 8 times
   * - startup
     - 500 us
     - 236.0 us, sf, 0 C
     - 248.2 us, sf, 0 C
     - +5.2 %
   * - startup_leakage
     - 1 uA
     - 0.4928 uA, sf, 100 C
     - 0.4954 uA, sf, 100 C
     - +0.5 %
   * - vsen_sigma (stretch)
     - 3 mV
     - 1.34 mV, tt, 40 samples
     - 1.75 mV, tt, 40 samples
     - +31 %
   * - area (stretch)
     - 40,000 um²
     - none
     - 31,055 um²
     - 
   * - crossing_linearity (own)
     - 1.5 C
     - 0.093 C decoded, tt
     - 0.073 C decoded, tt
     - -22 %
   * - sensitivity_flat_r (own stretch)
     - none
     - 2.1008 mV/C, ss
     - 2.1009 mV/C, ss
     - 0.0 %
   * - linearity_flat_r (own stretch)
     - none
     - 0.230 C, sf
     - 0.228 C, sf
     - -0.8 %
   * - ramp_window (own stretch)
     - none
     - 0.00075 %, sf
     - 0.00080 %, sf
     - +7 %
   * - crossing_straight (own stretch)
     - none
     - 7.382 C, tt
     - 7.377 C, tt
     - -0.1 %

Every binding row is met after extraction at the five corners, and ``signoff/pending`` holds no row of the converter's specification. The corners leave the passives typical.

Extraction changes three figures by more than a few per cent. The ramp's INL grows eight times, from 0.0008 to 0.006 %, still 160 times inside its row. The extracted netlist gives every drain its area and perimeter, which the schematic leaves at zero, so the drain junctions of M8 and M7C and the wiring on VRAMP add a capacitance that changes with VRAMP; that the junctions cause the bow is read from the netlists and was not isolated by a run. The window of 300 to 700 mV, where the junctions are further reverse-biased, changes by 7 % only. The start-up takes 12 us longer at sf and 0 C, as the wiring adds 0.3 pF on PG and 1 pF on VR (Layout). vsen_sigma is the spread of 40 mismatch samples, whose draw follows the order of the devices in the netlist, so the schematic and the extracted netlist draw different samples; the same extracted converter gave 2.15 mV with 3 um gaps between its cells and 1.75 mV with 2.5 um gaps, one sample set against another. The 500-run study (``study:monte_carlo_500`` on the pending list) is to settle the figure.


Ramp against temperature
------------------------

The ramp current is a copy of I_r, which rises with absolute temperature, and R falls by about 0.25 %/C in silicon, which ngspice does not simulate (finding 5). The crossing time therefore falls faster than a line: against its best-fit line it departs by 7.4 C (``crossing_straight``, a stretch row). Its logarithm is a line to within 0.09 C, so the datasheet gives the decoding T = A + B ln t, with A and B from two calibration points, and the own row crossing_linearity holds the decoded temperature to 1.5 C from 0 to 100 C in 10 C steps with R's coefficient applied (second review, case 1).

Crossing runs
-------------

``signoff run doc/studies/tvc_crossings.toml --only spec`` runs every bench of the converter outside CI at tt and ten more corners: ss at 0 C with res and cap high, ff at 100 C and 3.0 V with res and cap low, sf and fs at 0 and 100 C, and typical transistors with the passives at four of their extremes (both high, both low, and each one high with the other low). The temperature and supply of a corner apply to the supply, line, ramp and start-up benches; the tempco and crossing benches sweep 0 to 100 C themselves, with R's coefficient. The study sets the same tolerance as ``signoff/tvc.toml``. Its last line is ``SIGNOFF FAIL``, because the study has no pending list and the converter no layout, so every row reads "met on the schematic" as a failure; the figures are read from its ``spec/values.csv``. These runs were made on the schematic before IBIAS and the layout existed, and were not repeated on the extracted converter in this issue.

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

.. list-table:: [[fault]] entries of ``signoff/tvc.toml``, from ``signoff run signoff/tvc.toml`` on 2026-12-23; each fault's benches run on the extracted netlist of the faulted copy
   :header-rows: 1

   * - patch
     - what it breaks
     - outcome
   * - ``tests/faults/no_startup.patch``
     - MS3 is left out of ``OWN``, which both the netlist and the layout writer read
     - caught by startup: 2000 us (the end of the run) at 0 C at every corner; at 100 C the core starts without MS3 in 153 to 453 us. The faulted copy passes drc and lvs (``signoff run signoff/tvc.toml --only drc,lvs`` in a copy with the patch applied, the same day)
   * - ``tests/faults/ramp_min_l.patch``
     - the unit of ``mirror_tvc_out`` (M5, M7, M9 and their cascodes) at L = 0.5 um with W/L kept, in its parameter file, which both views read
     - escapes: the ramp runs 19 times faster (30 mV/us at tt) and its INL stays at or below 0.69 % (fs) at the five corners after extraction, 0.45 % on the schematic, against the 1 % row, because the cascode holds M7's drain; on ``signoff/pending``. The faulted copy passes drc and lvs (the same run as above)
   * - ``tests/faults/opened_strap.patch``
     - the strap at N2 of every series resistor array is left out of the layout
     - caught by lvs: two res_xhigh_po groups in the layout against one in the schematic, and the strap's two ends left as nets of their own
   * - ``tests/faults/no_sensor_ring.patch``
     - M6's ring keeps its metal and loses its tap
     - caught by ``make check-layout``: ``tvc: FAIL 4 NMOS gates not inside a closed p+ tap ring``

Bias output
-----------

IBIAS is the third cascoded output of ``mirror_tvc_out``, M9 and M9C: four units like M5, sourced from VDD, with the gate on PG and the cascode on VCASC. It gives the op-amp its bias, so that no block needs an ideal bias source (second review, case 2; review of the layout plan, finding 1). One unit, as M7, would give only about 18 nA.

Every bench of the converter loads IBIAS with four diode-connected nfet_g5v0d10v5 of 10/8 um in parallel, the size of the op-amp's bias diode (the op-amp's design note, Bias and start-up), as devices of the deck (``LOAD`` in ``petrel/drift.py`` for the command benches). The supply row counts the current, since the supply bench reads the whole current from VDD, so the row now reads 0.384 uA where it read 0.311 uA without IBIAS. The supply bench reads IBIAS through a 0 V source between the port and its load, which is part of the bench and not of the converter.

.. list-table:: IBIAS into its load (nA), extracted converter, from ``signoff sim signoff/tvc.toml supply --samples 0`` on 2026-12-23
   :header-rows: 1

   * - corner
     - 0 C
     - 27 C
     - 100 C
   * - tt
     - 67.09
     - 73.49
     - 91.16
   * - ss
     - 66.93
     - 73.32
     - 90.96
   * - ff
     - 67.25
     - 73.65
     - 91.39
   * - sf
     - 67.04
     - 73.44
     - 91.20
   * - fs
     - 67.15
     - 73.54
     - 91.19

The schematic gives the same figures within 0.01 nA (``--schematic``, the same day). IBIAS follows I_r, which rises with absolute temperature, by 36 % from 0 to 100 C; the op-amp's sizing must hold its rows over that range. At tt and 27 C IBIAS carries 73.49 nA, as M6 does in the schematic (73.49 nA, Model of I_r), because both are four cascoded units on the same gate; the current in R is 2 % lower for the reasons given there. Under the kit's mismatch, OUT3 of ``mirror_tvc_out`` spreads by -4.38 to 5.56 % (3 sigma of 30 samples, stretch row ``mismatch_tvc_out_out3`` of ``signoff run signoff/primitives.toml`` on 2026-12-23).

Layout
------

``petrel/tvc.py`` places the cells, ``petrel/floorplan.py`` routes them, and the Magic script of ``petrel/templates/block.tcl.j2`` reads each cell's GDS as a subcell, paints the block's own metal and labels, and writes ``build/gds/tvc.gds``. The primitives ``pair_tvc_core``, ``mirror_tvc_n``, ``mirror_tvc_out`` and ``mim_ramp`` are the cells signed off in ``signoff/primitives.toml``, read unchanged; R is ``tvc_r``, the resistor primitive with the parameters of ``res_tvc``. No transistor of the top cell lies outside a guard ring, and no kit cell is copied: the device cells inside the primitives are the ones Magic's device generator draws for the library.

Routing
~~~~~~~

Every net has a horizontal metal 3 track in a band over the core pair's transistors, where the pair draws no metal above metal 2 and has no port; VSS has its track along the bottom edge, under the lowest row of rings. Each port of a cell reaches its track by a metal 4 column: a via 2 on the port's metal 2 (a via 1 and a jogged via 2 on a metal 1 port), a metal 3 stub, a via 3 and the column. A port within 5 um of its track reaches it in metal 3 alone. Vias are never stacked; each step from via 1 to via 2 and from via 2 to via 3 is 0.7 um. Each shape is checked against the cells' own metal and the other nets, at spacings above the kit's rules, before it is kept; the tracks are reserved across the whole block first and cut back to their use at the end. Cells stand at least 2.5 um apart box to box, above the kit's 2.0 um between n-wells of different nets, and the floorplan refuses cells that stand closer (``tests/test_floorplan.py``).

.. list-table:: Floorplan, from ``python3 -m petrel.plan designs/tvc.toml`` on 2026-12-23; x and y of the cell's box in um
   :header-rows: 1

   * - place
     - cells
     - x
     - y
     - reason
   * - top
     - ``pair_tvc_core`` (M1, M2)
     - 0 to 287.15
     - 75.78 to 108.15
     - The widest cell sets the block's width. The metal 3 band over it carries every track but VSS, so each cell below reaches any net by one column. Its n-well islands (M1's on VR, M2's on VDD) lie inside its own n+ ring.
   * - bottom left
     - ``mim_ramp`` (C)
     - 0 to 103.95
     - 0 to 71.97
     - The MiM draws metal 3 and metal 4 over its plates, so no column crosses them; only the VSS track runs along its bottom edge, below the plates. It stands in a corner, bordered by two cells. Its shield (metal 1) and p+ ring are on VSS. The nearest n-wells are those of ``mirror_tvc_out``, whose box stands 2.5 um to the right, and the core pair's, whose box stands 3.8 um above, each with its cell's ring between; no n-well lies under or beside the shield.
   * - middle, upper
     - ``mirror_tvc_out`` (M5, M7, M9 and their cascodes)
     - 106.45 to 167.23
     - 16.40 to 73.28
     - Next to the MiM, which its output M7 charges through VRAMP.
   * - middle, lower
     - M8, MS3, MS2
     - 106.45 to 147.52
     - 0 to 10.95
     - The reset switch M8 beside the MiM on VRAMP; the start-up's NMOS in the free space under the output mirror, on the VSS track.
   * - right, upper
     - ``mirror_tvc_n`` (M3, M4)
     - 169.73 to 277.92
     - 54.33 to 73.28
     - Directly under the core pair, whose drains NG and PG it carries.
   * - right, middle row
     - MB1, MB2, MS1, R
     - 169.73 to 260.70
     - 21.45 to 51.83
     - The three PMOS rings, with n-wells on VDD, side by side, and R, all about 30 um high.
   * - right, bottom row
     - MB3, M6
     - 169.73 to 272.76
     - 0 to 33.95
     - NMOS rings on the VSS track; M6 in the lower right corner, the tallest of them.

.. list-table:: Block routing of the nets that set the converter's figures, from ``python3 -m petrel.plan designs/tvc.toml`` and the extracted netlist of ``signoff run signoff/tvc.toml``, both on 2026-12-23
   :header-rows: 1

   * - net
     - track y (um)
     - metal 3 (um)
     - metal 4 (um)
     - capacitance extracted on the net (fF)
   * - PG
     - 89.09
     - 155.2
     - 203.3
     - 342
   * - NG
     - 87.69
     - 156.0
     - 108.1
     - 215
   * - VR
     - 86.30
     - 261.7
     - 70.9
     - 1,030
   * - VSEN
     - 94.69
     - 167.6
     - 207.3
     - 89
   * - VRAMP
     - 96.09
     - 111.2
     - 175.7
     - 550
   * - VDD
     - 84.89
     - 162.3
     - 471.1
     - 1,124
   * - VSS
     - 0.45
     - 294.5
     - 105.1
     - 2,325

The lengths are the block's own metal 3 and metal 4, each shape counted by its long side, without the wiring inside the cells. The capacitance is every coupling capacitor that Magic's extraction gives the net, to any other net, the wiring inside the cells included. VR carries the most of the signal nets because the sources and n-wells of M1 are spread over the core pair's 287 um. Its 1 pF and PG's 0.34 pF sit on nets that settle once at power-up. VRAMP's 0.55 pF adds about 5 % to the 11.4 pF that ``mim_ramp`` extracts as a cell, and slows the ramp by as much.

.. list-table:: Area of each part, from the same run of ``python3 -m petrel.plan``
   :header-rows: 1

   * - part
     - cell
     - um²
   * - M1, M2
     - ``pair_tvc_core``
     - 9,295
   * - C
     - ``mim_ramp``
     - 7,481
   * - M5, M7, M9 and cascodes
     - ``mirror_tvc_out``
     - 3,457
   * - M3, M4
     - ``mirror_tvc_n``
     - 2,050
   * - MB1, MB2, MB3
     - ``tvc_mb1``, ``tvc_mb2``, ``tvc_mb3``
     - 2,004
   * - MS1, MS2, MS3
     - ``tvc_ms1``, ``tvc_ms2``, ``tvc_ms3``
     - 1,026
   * - R
     - ``tvc_r``
     - 437
   * - M6
     - ``tvc_m6``
     - 325
   * - M8
     - ``tvc_m8``
     - 62
   * - cells in all
     -
     - 26,137
   * - the block, 287.15 x 108.15 um
     - ``tvc``
     - 31,055

The block meets the stretch row of 40,000 um² and misses the aim of 30,000 um² by 3.5 %. The cells fill 84 % of it. The core pair sets the width, and the right-hand column (``mirror_tvc_n`` over the PMOS row over the NMOS row, 73.28 um with its two gaps) sets the height under the pair, 1.3 um above the MiM. The first placement, with 3 um between cells, gave 31,486 um²; 2.5 um gaps give 31,055 um². Reaching 30,000 um² would need the lower part at most 69 um high under a 287 um pair, or a narrower pair of four rows with the cells below rearranged; neither was tried.

Layout check
~~~~~~~~~~~~

``python3 -m petrel.layoutcheck build/gds/tvc.gds`` (in ``make check-layout``) runs the library's own layout check on the top cell. The block is read as one: every gate, resistor body and MiM plate must lie inside a closed tap ring of its kind, every n-well holding PMOS must hold an n+ tap on a labelled net, and every ring must reach a label, where only the block's own labels count. Rows of units and their end dummies are sought inside each placed cell, because two rings of the block that stand at one height are no row. The check reads ``ring closed around 114 gates and 12 resistor bodies and 6 MiM top plates in 13 placed cells; 7 rows with dummies at both ends`` on the converter. ``tests/faults/no_sensor_ring.patch`` draws M6's ring without its tap, keeping its metal so that the floorplan stays the same, and the check fails with ``4 NMOS gates not inside a closed p+ tap ring`` (``tests/test_faults.py``).

