"""Switch-level check of extracted cells: in every settled state, Y and the state node Z have an on path to one rail.

python -m yolt.switch [--extracted build/extracted] [--state "A=1 B=0 Y=1"] CELL...
"""

import argparse
import sys
from pathlib import Path

from . import logic
from .flip import cards

MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}
RAILS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
TOP_CARDS = {".end", ".include", ".lib", ".param", ".global", ".option", ".options"}


class SwitchError(RuntimeError):
    pass


class Netlist:
    """The transistors of one subcircuit, with nets joined through any resistors."""

    def __init__(self, cell, ports, fets):
        self.cell, self.ports, self.fets = cell, ports, fets


# parsing

def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise SwitchError(f"{cell}: no extracted netlist {path}")
    lines, number = [], 1
    for card in cards(path.read_text()):
        line = " ".join(part.strip().lstrip("+") for part in card)
        if line.strip() and not line.startswith("*"):
            lines.append((number, line))
        number += len(card)

    ports, fets, joins, current = None, [], [], None
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1]
            if current == cell:
                ports = [word for word in words[2:] if "=" not in word]
        elif head == ".ends":
            current = None
        elif current is None and head in TOP_CARDS:
            continue
        elif current not in (None, cell):
            continue
        elif current is None:
            raise SwitchError(f"{cell}: line {number}: unparsed line {line.strip()!r}")
        elif head[0] in "xm":
            model = words[5] if len(words) > 5 else ""
            if model not in MODELS:
                raise SwitchError(f"{cell}: line {number}: unknown device model {model or '(none)'}")
            drain, gate, source = words[1:4]
            fets.append((MODELS[model], drain, gate, source))
        elif head[0] == "r" and len(words) >= 4:
            joins.append((words[1], words[2]))
        elif head[0] == "c" and len(words) >= 4:
            continue
        else:
            raise SwitchError(f"{cell}: line {number}: unparsed line {line.strip()!r}")
    if ports is None:
        raise SwitchError(f"{cell}: no subcircuit {cell} in {path}")

    # resistors join nets
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for one, other in joins:
        a, b = root(one), root(other)
        if a != b:
            if b in ports or b in RAILS:
                a, b = b, a
            parent[b] = a
    fets = [(kind, root(drain), root(gate), root(source)) for kind, drain, gate, source in fets]
    return Netlist(cell, [root(port) for port in ports], fets)


# switch-level evaluation

def output_stage_gates(netlist, output):
    return {gate for _, drain, gate, source in netlist.fets if output in (drain, source)} - set(netlist.ports)


def state_node(netlist, output):
    """The net that gates the fets whose channels reach the output, other than the pins: Z."""
    found = output_stage_gates(netlist, output)
    if len(found) != 1:
        raise SwitchError(f"{netlist.cell}: the output stage is gated by {sorted(found) or 'no internal net'}, not one state node")
    return found.pop()


def conducts(kind, level):
    return level == (1 if kind == "n" else 0)


def reach(netlist, levels, start):
    """Rails and other driven nets that an on path from start touches, through nets with no level of their own."""
    touched, seen, todo = set(), {start}, [start]
    while todo:
        net = todo.pop()
        for kind, drain, gate, source in netlist.fets:
            if net not in (drain, source) or not conducts(kind, levels[gate]):
                continue
            other = source if net == drain else drain
            if other in seen:
                continue
            seen.add(other)
            if other in levels:
                touched.add(other)
            else:
                todo.append(other)
    return touched


def judge(netlist, levels, node, name):
    """A finding for one node in one state, or None when it has an on path to its own rail alone."""
    touched = reach(netlist, levels, node)
    rails = {RAILS[net] for net in touched if net in RAILS}
    others = sorted(touched - set(RAILS))
    if others:
        return f"{name} is joined to {' '.join(others)}"
    if not rails:
        return f"{name} floats, no on path to either rail"
    if rails == {0, 1}:
        return f"{name} fights, on paths to VPWR and VGND"
    if rails != {levels[node]}:
        return f"{name} is driven to the wrong rail"
    return None


def words(gate, state):
    pins = [f"{pin}={level}" for pin, level in zip(gate.inputs, state.vector)]
    return " ".join(pins + [f"{gate.output}={state.output}"])


def parse_state(gate, text):
    """The settled state that text names, as 'A=1 B=0 Y=1'; fails on a state that logic does not list."""
    given = {}
    for word in text.split():
        pin, _, level = word.partition("=")
        if level not in ("0", "1"):
            raise SwitchError(f"{gate.name}: cannot read {word!r} in state {text!r}")
        given[pin] = int(level)
    if set(given) != set(gate.inputs) | {gate.output}:
        raise SwitchError(f"{gate.name}: state {text!r} must give {' '.join(gate.inputs)} and {gate.output}")
    state = logic.State(tuple(given[pin] for pin in gate.inputs), given[gate.output])
    if state not in logic.states(gate):
        raise SwitchError(f"{gate.name}: {text!r} is not a settled state in yolt/logic.py")
    return state


def check(netlist, gate, states=None):
    """Findings as 'CELL STATE: NODE ...' lines, for every settled state or the ones given."""
    output = gate.output
    missing = sorted((set(gate.inputs) | {output}) - set(netlist.ports))
    if missing:
        raise SwitchError(f"{netlist.cell}: no pin {' '.join(missing)} in the extracted netlist")
    # A combinational cell with an output inverter has a Z of its own, as TH12 and BUF_2 do.
    node = state_node(netlist, output) if gate.holds or output_stage_gates(netlist, output) else None
    findings = []
    for state in states or logic.states(gate):
        levels = {net: level for net, level in RAILS.items()}
        levels.update(zip(gate.inputs, state.vector))
        levels[output] = state.output
        if node:
            levels[node] = gate.state_node(state.vector, state.output)
        unknown = sorted({gate_net for _, _, gate_net, _ in netlist.fets} - set(levels))
        if unknown:
            raise SwitchError(f"{netlist.cell} {words(gate, state)}: no level on gate net {' '.join(unknown)}")
        for net, name in ((node, "Z"), (output, output)):
            if net:
                finding = judge(netlist, levels, net, name)
                if finding:
                    findings.append(f"{netlist.cell} {words(gate, state)}: {finding}")
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolt.switch")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--state", help="one settled state, as 'A=1 B=0 Y=1'")
    args = parser.parse_args(argv)

    failed, total = [], 0
    try:
        for cell in args.cells:
            if cell not in logic.GATES:
                raise SwitchError(f"{cell}: no function in yolt/logic.py")
            gate = logic.GATES[cell]
            netlist = read(Path(args.extracted) / f"{cell}.spice", cell)
            states = [parse_state(gate, args.state)] if args.state else logic.states(gate)
            findings = check(netlist, gate, states)
            total += len(states)
            for finding in findings:
                print(finding)
            if findings:
                failed.append(cell)
    except SwitchError as error:
        print(f"switch: {error}", file=sys.stderr)
        return 2
    if failed:
        print(f"switch: FAIL in {' '.join(failed)}")
        return 1
    print(f"switch: {len(args.cells)} cells, {total} states, every Y and Z driven to one rail, PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
