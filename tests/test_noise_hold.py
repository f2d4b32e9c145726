import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/noise_hold.sp"
STANDIN = ROOT / "tests/cases/noise_hold_standin.spice"
SIGMA = 18e-3
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)

# The trial bench has a name of its own, so that the locked noise_hold rows are not judged on these short runs and
# the exit status is the run's alone.
BENCH = "noise_hold_trial"

# TH22 switches in well under a microsecond at tt 125 C, so a 20 us settle and 10 us holds keep each run short.
SHORT = ["--corner", "tt", "--at", "temp=125", "--at", "settle=20u", "--at", "hold=10u"]


def simulate(folder, deck=DECK):
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "central.toml"
    config.write_text(f'include = "signoff/central.toml"\n\n[[bench]]\nname = "{BENCH}"\ndeck = "{deck}"\n')
    out = folder / "out"
    result = subprocess.run(["signoff", "sim", str(config), BENCH, *SHORT, "-j", "1", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    logs = "".join(path.read_text() for path in sorted(out.glob(f"spec/{BENCH}/*/run.log")))
    return result, {name: float(value) for name, value in FIGURE.findall(logs) if name.startswith("th22_")}


def run_standin(folder, deck=None, departures=(0, 0, 0), sigma=None, settle="20u", extra=""):
    """Run the bench on the behavioural stand-ins in plain ngspice."""
    text = (deck or DECK.read_text()).replace("settle=200u", f"settle={settle}")
    if sigma is not None:
        text = text.replace("sigma=18m", f"sigma={sigma}")
    cells = STANDIN.read_text().replace("depart_a=0 depart_b=0 depart_c=0",
                                        "depart_a={} depart_b={} depart_c={}".format(*departures))
    body, end = text.rsplit(".end", 1)
    assert not end.strip()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(f"{body}\n.option seed=1\n{cells}\n{extra}\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def standin(folder, deck=None, **options):
    result, figures = run_standin(folder, deck, **options)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"^Error|failed", result.stdout, re.M), result.stdout
    return figures


def inputs(text):
    return re.findall(r"^x(\w+) \1 level_\1 hold_input", text, re.M)


def louder(text, name, sigma):
    """The bench with one input's noise source at another sigma, through a copy of the input subcircuit."""
    subckt = re.search(r"^\.subckt hold_input .*?^\.ends\n", text, re.S | re.M)[0]
    copy = subckt.replace(".subckt hold_input", f".subckt hold_input_{sigma}").replace("{sigma}", sigma)
    line = re.compile(rf"^(x{name} {name} level_{name}) hold_input\b", re.M)
    assert line.search(text), name
    return line.sub(rf"\1 hold_input_{sigma}", text).replace(subckt, subckt + copy)


# repeatability on the extracted cells

def test_one_seed_gives_the_same_figures(tmp_path):
    first, figures = simulate(tmp_path / "first")
    second, again = simulate(tmp_path / "second")
    assert first.returncode == 0, first.stdout + first.stderr
    assert second.returncode == 0, second.stdout + second.stderr
    assert {"th22_flips", "th22_excursion_mv"} <= figures.keys()
    assert figures == again


# noise amplitude

def test_input_noise_is_18_mv_rms_over_every_hold_window(tmp_path):
    text = DECK.read_text()
    names = inputs(text)
    assert len(names) == 26
    probes = " ".join(f"v({name})-v(level_{name})" for name in names)
    extra = f".control\nset wr_singlescale\nwrdata noise.txt {probes}\nprint window_from window_to\n.endc"
    figures = standin(tmp_path, extra=extra)

    # Sample each 10 ns value at its middle, where the held level has no edge nearby.
    window = figures["window_from"], figures["window_to"]
    data = np.loadtxt(tmp_path / "noise.txt")
    middles = np.arange(window[0] + 5e-9, window[1], 10e-9)
    assert len(middles) >= 4000
    sigmas = [np.interp(middles, data[:, 0], column).std() for column in data[:, 1:].T]
    assert len(sigmas) == len(names)
    for name, sigma in zip(names, sigmas):
        assert abs(sigma / SIGMA - 1) < 0.1, f"{name}: {sigma * 1e3:.2f} mV rms"

    # The bench's own least and greatest against this second measurement
    assert abs(figures["noise_least_mv"] / (1e3 * min(sigmas)) - 1) < 0.02
    assert abs(figures["noise_greatest_mv"] / (1e3 * max(sigmas)) - 1) < 0.02


@pytest.mark.parametrize("quiet, loud", [("a_th22_10_low", "c_th23_010_high"), ("c_th23_010_high", "a_th22_10_low")])
def test_least_and_greatest_noise_in_either_order(tmp_path, quiet, loud):
    text = louder(louder(DECK.read_text(), quiet, "9m"), loud, "30m")
    figures = standin(tmp_path, text)
    assert abs(figures["noise_least_mv"] / 9 - 1) < 0.1
    assert abs(figures["noise_greatest_mv"] / 30 - 1) < 0.1


# flips and excursions, on stand-ins whose departure in each window is known

@pytest.mark.parametrize("departures", [(0.02, 0.03, 0.04), (0.04, 0.03, 0.02)])
def test_greatest_excursion_in_either_order(tmp_path, departures):
    figures = standin(tmp_path, departures=departures, sigma=0)
    assert figures["th22_excursion_mv"] == pytest.approx(1e3 * max(departures[:2]), abs=0.1)
    assert figures["th23_excursion_mv"] == pytest.approx(1e3 * max(departures), abs=0.1)
    assert figures["th22_flips"] == 0 and figures["th23_flips"] == 0


def test_departure_just_past_mid_rail_is_a_flip(tmp_path):
    figures = standin(tmp_path, departures=(0.26, 0.24, 0.24), sigma=0)
    assert figures["th22_flips"] == 2
    assert figures["th23_flips"] == 2
    assert figures["th22_excursion_mv"] == pytest.approx(260, abs=0.1)


def test_departure_just_short_of_mid_rail_is_held(tmp_path):
    figures = standin(tmp_path, departures=(0.24, 0.24, 0.24), sigma=0)
    assert figures["th22_flips"] == 0 and figures["th23_flips"] == 0
    assert figures["th23_excursion_mv"] == pytest.approx(240, abs=0.1)


# missing or garbled input

def test_missing_probe_fails_without_figures(tmp_path):
    text = DECK.read_text()
    assert "v(y_th22_$held)" in text
    deck = tmp_path / "noise_hold.sp"
    deck.write_text(text.replace("v(y_th22_$held)", "v(y_th22_absent_$held)"))
    result, figures = simulate(tmp_path, deck)
    assert result.returncode != 0
    assert "y_th22_absent" in result.stdout
    assert not re.search(r"th22_flips\s*=", result.stdout)
    assert "th22_flips" not in figures


def test_garbled_input_level_fails(tmp_path):
    text = DECK.read_text()
    assert "third=1" in text
    deck = tmp_path / "noise_hold.sp"
    deck.write_text(text.replace("third=1", "third=%%%", 1))
    result, figures = simulate(tmp_path, deck)
    assert result.returncode != 0
    assert "th22_flips" not in figures


def test_missing_noise_probe_prints_no_noise_figures(tmp_path):
    text = DECK.read_text()
    line = "xc_th23_010_high c_th23_010_high level_c_th23_010_high hold_input"
    assert line in text
    result, figures = run_standin(tmp_path, text.replace(line, line.replace("level_c_th23", "absent_c_th23")))
    assert "rms_c_th23_010_high" in result.stdout and "failed" in result.stdout
    assert "noise_least_mv" not in figures and "noise_greatest_mv" not in figures
    assert "th23_flips" in figures


# the judged lists against the copies in the deck

def test_every_copy_and_input_is_judged():
    text = DECK.read_text()
    copies = re.findall(r"^x(th2[23])_(\w+) .* yolt_\1_1$", text, re.M)
    loops = re.findall(r"^foreach held (.*)\n\s+meas tran (th2[23])_", text, re.M)
    judged = [(cell, held) for words, cell in loops for held in words.split()]
    assert len(copies) == 10
    assert sorted(judged) == sorted(copies)
    listed = re.search(r"^foreach input (.*)$", text, re.M)[1].split()
    assert sorted(listed) == sorted(inputs(text))
