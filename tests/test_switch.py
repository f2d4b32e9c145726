import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from yolt import logic, switch

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
EXTRACTED = ROOT / "build/extracted"
LOGIC = ["yolt_inv_1", "yolt_th22_1", "yolt_th22n_1", "yolt_th23_1", "yolt_th34w2_1"]
TH22 = logic.GATES["yolt_th22_1"]


def findings(path, cell):
    return switch.check(switch.read(path, cell), logic.GATES[cell])


def patched(tmp_path, patch, cell):
    """The cell's schematic after a test patch, which changes the schematic and the layout source alike."""
    for folder in ("cells", "yolt/cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(CASES / patch)], cwd=tmp_path, check=True)
    return tmp_path / "cells" / f"{cell}.cdl"


# intact cells

@pytest.mark.parametrize("cell", LOGIC)
def test_extracted_cell_drives_every_state(cell):
    assert findings(EXTRACTED / f"{cell}.spice", cell) == []


@pytest.mark.parametrize("cell", LOGIC)
def test_schematic_drives_every_state(cell):
    assert findings(ROOT / "cells" / f"{cell}.cdl", cell) == []


def test_command_passes_every_cell():
    result = subprocess.run([sys.executable, "-m", "yolt.switch", "--extracted", str(EXTRACTED), *LOGIC],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().endswith("PASS")


# planted cuts, in the schematic here and through the layout in the faults of signoff/central.toml

def test_th34w2_hold_null_survivor_floats_z(tmp_path):
    cdl = patched(tmp_path, "th34w2_hold_null.patch", "yolt_th34w2_1")
    assert findings(cdl, "yolt_th34w2_1") == ["yolt_th34w2_1 A=1 B=0 C=0 D=0 Y=0: Z floats, no on path to either rail"]


def test_th22_hold_data_cut_floats_z(tmp_path):
    cdl = patched(tmp_path, "th22_hold_cut.patch", "yolt_th22_1")
    assert findings(cdl, "yolt_th22_1") == ["yolt_th22_1 A=0 B=1 Y=1: Z floats, no on path to either rail",
                                            "yolt_th22_1 A=1 B=0 Y=1: Z floats, no on path to either rail"]


def test_command_names_cell_state_and_node(tmp_path):
    cdl = patched(tmp_path, "th34w2_hold_null.patch", "yolt_th34w2_1")
    shutil.copy(cdl, tmp_path / "yolt_th34w2_1.spice")
    result = subprocess.run([sys.executable, "-m", "yolt.switch", "--extracted", str(tmp_path), "yolt_th34w2_1"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "yolt_th34w2_1 A=1 B=0 C=0 D=0 Y=0: Z floats" in result.stdout


# hand-made netlists

def test_paths_to_both_rails_are_a_fight():
    assert findings(CASES / "switch_th22_fight.spice", "yolt_th22_1") == [
        "yolt_th22_1 A=1 B=0 Y=0: Z fights, on paths to VPWR and VGND"]


def test_output_at_the_other_rail_is_reported():
    found = findings(CASES / "switch_th22_wrong_rail.spice", "yolt_th22_1")
    assert len(found) == len(logic.states(TH22))
    assert all(line.endswith(": Y is driven to the wrong rail") for line in found)


def test_resistor_joins_the_pieces_of_a_net():
    assert findings(CASES / "switch_th22_resistor.spice", "yolt_th22_1") == []


def test_unknown_device_model_fails():
    with pytest.raises(switch.SwitchError, match="unknown device model sky130_fd_pr__nfet_g5v0d10v5"):
        switch.read(CASES / "switch_th22_unknown_model.spice", "yolt_th22_1")


def test_unparsed_line_fails():
    with pytest.raises(switch.SwitchError, match="line 15: unparsed line"):
        switch.read(CASES / "switch_th22_garbled.spice", "yolt_th22_1")


def test_card_outside_the_subcircuit_fails():
    with pytest.raises(switch.SwitchError, match="line 2: unparsed line 'V1 VPWR 0 0.5'"):
        switch.read(CASES / "switch_th22_top_level.spice", "yolt_th22_1")


# n2 gates the output stage and so is taken as Z, while n1 has no level of its own.
def test_inner_gate_net_without_a_level_fails():
    with pytest.raises(switch.SwitchError, match="no level on gate net n1$"):
        findings(CASES / "switch_inv_three_stages.spice", "yolt_inv_1")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(switch.SwitchError, match="no extracted netlist"):
        switch.read(tmp_path / "yolt_th22_1.spice", "yolt_th22_1")
    result = subprocess.run([sys.executable, "-m", "yolt.switch", "--extracted", str(tmp_path), "yolt_th22_1"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert "no extracted netlist" in result.stderr


def test_netlist_without_the_cell_fails():
    with pytest.raises(switch.SwitchError, match="no subcircuit yolt_th23_1"):
        switch.read(EXTRACTED / "yolt_th22_1.spice", "yolt_th23_1")


# states

def test_state_not_in_logic_fails():
    with pytest.raises(switch.SwitchError, match="not a settled state"):
        switch.parse_state(TH22, "A=1 B=1 Y=0")


def test_garbled_state_fails():
    with pytest.raises(switch.SwitchError, match="cannot read"):
        switch.parse_state(TH22, "A=1 B=x Y=0")
    with pytest.raises(switch.SwitchError, match="must give A B and Y"):
        switch.parse_state(TH22, "A=1 Y=1")


def test_one_state_from_the_command():
    result = subprocess.run([sys.executable, "-m", "yolt.switch", "--extracted", str(EXTRACTED), "--state", "A=1 B=0 Y=0",
                             "yolt_th22_1"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0
    assert "1 cells, 1 states" in result.stdout
    result = subprocess.run([sys.executable, "-m", "yolt.switch", "--extracted", str(EXTRACTED), "--state", "A=1 B=1 Y=0",
                             "yolt_th22_1"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert "not a settled state" in result.stderr


def test_cell_without_logic_fails():
    result = subprocess.run([sys.executable, "-m", "yolt.switch", "yolt_tap_1"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert "no function" in result.stderr


def test_reset_leaves_z_to_the_threshold_networks():
    th22n = logic.GATES["yolt_th22n_1"]
    assert th22n.state_node((1, 1, 1), 0) == 0
    assert th22n.state_node((1, 0, 1), 0) == 1
    assert th22n.state_node((1, 0, 0), 1) == 0
    assert th22n.state_node((0, 0, 1), 0) == 1
