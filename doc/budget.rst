CI budget
=========

CI must end within 60 minutes on 2 cores, and the project keeps it under 45 to leave room. Every figure below was measured on this machine with ``taskset``, so that each stage ran on the cores CI has.

Measured stages
---------------

A clean clone of commit b2cf9f8 was run as ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``, with a time stamp on every line of its output. It passed in 165 s, all of it in ``make check``. The stage times below are read off those time stamps.

.. list-table::
   :header-rows: 1

   * - stage
     - seconds
     - notes
   * - virtual environment and Python packages
     - 34
     - no pip cache, since HOME is empty
   * - ``dodrift characterise`` and ``dodrift merge`` of the CI sample at fresh
     - 104
     - 7,200 runs and 203 s of ngspice on 2 workers, grid refinement included
   * - ``pytest``
     - 10
     - 196 tests; four start ngspice (``tests/test_kit.py`` once, ``tests/test_capacitance.py`` twice and ``tests/test_bench.py`` once), and two run ``make pending``
   * - ``dodrift capacitance`` on nor3_1
     - 1
     - one deck per input pin
   * - ``signoff run signoff/dodrift.toml``
     - 11
     - the merged library, with the ``stress_on_nmos`` fault
   * - ``signoff run signoff/dodrift_cells.toml``
     - 4
     - the six per-cell libraries
   * - ``dodrift pending``
     - 1
     - the list of unmet figures and the left-out arcs of the CI sample

The earlier record of this page gave 6 min 40 s for the same command on commit b782f52, with 505 s of ngspice for 7,416 runs. The run counts differ by 3%, so most of the difference is the speed of the machine on the day, and the budget below is judged against the slower figures too.

One deck per cell
-----------------

``dodrift budget`` times one uncached fresh deck per cell on the shipped 7 by 7 grid, with every arc and side state, on one core. The figures below are from a clone of commit 115d266 under ``taskset -c 7``, with the other cores busy with CI and ``make``. The bench has not changed since then. Every fit, corner and step deck of the aged corners will have this size.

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

With the plan's deck counts (64 fit decks, the fresh deck, 2 corner decks, 4 decks at unseen shift vectors and 3 step decks per parallel group), the per-deck figures above give about 240 s for nor3_1, 1,440 s for o211ai_2, 650 s for mux2i_1, 490 s for xor2_1, 60 s for nand2_1 and 40 s for buf_1. That is about 2,900 core-seconds, or 24 minutes on 2 cores, before the Monte Carlo and signoff at three corners. With the earlier, slower figures the same decks came to about 7,000 core-seconds, or 58 minutes. The aged corners therefore cannot join CI as first planned, and the cuts that ``spec:part:fit`` in ``signoff/pending`` states must be built with the fit, after which the whole aged sample is measured on 2 cores again.
