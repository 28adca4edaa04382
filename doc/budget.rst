CI budget
=========

CI must end within 60 minutes on 2 cores, and the project keeps it under 45 to leave room. Every figure below was measured on this machine with ``taskset``, so that each stage ran on the cores CI has.

Measured stages
---------------

A clean clone of commit 39d5152 was run as ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``, with a time stamp on every line of its output. It passed in 563 s, all of it in ``make check``. The stage times below are read off those time stamps.

.. list-table::
   :header-rows: 1

   * - stage
     - seconds
     - notes
   * - virtual environment and Python packages
     - 36
     - no pip cache, since HOME is empty
   * - ``dodrift characterise`` and ``dodrift merge`` of the CI sample at fresh
     - 106
     - grid refinement included
   * - Vth and sigma_m of the six device geometries
     - 18
     - one DC sweep deck and six Monte Carlo decks of 200 devices
   * - nor3_1 at five_year_industrial
     - 299
     - the far-corner screen, 64 fit decks and the fresh sample on every written grid point (all three arcs need it), and the corner, 16 unseen, 4 box and unshifted decks: 90 decks and 41,483 runs
   * - nor3_1 at ten_year_harsh
     - 15
     - the fit decks come from the cache, so only the corner deck runs
   * - ``pytest``
     - 21
     - 431 tests
   * - ``dodrift capacitance``, ``dodrift prove heldout`` and ``dodrift prove slews``
     - 10
     - every direct deck of the held-out proof comes from the cache
   * - ``signoff run signoff/dodrift.toml``
     - 48
     - three corners, with the ``stress_on_nmos`` and ``flip_chi_sign`` faults (44 s)
   * - ``signoff run signoff/dodrift_cells.toml``
     - 5
     - the per-cell libraries
   * - ``dodrift pending``
     - 2
     - the list of unmet figures and the left-out arcs of every built cell and corner

The clean clone of commit b2cf9f8, with the fresh corner alone, passed in 165 s. The aged corners of nor3_1 added about 400 s, of which the 64 fit decks on the written grid are the most.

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

The other cells of the CI sample are not aged yet. Scaled from the per-deck figures above (27.6 s a sample for the five cells), 65 fit and fresh-sample decks on the shipped grid and about 25 screen, corner and held-out decks on the written grid, taken as three times the size, come to about 3,900 core-seconds more, and the fit decks cost up to three times as much where the screen sends arcs to the written grid, as it did on nor3_1. With the step decks and the Monte Carlo of the sigma proof still to come, that would pass 45 minutes on 2 cores. The cuts that ``spec:part:fit`` in ``signoff/pending`` states must therefore be built before another cell joins the aged CI sample, and the whole sample is then measured on 2 cores again.
