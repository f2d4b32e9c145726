"""Largest distance from a cell to a tap in its own row, read from a placed DEF (design review R10).

A cell's distance is that of the point of its extent farthest from the nearest tap centre in its row. That point
is one of the cell's edges, or the midpoint between two taps where the cell spans it. Taken from cell edges to tap
centres, the figure overstates the distance from diffusion to tap diffusion of LU.2 and LU.3.

python -m yolt.taps PLACED.def --lef-dir lef [--limit 15]
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import lef
from . import template as t

TAP_CELL = "yolt_tap_1"
LIMIT = t.TAP_DISTANCE / 1000

TOKEN = re.compile(r'"[^"]*"|#.*|\S+')
SECTIONS = {"PROPERTYDEFINITIONS", "REGIONS", "COMPONENTS", "PINS", "PINPROPERTIES", "BLOCKAGES", "SLOTS", "FILLS",
            "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS", "VIAS", "STYLES", "NONDEFAULTRULES"}
PLACEMENTS = {"PLACED", "FIXED", "FIRM", "COVER"}

# A mirror about the vertical axis keeps a cell in its row, so N and FN share a row, as do FS and S.
FACING = {"N": "N", "FN": "N", "FS": "S", "S": "S"}


class TapError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str
    count: int
    step: int | None


@dataclass(frozen=True)
class Component:
    name: str
    master: str
    x: int
    y: int
    orient: str


@dataclass(frozen=True)
class Placement:
    units: int
    rows: list
    components: list


@dataclass(frozen=True)
class Worst:
    distance: float
    cell: str
    row: str


# DEF reading

def statements(path, text):
    """(line, words) of each statement up to its semicolon. END and the name it closes come as one statement."""
    line, last, words, start = 1, 0, [], 1
    for match in TOKEN.finditer(text):
        line += text.count("\n", last, match.start())
        last = match.start()
        word = match.group()
        if word.startswith("#"):
            continue
        if not words:
            start = line
        if word == ";":
            yield start, words
            words = []
        elif words == ["END"]:
            yield start, ["END", word]
            words = []
        else:
            words.append(word)
    if words:
        raise TapError(f"{path}:{start}: the file ends inside the statement {' '.join(words[:4])}")


def _units(where, words):
    if words[1:3] == ["DISTANCE", "MICRONS"] and len(words) == 4 and words[3].isdigit() and int(words[3]) > 0:
        return int(words[3])
    raise TapError(f"{where}: UNITS cannot be read: {' '.join(words)}")


def _row(where, words):
    try:
        name, site, x, y, orient = words[1], words[2], int(words[3]), int(words[4]), words[5]
        count, step, rest = 1, None, words[6:]
        if rest[:1] == ["DO"]:
            if rest[2] != "BY" or int(rest[3]) != 1:
                raise ValueError
            count, rest = int(rest[1]), rest[4:]
            if rest[:1] == ["STEP"]:
                step, _, rest = int(rest[1]), int(rest[2]), rest[3:]
        if orient not in FACING or count < 1 or (rest and rest[0] != "+"):
            raise ValueError
    except (IndexError, ValueError):
        raise TapError(f"{where}: a ROW that cannot be read or is not one horizontal row: {' '.join(words)}") from None
    return Row(name, site, x, y, orient, count, step)


def _component(where, words):
    text = " ".join(words)
    if len(words) < 3 or words[0] != "-" or words[2] == "+":
        raise TapError(f"{where}: a component that cannot be read: {text}")
    for index in range(3, len(words)):
        if words[index - 1] != "+":
            continue
        if words[index] == "UNPLACED":
            raise TapError(f"{where}: component {words[1]} is not placed")
        if words[index] in PLACEMENTS:
            point = words[index + 1:index + 6]
            if len(point) < 5 or point[0] != "(" or point[3] != ")":
                break
            try:
                return Component(words[1], words[2], int(point[1]), int(point[2]), point[4])
            except ValueError:
                break
    raise TapError(f"{where}: a component without a placement that can be read: {text}")


def read_def(path: Path):
    if not path.is_file():
        raise TapError(f"there is no DEF file {path}")
    units, rows, components = None, [], []
    section, declared, opened = None, 0, False
    for line, words in statements(path, path.read_text()):
        where = f"{path}:{line}"
        if not words:
            raise TapError(f"{where}: a semicolon with no statement before it")
        head = words[0]
        if head == "END":
            if section == "COMPONENTS" and len(components) != declared:
                raise TapError(f"{where}: COMPONENTS declares {declared} and holds {len(components)}")
            section = None
        elif section == "COMPONENTS":
            components.append(_component(where, words))
        elif section is not None:
            continue
        elif head == "UNITS":
            units = _units(where, words)
        elif head == "ROW":
            rows.append(_row(where, words))
        elif head == "COMPONENTS":
            if len(words) != 2 or not words[1].isdigit():
                raise TapError(f"{where}: COMPONENTS cannot be read: {' '.join(words)}")
            section, declared, opened = head, int(words[1]), True
        elif head in SECTIONS:
            section = head

    # whole file
    if section is not None:
        raise TapError(f"{path}: {section} has no END")
    if units is None:
        raise TapError(f"{path} gives no UNITS DISTANCE MICRONS")
    if not rows:
        raise TapError(f"{path} has no ROW")
    if not opened:
        raise TapError(f"{path} has no COMPONENTS")
    return Placement(units, rows, components)


# distance

def farthest(left, right, taps):
    """Distance from the point of [left, right] farthest from its nearest tap centre, taps sorted."""
    distance = max(min(abs(edge - tap) for tap in taps) for edge in (left, right))
    for before, after in zip(taps, taps[1:]):
        if left < (before + after) / 2 < right:
            distance = max(distance, (after - before) / 2)
    return distance


def largest_distance(placement: Placement, lef_dir: Path, tap=TAP_CELL):
    units = placement.units
    widths = {}

    def width(name):
        if name not in widths:
            widths[name] = round(lef.size(lef_dir / f"{name}.lef", name)[0] * units)
        return widths[name]

    # rows by height and facing
    entries, lines = [], {}
    for row in placement.rows:
        pitch = row.step if row.step is not None else width(row.site)
        entries.append((row, row.x + (row.count - 1) * pitch + width(row.site), []))
        lines.setdefault((row.y, FACING[row.orient]), []).append(entries[-1])

    # cells into rows
    for component in placement.components:
        left, right = component.x, component.x + width(component.master)
        candidates = lines.get((component.y, FACING.get(component.orient)), [])
        found = next((members for row, end, members in candidates if row.x <= left and right <= end), None)
        if found is None:
            raise TapError(f"component {component.name} ({component.master}) at ( {component.x} {component.y} ) "
                           f"{component.orient} lies in no row")
        found.append(component)

    # worst cell of every row
    worst = None
    for row, _, members in entries:
        taps = sorted(member.x + width(tap) / 2 for member in members if member.master == tap)
        cells = [member for member in members if member.master != tap]
        if cells and not taps:
            raise TapError(f"row {row.name} has no {tap}, and cell {cells[0].name} lies in it")
        for cell in cells:
            distance = farthest(cell.x, cell.x + width(cell.master), taps) / units
            if worst is None or distance > worst.distance:
                worst = Worst(distance, cell.name, row.name)
    if worst is None:
        raise TapError(f"no cell other than {tap} is placed")
    return worst


def figure(value, limit):
    """Two decimals, or four where two would round a figure above the limit onto it."""
    text = f"{value:.2f}"
    return f"{value:.4f}" if value > limit and float(text) <= limit else text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolt.taps",
                                     description="Largest distance from a cell to a tap in its own row.")
    parser.add_argument("placed", type=Path, metavar="PLACED.def")
    parser.add_argument("--lef-dir", type=Path, required=True, help="folder of CELL.lef and SITE.lef")
    parser.add_argument("--limit", type=float, default=LIMIT, help=f"um, {LIMIT:g} by default")
    args = parser.parse_args(argv)
    try:
        worst = largest_distance(read_def(args.placed), args.lef_dir)
    except (TapError, lef.LefError, OSError) as error:
        print(f"yolt.taps: {error}", file=sys.stderr)
        return 1
    found = f"largest tap distance {figure(worst.distance, args.limit)} um: cell {worst.cell} in row {worst.row}"
    if worst.distance > args.limit:
        print(f"yolt.taps: {found}, above the limit of {args.limit:.2f} um", file=sys.stderr)
        return 1
    print(f"{found} (limit {args.limit:.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
