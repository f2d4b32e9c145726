import json
import re
from pathlib import Path

import pytest

from yolt import datasheet, results, verilog

ROOT = Path(__file__).resolve().parent.parent
PAGES = ROOT / "doc/cells"
ARCS = ROOT / "tests/fixtures/signoff_yolt_th12_arcs.json"
TEXTS = results.lib_texts(ROOT / "lib")
ARC_ITEM = re.compile(r"(\w+)/(\w+)/delay/(\w+)-(\w+)/(rise|fall)$")
ARC_TEXT = re.compile(r"the table gives (\S+) ps at slew (\S+) ps .*?, load (\S+) fF; ngspice (\S+) ps$")
CHECKS = {check: {"status": "PASS", "items": [{"name": "yolt_inv_1", "status": "pass", "text": ""}]}
          for check in datasheet.CHECKS}


def list_table(text, title):
    """(full title, rows) of the first list-table whose title starts with title."""
    lines = text.splitlines()
    start = next(n for n, line in enumerate(lines) if line.startswith(f".. list-table:: {title}"))
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
        elif line.startswith("     -") and rows:
            rows[-1].append("")
        elif line.strip() and not line.startswith("   :") and rows:
            break
    return lines[start][len(".. list-table:: "):], rows


def delay_entry(cell, corner_label, arc, load):
    text = (PAGES / f"{cell}.rst").read_text()
    for unit in ("ns", "us"):
        if f"Delay / output slew ({unit}) at {corner_label}" in text:
            _, rows = list_table(text, f"Delay / output slew ({unit}) at {corner_label}")
            column = rows[0].index(f"{load:g} fF")
            row = next(row for row in rows if row[0] == arc)
            return float(row[column].split(" / ")[0]), unit
    raise AssertionError(f"no delay table at {corner_label} on the page of {cell}")


def grid_load(text, load):
    loads = datasheet.axis(text, "delay_grid", 2)
    return min(loads, key=lambda value: abs(value - load))


# delay entries against Liberty and signoff's ngspice figure

@pytest.mark.parametrize("item", json.loads(ARCS.read_text())["items"], ids=lambda item: item["name"])
def test_page_delay_against_liberty_and_signoff(item):
    cell, corner, pin, output, edge = ARC_ITEM.match(item["name"]).groups()
    table, slew, load, ngspice = (float(value) for value in ARC_TEXT.match(item["text"]).groups())
    text = TEXTS[corner]
    assert slew / 1000 == pytest.approx(datasheet.axis(text, "delay_grid", 1)[verilog.SLEW_INDEX])
    load = grid_load(text, load)
    label = results.corner_label(corner)
    scale = {"ns": 1, "us": 1000}
    page, unit = delay_entry(cell, label, f"{pin} to {output} {edge}", load)
    other, _ = delay_entry(cell, label, f"{pin} to {output} {'fall' if edge == 'rise' else 'rise'}", load)

    # Liberty's entry, rounded to three figures on the page
    found = datasheet.arcs(datasheet.cell_body(text, cell), output)[pin, edge]["delay"][verilog.SLEW_INDEX]
    liberty = found[datasheet.axis(text, "delay_grid", 2).index(load)]
    assert page * scale[unit] == pytest.approx(liberty, rel=5e-3)
    assert table / 1000 == pytest.approx(liberty, rel=5e-3)

    # signoff's fresh ngspice run of the same arc, and the other edge well apart from it
    assert page * scale[unit] == pytest.approx(ngspice / 1000, rel=0.02)
    assert abs(other * scale[unit] - ngspice / 1000) > 0.1 * ngspice / 1000


def test_index_energy_by_hand():
    # inv_1 at tt: rise plus fall power of A at the second slew and load, read straight from the Liberty text
    body = datasheet.cell_body(TEXTS["tt"], "yolt_inv_1")
    power = verilog.block(body, r"internal_power \(\)\s*\{")
    rows = {edge: re.findall(r'"([^"]*)"', verilog.block(power, rf"{edge}_power \(\w+\)\s*\{{")) for edge in ("rise", "fall")}
    hand = sum(float(rows[edge][1].split(",")[1]) for edge in ("rise", "fall"))
    _, rows = list_table((PAGES / "index.rst").read_text(), "Library")
    row = next(row for row in rows if row[0] == ":doc:`yolt_inv_1`")
    assert float(row[rows[0].index("energy at tt 25 C (fJ)")]) == pytest.approx(hand, rel=5e-3)


def test_sites_by_hand():
    # yolt_th22d_1 is 4.8 um wide on 0.48 um sites
    _, rows = list_table((PAGES / "yolt_th22d_1.rst").read_text(), "Size")
    assert rows[1] == ["15.98", "4.800", "10", "14"]


def test_pictures_are_small():
    pictures = sorted(PAGES.glob("*.png"))
    assert pictures
    for picture in pictures:
        assert picture.stat().st_size < 100_000, picture.name
    for page in PAGES.glob("yolt_*.rst"):
        for name in re.findall(r"\.\. image:: (\S+)", page.read_text()):
            assert (PAGES / name).is_file(), f"{page.name} shows {name}, which is not committed"


# refused inputs

def test_missing_liberty_cell():
    with pytest.raises(datasheet.DatasheetError, match="no cell yolt_th24_1"):
        datasheet.page("yolt_th24_1", TEXTS)


def test_missing_liberty_file(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no Liberty file"):
        datasheet.write_pages(tmp_path / "out", ["yolt_inv_1"], lib_folder=tmp_path, pictures=False)


def test_missing_report_section():
    checks = {check: body for check, body in CHECKS.items() if check != "lvs"}
    with pytest.raises(datasheet.DatasheetError, match="no section lvs"):
        datasheet.status_rows({"yolt": {"checks": checks}, "central": {"checks": CHECKS}}, ["yolt_inv_1"])


def test_missing_spec_row():
    with pytest.raises(datasheet.DatasheetError, match="no row noise_hold_th22"):
        datasheet.status_rows({"yolt": {"checks": CHECKS}, "central": {"checks": CHECKS}}, ["yolt_th22_1"])


def test_missing_or_garbled_report(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no sign-off report"):
        datasheet.read_report(tmp_path / "report.json")
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(datasheet.DatasheetError, match="not JSON"):
        datasheet.read_report(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"verdict": "PASS"}')
    with pytest.raises(datasheet.DatasheetError, match="no checks"):
        datasheet.read_report(tmp_path / "report.json")


@pytest.mark.parametrize("row", ["yolt_inv_1", "compare yolt_inv_1 energy", "compare:yolt_inv_1:energy"])
def test_unreadable_pending_row(tmp_path, row):
    (tmp_path / "pending").write_text(f"# yolt_inv_1 in a comment is passed over\n{row}\n")
    with pytest.raises(datasheet.DatasheetError, match="cannot read the row"):
        datasheet.pending_rows(tmp_path / "pending", "yolt_inv_1")


def test_pending_rows_that_name_the_cell(tmp_path):
    (tmp_path / "pending").write_text("# yolt_inv_1\ncompare:yolt_inv_1:energy:tt   0.4 fJ against 0.2 fJ\n"
                                      "compare:yolt_inv_12:area   not this cell\nyolt:routed   the macro\n")
    assert datasheet.pending_rows(tmp_path / "pending", "yolt_inv_1") == [("compare:yolt_inv_1:energy:tt", "0.4 fJ against 0.2 fJ")]


def test_missing_pending_list(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no pending list"):
        datasheet.pending_rows(tmp_path / "pending", "yolt_inv_1")


# status of a cell's items

def report_with(statuses):
    items = [{"name": f"yolt_inv_1/item{n}", "status": status, "text": ""} for n, status in enumerate(statuses)]
    items.append({"name": "yolt_inv_12/item", "status": "fail", "text": ""})
    return {"checks": {"lvs": {"status": "FAIL", "items": items}}}


@pytest.mark.parametrize("statuses, worst", [(["pass", "fail"], "fail"), (["fail", "pass"], "fail"),
                                             (["pass", "open"], "open"), (["open", "pass"], "open"),
                                             (["open", "fail"], "fail"), (["fail", "open"], "fail"),
                                             (["pass", "pass"], "pass")])
def test_worst_item_in_either_order(statuses, worst):
    assert datasheet.check_status(report_with(statuses), "lvs", "yolt_inv_1") == (worst, 2)


def test_unknown_item_status():
    with pytest.raises(datasheet.DatasheetError, match="statuses"):
        datasheet.check_status(report_with(["pass", "skipped"]), "lvs", "yolt_inv_1")


def test_whole_run_where_no_item_names_the_cell():
    assert datasheet.check_status(report_with(["pass"]), "lvs", "yolt_th22_1") == ("fail, whole run", 2)


# status file and its check

ROW = ["yolt_th22_1", "signoff/central.toml", "spec:noise_hold_th22_excursion", "pass"]


@pytest.mark.parametrize("stored, fresh, agree", [
    ("7.23 mV (at most 50)", "7.23 mV (at most 50)", True),
    ("7.23 mV (at most 50)", "7.37 mV (at most 50)", True),       # 1.9%
    ("7.23 mV (at most 50)", "7.39 mV (at most 50)", False),      # 2.2%
    ("7.39 mV (at most 50)", "7.23 mV (at most 50)", False),
    ("8.49e-08 mV (at most 1)", "0.00099 mV (at most 1)", True),  # under a thousandth of the limit
    ("8.49e-08 mV (at most 1)", "0.00101 mV (at most 1)", False),
    ("7.23 mV (at most 50)", "7.23 mV (at most 40)", False),
])
def test_spec_figures_agree_within_bounds(stored, fresh, agree):
    assert datasheet.rows_agree([ROW + [fresh]], [ROW + [stored]]) is agree


def test_rows_disagree_on_status_or_count():
    row = ["yolt_inv_1", "signoff/yolt.toml", "lvs", "pass", "2"]
    assert datasheet.rows_agree([row], [row])
    assert not datasheet.rows_agree([row[:3] + ["fail", "2"]], [row])
    assert not datasheet.rows_agree([row[:4] + ["3"]], [row])
    assert not datasheet.rows_agree([row], [row, row])


def test_garbled_spec_result():
    with pytest.raises(datasheet.DatasheetError, match="cannot read the spec result"):
        datasheet.spec_figure("seven millivolts")


@pytest.mark.parametrize("text, message", [
    ("cell,check\n", "status header"),
    ("cell,configuration,check,status,items or result\nyolt_inv_1,signoff/yolt.toml,drc,pass\n", "not 5 fields"),
    ("cell,configuration,check,status,items or result\nyolt_inv_1,signoff/yolt.toml,drc,pass,1\n", "every check"),
])
def test_garbled_status_file(tmp_path, text, message):
    (tmp_path / "status.csv").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_status(tmp_path / "status.csv", "yolt_inv_1")


def test_missing_status_file(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no status file"):
        datasheet.read_status(tmp_path / "status.csv", "yolt_inv_1")
