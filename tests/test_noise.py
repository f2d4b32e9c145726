import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests/cases/noise_standin.spice"
SIGMA = 18e-3
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)

# The trial bench has a name of its own, so that the locked noise rows are not judged on these short runs and the
# exit status is the run's alone.
BENCH = "noise_trial"

# TH22 switches in well under a microsecond at tt 125 C, so a 20 us settle and 10 us holds keep each run short.
SHORT = ["--corner", "tt", "--at", "temp=125", "--at", "settle=20u", "--at", "hold=10u"]


@dataclass(frozen=True)
class Deck:
    cell: str
    copies: int
    inputs: int
    quiet: str
    loud: str
    unequal: tuple

    @property
    def path(self):
        return ROOT / f"benches/noise_{self.cell}.sp"

    def text(self):
        return self.path.read_text()

    def __str__(self):
        return self.cell


TH22 = Deck("th22", copies=4, inputs=8, quiet="a_th22_10_low", loud="b_th22_01_high",
            unequal=((0.02, 0.03, 0), (0.03, 0.02, 0)))
TH23 = Deck("th23", copies=6, inputs=18, quiet="a_th23_100_low", loud="c_th23_010_high",
            unequal=((0.02, 0.03, 0.04), (0.04, 0.03, 0.02)))
DECKS = [TH22, TH23]
each_deck = pytest.mark.parametrize("deck", DECKS, ids=str)


def spec_limit(row, bound):
    for name in ("central.limits.toml", "central.toml"):
        for spec in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            if spec["name"] == row:
                return spec[bound]
    raise KeyError(row)


def simulate(folder, deck, text=None):
    folder.mkdir(parents=True, exist_ok=True)
    path = deck.path
    if text is not None:
        path = folder / deck.path.name
        path.write_text(text)
    config = folder / "central.toml"
    config.write_text(f'include = "signoff/central.toml"\n\n[[bench]]\nname = "{BENCH}"\ndeck = "{path}"\n')
    out = folder / "out"
    result = subprocess.run(["signoff", "sim", str(config), BENCH, *SHORT, "-j", "1", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    logs = "".join(log.read_text() for log in sorted(out.glob(f"spec/{BENCH}/*/run.log")))
    return result, {name: float(value) for name, value in FIGURE.findall(logs)}


def run_standin(folder, deck, text=None, departures=(0, 0, 0), sigma=None, settle="20u", extra=""):
    """Run a deck on the behavioural stand-ins in plain ngspice."""
    text = (text or deck.text()).replace("settle=200u", f"settle={settle}")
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


def standin(folder, deck, text=None, **options):
    result, figures = run_standin(folder, deck, text, **options)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"^Error|failed", result.stdout, re.M), result.stdout
    return figures


def inputs(text):
    return re.findall(r"^x(\w+) \1 level_\1 hold_input", text, re.M)


def louder(text, name, sigma):
    """A deck with one input's noise source at another sigma, through a copy of the input subcircuit."""
    subckt = re.search(r"^\.subckt hold_input .*?^\.ends\n", text, re.S | re.M)[0]
    copy_name = "hold_input_" + sigma.replace(".", "p")
    copy = subckt.replace(".subckt hold_input", f".subckt {copy_name}").replace("{sigma}", sigma)
    line = re.compile(rf"^(x{name} {name} level_{name}) hold_input\b", re.M)
    assert line.search(text), name
    return line.sub(rf"\1 {copy_name}", text).replace(subckt, subckt + copy)


# repeatability on the extracted cells

@each_deck
def test_one_seed_gives_the_same_figures(tmp_path, deck):
    first, figures = simulate(tmp_path / "first", deck)
    second, again = simulate(tmp_path / "second", deck)
    assert first.returncode == 0, first.stdout + first.stderr
    assert second.returncode == 0, second.stdout + second.stderr
    assert {"flips", "excursion_mv", "noise_least_mv", "noise_greatest_mv"} <= figures.keys()
    assert figures == again


# the two decks share their stimulus and measures

def shared_parts(text):
    params = re.findall(r"^\.(?:c?s?param|tran) .*$", text, re.M)
    subckt = re.search(r"^\.subckt hold_input .*?^\.ends$", text, re.S | re.M)[0]
    control = re.search(r"^\.control$.*^\.endc$", text, re.S | re.M)[0]
    control = re.sub(r"^(foreach \w+) .*$", r"\1", control, flags=re.M)
    control = re.sub(r"^(if \w+ eq) \d+$", r"\1", control, flags=re.M)
    return params, subckt, re.sub(r"th2[23]", "cell", control)


def test_decks_share_parameters_input_and_window():
    th22, th23 = (shared_parts(deck.text()) for deck in DECKS)
    params, subckt, control = th22
    assert any(line.startswith(".param settle=") for line in params)
    assert any(line.startswith(".csparam window_from=") for line in params)
    assert "trrandom(2 {step} {window_start} {sigma} 0)" in subckt
    assert "meas tran rms_$input rms" in control
    assert th22 == th23


def test_shared_part_check_sees_a_changed_window():
    text = TH23.text()
    assert ".param settle=200u hold=50u" in text
    changed = text.replace(".param settle=200u hold=50u", ".param settle=200u hold=60u")
    assert shared_parts(TH22.text()) != shared_parts(changed)


# noise amplitude

@each_deck
def test_input_noise_is_18_mv_rms_over_every_hold_window(tmp_path, deck):
    names = inputs(deck.text())
    assert len(names) == deck.inputs
    probes = " ".join(f"v({name})-v(level_{name})" for name in names)
    extra = f".control\nset wr_singlescale\nwrdata noise.txt {probes}\nprint window_from window_to\n.endc"
    figures = standin(tmp_path, deck, extra=extra)

    # Sample each 10 ns value at its middle, where the held level has no edge nearby.
    window = figures["window_from"], figures["window_to"]
    data = np.loadtxt(tmp_path / "noise.txt")
    middles = np.arange(window[0] + 5e-9, window[1], 10e-9)
    assert len(middles) >= 4000
    sigmas = [np.interp(middles, data[:, 0], column).std() for column in data[:, 1:].T]
    assert len(sigmas) == len(names)
    for name, sigma in zip(names, sigmas):
        assert abs(sigma / SIGMA - 1) < 0.1, f"{name}: {sigma * 1e3:.2f} mV rms"

    # the deck's own least and greatest against this second measurement
    assert abs(figures["noise_least_mv"] / (1e3 * min(sigmas)) - 1) < 0.02
    assert abs(figures["noise_greatest_mv"] / (1e3 * max(sigmas)) - 1) < 0.02


@each_deck
@pytest.mark.parametrize("swapped", [False, True], ids=["quiet_first", "loud_first"])
def test_least_and_greatest_noise_in_either_order(tmp_path, deck, swapped):
    quiet, loud = (deck.loud, deck.quiet) if swapped else (deck.quiet, deck.loud)
    figures = standin(tmp_path, deck, louder(louder(deck.text(), quiet, "9m"), loud, "30m"))
    assert abs(figures["noise_least_mv"] / 9 - 1) < 0.1
    assert abs(figures["noise_greatest_mv"] / 30 - 1) < 0.1


# One input 3% past or short of each noise limit. The rms of one input over its window came within 2% of its sigma
# in these runs, so each case lands on its own side of the limit.
@each_deck
@pytest.mark.parametrize("bound, figure, scale, outside", [
    ("min", "noise_least_mv", 0.97, True), ("min", "noise_least_mv", 1.03, False),
    ("max", "noise_greatest_mv", 1.03, True), ("max", "noise_greatest_mv", 0.97, False),
])
def test_noise_either_side_of_its_limit(tmp_path, deck, bound, figure, scale, outside):
    side = "least" if bound == "min" else "greatest"
    limit = spec_limit(f"noise_{deck.cell}_input_{side}", bound)
    figures = standin(tmp_path, deck, louder(deck.text(), deck.quiet, f"{limit * scale:.3f}m"))
    past = figures[figure] < limit if bound == "min" else figures[figure] > limit
    assert past == outside, f"{figure} = {figures[figure]} against {limit}"


# flips and excursions, on stand-ins whose departure in each window is known

@each_deck
@pytest.mark.parametrize("order", [0, 1], ids=["rising", "falling"])
def test_greatest_excursion_in_either_order(tmp_path, deck, order):
    departures = deck.unequal[order]
    figures = standin(tmp_path, deck, departures=departures, sigma=0)
    assert figures["excursion_mv"] == pytest.approx(1e3 * max(departures), abs=0.1)
    assert figures["flips"] == 0


@each_deck
@pytest.mark.parametrize("departure", [0.0495, 0.0505])
def test_excursion_either_side_of_its_limit(tmp_path, deck, departure):
    limit = spec_limit(f"noise_hold_{deck.cell}_excursion", "max")
    figures = standin(tmp_path, deck, departures=(departure, 0.01, 0.01), sigma=0)
    assert figures["excursion_mv"] == pytest.approx(1e3 * departure, abs=0.1)
    assert (figures["excursion_mv"] > limit) == (departure > limit / 1e3)


@each_deck
def test_departure_just_past_mid_rail_is_a_flip(tmp_path, deck):
    figures = standin(tmp_path, deck, departures=(0.26, 0.24, 0.24), sigma=0)
    assert figures["flips"] == 2
    assert figures["excursion_mv"] == pytest.approx(260, abs=0.1)


@each_deck
def test_departure_just_short_of_mid_rail_is_held(tmp_path, deck):
    figures = standin(tmp_path, deck, departures=(0.24, 0.24, 0.24), sigma=0)
    assert figures["flips"] == 0
    assert figures["excursion_mv"] == pytest.approx(240, abs=0.1)


# missing or garbled input

@each_deck
def test_missing_probe_fails_without_figures(tmp_path, deck):
    text = deck.text()
    probe = f"v(y_{deck.cell}_$held)"
    assert probe in text
    result, figures = simulate(tmp_path, deck, text.replace(probe, f"v(y_{deck.cell}_absent_$held)"))
    assert result.returncode != 0
    assert f"y_{deck.cell}_absent" in result.stdout
    assert not re.search(r"^\s*flips\s*=", result.stdout, re.M)
    assert "flips" not in figures and "excursion_mv" not in figures


@each_deck
def test_garbled_input_level_fails(tmp_path, deck):
    text = deck.text()
    assert "third=1" in text
    result, figures = simulate(tmp_path, deck, text.replace("third=1", "third=%%%", 1))
    assert result.returncode != 0
    assert "flips" not in figures


@each_deck
def test_missing_noise_probe_prints_no_noise_figures(tmp_path, deck):
    text = deck.text()
    last = inputs(text)[-1]
    line = f"x{last} {last} level_{last} hold_input"
    assert line in text
    result, figures = run_standin(tmp_path, deck, text.replace(line, line.replace(f"level_{last}", f"absent_{last}")))
    assert f"rms_{last}" in result.stdout and "failed" in result.stdout
    assert "noise_least_mv" not in figures and "noise_greatest_mv" not in figures
    assert "flips" in figures


# the judged lists against the copies in each deck

@each_deck
def test_every_copy_and_input_is_judged(deck):
    text = deck.text()
    copies = re.findall(rf"^x{deck.cell}_(\w+) .* yolt_{deck.cell}_1$", text, re.M)
    loops = re.findall(rf"^foreach held (.*)\n\s+meas tran \w+_\$held \w+ v\(y_{deck.cell}_\$held\)", text, re.M)
    judged = [held for words in loops for held in words.split()]
    assert len(copies) == deck.copies
    assert sorted(judged) == sorted(copies)
    assert re.search(rf"^if counted eq {deck.copies}$", text, re.M)
    listed = re.search(r"^foreach input (.*)$", text, re.M)[1].split()
    assert sorted(listed) == sorted(inputs(text))
    assert len(listed) == deck.inputs
    assert re.search(rf"^if noise_counted eq {deck.inputs}$", text, re.M)


def test_each_deck_holds_one_cell():
    for deck in DECKS:
        cells = set(re.findall(r"^x\S+ .* (yolt_\w+)$", deck.text(), re.M))
        assert cells == {f"yolt_{deck.cell}_1"}, deck
