# ----------------------------------------------------------------------------
# build.py    write the release 1 cell GDS files
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from cladomo import tech as techfile
from cladomo import template as templatefile
from cladomo.cells import generators
from cladomo.primitives.draw import DBU, Canvas, PrimitiveError

FILL_WIDTHS = (1, 2, 4, 8)

CELLS = {
    "clTAP":   lambda canvas: generators.tap(canvas),
    "clTIE":   lambda canvas: generators.tie(canvas),
    "clINV_2": lambda canvas: generators.inverter(canvas),
    "clDAND2": lambda canvas: generators.domino_and2(canvas),
}
for _sites in FILL_WIDTHS:
    CELLS[f"clFILL_{_sites}"] = (lambda sites: lambda canvas: generators.fill(canvas, sites))(_sites)


def draw(name, tech, template):
    if name not in CELLS:
        raise PrimitiveError(f"no generator for cell {name}")
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)
    CELLS[name](Canvas(layout, cell, tech, template))
    return layout


def write(name, folder, tech, template):
    layout = draw(name, tech, template)
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Cladomo cell layouts.")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--template", default=str(templatefile.DEFAULT))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        tech = techfile.load()
        template = templatefile.load(args.template, tech)
        for name in args.cells or sorted(CELLS):
            print(write(name, args.out, tech, template))
    except (techfile.TechError, templatefile.TemplateError, PrimitiveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
