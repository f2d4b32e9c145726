Continuous integration
======================

CI runs ``bash .ci/run`` on a fresh clone. It checks that the chip machine's tools and the sky130A kit are in place,
makes the Python venv of ``requirements.txt``, and then runs ``make test``. It rebuilds every view from source, places
and routes the central block, runs the Icarus testbench and pytest, signs off the central cells and block with
``signoff run signoff/central.toml`` and then the whole library with ``signoff run signoff/yolt.toml``, whose
``rebuilt`` check also compares the datasheet pages. It ends by checking the pages' sign-off status against the reports
of both runs. Each stage prints its wall time beside its budget, and the run closes with its total against the plan's
45 minutes.

Budget
------

The specification gives CI 60 minutes on a 2-core machine, and the plan holds it to 45, for the slower of two runs of
``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty ``HOME``, because runs of one CI have varied by a third
on one machine. The central cells and the central block, from layout through ``signoff/central.toml`` with its
planted faults, have 15 minutes. The remaining cells, the full macro and ``signoff/yolt.toml`` with the macro benches
have 17, and phase 2 has 13. A stage over its budget prints so, and an overrun in the slower run is a ``miss:`` row in
``signoff/pending``.

The stage budgets below live in the ``Makefile`` and in ``.ci/run``. Apart from the library stage they still add up
to the 25 minutes that an earlier plan gave the central stage, while the central stage takes longer than its 15
minutes today (``miss:ci_budget_central``). They are split again once the characteriser is faster and every check
runs only once. The remaining cells of build step 3 share the build stages with the central cells, so their cost shows
in those stages, and ``signoff/yolt.toml`` has a stage of its own.

.. list-table:: Central stage on 2 cores
   :header-rows: 1

   * - stage
     - budget
     - runs A to F
     - runs J to M
     - runs V, W
     - runs at review
     - runs Z3, Z4
     - main cost
   * - setup
     - 11 s
     - 8 to 10 s
     - 9 to 10 s
     - 8 s
     - 13 s
     - 13 s
     - the venv and its pinned packages
   * - layout
     - 30 s
     - 41 to 58 s
     - 49 to 56 s
     - 18 to 19 s
     - 32, 36 s
     - 14, 15 s
     - the routing tries of ``yolt_th34w2_1``
   * - extraction
     - 5 s
     - 3 to 4 s
     - 2 to 4 s
     - 3 s
     -
     - 7 s
     - ``signoff extract`` of 14 cells
   * - switch
     - 1 s
     -
     -
     - 0 s
     -
     - 0 s
     - the switch-level check of eight cells, well under a second
   * - abstracts
     - 3 s
     - 2 to 3 s
     - 2 s
     - 2 s
     -
     - 5 s
     - LEF of 14 cells
   * - characterisation
     - 842 s
     - 708 to 785 s
     - 745 to 837 s
     - 707 to 711 s
     - 912 s
     - 1209, 1217 s
     - 54 ngspice sessions, 2387 to 2415 s of CPU in runs Z3 and Z4
   * - verilog
     - 1 s
     - 0 to 1 s
     - 0 s
     - 0 s
     -
     - 0, 1 s
     -
   * - block
     - 8 s
     -
     - 5 to 6 s
     - 4 to 5 s
     -
     - 9, 10 s
     - detailed routing of the central block, about 4 s
   * - icarus
     - 1 s
     -
     - 0 s
     - 0 s
     -
     - 0 s
     - the adder testbench, well under a second
   * - datasheets
     - 30 s
     -
     -
     -
     -
     -
     - 16 pages, drawn by KLayout and plotted by matplotlib, 15.7 s on one core of the 8-core machine
   * - pytest
     - 109 s
     - 58 to 64 s
     - 72 to 77 s
     - 81 to 83 s
     - 114, 122 s
     - 170, 158 s
     - the noise bench runs of ``tests/test_noise_hold.py``, two settling runs of the characteriser, the tt path of
       ``tests/test_paths.py`` and the kit comparison of ``tests/test_compare.py`` (about 22 s each), and the three
       networks that ``yolt.stack`` cannot wire in ``tests/test_stack.py`` (about 40 s together)
   * - signoff central
     - 489 s
     - 419 to 479 s
     - 439 to 481 s
     - 413 to 421 s
     - 700 s
     - 773, 779 s
     - ``faults`` 259 to 314 s, ``arcs`` and ``spec`` 136 to 189 s each, ``logic`` 92 to 168 s, ``routed`` 9 to 73 s
   * - signoff library
     - 75 s
     -
     -
     -
     -
     - 67, 68 s
     - ``signoff run signoff/yolt.toml`` on all 14 cells. Its ``logic`` and ``arcs`` took 49 and 65 s in run Z3,
       against 286 and 302 s in signoff central just before on the same cells
   * - status check
     - 2 s
     -
     -
     -
     -
     -
     - the pages' sign-off status against the reports of both runs, 0.7 s on one core of the 8-core machine
   * - total
     - 2700 s
     - 1297 to 1350 s
     - 1338 to 1460 s
     - 1244 to 1245 s
     - 1653 s
     - 2268, 2272 s
     -

Runs A to F are three pairs of runs of ``bash .ci/run`` on clean clones of main, each with an empty ``HOME`` and
``CI=true``. The two runs of a pair ran at the same time on an 8-core machine, one under ``taskset -c 0,1`` and the
other under ``taskset -c 4,5``, so each had two cores of its own and shared the memory system with the other.

.. list-table::
   :header-rows: 1

   * - runs
     - commit
     - total
   * - A, B
     - 18fc04d, the merge of the present step rule and session plan
     - 1350 s, 1319 s
   * - C, D
     - bc82a14, which also shares the greatest-value pick of ``logic.slowest``
     - 1298 s, 1298 s
   * - E, F
     - 1e7e437, which adds run time notes to ``doc/characterisation.rst``
     - 1297 s, 1321 s
   * - J, K
     - af032ba, which adds the central block and the Icarus testbench
     - 1338 s, 1339 s
   * - L, M
     - 79e4590, which changes only documents and stage budgets
     - 1460 s, 1448 s
   * - N, O
     - 2d3aaa3, with the budgets above
     - 1100 s, 1103 s
   * - R, S
     - 2fc8cd1, whose flow reads the template's numbers
     - 1360 s, 1357 s
   * - T, U
     - bd38c39, which lists the overrun of runs R and S
     - 1327 s, 1319 s
   * - V, W
     - 382c01c, which adds the switch-level check, its two faults and the faster router of ``yolt.stack``
     - 1245 s, 1244 s
   * - at review
     - main at the review of the switch-level check
     - 1653 s, and a second run that failed in pytest
   * - Z1, Z2
     - 3528438, which mends the review's findings
     - 2183 s, 2199 s, with other work on the machine's other cores
   * - Z3, Z4
     - 042d922, which adds INV_4, BUF_2, TH12, TIE, the FILL cells and ``signoff/yolt.toml``
     - 2268 s, 2272 s
   * - Z5
     - e938cbe, which changes only documents and budgets
     - 2298 s
   * - Z8
     - 9c9829d, which adds TH22D and TH33
     - 2231 s

Runs J to W ran in the same way. The commits between A and F left every simulation as it was, and so did those between
J and W. Signoff central ran past its first budget of 465 s in runs E and F, so 30 s moved from characterisation to
signoff. Runs J and K added the block and Icarus stages. Runs L and M then ran every stage about 8% slower than J and
K, and characterisation ran past the 810 s it had been given in both. The budgets above are therefore split from the
slowest run of each stage so far, with up to 8 s to spare, and the slowest whole run, L, left 40 s of the 25 minutes.
Runs N and O, an hour later, held every stage well inside these budgets, with characterisation at 599 and 596 s. In
runs R and S signoff central took 496 and 494 s, over its 489 s, with its planted faults at 311 to 315 s, while the
whole stage took 1360 s. Runs V and W added the switch stage and two faults, each of which draws one cell again and
extracts the library. Signoff central held at 413 and 421 s there, so its row in ``signoff/pending`` went. The router
of ``yolt.stack`` got about three times faster with the same result, so the layout stage fell from about 50 s to 19 s.
30 s of its budget moved to the switch stage and to pytest, which ran at 81 and 83 s against its 80 s with the new
test of a network that cannot be wired. A stage over its budget in any later pair is a ``miss:`` row. Inside signoff
the checks run in parallel, so their times add up to more than the stage.

The two runs at review ran under ``taskset -c 0,1`` on clean clones of main, after the switch-level check. The first was
green in 1653 s, with layout, pytest and signoff central over their budgets. The second failed in pytest, on the test
that then bounded the CPU time of a refusal in ``tests/test_stack.py``, after setup, layout, characterisation (with 1793
s of CPU) and pytest had each run past its budget. That test now bounds the count of routing tries alone. Each stage
over its budget in these runs is a ``miss:ci_stage_*`` row in ``signoff/pending`` with its figure, and so is the total.

Runs Z1 and Z2 ran as the earlier pairs, while other builds and simulations used the machine's other four cores,
so their times are not comparable and only their verdicts count. Runs Z3 and Z4 ran alone. Both were green, at 37.8
and 37.9 minutes, inside the plan's 45. The layout stage fell to 14 and 15 s with the faster refusals of
``yolt.stack``, while setup, extraction, abstracts, characterisation, block, pytest and signoff central ran over their
budgets, and the central cells' own characterisation took 2176 s of CPU
in run Z3 against 1400 to 1547 s in runs A to F. The new cells add 213 s of CPU to characterisation and 67 to 68 s
for ``signoff/yolt.toml``. Run Z5 ran alone under ``taskset -c 0,1`` on the commit that recorded runs Z3 and Z4, and was
green in 2298 s, with 12 s of setup, 7 s of abstracts, 1192 s of characterisation, 188 s of pytest, 818 s of signoff
central and 49 s of signoff library. Each stage over its budget in runs Z3 to Z5 is a ``miss:ci_stage_*`` row in
``signoff/pending`` with its slowest figure.

TH22D and TH33 add 16 sessions to characterisation. In a ``make lib`` of all 16 cells with 8 jobs on the 8-core
machine, which took 3180 s of CPU, ``yolt_th22d_1`` took 468 s of CPU, 163 s of it in its two pulse searches, and
``yolt_th33_1`` 259 s. Run Z8 ran alone under ``taskset -c 0,1`` on the commit that added them and was green in 2231
s, with 14 s of setup, 1346 s of characterisation (2680 s of CPU), 143 s of pytest, 619 s of signoff central and 69 s
of signoff library.

Where the time goes
-------------------

Characterisation is most of the stage. ``doc/characterisation.rst`` gives its step rule and session plan. Its
sessions are split so that none bounds the stage on two cores: the longest, ``yolt_th34w2_1`` at tt and the first slew,
took 147 to 161 s of CPU in each run. Loading the models costs about 6 s per session.

The noise hold bench carries noise only in its hold windows (``doc/benches.rst``). One run takes 40 to 47 s of CPU, so
the six points of the ``spec`` check and the six that the planted HOLD DATA cut runs one after another fit inside the
signoff stage.

pytest runs with ``pytest-xdist``, one worker per core. Workers take whole files, so that the signoff runs of one
file never share a folder, and each test works in its own ``tmp_path``. The cell tests read the GDS of the layout
stage rather than drawing the cells again.

Planned share of the second stage
---------------------------------

These figures are a plan, not a measurement. They scale from the stages above, and add up to the 20 minutes of the
earlier plan, 3 more than the second stage now has.

.. list-table::
   :header-rows: 1

   * - part
     - planned
     - basis
   * - layout, extraction and LEF of INV_4, BUF_2, TH12, TH22D, TH33, TIE and the four FILL cells
     - 1 min
     - the stack generator's search for TH33 as for TH23, the rest hand-placed
   * - characterisation of INV_4, BUF_2, TH12, TH22D and TH33
     - 6 min
     - TH33 as TH23 (262 s of CPU in run A), TH22D as TH22N with its pulse search (335 s in run A), and the
       three combinational cells at most as TH22 each (87 s in run A), on two cores
   * - full macro flow in OpenROAD, streamed by KLayout
     - 3 min
     - a block of a few hundred cells, against 5 to 6 s for the 183 instances of the central block in runs J and K
   * - ``signoff/yolt.toml``: cell checks of all cells, ``routed`` and the new faults
     - 6 min
     - the central signoff stage for six cells, with the logic and arcs of the new cells added
   * - macro benches ``ring``, ``chain`` and ``adder`` at tt and ss on the extracted macro
     - 4 min
     - three benches at two corners, each window sized from a measured TH22 delay
