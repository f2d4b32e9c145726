import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from yolt import cells, leakage, period, results, vmin

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
EXTRACTED = ROOT / "build/extracted"
DOC = ROOT / "doc/results.rst"
TT = (ROOT / "lib/yolt_tt_0p50v_25c.lib").read_text()
SS = (ROOT / "lib/yolt_ss_0p50v_n40c.lib").read_text()

# MOS cards counted in cells/CELL.cdl, which is written by hand
HAND_COUNTS = {"yolt_inv_1": 2, "yolt_th22_1": 12, "yolt_th22n_1": 14, "yolt_tap_1": 0, "yolt_tie_1": 2,
               "yolt_fill_1": 0, "yolt_fill_2": 0, "yolt_fill_4": 0, "yolt_fill_8": 0}


@pytest.fixture(scope="module")
def extracted():
    if not EXTRACTED.is_dir():
        pytest.fail(f"there is no {EXTRACTED}; run make extract")
    return EXTRACTED


def hand_count(name):
    if name in HAND_COUNTS:
        return HAND_COUNTS[name]
    module = cells.module(name)
    return len(module.NFETS) + len(module.PFETS)


def list_tables(text):
    lines, found = text.splitlines(), []
    for start, line in enumerate(lines):
        if line.startswith(".. list-table::"):
            end = start + 1
            while end < len(lines) and (not lines[end].strip() or lines[end].startswith(" ")):
                end += 1
            found.append("\n".join(lines[start:end]).rstrip())
    return found


def two_arcs(a, b):
    """A Liberty cell whose arcs from A and B take the (rise, fall) delays a and b at the index point."""
    def timing(pin, rise, fall):
        table = lambda value: f'values ("1, 1" "1, {value}") ;'
        return (f'timing () {{ related_pin : "{pin}" ; cell_rise (delay_grid) {{ {table(rise)} }} '
                f'cell_fall (delay_grid) {{ {table(fall)} }} }}')
    return f"cell (two) {{ pin (Y) {{ {timing('A', *a)} {timing('B', *b)} }} }}"


# device counts

@pytest.mark.parametrize("name", cells.NAMES)
def test_count_matches_the_hand_count(extracted, name):
    assert results.device_count(extracted / f"{name}.spice", name) == hand_count(name)


def test_adder_core_is_two_carries_and_two_sums():
    assert results.adder_cells() == Counter({"yolt_th23_1": 2, "yolt_th34w2_1": 2})
    assert results.adder_path() == ("yolt_th23_1", "yolt_th34w2_1", "A")


@pytest.mark.parametrize("case, message", [
    ("results_th22_pfet_lvt.spice", "line 14: X11 is a sky130_fd_pr__pfet_01v8_lvt, not one of our MOS models"),
    ("results_th22_diode.spice", "line 15: neither a MOS device nor a parasitic capacitor: 'D0 VNB A"),
    ("results_th22_resistor.spice", "line 15: neither a MOS device nor a parasitic capacitor: 'R0 z z.1 12.5'"),
    ("results_th22_garbled.spice", "line 14: neither a MOS device nor a parasitic capacitor: 'X11 VPWR z Y'"),
])
def test_other_cards_fail(case, message):
    with pytest.raises(results.ResultsError, match=message):
        results.device_count(CASES / case, "yolt_th22_1")


@pytest.mark.parametrize("card, counted", [("Rfloat0 vnb_ 0 1e15", True), ("Rfloat0 vnb_ 0 1e12", False),
                                           ("Rfloat0 vnb_ VGND 1e15", False)])
def test_only_the_extractors_floating_tie_is_passed_over(tmp_path, card, counted):
    netlist = tmp_path / "yolt_fill_1.spice"
    netlist.write_text(f".subckt yolt_fill_1 VGND VNB VPB VPWR\nCw0 VGND vnb_ 1e-16\n{card}\n.ends yolt_fill_1\n")
    if counted:
        assert results.device_count(netlist, "yolt_fill_1") == 0
    else:
        with pytest.raises(results.ResultsError, match="neither a MOS device nor a parasitic capacitor"):
            results.device_count(netlist, "yolt_fill_1")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="no extracted netlist"):
        results.device_count(tmp_path / "yolt_th22_1.spice", "yolt_th22_1")
    run = subprocess.run([sys.executable, "-m", "yolt.results", "counts", "--extracted", str(tmp_path)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 2
    assert "no extracted netlist" in run.stderr


def test_netlist_without_the_cell_fails(extracted):
    with pytest.raises(results.ResultsError, match="no subcircuit yolt_th23_1"):
        results.device_count(extracted / "yolt_th22_1.spice", "yolt_th23_1")


# delays

def test_index_point_is_the_second_slew_and_load():
    assert results.index_point(TT) == (30, 2.5)
    assert results.index_point(SS) == (3000, 2.5)


def test_delay_against_the_liberty():
    # yolt_tt_0p50v_25c.lib, yolt_th34w2_1, second row and second column: cell_rise of pin D, cell_fall of pin A
    rise, fall = 367.19, 511.0
    edges = results.slowest_edges(TT, "yolt_th34w2_1", ["A", "B", "C", "D"])
    assert edges["rise"] == (pytest.approx(rise, rel=1e-4), "D")
    assert edges["fall"] == (pytest.approx(fall, rel=1e-4), "A")
    assert results.cell_delay(TT, "yolt_th34w2_1") == pytest.approx((rise + fall) / 2, rel=1e-4)


def test_adder_delay_is_carry_then_sum():
    # yolt_tt_0p50v_25c.lib, second row and second column: yolt_th23_1 cell_rise of B and cell_fall of A,
    # yolt_th34w2_1 cell_rise and cell_fall of A
    edges = results.adder_edges(TT)
    assert edges["rise"] == pytest.approx(303.75 + 317.87, rel=1e-4)
    assert edges["fall"] == pytest.approx(373.35 + 511.0, rel=1e-4)


@pytest.mark.parametrize("a, b, rise, fall", [((3, 8), (5, 2), (5, "B"), (8, "A")),
                                              ((5, 2), (3, 8), (5, "A"), (8, "B"))])
def test_slowest_arc_in_either_order(a, b, rise, fall):
    edges = results.slowest_edges(two_arcs(a, b), "two", ["A", "B"])
    assert edges == {"rise": rise, "fall": fall}


def test_reset_is_no_data_arc():
    assert results.data_pins("yolt_th22n_1") == ["A", "B"]


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="no Liberty file"):
        results.lib_texts(tmp_path)


# document

def test_document_holds_the_current_tables(extracted):
    made = results.count_table(extracted) + "\n\n" + results.delay_table(ROOT / "lib")
    # The period and leakage tables are checked by their own make targets, and the supply table by tests/test_vmin.py.
    others = tuple(f".. list-table:: {title}" for title in (period.TITLE, leakage.TITLE, vmin.TITLE))
    ours = [table for table in list_tables(DOC.read_text()) if not table.startswith(others)]
    assert ours == list_tables(made)
