import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from yolt import cells, characterise, gds, lef
from yolt import template as t
from yolt.pcells import LAYERS

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/tie.sp"
EXTRACTED = ROOT / "build/extracted/yolt_tie_1.spice"
STANDIN = ROOT / "tests/cases/tie_standin.spice"
SITES = {"yolt_tie_1": 2, "yolt_fill_1": 1, "yolt_fill_2": 2, "yolt_fill_4": 4, "yolt_fill_8": 8}
FILLS = [name for name in SITES if name.startswith("yolt_fill_")]
SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]
LIMIT_MV = 1.0
FIGURES = ("tie_hi_mv", "tie_lo_mv")
FIGURE = re.compile(r"^(\w+)[ \t]*=[ \t]*(.*?)[ \t]*$", re.M)

# HI settles within a microsecond of the ramp at tt 125 C, so a 20 us settle and a 10 us window keep the run short.
SETTLE = ("settle=2m hold=1m", "settle=20u hold=10u")


class FigureError(ValueError):
    pass


def drawn(name, folder):
    path = folder / f"{name}.gds"
    gds.write(name, path)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def cdl_devices(name):
    text = (ROOT / "cells" / f"{name}.cdl").read_text()
    return [line.split() for line in text.splitlines() if line[:1].upper() in "MX"]


def figures(output):
    """tie_hi_mv and tie_lo_mv from an ngspice log, each printed once as a finite number."""
    found = {}
    for name, value in FIGURE.findall(output):
        if name not in FIGURES:
            continue
        if name in found:
            raise FigureError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FigureError(f"{name} = {value!r} is no number") from None
        if not math.isfinite(found[name]):
            raise FigureError(f"{name} = {value}")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise FigureError(f"ngspice printed no {', '.join(missing)}")
    return found


def held(values):
    return all(value <= LIMIT_MV for value in values.values())


def deck(cell_lines, temp):
    text = BENCH.read_text()
    assert SETTLE[0] in text
    title, *body = text.replace(*SETTLE).splitlines()
    header = [f".option seed=1 {characterise.OPTIONS}", f".temp {temp:g}"]
    return "\n".join([title, *header, *cell_lines, *body]) + "\n"


def extracted_lines(netlist=EXTRACTED, corner="tt"):
    assert netlist.is_file(), f"there is no extracted netlist {netlist}; run make extract"
    return [f".lib {characterise.MODELS} {corner}", f".include {netlist}"]


def standin_lines(hi_off=0, lo_off=0):
    text = STANDIN.read_text()
    assert "hi_off=0 lo_off=0" in text
    return text.replace("hi_off=0 lo_off=0", f"hi_off={hi_off} lo_off={lo_off}").splitlines()


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    log = characterise.ngspice(folder, minutes=5)
    return figures(log.read_text())


# drawn cells

@pytest.mark.parametrize("name", SITES)
def test_cell_draws_to_its_width_in_sites(name, tmp_path):
    layout, cell = drawn(name, tmp_path)
    boundary = region(layout, cell, "prBoundary.drawing").bbox()
    assert boundary == db.Box(0, 0, SITES[name] * t.SITE_WIDTH, t.HEIGHT)
    assert cells.module(name).WIDTH == boundary.width()


@pytest.mark.parametrize("name", FILLS)
def test_fill_has_no_devices(name, tmp_path):
    assert cdl_devices(name) == []
    assert lef.ports_of(ROOT / "cells" / f"{name}.cdl", name) == SUPPLIES
    layout, cell = drawn(name, tmp_path)
    diffusion = region(layout, cell, "diff.drawing") + region(layout, cell, "tap.drawing")
    assert (region(layout, cell, "poly.drawing") & diffusion).is_empty()
    assert diffusion.is_empty()


@pytest.mark.parametrize("name", FILLS)
def test_fill_joins_the_well_and_implants_of_its_neighbours(name):
    layout = db.Layout()
    layout.dbu = 0.001
    inverter = cells.module("yolt_inv_1").build(layout)
    fill = cells.module(name).build(layout)
    row = layout.create_cell("row")
    width = cells.module("yolt_inv_1").WIDTH
    row.insert(db.CellInstArray(inverter.cell_index(), db.Trans(0, 0)))
    row.insert(db.CellInstArray(fill.cell_index(), db.Trans(width, 0)))
    row.insert(db.CellInstArray(inverter.cell_index(), db.Trans(width + cells.module(name).WIDTH, 0)))
    for layer in ("nwell.drawing", "nsdm.drawing", "psdm.drawing", "lvtn.drawing"):
        assert region(layout, row, layer).merged().count() == 1, layer
    assert region(layout, row, "met1.drawing").merged().count() == 2


def test_tie_drives_each_output_through_a_device():
    devices = cdl_devices("yolt_tie_1")
    found = {(words[5], tuple(words[1:5])): dict(word.split("=") for word in words[6:]) for words in devices}
    assert found.keys() == {("sky130_fd_pr__pfet_01v8", ("HI", "LO", "VPWR", "VPB")),
                            ("sky130_fd_pr__nfet_01v8_lvt", ("LO", "HI", "VGND", "VNB"))}
    for (model, _), sizes in found.items():
        assert float(sizes["l"]) == 0.15
        assert float(sizes["w"]) >= 0.42
    assert lef.ports_of(ROOT / "cells/yolt_tie_1.cdl", "yolt_tie_1") == SUPPLIES + ["HI", "LO"]


# the bench on the extracted cell

def test_bench_load_is_the_heaviest_of_the_grid():
    load = re.search(r"\bload=(\d+(?:\.\d+)?)f\b", BENCH.read_text())
    assert load and float(load[1]) * 1e-15 == pytest.approx(characterise.LOADS[-1], rel=1e-4)


def test_tie_holds_its_rails_at_tt_125c(tmp_path):
    values = simulate(tmp_path, deck(extracted_lines(), 125))
    assert held(values), values


def test_missing_extraction_asks_for_make_extract(tmp_path):
    with pytest.raises(AssertionError, match="run make extract"):
        extracted_lines(tmp_path / "yolt_tie_1.spice")


# figures on the stand-in, whose distances are set

@pytest.mark.parametrize("hi_off, lo_off", [("1.05m", 0), (0, "1.05m")])
def test_just_past_a_millivolt_is_not_held(tmp_path, hi_off, lo_off):
    values = simulate(tmp_path, deck(standin_lines(hi_off, lo_off), 125))
    assert max(values.values()) == pytest.approx(1.05, abs=0.005)
    assert not held(values)


def test_just_inside_a_millivolt_is_held(tmp_path):
    values = simulate(tmp_path, deck(standin_lines("0.95m", "0.95m"), 125))
    assert values == pytest.approx({"tie_hi_mv": 0.95, "tie_lo_mv": 0.95}, abs=0.005)
    assert held(values)


# missing or garbled output

def test_missing_probe_fails(tmp_path):
    text = deck(standin_lines(), 125)
    assert "abs(v(lo))" in text
    with pytest.raises(characterise.CharacteriseError, match="ngspice failed"):
        simulate(tmp_path, text.replace("abs(v(lo))", "abs(v(lo_absent))"))
    assert "lo_absent" in (tmp_path / "ngspice.log").read_text()


@pytest.mark.parametrize("output", [
    "",
    "tie_hi_mv = 1.2e-08\n",
    "tie_hi_mv = 1.2e-08\ntie_lo_mv = 3.4e-0x\n",
    "tie_hi_mv = 1.2e-08\ntie_lo_mv = nan\n",
    "tie_hi_mv = 1.2e-08\ntie_lo_mv =\n",
    "tie_hi_mv = 1.2e-08\ntie_lo_mv = 3.4e-08\ntie_lo_mv = 3.4e-08\n",
])
def test_garbled_output_fails(output):
    with pytest.raises(FigureError):
        figures(output)


def test_figures_read_from_a_whole_log():
    output = ("hi_worst            =  8.489592e-11 at=  2.672229e-03\n"
              "tie_hi_mv = 8.4895920000e-08\ntie_lo_mv = 2.4679000000e-08\ntie_settle_us = 5.8390000000e+00\n")
    assert figures(output) == {"tie_hi_mv": 8.489592e-08, "tie_lo_mv": 2.4679e-08}
