"""yolt_th34w2_1: TH34w2 with hysteresis, A weighted 2, on A, B, C and D, drawn from its networks by yolt.stack."""

import klayout.db as db

from .. import template as t
from ..stack import Fet, build as stack_build

NAME = "yolt_th34w2_1"
INPUTS = ["A", "B", "C", "D"]

NFETS = [
    # GOTO DATA: 2A + B + C + D of 3 or more, as A.(B + C + D) or B.C.D
    Fet("A", "Z", "k"), Fet("B", "k", "VGND"), Fet("C", "k", "VGND"), Fet("D", "k", "VGND"),
    Fet("B", "Z", "m1"), Fet("C", "m1", "m2"), Fet("D", "m2", "VGND"),
    # HOLD DATA: Y in series with any input
    Fet("Y", "Z", "h"), Fet("A", "h", "VGND"), Fet("B", "h", "VGND"), Fet("C", "h", "VGND"), Fet("D", "h", "VGND"),
    # output inverter
    Fet("Z", "Y", "VGND"),
]
PFETS = [
    # GOTO NULL: all four low
    Fet("A", "VPWR", "p1"), Fet("B", "p1", "p2"), Fet("C", "p2", "p3"), Fet("D", "p3", "Z"),
    # HOLD NULL: Y low in series with the threshold missed, (A' + B'.C'.D').(B' + C' + D')
    Fet("A", "VPWR", "s"), Fet("B", "VPWR", "s1"), Fet("C", "s1", "s2"), Fet("D", "s2", "s"),
    Fet("B", "s", "u"), Fet("C", "s", "u"), Fet("D", "s", "u"),
    Fet("Y", "u", "Z"),
    # output inverter
    Fet("Z", "Y", "VPWR"),
]


def build(layout: db.Layout) -> db.Cell:
    # The 26 fets need a fourth li1 row, so the pfets are narrower than in the other cells.
    cell, _ = stack_build(layout, NAME, NFETS, PFETS, INPUTS, p_width=t.NARROW_PFET_WIDTH)
    return cell
