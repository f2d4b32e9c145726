"""yolt_th23_1: TH23 with hysteresis on A, B and C, drawn from its networks by yolt.stack."""

import klayout.db as db

from ..stack import Fet, build as stack_build

NAME = "yolt_th23_1"
INPUTS = ["A", "B", "C"]

NFETS = [
    # GOTO DATA: two of three, as A.B or C.(A + B)
    Fet("A", "Z", "n1"), Fet("B", "n1", "VGND"),
    Fet("C", "Z", "n2"), Fet("A", "n2", "VGND"), Fet("B", "n2", "VGND"),
    # HOLD DATA: Y in series with any input
    Fet("Y", "Z", "h"), Fet("A", "h", "VGND"), Fet("B", "h", "VGND"), Fet("C", "h", "VGND"),
    # output inverter
    Fet("Z", "Y", "VGND"),
]
PFETS = [
    # GOTO NULL: all three low
    Fet("A", "VPWR", "p1"), Fet("B", "p1", "p2"), Fet("C", "p2", "Z"),
    # HOLD NULL: Y low in series with at most one input high, (A' + B').(C' + A'.B')
    Fet("A", "VPWR", "q1"), Fet("B", "VPWR", "q1"), Fet("C", "q1", "r"), Fet("A", "q1", "q2"), Fet("B", "q2", "r"),
    Fet("Y", "r", "Z"),
    # output inverter
    Fet("Z", "Y", "VPWR"),
]


def build(layout: db.Layout) -> db.Cell:
    cell, _ = stack_build(layout, NAME, NFETS, PFETS, INPUTS)
    return cell
