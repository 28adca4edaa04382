CI budget
=========

CI must end within 60 minutes on 2 cores, and the project keeps it under 45 to leave room. Every figure below was measured on this machine with ``taskset``, so that each stage ran on the cores CI has.

Measured stages
---------------

A clean clone of commit f230061 was run as ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``, with a time stamp on every line of its output. It passed, and ``make check`` took 687 s. The stage times below are read off those time stamps.

.. list-table::
   :header-rows: 1

   * - stage
     - seconds
     - notes
   * - virtual environment and Python packages
     - 29
     - no pip cache, since HOME is empty
   * - Vth, sigma_m and slope of the six device geometries
     - 118
     - one DC sweep deck and 60 Monte Carlo decks of 200 devices (10 seeds per geometry)
   * - ``dodrift characterise`` and ``dodrift merge`` of the CI sample at fresh
     - 115
     - grid refinement included, and for nor3_1 the far-corner screen and 6 step decks (30 s)
   * - nor3_1 at five_year_industrial
     - 241
     - 64 fit decks on every written grid point (212 s), the corner, 16 unseen, 4 box and unshifted decks, and 6 step decks (15 s)
   * - nor3_1 at ten_year_harsh
     - 26
     - the fit decks come from the cache, so only the corner deck and 6 step decks (14 s) run
   * - ``pytest``
     - 42
     - 555 tests
   * - ``dodrift capacitance``, ``dodrift prove heldout`` and ``dodrift prove slews``
     - 8
     - every direct deck of the held-out proof comes from the cache
   * - ``dodrift prove sigma``
     - 31
     - 600 Monte Carlo decks, one per sample and corner, each with one run of nor3_1 A to Y at the rise point and one at the fall point
   * - ``signoff run signoff/dodrift.toml``
     - 70
     - three corners, with the ``stress_on_nmos``, ``flip_chi_sign`` and ``variance_as_sigma`` faults (66 s)
   * - ``signoff run signoff/dodrift_cells.toml``
     - 4
     - the per-cell libraries
   * - ``dodrift pending``
     - 1
     - the list of unmet figures and the left-out arcs of every built cell and corner

The clean clone of commit 39d5152, before the LVF tables, passed in 563 s. The LVF tables of nor3_1 added 124 s. The device Monte Carlo grew from 200 to 2000 instances a geometry (100 s more), and the 18 step decks (59 s), the sigma proof (31 s), the new tests (21 s) and the ``variance_as_sigma`` fault (22 s) came on top, while the far-corner screen moved from the five_year_industrial stage to the fresh one. The fault moves the proof's points, so its 600 Monte Carlo decks run again in the fault's copy. The clean clone of commit b2cf9f8, with the fresh corner alone, passed in 165 s.

One deck per cell
-----------------

``dodrift budget`` times one uncached fresh deck per cell on the shipped 7 by 7 grid, with every arc and side state, on one core. The machine's speed varies by a factor of 2 to 4 from day to day, so every CI time on this page stands beside a nor3_1 deck of the same session, and a time is judged scaled to a nor3_1 deck of 5 s. The figures below are from commit 1276d11 on core 0, while cores 2 to 7 ran the budget builds of the next section. The nor3_1 deck took 1.94 to 2.79 s in that session, the higher figure while the other cores were busy.

.. list-table::
   :header-rows: 1

   * - cell
     - arcs with side states
     - runs
     - seconds
     - ms a run
   * - nor3_1
     - 3
     - 147
     - 1.94
     - 13.2
   * - mux2i_1
     - 6
     - 294
     - 6.52
     - 22.2
   * - o211ai_2
     - 8
     - 392
     - 12.49
     - 31.9
   * - xor2_1
     - 4
     - 196
     - 4.32
     - 22.0
   * - nand2_1
     - 2
     - 98
     - 0.99
     - 10.1
   * - buf_1
     - 1
     - 49
     - 0.61
     - 12.5

A run is two transients, one per input edge. fa_1 (74.26 s, 84.2 ms a run) and inv_8 (1.48 s, 30.2 ms a run) were last timed on a day when nor3_1 took 2.69 s (commit 115d266).

Aged corners
------------

The ageing work of a cell is every deck beyond its fresh refinement: the screening and unshifted decks, the corner and held-out decks, the 64 fit decks, the step decks of every corner and the box vectors. The table gives it for nor3_1 and mux2i_1, with the decks that ran (not those the cache answered), their runs and their seconds of ngspice, which are core-seconds because each deck runs on one core. Each row is a build of both cells from an empty build folder (fresh with LVF, both aged corners, ``prove heldout``, ``prove sigma`` and ``prove slews``) with ``-j 6`` on cores 2 to 7, run one after another in one session in which ``dodrift budget --cells nor3_1`` gave 1.94 to 2.34 s on core 0.

.. list-table::
   :header-rows: 1

   * - build
     - nor3_1 runs
     - nor3_1 core-seconds
     - mux2i_1 runs
     - mux2i_1 core-seconds
     - wall time on 6 cores
   * - commit 7ad4928: doubled window, fit and step decks on every written point of an arc whose change bends
     - 51,264
     - 722
     - 92,603
     - 2,268
     - 11 min 13 s
   * - sized windows (cut 2)
     - 49,690
     - 610
     - 89,328
     - 1,862
     - 9 min 33 s
   * - and fit decks on the rows and columns where the change bends (cut 3), step decks on every written point
     - 32,602
     - 409
     - 66,946
     - 1,429
     - 7 min 55 s
   * - and the side-state screen (cut 1), commit 97db132
     - 32,602
     - 409
     - 66,946
     - 1,429
     - 7 min 55 s
   * - and the step decks taken both ways (the design review, case 35), commit fc87949
     - 40,828
     - 690
     - 89,296
     - 2,511
     - 12 min 52 s

The middle row is commit 1276d11 with a patch, not committed, that runs the fit decks of an arc on every written point as before. The screen leaves no side state out of nor3_1, which has one per arc, nor of mux2i_1, and a run of o211ai_2 at fresh with this change left nothing out either (the design review, case 47), so the plan's saving of 430 to 540 core-seconds on the CI sample is 0. The sized windows cut the fit decks by 15 to 17%, because a run stops soon after its output settles. The fit rows cut the fit decks of nor3_1 from 457 to 190 runs and of mux2i_1 from 738 to 385. Running the step decks on every written point, where the fit grid missed the Monte Carlo by a factor of 2 (case 46), keeps them at 2,742 runs a deck for nor3_1 and 7,450 for mux2i_1. The sigma proof took 41 s of wall time on 6 cores in every row but the last. The last row ran later in the session, when the same fit decks took 17% (nor3_1) and 35% (mux2i_1) longer a run than in the row above, with a 2.79 s nor3_1 deck. Its runs compare with the rows above, and at their speed the second step of each group adds about 103 core-seconds to nor3_1 and 472 to mux2i_1, which gives 512 and 1,901.

The ageing work of nor3_1 and mux2i_1 together fell from 2,990 to 1,838 core-seconds with the three cuts, 39% less, and rose again to about 2,410 at the same speed when the step decks were taken both ways. Of that, the step decks take about 48%, the fit decks 29%, the screening, corner and held-out decks, which run every written point in every side state, 20% and the box vectors 4%.
