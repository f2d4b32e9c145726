Benches
=======

Signoff runs our benches on the extracted cells at both corners, and its spec rows judge the figures they print. The
locked rows come from the specification. We add rows of our own where a bench must also show that its stimulus is right.

Hold under noise
----------------

``benches/noise_th22.sp`` and ``benches/noise_th23.sp`` hold TH22 and TH23 in every state where some but not all of
the threshold is met, with 18 mV rms Gaussian noise on every input. The noise is ngspice's ``trrandom`` of type 2 with
a 10 ns step, which repeats under signoff's seed. Each deck holds one cell, so that the planted HOLD DATA cut of TH22
simulates only TH22's deck. The two decks share their parameters, input subcircuit, window and measures word for word.

Each hold state has its own copy of the cell, so that all hold windows of a deck run side by side in one transient.
Every input takes three levels in turn, each for a 200 us settle, and the 50 us hold window follows the last one. A
state held high is entered from DATA by dropping one input at a time, and a state held low is entered from NULL by
raising one.

.. list-table::
   :header-rows: 1

   * - deck
     - held low, from NULL
     - held high, from DATA
     - copies
     - inputs
   * - ``noise_th22``
     - A, B
     - A, B
     - 4
     - 8
   * - ``noise_th23``
     - A, B, C
     - A, B, C
     - 6
     - 18

The table names the input that is high in each held state. The noise starts with the window, because a noise source
puts a breakpoint every 10 ns and would hold the settles to that step as well. The settles are taken in steps of up to
1 us.

Each deck prints the same four figures, which signoff reads under the deck's name, such as ``noise_th22.flips``.

.. list-table:: Figures
   :header-rows: 1

   * - figure
     - meaning
     - spec rows
   * - ``flips``
     - windows in which Y crossed half the supply, away from the rail that the state holds
     - ``noise_hold_th22``, ``noise_hold_th23`` (locked), at most 0
   * - ``excursion_mv``
     - the largest departure of Y from that rail over all windows of the deck
     - ``noise_hold_th22_excursion``, ``noise_hold_th23_excursion`` (locked), at most 50 mV
   * - ``noise_least_mv``
     - the least rms noise of any input of the deck over its window
     - ``noise_th22_input_least``, ``noise_th23_input_least`` (ours), at least 16.2 mV
   * - ``noise_greatest_mv``
     - the greatest rms noise of any input of the deck over its window
     - ``noise_th22_input_greatest``, ``noise_th23_input_greatest`` (ours), at most 19.8 mV

A window is judged over its whole hold state, so a flip during the settle that leads into it still counts. A measure
that fails leaves its figure unprinted, and signoff then fails the row.

Results
-------

The figures come from ``signoff run signoff/central.toml`` in ``make test`` with 8 jobs on the code of commit
6b54dc9. No window flipped at any point. The split changed the noise sequences under the same seed, so TH22's worst
excursion went from 7.23 to 6.13 mV and TH23's from 7.77 to 7.29 mV against the single deck of run A.

.. list-table::
   :header-rows: 1

   * - corner, temperature
     - TH22 excursion
     - TH23 excursion
     - TH22 input noise
     - TH23 input noise
   * - tt, -40 C
     - 4.35 mV
     - 4.35 mV
     - 17.82 to 18.36 mV
     - 17.67 to 18.22 mV
   * - tt, 25 C
     - 5.06 mV
     - 6.30 mV
     - 17.82 to 18.36 mV
     - 17.67 to 18.22 mV
   * - tt, 125 C
     - 5.24 mV
     - 6.49 mV
     - 17.82 to 18.36 mV
     - 17.68 to 18.22 mV
   * - ss, -40 C
     - 4.10 mV
     - 4.41 mV
     - 17.82 to 18.36 mV
     - 17.67 to 18.22 mV
   * - ss, 25 C
     - 4.49 mV
     - 5.02 mV
     - 17.82 to 18.36 mV
     - 17.67 to 18.22 mV
   * - ss, 125 C
     - 6.13 mV
     - 7.29 mV
     - 17.82 to 18.35 mV
     - 17.67 to 18.22 mV

One run at ss 125 C took 16 s of CPU for ``noise_th22`` and 45 s for ``noise_th23`` in ``signoff sim
signoff/central.toml`` on one core, against 47 s for the single deck before the split. The ``faults`` check catches
the planted HOLD DATA cut of TH22 on ``noise_th22`` alone, with 2 flips at tt 25 C in the same run.

Tests
-----

``tests/test_noise.py`` runs each deck twice with one seed on the extracted cells and compares the figures. It also
runs both decks in plain ngspice on the behavioural stand-ins of ``tests/cases/noise_standin.spice``, whose output
departs from its rail by a set amount for each high input. For each deck these runs check the greatest excursion and
the least and greatest noise with unequal values in both orders, a departure just past and just short of half the
supply and of the 50 mV excursion limit, one input 3% past and short of each noise limit, the noise of every input
against a second measurement in numpy, and that a missing probe or a garbled level prints no figure. A further test
checks that both decks carry the same parameters, input subcircuit, window and measures.

Macro benches
-------------

The ring, chain and adder benches of ``signoff/yolt.toml`` run the full macro's parts as they are on the die. ``make
parts`` runs ``python -m yolt.parts``, which takes each part's instances from the netlist that the flow routed and
gives every net of the part its routed wire capacitance from the macro's SPEF as one capacitor to ground. It writes
them as the subcircuits ``yolt_macro_ring``, ``yolt_macro_chain`` and ``yolt_macro_adder`` into ``build/parts/``, and
signoff fills in the extracted netlist of each cell. Each bench puts the pad load of 5 pF on every output pin of its
part and drives the inputs straight from the tester's sources. A Python post step, ``python -m yolt.figures``, reads the
waves that the deck writes and prints the figures.

Windows
~~~~~~~

A gate at ss -40 C is about a hundred times slower than at tt, so a fixed window would either waste time at tt or
report a slow part as stopped (design review R6). Each deck first measures a TH22 delay at its corner, that of a lone
``yolt_th22_1`` into 5 fF whose B rises after A, in a 1 ms transient. The tester's PWL sources are written in such
delays. During the first transient they count in seconds, so the part stays in its reset state, and the deck then
scales their times by the measured delay before the run. Every window and the largest time step are therefore a fixed
number of TH22 delays at either corner.

.. list-table:: Tester and run
   :header-rows: 1

   * - bench
     - tester
     - run
     - largest step
   * - ``ring``
     - ``ring_rst`` released after 20 delays
     - 200 delays after the release, about ten laps
     - a quarter delay
   * - ``chain``
     - ``chain_in`` rises after 20 delays and falls after 320
     - 300 delays after each edge
     - a quarter delay
   * - ``adder``
     - ``adder_rst`` released after 20 delays, then 16 phases of 300 delays, DATA and NULL in turn
     - 4840 delays
     - one delay

The adder's tester runs the eight vectors in the order of their value, with a as bit 0, b as bit 1 and cin as bit 2.
It raises ``adder_ki`` and the operand rails together at the start of a DATA phase and lowers them all at the start of
the NULL phase. A phase is about twice what a result pin takes to settle at either corner, so the fixed schedule stands
for a tester that closes the handshake on the pins.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - spec row
   * - ``ring.stages_alternating``
     - ring stages that pass at least three DATA and three NULL waves in turn after the release, with both rails
       carrying DATA and never both high
     - ``ring_alternation`` (locked), at least 3
   * - ``ring.period_us``
     - the longest lap, from one DATA wave at a stage to the next, over the laps after the first, at the slowest stage
     -
   * - ``chain.edges_through``
     - input edges that reach the 32nd stage and move ``chain_out`` within their window
     - ``chain_edges`` (locked), at least 2
   * - ``chain.rise_delay_us``, ``chain.fall_delay_us``
     - ``chain_out`` against ``chain_copy`` for a rising and a falling input, as the tester measures it
     -
   * - ``chain.inner_rise_delay_us``, ``chain.inner_fall_delay_us``
     - ``chain_in`` to the 32nd stage's output
     -
   * - ``adder.correct_sums``
     - vectors whose sum rail, carry rail and ``adder_done`` stand above 90% of the supply at the end of DATA, with the
       other rails below 10%, and all four result pins and ``adder_done`` below 10% at the end of the NULL after it
     - ``adder_sums`` (locked), at least 8
   * - ``adder.cycle_us``
     - the slowest vector's DATA latency plus NULL latency, each from ``adder_ki`` to the last of its pins at half
       the supply
     -

The ring bench also prints the slew of every net of the loop, which the period study in ``doc/results.rst`` reads, and
counts the rail waves whose rail input arrived after their request. The study's loop sum holds only while that count
is 0, and it stops otherwise. Each deck prints the TH22 delay that set its windows as ``th22_delay_ns``.

From zero, Newton finds the chain's operating point only through gmin or source stepping, which took about 15 s at
each of the deck's two transients. The chain deck therefore gives each stage's output a ``.nodeset`` at NULL, and
Newton then converges directly.

Results
~~~~~~~

The figures come from ``signoff run signoff/yolt.toml`` in ``make test`` with 8 jobs on the code of commit 6b54dc9,
whose placement density follows the macro's cells. Every stage alternated and every vector gave its sum at both
corners.

.. list-table::
   :header-rows: 1

   * - figure
     - tt 25 C
     - ss -40 C
   * - TH22 delay of the windows
     - 0.230 us
     - 25.6 us
   * - ring stages alternating
     - 3
     - 3
   * - ring period, longest lap
     - 4.83 us
     - 554 us
   * - chain edges through
     - 2
     - 2
   * - chain rise and fall delay at the pins
     - 16.2 us, 17.1 us
     - 1.77 ms, 1.91 ms
   * - adder sums right
     - 8
     - 8
   * - adder cycle
     - 35.7 us
     - 3.80 ms

With its wire capacitance the ring laps in 21 to 22 TH22 delays at both corners. The chain at ss takes about twice the
0.8 and 0.9 ms of the plan's schematic runs, which had no wire load. In CI run Z29, on the placement at a fixed density
of 0.6, the ring's longest lap was 4.75 us at tt and 545 us at ss. The ring's loop nets now carry 30.0 fF of wire,
where a rerun of the old flow on the same netlist gave 25.8 fF.

The ``faults`` check plants ``tests/cases/ring_stage0_null.patch``, which gives rail 1 of ring stage 0 a TH22N, so that
reset leaves every stage at NULL. Its build writes the netlist and the parts again without routing, since the patch
keeps every net. The ring bench then counts no alternating stage at tt and at ss.

Tests
~~~~~

``tests/test_figures.py`` runs the figures on synthetic waves. A ring stepped from fixed gate delays gives three
alternating stages and six halves of a lap per period. Single stages with three waves, with two, with three DATA and two
NULL, on one rail only and with both rails high at once sit on both sides of the limit. The slowest stage is picked with
unequal periods in both orders. The chain cases pass both edges and hold the fall, and the adder cases give every sum,
one on the wrong rail and a NULL that outlasts its phase. A missing, garbled or short wave file, a ring without a
release, a chain with one input edge and a tester with two rails of an operand high must fail. ``tests/test_parts.py``
writes a part from a small netlist and fails on a net without wire capacitance, a port left out and a missing SPEF.
