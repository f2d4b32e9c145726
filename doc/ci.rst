Continuous integration
======================

CI runs ``bash .ci/run`` on a fresh clone. It checks that the chip machine's tools and the sky130A kit are in place,
makes the Python venv of ``requirements.txt``, and then runs ``make test``. It rebuilds every view from source, places
and routes the central block and the full macro, runs the Icarus testbenches and pytest, signs off the central cells
and block with ``signoff run signoff/central.toml`` and then the whole library with ``signoff run signoff/yolt.toml``,
whose ``rebuilt`` check also compares the datasheet pages. It ends by checking the pages' sign-off status against the
reports of both runs. Each stage prints its wall time beside its budget, and the run closes with its total against the
plan's 45 minutes.

Budget
------

The specification gives CI 60 minutes on a 2-core machine, and the plan holds it to 45, for the slower of two runs of
``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty ``HOME``, because runs of one CI have varied by a third
on one machine. The central cells and the central block, from layout through ``signoff/central.toml`` with its
planted faults, have 15 minutes. The remaining cells, the full macro and ``signoff/yolt.toml`` with the macro benches
have 17, and phase 2 has 13. A stage over its budget prints so, and an overrun in the slower run is a ``miss:`` row in
``signoff/pending``.

``make test`` runs the three stages in turn, and each prints its total beside its budget in the form ``central
stage: 840 s, budget 900 s``. The central stage counts from the start of ``.ci/run``, so it holds the venv's setup.
Inside a stage every step prints its own time beside its budget. The step budgets live in the ``Makefile`` and in
``.ci/run`` and add up to their stage's, except in the library stage, whose remainder is held for the macro benches.
Runs Z15 and Z16 ran as a pair on clean clones of commit 787e4cf, which brought the full macro, one under ``taskset -c
0,1`` and the other under ``taskset -c 4,5`` of the 8-core machine, each with an empty ``HOME`` and ``CI=true``. Both
were green.

.. list-table:: Stages on 2 cores
   :header-rows: 1

   * - step
     - budget
     - run Z15
     - run Z16
     - main cost
   * - setup
     - 30 s
     - 25 s
     - 24 s
     - the venv and its pinned packages, matplotlib among them
   * - central layout
     - 10 s
     - 13 s
     - 13 s
     - the routing tries of ``yolt_th34w2_1``
   * - central extraction
     - 5 s
     - 4 s
     - 4 s
     - ``signoff extract`` of the six central cells
   * - central switch
     - 1 s
     - 1 s
     - 0 s
     - the switch-level check of five cells
   * - central abstracts
     - 3 s
     - 2 s
     - 3 s
     - LEF of the six central cells and the site
   * - central characterisation
     - 330 s
     - 743 s
     - 738 s
     - 40 ngspice sessions, 1474 and 1462 s of CPU, of which ``yolt_th34w2_1`` at tt and the first slew took 184 and 186
       s
   * - block
     - 10 s
     - 8 s
     - 7 s
     - place and route of the central block
   * - icarus
     - 1 s
     - 0 s
     - 0 s
     - the central block's adder testbench
   * - signoff central
     - 510 s
     - 751 s
     - 761 s
     - ``signoff run signoff/central.toml`` with its noise hold bench and eight planted faults
   * - **central stage**
     - **900 s**
     - **1547 s**
     - **1550 s**
     -
   * - library layout
     - 15 s
     - 5 s
     - 6 s
     - the ten other cells
   * - library extraction
     - 5 s
     - 6 s
     - 6 s
     - ``signoff extract`` of the ten other cells
   * - library switch
     - 1 s
     - 0 s
     - 0 s
     - the switch-level check of five cells
   * - library abstracts
     - 3 s
     - 4 s
     - 4 s
     - LEF of the ten other cells
   * - library characterisation
     - 300 s
     - 305 s
     - 301 s
     - 30 ngspice sessions, 599 and 595 s of CPU, and the whole library from them and the central cells' stored results
   * - verilog
     - 1 s
     - 0 s
     - 1 s
     - the models of 15 cells
   * - macro netlist
     - 30 s
     - 29 s
     - 28 s
     - ``python -m yolt.outputs``, the output drivers into 5 pF and the ring at tt and ss, and the macro's netlist
   * - icarus macro
     - 2 s
     - 1 s
     - 1 s
     - the ring, adder stage and divider testbenches of the full macro
   * - datasheets
     - 25 s
     - 18 s
     - 18 s
     - 16 pages, drawn by KLayout and plotted by matplotlib
   * - macro block
     - 40 s
     - 36 s
     - 36 s
     - place and route of the full macro, 33 s of it in OpenROAD, most of that detailed routing
   * - pytest
     - 150 s
     - 131 s
     - 133 s
     - 863 cases on two workers, the stored points of every arc among them
   * - signoff library
     - 100 s
     - 88 s
     - 88 s
     - ``signoff run signoff/yolt.toml`` on all 16 cells, with ``routed`` on the full macro
   * - status check
     - 2 s
     - 1 s
     - 0 s
     - the pages' sign-off status against both reports
   * - **library stage**
     - **1020 s**
     - **624 s**
     - **622 s**
     - the macro benches are still to come
   * - **phase 2 stage**
     - **780 s**
     - **0 s**
     - **0 s**
     - nothing built yet
   * - **total**
     - **2700 s**
     - **2171 s**
     - **2172 s**
     -

The whole CI took 36 minutes. The full macro's own steps took 66 s of the library stage, 28 to 29 s for the output
figures and the netlist, 36 s for its flow and 1 s for its Icarus benches, and it added 16 to 18 s of pytest and 22
to 24 s of signoff library against runs Z10 and Z11 of commit fac9880. The library characterisation ran the same
sessions as there but took 301 and 305 s against 209 and 212 s, with 595 and 599 s of CPU against 414 and 420 s, and
is now over its budget (``miss:ci_stage_library_characterisation``). The central stage did the same work as in runs
Z10 and Z11 and took 1547 and 1550 s against 1221 and 1226 s: its characterisation took 738 and 743 s against 656 and
664 s, and signoff central 751 and 761 s against 522 and 524 s. So the same steps varied by up to a half between pairs
of runs on this machine. The whole library's characterisation took 2073 and 2057 s of CPU, 1.29 and 1.30 times as fast
as the 2680 s of run Z8 (``miss:characteriser_speed``). Runs Z19 and Z20 ran as a pair in the same way on commit
1d19806, which changed documents, a comment and the macro netlist's budget, and were green in 2133 and 2153 s. Their
central stages took 1563 and 1587 s, with 14 and 12 s of central layout and 750 and 765 s of signoff central, and
their library stages 570 and 566 s, with the library characterisation back within its budget at 277 and 278 s. Runs
Z17 and Z18 between them were stopped, because Z18 shared its two cores with the rest of Z17, so they give no figures. Runs Z21 and Z22 on commit c273ed3, which changed only these figures, were green in 2060 and 2050 s, with central
stages of 1569 and 1563 s, 789 and 806 s of central characterisation on 1566 and 1594 s of CPU, and library stages of
491 and 487 s. Runs Z10 and Z11 took 27 minutes, against 37 to 41 minutes in runs Z8 and Z9 of the single sequence before
them. Runs Z12
and Z13 ran alone under ``taskset -c 0,1`` on the next commits, which changed documents, one test helper and how the
datasheet pages read Liberty, and were green in 1769 and 1954 s. Their central stages took 1334 and 1517 s, with 677
and 773 s of central characterisation and 616 and 695 s of signoff central, so the same steps varied by a fifth between
runs. Run Z13 also ran its central layout in 12 s, its library extraction in 7 s and its library abstracts in 4 s,
each over its budget. Its characterisation took 2021 s of CPU for the same sessions as Z10's 1716 s, so even the CPU
figure of one commit varied by a sixth, and the speed-up per transient over run Z8 lies between 1.33 and 1.56. The central
stage still takes 20.5 minutes against its 15 (``miss:ci_budget_central``). Its characterisation took 1302 to 1322 s of
CPU against 1898 s for the same five cells in run Z8, 1.44 to 1.46 times as fast per transient, and the whole library's
1716 to 1742 s against 2680 s, 1.54 to 1.56 times as fast, where the plan asks for twice
(``miss:characteriser_speed``). All of the gain came from loading the FET models alone, which left every figure as it
was. The step rule is the remaining lever, and each change of it that we tried moved figures past the plan's bounds
against the stored points of commit 9c9829d, as the table below shows for TH22, TH22N, INV_1 and TH34W2 at both
corners. Retries were not worth it either: widening ``yolt_th34w2_1``'s first windows at tt by 1.6 so that none ran
again took 473 s of CPU against 485 s.

.. list-table:: Step rules tried, worst deviation from the stored points
   :header-rows: 1

   * - largest step
     - CPU against the present rule
     - delay
     - slew
     - energy
   * - 1/400 of the transient
     - 0.54
     - 2.5%
     - 20%
     - 20%
   * - half the present step
     - 0.85
     - 1.1%
     - 5.1%
     - 19%
   * - half the present step, abstol 2e-15 as in signoff's decks
     - 0.90
     - 0.5%
     - 2.0%
     - 12%
   * - 1/50 of a window, abstol 2e-15
     - 0.48
     - 0.5%
     - 2.0%
     - 12%

Each trial ran the four cells with 6 jobs on the 8-core machine beside other work, and the present rule's CPU is those
cells' share of a run of every cell with the FET models alone, so the ratios are rough. The plan's bounds are 1% on
delay and slew and 5% on energy.

Earlier runs
------------

Before the split into the plan's three stages, one sequence of steps built every cell, and its budgets were those of an
earlier plan. The table and notes below keep those runs for comparison.

.. list-table:: The single sequence on 2 cores, before the split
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
   * - Z9
     - 24a7550, which adds the datasheets
     - 2472 s, with other work on the machine's other cores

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
took 176 and 183 s of CPU in runs Z10 and Z11. Each session now loads the FET models alone, in about 0.2 s where the kit's whole
corner section took about 7 s (``doc/characterisation.rst``).

The noise hold bench carries noise only in its hold windows (``doc/benches.rst``). One run takes 40 to 47 s of CPU, so
the six points of the ``spec`` check and the six that the planted HOLD DATA cut runs one after another fit inside the
signoff stage.

pytest runs with ``pytest-xdist``, one worker per core. Workers take whole files, so that the signoff runs of one
file never share a folder, and each test works in its own ``tmp_path``. The cell tests read the GDS of the layout
stage rather than drawing the cells again.

Planned shares of the library and phase 2 stages
------------------------------------------------

These figures are a plan, not a measurement. They scale from the stages above.

.. list-table::
   :header-rows: 1

   * - stage and part
     - planned
     - basis
   * - library: the ten other cells, through ``signoff/yolt.toml``, pytest and the datasheets
     - 7 min
     - 415 and 420 s in runs Z10 and Z11, 558 and 556 s in runs Z15 and Z16
   * - library: output figures, netlist, flow and Icarus benches of the full macro
     - 2 min
     - 66 s in runs Z15 and Z16, and ``routed`` within signoff library
   * - library: macro benches ``ring``, ``chain`` and ``adder`` at tt and ss on the extracted macro
     - 8 min
     - three benches at two corners, each window sized from a measured TH22 delay. The library stage has 396 s left
       for them after run Z15
   * - phase 2: TH24 and TH44 drawn, extracted and characterised
     - 5 min
     - TH24 as TH34w2 (776 s of CPU in run Z10) and TH44 as TH33 (131 s), on two cores
   * - phase 2: the DUT array in the macro and the ``duts`` bench
     - 4 min
     - one deck of the decoder and 16 addresses, and 16 ring decks of 11.5 to 40 s each per corner (P3)
   * - phase 2: ``signoff run signoff/fgth23.toml`` at five corners
     - 4 min
     - the floating-gate benches at five corners, whose 35 model loads took about 7 s each with the kit's whole corner
       section
