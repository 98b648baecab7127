# ----------------------------------------------------------------------------
# tapcheck.py    well and substrate ties of a tap cell
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from cladomo import tech as techfile
from cladomo.gds import read_cell


class TapCheckError(Exception):
    """The layout could not be read or lacks what the check needs."""


def _region(layout, cell, tech, name, purpose="drawing"):
    number, datatype = tech.layer(name, purpose)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _rail(layout, cell, tech, metal, net):
    """Merged Metal1 pieces that carry a label of the net."""
    number, datatype = tech.layer("Metal1", "text")
    index = layout.find_layer(number, datatype)
    points = []
    if index is not None:
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string == net:
                points.append(shape.text.trans.disp)
    if not points:
        raise TapCheckError(f"{cell.name} has no {net} label on Metal1")
    found = db.Region()
    for polygon in metal.each():
        if any(polygon.inside(db.Point(point.x, point.y)) for point in points):
            found.insert(polygon)
    return found


def in_a_row(length, size, space, enclosure):
    """How many cuts of a size and spacing fit along a length with an enclosure at both ends."""
    count = 0
    while 2 * enclosure + (count + 1) * size + count * space <= length:
        count += 1
    return count


def contacts_that_fit(box, tech, dbu):
    """Cont cuts that a rectangular tap of this box holds in a regular array."""
    size, space, enclosure = (int(round(tech.rule(name) / dbu)) for name in ("Cnt.a", "Cnt.b", "Cnt.c"))
    return in_a_row(box.width(), size, space, enclosure) * in_a_row(box.height(), size, space, enclosure)


def tie_faults(gds, cell_name, tech):
    """Each tie of the cell that is missing, short of contacts or off its rail, as a sentence."""
    layout, cell = read_cell(gds, cell_name, TapCheckError)

    activ = _region(layout, cell, tech, "Activ")
    cont = _region(layout, cell, tech, "Cont")
    metal = _region(layout, cell, tech, "Metal1")
    nwell = _region(layout, cell, tech, "NWell")
    psd = _region(layout, cell, tech, "pSD")
    ties = {
        "ptap": ((activ & psd) - nwell, "VSS"),
        "ntap": ((activ & nwell) - psd, "VDD"),
    }

    faults = []
    for name, (tap, net) in ties.items():
        if tap.is_empty():
            faults.append(f"{cell_name} has no {name}")
            continue
        rail = _rail(layout, cell, tech, metal, net)
        for piece in tap.each():
            where = f"{cell_name}: the {name} at {piece.bbox().to_dtype(layout.dbu)}"
            if not piece.is_box():
                raise TapCheckError(f"{where} is not a rectangle, so the contacts that fit are not counted")
            cuts = cont.inside(db.Region(piece))
            found, fit = cuts.count(), contacts_that_fit(piece.bbox(), tech, layout.dbu)
            if cuts.is_empty():
                faults.append(f"{where} has no contact")
                continue
            if found < fit:
                faults.append(f"{where} holds {found} contact{'s' if found > 1 else ''} where {fit} fit "
                              f"by Cnt.a, Cnt.b and Cnt.c")
            if cuts.interacting(rail).is_empty():
                faults.append(f"{where} does not reach the {net} rail on Metal1")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that a tap cell ties NWell to VDD and substrate to VSS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default=None, help="top cell (default: the file's name)")
    args = parser.parse_args(argv)
    try:
        faults = tie_faults(args.gds, args.cell or Path(args.gds).stem, techfile.load())
    except (TapCheckError, techfile.TechError) as error:
        print(f"tapcheck: error: {error}", file=sys.stderr)
        return 2
    for fault in faults:
        print(f"tapcheck: {fault}")
    print(f"tapcheck: {len(faults)} tie faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
