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

``dodrift budget`` times one uncached fresh deck per cell on the shipped 7 by 7 grid, with every arc and side state, on one core. The figures below are from a clone of commit 115d266 under ``taskset -c 7``, with the other cores busy with CI and ``make``. The fresh decks have not changed since then. Every fit and step deck of the aged corners has this size where the screen keeps its arc on the shipped grid.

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
     - 2.69
     - 18.3
   * - o211ai_2
     - 8
     - 392
     - 15.19
     - 38.8
   * - mux2i_1
     - 6
     - 294
     - 6.39
     - 21.7
   * - fa_1
     - 18
     - 882
     - 74.26
     - 84.2
   * - xor2_1
     - 4
     - 196
     - 4.83
     - 24.6
   * - inv_8
     - 1
     - 49
     - 1.48
     - 30.2
   * - nand2_1
     - 2
     - 98
     - 0.72
     - 7.3
   * - buf_1
     - 1
     - 49
     - 0.45
     - 9.3

A run is two transients, one per input edge. The figures that this page gave before, from the same command at a commit it did not record, were 2 to 2.5 times these for every cell (for example 5.33 s for nor3_1 and 33.52 s for o211ai_2).

Aged corners
------------

nor3_1 at the aged corners cost 597 s of ngspice for 41,483 runs in the ``make JOBS=5`` build of commit 39d5152 under ``taskset -c 2-6``, or about 14 ms a run. The far-corner screen sent all three arcs to the written grid, so each fit deck ran 457 points instead of the 147 of the shipped grid. On 2 cores that was 299 s in CI.

The other cells of the CI sample are not aged yet. Scaled from the per-deck figures above (27.6 s a sample for the five cells), 65 fit and fresh-sample decks on the shipped grid and about 25 screen, corner and held-out decks on the written grid, taken as three times the size, come to about 3,900 core-seconds more, and the fit decks cost up to three times as much where the screen sends arcs to the written grid, as it did on nor3_1. With their step decks (3 corners times their parallel groups, on the same points as the fit decks) and the Monte Carlo of the sigma proof, that would pass 45 minutes on 2 cores. The cuts that ``spec:part:fit`` in ``signoff/pending`` states must therefore be built before another cell joins the aged CI sample, and the whole sample is then measured on 2 cores again.
