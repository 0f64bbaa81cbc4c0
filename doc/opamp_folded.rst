Folded-cascode op-amp
=====================

The folded-cascode op-amp does the Miller op-amp's job with one gain stage. A PMOS input pair folds into NMOS cascodes over NMOS current sinks, and a wide-swing PMOS cascode mirror loads the output. The output is the only high-impedance node, so the 2 pF load sets the dominant pole and the cell needs no Miller capacitor or nulling resistor. The cell (``designs/opamp_folded.toml``) is built from the signed-off primitives, and ``make layouts`` writes its netlist ``build/spice/opamp_folded.spice``. It is not laid out yet. ``signoff run signoff/opamp_folded.toml`` holds its schematic to every row of the op-amp's specification at the five corners with the Miller op-amp's benches, and each row stays on ``signoff/pending`` until the layout is extracted.

.. list-table:: Ports, the same as the Miller op-amp's, so that either can take the other's place
   :header-rows: 1

   * - port
     - description
   * - ``VDD``
     - supply, 3.0 to 3.6 V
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
     - ``pair_opamp_p``, the Miller op-amp's: 4 units of 10/3 um x 2 fingers a side, common centroid
     - A on INN into the fold F2 on the output's side, B on INP into F1
   * - sinks and NMOS cascodes
     - ``mirror_folded_sink``: NMOS 1:8:8:1, units of 5/2 um, the two outputs of 8 cascoded by 8 units each, the cascodes' sources as ports (``mid_ports``)
     - diode on NB, sinks under F1 and F2, cascodes from F1 to D1 and from F2 to OUT with their gates on VCN; the third output feeds VCP's diodes
   * - load
     - ``mirror_folded_load``: PMOS 1:1, one unit of 6/3 um a side, cascoded, with no diode of its own
     - gates on D1, the cascodes' drains on D1 and OUT, the cascodes' gates on VCP
   * - bias mirror
     - ``mirror_opamp_bias``, the Miller op-amp's: NMOS 1:2, units of 10/8 um x 2 fingers
     - IBIAS into the input's four fingers, twice IBIAS out to PB
   * - PMOS mirror
     - ``mirror_folded_p``: PMOS 1:12:1:1, units of 8/4 um
     - diode on PB, the tail on TAIL, the sinks' diode NB, VCN's diode
   * - VCN diode
     - one nfet_g5v0d10v5 of 2/10 um, diode-connected
     - NMOS cascode bias, one diode above VSS at 147 nA
   * - VCP diodes
     - two pfet_g5v0d10v5 of 10/2 um, diode-connected and stacked
     - PMOS cascode bias, two diodes below VDD at 147 nA

The sense is set by the mirror. A rise of INP cuts B's current into F1, so its cascode takes more current from D1, the load mirrors that into OUT, and OUT rises. A rise of INN cuts A's current into F2, so its cascode takes more from OUT. The load is the wide-swing mirror, with its gates on the cascode's drain D1, but its cascodes are biased low on purpose. In unity gain OUT lies between 0.15 and 1.25 V, so the PMOS output branch holds 2 to 3 V. At ff the kit's pfet_g5v0d10v5 model gives a substantial current between drain and body at that drain-source voltage (50 nA of 0.46 uA, about 11 %, at 2.5 V in a trial of 4/2 um units), and that current follows OUT like a conductance. The first trial, with VCP one diode below VDD and load units of 4/2 um, read 49 dB of open-loop gain at ff against 77 dB at tt. Two stacked diodes put VCP about 1 V lower, so that the load and its cascode share the voltage, and raised it only to 58 dB. Load units of 8/4 um raised it to 80 dB, and the design's 6/3 um units give 78 to 81 dB at the seven corners. With VCP that low the left PMOS cascode keeps 155 to 161 mV across it at 0 C, 171 to 176 mV at 27 C and 213 to 217 mV at 100 C over the five corners (operating points of the sizing's deck at 0.5 V, 2026-12-24).

Bias
----

The cell takes its bias only from the converter's IBIAS, as the Miller op-amp does, and every bench drives IBIAS from the converter. IBIAS flows into ``mirror_opamp_bias``, whose output sinks twice IBIAS (147 nA) from the diode of ``mirror_folded_p``. That mirror gives the tail 12 units (1.76 uA at tt), and one unit each to the sinks' diode NB and to the VCN diode. The sink mirror gives each fold 8 times NB (1.18 uA), and its third output of one unit feeds the two stacked VCP diodes. Each fold therefore carries the pair's 0.91 uA and its cascode's 0.30 uA at tt (sizing). The bias branches together draw about 0.66 uA of the 3.1 uA at tt.

The VCN diode sets the folds' voltage. It is narrow and long (2/10 um), so at 147 nA its gate sits 104 to 107 mV above its threshold, while the cascodes' gates (8 units of 5/2 um at 0.3 uA) sit 128 to 131 mV below theirs, at the five corners and 27 C. The difference of their gate-source voltages leaves F1 and F2 at 165 mV at tt and 27 C, 150 to 158 mV at 0 C and 196 to 208 mV at 100 C over the five corners (operating points of the sizing's deck at 0.5 V, 2026-12-24). The folds' voltage rises with temperature, as the sinks' saturation voltage of about 4 kT/q does.

Sizing
------

``python3 -m petrel.opamp_folded_sizing`` sizes the tail and writes ``designs/opamp_folded.toml`` and ``designs/mirror_folded_p.toml``, both marked as generated. It solves the converter and the cell in unity gain at 0.5 V at the five corners, first with a trial tail of 10 units, and reads g_m, I_D, g_ds and the node capacitances of the pair's A side, the sink and cascode of the output's fold, the load's output side, and the tail from that operating point. The pair's g_m is set for 1.3 MHz into the 2 pF load, the output's own capacitance and the gate of INN, which loads OUT in the loop:

g_m1 = 2 pi f_u (C_L + C_out + C_in)

The tail's units follow in proportion to the trial's current, and the script solves the five corners again with that tail. It then states the gain, the unity-gain frequency and the phase margin by hand at each corner. The gain is g_m1 over the output's conductance, the cascodes' g_ds times the fold's conductance over their g_m below it, and the load's alike above. The open-loop gain is built with sympy from the folds' pole g_m,cascode / C_F, the mirror's pole g_m,load / C_M with its zero at twice its frequency, which half of the signal meets, and the tail's pole 2 g_m1 / C_tail, which a drive at one input meets. The script solves for the least folds' pole that leaves 60 degrees beside the other two, and fails when the supply current passes 5 uA or the margin by hand falls below 60 degrees.

.. list-table:: Operating point of the sizing, ``python3 -m petrel.opamp_folded_sizing`` on 2026-12-24
   :header-rows: 1

   * - corner
     - IBIAS (nA)
     - supply (uA)
     - gain (dB)
     - f_u (MHz)
     - margin by hand (deg)
     - folds' pole (MHz)
     - needed for 60 deg (MHz)
     - mirror's pole (MHz)
   * - tt
     - 73.49
     - 3.109
     - 77.9
     - 1.262
     - 73.5
     - 5.91
     - 2.64
     - 14.3
   * - ss
     - 73.32
     - 3.087
     - 77.6
     - 1.250
     - 73.3
     - 5.78
     - 2.62
     - 14.1
   * - ff
     - 73.66
     - 3.133
     - 78.2
     - 1.273
     - 73.7
     - 6.04
     - 2.66
     - 14.6
   * - sf
     - 73.44
     - 3.113
     - 78.3
     - 1.252
     - 74.2
     - 6.21
     - 2.62
     - 14.5
   * - fs
     - 73.54
     - 3.107
     - 77.5
     - 1.271
     - 72.8
     - 5.62
     - 2.66
     - 14.1

At tt the pair carries 0.91 uA a side at a g_m/I_D of 20.1 /V and the sinks 1.21 uA at 18.5 /V, against 38.7 /V for 1/V_T. The gate of INN adds 251 fF to the loop's load. Against the sign-off run on the schematic (Results) at tt, the gain by hand reads 2.8 dB low (77.9 against 80.7 dB in the open-loop run), the unity-gain frequency 5.9 % high (1.262 against 1.192 MHz at the probe's crossover), and the margin 3.0 degrees high (73.5 against 70.5 degrees by the probe). An AC run of the first trial read the folds' and mirror's poles at about 4.3 and 4.9 MHz from the phases of F2 and D1, below the hand figures, so the hand sum misses capacitance on those nodes. The cascodes' gates on VCN and VCP are held only by the diodes, about 0.5 MOhm each, and were not counted. That was not traced further.

The design was reached in trials of the same topology on 2026-12-24 (``signoff sim`` of the ac, loop and supply benches at the seven corners). With sinks of 8 units and loads of 8/4 um the probe read 61.7 degrees at fs. Sinks of 9 units, which give the cascodes more current, raised it to 74 degrees but drew 5.009 uA with R and the MiM low at 100 C. A tail of 11 units with sinks of 9 drew 4.999 uA there. The design keeps sinks of 8, loads of 6/3 um and a tail of 12 units.

Benches
-------

The cell runs the Miller op-amp's benches unchanged. ``make layouts`` writes a copy of each deck of ``benches/opamp`` into ``build/benches/opamp_folded``, with this cell's name in the op-amp's one instance line and a comment line that says so, and checks that exactly one line changed (``tests/test_opamp_folded.py`` holds each copy to its original). The configuration holds the locked rows as stretch rows and repeats each as a binding own row at its limit, as the Miller op-amp's does. It adds the bandwidth and margin at 0 and 100 C, the input range at 0, 27 and 100 C, and the bandwidth, supply and margin at the passives' two extremes, where IBIAS is lowest (R and the MiM high at 0 C) and highest (both low at 100 C). The own start-up row runs the extracted converter with the cell from a 0 V supply ramp at 0 and 100 C. The offset rows of the Miller op-amp, 40 mismatch samples after extraction, wait for the layout.

Results
-------

``signoff run signoff/opamp_folded.toml`` on 2026-12-24 at the sizing above judged every row on the schematic. Every row but the input range is met, and each stays on ``signoff/pending`` until the layout is extracted. The run ended in SIGNOFF OPEN once those rows were on the list, and the planted fault was caught.

.. list-table:: Rows on the schematic, worst of the five corners and the passives' two extremes
   :header-rows: 1

   * - row
     - limit
     - worst figure
     - where
   * - dc_gain
     - at least 70 dB
     - 78.32 dB
     - R and the MiM low, 100 C
   * - unity_gain_bandwidth
     - at least 1 MHz
     - 1.123 MHz
     - R and the MiM high, 0 C
   * - supply_current
     - at most 5 uA
     - 4.579 uA
     - R and the MiM low, 100 C
   * - phase_margin
     - at least 60 deg
     - 70.04 deg
     - fs
   * - thd
     - at most -60 dB
     - -74.39 dB
     - R and the MiM low, 100 C
   * - input_range_low
     - at most 80 mV
     - 201.3 mV (missed)
     - R and the MiM low, 100 C
   * - startup (own, 0 and 100 C)
     - at most 500 us
     - 50.06 us
     - sf, 0 C
   * - unity_gain_bandwidth at 0 and 100 C (own)
     - at least 1 MHz
     - 1.263 MHz
     - ss, 0 C
   * - phase_margin at 0 and 100 C (own)
     - at least 60 deg
     - 69.79 deg
     - fs, 0 C
   * - input_range_low at 0, 27 and 100 C (own, stretch)
     - at most 80 mV
     - 200.0 mV (missed)
     - sf, 100 C
   * - output noise, 1 Hz to 10 MHz (goal)
     - none
     - 78.7 to 96.5 uVrms
     - 84.1 uVrms at tt

The THD is worst where IBIAS is highest, because the 1 Vpp sine about 0.75 V reaches down to 0.25 V, where the hot folds leave the least headroom (Output floor).

Output floor
------------

In unity gain the NMOS cascode keeps its gain while OUT stays above the fold's voltage by its saturation voltage, about 4 kT/q (103 mV at 27 C, 129 mV at 100 C). The folds sit at 165 mV at tt and 27 C and at 196 to 208 mV at 100 C (Bias), above the sink's own 4 kT/q. As OUT comes down towards their sum, the cascode enters its linear region, F2 follows OUT down, the output's resistance loses the cascode's g_m r_o, and the loop gain collapses until the sink itself leaves saturation. The range row reads the lowest input at which the follower's error stays within 1 mV of its value at 0.5 V, which is where the loop gain has fallen to about 40 dB. That is 147.9 to 152.9 mV at 0 C, 160.4 to 165.4 mV at 27 C and 194.9 to 200.0 mV at 100 C over the five corners (``input_range_low_temp``), and 201.3 mV with R and the MiM low at 100 C (``input_range_low``). Vsen is lowest at the hot end, 0.29 V at sf and 100 C, so the follower keeps about 90 mV before its error grows there.

Three attempts that keep the cell a single stage with no Miller capacitor were run on the schematic on 2026-12-24 (``signoff sim signoff/opamp_folded.toml`` of the range, ac, loop, supply and thd benches at the seven corners, with the design files changed in a copy). Each lowers the fold's voltage or the sinks' saturation voltage.

.. list-table:: Attempts at the output floor, on the schematic; the floor is the worst of ``input_range_low_temp``, at sf and 100 C in every run
   :header-rows: 1

   * - attempt
     - change
     - V_F at tt, 27 C (mV)
     - floor (mV)
     - floor at tt, 27 C (mV)
     - other rows
   * - design
     - VCN diode 2/10 um, sinks 5/2 um
     - 165
     - 200.0
     - 162.8
     - all met; gain 78.3 dB, bandwidth 1.123 MHz with R and the MiM high at 0 C
   * - 1
     - VCN diode 4/10 um
     - 130
     - 184.4
     - 151.6
     - all met; gain 75.4 dB, bandwidth 1.051 MHz at the cold extreme
   * - 1, wider
     - VCN diode 8/10 um
     - 102
     - 176.5
     - 146.8
     - bandwidth 0.925 MHz at the cold extreme, missed
   * - 2
     - sinks and cascodes of 10/2 um, VCN diode 4/10 um
     - 154
     - 188.0
     - 154.5
     - phase margin 58.8 deg at the five corners, missed
   * - 3
     - VCN diode 5/10 um
     - 121
     - 181.0
     - 149.3
     - all met; bandwidth 1.018 MHz at the cold extreme
   * - 3, wider
     - VCN diode 6/10 um
     - 112
     - 178.8
     - 147.9
     - bandwidth 0.983 MHz at the cold extreme, missed
   * - 3, shorter
     - sinks and cascodes of 10/1 um, VCN diode 4/10 um
     - 186
     - 232.9
     - 183.7
     - gain 69.5 dB, missed

Lowering V_F by 63 mV moved the floor by only 24 mV and cost 7 dB of gain and 18 % of bandwidth at the cold extreme. These costs were not analysed further. At the widest diode the sink itself sets the floor, with the fold at about 96 mV when the error passes 1 mV. Wider sinks lower the cascode's gate-source voltage, so V_F rises again, and their capacitance on the folds costs the margin. The lowest floor that meets every other row is 181.0 mV (attempt 3), with 18 kHz of bandwidth left at the cold extreme. The design keeps the 2/10 um diode, which leaves 12 % of bandwidth there for the layout's capacitance. Reaching 80 mV would need the fold and its cascode to share less than 80 mV at 100 C, about 2.5 kT/q, where neither is saturated in weak inversion. A second gain stage would meet it, but that is the Miller op-amp again.
The row stays on ``signoff/pending`` as unmet with its best figure.

Against the Miller op-amp
-------------------------

Both cells on the schematic, from ``signoff run signoff/opamp_folded.toml`` and ``signoff sim signoff/opamp.toml BENCH --schematic`` of each bench on 2026-12-24, worst of the seven corners unless named.

.. list-table:: Miller op-amp against the folded cascode, on the schematic
   :header-rows: 1

   * - row
     - Miller op-amp
     - folded cascode
   * - dc_gain (dB)
     - 86.40
     - 78.32
   * - unity_gain_bandwidth (MHz)
     - 1.149
     - 1.123
   * - supply_current at the five corners (uA)
     - 3.385
     - 3.131
   * - supply_current with R and the MiM low at 100 C (uA)
     - 4.903
     - 4.579
   * - phase_margin by the probe (deg)
     - 69.22
     - 70.04
   * - thd (dB)
     - -97.34
     - -74.39
   * - input_range_low (mV)
     - 12.89
     - 201.3
   * - output noise at tt, 1 Hz to 10 MHz (uVrms)
     - 125.8
     - 84.1
   * - noise density at 100 kHz at tt (nV/rtHz)
     - 76.2
     - 57.4
   * - gate area of the working devices, dummies apart (um2)
     - 2172
     - 2392
   * - gate area with the dummies (um2)
     - 3536
     - 3848
   * - capacitor
     - 0.845 pF MiM (four units of 10.09 um)
     - none

The folded cascode draws less current for the same bandwidth and is quieter, because its pair carries more current and no second stage adds noise. It gives up 8 dB of gain, 23 dB of THD and the input range, which is the reason the block that a tag uses keeps the Miller op-amp. The variant may buffer Vsen only after it passes the buffered converter's sensitivity and linearity rows at the hot corners after extraction, which is the next work on it.

Second calculations
-------------------

``make check-opamp-folded`` runs the op-amp check on the last run's figures with this cell's design file. It holds the probe's phase margin to the open-loop run's within 5 degrees, the THD to ngspice's fourier within 2 dB, and the noise density at 100 kHz at tt to a hand figure within 20 %. The hand figure is the channel noise 4kT (2/3) g_m of the two pair devices, the two sinks and the two load devices, over the pair's g_m, from the sizing's g_m. The cascodes' noise returns through their sources and is left out. The unity-gain frequency of the open-loop run is held to the probe's crossover within 10 % after scaling by (C_L + C_out) / (C_L + C_out + C_in), 0.889 at the sizing. The open-loop run drives INN from a source, while in the loop INN's gate loads OUT, so the two differ by about 12 % before that scaling. In the run above the margins differed by 2.1 degrees, the THDs by less than 0.01 dB, the scaled bandwidths by -1.4 to -1.9 %, and the noise density by +5.0 % (57.35 against 54.61 nV/rtHz). ``tests/test_opampcheck.py`` holds the check to cases just inside and past each tolerance, the scaling left out, garbled and missing tables, and design files without the figures it needs or with a garbled or negative one.

Faults
------

.. list-table:: Planted faults
   :header-rows: 1

   * - entry
     - patch
     - what it does
     - caught by
   * - ``unfolded_cascodes``
     - ``tests/faults/unfolded_cascodes.patch``
     - the pair drains straight into D1 and OUT, above the NMOS cascodes, so the output sees the pair's drain resistance
     - ``dc_gain_gate``: 48.55 to 48.80 dB at the seven corners against 70 dB

Open
----

- The layout, its extraction, and the rows after extraction, with the offset over 40 mismatch samples.
- Whether the cell may buffer Vsen, with the buffered converter's rows after extraction.
- The input range row, out of reach for a single stage (Output floor).
- The noise goal names a figure that signoff gives only by row, as for the Miller op-amp (a 'tool:' row of ``signoff/pending``).
