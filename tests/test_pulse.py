import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from yolt import characterise, liberty, logic
from yolt.logic import State

from test_characterise import root_with

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted"
TT = characterise.CORNERS["tt"]
ONE_SLEW = replace(TT, slews=TT.slews[:1])
HAND_DECK = ROOT / "tests/cases/th22d_pulse.sp"
STANDIN = ROOT / "tests/cases/pulse_standin_th22d.spice"


def published_width(cell, corner):
    """ns of the cell's least RST pulse at the first slew, from the committed Liberty file."""
    text = (ROOT / "lib" / liberty.file_name(corner)).read_text()
    start = text.index(f"cell ({cell})")
    section = text[start:text.find("  cell (", start + 1)]
    found = re.search(r"min_pulse_width ;\s*rise_constraint \(pulse_slew\) \{\s*values \(\"([^\"]*)\"\)", section)
    return float(found[1].split(",")[0])


# held states

def test_th22d_pulse_states_hold_null_with_one_input():
    found = characterise.pulse_states(logic.GATES["yolt_th22d_1"])
    assert sorted((state.vector, state.output) for state in found) == [((0, 1, 0), 0), ((1, 0, 0), 0)]


def test_th22n_pulse_states_hold_data_with_one_input():
    found = characterise.pulse_states(logic.GATES["yolt_th22n_1"])
    assert sorted((state.vector, state.output) for state in found) == [((0, 1, 0), 1), ((1, 0, 0), 1)]


def test_no_pulse_states_without_reset():
    assert characterise.pulse_states(logic.GATES["yolt_th22_1"]) == []


# refused searches

def test_search_fails_where_the_pulse_cannot_hold(tmp_path):
    # At A = B = 0 the cell falls back to NULL when RST falls, whatever the width.
    root = root_with(tmp_path, "yolt_th22d_1")
    with pytest.raises(characterise.CharacteriseError, match="did not close"):
        characterise.reset_pulse("yolt_th22d_1", ONE_SLEW, root=root, cases=[State((0, 0, 0), 0)])


def test_search_fails_where_the_narrowest_pulse_holds(tmp_path):
    root = tmp_path / "root"
    (root / "build/extracted").mkdir(parents=True)
    shutil.copy(STANDIN, root / "build/extracted/yolt_th22d_1.spice")
    with pytest.raises(characterise.CharacteriseError, match="below the search's span"):
        characterise.reset_pulse("yolt_th22d_1", ONE_SLEW, root=root, cases=[State((1, 0, 0), 0)])


def test_search_fails_with_no_slews(tmp_path):
    root = root_with(tmp_path, "yolt_th22d_1")
    with pytest.raises(characterise.CharacteriseError, match="no slews"):
        characterise.reset_pulse("yolt_th22d_1", replace(TT, slews=()), root=root)


def test_search_fails_on_a_netlist_without_rst(tmp_path):
    def drop_rst(line):
        return re.sub(r"\bRST\b ?", "", line, flags=re.I) if line.lower().startswith(".subckt") else line

    root = root_with(tmp_path, "yolt_th22d_1", drop_rst)
    with pytest.raises(characterise.CharacteriseError, match="no reset pin RST"):
        characterise.reset_pulse("yolt_th22d_1", ONE_SLEW, root=root)


def test_search_fails_on_a_cell_without_reset(tmp_path):
    root = root_with(tmp_path, "yolt_th22_1")
    with pytest.raises(characterise.CharacteriseError, match="no reset pin"):
        characterise.reset_pulse("yolt_th22_1", ONE_SLEW, root=root)


def test_search_fails_with_a_missing_netlist(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no extracted netlist"):
        characterise.reset_pulse("yolt_th22d_1", ONE_SLEW, root=tmp_path)


# hand bisection

def hand_run(tmp_path, width_ns):
    folder = tmp_path / f"width{width_ns:.4g}"
    folder.mkdir()
    (folder / "setup.sp").write_text(f".lib {characterise.MODELS} tt\n.param width={width_ns:.6g}n\n")
    (folder / "cell.spice").write_text((EXTRACTED / "yolt_th22d_1.spice").read_text())
    (folder / "deck.sp").write_text(HAND_DECK.read_text())
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    levels = dict(re.findall(r"^(before_[ab]|after_[ab])\s*=\s*(\S+)", result.stdout, re.M))
    assert len(levels) == 4, result.stdout[-2000:] + result.stderr[-2000:]
    return {key: float(value) for key, value in levels.items()}


def test_published_width_against_a_hand_bisection(tmp_path):
    # The search closes to 2.7%, so 5% under the published width lies below its lower bound.
    width = published_width("yolt_th22d_1", TT)
    under, over = hand_run(tmp_path, width / 1.05), hand_run(tmp_path, width * 1.02)
    for levels in (under, over):
        assert levels["before_a"] < 0.05 and levels["before_b"] < 0.05
    assert over["after_a"] > 0.45 and over["after_b"] > 0.45
    assert min(under["after_a"], under["after_b"]) < 0.05
