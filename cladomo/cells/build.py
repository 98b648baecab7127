# ----------------------------------------------------------------------------
# build.py    write the registered cells as GDS files
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from cladomo import tech as techfile
from cladomo import template as templatefile
from cladomo.cells import registry
from cladomo.primitives.draw import DBU, Canvas, PrimitiveError


def draw(name, tech, template):
    entry = registry.find(name)
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(entry.name)
    entry.draw(Canvas(layout, cell, tech, template))
    return layout


def save(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path


def write(name, folder, tech, template):
    return save(draw(name, tech, template), Path(folder) / f"{name}.gds")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cladomo.cells.build", description="Write Cladomo cell layouts.")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--template", default=str(templatefile.DEFAULT))
    parser.add_argument("cells", nargs="*", metavar="CELL", help="registered cells (default: all)")
    args = parser.parse_args(argv)

    # Every name is checked and every cell drawn before the first file is written.
    try:
        cells = registry.select(args.cells or registry.names())
        tech = techfile.load()
        template = templatefile.load(args.template, tech)
        layouts = [(cell.name, draw(cell.name, tech, template)) for cell in cells]
    except (registry.RegistryError, techfile.TechError, templatefile.TemplateError, PrimitiveError) as error:
        print(f"build: error: {error}", file=sys.stderr)
        return 1

    for name, layout in layouts:
        print(save(layout, Path(args.out) / f"{name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
