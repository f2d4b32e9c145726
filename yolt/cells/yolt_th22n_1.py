"""yolt_th22n_1: TH22 whose active-high RST forces NULL.

An nfet gated by RST pulls Y low, and a pfet gated by RST opens the output inverter's pull-up, so nothing fights.
Both strips share one gate order:

    nfet:  rail -[Z]- Y -[RST]- rail -[B]- n1 -[A]- Z -[Y]- n2 -[A]- rail -[B]- n2
    pfet:  Y -[Z]- q -[RST]- rail -[B]- p1 -[A]- Z -[Y]- p2 -[A]- rail -[B]- p2
"""

import klayout.db as db

from .. import template as t
from ..pcells import NFET, PFET, Canvas, mos, poly_contact
from ..row import frame, to_rail
from ..wiring import LOW_VIA, landing, rail_link, riser, strap

NAME = "yolt_th22n_1"
WIDTH = 8 * t.SITE_WIDTH
GATES = [480, 960, 1440, 1920, 2400, 2880, 3360]
N_CONTACTED = [True, True, True, False, True, True, True, True]
P_CONTACTED = [True, False, True, False, True, True, True, True]


def build(layout: db.Layout) -> db.Cell:
    canvas = Canvas(layout, NAME)
    frame(canvas, WIDTH)
    top = t.HEIGHT - t.NDIFF_BOTTOM
    n = mos(canvas, NFET, GATES, t.NDIFF_BOTTOM, t.NFET_WIDTH, contacted=N_CONTACTED, poly_top=top + t.POLY_ENDCAP)
    p = mos(canvas, PFET, GATES, top - t.PFET_WIDTH, t.PFET_WIDTH, contacted=P_CONTACTED)
    rail_n0, y_n, rail_n2, z_net, n2_left, rail_n6, n2_right = n.contacts
    y_p, rail_p2, _, _, rail_p6, _ = p.contacts
    n_top = n.licons[-1] + t.LICON + t.LI_LICON_END
    p_bottom = p.licons[0] - t.LI_LICON_END
    row0, row1, row2 = t.POLY_ROWS

    # rails
    for x in (rail_n0, rail_n2, rail_n6):
        to_rail(canvas, x, 0, n_top, "VGND")
    for x in (rail_p2, rail_p6):
        to_rail(canvas, x, p_bottom, 0, "VPWR")

    # nfet strap tops that carry an mcon
    for x in (z_net, n2_left, n2_right):
        riser(canvas, x, n_top - t.LICON, LOW_VIA + t.MCON // 2)

    # Y: the nfet drain rises to row 0, which runs from the left column to the Y gate; a met1 strap on the
    # left column takes it to the pfet drain
    riser(canvas, y_n, n_top - t.LICON, row0 + t.LICON // 2)
    poly_contact(canvas, GATES[4], row0, li_left=y_p - t.LI_WIDTH // 2)
    strap(canvas, y_p, low=row0, left=240 - 115)
    canvas.label("met1.label", "Y", 240, row2)

    # Z: both drains on a met1 strap, which takes the inverter gate from row 1
    strap(canvas, z_net)
    poly_contact(canvas, GATES[0], row1, li_right=770)
    landing(canvas, 685, row1, z_net)

    # n2 and p2 on met1 near the rails
    for y in (LOW_VIA, t.HEIGHT - LOW_VIA):
        rail_link(canvas, n2_left, n2_right, y)

    # RST on row 2, reaching up to the track crossing at (0.72, 2.035) clear of the Z landing
    poly_contact(canvas, GATES[1], row2, li_left=635)
    canvas.box("li1.drawing", 635, row2 - t.LICON // 2, 805, 2035 + t.LICON // 2)
    canvas.label("li1.label", "RST", 720, 2035)

    # inputs: A on row 1, B on row 2
    poly_contact(canvas, GATES[3], row1, li_right=GATES[5])
    poly_contact(canvas, GATES[5], row1)
    canvas.label("li1.label", "A", 2640, row1)
    poly_contact(canvas, GATES[2], row2, li_right=GATES[6], enclosure="vertical")
    poly_contact(canvas, GATES[6], row2)
    canvas.label("li1.label", "B", 3120, row2)
    return canvas.cell
