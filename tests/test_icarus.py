import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests/icarus/adder.v"
SOURCES = ROOT / "tests/icarus/adder.f"
WRONG_CARRY = ROOT / "tests/cases/wrong_carry.patch"
RESULT = re.compile(r"^adder bench: (\d+) handshakes, (PASS|FAIL)$", re.M)
VECTORS = 8

# cells from ack to an output, one of each on the longest path
PATH = ("yolt_inv_1", "yolt_th22n_1", "yolt_th23_1", "yolt_th34w2_1", "yolt_th22_1")
ARC = re.compile(r"^\s*\((\w+) => Y\) = \(([\d.]+), ([\d.]+)\);", re.M)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def files(sources):
    return [line for line in sources.read_text().split() if not line.startswith("+")]


def build(root, folder, sources=SOURCES, flags=("-gspecify",)):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "adder.vvp"
    command = [tool("iverilog"), *flags, "-o", str(program), "-c", str(sources)]
    return subprocess.run(command, cwd=root, capture_output=True, text=True), program


def verdict(log):
    results = RESULT.findall(log)
    assert len(results) == 1, f"expected one result line:\n{log}"
    handshakes, word = results[0]
    return int(handshakes), word


def simulate(root, folder, *plusargs, flags=("-gspecify",)):
    built, program = build(root, folder, flags=flags)
    assert built.returncode == 0, built.stdout + built.stderr
    run = subprocess.run([tool("vvp"), "-n", str(program), *plusargs], cwd=folder, capture_output=True, text=True)
    return run, *verdict(run.stdout)


def planted(folder, patch):
    """A copy of the bench's sources with the patch applied to it."""
    copy = folder / "tree"
    for name in files(SOURCES) + ["tests/icarus/adder.f"]:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)
    applied = subprocess.run([tool("patch"), "-p1", "--forward", "--batch", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy


# normal run

def test_every_vector_in_eight_handshakes(tmp_path):
    run, handshakes, word = simulate(ROOT, tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert (handshakes, word) == (VECTORS, "PASS")
    assert len(re.findall(r"^a=\d b=\d cin=\d: s=\d cout=\d after \d+ ns$", run.stdout, re.M)) == VECTORS


def test_watchdog_covers_the_slowest_path():
    slowest = {}
    for cell in PATH:
        text = (ROOT / f"verilog/{cell}.v").read_text()
        slowest[cell] = max(max(float(rise), float(fall)) for pin, rise, fall in ARC.findall(text) if pin != "RST")
    path = sum(slowest.values())

    text = BENCH.read_text()
    watchdog = int(re.search(r"^\s*watchdog = (\d+);", text, re.M)[1])
    stated = int(re.search(r"times (\d+) ns, the slowest arc", text)[1])
    assert stated == round(path)
    assert watchdog >= 5 * path


# failures the bench must report

def test_wrong_carry_fails(tmp_path):
    assert WRONG_CARRY.read_text().startswith("Deliberate test bug:")
    copy = planted(tmp_path, WRONG_CARRY)
    assert (copy / "macro/yolt_central.v").read_text() != (ROOT / "macro/yolt_central.v").read_text()

    run, handshakes, word = simulate(copy, tmp_path / "run")
    assert run.returncode != 0
    assert word == "FAIL" and handshakes < VECTORS
    assert "wrong carry: " in run.stdout, run.stdout


def test_watchdog_fires(tmp_path):
    run, handshakes, word = simulate(ROOT, tmp_path, "+watchdog=500")
    assert run.returncode != 0
    assert word == "FAIL" and handshakes < VECTORS
    assert "watchdog: no " in run.stdout, run.stdout


def test_missing_cell_model_fails(tmp_path):
    sources = tmp_path / "adder.f"
    lines = SOURCES.read_text().splitlines()
    sources.write_text("\n".join(line for line in lines if line != "verilog/yolt_th23_1.v") + "\n")
    built, program = build(ROOT, tmp_path, sources)
    assert built.returncode != 0
    assert "Unknown module type: yolt_th23_1" in built.stderr, built.stderr
    assert not program.exists()


def test_without_specify_the_bench_fails(tmp_path):
    # R4's hazard on purpose: the cell delays are dropped and the bench must notice, not pass in zero time.
    run, handshakes, word = simulate(ROOT, tmp_path, flags=())
    assert run.returncode != 0
    assert word == "FAIL"
    assert "compile with -gspecify" in run.stdout, run.stdout


# result line

@pytest.mark.parametrize("log", ["", "adder bench: eight handshakes, PASS\n", "adder bench: 8 handshakes, PASS\n" * 2])
def test_unreadable_result_fails(log):
    with pytest.raises(AssertionError):
        verdict(log)
