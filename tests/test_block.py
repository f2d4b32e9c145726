import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FLOORPLAN = re.compile(r"^floorplan: (\d+) rows of (\d+) sites,", re.M)
CELLS = re.compile(r"^cells: (\d+) sites,", re.M)
TAPS = re.compile(r"^taps: (\d+),", re.M)
DENSITY = re.compile(r"^placement: density (\d\.\d\d), cells in (\d+) of the (\d+) sites that the taps leave free "
                     r"\((\d+\.\d)%\)$", re.M)
TARGET = re.compile(r"^\[INFO GPL-0023\] Placement target density:\s+(\S+)$", re.M)
FEASIBLE = re.compile(r"^\[INFO GPL-1004\] Minimum Feasible Density\s+(\S+) ", re.M)
FILL = re.compile(r"^fill: (yolt_fill_8 \d+, yolt_fill_4 \d+, yolt_fill_2 \d+, yolt_fill_1 \d+)$", re.M)


@dataclass
class Flow:
    code: int
    text: str

    def one(self, pattern):
        found = pattern.findall(self.text)
        assert len(found) == 1, f"{pattern.pattern} in\n{self.text[-3000:]}"
        return found[0]


def run_flow(case, folder):
    template = subprocess.run([sys.executable, "-m", "yolt.template"], cwd=ROOT, capture_output=True, text=True)
    assert template.returncode == 0, template.stderr
    (folder / "template.tcl").write_text(template.stdout)
    environment = dict(os.environ, OUT=str(folder / "out"), LEF_DIR=str(ROOT / "lef"), LIB_DIR=str(ROOT / "lib"),
                       TEMPLATE=str(folder / "template.tcl"), JOBS="1")
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    run = subprocess.run(["openroad", "-no_init", "-exit", str(CASES / f"block_{case}.tcl")], cwd=folder,
                         env=environment, capture_output=True, text=True, timeout=300)
    return Flow(run.returncode, run.stdout + run.stderr)


@pytest.fixture(scope="module")
def sparse(tmp_path_factory):
    return run_flow("sparse", tmp_path_factory.mktemp("sparse"))


@pytest.fixture(scope="module")
def dense(tmp_path_factory):
    return run_flow("dense", tmp_path_factory.mktemp("dense"))


# netlist

def test_pin_that_the_cell_lacks_stops(tmp_path):
    flow = run_flow("missing_pin", tmp_path)
    assert flow.code != 0
    assert "netlist: instance drive_z0 has no pin Y, block_missing_pin.v line 18" in flow.text
    assert "netlist: instance drive_z1 has no pin Y, block_missing_pin.v line 19" in flow.text
    assert "floorplan:" not in flow.text


def test_unreadable_warning_stops(tmp_path):
    flow = run_flow("garbled_warning", tmp_path)
    assert flow.code != 0
    assert "netlist: unreadable warning: [WARNING STA-0201] a pin is missing somewhere" in flow.text
    assert "floorplan:" not in flow.text


def test_correct_netlist_passes(sparse):
    assert sparse.code == 0, sparse.text[-3000:]
    assert "netlist:" not in sparse.text
    assert "STA-0201" not in sparse.text


# placement density

def density_rule(cells, free):
    return min(100, -(-100 * cells // free) + 1) / 100


@pytest.mark.parametrize("case, share, expected", [("sparse", 25.9, "0.27"), ("dense", 88.4, "0.90")])
def test_density_follows_cells_over_free_core(case, share, expected, request):
    flow = request.getfixturevalue(case)
    assert flow.code == 0, flow.text[-3000:]
    rows, row_sites = map(int, flow.one(FLOORPLAN))
    cells = int(flow.one(CELLS))
    taps = int(flow.one(TAPS))
    density, placed, free, printed = flow.one(DENSITY)
    assert (int(placed), int(free)) == (cells, rows * row_sites - taps)
    assert float(printed) == share
    assert density == expected
    assert float(density) == density_rule(cells, rows * row_sites - taps)
    assert float(flow.one(TARGET)) == float(density)
    assert float(flow.one(FEASIBLE)) < float(density)
    assert "GPL-0302" not in flow.text


def test_cells_past_the_free_core_stop(tmp_path):
    flow = run_flow("crowded", tmp_path)
    assert flow.code != 0
    assert "placement: the cells take 76 sites, but the taps leave 74 of the core free" in flow.text
    assert "GPL-" not in flow.text


# fill

def test_block_may_leave_fill_sizes_unused(dense):
    assert dense.code == 0, dense.text[-3000:]
    counts = dict(entry.split() for entry in dense.one(FILL).split(", "))
    assert "0" in counts.values()


def test_test_macro_rule_stops_on_unused_size(tmp_path, dense):
    flow = run_flow("dense_every_size", tmp_path)
    assert flow.code != 0
    assert re.search(r"fill: yolt_fill_\d is unused and no filler placed twice can be cut into it", flow.text)
    assert dense.one(DENSITY) == flow.one(DENSITY)
