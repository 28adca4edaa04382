# dodrift

dodrift re-characterises sky130_fd_sc_hd combinational cells with ngspice so that you can time an aged (NBTI) corner in OpenSTA instead of adding a flat margin. It implements the canonical aging-aware gate model of the TUM aging talk ("Aging analysis on gate level", slide "Canonical gate model"), q_aged = q_fresh + Σ χ_m·ΔVth_m, with one sensitivity per transistor.

This release builds the fresh corner: the structural reader with its NBTI stress probabilities, the transient bench, grid refinement and the Liberty writer. It writes NLDM delay and transition tables and pin capacitances for the fresh corner only. The aged corners, the χ fit, the LVF sigma tables and the proofs that rest on them are not built yet, so no library written now carries an aged table or an `ocv_sigma` table. Every part of the specification that is still open stands, with its reason, in `signoff/pending`, which CI prints.

## Requirements

| tool | used for |
|---|---|
| ngspice | every simulation, one thread per run |
| OpenSTA (`sta`) and Yosys | reading the written Liberty, through `signoff` |
| `signoff` | the project's sign-off; see below |
| Python 3.11 | the package and its tests |
| `$PDK_ROOT` holding sky130A | cell netlists, LEF, `libs.tech/combined` models and the shipped tt_025C_1v80 Liberty |

The Python packages (networkx, numpy, scipy, scikit-learn, liberty-parser, matplotlib, tqdm and pytest) all come from PyPI, and none had to be replaced by a near equivalent. `make` installs them into `.venv`.

## Running

On a fresh machine you need two commands:

```
make          # characterise the eight cells at the fresh corner and merge build/lib/fresh.lib
make check    # the test command: the CI sample, pytest, the capacitance cross-check, signoff and the list of unmet figures
```

`make` uses every core (`JOBS=N` sets the count). `make check` builds the CI sample (nor3_1, mux2i_1, o211ai_2, xor2_1, nand2_1 and buf_1) and signs off its merged library with `signoff/dodrift.toml` and its per-cell libraries with `signoff/dodrift_cells.toml`. fa_1 and inv_8 are built only by `make`, and you judge every cell with `signoff run signoff/dodrift_full.toml` (merged) and `signoff run signoff/dodrift_full_cells.toml` (per cell). `.ci/run` installs the Debian packages it needs and runs `make check`, and is what CI calls.

| output | contents |
|---|---|
| `build/lib/<corner>/<cell>.lib` | one complete library per cell, named `dodrift_<cell>__<corner>` |
| `build/lib/<corner>.lib` | the merged library of `make`, named `dodrift_sky130_fd_sc_hd__<corner>` |
| `build/lib/ci/<corner>.lib` | the merged library of the CI sample |
| `build/netlist/<corner>/<cell>.sp` | the netlist that signoff simulates; at the fresh corner this is the kit's subcircuit unchanged |
| `build/tables/<corner>/<cell>.json` | every table with its grid, side states and refinement record |
| `build/report/summary-<corner>.md` | stress probabilities, grids, capacitance, cost and sign-off verdicts (`dodrift report`) |

Nothing under `build/` is committed. The committed `liberty/fresh/sky130_fd_sc_hd__nor3_1.lib` is a sample written by `dodrift characterise`, and signoff checks that each build reproduces it.

## Method

The shipped tt_025C_1v80 Liberty supplies the header (units, thresholds, derate, operating conditions, voltage map and the `ramp` driver waveform), each cell's pins, pg_pins, functions and timing groups, and the index grids. No table value or measured pin figure is read from it, and a header that lacks an attribute the writer needs, such as `delay_model`, fails the build. The model include keeps the `tt` section of `combined/sky130.lib.spice` with every file written out and only the two FET subcircuits that the cells use. A nor3_1 deck of one run took 0.12 to 0.14 s with it against 3.5 to 4.2 s with the whole section (three `ngspice -b` runs of each deck under `taskset -c 0`, in a clone of commit b2cf9f8). `tests/test_kit.py` checks on every `make check` that both give the same delay and slew to 1e-6.

A deck holds the cell, an ideal ramp on the related pin and DC levels on the side inputs. Each run is two transients, one per input edge, each from its DC operating point. Delays are taken from 50% to 50%, transitions from 20% to 80%, and the input ramp sweeps the full swing in slew/0.6, which is the shipped driver waveform. The integration settings are `method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`. A run fails its deck when a measure is missing, when the output crosses its threshold twice in one edge (more than 0.5 ps apart) or when it ends more than 2% of the supply short of its rail. No value is ever substituted.

Side states are those input levels under which the output follows the related pin with the timing group's sense. A delay entry takes the slowest side state, and a transition entry takes the largest transition over the same states.

Every table starts on its shipped grid. Where bilinear interpolation of a grid cell's four corners misses the simulated centre by more than 2% or 0.8 ps, an axis point is added at the centre, and the new cells are tested in the same way. Each round splits only the worst cell, and cells tied with it. The miss of a cell is close to the sum of its two axes' shares, each the larger of the misses at the cell's two edge midpoints along that axis. The axis with the larger share is split. The other axis is split too where its share alone exceeds the bound, or where halving the larger share would still leave the cell over the bound and the smaller share is at least what halving leaves. A table that would need more than 24 points on an axis is not written and its arc is left out of the library.

An arc that is left out must stand in `signoff/pending` as `spec:arc:CELL/CORNER/PIN-OUTPUT/SENSE`, with the measured worst centre miss of each left-out table as the build printed it (for example `cell_fall ... 1.37 times its bound`). `dodrift pending --cells`, which `make` and `make check` run, fails when such a row is missing or lacks its figure, and when a row names an arc that was written.

Input capacitance is the charge that the ramp source delivers over the swing, divided by the supply, with the output at the smallest grid load. `dodrift capacitance` checks the written figure against a second simulation, in which the pin is charged from an ideal step through 20 kΩ and the charge is the time integral of the resistor's drop. The two must agree within 5%.

Decks are cached in `build/cache` under the SHA-256 of their text, and run in a pool of one-thread ngspice processes, each in a run folder of its own.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine. `signoff run signoff/dodrift.toml` judges the CI sample and `signoff run signoff/dodrift_full.toml` judges every cell that `make` builds. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

`make check` and `.ci/run` fail when a row of `signoff/pending` puts an accuracy gate (the kit median, the delay and slew checks, or a built accuracy proof) on the list, under any configuration in `signoff/`.

## Design review

The review of the plan, with the failing case, severity, fix and covering test of each finding, is kept in `doc/design_review.rst`.
