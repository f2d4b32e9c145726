"""yolt_buf_2: X = A, an INV_1-sized stage into a two-finger output stage, drawn from its networks by yolt.stack."""

import klayout.db as db

from ..stack import Fet, build as stack_build

NAME = "yolt_buf_2"
INPUTS = ["A"]
OUTPUT = "X"

NFETS = [
    # first stage
    Fet("A", "Z", "VGND"),
    # output stage
    Fet("Z", "X", "VGND"), Fet("Z", "X", "VGND"),
]
PFETS = [
    # first stage
    Fet("A", "Z", "VPWR"),
    # output stage
    Fet("Z", "X", "VPWR"), Fet("Z", "X", "VPWR"),
]


def build(layout: db.Layout) -> db.Cell:
    cell, _ = stack_build(layout, NAME, NFETS, PFETS, INPUTS, first="A", output=OUTPUT)
    return cell
