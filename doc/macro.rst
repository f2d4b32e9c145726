Test blocks
===========

The test macro of the specification is built in two steps. The central block ``yolt_central`` comes first and uses
only the six central cells. It is a routing vehicle for the library: it must place, route, stream and pass signoff's
``routed`` check before any other cell is drawn. The full macro ``yolt_macro`` with its ring, chain and adder stage
follows with the remaining cells.

Central block
-------------

``yolt_central`` is the dual-rail full adder of the neuron-MOS paper (Fig. 17) between an input register of TH22N gates
and an output register of TH22 gates. Each rail of the carry is a TH23 of the three operand rails of the same sense, and
each rail of the sum is a TH34w2 whose weighted input takes the other rail's carry. ``yolt/macro.py`` writes the
structural Verilog into ``macro/yolt_central.v``.

.. list-table:: Instances
   :header-rows: 1

   * - instances
     - cell
     - inputs
   * - ``request``
     - ``yolt_inv_1``
     - ``ack``, giving the request ``ki``
   * - ``take_a0`` to ``take_cin1``, six
     - ``yolt_th22n_1``
     - an input rail, ``ki`` and ``rst``
   * - ``carry0``, ``carry1``
     - ``yolt_th23_1``
     - the three held rails of one sense
   * - ``sum0``, ``sum1``
     - ``yolt_th34w2_1``
     - the other rail's carry on A, then the three held rails of one sense
   * - ``give_s0`` to ``give_cout1``, four
     - ``yolt_th22_1``
     - a sum or carry rail and ``ki``

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - direction
     - function
   * - ``a0``, ``a1``, ``b0``, ``b1``, ``cin0``, ``cin1``
     - input
     - the rails of the operands a, b and cin. Rail 1 high is a 1, rail 0 high is a 0, and both low is NULL
   * - ``ack``
     - input
     - the tester's request. It is high once the tester has taken a DATA word, which asks for NULL, and low to ask for
       DATA. ``request`` inverts it into ``ki`` for both registers
   * - ``rst``
     - input
     - active high, forces the input register to NULL
   * - ``s0``, ``s1``, ``cout0``, ``cout1``
     - output
     - the rails of the sum and the carry out
   * - ``VPWR``, ``VGND``
     - supply
     - 0.5 V and ground, on the met4 straps

Operation
~~~~~~~~~

The tester presents a DATA word with ``ack`` low. Both registers pass it, and once every output pair has one rail high
the tester reads the sum and raises ``ack``. It then sets every input low. With ``ki`` low the input register falls to
NULL, the adder follows, and the output register falls to NULL. Once all four outputs are low the tester lowers
``ack`` for the next word.

The output register has no reset, as the plan gives it, so ``rst`` alone leaves it in whatever state it powered up in.
The tester resets the block by raising ``ack`` while ``rst`` is high. The input register and the adder are then NULL,
every output TH22 sees both inputs low, and the outputs fall to NULL. The tester then lowers ``ack`` and releases
``rst``.

Floorplan
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - core
     - 5 rows of 60 sites, 28.80 um by 16.65 um, flipped in turn so that neighbouring rows share a rail
   * - die
     - 38.40 um by 29.97 um, 1150.8 um2
   * - cells
     - 15 logic cells, 211.0 um2, which is 44.0% of the core
   * - taps
     - ``yolt_tap_1`` at both ends of every row, and in every site that placement leaves empty
   * - supply
     - the cells' met1 rails, and two pairs of 1.6 um met4 straps 14.4 um apart, which are the block's supply pins
   * - signal pins
     - met2 on the top and bottom edges, met3 on the sides
   * - routing
     - met1 to met3

The margins around the core are whole sites and whole rows, so the rows sit on our own track grid. Vertical tracks on
li1, met1 and met2 run through the middle of each site, and met1 tracks lie 0.185 um above each row edge at 0.37 um
pitch, where the cells' pins have their access points. met3 to met5 keep the kit's tracks.

The flow places the taps itself rather than with OpenROAD's ``tapcell``, which staggers its taps over pairs of rows
and leaves the row ends open (design review R10). Each row gets a tap at both ends and further taps at most 62 sites
apart, so that no point of a cell lies more than 15 um from the centre of a tap in its own row. The rows of this block
are 60 sites long and need only their two end taps. After detailed placement every empty site is filled with
``yolt_tap_1``, because a gap of one or two sites would split the N-well below the kit's well spacing (design review
R1).

Flow
----

``make block`` runs ``flow/central.tcl``, which sets the block's sizes and runs the shared ``flow/block.tcl`` in
OpenROAD. It reads the kit's technology LEF from the ORFS sky130hd platform, our site and cell LEF files and the tt and
ss Liberty files. It then makes the floorplan and tracks, places the taps, builds the supply grid, places the cells,
fills the gaps, routes and writes ``build/central/yolt_central.odb`` and its DEF. OpenROAD's ``extract_parasitics``
with the platform's RC rules gives the parasitics that OpenSTA then reads at both corners. The flow prints the time of
each stage. ``flow/stream.py`` reads the DEF into KLayout with the layer map ``flow/layers.map``, fills each cell from
our own GDS in ``build/gds/`` and writes ``build/central/yolt_central.gds``.

``python -m yolt.taps`` reads the DEF after placement and again after routing, and reports the largest distance from a
cell to a tap in its own row. It fails above 15 um. A cell's distance is that of the point of its extent farthest from
the nearest tap centre in its row, which is one of its edges or, where the cell spans it, the midpoint between two
taps. Taken from cell edges to tap centres, the figure overstates the distance from diffusion to tap diffusion of the
kit's LU.2 and LU.3.

Results
-------

The figures below come from the block stage of CI run J in ``doc/ci.rst``, on two cores. Run K gave the same
figures, and routed in 4.1 s rather than 3.8 s.

.. list-table:: Flow
   :header-rows: 1

   * - figure
     - value
   * - detailed routing
     - 0 violations, 293 um of wire, 105 vias
   * - largest tap distance after placement
     - 14.16 um, half of the 59 sites between a row's end taps
   * - largest tap distance after filling
     - 6.00 um
   * - instances, taps included
     - 183
   * - flow time
     - 3.9 s, of which 3.8 s is detailed routing

OpenSTA times the routed block with its extracted parasitics. Each input is driven as by ``yolt_inv_1`` and each output
carries 3.4 fF, about one TH22 input. The table gives the slowest path from each input pin, as ``flow/timing.tcl``
writes it into ``build/central/timing.rpt``. Both corners read the same parasitics.

.. list-table:: Slowest path from each input
   :header-rows: 1

   * - input
     - tt (ns)
     - ss (ns)
     - through, at tt
   * - ``a0``
     - 1656.2
     - 184033.9
     - ``take_a0``, ``carry0``, ``sum1``, ``give_s1``
   * - ``a1``
     - 1619.5
     - 177934.5
     - ``take_a1``, ``carry1``, ``sum0``, ``give_s0``
   * - ``b0``
     - 1611.8
     - 177494.4
     - ``take_b0``, ``carry0``, ``sum1``, ``give_s1``
   * - ``b1``
     - 1619.2
     - 178406.9
     - ``take_b1``, ``carry1``, ``sum0``, ``give_s0``
   * - ``cin0``
     - 1524.4
     - 165037.2
     - ``take_cin0``, ``carry0``, ``sum1``, ``give_s1``
   * - ``cin1``
     - 1525.5
     - 165126.0
     - ``take_cin1``, ``carry1``, ``sum0``, ``give_s0``
   * - ``ack``
     - 2182.2
     - 244343.8
     - ``request``, ``take_a0``, ``carry0``, ``sum1``, ``give_s1``
   * - ``rst``
     - 1621.6
     - 176642.4
     - ``take_a0``, ``carry0``, ``sum1``, ``give_s1``

Every path runs through a carry into the other rail's sum, and ``ack`` adds the request inverter. The ss paths take
about 110 times as long as the tt paths.

In the signoff stage of the same run, the ``routed`` check of ``signoff run signoff/central.toml`` found every row
cell used as now drawn, no violation in Magic's or KLayout's DRC of the streamed GDS, and 226 devices matched by LVS.
The run ended in SIGNOFF PASS.

Slowest path in ngspice
~~~~~~~~~~~~~~~~~~~~~~~

Signoff's ``routed`` check does not judge the block's timing, and the ring period study will read the same Liberty
arcs, so we simulate the slowest path again. ``flow/timing.tcl`` writes the path from ``ack`` to ``s1`` for both waves
at both corners into ``build/central/path.rpt``. ``python -m yolt.paths`` (``make paths``) builds an ngspice deck of
the whole block from the extracted cells in ``build/extracted/``, puts each net's wire capacitance from the block's
SPEF on it as one capacitor, drives every input through an extracted ``yolt_inv_1`` from a step and loads every output
with 3.4 fF, as the timing assumes. The operands a = 0, b = 0 and cin = 1 make carry rail 0 fire on ``a0`` and ``b0``
and sum rail 1 wait for it, which puts the path through ``take_a0``, ``carry0`` and ``sum1``. After a reset the DATA
wave starts when ``ack`` falls, and the NULL wave when it rises again with the operands already low.

Each stage runs from the 50% crossing of its input net to that of its output net, and every node must cross once, in
the sense that the timing report gives it. The end to end figure runs from ``ack`` to ``s1``. The largest time step is
1/500 of a phase, which is three times the slower timed wave. A run at an eighth of that step moved no stage by more
than 0.5% at either corner.

.. list-table:: Path from ``ack`` to ``s1``, OpenSTA against ngspice (ns)
   :header-rows: 1

   * - stage
     - tt DATA
     - tt NULL
     - ss DATA
     - ss NULL
   * - driver
     - 17.9 / 28.0
     - 19.1 / 29.1
     - 1580 / 2499
     - 2154 / 3280
   * - ``request``
     - 304.0 / 302.7
     - 293.5 / 298.7
     - 33856 / 33469
     - 26708 / 27736
   * - ``take_a0``
     - 677.8 / 737.3
     - 479.3 / 513.8
     - 79104 / 87731
     - 50954 / 56376
   * - ``carry0``
     - 527.6 / 588.0
     - 488.0 / 509.5
     - 60364 / 66031
     - 54642 / 56974
   * - ``sum1``
     - 387.2 / 370.2
     - 569.0 / 566.4
     - 40632 / 40904
     - 58779 / 59517
   * - ``give_s1``
     - 267.6 / 272.0
     - 255.5 / 258.0
     - 28808 / 29451
     - 28513 / 29047
   * - end to end
     - 2164.3 / 2270.1
     - 2085.3 / 2146.4
     - 242764 / 257585
     - 219597 / 229650

The figures come from ``make paths`` on the block of this commit, on an 8-core machine with one ngspice thread per
corner. End to end, ngspice takes 2.9% to 6.1% longer than the timing. Apart from the driver, three stage figures
differ by more than 10%.

- ``take_a0``, DATA at ss (10.9%) and NULL at ss (10.6%), and 8.8% for DATA at tt. ``ki`` is ``request`` driving the
  ten register gates and 7.3 fF of wire, 41 fF in all. Its edge is not the straight ramp that the Liberty arcs were
  characterised with, because its upper part is slower, and TH22N switches late in its ``B`` edge, where the HOLD
  NULL pfet on ``B`` still holds Z up. A lone extracted TH22N at tt with ``A`` high and 13.1 fF on ``Y`` takes
  678.8 ns from a straight ramp of the timed 427 ns slew, which matches the Liberty's 677.8 ns. Driven instead by an
  extracted INV_1 into the 41 fF of ``ki``, whose edge has the same 426 ns slew, it takes 754.4 ns.
- ``carry0``, DATA at tt (11.4%). The Liberty arc moves one input with the others held, while in the block ``a0_held``
  and ``b0_held`` rise together, 26 ns apart at tt. A lone extracted TH23 with 8.8 fF on ``Y`` takes 525.3 ns when
  ``A`` alone ramps with the timed 333 ns slew and 565.0 ns when ``A`` and ``B`` ramp together. The rest comes from the
  shape of the ``a0_held`` edge, as for ``take_a0``.
- The driver, 52% to 58% at both corners. OpenSTA gives a driving cell's delay into the port's load less its delay with
  no load, while ngspice gives the whole delay. By hand from INV_1's tt ``cell_fall`` table extrapolated to a zero
  input slew, the delay is 29.2 ns into the 2.9 fF of ``ack`` and 11.3 ns into none, which leaves OpenSTA's 17.9 ns.
  The driver is left out of the end to end figure and of the limit below.

The lone stages come from ``ngspice -b benches/review/path_stages.sp`` on the extracted cells. The ring period study
reads the same arcs, so it should expect a Liberty sum to read low by about this much where a gate's input comes from
a heavily loaded net or from two inputs that move together. ``tests/test_paths.py`` runs the tt comparison in CI and
fails a stage or the end to end figure that departs from the timing by more than 25%, which a factor of 2 would. A
swapped wave or edge fails it too, because every node must move in the sense that the report gives. It also fails on
a missing or garbled report or simulation output.

Icarus testbenches
------------------

We run four Icarus benches from ``tests/icarus/`` on the committed cell models in ``verilog/``, one on the central block
and three on the full macro. ``make icarus`` compiles each with ``-gspecify``, because Icarus otherwise ignores the
specify blocks (design review R4). Without the cell delays every wave completes in 0 ns and the ring loops at time
zero, and each bench fails when it sees a wave take no time. Every wait has a watchdog in simulated time, sized from
the slowest tt arcs of the cells on the path it waits for. Each run ends on a count and one PASS or FAIL line, which
``make icarus`` requires, and a failure ends vvp with a nonzero status.

.. list-table:: Benches
   :header-rows: 1

   * - bench
     - netlist
     - ends on
     - watchdog on each wait
   * - ``adder.v``
     - ``macro/yolt_central.v``
     - 8 handshakes
     - 10 us, seven times the 1414 ns from ``ack`` to an output
   * - ``ring.v``
     - ``macro/yolt_macro.v``
     - 12 handshakes on every ring stage, 36 in all
     - 5 us, three times the 1533 ns of one loop of the ring
   * - ``adder_stage.v``
     - ``macro/yolt_macro.v``
     - 8 handshakes
     - 10 us, five times the 1922 ns of the stage's longest wait
   * - ``divider.v``
     - ``macro/yolt_macro.v``
     - 6 edges of ``ring_out``
     - twice the loops in a half period of ``ring_out`` and in the ripple through the toggles

The three macro benches hold the parts they do not test in reset, with ``chain_in`` low. The ring and divider benches
raise ``ring_rst`` before they end a failed run, because vvp does not finish while the ring loops at time zero.

Central adder
~~~~~~~~~~~~~

``adder.v`` drives ``yolt_central`` as the tester does, over all eight values of a, b and cin. After each DATA word it
compares both rails of s and cout with a + b + cin, and after each NULL it checks that all four outputs are low. It
starts with the reset sequence above.

Ring
~~~~

``ring.v`` releases ``ring_rst`` and watches both rails of every stage. A handshake is a DATA wave followed by a NULL
wave. The loop crosses the rails once, so the token's value turns over on every lap and a stage must take DATA on the
other rail each time. The bench fails on a stage at x, on both rails high, on a move from one rail to the other
without NULL and on DATA on the wrong rail, so each rail of each stage carries DATA in half of the handshakes. Each
wave follows the one before it through one register, one TH12 and one INV_1, so a loop of the ring bounds the wait for
a wave.

Adder stage
~~~~~~~~~~~

``adder_stage.v`` resets the stage with ``adder_rst`` high, ``adder_ki`` low and all operand rails low, and releases
``adder_rst`` once ``adder_done`` and the four outputs are low. For each word it raises ``adder_ki`` and presents the
DATA word, waits for ``adder_done`` and both result pairs, and checks the sum and the carry. It then sets every operand
rail and ``adder_ki`` low and waits for ``adder_done`` and the four outputs to fall. The outputs change before
``adder_request`` follows them, so each wave may reach the input register while it still waits for the request. The
longest wait therefore runs from the output register's completion through the request, the input register, the adder
and the output register to a pin.

The tester cannot see ``adder_request``, and in silicon the input register simply waits for it. Icarus starts it at x,
though, and a word presented while it is x spreads x through the input register and the completion. The bench
therefore holds ``adder_rst`` until ``adder_request`` has risen.

Divider
~~~~~~~

``divider.v`` counts the rises of ``ring0_rail0``, the divider's input, between edges of ``ring_out``. Each toggle's
master set gate has no reset, and either level at power-up is a state of the count. Icarus starts it at x, which
would spread through the divider, so the bench deposits a level on every set gate at time 0. ``make icarus`` runs the
bench at both levels. ``tests/icarus/power_up.py`` writes the number of toggles N and the deposits from the netlist,
so the bench follows the divider's length.

At level 1 every master rises as ``ring_rst`` falls. The input of each toggle after the first is the master before
it, which rises at the same moment, so its slave follows at once instead of waiting for the input to fall. Those
toggles then take the next fall of their input as a count. This moves only the phase of ``ring_out`` after reset, so
the bench starts counting at the second edge of ``ring_out``. It then requires 2^(N-1) rises in each of four half
periods, which is two full periods of 2^N.

Results
~~~~~~~

The figures come from the netlist of 7 toggles on the tt views.

.. list-table:: Bench results
   :header-rows: 1

   * - bench
     - result
     - simulated time
   * - ``ring.v``
     - 36 handshakes, a lap of 2.55 us, longest wait 482 ns
     - 30.6 us from release
   * - ``adder_stage.v``
     - 8 handshakes, longest wait 1669 ns
     - 24.8 us
   * - ``divider.v``, level 0
     - 64 rises in each half period, a period of ``ring_out`` of 659.9 us
     - 1.66 ms from release
   * - ``divider.v``, level 1
     - the same
     - 1.33 ms from release

``make icarus`` takes 0.3 s on two cores.

Tests
~~~~~

``tests/test_icarus.py`` runs every bench, the divider at both levels, and checks that each fails on a missing cell
model and without ``-gspecify``. It also checks the watchdog figures against the arcs in ``verilog/`` and plants these
faults in a copy of the sources.

.. list-table:: Faults
   :header-rows: 1

   * - fault
     - bench
     - must report
   * - ``tests/cases/wrong_carry.patch``, the carry rails of ``yolt_central`` swapped
     - ``adder.v``
     - a wrong carry
   * - ``tests/cases/ring_resets_null.patch``, a TH22N in place of stage 0's TH22D
     - ``ring.v``
     - the watchdog, since the ring never starts
   * - ``tests/cases/divider_bypass.patch``, the second toggle fed from ``ring0_rail0``
     - ``divider.v``
     - a ratio of 2^(N-1)
   * - a power-up task that deposits nothing
     - ``divider.v``
     - ``ring_out`` at x
   * - a watchdog shortened to 500 ns
     - ``adder.v``, ``adder_stage.v``
     - the watchdog

The ring and divider patches touch only lines that do not depend on the divider's length, so they apply to the
netlist whatever the number of toggles.
