Continuous integration
======================

CI runs ``bash .ci/run`` on a fresh clone. It checks that the chip machine's tools and the sky130A kit are in place,
makes the Python venv of ``requirements.txt``, and then runs ``make test``, which rebuilds every view from source,
runs pytest and signs off the central cells with ``signoff run signoff/central.toml``. Each stage prints its wall time
beside its budget, and the run closes with its total against the budget of the central cells.

Budget
------

The specification gives CI 60 minutes on a 2-core machine. The central cells, from layout through
``signoff/central.toml`` with its planted faults, have 25 minutes. The remaining cells, the full macro and
``signoff/yolt.toml`` with the macro benches have 20. The other 15 minutes are margin, because the same CI has varied
about twofold between runs on one machine. A budget holds for the slower of two runs of ``taskset -c 0,1 bash .ci/run``
on a clean clone with an empty ``HOME``. A stage over its budget prints so, and an overrun in the slower run is a
``miss:`` row in ``signoff/pending``.

The stage budgets live in the ``Makefile`` and in ``.ci/run``, and add up to the 25 minutes of the central cells.

.. list-table:: Central cells on 2 cores
   :header-rows: 1

   * - stage
     - budget
     - run A
     - run B
     - main cost
   * - setup
     - 20 s
     - 9 s
     - 8 s
     - the venv and its pinned packages
   * - layout
     - 80 s
     - 58 s
     - 41 s
     - the gate-order search of ``yolt_th34w2_1``
   * - extraction
     - 10 s
     - 4 s
     - 3 s
     - ``signoff extract`` of six cells
   * - abstracts
     - 10 s
     - 2 s
     - 2 s
     - LEF of six cells
   * - characterisation
     - 830 s
     - 777 s
     - 785 s
     - 40 ngspice sessions, 1531 s of CPU in run A
   * - verilog
     - 5 s
     - 1 s
     - 0 s
     -
   * - pytest
     - 80 s
     - 64 s
     - 61 s
     - the noise bench runs of ``tests/test_noise_hold.py`` and two settling runs of the characteriser
   * - signoff central
     - 465 s
     - 435 s
     - 419 s
     - ``faults`` 264 to 266 s, ``arcs`` and ``spec`` about 150 s each, ``logic`` 111 to 158 s
   * - total
     - 1500 s
     - 1350 s
     - 1319 s
     -

Runs A and B are one pair of runs of ``bash .ci/run`` on clean clones of commit 18fc04d, each with an empty ``HOME``
and ``CI=true``. The commits after it changed the budget figures, documents and ``signoff/pending``, and
let the characteriser's printout and the baseline comparison pick their greatest value with ``logic.slowest``. They ran at the same time on an 8-core machine, run A under ``taskset -c 4,5``
and run B under ``taskset -c 0,1``, so each had two cores of its own and shared the memory system with the other.
Inside signoff the checks run in parallel, so their times add up to more than the stage.

Where the time goes
-------------------

Characterisation is most of the stage. ``doc/characterisation.rst`` gives its step rule and session plan. Its
sessions are split so that none bounds the stage on two cores: the longest, ``yolt_th34w2_1`` at tt and the first slew,
took 161 s of the 1531 s of CPU in run A. Loading the models costs about 6 s per session.

The noise hold bench carries noise only in its hold windows (``doc/benches.rst``). One run takes 40 to 47 s of CPU, so
the six points of the ``spec`` check and the six that the planted HOLD DATA cut runs one after another fit inside the
signoff stage.

pytest runs with ``pytest-xdist``, one worker per core. Workers take whole files, so that the signoff runs of one
file never share a folder, and each test works in its own ``tmp_path``. The cell tests read the GDS of the layout
stage rather than drawing the cells again.

Planned share of the remaining 20 minutes
-----------------------------------------

These figures are a plan, not a measurement. They scale from the stages above.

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
     - TH33 as TH23 (262 s of CPU in run A), TH22D as TH22N with its pulse search (335 s), and the three
       combinational cells at most as TH22 each (87 s), on two cores
   * - central block and full macro flow in OpenROAD, streamed by KLayout
     - 3 min
     - a block of a few hundred cells, well under the 1 to 3 minutes that a small block takes in ORFS on eight cores
   * - ``signoff/yolt.toml``: cell checks of all cells, ``routed`` and the new faults
     - 6 min
     - the central signoff stage for six cells, with the logic and arcs of the new cells added
   * - macro benches ``ring``, ``chain`` and ``adder`` at tt and ss on the extracted macro
     - 4 min
     - three benches at two corners, each window sized from a measured TH22 delay
