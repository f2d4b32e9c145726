"""yolt_th22d_1: TH22 whose active-high RST forces DATA, drawn from its networks by yolt.stack.

An nfet gated by RST pulls Z low, and a pfet gated by RST cuts VPWR from the tops of GOTO NULL and HOLD NULL, so
nothing fights the reset.
"""

import klayout.db as db

from ..stack import Fet, build as stack_build

NAME = "yolt_th22d_1"
INPUTS = ["A", "B", "RST"]

NFETS = [
    # GOTO DATA: A and B in series
    Fet("A", "Z", "n1"), Fet("B", "n1", "VGND"),
    # HOLD DATA: Y in series with A or B
    Fet("Y", "Z", "n2"), Fet("A", "n2", "VGND"), Fet("B", "n2", "VGND"),
    # reset pull-down
    Fet("RST", "Z", "VGND"),
    # output inverter
    Fet("Z", "Y", "VGND"),
]
PFETS = [
    # reset header
    Fet("RST", "VPWR", "t"),
    # GOTO NULL: A and B low in series
    Fet("A", "t", "p1"), Fet("B", "p1", "Z"),
    # HOLD NULL: Y low in series with A low or B low
    Fet("Y", "Z", "p2"), Fet("A", "p2", "t"), Fet("B", "p2", "t"),
    # output inverter
    Fet("Z", "Y", "VPWR"),
]


def build(layout: db.Layout) -> db.Cell:
    # With Z at the left end no order of the first 60 routes, with RST there the 39th try does.
    cell, _ = stack_build(layout, NAME, NFETS, PFETS, INPUTS, first="RST")
    return cell
