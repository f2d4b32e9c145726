Results
=======

This document sets our cells beside the transistor counts and delays of the neuron-MOS paper, "Design and Evaluation
of Hysterical Threshold Gate based on Neuron MOS" (Tables III and IV). Our threshold gates are the block-type gate of
its Section III.C, drawn with plain MOS networks at 0.5 V, while the paper's figures come from a 0.35 um process at
3.3 V. We give them as context only, never as pass marks.

Each table below is printed by the command named above it, run in the work tree with the project's Python.
``tests/test_results.py`` compares the tables in this document with what ``yolt/results.py`` prints now, so a change
to a cell, its netlist or its Liberty file fails the tests until the tables here are replaced.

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
     - not built yet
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

Each of our four networks is a plain MOS network, so our counts grow with the number of inputs. The tap cell has no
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
     - not built yet
     - not built yet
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
