import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@dataclass
class Flow:
    code: int
    text: str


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


# netlist

def test_pin_that_the_cell_lacks_stops(tmp_path):
    flow = run_flow("missing_pin", tmp_path)
    assert flow.code != 0
    assert "netlist: instance drive_z0 has no pin Y, block_missing_pin.v line 17" in flow.text
    assert "netlist: instance drive_z1 has no pin Y, block_missing_pin.v line 18" in flow.text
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
