"""yolt_fill_1: one empty site that carry the rails, N-well and implants across a gap in a row."""

import klayout.db as db

from .. import template as t
from ..pcells import Canvas
from ..row import frame

NAME = "yolt_fill_1"
WIDTH = t.SITE_WIDTH


def build(layout: db.Layout) -> db.Cell:
    canvas = Canvas(layout, NAME)
    frame(canvas, WIDTH)
    return canvas.cell
