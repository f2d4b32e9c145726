"""Write one cell's GDS: python -m yolt.gds CELL OUT.gds"""

import sys
from pathlib import Path

import klayout.db as db

from . import cells


def write(name: str, path: Path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = cells.module(name).build(layout)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return cell


def main(argv):
    if len(argv) != 2:
        print("usage: python -m yolt.gds CELL OUT.gds", file=sys.stderr)
        return 2
    try:
        write(argv[0], Path(argv[1]))
    except (KeyError, ValueError) as error:
        print(f"yolt.gds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
