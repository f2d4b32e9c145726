"""One timed path of a routed block against ngspice, stage by stage, for its DATA and its NULL wave.

python -m yolt.paths [--corners tt ss] [--run-dir DIR]
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .characterise import CORNERS, GMIN, SUPPLIES, CharacteriseError, model_lines, netlist_ports, ngspice

ROOT = Path(__file__).resolve().parent.parent
BLOCK = "yolt_central"
START, END = "ack", "s1"
# With a = 0, b = 0 and cin = 1 the carry rail 0 fires on a0 and b0 and the sum rail 1 waits for it, which puts
# take_a0, carry0 and sum1 on the path from ack to s1.
OPERANDS = {"a0": 1, "b0": 1, "cin1": 1}
OUTPUT_LOAD = 3.4e-15                  # as flow/timing.tcl sets on every output
DRIVER = "yolt_inv_1"                  # as flow/timing.tcl drives every input
PHASE_PER_WAVE = 3                     # phase length against the slowest timed wave
RAMP_SHARE = 1e-4                      # source ramp against the phase, a step to the driver as in OpenSTA
STEPS_PER_PHASE = 500
WAVES = {"rise": "data", "fall": "null"}
LIMIT = 0.25                           # largest departure of a stage from its timed delay
OPTIONS = f"gmin={GMIN:g} klu method=gear reltol=1e-3"


class PathError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    pin: str
    edge: str            # rise or fall
    arrival: float       # s


@dataclass(frozen=True)
class Stage:
    name: str
    start: str           # net
    end: str
    timed: float         # s
    simulated: float

    @property
    def ratio(self):
        return self.simulated / self.timed


# OpenSTA report

ROW = re.compile(r"^\s*(?:-?[\d.]+\s+){2,3}(-?[\d.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
FRAME = re.compile(r"^\s*(-?[\d.]+\s+){2}[\^v]\s+input external delay\s*$|^\s*-?[\d.]+\s+data arrival time\s*$"
                   r"|^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$|^\s*-+\s*$|^\s*\(Path is unconstrained\)\s*$"
                   r"|^\s*$|^#")


def read_report(path):
    """Path points by (corner, wave) from report_checks in OpenSTA's full format, arrivals in seconds."""
    if not Path(path).is_file():
        raise PathError(f"there is no timing report {path}; run make block")
    paths, current, corner = {}, None, None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("Startpoint:"):
            current, corner = [], None
            continue
        if current is None:
            if not FRAME.match(line):
                raise PathError(f"{path}:{number}: a line outside any path: {line.strip()!r}")
            continue
        if line.startswith(("Endpoint:", "Path Group:", "Path Type:")):
            continue
        if line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
            continue
        row = ROW.match(line)
        if row:
            if corner is None:
                raise PathError(f"{path}:{number}: a path row before its corner")
            arrival, edge, pin, _ = row.groups()
            current.append(Point(pin, "rise" if edge == "^" else "fall", float(arrival) * 1e-9))
            if row[4] == "out":
                key = (corner, WAVES[current[-1].edge])
                if key in paths:
                    raise PathError(f"{path}:{number}: a second {key[1]} path at {corner}")
                paths[key] = current
                current = None
            continue
        if not FRAME.match(line):
            raise PathError(f"{path}:{number}: cannot read the line {line.strip()!r}")
    if current is not None:
        raise PathError(f"{path}: the last path has no output port")
    return paths


def nets_of(points, connections):
    """The path's nodes: the net of each port and cell output, in order, each named once."""
    nodes = []
    for point in points:
        if "/" in point.pin:
            instance, pin = point.pin.rsplit("/", 1)
            if pin != "Y":
                continue
            if instance not in connections:
                raise PathError(f"the path runs through {instance}, which the block netlist lacks")
            net, name = connections[instance]["Y"], instance
        else:
            net, name = point.pin, point.pin
        if not nodes or nodes[-1][0] != net:
            nodes.append((net, name, point))
    return nodes


# block netlist

INSTANCE = re.compile(r"^\s*(yolt_\w+)\s+(\w+)\s*\((.*)\);\s*$")


def read_block(path):
    """Cell and pin connections of each instance in the structural Verilog of yolt/macro.py."""
    if not Path(path).is_file():
        raise PathError(f"there is no block netlist {path}; run make macro")
    cells, connections, inputs, outputs = {}, {}, [], []
    for line in Path(path).read_text().splitlines():
        found = INSTANCE.match(line)
        if found:
            cell, name, pins = found.groups()
            cells[name] = cell
            connections[name] = dict(re.findall(r"\.(\w+)\((\w*)\)", pins))
        elif line.strip().startswith("input "):
            inputs += re.findall(r"\w+", line.strip()[6:])
        elif line.strip().startswith("output "):
            outputs += re.findall(r"\w+", line.strip()[7:])
    if not cells or not inputs or not outputs:
        raise PathError(f"{path} has no instances or ports")
    return cells, connections, inputs, outputs


def read_spef(path):
    """Total wire capacitance of each net in farads."""
    if not Path(path).is_file():
        raise PathError(f"there is no SPEF {path}; run make block")
    text = Path(path).read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(FF|PF|NF|UF)\s*$", text, re.M)
    if not unit:
        raise PathError(f"{path} has no *C_UNIT line")
    scale = float(unit[1]) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}[unit[2]]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*NAME_MAP", 1)[-1].split("*PORTS", 1)[0], re.M))
    capacitance = {}
    for net, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, re.M):
        capacitance[names.get(net, net)] = float(total) * scale
    if not capacitance:
        raise PathError(f"{path} has no *D_NET")
    return capacitance


def subcircuit_ports(path, cell):
    try:
        return netlist_ports(Path(path), cell)
    except CharacteriseError as error:
        raise PathError(str(error)) from None


# deck

def phase_of(paths, corner):
    return PHASE_PER_WAVE * max(paths[corner, wave][-1].arrival for wave in WAVES.values())


def deck(corner, phase, block, capacitance, extracted, probes):
    """ngspice deck of the block on extracted cells: reset, then the DATA wave after one phase and NULL after 2.5."""
    cells, connections, inputs, outputs = block
    settings = CORNERS[corner]
    vdd, ramp = settings.vdd, RAMP_SHARE * phase
    lines = [f"* {BLOCK}: path from {START} to {END} at {corner}", *model_lines(settings.process)]
    used = sorted(set(cells.values()) | {DRIVER})
    lines += [f".include {Path(extracted) / f'{cell}.spice'}" for cell in used if cell != "yolt_tap_1"]
    lines += [f".option seed=1 {OPTIONS}", f".temp {settings.temp:g}"]
    lines += [f"v{port.lower()} {port.lower()} 0 {vdd * level:g}" for port, level in SUPPLIES.items()]
    supply = {port: port.lower() for port in SUPPLIES}

    # sources, each through the timing's driver and so the inverse of its port
    # The operands stand from the start under reset, and drop while ki still holds the input register in DATA.
    launch = {"data": phase, "null": 2.5 * phase}
    for port in inputs:
        if port == "rst":
            levels = [(0, 1), (phase / 2, 0)]
        elif port == START:
            levels = [(0, 1), (launch["data"], 0), (launch["null"], 1)]
        else:
            levels = [(0, 1), (2 * phase, 0)] if OPERANDS.get(port) else [(0, 0)]
        points = [f"0 {vdd * (1 - levels[0][1]):g}"]
        for k in range(1, len(levels)):
            at, before, after = levels[k][0], levels[k - 1][1], levels[k][1]
            points += [f"{at - ramp / 2:.6g} {vdd * (1 - before):g}", f"{at + ramp / 2:.6g} {vdd * (1 - after):g}"]
        lines.append(f"vsource_{port} source_{port} 0 pwl({' '.join(points)})")
        pins = {"A": f"source_{port}", "Y": port} | supply
        lines.append(f"xdrive_{port} {' '.join(pins[p] for p in subcircuit_ports(Path(extracted) / f'{DRIVER}.spice', DRIVER))} {DRIVER}")

    # block on extracted cells, wires as lumped capacitance
    for name, cell in cells.items():
        if cell == "yolt_tap_1":
            continue
        pins = connections[name] | supply
        ports = subcircuit_ports(Path(extracted) / f"{cell}.spice", cell)
        missing = [port for port in ports if port not in pins]
        if missing:
            raise PathError(f"{name}: {cell} has ports {missing} that the block leaves open")
        lines.append(f"x{name} {' '.join(pins[port] or f'open_{name}_{port}' for port in ports)} {cell}")
    for net, farads in sorted(capacitance.items()):
        if net not in SUPPLIES:
            lines.append(f"cwire_{net} {net} 0 {farads:.6g}")
    lines += [f"cload_{port} {port} 0 {OUTPUT_LOAD:g}" for port in outputs]

    step = phase / STEPS_PER_PHASE
    control = [".control", "set num_threads=1", "set wr_singlescale", "option noinit",
               f"tran {step:.6g} {3.5 * phase:.6g} 0 {step:.6g}",
               f"wrdata waves.txt {' '.join(f'v({net})' for net in probes)}", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", launch


def read_waves(path, probes):
    if not Path(path).is_file():
        raise PathError(f"there is no simulation output {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PathError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 1 + len(probes):
        raise PathError(f"{path} gives {data.shape[1] - 1} of {len(probes)} probes")
    return data[:, 0], {net: data[:, k + 1] for k, net in enumerate(probes)}


def crossing(time, volts, level, start, stop, net):
    """The one crossing of level in [start, stop), with its sense."""
    inside = (time >= start) & (time < stop)
    t, v = time[inside], volts[inside] - level
    above = v >= 0
    at = np.flatnonzero(above[:-1] != above[1:])
    if len(at) != 1:
        raise PathError(f"{net} crosses half the supply {len(at)} times between {start:.4g} and {stop:.4g} s")
    k = at[0]
    return t[k] + (t[k + 1] - t[k]) * v[k] / (v[k] - v[k + 1]), "rise" if above[k + 1] else "fall"


def compare(nodes, time, waves, launch, phase, level):
    """Stages from the source's step to each node of the timed path, timed against simulated."""
    stages, previous_net, previous_timed, previous_simulated = [], f"source_{START}", 0.0, launch
    for net, name, point in nodes:
        simulated, edge = crossing(time, waves[net], level, launch - phase / 4, launch + phase, net)
        if edge != point.edge:
            where = net if net == point.pin else f"{net} ({point.pin})"
            raise PathError(f"{where} makes a {edge} in ngspice where the timing report has a {point.edge}")
        stages.append(Stage(name if name != START else "driver", previous_net, net, point.arrival - previous_timed,
                            simulated - previous_simulated))
        previous_net, previous_timed, previous_simulated = net, point.arrival, simulated
    first = stages[0]
    stages.append(Stage("end to end", first.end, nodes[-1][0], nodes[-1][2].arrival - first.timed,
                        previous_simulated - launch - first.simulated))
    return stages


def misses(stages, limit=LIMIT):
    """Block stages and the end to end figure whose simulated delay departs from the timed one by more than limit.

    The driver is left out. OpenSTA takes a driving cell's delay with its load less its delay with none, while ngspice
    gives the whole delay.
    """
    return [stage for stage in stages if stage.name != "driver" and abs(stage.ratio - 1) > limit]


def run(corner, paths, block, capacitance, extracted, folder):
    phase = phase_of(paths, corner)
    nodes = {wave: nets_of(paths[corner, wave], block[1]) for wave in WAVES.values()}
    probes = sorted({net for wave in nodes.values() for net, _, _ in wave})
    text, launch = deck(corner, phase, block, capacitance, extracted, probes)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    # The whole block at ss runs about 20 s, so ten minutes only bounds a hung run.
    try:
        ngspice(folder, minutes=10)
    except CharacteriseError as error:
        raise PathError(str(error)) from None
    time, waves = read_waves(folder / "waves.txt", probes)
    level = CORNERS[corner].vdd / 2
    return {wave: compare(nodes[wave], time, waves, launch[wave], phase, level) for wave in WAVES.values()}


def table(corner, results):
    lines = [f"{'corner':<7}{'wave':<6}{'stage':<12}{'timed (ns)':>14}{'ngspice (ns)':>14}{'ratio':>8}"]
    for wave, stages in results.items():
        for stage in stages:
            lines.append(f"{corner:<7}{wave:<6}{stage.name:<12}{stage.timed * 1e9:>14.1f}{stage.simulated * 1e9:>14.1f}"
                         f"{stage.ratio:>8.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolt.paths")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"], choices=sorted(CORNERS))
    parser.add_argument("--report", type=Path, default=ROOT / "build/yolt_central/path.rpt")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/macro/yolt_central.v")
    parser.add_argument("--spef", type=Path, default=ROOT / "build/yolt_central/yolt_central.spef")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build/extracted")
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build/paths")
    args = parser.parse_args(argv)
    failed = []
    try:
        paths = read_report(args.report)
        block, capacitance = read_block(args.netlist), read_spef(args.spef)
        for corner in args.corners:
            missing = [wave for wave in WAVES.values() if (corner, wave) not in paths]
            if missing:
                raise PathError(f"{args.report} has no {' or '.join(missing)} path at {corner}")
            results = run(corner, paths, block, capacitance, args.extracted, args.run_dir / corner)
            print(table(corner, results))
            failed += [f"{corner} {wave} {stage.name}" for wave, stages in results.items() for stage in misses(stages)]
    except (PathError, OSError) as error:
        print(f"paths: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"paths: more than {LIMIT:.0%} from the timing report: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
