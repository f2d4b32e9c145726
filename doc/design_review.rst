Design review findings
======================

The plan was reviewed five times: once before any design work (R1 to R10), once after the first six cells had been
measured (R11 to R15), once when it gained its phase 2 section (P1 to P6), once when its CI budget was set anew from
measured costs (Q1 to Q5), and once for the noise decks and the Liberty reader (S1 to S5). A random draw of mutants at
the second review left one that no check caught and one search that did not end (M1, M2), and our own reading of the
plan and the specification raised three more cases. This page is our record of all of them: each finding in our words,
how the plan or the design answers it, and the test or run that covers it. Where that test does not exist yet, the row
says so, and ``signoff/pending`` holds a ``brief:`` row for the part that will carry it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A one- or two-site gap in a placed row splits the N-well into pieces closer than the kit's 1.27 um well spacing,
       so the central block fails routed DRC.
     - high
     - ``yolt_tap_1`` is one site wide and fills every gap in the central block. FILL cells do the same in the full macro.
     - signoff ``routed`` in ``signoff run signoff/central.toml``, where the central block, with every empty site
       filled by ``yolt_tap_1``, passes Magic's and KLayout's DRC, and in ``signoff run signoff/yolt.toml``, where the
       full macro, with every gap closed by the four FILL cells, passes them too.
   * - R2
     - With HOLD DATA cut, TH22 in DATA with one input dropped floats its state node and flips only after tens of
       microseconds at tt 25 C, and never at -40 C, so neither the 1 us logic vectors nor a bench that only holds full
       DATA catch the planted fault.
     - high
     - The fault cuts schematic and layout alike. The noise bench enters every hold state from both sides. Each
       statetable cell gets ``step_ns`` of three times its measured flip time. -40 C is recorded as unable to catch a
       floating node.
     - ``python -m yolt.flip`` measured the flip on the extracted cells (``doc/characterisation.rst``), which set
       ``step_ns`` in ``signoff/central.toml``. ``benches/noise_th22.sp`` and ``benches/noise_th23.sp`` enter every hold
       state of TH22 and TH23. The
       ``[[fault]]`` entries ``th22_hold_cut_noise`` and ``th22_hold_cut_logic`` plant the cut, at its ground end, and
       signoff's ``faults`` check finds both caught. The switch-level check of M1 finds the same cut without
       simulation, and so at -40 C too (``th22_hold_cut_switch``).
   * - R3
     - TH22N with A = B = 1 lets Y rise after RST falls, so an RST arc written positive unate with side states from the
       threshold fails signoff's liberty check.
     - high
     - Senses and side states come from the statetable, and RST arcs are characterised on their own.
     - ``yolt/logic.py`` takes the arcs from the statetable. Signoff ``liberty`` and ``arcs`` pass on
       ``yolt_th22n_1``, whose RST is negative unate with its release arc from A = B = 1.
   * - R4
     - Icarus ignores specify blocks without ``-gspecify``, so a UDP ring loops at time zero and hangs CI.
     - medium
     - ``-gspecify`` on every Icarus build, and each run ends on a handshake count with a simulated-time watchdog.
     - the Icarus testbenches in ``tests/icarus/``, each built with ``-gspecify``: the central adder, and the full
       macro's ring, adder stage and divider. Without ``-gspecify`` each fails rather than hangs, and the ring and
       divider benches raise ``ring_rst`` to end a run that loops at time zero.
   * - R5
     - ngspice's default gmin puts 0.5 pA across every off device, 48 times the real ss leakage of TH22 at -40 C.
     - medium
     - The plan set ``gmin=1e-15`` in every simulation, with one ss leakage and the ss supply sweep repeated at 1e-16.
       Our extracted TH22 leaks under 1 fA at ss -40 C, and its leakage moved by 63 to 81% from 1e-15 to 1e-16, so the
       plan's value is itself too high there. Every simulation now runs at ``gmin=1e-18``, and the cross-check is at
       1e-19, where TH22's ss leakage moves by under 1%.
     - ``[spice] options`` in ``signoff/central.toml`` and the characteriser's options. The test
       ``test_th22_ss_leakage_independent_of_gmin`` (1e-18 against 1e-19). The plan now sets 1e-18 itself, so the
       1e-15 rule and its listed miss are gone. ``make leakage`` repeats every cell's ss leakage at 1e-19 in CI (R14),
       and ``make vmin`` repeats the ss supply sweep at 1e-19, where the ring period moves by 0.3% at most
       (``doc/results.rst``).
   * - R6
     - At ss -40 C a fixed ring window reports a slow ring as stopped near 0.42 V, and a run one step lower agrees.
     - medium
     - Each supply's window is sized from a TH22 delay measured at that supply. The cross-check below uses a ten times
       longer window and ten times lower gmin.
     - ``make vmin``, which measures a TH22 delay at each supply before the ring runs for 200 of them. vmin is
       0.16 V at tt and 0.09 V at ss, and both cross-checks one step below stop (``doc/results.rst``). The ring, chain
       and adder benches at 0.5 V size their windows from a TH22 delay measured in the same deck
       (``doc/benches.rst``).
   * - R7
     - Separate rise and fall transients for every arc overrun the characterisation budget, and one fixed step per corner
       reads the fastest tt slew 34% high.
     - medium
     - Rise and fall share one transient, and the largest step is 1/20 of the edge that each grid point must
       resolve, with a ramp shorter than an eighth of the fastest output edge no longer setting it.
     - ``yolt/characterise.py`` as described in ``doc/characterisation.rst``. CI prints the characterisation stage
       time, ``test_points_against_baseline`` bounds the change against the points before it, and signoff ``arcs``
       passes at both corners.
   * - R8
     - A noise hold scaled to the ss delay costs about an hour of CPU per CI run.
     - medium
     - A fixed 50 us per hold state at every corner and temperature, since a floating node flips in under 1 us at 125 C.
     - ``benches/noise_th22.sp`` and ``benches/noise_th23.sp`` give every hold state of their cell its own copy of
       the cell. Each copy settles through three noise-free steps of 200 us and is then held for 50 us with noise on
       every input. The spec rows ``noise_hold_th22*`` and ``noise_hold_th23*`` run them, and CI prints the time of
       signoff central in stage 1, whose share ``doc/ci.rst`` gives.
   * - R9
     - A decade-spaced index interpolates TH22's tt delay 12% low between points.
     - medium
     - A 6 by 6 geometric index with a ratio of 3 or less per corner, covering the macro's slews and loads.
     - ``test_inverter_delay_between_grid_points`` in ``tests/test_characterise.py``, where INV_1's delays between
       grid points lie within 0.2% of the interpolated tt tables.
   * - R10
     - OpenROAD's ``tapcell -distance 14`` leaves taps 27.84 um apart and none at row ends.
     - low
     - Tap distance and row-end taps are set from the 15 um limit.
     - ``python -m yolt.taps`` on the placed and routed DEF of both blocks in every flow run, with its tests in
       ``tests/test_taps.py``, and signoff ``routed`` DRC on both blocks.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R11
     - The adder moves its completion 16 times in an 8-vector run, so a divider sized for the ring never lets it reach
       its pin, and undivided sum rails climb only about 50 mV into 5 pF in an ss DATA phase.
     - medium
     - Only the free-running ring rails are divided. The tester paces the adder, its completion leaves undivided
       through its own driver, and its handshake closes on the loaded pins.
     - the adder bench with 5 pF on every output pin, whose tester reads the loaded pins at the end of each phase
       (``doc/benches.rst``). The full macro's adder stage sends its completion undivided through ``yolt_buf_2``, and
       the Icarus bench ``tests/icarus/adder_stage.v`` closes each handshake on the output pins and ``adder_done``.
   * - R12
     - The plan took INV_4's 50% delay into 5 pF as its edge. The simulated 10% to 90% edge is about twice that, so a
       divider sized from the plan's figure leaves 6.4 edges per half period rather than 10.
     - low
     - Each divider is sized from its own driver's simulated edge, and divided pins use INV_4.
     - ``python -m yolt.outputs`` simulates ``yolt_inv_4`` into 5 pF on its extracted netlist, and ``yolt/macro.py``
       sizes the divider from that edge (``doc/macro.rst``). ``test_divider_length_against_the_hand_calculation`` in
       ``tests/test_outputs.py`` checks the length by hand. The ring bench runs the routed ring with its divider and 5 pF
       on ``ring_out``.
   * - R13
     - Budgets of 35 and 25 minutes fill the whole 60, while the same CI varied about twofold between runs, so a commit
       would land or miss by chance.
     - medium
     - Each stage has a share, judged in the slower of two ``taskset -c 0,1`` runs. CI prints each stage against its
       share, and an overrun is a ``miss:`` row. The fourth round set the present shares (Q1 to Q5).
     - ``doc/ci.rst``, which gives the latest pair, and the stage lines that ``make test`` prints
   * - R14
     - The 1% gmin rule on per-cell leakage fails on correct cells with no leakage path. A TIE's few aA at ss -40 C move
       by a third between gmin 1e-18 and 1e-19, and FILL and TAP have no devices at all.
     - low
     - The 1% rule applies above a 1 aA floor, and TIE, FILL and TAP are held below the floor at both gmin values.
     - ``make leakage`` in CI and ``tests/test_leakage.py`` (``doc/results.rst``, Leakage against gmin). FILL and TAP
       read 0 aA at both values. TIE reads 11.7 and 5.2 aA, over the floor, and INV_1 moves by 2.4%. The op gives
       leakage in steps of 0.43 aA, so both are listed misses of the measurement's resolution.
   * - R15
     - Reported as a fault: the extracted cells leak 30 to 50 times less than a schematic TH22 at ss -40 C.
     - none
     - Not a fault. A device written without junction geometry leaks about 250 times more from drain to body than the
       same device with the geometry that extraction gives. Leakage is read only from extracted netlists.
     - ``yolt/characterise.py`` takes every leakage state from ``build/extracted``, and signoff ``arcs`` simulates
       three leakage states of each cell again on the same netlists and finds them within its factor of 1.35.

Third review
------------

The third round worked cases through phase 2 of the plan: TH24 and TH44, the addressable DUT array, the floating-gate
TH23 and the CI budget that has to hold all of them. None of these parts is built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The switch that sets the floating gate FG to VB is an ``nfet_01v8``, which at a 0.5 V gate drive sits below its
       threshold. It needs 11 to 15 ms at ss -40 C and fs to bring FG within 5 mV of VB, so a NULL phase leaves FG
       where it was.
     - high
     - RST is driven at 1.8 V, which sets FG in under 1 ns at both corners.
     - the floating-gate function bench, which sets FG through RST at every corner, not built yet
       (``brief:phase2:yolt_fgth23``)
   * - P2
     - The switch's drain junction leaks FG towards VB. With 2 um capacitors, a gate held in DATA on one input at
       ff 125 C drops Y after 261 us, sooner than a DATA phase paced like the noise bench ends.
     - high
     - 4 um capacitors and the least drain area the rules allow. The locked row ``fg_hold_data`` wants at least 2 ms of
       DATA hold at every corner.
     - the spec row ``fg_hold_data`` of ``signoff/fgth23.limits.toml``, not built yet (``brief:phase2:yolt_fgth23``)
   * - P3
     - Phase 2 does not fit the 10 minutes that the old budget left it. TH24 characterises like TH34w2, every DUT slot
       costs 11.5 to 40 s of simulation per corner, and the floating-gate benches load the models 35 times, while runs
       of one CI varied by a third.
     - high
     - CI is held to 45 minutes on 2 cores, and the noise rows and the central faults run only in
       ``signoff/central.toml``. The plan first asked for a characteriser twice as fast per transient, which no step
       rule gave within its bounds (``doc/characterisation.rst``), and the fourth round replaced that with measured
       shares (Q1 to Q5).
     - ``doc/ci.rst`` and the stage lines that CI prints. ``signoff/yolt.limits.toml`` no longer holds the noise
       rows.
   * - P4
     - A deck for each DUT slot on its own cannot see a select that answers a wrong address. Slot 7's TH44 with bit 0
       tied high answers 6 and 7, and the bench would still count 16 good addresses.
     - medium
     - One deck holds the whole decoder, every enable stage, the flag and the tap tree, and steps all 16 addresses.
     - the bench ``duts`` and the locked row ``duts_selected_alone``, not built yet (``brief:phase2:duts``)
   * - P5
     - An address changed without NULL between keeps the old select high while the new one rises. The completion pin
       is high either way, so two rings run and nothing shows it.
     - medium
     - The tester waits for the completion pin to fall before the next address, and a flag pin from TH24 gates rises
       while two or more selects are high.
     - the bench ``duts``, not built yet (``brief:phase2:duts``, ``brief:phase2:yolt_th24_1``)
   * - P6
     - The enable stage and the closing INV_1 are 63% of the INV_1 slot's period, and the overhead taken from the TH22
       rings then reads INV_1's stage delay 11% low at tt and 13% at ss.
     - low
     - 32 stages under test for INV_1, INV_4, BUF_2 and TH12.
     - the DUT stage delay study against Liberty, not built yet (``brief:phase2:duts``)

Fourth review
-------------

The fourth round recomputed the CI budget from two clean-clone CI logs, once no lever had made the characteriser
twice as fast within its bounds. Stage 2 now holds every row cell and the whole macro, stage 3 only the floating-gate
macro, with shares of 20, 20 and 5 minutes.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - The parts still to come would take the slower run from 25 minutes at review, or 34 to 36 minutes in our pairs,
       to between 47 and 68 minutes.
     - high
     - Every part still to come is measured at one corner before it joins CI and states its cost. Benches are shaped
       for cost without dropping a row, corner or sample. An overrun is a row.
     - ``doc/ci.rst``, whose section on parts still to come takes each cost as it is measured, and the stage rows
   * - Q2
     - The runs of a pair agree within 2%, but the same work took 1495 s at review and 2153 s in run Z20, so a commit
       that lands at 45 minutes on one day takes 65 on another.
     - high
     - ``doc/ci.rst`` records the pairs and the spread between pairs of unchanged work. A recorded run over 60 minutes
       is ``miss:ci_limit``. The target stays at 45 minutes.
     - ``doc/ci.rst``, sections on the latest pair and the spread between pairs
   * - Q3
     - With rows only for the total, stage 1 could run far over its share while the total stays under 45 minutes.
     - medium
     - Each stage keeps a row against its share in the slower run of the latest pair. Steps have none.
     - the ``miss:ci_stage_*`` rows of ``signoff/pending`` and the stage lines of ``make test``
   * - Q4
     - ``routed`` needs every row cell in the macro, and only the DUT array uses TH24 and TH44, so a third stage that
       built them after ``signoff/yolt.toml`` had run would force a second whole run.
     - medium
     - Stage 2 builds every row cell and the whole macro and runs ``signoff/yolt.toml`` once. Stage 3 holds only the
       floating-gate macro.
     - the stage targets of the ``Makefile``. TH24, TH44 and the DUT array are not built yet
       (``brief:phase2:yolt_th24_1``, ``brief:phase2:yolt_th44_1``, ``brief:phase2:duts``)
   * - Q5
     - ``.ci/run`` printed an overrun and exited 0, so a 65-minute run would land green.
     - medium
     - A run over 60 minutes is ``miss:ci_limit`` with its figure. CI is not cut off by the clock, which would make
       a landing depend on the machine's load.
     - the total lines of ``.ci/run`` and ``doc/ci.rst``

Fifth review
------------

The fifth round read the noise bench and the Liberty reader against the project as built. The noise findings are
answered here. S1 and S2 belong to the Liberty reader, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Our Liberty tables put no comma between the quoted rows of ``values``, which the Liberty form and a stricter
       reader than OpenSTA's want.
     - high
     - The writer puts a comma between rows, and the committed views are rebuilt with it.
     - not built yet
   * - S2
     - A general Liberty parser reads an empty field as -1 and a quoted number as a string, so a damaged table would
       give a Verilog delay of -1.
     - medium
     - One reader converts every value itself and checks each table against its template.
     - not built yet
   * - S3
     - A split of the noise bench that kept the old deck would leave the tests on it while signoff runs the new ones.
     - high
     - ``benches/noise_hold.sp`` is gone. Every noise test runs over both decks with their own counts and figures.
     - ``tests/test_noise.py``, with a test that both decks share their parameters, input subcircuit, window and
       measures
   * - S4
     - The noise sequences change with the number of sources under one seed, so the recorded figures go stale.
     - low
     - signoff central was run again, and the status table, the pages and the results of ``doc/benches.rst`` were
       written from that run.
     - the status check of stage 2
   * - S5
     - The HOLD DATA fault simulated the whole noise deck, TH23 copies included, at six points while one core idled.
     - medium
     - The fault runs TH22's deck alone. ``miss:ci_stage_1`` stays until a pair shows stage 1 within its share.
     - ``doc/ci.rst``, where runs Z37 and Z38 took 907 and 902 s in stage 1, and the row is gone

Random mutant draw
------------------

At the second review, 13 mutants of TH23 and TH34w2 were drawn at random, each with one source or drain moved in the
layout source and the CDL alike. The draw is a score and gates nothing. ``yolt.stack`` drew 5 of them, and
``signoff run signoff/central.toml --only lvs,logic`` caught 4 of those 5. Of the other 8, four were refused at once
and four were stopped after 15 CPU minutes of searching for a gate order.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - In ``yolt_th34w2_1`` the HOLD NULL pfet gated by B has its source moved from VPWR to net ``s``. LVS and logic
       pass, but in the held state A = 1, B = C = D = 0 with Y low nothing drives Z. Leakage alone keeps it high,
       since the off pfets leak more than the off lvt nfets at every corner, so no timed check can see it.
     - high
     - A switch-level check of every extracted cell in every settled state of ``yolt/logic.py``, with no simulation and
       so at any temperature. It fails a state in which Z or Y has no on path to a rail, paths to both, or a path to the
       wrong one.
     - ``make switch-central`` and ``make switch-library`` in ``make test``, and the ``[[fault]]`` entry ``th34w2_hold_null_switch`` with the patch
       ``tests/cases/th34w2_hold_null.patch``, which signoff's ``faults`` check finds caught. The entry
       ``th22_hold_cut_switch`` plants the HOLD DATA cut of R2 and is caught too.
   * - M2
     - Four mutants kept ``yolt.stack`` searching for over 15 CPU minutes each, with no answer.
     - medium
     - ``yolt.stack`` gives up after 320 routing tries over all gate orders and names the cell and the net that failed
       most. The drawable networks route within 254 tries.
     - ``tests/test_stack.py``, on a TH34w2 network with a dead-end pfet and on the two with an nfet gated by C
       moved from VGND to ``m2``, such as a random draw at review found searching for 213 s of CPU. Each must be
       refused by the count, and none reads the clock. ``doc/template.rst`` gives their CPU times.

Our own reading
---------------

These cases came from reading the plan and the specification. For each we ran the shortest simulation that would show
it, on schematic netlists of the kit's devices at 0.5 V with ``gmin=1e-15``, the plan's value at the time.

Case 1: macro outputs against a pad load
   The plan drives the macro outputs with BUF_2 or INV_4 and gives no load for them. ``benches/review/pad_load.sp``
   drives 5 pF with an inverter of four 0.42 um lvt nfet fingers and four 1.11 um pfet fingers, from a 10 ns edge.

   .. list-table::
      :header-rows: 1

      * - figure
        - tt, 25 C
        - ss, -40 C
      * - fall delay
        - 7.67 us
        - 707 us
      * - rise delay
        - 8.18 us
        - 961 us
      * - ring half period, from the plan's schematic ring
        - 1.05 us
        - 108 us
      * - delay over half period
        - 7.3 to 7.8
        - 6.5 to 8.9

   The figures come from ``ngspice -b benches/review/pad_load.sp``. The deck loads the kit's ``ss`` section and runs tt
   by setting ``corner_factor`` to 0, since ngspice 45 will not switch ``.lib`` sections inside one deck. The case holds:
   the pad never follows the ring. We add the rule that the pad and instrument load of every macro output is stated,
   that each output has a driver (tapered, or a level shifter toward a 1.8 V receiver) that follows the ring into that
   load, and that the ring, chain and adder benches run with it. ``doc/macro.rst`` states the load, and the full macro
   divides the ring before ``yolt_inv_4`` drives its pin. The ring, chain and adder benches run with the load.

Case 2: no pass limit on the comparison with the kit
   The plan reports the comparison of INV_1, TH12 and TH23 with the kit's ``inv_1``, ``or2_1`` and ``maj3_1`` but
   sets no bar, so a library that loses could be released. We add the rule that each compared cell must beat its kit
   counterpart in area, delay and energy on extracted netlists at tt and ss, and that every loss stands as a row in
   ``signoff/pending``. Our area estimate for TH23 before layout, on the template of ``doc/template.rst``, is 20
   transistors in ten shared gate columns. At the 0.48 um gate pitch with 0.215 um end contacts its diffusion spans
   9 x 0.48 + 2 x 0.34 = 5.0 um, which with the 0.14 um margins needs 11 sites, 5.28 um by 3.33 um, or 17.6 um2. The
   kit's ``maj3_1`` is 3.68 um by 2.72 um, 10.0 um2, from its LEF. TH23 therefore loses on area by a wide margin, since
   its hysteresis costs eight more transistors than a majority gate. The same count for TH12 gives 4 sites, 6.39 um2,
   against 6.26 um2 for ``or2_1``. ``yolt_inv_1`` as drawn is 3.20 um2 against 3.75 um2 for ``inv_1``. The case
   holds, and the drawn ``yolt_th23_1`` came out at 12 sites, 19.2 um2. ``python -m yolt.compare`` now runs the
   comparison, and ``doc/results.rst`` gives its table.

Case 3: the least RST pulse of TH22N
   ``benches/review/th22n_reset.sp`` builds TH22N as a schematic with the sizes of our TH22 and a 5 fF load. It sets
   DATA, drops B so that the gate holds Y high, and then pulses RST from that held state.

   .. list-table::
      :header-rows: 1

      * - figure
        - ss, -40 C
        - tt, 25 C
      * - assert delay, RST rise to Y fall
        - 4.14 us
        - 47.5 ns
      * - RST rise to Z rising through half the supply
        - 13.1 us
        - 126 ns
      * - Y after a pulse of 1.5 assert delays
        - 0.5 V, back in DATA
        - 0.5 V, back in DATA
      * - shortest pulse of the list 1, 2, 5, 10, 20 and 50 assert delays that holds NULL
        - 8.28 us (2 assert delays)
        - 95.0 ns (2 assert delays)

   The figures come from ``ngspice -b benches/review/th22n_reset.sp``. The case holds: a pulse only a little longer than
   the assert delay lets the output inverter pull Y back up. The least safe width lies between 1.5 and 2 assert delays
   at both corners. We add the rule that the shortest RST pulse that leaves each reset cell in its reset state, from
   its slowest held state at each corner, is measured and published as ``min_pulse_width`` in Liberty and as ``$width``
   in Verilog. ``doc/characterisation.rst`` gives the widths measured on the extracted TH22N.

Resolution of our own cases
---------------------------

.. list-table::
   :header-rows: 1

   * - case
     - resolution
   * - 1
     - built: ``doc/macro.rst`` states 5 pF on every output pin, and the full macro divides the ring before
       ``yolt_inv_4`` drives its pin, sized from the driver's edge simulated by ``python -m yolt.outputs``. The ring,
       chain and adder benches put that load on every output pin of their part (``doc/benches.rst``)
   * - 2
     - built: ``yolt/compare.py`` runs the three pairs at tt and ss, and each loss stands as a ``compare:`` row in
       ``signoff/pending``, which ``tests/test_compare.py`` keeps in step with the figures. Our cells win on delay at
       both corners and lose on energy at both, and TH12 and TH23 lose on area
   * - 3
     - fixed: ``yolt_th22n_1`` publishes the least RST pulse from its held states at each corner and slew as
       ``min_pulse_width`` in Liberty and ``$width`` in Verilog, and signoff ``arcs`` checks it
