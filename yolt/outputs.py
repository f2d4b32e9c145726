"""Macro output drivers into the pad load, and the ring rail that the divider counts, on extracted cells.

python -m yolt.outputs [--corners tt ss] [--run-dir DIR] [--out FILE]
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import logic, macro, paths
from .characterise import CORNERS, GMIN, SUPPLIES, CharacteriseError, crossings, model_lines, netlist_ports, ngspice
from .paths import PathError

ROOT = Path(__file__).resolve().parent.parent
PAD_LOAD = 5e-12                         # pad and probe on every macro output pin (design review case 1)
DRIVERS = ("yolt_inv_4", "yolt_buf_2")
OPTIONS = f"gmin={GMIN:g} klu method=gear reltol=1e-3"
EDGE_LOW, EDGE_HIGH = 0.1, 0.9           # edge of an output pin, as a pad's receiver sees it

# Expected scale of each run, from the schematic runs of the plan. A window that misses its edges is retried once at
# ten times the length, so these set only the cost.
DRIVER_EDGE = {"tt": 20e-6, "ss": 2.5e-3}
RING_LAP = {"tt": 4e-6, "ss": 450e-6}
DRIVER_RAMP = {"tt": 100e-9, "ss": 10e-6}
STEPS_PER_EDGE = 100
STEPS_PER_LAP = 200
RAIL_PERIODS = 6                         # rail periods timed after the first, which the release shapes
RETRIES = 2


class OutputsError(RuntimeError):
    pass


def header(corner):
    settings = CORNERS[corner]
    lines = [*model_lines(settings.process), f".option seed=1 {OPTIONS}", f".temp {settings.temp:g}"]
    lines += [f"v{port.lower()} {port.lower()} 0 {settings.vdd * level:g}" for port, level in SUPPLIES.items()]
    return lines


def instance(name, cell, pins, extracted):
    connections = pins | {port: port.lower() for port in SUPPLIES}
    try:
        ports = netlist_ports(Path(extracted) / f"{cell}.spice", cell)
    except CharacteriseError as error:
        raise OutputsError(str(error)) from None
    missing = [port for port in ports if port not in connections]
    if missing:
        raise OutputsError(f"{name}: {cell} has ports {missing} left open")
    return f"x{name} {' '.join(connections[port] or f'open_{name}_{port}' for port in ports)} {cell}"


def control(step, stop, probes):
    return [".control", "set num_threads=1", "set wr_singlescale", "option noinit",
            f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", f"wrdata waves.txt {' '.join(f'v({p})' for p in probes)}",
            "quit", ".endc", ".end"]


def read_waves(path, count):
    try:
        time, waves = paths.read_waves(path, list(range(count)))
    except PathError as error:
        raise OutputsError(str(error)) from None
    return time, [waves[k] for k in range(count)]


def run(folder, text, count):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    try:
        ngspice(folder, minutes=20)
    except CharacteriseError as error:
        raise OutputsError(str(error)) from None
    return read_waves(folder / "waves.txt", count)


# drivers into the pad load

def driver_deck(cell, corner, extracted, window):
    """The driver from a ramp into the pad load: the input rises at one window and falls at two."""
    vdd, ramp = CORNERS[corner].vdd, DRIVER_RAMP[corner]
    output = logic.GATES[cell].output
    lines = [f"* {cell} into {PAD_LOAD * 1e12:g} pF at {corner}", *header(corner),
             f".include {Path(extracted) / f'{cell}.spice'}",
             f"vin in 0 pwl(0 0 {window:.6g} 0 {window + ramp:.6g} {vdd:g} {2 * window:.6g} {vdd:g} "
             f"{2 * window + ramp:.6g} 0)",
             instance("driver", cell, {"A": "in", output: "out"}, extracted),
             f"cpad out 0 {PAD_LOAD:g}"]
    step = DRIVER_EDGE[corner] / STEPS_PER_EDGE
    return "\n".join(lines + control(step, 3 * window, ["in", "out"])) + "\n"


def one_crossing(time, volts, level, edge, start, stop, what):
    found = [t for t in crossings(time, volts, level, edge) if start <= t < stop]
    if len(found) != 1:
        raise OutputsError(f"{what} crosses {level:g} V {len(found)} times between {start:.4g} and {stop:.4g} s")
    return found[0]


def driver_figures(time, waves, corner, window, ramp, inverting):
    """Rise and fall edges, 10% to 90%, and 50% delays from the input's midpoint, in s."""
    vdd = CORNERS[corner].vdd
    source, out = waves
    figures = {}
    for launch, input_rises in ((window, True), (2 * window, False)):
        output_rises = input_rises != inverting
        start, stop = launch, launch + window
        low = one_crossing(time, out, EDGE_LOW * vdd, output_rises, start, stop, "the pad")
        high = one_crossing(time, out, EDGE_HIGH * vdd, output_rises, start, stop, "the pad")
        middle = one_crossing(time, out, vdd / 2, output_rises, start, stop, "the pad")
        cause = one_crossing(time, source, vdd / 2, input_rises, start - ramp, stop, "the input")
        name = "rise" if output_rises else "fall"
        figures[f"{name}_edge"] = abs(high - low)
        figures[f"{name}_delay"] = middle - cause
    if min(figures.values()) <= 0:
        raise OutputsError(f"a driver figure is not positive: {figures}")
    figures["edge"] = max(figures["rise_edge"], figures["fall_edge"])
    return figures


def driver(cell, corner, extracted, folder):
    window = 4 * DRIVER_EDGE[corner]
    inverting = logic.GATES[cell].expression.startswith("!")
    for attempt in range(RETRIES):
        time, waves = run(folder, driver_deck(cell, corner, extracted, window), 2)
        try:
            return driver_figures(time, waves, corner, window, DRIVER_RAMP[corner], inverting)
        except OutputsError:
            if attempt == RETRIES - 1:
                raise
            window *= 10


# ring rail

def ring_module():
    """The macro's ring and the divider's first toggle, which loads the counted rails as in the macro."""
    module = macro.Module("ring", [], [], [])
    rails = macro.ring(module)
    macro.divider(module, "ring_divide", rails, 1, "ring_rst")
    return module, rails[0]


def ring_deck(corner, extracted, window):
    module, rail = ring_module()
    settings = CORNERS[corner]
    lines = [f"* ring and first toggle at {corner}", *header(corner)]
    lines += [f".include {Path(extracted) / f'{cell}.spice'}" for cell in sorted({i.cell for i in module.instances})]
    release = window / 20
    lines.append(f"vrst ring_rst 0 pwl(0 {settings.vdd:g} {release:.6g} {settings.vdd:g} "
                 f"{release + RING_LAP[corner] / 100:.6g} 0)")
    lines += [instance(i.name, i.cell, i.pins, extracted) for i in module.instances]
    step = RING_LAP[corner] / STEPS_PER_LAP
    probes = [rail, "ring_divide0_master"]
    return "\n".join(lines + control(step, window, probes)) + "\n", release


def rising_edges(time, volts, level, after):
    return [t for t in crossings(time, volts, level, True) if t > after]


def ring_figures(time, waves, corner, release):
    """Period of a counted rail over whole periods after the first, and the rail's periods per period of the toggle."""
    level = CORNERS[corner].vdd / 2
    rail, toggle = (rising_edges(time, wave, level, release) for wave in waves)
    if len(rail) < RAIL_PERIODS + 2:
        raise OutputsError(f"the counted rail rose {len(rail)} times, fewer than {RAIL_PERIODS + 2}")
    timed = rail[1:]
    period = (timed[-1] - timed[0]) / (len(timed) - 1)
    inside = [t for t in toggle if timed[0] <= t <= timed[-1]]
    if len(inside) < 2:
        raise OutputsError(f"the toggle rose {len(inside)} times over {len(timed) - 1} rail periods")
    ratio = (inside[-1] - inside[0]) / (len(inside) - 1) / period
    return {"ring_rail_period": period, "ring_rail_half_period": period / 2, "toggle_ratio": ratio}


def ring(corner, extracted, folder):
    window = (RAIL_PERIODS + 3) * 2 * RING_LAP[corner] * 1.5
    for attempt in range(RETRIES):
        text, release = ring_deck(corner, extracted, window)
        time, waves = run(folder, text, 2)
        try:
            return ring_figures(time, waves, corner, release)
        except OutputsError:
            if attempt == RETRIES - 1:
                raise
            window *= 10


# table

UNITS = {"toggle_ratio": "1"}


def table(figures):
    lines = ["# Generated by python -m yolt.outputs from the extracted cells; do not edit.",
             "corner,figure,value,unit"]
    for (corner, name), value in sorted(figures.items()):
        lines.append(f"{corner},{name},{value:.4g},{UNITS.get(name, 's')}")
    return "\n".join(lines) + "\n"


def measure(corners, extracted, run_dir, jobs):
    tasks = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for corner in corners:
            for cell in DRIVERS:
                tasks[corner, cell] = pool.submit(driver, cell, corner, extracted, run_dir / corner / cell)
            tasks[corner, "ring"] = pool.submit(ring, corner, extracted, run_dir / corner / "ring")
        figures = {}
        for (corner, part), task in tasks.items():
            prefix = "" if part == "ring" else f"{part}_"
            figures |= {(corner, prefix + name): value for name, value in task.result().items()}
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolt.outputs")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"], choices=sorted(CORNERS))
    parser.add_argument("--extracted", type=Path, default=ROOT / "build/extracted")
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build/outputs")
    parser.add_argument("--out", type=Path, default=ROOT / "build/macro/outputs.csv")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        figures = measure(args.corners, args.extracted, args.run_dir, args.jobs)
    except (OutputsError, OSError, CharacteriseError) as error:
        print(f"outputs: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(table(figures))
    print(args.out.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
