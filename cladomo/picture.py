# ----------------------------------------------------------------------------
# picture.py    layout pictures of the cells for the datasheets
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from cladomo import gds
from cladomo import tech as techfile
from cladomo.cells import registry

KIT = "ihp-sg13g2"
CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# ------------------------------------------------------------------ picture settings

HEIGHT       = 600     # px
MARGIN       = 0.04    # of the drawn height, on every side
OVERSAMPLING = 2

# The bitmap font is raised to step 4 because the default step draws pin
# names about 8 px high, which cannot be read over the layer stipples.
VIEW_SETTINGS = {
    "background-color":    "#ffffff",
    "text-color":          "#000000",
    "text-visible":        "true",
    "text-lazy-rendering": "false",
    "default-font-size":   "4",
    "grid-visible":        "false",
    "grid-show-ruler":     "false",
    "drop-small-cells":    "false",
}


class PictureError(Exception):
    """An input of a layout picture is missing or unreadable."""


# ------------------------------------------------------------------ inputs

def layer_properties(pdk_root=None):
    """The kit's layer properties file, checked to load."""
    try:
        path = techfile.kit_root(KIT, pdk_root) / techfile.KITS[KIT]["layers"]
    except techfile.TechError as error:
        raise PictureError(str(error)) from error
    if not path.is_file():
        raise PictureError(f"layer properties {path} are missing")
    try:
        lay.LayoutView().load_layer_props(str(path))
    except RuntimeError as error:
        raise PictureError(f"layer properties {path} are garbled: {error}") from error
    return path


def drawn_box(path, name):
    """Extent of the top cell NAME in the GDS file, in um."""
    if not CELL_NAME.fullmatch(name):
        raise PictureError(f"{name!r} is not a cell name")
    layout, cell = gds.read_cell(path, name, PictureError)
    if not cell.is_top():
        tops = " ".join(top.name for top in layout.top_cells())
        raise PictureError(f"{name}: layout {path} has no top cell {name} (top cells: {tops})")
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"{name}: top cell in {path} has no drawn area")
    return box


def size(box):
    """Framed box and the picture width and height in pixels."""
    framed = box.enlarged(MARGIN * box.height())
    width = max(1, round(HEIGHT * framed.width() / framed.height()))
    return framed, width, HEIGHT


# ------------------------------------------------------------------ drawing

def render(path, name, box, properties, png):
    framed, width, height = size(box)

    view = lay.LayoutView()
    for key, value in VIEW_SETTINGS.items():
        view.set_config(key, value)
    index = view.load_layout(str(path), False)
    view.cellview(index).cell_name = name
    view.load_layer_props(str(properties), index, True)
    view.max_hier()

    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, OVERSAMPLING, 0, framed, False)
    return png


# ------------------------------------------------------------------ command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cladomo.picture",
                                     description="Draw layout pictures of Cladomo cells.")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds layouts")
    parser.add_argument("--out", default="build/doc", help="folder for the CELL.png pictures")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to draw (default: every registered cell)")
    args = parser.parse_args(argv)

    def refuse(lines):
        for line in lines:
            print(f"picture: error: {line}", file=sys.stderr)
        return 1

    def drop(cell):
        if CELL_NAME.fullmatch(cell):
            (Path(args.out) / f"{cell}.png").unlink(missing_ok=True)

    try:
        properties = layer_properties()
    except PictureError as error:
        return refuse([error])

    # Every layout is read before the first picture is written. The picture of
    # an earlier run is dropped for a failing cell, so a datasheet never links
    # a stale layout.
    cells = list(dict.fromkeys(args.cells or registry.names()))
    boxes, problems = {}, []
    for cell in cells:
        try:
            boxes[cell] = drawn_box(Path(args.gds) / f"{cell}.gds", cell)
        except PictureError as error:
            problems.append(str(error))
            drop(cell)
    if problems:
        return refuse(problems + [f"{len(problems)} of {len(cells)} cells cannot be drawn, nothing written"])

    for cell in cells:
        try:
            print(render(Path(args.gds) / f"{cell}.gds", cell, boxes[cell], properties, Path(args.out) / f"{cell}.png"))
        except RuntimeError as error:
            drop(cell)
            return refuse([f"{cell}: {error}"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
