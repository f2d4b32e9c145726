"""yolt_inv_4: Y = !A with four fingers of each device, drawn from its networks by yolt.stack."""

import klayout.db as db

from ..stack import Fet, build as stack_build

NAME = "yolt_inv_4"
INPUTS = ["A"]
FINGERS = 4

NFETS = [Fet("A", "Y", "VGND") for _ in range(FINGERS)]
PFETS = [Fet("A", "Y", "VPWR") for _ in range(FINGERS)]


def build(layout: db.Layout) -> db.Cell:
    cell, _ = stack_build(layout, NAME, NFETS, PFETS, INPUTS, first="A")
    return cell
