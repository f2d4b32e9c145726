"""yolt_tap_1: one site that ties VPB to VPWR and VNB to VGND, and fills gaps in a row.

Each tap sits in an implant island. The strip between island and rail is 0.38 um (nsd.1, psd.1) and the island
keeps 0.42 um from the opposite implant of the devices beside it, so no two implant corners meet.
"""

import klayout.db as db

from .. import template as t
from ..pcells import Canvas, tap
from ..row import frame

NAME = "yolt_tap_1"
WIDTH = t.SITE_WIDTH
X = t.SITE_WIDTH // 2
PTAP = (315, 745)
NTAP = (t.HEIGHT - 745, t.HEIGHT - 315)
ISLAND = 125      # nsd.5a, psd.5a
STRIP = 380       # nsd.1, psd.1


def build(layout: db.Layout) -> db.Cell:
    canvas = Canvas(layout, NAME)
    frame(canvas, WIDTH, logic=False)
    half = t.LI_WIDTH // 2
    low, high = -t.IMPLANT_OVERHANG, t.HEIGHT + t.IMPLANT_OVERHANG

    # implants
    canvas.box("nsdm.drawing", 0, low, WIDTH, low + STRIP)
    canvas.box("psdm.drawing", 0, low + STRIP, WIDTH, PTAP[1] + ISLAND)
    canvas.box("nsdm.drawing", 0, PTAP[1] + ISLAND, WIDTH, t.IMPLANT_SPLIT)
    canvas.box("psdm.drawing", 0, t.IMPLANT_SPLIT, WIDTH, NTAP[0] - ISLAND)
    canvas.box("nsdm.drawing", 0, NTAP[0] - ISLAND, WIDTH, high - STRIP)
    canvas.box("psdm.drawing", 0, high - STRIP, WIDTH, high)

    # substrate tap to VGND
    rows = tap(canvas, "ptap", X, *PTAP)
    canvas.box("li1.drawing", X - half, -t.RAIL_LI1 // 2, X + half, rows[-1] + t.LICON + t.LI_LICON_END)

    # well tap to VPWR
    rows = tap(canvas, "ntap", X, *NTAP)
    canvas.box("li1.drawing", X - half, rows[0] - t.LI_LICON_END, X + half, t.HEIGHT + t.RAIL_LI1 // 2)
    return canvas.cell
