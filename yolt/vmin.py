"""Lowest supply at which the routed macro's ring runs, at tt and ss, and the ss sweep at ten times lower gmin.

python -m yolt.vmin [--jobs N] [--out DIR] [--record CSV] [--plot PNG]
"""

import argparse
import concurrent.futures
import csv
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import figures
from .study import complaints, listed
from .characterise import CORNERS, GMIN, model_lines
from .parts import PartsError, schematic_ports, subcircuit
from .paths import PathError, read_block, read_spef

ROOT = Path(__file__).resolve().parent.parent
HIGHEST, LOWEST, STEP = 0.50, 0.05, 0.01        # the fixed list of supplies, in volts
WINDOW = 200                # TH22 delays that the ring runs after its release
RESET = 20                  # TH22 delays that the ring is held in reset first
STEPS_PER_DELAY = 4         # largest time step against the TH22 delay
FINER = 5                   # the step check's finer steps, as a factor
CROSS_CHECK = 10            # the cross-check's longer window and lower gmin, as factors
GMIN_MOVE = 0.01            # largest move of the ss ring period at ten times lower gmin
PAD, PROBE_LOAD = 5e-12, 5e-15
# The probe's first pass runs on growing steps while nothing moves, so a long window costs little. At 1e4 s ngspice 45
# no longer resolves the 1 ns input ramps and measures no delay, so the window stays at 1e3 s.
PROBE_STOP = 1e3
PROBE_STEPS = 200           # steps per measured delay in the probe's second pass
LOOP = "ring_stage"         # instances of the loop, whose supply current gives the energy per cycle
LOWER_GMIN = float(f"{GMIN / CROSS_CHECK:.3g}")
SWEEPS = (("tt", GMIN), ("ss", GMIN), ("ss", LOWER_GMIN))
ROLES = ("sweep", "cross-check", "step-check")
FIELDS = ("corner", "gmin", "window", "steps", "supply_v", "th22_delay_us", "stages_alternating", "period_us", "energy_fj",
          "runs", "role")
TITLE = "Ring period and energy per cycle against supply"


class VminError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    corner: str
    gmin: float
    window: int
    steps: int
    supply_v: float
    th22_delay_us: float | None
    stages_alternating: int
    period_us: float | None
    energy_fj: float | None
    runs: bool
    role: str = "sweep"


def supplies(highest=HIGHEST, lowest=LOWEST, step=STEP):
    count = round((highest - lowest) / step)
    return [round(highest - k * step, 3) for k in range(count + 1)]


def tag(value):
    return f"{round(value * 1000):04d}mv"


# decks

def deck_head(title, corner, gmin, cells):
    lines = [f"* {title}", *model_lines(corner.process), f".option seed=1 gmin={gmin:g} method=gear klu",
             f".temp {corner.temp:g}"]
    return lines + [f".include {(ROOT / 'build/extracted' / f'{cell}.spice').resolve()}" for cell in sorted(cells)]


def probe_deck(corner, vdd, gmin):
    """A lone TH22 from NULL, whose B rises after A, as the ring bench measures it."""
    nodes = {"A": "probe_a", "B": "probe_b", "Y": "probe_y", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    ports = schematic_ports("yolt_th22_1")
    lines = deck_head(f"TH22 delay at {corner.name}, {vdd:g} V", corner, gmin, ["yolt_th22_1"])
    lines += [f"vpwr vpwr 0 {vdd:g}", f"vprobe_a probe_a 0 pwl(0 0 1n 0 2n {vdd:g})",
              f"vprobe_b probe_b 0 pwl(0 0 10n 0 11n {vdd:g})",
              f"xprobe {' '.join(nodes[port] for port in ports)} yolt_th22_1", f"cprobe probe_y 0 {PROBE_LOAD:g}"]
    half = vdd / 2
    measure = f"meas tran th22_delay trig v(probe_b) val={half:g} rise=1 targ v(probe_y) val={half:g} rise=1"
    lines += [".control", "set num_threads=1",
              "", "* first pass on growing steps",
              f"tran {PROBE_STOP / 50:g} {PROBE_STOP:g}", "let settled = v(probe_y)[length(v(probe_y)) - 1]",
              "print settled", measure,
              "", "* second pass over five of those delays",
              f"let step = th22_delay / {PROBE_STEPS}", "let stop = 10n + 5 * th22_delay",
              "tran $&step $&stop 0 $&step", measure,
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_deck(corner, vdd, gmin, delay, window, part, steps=STEPS_PER_DELAY):
    """The ring released after RESET delays and run for window delays, in steps of a delay over steps at most."""
    cells = sorted(set(re.findall(r"^x\S+ .* (\S+)$", part, re.M)))
    lines = deck_head(f"ring at {corner.name}, {vdd:g} V", corner, gmin, cells) + [part]
    release = RESET * delay
    step, stop = delay / steps, (RESET + window) * delay
    lines += [f"vpwr vpwr 0 {vdd:g}", f"vdivide vdivide 0 {vdd:g}",
              f"vrst ring_rst 0 pwl(0 {vdd:g} {release:.6g} {vdd:g} {release * 1.005:.6g} 0)",
              "xring ring_rst ring_out vpwr vdivide 0 yolt_macro_ring", f"cpad ring_out 0 {PAD:g}"]
    waves = " ".join(f"v({name})" if name == "ring_rst" else f"v(xring.{name})" for name in figures.RING_WAVES)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "option noinit",
              f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", f"wrdata ring.txt {waves} i(vpwr)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_part(netlist=ROOT / "build/macro/yolt_macro.v", spef=ROOT / "build/yolt_macro/yolt_macro.spef"):
    """The routed ring with its divider and driver on a supply of their own."""
    return subcircuit("ring", read_block(netlist), read_spef(spef), schematic_ports,
                      supply=lambda name: "vpwr" if name.startswith(LOOP) else "vdivide")


# results

def probe_delay(log):
    """The TH22 delay of the probe's second pass, or None where the probe did not rise as a TH22 does.

    A TH22 that never rises, or rises on A alone before B has risen, gives no delay or a negative one in its first
    pass, and the supply then counts as stopped.
    """
    if not Path(log).is_file():
        raise VminError(f"there is no probe log {log}")
    text = Path(log).read_text()
    settled = re.findall(r"^settled\s*=\s*(\S+)", text, re.M)
    delays = re.findall(r"^th22_delay\s*=\s*(\S+)", text, re.M)
    try:
        settled = [float(value) for value in settled]
        delays = [float(value) for value in delays]
    except ValueError:
        raise VminError(f"{log} has a figure that is not a number") from None
    if len(settled) != 1:
        raise VminError(f"{log} does not give the probe's settled output, so its first pass did not finish")
    if not delays or delays[0] <= 0:
        return None
    if len(delays) != 2 or not all(math.isfinite(value) and value > 0 for value in delays):
        raise VminError(f"{log} gives {len(delays)} TH22 delays, not two")
    return delays[1]


def energy(time, amperes, arrivals, vdd):
    """Energy per lap drawn by the loop between its first and last timed DATA arrivals."""
    start, stop = arrivals[0], arrivals[-1]
    inside = (time >= start) & (time <= stop)
    charge = -np.trapezoid(np.interp(np.r_[start, time[inside], stop], time, amperes), np.r_[start, time[inside], stop])
    return vdd * charge / (len(arrivals) - 1)


def ring_result(corner, gmin, window, vdd, delay, wave_file, role="sweep", steps=STEPS_PER_DELAY):
    time, waves = figures.read_waves(wave_file, figures.RING_WAVES + ["supply"])
    found = figures.ring_figures(time, waves, vdd)
    runs = found["stages_alternating"] == figures.RING_STAGES and "period_us" in found
    joules = None
    if runs:
        release = figures.release_of(time, waves["ring_rst"], vdd)
        stage = figures.stage_waves(time, [waves[f"ring{found['slowest_stage']}_rail{line}"] for line in figures.RAILS],
                                    vdd, release)
        arrivals = [t for t, _, wave in stage if wave == "data"][1:]
        joules = energy(time, waves["supply"], arrivals, vdd)
    return Run(corner, gmin, window, steps, vdd, delay * 1e6, found["stages_alternating"], found.get("period_us"),
               joules * 1e15 if joules is not None else None, runs, role)


def ngspice(folder, deck_name):
    log = folder / f"{Path(deck_name).stem}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    if status:
        raise VminError(f"ngspice failed in {folder}; see {log}")
    return log


def run(corner_name, vdd, gmin, window, part, out, role="sweep", steps=STEPS_PER_DELAY):
    """One supply of one sweep in its own folder: the TH22 delay, then the ring over window delays."""
    corner = CORNERS[corner_name]
    folder = Path(out) / corner_name / f"gmin{gmin:.0e}_window{window}_steps{steps}" / tag(vdd)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probe.sp").write_text(probe_deck(corner, vdd, gmin))
    delay = probe_delay(ngspice(folder, "probe.sp"))
    if delay is None:
        result = Run(corner_name, gmin, window, steps, vdd, None, 0, None, None, False, role)
    else:
        (folder / "ring.sp").write_text(ring_deck(corner, vdd, gmin, delay, window, part, steps))
        ngspice(folder, "ring.sp")
        result = ring_result(corner_name, gmin, window, vdd, delay, folder / "ring.txt", role, steps)
    (folder / "result.json").write_text(json.dumps(asdict(result)) + "\n")
    return result


# vmin

@dataclass(frozen=True)
class Lowest:
    vmin: float | None
    reached: bool
    stray: tuple            # supplies below vmin at which the ring runs again


def lowest(results):
    """The lowest supply of the unbroken span of running supplies from the top of the sweep, from {supply: runs}."""
    if not results:
        raise VminError("the sweep has no supplies")
    order = sorted(results, reverse=True)
    if not results[order[0]]:
        return Lowest(None, False, tuple(supply for supply in order if results[supply]))
    span = 0
    while span + 1 < len(order) and results[order[span + 1]]:
        span += 1
    below = order[span + 1:]
    return Lowest(order[span], bool(below), tuple(supply for supply in below if results[supply]))


def describe(corner, found, sweep):
    if found.vmin is None and not found.stray:
        return f"{corner}: the ring runs at no supply from {max(sweep):.2f} V down"
    if found.vmin is None:
        return f"{corner}: the ring does not run at {max(sweep):.2f} V, the top of the sweep"
    if not found.reached:
        return f"{corner}: vmin was not reached; the ring still runs at {found.vmin:.2f} V, the lowest of the sweep"
    text = f"{corner}: vmin {found.vmin:.2f} V"
    if found.stray:
        text += f", and the ring runs again at {', '.join(f'{value:.2f}' for value in found.stray)} V below it"
    return text


def gmin_misses(normal, lower, limit=GMIN_MOVE):
    """Pending keys of the ss supplies whose ring period moves by limit or more at the lower gmin."""
    found = []
    for supply in sorted(set(normal) | set(lower), reverse=True):
        first, second = normal.get(supply), lower.get(supply)
        if first is None or second is None:
            raise VminError(f"the ss sweeps differ in their supplies at {supply:.2f} V")
        if not first.runs and not second.runs:
            continue
        if first.runs != second.runs or abs(second.period_us / first.period_us - 1) >= limit:
            found.append(f"miss:gmin_period:ss:{tag(supply)}")
    return found


def step_line(corner, base, finer):
    """How far the period and energy per cycle at vmin move with FINER times finer steps."""
    head = f"{corner}: at {base.supply_v:.2f} V with {FINER} times finer steps"
    if not finer.runs:
        return f"{head} the ring stops"
    return (f"{head} the period moves by {finer.period_us / base.period_us - 1:+.1%} and the energy per cycle from "
            f"{base.energy_fj:.3g} to {finer.energy_fj:.3g} fJ")


def check(found, pending):
    return complaints(found, listed(pending, ("miss:gmin_period:",), VminError))


# record

def write_record(path, runs, note):
    path = Path(path)
    with open(path, "w", newline="") as out:
        out.write(f"# Generated by python -m yolt.vmin (make vmin); {note}\n")
        writer = csv.writer(out)
        writer.writerow(FIELDS)
        for item in runs:
            row = asdict(item)
            writer.writerow(["" if row[name] is None else f"{row[name]:.6g}" if isinstance(row[name], float) else row[name]
                             for name in FIELDS])


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise VminError(f"there is no record {path}; run make vmin")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != FIELDS:
        raise VminError(f"{path} has the columns {reader.fieldnames}, not {list(FIELDS)}")
    found = []
    for number, row in enumerate(reader, 2):
        try:
            def value(name, kind=float):
                return kind(row[name]) if row[name] else None
            if row["runs"] not in ("True", "False") or row["role"] not in ROLES:
                raise ValueError(row["runs"])
            found.append(Run(row["corner"], value("gmin"), value("window", int), value("steps", int), value("supply_v"),
                             value("th22_delay_us"), value("stages_alternating", int), value("period_us"),
                             value("energy_fj"), row["runs"] == "True", row["role"]))
        except (TypeError, ValueError):
            raise VminError(f"{path}:{number}: cannot read the row {row}") from None
    return found


def sweep_of(runs, corner, gmin):
    return {item.supply_v: item for item in runs if item.corner == corner and item.gmin == gmin and item.role == "sweep"}


def table(runs):
    """Period and energy per lap at each supply, with vmin and the cross-checks marked."""
    tt, ss, lower = (sweep_of(runs, corner, gmin) for corner, gmin in SWEEPS)
    marks = {}
    for corner, sweep in (("tt", tt), ("ss", ss)):
        found = lowest({supply: item.runs for supply, item in sweep.items()})
        if found.vmin is not None and found.reached:
            marks[(corner, found.vmin)] = "vmin"
        for item in runs:
            if item.role == "cross-check" and item.corner == corner:
                marks[(corner, item.supply_v)] = "cross-check runs" if item.runs else "cross-check stops"

    def cells(corner, item):
        if item is None:
            return ["", ""]
        if item.th22_delay_us is None:
            return ["the TH22 probe fails", ""]
        if not item.runs:
            return [f"stops ({item.stages_alternating} of {figures.RING_STAGES})", ""]
        return [f"{item.period_us:.4g}", f"{item.energy_fj:.3g}"]

    def mark(corner, supply):
        return marks.get((corner, supply), "")

    lines = [f".. list-table:: {TITLE}", "   :header-rows: 1", "",
             "   * - supply (V)", "     - tt period (us)", "     - tt energy (fJ)", "     - tt",
             "     - ss period (us)", "     - ss energy (fJ)", "     - ss", "     - ss period at gmin 1e-19 (us)"]
    for supply in sorted(set(tt) | set(ss), reverse=True):
        row = [f"{supply:.2f}", *cells("tt", tt.get(supply)), mark("tt", supply), *cells("ss", ss.get(supply)),
               mark("ss", supply), cells("ss", lower.get(supply))[0]]
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {text}" for text in row[1:]]
    return "\n".join(lines)


def plot(runs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (period_axis, energy_axis) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner, gmin in SWEEPS:
        sweep = sorted((item for item in sweep_of(runs, corner, gmin).values() if item.runs), key=lambda item: item.supply_v)
        label = f"{corner}" + (f", gmin {gmin:g}" if gmin != GMIN else "")
        style = "--" if gmin != GMIN else "-"
        period_axis.semilogy([item.supply_v for item in sweep], [item.period_us for item in sweep], style, marker=".",
                             label=label)
        if gmin == GMIN:
            energy_axis.plot([item.supply_v for item in sweep], [item.energy_fj for item in sweep], marker=".", label=label)
    for axis, name in ((period_axis, "ring period (us)"), (energy_axis, "energy per cycle (fJ)")):
        axis.set_xlabel("supply (V)")
        axis.set_ylabel(name)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata={"Description": "Generated by python -m yolt.vmin (make vmin)"})
    plt.close(figure)


# sweep

def study(runner, listed, jobs):
    """Every sweep, the cross-check below each corner's vmin, and the gmin misses of the ss sweep.

    runner(corner, supply, gmin, window, role, steps) gives one Run. Returns the runs, the report's lines, each corner's
    vmin and the pending keys of the gmin misses.
    """
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        queued = [pool.submit(runner, corner, supply, gmin, WINDOW, "sweep", STEPS_PER_DELAY)
                  for corner, gmin in SWEEPS for supply in listed]
        runs = [job.result() for job in queued]

        # cross-check one step below vmin, moving vmin down while it runs
        def settle(corner):
            found = lowest({item.supply_v: item.runs for item in sweep_of(runs, corner, GMIN).values()})
            lines, checks = [describe(corner, found, listed)], []
            if found.vmin is None or not found.reached:
                raise VminError(lines[-1])
            vmin = found.vmin
            while True:
                below = round(vmin - STEP, 3)
                if below < min(listed) - STEP / 2:
                    raise VminError(f"{corner}: the cross-check ran past the bottom of the sweep")
                checked = runner(corner, below, LOWER_GMIN, WINDOW * CROSS_CHECK, "cross-check", STEPS_PER_DELAY)
                checks.append(checked)
                if not checked.runs:
                    lines.append(f"{corner}: the cross-check at {below:.2f} V, over {WINDOW * CROSS_CHECK} delays at "
                                 f"gmin {LOWER_GMIN:g}, stops with {checked.stages_alternating} of "
                                 f"{figures.RING_STAGES} stages alternating")
                    break
                lines.append(f"{corner}: the cross-check runs at {below:.2f} V, so vmin moves down to {below:.2f} V")
                vmin = below
            lines.append(f"{corner}: vmin {vmin:.2f} V")

            # step check at vmin
            moved = [item for item in checks if item.supply_v == vmin]
            base = moved[0] if moved else sweep_of(runs, corner, GMIN)[vmin]
            finer = runner(corner, vmin, base.gmin, base.window, "step-check", STEPS_PER_DELAY * FINER)
            checks.append(finer)
            lines.append(step_line(corner, base, finer))
            return lines, checks, vmin

        settled = {corner: pool.submit(settle, corner) for corner in ("tt", "ss")}
        lines, vmins = [], {}
        for corner, job in settled.items():
            found, checks, vmins[corner] = job.result()
            lines += found
            runs += checks

    # ss sweep at ten times lower gmin
    misses = gmin_misses(sweep_of(runs, "ss", GMIN), sweep_of(runs, "ss", LOWER_GMIN))
    lines += [f"gmin: {key}" for key in misses] or [
        f"gmin: the ss ring period moves by less than {GMIN_MOVE:.0%} at every supply where it runs"]
    return runs, lines, vmins, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolt.vmin")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--out", type=Path, default=ROOT / "build/vmin")
    parser.add_argument("--record", type=Path, help="write every run's figures to this CSV")
    parser.add_argument("--plot", type=Path, help="draw period and energy against supply into this PNG")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff/pending")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        part = ring_part()

        def runner(corner, supply, gmin, window, role, steps):
            return run(corner, supply, gmin, window, part, args.out, role, steps)

        runs, lines, _, misses = study(runner, supplies(), args.jobs)
        print(table(runs))
        print("\n".join(lines))
        print(f"vmin: {len(runs)} runs on {args.jobs} workers in {time.time() - started:.0f} s")
        if args.record:
            write_record(args.record, runs, f"{len(runs)} runs on {args.jobs} workers in {time.time() - started:.0f} s")
        if args.plot:
            plot(runs, args.plot)
        problems = check(misses, args.pending)
        if problems:
            raise VminError("; ".join(problems))
    except (VminError, figures.FiguresError, PartsError, PathError, OSError) as error:
        print(f"vmin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
