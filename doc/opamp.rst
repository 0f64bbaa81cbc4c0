Two-stage Miller op-amp
=======================

The op-amp buffers Vsen in unity gain. A PMOS input pair drives an NMOS mirror load, an NMOS common-source stage follows, and a Miller capacitor in series with a nulling resistor compensates the two. The PMOS input lets the input reach down to a few millivolts, as the reference paper's comparator does (section V). The op-amp (``designs/opamp.toml``) is built from the signed-off primitives and has no layout yet: ``make layouts`` writes its netlist ``build/spice/opamp.spice``, and ``signoff run signoff/opamp.toml`` holds the schematic to every row at the five corners. Its layout follows.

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
     - ``mirror_opamp_p``: PMOS 1:5:16, units of 8/4 um
     - diode on PB, tail current (OUT1 on TAIL) and the second stage's load (OUT2 on OUT)
   * - M6
     - six nfet_g5v0d10v5 of 10/1 um
     - second stage, gate on X, drain on OUT
   * - R_z
     - ``res_opamp_null``: four res_xhigh_po units of 0.69 x 4.97 um in series, 62.7 kOhm by hand
     - nulling resistor from X to Z
   * - C_c
     - ``mim_opamp_miller``: four cap_mim_m3_1 units of 11.03 um, two by two, 1.007 pF by hand
     - Miller capacitor, top plate on Z, bottom plate on OUT, shield on VSS

The bottom plate of the Miller capacitor is on OUT, so its 3 % of parasitic capacitance adds to the 2 pF load rather than to the high-impedance node X.

Bias and start-up
-----------------

The op-amp takes its bias current from the converter's IBIAS output through its own input IBIAS (second review, case 2). It has no reference of its own, and every bench drives IBIAS from the converter, never from an ideal source. IBIAS flows into the input of ``mirror_opamp_bias``, four nfet_g5v0d10v5 of 10/8 um in parallel, the units of the converter's core mirror. Every bench of the converter loads IBIAS with such a diode, so the converter's rows hold with the load that the op-amp is: IBIAS is 67 nA at 0 C, 73.5 nA at 27 C and 91 nA at 100 C (the converter's design note, Bias output). The mirror's output sinks twice IBIAS from the diode of ``mirror_opamp_p``, whose outputs give five and sixteen times that to the tail and to the second stage. The bias current counts within the supply current row.

The PMOS mirror's input is one unit, so its mismatch sets the spread of both outputs. With 4/2 um units the first run of the primitives gave -27.7 to 20.0 % (OUT1) and -25.4 to 19.4 % (OUT2), 3 sigma about the mean of 30 samples. The units were made 8/4 um, which keeps their current density and quarters their threshold variance, and the same rows then read -13.0 to 13.6 % and -11.0 to 12.3 % (``signoff run signoff/primitives.toml`` on 2026-12-23).

An own row, ``startup``, runs the converter and the op-amp together from a 0 V supply ramp of 10 us, with no nodeset or initial condition, and holds the buffer's output within 10 % of its value at the started operating point within 500 us, at 0 and 100 C. The band is the one of the converter's start-up row. It judges whether the buffer starts and follows; Vsen's own settling to within 1 mV is the converter's row vsen_settling (the converter's design note, Start-up).

Sizing
------

``python3 -m petrel.opamp_sizing`` sizes the compensation and writes ``designs/opamp.toml``, ``designs/mim_opamp_miller.toml`` and ``designs/res_opamp_null.toml``, each marked as generated. It solves the converter and the op-amp in unity gain at 0.5 V at each of the five corners and reads IBIAS, the supply current, and the g_m, I_D, g_ds and gate capacitance of the input pair's B side, the load, M6 and M6's PMOS load from that operating point. The devices' sizes are chosen in the script and the compensation follows from two equations, solved with sympy at tt:

C_c = g_m1 / (2 pi f_u)

R_z = (1 / g_m6) (1 + C_L / C_c)

f_u is 1.3 MHz, above the 1 MHz row for the corners and the passives' extremes, and C_L is the 2 pF load. R_z puts the zero 1 / (C_c (R_z - 1/g_m6)) on the output pole g_m6 / C_L. The MiM unit's side and the resistor unit's length come from the kit's formulas of the hand calculation (``petrel/handcalc.py``), rounded to 10 nm. The script then states the phase margin by hand at each corner, from the output pole, the pole of R_z with M6's gate, the nulling zero, and the load mirror's pole with its zero at twice its frequency, and fails when the supply current passes 5 uA or the margin falls below 60 degrees.

.. list-table:: Operating point of the sizing, ``python3 -m petrel.opamp_sizing`` on 2026-12-23
   :header-rows: 1

   * - corner
     - IBIAS (nA)
     - supply (uA)
     - gain (dB)
     - f_u (MHz)
     - margin by hand (deg)
   * - tt
     - 73.49
     - 3.527
     - 87.9
     - 1.300
     - 81.2
   * - ss
     - 73.33
     - 3.510
     - 88.3
     - 1.290
     - 81.1
   * - ff
     - 73.66
     - 3.546
     - 87.5
     - 1.310
     - 81.3
   * - sf
     - 73.44
     - 3.512
     - 87.8
     - 1.287
     - 81.5
   * - fs
     - 73.54
     - 3.543
     - 87.9
     - 1.313
     - 81.3

At tt the pair carries 0.380 uA a side at a g_m/I_D of 21.6 /V and M6 2.54 uA at 18.7 /V, against 38.7 /V for 1/V_T, so both are in weak inversion. C_c comes out at 1.007 pF and R_z at 62.8 kOhm. The margin by hand is about 6 degrees above the simulated one (Results). The hand sum leaves out the drain capacitance on X and DA, among others, and the difference was not traced further.

Benches
-------

Every bench places the converter (``build/spice/tvc.spice`` through ``[spice] include``) for IBIAS, supplies the converter and the op-amp from separate sources at the corner's supply, and loads OUT with 2 pF. The input sits at 0.5 V, the middle of the Vsen window, unless said otherwise.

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
     - converter and buffer together from a 10 us supply ramp, VSEN into INP, 1 ms, against the operating point solved with the converter's nodeset (``python3 -m petrel.measures buffer_startup``)

The range bench ramps the input instead of sweeping it. At sf a DC sweep run upwards from 0 V ended in overflow errors of the resistor model during gmin stepping, and a sweep run downwards with 1 Tohm from every node to ground fell into the converter's zero-current state at 0.57 V. The ramp's own tracking error, 100 V/s over 2 pi f_u, is about 15 uV where the loop gain is high. Near 0 V the loop gain collapses and the ramp's error grows: at tt the ramp reads 4.03 mV, where the downward DC sweep with 1 Tohm, run once and not kept, read 2.48 mV. The ramp's figure is the larger of the two.

The noise bench's goal ``noise.output_uvrms`` is also the own stretch row ``output_noise``. With no layout signoff names the run's figures ``spec.ROW.schematic`` and the goal finds no figure by its bench name, so the goal stays on ``signoff/pending``.

Results
-------

``signoff run signoff/opamp.toml`` in the clean-clone run of ``.ci/run`` at f7d69fa on 2026-12-23 held the schematic to every row at the five corners, 3.3 V and 27 C, and ended in SIGNOFF OPEN with only the rows below on ``signoff/pending``. The locked rows are stretch rows, which gate nothing, so each is also held as a binding own row of the same figure and limit (``dc_gain_gate`` and the others). With no layout the binding rows fail as "no layout yet" and stand on ``signoff/pending``, while each row's schematic item gates the run.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst on the schematic
     - corner
   * - dc_gain
     - at least 70 dB
     - 87.51 dB
     - ff
   * - unity_gain_bandwidth
     - at least 1.0 MHz
     - 1.217 MHz
     - sf
   * - supply_current
     - at most 5.0 uA
     - 3.545 uA
     - ff
   * - phase_margin
     - at least 60 deg
     - 75.01 deg
     - sf
   * - thd
     - at most -60 dB
     - -99.08 dB
     - ss
   * - input_range_low
     - at most 80 mV
     - 4.20 mV
     - fs
   * - startup (own)
     - at most 500 us
     - 37.3 us
     - sf at 0 C
   * - output_noise (goal)
     - none
     - 119.9 uVrms
     - ss

The start-up row is from ``signoff sim signoff/opamp.toml startup`` of 2026-12-23, after the converter's start-up was given MS4 (the converter's design note, Start-up); with the start-up before it the worst was 164.1 us at sf and 100 C. The figures barely move between the process corners, because the currents follow IBIAS, which is set by R and kT/q and moves by 0.5 % over the five corners at 27 C. The passives' extremes and the temperature range move IBIAS and so the bandwidth, and are not yet run for the op-amp (Not yet covered).

Second calculations
-------------------

``make check-opamp`` holds each figure that the project's own code computes to a second calculation, on the values of the last ``signoff run signoff/opamp.toml``: the loop's phase margin against the open-loop run's within 5 degrees, the FFT's THD against ngspice's fourier within 2 dB, the unity-gain bandwidth of the open-loop run against the loop's crossover within 10 %, and the noise density at 100 kHz at tt against the input pair's hand figure within 20 %. The hand figure counts the shot noise 2qI_D of the two pair devices and the two load devices, referred to the input by the pair's g_m, from the sizing's operating point:

e_n = sqrt(8 q I_D) / g_m1 = 84.9 nV/rtHz

.. list-table:: ``make check-opamp`` on the run of Results
   :header-rows: 1

   * - figure
     - second calculation
     - departure, five corners
   * - phase_margin, 75.0 to 75.2 deg
     - phase_margin_open, 76.8 to 77.0 deg
     - -1.76 to -1.78 deg
   * - thd, -99.1 to -99.7 dB
     - thd_fourier, the same
     - 0.000 dB
   * - unity_gain_bandwidth, 1.217 to 1.244 MHz
     - loop_crossover, 1.203 to 1.229 MHz
     - +1.15 to +1.17 %
   * - noise_density at tt, 76.47 nV/rtHz
     - 84.87 nV/rtHz by hand
     - -9.9 %

The open-loop run reads the margin 1.8 degrees higher than the probe. Its inverting input is driven through 1 F rather than from OUT, so the two runs load the loop differently, but the difference was not traced to one element. The two THD figures agree to the printed digits. Both read harmonics 2 to 9 of the same trace, the FFT over the last two periods and fourier over the last one, each with its own interpolation. A scratch run at tt on an earlier sizing with an ideal C_c and R_z, not kept, read -94.696 dB by FFT against -94.697 dB by fourier. The simulated noise density lies 10 % below the hand figure. The difference was not split between the model's thermal noise in weak inversion and the flicker noise left at 100 kHz. ``tests/test_opampcheck.py`` holds each comparison to cases just inside and just past its tolerance on either side, a doubled noise density, and missing and garbled tables.

The loop measure was compared with synthetic probe readings built from a known loop gain (``tests/cases/measures/make_opamp_cases.py``). It recovers their margins within 0.01 degrees and picks the least of three crossings whether the worst comes first or last.

Planted fault
-------------

``tests/faults/no_miller_cap.patch`` leaves the Miller capacitor out of the netlist writer. Its entry ``no_miller_cap`` in ``signoff/opamp.toml`` must fail ``phase_margin_gate``, and does: the probed margin falls to -24.3 to -24.8 degrees at the five corners (the run of Results), so the buffer oscillates. The patch changes ``petrel/opamp.py``, which the layout writer will read as well.

Not yet covered
---------------

- The layout, with DRC, LVS, extraction and every row after extraction.
- The rows run at 27 C only, as the specification's corners are, apart from the start-up row. The op-amp's current follows IBIAS, which is PTAT and moves with R's sheet resistance (third review, finding 4), so the bandwidth at 0 C with R and the MiM high is not yet known.
- The input offset under mismatch. The load's units are 20 um² a side, which gives about 1.8 mV of threshold spread a side by the kit's coefficient, and the bias mirrors' mismatch moves the bandwidth and the supply current.
- The range bench reads the lowest input only. The highest input at which the buffer follows, set by the PMOS pair's headroom under VDD, has no row.
