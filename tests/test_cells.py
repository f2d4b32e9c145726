from pathlib import Path

import klayout.db as db
import pytest

from yolt import cells, lef
from yolt import template as t

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds"
SUPPLIES = {"VPWR", "VGND", "VPB", "VNB"}
ACCESS_PAD = (230, 230)   # met1 around the router's mcon, m1.4 and m1.5 on each side


def devices(name):
    text = (ROOT / "cells" / f"{name}.cdl").read_text()
    return [line.split() for line in text.splitlines() if line[:1] in "MX"]


# The layout stage has drawn every cell, and the stack generator's gate-order search is too slow to repeat here.
def built(name):
    path = GDS / f"{name}.gds"
    assert path.is_file(), f"there is no {path}; run make gds"
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


def access_points(name):
    layout, cell = built(name)
    nets, metal = lef.nets_of(layout, cell)
    width = lef._region(layout, cell, "prBoundary.drawing").bbox().width()
    found = {}
    for port, net in nets.items():
        if port in SUPPLIES:
            continue
        others = metal["met1"] - net["met1"]
        for crossing in t.crossings(width):
            landing = db.Box(crossing.x - 85, crossing.y - 85, crossing.x + 85, crossing.y + 85)
            pad = db.Region(landing.enlarged(30, 30))
            on_li1 = (db.Region(landing) - net["li1"]).is_empty()
            clear = others.interacting(pad.sized(t.MET1_WIDTH - 1)).is_empty()
            on_met1 = (pad - net["met1"]).is_empty()
            if on_li1 and clear or on_met1:
                found.setdefault(port, []).append(crossing)
    return found


@pytest.mark.parametrize("name", cells.NAMES)
def test_devices_keep_the_plan(name):
    for words in devices(name):
        model = words[5]
        sizes = dict(word.split("=") for word in words[6:] if "=" in word)
        assert model in ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"), words
        assert float(sizes["l"]) >= 0.15
        if model.endswith("_lvt"):
            assert float(sizes["w"]) >= 0.42


@pytest.mark.parametrize("name", [name for name in cells.NAMES if name != "yolt_tap_1"])
def test_each_signal_pin_has_an_access_point(name):
    ports = lef.ports_of(ROOT / "cells" / f"{name}.cdl", name)
    found = access_points(name)
    for port in set(ports) - SUPPLIES:
        assert found.get(port), f"{name} pin {port} covers no free track crossing"


def test_blocked_crossing_is_not_an_access_point():
    # the Z strap of TH22 runs on met1 over x = 1.68 um, so A may not land there
    found = access_points("yolt_th22_1")
    assert t.Track(2160, 1295) in found["A"]
    assert t.Track(1680, 1295) not in found["A"]


@pytest.mark.parametrize("name", cells.NAMES)
def test_boundary_is_whole_sites(name):
    layout, cell = built(name)
    boundary = db.Region(cell.shapes(layout.layer(235, 4))).bbox()
    assert boundary.p1 == db.Point(0, 0) and boundary.height() == t.HEIGHT
    assert t.sites(boundary.width()) >= 1
