import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/noise_hold.sp"
SIGMA = 18e-3
FIGURE = re.compile(r"^(th22_\w+)\s*=\s*(\S+)", re.M)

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
    result = subprocess.run(["signoff", "sim", str(config), BENCH, *SHORT, "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    logs = "".join(path.read_text() for path in sorted(out.glob(f"spec/{BENCH}/*/run.log")))
    return result, {name: float(value) for name, value in FIGURE.findall(logs)}


def cards(text):
    return text.replace("\n+", " ").splitlines()


def noise_deck(text):
    params = [line for line in cards(text) if line.lower().startswith(".param")]
    sources = [line.split() for line in cards(text) if line.lower().startswith("vnoise")]
    lines = ["* noise sources of the noise_hold bench", ".option seed=1", *params,
             ".csparam window_start={settle}", ".csparam window_end={slot}", ".csparam noise_step={step}"]
    for words in sources:
        lines += [" ".join(words), f"vlevel_{words[0]} {words[2]} 0 0", f"rload_{words[0]} {words[1]} 0 1meg"]
    probes = " ".join(f"v({words[1]})" for words in sources)
    lines += [".tran {step} {slot}", ".control", "set num_threads=1", "set wr_singlescale", "run",
              f"wrdata noise.txt {probes}", "print window_start window_end noise_step", ".endc", ".end"]
    return "\n".join(lines) + "\n", len(sources)


# repeatability

def test_one_seed_gives_the_same_figures(tmp_path):
    first, figures = simulate(tmp_path / "first")
    second, again = simulate(tmp_path / "second")
    assert first.returncode == 0, first.stdout + first.stderr
    assert second.returncode == 0, second.stdout + second.stderr
    assert {"th22_flips", "th22_excursion_mv"} <= figures.keys()
    assert figures == again


# noise amplitude

def test_input_noise_is_18_mv_rms_over_a_hold_window(tmp_path):
    text, count = noise_deck(DECK.read_text())
    assert count >= 2
    (tmp_path / "noise.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    told = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", result.stdout, re.M)}

    # Sample each 10 ns value at its middle, where the held level has no edge nearby.
    data = np.loadtxt(tmp_path / "noise.txt")
    step = told["noise_step"]
    middles = np.arange(told["window_start"] + step / 2, told["window_end"], step)
    assert len(middles) >= 1000
    for column in data[:, 1:].T:
        sigma = np.interp(middles, data[:, 0], column).std()
        assert abs(sigma / SIGMA - 1) < 0.1, f"{sigma * 1e3:.2f} mV rms"


# missing probe

def test_missing_probe_fails_without_figures(tmp_path):
    text = DECK.read_text()
    assert "v(y_th22)" in text
    deck = tmp_path / "noise_hold.sp"
    deck.write_text(text.replace("v(y_th22)", "v(y_th22_absent)"))
    result, figures = simulate(tmp_path, deck)
    assert result.returncode != 0
    assert "y_th22_absent" in result.stdout
    assert not re.search(r"th22_flips\s*=", result.stdout)
    assert "th22_flips" not in figures
