"""yolt_th33_1: TH33 with hysteresis on A, B and C, drawn from its networks by yolt.stack."""

import klayout.db as db

from ..stack import Fet, build as stack_build

NAME = "yolt_th33_1"
INPUTS = ["A", "B", "C"]

NFETS = [
    # GOTO DATA: A, B and C in series
    Fet("A", "Z", "n1"), Fet("B", "n1", "n2"), Fet("C", "n2", "VGND"),
    # HOLD DATA: Y in series with any input
    Fet("Y", "Z", "h"), Fet("A", "h", "VGND"), Fet("B", "h", "VGND"), Fet("C", "h", "VGND"),
    # output inverter
    Fet("Z", "Y", "VGND"),
]
PFETS = [
    # GOTO NULL: all three low
    Fet("A", "VPWR", "p1"), Fet("B", "p1", "p2"), Fet("C", "p2", "Z"),
    # HOLD NULL: Y low in series with any input low
    Fet("A", "VPWR", "q"), Fet("B", "VPWR", "q"), Fet("C", "VPWR", "q"), Fet("Y", "q", "Z"),
    # output inverter
    Fet("Z", "Y", "VPWR"),
]


def build(layout: db.Layout) -> db.Cell:
    cell, _ = stack_build(layout, NAME, NFETS, PFETS, INPUTS)
    return cell
