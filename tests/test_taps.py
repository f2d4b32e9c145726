import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from yolt import lef, taps

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LEF = ROOT / "lef"
PLACEMENTS = tomllib.loads((CASES / "taps.toml").read_text())


def write_case(name, folder):
    """The DEF of one hand-made placement in tests/cases/taps.toml."""
    case = PLACEMENTS[name]
    design = f"taps_{name}"
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {design} ;"]
    if "units" in case:
        lines.append(f"UNITS DISTANCE MICRONS {case['units']} ;")
    lines += case.get("preamble", [])
    lines.append(f"DIEAREA ( 0 0 ) ( {case['die'][0]} {case['die'][1]} ) ;")
    lines += [f"ROW {row} ;" for row in case.get("rows", [])]
    lines += [f"# {note}" for note in case.get("notes", [])]
    if "components" in case:
        components = case["components"]
        lines.append(f"COMPONENTS {case.get('declared', len(components))} ;")
        lines += [f"    - {component} ;" for component in components]
        lines.append("END COMPONENTS")
    lines.append("END DESIGN")
    path = Path(folder) / f"{design}.def"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("placements")
    for name in PLACEMENTS:
        write_case(name, folder)
    return folder


def largest(folder, case):
    return taps.largest_distance(taps.read_def(folder / case), LEF)


def check(capsys, folder, case, *options):
    code = taps.main([str(folder / case), "--lef-dir", str(LEF), *options])
    out, err = capsys.readouterr()
    return code, out + err


# limit

def test_just_inside_limit_passes(placed, capsys):
    code, text = check(capsys, placed, "taps_inside.def")
    assert code == 0
    assert text == "largest tap distance 14.99 um: cell _2_ in row ROW_0 (limit 15.00 um)\n"


def test_just_past_limit_fails(placed, capsys):
    code, text = check(capsys, placed, "taps_past.def")
    assert code != 0
    assert "15.01 um: cell _2_ in row ROW_0, above the limit of 15.00 um" in text


@pytest.mark.parametrize("limit, passes", [("14.99", True), ("14.98", False)])
def test_limit_option(placed, capsys, limit, passes):
    code, _ = check(capsys, placed, "taps_inside.def", "--limit", limit)
    assert (code == 0) == passes


def test_figure_above_limit_keeps_its_difference():
    assert taps.figure(15.0005, 15) == "15.0005"
    assert taps.figure(14.9995, 15) == "15.00"


# worst of several

@pytest.mark.parametrize("case, row", [("taps_two_rows.def", "ROW_1"), ("taps_two_rows_swapped.def", "ROW_0")])
def test_larger_row_reported_in_either_order(placed, case, row):
    # near 5.52 um and left 6.00 um against wide 9.36 um, as worked out in the case files
    worst = largest(placed, case)
    assert (worst.cell, worst.row) == ("wide", row)
    assert worst.distance == pytest.approx(9.36)


def test_row_end_without_tap_fails(placed, capsys):
    code, text = check(capsys, placed, "taps_row_end.def")
    assert code != 0
    assert "18.96 um: cell last in row ROW_0" in text


@pytest.mark.parametrize("case", ["taps_hand.def", "taps_hand_2000.def"])
def test_hand_calculation(placed, capsys, case):
    # Taps at sites 0 and 60 have centres at 0.24 and 28.80 + 0.24 = 29.04 um. The TH23 at site 24 spans
    # 11.52 to 11.52 + 5.76 = 17.28 um. Its edges lie 11.52 - 0.24 = 11.28 um and 29.04 - 17.28 = 11.76 um
    # from their nearest taps, but it also spans the midpoint (0.24 + 29.04) / 2 = 14.64 um, which lies
    # 14.64 - 0.24 = 14.40 um from both taps. The largest distance is therefore 14.40 um.
    code, text = check(capsys, placed, case)
    assert code == 0
    assert text == "largest tap distance 14.40 um: cell gate in row ROW_0 (limit 15.00 um)\n"
    assert largest(placed, case).distance == pytest.approx(14.40, abs=1e-9)


def test_openroad_tapcell_leaves_row_ends(tmp_path, capsys):
    tapcell = tmp_path / "tapcell.def"
    environment = dict(os.environ, LEF_DIR=str(LEF), NETLIST=str(ROOT / "macro/yolt_central.v"), OUT=str(tapcell))
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    run = subprocess.run(["openroad", "-no_init", "-exit", str(CASES / "taps_tapcell.tcl")], cwd=tmp_path,
                         env=environment, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    code = taps.main([str(tapcell), "--lef-dir", str(LEF)])
    out, err = capsys.readouterr()
    assert code != 0
    # tapcell puts ROW_1's one tap at 32.64 um, centre 32.88 um, and leaves the row end at 4.80 um open. sum1 packs
    # against that end, 32.88 - 4.80 = 28.08 um from the tap.
    assert "28.08 um: cell sum1 in row ROW_1" in out + err


def test_farthest_point_in_both_orders():
    assert taps.farthest(100, 200, [0, 1000]) == 200
    assert taps.farthest(800, 900, [0, 1000]) == 200
    assert taps.farthest(400, 600, [0, 1000]) == 500


# full macro
# The flow writes placed.def after detailed placement and yolt_macro.def after fill and routing. make pytest builds the
# macro first, and a missing or unreadable file fails here rather than skipping.

MACRO = ROOT / "build/yolt_macro"
FOUND = re.compile(r"largest tap distance \d+\.\d\d um: cell \S+ in row ROW_\d+ \(limit 15\.00 um\)\n")


def macro_taps(capsys, path):
    code = taps.main([str(path), "--lef-dir", str(LEF)])
    out, err = capsys.readouterr()
    return code, out + err


@pytest.mark.parametrize("stage", ["placed.def", "yolt_macro.def"])
def test_macro_within_limit(capsys, stage):
    code, text = macro_taps(capsys, MACRO / stage)
    print(f"{stage}: {text}", end="")
    assert code == 0, text
    assert FOUND.fullmatch(text), text


def test_macro_missing_def_fails(capsys, tmp_path):
    code, text = macro_taps(capsys, tmp_path / "placed.def")
    assert code != 0
    assert "there is no DEF file" in text


def test_macro_garbled_def_fails(capsys, tmp_path):
    # the garbled case of tests/cases/taps.toml on the macro: one placement loses its y
    text = (MACRO / "placed.def").read_text()
    garbled = re.sub(r"(\+ PLACED \( \d+) \d+ \)", r"\1 )", text, count=1)
    assert garbled != text
    path = tmp_path / "placed.def"
    path.write_text(garbled)
    code, text = macro_taps(capsys, path)
    assert code != 0
    assert "a component without a placement" in text
    assert not FOUND.search(text)


# bad inputs

@pytest.mark.parametrize("case, message", [
    ("taps_absent.def", "there is no DEF file"),
    ("taps_garbled.def", "taps_garbled.def:10: a component without a placement"),
    ("taps_unknown_master.def", "yolt_th99_1.lef"),
    ("taps_no_row.def", "_1_ (yolt_inv_1) at ( 960 1000 ) N lies in no row"),
    ("taps_no_tap.def", "row ROW_1 has no yolt_tap_1, and cell _2_ lies in it"),
    ("taps_no_components.def", "has no COMPONENTS"),
    ("taps_no_rows.def", "has no ROW"),
    ("taps_no_units.def", "gives no UNITS"),
    ("taps_unplaced.def", "_1_ is not placed"),
    ("taps_count.def", "COMPONENTS declares 3 and holds 2"),
])
def test_bad_input_fails(placed, capsys, case, message):
    code, text = check(capsys, placed, case)
    assert code != 0
    assert message in text
    assert "largest tap distance" not in text


def test_missing_lef_dir_fails(placed, capsys, tmp_path):
    code, text = check(capsys, placed, "taps_inside.def", "--lef-dir", str(tmp_path))
    assert code != 0
    assert "there is no LEF file" in text


def test_statement_without_semicolon_fails(placed, tmp_path):
    path = tmp_path / "cut.def"
    path.write_text((placed / "taps_inside.def").read_text().split("END COMPONENTS")[0].rstrip().rstrip(";"))
    with pytest.raises(taps.TapError, match="ends inside the statement - _2_"):
        taps.read_def(path)


# LEF sizes

def test_sizes_from_lef():
    assert lef.size(LEF / "yolt_th34w2_1.lef", "yolt_th34w2_1") == (7.20, 3.33)
    assert lef.size(LEF / "yolt_site.lef", "yolt_site") == (0.48, 3.33)


@pytest.mark.parametrize("text, message", [
    ("MACRO yolt_inv_1\n  SIZE 0.960 3.330 ;\nEND yolt_inv_1\n", "cannot be read"),
    ("MACRO yolt_other\n  SIZE 0.960 BY 3.330 ;\nEND yolt_other\n", "no SIZE for yolt_inv_1"),
])
def test_bad_size_fails(tmp_path, text, message):
    path = tmp_path / "yolt_inv_1.lef"
    path.write_text(text)
    with pytest.raises(lef.LefError, match=message):
        lef.size(path, "yolt_inv_1")


# command line

def test_command(placed):
    result = subprocess.run([sys.executable, "-m", "yolt.taps", str(placed / "taps_past.def"), "--lef-dir", str(LEF)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "above the limit" in result.stderr
