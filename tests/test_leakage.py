import json
import re
import shutil
from pathlib import Path

import pytest

from yolt import datasheet, leakage
from yolt.characterise import CORNERS
from yolt.leakage import LeakageError
from yolt.liberty import file_name

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SS = CORNERS["ss"]
AA = 1e-18
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def placed(folder, case, name="yolt_inv_1"):
    """A case file put where the study reads the cell's leakage."""
    path = folder / f"{name}.leakage" / "leakage.json"
    path.parent.mkdir(parents=True)
    shutil.copy(CASES / case, path)
    return path


# the 1% rule

@pytest.mark.parametrize("after, missed", [(101.01, True), (100.99, False), (98.99, True), (99.01, False)])
def test_move_just_past_the_limit(after, missed):
    rows = [("yolt_th22_1", 100 * AA, after * AA)]
    assert leakage.misses(rows) == (["miss:leakage_gmin:yolt_th22_1"] if missed else [])


@pytest.mark.parametrize("before, after", [(100, 98), (98, 100)])
def test_move_counts_by_its_size_in_both_orders(before, after):
    assert leakage.misses([("yolt_inv_1", before * AA, after * AA)]) == ["miss:leakage_gmin:yolt_inv_1"]


@pytest.mark.parametrize("before, after", [(100, 100.5), (100.5, 100)])
def test_small_move_passes_in_both_orders(before, after):
    assert leakage.misses([("yolt_inv_1", before * AA, after * AA)]) == []


def test_cell_under_the_floor_at_both_is_excused_the_move():
    assert leakage.misses([("yolt_th12_1", 0.99 * AA, 0.5 * AA)]) == []


def test_cell_over_the_floor_at_one_value_keeps_the_move():
    assert leakage.misses([("yolt_th12_1", 0.99 * AA, 1.01 * AA)]) == ["miss:leakage_gmin:yolt_th12_1"]


# the floor rule

@pytest.mark.parametrize("name", ["yolt_tie_1", "yolt_fill_1", "yolt_fill_8", "yolt_tap_1"])
@pytest.mark.parametrize("before, after, missed", [(1.01, 0.5, True), (0.5, 1.01, True), (0.99, 0.99, False),
                                                   (-1.01, 0.0, True), (0.0, 0.0, False)])
def test_floor_just_past_the_limit(name, before, after, missed):
    rows = [(name, before * AA, after * AA)]
    assert leakage.misses(rows) == ([f"miss:leakage_floor:{name}"] if missed else [])


def test_floor_cell_with_an_equal_figure_above_the_floor_misses():
    assert leakage.misses([("yolt_tie_1", 5 * AA, 5 * AA)]) == ["miss:leakage_floor:yolt_tie_1"]


# leakage files

def test_mean_current_by_hand(tmp_path):
    placed(tmp_path, "leakage_inv_1.json")
    # (2.623769e-17 + 1.600282e-16) / 2 W and (2.168404e-17 + 1.600282e-16) / 2 W, over 0.5 V
    [(name, before, after)] = leakage.read_rows(tmp_path, ["yolt_inv_1"])
    assert name == "yolt_inv_1"
    assert before == pytest.approx(186.26589 * AA, rel=1e-7)
    assert after == pytest.approx(181.71224 * AA, rel=1e-7)


def test_missing_leakage_file_fails(tmp_path):
    with pytest.raises(LeakageError, match="no leakage file"):
        leakage.read_rows(tmp_path, ["yolt_inv_1"])


def test_truncated_leakage_file_fails(tmp_path):
    placed(tmp_path, "leakage_inv_1_truncated.json")
    with pytest.raises(LeakageError, match="not JSON"):
        leakage.read_rows(tmp_path, ["yolt_inv_1"])


def test_string_for_a_figure_fails(tmp_path):
    placed(tmp_path, "leakage_inv_1_string.json")
    with pytest.raises(LeakageError, match="the power of case 1 is '1.600282e-16', not a number"):
        leakage.read_rows(tmp_path, ["yolt_inv_1"])


def test_missing_cross_check_fails(tmp_path):
    placed(tmp_path, "leakage_inv_1_no_cross_check.json")
    with pytest.raises(LeakageError, match="case 1 has no cross-check at gmin 1e-19"):
        leakage.read_rows(tmp_path, ["yolt_inv_1"])


def test_file_of_another_cell_fails(tmp_path):
    placed(tmp_path, "leakage_inv_1.json", "yolt_inv_4")
    with pytest.raises(LeakageError, match="other than yolt_inv_4"):
        leakage.read_rows(tmp_path, ["yolt_inv_4"])


def test_file_short_of_a_state_fails(tmp_path):
    path = placed(tmp_path, "leakage_inv_1.json")
    path.write_text(json.dumps(json.loads(path.read_text())[:1]))
    with pytest.raises(LeakageError, match="1 cases of yolt_inv_1 against its 2 settled states"):
        leakage.read_rows(tmp_path, ["yolt_inv_1"])


def test_unknown_cell_in_the_configuration_fails(tmp_path):
    config = tmp_path / "yolt.toml"
    config.write_text('[library]\ncells = ["yolt_inv_1", "nokit_inv_1"]\n')
    with pytest.raises(LeakageError, match="not a list of known cells"):
        leakage.library_cells(config)


# misses against the pending list

def test_unlisted_miss_is_a_complaint(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\nbrief:study:vmin   make vmin\n")
    assert leakage.check([("yolt_tie_1", 12 * AA, 5 * AA)], pending) == [
        "miss:leakage_floor:yolt_tie_1 is a miss that signoff/pending does not list"]


def test_listed_row_that_no_longer_misses_is_a_complaint(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("miss:leakage_gmin:yolt_inv_1   INV_1 moves 2.4%\n")
    assert leakage.check([("yolt_inv_1", 186 * AA, 186 * AA)], pending) == [
        "miss:leakage_gmin:yolt_inv_1 is listed in signoff/pending but no longer misses"]


def test_listed_miss_is_no_complaint(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("miss:leakage_gmin:yolt_inv_1   INV_1 moves 2.4%\n")
    assert leakage.check([("yolt_inv_1", 186 * AA, 181 * AA)], pending) == []


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(LeakageError, match="no pending list"):
        leakage.check([("yolt_inv_1", 186 * AA, 186 * AA)], tmp_path / "pending")


# the command

def command(capsys, tmp_path, *extra):
    config = tmp_path / "yolt.toml"
    config.write_text('[library]\ncells = ["yolt_inv_1"]\n')
    code = leakage.main(["--root", str(tmp_path), "--config", str(config), "--pending", str(tmp_path / "pending"),
                         "--doc", str(tmp_path / "results.rst"), *extra])
    return code, *capsys.readouterr()


def test_check_fails_until_the_document_holds_the_table(capsys, tmp_path):
    placed(tmp_path / "build/characterise/ss", "leakage_inv_1.json")
    (tmp_path / "pending").write_text("miss:leakage_gmin:yolt_inv_1   INV_1 moves 2.4%\n")
    code, out, err = command(capsys, tmp_path, "--check")
    assert code == 1 and "results.rst does not hold this table" in err
    (tmp_path / "results.rst").write_text(f"Leakage\n\n{out}\n")
    code, _, err = command(capsys, tmp_path, "--check")
    assert code == 0, err


def test_command_fails_on_a_missing_file(capsys, tmp_path):
    code, _, err = command(capsys, tmp_path)
    assert code == 1 and err.startswith("leakage: there is no leakage file")


def test_command_fails_where_a_physical_cell_cannot_run(capsys, tmp_path):
    config = tmp_path / "yolt.toml"
    config.write_text('[library]\ncells = ["yolt_tap_1"]\n')
    assert leakage.main(["--root", str(tmp_path), "--config", str(config)]) == 1
    assert "leakage: there is no extracted netlist" in capsys.readouterr().err


# the characterised INV_1 against its Liberty figure
# make pytest runs after the characterisation, so a missing file fails here rather than skipping.

def test_inv_1_against_its_leakage_file_and_liberty():
    folder = ROOT / "build/characterise/ss"
    cases = json.loads((folder / "yolt_inv_1.leakage/leakage.json").read_text())
    by_hand = sum(case["power"] for case in cases) / len(cases) / SS.vdd
    [(_, before, _)] = leakage.read_rows(folder, ["yolt_inv_1"])
    assert before == pytest.approx(by_hand, rel=1e-9)

    text = (ROOT / "lib" / file_name(SS)).read_text()
    unit = re.search(r'leakage_power_unit\s*:\s*"1([fpnum]?)W"\s*;', text)
    assert unit, "the Liberty file gives no leakage_power_unit"
    figure = re.search(r"cell_leakage_power\s*:\s*(\S+)\s*;", datasheet.cell_body(text, "yolt_inv_1"))
    watts = float(figure[1]) * PREFIXES[unit[1]]
    assert before * SS.vdd == pytest.approx(watts, rel=1e-3), (before, watts)
