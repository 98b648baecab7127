# ----------------------------------------------------------------------------
# pins.py    Metal2 columns that each signal pin reaches
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from cladomo import lef
from cladomo import tech as techfile
from cladomo import template as templatefile

SIGNALS = ("I", "O", "B")


class PinError(Exception):
    """A cell view cannot be read for its pin columns."""


@dataclass
class PinReach:
    name: str
    landings: set = field(default_factory=set)     # (column, track) on the pin tracks
    columns: set = field(default_factory=set)      # columns reached on any inner track
    own: list = field(default_factory=list)


@dataclass
class CellPins:
    cell: str
    sites: int
    pins: list

    @property
    def failures(self):
        return [pin.name for pin in self.pins if not pin.own]


# ------------------------------------------------------------------ landings

def landing_boxes(tech, template, column, track, dbu):
    """The two Via1 landings, across and along the track, centred on one crossing."""
    x, y = template.m2_track(column), template.m1_track(track)
    via, side, end = tech.rule("V1.a"), tech.rule("V1.c"), tech.rule("V1.c1")
    across, along = via / 2 + side, via / 2 + end
    boxes = []
    for half_x, half_y in ((along, across), (across, along)):
        boxes.append(db.Box(round((x - half_x) / dbu), round((y - half_y) / dbu),
                            round((x + half_x) / dbu), round((y + half_y) / dbu)))
    return boxes


def holds(region, box):
    return (db.Region(box) - region).is_empty()


def reach(region, tech, template, sites, tracks, dbu):
    found = set()
    for column in range(sites):
        for track in tracks:
            if any(holds(region, box) for box in landing_boxes(tech, template, column, track, dbu)):
                found.add((column, track))
    return found


# ------------------------------------------------------------------ cells

def read(gds, cdl, cell, template, tech):
    try:
        pininfo = lef.read_pininfo(cdl, cell)
        macro = lef.read_layout(gds, cell, pininfo, template, tech)
    except lef.LefError as error:
        raise PinError(str(error)) from error
    dbu = float(macro.dbu)
    sites = round(macro.width * dbu / template.site_width)
    inner = range(1, template.m1_tracks - 1)
    pins = []
    for pin in macro.pins:
        if pin.letter not in SIGNALS:
            continue
        region = db.Region([db.Box(*rect) for rect in pin.rects]).merged()
        reached = PinReach(pin.name)
        reached.landings = reach(region, tech, template, sites, template.pin_tracks, dbu)
        reached.columns = {column for column, _ in reach(region, tech, template, sites, inner, dbu)}
        pins.append(reached)
    for pin in pins:
        others = set().union(*(other.columns for other in pins if other is not pin))
        pin.own = sorted({column for column, _ in pin.landings} - others)
    return CellPins(cell, sites, pins)


def describe(result):
    lines = []
    for pin in result.pins:
        reached = ", ".join(f"{column}/{track}" for column, track in sorted(pin.landings)) or "none"
        own = ", ".join(str(column) for column in pin.own) or "none"
        lines.append(f"{result.cell:<10} {pin.name:<4} landings {reached:<40} own columns {own}")
    return lines


# ------------------------------------------------------------------ command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cladomo.pins",
                                     description="Report the Metal2 columns of every signal pin.")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds layouts")
    parser.add_argument("--cdl", default="cells", help="folder of CELL.cdl schematics")
    parser.add_argument("--template", default=str(templatefile.DEFAULT))
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)

    try:
        tech = techfile.load()
        template = templatefile.load(args.template, tech)
    except (techfile.TechError, templatefile.TemplateError) as error:
        print(f"pins: error: {error}", file=sys.stderr)
        return 1

    failed = 0
    for cell in args.cells:
        try:
            result = read(Path(args.gds) / f"{cell}.gds", Path(args.cdl) / f"{cell}.cdl", cell, template, tech)
        except PinError as error:
            print(f"pins: error: {error}", file=sys.stderr)
            failed += 1
            continue
        print("\n".join(describe(result)))
        for name in result.failures:
            print(f"pins: {cell} pin {name} has no Metal2 column of its own on tracks "
                  f"{list(template.pin_tracks)}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
