import re
from pathlib import Path

import numpy as np
import pytest

from yolt import figures, vmin
from yolt.characterise import CORNERS, GMIN
from yolt.paths import read_block, read_spef
from yolt.period import Library, interpolate, net_loads
from yolt.vmin import Lowest, Run, VminError

ROOT = Path(__file__).resolve().parent.parent
LOWER = vmin.LOWER_GMIN


def result(corner, supply, runs, gmin=GMIN, period=10.0, role="sweep", window=vmin.WINDOW, steps=vmin.STEPS_PER_DELAY):
    return Run(corner, gmin, window, steps, supply, 1.0, 3 if runs else 1, period if runs else None, 5.0 if runs else None,
               runs, role)


# supply list

def test_supplies_step_down_from_the_top_in_whole_millivolts():
    found = vmin.supplies()
    assert found[0] == 0.50 and found[-1] == 0.05 and len(found) == 46
    assert all(round((high - low) * 1000) == 10 for high, low in zip(found, found[1:]))
    assert vmin.tag(0.07) == "0070mv" and vmin.tag(0.5) == "0500mv"


# vmin pick

def test_vmin_is_the_bottom_of_the_span_from_the_top():
    assert vmin.lowest({0.50: True, 0.49: True, 0.48: False, 0.47: False}) == Lowest(0.49, True, ())


def test_unequal_results_in_both_orders():
    assert vmin.lowest({0.50: True, 0.49: False}) == Lowest(0.50, True, ())
    assert vmin.lowest({0.49: False, 0.50: True}) == Lowest(0.50, True, ())
    assert vmin.lowest({0.50: False, 0.49: True}) == Lowest(None, False, (0.49,))
    assert vmin.lowest({0.49: True, 0.50: False}) == Lowest(None, False, (0.49,))


def test_supply_that_runs_below_a_stop_is_reported_and_not_taken():
    found = vmin.lowest({0.50: True, 0.49: False, 0.48: True, 0.47: False})
    assert found == Lowest(0.50, True, (0.48,))
    assert "runs again at 0.48 V" in vmin.describe("tt", found, [0.50, 0.49, 0.48, 0.47])


def test_sweep_whose_lowest_supply_runs_does_not_reach_vmin():
    found = vmin.lowest({0.50: True, 0.49: True})
    assert not found.reached
    assert "vmin was not reached" in vmin.describe("ss", found, [0.50, 0.49])
    with pytest.raises(VminError, match="not reached"):
        vmin.study(lambda corner, supply, gmin, window, role, steps: result(corner, supply, True, gmin), [0.50, 0.49], 2)


def test_sweep_where_no_supply_runs():
    found = vmin.lowest({0.50: False, 0.49: False})
    assert found == Lowest(None, False, ())
    assert "runs at no supply" in vmin.describe("tt", found, [0.50, 0.49])
    with pytest.raises(VminError, match="runs at no supply"):
        vmin.study(lambda corner, supply, gmin, window, role, steps: result(corner, supply, False, gmin), [0.50, 0.49], 2)


def test_empty_sweep_fails():
    with pytest.raises(VminError, match="no supplies"):
        vmin.lowest({})


# study with the cross-check

def fake_runner(bottom, check_bottom, calls):
    """A ring that runs down to bottom[corner] in the sweeps and to check_bottom[corner] in the cross-checks."""
    def runner(corner, supply, gmin, window, role, steps):
        calls.append((corner, supply, gmin, window, role, steps))
        limit = check_bottom[corner] if role == "cross-check" else bottom[corner]
        period = 10.0 * (1.02 if role == "step-check" else 1)
        return result(corner, supply, supply >= limit - 1e-9, gmin, period, role, window, steps)
    return runner


def test_cross_check_that_stops_keeps_vmin():
    calls = []
    runs, lines, vmins, misses = vmin.study(fake_runner({"tt": 0.48, "ss": 0.47}, {"tt": 0.48, "ss": 0.47}, calls),
                                            [0.50, 0.49, 0.48, 0.47, 0.46], 2)
    assert vmins == {"tt": 0.48, "ss": 0.47}
    assert ("tt", 0.47, LOWER, 10 * vmin.WINDOW, "cross-check", 4) in calls
    assert ("ss", 0.46, LOWER, 10 * vmin.WINDOW, "cross-check", 4) in calls
    assert ("tt", 0.48, GMIN, vmin.WINDOW, "step-check", 20) in calls
    assert "tt: at 0.48 V with 5 times finer steps the period moves by +2.0% and the energy per cycle from 5 to 5 fJ" in lines
    assert "tt: the cross-check at 0.47 V, over 2000 delays at gmin 1e-19, stops with 1 of 3 stages alternating" in lines
    assert misses == []


def test_cross_check_that_runs_moves_vmin_down_and_says_so():
    calls = []
    _, lines, vmins, _ = vmin.study(fake_runner({"tt": 0.48, "ss": 0.48}, {"tt": 0.46, "ss": 0.48}, calls),
                                    [0.50, 0.49, 0.48, 0.47, 0.46, 0.45], 2)
    assert vmins == {"tt": 0.46, "ss": 0.48}
    assert "tt: the cross-check runs at 0.47 V, so vmin moves down to 0.47 V" in lines
    assert "tt: the cross-check runs at 0.46 V, so vmin moves down to 0.46 V" in lines
    assert "tt: vmin 0.46 V" in lines
    # the step check at a vmin that the cross-check moved reruns the cross-check's run
    assert ("tt", 0.46, LOWER, 10 * vmin.WINDOW, "step-check", 20) in calls


def test_cross_check_past_the_bottom_fails():
    with pytest.raises(VminError, match="past the bottom"):
        vmin.study(fake_runner({"tt": 0.49, "ss": 0.49}, {"tt": 0.0, "ss": 0.0}, []), [0.50, 0.49, 0.48], 2)


# gmin sweep

def sweep(periods):
    return {supply: result("ss", supply, period is not None, period=period or 1.0) for supply, period in periods.items()}


def test_period_move_just_under_and_just_past_the_limit():
    assert vmin.gmin_misses(sweep({0.5: 100.0}), sweep({0.5: 100.99})) == []
    assert vmin.gmin_misses(sweep({0.5: 100.0}), sweep({0.5: 101.01})) == ["miss:gmin_period:ss:0500mv"]


def test_period_move_in_both_orders():
    assert vmin.gmin_misses(sweep({0.4: 100.0}), sweep({0.4: 98.9})) == ["miss:gmin_period:ss:0400mv"]
    assert vmin.gmin_misses(sweep({0.4: 98.9}), sweep({0.4: 100.0})) == ["miss:gmin_period:ss:0400mv"]


def test_ring_that_runs_at_one_gmin_only_is_a_miss():
    assert vmin.gmin_misses(sweep({0.1: 100.0}), sweep({0.1: None})) == ["miss:gmin_period:ss:0100mv"]
    assert vmin.gmin_misses(sweep({0.1: None}), sweep({0.1: 100.0})) == ["miss:gmin_period:ss:0100mv"]
    assert vmin.gmin_misses(sweep({0.1: None}), sweep({0.1: None})) == []


def test_sweeps_with_different_supplies_fail():
    with pytest.raises(VminError, match="differ"):
        vmin.gmin_misses(sweep({0.5: 1.0, 0.49: 1.0}), sweep({0.5: 1.0}))


def test_check_names_unlisted_and_stale_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# rows\nmiss:gmin_period:ss:0100mv   old\nmiss:ring_period:tt   other\n")
    assert vmin.check(["miss:gmin_period:ss:0100mv"], pending) == []
    complaints = vmin.check(["miss:gmin_period:ss:0090mv"], pending)
    assert any("0090mv is a miss" in text for text in complaints)
    assert any("0100mv is listed" in text for text in complaints)
    with pytest.raises(VminError, match="no pending list"):
        vmin.check([], tmp_path / "missing")


# probe log

def write(path, text):
    path.write_text(text)
    return path


def test_probe_gives_its_second_pass(tmp_path):
    log = write(tmp_path / "probe.log", "settled = 5.0e-01\nth22_delay = 2.4e-07 targ=1\nth22_delay = 2.3e-07 targ=2\n")
    assert vmin.probe_delay(log) == 2.3e-07


def test_probe_that_did_not_rise_as_a_th22_stops_the_supply(tmp_path):
    log = write(tmp_path / "probe.log", "settled = 1.0e-02\nError: RHS \"th22_delay / 200\" invalid\n")
    assert vmin.probe_delay(log) is None
    # risen on A alone, so that the output's rise comes before B's
    log = write(tmp_path / "probe.log", "settled = 1.07e-01\nError: measure  th22_delay  trig(TARG) : out of interval\n")
    assert vmin.probe_delay(log) is None
    # risen as B was still ramping, so that the second pass has no window
    log = write(tmp_path / "probe.log", "settled = 4.51e-02\nError: TSTEP is invalid, must be greater than zero.\n"
                "th22_delay = -2.775447e-10 targ= 1.022246e-08 trig= 1.050000e-08\n"
                "th22_delay = -2.775447e-10 targ= 1.022246e-08 trig= 1.050000e-08\n")
    assert vmin.probe_delay(log) is None


def test_missing_or_garbled_probe_log_fails(tmp_path):
    with pytest.raises(VminError, match="no probe log"):
        vmin.probe_delay(tmp_path / "probe.log")
    cases = ["th22_delay = 2.4e-07\nth22_delay = 2.3e-07\n",
             "settled = 5.0e-01\nth22_delay = 2.4e-07\n",
             "settled = 5.0e-01\nth22_delay = 2.4e-07\nth22_delay = nonsense\n",
             "settled = 5.0e-01\nth22_delay = 2.4e-07\nth22_delay = -1e-07\n",
             "settled = half\n", ""]
    for text in cases:
        with pytest.raises(VminError):
            vmin.probe_delay(write(tmp_path / "probe.log", text))


# ring waves

def test_missing_or_garbled_wave_file_fails(tmp_path):
    with pytest.raises(figures.FiguresError, match="no wave file"):
        vmin.ring_result("tt", GMIN, vmin.WINDOW, 0.5, 2e-7, tmp_path / "ring.txt")
    (tmp_path / "ring.txt").write_text("0 0.5 0 0\n1e-9 0.5 0 0\n")
    with pytest.raises(figures.FiguresError, match="columns"):
        vmin.ring_result("tt", GMIN, vmin.WINDOW, 0.5, 2e-7, tmp_path / "ring.txt")


def test_energy_per_lap_against_a_hand_calculation():
    # 2 uA drawn from the supply for 3 laps of 10 us at 0.5 V is 10 pJ a lap
    time = np.linspace(0, 40e-6, 401)
    amperes = np.full_like(time, -2e-6)
    assert vmin.energy(time, amperes, [5e-6, 15e-6, 25e-6, 35e-6], 0.5) == pytest.approx(10e-12, rel=1e-9)
    # a current that flows back into the supply gives a negative figure, not the same one
    assert vmin.energy(time, -amperes, [5e-6, 15e-6, 25e-6, 35e-6], 0.5) == pytest.approx(-10e-12, rel=1e-9)


# decks

def test_ring_deck_runs_the_window_in_delays():
    part = "\n".join([".subckt yolt_macro_ring ring_rst ring_out vpwr vdivide vgnd",
                      "xring_stage0_request a vgnd vgnd vpwr vpwr b yolt_inv_1", ".ends"])
    deck = vmin.ring_deck(CORNERS["ss"], 0.3, LOWER, 1e-3, 2000, part)
    assert re.search(r"^tran 0\.00025 2\.02 0 0\.00025$", deck, re.M)
    finer = vmin.ring_deck(CORNERS["ss"], 0.3, LOWER, 1e-3, 2000, part, 20)
    assert re.search(r"^tran 5e-05 2\.02 0 5e-05$", finer, re.M)
    assert "vrst ring_rst 0 pwl(0 0.3 0.02 0.3 0.0201 0)" in deck
    assert ".option seed=1 gmin=1e-19 method=gear klu" in deck and ".temp -40" in deck
    assert "build/extracted/yolt_inv_1.spice" in deck
    assert "i(vpwr)" in deck and "xring ring_rst ring_out vpwr vdivide 0 yolt_macro_ring" in deck


def test_probe_deck_times_b_to_y_at_half_the_supply():
    deck = vmin.probe_deck(CORNERS["tt"], 0.2, GMIN)
    assert "meas tran th22_delay trig v(probe_b) val=0.1 rise=1 targ v(probe_y) val=0.1 rise=1" in deck
    assert "xprobe probe_a probe_b 0 0 vpwr vpwr probe_y yolt_th22_1" in deck
    assert "set num_threads=1" in deck


# record

def test_record_round_trip(tmp_path):
    runs = [result("tt", 0.5, True), result("ss", 0.12, False, role="cross-check", gmin=LOWER, window=2000),
            result("ss", 0.13, True, role="step-check", steps=20)]
    vmin.write_record(tmp_path / "vmin.csv", runs, "test")
    assert (tmp_path / "vmin.csv").read_text().startswith("# Generated by python -m yolt.vmin")
    assert vmin.read_record(tmp_path / "vmin.csv") == runs


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(VminError, match="no record"):
        vmin.read_record(tmp_path / "vmin.csv")
    vmin.write_record(tmp_path / "vmin.csv", [result("tt", 0.5, True)], "test")
    text = (tmp_path / "vmin.csv").read_text()
    for garbled in (text.replace("True", "yes"), text.replace(",sweep", ",other"), text.replace("0.5,", "half,"),
                    text.replace("supply_v", "supply")):
        (tmp_path / "vmin.csv").write_text(garbled)
        with pytest.raises(VminError):
            vmin.read_record(tmp_path / "vmin.csv")


# the committed run

RECORD = ROOT / "doc/vmin.csv"


def test_results_hold_the_table_of_the_committed_run():
    assert vmin.table(vmin.read_record(RECORD)) in (ROOT / "doc/results.rst").read_text()


def test_pending_lists_the_gmin_misses_of_the_committed_run():
    runs = vmin.read_record(RECORD)
    found = vmin.gmin_misses(vmin.sweep_of(runs, "ss", GMIN), vmin.sweep_of(runs, "ss", LOWER))
    assert vmin.check(found, ROOT / "signoff/pending") == []


def test_window_delay_at_half_a_volt_against_the_liberty_table():
    # The probe's 1 ns ramp lies below the grid, so the table is read at its fastest slew, 5 fF into the B arc.
    runs = vmin.read_record(RECORD)
    for corner, name in (("tt", "lib/yolt_tt_0p50v_25c.lib"), ("ss", "lib/yolt_ss_0p50v_n40c.lib")):
        library = Library(ROOT / name)
        table_us = library.delay("yolt_th22_1", "B", "rise", library.slews[0], 5.0) / 1000
        measured = vmin.sweep_of(runs, corner, GMIN)[0.5].th22_delay_us
        assert abs(measured / table_us - 1) < 0.15, (corner, measured, table_us)


def test_energy_per_cycle_at_half_a_volt_against_the_liberty_sum():
    # Each lap moves one rail, the completion and the request of every stage up and down once. The rail moves on its
    # B arc, and each rail carries the token on every other lap.
    block = read_block(ROOT / "build/macro/yolt_macro.v")
    wires = read_spef(ROOT / "build/yolt_macro/yolt_macro.spef")
    runs = vmin.read_record(RECORD)
    for corner, name in (("tt", "lib/yolt_tt_0p50v_25c.lib"), ("ss", "lib/yolt_ss_0p50v_n40c.lib")):
        library = Library(ROOT / name)
        loads, cells = net_loads(block, wires, library), block[0]

        def internal(instance, pin, net):
            _, arcs = library.cell(cells[instance])
            return sum(interpolate(library.slews, library.loads, arcs[pin, edge]["energy"], library.slews[0], loads[net])
                       for edge in ("rise", "fall"))

        total = 0.0
        for stage in range(figures.RING_STAGES):
            rails = [f"ring{stage}_rail{line}" for line in figures.RAILS]
            swung = sum(loads[net] for net in rails) / 2 + loads[f"ring{stage}_complete"] + loads[f"ring{stage}_request"]
            total += swung * 0.5 ** 2
            total += internal(f"ring_stage{stage}_complete", "A", f"ring{stage}_complete")
            total += internal(f"ring_stage{stage}_request", "A", f"ring{stage}_request")
            total += sum(internal(f"ring_stage{stage}_rail{line}", "B", rails[line]) for line in figures.RAILS) / 2
        measured = vmin.sweep_of(runs, corner, GMIN)[0.5].energy_fj
        assert abs(measured / total - 1) < 0.1, (corner, measured, total)
