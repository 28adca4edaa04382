Design review
=============

Before design work the plan was checked against the requirements by working concrete cases through it with the kit's netlists, tables and mismatch constants. Only faults that a failing case could show were kept. The plan was checked again after the fresh corner was built, with its grid and budget sections as they were changed then (cases 11 to 17). Cases 18 to 25 were found by this project's own runs and by reading its code, and their fixes change no rule of the plan. Cases 26 to 31 come from building the aged corners of nor3_1. The fixes of cases 26 to 30 change the plan's fit, held-out proof, invariant and ``max_capacitance`` rules. Each of these changes was given, with the requirements and the plan, to a reviewer who had no part in it, and cases 27 and 30 hold what the reviews showed. The figures of cases 26, 27 and 30 come from one-off scripts run on the nor3_1 build of this change before commit 39d5152, by this project and by the reviews, and the scripts are not committed. The figures of cases 28, 29 and 31 come from the same build. Case 31 is a fault of the writer. Cases 32 to 37 come from building the LVF tables of nor3_1. The fix of case 32 changes the plan's step decks, and the fix of case 33 its measurement of sigma_m. Both were given, with the requirements and the plan, to a reviewer who had no part in them, and cases 33 to 37 hold what that review showed, with its figures from its own decks. The figures of case 32 come from one-off scripts run on the nor3_1 build of commit e902aae, which are not committed. Cases 38 to 45 come from building the aged corners and LVF of mux2i_1. The fixes of cases 34 and 38 to 41 change the plan's windows, fit grid, side-state screen, sigma over side states and report, and case 45 is a measured miss of the model. These changes were given, with the requirements and the plan, to a reviewer who had no part in them, and cases 46 to 50 hold what that review showed, with figures from its own runs and Monte Carlo on the build of this change before case 46 was fixed. The before and after figures of cases 38 and 39 come from builds of nor3_1 and mux2i_1 at commit 7ad4928 and at this change, and from one-off scripts on them that are not committed. Cases 51 to 60 come from ageing the whole CI sample. Cases 51 and 52 are cases 19 and 20 of the review of the scale-out orders. The new Clark check, the runs of the needed output edges and the one command for every corner were given, with the requirements and the plan, to a reviewer who had no part in them, and the revised Clark check to a second one. Cases 53 to 59 hold what those reviews showed, with figures from their own scripts on made-up inputs and on the fresh o211ai_2 tables and step records of commit b3004a6. Cases 58 and 59 are listed misses, case 60 is the budget, and case 61 comes from the first CI run of the whole sample. Cases 62 to 67 come from building the path, mapping and talk comparisons, and cases 62 and 63 are cases 18 and 21 of the review of the scale-out orders. Their figures come from the proofs' own runs on a build of the CI sample with the decks of commit 966004e. The change was given, with the requirements and the plan, to a reviewer who had no part in it, and cases 68 to 70 hold what that review showed. The reviewer also found that Yosys mapped c17 without ``TMPDIR`` set, so the claim that ABC needs it, which this change first made, was dropped. Cases 71 to 73 bring in the whole-cell rule. Case 71 was found by synthesising a real design, held back from this project, onto the fresh cells and timing it with the aged libraries of commit 72d0afc, and cases 72 and 73 come from the review of the floor and whole-cell rules that followed. The change that builds the rule was given, with the requirements and the plan, to a reviewer who had no part in it, and cases 74 to 79 hold what that review showed, from its own calls of the changed functions on the tables of a build of commit 72d0afc and on the committed samples. Each was fixed before commit b816816.

Where the covering test or run does not exist yet, the row names the entry of ``signoff/pending`` that stands for it, and that entry states the rule.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - With only the six specified cells, Yosys's ABC has no two-input AND-class gate and no buffer and aborts on ISCAS'85 c17. Refined grids also break ABC's check that a table's index length matches its template.
     - blocker
     - nand2_1 and buf_1 are characterised and held in every library. The writer gives each table size its own ``lu_table_template``. A second mapped design must use nor3_1, mux2i_1, o211ai_2 and xor2_1.
     - ``tests/test_liberty.py`` (one template per size); ``dodrift prove map`` (case 62)
   * - 2
     - χ fitted over the aging box is the gradient at the box's centre. On fa_1 A to COUT falling, sigma from χ would lie 1.7 to 3 ps above Monte Carlo.
     - blocker
     - LVF uses local sensitivities from σ_m step decks at each corner's shift vector, one-sided at first and both ways since case 35. χ serves the aged tables only, and the sigma proof runs at every corner.
     - ``dodrift prove sigma`` at the three corners of nor3_1; ``spec:lvf`` for the other cells
   * - 3
     - At the central point inv_8 rising has a sigma of about 0.7 ps, so a 1.5 ps bound passes any written value, zero and variance included.
     - major
     - The proof's point is the one whose modelled sigma is nearest 5 ps, and the ratio of written to Monte Carlo sigma must lie within 0.75 to 1.25.
     - ``tests/test_sigma.py`` (a halved sigma, a swapped rise and fall table, each bound just past); the ``variance_as_sigma`` fault
   * - 4
     - Per-run cost grows with transistor count, so the CI sample forced by the path and fault proofs would take 52 to 125 minutes on 2 cores.
     - blocker
     - Sized windows with ``reltol=1e-3``, fit and step decks on the shipped grid only, the Monte Carlo loading the models once per sample, and a named CI sample held under 45 minutes.
     - the CI time of ``.ci/run`` under ``taskset -c 0,1`` in ``doc/budget.rst``
   * - 5
     - nor3_1 C to Y falling drops from 53 ps to 19 ps between 0.65 and 1.5 ns at 0.5 fF, and bilinear interpolation misses the midpoint by 6 ps.
     - major
     - Intervals are split until every cell centre is within 2% or 0.8 ps. An arc that does not converge within the limit of case 11 is left out and listed.
     - ``tests/test_grid.py``; the ``between`` items of ``signoff run``
   * - 6
     - The fitted line is 1.3% high at five_year_industrial and 1.9% low at the box's lower edge, beyond a 1% share for the fit.
     - minor
     - The arc bound is split as fit 2%, interpolation 2% (the midpoint target), simulator 0.5% and measurement 0.2 ps.
     - ``spec:proof:heldout``
   * - 7
     - Aged delay not below fresh, listed as a whole, fails from the first build, because nor3_1 falling at 1.5 ns drops from 45 ps to 17 ps when the pull-up weakens.
     - major
     - The invariant is judged per entry against the direct run. A drop that the direct run shows too is listed as a physical exception with its three values, and any other drop fails CI.
     - ``spec:invariant:aged_not_below_fresh``
   * - 8
     - nor3_1 at 1.5 ns and 52.2 fF reaches about 1.78 ns of transition at ten_year_harsh, past the last slew index, at a load that the library allows.
     - major
     - At aged corners ``max_capacitance`` is the load at which the largest aged transition reaches the last slew index.
     - ``spec:invariant:slew_range``
   * - 9
     - Tying the fitting box to the harshest profile means a new profile redraws all 64 vectors and moves committed samples past the 1% of ``[[rebuilt]]``.
     - minor
     - The box ceiling is fixed at 20% of \|Vth\| in ``profiles.toml``, and a profile beyond it is refused.
     - ``spec:part:profiles``
   * - 10
     - Treating the inverted select of mux2i_1 as independent of S gives a stress probability of 0.3125 for the PMOS on A0 at SP 0.5, where the true value is 0.375.
     - minor
     - P(C2) is evaluated over primary-input vectors, with internal nets as functions of them.
     - ``tests/test_structure.py`` (mux2i_1 at 0.375)
   * - 11
     - inv_8 A to Y falling with a slow input crosses zero delay between 15 and 20 fF, so the 0.8 ps floor binds over a wide band of loads. Re-simulation at ``reltol=1e-5`` moves no point by more than 0.28 ps, so the curvature is real, and no split policy fitted the table in 16 loads.
     - major
     - Each round splits the worst cells only. A cell is split on both axes where halving its larger share alone would leave it over the bound and the smaller share is at least what halving leaves. The limit is 24 points per axis, and the 2% or 0.8 ps target is unchanged. In the ``make JOBS=5`` run of commit b2cf9f8, inv_8 A to Y cell_fall converged at 14 slews and 18 loads (worst centre 0.80 of its bound), where commit a4f1227 had left it out at 12 slews and 18 loads (1.81).
     - ``tests/test_grid.py`` (a table that needs exactly 24 points converges, one that needs 25 is left out); ``signoff run signoff/dodrift_full.toml`` with inv_8, SIGNOFF PASS at commit b2cf9f8
   * - 12
     - An arc past the limit was written to a file that nothing read, and the build exited 0. Sign-off only notes a missing arc in kind models, so nor3_1 C to Y outgrowing the limit would vanish from the CI library with CI green.
     - major
     - ``dodrift pending --cells``, run by ``make check`` and ``make``, fails when an arc of a built cell is left out and no row ``spec:arc:CELL/CORNER/PIN-OUTPUT/SENSE`` names it with the measured miss of each left-out table. A row that names a written arc fails too.
     - ``tests/test_pending.py`` (a case that leaves nor3_1 C to Y cell_fall out, run through ``make pending``)
   * - 13
     - The pending check judged rows under ``dodrift`` only, so a ``dodrift_full:reference`` row could stand on the list with CI green.
     - major
     - The check judges rows under every configuration in ``signoff/``, by the name each configuration gives itself.
     - ``tests/test_pending.py`` (a planted ``dodrift_full:reference`` row, run through ``make pending``)
   * - 14
     - The per-cell libraries, offered as outputs, were read by neither OpenSTA nor Yosys. Only the merged library was.
     - minor
     - ``signoff/dodrift_cells.toml`` reads the CI sample's per-cell libraries whole in ``make check``, and ``signoff/dodrift_full_cells.toml`` reads every cell's. Each per-cell library has a name of its own (case 18).
     - ``make check``
   * - 15
     - The screen of side states saves time only where a group has several states, and the Monte Carlo per timing group and edge adds about 1,500 core-seconds, so the aged CI sample would take about 54 minutes on 2 cores before pytest, signoff and the path and mapping proofs.
     - major
     - In CI the Monte Carlo takes one timing group per arc class of each cell (8 groups instead of 18), and the full run keeps every group. The whole aged CI sample is measured on 2 cores before it is fixed.
     - ``spec:part:fit``, which states the rule; ``make check`` proves the first timing group of each timing sense
   * - 16
     - χ at added points is interpolated from the shipped grid exactly where refinement was needed. On nor3_1 C to Y falling at 1.5 ns and 0.5 fF ageing removes 28 of 45 ps by the contention that bends the fresh curve, so an interpolated change can miss by about 2 ps.
     - major
     - A screening deck at the box's far corner runs on the refined grid and its midpoints. The midpoint test is applied to the ageing change, and where it misses, that arc's fit and step decks also run on the added rows and columns.
     - ``spec:part:fit``, which states the rule; later the held-out proof at every point of the refined grid
   * - 17
     - On o211ai_2 B1 and C1 the state that hangs node a_487_297# on Y can pass the screen at 0.5 fF and fail it at the largest load, so a load added between them would have χ for that state at two of its four neighbours.
     - medium
     - A side state is left out per shipped grid cell (all four corners or none), never in a cell with added points. A corner or held-out run that finds a left-out state slowest restores it and refits.
     - ``spec:part:fit``, which states the rule; later the held-out proof with every side state
   * - 18
     - Every per-cell library was named ``dodrift_sky130_fd_sc_hd__fresh``. Read together, OpenSTA warned ``library dodrift_sky130_fd_sc_hd__fresh already exists`` (Warning 1140), seen when the nand2_1 and nor3_1 libraries of commit a4f1227 were read in one ``sta`` session.
     - minor
     - A per-cell library is named after its cell and corner (``dodrift_sky130_fd_sc_hd__nor3_1__fresh``), and the merge writes the corner's name.
     - ``tests/test_liberty.py``; ``signoff run signoff/dodrift_cells.toml``
   * - 19
     - A shipped header without ``delay_model`` wrote ``delay_model : "None"``, and the writer had its own default for it.
     - minor
     - The reader fails naming every missing header attribute, ``delay_model`` and ``capacitive_load_unit`` among them, and the writer has no default.
     - ``tests/test_shipped.py`` (a project-written library with one attribute removed at a time)
   * - 20
     - The shipped view kept every pin attribute, the shipped ``max_transition`` among them, which equals a table entry of the shipped file in two cells. The test of the view checked field names only.
     - minor
     - The view keeps ``power_down_function`` alone of the pin attributes. No number in the view may equal a table value of the shipped file or of a project-written case.
     - ``tests/test_shipped.py``
   * - 21
     - Every failing case of the capacitance comparison had the rise figure out of bounds, so a check of the rise figure alone passed them all.
     - minor
     - Cases with only one edge just past 5%, in both orders.
     - ``tests/test_capacitance.py``
   * - 22
     - Input capacitance is written but only delay and slew are simulated again tightly. A halved pin capacitance passes the arc checks and the path bound, and a user's short nets are then timed with nearly half their load.
     - major
     - Capacitance is the charge that the ramp source delivers over the swing, on the arc's first side state, at the slew nearest 50 ps and the smallest load. ``dodrift capacitance`` compares every input of nor3_1 with a second simulation (charge through a 20 kΩ resistor from an ideal step) within 5%. Matching the 50% delay of a known capacitor read 7 to 23% low on nor3_1 in the ``make check`` run of commit 3a53b7e, because the gate charge is not linear in voltage, so it is printed but does not gate. The CI run of commit b2cf9f8 gave the same 7 to 23%.
     - ``tests/test_capacitance.py``, run by ``make check``
   * - 23
     - The plan's CI budget was understated (4,800 s of decks, not 4,000, before refinement) and left out signoff, the fault runs and installation, putting the 60 minutes at risk.
     - major
     - Every CI stage is measured and budgeted in ``doc/budget.rst``, and the CI sample grows only when the measured total allows it.
     - ``doc/budget.rst``
   * - 24
     - Running both input edges in one transient left nor3_1's stack node partly discharged before the second edge, so A to Y rising came out 1.7% faster than sign-off's slowest history.
     - minor
     - Each edge is a transient of its own from the DC operating point.
     - the ``delay`` items of ``signoff run``
   * - 25
     - The refinement stopped after a fixed 63 rounds. Under the limit of 24 points with one split a round, inv_8 could need more than that and fail for a reason unrelated to its table.
     - minor
     - The round limit follows from the point limit: each split adds a point and takes at most two rounds, so 4 × 24 + 2 rounds. inv_8 took 23 rounds in the ``make JOBS=5`` run of commit b2cf9f8.
     - the ``make`` run of every cell
   * - 26
     - The plan fits q against the shift vectors with a free intercept and then adds χ·ΔVth to q_fresh, so the intercept's offset from q_fresh enters every aged entry. nor3_1 A to Y cell_fall at 1.5 ns and 0.5 fF missed its direct run at five_year_industrial by 1.07 times the bound this way.
     - minor
     - The line is fitted through the unshifted sample (``LinearRegression`` with no intercept on q − q_fresh), which is the least-squares χ of the model as written. The review found it no worse than the free fit on any vector it ran, and worse at one corner table (B to Y cell_fall, 0.91 against 0.76), inside the bound.
     - ``tests/test_fit.py``; ``dodrift prove heldout``
   * - 27
     - With the plan's box (every NMOS ±3σ_m, about ±100 mV on nor3_1) and 4 unseen vectors drawn anywhere in it, the proof's verdict rested on its seed. Seeds 1 to 5 each failed a written nor3_1 arc by up to 4.01 times the bound, and leaving one fit deck out at a time gave up to 4.35. On shifts that workloads give (PMOS only, falling down the stack) the misses were 1.00 to 1.35.
     - major
     - The box holds every NMOS at zero, because no corner of this release shifts an NMOS, so the NMOS range only bent the PMOS sensitivities. The proof gates on 16 unseen vectors that a seeded workload and profile share up to the ceiling give, and reports 4 vectors drawn anywhere in the box without gating (up to 1.59 times the bound on nor3_1). On 32 workload vectors of two seeds the worst tables were A to Y 0.77, B to Y 0.89 and C to Y 0.91. The second review ran held-out seeds 1 to 5 (worst 0.93) and 52 extreme workloads with SP 0 or 1 on a pin at shares 0.17 and 0.20 (worst 0.86). The next release's HCI drift shifts NMOS devices and must widen the box again, and sigma must keep coming from step decks, since χ holds no NMOS sensitivity.
     - ``tests/test_ageing.py``; ``dodrift prove heldout``
   * - 28
     - The fresh nor3_1 transition passes the largest slew index (1.5 ns) at 45.5 fF of the 52.2 fF grid, so with the plan's fresh ``max_capacitance`` (the largest load index) no slew-range test over every corner can pass.
     - minor
     - ``max_capacitance`` is the load where the largest transition reaches the largest slew index at every corner, rounded down, or the largest load index where it stays inside.
     - ``tests/test_model.py``; the committed nor3_1 samples under ``liberty/``
   * - 29
     - A run of nor3_1 at the box's far corner ended 38 mV short of its rail with the fresh transient window, against the 36 mV that the settle check allows.
     - minor
     - Aged runs take twice the fresh window. The review found every aged deck of nor3_1 within 0.3 mV of its rail.
     - the settle check of every run
   * - 30
     - Almost every nor3_1 falling delay becomes faster with ageing in the direct runs (89 to 182 entries a table), so the invariant holds for no falling table. Judged against the fresh table, two C to Y entries at five_year_industrial seemed modelled 0.15 and 0.27 ps below fresh where the direct run rose by 0.07 and 0.09 ps. The review showed that the direct run falls against an unshifted run of its own, doubled window, and that with no tolerance a workload with SP 1 on B would drop all three arcs, one for a modelled drop of 0.004 ps against an 11.5 ps bound.
     - major
     - A modelled drop counts past 0.2 ps, the arc bound's measurement share. The direct run is judged against an unshifted run of the same window. A written table whose entries drop in the model and the direct runs alike stands in ``signoff/pending`` with its entry count and the values of its largest drop. An arc with a modelled drop that the direct run does not show is left out of that corner and listed with the drop.
     - ``tests/test_heldout.py``; ``dodrift prove heldout``
   * - 31
     - The writer printed index values to 7 decimals, so the load of 1.08496 fF was written as 1.085 fF, and a table read back did not sit on the grid it was simulated on.
     - minor
     - Index values are written to 10 decimals, as the shipped file has them.
     - ``dodrift prove heldout``, which compares the written grid with the model's
   * - 32
     - The step decks of the plan raise a group's gate source, the way an ageing shift is applied, but the kit's mismatch is a term of ``delvto``. On nor3_1 A to Y at 0.122 ns and 5.1 fF, a gate-source step gave 0.70 ps per σ for the effect of X2 on the rise transition and −0.055 ps for X0 on the fall transition, where a linear regression over 1000 explicit ``delvto`` draws gave 1.27 and +0.181 ps. The fall transition sigma came out at 0.10 against the Monte Carlo's 0.21 ps, a ratio of 0.5.
     - major
     - Each step moves ``delvto`` of the group's members by ``alter`` of the BSIM4 instance, in the direction that weakens them. The ageing shift stays a gate source. The deck prints ``delvto`` before and after each step, and a step that was not taken fails the build. The review found ``alter`` equal, to every printed digit, to a model card with the shift written in, also after other runs and on an aged netlist.
     - ``tests/test_sigma.py`` (a stepped nor3_1 deck against a central difference); ``dodrift prove sigma``
   * - 33
     - sigma_m is a spread of Vth, but it was used as a ``delvto`` step. Vth follows ``delvto`` with a slope of 0.913 on the 1 µm PMOS and 1.011 on the 0.65 µm NMOS. The 200 draws of seed 1 also ran 6.5% (NMOS) and 4.1% (PMOS) above the kit's ``delvto`` sigma. Every NMOS part of the written sigma was 7.7% high and every PMOS part 4.9% low, and nor3_1 C to Y fall transition came out at 1.232 and 1.235 times the Monte Carlo against the 1.25 bound.
     - major
     - The slope dVth/d(``delvto``) of each geometry is fitted over the Monte Carlo instances, which print their draws, and each step moves ``delvto`` by sigma_m over the slope. sigma_m is the spread over 2000 instances (10 decks of 200, seeds 1 to 10), with a standard error of 1.6%. The hand check compares sigma_m with the formula's sigma times the slope, within 5%, and ``dodrift characterise`` refuses a geometry past it. In the ``make`` build of commit f230061 the nor3_1 proof then runs from 0.946 to 1.135 (every timing group, three corners).
     - ``tests/test_devices.py`` (the slope against a second simulation, the agreement just past 5%); ``dodrift prove sigma``
   * - 34
     - The sigma of an entry comes from the slowest side state alone. On fa_1 A to COUT at 0.01 ns and 0.5 fF two mirror states (76.78 and 77.23 ps) rest on different transistors, and the slowest state flips between samples. The written sigma would be 1.31 times the Monte Carlo's spread of the maximum, and 1.40 on the fall transition.
     - major
     - Where more than one side state lies within three times the slowest state's sigma of the slowest, the entry's sigma is Clark's maximum over those states, folded one state at a time with the covariance Σ s_a s_b σ_m² from the step decks, and the written mean stays the table entry. Built with mux2i_1, whose states of A0 and A1 switch through the same transistors, so that its Monte Carlo proof cannot tell Clark's maximum from the slowest state's sigma. fa_1 has no LVF yet.
     - ``tests/test_model.py`` (Clark's moments against 400,000 sampled pairs, with the correlation dropped and the sigma doubled as cases that must fail, and three states against sampling); ``tests/test_sigma.py`` (two independent states of equal delay give σ·√(1 − 1/π)); ``dodrift prove sigma`` on mux2i_1; ``spec:lvf`` for the ratio check on o211ai_2
   * - 35
     - The one-sided step is biased by more than the 2% of the plan's budget. Against central steps on nor3_1 at fresh the bias is +3.8% on A to Y fall delay, +6.5% on C to Y fall and A to Y rise transition, and +11.7% on C to Y rise transition at 0.122 ns and 17.6 fF.
     - medium
     - At first none, because central steps double the step decks. The proof reported, at each of its points, the transistor whose step-deck part differs most from the part that the Monte Carlo's own slope gives, and over the 36 points of the full nor3_1 proof in the ``make`` build of commit f230061 that difference ran from −0.17 to +0.39 ps. With mux2i_1, the full proof of nor3_1 C to Y rise transition at ten_year_harsh moved to 0.466527 ns and 0.5 fF, where the one-sided step read 0.792 ps against a Monte Carlo of 1.066 ps (0.743, past 0.75). X3, the NMOS of C, gave 0.566 ps one way against 0.932 ps by the Monte Carlo's own slope. The steps are now taken both ways and the sensitivity is their central difference, which gives 1.100 ps there (the ``make JOBS=5`` build of commit 22cdde9 and a one-off script on it). This adds the step decks' cost once more, about 575 core-seconds for nor3_1 and mux2i_1.
     - ``tests/test_sigma.py`` (a step that moves an entry by +1.6 ps one way and −0.4 ps the other, with the two ways swapped); ``dodrift prove sigma``
   * - 36
     - The proof's totals cannot tell the ``delvto`` steps from the gate-source steps that they replace. At the proof's points on nor3_1, gate-source steps gave ratios from 0.81 to 1.08, and the gain of case 32 shows only at transition sigmas near 0.2 ps.
     - medium
     - Every Monte Carlo sample prints the ``delvto`` it drew for each transistor. The proof fits the samples on the draws and reports the share of the spread that the fit explains (0.97 to 1.00 on nor3_1 in the same build) and, for the transistor whose part differs most, the written part beside the Monte Carlo's. These columns are reported only, and gate nothing.
     - ``dodrift prove sigma`` (reported columns); ``tests/test_sigma.py``
   * - 37
     - A transition sigma below about 1 ps is not linear in the draws. On inv_8 at 1.5 ns and 0.5 fF the fall transition has a Monte Carlo sigma of 0.426 ps, of which a linear fit explains 0.148 ps, also at ``reltol=1e-5``. Where such a point is the proof's, the ratio bound on transitions can fail.
     - medium
     - None. The ratio bound stays as it is. inv_8 has no LVF in this release, and its proof points will show whether the case arises.
     - ``spec:lvf``, for inv_8

   * - 38
     - Aged runs took twice the fresh window (case 29), and the largest time step, a fiftieth of the window, grew with it. Between an unshifted run in that window and the fresh table, nor3_1 C to Y cell_fall moved by up to 0.51 ps and the rise transitions of nor3_1 by up to 1.18 ps, and mux2i_1 A0 to Y rise transition by 1.81 ps, against a 2 ps bound (the nor3_1 and mux2i_1 build of commit 7ad4928).
     - medium
     - Each fresh run records the time from the start of its input edge to the output's last crossing of the level 2% of the supply short of its rail. The window of every aged run (fit, screening, step, corner, held-out and Monte Carlo, the unshifted and fresh-netlist runs included) is 1.5 times that time plus the full input ramp, with the fresh run's print step and largest time step. The settle check still fails a run that ends short of its rail. In the build of this change the unshifted run in the aged window equals the fresh table at every written point of nor3_1 and mux2i_1 to the printed digit, and the held-out worst of nor3_1 at five_year_industrial is A 0.69 and 0.82, B 0.76 and 0.80, C 0.76 and 0.87 (corner vector and unseen vectors), against 0.70 and 0.82, 0.76 and 0.80, 0.78 and 0.92 before. The review found the far-corner run of nor3_1 C to Y at 0.01 ns and 52.2 fF settling at 0.976 of the time at which the settle check reads, a margin of 2.4%, and no run of the plan harsher than the far corner.
     - ``tests/test_plan.py`` (the window by hand, the settle time of each output edge, a record without settle times); ``tests/test_bench.py``; ``dodrift prove heldout``
   * - 39
     - Where the ageing change of an arc missed its estimate from the shipped grid anywhere, the fit and step decks ran every written point of the arc, 132, 143 and 182 points on nor3_1 and 142, 142 and 121 on mux2i_1 A0, A1 and S to Y, although the change bent in a few rows only.
     - medium
     - For each table, a fit grid starts as the shipped grid, and each round adds the row or column of the written point whose ageing change (far corner less unshifted) misses its bilinear estimate on the fit grid most, by more than 2% of its far-corner value or 0.8 ps, until none misses. A point off both axes adds the axis along which it misses more. The fit and step decks run the union of the tables' fit grids (56, 56 and 78 points on nor3_1, and 70, 70, 56 and 49 on mux2i_1), and χ and the local sensitivities at the other points are interpolated on the table's own fit grid. The cell centres of the screening deck are reported only.
     - ``tests/test_plan.py`` (a change that bends in one row gains that row only, the worst row first, a row and a column in both orders, the 2 ps limit just past); ``tests/test_fit.py`` (interpolation on a fit grid with an added row); ``dodrift prove heldout``
   * - 40
     - A side state restored after the fit of the first aged corner would change the fit record that the second corner and the fresh LVF share, so the libraries of one build would rest on two fits, and ``dodrift prove heldout`` would judge a written corner against a model it was not written from.
     - medium
     - The screen of the plan is built per shipped grid cell, and a point keeps a state wherever a cell it bounds keeps it. The corner runs of every profile at the corner's workload and the 16 held-out runs, which keep every side state, run before the fit decks, and a left-out state that any of them finds slowest at a point where it was left out is restored at every point of its arc before the fit and step decks run. The held-out proof refuses a fit whose left-out state its corner runs find slowest. A corner of another workload can restore more states, and the other corners must then be characterised again. On nor3_1 and mux2i_1 the screen leaves nothing out.
     - ``tests/test_plan.py`` (10.0% and 9.9% at one corner in both orders, a cell with an added point, a planted held-out result that restores a state and refits it, garbled and missing screening results)
   * - 41
     - The report's held-out tables gave the worst over the corner's vector and the 16 unseen vectors, which the aged corners share, so both corners showed the same figure. The degradation ratio of the scale-out review had no second calculation, so an inverted ratio or the other edge would pass.
     - minor
     - Each corner's table gives the worst at its own vector and the median over the written grid of (model − fresh)/(direct − unshifted) where the direct change exceeds 1 ps, and the unseen vectors' worst is given once. The figure is reported only.
     - ``tests/test_heldout.py`` (nor3_1 A to Y cell_fall at 1.5 ns and 0.5 fF in the build of commit 7ad4928, (34.50 − 45.07)/(33.11 − 45.06) = 0.88, and a project-written cell_rise entry of 1.32); ``tests/test_report.py``
   * - 42
     - A grid midpoint was rounded by numpy's rule in the fresh refinement and by Python's once the grid was read back from its record, so the tie 0.00959105 pF became 0.009591 in one and 0.0095911 in the other. The aged runs of nor3_1 then found no fresh run to size their window from.
     - minor
     - Midpoints are rounded as Python floats in every stage.
     - ``tests/test_grid.py``
   * - 43
     - The held-out figures and the exception rows named a timing group by its pins alone, so mux2i_1 S to Y negative and positive unate shared one key, and the report printed one group's figures under both.
     - minor
     - A positive-unate group carries a + (S-Y+) in every figure key, report row and exception row.
     - ``dodrift report``; ``dodrift prove heldout``
   * - 44
     - Two mutations of the code survived every test: ``>=`` changed to ``>`` in ``model.reach``, and ``>`` changed to ``>=`` on exactly equal misses in ``ageing.worst_miss``.
     - minor
     - Tests at an exact equality at the first and at a later load, and with two exactly equal misses, fail on each mutant.
     - ``tests/test_model.py``; ``tests/test_heldout.py``
   * - 45
     - The linear model misses mux2i_1 A0 and A1 to Y cell_fall at 1.5 ns and 0.5 fF by 1.04 times the bound at unseen vectors 12 and 13 (model 29.06 against 26.98 ps, and 29.66 against 27.59 ps). The fit's own rms residual there is 1.9 to 2.1 ps, so the change is not linear over the box where a slow input meets a light load.
     - major
     - None in this release. Both arcs are left out of the aged libraries and listed with their figures, so the aged path through mux2i_1 A0 to Y cannot be timed until the model meets them.
     - ``dodrift prove heldout``; the ``spec:arc`` rows of mux2i_1
   * - 46
     - The step decks first ran on the fit grid of case 39, which follows the PMOS ageing change alone, and the sigma at other written points was interpolated on it. The sigma of nor3_1 fall transitions rests on X3, the NMOS of C, and bends like the fresh table (along 0.2823 ns it is 1.24, 4.98 and 8.43 ps at 24, 38 and 52 fF). At 0.466527 ns and 38.1244 fF, off the fit grid, the written C to Y sigma was 3.143 ps against a Monte Carlo of 1.401 ps at fresh (2.24), and A to Y 3.327 against 1.629 ps. 26 of 494 off-grid nor3_1 entries at fresh lay outside 0.75 to 1.25 of step decks run there. The sigma proof's point, nearest 5 ps, never reached them.
     - major
     - The step decks run every written point, in the side states that the fit keeps there, so no written sigma is interpolated. This costs about 4,800 runs more for nor3_1 and 10,800 for mux2i_1 over three corners. At the same point the written sigma is then 1.568 and 1.874 ps for C and A to Y at fresh, and 1.688 and 1.680 ps for C and B to Y at ten_year_harsh, against a Monte Carlo of 1.401, 1.629, 1.370 and 1.577 ps (ratios 1.12, 1.15, 1.23 and 1.07; a one-off 200-sample Monte Carlo, seeded as the proof's, on the nor3_1 and mux2i_1 build of commit 97db132).
     - the same Monte Carlo; ``dodrift prove sigma``
   * - 47
     - The side-state screen leaves nothing out on the CI sample. On mux2i_1 A0 and A1 to Y each state is the slowest of one output edge somewhere on the grid (state 0 passes the 10% test for cell_rise in 12 of 36 shipped cells and for cell_fall in none, state 1 the other way round), and on o211ai_2 B1 and C1 to Y the state (A1, A2) = (1, 1) passes for cell_fall in 35 or 36 cells but for cell_rise in none. The plan's saving of 430 to 540 core-seconds is therefore 0.
     - medium
     - None in this release. The budget holds the measured 0. A screen per output edge would need each edge to be a run of its own.
     - ``doc/budget.rst``; the fresh ``--lvf`` run of o211ai_2 in the review
   * - 48
     - A left-out state failed interpolation wherever any point of the fit grid lacked it, not only the corners of the cell that interpolation uses, and at fresh a state that the fresh table holds but the step decks left out raised a TypeError in the sigma. Neither path ran in CI, because of case 47.
     - medium
     - Interpolation checks the four corners of its own grid cell only, and a state without step sensitivities at an entry is skipped in its sigma.
     - ``tests/test_plan.py`` (a state left out at one far corner, and a fresh sigma with a state left out of the step decks)
   * - 49
     - The reported change miss of nor3_1 C to Y was 1.99, taken over the points of every table against one table's fit grid. On each table's own written points the worst is 0.94, and on its own centres 1.59.
     - minor
     - The figure is the worst at each table's own cell centres, estimated on its fit grid, and is reported only.
     - the fit record's ``change_miss``
   * - 50
     - The plan puts the check of Clark's ratio at o211ai_2 B1 to Y cell_fall. At the proof's point (0.2024 ns, 14.46 fF) the state means are 134.94, 148.33 and 122.32 ps, Clark gives exactly the slowest state's 4.977 ps, and Clark changes B1 to Y cell_fall by at most 0.2% anywhere. Clark matters at B1 to Y fall_transition at 1.5 ns and 52.67 fF, where it gives 0.855 of the slowest state's sigma, a dropped correlation 0.774, and a sampled maximum the same as Clark.
     - medium
     - None in this release. The check of Clark's ratio is to be placed where Clark moves the sigma most, when o211ai_2 is built.
     - ``spec:lvf``
   * - 51
     - Clark's maximum that no proof can see (the design review of the scale-out orders, case 19). On mux2i_1 A0 to Y both states switch through the same transistors, so Clark's sigma, the slowest state's and Clark's with the correlation dropped all pass 0.75 to 1.25. On o211ai_2 B1 to Y falling, the states (A1, A2) = (1, 0) and (0, 1) switch through different NMOS, and the ratio bound cannot tell their Clark sigma from the slowest state's either.
     - medium
     - ``dodrift prove sigma`` proves o211ai_2 B1 to Y in CI and judges Clark's ratio to the slowest state's sigma against the Monte Carlo's ratio of the spread of each sample's maximum to the slowest state's spread, from the same 200 samples, at each output edge's proof point and where Clark moves that edge's sigma most, within 3 standard errors. Case 50 placed the second point, because Clark equals the slowest state's sigma at the cell_fall proof point.
     - ``dodrift prove sigma`` in CI; ``tests/test_sigma.py`` (a dropped correlation fails on made-up states and on replays of o211ai_2 B1 to Y, a case just past the bound either way); the slowest state's sigma at a 5% tie of correlation 2/3 passes and is a listed miss there
   * - 52
     - Two rules for the CI sigma points (case 20 of the same review). The plan and the code took the first group of each timing sense per cell, which never reaches o211ai_2 B1 or C1, the only groups with three side states.
     - medium
     - One list: the first written group of each timing sense of each cell, plus o211ai_2 B1 to Y.
     - ``dodrift prove sigma`` in CI; ``tests/test_sigma.py`` (the groups chosen with B1 to Y added, and with a group left out)
   * - 53
     - The first form of the Clark check took its standard error from the samples' own moments alone. Where no sample's maximum leaves the slowest state, that error is 0, and where the maximum leaves it seldom it reads far too small. A right model then failed in up to 93% of seeded sets (second state 1.5 sigma behind at correlation 0.9), and in 45% of replays of o211ai_2 B1 to Y fall transition at its proof point (0.01 ns, 52.67 fF), where the second state is 1.27 sigma behind.
     - blocker
     - The error is the larger of the delta method's and the spread of the judged less the Monte Carlo's ratio over 2,000 seeded sets of 200 samples drawn from the written model.
     - ``tests/test_sigma.py`` (40 seeded sets at gaps of 1 to 2.5 sigma and correlations of 0.67 and 0.9, and 20 replays of three o211ai_2 entries, each allowing one failure)
   * - 54
     - The Clark check also judged the state means. At o211ai_2 B1 to Y fall transition at 1.5 ns and 52.67 fF the two states lie 1.9 ps apart, and 1 ps of error in either mean moves the written ratio by 0.022 to 0.025, about one standard error, while the held-out bound there is 23 ps.
     - medium
     - Clark's ratio is judged at the state means that the Monte Carlo measured, with the written parts. The written ratio at the model's means is printed beside it with both sets of means, and the proof fails where the LVF entry is not the model's sigma to the Liberty's rounding.
     - ``tests/test_sigma.py`` (a model whose mean is 2 ps off passes on samples drawn at the right means)
   * - 55
     - With runs of the needed output edges, a point that is a written point of one edge's table and the cell centre of the other edge's table ran one edge in each of two unshifted decks. Their results were joined point by point, so the centre's run replaced the written one and the screen failed with a KeyError on five of the six cells of the CI sample before any fresh library was written.
     - blocker
     - The two decks' results are joined per state and output edge.
     - ``tests/test_plan.py`` (a point run by both decks, in both orders); the CI build
   * - 56
     - ``dodrift prove heldout`` still built the class that the one-command characterise removed, and failed with a NameError. No test ran the command.
     - blocker
     - The proof builds its Ager as ``dodrift characterise`` does, so its direct decks keep the same text and come from the cache.
     - ``tests/test_names.py`` (every global name that a function of the package loads exists); ``make check``
   * - 57
     - The point where Clark moves an edge's sigma most could lie on the grid of one of the edge's two tables only, and the proof would then stop on the other table.
     - minor
     - The point is chosen among the points that both tables hold.
     - ``tests/test_sigma.py``
   * - 58
     - No proof judges the model mean of a side state that is not the slowest. The held-out proof compares the slowest state's entry, and the Clark check takes the means from the samples. At o211ai_2 B1 to Y fall transition at its proof point (0.01 ns, 52.67 fF), state 0's mean raised by 8 ps writes a sigma 3.2% low, which passes every gate.
     - major
     - None in this release. The Clark rows print the model's and the Monte Carlo's state means side by side, and ``dodrift prove heldout`` prints the worst entry of each side state against its own direct run, reported only (up to 2.43 times the bound, on o211ai_2 C1 to Y cell_fall at 1.5 ns and 0.5 fF in a state far from the slowest).
     - a listed miss in ``tests/test_sigma.py``
   * - 59
     - At the point where Clark moves o211ai_2 B1 to Y fall transition most (1.5 ns, 52.67 fF), 200 samples are too few. The slowest state's sigma written in place of Clark's (1.09 times) fails the Clark check in 13 of 20 seeded sets, and the correlation dropped (0.91 times) in 8 of 20, so CI catches either there only on some seeds. At the proof point the dropped correlation fails in at least 19 of 20.
     - medium
     - None in this release. More samples at the Clark points alone would raise the power.
     - two listed misses in ``tests/test_sigma.py``
   * - 60
     - The whole aged CI sample was projected at 60 to 62 minutes on every core, scaled to a 5 s nor3_1 deck, past the 45 minutes of the plan. o211ai_2 alone takes 44% of its ngspice time.
     - major
     - A run of the aged decks takes only the transients of the output edges whose tables hold its point (9% to 29% fewer transients on the written-grid decks of the CI sample), one ``dodrift characterise`` builds every corner so that no corner waits for the slowest cell of the one before, and ``pytest``, the device sweep and the held-out judgement were cut. The measured time is 51 to 61 minutes scaled, still past 45, and stands in ``signoff/pending``.
     - ``doc/budget.rst``; ``spec:ci:every_core``
   * - 61
     - In the ``make -k check`` run of commit 9a3608d the Clark check failed a model it should pass twice. At ten_year_harsh, the point where Clark moves the fall transition most was 0.6507 ns and 8.18 fF, where each state's sigma is 0.54 to 0.63 ps in the model and 0.80 to 0.81 ps in the Monte Carlo, and the judged ratio 0.7975 lay 0.143 from the Monte Carlo's 0.9408 against a bound of 0.136. At five_year_industrial and ten_year_harsh the fall delay's Clark point gave a judged 0.99999 against a Monte Carlo ratio of 1 exactly, with an error of 0, because no sample's maximum left the slowest state.
     - major
     - The Clark point is chosen among entries whose slowest-state sigma reaches the 1.5 ps sigma bound, and the bound adds the mean of the judged less the Monte Carlo's ratio over the sets drawn from the written model. Every Clark check of the CI sample and of the ``make`` build then passes.
     - ``tests/test_sigma.py`` (a point just below the 1.5 ps floor passed over, a maximum that seldom leaves the slowest state, the bias in the bound either way); ``dodrift prove sigma``
   * - 62
     - Case 18 of the review of the scale-out orders. The per-cell libraries were not mapped, and ABC stops on a library without a two-input AND-class gate and a buffer. Run here, Yosys 0.69's ABC also stops (status B) on a library without an inverter, which the CI sample lacked. Yosys 0.69 also keeps a merged SCL of each library on disk, keyed by the file's path and not its text, so a library rewritten at the same path mapped c17 to a22o_1 and o21a_1, cells of the kit's library that had stood at that path before.
     - major
     - ``dodrift prove map`` maps c17 and the own design with each merged library and each cell's function with its own library, by ABC and otherwise by ``extract`` with the cells read as functions (a buffer by ``insbuf``), with Yosys's SCL cache turned off. inv_8 joins the CI sample at the fresh corner. A merged library where c17 does not map, or where ABC does not map the own design to the four cells, stands in ``signoff/pending`` with what happened, and the proof fails on a missing or stale row.
     - ``tests/test_map.py`` (two libraries written in turn at one path among them); ``dodrift prove map`` in CI; ``spec:map:*``
   * - 63
     - Case 21 of the review of the scale-out orders. The fresh-slope path share had no second calculation, so the aged transition read in place of the fresh one would pass.
     - medium
     - A test reads the aged o211ai_2 A1 to Y table by hand at u1's fresh output transition and u2's load and compares it with OpenSTA's u2 delay in the fresh-slope form, and checks that the aged transition gives a value farther off than the tolerance. The degradation ratio test of case 21 is ``test_degradation_ratio_of_one_entry``.
     - ``tests/test_talk.py``; ``tests/test_heldout.py``
   * - 64
     - The aged path was planned through mux2i_1 A0 to Y, which both aged libraries leave out (1.04 times the held-out bound), so OpenSTA would find no path at the aged corners.
     - major
     - The path enters mux2i_1 at S with A0 = 0 and A1 = 1, whose two timing groups are written at every corner. OpenSTA chooses the negative-unate group from the tied inputs, and the proof fails when the report runs through any other edge than the one the ties give.
     - ``tests/test_path.py``; ``dodrift prove path`` at every corner
   * - 65
     - A SPEF net with a capacitance and no resistor is read by OpenSTA 3.1 without a warning and left out of the timing, so the path would be timed without its wires.
     - major
     - Each net of the proof's SPEF joins its pins with a 0 Ω resistor. The proof fails when OpenSTA reports an unannotated or partially unannotated driver, or a stage load below its net's capacitance plus the pin or port load that the net drives, and when the SDF read back leaves a delay arc unannotated or moves the arrival by more than 0.05 ps. Any OpenSTA warning or error fails.
     - ``tests/test_path.py`` (a SPEF that leaves a driver unannotated, an inner or outer stage load without its net's capacitance, a warning line, an SDF that leaves a delay arc unannotated); ``dodrift prove path``
   * - 66
     - The path bound of 10% is wider than the ageing of the path at five_year_industrial. OpenSTA with the fresh library lies 7.00% and 5.49% below that corner's ngspice arrivals and passes.
     - medium
     - None in this release. The held-out proof judges every aged table at that corner against direct runs, so the path proof adds the check of OpenSTA's reading of the written tables there, not of their ageing.
     - a listed miss in ``tests/test_path.py``; ``spec:test:test_fresh_library_at_five_year_industrial_fails``
   * - 67
     - The talk's comparisons need a library with fresh transitions and one with a shared drift. A fresh-slope library built on a different grid, or a shared-drift library whose fit did not match the written one, would report a share of the wrong thing.
     - medium
     - The fresh-slope library is read back and must hold the aged delay tables and the fresh transition tables exactly, with a template of its own where the grids differ. The shared-drift library is written only after the fit at the corner's own vector reproduces the written tables. A figure that cannot be made, or a written degradation of zero, fails ``dodrift talk``.
     - ``tests/test_talk.py``; ``dodrift talk`` in CI
   * - 68
     - The shared-drift figures had no second calculation. Written from the corner's own vector, or from twice the shared one, they would have printed a share of 0% or about +100% and no test or proof would trip. The direct run at the shared drift was printed and judged by nothing.
     - major
     - A test recomputes one shared-drift table entry by hand (xor2_1 A to X cell_rise at 1.5 ns and 76.9 fF, 1431.52 ps against 1434.30 ps at the corner's own vector and 1583.52 ps at twice the shared one) from a fit record cut from a build, and reads it back from the written Liberty. ``dodrift talk`` fails when OpenSTA's shared-drift arrival lies more than 10% from its own ngspice run (+0.16% to +1.36% here), and ``check_fit`` has tests of a table 1e-9 ns off and of a record with no vector.
     - ``tests/test_talk.py``; ``dodrift talk``
   * - 69
     - The stage-load check of the path proof took the net's capacitance alone as its floor. The pin that each inner net drives adds about 3.8 fF, more than n1 (2.6 fF) or n2 (3.4 fF), so a SPEF whose inner net OpenSTA dropped would pass that check, and only the unannotated-driver count caught it.
     - minor
     - The floor is the net's capacitance plus the smaller of the rise and fall capacitance of the pin it drives, read from the libraries, or the load on X.
     - ``tests/test_path.py`` (either inner stage without its net's capacitance, a load just inside and just past the floor)
   * - 70
     - A ``spec:map`` row that names no design or cell (a renamed design) passed the mapping proof and ``dodrift pending``, and an aged cell whose library was missing was skipped as not characterised. The talk's fresh-slope and shared-drift libraries were not mapped by Yosys, and its SDF files were not read back.
     - minor
     - The mapping proof refuses a row at a judged corner that names nothing it judged, and takes the aged cells from ``--aged-cells``, so that only a cell built at the fresh corner alone is skipped there. ``dodrift talk`` maps every library it writes with a design of each cell's function, proves it equal and reads every SDF back.
     - ``tests/test_map.py``; ``tests/test_talk.py``
   * - 71
     - A cell with a left-out arc was still written, with input pins that had no arc. OpenSTA drops every path through such a pin and says nothing. A design held back from this project, mapped onto the fresh cells and timed with the aged libraries of commit 72d0afc plus the two missing cells, linked with no warning and a clean ``check_setup``, and its worst slack came out 1.07 ns better than fresh, on paths through mux2i_1 A0 and A1, o211ai_2 A2 and C1 and xor2_1 B. ABC crashes on such a library (a segmentation fault in ``&nf``, an assertion on a zero delay in ``map``).
     - blocker
     - A cell that loses any arc at a corner is left out of that corner's per-cell and merged libraries whole, so that a design using it fails at link. ``dodrift pending`` requires a presence row under every configuration that signs the cell off at that corner, naming each lost arc, and refuses a presence row of a cell that is written whole. The mapping proof never hands ABC a library with an input pin that has no arc to its output, and where ABC is killed by a signal or exits non-zero its row gives the status before ``extract`` maps.
     - ``tests/test_liberty.py`` (a cell that lost one arc, none, or every arc); ``tests/test_pending.py`` (a missing presence row, one that does not name the lost arc, one for a cell written whole); ``tests/test_map.py`` (a library with a pin that has no arc, a group with no ``cell_rise``, a mapper killed by SIGSEGV and one that exits with status 3); ``dodrift pending`` in CI
   * - 72
     - The whole-cell rule against the path proof. If xor2_1 B to X (off the path) or mux2i_1 A0 to Y stays out at a corner, the cell leaves that corner's libraries, the path cannot be linked, and CI fails with no row it may list. The talk's comparisons and Clark's check stop in the same way.
     - major
     - Every cell with an arc that passed also gets a proof library, ``build/proof/<corner>/<cell>.lib``, from the same writer and under a library name of its own, holding every arc that passed. It is never merged, installed, signed off or committed. The path proof and the talk time the path with the stage cells' proof libraries, and the sigma and held-out proofs read the proof library where the cell's own is not written. A miss on an arc that the path times still fails the path proof, by name.
     - ``tests/test_path.py`` (an arc off the path taken out still times, an arc on it taken out fails); ``tests/test_liberty.py`` (the proof library holds the cell whose other arc was left out, and the user's libraries do not); ``dodrift prove path``, ``dodrift talk`` and ``dodrift prove sigma`` at both aged corners in CI, where mux2i_1, o211ai_2 and xor2_1 are left out
   * - 73
     - An arc lost on one output edge passes a check by pin. OpenSTA 3.1.0 reads a ``positive_unate`` group with only ``cell_fall`` and ``fall_transition`` with no warning and builds no rising arc, and a check that every input pin has some arc to the output passes it.
     - medium
     - ``dodrift prove libraries`` runs after every merge in ``make`` and ``make check`` on each per-cell and merged library. It compares each written cell's timing groups, by related pin and timing sense, with the shipped cell's, requires the four NLDM tables in every group and, where the corner writes LVF, the four sigma tables on the same grid, checks each table's shape against its indices, and fails on a cell with an input of an output's function that has no arc to that output.
     - ``tests/test_written.py`` (a group removed, ``cell_rise`` removed from a ``positive_unate`` group, a sigma table removed, a short row, a garbled or missing library, an input with no arc); ``dodrift prove libraries`` in CI
   * - 74
     - The list of unmet figures did not follow the rule. The presence rows of nand2_1 and buf_1 named no lost arc, and mux2i_1, o211ai_2 and xor2_1 at both aged corners had none, so ``dodrift pending`` and both ``signoff run`` calls would fail on the first build. The ``spec:map`` rows of the aged corners still quoted a mapping onto four cells, while each aged merged library now holds nor3_1 alone.
     - blocker
     - The twelve presence rows were added and the eight old ones name each lost arc. The four ``spec:map`` rows quote what the mapping proof now gives.
     - ``dodrift pending`` and ``dodrift prove map`` in CI; both ``signoff run`` calls ending in OPEN on listed rows
   * - 75
     - ``dodrift prove libraries`` keyed a timing group by related pin, pin and timing sense only. A group whose ``timing_type`` reads ``combinational_rise`` passed, though OpenSTA then builds the falling-output arc of nothing, and a sigma table of ``sigma_type`` ``early`` passed with no late sigma.
     - medium
     - The key holds ``timing_type`` too, compared with the shipped cell's, and every sigma table must be ``early_and_late``.
     - ``tests/test_written.py`` (a planted ``combinational_rise`` group and a planted ``sigma_type : "early"``)
   * - 76
     - ``dodrift prove sigma`` skipped a cell as having lost every arc when its library file was missing, whatever its table record said, so a deleted proof library of a cell with passing arcs passed beside other cells. ``dodrift prove libraries`` likewise took a missing per-cell file as left out without reading the record.
     - minor
     - The sigma proof skips a cell only where its record keeps no arc, and fails on a missing library otherwise. The library check fails where the record keeps every arc and the library is missing, where the record loses an arc and the library is written, and where the record is missing.
     - ``tests/test_written.py`` (each of the three); ``tests/test_liberty.py`` (the arcs a record keeps)
   * - 77
     - The fixtures of the talk's tests were the deleted aged samples under another name, while their generator said that it copies the proof libraries unchanged.
     - minor
     - They were written again by ``tests/cases/talk/generate.py`` from a build of this change.
     - ``tests/test_talk.py`` (the proof library's name in the fresh-slope library)
   * - 78
     - The presence rule did not follow signoff's key rules. A row with ``*`` in NAME or ITEM was refused, a row that named an arc the library writes was accepted, and a ``*.limits.toml`` file that a configuration includes would have been taken as a configuration of its own.
     - minor
     - A row with ``*`` covers every key it matches, a pattern row that covers only cells written whole must go, a row that names a written arc as ``PIN-OUTPUT/SENSE`` is refused, and limits files are read only through the configuration that includes them.
     - ``tests/test_pending.py`` (two pattern rows, a row naming a written arc, a pattern over a cell written whole, an included limits file)
   * - 79
     - Smaller points. The record was saved before the old libraries were removed, so an interrupted run could leave a whole library beside a record that loses an arc. The mapping proof dropped every error line that named a path, and with it the return code of an ABC process that crashed on its own (``failed: return code 139``). The README did not say that signoff and the slew-range proof do not read the proof libraries.
     - minor
     - Both libraries are removed before the record is saved. Paths in Yosys's error lines are cut to their file names, which keeps the message the same from run to run and keeps the return code. The README says that the arcs kept in a proof library alone are judged by the held-out and sigma proofs.
     - ``tests/test_map.py`` (a message with a temporary path, read from two temporary folders); ``tests/test_liberty.py`` (a later build that loses an arc leaves no library; an interrupted build is not tested)
