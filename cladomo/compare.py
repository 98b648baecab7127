# ----------------------------------------------------------------------------
# compare.py    delay, leakage and area against the kit's cells
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from cladomo import libparse
from cladomo.libparse import LibertyError

KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
OWN_LIBRARY = "build/lib/cladomo_{corner}.lib"

CORNER = re.compile(r"^[a-z]+_(\d+)p(\d+)V_(m?)(\d+)C$")

SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"


class CompareError(Exception):
    """The comparison cannot be made from the files given."""


# ------------------------------------------------------------------ pairs

@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    related: str
    kind: str
    tables: tuple


@dataclass(frozen=True)
class Pair:
    name: str
    own: Arc
    kit: Arc


PAIRS = (
    Pair("inv2",
         Arc("clINV_2", "Y", "A", "combinational", ("cell_rise", "cell_fall")),
         Arc("sg13g2_inv_2", "Y", "A", "combinational", ("cell_rise", "cell_fall"))),
    Pair("dand2",
         Arc("clDAND2", "Y", "CK", "rising_edge", ("cell_rise",)),
         Arc("sg13g2_and2_1", "X", "A", "combinational", ("cell_rise",))),
)


# ------------------------------------------------------------------ corner

def corner_conditions(corner):
    """Supply and temperature that a corner name such as typ_1p20V_25C states."""
    match = CORNER.match(corner)
    if not match:
        raise CompareError(f"corner {corner!r} is not of the form typ_1p20V_25C")
    volts = float(f"{match.group(1)}.{match.group(2)}")
    temperature = float(match.group(4)) * (-1 if match.group(3) else 1)
    return volts, temperature


def check_corner(library, corner):
    volts, temperature = corner_conditions(corner)
    if not library.name.endswith("_" + corner):
        raise CompareError(f"{library.path}: library {library.name} is not of corner {corner}")
    for name, expected in (("nom_voltage", volts), ("nom_temperature", temperature)):
        value = library.number(name)
        if abs(value - expected) > 1e-6:
            raise CompareError(f"{library.path}: {name} is {value:g}, "
                               f"corner {corner} needs {expected:g}")


# ------------------------------------------------------------------ figures

# Points are matched to ten significant digits, so that a grid scaled from
# ps or fF still meets the same grid written in ns or pF.
def point_key(value):
    return float(f"{value:.10g}")


def grid(library, arc, kind):
    """Delay table of an arc as {(slew ns, load pF): delay ns}."""
    cell = libparse.cell(library, arc.cell)
    pin = libparse.pin(cell, arc.pin)
    timing = libparse.timing(pin, arc.related, arc.kind)
    table = libparse.table(timing, kind)
    if table.variables == (SLEW, LOAD):
        slews, loads, rows = table.index_1, table.index_2, table.values
    elif table.variables == (LOAD, SLEW):
        slews, loads = table.index_2, table.index_1
        rows = [list(column) for column in zip(*table.values)]
    else:
        raise CompareError(f"{table.where()}: {kind} of {arc.cell} is not a table of "
                           f"{SLEW} by {LOAD} (variables {', '.join(table.variables) or 'none'})")

    time = libparse.unit(library, "time_unit", "s") / 1e-9
    load = libparse.unit(library, "capacitive_load_unit", "f") / 1e-12
    return {(point_key(slew * time), point_key(cap * load)): rows[i][j] * time
            for i, slew in enumerate(slews) for j, cap in enumerate(loads)}


def delay_ratios(own_library, kit_library, pair):
    """Own over kit delay at every point that both tables hold."""
    ratios = []
    for own_kind, kit_kind in zip(pair.own.tables, pair.kit.tables):
        own = grid(own_library, pair.own, own_kind)
        kit = grid(kit_library, pair.kit, kit_kind)
        shared = sorted(set(own) & set(kit))
        if not shared:
            raise CompareError(f"{pair.own.cell} {own_kind} and {pair.kit.cell} {kit_kind} "
                               "share no (slew, load) point")
        for point in shared:
            if kit[point] <= 0:
                raise CompareError(f"{pair.kit.cell} {kit_kind} at {point} is "
                                   f"{kit[point]:g}, not a delay")
            ratios.append(own[point] / kit[point])
    return ratios


def leakage(library, name):
    cell = libparse.cell(library, name)
    return cell.number("cell_leakage_power") * libparse.unit(library, "leakage_power_unit", "w")


def area(library, name):
    return libparse.cell(library, name).number("area")


def ratio(own, kit, what):
    if kit <= 0:
        raise CompareError(f"kit {what} is {kit:g}, so no ratio can be taken")
    return own / kit


def figures(own_library, kit_library):
    """The printed figures, in order, with the shared point count of each delay."""
    result = {}
    points = {}
    for pair in PAIRS:
        ratios = delay_ratios(own_library, kit_library, pair)
        result[f"{pair.name}_delay_ratio"] = sum(ratios) / len(ratios)
        points[pair.name] = len(ratios)
    for pair in PAIRS:
        result[f"{pair.name}_leakage_ratio"] = ratio(
            leakage(own_library, pair.own.cell), leakage(kit_library, pair.kit.cell),
            f"{pair.kit.cell} leakage")
    for pair in PAIRS:
        result[f"{pair.name}_area_ratio"] = ratio(
            area(own_library, pair.own.cell), area(kit_library, pair.kit.cell),
            f"{pair.kit.cell} area")
    return result, points


def compare(corner, own_path, kit_path):
    corner_conditions(corner)
    own_library = libparse.read(own_path)
    kit_library = libparse.read(kit_path)
    check_corner(own_library, corner)
    check_corner(kit_library, corner)
    return figures(own_library, kit_library)


# ------------------------------------------------------------------ command

def kit_path(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set, so the kit's Liberty cannot be found (give --kit)")
    return Path(root) / KIT_LIBRARY.format(corner=corner)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cladomo.compare",
        description="Ratios of the library's delay, leakage and area to the kit's cells.")
    parser.add_argument("--corner", required=True, help="corner name, e.g. typ_1p20V_25C")
    parser.add_argument("--lib", help="own Liberty (default build/lib/cladomo_CORNER.lib)")
    parser.add_argument("--kit", help="kit Liberty (default the kit's file of the corner)")
    args = parser.parse_args(argv)

    try:
        own = Path(args.lib or OWN_LIBRARY.format(corner=args.corner))
        kit = Path(args.kit) if args.kit else kit_path(args.corner)
        result, points = compare(args.corner, own, kit)
    except (CompareError, LibertyError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")

    print(f"\n{'pair':<26}{'delay':>8}{'points':>8}{'leakage':>9}{'area':>7}", file=sys.stderr)
    for pair in PAIRS:
        print(f"{pair.own.cell + ' / ' + pair.kit.cell:<26}"
              f"{result[pair.name + '_delay_ratio']:>8.3f}{points[pair.name]:>8}"
              f"{result[pair.name + '_leakage_ratio']:>9.3f}"
              f"{result[pair.name + '_area_ratio']:>7.3f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
