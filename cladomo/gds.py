# ----------------------------------------------------------------------------
# gds.py    reading one cell of a GDS file
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

GDS_MAGIC = b"\x00\x06\x00\x02"


def read_cell(path, name, error=ValueError):
    """The layout and its cell, or `error` for a missing, garbled or foreign file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{name}: layout {path} is missing")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_MAGIC:
            raise error(f"{name}: layout {path} is not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{name}: layout {path} is garbled: {failure}") from failure
    cell = layout.cell(name)
    if cell is None:
        raise error(f"{name}: layout {path} has no cell named {name}")
    return layout, cell
