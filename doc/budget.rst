CI budget
=========

CI must end within 60 minutes. The project holds it under 45 minutes on every core of the machine (8 here) and under 60 minutes on 2 cores (``taskset -c 0,1``), both scaled to a ``dodrift budget --cells nor3_1`` deck of 5 s taken in the same session on a core that CI does not use.

Measured stages
---------------

Clean clones of commits 2093842 (every core) and 44a1f67 (cores 0 and 1), which hold the same code, were run as ``CI=true HOME=$(mktemp -d) bash .ci/run``, with a time stamp on every line of the output. Both passed. The stage times are read off the time stamps. The nor3_1 deck took 2.60 s just before the run on every core and 3.18 s just after it, and 3.36 s and 2.78 s on core 7 during the run on 2 cores (2.12 s after it).

.. list-table::
   :header-rows: 1

   * - stage
     - every core (s)
     - 2 cores (s)
     - notes
   * - virtual environment and Python packages
     - 48
     - 43
     - no pip cache, since HOME is empty
   * - fresh CI sample
     - 283
     - 873
     - Vth, sigma_m and slope of the six device geometries, the refinement of six cells, and for nor3_1 and mux2i_1 the screening, corner and held-out decks and 32 step decks
   * - nor3_1 and mux2i_1 at five_year_industrial
     - 247
     - 777
     - 128 fit decks, 32 step decks and 8 box decks
   * - nor3_1 and mux2i_1 at ten_year_harsh
     - 95
     - 287
     - the fit decks come from the cache, so only the 32 step decks run
   * - ``pytest``
     - 84
     - 74
     - 719 tests
   * - ``dodrift capacitance``, ``prove heldout`` and ``prove slews``
     - 26
     - 37
     - every direct deck of the held-out proof comes from the cache
   * - ``dodrift prove sigma``
     - 40
     - 174
     - 1,200 Monte Carlo decks
   * - ``signoff run signoff/dodrift.toml`` and ``dodrift_cells.toml``
     - 85
     - 132
     - three faults (76 s and 118 s)
   * - ``dodrift pending``
     - 3
     - 2
     -
   * - ``make check``
     - 918
     - 2,404
     -

Scaled to a 5 s deck by the decks taken around each run, ``make check`` takes 1,440 to 1,770 s (24 to 29 minutes) on every core and 3,580 to 4,320 s (60 to 72 minutes) on 2 cores. The 2-core figure passes 60 minutes, so it stands in ``signoff/pending`` as ``spec:ci:two_cores`` and CI runs on every core. The clean clone of commit 7ad4928, with nor3_1 alone aged, took 2,196 s on 2 cores beside a 4.95 s deck, or 2,220 s scaled.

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

Projection of the aged CI sample
--------------------------------

The plan's aged CI sample holds every cell of the CI sample at both aged corners with LVF, and the Monte Carlo of its 9 CI sigma groups. The ageing runs of a cell are estimated from the decks of nor3_1: 64 fit decks of 1.3 times the shipped runs, two step decks per parallel group at each of three corners, and 23 screening, corner and held-out decks and 4 box decks on 3.1 times the shipped runs (the written grid). That is R·(163 + 18.6·G) runs for a cell of R shipped runs a deck and G parallel groups, 40,410 for nor3_1 against the 40,828 measured and 102,694 for mux2i_1 against 89,296. Each run is taken at the cost of a run of the cell's budget deck (the first table) scaled to a 5 s nor3_1 deck, which is about 10% above what the aged runs of nor3_1 and mux2i_1 cost, because their windows are shorter.

.. list-table::
   :header-rows: 1

   * - cell
     - shipped runs a deck
     - parallel groups
     - ageing runs
     - core-seconds at a 5 s deck
   * - nor3_1 (measured runs)
     - 147
     - 6
     - 40,828
     - 1,390
   * - mux2i_1 (measured runs)
     - 294
     - 10
     - 89,296
     - 5,110
   * - o211ai_2
     - 392
     - 8
     - 122,343
     - 10,060
   * - xor2_1
     - 196
     - 10
     - 68,463
     - 3,880
   * - nand2_1
     - 98
     - 4
     - 23,295
     - 610
   * - buf_1
     - 49
     - 4
     - 11,647
     - 380

The four cells not yet aged add about 14,900 core-seconds of ageing work, and their Monte Carlo about 1,100 to 1,900 more (2,400 decks at the 0.27 core-seconds a deck of the run on every core, scaled, and up to 0.45 for the larger decks of o211ai_2). Added to the measured ``make check`` scaled by the mean deck of its run, the aged CI sample comes to about 3,600 to 3,700 s (60 to 62 minutes) on every core, past the 45 minutes of the plan, and about 12,000 to 12,400 s (3.3 to 3.4 hours) on 2 cores, past 60 minutes by a factor of 3. The screen saves nothing on this sample (the design review, case 47). The largest shares are the fit decks, the step decks taken both ways on every written point, and the 16 held-out decks on the written grid, so these are what the next cuts must reach before the four cells join the aged CI sample.
