"""python flow/stream.py DEF GDS_DIR OUT TECH_LEF CELL_LEF ..."""

import sys
from pathlib import Path

import klayout.db as db

MAP = Path(__file__).with_name("layers.map")


class StreamError(RuntimeError):
    pass


def stream(def_file, gds_dir, out, lefs):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(MAP)
    config.read_lef_with_def = False
    # The reader takes relative LEF paths from the DEF's folder and makes empty macros for any it cannot find.
    for lef in lefs:
        if not Path(lef).is_file():
            raise StreamError(f"no LEF at {lef}")
    config.lef_files = [str(Path(lef).resolve()) for lef in lefs]
    layout = db.Layout()
    layout.read(str(def_file), options)
    top = layout.top_cell()

    # Cell layouts
    # The DEF reader leaves an empty cell for every macro with a FOREIGN name. Each is filled from our own GDS, and a
    # cell that is missing or already holds shapes stops the stream rather than leave a hole in the block.
    used = {layout.cell(index).name for index in top.called_cells()}
    macros = sorted(name for name in used if not name.startswith("VIA_"))
    for name in macros:
        cell = layout.cell(name)
        if not cell.is_empty():
            raise StreamError(f"{name}: the DEF reader drew shapes for it")
        gds = Path(gds_dir) / f"{name}.gds"
        if not gds.is_file():
            raise StreamError(f"{name}: no layout at {gds}")
        source = db.Layout()
        source.read(str(gds))
        if source.cells() != 1 or source.top_cell().name != name:
            raise StreamError(f"{gds}: expected the one cell {name}")
        layout.read(str(gds))
        if layout.cell(name).is_empty():
            raise StreamError(f"{name}: nothing was read from {gds}")

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"streamed {top.name} with {len(macros)} cell layouts to {out}")


def main(argv):
    if len(argv) < 5:
        sys.exit(__doc__)
    try:
        stream(argv[0], argv[1], argv[2], argv[3:])
    except (StreamError, RuntimeError) as error:
        sys.exit(f"stream: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
