# YOLT

YOLT is a row library of NULL Convention Logic threshold gates with hysteresis (THmn) for SKY130 at a 0.5 V supply, together with the self-timed test macro that measures it on a shuttle die. Every cell is drawn by our own klayout.db generators on a 3.33 um template with a 0.48 um site, and every view is rebuilt from source on each landing.

## Commands

| command | what it does |
|---|---|
| `make` | draws every cell into `build/gds/`, extracts it with `signoff extract` into `build/extracted/`, writes the LEF views into `build/lef/`, characterises the cells into `build/lib/` (and the central cells alone into `build/lib/central/`), writes their Verilog models into `build/verilog/` and their datasheet pages into `build/datasheets/`, simulates the macro's output drivers and ring on the extracted cells to size the divider, writes both block netlists into `build/macro/`, places, routes, checks for antennas, times and streams the central block and the full macro, and writes the full macro's ring, chain and adder stage with their routed wire capacitance into `build/parts/` for the macro benches |
| `make test` | runs the plan's three stages in turn: the central cells and block through `signoff run signoff/central.toml`, then the remaining cells, the full macro, pytest, `signoff run signoff/yolt.toml` for the whole library with the macro benches, the ring period study and the leakage study at ten times lower gmin, then the floating-gate macro, which is not built yet. It prints each step's wall time and each stage's beside its share, and then the open items in `signoff/pending` |

`make views` copies the rebuilt LEF, Liberty and Verilog files, the block netlists with the macro's output figures and the datasheet pages into `lef/`, `lib/`, `verilog/`, `macro/` and `doc/cells/`, which is what we commit after a change. A page's sign-off table comes from `doc/cells/status.csv`, which `make status` writes from the reports of the last `signoff run` of both configurations, and which `make test` checks against its own runs at the end. `make paths` simulates the central block's slowest path in ngspice at tt and ss beside its timing report, `make period` sets the ring period and chain delay of the last `signoff run signoff/yolt.toml` beside the sums of their Liberty arcs, `make leakage` sets each cell's ss leakage beside the same figure at ten times lower gmin, `make vmin` sweeps the routed ring's supply down from 0.50 V at tt and ss to find the lowest at which it runs, which takes about an hour on two cores and is not part of `make test`, `python -m yolt.results counts` and `python -m yolt.results delays` print the paper's tables of `doc/results.rst`, `python -m yolt.compare` its comparison with the kit's cells, and `make compare-extracted` the same comparison with the kit's cells extracted from the kit's layout, which is reported only. `doc/characterisation.rst` describes the timing views and the switch-level check, `doc/benches.rst` our benches, the macro benches among them, `doc/macro.rst` the full macro and the central block, their flow, the output drivers and the Icarus benches, `doc/cells/index.rst` the datasheet of every cell, `doc/results.rst` our cells beside the neuron-MOS paper's transistor counts and delays and beside the kit's cells, and `doc/ci.rst` the time that CI may take. The first run of either command makes a Python venv in `build/venv` over the kit's Python and installs the packages pinned in `requirements.txt`.

## Cells

| cell | function | sites |
|---|---|---|
| `yolt_inv_1` | Y = !A | 2 |
| `yolt_th22_1` | TH22 on A and B, with hysteresis | 7 |
| `yolt_th22n_1` | TH22 whose RST forces NULL | 8 |
| `yolt_th22d_1` | TH22 whose RST forces DATA | 10 |
| `yolt_th23_1` | TH23 on A, B and C, with hysteresis | 12 |
| `yolt_th33_1` | TH33 on A, B and C, with hysteresis | 10 |
| `yolt_th34w2_1` | TH34w2 on A (weighted 2), B, C and D, with hysteresis | 15 |
| `yolt_th12_1` | TH12, A or B, the completion gate | 4 |
| `yolt_inv_4` | Y = !A, four times INV_1's drive | 5 |
| `yolt_buf_2` | X = A, an INV_1 into a stage of twice its drive | 4 |
| `yolt_tie_1` | HI at VPWR and LO at VGND, each through a device | 2 |
| `yolt_fill_1`, `_2`, `_4`, `_8` | no devices, keeps wells, implants and rails across a row gap | 1, 2, 4, 8 |
| `yolt_tap_1` | ties VPB to VPWR and VNB to VGND, and fills gaps in the central block | 1 |

`yolt_inv_1`, `yolt_th22_1`, `yolt_th22n_1`, `yolt_tie_1`, the FILL cells and `yolt_tap_1` have hand-placed layout modules. `yolt_th23_1`, `yolt_th33_1`, `yolt_th34w2_1`, `yolt_th22d_1`, `yolt_th12_1`, `yolt_inv_4` and `yolt_buf_2` are drawn by `yolt/stack.py` from their transistor networks: it finds a gate order that both strips can follow and wires the nets on li1 and met1, and refuses a network after 320 routing tries. `yolt_th34w2_1` uses 0.74 um pfets, which leaves room for a fourth li1 row between the strips. The cells still to come are listed under `brief:` in `signoff/pending`. `doc/template.rst` gives the template and `doc/design_review.rst` the findings of the design review and how each is covered.

## Tools

The project needs the chip machine's tools where they lie: `signoff`, Magic, Netgen, KLayout, ngspice 45, OpenROAD, Icarus Verilog, the sky130A kit under `$PDK_ROOT`, and the sky130hd platform of OpenROAD-flow-scripts under `$FLOW_HOME`, whose technology LEF and RC rules the block flow reads. The Python that runs our generators is `$PYTHON_EXE`, which has the klayout module. No Debian package is installed beyond the machine's own, and every PyPI package that we asked for was served.

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. No release is cut while that list holds a row.
