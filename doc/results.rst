Results
=======

This document sets our cells beside the transistor counts and delays of the neuron-MOS paper, "Design and Evaluation
of Hysterical Threshold Gate based on Neuron MOS" (Tables III and IV), and beside the kit's own cells at 0.5 V. It
also sets the full macro's ring period and chain delay beside the sums of their Liberty arcs, sweeps the ring's supply
down to the lowest at which it runs, and repeats each cell's leakage at ten times lower gmin. Our threshold gates are
the block-type gate of the paper's Section III.C, drawn with plain MOS networks at 0.5 V, while the paper's figures come
from a 0.35 um process at 3.3 V. We give the paper's figures as context only, never as pass marks. A loss against the
kit's cells stands as a row in ``signoff/pending``.

Each table below is printed by the command named above it, run in the work tree with the project's Python.
``tests/test_results.py`` compares the count and delay tables in this document with what ``yolt/results.py`` prints
now, and ``make period`` and ``make leakage`` do the same for the period and leakage tables, so a change to a cell, its
netlist or its Liberty file fails until the tables here are replaced. The supply sweep takes about an hour, so CI does
not run it, and ``tests/test_vmin.py`` compares its table with the record of the run that made it.

Transistor counts
-----------------

Our count is the number of MOS devices, ``sky130_fd_pr__nfet_01v8_lvt`` and ``sky130_fd_pr__pfet_01v8``, in each
cell's extracted subcircuit in ``build/extracted/``, which ``signoff extract`` writes. Parasitic capacitors are not
devices. Any other card in the subcircuit, such as another transistor model, a resistor, a diode or a line that does
not parse, stops the count with an error that names it. The full adder is the adder core of Fig. 17 as ``yolt/macro.py``
builds it into the central block, and its count is the sum of its cells' counts. The three middle columns are the
paper's Table III. Cells that the table does not have follow without a paper figure.

``python -m yolt.results counts``

.. list-table:: MOS devices per cell
   :header-rows: 1

   * - gate
     - our cell
     - ordinary
     - THmn with C-nuMOS
     - blocked THmn with nuMOS
     - ours
   * - TH22
     - ``yolt_th22_1``
     - 12
     - 6
     - 8
     - 12
   * - TH23
     - ``yolt_th23_1``
     - 18
     - 6
     - 8
     - 20
   * - TH24
     - ``yolt_th24_1``
     - 18
     - 6
     - 8
     - not built yet
   * - TH33
     - ``yolt_th33_1``
     - 16
     - 6
     - 8
     - 16
   * - TH44
     - ``yolt_th44_1``
     - 20
     - 6
     - 8
     - not built yet
   * - full adder
     - 2 ``yolt_th23_1``, 2 ``yolt_th34w2_1``
     - 80
     - 24
     - 31
     - 92
   * -
     - ``yolt_inv_1``
     -
     -
     -
     - 2
   * -
     - ``yolt_tap_1``
     -
     -
     -
     - 0
   * -
     - ``yolt_th22n_1``
     -
     -
     -
     - 14
   * -
     - ``yolt_th34w2_1``
     -
     -
     -
     - 26
   * -
     - ``yolt_inv_4``
     -
     -
     -
     - 8
   * -
     - ``yolt_buf_2``
     -
     -
     -
     - 6
   * -
     - ``yolt_th12_1``
     -
     -
     -
     - 6
   * -
     - ``yolt_tie_1``
     -
     -
     -
     - 2
   * -
     - ``yolt_fill_1``
     -
     -
     -
     - 0
   * -
     - ``yolt_fill_2``
     -
     -
     -
     - 0
   * -
     - ``yolt_fill_4``
     -
     -
     -
     - 0
   * -
     - ``yolt_fill_8``
     -
     -
     -
     - 0
   * -
     - ``yolt_th22d_1``
     -
     -
     -
     - 14

Each of our threshold networks is a plain MOS network, so our counts grow with the number of inputs. The tap cell has no
devices.

Delays
------

Our delays come from the committed Liberty files in ``lib/``. At each corner we read the cell delay tables at the second
input slew and the second load of that corner's grid, the same point at which the Verilog models take their specify
delays. For each cell we take the slowest rise and the slowest fall over its data arcs, which are all its inputs except
RST, and give their mean. In a threshold gate the rise is the DATA edge and the fall the NULL edge.

The full adder figure follows the path on which the sum waits for the carry. For each edge it adds the carry TH23's
slowest data arc to the arc from the sum TH34w2's weighted input A, which takes the other rail's carry, and it gives
the mean of the DATA and NULL totals. Both gates are read at the same index point, not at the loads that they see in
the placed block. The paper's columns are its Table IV in picoseconds, and ours are in nanoseconds. The tap cell has no
arcs and is left out.

``python -m yolt.results delays``

.. list-table:: Index point of our delays
   :header-rows: 1

   * - corner
     - input slew (ns)
     - load (fF)
   * - tt 25 C
     - 30
     - 2.5
   * - ss -40 C
     - 3000
     - 2.5

.. list-table:: Average delay per cell
   :header-rows: 1

   * - gate
     - our cell
     - ordinary (ps)
     - THmn with C-nuMOS (ps)
     - blocked THmn with nuMOS (ps)
     - tt 25 C (ns)
     - ss -40 C (ns)
   * - TH22
     - ``yolt_th22_1``
     - 280
     - 160
     - 266
     - 220
     - 24102
   * - TH23
     - ``yolt_th23_1``
     - 450
     - 260
     - 271
     - 339
     - 37316
   * - TH24
     - ``yolt_th24_1``
     - 890
     - 416
     - 390
     - not built yet
     - not built yet
   * - TH33
     - ``yolt_th33_1``
     - 400
     - 197
     - 348
     - 387
     - 43828
   * - TH44
     - ``yolt_th44_1``
     - 535
     - 220
     - 423
     - not built yet
     - not built yet
   * - full adder
     - ``yolt_th23_1`` into A of ``yolt_th34w2_1``
     - 1041
     - 499
     - 646
     - 753
     - 79685
   * -
     - ``yolt_inv_1``
     -
     -
     -
     - 46
     - 4892
   * -
     - ``yolt_th22n_1``
     -
     -
     -
     - 242
     - 27080
   * -
     - ``yolt_th34w2_1``
     -
     -
     -
     - 439
     - 46228
   * -
     - ``yolt_inv_4``
     -
     -
     -
     - 32
     - 3390
   * -
     - ``yolt_buf_2``
     -
     -
     -
     - 105
     - 11330
   * -
     - ``yolt_th12_1``
     -
     -
     -
     - 140
     - 15320
   * -
     - ``yolt_th22d_1``
     -
     -
     -
     - 299
     - 33614

Against the kit's cells
-----------------------

The specification sets our ``yolt_inv_1``, ``yolt_th12_1`` and ``yolt_th23_1`` beside the kit's ``inv_1``, ``or2_1``
and ``maj3_1`` from ``sky130_fd_sc_hd`` in delay, energy per cycle and area. Since the design review (Design review
findings, Our own reading, case 2), each of our cells must beat its kit counterpart in all three figures at both
corners, and every figure in which it does not stands as a ``compare:`` row in ``signoff/pending``.

We simulate our extracted netlists against the kit's SPICE netlists, read where the kit installs them, on the kit's
combined models with the options of our characterisation, at tt 25 C and ss -40 C and 0.5 V. One ngspice session per
corner holds every pair and drives both cells of a pair from the same input sources, at the input slew and load of the
index point of our delays above, with the same capacitor on each output. The inverters and the TH12 pair see A rise and
then fall, with B low. The TH23 pair starts in NULL, A and B rise together for DATA and fall together for NULL, and C
stays low. ``maj3_1`` sees the same sequence.

Delay runs from the 50% point of the input ramp to the 50% point of the output, and the table gives the slower of the
two output edges with its direction. Energy per cycle is what VPWR and VPB deliver over the rising and the falling
output edge, less the standing leakage at the end of each edge and less the C V\ :sup:`2` of the load, which both cells
pay alike. It is thus the sum of the rise and fall internal energies in the sense of our Liberty files. Area is the
width times the height of the SIZE in each cell's LEF.

At 0.5 V the kit's hvt pfets pull up hundreds of times more slowly than ours, so each session runs seven transients
whose windows grow threefold from our characterisation window, and each edge is read from the shortest window in which
the output settled within 0.2% of the supply.

``python -m yolt.compare``

.. table:: Our cells against the kit's

   ===============  ==========  ========  ============  ============  ===========  ==========  =========  =========  =============
   our cell         kit cell    corner    delay ours    delay kit     energy ours  energy kit  area ours  area kit   ours loses in
   ===============  ==========  ========  ============  ============  ===========  ==========  =========  =========  =============
   ``yolt_inv_1``   ``inv_1``   tt 25 C   47.0 ns fall  604 ns rise   0.396 fJ     0.217 fJ    3.20 um2   3.75 um2   energy
   ``yolt_inv_1``   ``inv_1``   ss -40 C  5.21 us rise  1.81 ms rise  0.395 fJ     0.207 fJ    3.20 um2   3.75 um2   energy
   ``yolt_th12_1``  ``or2_1``   tt 25 C   176 ns fall   2.03 us fall  1.59 fJ      0.755 fJ    6.39 um2   6.26 um2   energy, area
   ``yolt_th12_1``  ``or2_1``   ss -40 C  20.0 us fall  5.86 ms fall  1.52 fJ      0.406 fJ    6.39 um2   6.26 um2   energy, area
   ``yolt_th23_1``  ``maj3_1``  tt 25 C   377 ns fall   1.40 us rise  3.43 fJ      0.931 fJ    19.18 um2  10.01 um2  energy, area
   ``yolt_th23_1``  ``maj3_1``  ss -40 C  43.6 us fall  2.61 ms fall  3.25 fJ      0.826 fJ    19.18 um2  10.01 um2  energy, area
   ===============  ==========  ========  ============  ============  ===========  ==========  =========  =========  =============

Our cells are faster at both corners, and by far the most at ss -40 C, where every pull-up in the kit's cells runs
through hvt pfets. They lose in energy at both corners. At ss -40 C the internal node of ``or2_1`` still charges after
X has settled in the window that we read, so its 0.406 fJ is a lower bound. The kit's netlists carry neither parasitic
capacitors nor junction areas while ours are extracted, which favours the kit in that figure. Our 3.33 um template
against the kit's 2.72 um rows costs ``yolt_th12_1`` its area, although it is narrower than ``or2_1``. ``yolt_th23_1``
has 20 transistors against the 14 of ``maj3_1`` and loses in area by a wide margin.

``tests/test_compare.py`` fails when a loss is missing from ``signoff/pending``, when a listed row is no longer a loss,
and when the table above differs from what the command prints now. It also holds our inverter's delays and energy to
its Liberty tables at the same point.

Against the kit's extracted cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan also sets our cells beside the kit's cells as extracted from the kit's own layout, and we only report that
study. ``signoff extract`` takes the kit's cells by name, reads them from the kit's GDS and extracts them with the
settings it uses for ours, so that both sides carry wiring capacitance and junction areas. We write them into
``build/compare/kit_extracted/``, outside the repository, with

::

   signoff extract signoff/yolt.toml sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__or2_1 sky130_fd_sc_hd__maj3_1 \
       --to build/compare/kit_extracted --out build/compare/kit_extracted/signoff

The study then runs as above, one ngspice session per corner with the same input sequences, index point and
definitions, and only the kit's netlists change. The areas are the same LEF sizes.

``python -m yolt.compare --extracted-kit build/compare/kit_extracted``

.. table:: Our cells against the kit's extracted cells

   ===============  ==========  ========  ============  ============  ===========  ==========  =========  =========  =============
   our cell         kit cell    corner    delay ours    delay kit     energy ours  energy kit  area ours  area kit   ours loses in
   ===============  ==========  ========  ============  ============  ===========  ==========  =========  =========  =============
   ``yolt_inv_1``   ``inv_1``   tt 25 C   47.0 ns fall  772 ns rise   0.396 fJ     0.464 fJ    3.20 um2   3.75 um2   none
   ``yolt_inv_1``   ``inv_1``   ss -40 C  5.20 us rise  2.36 ms rise  0.395 fJ     0.463 fJ    3.20 um2   3.75 um2   none
   ``yolt_th12_1``  ``or2_1``   tt 25 C   176 ns fall   3.28 us fall  1.59 fJ      1.37 fJ     6.39 um2   6.26 um2   energy, area
   ``yolt_th12_1``  ``or2_1``   ss -40 C  20.0 us fall  9.90 ms fall  1.52 fJ      1.37 fJ     6.39 um2   6.26 um2   energy, area
   ``yolt_th23_1``  ``maj3_1``  tt 25 C   377 ns fall   2.25 us rise  3.43 fJ      1.80 fJ     19.18 um2  10.01 um2  energy, area
   ``yolt_th23_1``  ``maj3_1``  ss -40 C  43.6 us fall  5.30 ms fall  3.25 fJ      1.50 fJ     19.18 um2  10.01 um2  energy, area
   ===============  ==========  ========  ============  ============  ===========  ==========  =========  =========  =============

The kit's SPICE netlists give each transistor only its width and length, and the kit's models then take zero drain and
source junction area. Extraction adds those junctions and the wiring capacitance to every node, which makes each kit
cell 1.3 to 2.0 times as slow and raises its energy per cycle 1.8 to 3.4 times. Our inverter then uses less energy
than ``inv_1`` at both corners, while ``yolt_th12_1`` and ``yolt_th23_1`` still lose in energy. Our own figures come
from the same netlists as above, and only the session's shared time steps move them, so that the inverter's ss delay
rounds to 5.20 us here against 5.21 us above.

These figures gate nothing. The ``compare:`` rows of ``signoff/pending`` come from the first table alone, and a loss in
this one sets no row. The kit's extraction is not part of ``make test``, so CI does not run this study. Its test in
``tests/test_compare.py`` only checks that the command fails, with the extraction command in its message, when a kit
netlist is missing. No test compares this table with the command's output, so after a change to our cells we run the
extraction and the command again and replace the table.

Ring period and chain delay
---------------------------

The plan sets the ring's measured period and the chain's measured delays beside the sums of their Liberty arcs, at
tt and ss. The measured figures are those of the ring and chain benches of ``doc/benches.rst``, from the last
``signoff run signoff/yolt.toml``. The sums read the committed Liberty files. Each arc takes the slew that the bench
measured on its input net, from 20% to 80% of the supply as the Liberty files give it, and the load of its output net,
which is the net's routed wire capacitance from the macro's SPEF and the Liberty capacitance of every input pin on it.
Between the index points of a table the delay is bilinear in slew and load, and past its edge it carries the slope of
the last two points on.

A lap of the ring holds a DATA wave and a NULL wave at each of its three stages. At stage j a DATA wave raises the
completion, through TH12, and drops the request, through INV, which lets the rail of the stage before fall to NULL
through its B input. The NULL wave at stage j then lets that rail rise to DATA. The ring bench counts how often a rail
input arrived after the request, and the sum holds only while that count is 0, as it is at both corners. The wave runs
on one rail of each stage, and at each step the sum takes the slower of the two rails' arcs, so it is the slowest lap
that the Liberty files allow. We set it beside the bench's longest lap. A chain stage moves A and B together, and its
sum takes the slower of the two arcs at each of the 32 stages, beside the delay from ``chain_in`` to the 32nd stage.

A figure more than 20% from its sum is a ``miss:ring_period:CORNER`` or ``miss:chain_delay:CORNER:EDGE`` row in
``signoff/pending``. ``make period`` runs ``python -m yolt.period --check`` after ``signoff run signoff/yolt.toml``, and
fails where a miss is unlisted, a listed row no longer misses or this table differs from the command's.

``python -m yolt.period``

.. list-table:: Ring period and chain delay against the Liberty arcs
   :header-rows: 1

   * - corner
     - figure
     - measured (us)
     - Liberty sum (us)
     - measured against sum
   * - tt
     - ring period
     - 4.827
     - 4.618
     - +4.5%
   * - tt
     - chain rise
     - 16.07
     - 14.34
     - +12.1%
   * - tt
     - chain fall
     - 17.07
     - 16.02
     - +6.5%
   * - ss
     - ring period
     - 554.1
     - 521
     - +6.4%
   * - ss
     - chain rise
     - 1754
     - 1531
     - +14.6%
   * - ss
     - chain fall
     - 1901
     - 1784
     - +6.6%

No figure misses. The ring's longest lap lies 4 to 6% above its sum, although the sum takes the slower rail at every
stage. Its laps alternate between two lengths about 7% apart, since the token's value turns over at stage 0 and moves
the wave to the other rails on every lap. The chain runs 12 to 15% slower than its sum on the rise and 7% slower on the
fall. Its stages move A and B together, while each Liberty arc moves one input with the others held.

``tests/test_period.py`` holds the hand sums. On a synthetic Liberty file whose tables are straight in slew and load, so
that interpolation gives them exactly, it sums the ring's 18 arcs and the chain's 32 by hand. A ring sum with every
net's rise and fall slews exchanged must come out 3 ns shorter, as a second hand sum gives it. It also picks the slower
of two arcs in both orders, interpolates between and past the index points, and sets a measured figure just inside and
just past 20% on both sides. A missing, cut or misshapen Liberty file, a missing or garbled bench log, an unlisted miss
and a listed row that no longer misses must fail.

Lowest supply of the ring
-------------------------

The plan asks for the lowest supply at which the routed macro's ring still runs, at tt and at ss, which tells the
shuttle team how much margin the 0.5 V supply has (Design review findings, First review, R5 and R6). ``make vmin`` runs
``python -m yolt.vmin`` over a fixed list of supplies from 0.50 V down to 0.05 V in 10 mV steps, at tt 25 C and ss
-40 C. Each supply has a run folder of its own under ``build/vmin/`` and two ngspice runs of one thread each, and the
supplies run in parallel over the jobs given.

The first run measures the delay of a lone extracted TH22 from B rising to Y rising into 5 fF, as the ring bench does.
It runs for 1000 s on steps that grow while nothing moves, and then for five of the delays that it found, in steps of a
two-hundredth of a delay. The second run is the ring bench at that supply. It holds the routed ring of ``make parts``
in reset for 20 TH22 delays and then runs it for 200 more, in steps of a quarter delay at most, with every net's routed
wire capacitance and 5 pF on ``ring_out``. It counts the alternating stages with the ring bench's own code
(``doc/benches.rst``), and the ring runs where all three alternate. A probe that does not rise as a TH22 does, because
it never rises or rises before B, stops the supply.

A corner's vmin is the lowest supply of the unbroken span of running supplies from 0.50 V down. A supply below that
span at which the ring runs again is reported and not taken, and a sweep whose lowest supply still runs, or which runs
at no supply, fails. One step below vmin the cross-check runs the ring again over ten times the window and at ten times
lower gmin, and it must stop. A cross-check that runs moves vmin down one step and is repeated below. A step check then
runs the ring at vmin again with steps five times finer. The ss sweep runs a second time at gmin 1e-19, and the ring
period must move by less than 1% at every supply where the ring runs, or that supply is a
``miss:gmin_period:ss:NNNNmv`` row in ``signoff/pending``.

In these runs the divider and the output driver draw from a supply of their own, so that the energy per cycle is the
loop's. It is the charge that the loop's supply delivers between the first and the last timed DATA wave of the slowest
stage, times the supply, over the laps between them. It covers the loop's twelve cells, their wires and the divider's
inputs.

``make vmin`` with ``JOBS=8``, run V3, on the code of commit 6b54dc9, whose record is ``doc/vmin.csv``

.. list-table:: Ring period and energy per cycle against supply
   :header-rows: 1

   * - supply (V)
     - tt period (us)
     - tt energy (fJ)
     - tt
     - ss period (us)
     - ss energy (fJ)
     - ss
     - ss period at gmin 1e-19 (us)
   * - 0.50
     - 4.814
     - 31.2
     - 
     - 551.3
     - 29.6
     - 
     - 551.3
   * - 0.49
     - 5.637
     - 30
     - 
     - 689.1
     - 28.4
     - 
     - 689.1
   * - 0.48
     - 6.615
     - 28.8
     - 
     - 865.9
     - 27.3
     - 
     - 865.9
   * - 0.47
     - 7.765
     - 27.6
     - 
     - 1092
     - 26.2
     - 
     - 1092
   * - 0.46
     - 9.128
     - 26.5
     - 
     - 1394
     - 25.1
     - 
     - 1394
   * - 0.45
     - 10.79
     - 25.4
     - 
     - 1779
     - 24
     - 
     - 1778
   * - 0.44
     - 12.78
     - 24.3
     - 
     - 2293
     - 23
     - 
     - 2293
   * - 0.43
     - 15.16
     - 23.3
     - 
     - 2971
     - 21.9
     - 
     - 2969
   * - 0.42
     - 18.02
     - 22.3
     - 
     - 3856
     - 20.9
     - 
     - 3863
   * - 0.41
     - 21.43
     - 21.3
     - 
     - 5035
     - 20
     - 
     - 5035
   * - 0.40
     - 25.61
     - 20.3
     - 
     - 6634
     - 19
     - 
     - 6636
   * - 0.39
     - 30.63
     - 19.5
     - 
     - 8718
     - 18.1
     - 
     - 8715
   * - 0.38
     - 36.67
     - 18.6
     - 
     - 1.156e+04
     - 17.2
     - 
     - 1.156e+04
   * - 0.37
     - 44.12
     - 17.8
     - 
     - 1.535e+04
     - 16.3
     - 
     - 1.533e+04
   * - 0.36
     - 53.22
     - 17
     - 
     - 2.043e+04
     - 15.4
     - 
     - 2.043e+04
   * - 0.35
     - 64.44
     - 16.3
     - 
     - 2.722e+04
     - 14.6
     - 
     - 2.728e+04
   * - 0.34
     - 77.63
     - 15.6
     - 
     - 3.658e+04
     - 13.9
     - 
     - 3.652e+04
   * - 0.33
     - 93.85
     - 15
     - 
     - 4.903e+04
     - 13
     - 
     - 4.889e+04
   * - 0.32
     - 113.7
     - 14.4
     - 
     - 6.543e+04
     - 12.3
     - 
     - 6.543e+04
   * - 0.31
     - 137.1
     - 13.9
     - 
     - 8.851e+04
     - 11.5
     - 
     - 8.824e+04
   * - 0.30
     - 166.8
     - 13.4
     - 
     - 1.189e+05
     - 10.9
     - 
     - 1.19e+05
   * - 0.29
     - 202.3
     - 13
     - 
     - 1.608e+05
     - 10.2
     - 
     - 1.609e+05
   * - 0.28
     - 245.5
     - 12.7
     - 
     - 2.142e+05
     - 9.45
     - 
     - 2.142e+05
   * - 0.27
     - 298
     - 12.4
     - 
     - 2.887e+05
     - 8.89
     - 
     - 2.887e+05
   * - 0.26
     - 361.4
     - 12.2
     - 
     - 3.878e+05
     - 8.31
     - 
     - 3.879e+05
   * - 0.25
     - 439.6
     - 12.1
     - 
     - 5.194e+05
     - 7.43
     - 
     - 5.194e+05
   * - 0.24
     - 532.6
     - 12.1
     - 
     - 6.962e+05
     - 7.53
     - 
     - 6.952e+05
   * - 0.23
     - 647.8
     - 12.2
     - 
     - 9.308e+05
     - 6.52
     - 
     - 9.309e+05
   * - 0.22
     - 789.1
     - 12.4
     - 
     - 1.244e+06
     - 6.56
     - 
     - 1.244e+06
   * - 0.21
     - 959.4
     - 12.7
     - 
     - 1.658e+06
     - 5.71
     - 
     - 1.658e+06
   * - 0.20
     - 1171
     - 13.1
     - 
     - 2.203e+06
     - 5.49
     - 
     - 2.203e+06
   * - 0.19
     - 1432
     - 13.6
     - 
     - 2.919e+06
     - 4.54
     - 
     - 2.921e+06
   * - 0.18
     - 1754
     - 14.3
     - 
     - 3.863e+06
     - 4.27
     - 
     - 3.858e+06
   * - 0.17
     - 2170
     - 15.2
     - 
     - 5.098e+06
     - 3.12
     - 
     - 5.098e+06
   * - 0.16
     - 2652
     - 16
     - vmin
     - 6.7e+06
     - 3.82
     - 
     - 6.697e+06
   * - 0.15
     - stops (0 of 3)
     - 
     - cross-check stops
     - 8.774e+06
     - 4.26
     - 
     - 8.774e+06
   * - 0.14
     - stops (0 of 3)
     - 
     - 
     - 1.146e+07
     - 2.07
     - 
     - 1.146e+07
   * - 0.13
     - stops (0 of 3)
     - 
     - 
     - 1.497e+07
     - 0.187
     - 
     - 1.497e+07
   * - 0.12
     - stops (0 of 3)
     - 
     - 
     - 1.953e+07
     - 5.02
     - 
     - 1.953e+07
   * - 0.11
     - the TH22 probe fails
     - 
     - 
     - 2.547e+07
     - 2.52
     - 
     - 2.548e+07
   * - 0.10
     - the TH22 probe fails
     - 
     - 
     - 3.329e+07
     - 5.96
     - 
     - 3.327e+07
   * - 0.09
     - the TH22 probe fails
     - 
     - 
     - 4.352e+07
     - 0.128
     - vmin
     - 4.356e+07
   * - 0.08
     - the TH22 probe fails
     - 
     - 
     - stops (0 of 3)
     - 
     - cross-check stops
     - stops (0 of 3)
   * - 0.07
     - the TH22 probe fails
     - 
     - 
     - stops (0 of 3)
     - 
     - 
     - stops (0 of 3)
   * - 0.06
     - the TH22 probe fails
     - 
     - 
     - stops (0 of 3)
     - 
     - 
     - stops (0 of 3)
   * - 0.05
     - the TH22 probe fails
     - 
     - 
     - the TH22 probe fails
     - 
     - 
     - the TH22 probe fails

.. image:: vmin.png
   :alt: ring period and energy per cycle against supply at tt and ss

The ring runs down to 0.16 V at tt and to 0.09 V at ss, and both cross-checks stop with no stage alternating. The cold
corner runs lower because its subthreshold slope is steeper, so that an on device stands further above the leakage of
the off devices at the same supply. The lone TH22 still switches four steps below vmin at tt and three at ss, so the
hold of DATA on one input sets vmin, not the switching, as it did in run V2.

Run V2 swept the placement at a fixed density of 0.6, and there the tt ring ran down to 0.17 V only. At 0.16 V stage 1
took DATA from stage 0 after the release and lost it as soon as its rail input returned to NULL, and at ss 0.08 V
stage 0 lost the DATA that the reset gave it. The present placement puts 30.0 fF of wire on the ring's loop nets,
where a rerun of the old flow on the same netlist gave 25.8 fF. We have not found which change of the placement gives
the tt ring its extra step, and have not looked at the waves of run V3 below vmin.

At 0.50 V the sweep's period of 4.81 us at tt and 551 us at ss lies within 0.5% of the ring bench's figures in
``doc/benches.rst``. The ss sweep at gmin 1e-19 moves the period by 0.3% at most, at 0.31 V, so no supply misses.

At tt the energy per cycle falls from 31.2 fJ at 0.50 V to its least, 12.1 fJ at 0.25 V, and rises again to 16.0 fJ
at vmin as the leakage over a longer period takes over. At ss it falls steadily to 5.5 fJ at 0.20 V. Below 0.20 V at
ss the loop draws under a femtoampere on average, and the figure scatters between 0.13 and 6.0 fJ from one supply to
the next. The step check at ss vmin moved it from 0.13 to 1.70 fJ, and in run V2 a one-off run of the same deck with
step limits from a tenth to a hundredth of a delay gave figures between -0.13 and 3.2 fJ. These figures give the order
of the energy and no more. The step check moved the period at vmin by -1.1% at tt and -1.2% at ss.

``tests/test_vmin.py`` compares the TH22 delay of each corner's 0.50 V window with the B rise arc of the Liberty file
at its fastest slew and 5 fF, within 15%, and the energy per cycle at 0.50 V with a sum from the Liberty files within
10%. The sum takes C V\ :sup:`2` of the rail, completion and request nets of each stage that switch once up and once
down in a lap, each with its routed wire and pin capacitance, and adds the internal energy of each of those edges at
its load. It comes to 30.6 fJ at tt and 29.2 fJ at ss. The tests also set vmin from sweeps with unequal results in both
orders, a sweep whose lowest supply runs and one that runs nowhere, a cross-check that runs and one that stops, a
period move just inside and just past 1% in both directions, and a missing or garbled probe log, wave file and record,
which must fail. They check that this table and the ``miss:gmin_period`` rows of ``signoff/pending`` follow the
record.

Leakage against gmin
--------------------

Every simulation runs at ``gmin=1e-18``, which at ss -40 C must stay small beside the leakage of our cells (Design
review findings, First review, R5). To show that it does, we repeat each cell's ss leakage at ten times lower gmin. The
characteriser takes the operating point of every settled state of a cell at both values. A cell's figure is the mean
supply current over its settled states, which is its ``cell_leakage_power`` in the ss Liberty file divided by the
0.5 V supply. The FILL cells and the tap cell have no settled states in the characterisation, so the study first runs
each of them in a session of its own, with the rails as its only pins.

A figure must move by less than 1% from 1e-18 to 1e-19 wherever one of its two values reaches 1 aA. TIE, FILL and TAP
have no leakage path across the rails, so they are held below 1 aA at both values instead (Design review findings,
Second review, R14). A cell that breaks its rule is a ``miss:leakage_gmin:CELL`` or ``miss:leakage_floor:CELL`` row in
``signoff/pending``. ``make leakage`` runs ``python -m yolt.leakage --check`` after the characterisation in CI, and
fails where a miss is unlisted, a listed row no longer misses or this table differs from the command's.

``python -m yolt.leakage``

.. list-table:: Leakage at ss against ten times lower gmin
   :header-rows: 1

   * - cell
     - gmin 1e-18 (aA)
     - gmin 1e-19 (aA)
     - move
     - rule
     - result
   * - ``yolt_inv_1``
     - 186.3
     - 181.7
     - -2.44%
     - move under 1% above 1 aA
     - miss
   * - ``yolt_th22_1``
     - 446.8
     - 446.7
     - -0.02%
     - move under 1% above 1 aA
     - pass
   * - ``yolt_th22n_1``
     - 388.7
     - 388.4
     - -0.07%
     - move under 1% above 1 aA
     - pass
   * - ``yolt_th23_1``
     - 422.6
     - 422.8
     - +0.07%
     - move under 1% above 1 aA
     - pass
   * - ``yolt_th34w2_1``
     - 603.2
     - 602.6
     - -0.10%
     - move under 1% above 1 aA
     - pass
   * - ``yolt_inv_4``
     - 734.2
     - 732.1
     - -0.30%
     - move under 1% above 1 aA
     - pass
   * - ``yolt_buf_2``
     - 556.0
     - 555.1
     - -0.16%
     - move under 1% above 1 aA
     - pass
   * - ``yolt_th12_1``
     - 298.8
     - 298.5
     - -0.11%
     - move under 1% above 1 aA
     - pass
   * - ``yolt_th22d_1``
     - 341.7
     - 341.1
     - -0.18%
     - move under 1% above 1 aA
     - pass
   * - ``yolt_th33_1``
     - 438.7
     - 437.5
     - -0.28%
     - move under 1% above 1 aA
     - pass
   * - ``yolt_tap_1``
     - 0.0
     - 0.0
     - +0.00%
     - under 1 aA at both
     - pass
   * - ``yolt_tie_1``
     - 11.7
     - 5.2
     - -55.56%
     - under 1 aA at both
     - miss
   * - ``yolt_fill_1``
     - 0.0
     - 0.0
     - +0.00%
     - under 1 aA at both
     - pass
   * - ``yolt_fill_2``
     - 0.0
     - 0.0
     - +0.00%
     - under 1 aA at both
     - pass
   * - ``yolt_fill_4``
     - 0.0
     - 0.0
     - +0.00%
     - under 1 aA at both
     - pass
   * - ``yolt_fill_8``
     - 0.0
     - 0.0
     - +0.00%
     - under 1 aA at both
     - pass

Every cell but two moves by 0.3% or less, and the FILL cells and the tap cell draw no current at either value. INV_1
moves by 2.4% and TIE stays above the floor. We read both as the resolution of the measurement rather than an effect of
gmin. ngspice gives each state's power in whole steps of 2\ :sup:`-62` W, about 0.43 aA of supply current, so that
TIE's two figures are 27 and 12 such steps. INV_1's input-low state reads 52 aA at 1e-18 and 43 aA at 1e-19. A one-off
run of the same deck over gmin from 1e-16 to 1e-22 put that state at 47, 52, 43 and 43 aA from 1e-17 to 1e-20, and a
tighter abstol or vntol changed nothing. Both misses stand in ``signoff/pending`` under the rule as the plan sets it.

``tests/test_leakage.py`` sets a move just inside and just past 1% in both directions, a floor cell at 0.99 aA and at
1.01 aA, and a cell whose two figures both lie under 1 aA. It gives the same unequal pair in both orders, and works out
INV_1's mean current from its two states by hand. It also checks the study's INV_1 figure against its
``cell_leakage_power`` in the ss Liberty file. A missing, cut or misshapen leakage file, a missing cross-check, an
unlisted miss and a listed row that no longer misses must fail.
