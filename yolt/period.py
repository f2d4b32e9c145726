"""Ring period and chain delay of the routed macro beside the sums of their Liberty arcs.

python -m yolt.period [--check]
"""

import argparse
import re
import sys
from pathlib import Path

from . import datasheet, logic, study, verilog
from .characterise import CORNERS
from .liberty import file_name
from .paths import PathError, read_block, read_spef

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/yolt/spec"          # bench runs of signoff run signoff/yolt.toml
LIMIT = 0.20                                      # largest departure of a measured figure from its Liberty sum
RING_STAGES = 3
RAILS = (0, 1)
CHAIN_STAGES = 32
EDGES = ("rise", "fall")
OPPOSITE = {"rise": "fall", "fall": "rise"}
TITLE = "Ring period and chain delay against the Liberty arcs"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class PeriodError(RuntimeError):
    pass


# Liberty

def interpolate(slews, loads, table, slew, load):
    """Bilinear in slew and load between the two index points on each side, and straight on past the grid's edge."""
    def bracket(index, value):
        k = 0
        while k < len(index) - 2 and value > index[k + 1]:
            k += 1
        return k, (value - index[k]) / (index[k + 1] - index[k])

    i, u = bracket(slews, slew)
    j, v = bracket(loads, load)
    low = table[i][j] + (table[i][j + 1] - table[i][j]) * v
    high = table[i + 1][j] + (table[i + 1][j + 1] - table[i + 1][j]) * v
    return low + (high - low) * u


class Library:
    """Delay tables and input capacitances of one Liberty file, in ns and fF."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise PeriodError(f"there is no Liberty file {path}")
        self.path, self.text, self.cells = path, path.read_text(), {}
        try:
            self.slews = datasheet.axis(self.text, "delay_grid", 1)
            self.loads = datasheet.axis(self.text, "delay_grid", 2)
        except (datasheet.DatasheetError, verilog.VerilogError) as error:
            raise PeriodError(f"{path}: {error}") from None

    def cell(self, name):
        if name not in self.cells:
            try:
                body = datasheet.cell_body(self.text, name)
                inputs = {pin: capacitance for pin, direction, capacitance in datasheet.pins(body) if direction == "input"}
                outputs = [pin for pin, direction, _ in datasheet.pins(body) if direction == "output"]
                if len(outputs) != 1 or None in inputs.values():
                    raise PeriodError(f"{self.path}: {name} has {len(outputs)} outputs or an input without capacitance")
                arcs = datasheet.arcs(body, outputs[0])
            except (datasheet.DatasheetError, verilog.VerilogError, ValueError) as error:
                raise PeriodError(f"{self.path}: {name}: {error}") from None
            for tables in arcs.values():
                rows = tables["delay"]
                if len(rows) != len(self.slews) or any(len(row) != len(self.loads) for row in rows):
                    raise PeriodError(f"{self.path}: {name} has a table that does not fit delay_grid")
            self.cells[name] = (inputs, arcs)
        return self.cells[name]

    def capacitance(self, cell, pin):
        inputs, _ = self.cell(cell)
        if pin not in inputs:
            raise PeriodError(f"{self.path}: {cell} has no input {pin}")
        return inputs[pin]

    def delay(self, cell, pin, edge, slew, load):
        """Delay of the output's edge when pin moves, at the input slew and the load given."""
        _, arcs = self.cell(cell)
        if (pin, edge) not in arcs:
            raise PeriodError(f"{self.path}: {cell} has no {edge} arc from {pin}")
        return interpolate(self.slews, self.loads, arcs[pin, edge]["delay"], slew, load)


# routed macro

def net_loads(block, capacitance, library):
    """Wire capacitance and the input pins on each net of the macro, in fF."""
    cells, connections, _, _ = block
    loads = {net: farads * 1e15 for net, farads in capacitance.items()}
    for name, cell in cells.items():
        if cell in ("yolt_tap_1", "yolt_tie_1") or cell.startswith("yolt_fill"):
            continue
        inputs, _ = library.cell(cell)
        for pin in inputs:
            net = connections[name].get(pin)
            if not net:
                raise PeriodError(f"{name}: the input {pin} of {cell} is open")
            if net not in loads:
                raise PeriodError(f"the SPEF has no net {net}")
            loads[net] += library.capacitance(cell, pin)
    return loads


# bench logs

def read_figures(path):
    """{name: value} of the lines 'name = number' that a bench's post prints."""
    path = Path(path)
    if not path.is_file():
        raise PeriodError(f"there is no bench log {path}; run signoff run signoff/yolt.toml")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        found = FIGURE.match(line)
        try:
            figures[found[1]] = float(found[2])
        except (TypeError, ValueError):
            raise PeriodError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise PeriodError(f"{path} has no figure {name}")
    return figures[name]


# sums

def worst(candidates):
    """(delay, label) of the slowest arc, the first of equals."""
    try:
        return logic.slowest(candidates)
    except ValueError:
        raise PeriodError("there are no arcs to compare") from None


def ring_sum(library, cells, loads, slew):
    """Liberty delay of one lap of the ring in ns, and its steps.

    A DATA wave at stage j raises its completion, drops its request and so lets the stage before it fall to NULL. The
    NULL wave at stage j then lets the stage before it take DATA. A lap holds both halves at each of the three stages.
    The request reaches each rail after the rail input, as the ring bench counts, so each rail moves on its B arc. The
    wave runs on one rail of each stage, and the sum takes the slower.
    """
    total, steps = 0.0, []
    for stage in range(RING_STAGES):
        before = (stage - 1) % RING_STAGES
        complete, request = f"ring{stage}_complete", f"ring{stage}_request"
        for edge in EDGES:
            other = OPPOSITE[edge]
            gather = worst([(library.delay(cells[f"ring_stage{stage}_complete"], pin, edge, slew(f"ring{stage}_rail{line}", edge),
                                           loads[complete]), pin) for line, pin in zip(RAILS, "AB")])
            ask = library.delay(cells[f"ring_stage{stage}_request"], "A", other, slew(complete, edge), loads[request])
            answer = worst([(library.delay(cells[f"ring_stage{before}_rail{line}"], "B", other, slew(request, other),
                                           loads[f"ring{before}_rail{line}"]), f"rail{line}") for line in RAILS])
            steps += [(f"ring_stage{stage}_complete {gather[1]}", edge, gather[0]),
                      (f"ring_stage{stage}_request A", other, ask),
                      (f"ring_stage{before}_{answer[1]} B", other, answer[0])]
            total += gather[0] + ask + answer[0]
    return total, steps


def chain_sum(library, cells, loads, edge, first_slew, slew):
    """Liberty delay in ns of the 32 TH23 stages for an input edge, each at its own load, on the slower of A and B."""
    total = 0.0
    for stage in range(CHAIN_STAGES):
        moved = first_slew if stage == 0 else slew
        total += worst([(library.delay(cells[f"chain_stage{stage}"], pin, edge, moved, loads[f"chain{stage}"]), pin)
                        for pin in "AB"])[0]
    return total


# study

def corner_rows(corner, library, block, loads, runs=RUNS):
    cells = block[0]
    ring_log = Path(runs) / "ring" / corner / "post.log"
    ring = read_figures(ring_log)
    if figure(ring, "rail_last", ring_log) != 0:
        raise PeriodError(f"{ring_log}: a rail input arrived after its request, which the loop sum does not cover")

    def slew(net, edge):
        return figure(ring, f"slew_{net}_{edge}_ns", ring_log)

    lap, _ = ring_sum(library, cells, loads, slew)
    rows = [(corner, "ring period", figure(ring, "period_us", ring_log), lap / 1000)]

    chain_log = Path(runs) / "chain" / corner / "post.log"
    chain = read_figures(chain_log)
    for edge in EDGES:
        total = chain_sum(library, cells, loads, edge, figure(chain, f"slew_in_{edge}_ns", chain_log),
                          figure(chain, f"slew_{edge}_ns", chain_log))
        rows.append((corner, f"chain {edge}", figure(chain, f"inner_{edge}_delay_us", chain_log), total / 1000))
    return rows


def misses(rows, limit=LIMIT):
    """Pending keys of the rows whose measured figure departs from the Liberty sum by more than limit."""
    found = []
    for corner, name, measured, summed in rows:
        if abs(measured / summed - 1) > limit:
            found.append(f"miss:ring_period:{corner}" if name == "ring period"
                         else f"miss:chain_delay:{corner}:{name.split()[1]}")
    return found


def listed(pending):
    return study.listed(pending, ("miss:ring_period:", "miss:chain_delay:"), PeriodError)


def check(rows, pending, limit=LIMIT):
    """Complaints where a miss is unlisted or a listed row no longer misses."""
    return study.complaints(misses(rows, limit), listed(pending))


def table(rows):
    lines = [f".. list-table:: {TITLE}", "   :header-rows: 1", "",
             "   * - corner", "     - figure", "     - measured (us)", "     - Liberty sum (us)", "     - measured against sum"]
    for corner, name, measured, summed in rows:
        lines += [f"   * - {corner}", f"     - {name}", f"     - {measured:.4g}", f"     - {summed:.4g}",
                  f"     - {measured / summed - 1:+.1%}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolt.period")
    parser.add_argument("--check", action="store_true", help="fail on an unlisted or stale miss, or a stale table")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/macro/yolt_macro.v")
    parser.add_argument("--spef", type=Path, default=ROOT / "build/yolt_macro/yolt_macro.spef")
    parser.add_argument("--lib-dir", type=Path, default=ROOT / "lib")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff/pending")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc/results.rst")
    args = parser.parse_args(argv)
    try:
        block, capacitance = read_block(args.netlist), read_spef(args.spef)
        rows = []
        for corner in ("tt", "ss"):
            library = Library(args.lib_dir / file_name(CORNERS[corner]))
            rows += corner_rows(corner, library, block, net_loads(block, capacitance, library), args.runs)
        text = table(rows)
        print(text)
        if args.check:
            complaints = check(rows, args.pending) + list(filter(None, [study.stale_table(text, args.doc)]))
            if complaints:
                raise PeriodError("; ".join(complaints))
    except (PeriodError, PathError, OSError) as error:
        print(f"period: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
