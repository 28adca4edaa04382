CI budget
=========

CI must end within 60 minutes on 2 cores, and the project keeps it under 45 to leave room. Every figure below was measured on this machine with ``taskset``, so that each stage ran on the cores CI has.

Measured stages
---------------

The clean clone was run as ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` at commit "Grow the CI sample to six cells at the fresh corner". It passed in 6 min 40 s, of which ``make check`` took 400 s. The stages of signoff and pytest were timed again in the same clone.

.. list-table::
   :header-rows: 1

   * - stage
     - seconds
     - notes
   * - virtual environment and Python packages
     - about 75
     - no pip cache, since HOME is empty
   * - ``dodrift characterise`` of the CI sample at fresh
     - about 270
     - 7,416 runs and 505 s of ngspice on 2 workers, grid refinement included
   * - ``pytest``
     - 16.5
     - 151 tests, two of them ngspice runs
   * - ``dodrift capacitance`` on nor3_1
     - about 3
     - one deck per input pin
   * - ``signoff run signoff/dodrift.toml``
     - 32
     - logic 8.6, liberty 2.2, arcs 9.8, reference 5.9 and faults 17.9, partly side by side

One deck per cell
-----------------

``dodrift budget`` times one uncached fresh deck per cell on the shipped 7 by 7 grid, with every arc and side state, on one core (``taskset -c 0``). Every fit, corner and step deck of the aged corners will have this size.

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
     - 5.33
     - 36.3
   * - o211ai_2
     - 8
     - 392
     - 33.52
     - 85.5
   * - mux2i_1
     - 6
     - 294
     - 18.66
     - 63.5
   * - fa_1
     - 18
     - 882
     - 187.30
     - 212.4
   * - xor2_1
     - 4
     - 196
     - 11.07
     - 56.5
   * - inv_8
     - 1
     - 49
     - 4.01
     - 81.8
   * - nand2_1
     - 2
     - 98
     - 2.58
     - 26.3
   * - buf_1
     - 1
     - 49
     - 1.56
     - 31.9

A run is two transients, one per input edge.

Aged corners
------------

With the plan's deck counts (64 fit decks, the fresh deck, 2 corner decks, 4 decks at unseen shift vectors and 3 step decks per parallel group), the per-deck figures above give about 470 s for nor3_1, 3,180 s for o211ai_2, 1,890 s for mux2i_1, 1,120 s for xor2_1, 220 s for nand2_1 and 130 s for buf_1. That is about 7,000 core-seconds, or 58 minutes on 2 cores, before the Monte Carlo and signoff at three corners. The aged corners therefore cannot join CI as planned. Fit and step decks must carry only the side states that can set a table entry, which removes about half of o211ai_2's runs, and the sample must be measured again before it is fixed. ``spec:part:fit`` in ``signoff/pending`` holds this rule until the fit is built.
