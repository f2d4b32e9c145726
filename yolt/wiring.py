"""Wiring idioms shared by the threshold cells: li1 risers, met1 straps between the strips, and links near the rails."""

from . import template as t
from .pcells import Canvas, via_stack

LOW_VIA, HIGH_VIA = 530, t.HEIGHT - 530     # mcons on the strap ends, clear of the rails (m1.2)
HALF_LI = t.LI_WIDTH // 2
HALF_STRAP = 115                            # half of an mcon with m1.4 on each side


def riser(canvas: Canvas, x: int, bottom: int, top: int):
    """Extend a contact column's li1 strap, for an mcon or a row link."""
    canvas.box("li1.drawing", x - HALF_LI, bottom, x + HALF_LI, top)


def strap(canvas: Canvas, x: int, low: int = LOW_VIA, high: int = HIGH_VIA, left: int | None = None):
    """A vertical met1 strap with an mcon at each end. left widens it, so that it covers a track beside the column."""
    via_stack(canvas, x, low)
    via_stack(canvas, x, high)
    edge = x - HALF_STRAP if left is None else min(left, x - HALF_STRAP)
    canvas.box("met1.drawing", edge, low - 145, x + HALF_STRAP, high + 145)


def rail_link(canvas: Canvas, left: int, right: int, y: int):
    """A horizontal met1 link between two contact columns next to a rail."""
    via_stack(canvas, left, y, along="horizontal")
    via_stack(canvas, right, y, along="horizontal")
    canvas.box("met1.drawing", left - 145, y - HALF_STRAP, right + 145, y + HALF_STRAP)


def landing(canvas: Canvas, x: int, y: int, to: int):
    """An mcon on a row's li1 at x and a met1 run at that row over to the strap at column to."""
    via_stack(canvas, x, y)
    canvas.box("met1.drawing", x - HALF_STRAP, y - 145, to + HALF_STRAP, y + 145)
