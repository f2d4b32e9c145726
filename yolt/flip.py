"""Flip time of a threshold cell with HOLD DATA cut, on the extracted netlist at tt.

python -m yolt.flip CELL [--temp 25] [--window-us 2000] [--netlist PATH]
"""

import argparse
import itertools
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import logic
from .characterise import GMIN, model_lines

ROOT = Path(__file__).resolve().parent.parent
OPTIONS = f"seed=1 gmin={GMIN:g} klu method=gear reltol=1e-3"
SUPPLIES = {"VPWR": 0.5, "VPB": 0.5, "VGND": 0.0, "VNB": 0.0}
VDD = 0.5
LOAD = 2.5e-15
RAMP = 10e-9
DATA_AT = 1e-6
# The dropped inputs fall 19 us after DATA because Y takes about 5 us to rise at -40 C.
DROP_AT = 20e-6
# Hold the step to half an input ramp over the whole window, so that the slow flip at 25 C is timed as finely as
# the fast one at 125 C.
MAX_STEP = RAMP / 2
WINDOW_US = 2000.0
FLIP_LEVEL = 0.25
HELD_LEVEL = 0.45


class FlipError(RuntimeError):
    pass


# netlist surgery

def cards(text):
    groups = []
    for line in text.splitlines(keepends=True):
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def is_hold_data(card):
    words = " ".join(line.strip().lstrip("+") for line in card).split()
    if len(words) < 6 or words[0][0].lower() not in "xm":
        return False
    drain, gate, source, _, model = (word.lower() for word in words[1:6])
    return gate == "y" and "z" in (drain, source) and "nfet" in model


def cut(text):
    groups = cards(text)
    found = [index for index, card in enumerate(groups) if is_hold_data(card)]
    if len(found) != 1:
        names = ", ".join(groups[index][0].split()[0] for index in found) or "none"
        raise ValueError(f"expected exactly one HOLD DATA device (an nfet gated by y with z on its source or drain), "
                         f"found {len(found)}: {names}")
    del groups[found[0]]
    return "".join("".join(card) for card in groups)


def rename(text, cell, name):
    text, opened = re.subn(rf"^(\s*\.subckt\s+){re.escape(cell)}(?=\s)", rf"\g<1>{name}", text, flags=re.M | re.I)
    text = re.sub(rf"^(\s*\.ends\s+){re.escape(cell)}\b", rf"\g<1>{name}", text, flags=re.M | re.I)
    if opened != 1:
        raise FlipError(f"expected one .subckt {cell}, found {opened}")
    return text


def ports(text, cell):
    found = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise FlipError(f"the netlist has no .subckt {cell}")
    names = found[1].split()
    gate = logic.GATES.get(cell)
    wanted = set(SUPPLIES) | {"Y"} | set(gate.inputs if gate else ())
    if gate is None or not gate.holds or {name.upper() for name in names} != wanted:
        raise FlipError(f".subckt {cell} has ports {' '.join(names)}, which are not those of a threshold cell with hold")
    return names


def held(cell):
    """(inputs that rise to DATA, inputs that then fall): the fewest inputs left high that still hold DATA."""
    gate = logic.GATES[cell]
    data = [pin for pin in gate.inputs if pin != gate.reset]
    for count in range(1, len(data)):
        for kept in itertools.combinations(data, count):
            vector = tuple(int(pin in kept) for pin in gate.inputs)
            if gate.next(vector, 1) == 1 and gate.next(vector, 0) == 0:
                return data, [pin for pin in data if pin not in kept]
    raise FlipError(f"{cell} has no state that holds DATA")


# deck

def instance(tag, subckt, names, cell):
    nodes = {name: f"{name.lower()}_{tag}" for name in names}
    lines = [f"v{name.lower()}_{tag} {nodes[name]} 0 {SUPPLIES[name.upper()]:g}" for name in names if name.upper() in SUPPLIES]
    rise = f"0 0 {DATA_AT:g} 0 {DATA_AT + RAMP:g} {VDD:g}"
    fall = f"{DROP_AT:g} {VDD:g} {DROP_AT + RAMP:g} 0"
    by_port = {name.upper(): nodes[name] for name in names}
    raised, dropped = held(cell)
    for pin in logic.GATES[cell].inputs:
        wave = "0" if pin not in raised else f"pwl({rise} {fall})" if pin in dropped else f"pwl({rise})"
        lines.append(f"v{pin.lower()}_{tag} {by_port[pin]} 0 {wave}")
    lines += [f"cload_{tag} {by_port['Y']} 0 {LOAD:g}", f"x{tag} {' '.join(nodes[name] for name in names)} {subckt}"]
    return lines


def deck(cell, names, temp, window_us):
    stop = DROP_AT + window_us * 1e-6
    first = held(cell)[1][0].lower()
    probes = f"v({first}_cut) v(y_cut) v(y_intact)"
    lines = [f"* {cell} with HOLD DATA cut beside the intact cell, tt {temp:g} C",
             *model_lines("tt"), ".include cut.spice", ".include intact.spice",
             f".option {OPTIONS}", f".temp {temp:g}", ""]
    lines += instance("cut", f"{cell}_cut", names, cell) + [""]
    lines += instance("intact", cell, names, cell) + [""]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "option noinit", f"save {probes}",
              f"tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}", f"wrdata flip.txt {probes}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# run and measure

def ngspice(folder):
    log = folder / "ngspice.log"
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|could not find a valid modelname|aborted", result.stdout + result.stderr, re.M | re.I):
        raise FlipError(f"ngspice failed in {folder}; see {log}")
    if not (folder / "flip.txt").is_file():
        raise FlipError(f"ngspice wrote no waveforms in {folder}; see {log}")


def waveforms(path):
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    return [list(column) for column in zip(*rows)]


def falling(times, volts, level, after):
    for k in range(1, len(times)):
        if times[k] > after and volts[k - 1] > level >= volts[k]:
            share = (volts[k - 1] - level) / (volts[k - 1] - volts[k])
            return times[k - 1] + share * (times[k] - times[k - 1])
    return None


def measure(netlist_path, cell, temp=25.0, window_us=WINDOW_US, folder=None):
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise FlipError(f"there is no netlist {netlist_path}; run make extract")
    text = netlist_path.read_text()
    names = ports(text, cell)
    folder = Path(folder) if folder else ROOT / "build/flip" / cell
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "flip.txt").unlink(missing_ok=True)
    (folder / "cut.spice").write_text(rename(cut(text), cell, f"{cell}_cut"))
    (folder / "intact.spice").write_text(text)
    (folder / "deck.sp").write_text(deck(cell, names, temp, window_us))
    ngspice(folder)

    times, dropped, y_cut, y_intact = waveforms(folder / "flip.txt")
    drop = falling(times, dropped, VDD / 2, DROP_AT - RAMP)
    if drop is None:
        raise FlipError(f"the dropped input of the cut cell never fell in {folder}")
    at_drop = min(range(len(times)), key=lambda k: abs(times[k] - drop))
    if y_cut[at_drop] < HELD_LEVEL:
        raise FlipError(f"the cut cell's Y is {y_cut[at_drop]:.3f} V when B falls, so it never reached DATA")
    flip = falling(times, y_cut, FLIP_LEVEL, drop)
    held = min(volts for t, volts in zip(times, y_intact) if t >= drop) > HELD_LEVEL
    return {"flip_us": None if flip is None else (flip - drop) * 1e6, "intact_held": held}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolt.flip")
    parser.add_argument("cell")
    parser.add_argument("--temp", type=float, default=25.0)
    parser.add_argument("--window-us", type=float, default=WINDOW_US)
    parser.add_argument("--netlist", type=Path)
    args = parser.parse_args(argv)
    netlist = args.netlist or ROOT / "build/extracted" / f"{args.cell}.spice"
    started = time.time()
    try:
        result = measure(netlist, args.cell, args.temp, args.window_us)
    except (FlipError, OSError, ValueError) as error:
        print(f"flip: {error}", file=sys.stderr)
        return 1
    flip = "none" if result["flip_us"] is None else f"{result['flip_us']:.4g}"
    print(f"cell = {args.cell}, temp = {args.temp:g} C, window = {args.window_us:g} us")
    print(f"flip_us = {flip}")
    print(f"intact_held = {int(result['intact_held'])}")
    print(f"wall time = {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
