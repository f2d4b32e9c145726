"""Parts that every row cell shares: rails, wells, implants and markers."""

from . import template as t
from .pcells import Canvas


def rail_contacts(canvas: Canvas, width: int, y: int):
    for x in t.vertical_tracks(width):
        canvas.centred("mcon.drawing", x, y, t.MCON, t.MCON)


def frame(canvas: Canvas, width: int, logic: bool = True, npc_top: int = t.NPC_TOP):
    """Rails, N-well, implants, lvtn and npc bands, the cell marker and boundary for a cell of this width.

    A tap cell (logic False) draws its own implants, islands around its taps.
    """
    t.sites(width)
    height = t.HEIGHT

    # rails
    for y, net in ((0, "VGND"), (height, "VPWR")):
        canvas.box("met1.drawing", 0, y - t.RAIL_MET1 // 2, width, y + t.RAIL_MET1 // 2)
        canvas.box("li1.drawing", 0, y - t.RAIL_LI1 // 2, width, y + t.RAIL_LI1 // 2)
        rail_contacts(canvas, width, y)
        canvas.label("met1.label", net, t.VERTICAL_OFFSET, y)
    if logic:
        canvas.label("pwell.label", "VNB", t.VERTICAL_OFFSET, 0)
        canvas.label("nwell.label", "VPB", t.VERTICAL_OFFSET, height)

    # wells and implants
    canvas.box("nwell.drawing", -t.NWELL_OVERHANG, t.NWELL_BOTTOM, width + t.NWELL_OVERHANG, height + t.NWELL_OVERHANG)
    if logic:
        canvas.box("nsdm.drawing", 0, -t.IMPLANT_OVERHANG, width, t.IMPLANT_SPLIT)
        canvas.box("psdm.drawing", 0, t.IMPLANT_SPLIT, width, height + t.IMPLANT_OVERHANG)
        canvas.box("lvtn.drawing", 0, -t.IMPLANT_OVERHANG, width, t.LVTN_TOP)
        canvas.box("npc.drawing", 0, t.NPC_BOTTOM, width, npc_top)

    # markers
    canvas.box("areaid.standardc", 0, 0, width, height)
    canvas.box("prBoundary.drawing", 0, 0, width, height)


def to_rail(canvas: Canvas, x: int, bottom: int, top: int, rail: str):
    """Extend a contact column's li1 strap into its rail."""
    half = t.LI_WIDTH // 2
    if rail == "VGND":
        canvas.box("li1.drawing", x - half, -t.RAIL_LI1 // 2, x + half, top)
    elif rail == "VPWR":
        canvas.box("li1.drawing", x - half, bottom, x + half, t.HEIGHT + t.RAIL_LI1 // 2)
    else:
        raise ValueError(f"no rail named {rail!r}")
