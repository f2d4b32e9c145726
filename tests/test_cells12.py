from pathlib import Path

import klayout.db as db
import pytest

from yolt import template as t
from yolt.cells import yolt_buf_2, yolt_inv_4, yolt_th12_1, yolt_th22d_1, yolt_th33_1
from yolt.pcells import LAYERS

ROOT = Path(__file__).resolve().parent.parent
LI_AREA = 56100     # li.6, in nm2

# Sites as drawn when each cell landed, its signal pins, and the (nfet, pfet) counts of its networks counted by hand
CELLS = {
    "yolt_th12_1": (yolt_th12_1, 4, {"A", "B", "Y"}, (3, 3)),
    "yolt_inv_4": (yolt_inv_4, 5, {"A", "Y"}, (4, 4)),
    "yolt_buf_2": (yolt_buf_2, 4, {"A", "X"}, (3, 3)),
    "yolt_th22d_1": (yolt_th22d_1, 10, {"A", "B", "RST", "Y"}, (7, 7)),
    "yolt_th33_1": (yolt_th33_1, 10, {"A", "B", "C", "Y"}, (8, 8)),
}


@pytest.fixture(scope="module", params=list(CELLS))
def drawn(request):
    module, sites, pins, counts = CELLS[request.param]
    layout = db.Layout()
    layout.dbu = 0.001
    return request.param, layout, module.build(layout)


def texts(layout, cell, name):
    shapes = cell.shapes(layout.layer(*LAYERS[name]))
    return {shape.text_string: shape.text_pos for shape in shapes.each() if shape.is_text()}


def boundary(layout, cell):
    return db.Region(cell.shapes(layout.layer(*LAYERS["prBoundary.drawing"]))).bbox()


def test_cell_draws_to_its_width(drawn):
    name, layout, cell = drawn
    assert boundary(layout, cell).width() == CELLS[name][1] * t.SITE_WIDTH
    assert boundary(layout, cell).height() == t.HEIGHT


def test_pins_are_labelled(drawn):
    name, layout, cell = drawn
    signals = texts(layout, cell, "li1.label")
    assert set(signals) == CELLS[name][2]
    assert {"VPWR", "VGND"} <= set(texts(layout, cell, "met1.label"))
    for point in signals.values():
        assert point.x in t.vertical_tracks(boundary(layout, cell).width()) and point.y in t.met1_tracks()


def test_li1_keeps_its_least_area(drawn):
    name, layout, cell = drawn
    li1 = db.Region(cell.shapes(layout.layer(*LAYERS["li1.drawing"]))).merged()
    assert min(polygon.area() for polygon in li1.each()) >= LI_AREA


@pytest.mark.parametrize("name", list(CELLS))
def test_networks_match_the_schematic_count(name):
    module, _, _, (nfets, pfets) = CELLS[name]
    lines = [line.split() for line in (ROOT / "cells" / f"{name}.cdl").read_text().splitlines() if line.startswith("M")]
    assert (len(module.NFETS), len(module.PFETS)) == (nfets, pfets)
    assert sum(words[5] == "sky130_fd_pr__nfet_01v8_lvt" for words in lines) == nfets
    assert sum(words[5] == "sky130_fd_pr__pfet_01v8" for words in lines) == pfets
