"""Our INV_1, TH12 and TH23 against the kit's inv_1, or2_1 and maj3_1 in delay, energy per cycle and area.

python -m yolt.compare [--pending | --extracted-kit FOLDER] [--kit FOLDER] [CELL ...]
"""

import argparse
import concurrent.futures
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import lef, logic, verilog
from .characterise import (CORNERS, LOWER, MIDDLE, OPTIONS, SETTLED, SUPPLIES, UPPER, CharacteriseError, charge,
                           crossings, model_lines, netlist_ports, ngspice)

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
              "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt")
FIGURES = ("delay", "energy", "area")
# The kit's hvt pfets pull up hundreds of times slower than ours at ss -40 C, so each session runs a ladder of
# windows, each three times the last, and every edge is read from the shortest window in which it settled.
RUNGS = 7


class CompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Pair:
    cell: str
    kit: str
    kit_output: str
    moving: tuple        # inputs that rise together and then fall together, with the others low


@dataclass(frozen=True)
class Side:
    subcircuit: str
    netlist: Path
    ports: tuple
    output: str
    area: float

    @property
    def inputs(self):
        return [port for port in self.ports if port not in SUPPLIES and port != self.output]


PAIRS = {pair.cell: pair for pair in (Pair("yolt_inv_1", "inv_1", "Y", ("A",)),
                                      Pair("yolt_th12_1", "or2_1", "X", ("A",)),
                                      Pair("yolt_th23_1", "maj3_1", "X", ("A", "B")))}


def point(corner):
    """(input slew, load) of the comparison, the grid point at which our Verilog models read their delays."""
    return corner.slews[verilog.SLEW_INDEX], corner.loads[verilog.LOAD_INDEX]


def worse_edge(delays):
    """(delay, edge) of the slower output edge, from {"rise": s, "fall": s}."""
    return logic.slowest((value, edge) for edge, value in delays.items())


# netlists and areas

def readable(words):
    """A comment, a kit MOS device with its sizes, or an extracted parasitic capacitor."""
    if not words or words[0].startswith("*"):
        return True
    if words[0][0] in "Xx":
        return len(words) >= 8 and words[5] in KIT_MODELS and {"w", "l"} <= {word.split("=")[0] for word in words[6:]}
    if words[0][0] in "Cc" and len(words) == 4:
        try:
            return float(words[3]) >= 0
        except ValueError:
            return False
    return False


def kit_ports(path, name):
    """Ports of the kit's subcircuit, after reading every card of it."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"there is no kit netlist {path}")
    lines = path.read_text().splitlines()
    start = next((n for n, line in enumerate(lines) if line.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise CompareError(f"{path} has no subcircuit {name}")
    for number, line in enumerate(lines[start + 1:], start + 2):
        words = line.split()
        if words[:1] == [".ends"]:
            return tuple(lines[start].split()[2:])
        if not readable(words):
            raise CompareError(f"{path}:{number}: cannot read the line {line.strip()!r} of {name}")
    raise CompareError(f"{path}: {name} has no .ends")


def area(path, name):
    try:
        width, height = lef.size(Path(path), name)
    except lef.LefError as error:
        raise CompareError(str(error)) from None
    return width * height


def extracted_netlist(folder, name):
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise CompareError(f"there is no extracted kit netlist {path}; write it with "
                           f"signoff extract signoff/yolt.toml {name} --to {folder} --out {Path(folder) / 'signoff'}")
    return path


def sides(pair, root=ROOT, kit=KIT, extracted=None):
    """(ours, the kit's) for one pair, each checked before any simulation.

    The kit's cell is its SPICE netlist, or when extracted names a folder, the netlist that signoff extract wrote there.
    """
    name = KIT_PREFIX + pair.kit
    if extracted is None:
        kit_netlist = Path(kit) / "spice/sky130_fd_sc_hd.spice"
    else:
        kit_netlist = extracted_netlist(extracted, name)
    theirs = Side(name, kit_netlist, kit_ports(kit_netlist, name), pair.kit_output,
                  area(Path(kit) / "lef/sky130_fd_sc_hd.lef", name))
    netlist = Path(root) / "build/extracted" / f"{pair.cell}.spice"
    try:
        ports = tuple(netlist_ports(netlist, pair.cell))
    except CharacteriseError as error:
        raise CompareError(str(error)) from None
    view = Path(root) / "lef" / f"{pair.cell}.lef"
    if not view.is_file():
        raise CompareError(f"there is no LEF file {view}; run make views")
    ours = Side(pair.cell, netlist, ports, "Y", area(view, pair.cell))
    for side in (ours, theirs):
        missing = [port for port in (*SUPPLIES, side.output) if port not in side.ports]
        if missing:
            raise CompareError(f"{side.subcircuit} has no port {' '.join(missing)}")
    if sorted(ours.inputs) != sorted(theirs.inputs) or not set(pair.moving) <= set(ours.inputs):
        raise CompareError(f"{pair.cell} has the inputs {' '.join(ours.inputs)} and {name} {' '.join(theirs.inputs)}, "
                           f"and the study moves {' '.join(pair.moving)}")
    return ours, theirs


# simulation

def rung_windows(corner):
    """(window, largest step) of each rung."""
    # The step grows with the window, which keeps each rung near a thousand steps. Against a step held at the input
    # ramp, the kit's slow edges moved by 0.5% at most.
    slew, load = point(corner)
    window, step = corner.window(slew, load), corner.largest_step(slew, load)
    return [(window * 3 ** k, step * 3 ** k) for k in range(RUNGS)]


def deck(corner, checked, folder):
    """The session of one corner: every pair's two cells driven by the same input sources."""
    slew, load = point(corner)
    kit_files = sorted({str(theirs.netlist.resolve()) for _, theirs in checked.values()})
    ours_files = sorted({str(ours.netlist.resolve()) for ours, _ in checked.values()})
    lines = [f"* yolt kit comparison at {corner.name}", *model_lines(corner.process),
             *(f".include {file}" for file in kit_files + ours_files),
             f".option seed=1 {OPTIONS}", f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g} ramp={slew / (UPPER - LOWER):.6g} window=1u"]
    pulse = "pwl(0 0 {window-ramp/2} 0 {window+ramp/2} {vdd} {2*window-ramp/2} {vdd} {2*window+ramp/2} 0)"
    probes, duts = [], []
    for p, (cell, (ours, theirs)) in enumerate(checked.items()):
        for pin in ours.inputs:
            lines.append(f"v{p}_{pin.lower()} p{p}_{pin.lower()} 0 {pulse if pin in PAIRS[cell].moving else 0}")
        for role, side in (("ours", ours), ("kit", theirs)):
            d = len(duts)
            nets = {port: f"d{d}_{port.lower()}" for port in side.ports if port in SUPPLIES}
            nets |= {pin: f"p{p}_{pin.lower()}" for pin in side.inputs} | {side.output: f"d{d}_out"}
            lines += [f"v{net} {net} 0 {corner.vdd * SUPPLIES[port]:g}" for port, net in nets.items() if port in SUPPLIES]
            lines += [f"c{d} d{d}_out 0 {load:g}", f"x{d} {' '.join(nets[port] for port in side.ports)} {side.subcircuit}"]
            powered = [nets[port] for port in side.ports if SUPPLIES.get(port) == 1]
            probes += [f"v(d{d}_out)", *(f"i(v{net})" for net in powered)]
            duts.append((cell, role, side, len(powered)))
    control = [".control", "set num_threads=1", "set wr_singlescale", "option noinit"]
    for k, (window, step) in enumerate(rung_windows(corner)):
        control += [f"alterparam window={window:.6g}", "reset", f"tran {step:.6g} {3 * window:.6g} 0 {step:.6g}",
                    f"wrdata rung{k}.txt {' '.join(probes)}", "destroy all"]
    control += ["quit", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines + control) + "\n")
    return duts


def events(corner, window, time, output, supplies):
    """Delay and energy of the output's first and second edge, as far as they settled in this window."""
    slew, load = point(corner)
    ramp, vdd = slew / (UPPER - LOWER), corner.vdd
    level = round(output[0] / vdd)
    if abs(output[0] - level * vdd) > SETTLED * vdd:
        raise CompareError(f"the output starts at {output[0]:.3g} V, between the rails")
    found = []
    for step in (1, 2):
        middle = step * window
        start, stop = middle - ramp / 2, (step + 1) * window - ramp / 2
        edge = 1 - level if step == 1 else level
        near_end = output[(time > stop - 0.05 * window) & (time <= stop)]
        if not len(near_end) or abs(near_end[-1] - edge * vdd) > SETTLED * vdd:
            break
        inside = (time >= start) & (time <= stop)
        crossed = crossings(time[inside], output[inside], MIDDLE * vdd, edge)
        if not len(crossed):
            break
        supplied = sum(charge(time, -amperes, start, stop) for amperes in supplies) * vdd
        found.append({"edge": "rise" if edge else "fall", "delay": float(crossed[-1] - middle),
                      "energy": supplied - (load * vdd ** 2 if edge else 0.0)})
    return level, found


def run_corner(corner, checked, folder, minutes=20):
    """{cell: {"ours": figures, "kit": figures}} at one corner, from one ngspice session."""
    folder.mkdir(parents=True, exist_ok=True)
    duts = deck(corner, checked, folder)
    try:
        ngspice(folder, minutes)
    except CharacteriseError as error:
        raise CompareError(str(error)) from None
    rungs = rung_windows(corner)
    edges = [[None, None] for _ in duts]
    levels = [set() for _ in duts]
    for k, (window, _) in enumerate(rungs):
        file = folder / f"rung{k}.txt"
        if not file.is_file():
            raise CompareError(f"ngspice wrote no {file}")
        data, column = np.loadtxt(file).T, 1
        for d, (cell, _, side, powered) in enumerate(duts):
            output, supplies = data[column], data[column + 1:column + 1 + powered]
            column += 1 + powered
            try:
                level, found = events(corner, window, data[0], output, supplies)
            except (CompareError, CharacteriseError) as error:
                raise CompareError(f"{side.subcircuit} at {corner.name}: {error}") from None
            levels[d].add(level)
            for n, event in enumerate(found):
                edges[d][n] = edges[d][n] or {**event, "rung": k}
    figures = {}
    for d, (cell, role, side, _) in enumerate(duts):
        if None in edges[d]:
            edge = "first" if edges[d][0] is None else "second"
            raise CompareError(f"{side.subcircuit} at {corner.name}: the {edge} output edge did not settle in a window of "
                               f"{rungs[-1][0]:.3g} s; see {folder}")
        if len(levels[d]) != 1:
            raise CompareError(f"{side.subcircuit} at {corner.name}: the output starts at a different rail in each window")
        delays = {event["edge"]: event["delay"] for event in edges[d]}
        delay, edge = worse_edge(delays)
        figures.setdefault(cell, {})[role] = {
            "delay": delay, "edge": edge, "delays": delays,
            "energy": sum(event["energy"] for event in edges[d]), "area": side.area,
            "start": levels[d].pop(), "rungs": [event["rung"] for event in edges[d]]}
    for cell, found in figures.items():
        if found["ours"]["start"] != found["kit"]["start"]:
            raise CompareError(f"{cell} and {checked[cell][1].subcircuit} start at different rails at {corner.name}")
    return figures


def study(pairs, root=ROOT, kit=KIT, folder=None, corners=tuple(CORNERS), extracted=None):
    """{cell: {corner: {"ours": figures, "kit": figures}}}, one ngspice session per corner, two at a time."""
    # The pairs of a session share its time steps, so a figure moves by up to 0.4% with the pairs run beside it.
    # The tables in the results document and the rows of signoff/pending come from a run of every pair.
    checked = {pair.cell: sides(pair, root, kit, extracted) for pair in pairs}
    if not checked:
        raise CompareError("no cells to compare")
    folder = Path(folder or Path(root) / ("build/compare" if extracted is None else "build/compare/extracted"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_corner, CORNERS[name], checked, folder / name) for name in corners}
        found = {name: job.result() for name, job in jobs.items()}
    return {cell: {name: found[name][cell] for name in corners} for cell in checked}


# losses and tables

def losses(cell, figures):
    """{pending key: reason} for every figure in which our cell is worse than the kit's."""
    kit = PAIRS[cell].kit
    found = {}
    for name, pair in figures.items():
        ours, theirs = pair["ours"], pair["kit"]
        if ours["area"] > theirs["area"]:
            found[f"compare:{cell}:area"] = f"{ours['area']:.2f} um2 against {theirs['area']:.2f} um2 for {kit}"
        for figure, text in (("delay", duration), ("energy", energy)):
            if ours[figure] > theirs[figure]:
                found[f"compare:{cell}:{figure}:{name}"] = (f"{text(ours[figure])} against {text(theirs[figure])} "
                                                            f"for {kit} at {corner_label(name)}")
    return found


def pending_rows(results):
    return [f"{key:<32} {reason}" for cell, figures in results.items() for key, reason in losses(cell, figures).items()]


def significant(value, digits=3):
    places = digits - 1 - math.floor(math.log10(abs(value))) if value else 0
    return f"{round(value, places):.{max(places, 0)}f}"


def duration(seconds):
    for unit, scale in (("ns", 1e-9), ("us", 1e-6), ("ms", 1e-3)):
        if abs(seconds) < 1000 * scale or unit == "ms":
            return f"{significant(seconds / scale)} {unit}"


def energy(joules):
    return f"{significant(joules * 1e15)} fJ"


def corner_label(name):
    return f"{name} {CORNERS[name].temp:g} C"


def simple_table(title, header, rows):
    widths = [max(len(str(row[n])) for row in [header, *rows]) for n in range(len(header))]
    rule = "   " + "  ".join("=" * width for width in widths)
    text = lambda row: ("   " + "  ".join(f"{str(entry):<{width}}" for entry, width in zip(row, widths))).rstrip()
    return "\n".join([f".. table:: {title}", "", rule, text(header), rule, *map(text, rows), rule])


def table(results, title="Our cells against the kit's"):
    header = ["our cell", "kit cell", "corner", "delay ours", "delay kit", "energy ours", "energy kit", "area ours",
              "area kit", "ours loses in"]
    rows = []
    for cell, figures in results.items():
        lost = losses(cell, figures)
        for name, pair in figures.items():
            ours, theirs = pair["ours"], pair["kit"]
            worse = [figure for figure in FIGURES if f"compare:{cell}:{figure}" in lost
                     or f"compare:{cell}:{figure}:{name}" in lost]
            rows.append([f"``{cell}``", f"``{PAIRS[cell].kit}``", corner_label(name),
                         f"{duration(ours['delay'])} {ours['edge']}", f"{duration(theirs['delay'])} {theirs['edge']}",
                         energy(ours["energy"]), energy(theirs["energy"]), f"{ours['area']:.2f} um2", f"{theirs['area']:.2f} um2",
                         ", ".join(worse) or "none"])
    return simple_table(title, header, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolt.compare")
    parser.add_argument("cells", nargs="*", default=list(PAIRS))
    parser.add_argument("--kit", type=Path, default=KIT, help="the kit library folder, with spice/ and lef/")
    output = parser.add_mutually_exclusive_group()
    output.add_argument("--pending", action="store_true", help="print the rows of signoff/pending instead of the table")
    output.add_argument("--extracted-kit", type=Path, metavar="FOLDER",
                        help="compare with the kit's cells that signoff extract wrote into FOLDER, reported only")
    args = parser.parse_args(argv)
    try:
        unknown = [cell for cell in args.cells if cell not in PAIRS]
        if unknown:
            raise CompareError(f"no kit counterpart for {' '.join(unknown)}")
        results = study([PAIRS[cell] for cell in args.cells], kit=args.kit, extracted=args.extracted_kit)
    except (CompareError, OSError, ValueError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    if args.pending:
        print("\n".join(pending_rows(results)))
    elif args.extracted_kit is not None:
        print(table(results, "Our cells against the kit's extracted cells"))
    else:
        print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
