Results
=======

This document sets our cells beside the transistor counts and delays of the neuron-MOS paper, "Design and Evaluation
of Hysterical Threshold Gate based on Neuron MOS" (Tables III and IV), and beside the kit's own cells at 0.5 V. It
also sets the full macro's ring period and chain delay beside the sums of their Liberty arcs. Our
threshold gates are the block-type gate of its Section III.C, drawn with plain MOS networks at 0.5 V, while the
paper's figures come from a 0.35 um process at 3.3 V. We give the paper's figures as context only, never as pass
marks. A loss against the kit's cells stands as a row in ``signoff/pending``.

Each table below is printed by the command named above it, run in the work tree with the project's Python.
``tests/test_results.py`` compares the count and delay tables in this document with what ``yolt/results.py`` prints
now, and ``make period`` does the same for the period table, so a change to a cell, its netlist or its Liberty file
fails until the tables here are replaced.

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
through hvt pfets. They lose in energy at both corners. The kit's netlists carry neither parasitic capacitors nor
junction areas while ours are extracted, which favours the kit in that figure. Our 3.33 um template against the kit's
2.72 um rows costs ``yolt_th12_1`` its area, although it is narrower than ``or2_1``. ``yolt_th23_1`` has 20 transistors
against the 14 of ``maj3_1`` and loses in area by a wide margin.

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
     - 4.747
     - 4.571
     - +3.8%
   * - tt
     - chain rise
     - 16.11
     - 14.36
     - +12.1%
   * - tt
     - chain fall
     - 17.09
     - 16.04
     - +6.6%
   * - ss
     - ring period
     - 545.4
     - 515.9
     - +5.7%
   * - ss
     - chain rise
     - 1759
     - 1534
     - +14.7%
   * - ss
     - chain fall
     - 1904
     - 1786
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
