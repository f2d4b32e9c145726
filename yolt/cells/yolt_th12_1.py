"""yolt_th12_1: TH12, Y = A + B, drawn from its networks by yolt.stack. As the ring's completion gate it needs no hold."""

import klayout.db as db

from ..stack import Fet, build as stack_build

NAME = "yolt_th12_1"
INPUTS = ["A", "B"]

NFETS = [
    # NOR2 on Z
    Fet("A", "Z", "VGND"), Fet("B", "Z", "VGND"),
    # output inverter
    Fet("Z", "Y", "VGND"),
]
PFETS = [
    # NOR2 on Z
    Fet("A", "VPWR", "p1"), Fet("B", "p1", "Z"),
    # output inverter
    Fet("Z", "VPWR", "Y"),
]


def build(layout: db.Layout) -> db.Cell:
    cell, _ = stack_build(layout, NAME, NFETS, PFETS, INPUTS)
    return cell
