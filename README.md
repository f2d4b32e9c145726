# YOLT

YOLT is a row library of NULL Convention Logic threshold gates with hysteresis (THmn) for SKY130 at a 0.5 V supply, together with the self-timed test macro that measures it on a shuttle die. Every cell is drawn by our own klayout.db generators on a 3.33 um template with a 0.48 um site, and every view is rebuilt from source on each landing.

## Commands

| command | what it does |
|---|---|
| `make` | draws every cell into `build/gds/`, extracts it with `signoff extract` into `build/extracted/`, and writes the LEF views into `build/lef/` |
| `make test` | runs the build stages, pytest and `signoff run signoff/central.toml`, prints each stage's wall time and then the open items in `signoff/pending` |

`make views` copies the rebuilt LEF files into `lef/`, which is what we commit after a layout change. The first run of either command makes a Python venv in `build/venv` over the kit's Python and installs the packages pinned in `requirements.txt`.

## Cells

| cell | function | sites |
|---|---|---|
| `yolt_inv_1` | Y = !A | 2 |
| `yolt_th22_1` | TH22 on A and B, with hysteresis | 7 |
| `yolt_tap_1` | ties VPB to VPWR and VNB to VGND, and fills gaps in the central block | 1 |

The cells still to come are listed under `brief:` in `signoff/pending`. `doc/template.rst` gives the template and `doc/design_review.rst` the findings of the design review and how each is covered.

## Tools

The project needs the chip machine's tools where they lie: `signoff`, Magic, Netgen, KLayout, ngspice 45, OpenROAD, Icarus Verilog and the sky130A kit under `$PDK_ROOT`. The Python that runs our generators is `$PYTHON_EXE`, which has the klayout module. No Debian package is installed beyond the machine's own, and every PyPI package that we asked for was served.

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. No release is cut while that list holds a row.
