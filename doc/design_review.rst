Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the requirements and the plan. They worked concrete cases through it with the kit's netlists, tables and mismatch constants, and reported only faults that they could show. A second reading of the plan later added cases 11 and 12. Cases 13 and 14 were found by this project's own runs, and their fixes change no rule of the plan. Where the covering test or run does not exist yet, the row names the entry of ``signoff/pending`` that stands for it.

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
     - ``tests/test_liberty.py`` (one template per size); ``spec:proof:map`` until the mapping proof exists
   * - 2
     - χ fitted over the aging box is the gradient at the box's centre. On fa_1 A to COUT falling, sigma from χ would lie 1.7 to 3 ps above Monte Carlo.
     - blocker
     - LVF uses local sensitivities from one-sided +σ_m step decks at each corner's shift vector. χ serves the aged tables only, and the sigma proof runs at every corner.
     - ``spec:part:sigma``, ``spec:lvf`` and ``spec:proof:sigma``
   * - 3
     - At the central point inv_8 rising has a sigma of about 0.7 ps, so a 1.5 ps bound passes any written value, zero and variance included.
     - major
     - The proof's point is the one whose modelled sigma is nearest 5 ps, and the ratio of written to Monte Carlo sigma must lie within 0.75 to 1.25.
     - ``spec:proof:sigma`` and ``spec:fault:variance_as_sigma``
   * - 4
     - Per-run cost grows with transistor count, so the CI sample forced by the path and fault proofs would take 52 to 125 minutes on 2 cores.
     - blocker
     - Sized windows with ``reltol=1e-3``, fit and step decks on the shipped grid only, the Monte Carlo loading the models once per sample, and a named CI sample held under 45 minutes.
     - the CI time of ``.ci/run`` under ``taskset -c 0,1`` in ``doc/budget.rst``
   * - 5
     - nor3_1 C to Y falling drops from 53 ps to 19 ps between 0.65 and 1.5 ns at 0.5 fF, and bilinear interpolation misses the midpoint by 6 ps.
     - major
     - Intervals are split until every cell centre is within 2% or 0.8 ps, with at most 16 points per axis. An arc that does not converge is left out and listed.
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
     - The box ceiling is fixed at 20% of |Vth| in ``profiles.toml``, and a profile beyond it is refused.
     - ``spec:part:profiles``
   * - 10
     - Treating the inverted select of mux2i_1 as independent of S gives a stress probability of 0.3125 for the PMOS on A0 at SP 0.5, where the true value is 0.375.
     - minor
     - P(C2) is evaluated over primary-input vectors, with internal nets as functions of them.
     - ``tests/test_structure.py`` (mux2i_1 at 0.375)
   * - 11
     - Input capacitance is written but only delay and slew are simulated again tightly. A halved pin capacitance passes the arc checks and the path bound, and a user's short nets are then timed with nearly half their load.
     - major
     - Capacitance is the charge that the ramp source delivers over the swing, on the arc's first side state, at the slew nearest 50 ps and the smallest load. ``dodrift capacitance`` compares every input of the CI cell with a second simulation (charge through a 20 kΩ resistor from an ideal step) within 5%. Matching the 50% delay of a known capacitor read 7 to 23% low on nor3_1 in the ``make check`` run of commit 3a53b7e, because the gate charge is not linear in voltage and part of it follows the 50% point, so it is printed but does not gate.
     - ``tests/test_capacitance.py``, run by ``make check``
   * - 12
     - The plan's CI budget was understated (4,800 s of decks, not 4,000, before refinement) and left out signoff, the fault runs and installation, putting the 60 minutes at risk.
     - major
     - Every CI stage is measured and budgeted in ``doc/budget.rst``, and the CI sample grows only when the measured total allows it. The measured decks put the aged corners of the six-cell sample at about 58 minutes on 2 cores, so fit and step decks must carry only the side states that can set a table entry.
     - ``doc/budget.rst``; ``spec:part:fit``
   * - 13
     - inv_8 A to Y cell_fall spans 0.5 fF to 1.04 pF on seven loads. Between 6 and 81 fF at slow slews the falling delay turns from negative to positive, and in the ``make JOBS=6`` run of commit 3a53b7e the table reached 18 loads without meeting a 2% centre.
     - major
     - None within the plan: the cap of 16 points per axis stands, so the arc, and with it inv_8, is left out of the written library and listed. Each table has its own grid, and each round splits only the worst cells, which brought nand2_1 A to Y within 16 loads.
     - ``spec:cell:sky130_fd_sc_hd__inv_8``; ``dodrift characterise`` lists the miss
   * - 14
     - Running both input edges in one transient left nor3_1's stack node partly discharged before the second edge, so A to Y rising came out 1.7% faster than sign-off's slowest history.
     - minor
     - Each edge is a transient of its own from the DC operating point.
     - the ``delay`` items of ``signoff run``
