import re
import shutil
import subprocess
import sys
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
ARC = re.compile(r"^\s*\((\w+) => [XY]\) = \(([\d.]+), ([\d.]+)\);", re.M)

# full macro
MACRO_SOURCES = ROOT / "tests/icarus/macro.f"
NETLIST = "macro/yolt_macro.v"
TOGGLES = ROOT / "tests/icarus/toggles.py"
RESETS_NULL = ROOT / "tests/cases/ring_resets_null.patch"
BYPASS = ROOT / "tests/cases/divider_bypass.patch"
TITLES = {"ring": "ring bench", "adder_stage": "adder stage bench", "divider": "divider bench"}
STAGES = 3
HANDSHAKES = 12
STARTING_EDGES = 2
PERIODS = 2

# the slowest register of each ring stage, its completion and its request, once round the loop
LOOP = ("yolt_th22d_1", "yolt_th12_1", "yolt_inv_1") + ("yolt_th22n_1", "yolt_th12_1", "yolt_inv_1") * (STAGES - 1)
# the adder stage's longest wait: the output register's completion and request, then a wave to a pin
STAGE_PATH = ("yolt_th12_1", "yolt_th22_1", "yolt_inv_1", "yolt_th22n_1", "yolt_th23_1", "yolt_th34w2_1",
              "yolt_th22_1", "yolt_buf_2")
MASTER = re.compile(r"^\s*yolt_th22n_1 \w+ \(.*\.Y\(ring_divide\d+_master\)\);$", re.M)
COUNTED = "ring0_rail1"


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


def planted(folder, patch, names=None):
    """A copy of the bench's sources with the patch applied to it."""
    copy = folder / "tree"
    for name in names or files(SOURCES) + ["tests/icarus/adder.f"]:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)
    applied = subprocess.run([tool("patch"), "-p1", "--forward", "--batch", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy


def slowest(cell):
    text = (ROOT / f"verilog/{cell}.v").read_text()
    return max(max(float(rise), float(fall)) for pin, rise, fall in ARC.findall(text) if pin != "RST")


# normal run

def test_every_vector_in_eight_handshakes(tmp_path):
    run, handshakes, word = simulate(ROOT, tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert (handshakes, word) == (VECTORS, "PASS")
    assert len(re.findall(r"^a=\d b=\d cin=\d: s=\d cout=\d after \d+ ns$", run.stdout, re.M)) == VECTORS


def test_watchdog_covers_the_slowest_path():
    path = sum(slowest(cell) for cell in PATH)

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


# full macro: builds and runs

def toggle_count(root, folder):
    """The divider bench's include, written from the netlist as make icarus-macro writes it."""
    written = subprocess.run([sys.executable, str(TOGGLES), str(root / NETLIST), str(folder / "toggles.vh")],
                             capture_output=True, text=True)
    assert written.returncode == 0, written.stdout + written.stderr
    return folder


def build_macro(root, folder, bench, sources=MACRO_SOURCES, flags=("-gspecify",), include=None):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{bench}.vvp"
    if bench == "divider":
        include = include or toggle_count(root, folder)
        flags = (*flags, "-I", str(include))
    command = [tool("iverilog"), *flags, "-o", str(program), "-c", str(sources), f"tests/icarus/{bench}.v"]
    return subprocess.run(command, cwd=root, capture_output=True, text=True), program


def macro_verdict(log, bench):
    results = re.findall(rf"^{TITLES[bench]}: (\d+) (?:handshakes|edges), (PASS|FAIL)$", log, re.M)
    assert len(results) == 1, f"expected one result line:\n{log}"
    count, word = results[0]
    return int(count), word


def simulate_macro(root, folder, bench, *plusargs, flags=("-gspecify",), include=None):
    built, program = build_macro(root, folder, bench, flags=flags, include=include)
    assert built.returncode == 0, built.stdout + built.stderr
    run = subprocess.run([tool("vvp"), "-n", str(program), *plusargs], cwd=folder, capture_output=True, text=True)
    return run, *macro_verdict(run.stdout, bench)


def planted_macro(folder, patch):
    names = files(MACRO_SOURCES) + [f"tests/icarus/{bench}.v" for bench in TITLES] + ["tests/icarus/macro.f"]
    copy = planted(folder, patch, names)
    assert (copy / NETLIST).read_text() != (ROOT / NETLIST).read_text()
    return copy


def toggles():
    return len(MASTER.findall((ROOT / NETLIST).read_text()))


# ring

def test_every_ring_stage_alternates_on_both_rails(tmp_path):
    run, handshakes, word = simulate_macro(ROOT, tmp_path, "ring")
    assert run.returncode == 0, run.stdout + run.stderr
    assert (handshakes, word) == (STAGES * HANDSHAKES, "PASS")
    stages = re.findall(r"^stage (\d): (\d+) handshakes, DATA (\d+) times on rail 0 and (\d+) times on rail 1$",
                        run.stdout, re.M)
    assert [int(stage) for stage, *_ in stages] == list(range(STAGES))
    for stage, count, rail0, rail1 in stages:
        assert int(count) == HANDSHAKES
        assert min(int(rail0), int(rail1)) >= HANDSHAKES // 2


def test_ring_watchdog_covers_three_loops():
    loop = sum(slowest(cell) for cell in LOOP)
    text = (ROOT / "tests/icarus/ring.v").read_text()
    watchdog = int(re.search(r"^\s*watchdog = (\d+);", text, re.M)[1])
    stated = int(re.search(r"add up to (\d+) ns", text)[1])
    assert stated == round(loop)
    assert watchdog >= 3 * loop


def test_ring_reset_to_null_stalls(tmp_path):
    assert RESETS_NULL.read_text().startswith("Deliberate test bug:")
    copy = planted_macro(tmp_path, RESETS_NULL)
    assert " yolt_th22d_1 " not in (copy / NETLIST).read_text()

    run, handshakes, word = simulate_macro(copy, tmp_path / "run", "ring")
    assert run.returncode != 0
    assert (handshakes, word) == (0, "FAIL")
    assert "watchdog: no wave on the ring " in run.stdout, run.stdout


# adder stage

def test_adder_stage_every_vector_in_eight_handshakes(tmp_path):
    run, handshakes, word = simulate_macro(ROOT, tmp_path, "adder_stage")
    assert run.returncode == 0, run.stdout + run.stderr
    assert (handshakes, word) == (VECTORS, "PASS")
    assert len(re.findall(r"^a=\d b=\d cin=\d: s=\d cout=\d after \d+ ns$", run.stdout, re.M)) == VECTORS


def test_adder_stage_watchdog_covers_the_slowest_path():
    path = sum(slowest(cell) for cell in STAGE_PATH)
    text = (ROOT / "tests/icarus/adder_stage.v").read_text()
    watchdog = int(re.search(r"^\s*watchdog = (\d+);", text, re.M)[1])
    stated = int(re.search(r"times (\d+) ns, the slowest arcs", text)[1])
    assert stated == round(path)
    assert watchdog >= 5 * path


def test_adder_stage_watchdog_fires(tmp_path):
    run, handshakes, word = simulate_macro(ROOT, tmp_path, "adder_stage", "+watchdog=500")
    assert run.returncode != 0
    assert word == "FAIL" and handshakes < VECTORS
    assert "watchdog: no " in run.stdout, run.stdout


# divider

def test_divider_watchdog_takes_the_ring_loop():
    ring = (ROOT / "tests/icarus/ring.v").read_text()
    divider = (ROOT / "tests/icarus/divider.v").read_text()
    stated = int(re.search(r"add up to (\d+) ns", ring)[1])
    assert int(re.search(r"localparam LOOP = (\d+);", divider)[1]) == stated


def test_divider_divides_by_two_to_the_toggles(tmp_path):
    run, edges, word = simulate_macro(ROOT, tmp_path, "divider")
    assert run.returncode == 0, run.stdout + run.stderr
    assert (edges, word) == (STARTING_EDGES + 2 * PERIODS, "PASS")
    assert f"{toggles()} toggles," in run.stdout
    periods = re.findall(rf"^period \d of ring_out: (\d+) rises of {COUNTED} \(2\^\d+\)$", run.stdout, re.M)
    assert [int(rises) for rises in periods] == [2 ** toggles()] * PERIODS


def test_divider_bypassing_a_toggle_fails(tmp_path):
    assert BYPASS.read_text().startswith("Deliberate test bug:")
    copy = planted_macro(tmp_path, BYPASS)

    run, edges, word = simulate_macro(copy, tmp_path / "run", "divider")
    assert run.returncode != 0
    assert word == "FAIL" and edges < STARTING_EDGES + 2 * PERIODS
    assert f"rises of {COUNTED}, want 2^{toggles() - 1}" in run.stdout, run.stdout


@pytest.mark.parametrize("dropped", ["ring_divide1_master)", "ring_divide"])
def test_toggle_count_refuses_a_divider_it_cannot_read(tmp_path, dropped):
    netlist = tmp_path / "yolt_macro.v"
    lines = (ROOT / NETLIST).read_text().splitlines()
    netlist.write_text("\n".join(line for line in lines if dropped not in line) + "\n")
    written = subprocess.run([sys.executable, str(TOGGLES), str(netlist), str(tmp_path / "toggles.vh")],
                             capture_output=True, text=True)
    assert written.returncode != 0
    assert "not 0 upwards" in written.stderr, written.stderr
    assert not (tmp_path / "toggles.vh").exists()


# failures every macro bench must report

@pytest.mark.parametrize("bench, cell", [("ring", "yolt_th22d_1"), ("adder_stage", "yolt_buf_2"),
                                         ("divider", "yolt_th22n_1")])
def test_macro_bench_missing_cell_model_fails(tmp_path, bench, cell):
    sources = tmp_path / "macro.f"
    lines = MACRO_SOURCES.read_text().splitlines()
    assert f"verilog/{cell}.v" in lines
    sources.write_text("\n".join(line for line in lines if line != f"verilog/{cell}.v") + "\n")
    built, program = build_macro(ROOT, tmp_path, bench, sources)
    assert built.returncode != 0
    assert f"Unknown module type: {cell}" in built.stderr, built.stderr
    assert not program.exists()


@pytest.mark.parametrize("bench", ["ring", "adder_stage", "divider"])
def test_macro_bench_without_specify_fails(tmp_path, bench):
    # R4's hazard on purpose: without the cell delays each bench must end the run itself and fail, even where the
    # ring loops at time zero.
    run, count, word = simulate_macro(ROOT, tmp_path, bench, flags=())
    assert run.returncode != 0
    assert word == "FAIL"
    assert "compile with -gspecify" in run.stdout, run.stdout


@pytest.mark.parametrize("bench", ["ring", "adder_stage", "divider"])
@pytest.mark.parametrize("log", ["", "{title}: twelve handshakes, PASS\n", "{title}: 36 handshakes, PASS\n" * 2,
                                 "{title}: 36 handshakes, PASS (late)\n"])
def test_unreadable_macro_result_fails(bench, log):
    with pytest.raises(AssertionError):
        macro_verdict(log.format(title=TITLES[bench]), bench)
