#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tie_bench.py    clTIE power-up deck at one corner
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# The script is started by path, so the package is found through the root.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cladomo import ngspice  # noqa: E402

DECK = ROOT / "benches" / "tie" / "tie_powerup.sp"
FIGURES = ["powerup_pct", "hi_pct", "lo_pct"]


def find_corner(name, limits=ngspice.LIMITS):
    """A corner of the limits file by its name or its process."""
    known = ngspice.corners(limits).values()
    for corner in known:
        if name in (corner.name, corner.process):
            return corner
    choices = ", ".join(f"{corner.name} ({corner.process})" for corner in known)
    raise ngspice.NgspiceError(f"no corner {name} in {limits} (known: {choices})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/tie/tie_bench.py",
                                     description="Run the clTIE power-up deck at one corner and print its figures.")
    parser.add_argument("--corner", default="typ_1p20V_25C", help="corner name or process (default: %(default)s)")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "clTIE.spice"),
                        help="clTIE netlist, extracted or CDL (default: %(default)s)")
    parser.add_argument("--work", default=str(ROOT / "build" / "tie"), help="run folders (default: %(default)s)")
    args = parser.parse_args(argv)

    try:
        corner = find_corner(args.corner)
        run = ngspice.run(DECK, {"clTIE": args.netlist}, corner, Path(args.work) / corner.name, FIGURES)
    except ngspice.NgspiceError as error:
        print(f"tie-bench: error: {error}", file=sys.stderr)
        return 1

    print(f"clTIE at {corner.name}, {args.netlist}")
    for name in FIGURES:
        print(f"{name} = {run.figures[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
