# ----------------------------------------------------------------------------
# __main__.py    command line of the characteriser
# ----------------------------------------------------------------------------

import argparse
import sys

from cladomo.characterise import OUT, WORK, CharacteriseError, characterise
from cladomo.ngspice import NgspiceError
from cladomo.characterise.settings import DEFAULT, load


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cladomo.characterise",
                                     description="Liberty of the Cladomo cells from ngspice runs")
    parser.add_argument("cells", nargs="*", help="cells (default: every [[cell]] of the settings)")
    parser.add_argument("--settings", default=str(DEFAULT))
    parser.add_argument("--process", action="append", choices=["tt", "ss"],
                        help="corner by process (default: tt and ss)")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--workers", type=int, default=0, help="default: the cores this process may use")
    arguments = parser.parse_args(argv)

    try:
        names = arguments.cells or list(load(arguments.settings).cells)
        report = characterise(names, arguments.process or ["tt", "ss"], arguments.settings,
                              arguments.out, arguments.work, arguments.workers or None)
    except (CharacteriseError, NgspiceError, ValueError, OSError) as failure:
        print(f"characterise: {failure}", file=sys.stderr)
        return 1

    runs = sum(entry["runs"] for entry in report["cells"].values())
    print(f"characterise: {len(report['cells'])} cell corners, {runs} ngspice runs, "
          f"{report['wall_seconds']} s on {report['workers']} workers")
    for key, entry in report["cells"].items():
        print(f"  {key:28s} {entry['runs']:4d} runs {entry['task_seconds']:7.1f} s")
    for path in report["libraries"]:
        print(f"  wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
