import re
import shutil
from pathlib import Path

import pytest

from yolt import compare, verilog
from yolt.characterise import CORNERS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
PENDING = ROOT / "signoff/pending"
DOC = ROOT / "doc/results.rst"
LIBERTY = {"tt": ROOT / "lib/yolt_tt_0p50v_25c.lib", "ss": ROOT / "lib/yolt_ss_0p50v_n40c.lib"}

# sites of the cell table in README.md at 0.48 um by 3.33 um, and the kit's MACRO SIZE in um
HAND_AREAS = {"yolt_inv_1": (2 * 0.48 * 3.33, 1.38 * 2.72), "yolt_th12_1": (4 * 0.48 * 3.33, 2.30 * 2.72),
              "yolt_th23_1": (12 * 0.48 * 3.33, 3.68 * 2.72)}


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    """(figures, {cell: why it cannot run}) over every pair, so that one missing netlist fails only its own tests."""
    ready, refused = [], {}
    for pair in compare.PAIRS.values():
        try:
            compare.sides(pair)
            ready.append(pair)
        except compare.CompareError as error:
            refused[pair.cell] = str(error)
    if not ready:
        pytest.fail("; ".join(refused.values()))
    return compare.study(ready, folder=tmp_path_factory.mktemp("compare")), refused


def figures(study, cell):
    found, refused = study
    if cell in refused:
        pytest.fail(refused[cell])
    return found[cell]


def pending():
    rows = {}
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason.strip()
    return rows


def liberty_energy(text, cell, edge):
    """fJ of the cell's first internal_power table for the output edge, at the index point."""
    body = verilog.block(text, rf"cell \({cell}\)\s*\{{")
    power = verilog.block(body, r"internal_power \(\)\s*\{")
    rows = re.findall(r'"([^"]*)"', verilog.block(power, rf"{edge}_power \(\w+\)\s*\{{"))
    return float(rows[verilog.SLEW_INDEX].split(",")[verilog.LOAD_INDEX])


def indented_block(lines, start):
    end = start + 1
    while end < len(lines) and (not lines[end].strip() or lines[end].startswith(" ")):
        end += 1
    return "\n".join(lines[start:end]).rstrip()


def kit_with(tmp_path, case):
    (tmp_path / "spice").mkdir()
    shutil.copy(CASES / case, tmp_path / "spice/sky130_fd_sc_hd.spice")
    return tmp_path


# losses against signoff/pending

@pytest.mark.parametrize("cell", compare.PAIRS)
def test_every_loss_is_pending(study, cell):
    found, rows = compare.losses(cell, figures(study, cell)), pending()
    listed = {key for key in rows if key.startswith(f"compare:{cell}:")}
    assert not set(found) - listed, f"losses not in signoff/pending: {sorted(set(found) - listed)}"
    assert not listed - set(found), f"rows of signoff/pending that are no longer losses: {sorted(listed - set(found))}"
    assert f"brief:compare:{cell}" not in rows, f"brief:compare:{cell} stands for a comparison that has run"


def test_pending_rows_give_the_current_figures(study):
    found, rows = {cell: figures(study, cell) for cell in compare.PAIRS}, pending()
    for key, reason in (item for cell in found for item in compare.losses(cell, found[cell]).items()):
        assert rows.get(key) == reason, f"{key} in signoff/pending"


# worse edge

@pytest.mark.parametrize("delays, worse", [
    ({"rise": 3e-9, "fall": 5e-9}, (5e-9, "fall")),
    ({"rise": 5e-9, "fall": 3e-9}, (5e-9, "rise")),
    ({"fall": 3e-9, "rise": 5e-9}, (5e-9, "rise")),
    ({"fall": 5e-9, "rise": 3e-9}, (5e-9, "fall")),
])
def test_worse_edge_in_either_order(delays, worse):
    assert compare.worse_edge(delays) == worse


# failures before any simulation

def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="there is no kit netlist"):
        compare.study([compare.PAIRS["yolt_inv_1"]], kit=tmp_path)


def test_garbled_kit_netlist_fails(tmp_path):
    kit = kit_with(tmp_path, "compare_garbled_kit.spice")
    with pytest.raises(compare.CompareError, match=r":4: cannot read the line 'X1 VPWR A Y VPB' of sky130_fd_sc_hd__inv_1"):
        compare.study([compare.PAIRS["yolt_inv_1"]], kit=kit)


def test_cell_missing_from_the_kit_fails():
    with pytest.raises(compare.CompareError, match="has no subcircuit sky130_fd_sc_hd__nokit"):
        compare.study([compare.Pair("yolt_inv_1", "nokit", "Y", ("A",))])


def test_command_fails_without_the_kit(tmp_path, capsys):
    assert compare.main(["--kit", str(tmp_path), "yolt_inv_1"]) == 1
    assert "there is no kit netlist" in capsys.readouterr().err


def test_command_fails_without_the_kit_extraction(tmp_path, capsys):
    assert compare.main(["--extracted-kit", str(tmp_path), "yolt_inv_1"]) == 1
    error = capsys.readouterr().err
    assert f"there is no extracted kit netlist {tmp_path}/sky130_fd_sc_hd__inv_1.spice" in error
    assert f"signoff extract signoff/yolt.toml sky130_fd_sc_hd__inv_1 --to {tmp_path} --out {tmp_path}/signoff" in error


# hand calculations

@pytest.mark.parametrize("corner", CORNERS)
def test_inverter_against_its_liberty(study, corner):
    # Rise and fall differ by 2.6% at tt and 14% at ss, so 1% catches a swapped edge.
    text = LIBERTY[corner].read_text()
    ours = figures(study, "yolt_inv_1")[corner]["ours"]
    table = verilog.delays(text, "yolt_inv_1", "A")
    assert ours["delays"]["rise"] * 1e9 == pytest.approx(table["rise"], rel=0.01)
    assert ours["delays"]["fall"] * 1e9 == pytest.approx(table["fall"], rel=0.01)
    assert ours["delay"] * 1e9 == pytest.approx(max(table.values()), rel=0.01)
    cycle = liberty_energy(text, "yolt_inv_1", "rise") + liberty_energy(text, "yolt_inv_1", "fall")
    assert ours["energy"] * 1e15 == pytest.approx(cycle, rel=0.01)


@pytest.mark.parametrize("cell", HAND_AREAS)
def test_areas_against_the_hand_count(study, cell):
    for pair in figures(study, cell).values():
        assert (pair["ours"]["area"], pair["kit"]["area"]) == pytest.approx(HAND_AREAS[cell], rel=1e-6)


# document

def test_document_holds_the_current_table(study):
    lines = DOC.read_text().splitlines()
    commands = [n for n, line in enumerate(lines) if line == "``python -m yolt.compare``"]
    assert len(commands) == 1, "doc/results.rst should hold one table made by python -m yolt.compare over every pair"
    tables = [n for n in range(commands[0], len(lines)) if lines[n].startswith(".. table::")]
    assert tables, "no table follows the python -m yolt.compare command in doc/results.rst"
    assert indented_block(lines, tables[0]) == compare.table({cell: figures(study, cell) for cell in compare.PAIRS})
