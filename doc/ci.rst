Continuous integration
======================

CI runs ``bash .ci/run`` on a fresh clone. It checks that the chip machine's tools and the sky130A kit are in place,
makes the Python venv of ``requirements.txt`` and runs ``make test``, which rebuilds every view from source in the
plan's three stages and stops at the first failure.

.. list-table:: Stages
   :header-rows: 1

   * - stage
     - what it builds and checks
     - share on 2 cores
   * - 1, central cells
     - the six central cells from layout to Liberty, the central block, its Icarus bench and ``signoff run
       signoff/central.toml`` with the noise rows and the central faults
     - 1200 s
   * - 2, other cells and the full macro
     - every other row cell, the whole library's views and datasheet pages, the full macro with its Icarus benches,
       its parts for the macro benches, pytest, ``signoff run signoff/yolt.toml`` with the macro benches and the
       ring fault, and the period and leakage studies
     - 1200 s
   * - 3, floating-gate macro
     - ``signoff run signoff/fgth23.toml``, not built yet
     - 300 s

Stage 1 counts from the start of ``.ci/run``, so it holds the venv's setup. Each step prints its wall time, and each
stage prints its time beside its share, in the form ``stage 1, central cells: N s, share 1200 s``. The run closes
with its total against the plan's target of 45 minutes and the specification's limit of 60.

Budget
------

The plan judges the slower run of a pair of ``taskset -c 0,1 bash .ci/run`` on clean clones with an empty ``HOME``.
Our pairs run side by side on one 8-core machine, the second under ``taskset -c 4,5`` or ``taskset -c 2,3``, so that
each has two cores of its own. In the slower run of the latest pair, a stage over its share is the row
``miss:ci_stage_N`` in ``signoff/pending`` and a total over 2700 s is ``miss:ci_budget``. A total over 3600 s in any
recorded run is ``miss:ci_limit``. Steps carry no rows, because runs of the same work differ by more than a short step
takes. CI is never cut off by the clock, since a wall-clock gate would make a landing depend on the machine's load.

Latest pair
-----------

Runs Z37 and Z38 ran on clean clones of commit 04b9152, under ``taskset -c 0,1`` and ``taskset -c 2,3`` with an empty
``HOME`` and ``CI=true``. That commit splits the noise bench into one deck a cell and lets the block flow's placement
density follow each block's cells. Both were green, and every stage and the total held their shares, so the row
``miss:ci_stage_1`` is gone. Stage 1 took 907 s in Z37, the slower run.

.. list-table:: Runs Z37 and Z38
   :header-rows: 1

   * - step
     - run Z37
     - run Z38
     - main cost
   * - setup
     - 18 s
     - 18 s
     - the venv and its pinned packages, matplotlib among them
   * - central layout
     - 9 s
     - 11 s
     - the routing tries of ``yolt_th34w2_1``
   * - central extraction
     - 4 s
     - 3 s
     - ``signoff extract`` of the six central cells
   * - central switch
     - 0 s
     - 0 s
     - the switch-level check of five cells
   * - central abstracts
     - 2 s
     - 2 s
     - LEF of the six central cells and the site
   * - central characterisation
     - 575 s
     - 570 s
     - 40 ngspice sessions
   * - block
     - 7 s
     - 6 s
     - place and route of the central block with its antenna check
   * - icarus
     - 0 s
     - 0 s
     - the central block's adder testbench
   * - signoff central
     - 292 s
     - 292 s
     - ``signoff run signoff/central.toml`` with the two noise decks and its eight planted faults
   * - **stage 1**
     - **907 s**
     - **902 s**
     - share 1200 s
   * - library layout
     - 4 s
     - 5 s
     - the ten other cells
   * - library extraction
     - 4 s
     - 4 s
     - ``signoff extract`` of the ten other cells
   * - library switch
     - 0 s
     - 0 s
     - the switch-level check of five cells
   * - library abstracts
     - 2 s
     - 3 s
     - LEF of the ten other cells
   * - library characterisation
     - 200 s
     - 192 s
     - 30 ngspice sessions, and the whole library from them and the central cells' stored results
   * - verilog
     - 0 s
     - 0 s
     - the models of 16 cells
   * - macro netlist
     - 23 s
     - 22 s
     - ``python -m yolt.outputs``, the output drivers into 5 pF and the ring at tt and ss, and the macro's netlist
   * - icarus macro
     - 0 s
     - 0 s
     - the ring, adder stage and divider testbenches of the full macro
   * - datasheets
     - 11 s
     - 13 s
     - 16 pages, drawn by KLayout and plotted by matplotlib
   * - macro block
     - 25 s
     - 25 s
     - place and route of the full macro with its antenna check, most of it detailed routing
   * - macro parts
     - 1 s
     - 0 s
     - ``python -m yolt.parts``, the ring, chain and adder stage with their wire capacitance
   * - pytest
     - 103 s
     - 104 s
     - 1069 cases on two workers
   * - signoff library
     - 174 s
     - 180 s
     - ``signoff run signoff/yolt.toml`` on all 16 cells, with ``routed`` on the full macro, the macro benches and the
       ring fault
   * - period study
     - 1 s
     - 1 s
     - ``python -m yolt.period --check``
   * - leakage study
     - 1 s
     - 0 s
     - ``python -m yolt.leakage --check``, with five ngspice sessions for the FILL cells and the tap cell
   * - status check
     - 0 s
     - 1 s
     - the pages' sign-off status against both reports
   * - **stage 2**
     - **549 s**
     - **550 s**
     - share 1200 s
   * - **stage 3**
     - **0 s**
     - **0 s**
     - share 300 s, nothing built yet
   * - **total**
     - **1456 s**
     - **1452 s**
     - target 2700 s

Signoff central took 292 s in both runs, against 788 and 793 s in Z34 and Z35 and 821 s at the fifth review. Its spec
check of the two decks at six points took 194 and 195 s, and its faults 92 and 93 s against 460 s at the fifth review,
where the HOLD DATA fault alone simulated the whole noise deck for 452 s. Part of the gain is the day's. The central
characterisation took 575 and 570 s against 881 and 869 s in Z34 and Z35, so this pair sampled a fast state of the
machine, like the pair at the fourth review. Scaled by that ratio of 1.53, stage 1 would take about 1390 s on a day
like Z34's, over its share. The spec figures of both runs equal those of ``make test`` with 8 jobs on the code of
commit 6b54dc9, from which the results of ``doc/benches.rst`` and ``doc/macro.rst`` come.

Spread between pairs
--------------------

The same work has taken very different times on different days. Commits 1d19806, c273ed3 and 3b444ed changed only
documents, comments and budget figures, so the pairs on them ran the same builds and simulations. The two runs of a
pair agree within 2%, while the slower runs of these pairs lie between 1495 and 2153 s, a spread of 1.44. Most of
it lies in stage 1, whose characterisation took 1160 s of CPU in the runs at review against 1566 to 1594 s in runs Z21
and Z22. A pair therefore samples one state of the machine.

.. list-table:: Pairs on the same work
   :header-rows: 1

   * - runs
     - commit
     - stage 1
     - stage 2
     - total
   * - Z19, Z20
     - 1d19806
     - 1563, 1587 s
     - 570, 566 s
     - 2133, 2153 s
   * - Z21, Z22
     - c273ed3
     - 1569, 1563 s
     - 491, 487 s
     - 2060, 2050 s
   * - Z23, Z24
     - 3b444ed
     - 1461, 1461 s
     - 575, 565 s
     - 2036, 2026 s
   * - at review
     - 3b444ed
     - 1077, 1062 s
     - 418, 412 s
     - 1495, 1474 s

The pair at review ran under ``taskset -c 0,1`` and ``taskset -c 2,3``. Its central characterisation took 587 and 586
s, signoff central 457 and 444 s with 288 s of faults while one core idled, the library characterisation 201 and 199
s, pytest 90 and 88 s and signoff library 66 and 65 s. Runs Z25 and Z26 added only the antenna check and its tests.
``check_antennas`` took 0.25 s on the routed full macro, and ``tests/test_fill.py`` with ``tests/test_antennas.py``
2.0 s, each on one core of the 8-core machine. So their slower run of 2280 s puts the spread at 1.53. Before
the plan's present shares, stage 1 was the central stage and stage 2 the library stage, with the same steps.

Where the time goes
-------------------

Characterisation is the largest step of both stages. ``doc/characterisation.rst`` gives its step rule and session
plan, and why no coarser rule stays within the plan's bounds. Its sessions are split so that none bounds a stage on
two cores. Signoff runs its planted faults one at a time, so one core idles for most of the central faults.

pytest runs with ``pytest-xdist``, one worker per core. Workers take whole files, so that the signoff runs of one file
never share a folder, and each test works in its own ``tmp_path``. The cell tests read the GDS of the layout step
rather than drawing the cells again.

Macro benches
-------------

The ring, chain and adder benches joined stage 2 with run Z29. Before that we ran each deck once at each corner, as
``signoff run signoff/yolt.toml`` had left it, in plain ngspice on one core each of the 8-core machine, with six runs at
a time. Most of a run's time goes into reading the part's netlist and the kit's models, 16 s for the ring with its
divider, and into the run's fixed count of time steps.

.. list-table:: One run of each macro bench
   :header-rows: 1

   * - bench
     - tt, CPU
     - ss, CPU
   * - ``ring``
     - 41 s
     - 48 s
   * - ``chain``
     - 56 s
     - 56 s
   * - ``adder``
     - 50 s
     - 66 s

The six runs take 318 s of CPU, and the planted ring fault runs the ring bench again at both corners, about 90 s more.
On two cores that is about 3.4 minutes, against the plan's estimate of 8. In runs Z29 and Z30 signoff library took 157
and 175 s longer than in Z25 and Z26, since signoff runs the benches beside its other checks. ``make parts`` and
``make period`` take a second or two.

Noise decks and flow tests
--------------------------

Before the split joined CI we ran each new deck once at ss 125 C in ``signoff sim signoff/central.toml`` on one core
of the 8-core machine, with other work on its other cores. ``noise_th22`` took 16 s of CPU and ``noise_th23`` 45 s,
against 47 s for the single deck. At that cost a point, the spec rows' twelve decks take about 84 s more CPU than the
six single decks did, while the HOLD DATA fault runs only ``noise_th22``, about 96 s for its six points.
``tests/test_noise.py`` took 75 s on one core for its 39 cases, against 74 s for the 12 cases of the single deck's
tests. The new tests of the block flow, ``tests/test_block.py`` and ``tests/test_tap_model.py``, took 10 s together on
one core.

Studies outside CI
------------------

``make vmin`` sweeps the routed ring's supply at tt and ss (``doc/results.rst``). It makes 138 sweep runs, two
cross-checks over ten times the window and two step checks, each a TH22 probe and a ring run in ngspice sessions of one
thread. Run V2, on the code of commit 553fa90, took 3948 s on 2 cores under ``taskset -c 4,5`` with ``JOBS=2``, while
the machine's other cores ran other work. Run V3, on the code of commit 6b54dc9, took 1004 s on all eight cores with
``JOBS=8``. At about an hour on 2 cores it stays out of ``make test``.

The leakage study in stage 2 takes about a second, most of it five ngspice sessions for the FILL cells and the tap
cell, and its tests and those of the sweep about two more.

Parts still to come
-------------------

The plan puts TH24 and TH44 at 7 to 8 minutes on 2 cores, the DUT rings at 3 to 11 and the floating-gate benches at 4
to 5. Each part is measured at one corner before it joins CI, and its cost on 2 cores goes into this page.

Run log
-------

Runs A to Z24 ran under earlier plans, with other stage budgets. Other pages cite some of them. Runs A to W, Z3, Z4
and the pairs from Z10 on ran two at a time as above, the rest alone.

.. list-table::
   :header-rows: 1

   * - runs
     - commit
     - change
     - total
   * - A, B
     - 18fc04d
     - the present step rule and session plan
     - 1350, 1319 s
   * - C, D
     - bc82a14
     - the shared greatest-value pick of ``logic.slowest``
     - 1298, 1298 s
   * - E, F
     - 1e7e437
     - documents
     - 1297, 1321 s
   * - J, K
     - af032ba
     - the central block and the Icarus testbench
     - 1338, 1339 s
   * - L, M
     - 79e4590
     - documents and budgets
     - 1460, 1448 s
   * - N, O
     - 2d3aaa3
     - budgets
     - 1100, 1103 s
   * - R, S
     - 2fc8cd1
     - the flow reads the template's numbers
     - 1360, 1357 s
   * - T, U
     - bd38c39
     - pending rows
     - 1327, 1319 s
   * - V, W
     - 382c01c
     - the switch-level check, its two faults and the faster router of ``yolt.stack``
     - 1245, 1244 s
   * - at review
     - main at the review of the switch-level check
     - 
     - 1653 s, and a second run that failed in pytest
   * - Z1, Z2
     - 3528438
     - the review's findings, with other work on the machine's other cores
     - 2183, 2199 s
   * - Z3, Z4
     - 042d922
     - INV_4, BUF_2, TH12, TIE, the FILL cells and ``signoff/yolt.toml``
     - 2268, 2272 s
   * - Z5
     - e938cbe
     - documents and budgets
     - 2298 s
   * - Z6
     - 7a7f885
     - documents and pending rows
     - 2066 s
   * - Z7
     - 9ff0912
     - the path simulation's runner
     - 2186 s
   * - Z8
     - 9c9829d
     - TH22D and TH33
     - 2231 s
   * - Z9
     - 24a7550
     - the datasheets, with other work on the machine's other cores
     - 2472 s
   * - Z10, Z11
     - fac9880
     - the three stages, the FET models loaded alone
     - 1636, 1646 s
   * - Z12
     - dcfe47d
     - a test helper
     - 1769 s
   * - Z13
     - 65da0e8
     - the datasheet tables
     - 1954 s
   * - Z14
     - 7376c25
     - pending rows
     - 1665 s
   * - Z15, Z16
     - 787e4cf
     - the full macro
     - 2171, 2172 s
   * - Z19, Z20
     - 1d19806
     - documents and a budget
     - 2133, 2153 s
   * - Z21, Z22
     - c273ed3
     - budget figures
     - 2060, 2050 s
   * - Z23, Z24
     - 3b444ed
     - budget figures
     - 2036, 2026 s
   * - Z25, Z26
     - 88a0308
     - the antenna check, the output pins' diffusion areas and the fill test
     - 2280, 2277 s
   * - Z27
     - 75761bb
     - documents and pending rows
     - 2189 s
   * - Z28
     - c7a62c0
     - the fill tests' shared runner
     - 2315 s
   * - Z29, Z30
     - 4c3caf6
     - the ring, chain and adder benches, the ring fault and the period study
     - 2543, 2552 s
   * - Z31
     - d971448
     - documents and a deck comment
     - 2531 s
   * - Z32
     - 39fc60f
     - a period test
     - 2479 s
   * - Z33
     - f395bbe
     - the slowest stage and worst arc through ``logic.slowest``
     - 2373 s
   * - Z34, Z35
     - 553fa90
     - the leakage study and ``make vmin``
     - 2361, 2352 s
   * - Z37, Z38
     - 04b9152
     - the noise decks one cell a deck, and the block flow for any netlist
     - 1456, 1452 s

Runs Z17 and Z18 were stopped because Z18 shared its cores with the rest of Z17, so they give no figures.
