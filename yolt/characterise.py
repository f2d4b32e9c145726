"""Characterisation of the extracted cells in ngspice 45, each cell and corner in sessions of whole input slews.

python -m yolt.characterise [--jobs N] [--corners tt ss] CELL ...
"""

import argparse
import concurrent.futures
import json
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import logic

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
# At ss -40 C a cell leaks well under 1 fA, so gmin=1e-15 on every junction would outweigh it (design review R5).
GMIN = 1e-18
CROSS_CHECKS = (1e-19,)
OPTIONS = f"gmin={GMIN:g} klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
SUPPLIES = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8     # slew and delay thresholds of the library
SETTLED = 0.002                          # share of the swing left when the next edge comes, so that the standing current is leakage
PASSES = 3                               # windows tried at a grid point: the estimate, then three and nine times it
STEPS_PER_EDGE = 20                      # largest time step against the edge it must resolve
SHORTEST_RAMP = 1 / 8                    # share of the fastest output edge below which a ramp no longer sets the step
SESSION_TRANSIENTS = 72                  # transients in one ngspice session at most, in whole slews of the grid


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    slews: tuple          # input slews, 20% to 80%, in s
    loads: tuple          # output loads in F
    base: float           # settling time scale: base + per_farad * load, from the first schematic runs
    per_farad: float
    edge_base: float      # output slew of yolt_inv_1 at the first input slew, edge_base + edge_per_farad * load,
                          # in the characterisation at commit debe3b6
    edge_per_farad: float

    def scale(self, load):
        return self.base + self.per_farad * load

    def window(self, slew, load):
        return slew / (UPPER - LOWER) + 6 * self.scale(load)

    def fastest_edge(self, load):
        return (self.edge_base + self.edge_per_farad * load) / (UPPER - LOWER)

    def largest_step(self, slew, load):
        # A ramp much shorter than the output edge that follows it no longer sets the step: its corners are
        # breakpoints, so ngspice lands on them and shortens its steps there whatever the limit.
        ramp = max(slew / (UPPER - LOWER), SHORTEST_RAMP * self.fastest_edge(load))
        return min(ramp, 2 * self.scale(load)) / STEPS_PER_EDGE


LOADS = tuple(round(1e-15 * 2.5 ** k, 18) for k in range(6))
CORNERS = {
    "tt": Corner("tt", "tt", 0.5, 25.0, tuple(10e-9 * 3 ** k for k in range(6)), LOADS, 60e-9, 8e-9 / 1e-15,
                 12e-9, 8.7e-9 / 1e-15),
    "ss": Corner("ss", "ss", 0.5, -40.0, tuple(1e-6 * 3 ** k for k in range(6)), LOADS, 12e-6, 1.2e-6 / 1e-15,
                 1.2e-6, 0.85e-6 / 1e-15),
}


# Of the kit's corner section we load only the parameters and the continuous FET models, which hold every device of an
# extracted cell. The section's other families and legacy models take some 7 s of each session's load and none is used.
MODEL_FILES = re.compile(r"continuous/(parameters_\w+|models_global|models_fet)\.spice$")


def model_lines(process, library=MODELS):
    """The kit's section for the process, as .param and .include cards of the parameters and FET models alone."""
    try:
        text = Path(library).read_text()
    except OSError:
        raise CharacteriseError(f"cannot read the kit's model library {library}") from None
    section = re.search(rf"^\.lib {re.escape(process)}\s*$(.*?)^\.endl {re.escape(process)}\s*$", text, re.M | re.S)
    if not section:
        raise CharacteriseError(f"{library} has no section {process}")
    lines, includes = [], []
    for line in section[1].splitlines():
        words = line.split()
        if words[:1] == [".param"]:
            lines.append(line.strip())
        elif words[:1] == [".include"] and len(words) == 2 and MODEL_FILES.search(words[1]):
            includes.append(f".include {Path(library).parent / words[1]}")
    if not any(line.endswith("models_fet.spice") for line in includes):
        raise CharacteriseError(f"the section {process} of {library} includes no continuous FET models")
    return lines + includes


def netlist_ports(path: Path, cell: str):
    if not path.is_file():
        raise CharacteriseError(f"there is no extracted netlist {path}; run make extract")
    text = path.read_text()
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip() and not re.match(r"^(\*|\.|\+|[xXcCrRmM]\S*\s)", line.strip()):
            raise CharacteriseError(f"{path}:{number}: cannot read the line {line.strip()!r}")
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise CharacteriseError(f"{path} has no .subckt {cell}")
    return found[1].split()


def node(port):
    return port.lower()


def sources(gate, steps):
    """PWL sources whose level at each step is a parameter, so that alterparam can reshape them."""
    lines = []
    for pin in gate.inputs:
        points = [f"0 {{vdd*{pin.lower()}0}}"]
        for k in range(1, steps):
            points.append(f"{{{k}*window-ramp/2}} {{vdd*{pin.lower()}{k - 1}}}")
            points.append(f"{{{k}*window+ramp/2}} {{vdd*{pin.lower()}{k}}}")
        lines.append(f"v{pin.lower()} {node(pin)} 0 pwl({' '.join(points)})")
    return lines


def deck(gate, corner, netlist, ports, plan, folder, points):
    steps = max(len(sequence.vectors) for sequence in plan)
    levels = {f"{pin.lower()}{k}": 0 for pin in gate.inputs for k in range(steps)}
    lines = [f"* yolt characterisation of {gate.name} at {corner.name}", *model_lines(corner.process),
             f".include {netlist}", f".option seed=1 {OPTIONS}", f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g} ramp=1n window=1u load=1f " + " ".join(f"{key}=0" for key in levels)]
    lines += [f"v{port.lower()} {node(port)} 0 {corner.vdd * SUPPLIES[port]:g}" for port in ports if port in SUPPLIES]
    lines += sources(gate, steps)
    output = node(gate.output)
    lines += [f"cload {output} 0 {{load}}", f"xdut {' '.join(node(port) for port in ports)} {gate.name}"]
    probes = " ".join([f"v({node(pin)})" for pin in gate.inputs] + [f"v({output})"]
                      + [f"i(v{port.lower()})" for port in ports if SUPPLIES.get(port) == 1]
                      + [f"i(v{pin.lower()})" for pin in gate.inputs])
    control = [".control", "set num_threads=1", "set wr_singlescale", "option noinit"]
    runs = []
    for index, (slew, load, window, sequence) in enumerate(points):
        ramp = slew / (UPPER - LOWER)
        vectors = sequence.vectors + [sequence.vectors[-1]] * (steps - len(sequence.vectors))
        values = {f"{pin.lower()}{k}": vector[n] for k, vector in enumerate(vectors) for n, pin in enumerate(gate.inputs)}
        control += [f"alterparam {key}={value:g}" for key, value in values.items()]
        control += [f"alterparam ramp={ramp:.6g}", f"alterparam window={window:.6g}", f"alterparam load={load:.6g}", "reset"]
        step, stop = corner.largest_step(slew, load), len(sequence.vectors) * window
        control += [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", f"wrdata run{index}.txt {probes}", "destroy all"]
        runs.append({"index": index, "slew": slew, "load": load, "window": window, "sequence": plan.index(sequence)})
    control += ["quit", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines + control) + "\n")
    return runs


def plan_points(corner, plan, windows=None, slews=None):
    for slew in slews or corner.slews:
        for load in corner.loads:
            for sequence in plan:
                key = (slew, load, plan.index(sequence))
                yield slew, load, (windows or {}).get(key, corner.window(slew, load)), sequence


def ngspice(folder, minutes):
    log = folder / "ngspice.log"
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=60 * minutes, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"ngspice ran past {minutes} minutes in {folder}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|could not find a valid modelname|aborted", result.stdout + result.stderr, re.M | re.I):
        raise CharacteriseError(f"ngspice failed in {folder}; see {log}")
    return log


def crossings(time, volts, level, edge):
    over = (volts - level) * (1 if edge else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])


def charge(time, amperes, start, stop):
    """Charge delivered between start and stop, less the standing current just before stop.

    The sample on the next edge's breakpoint carries its first kick, so the standing current is the mean over the
    3% to 1% of the span before stop, and the integral ends 0.5% short of it.
    """
    span = stop - start
    end = stop - 0.005 * span
    inside = (time >= start) & (time <= end)
    tail = (time >= stop - 0.03 * span) & (time <= stop - 0.01 * span)
    t, i = time[inside], amperes[inside]
    if len(t) < 2 or not tail.any():
        raise CharacteriseError(f"too few samples between {start:g} and {stop:g} s")
    return float(np.trapezoid(i - amperes[tail].mean(), t))


def measure(gate, corner, run, sequence, data, supplies):
    """Delays, slews, energies and input charges of one transient, or None where an edge did not settle."""
    time, found = data[0], {"arcs": [], "quiet": [], "charges": []}
    output = data[1 + len(gate.inputs)]
    supply = data[2 + len(gate.inputs):2 + len(gate.inputs) + supplies]
    fed = data[2 + len(gate.inputs) + supplies:]
    vdd, window = corner.vdd, run["window"]
    ramp = run["slew"] / (UPPER - LOWER)
    for step in range(1, len(sequence.vectors)):
        # Each event runs from the start of its input ramp to the start of the next one.
        middle = step * window
        start, stop = middle - ramp / 2, (step + 1) * window - ramp / 2
        before, after = sequence.vectors[step - 1], sequence.vectors[step]
        moved = [pin for n, pin in enumerate(gate.inputs) if before[n] != after[n]]
        if len(moved) != 1:
            raise CharacteriseError(f"step {step} of a sequence moves {moved}")
        pin = moved[0]
        edge = after[gate.inputs.index(pin)]
        near_end = output[(time > stop - 0.05 * window) & (time <= stop)]
        supplied = sum(charge(time, -amperes, start, stop) for amperes in supply) * vdd
        taken = charge(time, -fed[gate.inputs.index(pin)], start, stop) * (1 if edge else -1)
        if step in sequence.measured:
            arc = sequence.measured[step]
            target = vdd * arc.output_edge
            if abs(near_end[-1] - target) > SETTLED * vdd if len(near_end) else True:
                return None
            inside = (time >= start) & (time <= stop)
            first, last = (UPPER, LOWER) if arc.output_edge == 0 else (LOWER, UPPER)
            crossed, low, high = (crossings(time[inside], output[inside], share * vdd, arc.output_edge) for share in (MIDDLE, first, last))
            if not len(crossed) or not len(low) or not len(high):
                return None
            found["arcs"].append({
                "pin": arc.pin, "output_edge": arc.output_edge, "side": list(arc.start.vector), "held": arc.start.output,
                "delay": float(crossed[-1] - middle), "slew": float(high[-1] - low[-1]),
                "energy": supplied - (run["load"] * vdd ** 2 if arc.output_edge else 0.0)})
            found["charges"].append({"pin": pin, "edge": edge, "switching": True, "charge": taken})
        elif step in sequence.quiet:
            if abs(near_end[-1] - np.interp(start, time, output)) > SETTLED * vdd if len(near_end) else True:
                return None
            found["quiet"].append({"pin": pin, "edge": edge, "energy": supplied})
            found["charges"].append({"pin": pin, "edge": edge, "switching": False, "charge": taken})
        elif not len(near_end) or min(abs(near_end[-1]), abs(near_end[-1] - vdd)) > SETTLED * vdd:
            return None
    return found


def session_slews(corner, plan):
    """The slews of each session of a cell at one corner, by their numbers in the grid."""
    size = max(1, SESSION_TRANSIENTS // (len(plan) * len(corner.loads)))
    numbers = tuple(range(len(corner.slews)))
    return [numbers[first:first + size] for first in range(0, len(numbers), size)]


def session_steps(corner, plan, part):
    """The least number of time steps that a session takes, from its windows and largest steps."""
    return sum(len(sequence.vectors) * corner.window(corner.slews[number], load) / corner.largest_step(corner.slews[number], load)
               for number in part for load in corner.loads for sequence in plan)


def session_name(part):
    return f"slew{part[0]}" if len(part) == 1 else f"slews{part[0]}-{part[-1]}"


def session(name, corner, part, root=ROOT, minutes=30):
    """The grid points of one cell and corner at the slews numbered in part, from one ngspice session."""
    gate = logic.GATES.get(name)
    if gate is None:
        raise CharacteriseError(f"no logic description of {name}")
    netlist = root / "build/extracted" / f"{name}.spice"
    ports = netlist_ports(netlist, name)
    plan = logic.sequences(gate)
    slews = [corner.slews[number] for number in part]
    folder = root / "build/characterise" / corner.name / name / session_name(part)
    folder.mkdir(parents=True, exist_ok=True)
    supplies = sum(1 for port in ports if SUPPLIES.get(port) == 1)
    windows, results = {}, {}
    for attempt in range(PASSES):
        remaining = [(slew, load, window, sequence) for slew, load, window, sequence in plan_points(corner, plan, windows, slews)
                     if (slew, load, plan.index(sequence)) not in results]
        if not remaining:
            break
        runs = deck(gate, corner, netlist.resolve(), ports, plan, folder, remaining)
        ngspice(folder, minutes)
        for run in runs:
            file = folder / f"run{run['index']}.txt"
            if not file.is_file():
                raise CharacteriseError(f"ngspice wrote no {file}")
            data = np.loadtxt(file).T
            key = (run["slew"], run["load"], run["sequence"])
            found = measure(gate, corner, run, plan[run["sequence"]], data, supplies)
            if found is None:
                windows[key] = run["window"] * 3
            else:
                results[key] = found
            file.unlink()
        print(f"characterise: {name} {corner.name} {session_name(part)} pass {attempt + 1}: "
              f"{len(results)} of {len(slews) * len(corner.loads) * len(plan)} transients", flush=True)
    keys = [(slew, load, n) for slew in slews for load in corner.loads for n in range(len(plan))]
    missing = [key for key in keys if key not in results]
    if missing:
        raise CharacteriseError(f"{name} {corner.name}: {len(missing)} transients never settled, first at slew {missing[0][0]:g} s, load {missing[0][1]:g} F")
    return [{"slew": slew, "load": load, "sequence": n, **results[(slew, load, n)]} for slew, load, n in keys]


def merge(name, corner, parts, root=ROOT):
    """Join the points of a cell's sessions at one corner into build/characterise/CORNER/CELL/points.json."""
    plan = logic.sequences(logic.GATES[name])
    found = {}
    for point in (point for part in parts for point in part):
        key = (point["slew"], point["load"], point["sequence"])
        if key in found:
            raise CharacteriseError(f"{name} {corner.name}: two sessions measured slew {key[0]:g} s, load {key[1]:g} F, sequence {key[2]}")
        found[key] = point
    keys = [(slew, load, n) for slew in corner.slews for load in corner.loads for n in range(len(plan))]
    if set(found) != set(keys):
        raise CharacteriseError(f"{name} {corner.name}: the sessions hold {len(found)} of {len(keys)} transients")
    record = {"cell": name, "corner": corner.name, "points": [found[key] for key in keys]}
    folder = root / "build/characterise" / corner.name / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "points.json").write_text(json.dumps(record, indent=1))
    return record


def characterise(name, corner, root=ROOT, minutes=30):
    """Run one cell at one corner, a session at a time; returns the measured points and writes them to build/characterise."""
    gate = logic.GATES.get(name)
    if gate is None:
        raise CharacteriseError(f"no logic description of {name}")
    parts = [session(name, corner, part, root, minutes) for part in session_slews(corner, logic.sequences(gate))]
    return merge(name, corner, parts, root)


def settled(name):
    """(input levels, output levels, Liberty condition, holds) of each settled state of a cell, for its leakage."""
    if name in logic.CONSTANTS:
        return [({}, logic.CONSTANTS[name], "", False)]
    if name in logic.PHYSICAL:
        return [({}, {}, "", False)]
    gate = logic.GATES[name]
    return [(dict(zip(gate.inputs, state.vector)), {gate.output: state.output}, logic.when(gate, state), gate.holds)
            for state in logic.leakage_states(gate)]


def leakage(names, corner, root=ROOT, minutes=10):
    """DC power of every settled state of the cells, at GMIN and at each cross-check gmin, from one session.

    At gmin 1e-18 Newton's method lost states when some fifty cells shared one circuit, so each cell has a session.
    """
    folder = root / "build/characterise" / corner.name / ("leakage" if len(names) > 1 else f"{names[0]}.leakage")
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* yolt leakage at {corner.name}", *model_lines(corner.process),
             f".option seed=1 {OPTIONS} abstol=1e-17 vntol=1e-7 itl1=1000 reltol=1e-6", f".temp {corner.temp:g}"]
    lines += [f".include {(root / 'build/extracted' / f'{name}.spice').resolve()}" for name in names]
    prints, cases = [], []
    for name in names:
        ports = netlist_ports(root / "build/extracted" / f"{name}.spice", name)
        for inputs, outputs, when, holds in settled(name):
            k = len(cases)
            volts = {port: corner.vdd * SUPPLIES[port] for port in ports if port in SUPPLIES}
            volts |= {pin: corner.vdd * level for pin, level in inputs.items()}
            nets = {port: f"{node(port)}_{k}" for port in ports}
            lines += [f"v{port.lower()}_{k} {nets[port]} 0 {value:g}" for port, value in volts.items()]
            lines.append(f"x{k} {' '.join(nets[port] for port in ports)} {name}")
            lines += [f".nodeset v({nets[pin]})={corner.vdd * level:g}" for pin, level in outputs.items()]
            if holds:
                lines.append(f".nodeset v(x{k}.z)={corner.vdd * (1 - outputs[logic.GATES[name].output]):g}")
            terms = [f"({value:g})*i(v{port.lower()}_{k})" for port, value in volts.items() if value]
            prints.append(f"let power{k} = -({' + '.join(terms) or '0'})")
            prints.append(f"print power{k} {' '.join(f'v({nets[pin]})' for pin in outputs)}")
            cases.append({"cell": name, "when": when, "vector": list(inputs.values()), "outputs": outputs})
    control = [".control", "set num_threads=1", "op", *prints]
    for gmin in CROSS_CHECKS:
        control += [f"option gmin={gmin:g}", "op", *prints]
    control += ["quit", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines + control) + "\n")
    log = ngspice(folder, minutes)
    values = re.findall(r"^power(\d+)\s*=\s*(\S+)", log.read_text(), re.M)
    held = re.findall(r"^v\((\w+)_(\d+)\)\s*=\s*(\S+)", log.read_text(), re.M)
    runs = 1 + len(CROSS_CHECKS)
    expected = sum(len(case["outputs"]) for case in cases)
    if len(values) != runs * len(cases) or len(held) != runs * expected:
        raise CharacteriseError(f"the leakage run printed {len(values)} of {runs * len(cases)} figures; see {log}")
    for k, case in enumerate(cases):
        case["power"] = float(values[k][1])
        case["cross_checks"] = {f"{gmin:g}": float(values[(n + 1) * len(cases) + k][1]) for n, gmin in enumerate(CROSS_CHECKS)}
    for net, k, volts in held:
        case = cases[int(k)]
        level = {pin.lower(): level for pin, level in case["outputs"].items()}[net]
        if abs(float(volts) - corner.vdd * level) > 0.1 * corner.vdd:
            raise CharacteriseError(f"{case['cell']} lost its state {case['when'] or 'at rest'} in the leakage run; see {log}")
    (folder / "leakage.json").write_text(json.dumps(cases, indent=1))
    return cases


PULSE_STEPS = 8           # bisection steps of the RST pulse search: a thousandfold span to 2.7%


def pulse_states(gate):
    """Held states whose output a reset pulse must leave changed for good: the ones the least pulse is taken from."""
    if not gate.reset:
        return []
    at = gate.inputs.index(gate.reset)
    return [state for state in logic.states(gate) if state.output != gate.reset_level and not state.vector[at]
            and gate.next(state.vector, gate.reset_level) == gate.reset_level]


def reset_pulse(name, corner, root=ROOT, minutes=30, cases=None):
    """The shortest RST pulse, 50% to 50%, that leaves the cell in its reset state from each held state, at each slew.

    One ngspice session per held state walks the slews of the grid at the lightest load and, for each, bisects the
    width a fixed number of times between a thousandth of forty settling scales and that span. RST is the sum
    of a rising and a falling ramp, so that a pulse shorter than its own edges keeps their shape.
    """
    gate = logic.GATES[name]
    netlist = root / "build/extracted" / f"{name}.spice"
    ports = netlist_ports(netlist, name)
    if not gate.reset or gate.reset not in ports:
        raise CharacteriseError(f"{netlist} has no reset pin {gate.reset or 'at all'} on {name}")
    if not corner.slews:
        raise CharacteriseError(f"the pulse search of {name} has no slews at {corner.name}")
    load = corner.loads[0]
    longest = max(corner.slews) / (UPPER - LOWER)
    settle, scale = corner.window(max(corner.slews), load), corner.base + corner.per_farad * load
    high_bound = 40 * scale + 2 * longest
    at = gate.inputs.index(gate.reset)
    cases = pulse_states(gate) if cases is None else cases
    if not cases:
        raise CharacteriseError(f"{name} has no held state that a reset pulse changes")
    widths = {slew: [] for slew in corner.slews}
    for k, state in enumerate(cases):
        folder = root / "build/characterise" / corner.name / f"{name}.pulse{k}"
        folder.mkdir(parents=True, exist_ok=True)

        # every input at the held output's level, then the held vector, then the pulse, then a long look for the
        # output coming back
        data, held, pulse = settle, 2 * settle, 3 * settle
        stop = pulse + high_bound + 20 * scale + longest
        lines = [f"* yolt least RST pulse of {name} at {corner.name} from {state.vector}", *model_lines(corner.process),
                 f".include {netlist.resolve()}", f".option seed=1 {OPTIONS}", f".temp {corner.temp:g}",
                 f".param vdd={corner.vdd:g} width={settle:.6g} ramp={longest:.6g}"]
        lines += [f"v{port.lower()} {node(port)} 0 {corner.vdd * SUPPLIES[port]:g}" for port in ports if port in SUPPLIES]
        for n, pin in enumerate(gate.inputs):
            if n == at:
                lines.append(f"v{pin.lower()}_up {node(pin)} {node(pin)}_down pwl(0 0 {{{pulse:.6g}-ramp/2}} 0 {{{pulse:.6g}+ramp/2}} {{vdd}})")
                lines.append(f"v{pin.lower()}_down {node(pin)}_down 0 pwl(0 0 {{{pulse:.6g}+width-ramp/2}} 0 "
                             f"{{{pulse:.6g}+width+ramp/2}} {{-vdd}})")
            else:
                points = ["0 0", f"{data - longest / 2:.6g} 0", f"{data + longest / 2:.6g} {{vdd*{state.output}}}",
                          f"{held - longest / 2:.6g} {{vdd*{state.output}}}",
                          f"{held + longest / 2:.6g} {{vdd*{state.vector[n]}}}"]
                lines.append(f"v{pin.lower()} {node(pin)} 0 pwl({' '.join(points)})")
        lines += [f"cload y 0 {load:g}", f"xdut {' '.join(node(port) for port in ports)} {name}"]

        # The bounds live in the const plot, since each transient opens a plot of its own.
        control = [".control", "set num_threads=1", "option noinit"]
        for n, slew in enumerate(corner.slews):
            ramp = slew / (UPPER - LOWER)
            step = min(ramp, corner.base) / 20
            control += ["setplot const", f"let low = {high_bound / 1000:.6g}", f"let high = {high_bound:.6g}",
                        f"alterparam ramp={ramp:.6g}", f"repeat {PULSE_STEPS}", "setplot const", "let middle = sqrt(low * high)",
                        "alterparam width = $&middle", "reset", f"tran {step:.6g} {stop:.6g} 0 {step * 4:.6g}",
                        f"meas tran before find v(y) at={pulse - longest:.6g}", f"meas tran after find v(y) at={stop:.6g}",
                        "set held = $&before", "set result = $&after", "setplot const",
                        f"if $result {'gt' if gate.reset_level else 'lt'} {corner.vdd / 2:g}", "let high = middle", "else", "let low = middle", "end", "end",
                        f"let low{n} = low", f"let high{n} = high", f"print low{n} high{n}", "echo before = $held"]
        control += ["quit", ".endc", ".end"]
        (folder / "deck.sp").write_text("\n".join(lines + control) + "\n")
        log = ngspice(folder, minutes).read_text()
        for n, slew in enumerate(corner.slews):
            low, high = (re.findall(rf"^{word}{n}\s*=\s*(\S+)", log, re.M) for word in ("low", "high"))
            if not low or not high:
                raise CharacteriseError(f"the pulse search of {name} printed no bounds; see {folder}/ngspice.log")
            low, high = float(low[-1]), float(high[-1])
            if high >= high_bound * 0.999 or high / low > 1.05:
                raise CharacteriseError(f"the pulse search of {name} did not close in on a width ({low:g} to {high:g} s)")
            if low <= high_bound / 1000 * 1.001:
                raise CharacteriseError(f"the least pulse of {name} is below the search's span ({high:g} s)")
            widths[slew].append({"vector": list(state.vector), "low": low, "high": high})
        befores = [float(value) for value in re.findall(r"^before = (\S+)", log, re.M)]
        if len(befores) != len(corner.slews) or any(abs(value - corner.vdd * state.output) > 0.1 * corner.vdd for value in befores):
            raise CharacteriseError(f"{name} was not holding {state.output} when RST rose; see {folder}/ngspice.log")
    record = {"cell": name, "corner": corner.name, "slews": list(corner.slews),
              "widths": [max(case["high"] for case in widths[slew]) for slew in corner.slews], "cases": widths}
    (root / "build/characterise" / corner.name / f"{name}.pulse.json").write_text(json.dumps(record, indent=1, default=str))
    return record


def stored(name, corner, root=ROOT):
    """{"points", "pulse", "leakage"} of a cell as an earlier run left them in build/characterise, where it has them."""
    folder = root / "build/characterise" / corner.name
    files = {}
    if name in logic.GATES:
        files["points"] = folder / name / "points.json"
        if logic.GATES[name].reset:
            files["pulse"] = folder / f"{name}.pulse.json"
    if name in logic.GATES or name in logic.CONSTANTS:
        files["leakage"] = folder / f"{name}.leakage" / "leakage.json"
    found = {}
    for kind, path in files.items():
        try:
            record = json.loads(path.read_text())
        except (OSError, ValueError):
            raise CharacteriseError(f"{name} at {corner.name}: no stored {kind} in {path}") from None
        cells = {case.get("cell") for case in record} if kind == "leakage" else {record.get("cell")}
        if cells != {name} or (kind != "leakage" and record.get("corner") != corner.name):
            raise CharacteriseError(f"{path} holds no {kind} of {name} at {corner.name}")
        found[kind] = record
    return found


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime for usage in map(resource.getrusage, (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)))


def longest_session(seconds):
    """The label with the most CPU seconds. Ties keep the first."""
    return logic.slowest((value, label) for label, value in seconds.items())[1]


def timed_run(function, *arguments):
    """A session's result and the CPU that its worker and ngspice spent on it."""
    before = cpu_seconds()
    result = function(*arguments)
    return result, cpu_seconds() - before


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolt.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--lib", type=Path, default=ROOT / "build/lib")
    parser.add_argument("--stored", nargs="*", default=[], help="cells whose results an earlier run left in build/characterise")
    args = parser.parse_args(argv)
    from . import liberty
    started = time.time()
    try:
        known = set(logic.GATES) | set(logic.CONSTANTS) | set(logic.PHYSICAL)
        unknown = [name for name in args.corners if name not in CORNERS] + [name for name in args.cells if name not in known]
        unknown += [name for name in args.stored if name not in args.cells]
        if unknown:
            raise CharacteriseError(f"unknown corner or cell: {' '.join(unknown)}")
        timed = [name for name in args.cells if name in logic.GATES and name not in args.stored]
        leaking = timed + [name for name in args.cells if name in logic.CONSTANTS and name not in args.stored]
        plans = {name: logic.sequences(logic.GATES[name]) for name in timed}
        parts = {(name, corner): session_slews(CORNERS[corner], plans[name]) for corner in args.corners for name in timed}
        kept = {(name, corner): stored(name, CORNERS[corner]) for corner in args.corners for name in args.stored}

        # no points from an earlier run
        for name, corner in parts:
            (ROOT / "build/characterise" / corner / name / "points.json").unlink(missing_ok=True)

        # long sessions first
        work = [((name, corner, "pulse"), reset_pulse, (name, CORNERS[corner]))
                for corner in args.corners for name in timed if logic.GATES[name].reset]
        grid = sorted(((name, corner, part) for (name, corner), found in parts.items() for part in found),
                      key=lambda case: -session_steps(CORNERS[case[1]], plans[case[0]], case[2]))
        work += [((name, corner, session_name(part)), session, (name, CORNERS[corner], part)) for name, corner, part in grid]
        work += [((name, corner, "leakage"), leakage, ([name], CORNERS[corner])) for corner in args.corners for name in leaking]
        with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            jobs = {pool.submit(timed_run, function, *arguments): label for label, function, arguments in work}
            results, seconds = {}, {}
            for job in concurrent.futures.as_completed(jobs):
                if job.exception() is not None:
                    # stop soon after a failure
                    for waiting in jobs:
                        waiting.cancel()
                results[jobs[job]], seconds[jobs[job]] = job.result()
                print(f"characterise: {' '.join(jobs[job])} done after {time.time() - started:.0f} s, "
                      f"{seconds[jobs[job]]:.0f} s of CPU", flush=True)
        for corner in args.corners:
            points = {name: merge(name, CORNERS[corner], [results[name, corner, session_name(part)] for part in parts[name, corner]])
                      for name in timed}
            pulses = {name: results[name, corner, "pulse"] for name in timed if logic.GATES[name].reset}
            leaks = [case for name in leaking for case in results[name, corner, "leakage"]]
            for name in args.stored:
                found = kept[name, corner]
                points.update({name: found["points"]} if "points" in found else {})
                pulses.update({name: found["pulse"]} if "pulse" in found else {})
                leaks += found.get("leakage", [])
            liberty.write(args.lib / liberty.file_name(CORNERS[corner]), CORNERS[corner], args.cells, points, leaks, pulses)
    except (CharacteriseError, OSError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    summary = f"characterise: {len(work)} sessions in {time.time() - started:.0f} s, {sum(seconds.values()):.0f} s of CPU"
    if seconds:
        longest = longest_session(seconds)
        summary += f", the longest {' '.join(longest)} with {seconds[longest]:.0f} s"
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
