# ----------------------------------------------------------------------------
# two_site_cell.py    two-site test cell for the LEF writer
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

NAME = "clTWO"


def cell(template):
    """Shapes in um by (layer, purpose), and labels as (net, x, y)."""
    width = template.width(2)
    height = template.height
    half = template.rail_width / 2

    vss = (0, -half, width, half)
    vdd = (0, height - half, width, height + half)
    input_stem = (0.15, 0.90, 0.31, 1.90)
    input_foot = (0.15, 1.74, 0.50, 1.90)
    output_low = (0.65, 0.40, 0.81, 2.00)
    output_high = (0.65, 1.80, 0.81, 2.90)
    inner = (0.40, 0.30, 0.50, 1.50)

    shapes = {
        ("prBoundary", "boundary"): [(0, 0, width, height)],
        ("Metal1", "drawing"):      [vss, vdd, input_stem, input_foot, output_low, output_high, inner],
        ("Metal1", "pin"):          [vss, vdd, input_stem, input_foot, output_low, output_high],
        ("NWell", "drawing"):       [(-0.24, 1.54, width + 0.24, height + 0.31)],
    }
    labels = [
        ("VSS", width / 2, 0.0),
        ("VDD", width / 2, height),
        ("A",   0.23,      1.30),
        ("Y",   0.73,      2.50),
    ]
    return shapes, labels


def write(path, tech, shapes, labels, name=NAME, dbu=0.001, reverse=False):
    """Write a one-cell GDS; reverse inserts every list backwards."""
    order = reversed if reverse else list
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(name)
    for (layer, purpose), items in order(list(shapes.items())):
        target = top.shapes(layout.layer(*tech.layer(layer, purpose)))
        for item in order(items):
            if isinstance(item[0], tuple):
                target.insert(db.DPolygon([db.DPoint(x, y) for x, y in item]))
            else:
                target.insert(db.DBox(*item))
    texts = top.shapes(layout.layer(*tech.layer("Metal1", "text")))
    for net, x, y in order(labels):
        texts.insert(db.DText(net, db.DTrans(db.DVector(x, y))))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return Path(path)


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
    from cladomo import tech as techfile
    from cladomo import template as templatefile

    kit = techfile.load()
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds") / f"{NAME}.gds"
    print(write(target, kit, *cell(templatefile.load(tech=kit))))
