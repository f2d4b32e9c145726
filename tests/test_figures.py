from pathlib import Path

import numpy as np
import pytest

from yolt import figures
from yolt.figures import FiguresError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
VDD = 0.5
EDGE = 0.1                      # 0% to 100% ramp of every synthetic edge, in s
STEP = 0.01


def wave(time, changes, start=0.0):
    """Ramps between 0 and VDD at the (time, level) changes given, from the start level."""
    volts, level = np.full_like(time, start * VDD), start
    for at, to in sorted(changes):
        ramp = np.clip((time - at) / EDGE, 0, 1)
        volts = volts + (to - level) * VDD * ramp
        level = to
    return volts


def grid(stop):
    return np.arange(0, stop, STEP)


# stages of the ring

def rails(time, waves, start=(0, 0)):
    """Rail waves from [(time, rail, "data" or "null")]."""
    changes = {0: [], 1: []}
    for at, line, kind in waves:
        changes[line].append((at, 1 if kind == "data" else 0))
    return [wave(time, changes[line], start[line]) for line in (0, 1)]


def turns(count, first=2.0, lap=4.0):
    """count DATA waves, each followed by NULL, on alternate rails."""
    found = []
    for k in range(count):
        found += [(first + k * lap, k % 2, "data"), (first + k * lap + lap / 2, k % 2, "null")]
    return found


def judged(time, waves):
    found = figures.stage_waves(time, rails(time, waves), VDD, 1.0)
    return figures.alternates(found)


def test_stage_with_three_waves_on_both_rails_alternates():
    time = grid(20)
    assert judged(time, turns(3))


def test_stage_with_two_waves_does_not_alternate():
    time = grid(20)
    assert not judged(time, turns(2))


def test_stage_with_three_data_and_two_null_does_not_alternate():
    time = grid(20)
    assert not judged(time, turns(3)[:-1])


def test_stage_on_one_rail_does_not_alternate():
    time = grid(30)
    waves = [(2.0 + 4 * k, 0, kind) for k in range(4) for kind in ("data",)]
    waves += [(4.0 + 4 * k, 0, "null") for k in range(4)]
    assert not judged(time, waves)


def test_stage_with_both_rails_high_does_not_alternate():
    time = grid(30)
    waves = turns(4) + [(3.0, 1, "data"), (3.5, 1, "null")]
    assert figures.stage_waves(time, rails(time, sorted(waves)), VDD, 1.0) is None


def test_waves_before_the_release_are_not_counted():
    time = grid(20)
    found = figures.stage_waves(time, rails(time, turns(3)), VDD, 7.0)
    assert not figures.alternates(found)


def test_stage_held_in_data_at_the_release_starts_with_null():
    time = grid(30)
    waves = [(2.0, 1, "null")] + turns(3, first=4.0)
    found = figures.stage_waves(time, rails(time, waves, start=(0, 1)), VDD, 1.0)
    assert figures.alternates(found)


def test_laps_leave_out_the_first():
    time = grid(40)
    found = figures.stage_waves(time, rails(time, turns(4, first=2.0, lap=5.0)), VDD, 1.0)
    assert figures.laps(found) == pytest.approx([5.0, 5.0], abs=1e-6)


@pytest.mark.parametrize("periods, expected", [([4.0, 5.0, 4.5], 1), ([5.0, 4.0, 4.5], 0), ([4.0, 4.5, 5.0], 2),
                                               ([5.0, 5.0, 4.0], 0)])
def test_slowest_stage_is_the_longest_period(periods, expected):
    assert figures.slowest(periods) == expected


def test_slowest_of_nothing_fails():
    with pytest.raises(FiguresError):
        figures.slowest([])


# a whole ring from fixed gate delays

def ring_waves(stop=120.0, rail_delay=1.0, complete_delay=0.5, request_delay=0.3):
    """Rails, completions and requests of the macro's ring, stepped as events with fixed delays."""
    release = 2.0
    level = {f"ring{s}_rail{k}": 0 for s in range(3) for k in (0, 1)}
    level["ring0_rail1"] = 1
    for s in range(3):
        level[f"ring{s}_complete"] = int(level[f"ring{s}_rail0"] or level[f"ring{s}_rail1"])
        level[f"ring{s}_request"] = 1 - level[f"ring{s}_complete"]
    changes = {net: [] for net in level}
    now, pending = release, []

    def schedule(net, value, at):
        pending.append((at, net, value))

    def settle(at):
        for s in range(3):
            before, after = (s - 1) % 3, (s + 1) % 3
            for k in (0, 1):
                net = f"ring{s}_rail{k}"
                source = level[f"ring{before}_rail{1 - k if s == 0 else k}"]
                request = level[f"ring{after}_request"]
                target = level[net]
                if source == request:
                    target = source
                if target != level[net] and not any(n == net for _, n, _ in pending):
                    schedule(net, target, at + rail_delay)
            complete = int(level[f"ring{s}_rail0"] or level[f"ring{s}_rail1"])
            if complete != level[f"ring{s}_complete"] and not any(n == f"ring{s}_complete" for _, n, _ in pending):
                schedule(f"ring{s}_complete", complete, at + complete_delay)
            request = 1 - level[f"ring{s}_complete"]
            if request != level[f"ring{s}_request"] and not any(n == f"ring{s}_request" for _, n, _ in pending):
                schedule(f"ring{s}_request", request, at + request_delay)

    settle(now)
    while pending:
        pending.sort()
        at, net, value = pending.pop(0)
        if at > stop:
            break
        level[net] = value
        changes[net].append((at, value))
        settle(at)
    time = grid(stop)
    start = {net: (1 if net == "ring0_rail1" else 0) for net in level}
    for s in range(3):
        start[f"ring{s}_complete"] = 1 if s == 0 else 0
        start[f"ring{s}_request"] = 0 if s == 0 else 1
    waves = {net: wave(time, changes[net], start[net]) for net in level}
    waves["ring_rst"] = wave(time, [(release - EDGE, 0)], 1)
    return time, waves


def test_ring_of_fixed_delays_alternates_with_its_period():
    time, waves = ring_waves()
    found = figures.ring_figures(time, waves, VDD)
    assert found["stages_alternating"] == 3
    # Each half of a lap is a rail, a completion and a request delay, and a lap has six halves.
    assert found["period_us"] == pytest.approx(6 * 1.8e6, rel=0.01)
    assert found["rail_last"] == 0
    assert found["slew_ring1_request_rise_ns"] == pytest.approx(0.6 * EDGE * 1e9, rel=0.05)


def test_ring_whose_rail_waits_on_its_rail_input_is_counted():
    time, waves = ring_waves()
    # Stage 1 waits on its rail input once rail 1 of stage 0 comes three delays late.
    later = dict(waves)
    shift = int(3.0 / STEP)
    later["ring0_rail1"] = np.concatenate([np.full(shift, waves["ring0_rail1"][0]), waves["ring0_rail1"][:-shift]])
    assert figures.rail_last(time, later, VDD, 20.0) > 0


def test_ring_that_never_leaves_reset_has_no_alternating_stage():
    time = grid(60)
    waves = {net: np.zeros_like(time) for net in figures.RING_WAVES}
    for s in range(3):
        waves[f"ring{s}_request"] = np.full_like(time, VDD)
    waves["ring_rst"] = wave(time, [(2.0, 0)], 1)
    found = figures.ring_figures(time, waves, VDD)
    assert found == {"stages_alternating": 0}


def test_ring_without_a_release_fails():
    time, waves = ring_waves()
    waves["ring_rst"] = np.full_like(time, VDD)
    with pytest.raises(FiguresError, match="ring_rst falls 0 times"):
        figures.ring_figures(time, waves, VDD)


# chain

def chain_waves(stage_delay=1.0, driver_delay=3.0, stall_at=None):
    time = grid(400)
    rise, fall = 10.0, 200.0
    waves = {"chain_in": wave(time, [(rise, 1), (fall, 0)])}
    for stage in range(figures.CHAIN_STAGES):
        changes = [(rise + (stage + 1) * stage_delay, 1)]
        if stall_at is None or stage < stall_at:
            changes.append((fall + (stage + 1) * stage_delay, 0))
        waves[f"chain{stage}"] = wave(time, changes)
    last = [(at + driver_delay, 1 - to) for at, to in [(rise + 32 * stage_delay, 1), (fall + 32 * stage_delay, 0)]]
    if stall_at is not None:
        last = last[:1]
    waves["chain_out"] = wave(time, last, 1)
    waves["chain_copy"] = wave(time, [(rise + driver_delay, 0), (fall + driver_delay, 1)], 1)
    return time, waves


def test_chain_passes_both_edges_with_its_delays():
    time, waves = chain_waves()
    found = figures.chain_figures(time, waves, VDD)
    assert found["edges_through"] == 2
    assert found["inner_rise_delay_us"] == pytest.approx(32e6, rel=1e-3)
    assert found["fall_delay_us"] == pytest.approx(32e6, rel=1e-3)


def test_chain_that_holds_the_fall_passes_one_edge():
    time, waves = chain_waves(stall_at=20)
    found = figures.chain_figures(time, waves, VDD)
    assert found["edges_through"] == 1
    assert "fall_delay_us" not in found


def test_chain_with_one_input_edge_fails():
    time, waves = chain_waves()
    waves["chain_in"] = wave(time, [(10.0, 1)])
    with pytest.raises(FiguresError, match="not a rise and then a fall"):
        figures.chain_figures(time, waves, VDD)


# adder

def adder_waves(wrong=None, latency=(20.0, 30.0)):
    """Eight vectors of the tester, with the stage answering after the latencies given, and vector wrong given the
    other sum rail."""
    phase, first = 300.0, 40.0
    time = grid(first + 16 * phase)
    changes = {name: [] for name in figures.ADDER_WAVES}
    for v in range(8):
        data, null = first + 2 * v * phase, first + (2 * v + 1) * phase
        bits = {"a": v & 1, "b": v >> 1 & 1, "cin": v >> 2 & 1}
        total = sum(bits.values())
        results = {"s": total % 2, "cout": total // 2}
        if v == wrong:
            results["s"] = 1 - results["s"]
        high = ["adder_ki"] + [f"adder_{name}{bit}" for name, bit in bits.items()]
        answer = [f"adder_{name}{bit}" for name, bit in results.items()] + ["adder_done"]
        for net in high:
            changes[net] += [(data, 1), (null, 0)]
        for net in answer:
            changes[net] += [(data + latency[0], 1), (null + latency[1], 0)]
    return time, {net: wave(time, found) for net, found in changes.items()}


def test_adder_with_every_sum_right():
    time, waves = adder_waves()
    found = figures.adder_figures(time, waves, VDD)
    assert found["correct_sums"] == 8
    assert found["cycle_us"] == pytest.approx(50e6, rel=1e-3)


def test_adder_with_one_sum_on_the_wrong_rail():
    time, waves = adder_waves(wrong=5)
    assert figures.adder_figures(time, waves, VDD)["correct_sums"] == 7


def test_adder_whose_result_outlasts_the_null_phase():
    time, waves = adder_waves(latency=(20.0, 310.0))
    assert figures.adder_figures(time, waves, VDD)["correct_sums"] == 0


def test_adder_with_two_rails_of_an_operand_fails():
    time, waves = adder_waves()
    waves["adder_a0"] = np.maximum(waves["adder_a0"], waves["adder_a1"])
    with pytest.raises(FiguresError, match="no single rail"):
        figures.adder_figures(time, waves, VDD)


# wave files

def test_missing_wave_file_fails(tmp_path, capsys):
    assert figures.main(["ring", str(tmp_path), "--vdd", "0.5"]) == 1
    assert "there is no wave file" in capsys.readouterr().err


def test_garbled_wave_file_fails(tmp_path, capsys):
    (tmp_path / "chain.txt").write_text((CASES / "figures_garbled_waves.txt").read_text())
    assert figures.main(["chain", str(tmp_path), "--vdd", "0.5"]) == 1
    assert "figures:" in capsys.readouterr().err


def test_wave_file_short_of_a_column_fails(tmp_path):
    time, waves = ring_waves(stop=20)
    data = np.column_stack([time] + [waves[net] for net in figures.RING_WAVES[:-1]])
    np.savetxt(tmp_path / "ring.txt", data)
    with pytest.raises(FiguresError, match="columns"):
        figures.read_waves(tmp_path / "ring.txt", figures.RING_WAVES)


def test_ring_figures_printed_from_a_wave_file(tmp_path, capsys):
    time, waves = ring_waves()
    np.savetxt(tmp_path / "ring.txt", np.column_stack([time] + [waves[net] for net in figures.RING_WAVES]))
    assert figures.main(["ring", str(tmp_path), "--vdd", "0.5"]) == 0
    assert "stages_alternating = 3\n" in capsys.readouterr().out
