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
   * - MS1, MS2, MS3, MS4
     - PMOS capacitor of 20/20 um from VDD to SU, NMOS diode of 0.42/20 um, NMOS of 1/1 um from PG to VSS, NMOS of 2/1 um from SU to VSS with its gate on NG
     - start-up (Start-up)

M6, M8, MB1 to MB3 and MS1 to MS4 are drawn each alone in a cell of the library's ring primitive (``tvc_m6`` to ``tvc_ms4``). Both the netlist writer and the layout writer read them from the one list ``OWN`` in ``petrel/tvc.py``, so a device that is changed or left out changes both views.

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

With wiring resistance the units end on pieces of their nets (vr__label0xt0 and so on), which resistors Rw join. R stays the units' resistance by the kit's formula, with the pieces that the wires join taken as one node, so it equals the figure of an extraction without wiring resistance. The path from VDD to VR must still run through the wires. A piece that no wire joins leaves it open, and a wire between pieces of two nets fails the check. The wiring in series with R, the whole network's resistance less the units', is printed on a line of its own and is not added to R. The extracted converter carries 411 ohm of it (2.7e-4 of R), and V(VDD, VR) includes the drop across it, so the current reads that much high. The network is reduced by star-mesh elimination, which only adds conductances, to keep these ohms from being lost to rounding beside 1.5 MOhm. ``tests/cases/irlayout/`` holds the chain with its nets split (40 ohm of wiring by hand), and an unjoined piece, a wire to a piece of no net and wires without a value, with a garbled or a negative one, which must fail.

Start-up
--------

The supply ramp lifts SU through MS1, a PMOS used as a capacitor, and MS3 pulls PG down while SU is high, so M1 and M2 conduct from the first microseconds. As soon as the core's current flows, NG rises and turns on MS4, an NMOS of 2/1 um from SU to VSS, which pulls SU down and then holds it at VSS (3.5 uV at 19.9 ms in the second simulation below). MS3 is then off with no gate voltage, and nothing but the core sets PG. MS2, a long NMOS diode, gives SU a path to VSS while the core is off; once MS4 holds SU at VSS it carries no current.

Injecting the same kick into NG was tried first and did not hold: PG follows VDD through the gate capacitance of M1 (about 7 pF) and stays within 0.15 V of it after the ramp, and M4, driven by the small injected current, could not pull it down before the kick ended, so at 0 and 27 C the core fell back to the off state within 20 us of the ramp's end. Three other start-ups were tried on scratch netlists before this one: a detector of the core current with a leakage pull-down (SU stayed charged after the power-up, so the start-up never fired at 0 C), a chain of PMOS diodes under VDD, and a chain of NMOS diodes from PG to NG. The chains had too little margin between their off and on states across 0 to 100 C and 3.0 to 3.6 V.

The start-up acts only at power-up. A core that stops later, after a brown-out that does not take VDD to 0 V, is not restarted.

The bench of the start-up row runs the transient from the operating point at 0 V supply, not with ``uic``: ngspice takes ``.nodeset`` values as initial conditions under ``uic``, which would start the transient from the on state.

Settling of Vsen
~~~~~~~~~~~~~~~~

Until MS4 was added, MS2 alone drained SU. Its current falls as SU falls, so SU dropped by about 0.1 V a decade of time (0.70 V at 0.1 ms, 0.56 V at 1 ms and 0.40 V at 20 ms on the schematic at tt and 27 C, first row of the table below), and MS3 stayed in weak inversion, feeding PG a current that decayed slowly. The start-up row, which asks for the bias within 10 % at 500 us, could not see that tail. In the run of the fault no_startup_release, which leaves MS4 out of the extracted converter (Planted faults), Vsen stands 2.0 to 6.1 mV above its operating point 1 ms after the start of the ramp and 1.0 to 3.4 mV at 2 ms, which at 1.94 mV/C reads 1 to 3 C high in a conversion made in the first millisecond. The own row vsen_settling holds the time from the start of the 10 us supply ramp until Vsen stays within 1 mV of its value at the started operating point to at most 1 ms, at the five corners and at 0, 27 and 100 C, and the stretch row vsen_settling_fine prints the time to within 0.2 mV. Both are read from the start-up run (``python3 -m petrel.measures startup settling``), which writes Vsen beside the bias and solves the started operating point after the transient, as for the start-up row. The measure returns the end of the run when Vsen ends outside the band, which then fails the row.

.. list-table:: Start-up variants on the schematic, from the 10 us supply ramp of the start-up bench run for 3 ms (20 ms before MS4); scratch ngspice runs of 2026-12-23, not kept
   :header-rows: 1

   * - MS4
     - MS2
     - runs
     - Vsen within 1 mV
     - Vsen within 0.2 mV
     - bias within 10 %
     - outcome
   * - none
     - 0.42/20 um
     - tt, 0 and 27 C
     - 2,861 and 3,463 us
     - 16,955 us and not within the 20 ms run
     - 164 us at 0 C, 167 us at 100 C (the start-up bench)
     - the start-up before this change
   * - 10/8 um, one unit of ``mirror_tvc_n``
     - 0.42/20 um
     - five corners, 0, 27 and 100 C
     - 38 to 41 us
     - 56 to 90 us
     - 23 to 26 us
     - left: slower to 0.2 mV, with a W/L of 1.25 against the 2 of 2/1 um
   * - 10/8 um
     - left out
     - tt, 0 and 27 C
     - 59 and 58 us
     - 103 and 94 us
     - not read
     - left: slower, and SU has no path to VSS while the core is off
   * - 2/1 um
     - 0.42/20 um
     - five corners, 0, 27 and 100 C
     - 32 to 48 us
     - 40 to 60 us
     - 18 to 28 us
     - built

.. list-table:: vsen_settling after extraction, 1 mV and 0.2 mV in us, from ``signoff run signoff/tvc.toml`` of 2026-12-23 with MS4; the clean-clone CI run at b05d2bc gives the same figures to the digits shown (largest difference 0.005 us)
   :header-rows: 1

   * - corner
     - 0 C
     - 27 C
     - 100 C
   * - tt
     - 45.1 and 47.7
     - 40.4 and 46.7
     - 39.8 and 46.6
   * - ss
     - 47.3 and 53.3
     - 45.1 and 53.3
     - 44.6 and 52.4
   * - ff
     - 43.4 and 45.5
     - 38.2 and 42.5
     - 36.4 and 42.7
   * - sf
     - 49.2 and 51.1
     - 42.4 and 44.8
     - 34.2 and 41.4
   * - fs
     - 53.3 and 64.5
     - 52.4 and 63.0
     - 50.2 and 59.7

The start-up row improved with it: the bias is within 10 % after 22.2 to 33.4 us (fs at 0 C) after extraction, against 248 us at sf and 0 C before MS4. On the schematic (``signoff sim signoff/tvc.toml startup --schematic``, the same day) vsen_settling reads 33.4 to 49.1 us and the start-up 18.6 to 28.9 us.

The settling figure was compared once with a second simulation: the same deck on the same extracted netlist at tt and 27 C, run for 20 ms and read by hand from ngspice measures of Vsen at fixed times (a scratch run of 2026-12-23, not kept). The started operating point gives 500.3011 mV. Vsen reads 501.4185 mV at 40 us and 500.6022 mV at 45 us, so it enters the 1 mV band at 40 + 5 x 0.117 / 0.816 = 40.7 us by a straight line between the two, against the measure's 40.38 us from the 2 us steps. It reads 500.3786 mV at 50 us, so the 0.2 mV band is entered at 47.3 us against 46.67 us. From 100 us to 19.9 ms Vsen stays at 500.3005 mV, 0.6 uV below the operating point, and SU reads 3.5 uV at 19.9 ms.

Outside CI the start-up was run on the extracted netlist at sf and ss at 0 C with slower and faster supply ramps (copies of the sign-off run's deck with the ramp and the supply changed, 2026-12-23, not kept). It fires in every run. With ramps of 1 ms and longer the core starts during the ramp, and Vsen then follows the supply within its line regulation, so it is within 1 mV of its final value near or before the ramp's end.

.. list-table:: Supply ramps at 0 C after extraction; times from the start of the ramp
   :header-rows: 1

   * - ramp
     - supply
     - bias within 10 %, sf and ss
     - Vsen within 1 mV, sf and ss
   * - 1 us
     - 3.6 V
     - 18.9 and 26.4 us
     - 46.5 and 43.9 us
   * - 100 us
     - 3.0 V
     - 100.5 and 111.6 us
     - 118.2 and 127.6 us
   * - 1 ms
     - 3.0 V
     - 372 and 407 us
     - 1,005 and 1,006 us
   * - 10 ms
     - 3.0 V
     - 3,677 and 3,557 us
     - 8,411 and 8,448 us

The start-up leakage row reads the supply current at the end of the 2 ms run. With the 2 us step the trapezoidal rule rings in that current from one step to the next: in the 20 ms run above it alternates between 375.4 and 391.4 nA at 0.1 ms and between 380.2 and 386.6 nA at 19.9 ms, and its mean from 5 to 20 ms, 383.39 nA, equals the operating point's 383.39 nA. In one more run of the same deck, written at every millisecond, every node lies within 1.4 uV of its operating point from 1 ms on, so the ringing is the integration's and not a current that still settles. The bench therefore takes the mean over the last 100 us of the run (``meas tran ... avg``). Read at one step, the row had shown up to 0.501 uA (sf, 100 C, the clean-clone CI run at 85e2cf6); averaged and with MS4 it reads 0.3491 to 0.4769 uA (ff, 100 C).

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
     - ``slope_mv_per_c``, ``fit_error_c``, ``vsen_mv``, ``slope_flat_mv_per_c``, ``fit_error_flat_c``, ``vsen_027_mv``, ``trim_one_point_c``, ``trim_two_point_c``, ``trim_one_point_decoded_c``, ``trim_two_point_decoded_c``
     - a command (``benches/tvc/tempco.py``) that solves the operating point at each 10 C step from 0 to 100 C, first with R flat and then with R's declared temperature coefficient, in one ngspice run; ``petrel.measures.tempco`` fits a line to each sweep and gives the slope's magnitude and the largest departure in C; Vsen at 27 C and at the corner's temperature, with the coefficient, for the trims and the mismatch spread; ``petrel.trim`` gives the largest error after each trim (Accuracy after trim)
   * - ``line``
     - ``vsen_change_mv``
     - Vsen at VDD of 3.0 and 3.6 V
   * - ``ramp``
     - ``inl_pct``, ``slope_mv_per_us``, ``inl_window_pct``
     - the reset is released at 20 us and the crossing times of 10 to 300 mV in 10 mV steps are fitted with a line; INL in % of 290 mV, and the line's slope; the window of 300 to 700 mV gives ``inl_window_pct``
   * - ``startup``
     - ``settle_us``, ``idd_settled_ua``, ``vsen_settle_us``, ``vsen_settle_fine_us``
     - 10 us supply ramp from 0 V, 2 ms; the time after which V(VDD) - V(VR) stays within 10 % of the operating point found from a nodeset on the on state, or the end of the run; the supply current averaged over the last 100 us; the times after which Vsen stays within 1 mV and 0.2 mV of its value at that operating point, or the end of the run (Settling of Vsen)
   * - ``crossing``
     - ``decoded_worst_c``, ``worst_c``
     - a command (``benches/tvc/crossing.py``) that runs the ramp at each 10 C step from 0 to 100 C with R's coefficient, in one ngspice run, and reads the time at which VRAMP crosses Vsen

``tests/test_measures.py`` runs each measure on synthetic traces in ``tests/cases/measures/``: a decaying and a rising bias, settling just before and just past 500 us, Vsen leaving the 1 mV band just before and just past 1 ms from above and from below, a 1/t tail, a Vsen that never settles, one that enters the band and leaves it again, and a missing or garbled trace or log (written by ``tests/cases/measures/make_settling_cases.py``), ramps with a known bow at two slopes, a curvature just inside and past 1.5 C, and missing and garbled files, which fail.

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
     - 28.87 us, fs, 0 C
     - 33.36 us, fs, 0 C
     - +15.5 %
   * - startup_leakage
     - 1 uA
     - 0.4770 uA, ff, 100 C
     - 0.4769 uA, ff, 100 C
     - 0.0 %
   * - vsen_sigma (stretch)
     - 3 mV
     - 1.36 mV, tt, 40 samples
     - 1.92 mV, tt, 40 samples
     - +40 %
   * - area (stretch)
     - 40,000 um²
     - none
     - 31,055 um²
     - 
   * - vsen_settling (own)
     - 1,000 us
     - 49.07 us, fs, 0 C
     - 53.31 us, fs, 0 C
     - +8.6 %
   * - vsen_settling_fine (own stretch)
     - none
     - 59.92 us, fs, 0 C
     - 64.48 us, fs, 0 C
     - +7.6 %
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
   * - ramp_slope (own)
     - 1.21 to 2.23 mV/us
     - 1.6795 to 1.6870 mV/us, ss and ff
     - 1.5981 to 1.6053 mV/us, ss and ff
     - -4.8 %
   * - trim_one_point (own stretch)
     - none
     - 0.858 C, ss
     - 0.854 C, ss
     - -0.4 %
   * - trim_two_point (own stretch)
     - none
     - 0.988 C, sf
     - 0.986 C, sf
     - -0.2 %
   * - trim_one_point_decoded (own stretch)
     - none
     - 0.117 C, ss
     - 0.113 C, ss
     - -3.1 %
   * - trim_two_point_decoded (own stretch)
     - none
     - 0.067 C, sf
     - 0.065 C, sf
     - -3.1 %
   * - trim_one_point_mismatch (own stretch)
     - none
     - 0.859 C, 40 samples
     - 0.854 C, 40 samples
     - -0.6 %
   * - trim_two_point_mismatch (own stretch)
     - none
     - 0.964 C, 40 samples
     - 0.963 C, 40 samples
     - -0.1 %
   * - trim_one_point_decoded_mismatch (own stretch)
     - none
     - 0.119 C, 40 samples
     - 0.113 C, 40 samples
     - -4.4 %
   * - trim_two_point_decoded_mismatch (own stretch)
     - none
     - 0.019 C, 40 samples
     - 0.016 C, 40 samples
     - -12.8 %

Every binding row is met after extraction at the five corners, and ``signoff/pending`` holds no row of the converter's specification. The corners leave the passives typical.

The trim rows and ramp_slope come from ``signoff sim signoff/tvc.toml tempco --schematic`` and ``signoff sim signoff/tvc.toml ramp --schematic`` of the same day, against ``signoff run signoff/tvc.toml``. The start-up rows, vsen_settling, vsen_sigma and the trims' mismatch rows are from the runs made with MS4 (``signoff sim signoff/tvc.toml startup tempco --schematic`` and ``signoff run signoff/tvc.toml``, 2026-12-23). MS4 adds a device to both netlists, which changes the order in which mismatch is drawn, so the mismatch rows drew new samples. MS4 carries no current at the operating point: against the clean-clone CI run at 85e2cf6, the run with MS4 moves no other binding row by more than 0.8 % of itself at any corner (ramp_linearity, +0.7 % at tt); of the stretch rows, ramp_window, a curvature of a few microvolts, moves by 7.6 % at ff and model_vsen by 0.0019 mV at tt. The ramp runs 4.8 % slower after extraction because of the 0.55 pF of wiring on VRAMP (Ramp slope and counter). On the schematic, which has no wiring, the slope at tt (1.6832 mV/us) lies 0.2 % above the 18.37 nA of M7 over the kit's 10.94 pF (1.6792 mV/us).

Extraction changes the ramp's INL, the start-up and Vsen's settling by more than a few per cent. The ramp's INL grows eight times, from 0.0008 to 0.006 %, still 160 times inside its row. The extracted netlist gives every drain its area and perimeter, which the schematic leaves at zero, so the drain junctions of M8 and M7C and the wiring on VRAMP add a capacitance that changes with VRAMP; that the junctions cause the bow is read from the netlists and was not isolated by a run. The window of 300 to 700 mV, where the junctions are further reverse-biased, changes by 7 % only. The start-up takes 4.5 us longer at fs and 0 C (12 us at sf and 0 C before MS4), as the wiring adds 0.3 pF on PG and 1 pF on VR (Layout). vsen_sigma is the spread of 40 mismatch samples, whose draw follows the order of the devices in the netlist, so the schematic and the extracted netlist draw different samples; the same extracted converter gave 2.15 mV with 3 um gaps between its cells and 1.75 mV with 2.5 um gaps, one sample set against another, and 1.92 mV once MS4 was added. Over 500 samples the extracted converter gives 1.93 mV (Mismatch over 500 samples).


Wiring resistance
~~~~~~~~~~~~~~~~~

The converter's top cell extracts with ``parasitics = "rc"`` (``signoff/tvc.toml``), so the netlist that every bench simulates carries the resistance of its wiring as well as its capacitance: 9,071 resistors and 483 capacitors beside the 132 devices, where the extraction without resistance gives 122 capacitors (before MS4, which brings 133 devices, 9,423 resistors and 495 capacitors). Magic keeps every resistor of its extraction, including meshes of several megaohms a branch over the rings and wells of VDD and VSS, which carry no current of note but make the matrix about twice as large (1,435 equations against 640) and its factorisation about sixty times slower.

.. list-table:: Figures at tt and 27 C, the same benches on both netlists; capacitance only from the clean-clone CI run at 834d314, wiring resistance from ``signoff run signoff/tvc.toml`` at 834d314 with the top cell set to "rc", both on 2026-12-23
   :header-rows: 1

   * - figure
     - capacitance only
     - with wiring resistance
     - change
   * - Vsen at 27 C
     - 500.595 mV
     - 500.583 mV
     - -0.012 mV
   * - sensitivity
     - 1.94018 mV/C
     - 1.94026 mV/C
     - +0.004 %
   * - linearity (fit error)
     - 0.5792 C
     - 0.5791 C
     - -0.02 %
   * - line_regulation
     - 1.3134 mV
     - 1.3135 mV
     - +0.008 %
   * - supply_current
     - 0.38350 uA
     - 0.38339 uA
     - -0.03 %
   * - ramp_linearity (INL)
     - 0.00610 %
     - 0.00608 %
     - -0.3 %

Vsen moves by 12 uV, well inside the 0.1 mV that would point at a routing fault. The core's branch currents are about 70 nA, so even the 411 ohm of wiring in series with R (``make check-ir``) drops only 30 uV, and that drop lies inside the loop that sets I_r. Every row holds at the five corners with wiring resistance, and no row moves by more than 0.5 %, except start-up leakage at tt and 0 C (+1.8 %), which then read the supply current at one step at 2 ms, on the slow tail of the start-up before MS4 and on the integration's ringing (Settling of Vsen).

The transients paid for the larger matrix. At tt the ramp deck took 300 s at its old 0.2 us step against 40 s without wiring resistance (copies of the sign-off run's deck and netlists run alone in ngspice on one core each, 2026-12-23), and the converter's benches took 1,343 s on four shared cores, against 234 s on two cores in the CI run without it. The transient decks (ramp, start-up, crossing and the model's crossings) therefore factor the matrix with KLU (``.option klu``) and step at 2 us. The ramp then takes 18 s at tt in the same kind of run, its INL moves by 1.3 % of itself, its slope by less than 1e-5, and the worst start-up time by 0.06 us. Start-up leakage, which then read the supply current at one step at 2 ms, on the slow tail of the start-up before MS4, moved by up to 4 % (0.358 to 0.372 uA at sf and 0 C), far inside its 1 uA row; the bench now averages it over the last 100 us (Settling of Vsen). The clean-clone CI run at commit 38cb207 ran the converter's benches in 626 s on two cores.


Accuracy after trim
-------------------

A tag stores a trim of its own converter, made at test, and the reader converts Vsen to temperature with it. Two trims are characterised, each on Vsen with R's declared coefficient at 0 to 100 C in 10 C steps:

* one-point: Vsen of the part at 27 C is stored, and T = 27 C + (Vsen - Vsen(27 C)) / S, with the nominal slope S = -1.9402 mV/C (the sensitivity of the extracted converter at tt);
* two-point: Vsen at 0 and 100 C is stored, and the reading by the nominal slope is scaled so that those two points read 0 and 100 C exactly.

``petrel/trim.py`` gives the largest error of each over the sweep, inside the tempco bench and from the same ngspice run as the sensitivity rows, so the trims add no simulation to CI. The own stretch rows trim_one_point and trim_two_point print it at the five corners, and the rows ending in ``_mismatch`` print the worst of the 40 mismatch samples at tt. ``make mc500`` runs the same rows over 500 samples (Mismatch over 500 samples).

Decoding
~~~~~~~~

Both trims leave a bow that every part shares. With R's coefficient Vsen departs from its best-fit line by 0.58 C (linearity), and the two-point trim, whose line is the chord from 0 to 100 C, reads 0.956 C low at 50 C at tt. Mismatch adds only 0.18 C to the one-point trim and 0.011 C to the two-point trim (3 sigma, below), so the shared bow dominates. The decoding therefore converts Vsen by a quadratic with design-wide constants:

T = 27 C + c1 x + c2 x², with x = Vsen - Vsen(27 C) in mV

.. list-table:: Constants of the decoding, ``views/tvc_decoding.toml``
   :header-rows: 1

   * - constant
     - value
   * - Vsen(27 C), nominal
     - 500.595 mV
   * - c1
     - -0.506546 C/mV
   * - c2
     - 1.01183e-4 C/mV²
   * - S, for the linear trims
     - -1.94018 mV/C

``python3 -m petrel.trim points`` copies the nominal tempco run at tt on the extracted netlist (``signoff sim signoff/tvc.toml tempco --corner tt --samples 0``) into ``views/tvc_decoding.csv``, and ``python3 -m petrel.trim fit`` fits c1 and c2 to it by least squares and writes the constants file; ``tests/test_trim.py`` fits the committed points again and compares the file byte for byte. After a one-point trim x is taken from the part's own Vsen(27 C). After a two-point trim the quadratic is applied with the nominal Vsen(27 C), and its readings are scaled as above. The quadratic leaves 0.008 C at tt; a cubic, in a scratch fit to the same points that was not kept, would leave 0.0004 C, so it is not needed. The rows trim_one_point_decoded and trim_two_point_decoded, with their ``_mismatch`` rows, print the errors with the decoding.

.. list-table:: Largest error after trim (C), extracted converter, R's coefficient applied; five corners and 40 samples from ``signoff sim signoff/tvc.toml tempco``, 500 samples from ``make mc500``, both on 2026-12-23
   :header-rows: 1

   * - trim
     - five corners, worst
     - 40 samples at tt, worst
     - 500 samples at tt, worst
     - mismatch alone, 3 sigma of 500
   * - one-point, nominal slope
     - 0.854, ss
     - 0.873
     - 0.910
     - 0.181, at 100 C
   * - two-point, nominal slope
     - 0.986, sf
     - 0.965
     - 0.967
     - 0.011, at 50 C
   * - one-point, decoded
     - 0.113, ss
     - 0.145
     - 0.193
     - 0.188, at 100 C
   * - two-point, decoded
     - 0.065, sf
     - 0.018
     - 0.020
     - 0.013, at 50 C

"Mismatch alone" is the largest, over the sweep, of three times the spread of the error at one temperature across the samples, from ``python3 -m petrel.mc500``; the bow that every sample shares drops out of it. With the decoding a one-point trim is left with the spread of the slope between parts, which grows with the distance from 27 C (0.19 C at 100 C), and with the corners' own slopes (0.113 C at ss); a two-point trim removes both and leaves 0.065 C at sf and 0.020 C under mismatch.

Two figures were compared with a second calculation. The two-point trim at tt without the decoding (0.9563 C) is the distance of Vsen at 50 C from the chord: the tempco bench gives 554.461 and 360.422 mV at 0 and 100 C, the chord passes 457.442 mV at 50 C, 1.856 mV above Vsen there (455.586 mV), which is 0.9563 C at the chord's 1.9404 mV/C. At review the schematic at tt with R's coefficient gave 0.90 C for the one-point trim and 0.97 C for the two-point trim at worst, and 0.19 C and 0.012 C for mismatch alone (3 sigma). The schematic run ``signoff sim signoff/tvc.toml tempco --schematic`` of 2026-12-23 gives 0.877 C and 0.965 C at worst of 40 samples, and 0.188 C and 0.0092 C for mismatch alone (``python3 -m petrel.mc500`` on its runs).

Mismatch over 500 samples
~~~~~~~~~~~~~~~~~~~~~~~~~

``make mc500`` runs ``signoff sim signoff/tvc_mc500.toml tempco --samples 500``. That configuration includes ``signoff/tvc.toml`` and with it the locked limits, so vsen_sigma and the ``_mismatch`` rows of the trims are judged over 500 fixed-seed samples (seeds 1 to 500, of which CI runs the first 40) on the extracted netlist, in a run folder of its own. ``python3 -m petrel.mc500`` then writes ``doc/studies/mc500/``: every sample's Vsen and trims (``samples.csv``), the histogram of Vsen at 27 C (``histogram.csv``), a copy of the run's ``values.csv``, and ``run.toml`` with the date, commit, cores and time of the run. ``tests/test_mc500.py`` runs it on three hand-made samples in ``tests/cases/mc500/``, whose spread is known, and on runs with a sample, a figure, the nominal run or ``values.csv`` missing, or a garbled sweep, which fail.

.. list-table:: vsen_sigma, from ``make mc500`` on 2026-12-23 at commit a08252e
   :header-rows: 1

   * - samples
     - sigma of Vsen at 27 C
     - limit
     - mean
   * - 40 (CI)
     - 1.754 mV
     - 3 mV
     - 
   * - 500
     - 1.934 mV
     - 3 mV
     - 500.64 mV

The 500 samples ran in 130 s on eight cores, while the runs of Ramp faults against ramp_linearity went on beside it (``signoff sim`` alone; 152 s for the whole ``make mc500``).

.. list-table:: Histogram of Vsen at 27 C over the 500 samples, ``doc/studies/mc500/histogram.csv``
   :header-rows: 1

   * - Vsen (mV)
     - samples
   * - 494 to 495
     - 2
   * - 495 to 496
     - 4
   * - 496 to 497
     - 7
   * - 497 to 498
     - 28
   * - 498 to 499
     - 54
   * - 499 to 500
     - 88
   * - 500 to 501
     - 111
   * - 501 to 502
     - 89
   * - 502 to 503
     - 64
   * - 503 to 504
     - 33
   * - 504 to 505
     - 15
   * - 505 to 506
     - 4
   * - 506 to 509
     - 0
   * - 509 to 510
     - 1

One sample (509.94 mV) lies 4.8 sigma above the mean. In 500 draws from a normal spread a sample that far out would come about once in 950 such runs, so the spread may have a tail that 500 samples do not resolve; the sample was not traced to a device. The other 499 samples give a sigma of 1.89 mV (computed from ``samples.csv``).


Ramp against temperature
------------------------

The ramp current is a copy of I_r, which rises with absolute temperature, and R falls by about 0.25 %/C in silicon, which ngspice does not simulate (finding 5). The crossing time therefore falls faster than a line: against its best-fit line it departs by 7.4 C (``crossing_straight``, a stretch row). Its logarithm is a line to within 0.09 C, so the datasheet gives the decoding T = A + B ln t, with A and B from two calibration points, and the own row crossing_linearity holds the decoded temperature to 1.5 C from 0 to 100 C in 10 C steps with R's coefficient applied (second review, case 1).

Ramp slope and counter
----------------------

The 8-bit single-slope converter that follows counts clock periods from the reset's release until VRAMP crosses Vsen, so the count is N = f t, with t the crossing time after release. The clock is chosen here as 375 kHz. The ramp's slope must then lie between two bounds, which the own row ramp_slope holds at 27 C with R flat, as the ramp bench runs it:

* the ramp must cross the top of the Vsen window (700 mV) within the counter's 255 periods at 0 C, where it is slowest;
* one code must span at most 3 C at the bottom of the window (300 mV) at 100 C, where the crossing is shortest.

The ramp's change with temperature is taken from the nominal extracted converter at tt, from ``signoff run signoff/tvc.toml`` of 2026-12-23: the crossing bench gives t = 405.03 us at 0 C and 151.25 us at 100 C after release, at Vsen of 554.46 and 360.42 mV (tempco bench), so the mean slope up to Vsen is 0.8547 times the ramp bench's 1.6017 mV/us at 0 C and 1.4878 times it at 100 C. With the decoding T = A + B ln t, B = 100 C / ln(405.03 / 151.25) = 101.5 C, and one code spans B / N.

s_min = 700 mV x f / (255 x 0.8547) = 1.2044 mV/us

s_max = 300 mV x f x 3 C / (101.5 C x 1.4878) = 2.2345 mV/us

The row's bounds are these rounded inwards, 1.21 and 2.23 mV/us. ``petrel/counter.py`` computes them and ``tests/test_counter.py`` holds the row of ``signoff/tvc.toml`` to the computation, with a hand case of a ramp that does not change with temperature.

The five corners give 1.598 to 1.605 mV/us, and the passives' extremes of the crossing runs (below) give 1.245 mV/us with R and C high and 2.122 mV/us with both low. The bounds leave 3.4 % and 5.0 % to those two, and the spread of the passives is why the bounds must be so wide: 8 bits over a crossing time that falls 2.7 times from 0 to 100 C cannot give less than 1.07 C a code at 100 C even at the best slope, and the passives' spread of 1.70 in slope takes most of what is left. At tt and 375 kHz the count reads 152 at 0 C, 117 at 27 C and 57 at 100 C, which is 0.67, 0.87 and 1.79 C a code. A finer code needs more bits or a clock that follows the ramp current.

The slope was compared with a hand calculation at tt and 27 C: M7 carries a quarter of IBIAS (73.49 nA, four units against one), 18.37 nA, into the 10.94 pF of ``mim_ramp`` by the kit's formula and the 0.55 pF of wiring that the extraction puts on VRAMP, which gives 1.599 mV/us against the bench's 1.6017 mV/us.

Crossing runs
-------------

``signoff run doc/studies/tvc_crossings.toml --only spec`` runs every bench of the converter outside CI, on the extracted netlist, at tt and ten more corners: ss at 0 C with res and cap high, ff at 100 C and 3.0 V with res and cap low, sf and fs at 0 and 100 C, and typical transistors with the passives at four of their extremes (both high, both low, and each one high with the other low). The temperature and supply of a corner apply to the supply, line, ramp and start-up benches; the tempco and crossing benches sweep 0 to 100 C themselves, with R's coefficient, so their figures do not change between the cold and hot corners of one process. The study sets the same tolerance as ``signoff/tvc.toml``, and holds ramp_slope at the five corners that run the ramp at 27 C, since its bounds are for that temperature; the stretch row slope_at_corner prints the slope at every corner. Its last line is ``SIGNOFF PARTIAL``, because it runs the spec group alone.

.. list-table:: Worst of the eleven corners after extraction, from ``signoff run doc/studies/tvc_crossings.toml --only spec`` on 2026-12-23
   :header-rows: 1

   * - row
     - limit
     - worst
     - at
   * - supply_current
     - 1 uA
     - 0.557 uA
     - ff, 100 C, 3.0 V, passives low
   * - sensitivity
     - at least 1 mV/C
     - 1.910 mV/C
     - tt, R low
   * - linearity
     - 1.5 C
     - 0.593 C
     - sf
   * - line_regulation
     - 3 mV
     - 1.43 mV
     - fs, 100 C
   * - ramp_linearity
     - 1 %
     - 0.0082 %
     - tt, passives low
   * - startup
     - 500 us
     - 34.2 us
     - ss, 0 C, passives high
   * - startup_leakage
     - 1 uA
     - 0.557 uA
     - ff, 100 C, 3.0 V, passives low
   * - vsen_settling (own)
     - 1,000 us
     - 54.0 us
     - ss, 0 C, passives high
   * - crossing_linearity, decoded
     - 1.5 C
     - 0.32 C
     - sf
   * - ramp_slope (own)
     - 1.21 to 2.23 mV/us
     - 1.245 and 2.122 mV/us
     - tt, passives high and low
   * - slope_at_corner (own stretch)
     - none
     - 1.134 to 2.609 mV/us
     - ss, 0 C, passives high; ff, 100 C, passives low
   * - trim_one_point (own stretch)
     - none
     - 1.87 C
     - tt, R low
   * - trim_two_point (own stretch)
     - none
     - 0.99 C
     - sf
   * - trim_one_point_decoded (own stretch)
     - none
     - 1.17 C
     - tt, R low
   * - trim_two_point_decoded (own stretch)
     - none
     - 0.065 C
     - sf

The start-up rows and vsen_settling are from ``signoff sim doc/studies/tvc_crossings.toml startup`` of the same day with MS4 and the averaged supply current (Start-up); before MS4 the worst start-up was 248 us at sf and 0 C and the leakage, read at one step, 0.569 uA. Every crossing run meets its row, and ramp_slope is met at the passives' extremes with the margins given in Ramp slope and counter. Against the same runs on the schematic, made before IBIAS and the layout existed, the supply current and leakage rise by IBIAS into its load (0.450 to 0.557 uA), the start-up at sf and 0 C took 248 us against 236 us (before MS4), and the decoded crossing reads 0.32 C at sf against 0.31 C at tt with the passives low. Vsen itself spans 287 mV (sf, 100 C) to 628 mV (fs, 0 C), so at sf and 100 C it lies 13 mV below the window that the counter's bounds assume.

The sheet resistance of R moves the sensitivity by 1.3 % either way (1.910 and 1.966 mV/C), which a one-point trim cannot see. With R at its extremes a one-point trim is left with 1.87 C, and 1.17 C with the decoding, against 0.76 C and 0.008 C at tt; a two-point trim holds 0.99 C, and 0.065 C with the decoding, at every corner. A tag that must read within 1 C over the kit's passive spread therefore needs the two-point trim, or a one-point trim with a slope measured per wafer. The bench applies R's coefficient at the typical sheet resistance at every corner (R's temperature coefficient), so the extremes' figures carry that approximation as well.

Planted faults
--------------

.. list-table:: [[fault]] entries of ``signoff/tvc.toml``, from ``signoff run signoff/tvc.toml`` on 2026-12-23; each fault's benches run on the extracted netlist of the faulted copy
   :header-rows: 1

   * - patch
     - what it breaks
     - outcome
   * - ``tests/faults/no_startup.patch``
     - MS3 is left out of ``OWN``, which both the netlist and the layout writer read
     - caught by startup: 2000 us (the end of the run) at 0 C at every corner; at 100 C the core starts without MS3 in 150 to 442 us (with MS4; 153 to 453 us before it). The faulted copy passes drc and lvs (``signoff run signoff/tvc.toml --only drc,lvs`` in a copy with the patch applied, the same day)
   * - ``tests/faults/no_startup_release.patch``
     - MS4 is left out of ``OWN``, so that MS2 alone drains SU, as before MS4
     - caught by vsen_settling: 2000 us (the end of the run) at the five corners and 0, 27 and 100 C, with Vsen still 2.0 to 6.1 mV above its operating point at 1 ms and 1.0 to 3.4 mV at 2 ms. The faulted copy passes drc, lvs and pex (``signoff run signoff/tvc.toml --only drc,lvs,pex`` in a copy with the patch applied, the same day)
   * - ``tests/faults/ramp_min_l.patch``
     - the unit of ``mirror_tvc_out`` (M5, M7, M9 and their cascodes) at L = 0.5 um with W/L kept, in its parameter file, which both views read
     - against ramp_linearity (entry ramp_min_l), escapes: the ramp runs 19 times faster (30 mV/us at tt) and its INL stays at or below 0.69 % (fs) at the five corners after extraction, 0.45 % on the schematic, against the 1 % row, because the cascode holds M7's drain; on ``signoff/pending`` (Ramp faults against ramp_linearity). Against ramp_slope (entry ramp_min_l_slope), caught: 20.98 to 43.43 mV/us at the five corners against at most 2.23 mV/us. The faulted copy passes drc and lvs (the same run as above)
   * - ``tests/faults/opened_strap.patch``
     - the strap at N2 of every series resistor array is left out of the layout
     - caught by lvs: two res_xhigh_po groups in the layout against one in the schematic, and the strap's two ends left as nets of their own
   * - ``tests/faults/no_sensor_ring.patch``
     - M6's ring keeps its metal and loses its tap
     - caught by ``make check-layout``: ``tvc: FAIL 4 NMOS gates not inside a closed p+ tap ring``

Ramp faults against ramp_linearity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ramp's INL is set by how much the current into C changes as VRAMP rises from 0 to 300 mV. A current that falls linearly by a share d over that span bows the ramp by about d/12 of its span, as the bench measures it (levels of 10 to 300 mV fitted by a line), so ramp_linearity fails only once the current falls by about 12 %. The cascode M7C holds M7's drain, so the output resistance is r_o of M7 times g_m r_o of M7C. In the design that is 513 GOhm at tt (g_m r_o of M7C is 553), and the current falls by 0.003 % over the span. A short M7 lowers r_o but leaves the cascode's gain, and a short M7C lowers the gain to about 43, which still leaves the current's fall below 0.4 %. No shortening of the mirror that leaves the design's cascode in place comes near 12 %.

Three variants were tried besides ``ramp_min_l.patch``, each as a patch in ``tests/faults/`` that changes a copy and never the product, and each run with ``make layouts`` and ``signoff sim signoff/tvc.toml ramp`` on the extracted netlist at the five corners, and with ``--schematic``, on 2026-12-23. None is a [[fault]] entry, since none fails a row.

.. list-table:: Attempts at a fault that fails ramp_linearity, worst of the five corners
   :header-rows: 1

   * - patch
     - change
     - INL extracted
     - INL schematic
     - slope at tt, extracted
     - outcome
   * - none
     - the design
     - 0.0061 %, fs
     - 0.00076 %, sf
     - 1.60 mV/us
     - met
   * - ``ramp_m7_min_l.patch``
     - M7 alone at 2.5/0.5 um (W/L kept), M7C at 20/4 um
     - 0.151 %, fs
     - 0.0022 %, ff
     - 25.1 mV/us
     - escapes
   * - ``ramp_m7_cascode_min_l.patch``
     - M7 and M7C at 2.5/0.5 um
     - 0.609 %, fs
     - 0.447 %, fs
     - 30.2 mV/us
     - escapes
   * - ``ramp_min_l_w_kept.patch``
     - the whole mirror's unit at 20/0.5 um (W kept)
     - 0.558 %, ff
     - 0.025 %, ff
     - 97.5 mV/us
     - escapes

To give M7 a size of its own, the first two patches take M7 and M7C out of ``mirror_tvc_out``, which keeps M5, M9 and their cascodes, and place them as devices of the converter, each in its own ring. A gate bar of 0.5 um leaves its via no room between the drain and source columns, so these patches also let a ring carry the bar of a gate shorter than 0.84 um past its outer columns; no device of the design is that short. A scratch run of that rearrangement with M7 and M7C back at 20/4 um gave 0.0046 to 0.0048 % and 1.60 mV/us after extraction, so the rearrangement alone does not change the ramp. Every variant passed LVS and the project's layout check, and every short device stays in saturation at 300 mV (V_DS at least 0.68 V against V_DSAT of at most 73 mV).

The output resistance predicts the schematic INL of the first and third variants: 4.5 and 0.10 GOhm at tt give 0.002 % and 0.02 %, as measured (operating points of a scratch bench that holds VRAMP with a source, not kept). In the second variant the output resistance predicts only 0.03 %, and the bow comes from impact ionisation in the short M7C: with about 2 V across its 0.5 um channel the model adds 17 to 65 nA of substrate current, which falls by 40 to 60 % as VRAMP rises to 300 mV. The current swept with it predicts the schematic INL within 0.002 % at every corner; at ff, where the model gives no such current for this device, the INL is 0.03 %. After extraction the INL of the fast variants grows 17 to 72 times, with its largest residual at the first level. The extracted netlist couples RST and VRAMP into the bias nodes (RST to VCASC up to 1.8 fF, VRAMP to PG 9.5 fF), so the reset's release and the ramp itself move PG by a few millivolts within the 3 to 17 us that these ramps take to reach 300 mV; the design's ramp takes 180 us, by which time the release has settled.

All three variants escape, so the entry ramp_min_l stays on ``signoff/pending`` with these records. The fast ramp that every shortening gives is caught by ramp_slope instead.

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
     - M8, MS3, MS2, MS4
     - 106.45 to 155.71
     - 0 to 10.95
     - The reset switch M8 beside the MiM on VRAMP; the start-up's three NMOS in the free space under the output mirror, on the VSS track.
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
     - 344
   * - NG
     - 87.69
     - 157.9
     - 187.6
     - 227
   * - VR
     - 86.30
     - 261.7
     - 70.9
     - 1,031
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
     - 1,127
   * - VSS
     - 0.45
     - 298.7
     - 109.4
     - 2,331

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
   * - MS1, MS2, MS3, MS4
     - ``tvc_ms1``, ``tvc_ms2``, ``tvc_ms3``, ``tvc_ms4``
     - 1,088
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
     - 26,199
   * - the block, 287.15 x 108.15 um
     - ``tvc``
     - 31,055

The block meets the stretch row of 40,000 um² and misses the aim of 30,000 um² by 3.5 %. The cells fill 84 % of it. The core pair sets the width, and the right-hand column (``mirror_tvc_n`` over the PMOS row over the NMOS row, 73.28 um with its two gaps) sets the height under the pair, 1.3 um above the MiM. The first placement, with 3 um between cells, gave 31,486 um²; 2.5 um gaps give 31,055 um². Reaching 30,000 um² would need the lower part at most 69 um high under a 287 um pair, or a narrower pair of four rows with the cells below rearranged; neither was tried.

Layout check
~~~~~~~~~~~~

``python3 -m petrel.layoutcheck build/gds/tvc.gds`` (in ``make check-layout``) runs the library's own layout check on the top cell. The block is read as one: every gate, resistor body and MiM plate must lie inside a closed tap ring of its kind, every n-well holding PMOS must hold an n+ tap on a labelled net, and every ring must reach a label, where only the block's own labels count. Rows of units and their end dummies are sought inside each placed cell, because two rings of the block that stand at one height are no row. A placed cell is a cell that holds cells, or a cell drawn flat with a closed tap ring of its own. The top cell's own shapes and the kit device cells that it places directly are searched as one more placed cell, named ``tvc (top level)``, so a primitive flattened into the top cell, by one level or whole, is still held to its dummies. It is counted among the placed cells only when it holds devices. A placed cell that holds two or more transistor units, or two or more resistor bodies, and no row of them fails with its name. The converter's nine single-device cells (M6, M8, MB1 to MB3 and MS1 to MS4) hold one unit each and need no row. The check reads ``ring closed around 115 gates and 12 resistor bodies and 6 MiM top plates in 14 placed cells; 7 rows with dummies at both ends`` on the converter. ``tests/faults/no_sensor_ring.patch`` draws M6's ring without its tap, keeping its metal so that the floorplan stays the same, and the check fails with ``4 NMOS gates not inside a closed p+ tap ring`` (``tests/test_faults.py``).

``tests/cases/layoutcheck_flat/make_flat_cases.py`` writes the converter with ``mirror_tvc_n`` or ``mirror_tvc_out`` flattened into its top cell, by one level and whole, for ``tests/test_layoutcheck.py``. With ``mirror_tvc_n`` flattened as drawn the check reads exactly as on the converter. Without the left end dummy of ``mirror_tvc_n``, or without the two vias that tie the right end dummy of the upper row of ``mirror_tvc_out`` to VDD, it fails on ``tvc (top level)``. Because the top level is searched as one part, the devices of two cells flattened into it that stand at one height are read as one row split by their rings, so two single-device cells flattened side by side fail for want of dummies.

