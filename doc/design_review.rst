Design review
=============

The plan was reviewed twice before any block was built, and once more before the converter's layout was drawn. The first review, in three passes that each looked for one kind of failure, left twelve findings, and the plan was changed for each. The second review listed two cases read from the plan and the specification without simulation. Three later reviews, of the plan for the converter's layout and the op-amp, for wiring resistance and the buffered converter, and for the buffered converter's benches, the folded-cascode variant and the comparator, left five findings each. Every finding is kept here with the test or run that covers it. A row whose part is not built yet says so, and the part is on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - Without its start-up the core decays at 0 C towards the off state, and a settling time judged against the end of the run reports a pass.
     - high
     - The final value is the started operating point. The run lasts 2 ms, and a bias that never settles reports the end of the run.
     - The no_startup fault of ``signoff/tvc.toml`` fails the start-up row: 2000 us, the end of the run, at 0 C at every corner. ``tests/test_measures.py`` runs the settling measure on a decaying trace (2000 us) and on rising and overshooting ones.
   * - 2
     - The start-up bench read the current of M6, which has no name in the extracted netlist, and a 0 V probe in the cell would be an ideal element.
     - high
     - The bias is read as the voltage across R, on the net VR labelled in the top cell.
     - The start-up bench reads V(VDD) - V(VR) on the extracted converter at five corners and at 0 and 100 C in ``signoff run signoff/tvc.toml``, with VR labelled on metal 3 in the top cell. ``tests/test_tvc.py`` reads the currents in R and M6 of the schematic, and ``petrel/irlayout.py`` reads the current in R of the extracted converter as V(VDD, VR) over R.
   * - 3
     - Line regulation failed at ss, ff and sf with L = 4 um, because the drain of M5 follows VDD.
     - high
     - M5 and M7 are cascoded. The mirror primitive has cascoded outputs for this, and the converter's copies (cell ``mirror_tvc_out``) cascode both outputs.
     - M5 and M7 are the cascoded outputs of ``mirror_tvc_out``, signed off in ``signoff/primitives.toml``. The line row holds the extracted converter to 1.33 mV at worst (fs) at five corners, and to 1.45 mV over the eleven corners of ``doc/studies/tvc_crossings.toml``.
   * - 4
     - Equation (1) against the current in M6 was 14 to 18 % off, because the drain voltage of M5 put more current in M6 than in R.
     - high
     - m is taken from M2 as I_D/(g_m kT/q), and the model is compared with both currents after the cascode.
     - ``tests/test_tvc.py`` holds the model of ``petrel/irmodel.py`` within 10 % of the current in R (2.5 to 3.3 % low) and in M6 (4.3 to 5.4 % low) of the schematic at five corners and 0, 27 and 100 C, and ``make check-ir`` holds it within 10 % of the current in R of the extracted converter (2.3 to 3.2 % low at five corners and 0, 27 and 100 C), reading R from the extracted units by the kit's formula.
   * - 5
     - 700 squares of 0.35 um res_xhigh_po simulate as 1.807 MOhm, not 1.4 MOhm, and ngspice applies no temperature coefficient to this device.
     - medium
     - R is about 190 um long, and the model uses the kit's formula with no coefficient. A study bench applies the coefficient.
     - The converter's R is drawn as ``res_tvc``, ten units of 0.35 x 20.31 um from the sizing, and signed off in ``signoff/primitives.toml``. ``make check-hand`` holds its extracted 1496.2 kOhm to 1496.0 kOhm from the kit's formula with no coefficient (W_eff 0.271 um) within 10 %, and ``tests/test_handcalc.py`` tests the formula. The sizing script solves R with the same formula, and the tempco and crossing benches step R's length by the declared coefficient at each temperature, so that the sensitivity, linearity and crossing rows are judged with it.
   * - 6
     - A weak-inversion test of g_m kT/(q I_D) at least 0.5 can never pass for the NMOS devices.
     - medium
     - Weak inversion means g_m/I_D within 10 % of its value at a tenth of the current.
     - ``tests/test_tvc.py`` tests ``petrel.sizing.weak_inversion`` just inside and past 10 %, in both orders. The sizing run reads -2.9 % (M1), -4.9 % (M2) and +0.2 % (M6).
   * - 7
     - A start-up that does not shut off when hot is gated by nothing, because the supply current row runs only at 27 C.
     - medium
     - The startup_leakage row holds the supply current at the end of the start-up run at 0 and 100 C.
     - The startup_leakage row at five corners at 0 and 100 C after extraction, 0.495 uA at worst (sf, 100 C), the IBIAS current included. The converter's start-up leaves no current once SU is drained.
   * - 8
     - Magic exits 0 after a Tcl error, so a failed layout passes make, and a fault copy whose layout did not rebuild keeps the clean GDS.
     - medium
     - Every generated script runs inside a catch that exits 1, and the target GDS is deleted before Magic runs.
     - ``tests/test_build.py`` runs a script with a bad command and expects the build to fail and the stale GDS to be gone.
   * - 9
     - The ramp mirror at minimum L with W kept runs at 2 to 4 uA, so its fault escapes and a ramp that fast voids a bench sampled for 150 us.
     - high
     - The patch keeps W/L, and the ramp bench measures crossing times.
     - ``tests/test_measures.py`` runs the INL measure on straight, bowed and 1000 times faster ramps. The ramp_min_l fault escapes in this design, whose cascode holds M7's drain (INL at most 0.69 % after extraction and 0.45 % on the schematic, at 19 times the current), and stands on ``signoff/pending``. Three more variants that keep the design (M7 alone, M7 and M7C, and the whole mirror at L = 0.5 um with W kept) escape with at most 0.61 %, recorded with their analysis in the converter's design note (Ramp faults against ramp_linearity). The same patch is caught by the own row ramp_slope (fault entry ramp_min_l_slope).
   * - 10
     - A met2 shield under the MiM puts 4.9 to 6 % on the bottom plate against the 5 % row.
     - high
     - The shield is in met1 and the smallest unit is 10 um.
     - The mim_parasitic row on ``mim_ramp`` (six 30 um units, 2.12 %) and ``mim_small`` (four 10 um units, 3.21 %) at the five corners after extraction, and at the corners of the passives in ``doc/studies/passives_extremes.toml`` (at most 3.65 %). The parameter check refuses a unit below 10 um (``tests/test_params.py``).
   * - 11
     - A small pair of two 1 x 0.5 um units per side has a 3-sigma offset of 51 mV against the 6 mV row.
     - medium
     - A pair has at least 115 um² of gate per side (PMOS) or 53 um² (NMOS).
     - The pair_offset row on the op-amp's input pair ``pair_opamp_p`` (240 um² a side, -2.82 to 2.64 mV), and own rows with the same limit on the converter's core pair and on four small pairs at 64 um² (NMOS) and 128 um² (PMOS) a side, all met in ``signoff run signoff/primitives.toml`` (worst -5.22 mV, ``pair_cc_p_small``).
   * - 12
     - The CI budget rows added up to the whole 60 minutes.
     - medium
     - CI is budgeted at 45 minutes with 15 in reserve.
     - The time of each whole CI run is recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - case
     - rule carried into the design
     - state
   * - 1
     - The ramp current copies I_r, which rises as kT/q, so the ramp slope grows by about 37 % from 0 to 100 C. The time at which VRAMP crosses Vsen then bends by about 4 C from a straight line while the linearity row (Vsen only) and the ramp row (one ramp at 27 C) both pass.
     - The converter either gets a temperature-flat ramp current or a stated decoding of the crossing time. An own row holds the crossing time from 0 to 100 C, with R's drift applied, to 1.5 C. The rule is in the converter's design note.
     - The case holds for the plan. ``python3 doc/studies/ramp_crossing.py``, with the planned Vsen taken as straight and the slope following absolute temperature, gives crossings of 375 us at 0 C to 166 us at 100 C and a largest residual of 5.05 C from the least-squares line over 0 to 100 C in 10 C steps. The built converter's crossing time departs by 7.38 C from a straight line (crossing_straight), and decoded as T = A + B ln t it meets the own row crossing_linearity with 0.073 C at tt after extraction.
   * - 2
     - The op-amp has no bias source. Biased from an ideal current in its bench it passes every row but nothing in the library can drive it. Self-biased, it has a zero-current state and no start-up row.
     - The converter gets a bias output copied from I_r and the op-amp a matching input. The two are benched together from a 0 V supply ramp, and the bias current counts within the op-amp's 5 uA. The rule is in the op-amp's design note.
     - The op-amp's own row ``startup`` in ``signoff/opamp.toml`` runs the converter and the op-amp together from a 0 V supply ramp at 0 and 100 C, and its schematic meets it at the five corners (at most 37.3 us, sf at 0 C, with the converter's start-up of MS4; 164.1 us at sf and 100 C before it). The row stays on the pending list until the op-amp is drawn.

Review of the layout, views and op-amp plan
-------------------------------------------

The plan for the converter's layout, its views, characterisation and datasheet, and the op-amp's schematic was read once more, for failures of ordinary operation, at limits and mode changes, and against the budgets. Five findings were left, and the work items were changed for each before they were given out.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - IBIAS planned as one unit of ``mirror_tvc_out`` gives about 18 nA, not 70 nA, so an op-amp sized for 70 nA would get a quarter of its current.
     - high
     - IBIAS is four units like M5 (about 72 nA), and the op-amp's sizing reads IBIAS from the converter's operating point.
     - IBIAS is built as four cascoded units (M9, M9C) and carries 67 to 91 nA from 0 to 100 C over the five corners, 73.5 nA at tt and 27 C, into the op-amp's planned bias diode in every bench, after extraction (the converter's design note, Bias output). ``python3 -m petrel.opamp_sizing`` reads IBIAS from the converter's operating point at each corner (73.3 to 73.7 nA at 27 C), and the op-amp's schematic meets every row of ``signoff/opamp.toml`` with it (the op-amp's design note, Results).
   * - 2
     - A Verilog-A model fitted to the extracted netlist with R flat would be off by about 13 mV in Vsen at 100 C and 20 % in the ramp current against rows judged with R's coefficient, yet pass a comparison made with R flat.
     - high
     - The model is fitted with R's coefficient applied, carries it as a parameter on by default, and is compared with the coefficient on both sides.
     - ``views/tvc.va`` is fitted to the extracted converter with R's coefficient applied and carries it as ``rtc``, on by default. The own rows model_vsen, model_crossing and model_current compare it with the extracted converter, the coefficient on both sides, at the five corners, and the planted fault ``model_flat_r``, which turns it off, fails model_vsen with 13.1 to 13.2 mV (Views of the converter, ``signoff run signoff/tvc.toml`` of 2026-12-23).
   * - 3
     - A datasheet generated from build outputs and runs outside CI cannot be made again on a clean clone, and matplotlib's SVG date and ids change from run to run.
     - medium
     - The datasheet is generated from committed copies of the run outputs with their date and commit, with a fixed SVG date and hash salt, regenerated in CI byte for byte, and CI fails when its figures depart from the committed copy by more than 1 %.
     - Not built yet (``deliverables:datasheet`` on the pending list).
   * - 4
     - With the layout drawn, a start-up patch that edits only the netlist writer fails LVS instead of the start-up row, nodesets reach only labelled nets under a layout fault, and the I_r check loses its device probes to renumbering.
     - high
     - The patch changes the input that both writers read, VR, PG, NG, VCASC and SU are labelled on metal in the top cell, and the I_r check reads R from the extracted units by the kit's formula.
     - The no_startup patch removes MS3 from the list ``OWN`` that both writers read; its faulted copy passes drc and lvs and fails the start-up row after extraction. VR, PG, NG, VCASC, SU and BIAS are labelled on metal 3 in the top cell. ``petrel/irlayout.py`` reads R from the extracted units by the kit's formula, and ``tests/test_tvc.py`` plants a unit of wrong length in a copy of the extracted netlist, which it must fail.
   * - 5
     - Writing R's coefficient into one netlist and one ngspice process per temperature multiplies the converter's runs by eleven, about 500 runs once the samples and the extracted netlist come, and uses up the CI budget before the op-amp arrives.
     - medium
     - R's length is a netlist parameter stepped with alterparam and reset in one ngspice run per corner or sample, and the README records the CI time on two cores.
     - The tempco and crossing benches (``benches/tvc/tempco.py``, ``benches/tvc/crossing.py``) write the parameter into their copy of the netlist and run once per corner or sample. ``tests/test_drift.py`` holds the stepped parameter to lengths written as numbers at 0 and 100 C within 5 uV, and a mismatch sample to its own Vsen after two resets. The README gives the time of the whole CI run on two cores.

Review of wiring resistance, the model's comparison, the op-amp's layout, the buffered converter and the package layout
--------------------------------------------------------------------------------------------------------------------------

The plan for extraction with wiring resistance, the Verilog-A model's comparison off its fit grid, the op-amp's layout, the buffered converter and the regrouped package was read once more for the same three kinds of failure. Five findings were left. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The buffered converter, judged by the converter's rows on one supply, would draw the converter's 0.31 uA and the buffer's 5 uA, about 5.3 uA at 27 C against the 1 uA supply row and about 6.2 uA at 100 C against the start-up leakage row, which no design can meet.
     - high
     - The buffered cell has separate supply ports (VDD for the converter, VDDA for the buffer), the 1 uA row is measured on VDD, and its configuration judges only the rows that the buffer can move.
     - ``signoff/tvc_buffered.toml`` measures supply_current on VDD (0.383 to 0.384 uA at the five corners after extraction, clean-clone CI run at 0bb2f0d) and buffer_supply_current on VDDA beside it, and judges sensitivity, linearity, line regulation, settling and mismatch at VBUF (the buffered converter's design note, Results).
   * - 2
     - An extracted netlist writes each res_xhigh_po unit with a literal l=, so a bench stepping R's length parameter would find none and run with R flat.
     - high
     - None needed. ``petrel/drift.py`` rewrites each extracted unit's l= to the stepped parameter, and the op-amp's nulling resistor will be rewritten the same way where its benches sweep temperature.
     - The sensitivity rows after extraction against the flat-R rows in ``values.csv`` of each CI run (1.9403 against 2.1035 mV/C at tt, wiring resistance extracted, Results). ``tests/test_drift.py`` holds the stepped parameter to written lengths.
   * - 3
     - The CI budget, counted before the op-amp's extraction, the buffered converter and wiring resistance, would come near 63 minutes.
     - medium
     - Each work item records the CI time on two cores in the README. Extraction with wiring resistance made the converter's transients and the pairs' mismatch runs several times slower, so the transient decks run KLU with a 2 us step and each pair has its own offset deck (the converter's design note, Wiring resistance).
     - The CI time in the README.
   * - 4
     - IBIAS is PTAT and moves with R's sheet resistance, so the buffer draws about 4 uA with R high at 0 C, and its bandwidth falls to about 0.78 of its tt value with R and the MiM high.
     - medium
     - IBIAS is given as about 72 nA (73.5 nA measured), the op-amp is sized for about 1.3 MHz at tt, and its benches join the crossing run at the passives' extremes.
     - The study ``doc/studies/opamp_crossings.toml`` on the extracted op-amp and converter, and the own rows ``unity_gain_bandwidth_crossing``, ``supply_current_crossing`` and ``phase_margin_crossing`` of ``signoff/opamp.toml`` at R and the MiM high at 0 C and low at 100 C. On the first sizing the bandwidth fell to 0.885 MHz, 0.78 of its tt value, and the supply rose to 5.13 uA, so both crossing rows were missed. The op-amp was resized, and the crossing rows are met after extraction in CI (the op-amp's design note, Crossings).
   * - 5
     - Magic's resistance extraction can fail on cells with no MOS, which would fail the primitives' pex check.
     - low
     - Every cell that holds MOS devices extracts with ``parasitics = "rc"``, set per cell. The MiM arrays keep "c", with the reason beside them in ``signoff/primitives.toml``. The resistor arrays had extracted with "rc" since they were signed off, and they still do.
     - The pex checks of ``signoff run signoff/primitives.toml`` (23 cells) and ``signoff run signoff/tvc.toml``, both passing with the parasitics set per cell.

Review of the buffered converter's benches, the folded-cascode variant, the comparator and the budgets
------------------------------------------------------------------------------------------------------

The plan's sections on the buffered converter's benches, the folded-cascode variant, the PMOS-input comparator, the counter and 5 V operation, and the budgets were read once more for the same three kinds of failure, with one small model of a clamped single-pole stage worked by hand. Five findings were left. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The comparator's delay estimate started every stage from its balance point. Before the crossing VRAMP lies hundreds of millivolts below Vsen for over 100 us, so a high-gain first stage sits at its limit and needs about 5.8 us to swing back, against the 3 us delay row.
     - high
     - A low-gain preamplifier first stage (gain about 10 to 20), an estimate that starts from each stage's state before the crossing, and the delay timed from VRAMP crossing the comparator's static trip point.
     - Not built yet. The comparator is later work (``later:comparator`` on the pending list); its delay and trip-error rows at the five corners and 0, 27 and 100 C, with the hand estimate against them, come with it.
   * - 2
     - Under a PTAT bias g_m stays flat in weak inversion while the ramp's slope rises with temperature, so the slope-times-delay term of the trip point grows about 16 % from 27 to 100 C rather than cancelling.
     - high
     - A budget instead of the cancellation: the term is at most about 2 mV at 27 C at 2.2 mV/us, so its change stays below 0.5 C, the drift row, with 0.25 C as its stretch row.
     - Not built yet (``later:comparator``). The trip-drift rows at the five corners and the design note's figure of the term at the passives' fastest ramp come with the comparator.
   * - 3
     - The folded-cascode follower's floor at 100 C, about 0.26 V before margin, lies where Vsen is lowest (0.29 V at sf), so the variant would bend the hot end of Vsen's line at the buffer's output.
     - high
     - The floor is stated at 100 C, and the variant may buffer Vsen only after it passes the buffered converter's sensitivity and linearity rows at the hot corners; until then the block that a tag uses keeps the Miller op-amp.
     - ``designs/tvc_buffered.toml`` places the Miller op-amp (``opamp``), and the loader refuses any other kind of cell there. The variant's schematic is held to its range row at 0, 27 and 100 C in ``signoff/opamp_folded.toml`` (``input_range_low_temp``): 194.9 to 200.0 mV at 100 C over the five corners, missed, with three single-stage attempts in its design note (Output floor). Its run in the buffered converter's place waits for its layout (``opamp_folded:spec:*`` on the pending list).
   * - 4
     - With the buffered Vsen on the comparator's input, the buffer's offset and drift would enter the comparator's trip rows and be counted twice, and the input-range row would ask for 80 mV on an input that never goes below 0.29 V.
     - high
     - Every trip figure is taken against the voltage on the comparator's own non-inverting input, and the input-range row drives that input from a bench source stepped from 0.45 V down to 0 V.
     - Not built yet (``later:comparator``). The buffer's own offset, its drift and its share of the one-point trim are reported apart, at VBUF against VSEN, in ``signoff/tvc_buffered.toml`` (rows ``buffer_offset_sigma``, ``buffer_offset_drift_mismatch``, ``trim_one_point_decoded_mismatch``).
   * - 5
     - The budget rows added up to 61 minutes against the whole run's 60, and the measured 31 to 39 minutes before the new blocks plus their rows gave 60 to 68 minutes on an idle 2-core machine.
     - medium
     - The rows are re-balanced to 54 minutes, and a block is added only when the measured whole still fits; the costliest runs are moved into one pass first when it does not.
     - The CI time on two cores in the README, measured on a clean clone with the buffered converter's sign-off added (2,227 s at 0bb2f0d, with 630 s for the buffered converter's sign-off against its row of 5 minutes).

