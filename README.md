# petrel-cells

petrel-cells is a library of thick-oxide analog layout primitives for SKY130, and of the blocks built from them, for battery-assisted UHF sensor tags that run from a 3.0 to 3.6 V lithium cell. Every device is a 5 V gate-oxide device (nfet_g5v0d10v5, pfet_g5v0d10v5) run at 3.3 V. Each primitive is described by one parameter set in `designs/`, from which the library writes a SPICE subcircuit and a Magic Tcl script that places the kit's own device generators, draws the primitive's guard ring and dummies, and wires it. Magic runs the script in batch and writes the layout.

The primitives drawn so far are the ratioed current mirror (NMOS and PMOS, with optional cascoded outputs), the p-tap and n-well guard rings, which are signed off around one transistor each, the res_xhigh_po resistor array (series or parallel, with end dummies), the shielded cap_mim_m3_1 capacitor, and the interdigitated, common-centroid and centred matched pairs. The temperature-to-voltage converter with its ramp generator and start-up is sized (`python3 -m petrel.sizing`), laid out whole from the primitives, and held to its specification after extraction in `signoff/tvc.toml`. It comes with an xschem symbol and testbench, a LEF and a Verilog-A model, each held to the laid-out converter (`doc/views.rst`). The two-stage Miller op-amp that buffers Vsen is sized (`python3 -m petrel.opamp_sizing`), laid out whole from the primitives, biased from the converter's IBIAS, and held to its specification after extraction in `signoff/opamp.toml`, with the same views as the converter (`doc/opamp.rst`, `doc/views.rst`). The buffered converter, the block that a tag uses, places the laid-out converter and op-amp whole in one top cell with the op-amp following Vsen in unity gain, and is held to its specification after extraction in `signoff/tvc_buffered.toml`, with a symbol, testbench and LEF (`doc/tvc_buffered.rst`). The folded-cascode op-amp, a single-stage variant with the Miller op-amp's ports, is sized (`python3 -m petrel.opamp_folded_sizing`) and its schematic is held to the op-amp's specification in `signoff/opamp_folded.toml` with the Miller op-amp's benches; it is not laid out yet, and its input range row is out of reach (`doc/opamp_folded.rst`). What is not built or not met yet is listed in `signoff/pending`.

## Commands

| command | what it does |
| --- | --- |
| `make` | installs the Python packages, builds every layout and netlist from `designs/`, extracts the converter for the op-amp's start-up bench, and runs `signoff run` on `signoff/primitives.toml`, `signoff/tvc.toml`, `signoff/opamp.toml`, `signoff/tvc_buffered.toml` and `signoff/opamp_folded.toml` |
| `make test` | installs the Python packages, builds the layouts, extracts the converter, and runs the tests with pytest in two processes, the planted faults beside the rest; the converter's tests extract its layout with `signoff extract` |
| `make mc500` | runs the converter's mismatch rows (vsen_sigma and the accuracy after trim) over 500 samples on the extracted netlist, outside CI, and writes `doc/studies/mc500/` |

`make layouts` builds only the layouts, netlists, the blocks' LEFs and the converter's compiled Verilog-A model (under `build/`), and `make check-layout` runs the project's own layout check on them, including the devices of any cell drawn flat in a block's top cell; `make primitives` and `make check-primitives` do the same for the primitives alone, which their planted faults use. `python3 -m petrel.plan designs/tvc.toml` (or `designs/opamp.toml`, `designs/tvc_buffered.toml`) prints a block's floorplan: each cell's box and area, and each net's track and length of routing. `make check-hand` holds the resistances and capacitances of the last `signoff run signoff/primitives.toml` to their hand calculation, `make check-wiring` holds the two sides of each common-centroid pair to equal wiring capacitance in its extracted netlist, `make check-ir` holds the converter's current in R, in the extracted netlist of the last `signoff run signoff/tvc.toml`, to the model of equation (1) within 10 % at the five corners, `make check-opamp` holds the op-amp's phase margin, THD, bandwidth, noise and offset sigma of the last `signoff run signoff/opamp.toml` to their second calculation, `make check-opamp-folded` does the same for the folded cascode's margin, THD, bandwidth and noise of the last `signoff run signoff/opamp_folded.toml`, and `make check-buffered` holds the buffered converter's slopes, fit error, offset, offset drift, trim and offset sigma of the last `signoff run signoff/tvc_buffered.toml` to the converter's own run, the supply deck and the op-amp's hand figure. `python3 -m petrel.vamodel characterise` extracts the converter, runs its characterisation at the five corners into `views/tvc_model_runs.csv` and writes the Verilog-A model's coefficients `views/tvc_coefficients.vams` (26 minutes with `--jobs 3`, as the extracted netlist carries its wiring resistance), and `python3 -m petrel.vamodel fit` writes the coefficients from the committed runs alone. `python3 -m petrel.trim points RUN CSV` copies the nominal Vsen of a tempco run into `views/tvc_decoding.csv`, and `python3 -m petrel.trim fit CSV TOML` writes the decoding's constants `views/tvc_decoding.toml`, which the tempco bench reads for its trim figures.

## Tools

The flow needs Magic, ngspice, netgen, KLayout, xschem, OpenVAF and the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which is not part of this repository. `signoff run signoff/NAME.toml` runs the kit's DRC and LVS, extracts parasitics (with wiring resistance on every cell that holds MOS devices and on the resistor arrays, capacitance only on the MiM arrays), and holds the benches' figures to the specification over corners. Only its last line `SIGNOFF PASS` means that a configuration is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

The Python packages are listed in `requirements.txt`.

## Layout

| path | contents |
| --- | --- |
| `petrel/` | the Python package: parameter sets, primitives, layout and netlist writer, own layout check |
| `petrel/templates/` | Jinja2 templates of the SPICE subcircuit and the Magic script |
| `designs/` | parameter sets of the signed-off cells, of the converter (written by `python3 -m petrel.sizing`) and of the op-amp with its Miller capacitor and nulling resistor (written by `python3 -m petrel.opamp_sizing`), of the buffered converter, which names the two blocks and their wiring, and of the folded-cascode op-amp with its PMOS bias mirror (written by `python3 -m petrel.opamp_folded_sizing`) |
| `benches/` | ngspice decks and bench commands that `signoff` runs |
| `signoff/` | configurations, the locked limits files and the pending list |
| `views/` | the xschem symbols, testbenches and LEFs of the converter, the op-amp and the buffered converter, the converter's Verilog-A model with its coefficients and characterisation runs, and the decoding of Vsen with its points |
| `doc/` | design notes and the design review table; `doc/studies/` holds the configurations and outputs of the runs made outside CI |
| `tests/` | pytest, with `tests/cases/` for own inputs and `tests/faults/` for planted patches |

## CI

`.ci/run` checks that the tools are present, installs the Python packages, builds every layout, runs `make test`, `make signoff`, `make check-hand`, `make check-wiring`, `make check-ir`, `make check-opamp`, `make check-opamp-folded` and `make check-buffered`, and prints `signoff/pending`. It fails when a test fails, when a sign-off run ends in `SIGNOFF FAIL`, when a figure departs from its hand calculation, when the sides of a common-centroid pair are wired unlike, when the extracted converter's current leaves its model, or when an op-amp or buffered converter figure departs from its second calculation.

The last whole run of `.ci/run` on a clean clone, held to two cores with `taskset -c 0,1` and with an empty HOME, took 2985 s on 2026-12-24 at commit 3a03944, which adds the folded-cascode op-amp's schematic, and ended green. Its parts, in summed check time for the sign-off runs: pytest 178 s in two processes (971 tests in 165 s beside the 64 of the planted faults in 178 s; one process took 397 s at ca3b841), `signoff run signoff/primitives.toml` on 26 cells with its eighteen fault entries 509 s, `signoff run signoff/tvc.toml` 656 s, `signoff run signoff/opamp.toml` 596 s, `signoff run signoff/tvc_buffered.toml` 973 s, and `signoff run signoff/opamp_folded.toml` on the schematic 194 s. The same work without the last tests took 2504 s at 21a6a37. A run at e366549 with the same circuits, took 4783 s with every part slower (pytest 401 s, the converter's unchanged run 1246 s); the cause was not found, and that run is over the plan's 60 minutes, though inside CI's limit of 120. Earlier runs on two cores: 3017 s at ca3b841, 2227 s at 0bb2f0d with the buffered converter's sign-off added, 1536 s at b328a11 before it; with all eight cores 079522e took 1134 s. The project's CI failed once on d1ef3d1 with exit 2 in a sign-off run that the printed part of its output did not name, which no run here repeated, and `.ci/run` now repeats each run's failed lines and verdict from `build/verdicts` at its end. The primitives' and the buffered converter's runs end in `SIGNOFF PASS`. The converter's ends in `SIGNOFF OPEN`, because one planted fault (ramp_min_l against ramp_linearity) escapes, the op-amp's because the locked noise goal names a figure that signoff does not give (a 'tool:' row of `signoff/pending`), and the folded cascode's because it has no layout yet, its input range is out of reach, and it has the same noise goal. `make mc500` is not part of CI.
