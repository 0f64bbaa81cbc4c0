Two-stage Miller op-amp
=======================

The op-amp buffers Vsen in unity gain. A PMOS input pair drives an NMOS mirror load, an NMOS common-source stage follows, and a Miller capacitor in series with a nulling resistor compensates the two. The PMOS input lets the input reach down to a few millivolts, as the reference paper's comparator does (section V). The op-amp (``designs/opamp.toml``) is built from the signed-off primitives and laid out whole from them. ``make layouts`` writes its netlist ``build/spice/opamp.spice`` and its layout ``build/gds/opamp.gds`` from the same parameter set, and ``signoff run signoff/opamp.toml`` holds the layout to DRC and LVS, extracts it with wiring resistance, and holds the extracted netlist to every row at the five corners.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - description
   * - ``VDD``
     - supply, 3.0 to 3.6 V; the buffered converter gives it a port of its own (VDDA)
   * - ``VSS``
     - ground and substrate
   * - ``INP``
     - non-inverting input; VSEN in the buffer
   * - ``INN``
     - inverting input; tied to OUT in the buffer
   * - ``OUT``
     - output, load 2 pF
   * - ``IBIAS``
     - bias current from the converter's IBIAS, 73.5 nA at tt and 27 C, sunk into four 10/8 um diodes

.. list-table:: Devices
   :header-rows: 1

   * - device
     - part
     - role
   * - input pair
     - ``pair_opamp_p``: 4 units of 10/3 um x 2 fingers a side, common centroid
     - A on INN into the load's diode (DA), B on INP into X
   * - load
     - ``mirror_opamp_load``: NMOS 1:1, 2 units of 5/2 um a side
     - diode on DA, output on X
   * - bias mirror
     - ``mirror_opamp_bias``: NMOS 1:2, units of 10/8 um x 2 fingers
     - IBIAS into the input's four 10/8 um fingers, twice IBIAS out to PB
   * - PMOS mirror
     - ``mirror_opamp_p``: PMOS 1:5:15, units of 8/4 um
     - diode on PB, tail current (OUT1 on TAIL) and the second stage's load (OUT2 on OUT)
   * - M6
     - two nfet_g5v0d10v5 of 10/1 um, drawn as one device of two fingers in its own p+ tap ring (``opamp_m6``)
     - second stage, gate on X, drain on OUT
   * - R_z
     - ``res_opamp_null``: four res_xhigh_po units of 0.69 x 5.99 um in series, 75.6 kOhm by hand
     - nulling resistor from X to Z
   * - C_c
     - ``mim_opamp_miller``: four cap_mim_m3_1 units of 10.09 um, two by two, 0.845 pF by hand
     - Miller capacitor, top plate on Z, bottom plate on OUT, shield on VSS

The bottom plate of the Miller capacitor is on OUT, so its 3 % of parasitic capacitance adds to the 2 pF load rather than to the high-impedance node X.

Bias and start-up
-----------------

The op-amp takes its bias current from the converter's IBIAS output through its own input IBIAS (second review, case 2). It has no reference of its own, and every bench drives IBIAS from the converter, never from an ideal source. IBIAS flows into the input of ``mirror_opamp_bias``, four nfet_g5v0d10v5 of 10/8 um in parallel, the units of the converter's core mirror. Every bench of the converter loads IBIAS with such a diode, so the converter's rows hold with the load that the op-amp is: IBIAS is 67 nA at 0 C, 73.5 nA at 27 C and 91 nA at 100 C (the converter's design note, Bias output). The mirror's output sinks twice IBIAS from the diode of ``mirror_opamp_p``, whose outputs give five and fifteen times that to the tail and to the second stage. The bias current counts within the supply current row.

The PMOS mirror's input is one unit, so its mismatch sets the spread of both outputs. With 4/2 um units the first run of the primitives gave -27.7 to 20.0 % (OUT1) and -25.4 to 19.4 % (OUT2), 3 sigma about the mean of 30 samples. The units were made 8/4 um, which keeps their current density and quarters their threshold variance, and the same rows then read -13.0 to 13.6 % and -11.0 to 12.3 % (``signoff run signoff/primitives.toml`` on 2026-12-23). With the 1:5:15 mirror of the present sizing they read -11.3 to 11.8 % and -11.2 to 10.5 %, over other samples, because the mirror holds one unit fewer.

An own row, ``startup``, runs the converter and the op-amp together from a 0 V supply ramp of 10 us, with no nodeset or initial condition, and holds the buffer's output within 10 % of its value at the started operating point within 500 us, at 0 and 100 C. The converter in this bench is its extracted netlist with wiring resistance, which ``make`` writes from ``signoff extract signoff/tvc.toml tvc`` into ``build/extracted/tvc_extracted.spice`` under the subcircuit name ``tvc_extracted``. The other benches take IBIAS from the converter's schematic, because the extracted converter made the 3 ms THD transient six times slower (46 s against 8 s at tt in a scratch run of 2026-12-23, on the schematic of the first sizing). The band is the one of the converter's start-up row. It judges whether the buffer starts and follows; Vsen's own settling to within 1 mV is the converter's row vsen_settling (the converter's design note, Start-up).

Sizing
------

``python3 -m petrel.opamp_sizing`` sizes the compensation and writes ``designs/opamp.toml``, ``designs/mim_opamp_miller.toml`` and ``designs/res_opamp_null.toml``, each marked as generated. It solves the converter and the op-amp in unity gain at 0.5 V at each of the five corners and reads IBIAS, the supply current, and the g_m, I_D, g_ds and gate capacitance of the input pair's B side, the load, M6 and M6's PMOS load from that operating point. The devices' sizes are chosen in the script and the compensation follows from two equations, solved with sympy at tt:

C_c = g_m1 / (2 pi f_u)

R_z = (1 / g_m6) (1 + C_L / C_c)

f_u is 1.55 MHz and C_L is the 2 pF load. The op-amp's currents follow IBIAS, which spans 58 to 107 nA from R and the MiM high at 0 C to both low at 100 C, so f_u is set for the low end of that span and the second stage's share of the current, 15 units of the PMOS mirror, for its high end (Crossings). R_z puts the zero 1 / (C_c (R_z - 1/g_m6)) on the output pole g_m6 / C_L. The MiM unit's side and the resistor unit's length come from the kit's formulas of the hand calculation (``petrel/handcalc.py``), rounded to 10 nm. The script then states the phase margin by hand at each corner, from the output pole, the pole of R_z with M6's gate, the nulling zero, and the load mirror's pole with its zero at twice its frequency, and fails when the supply current passes 5 uA or the margin falls below 60 degrees.

.. list-table:: Operating point of the sizing, ``python3 -m petrel.opamp_sizing`` on 2026-12-23
   :header-rows: 1

   * - corner
     - IBIAS (nA)
     - supply (uA)
     - gain (dB)
     - f_u (MHz)
     - margin by hand (deg)
   * - tt
     - 73.48
     - 3.368
     - 88.2
     - 1.550
     - 84.0
   * - ss
     - 73.33
     - 3.351
     - 88.6
     - 1.538
     - 83.8
   * - ff
     - 73.66
     - 3.386
     - 87.8
     - 1.562
     - 84.1
   * - sf
     - 73.44
     - 3.354
     - 88.2
     - 1.534
     - 83.9
   * - fs
     - 73.54
     - 3.384
     - 88.1
     - 1.566
     - 84.0

At tt the pair carries 0.380 uA a side at a g_m/I_D of 21.6 /V and M6 2.38 uA at 18.7 /V, against 38.7 /V for 1/V_T, so both are in weak inversion. C_c comes out at 0.845 pF and R_z at 75.5 kOhm. The margin by hand is about 9 degrees above the simulated one on the schematic (Results). The hand sum leaves out the drain capacitance on X and DA, among others, and the difference was not traced further.

Layout
------

The op-amp's top cell places the six primitives and the ring cell of M6 whole and adds only wiring (``petrel/opamp.py``, ``OpAmp.instances`` and ``place``). Every cell carries its own guard ring: the NMOS cells, M6 and the passives a p+ tap ring on VSS, and the PMOS input pair and PMOS mirror an n-well ring tied to VDD. The NMOS bias mirror spans the bottom. Above it lies a channel of 17 um that holds one metal 3 track per net, and above the channel the input pair, the load, M6, the nulling resistor and the Miller capacitor stand in one row, in that order, 2.5 um apart. The compensation loop from X through R_z and C_c to OUT therefore stays beside the second stage. The PMOS mirror spans the top. Each pin reaches its track through a metal 4 column. The Miller capacitor's top plate leaves upwards to a track of its own (Z) between the row and the PMOS mirror, because the capacitor's bottom-plate bus lies under the array and both buses are in metal 4. The six ports and the inner nets X, DA, TAIL, PB and Z are labelled on their tracks in metal 3.

.. list-table:: Floorplan, ``python3 -m petrel.plan designs/opamp.toml`` on the layout of ``make layouts``, 2026-12-23
   :header-rows: 1

   * - instance
     - cell
     - x (um)
     - y (um)
     - area (um²)
   * - ``xpair``
     - ``pair_opamp_p``
     - 0.00 to 53.10
     - 35.95 to 96.34
     - 3,207
   * - ``xbias_n``
     - ``mirror_opamp_bias``
     - 0.00 to 143.13
     - 0.00 to 18.95
     - 2,712
   * - ``xbias_p``
     - ``mirror_opamp_p``
     - 0.00 to 122.94
     - 100.34 to 118.72
     - 2,260
   * - ``xcapacitor``
     - ``mim_opamp_miller``
     - 103.96 to 135.03
     - 35.95 to 68.10
     - 999
   * - ``xload``
     - ``mirror_opamp_load``
     - 55.60 to 78.05
     - 35.95 to 49.90
     - 313
   * - ``xresistor``
     - ``res_opamp_null``
     - 90.03 to 101.46
     - 35.95 to 52.01
     - 184
   * - ``xm6``
     - ``opamp_m6``
     - 80.55 to 87.53
     - 35.95 to 54.90
     - 132

The block measures 143.13 x 118.72 um, 16,992 um², of which the placed cells take 9,807 um² (58 %). The channel and the row's right-hand side above the load are the room that the wide bias mirrors leave. The DRC, LVS (105 devices and 6 ports matched) and extraction of ``signoff run signoff/opamp.toml`` pass on it, and the extraction with wiring resistance carries 1,138 fF of wiring capacitance and 6,781 resistors. ``make check-layout`` holds every placed cell to its closed ring and its rows to their dummies on the op-amp's top cell too. ``tests/test_opamp.py`` holds each placed cell to the nets of its instance in the netlist, M6's ring to the netlist's six fingers, and the order of M6, R_z and C_c in the row.

Benches
-------

Every bench places the converter for IBIAS, supplies the converter and the op-amp from separate sources at the corner's supply, and loads OUT with 2 pF. The converter is its schematic (``build/spice/tvc.spice`` through ``[spice] include``) in every bench but the start-up bench, which places the extracted converter (Bias and start-up). The input sits at 0.5 V, the middle of the Vsen window, unless said otherwise.

.. list-table::
   :header-rows: 1

   * - bench
     - figures
     - method
   * - supply
     - ``idd_ua``
     - operating point in unity gain; the op-amp's supply current plus IBIAS, read through a 0 V source between the converter and the op-amp
   * - ac
     - ``gain_db``, ``ugb_mhz``, ``phase_margin_open_deg``
     - open-loop gain with the loop closed at DC through 1 TH from OUT to INN and INN driven through 1 F; gain at 1 Hz, first fall through 0 dB, 180 degrees plus the phase there
   * - loop
     - ``phase_margin_deg``, ``ugf_mhz``, ``loop_gain_db``
     - loop gain of the unity-gain buffer by Middlebrook's double injection: a voltage source between OUT and INN and a current source into INN, run once each (``python3 -m petrel.measures loop``); the margin is the least over every crossing of unity, the frequency that of the first
   * - thd
     - ``thd_db``, ``thd_fourier_db``
     - 1 Vpp at 1 kHz about 0.75 V, so that the swing of 0.25 to 1.25 V holds the Vsen window with room on both sides; 3 ms transient at 1 us steps; harmonics 2 to 9 against the fundamental over the last two periods by FFT (``python3 -m petrel.measures thd``), and ngspice's fourier over the last period
   * - range
     - ``input_low_mv``
     - input ramped down from 0.6 to 0 V over 6 ms; the lowest input down to which the follower error stays within 1 mV of its value at 0.5 V (``python3 -m petrel.measures range``)
   * - noise
     - ``output_uvrms``, ``density_100k_nv``
     - ``.noise`` at the output from 1 Hz to 10 MHz; the integrated noise, and the density at 100 kHz
   * - startup
     - ``settle_us``
     - extracted converter and buffer together from a 10 us supply ramp, VSEN into INP, 1 ms, against the operating point solved with the converter's nodeset (``python3 -m petrel.measures buffer_startup``)
   * - offset
     - ``offset_low_mv``, ``offset_high_mv``, ``offset_low_c``, ``offset_high_c``
     - two operating points in unity gain, the input at 0.35 and at 0.58 V; V(OUT) - V(INP) in mV and in C at 1.94 mV/C (Offset)

The range bench ramps the input instead of sweeping it. At sf a DC sweep run upwards from 0 V ended in overflow errors of the resistor model during gmin stepping, and a sweep run downwards with 1 Tohm from every node to ground fell into the converter's zero-current state at 0.57 V. The ramp's own tracking error, 100 V/s over 2 pi f_u, is about 15 uV where the loop gain is high. Near 0 V the loop gain collapses and the ramp's error grows: at tt the ramp read 4.03 mV on the schematic of the first sizing (Crossings), where the downward DC sweep with 1 Tohm, run once and not kept, read 2.48 mV. The ramp's figure is the larger of the two.

The extracted op-amp carries thousands of resistors of wiring (6,781), so the three transient decks (thd, range, startup) factor the matrix with KLU (``.option klu``), as the converter's transients do. At tt the THD run took 27 s with KLU against 65 s without, the range run 25 s against 66 s, and both gave the same figures to the printed digits (``signoff sim signoff/opamp.toml thd`` and ``range`` at tt, 2026-12-23, on the first sizing of Crossings). The start-up and range benches solve their operating points with up to 300 Newton iterations (``itl1=300``). With the default 100 the start-up's final solution at ss and 0 C, on the first sizing, and the range bench's starting point at tt, on a trial sizing (Crossings), fell to gmin stepping, which overflowed in the model of a nulling-resistor unit and voided the run. In a copy of the start-up run with 300 iterations the operating point came out 5 nV from the one that true gmin stepping had reached.

The noise bench's goal ``noise.output_uvrms`` is also the own stretch row ``output_noise``. signoff gives a run's figures only by row (``spec.ROW``), on the schematic as after extraction, so the goal finds no figure by its bench name. It stays on ``signoff/pending`` as a 'tool:' row, and the row ``output_noise`` prints the figure at every corner.

Results
-------

``signoff run signoff/opamp.toml`` in the clean-clone run of ``.ci/run`` at 7cc3df7 on 2026-12-23 passed drc, lvs, pex, lef and rebuilt on the op-amp's layout, held the extracted netlist to every row at the five corners, 3.3 V and 27 C, and to the own rows at the passives' extremes (Crossings), and caught its three faults. It ended in SIGNOFF OPEN with only the noise goal open (Benches). The locked rows are stretch rows, which gate nothing, so each is also held as a binding own row of the same figure and limit (``dc_gain_gate`` and the others). The gates of the gain, THD and input range hold at all seven corners, and those of the bandwidth, supply current and margin at the five, beside the crossing rows that hold them at the passives' extremes.

The schematic figures are from ``signoff sim signoff/opamp.toml BENCH --schematic`` for each bench on the same day and design, with the same benches.

.. list-table:: Worst of the five corners
   :header-rows: 1

   * - row
     - limit
     - schematic
     - after extraction
     - corner after extraction
     - shift
   * - dc_gain
     - at least 70 dB
     - 87.87 dB
     - 87.87 dB
     - ff
     - 0.00 dB
   * - unity_gain_bandwidth
     - at least 1.0 MHz
     - 1.471 MHz
     - 1.366 MHz
     - sf
     - -7.2 %
   * - supply_current
     - at most 5.0 uA
     - 3.385 uA
     - 3.385 uA
     - ff
     - +0.01 %
   * - phase_margin
     - at least 60 deg
     - 75.08 deg
     - 70.45 deg
     - ss
     - -4.6 deg
   * - thd
     - at most -60 dB
     - -98.08 dB
     - -97.76 dB
     - fs
     - +0.32 dB
   * - input_range_low
     - at most 80 mV
     - 7.19 mV
     - 7.49 mV
     - fs
     - +0.30 mV
   * - startup (own)
     - at most 500 us
     - 42.68 us
     - 42.77 us
     - sf at 0 C
     - +0.09 us
   * - output_noise (goal)
     - none
     - 126.1 uVrms
     - 125.8 uVrms
     - ss
     - -0.2 %

The bandwidth loses 7 % and the margin 4.6 degrees to the extraction, at every corner alike. The extracted X, which carries M6's gate, the load's output and R_z, gains the capacitance of its column and track, and DA and OUT theirs, while the currents stay those of the schematic. Which node takes the most was not read from the netlist. The start-up figure of the schematic already places the extracted converter.

Crossings
---------

The op-amp's current follows IBIAS, which is PTAT and moves with R's sheet resistance (third review, finding 4). ``signoff/opamp.toml`` therefore adds two corners with typical transistors, R and the MiM high at 0 C, where IBIAS is lowest, and R and the MiM low at 100 C, where it is highest, and holds the rows that IBIAS sets there as own rows: ``unity_gain_bandwidth_crossing`` at the first, ``supply_current_crossing`` at the second, and ``phase_margin_crossing`` at both. Every other bench runs at both corners too, and the locked stretch rows print their figures there. The study ``doc/studies/opamp_crossings.toml`` runs the supply, ac and loop benches at all the crossings outside CI, on the extracted op-amp with the extracted converter (``build/extracted/tvc/tvc.spice``) in place of its schematic. Its figures are kept in ``doc/studies/opamp_crossings/values.csv``, with the run's command, date and commit in ``run.toml`` beside it.

.. list-table:: Extracted op-amp and converter, typical transistors, ``signoff run doc/studies/opamp_crossings.toml --only spec -j 3`` on 2026-12-23 on the present sizing
   :header-rows: 1

   * - corner
     - IBIAS (nA)
     - supply (uA)
     - gain (dB)
     - bandwidth (MHz)
     - margin (deg)
   * - 27 C
     - 73.46
     - 3.367
     - 88.18
     - 1.379
     - 70.57
   * - 0 C
     - 67.07
     - 3.080
     - 88.80
     - 1.353
     - 71.14
   * - 100 C
     - 91.13
     - 4.169
     - 86.30
     - 1.432
     - 69.55
   * - R and MiM high, 0 C
     - 58.19
     - 2.678
     - 88.67
     - 1.076
     - 75.52
   * - R and MiM high, 100 C
     - 79.13
     - 3.628
     - 86.19
     - 1.142
     - 74.20
   * - R and MiM low, 0 C
     - 79.11
     - 3.623
     - 88.96
     - 1.740
     - 66.16
   * - R and MiM low, 100 C
     - 107.40
     - 4.901
     - 86.40
     - 1.835
     - 64.29

IBIAS spans 58 to 107 nA over the crossings, a factor of 1.85. The bandwidth is g_m1 / C_c with the pair in weak inversion, so it falls with IBIAS and with the MiM's capacitance, while the supply current, about 43 times IBIAS, rises with IBIAS. A sizing that meets both rows therefore needs about 1.29 MHz after extraction at tt and at most about 3.44 uA there. The present sizing gives 1.379 MHz and 3.367 uA, so the bandwidth keeps 7.6 % at R and the MiM high at 0 C and the supply 2 % at R and the MiM low at 100 C. The margin is least at the latter, 64.3 degrees, where f_u rises as 1 / (R C_c) while the output pole rises only with IBIAS. In the sign-off run of Results, with the converter's schematic, the own rows read 1.076 MHz (``unity_gain_bandwidth_crossing``), 4.903 uA (``supply_current_crossing``) and 64.30 and 75.53 degrees (``phase_margin_crossing``) after extraction, against 1.149 MHz, 4.903 uA and 69.22 and 79.84 degrees on the schematic (``signoff sim --schematic`` of the same day), so the extraction costs the crossings 6 % of bandwidth and about 5 degrees of margin, as at the five corners.

The first sizing (f_u of 1.3 MHz, the PMOS mirror at 1:5:16, M6 six fingers of 10/1 um) met every row at the five corners but missed both crossings: 0.885 MHz with R and the MiM high at 0 C and 0.941 MHz at 100 C, and 5.132 uA with both low at 100 C, in the same study on 2026-12-23. Two sizings were then run through the study and the five corners after extraction, each with ``python3 -m petrel.opamp_sizing``, ``make layouts`` and both sign-off runs, on the same day:

.. list-table:: Sizings after extraction; worst of the crossings and of the five corners
   :header-rows: 1

   * - sizing
     - bandwidth, R and MiM high at 0 C
     - supply, R and MiM low at 100 C
     - margin, crossings
     - margin, five corners
     - verdict
   * - 1.3 MHz, 1:5:16, M6 six fingers
     - 0.885 MHz
     - 5.132 uA
     - 66.2 deg
     - 71.4 deg
     - both crossings missed
   * - 1.55 MHz, 1:5:15, M6 six fingers
     - 1.050 MHz
     - 4.901 uA
     - 61.0 deg
     - 66.9 deg
     - margin 1 degree from its row; the range run at tt was voided by ngspice (Benches)
   * - 1.55 MHz, 1:5:15, M6 two fingers (present)
     - 1.076 MHz
     - 4.903 uA
     - 64.3 deg
     - 70.4 deg
     - every row met

Between the second and the third, M6 was tried at 10/0.5 um, 10/0.75 um and four fingers of 10/1 um in scratch runs of the ac and loop benches at the two crossings. At 10/0.5 um the gain fell to 69.8 dB with R and the MiM low at 100 C. M6 stays in weak inversion at every width, so its g_m follows its current and the margin is set by its gate capacitance on X, which the two fingers cut to 37.7 fF. A mirror of 1:4:16 would need MiM units of 9.07 um, below the 10 um unit, so the tail current was kept.

ngspice applies no temperature coefficient to res_xhigh_po, so R is flat in these benches (the converter's design note). With R's declared coefficient of about -0.25 %/C, IBIAS would lie lower at 0 C and higher at 100 C than in the table, which would eat into both margins. This was not simulated.

Offset
------

The offset bench holds the buffer in unity gain and solves two operating points in one run, with the input at 0.35 V and, after the input source is altered, at 0.58 V, the ends of the Vsen window. The stretch rows ``offset_low`` and ``offset_high`` give the systematic offset at every corner. ``offset_low_sigma`` and ``offset_high_sigma``, with ``offset_low_sigma_c`` and ``offset_high_sigma_c`` in C, give its sigma over 40 fixed-seed mismatch samples at tt. The own goals ``offset_sigma_mv`` and ``offset_sigma_c`` record the larger sigma of the two levels.

The kit varies only the threshold under mismatch, by sw_mm_vth0 / sqrt(W L) for each device instance, 12 mV um for pfet_g5v0d10v5 and 8.2 mV um for nfet_g5v0d10v5 (``models_global.spice`` of the kit). Every finger is an instance of its own, so a side of the pair (eight fingers of 10/3 um, 240 um²) spreads by 0.775 mV and a side of the load (two units of 5/2 um, 20 um²) by 1.834 mV. The load's spread is referred to the input by g_m,load / g_m,pair, 7.058 over 8.229 uS at the sizing's operating point:

sigma² = 2 sigma_VT,pair² + (g_m,load / g_m,pair)² 2 sigma_VT,load²

This gives 2.479 mV, or 1.278 C, of which the load carries 80 % of the variance.

.. list-table:: Input offset, ``signoff run signoff/opamp.toml`` of Results (after extraction) and ``signoff sim signoff/opamp.toml offset --schematic`` of the same day
   :header-rows: 1

   * - input
     - systematic, tt
     - systematic, five corners
     - sigma after extraction
     - sigma on the schematic
   * - 0.35 V
     - +0.135 mV
     - +0.056 to +0.216 mV
     - 2.275 mV (1.173 C)
     - 2.527 mV (1.303 C)
   * - 0.58 V
     - +0.123 mV
     - +0.047 to +0.200 mV
     - 2.286 mV (1.178 C)
     - 2.540 mV (1.309 C)

The offset follows the threshold mismatch and hardly the input level. The extracted netlist and the schematic draw different samples, because the draw follows the order of the devices in the netlist, so their sigmas differ by more than the extraction changes the circuit. Both lie within two standard errors of a 40-sample sigma (about 22 %) of the hand figure. ``make check-opamp`` holds both sigmas to the hand figure within 30 %, which passes that standard error and fails a factor of 2. After extraction they lie 8.2 and 7.8 % below it. A sigma of 2.29 mV is 1.18 C at the converter's slope, a constant shift of each part that the one-point trim removes with the converter's own offset.

Second calculations
-------------------

``make check-opamp`` holds each figure that the project's own code computes to a second calculation, on the values of the last ``signoff run signoff/opamp.toml``: the loop's phase margin against the open-loop run's within 5 degrees, the FFT's THD against ngspice's fourier within 2 dB, the unity-gain bandwidth of the open-loop run against the loop's crossover within 10 %, the noise density at 100 kHz at tt against the input pair's hand figure within 20 %, and the offset's sigma against its hand figure within 30 % (Offset). The hand figure counts the shot noise 2qI_D of the two pair devices and the two load devices, referred to the input by the pair's g_m, from the sizing's operating point:

e_n = sqrt(8 q I_D) / g_m1 = 84.8 nV/rtHz

.. list-table:: ``make check-opamp`` on the run of Results, after extraction
   :header-rows: 1

   * - figure
     - second calculation
     - departure
   * - phase_margin, 70.5 to 70.7 deg at the five corners
     - phase_margin_open, 72.7 to 73.0 deg
     - -2.29 to -2.31 deg
   * - phase_margin at the crossings, 75.5 and 64.3 deg
     - phase_margin_open, 77.7 and 66.7 deg
     - -2.16 and -2.40 deg
   * - thd, -97.8 to -98.9 dB at the five corners, -96.9 and -98.5 dB at the crossings
     - thd_fourier, the same
     - 0.000 dB
   * - unity_gain_bandwidth, 1.366 to 1.395 MHz at the five corners, 1.076 and 1.836 MHz at the crossings
     - loop_crossover, 1.338 to 1.367 MHz, 1.058 and 1.790 MHz
     - +1.67 to +2.60 %
   * - noise_density at tt, 76.33 nV/rtHz
     - 84.82 nV/rtHz by hand
     - -10.0 %
   * - offset_low_sigma and offset_high_sigma, 2.275 and 2.286 mV
     - 2.479 mV by hand
     - -8.2 and -7.8 %

The open-loop run reads the margin about 2 degrees higher than the probe, on the schematic (2.0 degrees at tt) as after extraction. Its inverting input is driven through 1 F rather than from OUT, so the two runs load the loop differently, but the difference was not traced to one element. The two THD figures agree to the printed digits. Both read harmonics 2 to 9 of the same trace, the FFT over the last two periods and fourier over the last one, each with its own interpolation. A scratch run at tt on an earlier sizing with an ideal C_c and R_z, not kept, read -94.696 dB by FFT against -94.697 dB by fourier. The simulated noise density lies 10 % below the hand figure, as it did on the schematic of the first sizing. The difference was not split between the model's thermal noise in weak inversion and the flicker noise left at 100 kHz. ``tests/test_opampcheck.py`` holds each comparison to cases just inside and just past its tolerance on either side, a doubled noise density, a doubled and a halved offset sigma, and missing and garbled tables.

The loop measure was compared with synthetic probe readings built from a known loop gain (``tests/cases/measures/make_opamp_cases.py``). It recovers their margins within 0.01 degrees and picks the least of three crossings whether the worst comes first or last.

Planted faults
--------------

.. list-table:: Fault entries of ``signoff/opamp.toml``, caught in ``signoff run signoff/opamp.toml`` of Results
   :header-rows: 1

   * - entry and patch
     - what it plants
     - caught by
   * - ``no_miller_cap``, ``tests/faults/no_miller_cap.patch``
     - the Miller capacitor left out of the list of cells that both the netlist and the layout place, so the faulted copy still passes LVS
     - phase_margin_gate: -31.1 to -31.5 degrees at the five corners, so the buffer oscillates
   * - ``opened_null_strap``, ``tests/faults/opened_strap.patch``
     - the metal 1 strap between the second and third unit of every series resistor array left out of the layout, the netlist kept; in the op-amp it opens R_z
     - lvs: two res_xhigh_po in the layout against one in the schematic, and two unmatched nets at the open strap
   * - ``no_pair_ring``, ``tests/faults/no_pair_ring.patch``
     - the input pair's n+ tap ring left out, its n-well and the ring's local interconnect and metal 1 loops kept
     - ``make check-layout`` on the op-amp's top cell: the pair's end dummies stand in no closed tap ring and its 48 PMOS gates in no closed n+ tap ring

``tests/test_faults.py`` applies the last patch to a copy, builds the op-amp and holds the layout check's failure on its top cell, and applies the first and holds that neither the netlist nor the GDS of the copy holds the capacitor.

Not yet covered
---------------

- The crossings run with typical transistors only. The process corners at 0 and 100 C with the passives at their extremes, and the supply at 3.0 and 3.6 V, were not run for the op-amp.
- R's declared temperature coefficient is not applied in any of the op-amp's benches. No bench sweeps temperature within one run, so the nulling resistor's units were not rewritten by ``petrel/drift.py``, and IBIAS follows a flat R.
- The range bench reads the lowest input only. The highest input at which the buffer follows, set by the PMOS pair's headroom under VDD, has no row.
