Benches
=======

Signoff runs our benches on the extracted cells at both corners, and its spec rows judge the figures they print. The
locked rows come from the specification. We add rows of our own where a bench must also show that its stimulus is right.

Hold under noise
----------------

``benches/noise_hold.sp`` holds TH22 and TH23 in every state where some but not all of the threshold is met, with
18 mV rms Gaussian noise on every input. The noise is ngspice's ``trrandom`` of type 2 with a 10 ns step, which repeats
under signoff's seed.

Each hold state has its own copy of the cell, so that all ten hold windows run side by side in one transient. Every
input takes three levels in turn, each for a 200 us settle, and the 50 us hold window follows the last one. A state held
high is entered from DATA by dropping one input at a time, and a state held low is entered from NULL by raising one.

.. list-table::
   :header-rows: 1

   * - cell
     - held low, from NULL
     - held high, from DATA
   * - TH22
     - A, B
     - A, B
   * - TH23
     - A, B, C
     - A, B, C

The table names the input that is high in each held state. The noise starts with the window, because a noise source
puts a breakpoint every 10 ns and would hold the settles to that step as well. The settles are taken in steps of up to
1 us.

.. list-table:: Figures
   :header-rows: 1

   * - figure
     - meaning
     - spec row
   * - ``th22_flips``, ``th23_flips``
     - windows in which Y crossed half the supply, away from the rail that the state holds
     - ``noise_hold_th22``, ``noise_hold_th23`` (locked), at most 0
   * - ``th22_excursion_mv``, ``th23_excursion_mv``
     - the largest departure of Y from that rail over all windows of the cell
     - ``noise_hold_th22_excursion``, ``noise_hold_th23_excursion`` (locked), at most 50 mV
   * - ``noise_least_mv``, ``noise_greatest_mv``
     - the least and greatest rms noise of any input over its window
     - ``noise_hold_input_least`` and ``noise_hold_input_greatest`` (ours), 18 mV within 10%

A window is judged over its whole hold state, so a flip during the settle that leads into it still counts. A measure
that fails leaves its figure unprinted, and signoff then fails the row.

Results
-------

The figures come from ``signoff run signoff/central.toml`` in run A of ``doc/ci.rst``. No window flipped at any
point.

.. list-table::
   :header-rows: 1

   * - corner, temperature
     - TH22 excursion
     - TH23 excursion
     - input noise, least to greatest
   * - tt, -40 C
     - 4.22 mV
     - 4.50 mV
     - 17.68 to 18.26 mV
   * - tt, 25 C
     - 5.43 mV
     - 5.59 mV
     - 17.68 to 18.26 mV
   * - tt, 125 C
     - 7.07 mV
     - 6.46 mV
     - 17.68 to 18.26 mV
   * - ss, -40 C
     - 4.18 mV
     - 4.34 mV
     - 17.68 to 18.26 mV
   * - ss, 25 C
     - 4.45 mV
     - 4.71 mV
     - 17.67 to 18.26 mV
   * - ss, 125 C
     - 7.23 mV
     - 7.77 mV
     - 17.68 to 18.26 mV

One run took 40 to 47 s of CPU in ``signoff sim signoff/central.toml noise_hold`` at tt 125 C and ss -40 C. The
``faults`` check catches the planted HOLD DATA cut of TH22 on this bench in runs A and B. A verbose run,
``signoff run signoff/central.toml -v`` on an earlier draft of the bench with the same figures, showed it caught
with 2 flips at tt 25 C.

Tests
-----

``tests/test_noise_hold.py`` runs the bench twice with one seed on the extracted cells and compares the figures. It
also runs the bench in plain ngspice on the behavioural stand-ins of ``tests/cases/noise_hold_standin.spice``, whose
output departs from its rail by a set amount for each high input. These runs check the greatest excursion and the
least and greatest noise with unequal values in both orders, a departure just past and just short of half the supply,
the noise of every input against a second measurement in numpy, and that a missing probe or a garbled level prints no
figure.
