"""Parametric devices drawn with klayout.db in the kit's layer names. Lengths are integer nm."""

from dataclasses import dataclass, field

import klayout.db as db

from . import template as t

LAYERS = {
    "nwell.drawing": (64, 20),
    "nwell.label": (64, 5),
    "pwell.label": (64, 59),
    "diff.drawing": (65, 20),
    "tap.drawing": (65, 44),
    "poly.drawing": (66, 20),
    "licon1.drawing": (66, 44),
    "li1.drawing": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon.drawing": (67, 44),
    "met1.drawing": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via.drawing": (68, 44),
    "met2.drawing": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "areaid.standardc": (81, 4),
    "nsdm.drawing": (93, 44),
    "psdm.drawing": (94, 20),
    "npc.drawing": (95, 20),
    "lvtn.drawing": (125, 44),
    "prBoundary.drawing": (235, 4),
}

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
LEAST_WIDTH = {NFET: 420, PFET: 420}   # no model bin below 0.42 um for the lvt nfet; difftap.2 for the pfet
LEAST_LENGTH = 150
CONTACTED_PITCH = t.GATE_LENGTH + 2 * 55 + t.LICON   # licon.11 on both sides
PLAIN_PITCH = t.GATE_LENGTH + 210                    # poly.2

VIA = 150
MET1_VIA_SIDE, MET1_VIA_END = 55, 85     # via.4a, via.5a
MET2_VIA_SIDE, MET2_VIA_END = 55, 85     # m2.4, m2.5


class LayoutError(ValueError):
    pass


def _integer(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise LayoutError(f"{name} must be a whole number of nm, not {value!r}")
    return value


class Canvas:
    """A cell to draw rectangles and labels on, by layer name."""

    def __init__(self, layout: db.Layout, name: str):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        if name not in LAYERS:
            raise LayoutError(f"no layer named {name!r}")
        return self.layout.layer(*LAYERS[name])

    def box(self, name, left, bottom, right, top):
        for value in (left, bottom, right, top):
            _integer("a coordinate", value)
        if right <= left or top <= bottom:
            raise LayoutError(f"an empty {name} box ({left}, {bottom}, {right}, {top})")
        self.cell.shapes(self.layer(name)).insert(db.Box(left, bottom, right, top))

    def centred(self, name, x, y, width, height):
        self.box(name, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.Text(text, db.Trans(x, y)))

    def region(self, name):
        return db.Region(self.cell.shapes(self.layer(name)))


@dataclass
class Device:
    """A drawn device: its gate centres and its contact columns, left to right."""
    model: str
    width: int
    length: int
    gates: list
    contacts: list
    bottom: int
    licons: list = field(default_factory=list)   # y of each licon's lower edge

    @property
    def fingers(self):
        return len(self.gates)


def licon_rows(bottom, top, end=t.DIFF_LICON_END):
    """Lower edges of the licons that fit in a column from bottom to top, centred."""
    room = top - bottom - 2 * end
    count = (room + t.LICON_SPACE) // (t.LICON + t.LICON_SPACE)
    if count < 1:
        raise LayoutError(f"no licon fits between {bottom} and {top}")
    span = count * t.LICON + (count - 1) * t.LICON_SPACE
    first = bottom + (top - bottom - span) // 2
    first -= first % 5
    return [first + n * (t.LICON + t.LICON_SPACE) for n in range(count)]


def mos(canvas: Canvas, model: str, gates: list, bottom: int, width: int, length: int = LEAST_LENGTH,
        contacted: list | None = None, poly_bottom: int | None = None, poly_top: int | None = None) -> Device:
    """One diffusion strip with a gate at each x in gates and a contact column beside each gate.

    contacted names, for each of the len(gates) + 1 columns, whether it has licons; the ends always do.
    """
    if model not in LEAST_WIDTH:
        raise LayoutError(f"device {model!r} is neither {NFET} nor {PFET}")
    _integer("width", width)
    _integer("length", length)
    _integer("bottom", bottom)
    if not gates:
        raise LayoutError("a device needs at least one gate")
    for x in gates:
        _integer("a gate position", x)
    if width < LEAST_WIDTH[model]:
        raise LayoutError(f"{model} finger of {width / 1000:g} um is under the least width of {LEAST_WIDTH[model] / 1000:g} um")
    if length < LEAST_LENGTH:
        raise LayoutError(f"gate length {length / 1000:g} um is under {LEAST_LENGTH / 1000:g} um")
    contacted = [True] * (len(gates) + 1) if contacted is None else list(contacted)
    if len(contacted) != len(gates) + 1 or not contacted[0] or not contacted[-1]:
        raise LayoutError("contacted needs one entry per column, with both ends contacted")
    for n, (left, right) in enumerate(zip(gates, gates[1:])):
        least = length + 2 * 55 + t.LICON if contacted[n + 1] else length + 210
        if right - left < least:
            raise LayoutError(f"gates at {left} and {right} nm are closer than {least} nm")
    end = length // 2 + 55 + t.LICON // 2
    columns = [gates[0] - end] + [(a + b) // 2 for a, b in zip(gates, gates[1:])] + [gates[-1] + end]
    top = bottom + width
    canvas.box("diff.drawing", columns[0] - t.LICON // 2 - t.DIFF_LICON_SIDE, bottom,
               columns[-1] + t.LICON // 2 + t.DIFF_LICON_SIDE, top)
    low = bottom - t.POLY_ENDCAP if poly_bottom is None else poly_bottom
    high = top + t.POLY_ENDCAP if poly_top is None else poly_top
    for x in gates:
        canvas.box("poly.drawing", x - length // 2, low, x + length - length // 2, high)
    rows = licon_rows(bottom, top)
    contacts = [x for x, used in zip(columns, contacted) if used]
    for x in contacts:
        for y in rows:
            canvas.box("licon1.drawing", x - t.LICON // 2, y, x + t.LICON // 2, y + t.LICON)
        canvas.box("li1.drawing", x - t.LI_WIDTH // 2, rows[0] - t.LI_LICON_END, x + t.LI_WIDTH // 2, rows[-1] + t.LICON + t.LI_LICON_END)
    return Device(model, width, length, list(gates), contacts, bottom, rows)


def poly_contact(canvas: Canvas, x: int, y: int, li_left: int | None = None, li_right: int | None = None,
                 enclosure: str = "horizontal"):
    """A licon on a poly pad centred at (x, y), with li1 from li_left to li_right along the contact row.

    The li1 covers the licon by 0.08 um on its left and right (enclosure "horizontal") or above and below ("vertical").
    """
    if enclosure not in ("horizontal", "vertical"):
        raise LayoutError(f"enclosure must be horizontal or vertical, not {enclosure!r}")
    half = t.LICON // 2
    canvas.box("poly.drawing", x - half - t.POLY_LICON_SIDE, y - half - t.POLY_LICON_END,
               x + half + t.POLY_LICON_SIDE, y + half + t.POLY_LICON_END)
    canvas.box("licon1.drawing", x - half, y - half, x + half, y + half)
    reach = t.LI_LICON_END if enclosure == "horizontal" else 0
    left = x - half - reach if li_left is None else min(li_left, x - half - reach)
    right = x + half + reach if li_right is None else max(li_right, x + half + reach)
    canvas.box("li1.drawing", left, y - half, right, y + half)
    if enclosure == "vertical":
        canvas.box("li1.drawing", x - half, y - half - t.LI_LICON_END, x + half, y + half + t.LI_LICON_END)


def tap(canvas: Canvas, kind: str, x: int, bottom: int, top: int):
    """A tap strip one licon wide from bottom to top, strapped on li1. The implant is the caller's."""
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"tap kind {kind!r} is neither ptap nor ntap")
    half = t.LICON // 2
    canvas.box("tap.drawing", x - half, bottom, x + half, top)
    rows = licon_rows(bottom, top, t.TAP_LICON_END)
    for y in rows:
        canvas.box("licon1.drawing", x - half, y, x + half, y + t.LICON)
    return rows


def via_stack(canvas: Canvas, x: int, y: int, top: str = "met1", along: str = "vertical"):
    """From li1 up to met1 or met2 at (x, y). along gives the direction of the wider enclosure."""
    if top not in ("met1", "met2"):
        raise LayoutError(f"a via stack ends on met1 or met2, not {top!r}")
    if along not in ("vertical", "horizontal"):
        raise LayoutError(f"along must be vertical or horizontal, not {along!r}")
    half = t.MCON // 2
    canvas.box("mcon.drawing", x - half, y - half, x + half, y + half)
    side, end = (t.MET1_MCON_SIDE, t.MET1_MCON_END) if along == "vertical" else (t.MET1_MCON_END, t.MET1_MCON_SIDE)
    canvas.box("met1.drawing", x - half - side, y - half - end, x + half + side, y + half + end)
    if top == "met2":
        half = VIA // 2
        canvas.box("via.drawing", x - half, y - half, x + half, y + half)
        side, end = (MET2_VIA_SIDE, MET2_VIA_END) if along == "vertical" else (MET2_VIA_END, MET2_VIA_SIDE)
        canvas.box("met2.drawing", x - half - side, y - half - end, x + half + side, y + half + end)
        canvas.box("met1.drawing", x - half - MET1_VIA_SIDE, y - half - MET1_VIA_END, x + half + MET1_VIA_SIDE, y + half + MET1_VIA_END)
