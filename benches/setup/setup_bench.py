#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# setup_bench.py    clDAND2 setup figures met and failed
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# The script is started by path, so the package is found through the root.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cladomo import libparse, ngspice  # noqa: E402

CELL = "clDAND2"
CLOCK = "CK"
PINS = ["A", "B"]
PROCESSES = ["tt", "ss"]
FIGURES = ["threshold", "node_min", "y_max"]
Y_LIMIT_PCT = 10.0

DECK = Path(__file__).resolve().parent / "dand2_setup.sp"
SETTINGS = ROOT / "char" / "cladomo.toml"
LIB_DIR = ROOT / "lib"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
WORK = ROOT / "build" / "setup_bench"

PARAM_LINE = r"^\.param\s+{name}\s*=.*$"


class BenchError(Exception):
    """A setting, Liberty entry or deck that the bench cannot use."""


# ------------------------------------------------------------------ settings

@dataclass(frozen=True)
class Settings:
    library: str
    data_slew: float
    clock_slew: float
    slew_span: float
    evaluate: float
    margin: float
    step: float


def _value(table, key, where):
    if key not in table:
        raise BenchError(f"{where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{where}: {key} is not a number: {value!r}")
    return float(value)


def _table(data, dotted, path):
    table = data
    for part in dotted.split("."):
        table = table.get(part) if isinstance(table, dict) else None
        if not isinstance(table, dict):
            raise BenchError(f"{path} has no [{dotted}]")
    return table


def load_settings(path=SETTINGS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"settings {path} are missing") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as failure:
        raise BenchError(f"settings {path} cannot be read: {failure}") from None

    setup = _table(data, "setup", path)
    grid = _table(data, "grid.setup", path)
    thresholds = _table(data, "thresholds", path)
    where = f"{path} [setup]"

    slews = grid.get("slews_ns")
    if not isinstance(slews, list) or not slews:
        raise BenchError(f"{path} [grid.setup] has no slews_ns list")
    middle = _value({"slews_ns": slews[len(slews) // 2]}, "slews_ns", f"{path} [grid.setup]")
    low = _value(thresholds, "slew_low_pct", f"{path} [thresholds]")
    high = _value(thresholds, "slew_high_pct", f"{path} [thresholds]")
    library = data.get("library")
    if not isinstance(library, str) or "{corner}" not in library:
        raise BenchError(f"{path}: library must be a name with {{corner}} in it")

    settings = Settings(
        library=library,
        data_slew=middle * 1e-9,
        clock_slew=_value(grid, "clock_slew_ns", f"{path} [grid.setup]") * 1e-9,
        slew_span=(high - low) / 100,
        evaluate=_value(setup, "evaluate_ns", where) * 1e-9,
        margin=_value(setup, "margin_pct", where) / 100,
        step=_value(setup, "bench_step_ps", where) * 1e-12,
    )
    if not (settings.data_slew > 0 and settings.clock_slew > 0 and settings.evaluate > 0
            and settings.step > 0 and 0 < settings.slew_span < 1 and settings.margin >= 0):
        raise BenchError(f"{path}: a setup bench setting is out of range ({settings})")
    return settings


# ------------------------------------------------------------------ Liberty entry

def _near(first, second):
    return math.isclose(first, second, rel_tol=1e-6, abs_tol=1e-16)


def _position(index, value, name, table):
    found = [number for number, item in enumerate(index) if _near(item, value)]
    if not found:
        shown = ", ".join(f"{item:g}" for item in index)
        raise BenchError(f"{table.where()}: {name} ({shown}) has no entry at {value:g}")
    return found[0]


def setup_entry(path, pin_name, settings):
    """The measured fall_constraint of pin_name to the CK rise at the bench's slews, in
    seconds. The Liberty raises it to 0 for STA and keeps the measured table beside it."""
    library = libparse.read(path)
    second = libparse.unit(library, "time_unit", "s")
    cell = libparse.cell(library, CELL)
    timing = libparse.timing(libparse.pin(cell, pin_name), CLOCK, "setup_rising")
    table = libparse.measured(timing, "fall_constraint")
    if not table.index_2:
        raise BenchError(f"{table.where()}: fall_constraint of {pin_name} has no CK slew index")
    row = _position([value * second for value in table.index_1], settings.data_slew,
                    "index_1", table)
    column = _position([value * second for value in table.index_2], settings.clock_slew,
                       "index_2", table)
    return table.at(row, column) * second


# ------------------------------------------------------------------ deck

def deck_text(template, values):
    """The deck with each named .param line set to its value."""
    text = template
    for name, value in values.items():
        pattern = re.compile(PARAM_LINE.format(name=re.escape(name)), re.MULTILINE | re.IGNORECASE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise BenchError(f"the deck has {len(found)} .param {name} lines, one was expected")
        text = pattern.sub(lambda _match: f".param {name} = {value:.12g}", text)
    return text


def deck_values(settings, pin_name, setup):
    values = {
        "setup": setup,
        "data_slew": settings.data_slew,
        "clock_slew": settings.clock_slew,
        "slew_span": settings.slew_span,
        "evaluate": settings.evaluate,
    }
    for name in PINS:
        values[f"{name.lower()}_final"] = 0 if name == pin_name else 1
    return values


# ------------------------------------------------------------------ judgement

@dataclass
class Trial:
    setup: float
    threshold: float
    node_min: float
    y_max: float


@dataclass
class Case:
    corner: ngspice.Corner
    pin: str
    setup: float
    at_value: Trial = None
    later: Trial = None
    error: str = ""


def node_limit(trial, vdd, settings):
    return trial.threshold + settings.margin * vdd


def works(trial, vdd, settings):
    """The node stays clear of the threshold band and Y stays low."""
    return (trial.node_min >= node_limit(trial, vdd, settings)
            and trial.y_max < Y_LIMIT_PCT / 100 * vdd)


def disturbed(trial, vdd, settings):
    return trial.node_min < node_limit(trial, vdd, settings)


def problems(case, settings):
    """Reasons why a case is not as expected, none when it is."""
    if case.error:
        return [case.error]
    vdd = case.corner.vdd
    found = []
    if not works(case.at_value, vdd, settings):
        if case.at_value.y_max >= Y_LIMIT_PCT / 100 * vdd:
            found.append(f"Y reaches {case.at_value.y_max:.4f} V at the setup value")
        if disturbed(case.at_value, vdd, settings):
            found.append("node disturbed at the setup value")
    if not disturbed(case.later, vdd, settings):
        found.append("node not disturbed one step later")
    return found


# ------------------------------------------------------------------ runs

def check_threshold(trial, corner):
    if not 0 < trial.threshold < corner.vdd:
        raise ngspice.NgspiceError(f"threshold {trial.threshold:g} V lies outside the supply")


def simulate(deck, settings, corner, pin_name, setup, netlist, folder):
    text = deck_text(deck, deck_values(settings, pin_name, setup))
    run = ngspice.run_text(text, DECK.name, {CELL: netlist}, corner, folder, FIGURES)
    trial = Trial(setup, **{name: run.figures[name] for name in FIGURES})
    check_threshold(trial, corner)
    return trial


def run_cases(cases, deck, settings, netlist, work, workers):
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for case in cases:
            for label, setup in (("at_value", case.setup), ("later", case.setup - settings.step)):
                folder = work / f"{case.corner.process}_{case.pin}_{label}"
                jobs[(id(case), label)] = pool.submit(simulate, deck, settings, case.corner,
                                                      case.pin, setup, netlist, folder)
        for case in cases:
            for label in ("at_value", "later"):
                try:
                    setattr(case, label, jobs[(id(case), label)].result())
                except (ngspice.NgspiceError, BenchError, OSError) as failure:
                    where = "setup value" if label == "at_value" else "one step later"
                    case.error = case.error or f"run at the {where}: {failure}"


# ------------------------------------------------------------------ report

def _ps(seconds):
    return f"{seconds * 1e12:8.2f}"


def case_line(case, settings):
    head = f"{case.corner.process:3s} {case.pin:2s} setup {_ps(case.setup)} ps"
    found = problems(case, settings)
    verdict = "as expected" if not found else "NOT as expected: " + "; ".join(found)
    if case.error:
        return f"{head}  {verdict}"
    vdd = case.corner.vdd
    at_value, later = case.at_value, case.later
    first = "works" if works(at_value, vdd, settings) else "fails"
    second = "disturbed" if disturbed(later, vdd, settings) else "not disturbed"
    return (f"{head}  threshold {at_value.threshold:.4f} V  "
            f"limit {node_limit(at_value, vdd, settings):.4f} V  |  "
            f"at {_ps(at_value.setup)} ps node_min {at_value.node_min:.4f} V "
            f"y_max {at_value.y_max:.4f} V {first}  |  "
            f"at {_ps(later.setup)} ps node_min {later.node_min:.4f} V {second}  |  {verdict}")


# ------------------------------------------------------------------ command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=f"{CELL} setup figures at one grid point a corner")
    parser.add_argument("--lib-dir", default=str(LIB_DIR))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--settings", default=str(SETTINGS))
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--process", action="append", choices=PROCESSES,
                        help="corner by process (default: tt and ss)")
    parser.add_argument("--workers", type=int, default=0, help="default: the usable core count")
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    try:
        settings = load_settings(arguments.settings)
        deck_path = Path(arguments.deck)
        if not deck_path.is_file():
            raise BenchError(f"deck {deck_path} is missing")
        deck = deck_path.read_text()
        deck_text(deck, deck_values(settings, PINS[0], 0.0))
        netlist = Path(arguments.netlist)
        ngspice.cell_netlist(netlist, CELL)

        known = ngspice.corners()
        cases = []
        for process in arguments.process or PROCESSES:
            if process not in known:
                raise BenchError(f"no corner {process} in the specification")
            corner = known[process]
            path = Path(arguments.lib_dir) / f"{settings.library.format(corner=corner.name)}.lib"
            for pin_name in PINS:
                cases.append(Case(corner, pin_name, setup_entry(path, pin_name, settings)))
    except (BenchError, libparse.LibertyError, ngspice.NgspiceError) as failure:
        print(f"setup bench: {failure}", file=sys.stderr)
        return 1

    work = Path(arguments.work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    workers = arguments.workers or len(os.sched_getaffinity(0))
    run_cases(cases, deck, settings, netlist, work, workers)

    print(f"setup bench: {CELL}, data and CK slew {settings.data_slew * 1e9:g} and "
          f"{settings.clock_slew * 1e9:g} ns, step {settings.step * 1e12:g} ps, node limit "
          f"threshold + {settings.margin * 100:g}% of VDD, Y below {Y_LIMIT_PCT:g}% of VDD")
    passed = 0
    for case in cases:
        line = case_line(case, settings)
        print(line)
        if case.error:
            print(f"setup bench: {case.corner.process} {case.pin}: {case.error}", file=sys.stderr)
        if not problems(case, settings):
            passed += 1
    seconds = time.monotonic() - start
    print(f"setup bench: {2 * len(cases)} ngspice runs in {seconds:.1f} s on {workers} workers")
    print(f"setup bench: {passed} of {len(cases)} cases as expected")
    return 0 if passed == len(cases) else 1


if __name__ == "__main__":
    sys.exit(main())
