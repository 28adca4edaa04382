CI budget
=========

CI must end within 60 minutes. The project holds it under 45 minutes on every core of the machine (8 here) and under 60 minutes on 2 cores (``taskset -c 0,1``), both scaled to a ``dodrift budget --cells nor3_1`` deck of 5 s taken in the same session on a core that CI does not use.

Measured stages
---------------

The whole aged CI sample was first measured on every core with ``make -k check`` on a clean clone of commit 9a3608d, with an empty HOME and a time stamp on every line of the output. Its decks are those of this release. Later commits changed the Clark check's second point, its bound and the list of unmet figures, and ran the held-out judgement in processes, so ``make check`` failed in that run on rows that ``signoff/pending`` did not hold yet, while every stage still ran. The nor3_1 deck took 3.64 and 4.39 s on core 7 just before the run and 4.21 to 4.37 s just after it.

.. list-table::
   :header-rows: 1

   * - stage
     - every core (s)
     - notes
   * - virtual environment and Python packages
     - 55
     - no pip cache, since HOME is empty
   * - ``dodrift characterise`` of every corner
     - 1,967
     - Vth, sigma_m and slope of the six device geometries (63 s), then each cell through its fresh, five_year_industrial and ten_year_harsh work, 14,700 core-seconds of ngspice in all
   * - merge
     - 11
     -
   * - ``pytest -n 8``
     - 74
     - 811 tests (810 passed, 1 listed miss)
   * - ``dodrift capacitance``, ``prove heldout`` and ``prove slews``
     - 140
     - the held-out judgement of 12 cells and corners ran in one process (126 s), since cut to 48 s on 6 cores by a process for each
   * - ``dodrift prove sigma``
     - 267
     - 3,600 Monte Carlo decks and the Clark checks
   * - ``signoff run signoff/dodrift.toml``
     - 145
     - three faults (135 s); ``dodrift_cells.toml`` did not run, because the first configuration failed on the rows that were missing then
   * - ``dodrift pending``
     - 3
     -
   * - ``make -k check``
     - 2,669
     -

Scaled to a 5 s deck by the decks taken around the run (3.64 to 4.39 s), ``make check`` takes 3,040 to 3,670 s (51 to 61 minutes) on every core, past the 45 minutes of the plan, so it stands in ``signoff/pending`` as ``spec:ci:every_core``. The characterise stage kept every ngspice worker busy for 97% of its time (14,700 core-seconds over 8 workers is 1,840 s, against 1,904 s measured after the device figures), so the time is in the decks, not in idle workers.

The final clean clone, commit c8fd0c4, passed ``CI=true HOME=$(mktemp -d) bash .ci/run`` under ``taskset -c 2-7`` (6 workers) while the 2-core run below held cores 0 and 1. ``make check`` took 3,505 s: characterise 2,728 s, ``pytest`` 113 s (833 tests and 4 listed misses), capacitance, held-out and slews 80 s, sigma 330 s, both sign-off configurations 165 s. The nor3_1 deck on core 7 took 4.68 and 5.38 s just before it and 6.02 and 4.47 s just after it, so 3,505 s on 6 workers is 2,910 to 3,920 s (49 to 65 minutes) scaled.

The 2-core run is ``CI=true HOME=$(mktemp -d) bash .ci/run`` on a clean clone of commit 7d46c43 under ``taskset -c 0,1``. Its decks are those of the final commit, and its held-out judgement still ran in one process. The nor3_1 deck took 4.10 and 4.19 s on core 1 just before it, and 4.68 to 6.02 s on core 7 while the 6-worker run above shared the machine with it. Its stages were: virtual environment 57 s, characterise 7,475 s, merge 11 s, ``pytest`` 162 s (829 tests and 4 listed misses), capacitance 5 s, held-out 146 s, slews 10 s, sigma 836 s, both sign-off configurations 220 s and the list 3 s. ``make check`` took 8,931 s and passed. The nor3_1 deck took 4.76 and 4.78 s on core 1 just after it, so the run is 9,340 to 10,890 s (156 to 182 minutes) scaled to a 5 s deck, past 60 minutes, and the 2-core time stands in ``signoff/pending`` as ``spec:ci:two_cores``.

With the path, mapping and talk
-------------------------------

The path and mapping proofs and the talk's comparisons add inv_8 at the fresh corner and three short stages. A clean clone of commit 16ded44 passed ``CI=true HOME=$(mktemp -d) bash .ci/run`` under ``taskset -c 2-7`` (6 workers) while a 2-core run held cores 0 and 1. ``make check`` took 3,350 s: virtual environment 72 s, characterise 2,561 s, merge 11 s, ``pytest`` 94 s (942 tests and 5 listed misses), capacitance, held-out and slews 76 s, sigma 343 s, ``prove path`` 8 s, ``prove map`` 7 s, ``dodrift talk`` 24 s and both sign-off configurations 151 s. The nor3_1 deck on core 7 took 4.29 and 4.22 s just before it and 4.47 and 4.46 s just after it, so 3,350 s on 6 workers is 3,750 to 3,970 s (62 to 66 minutes) scaled to a 5 s deck. inv_8 at fresh took 57.8 s of ngspice in that run, and the three new stages 39 s, so the release's time is still in the ageing decks of the other cells.

On every core, a clean clone of commit 47c5b1c passed ``.ci/run`` with ``make check`` in 2,466 s: virtual environment 67 s, characterise 1,822 s, merge 11 s, ``pytest`` 82 s (948 tests and 5 listed misses), capacitance, held-out and slews 60 s, sigma 242 s, ``prove path`` 7 s, ``prove map`` 6 s, ``dodrift talk`` 23 s and both sign-off configurations 141 s. The nor3_1 deck took 4.72 s (core 1) and 4.85 s (core 7) just before it and 3.25 to 4.48 s on cores 1, 3 and 7 just after it, so the run is 2,540 to 3,790 s (42 to 63 minutes) scaled to a 5 s deck, and 2,610 to 2,950 s (44 to 49 minutes) with the decks of core 1 alone. That is not clearly under 45 minutes, so ``spec:ci:every_core`` stands.

The whole-cell rule adds no deck, only a proof library per cell and corner and two runs of ``dodrift prove libraries`` (10 s together, timed on a build of this change that started from the deck cache of a ``make -k check`` of commit 72d0afc). A clean clone of commit b816816 passed ``.ci/run`` on every core with ``make check`` in 3,029 s. The nor3_1 deck took 4.68 s and 4.69 s (cores 1 and 7) just before it and 4.91 s and 4.79 s just after it, so the run is 3,085 to 3,236 s (51 to 54 minutes) scaled to a 5 s deck, past 45 minutes, and ``spec:ci:every_core`` stands.

On 2 cores, a clean clone of commit fed20ee, whose decks are those of commit 47c5b1c, passed ``.ci/run`` under ``taskset -c 0,1`` with ``make check`` in 8,999 s: characterise 7,374 s, ``pytest`` 171 s, held-out 89 s, slews 9 s, sigma 955 s, ``prove path`` 6 s, ``prove map`` 11 s, ``dodrift talk`` 18 s and both sign-off configurations 268 s. The nor3_1 deck took 4.73 s on core 1 just before it and 4.72 s just after it, so the run is 9,510 to 9,530 s (159 minutes) scaled, and ``spec:ci:two_cores`` stands.

Ageing work of the CI sample
----------------------------

Seconds of ngspice per cell and corner in the same run, which are core-seconds because each deck runs on one core. The fresh corner holds the refinement, and for these cells the screening, corner and 16 held-out decks and the fresh step decks. The five_year_industrial corner holds the 64 fit decks, the 4 box decks and its step decks. The ten_year_harsh corner holds its step decks alone, because the fit, held-out and box decks come from the cache.

.. list-table::
   :header-rows: 1

   * - cell
     - fresh
     - five_year_industrial
     - ten_year_harsh
     - parallel groups
   * - nor3_1
     - 444
     - 526
     - 99
     - 6
   * - mux2i_1
     - 1,446
     - 1,585
     - 541
     - 10
   * - o211ai_2
     - 2,423
     - 3,194
     - 872
     - 8
   * - xor2_1
     - 924
     - 1,247
     - 319
     - 10
   * - nand2_1
     - 309
     - 459
     - 57
     - 4
   * - buf_1
     - 68
     - 157
     - 21
     - 4

o211ai_2 alone takes 44% of the whole. Of its fresh work the 16 held-out decks take 1,350 core-seconds and its 16 fresh step decks 1,270, and of its five_year_industrial work the fit decks take about 2,000. The proof counts (64 fit vectors, 16 held-out and 4 box vectors, 200 Monte Carlo samples, every written point) are unchanged, so no cut below reduces what is proven.

Cuts of this release
--------------------

* A run of the aged decks takes only the transients of the output edges whose tables hold its point (see the README, "Aged corners"). On the fresh tables of the CI sample this leaves out 9% (buf_1), 12% (o211ai_2), 16% (nand2_1), 18% (xor2_1), 20% (mux2i_1) and 29% (nor3_1) of the transients of the written-grid decks. Per-cell seconds of two runs on different days cannot show it, because the cost of one run moved by up to 20% with the machine's load, but buf_1 built alone on core 0 (the working tree on top of commit b3004a6 before the change, and with it, commit d47ff06) took 106 s against 150 s at five_year_industrial and 14 s against 19 s at ten_year_harsh.
* One ``dodrift characterise`` builds every corner, and a cell goes on to its aged corners as soon as its fresh tables are written, so no corner waits for the slowest cell of the one before. One Ager per cell serves the fresh LVF and both aged corners, so the screening and fit results are read once.
* ``pytest`` runs on every core (``pytest-xdist``): 74 s in the run, against 180 s for the same tests of commit d47ff06 in one process earlier that day while a build held the other cores.
* The device threshold sweep runs from 0.2 to 1.4 V instead of 0 to 1.8 V. Every threshold is unchanged to the six digits that the deck prints, and the device figures took 63 s against 80 s.
* The held-out proof judges each cell and corner in a process of its own, 48 s on 6 cores (commit 8a82640) against 161 s in one process (commit 7d46c43), both judging the build of the run above.

What remains is the decks themselves. Candidates not built in this release are a screen per output edge (o211ai_2 B1 and C1 to Y with (A1, A2) = (1, 1) are at least 10% faster on the falling output in 35 of 36 shipped cells, the design review, case 47), Monte Carlo decks that hold every cell of one sample (3,600 decks now start ngspice and read the models 3,600 times), and step decks for a side state only where it lies within 3 sigma of the slowest, which needs the slowest state's sigma first.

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

Earlier cuts on nor3_1 and mux2i_1
----------------------------------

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
