"""Figures of the macro benches, from the waves that their decks write.

python -m yolt.figures {ring,chain,adder} RUN_DIR --vdd VOLTS
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import logic
from .characterise import LOWER, MIDDLE, UPPER, crossings

RING_STAGES = 3
RAILS = (0, 1)
PASSES = 3                  # DATA and NULL waves that an alternating stage passes at least
CHAIN_STAGES = 32
OPERANDS = ("a", "b", "cin")
RESULTS = ("s", "cout")
SETTLED_HIGH, SETTLED_LOW = 0.9, 0.1     # share of the supply that a result pin must pass by the end of a phase


class FiguresError(RuntimeError):
    pass


def read_waves(path, names):
    """{name: volts} and the time axis of a wrdata file written with wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"there is no wave file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FiguresError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 1 + len(names):
        raise FiguresError(f"{path} has {data.shape[1] - 1} columns and {data.shape[0]} rows, not {len(names)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise FiguresError(f"{path} has a value that is not a number or a time that does not increase")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def edges(time, volts, vdd, rising, after=-math.inf):
    return [t for t in crossings(time, volts, MIDDLE * vdd, rising) if t > after]


def slews(time, volts, vdd, rising, after=-math.inf):
    """20% to 80% times of every whole edge that ends after the given time."""
    start = crossings(time, volts, (LOWER if rising else UPPER) * vdd, rising)
    end = crossings(time, volts, (UPPER if rising else LOWER) * vdd, rising)
    found = []
    for stop in end:
        begun = start[start < stop]
        if stop > after and len(begun):
            found.append(stop - begun[-1])
    return found


def mean_slew(time, volts, vdd, rising, after, what):
    found = slews(time, volts, vdd, rising, after)
    if not found:
        raise FiguresError(f"{what} has no whole {'rising' if rising else 'falling'} edge to time")
    return sum(found) / len(found)


def slowest(periods):
    """Index of the longest period, the first of equals."""
    try:
        return logic.slowest((period, k) for k, period in enumerate(periods))[1]
    except ValueError:
        raise FiguresError("there are no stage periods to compare") from None


# ring

def ring_nets(stage):
    return [f"ring{stage}_rail0", f"ring{stage}_rail1", f"ring{stage}_complete", f"ring{stage}_request"]


RING_WAVES = ["ring_rst"] + [net for stage in range(RING_STAGES) for net in ring_nets(stage)]


def release_of(time, rst, vdd):
    falls = edges(time, rst, vdd, False)
    if len(falls) != 1:
        raise FiguresError(f"ring_rst falls {len(falls)} times, not once")
    return falls[0]


def stage_waves(time, rails, vdd, release):
    """DATA and NULL waves of one stage after the release: [(time, rail, "data" or "null")], or None where its rails
    are both high at once or a rail falls that did not rise."""
    high = [rail > MIDDLE * vdd for rail in rails]
    after = time > release
    if np.any(high[0] & high[1] & after):
        return None
    found = []
    for line, rail in enumerate(rails):
        found += [(t, line, "data") for t in edges(time, rail, vdd, True, release)]
        found += [(t, line, "null") for t in edges(time, rail, vdd, False, release)]
    found.sort()
    start = np.searchsorted(time, release)
    held = [line for line in RAILS if high[line][start]]
    for _, line, wave in found:
        if wave == "data" and held or wave == "null" and held != [line]:
            return None
        held = [line] if wave == "data" else []
    return found


def alternates(waves):
    if waves is None:
        return False
    data = [line for _, line, wave in waves if wave == "data"]
    nulls = sum(wave == "null" for _, _, wave in waves)
    return len(data) >= PASSES and nulls >= PASSES and set(data) == set(RAILS)


def laps(waves):
    """Times between the stage's DATA waves, less the first, which the release shapes."""
    arrivals = [t for t, _, wave in waves if wave == "data"]
    return [later - earlier for earlier, later in zip(arrivals, arrivals[1:])][1:]


def rail_last(time, waves, vdd, release):
    """TH22 waves of the ring whose rail input crossed after the request input, which the loop sum does not cover."""
    count = 0
    for stage in range(RING_STAGES):
        before, after = (stage - 1) % RING_STAGES, (stage + 1) % RING_STAGES
        for line in RAILS:
            source = f"ring{before}_rail{1 - line if stage == 0 else line}"
            for rising in (True, False):
                for moved in edges(time, waves[f"ring{stage}_rail{line}"], vdd, rising, release):
                    rail = edges(time, waves[source], vdd, rising)
                    request = edges(time, waves[f"ring{after}_request"], vdd, rising)
                    rail = [t for t in rail if t < moved]
                    request = [t for t in request if t < moved]
                    if rail and request and rail[-1] > request[-1]:
                        count += 1
    return count


def ring_figures(time, waves, vdd):
    release = release_of(time, waves["ring_rst"], vdd)
    stages = [stage_waves(time, [waves[f"ring{stage}_rail{line}"] for line in RAILS], vdd, release)
              for stage in range(RING_STAGES)]
    figures = {"stages_alternating": sum(map(alternates, stages))}
    timed = [laps(found) if found else [] for found in stages]
    if all(len(stage) >= 2 for stage in timed):
        periods = [max(stage) for stage in timed]
        worst = slowest(periods)
        figures |= {"period_us": periods[worst] * 1e6, "slowest_stage": worst,
                    "laps_timed": min(len(stage) for stage in timed)}

        # slews of the loop's nets over the timed laps, for the period study
        settled = min(found[1][0] for found in stages)
        for stage in range(RING_STAGES):
            for net in ring_nets(stage):
                for rising in (True, False):
                    edge = "rise" if rising else "fall"
                    figures[f"slew_{net}_{edge}_ns"] = mean_slew(time, waves[net], vdd, rising, settled, net) * 1e9
        figures["rail_last"] = rail_last(time, waves, vdd, settled)
    return figures


# chain

CHAIN_WAVES = ["chain_in", "chain_out", "chain_copy"] + [f"chain{stage}" for stage in range(CHAIN_STAGES)]


def chain_figures(time, waves, vdd):
    """Input edges that reach the last stage and the pin, and the delays of each edge through the stages and at the pins.

    Both pins leave through inverting drivers, so a rising input falls at both.
    """
    inputs = sorted([(t, True) for t in edges(time, waves["chain_in"], vdd, True)]
                    + [(t, False) for t in edges(time, waves["chain_in"], vdd, False)])
    if [rising for _, rising in inputs] != [True, False]:
        raise FiguresError(f"chain_in makes {len(inputs)} edges, not a rise and then a fall")
    figures, through = {}, 0
    for k, (start, rising) in enumerate(inputs):
        stop = inputs[k + 1][0] if k + 1 < len(inputs) else time[-1]
        edge = "rise" if rising else "fall"

        def first(net, sense):
            found = [t for t in edges(time, waves[net], vdd, sense, start) if t < stop]
            return found[0] if found else None

        last, out, copy = first(f"chain{CHAIN_STAGES - 1}", rising), first("chain_out", not rising), first("chain_copy", not rising)
        if last is not None and out is not None:
            through += 1
            figures[f"inner_{edge}_delay_us"] = (last - start) * 1e6
        if out is not None and copy is not None:
            figures[f"{edge}_delay_us"] = (out - copy) * 1e6
        found = [s for stage in range(CHAIN_STAGES - 1) for s in slews(time, waves[f"chain{stage}"], vdd, rising, start)]
        if found:
            figures[f"slew_{edge}_ns"] = sum(found) / len(found) * 1e9
        source = slews(time, waves["chain_in"], vdd, rising, start)
        if source:
            figures[f"slew_in_{edge}_ns"] = source[0] * 1e9
    figures["edges_through"] = through
    return figures


# adder

ADDER_WAVES = (["adder_ki", "adder_rst"] + [f"adder_{name}{rail}" for name in OPERANDS for rail in RAILS]
               + [f"adder_{name}{rail}" for name in RESULTS for rail in RAILS] + ["adder_done"])


def at(time, volts, moment):
    return float(np.interp(moment, time, volts))


def adder_figures(time, waves, vdd):
    """Vectors whose sum, carry and done are right at the end of DATA and low at the end of the NULL after it, and the
    slowest cycle of the tester closing on the pins at half the supply."""
    rises = edges(time, waves["adder_ki"], vdd, True)
    falls = edges(time, waves["adder_ki"], vdd, False)
    if not rises or len(falls) != len(rises) or any(f <= r for r, f in zip(rises, falls)):
        raise FiguresError(f"adder_ki rises {len(rises)} times and falls {len(falls)} times, not in turn")
    ends = [*rises[1:], time[-1]]
    correct, cycles = 0, []
    for data, null, end in zip(rises, falls, ends):
        middle = (data + null) / 2
        bits = {}
        for name in OPERANDS:
            levels = [at(time, waves[f"adder_{name}{rail}"], middle) > MIDDLE * vdd for rail in RAILS]
            if levels.count(True) != 1:
                raise FiguresError(f"the tester gives {name} no single rail at {middle:.4g} s")
            bits[name] = levels.index(True)
        total = sum(bits.values())
        expected = {"s": total % 2, "cout": total // 2}
        high = [f"adder_{name}{value}" for name, value in expected.items()] + ["adder_done"]
        low = [f"adder_{name}{1 - value}" for name, value in expected.items()]
        right = (all(at(time, waves[net], null) >= SETTLED_HIGH * vdd for net in high)
                 and all(at(time, waves[net], null) <= SETTLED_LOW * vdd for net in low)
                 and all(at(time, waves[net], end) <= SETTLED_LOW * vdd for net in high + low))
        if not right:
            continue
        correct += 1
        taken = [next((t for t in edges(time, waves[net], vdd, True, data) if t < null), None) for net in high]
        given = [next((t for t in edges(time, waves[net], vdd, False, null) if t < end), None) for net in high]
        if None not in taken + given:
            cycles.append(max(taken) - data + max(given) - null)
    figures = {"correct_sums": correct}
    if cycles:
        figures["cycle_us"] = max(cycles) * 1e6
    return figures


BENCHES = {"ring": ("ring.txt", RING_WAVES, ring_figures), "chain": ("chain.txt", CHAIN_WAVES, chain_figures),
           "adder": ("adder.txt", ADDER_WAVES, adder_figures)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolt.figures")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("run_dir", type=Path)
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    name, names, figures_of = BENCHES[args.bench]
    try:
        time, waves = read_waves(args.run_dir / name, names)
        figures = figures_of(time, waves, args.vdd)
    except FiguresError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
