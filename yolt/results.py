"""Device counts and delays of our cells beside the neuron-MOS paper's Tables III and IV, for doc/results.rst.

python -m yolt.results {counts|delays} [--extracted build/extracted] [--lib lib]
"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from . import cells, liberty, logic, macro, verilog
from .characterise import CORNERS
from .flip import cards

ROOT = Path(__file__).resolve().parent.parent
MOS_MODELS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
# signoff extract ties a net that nothing drives, such as the wells of a cell with no devices, to ground through 1e15
FLOATING_TIE = re.compile(r"Rfloat\d+\s+\S+\s+0\s+1e15", re.I)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[tgkmunpfa])?", re.I)

# The neuron-MOS paper's figures, 0.35 um at 3.3 V: ordinary, THmn with C-nuMOS, blocked THmn with nuMOS
PAPER_COLUMNS = ("ordinary", "THmn with C-nuMOS", "blocked THmn with nuMOS")
PAPER_COUNTS = {
    "TH22": (12, 6, 8), "TH23": (18, 6, 8), "TH24": (18, 6, 8), "TH33": (16, 6, 8), "TH44": (20, 6, 8),
    "full adder": (80, 24, 31),
}
PAPER_DELAYS_PS = {
    "TH22": (280, 160, 266), "TH23": (450, 260, 271), "TH24": (890, 416, 390), "TH33": (400, 197, 348),
    "TH44": (535, 220, 423), "full adder": (1041, 499, 646),
}
PAPER_CELLS = {"TH22": "yolt_th22_1", "TH23": "yolt_th23_1", "TH24": "yolt_th24_1", "TH33": "yolt_th33_1",
               "TH44": "yolt_th44_1"}
NOT_BUILT = "not built yet"


class ResultsError(RuntimeError):
    pass


# device counts

def device_count(path, cell):
    """The MOS devices in the cell's subcircuit. Parasitic capacitors are passed over and any other card fails."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{cell}: no extracted netlist {path}")
    count, current, seen, number = 0, None, False, 1
    for card in cards(path.read_text()):
        at, number = number, number + len(card)
        line = " ".join(part.strip().lstrip("+") for part in card).strip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1]
            seen = seen or current == cell
        elif head == ".ends":
            current = None
        elif current is None and head == ".end":
            continue
        elif current not in (None, cell):
            continue
        elif current is not None and head[0] in "xm" and len(words) > 5:
            if words[5] not in MOS_MODELS:
                raise ResultsError(f"{cell}: line {at}: {words[0]} is a {words[5]}, not one of our MOS models")
            count += 1
        elif current is not None and head[0] == "c" and len(words) == 4 and NUMBER.fullmatch(words[3]):
            continue
        elif current is not None and FLOATING_TIE.fullmatch(line):
            continue
        else:
            raise ResultsError(f"{cell}: line {at}: neither a MOS device nor a parasitic capacitor: {line!r}")
    if not seen:
        raise ResultsError(f"{cell}: no subcircuit {cell} in {path}")
    return count


def adder_core():
    """The instances of the full adder of Fig. 17 as yolt/macro.py builds it into the central block."""
    module = macro.Module("adder", [], [], [])
    macro.adder(module, lambda name, rail: f"{name}{rail}", lambda name, rail: f"{name}{rail}_next")
    return module.instances


def adder_cells():
    return Counter(instance.cell for instance in adder_core())


def adder_path():
    """(carry cell, sum cell, sum pin): the one gate-to-gate link inside the adder."""
    drivers = {instance.pins["Y"]: instance.cell for instance in adder_core()}
    links = {(drivers[net], instance.cell, pin) for instance in adder_core()
             for pin, net in instance.pins.items() if pin != "Y" and net in drivers}
    if len(links) != 1:
        raise ResultsError(f"the adder core has {len(links)} kinds of gate-to-gate link, not one")
    return links.pop()


def adder_name():
    return ", ".join(f"{number} ``{cell}``" for cell, number in sorted(adder_cells().items()))


def counts(extracted):
    return {name: device_count(Path(extracted) / f"{name}.spice", name) for name in cells.NAMES}


# delays from the Liberty files

def index_point(lib_text):
    """(input slew in ns, load in fF) of delay_grid at the index that the Verilog specify delays also use."""
    body = verilog.block(lib_text, r"lu_table_template \(delay_grid\)\s*\{")
    point = []
    for axis, at in ((1, verilog.SLEW_INDEX), (2, verilog.LOAD_INDEX)):
        found = re.search(rf'index_{axis} \("([^"]*)"\)', body)
        if not found:
            raise ResultsError(f"delay_grid has no index_{axis}")
        point.append(float(found[1].split(",")[at]))
    return tuple(point)


def data_pins(cell):
    gate = logic.GATES[cell]
    return [pin for pin in gate.inputs if pin != gate.reset]


def slowest_edges(lib_text, cell, pins):
    """{"rise": (ns, pin), "fall": (ns, pin)}: the slowest arc to each output edge over the pins."""
    found = {pin: verilog.delays(lib_text, cell, pin) for pin in pins}
    return {edge: logic.slowest((found[pin][edge], pin) for pin in pins) for edge in ("rise", "fall")}


def cell_delay(lib_text, cell):
    edges = slowest_edges(lib_text, cell, data_pins(cell))
    return (edges["rise"][0] + edges["fall"][0]) / 2


def adder_edges(lib_text):
    """{"rise": ns, "fall": ns} through the carry gate's slowest data arc and on through the sum gate's carry pin."""
    carry, total, pin = adder_path()
    first = slowest_edges(lib_text, carry, data_pins(carry))
    second = verilog.delays(lib_text, total, pin)
    return {edge: first[edge][0] + second[edge] for edge in ("rise", "fall")}


def adder_delay(lib_text):
    edges = adder_edges(lib_text)
    return (edges["rise"] + edges["fall"]) / 2


def lib_texts(folder):
    found = {}
    for name, corner in CORNERS.items():
        path = Path(folder) / liberty.file_name(corner)
        if not path.is_file():
            raise ResultsError(f"no Liberty file {path}")
        found[name] = path.read_text()
    return found


def corner_label(name):
    return f"{name} {CORNERS[name].temp:g} C"


# tables

def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   {'*' if n == 0 else ' '} - {entry}".rstrip() for n, entry in enumerate(row)]
    return "\n".join(lines)


def figure(value):
    return f"{value:.0f}"


def count_table(extracted):
    found = counts(extracted)
    rows = []
    for gate, cell in PAPER_CELLS.items():
        ours = found[cell] if cell in found else NOT_BUILT
        rows.append([gate, f"``{cell}``", *PAPER_COUNTS[gate], ours])
    adder = sum(number * found[cell] for cell, number in adder_cells().items())
    rows.append(["full adder", adder_name(), *PAPER_COUNTS["full adder"], adder])
    for cell in cells.NAMES:
        if cell not in PAPER_CELLS.values():
            rows.append(["", f"``{cell}``", "", "", "", found[cell]])
    return list_table("MOS devices per cell", ["gate", "our cell", *PAPER_COLUMNS, "ours"], rows)


def index_table(libs):
    rows = []
    for name, text in libs.items():
        slew, load = index_point(text)
        rows.append([corner_label(name), figure(slew), f"{load:g}"])
    return list_table("Index point of our delays", ["corner", "input slew (ns)", "load (fF)"], rows)


def delay_table(lib_folder):
    libs = lib_texts(lib_folder)
    header = ["gate", "our cell", *(f"{column} (ps)" for column in PAPER_COLUMNS),
              *(f"{corner_label(name)} (ns)" for name in libs)]
    rows = []
    for gate, cell in PAPER_CELLS.items():
        ours = [figure(cell_delay(text, cell)) for text in libs.values()] if cell in logic.GATES else [NOT_BUILT] * len(libs)
        rows.append([gate, f"``{cell}``", *PAPER_DELAYS_PS[gate], *ours])
    carry, total, pin = adder_path()
    rows.append(["full adder", f"``{carry}`` into {pin} of ``{total}``", *PAPER_DELAYS_PS["full adder"],
                 *(figure(adder_delay(text)) for text in libs.values())])
    for cell in logic.GATES:
        if cell not in PAPER_CELLS.values():
            rows.append(["", f"``{cell}``", "", "", "", *(figure(cell_delay(text, cell)) for text in libs.values())])
    return index_table(libs) + "\n\n" + list_table("Average delay per cell", header, rows)


TABLES = {"counts": lambda args: count_table(args.extracted), "delays": lambda args: delay_table(args.lib)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolt.results")
    parser.add_argument("table", choices=list(TABLES))
    parser.add_argument("--extracted", type=Path, default=ROOT / "build/extracted")
    parser.add_argument("--lib", type=Path, default=ROOT / "lib")
    args = parser.parse_args(argv)
    try:
        print(TABLES[args.table](args))
    except (ResultsError, verilog.VerilogError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
