"""Each cell's ss leakage at gmin 1e-18 beside the same figure at ten times lower gmin.

python -m yolt.leakage [--check]
"""

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

from . import characterise, logic, study
from .characterise import CORNERS, GMIN, CharacteriseError

ROOT = Path(__file__).resolve().parent.parent
CORNER = CORNERS["ss"]
CROSS_CHECK = GMIN / 10
FLOOR = 1e-18                                     # supply current in A below which a figure is solver noise (design review R14)
LIMIT = 0.01                                      # largest move of a figure above the floor
HELD_UNDER_FLOOR = ("yolt_tie_1", *logic.PHYSICAL)
RULES = {"floor": "under 1 aA at both", "gmin": "move under 1% above 1 aA"}
KEYS = ("miss:leakage_floor:", "miss:leakage_gmin:")
TITLE = "Leakage at ss against ten times lower gmin"


class LeakageError(RuntimeError):
    pass


# library cells

def library_cells(config):
    config = Path(config)
    if not config.is_file():
        raise LeakageError(f"there is no configuration {config}")
    try:
        cells = tomllib.loads(config.read_text())["library"]["cells"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError):
        raise LeakageError(f"{config} has no [library] cells") from None
    known = set(logic.GATES) | set(logic.CONSTANTS) | set(logic.PHYSICAL)
    if not isinstance(cells, list) or not cells or any(name not in known for name in cells):
        raise LeakageError(f"{config}: [library] cells is not a list of known cells")
    return cells


def run_physical(cells, root=ROOT):
    """Leakage of the cells without devices, one ngspice session each, as the characteriser does not run them."""
    for name in cells:
        if name in logic.PHYSICAL:
            characterise.leakage([name], CORNER, root)


# leakage files

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LeakageError(f"{where} is {value!r}, not a number")
    return float(value)


def read_cases(folder, name):
    """The cases of a cell's leakage.json, one for each of its settled states, and the file's path."""
    path = Path(folder) / f"{name}.leakage" / "leakage.json"
    if not path.is_file():
        raise LeakageError(f"there is no leakage file {path}")
    try:
        cases = json.loads(path.read_text())
    except ValueError as error:
        raise LeakageError(f"{path} is not JSON ({error})") from None
    if not isinstance(cases, list) or not all(isinstance(case, dict) for case in cases):
        raise LeakageError(f"{path} holds no list of cases")
    if any(case.get("cell") != name for case in cases):
        raise LeakageError(f"{path} holds cases of a cell other than {name}")
    states = len(characterise.settled(name))
    if len(cases) != states:
        raise LeakageError(f"{path} holds {len(cases)} cases of {name} against its {states} settled states")
    return cases, path


def currents(cases, path):
    """Mean supply current over the cases in A, at GMIN and at CROSS_CHECK, as cell_leakage_power takes the mean."""
    key = f"{CROSS_CHECK:g}"
    at_gmin, at_cross_check = [], []
    for n, case in enumerate(cases):
        checks = case.get("cross_checks")
        if not isinstance(checks, dict) or key not in checks:
            raise LeakageError(f"{path}: case {n} has no cross-check at gmin {key}")
        at_gmin.append(number(case.get("power"), f"{path}: the power of case {n}"))
        at_cross_check.append(number(checks[key], f"{path}: the power of case {n} at gmin {key}"))
    return sum(at_gmin) / len(cases) / CORNER.vdd, sum(at_cross_check) / len(cases) / CORNER.vdd


def read_rows(folder, cells):
    """(cell, current at GMIN, current at CROSS_CHECK) of each cell, in A."""
    return [(name, *currents(*read_cases(folder, name))) for name in cells]


# rules

def move(before, after):
    if before == after:
        return 0.0
    if before == 0:
        return math.copysign(math.inf, after)
    return after / before - 1


def rule(name):
    return "floor" if name in HELD_UNDER_FLOOR else "gmin"


def missed(name, before, after, floor=FLOOR, limit=LIMIT):
    # Solver noise may come out negative, so each figure is held to the floor by its size.
    above = max(abs(before), abs(after)) >= floor
    if rule(name) == "floor":
        return above
    return above and abs(move(before, after)) >= limit


def misses(rows, floor=FLOOR, limit=LIMIT):
    return [f"miss:leakage_{rule(name)}:{name}" for name, before, after in rows if missed(name, before, after, floor, limit)]


def listed(pending):
    return study.listed(pending, KEYS, LeakageError)


def check(rows, pending, floor=FLOOR, limit=LIMIT):
    """Complaints where a miss is unlisted or a listed row no longer misses."""
    return study.complaints(misses(rows, floor, limit), listed(pending))


# table

def attoamperes(amperes):
    return f"{amperes * 1e18:.1f}"


def table(rows):
    lines = [f".. list-table:: {TITLE}", "   :header-rows: 1", "",
             "   * - cell", f"     - gmin {GMIN:g} (aA)", f"     - gmin {CROSS_CHECK:g} (aA)", "     - move",
             "     - rule", "     - result"]
    for name, before, after in rows:
        lines += [f"   * - ``{name}``", f"     - {attoamperes(before)}", f"     - {attoamperes(after)}",
                  f"     - {move(before, after):+.2%}", f"     - {RULES[rule(name)]}",
                  f"     - {'miss' if missed(name, before, after) else 'pass'}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolt.leakage")
    parser.add_argument("--check", action="store_true", help="fail on an unlisted or stale miss, or a stale table")
    parser.add_argument("--root", type=Path, default=ROOT, help="tree whose build/extracted and build/characterise to use")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/yolt.toml")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff/pending")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc/results.rst")
    args = parser.parse_args(argv)
    try:
        cells = sorted(library_cells(args.config), key=lambda name: rule(name) == "floor")
        run_physical(cells, args.root)
        rows = read_rows(args.root / "build/characterise" / CORNER.name, cells)
        text = table(rows)
        print(text)
        if args.check:
            complaints = check(rows, args.pending) + list(filter(None, [study.stale_table(text, args.doc)]))
            if complaints:
                raise LeakageError("; ".join(complaints))
    except (LeakageError, CharacteriseError, OSError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
