"""yolt_inv_1: Y = !A in two sites."""

import klayout.db as db

from .. import template as t
from ..pcells import NFET, PFET, Canvas, mos, poly_contact
from ..row import frame, to_rail

NAME = "yolt_inv_1"
WIDTH = 2 * t.SITE_WIDTH
GATE = 480
PAD_X = GATE - 130          # the pad leans away from the output strap (li.3)


def build(layout: db.Layout) -> db.Cell:
    canvas = Canvas(layout, NAME)
    frame(canvas, WIDTH)
    top = t.HEIGHT - t.NDIFF_BOTTOM
    n = mos(canvas, NFET, [GATE], t.NDIFF_BOTTOM, t.NFET_WIDTH, poly_top=top + t.POLY_ENDCAP)
    p = mos(canvas, PFET, [GATE], top - t.PFET_WIDTH, t.PFET_WIDTH)
    source, drain = n.contacts
    n_top = n.licons[-1] + t.LICON + t.LI_LICON_END
    p_bottom = p.licons[0] - t.LI_LICON_END

    # rails
    to_rail(canvas, source, 0, n_top, "VGND")
    to_rail(canvas, source, p_bottom, 0, "VPWR")

    # output strap, widened over the track at x = 0.72 um
    canvas.box("li1.drawing", drain - t.LI_WIDTH // 2, n.licons[0] - t.LI_LICON_END, 805, p.licons[-1] + t.LICON + t.LI_LICON_END)
    canvas.label("li1.label", "Y", 720, t.POLY_ROWS[1])

    # input pad, reaching the track at x = 0.24 um
    y = t.POLY_ROWS[1]
    poly_contact(canvas, PAD_X, y, li_left=155, enclosure="vertical")
    canvas.label("li1.label", "A", 240, y)
    return canvas.cell
