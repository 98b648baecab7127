# ----------------------------------------------------------------------------
# registry.py    every library cell with its generator and width
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from typing import Callable

from cladomo import ngspice
from cladomo.cells import generators

TAP = "clTAP"
FILL = "clFILL"
FILL_WIDTHS = (1, 2, 4, 8)


class RegistryError(ValueError):
    """A cell name is not in the registry."""


@dataclass(frozen=True)
class Cell:
    name: str
    generator: Callable
    sites: int
    role: str = "logic"

    def draw(self, canvas):
        return self.generator(canvas, sites=self.sites)


# ------------------------------------------------------------------ cells

def fill_cell(sites):
    """A fill cell of any width; the library exports FILL_WIDTHS."""
    return Cell(f"{FILL}_{sites}", generators.fill, sites, "fill")


# signoff's cell list repeats this table in this order, and a test holds them equal.
CELLS = (
    Cell("clTAP",   generators.tap,         2, "tap"),
    Cell("clTIE",   generators.tie,         4, "tie"),
    Cell("clINV_2", generators.inverter,    4),
    Cell("clDAND2", generators.domino_and2, 5),
    *(fill_cell(sites) for sites in FILL_WIDTHS),
)

BY_NAME = {cell.name: cell for cell in CELLS}


# ------------------------------------------------------------------ lookup

def names():
    return [cell.name for cell in CELLS]


def find(name):
    if name not in BY_NAME:
        raise RegistryError(f"{name} is not a registered cell (registered: {' '.join(names())})")
    return BY_NAME[name]


def select(wanted):
    """The registry's cells for the given names, in order and once each; an error for any unknown name."""
    unknown = [name for name in wanted if name not in BY_NAME]
    if unknown:
        raise RegistryError(f"{' '.join(unknown)} {'is' if len(unknown) == 1 else 'are'} not registered "
                            f"(registered: {' '.join(names())})")
    return [BY_NAME[name] for name in dict.fromkeys(wanted)]


def fixed():
    """Cells drawn at one width only; the fill cells share one PCell with a width parameter."""
    return [cell for cell in CELLS if cell.role != "fill"]


def problems(cells=CELLS):
    """Every inconsistency of a cell table: repeated names, tap role, widths and fill names."""
    found = []
    listed = [cell.name for cell in cells]
    twice = [name for name in dict.fromkeys(listed) if listed.count(name) > 1]
    if twice:
        found.append(f"{' '.join(twice)} registered more than once")
    taps = [cell.name for cell in cells if cell.role == "tap"]
    if taps != [TAP]:
        found.append(f"the tap cells are {taps or 'none'}, not {TAP} alone")
    for cell in cells:
        if isinstance(cell.sites, bool) or not isinstance(cell.sites, int) or cell.sites < 1:
            found.append(f"{cell.name}: width {cell.sites!r} is not a whole number of sites")
        elif cell.role == "fill" and cell.name != f"{FILL}_{cell.sites}":
            found.append(f"{cell.name}: a fill cell of {cell.sites} sites must be named {FILL}_{cell.sites}")
    return found


def differences(listed, where, ordered=True):
    """A sentence for each way a list of cell names departs from the registry."""
    registered = names()
    listed = list(listed)
    found = []
    missing = [name for name in registered if name not in listed]
    extra = [name for name in dict.fromkeys(listed) if name not in BY_NAME]
    twice = [name for name in dict.fromkeys(listed) if listed.count(name) > 1]
    if missing:
        found.append(f"{where} lacks {' '.join(missing)}")
    if extra:
        found.append(f"{where} holds {' '.join(extra)}, which the registry does not")
    if twice:
        found.append(f"{where} names {' '.join(twice)} more than once")
    if ordered and not found and listed != registered:
        found.append(f"{where} lists {' '.join(listed)}, not the registry's order {' '.join(registered)}")
    return found


def in_netlist(path):
    """The registered cells that a netlist defines, in registry order; an error for any other subcircuit."""
    try:
        defined = ngspice.subcircuit_ports(path)
    except ngspice.NgspiceError as failure:
        raise RegistryError(str(failure)) from failure
    upper = {name.upper(): name for name in names()}
    unknown = sorted(name for name in defined if name not in upper)
    if unknown:
        raise RegistryError(f"netlist {path} defines {' '.join(unknown)}, which the registry does not")
    if not defined:
        raise RegistryError(f"netlist {path} defines no subcircuit")
    return [upper[name] for name in upper if name in defined]


# ------------------------------------------------------------------ command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cladomo.cells.registry",
                                     description="Print the registered cells, or those that a netlist defines.")
    parser.add_argument("--netlist", help="print only the registered cells that this netlist defines")
    args = parser.parse_args(argv)
    try:
        listed = in_netlist(args.netlist) if args.netlist else names()
    except RegistryError as error:
        print(f"registry: error: {error}", file=sys.stderr)
        return 1
    print(" ".join(listed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
