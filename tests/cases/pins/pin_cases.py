# ----------------------------------------------------------------------------
# pin_cases.py    planted pin layouts for the pin column report
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

HERE = Path(__file__).resolve().parent
_spec = importlib.util.spec_from_file_location("two_site_cell", HERE.parent / "lef" / "two_site_cell.py")
two_site_cell = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(two_site_cell)

NAME = "clPINS"

# Metal1 pin shapes of the first clDAND2 (commit 5fd4889), in um
FIRST_DAND2 = {
    "A":  [(0.43, 1.10, 0.865, 1.365)],
    "B":  [(0.575, 1.575, 1.005, 1.785)],
    "CK": [(1.055, 1.10, 1.48, 1.365)],
    "Y":  [(1.95, 0.315, 2.11, 2.93), (1.95, 1.535, 2.265, 1.825)],
}


# ------------------------------------------------------------------ landings

def landing(tech, template, column, track, vertical=False, grow=(0, 0, 0, 0), shift=(0, 0)):
    """A Via1 landing box in um, grown edge by edge (left, bottom, right, top) and moved."""
    x, y = template.m2_track(column) + shift[0], template.m1_track(track) + shift[1]
    via, side, end = tech.rule("V1.a"), tech.rule("V1.c"), tech.rule("V1.c1")
    across, along = via / 2 + side, via / 2 + end
    half_x, half_y = (across, along) if vertical else (along, across)
    return (round(x - half_x - grow[0], 4), round(y - half_y - grow[1], 4),
            round(x + half_x + grow[2], 4), round(y + half_y + grow[3], 4))


# ------------------------------------------------------------------ cells

def cell(template, sites, pins):
    """Shapes and labels of a row cell whose signal pins are the given Metal1 boxes."""
    width = template.width(sites)
    height = template.height
    half = template.rail_width / 2
    vss = (0, -half, width, half)
    vdd = (0, height - half, width, height + half)
    metal = [vss, vdd]
    labels = [("VSS", width / 2, 0.0), ("VDD", width / 2, height)]
    for name, boxes in pins.items():
        metal += boxes
        x1, y1, x2, y2 = boxes[0]
        labels.append((name, round((x1 + x2) / 2, 4), round((y1 + y2) / 2, 4)))
    shapes = {
        ("prBoundary", "boundary"): [(0, 0, width, height)],
        ("Metal1", "drawing"):      metal,
        ("Metal1", "pin"):          metal,
    }
    return shapes, labels


def schematic(names, name=NAME):
    pins = " ".join(f"{pin}:I" for pin in names)
    return (f".SUBCKT {name} {' '.join(names)} VDD VSS\n"
            f"*.PININFO {pins} VDD:P VSS:G\n"
            f".ENDS {name}\n")


def write(folder, tech, template, sites, pins, name=NAME):
    """GDS and CDL of one planted case under folder/gds and folder/cdl."""
    folder = Path(folder)
    shapes, labels = cell(template, sites, pins)
    two_site_cell.write(folder / "gds" / f"{name}.gds", tech, shapes, labels, name=name)
    (folder / "cdl").mkdir(parents=True, exist_ok=True)
    (folder / "cdl" / f"{name}.cdl").write_text(schematic(list(pins), name))
    return folder / "gds" / f"{name}.gds", folder / "cdl" / f"{name}.cdl"
