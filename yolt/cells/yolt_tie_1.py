"""yolt_tie_1: HI = 1 and LO = 0 in two sites, HI through a pfet gated by LO and LO through an nfet gated by HI.

The gate column at x = 0.48 um is cut between the strips. The nfet's poly turns left above its strip and rises to
the HI pad, the pfet's poly turns right below its strip and falls to the LO pad, and the two pads sit side by side on
the 1.295 um row. HI's li1 leaves the pfet drain, crosses above the LO pad and drops to its own pad, so that both
nets stay on li1.
"""

import klayout.db as db

from .. import template as t
from ..pcells import NFET, PFET, Canvas, mos, poly_contact
from ..row import frame, to_rail

NAME = "yolt_tie_1"
WIDTH = 2 * t.SITE_WIDTH
GATE = 480
HI_PAD = 240
LO_PAD = 720
PAD_ROW = t.POLY_ROWS[1]
POLY_EDGE = 105             # half of poly.2 from either cell edge
PAD_HALF = t.LICON // 2 + t.POLY_LICON_SIDE
PAD_BOTTOM = PAD_ROW - t.LICON // 2 - t.POLY_LICON_END
PAD_TOP = PAD_ROW + t.LICON // 2 + t.POLY_LICON_END
NFET_TURN = (735, 885)      # poly.4 (0.075 um) above the nfet strip
PFET_TURN = (1680, 1830)    # poly.2 (0.21 um) diagonally from the HI pad's corner
HI_CROSSING = (1695, 1865)  # li.3 (0.17 um) above the LO pad and below the VPWR strap
DRAIN_RIGHT = 805           # drain straps widened over the track at x = 0.72 um


def build(layout: db.Layout) -> db.Cell:
    canvas = Canvas(layout, NAME)
    frame(canvas, WIDTH)
    top = t.HEIGHT - t.NDIFF_BOTTOM
    n = mos(canvas, NFET, [GATE], t.NDIFF_BOTTOM, t.NFET_WIDTH, poly_top=NFET_TURN[1])
    p = mos(canvas, PFET, [GATE], top - t.PFET_WIDTH, t.PFET_WIDTH, poly_bottom=PFET_TURN[0])
    source, drain = n.contacts
    half = t.LI_WIDTH // 2

    # rails
    to_rail(canvas, source, 0, n.licons[-1] + t.LICON + t.LI_LICON_END, "VGND")
    to_rail(canvas, source, p.licons[0] - t.LI_LICON_END, 0, "VPWR")

    # nfet gate to the HI pad
    canvas.box("poly.drawing", POLY_EDGE, NFET_TURN[0], GATE + t.GATE_LENGTH // 2, NFET_TURN[1])
    canvas.box("poly.drawing", HI_PAD - PAD_HALF, NFET_TURN[0], HI_PAD + PAD_HALF, PAD_BOTTOM)
    poly_contact(canvas, HI_PAD, PAD_ROW, enclosure="vertical")

    # pfet gate to the LO pad
    canvas.box("poly.drawing", GATE - t.GATE_LENGTH // 2, PFET_TURN[0], WIDTH - POLY_EDGE, PFET_TURN[1])
    canvas.box("poly.drawing", LO_PAD - PAD_HALF, PAD_TOP, LO_PAD + PAD_HALF, PFET_TURN[1])
    poly_contact(canvas, LO_PAD, PAD_ROW, enclosure="vertical")

    # LO: nfet drain up to its pad
    canvas.box("li1.drawing", drain - half, n.licons[0] - t.LI_LICON_END, DRAIN_RIGHT, PAD_TOP)
    canvas.label("li1.label", "LO", LO_PAD, PAD_ROW)

    # HI: pfet drain down, across above the LO pad, down to its pad
    canvas.box("li1.drawing", drain - half, HI_CROSSING[0], DRAIN_RIGHT, p.licons[-1] + t.LICON + t.LI_LICON_END)
    canvas.box("li1.drawing", HI_PAD - half, HI_CROSSING[0], DRAIN_RIGHT, HI_CROSSING[1])
    canvas.box("li1.drawing", HI_PAD - half, PAD_BOTTOM, HI_PAD + half, HI_CROSSING[1])
    canvas.label("li1.label", "HI", HI_PAD, PAD_ROW)
    return canvas.cell
