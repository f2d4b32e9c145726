"""yolt_th22_1: TH22 with hysteresis on A and B, the four networks of the block-type gate and an output inverter.

Both strips share one gate order, so each poly column serves an nfet and a pfet:

    Y -[Z]- rail -[B]- n1 -[A]- Z -[Y]- n2 -[A]- rail -[B]- n2
"""

import klayout.db as db

from .. import template as t
from ..pcells import NFET, PFET, Canvas, mos, poly_contact
from ..row import frame, to_rail
from ..wiring import LOW_VIA, landing, rail_link, riser, strap

NAME = "yolt_th22_1"
WIDTH = 7 * t.SITE_WIDTH
GATES = [480, 960, 1440, 1920, 2400, 2880]
CONTACTED = [True, True, False, True, True, True, True]


def build(layout: db.Layout) -> db.Cell:
    canvas = Canvas(layout, NAME)
    frame(canvas, WIDTH)
    top = t.HEIGHT - t.NDIFF_BOTTOM
    n = mos(canvas, NFET, GATES, t.NDIFF_BOTTOM, t.NFET_WIDTH, contacted=CONTACTED, poly_top=top + t.POLY_ENDCAP)
    p = mos(canvas, PFET, GATES, top - t.PFET_WIDTH, t.PFET_WIDTH, contacted=CONTACTED)
    y_net, rail_left, z_net, n2_left, rail_right, n2_right = n.contacts
    n_top = n.licons[-1] + t.LICON + t.LI_LICON_END
    p_bottom = p.licons[0] - t.LI_LICON_END
    row0, row1, row2 = t.POLY_ROWS

    # rails
    for x in (rail_left, rail_right):
        to_rail(canvas, x, 0, n_top, "VGND")
        to_rail(canvas, x, p_bottom, 0, "VPWR")

    # nfet strap tops that carry an mcon
    for x in (y_net, z_net, n2_left, n2_right):
        riser(canvas, x, n_top - t.LICON, LOW_VIA + t.MCON // 2)

    # Y: nfet drain up to row 0, across to the Y gate, and over to the pfet drain on met1, which
    # is widened to centre on the track at x = 0.24 um
    riser(canvas, y_net, n_top - t.LICON, row0 + t.LICON // 2)
    poly_contact(canvas, GATES[3], row0, li_left=y_net - t.LI_WIDTH // 2)
    strap(canvas, y_net, left=240 - 115)
    canvas.label("met1.label", "Y", 240, row2)

    # Z: both drains on a met1 strap, which takes the inverter gate from row 1
    strap(canvas, z_net)
    poly_contact(canvas, GATES[0], row1, li_right=770)
    landing(canvas, 685, row1, z_net)

    # n2 and p2 on met1 near the rails
    for y in (LOW_VIA, t.HEIGHT - LOW_VIA):
        rail_link(canvas, n2_left, n2_right, y)

    # inputs: A on row 1, B on row 2
    poly_contact(canvas, GATES[2], row1, li_right=GATES[4])
    poly_contact(canvas, GATES[4], row1)
    canvas.label("li1.label", "A", 2160, row1)
    poly_contact(canvas, GATES[1], row2, li_right=GATES[5])
    poly_contact(canvas, GATES[5], row2)
    canvas.label("li1.label", "B", 2640, row2)
    return canvas.cell
