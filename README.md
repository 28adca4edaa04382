# dodrift

dodrift re-characterises sky130_fd_sc_hd combinational cells with ngspice so that you can time an aged (NBTI) corner in OpenSTA instead of adding a flat margin. It implements the canonical aging-aware gate model of the TUM aging talk ("Aging analysis on gate level", slide "Canonical gate model"), q_aged = q_fresh + Σ χ_m·ΔVth_m, with one sensitivity per transistor.

This release writes the fresh corner for eight cells and the aged corners `five_year_industrial` and `ten_year_harsh` for the six cells of the CI sample (nor3_1, mux2i_1, o211ai_2, xor2_1, nand2_1 and buf_1). Each library carries NLDM delay and transition tables and pin capacitances, and the six aged cells carry LVF sigma tables (`ocv_sigma_*`) at every corner. A cell that loses any arc at a corner is left out of that corner's libraries whole, so that a design using it fails at link instead of losing its paths in silence. At both aged corners this leaves nor3_1 alone in the libraries that you read (see "Sign-off"). A three-stage aged path is timed in OpenSTA against ngspice at every corner, Yosys maps designs with every written library, and the TUM aging talk's two comparisons are reported. fa_1 and inv_8 are built at the fresh corner only. Every part of the specification that is still open stands, with its reason, in `signoff/pending`, which CI prints.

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
make          # characterise the eight cells at fresh and the six cells of the CI sample at both aged corners, merge each corner and write the report
make check    # the test command: the CI sample, the written-library check, pytest, the capacitance cross-check, the held-out, slew-range, sigma, path and mapping proofs, the talk's comparisons, signoff and the list of unmet figures
```

`make` uses every core (`JOBS=N` sets the count). `make check` builds the CI sample (nor3_1, mux2i_1, o211ai_2, xor2_1, nand2_1 and buf_1) at every corner, and inv_8 at the fresh corner, and signs off its merged libraries with `signoff/dodrift.toml` and its per-cell libraries with `signoff/dodrift_cells.toml`. fa_1 is built only by `make`, and you judge every fresh cell with `signoff run signoff/dodrift_full.toml` (merged) and `signoff run signoff/dodrift_full_cells.toml` (per cell). `.ci/run` installs the Debian packages it needs and runs `make check`, and is what CI calls.

An aged corner is named after its profile in `profiles.toml`. Its cells are characterised after the fresh corner, because the aged tables start from the fresh ones. One command can build several corners in order, and each cell then goes on to its aged corners as soon as its own fresh tables are written, which keeps every core busy while the largest cell is still being refined:

```
dodrift characterise --corner fresh five_year_industrial ten_year_harsh --cells nor3_1 o211ai_2 --lvf nor3_1 o211ai_2
dodrift characterise --corner ten_year_harsh --cells nor3_1
dodrift prove heldout --corners five_year_industrial ten_year_harsh --cells nor3_1
dodrift prove sigma --corners fresh ten_year_harsh --cells nor3_1
```

`--lvf` names the cells whose fresh library carries LVF. An aged corner always carries it. `--fresh-only` names cells that skip the aged corners of the command.

The default workload is `workloads/probabilistic.toml` (SP 0.5 on every input pin). For another workload, add `workloads/<name>.toml` with an SP for every input pin of every cell and name the corner `<profile>__<name>`.

| output | contents |
|---|---|
| `build/lib/<corner>/<cell>.lib` | one complete library per cell, named `dodrift_<cell>__<corner>` |
| `build/lib/<corner>.lib` | the merged library of `make`, named `dodrift_sky130_fd_sc_hd__<corner>` |
| `build/lib/ci/<corner>.lib` | the merged library of the CI sample |
| `build/proof/<corner>/<cell>.lib` | the proof library: every arc of the cell that passed, named `dodrift_<cell>__<corner>__proof`, read only by the project's own proofs |
| `build/netlist/<corner>/<cell>.sp` | the netlist that signoff simulates: the kit's subcircuit unchanged at fresh, with a shift source on every gate at an aged corner |
| `build/tables/<corner>/<cell>.json` | every table with its grid, side states, refinement record and, at an aged corner, its held-out figures |
| `build/fit/<cell>.json` | the box, the 64 shift vectors and χ with its residuals for every entry |
| `build/devices/devices.json` | Vth and sigma_m of every device geometry of the eight cells |
| `build/sigma/<corner>/<cell>.json` | the local sensitivity of every entry, side state and transistor at the corner |
| `build/report/sigma.json` | the last sigma proof, a row for each figure |
| `build/path/<corner>.json` | the path proof of one corner: OpenSTA and ngspice arrivals, stage delays and the SDF readback; OpenSTA's files in `build/path/<corner>/` |
| `build/report/map.txt` | the mapping proof's table: library, design, mapper, cells used, equivalence and OpenSTA verdicts; Yosys and OpenSTA files in `build/map/` |
| `build/talk.json` | the talk's comparisons of each aged corner, with the fresh-slope and shared-drift libraries in `build/talk/<corner>/` |
| `build/report/summary.md` | stress probabilities with each aged corner's ΔVth, grids, capacitance, devices, χ, local sensitivities, drift, held-out errors, the sigma proof, the path, mapping and talk tables and sign-off verdicts (`dodrift report`) |

Nothing under `build/` is committed. `reports/summary.md` is the report of a whole `make JOBS=6` build of commit b23032e, with `make ci-libraries` and the four sign-off configurations run on it, and with `dodrift prove path`, `dodrift prove map` and `dodrift talk` of commit 16ded44 run on the same build, and its first lines name both commits. That build started from the deck cache of the `make -k check` run of commit 9a3608d, whose decks have the same text, so only fa_1, inv_8 and the Monte Carlo decks of the groups that CI does not prove ran in it. The committed `liberty/fresh/sky130_fd_sc_hd__nor3_1.lib`, `sky130_fd_sc_hd__mux2i_1.lib`, `sky130_fd_sc_hd__o211ai_2.lib` and `sky130_fd_sc_hd__xor2_1.lib`, and `liberty/<aged corner>/sky130_fd_sc_hd__nor3_1.lib`, are samples written by `dodrift characterise`, and signoff checks that each build reproduces them. The aged corners write no library of the other three cells, so they have no aged sample.

## Method

The shipped tt_025C_1v80 Liberty supplies the header (units, thresholds, derate, operating conditions, voltage map and the `ramp` driver waveform), each cell's pins, pg_pins, functions and timing groups, and the index grids. No table value or measured pin figure is read from it, and a header that lacks an attribute the writer needs, such as `delay_model`, fails the build. The model include keeps the `tt` section of `combined/sky130.lib.spice` with every file written out and only the two FET subcircuits that the cells use. A nor3_1 deck of one run took 0.12 to 0.14 s with it against 3.5 to 4.2 s with the whole section (three `ngspice -b` runs of each deck under `taskset -c 0`, in a clone of commit b2cf9f8). `tests/test_kit.py` checks on every `make check` that both give the same delay and slew to 1e-6.

A deck holds the cell, an ideal ramp on the related pin and DC levels on the side inputs. Each run of the fresh decks is two transients, one per input edge, each from its DC operating point, and a run of the aged decks takes only those that its point's tables need (see "Aged corners"). Delays are taken from 50% to 50%, transitions from 20% to 80%, and the input ramp sweeps the full swing in slew/0.6, which is the shipped driver waveform. The integration settings are `method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`. A run fails its deck when a measure is missing, when the output crosses its threshold twice in one edge (more than 0.5 ps apart) or when it ends more than 2% of the supply short of its rail. No value is ever substituted.

Side states are those input levels under which the output follows the related pin with the timing group's sense. A delay entry takes the slowest side state, and a transition entry takes the largest transition over the same states.

Every table starts on its shipped grid. Where bilinear interpolation of a grid cell's four corners misses the simulated centre by more than 2% or 0.8 ps, an axis point is added at the centre, and the new cells are tested in the same way. Each round splits only the worst cell, and cells tied with it. The miss of a cell is close to the sum of its two axes' shares, each the larger of the misses at the cell's two edge midpoints along that axis. The axis with the larger share is split. The other axis is split too where its share alone exceeds the bound, or where halving the larger share would still leave the cell over the bound and the smaller share is at least what halving leaves. A table that would need more than 24 points on an axis is not written and its arc is left out of the library.

An arc that is left out must stand in `signoff/pending` as `spec:arc:CELL/CORNER/PIN-OUTPUT/SENSE`, with the measured worst centre miss of each left-out table as the build printed it (for example `cell_fall ... 1.37 times its bound`). `dodrift pending --cells`, which `make` and `make check` run, fails when such a row is missing or lacks its figure, and when a row names an arc that was written.

A cell that loses any arc at a corner is left out of that corner's per-cell and merged libraries whole. OpenSTA drops every path through an input pin that has no timing arc and gives no warning, while a missing cell stops `link_design`, where you see it. Each sign-off configuration that judges the cell at that corner then needs a presence row, `NAME:liberty:CELL/CORNER/present`, that names every lost arc as `PIN-OUTPUT/SENSE`, and `dodrift pending` fails without it or when such a row names a cell that is written whole. The arcs of the cell that passed are still written, by the same writer, to its proof library under `build/proof/`. That file is never merged, installed, signed off or committed. The path proof and the talk's comparisons time the path with it, and the held-out and sigma proofs read it where the cell's own library is not written, so that a cell left out for an arc off the path does not stop them. Note that `signoff` and the slew-range proof read only the libraries that you read, so the arcs that stay in a proof library alone are judged against direct runs by the held-out proof and, for their sigma, by the sigma proof.

`dodrift prove libraries` runs after every merge and checks each per-cell and merged library that the build wrote. Each cell's timing groups must match the shipped cell's by related pin and timing sense, each group must hold `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` and, where the corner writes LVF, the four `ocv_sigma_*` tables on the same grid, and every input that an output's function names must have an arc to that output. OpenSTA 3.1.0 reads a positive-unate group that has only its falling tables with no warning and builds no rising arc, so a check by pin alone would not be enough.

Input capacitance is the charge that the ramp source delivers over the swing, divided by the supply, with the output at the smallest grid load. `dodrift capacitance` checks the written figure against a second simulation, in which the pin is charged from an ideal step through 20 kΩ and the charge is the time integral of the resistor's drop. The two must agree within 5%.

Decks are cached in `build/cache` under the SHA-256 of their text, and run in a pool of one-thread ngspice processes, each in a run folder of its own.

## Aged corners

| corner | largest ΔVth at P_stress = 1 | the TUM aging talk's validity region |
|---|---|---|
| `five_year_industrial` | 8% of the PMOS's \|Vth\| | 100 °C, 1.2 V, 5 years |
| `ten_year_harsh` | 17% of the PMOS's \|Vth\| | 125 °C, 1.32 V, 10 years |

Every corner is timed at the shipped tt conditions (1.80 V, 25 °C). A PMOS m is shifted by ΔVth = f·|Vth_m|·P_stress(m)^(1/6), where f is the profile's share and P_stress the talk's product of gate-low and path-to-supply probabilities. NMOS devices are not shifted. Vth is the gate-source voltage at which |I_D| = 100 nA·W/L with |V_DS| = 50 mV and V_SB = 0, found by a DC sweep of each device geometry under the kit's tt section. sigma_m is the spread of that Vth over 2000 instances under tt_mm (10 decks of 200, seeds 1 to 10). Each instance also prints the `delvto` that the kit drew for it, and the slope of Vth against `delvto` (0.90 to 0.91 for the PMOS and 1.01 to 1.02 for the NMOS, in the `make` build that `reports/summary.md` reports) carries the kit formula's `delvto` sigma to a Vth sigma. `dodrift characterise` refuses a geometry whose sigma_m lies more than 5% from the formula's sigma times the slope.

A shift is a DC source in series with the transistor's gate. It raises a PMOS gate and lowers an NMOS gate, so a positive shift weakens either type. It leaves out the change of body effect that a real threshold shift would bring.

Each PMOS's shift is drawn 64 times by a seeded Latin hypercube (`profiles.toml`) in the box from −3σ_m to 20% of |Vth| plus 3σ_m. A profile past the 20% ceiling is refused. Every NMOS is held at zero in the box, because no corner of this release shifts an NMOS. With the NMOS shifted by ±3σ_m as well (about ±100 mV on nor3_1), the fitted PMOS sensitivities of slow-input falling delays missed the unseen points by up to 1.35 times the bound (a one-off script on the build of this change, before commit 39d5152; the design review, case 27). One deck per vector runs every arc and side state. For every table entry and side state, `sklearn.linear_model.LinearRegression` fits the change from the unshifted sample, q − q_fresh, with no intercept. The line therefore passes through q_fresh, which is where the aged table q_fresh + Σ χ_m·ΔVth_m is anchored. The aged table takes the slowest side state of the aged entries, and the largest transition.

Every fresh run also records when its output settled, as the time from the start of its input edge to the output's last crossing of the level 2% of the supply short of its rail. An aged run lasts 1.5 times the settle time of the fresh run at the same arc, side state and point, plus the full input ramp, and keeps the fresh run's print step and largest time step. This holds for every run of the fit, screening, step, corner, held-out and Monte Carlo decks, the unshifted and fresh-netlist ones included. A weakened pull-up approaches the rail more slowly, and the settle check still fails a run that ends short of it. The window is not a multiple of the fresh one, because a largest time step that grows with the window moved nor3_1 C to Y cell_fall by up to 0.5 ps (the design review, case 38).

A run of the aged decks takes only the transients that the tables at its point need. Each table belongs to one output edge (cell_rise and rise_transition to the rising output, cell_fall and fall_transition to the falling one), and the refined grids of the two edges differ, so a written point on the falling tables' grid alone runs the input edge that makes the output fall and not the other. The written-grid decks (screening, corner, held-out, box and step decks) take the edges of the written tables at each point and cell centre, and the fit decks those of the fit grids. Each transient starts from its own DC operating point, so leaving one out does not move the other, and a both-edge run writes the same deck text as before. The fit and step records note, per table, the points where its edge ran, and a table's χ or sensitivity at any other point is interpolated on its fit grid as the plan states. Before, a written point of a falling table that lay on a rising table's fit grid took its falling χ from that point's own fit, which moved buf_1's aged fall transition by up to 0.33 ps (builds of buf_1 on core 0 from the working tree on top of commit b3004a6 before this change and with it, commit d47ff06).

The fit decks run on the shipped grid plus those added rows and columns where the ageing change bends. A screening deck at the box's far corner (every PMOS at the top of the box) and an unshifted deck run every written grid point and cell centre. For each table, the change (far corner less unshifted) at every written point is estimated by bilinear interpolation on the table's fit grid, which starts as the shipped grid. Each round adds the row or column of the written point that misses its estimate most, by more than 2% of its far-corner value or 0.8 ps, until none misses. χ and the local sensitivities at the other written points are interpolated on the table's fit grid. On nor3_1 the fit decks run 56, 56 and 78 points of A, B and C to Y, where they ran every written point (132, 143 and 182) before, and on mux2i_1 70, 70, 56 and 49 points of A0, A1, S and S+ to Y against 142, 142, 121 and 49 (builds of nor3_1 and mux2i_1 with and without this change, in `doc/budget.rst`).

A side state is left out of the fit and step decks at the four corners of a shipped grid cell where the unshifted and far-corner runs show it at least 10% faster than the slowest state (by 10% of the slowest state's magnitude) at all four corners in every table, and the cell holds no added row or column. A point keeps a state wherever a cell that it bounds keeps it, because interpolation needs it there. Before any fit deck runs, the corner runs of every profile at the corner's workload and the 16 held-out runs are read. They keep every side state, and a left-out state that any of them finds slowest at a point where it was left out is restored at every point of its arc. The fit and step decks then include it, so the arc is not left out for it. A corner of another workload can restore more states, and its fit then replaces the cell's fit record, so you must characterise the other corners again after it. The screen leaves nothing out on nor3_1, which has one state per arc, nor on mux2i_1, where each state of A0 and A1 to Y is the slowest of one output edge somewhere on the grid, and a run holds both edges.

The alpha-power baseline of the talk is fitted from one run with every PMOS shifted alike, and the report compares it with the canonical model. It gates nothing.

`dodrift prove heldout` runs the aged netlist directly at each corner's vector and at 16 unseen vectors, at every written grid point and side state. Each unseen vector is the shift that a workload and a profile give, drawn by a seeded Latin hypercube over an SP for every input pin and a profile share up to the 20% ceiling, so it is a vector that the fit never saw and that some corner can ask for. The worst entry of each table must lie within 5% or 2 ps of the direct run, whichever is larger. Four more vectors are drawn anywhere in the box, most of them with shifts that no workload gives (a lower PMOS of a stack shifted more than an upper one). Their errors are printed and reported but gate nothing, and on nor3_1 they reach 1.59 times the bound (the CI run of commit 39d5152). The proof also prints, reported only, the worst entry of each side state against the direct run of that same state, because the table judges its slowest state alone while every state within 3 sigma of it enters the sigma. In the `make -k check` run of commit 9a3608d, judged again at commit 8a82640, they reach 2.15 and 2.43 times the bound on o211ai_2 B1 and C1 to Y cell_fall and 1.26 to 1.29 on mux2i_1 A0 and A1 to Y, each at 1.5 ns and 0.5 fF in a side state far from the slowest there. `dodrift characterise` leaves an arc out of the aged library when any of its tables misses, and `dodrift prove heldout` fails when such an arc is written, or is missing from `signoff/pending` or its row does not quote the measured miss (for example `cell_fall ... 1.79 times its bound`).

Aged delay is judged against fresh entry by entry on the written arcs. An entry counts as modelled below fresh where it lies more than 0.2 ps (the bench's measurement resolution) below the fresh table. The direct run at the corner's vector is then compared with an unshifted run of the same window (the design review, case 30). With the doubled window of earlier releases the window alone moved an entry by up to 0.5 ps on nor3_1 C to Y cell_fall. With the sized window the unshifted run equals the fresh table at every written point of nor3_1 and mux2i_1 (case 38). Where the direct run is not below its unshifted run, the arc is left out of the corner's library and must stand in `signoff/pending` with its largest modelled drop (as `cell_fall ... N.NN ps below fresh`). Where the direct run is below too, the entry is a measured exception of the physics: on nor3_1 almost every falling delay becomes faster, because a weaker pull-up fights the falling output less. Each table with exceptions stands in `signoff/pending` as `spec:invariant:aged_not_below_fresh/CELL/CORNER/PIN-OUTPUT/TABLE`, quoting the entry count and the fresh, model, direct and unshifted values of its largest drop. The report lists them. The faster entries are written as measured, because a hold analysis needs them.

`max_capacitance` of an output is the load at which its largest transition reaches the largest slew index (1.5 ns), rounded down, or the largest load index where the transition stays inside. This holds at every corner, because the fresh nor3_1 tables already pass 1.5 ns at 45.5 fF of the 52.2 fF grid (the CI run of commit 39d5152). `dodrift prove slews`, which `make` and `make check` run on every written library, reads each library back and fails where a transition table exceeds the largest slew index at any written load up to `max_capacitance` or at `max_capacitance` itself.

## LVF sigma

The library of an aged cell carries `ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`, `ocv_sigma_rise_transition` and `ocv_sigma_fall_transition` beside each NLDM table, at every corner, the fresh one included. They give the local-mismatch sigma in ns on the grid of the table they belong to, with `sigma_type : "early_and_late"`.

The sigma of an entry is √(Σ_m (s_m·σ_m)²) over every transistor of the cell, NMOS included. Where more than one side state lies within three times the slowest state's sigma of the slowest, the sigma is Clark's statistical maximum over those states, with the covariance of two states Σ_m s_a,m·s_b,m·σ_m², folded one state at a time. The written mean stays the table entry. On mux2i_1 A0 and A1 to Y both states switch through the same transistors, so their correlation is near 1, and over the 798 entries of those arcs with both states written Clark's maximum lies within 0.998 to 1.003 of the slowest state's sigma at every corner (a one-off script on the `make JOBS=5` build of commit c94c371). σ_m is the Vth spread of the device's geometry under tt_mm (see "Aged corners"), and s_m is the transistor's local sensitivity at the corner. The fitted χ is not used, because it is the slope over the whole ageing box and not the slope at the corner, and because the box holds every NMOS still. For every parallel group of transistors (same type, size, gate net and channel nets), two step decks run the corner's netlist with each member's `delvto` moved, through `alter` of the BSIM4 instance, by σ_m over the geometry's slope, so that its Vth moves by σ_m in the direction that weakens it in one deck and the other way in the other. The difference of the two runs divided by 2σ_m is the group's sensitivity, and each member takes an equal share. A step one way alone read the sigma of nor3_1 C to Y rise transition at ten_year_harsh, 0.466527 ns and 0.5 fF, as 0.792 ps against a Monte Carlo of 1.066 ps, where both ways give 1.100 ps, because NMOS X3's effect on that transition is not linear over one σ_m (the design review, case 35). The step decks run every written point, in the side states that the fit keeps there. They do not take the fit grid, because that grid follows the PMOS ageing change alone, while the sigma of nor3_1 fall transitions rests on the NMOS of the switching input and bends like the fresh table. Interpolated on the fit grid it came out at twice the Monte Carlo's at added points (the design review, case 46). The deck prints `delvto` before and after every step, and a step that was not taken fails the build.

The step moves `delvto` and not the gate source that carries the ageing shift, because the kit's mismatch is a term of `delvto`. For the devices on the switching input the two differ in more than the drain current. On nor3_1 A to Y, at 0.122 ns and 5.1 fF, a gate-source step gave 0.70 ps per σ for the effect of X2 on the rise transition, where a regression over 1000 explicit `delvto` draws gave 1.27 ps, and −0.055 against +0.181 ps for X0 on the fall transition (the design review, case 32).

`dodrift prove sigma` runs 200 decks of the corner's netlist under tt_mm, each with its own seed, at the grid point of each timing group and output edge whose written delay sigma is nearest 5 ps. The sigma of the delay and of the transition of that edge, taken as the sample standard deviation over the 200 decks, is compared with the written tables, read back from the Liberty. They must agree within 1.5 ps, and the ratio of written to Monte Carlo sigma must lie within 0.75 to 1.25. `make check` proves the first written timing group of each timing sense of each cell, and `make` proves every timing group. Each sample takes, per point, the largest value over every side state, so the proof compares Clark's maximum with the spread of the per-sample maximum. On mux2i_1 the first negative-unate group is A0 to Y at fresh and S to Y at the aged corners, whose libraries leave A0 and A1 to Y out.

`make check` also proves o211ai_2 B1 to Y, the group of the CI sample with three side states, and there `dodrift prove sigma` judges Clark's maximum as well. On that group the states (A1, A2) = (1, 0) and (0, 1) switch through different NMOS of the pull-down, so their correlation is well below 1, and the 0.75 to 1.25 ratio cannot tell Clark's sigma from the slowest state's. The check runs at each output edge's proof point, and at the entry of that edge's delay and transition tables where the written sigma is the smallest share of the slowest state's own sigma (where Clark moves it most, chosen from the written model alone, among the points that both tables hold and where the slowest state's sigma reaches the 1.5 ps sigma bound, because below it the Monte Carlo's spread is as much the bench's resolution and the response's curvature as the linear parts). There it compares two ratios from the same 200 samples. The judged ratio is Clark's maximum over the states within 3 sigma of the slowest, from the written parts s·σ_m of each state at the state means that the Monte Carlo measured, over the slowest state's own sigma. The Monte Carlo's ratio is the spread of each sample's maximum over every side state over the spread of the slowest state's samples. The state means come from the samples because near a tie the ratio moves by about 0.02 for each picosecond between the two means (o211ai_2 B1 to Y fall transition at 1.5 ns and 52.67 fF), so the check judges Clark's maximum and the parts, not the means. The held-out proof judges the slowest state's mean only, so a model mean of another state is judged by no proof. Raised by 8 ps at o211ai_2 B1 to Y fall transition at its proof point, it writes a sigma 3.2% low and passes every gate, and that case stays in the tests as a listed miss. The written ratio, the LVF entry read back from the Liberty over the slowest state's sigma, is printed beside it with both sets of means, and the proof fails where the entry is not the model's sigma to the Liberty's rounding. The two ratios must agree within 3 standard errors of their difference plus the mean of that difference over sets drawn from the written model, which is not zero where the maximum never leaves the slowest state in 200 samples (a ratio of 1 exactly against Clark's 0.9999 or so). The error is the larger of two. One comes from the delta method on log R = (log s_M² − log s_S²)/2 over n samples, with Var(s_X²) = (m4_X − σ_X⁴)/n and Cov(s_M², s_S²) = (m22 − σ_M²σ_S²)/n, where m4 is each figure's fourth central moment and m22 the mean product of the two squared deviations, all taken from the samples, which gives Var(log R) = [(m4_M/σ_M⁴ − 1) + (m4_S/σ_S⁴ − 1) − 2(m22/(σ_M²σ_S²) − 1)]/(4n), or (1 − ρ²)/n for Gaussian figures of correlation ρ. Where the maximum seldom leaves the slowest state, the samples hold too few changes of state to show their own error, so the other error is the spread of the judged less the Monte Carlo's ratio over 2,000 seeded sets of 200 samples drawn from the Gaussian states that the written parts and the measured means give. With the delta method alone, a right model failed in up to 93% of seeded sets where the second state lay 1.5 sigma behind at correlation 0.9, and in 45% of replays of o211ai_2 B1 to Y fall transition at its proof point (the design review, case 53). The proof also prints, reported only, the judged ratio with the correlation of the states dropped. A left-out B1 to Y, or a corner at which the check did not run, fails the proof. `tests/test_sigma.py` replays three entries of o211ai_2 B1 to Y at fresh from their own written model. The right model fails in at most one of 20 seeded sets at each, and with the correlation dropped the proof point's fall transition fails in at least 19 of 20. At the point where Clark moves the sigma most (fall transition at 1.5 ns and 52.67 fF) 200 samples are too few. There the slowest state's sigma, 1.09 times Clark's, fails in 13 of 20 sets, and the correlation dropped, 0.91 times, in 8 of 20, so CI catches either fault there only on some seeds. Those two cases and a made-up tie where the two sigmas differ by 5% stay in the tests as listed misses.

Each Monte Carlo deck also prints the `delvto` that it drew for every transistor. The proof fits the samples on the draws and reports, beside each figure, the share of the spread that the fit explains and, for the transistor whose part differs most, the part of the written sigma beside the part that the Monte Carlo's own slope gives. These columns gate nothing. Before the steps were taken both ways, the step decks put the dominant transistor's part 3% to 11% above the Monte Carlo's (the design review, case 35).

In the `make` build that `reports/summary.md` reports, which proves every written timing group of the six aged cells (152 figures: 72 at fresh and 40 at each aged corner, where nand2_1, buf_1 and the left-out arcs are not written), the worst difference is +0.447 ps at fresh, +0.426 ps at five_year_industrial and +0.451 ps at ten_year_harsh, and the ratio of written to Monte Carlo sigma runs from 0.914 to 1.118 at fresh, 0.894 to 1.096 at five_year_industrial and 0.943 to 1.095 at ten_year_harsh. A linear fit on the draws explains 97.8% or more of every Monte Carlo spread that the proof measures. Every Clark check passes there, at each corner's proof and Clark points of o211ai_2 B1 to Y.

## Path, mapping and the talk's comparisons

`dodrift prove path` times a three-stage path in OpenSTA with the proof libraries of its three cells at each corner and checks it against one ngspice deck of the same corner's netlists. The path enters mux2i_1 at S (A0 = 0, A1 = 1), goes through o211ai_2 from A1 (A2 = 0, B1 = C1 = 1) and ends at xor2_1 X from A (B = 0). It enters at S and not at A0, because A0 and A1 to Y miss the held-out bound at both aged corners, while the two S to Y groups pass at every corner. The three cells are left out of both aged libraries that you read, and the proof fails by name if a proof library lacks an arc that the path times. OpenSTA picks the timing group of each stage from the tied inputs.

| net | capacitance (fF) |
|---|---|
| S (input, 0.15 ns transition) | 1.2 |
| n1 (mux2i_1 Y to o211ai_2 A1) | 2.6 |
| n2 (o211ai_2 Y to xor2_1 A) | 3.4 |
| X (output, with a 10 fF load) | 4.1 |

The proof writes the Verilog and a SPEF of the four nets, and `sta/path.tcl` reads them with `read_liberty`, `read_verilog`, `link_design` and `read_spef`, sets the input transition and the load, and reports the path for a rising and a falling launch at S. Each SPEF net joins its pins with a 0 Ω resistor and puts its capacitance on the driver, because OpenSTA 3.1 leaves a net whose pins are not joined without its SPEF capacitance and says nothing. The proof fails if any driver is unannotated or a stage's load is below its net's capacitance plus the Liberty capacitance of the pin it drives (or the load, on X). The same run writes an SDF, and a second run of the script reads the library, Verilog, SPEF and SDF again. Any warning or error in either run, a delay arc that the SDF leaves unannotated, or a readback arrival more than 0.05 ps from the first run fails the proof. The deck `decks/path.sp` drives S with an ideal ramp whose full swing is the transition over 0.6, as the library's driver waveform, and measures the arrival at X from 50% to 50%. OpenSTA's arrival must lie within 10% of the deck's at each corner and launch edge.

`dodrift prove map` maps ISCAS'85 c17 (`tests/cases/map/c17.v`) and a design of four gates on separate inputs (`tests/cases/map/own.v`) with each merged library, and a design of each cell's own function with that cell's own library. ABC maps first (Yosys's `abc -liberty`). The script turns off Yosys's on-disk cache of merged SCL files (`libcache -scl -disable`), because Yosys 0.69 keys that cache by the library's path and not its text, and a library rewritten at the same path was mapped to cells of the old one (`tests/test_map.py` maps two libraries written in turn at one path). Where ABC fails, Yosys's `extract` maps with the library's cells read as functions, and a buffer is placed with `insbuf`. ABC is never given a library in which an input of an output's function has no arc with `cell_rise` and `cell_fall` to that output, because ABC crashes on such a library, and the row then says which pin kept ABC from running. Where ABC is killed by a signal or exits with another status, the row gives the signal or the status before `extract` maps. Every mapped netlist is proven equal to its source with `miter` and `sat`, and OpenSTA times it with the same library, writes its SDF and reads it back, with no warning allowed. ABC needs an inverter, a two-input AND-class gate and a buffer in the library, which is why inv_8 is built at the fresh corner in CI. With the CI sample's fresh library, ABC maps c17 to six nand2_1 and the own design to one each of nor3_1, mux2i_1, o211ai_2 and xor2_1. ABC maps no one-cell library, which `extract` maps instead. Both aged merged libraries hold nor3_1 alone, so neither ABC nor `extract` maps c17 or the own design there, and those items stand in `signoff/pending` with what happened. A failed equivalence or an OpenSTA warning always fails the proof.

`dodrift talk` sets the path's degradation (aged arrival less fresh arrival) at each aged corner beside two simplifications that the TUM aging talk measures ("Aging analysis on gate level", slides "Degradation of critical path delay for ISCAS'85 benchmark circuits" and "Comparison: w and w/o individual transistor drifts"). The fresh-slope form times the path with the aged delay tables and the fresh transition tables, and the talk reports 24% less degradation without the aged output slope. The shared-drift form gives every PMOS of a cell the ΔVth of P_stress = 1 − (the mean SP of its inputs), written from the fitted χ without a new simulation, and the talk reports 20% more degradation without individual drifts. A direct ngspice run of the path at the shared drift is given beside it, and OpenSTA's arrival with the shared-drift library must lie within 10% of it, as the path proof asks of the written libraries. The fresh-slope and shared-drift libraries are mapped by Yosys with a design of each cell's function and proven equal, and every SDF that the command writes is read back by OpenSTA, with no warning allowed. The shares are reported only. The critical path of mapped c17 is not compared at the aged corners, because c17 maps to nand2_1, which both aged libraries leave out.

The figures below come from the `.ci/run` of a clean clone of commit 16ded44, with each corner's merged library. The same figures came from the `make` build of commit b23032e, from a build with the deck cache of commit 966004e, and from the `.ci/run` of a clean clone of commit b816816 with the proof libraries, whose tables are the same.

| corner | launch | OpenSTA (ns) | ngspice (ns) | error |
|---|---|---|---|---|
| fresh | rise | 0.56063 | 0.55810 | +0.45% |
| fresh | fall | 0.49810 | 0.49516 | +0.59% |
| five_year_industrial | rise | 0.61078 | 0.60280 | +1.32% |
| five_year_industrial | fall | 0.53405 | 0.52704 | +1.33% |
| ten_year_harsh | rise | 0.66697 | 0.66586 | +0.17% |
| ten_year_harsh | fall | 0.57423 | 0.56968 | +0.80% |

The 10% bound is wider than the ageing of the path at five_year_industrial. Timed with the fresh library, the path lies 7.00% (rise) and 5.49% (fall) below that corner's ngspice arrivals and passes, so at that corner the path proof cannot tell a fresh library from an aged one, and the held-out proof is what judges the aged tables. That case stays in `tests/test_path.py` as a listed miss. At ten_year_harsh the fresh library misses by 15.80% and 12.56% and fails (`dodrift prove path --library build/lib/ci/fresh.lib` at commit 4085dc9 on the build with the deck cache of commit 966004e).

| corner | launch | degradation, written (ps) | fresh slope (ps) | shared drift (ps) | ngspice, written (ps) | ngspice, shared drift (ps) | less without the aged slope (talk: 24%) | more with one drift (talk: 20%) | the same in ngspice | shared drift, OpenSTA against ngspice |
|---|---|---|---|---|---|---|---|---|---|---|
| five_year_industrial | rise | 50.15 | 48.67 | 49.82 | 44.71 | 44.49 | 3.0% | −0.7% | −0.5% | +1.30% |
| five_year_industrial | fall | 35.95 | 32.30 | 37.27 | 31.88 | 33.04 | 10.2% | 3.7% | 3.7% | +1.36% |
| ten_year_harsh | rise | 106.34 | 103.31 | 105.63 | 107.77 | 107.07 | 2.8% | −0.7% | −0.6% | +0.16% |
| ten_year_harsh | fall | 76.13 | 68.43 | 78.94 | 74.52 | 77.64 | 10.1% | 3.7% | 4.2% | +0.74% |

Both shares lie well below the talk's. At SP 0.5 on every input most PMOS of the three cells already sit at P_stress 0.5, so one shared drift is close to the individual ones, and the path's stages are short, so a slower input slope changes the next stage's delay little.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine. `signoff run signoff/dodrift.toml` judges the CI sample and `signoff run signoff/dodrift_full.toml` judges every cell that `make` builds. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

`make check` and `.ci/run` fail when a row of `signoff/pending` puts an accuracy gate (the kit median, the delay and slew checks, or a built accuracy proof such as the held-out proof) on the list, under any configuration in `signoff/`.

The aged corners of `signoff/dodrift.toml` set `unlike_kit`, because the kit ships no aged tables, so the kit median is judged at fresh only. Every cell of the CI sample is built at both aged corners, and an arc that misses the held-out bound is left out and stands in `signoff/pending` with its figure. All the misses sit at the slowest input and the lightest load, where a weakened pull-up fights the output less and the change of delay is not linear in the shifts: mux2i_1 A0 and A1 to Y (1.04 times the bound), o211ai_2 A2 and C1 to Y (1.13 and 1.92), xor2_1 B to X negative unate (1.20), nand2_1 A and B to Y (1.88 and 2.02) and buf_1 A to X (1.36), each on cell_fall or, for buf_1, cell_rise, at unseen vectors (the `make -k check` run of commit 9a3608d, and the same figures in the `.ci/run` of a clean clone of commit b816816). Each of those five cells is therefore left out of both aged libraries whole, which hold nor3_1 alone, and stands in `signoff/pending` as not present there with the arcs that took it out. Its other arcs stay in its proof library.

The `flip_chi_sign` fault negates χ of one nor3_1 PMOS, and `dodrift prove heldout` must then fail. The `variance_as_sigma` fault writes σ² in place of σ into the LVF tables, and `dodrift prove sigma` must then fail. signoff reads the LVF tables with OpenSTA but does not simulate them, so the sigma proof is the project's own.

## Design review

The review of the plan, with the failing case, severity, fix and covering test of each finding, is kept in `doc/design_review.rst`.
