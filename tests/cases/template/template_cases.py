# ----------------------------------------------------------------------------
# template_cases.py    generates the planted GDS cases of the template deck
# ----------------------------------------------------------------------------

import importlib.util
import sys
import tomllib
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases.toml"


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pin_cases = _load("pin_cases", HERE.parent / "pins" / "pin_cases.py")
two_site_cell = pin_cases.two_site_cell

SITES = 3
VSS, VDD, PIN_A = 0, 1, 2


def planted():
    """The cases of cases.toml, in file order."""
    return tomllib.loads(CASES.read_text())["case"]


# ------------------------------------------------------------------ drawing

def base(tech, template, pins=None):
    """The clean cell: A along its track in column 0, B across its track in column 2."""
    pins = pins or {
        "A": [pin_cases.landing(tech, template, 0, 3)],
        "B": [pin_cases.landing(tech, template, 2, 5, vertical=True)],
    }
    return pin_cases.cell(template, SITES, pins)


def moved(box, dx=0.0, dy=0.0):
    x1, y1, x2, y2 = box
    return (round(x1 + dx, 4), round(y1 + dy, 4), round(x2 + dx, 4), round(y2 + dy, 4))


def grown(box, left=0.0, bottom=0.0, right=0.0, top=0.0):
    x1, y1, x2, y2 = box
    return (round(x1 - left, 4), round(y1 - bottom, 4), round(x2 + right, 4), round(y2 + top, 4))


def relabelled(labels, net, *points):
    """Labels with the net's own label replaced by one at each point."""
    return [label for label in labels if label[0] != net] + [(net, x, y) for x, y in points]


def bar(tech, template, first, last, track):
    """One Metal1 bar that holds a landing along the track in every column from first to last."""
    left = pin_cases.landing(tech, template, first, track)
    right = pin_cases.landing(tech, template, last, track)
    return (left[0], left[1], right[2], right[3])


# ------------------------------------------------------------------ cases

def draw(name, tech, template):
    """Shapes and labels of one planted case."""
    grid = tech.grid
    landing = pin_cases.landing

    if name == "pin_shared_column":
        return pin_cases.cell(template, 5, pin_cases.FIRST_DAND2)
    if name == "pin_off_track":
        return base(tech, template, {"A": [landing(tech, template, 0, 3, shift=(grid, 0))],
                                     "B": [landing(tech, template, 2, 5, vertical=True)]})
    if name == "pin_narrow":
        return base(tech, template, {"A": [landing(tech, template, 0, 3, grow=(0, 0, -grid, 0))],
                                     "B": [landing(tech, template, 2, 5, vertical=True)]})
    if name == "pin_track_1":
        return base(tech, template, {"A": [landing(tech, template, 0, 1)],
                                     "B": [landing(tech, template, 2, 5, vertical=True)]})
    if name == "pin_near_rail":
        low = landing(tech, template, 0, 1)
        reach = grown(low, bottom=low[1] - round(template.m1_pitch / 2 - grid, 4))
        return base(tech, template, {"A": [reach], "B": [landing(tech, template, 2, 5, vertical=True)]})
    if name in ("pin_column_taken", "pin_column_taken_swapped"):
        single, wide = ("A", "B") if name == "pin_column_taken" else ("B", "A")
        return base(tech, template, {single: [landing(tech, template, 1, 3)],
                                     wide: [bar(tech, template, 1, 2, 5)]})

    shapes, labels = base(tech, template)
    boundary = shapes[("prBoundary", "boundary")]
    metal = shapes[("Metal1", "drawing")]
    pin = metal[PIN_A]
    middle = round((pin[1] + pin[3]) / 2, 4)
    width = template.width(SITES)
    if name == "clean":
        pass
    elif name == "rail_narrow":
        metal[VSS] = grown(metal[VSS], top=-grid)
    elif name == "rail_wide":
        metal[VDD] = grown(metal[VDD], top=grid)
    elif name == "rail_short":
        metal[VSS] = grown(metal[VSS], right=-grid)
    elif name == "width_off":
        boundary[0] = grown(boundary[0], right=grid)
        metal[VSS] = grown(metal[VSS], right=grid)
        metal[VDD] = grown(metal[VDD], right=grid)
    elif name == "height_off":
        boundary[0] = grown(boundary[0], top=grid)
        metal[VDD] = moved(metal[VDD], dy=grid)
        labels = [(net, x, round(y + grid, 4) if net == "VDD" else y) for net, x, y in labels]
    elif name == "origin_off":
        shapes = {key: [moved(box, dx=grid) for box in boxes] for key, boxes in shapes.items()}
        labels = [(net, round(x + grid, 4), y) for net, x, y in labels]
    elif name == "no_boundary":
        del shapes[("prBoundary", "boundary")]
    elif name in ("rail_wide_run", "rail_wide_run_short"):
        length = round(width - grid, 4) if name == "rail_wide_run" else round(width - 2 * grid, 4)
        top = metal[VDD]
        metal.append((0, round(top[1] - grid, 4), length, top[1]))

    # labels
    elif name == "label_none":
        labels = relabelled(labels, "A")
    elif name == "label_two_nets":
        labels.append(("C", round(pin[0] + grid, 4), middle))
    elif name == "label_two_same":
        labels.append(("A", round(pin[0] + grid, 4), middle))
    elif name == "label_same_point":
        labels.append(next(label for label in labels if label[0] == "A"))
    elif name == "label_two_boxes":
        copy = moved(pin, dx=grid)
        metal.append(copy)
        labels.append(("A", round((copy[0] + copy[2]) / 2, 4), middle))
    elif name == "label_off_pin":
        labels = relabelled(labels, "A", (round(pin[0] - grid, 4), middle))
    elif name == "label_on_edge":
        labels = relabelled(labels, "A", (pin[0], middle))
    elif name == "label_on_pin_layer":
        labels = relabelled(labels, "A")

    # landings on Metal1 drawing and pin
    elif name in ("landing_no_metal", "landing_metal_exact", "landing_pin_short"):
        pins = shapes[("Metal1", "pin")] = list(metal)
        if name == "landing_no_metal":
            metal[PIN_A] = grown(pin, right=-grid)
        elif name == "landing_metal_exact":
            pins[PIN_A] = grown(pin, grid, grid, grid, grid)
        else:
            metal[PIN_A] = grown(pin, grid, grid, grid, grid)
            pins[PIN_A] = grown(pin, right=-grid)
    else:
        raise KeyError(f"no drawing for case {name}")
    return shapes, labels


def stray_labels(name, tech, template):
    """Labels drawn on a layer other than Metal1 text, as (layer, purpose, net, x, y)."""
    if name == "label_on_pin_layer":
        x1, y1, x2, y2 = draw("clean", tech, template)[0][("Metal1", "pin")][PIN_A]
        return [("Metal1", "pin", "A", round((x1 + x2) / 2, 4), round((y1 + y2) / 2, 4))]
    return []


def write_case(path, tech, template, name):
    two_site_cell.write(path, tech, *draw(name, tech, template), name=name)
    stray = stray_labels(name, tech, template)
    if stray:
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        for layer, purpose, net, x, y in stray:
            target = top.shapes(layout.layer(*tech.layer(layer, purpose)))
            target.insert(db.DText(net, db.DTrans(db.DVector(x, y))))
        layout.write(str(path))
    return path


def write(folder, tech, template):
    """Write every case that has a file; return {name: path}, with the missing case's path unwritten."""
    folder = Path(folder)
    paths = {}
    for case in planted():
        name = case["name"]
        path = folder / f"{name}.gds"
        paths[name] = path
        if name == "missing":
            path.unlink(missing_ok=True)
        elif name == "garbled":
            whole = two_site_cell.write(path, tech, *draw("clean", tech, template), name=name).read_bytes()
            path.write_bytes(whole[: len(whole) // 2])
        elif name in ("empty", "two_cells"):
            layout = db.Layout()
            if name == "two_cells":
                layout.read(str(two_site_cell.write(path, tech, *draw("clean", tech, template), name="clean")))
                layout.create_cell("second")
            path.parent.mkdir(parents=True, exist_ok=True)
            layout.write(str(path))
        else:
            write_case(path, tech, template, name)
    return paths


if __name__ == "__main__":
    sys.path.insert(0, str(HERE.parents[2]))
    from cladomo import tech as techfile
    from cladomo import template as templatefile

    kit = techfile.load()
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    for name, path in write(target, kit, templatefile.load(tech=kit)).items():
        print(f"{name:<26} {path if path.exists() else 'not written'}")
