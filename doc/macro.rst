Test blocks
===========

The test macro ``yolt_macro`` is what the shuttle die carries. It holds a free-running register ring, a 32-stage TH23
delay chain and the dual-rail full adder of the neuron-MOS paper (Fig. 17) as one pipeline stage, each with pins of its
own, and uses every cell of the library. The central block ``yolt_central`` came first and uses only the six central
cells. It was the routing vehicle for the library and still runs in the first stage of CI.

Full macro
----------

``yolt/macro.py`` writes the structural Verilog into ``macro/yolt_macro.v``. The tester drives every input at 0.5 V
levels, and every output pin swings between the macro's own rails, so the die's own level shifters translate them.

.. list-table:: Parts
   :header-rows: 1

   * - part
     - instances
     - cells
   * - ring
     - ``ring_stage0_rail0`` to ``ring_stage2_rail1``, ``ring_stage0_complete`` to ``ring_stage2_complete``,
       ``ring_stage0_request`` to ``ring_stage2_request``
     - ``yolt_th22d_1`` on rail 1 of stage 0, ``yolt_th22n_1`` on the other five rails, ``yolt_th12_1`` and
       ``yolt_inv_1`` for each stage's completion and request
   * - divider
     - ``ring_divide_stage0_*`` to ``ring_divide_stage5_*``, six toggles of ten cells
     - ``yolt_th22n_1`` and ``yolt_inv_1``
   * - chain
     - ``chain_stage0`` to ``chain_stage31``, ``chain_tie0`` to ``chain_tie3``
     - ``yolt_th23_1`` and one ``yolt_tie_1`` for every eight stages
   * - adder stage
     - ``adder_take_*``, ``adder_carry*``, ``adder_sum*``, ``adder_give_*``, and ``adder_stage_*`` for completion
     - ``yolt_th22n_1`` input register, ``yolt_th23_1`` carry and ``yolt_th34w2_1`` sum on each rail, ``yolt_th22_1``
       output register, ``yolt_th12_1``, ``yolt_th33_1``, ``yolt_th22_1`` and ``yolt_inv_1`` for completion
   * - drivers
     - ``ring_driver``, ``chain_driver``, ``chain_copy_driver``, ``adder_*_driver``
     - ``yolt_inv_4`` on the ring and chain pins, ``yolt_buf_2`` on the adder pins

The flow adds ``yolt_tap_1`` and the four FILL cells, so the routed macro holds every cell of the library.

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - direction
     - part
     - function
     - load
   * - ``ring_rst``
     - input
     - ring
     - active high. Stage 0 resets to DATA on rail 1 and the other stages to NULL, and every divider toggle clears
     -
   * - ``ring_out``
     - output
     - ring
     - the ring's stage 0 after the divider, inverted by ``yolt_inv_4``
     - 5 pF
   * - ``chain_in``
     - input
     - chain
     - the chain's input, both edges
     -
   * - ``chain_out``
     - output
     - chain
     - the 32nd stage, inverted by ``yolt_inv_4``
     - 5 pF
   * - ``chain_copy``
     - output
     - chain
     - ``chain_in`` through an identical ``yolt_inv_4``, so that the drivers' delay cancels in the difference
     - 5 pF
   * - ``adder_a0`` to ``adder_cin1``
     - input
     - adder stage
     - the rails of the operands a, b and cin. Rail 1 high is a 1, rail 0 high is a 0, and both low is NULL
     -
   * - ``adder_ki``
     - input
     - adder stage
     - the tester's request to the output register, high for DATA and low for NULL
     -
   * - ``adder_rst``
     - input
     - adder stage
     - active high, forces the input register to NULL
     -
   * - ``adder_s0``, ``adder_s1``, ``adder_cout0``, ``adder_cout1``
     - output
     - adder stage
     - the output register's rails of the sum and the carry out, through ``yolt_buf_2``
     - 5 pF
   * - ``adder_done``
     - output
     - adder stage
     - the input register's completion through ``yolt_buf_2``, high once it holds a whole DATA word and low once it
       holds NULL
     - 5 pF
   * - ``VPWR``, ``VGND``
     - supply
     -
     - 0.5 V and ground, on the met4 straps
     -

The 5 pF on every output pin is the pad and probe of design review case 1, and every bench of the macro puts the same
load on it.

Ring
~~~~

The ring is three dual-rail registers in a loop. Each rail is a TH22 whose second input is the next stage's request,
which is that stage's TH12 completion inverted. The loop crosses the rails once, from stage 2 into stage 0, so the
token's value turns over on every lap and both rails of every stage carry DATA on alternate laps. Under ``ring_rst``
stage 0 holds a DATA 1 and stages 1 and 2 hold NULL. Once it falls, the DATA wave and the NULL wave behind it run round
the loop without end. Each stage is DATA for half of a lap, and each rail rises once every two laps.

Divider
~~~~~~~

A rail of the ring rises once every two laps, 0.88 ms at ss, while ``yolt_inv_4`` takes 2.0 ms for a 10% to 90% edge
into the pad. The pin would never follow the ring, so stage 0 passes six toggles before it leaves.

A toggle counts a pair of windows, two nets that are never high together and are both low for a while between their
pulses. The two rails of a ring stage are such a pair. Each toggle has a master that moves in the first window and a
slave that copies it in the second, and each of the two is set and cleared through a pair of TH22N gates. In each
window only one gate has to switch before the window closes, and the rest of the toggle has until the other window
opens. The master's set and clear gates are high in turn, once for every two pulses of the first window and with both
low between, so they are the next toggle's windows. Every gate of the divider is a TH22N on ``ring_rst``, so the
divider starts from a known state.

A toggle of one master and slave on the input and its inverse would need six gates to switch in turn while the input is
high, which the ring holds for only half a lap. A first version built that way still divided by two in ngspice, but
with the master moving after its input had fallen, so we replaced it with the windowed toggle.

``python -m yolt.outputs`` simulates each output driver from a ramp into 5 pF, and the ring with the divider's first
toggle, on the extracted cells at tt and ss, and writes ``macro/outputs.csv``. The ring runs without wire capacitance,
which only slows it in the routed macro and so widens the margin below. ``yolt/macro.py`` then takes the fewest
toggles that make the output's half period at ss at least ten times the slower edge of ``yolt_inv_4``.

.. list-table:: Output drivers into 5 pF and the counted rail
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - ``yolt_inv_4``, rise and fall edge, 10% to 90%
     - 17.0 us, 14.9 us
     - 2.00 ms, 1.45 ms
   * - ``yolt_inv_4``, rise and fall delay
     - 8.2 us, 7.7 us
     - 0.97 ms, 0.71 ms
   * - ``yolt_buf_2``, rise and fall edge, 10% to 90%
     - 34.0 us, 29.8 us
     - 4.00 ms, 2.89 ms
   * - ``yolt_buf_2``, rise and fall delay
     - 16.4 us, 15.4 us
     - 1.93 ms, 1.43 ms
   * - period of a counted rail, two laps
     - 7.79 us
     - 0.877 ms
   * - rail periods per period of the first toggle
     - 2
     - 2
   * - ``ring_out`` half period after six toggles
     - 249 us, 14.6 edges
     - 28.1 ms, 14.0 edges

The figures come from ``make build/macro/outputs.csv`` on two cores at commit 06324a3.
Five toggles would give 14.0 ms at ss, under the 20.0 ms that ten edges need. The extracted inverter's edges lie within
0.2% of the schematic inverter of design review case 1, which ``tests/test_outputs.py`` runs again beside them.

The same ring deck at commit 06324a3, run by hand with every node of the first toggle written out, gives the toggle's
margins. At tt the gate that answers a window switches 0.35 us into the 1.93 us that rail 1 is high, and the toggle
has settled 1.0 us after the window opened, against 3.9 us until the other window opens. At ss the same figures are 40
us of 217 us, and 114 us against 440 us.

Chain
~~~~~

Each of the 32 TH23 stages takes the previous output on A and B and a TIE low on C, so it rises and falls with its
driver. ``chain_out`` and ``chain_copy`` leave through identical drivers into identical loads. The chain's delay at each
edge is the difference between the two pins' crossings, and ``chain_out`` is inverted against ``chain_copy``.

Adder stage
~~~~~~~~~~~

The adder sits between an input register of TH22N gates and an output register of TH22 gates. The output register's
completion, a TH12 on each result and a TH22 of both, is inverted into ``adder_request``, which asks the input
register for the next wave. The input register's completion, a TH12 on each operand and a TH33 of all three, leaves as
``adder_done``. The tester is both the stage before and the stage after, and closes each handshake on the loaded pins.

1. With ``adder_rst`` high, ``adder_ki`` low and every operand rail low, the whole stage falls to NULL. The tester then
   releases ``adder_rst``.
2. The tester raises ``adder_ki`` and presents a DATA word. The input register takes it and raises ``adder_done``, and
   the output register takes the sum and carry.
3. Once ``adder_done`` is high and one rail of each result is high, the tester reads the sum and carry, lowers
   ``adder_ki`` and sets every operand rail low.
4. Once ``adder_done`` and all four result rails are low, the stage holds NULL and the next word may follow.

Each phase waits for ``yolt_buf_2`` to move a pin, which takes about 2 ms at ss.

Floorplan and flow
~~~~~~~~~~~~~~~~~~

``make macro-block`` runs ``flow/yolt_macro.tcl`` through the shared ``flow/block.tcl``, as for the central block below. The
full macro gives a utilisation rather than its rows, and the flow makes a core near square, in whole rows and sites,
that holds the cells at half its area before the taps go in. Taps stand at both row ends and at most 62 sites apart.
After detailed placement the FILL cells close every gap, widest first (design review R1). Signoff's ``routed`` check
asks for every row cell, so the macro alone sets ``fill_every_size``, and where its gaps would leave a FILL size unused
the flow cuts one larger filler into it. Any other block may leave a size unused. The macro's own gaps use all four
sizes without a cut. ``tests/test_fill.py`` runs the fill procedures of ``flow/fill.tcl`` on small hand-drawn rows
where one or more sizes are left unused, and on one where no larger filler is placed twice, which must stop the flow
with its error under the macro's rule and pass for any other block.

.. list-table:: Floorplan
   :header-rows: 1

   * - item
     - value
   * - core
     - 17 rows of 118 sites, 56.64 um by 56.61 um
   * - die
     - 66.24 um by 69.93 um, 4632.2 um2, with margins of 10 sites and 2 rows
   * - cells
     - 156 logic cells in 1000 sites, 1598.4 um2, which is 49.9% of the core
   * - taps
     - 51 ``yolt_tap_1``, three in each row
   * - fill
     - 81 ``yolt_fill_8``, 42 ``yolt_fill_4``, 46 ``yolt_fill_2`` and 47 ``yolt_fill_1``
   * - supply
     - the cells' met1 rails and 1.6 um met4 straps 14.4 um apart, which are the macro's supply pins
   * - signal pins
     - met2 on the top and bottom edges, met3 on the sides
   * - routing
     - met1 to met3, 0 violations after detailed routing, 1991 um of wire, 980 vias

``python -m yolt.taps`` puts the largest distance from a cell to a tap in its row at 14.16 um after placement and
after fill, against the 15 um limit. In the routed DEF the fill cells count as cells, so the figure stays at half the
61 sites between two taps.

OpenSTA times the routed macro on its extracted parasitics, with each input driven as by ``yolt_inv_1`` and 5 pF on
every output. That load lies about 50 times past the largest load of the Liberty tables, so OpenSTA extrapolates the
drivers' delays from the tables, and the table above gives their delays in ngspice instead. The ring, the divider and
the adder's handshake are loops, which OpenSTA cuts at one arc each. The report names all 23 cuts. No path runs once
round the ring, and the cut at the first toggle's master leaves ``ring_rst`` as the only timed input of the divider.
The chain's path from ``chain_in`` to ``chain_out`` takes 24.5 us at tt and 2.77 ms at ss, with the driver's
extrapolated delay in it.

The figures come from ``make test`` with 8 jobs on the code of commit 6b54dc9, where detailed routing took 18.3 s. In
the same run, the ``routed`` check of ``signoff run signoff/yolt.toml`` found every row cell of the library used as now
drawn, no violation in Magic's or KLayout's DRC of the streamed GDS, and 1646 devices matched by LVS.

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

``make block`` runs ``flow/yolt_central.tcl``, which sets the block's sizes and runs the shared ``flow/block.tcl`` in
OpenROAD. It reads the kit's technology LEF from the ORFS sky130hd platform, our site and cell LEF files, the tt and
ss Liberty files and the netlist. It then makes the floorplan and tracks, places the taps, builds the supply grid,
places the cells, fills the gaps, routes, checks antennas and writes ``build/yolt_central/yolt_central.odb`` with its
DEF and routed netlist. OpenROAD's ``extract_parasitics`` with the platform's RC rules gives the parasitics that
OpenSTA then reads at both corners. The flow prints the time of each stage. ``flow/stream.py`` reads the DEF into
KLayout with the layer map ``flow/layers.map``, fills each cell from our own GDS in ``build/gds/`` and writes
``build/yolt_central/yolt_central.gds``. Both blocks share one make recipe, which takes the block's name, its cells and
its Liberty folder.

The flow serves any netlist on our cells. It stops on a connection to a pin that the cell does not have, and names the
instance, the pin and the netlist line. ``link_design`` drops such a connection with only warning STA-0201 and leaves
no trace of it in the database, so the flow reads the messages of ``read_verilog`` and ``link_design`` for that
warning.

The target density of global placement is the cells' share of the sites that the taps leave free, rounded up to a
hundredth, plus one hundredth for the placer's own rounding. The flow prints it after the taps. In ``make test`` on
the code of commit 6b54dc9 it came to 0.47 for the central block and 0.53 for the full macro. OpenROAD raises a target
below its own figure for that share with warning GPL-0302. Its pin density adjustment grows or shrinks each cell of
more than two signal pins by up to 20% each way, which moves that figure by more than a hundredth, so the flow turns
the adjustment off.

``tests/test_block.py`` runs a small NCL stage through ``flow/block.tcl`` with 26% and 88% of the free sites taken. It
checks the density and that no GPL-0302 appears, and that the denser run leaves a FILL size unused. The same stage must
stop with a pin that its cell lacks, with more cells than free sites, and under the macro's fill rule.

``yolt_tap_1`` and the FILL cells have empty Verilog models in ``verilog/``, so a routed netlist with its taps and
fillers compiles in Icarus, which ``tests/test_tap_model.py`` checks.

``python -m yolt.taps`` reads the DEF after placement and again after routing, and reports the largest distance from a
cell to a tap in its own row. It fails above 15 um. A cell's distance is that of the point of its extent farthest from
the nearest tap centre in its row, which is one of its edges or, where the cell spans it, the midpoint between two
taps. Taken from cell edges to tap centres, the figure overstates the distance from diffusion to tap diffusion of the
kit's LU.2 and LU.3.

After detailed routing OpenROAD's ``check_antennas`` judges every net against the kit's antenna ratios in the
technology LEF that the flow reads first, with the gate area under each input pin and the drain diffusion on each
output pin from our cell LEF. ``python -m yolt.antennas`` reads the check's net and pin counts from the flow log and
the violated ratios from its report. The make recipe stops on any violation, and on a count line that is missing,
repeated or unreadable. The specification wants the routed blocks clean in the kit's rules, and signoff's ``routed``
check leaves antennas out.

.. list-table:: Antenna check, in ``make test`` on the code of commit 6b54dc9
   :header-rows: 1

   * - block
     - net violations
     - pin violations
   * - ``yolt_central``
     - 0
     - 0
   * - ``yolt_macro``
     - 0
     - 0

Results
-------

The figures below come from the block step of ``make test`` with 8 jobs on the code of commit 6b54dc9, whose
placement density follows the block's cells.

.. list-table:: Flow
   :header-rows: 1

   * - figure
     - value
   * - detailed routing
     - 0 violations, 306 um of wire, 111 vias
   * - largest tap distance after placement
     - 14.16 um, half of the 59 sites between a row's end taps
   * - largest tap distance after filling
     - 6.00 um
   * - instances, taps included
     - 183
   * - flow time
     - 4.5 s, of which 4.4 s is detailed routing

OpenSTA times the routed block with its extracted parasitics. Each input is driven as by ``yolt_inv_1`` and each output
carries 3.4 fF, about one TH22 input. The table gives the slowest path from each input pin, as ``flow/timing.tcl``
writes it into ``build/yolt_central/timing.rpt``. Both corners read the same parasitics.

.. list-table:: Slowest path from each input
   :header-rows: 1

   * - input
     - tt (ns)
     - ss (ns)
     - through, at tt
   * - ``a0``
     - 1622.4
     - 178308.5
     - ``take_a0``, ``carry0``, ``sum1``, ``give_s1``
   * - ``a1``
     - 1632.6
     - 180689.1
     - ``take_a1``, ``carry1``, ``sum0``, ``give_s0``
   * - ``b0``
     - 1622.1
     - 178734.9
     - ``take_b0``, ``carry0``, ``sum1``, ``give_s1``
   * - ``b1``
     - 1639.6
     - 180892.1
     - ``take_b1``, ``carry1``, ``sum0``, ``give_s0``
   * - ``cin0``
     - 1544.6
     - 170453.0
     - ``take_cin0``, ``carry0``, ``sum1``, ``give_s1``
   * - ``cin1``
     - 1531.3
     - 166525.5
     - ``take_cin1``, ``carry1``, ``sum0``, ``give_s0``
   * - ``ack``
     - 2170.9
     - 241846.8
     - ``request``, ``take_b1``, ``carry1``, ``sum0``, ``give_s0``
   * - ``rst``
     - 1618.3
     - 174553.2
     - ``take_a1``, ``carry1``, ``sum0``, ``give_s0``

Every path runs through a carry into the other rail's sum, and ``ack`` adds the request inverter. The ss paths take
about 110 times as long as the tt paths.

In the signoff stage of the same run, the ``routed`` check of ``signoff run signoff/central.toml`` found every row
cell used as now drawn, no violation in Magic's or KLayout's DRC of the streamed GDS, and 226 devices matched by LVS.
The run ended in SIGNOFF PASS.

Slowest path in ngspice
~~~~~~~~~~~~~~~~~~~~~~~

Signoff's ``routed`` check does not judge the block's timing, and the ring period study will read the same Liberty
arcs, so we simulate the slowest path again. ``flow/timing.tcl`` writes the path from ``ack`` to ``s1`` for both waves
at both corners into ``build/yolt_central/path.rpt``. In this placement it lies within 2% of the slowest path from
``ack``, which mirrors it through ``take_b1``, ``carry1`` and ``sum0`` to ``s0``. ``python -m yolt.paths`` (``make
paths``) builds an ngspice deck of the whole block from the extracted cells in ``build/extracted/``, puts each net's
wire capacitance from the block's SPEF on it as one capacitor, drives every input through an extracted ``yolt_inv_1``
from a step and loads every output with 3.4 fF, as the timing assumes. The operands a = 0, b = 0 and cin = 1 make
carry rail 0 fire on ``a0`` and ``b0`` and sum rail 1 wait for it, which puts the path through ``take_a0``, ``carry0``
and ``sum1``. After a reset the DATA wave starts when ``ack`` falls, and the NULL wave when it rises again with the
operands already low.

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
     - 18.2 / 28.4
     - 19.4 / 29.4
     - 1610 / 2525
     - 2195 / 3334
   * - ``request``
     - 310.8 / 309.5
     - 300.0 / 305.3
     - 34648 / 34274
     - 27312 / 28352
   * - ``take_a0``
     - 659.2 / 721.1
     - 473.1 / 508.9
     - 76903 / 85866
     - 50524 / 56111
   * - ``carry0``
     - 507.1 / 580.5
     - 481.6 / 505.1
     - 57626 / 64979
     - 53869 / 56379
   * - ``sum1``
     - 388.5 / 371.7
     - 570.0 / 567.0
     - 40781 / 41081
     - 58891 / 59614
   * - ``give_s1``
     - 267.6 / 272.0
     - 255.3 / 257.9
     - 28802 / 29448
     - 28504 / 29039
   * - end to end
     - 2133.1 / 2254.7
     - 2080.0 / 2144.2
     - 238761 / 255649
     - 219100 / 229494

The figures come from ``make paths`` on the code of commit 6b54dc9, on an 8-core machine with one ngspice thread per
corner. End to end, ngspice takes 3.1% to 7.1% longer than the timing. Apart from the driver, four stage figures
differ by more than 10%. The lone-stage figures in the notes below were taken with the slews and loads of the earlier
placement at a fixed density of 0.6, whose stage timings lay within 4% of today's.

- ``take_a0``, DATA at ss (11.7%) and NULL at ss (11.1%), and 9.4% for DATA at tt. ``ki`` is ``request`` driving the
  ten register gates and 7.3 fF of wire, 41 fF in all. Its edge is not the straight ramp that the Liberty arcs were
  characterised with, because its upper part is slower, and TH22N switches late in its ``B`` edge, where the HOLD
  NULL pfet on ``B`` still holds Z up. A lone extracted TH22N at tt with ``A`` high and 13.1 fF on ``Y`` takes
  678.8 ns from a straight ramp of the timed 427 ns slew, which matches the Liberty's 677.8 ns. Driven instead by an
  extracted INV_1 into the 41 fF of ``ki``, whose edge has the same 426 ns slew, it takes 754.4 ns.
- ``carry0``, DATA at tt (14.5%) and at ss (12.8%). The Liberty arc moves one input with the others held, while in the
  block ``a0_held`` and ``b0_held`` rise together, 26 ns apart at tt. A lone extracted TH23 with 8.8 fF on ``Y`` takes
  525.3 ns when ``A`` alone ramps with the timed 333 ns slew and 565.0 ns when ``A`` and ``B`` ramp together. The rest
  comes from the shape of the ``a0_held`` edge, as for ``take_a0``.
- The driver, 51% to 57% at both corners. OpenSTA gives a driving cell's delay into the port's load less its delay
  with no load, while ngspice gives the whole delay. By hand from INV_1's tt ``cell_fall`` table extrapolated to a
  zero input slew, the delay is 29.2 ns into the 2.9 fF of ``ack`` and 11.3 ns into none, which left OpenSTA's 17.9 ns
  there. The driver is left out of the end to end figure and of the limit below.

The lone stages come from ``ngspice -b benches/review/path_stages.sp`` on the extracted cells. The ring period study
reads the same arcs, so it should expect a Liberty sum to read low by about this much where a gate's input comes from
a heavily loaded net or from two inputs that move together. ``tests/test_paths.py`` runs the tt comparison in CI and
fails a stage or the end to end figure that departs from the timing by more than 25%, which a factor of 2 would. A
swapped wave or edge fails it too, because every node must move in the sense that the report gives. It also fails on
a missing or garbled report or simulation output.

Icarus testbenches
------------------

We run four Icarus benches from ``tests/icarus/`` on the committed cell models in ``verilog/``, one on the central
block and three on the full macro, by ``make icarus`` and ``make icarus-macro``. Each is compiled with ``-gspecify``,
because Icarus otherwise ignores the specify blocks (design review R4). Without the cell delays every wave completes in
0 ns and the ring loops at time zero, and each bench fails when it sees a wave take no time. Every wait has a watchdog
in simulated time, sized from the slowest tt arcs of the cells on the path it waits for. Each run ends on a count and
one PASS or FAIL line, which the make rule requires, and a failure ends vvp with a nonzero status.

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

``divider.v`` counts the rises of ``ring0_rail1``, the first toggle's master window, between edges of ``ring_out``.
``tests/icarus/toggles.py`` writes the number of toggles N from the netlist, so the bench follows the divider's
length. Rail 1 of stage 0 holds DATA under reset, so the first master window is open as ``ring_rst`` falls, every
master rises at once and the first edge of ``ring_out`` comes early. The bench starts counting at the second edge and
then requires 2^(N-1) rises in each of four half periods, which is two full periods of 2^N.

Results
~~~~~~~

The figures come from ``make icarus icarus-macro`` at commit fa29d91, on the tt views and the netlist of six toggles.

.. list-table:: Bench results
   :header-rows: 1

   * - bench
     - result
     - simulated time
   * - ``adder.v``
     - 8 handshakes
     - 19.3 us
   * - ``ring.v``
     - 36 handshakes, a lap of 2.55 us, longest wait 482 ns
     - 30.6 us from release
   * - ``adder_stage.v``
     - 8 handshakes, longest wait 1669 ns
     - 24.8 us
   * - ``divider.v``
     - 32 rises in each half period, a period of ``ring_out`` of 330 us
     - 0.83 ms from release

The ring's lap in the Liberty views is 2.55 us, against 3.89 us in ngspice on the extracted cells without wires
(``macro/outputs.csv``). The ring period study will compare the two.

Tests
~~~~~

``tests/test_icarus.py`` runs every bench and checks that each fails on a missing cell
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
   * - ``tests/cases/divider_bypass.patch``, the second toggle's windows taken from the rails of ring stage 0
     - ``divider.v``
     - a ratio of 2^(N-1)
   * - a watchdog shortened to 500 ns
     - ``adder.v``, ``adder_stage.v``
     - the watchdog

The ring and divider patches touch only lines that do not depend on the divider's length, so they apply to the
netlist whatever the number of toggles.
