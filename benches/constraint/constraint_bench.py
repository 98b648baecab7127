#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# constraint_bench.py    clDAND2 setup, late rise and minimum CK low
# ----------------------------------------------------------------------------

import argparse
import importlib.util
import math
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# signoff starts the command from the project's root as a script, so the
# package is found through the root.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cladomo import libparse, ngspice  # noqa: E402
from cladomo.characterise import search  # noqa: E402
from cladomo.characterise import settings as charsettings  # noqa: E402

CELL = "clDAND2"
CLOCK = "CK"
PINS = ["A", "B"]
HERE = Path(__file__).resolve().parent
LATE_DECK = HERE / "dand2_late_rise.sp"
LOW_DECK = HERE / "dand2_min_low.sp"
SETUP_BENCH = ROOT / "benches" / "setup" / "setup_bench.py"
SETTINGS = ROOT / "char" / "cladomo.toml"
LIB_DIR = ROOT / "lib"

GROUPS = ("setup", "late", "low", "sharp")
LATE_FIGURES = ["threshold", "y_max", "node_min"]
LOW_FIGURES = ["node_at_rise"]

_spec = importlib.util.spec_from_file_location("setup_bench", SETUP_BENCH)
setup_bench = importlib.util.module_from_spec(_spec)
sys.modules.setdefault("setup_bench", setup_bench)
_spec.loader.exec_module(setup_bench)


# One error for both benches, because the setup cases run through the setup bench.
BenchError = setup_bench.BenchError


# ------------------------------------------------------------------ settings

@dataclass(frozen=True)
class Settings:
    library: str
    slew_span: float
    late_slew: float
    late_level: float
    late_step: float
    low_level: float
    low_step: float
    low_search: object
    clock_limit: float
    sharpest: float
    data_slew: float


def _bench_step(data, key, path):
    table = data.get(key)
    if not isinstance(table, dict) or "bench_step_ps" not in table:
        raise BenchError(f"{path} [{key}] has no bench_step_ps")
    value = table["bench_step_ps"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise BenchError(f"{path} [{key}]: bench_step_ps must be a positive number, not {value!r}")
    return value * 1e-12


def load_settings(path=SETTINGS):
    """The characterisation settings that the constraints were taken with, and the
    bench's own step for each figure, which must exceed the search's final bracket."""
    path = Path(path)
    try:
        loaded = charsettings.load(path)
        data = tomllib.loads(path.read_text())
    except charsettings.SettingsError as failure:
        raise BenchError(str(failure)) from None
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise BenchError(f"settings {path} cannot be read: {failure}") from None

    cell = loaded.cells.get(CELL)
    if cell is None or cell.kind != "domino":
        raise BenchError(f"{path} has no domino [[cell]] {CELL}")
    late_slews = loaded.grids["late_rise"].slews
    result = Settings(
        library=loaded.library,
        slew_span=loaded.slew_high - loaded.slew_low,
        late_slew=late_slews[len(late_slews) // 2],
        late_level=loaded.late_rise.level,
        late_step=_bench_step(data, "late_rise", path),
        low_level=loaded.min_low.level,
        low_step=_bench_step(data, "min_low", path),
        low_search=loaded.min_low,
        clock_limit=loaded.clock_slew_limit,
        sharpest=loaded.grids[cell.grid].slews[0],
        data_slew=loaded.grids["setup"].slews[0],
    )
    for name, step, found in (("late_rise", result.late_step, loaded.late_rise),
                              ("min_low", result.low_step, loaded.min_low)):
        low, high = found.first_bracket
        final = (high - low) / 2 ** found.steps
        if step <= final:
            raise BenchError(f"{path} [{name}]: bench_step_ps {step * 1e12:g} must exceed the search's "
                             f"final bracket of {final * 1e12:g} ps")
    return result


def corner_of_run():
    """The corner that signoff names, checked against the specification's."""
    try:
        corner, values = ngspice.signoff_run()
    except ngspice.NgspiceError as failure:
        raise BenchError(str(failure)) from None
    return corner, Path(values["SIGNOFF_NETLIST"]), Path(values["SIGNOFF_DIR"])


# ------------------------------------------------------------------ Liberty entries

_near = setup_bench._near
_position = setup_bench._position


@dataclass
class LateEntry:
    """The late rise of one pin at the bench's data slew, in seconds."""
    clock_slews: list
    measured: list
    written: float


def late_entry(library, pin_name, settings):
    """The written late rise at the bench's data slew, and the measured one at each
    CK slew. The written value must be the same along the row and no less than any
    measured one, because STA reads the CK-slew index flat."""
    second = libparse.unit(library, "time_unit", "s")
    timing = libparse.timing(libparse.pin(libparse.cell(library, CELL), pin_name), CLOCK, "setup_falling")
    written = libparse.table(timing, "rise_constraint")
    measured = libparse.measured(timing, "rise_constraint")
    if not written.index_2:
        raise BenchError(f"{written.where()}: rise_constraint of {pin_name} has no CK slew index")
    row = _position([value * second for value in written.index_1], settings.late_slew, "index_1", written)
    values = [value * second for value in written.values[row]]
    if any(not _near(value, values[0]) for value in values):
        raise BenchError(f"{written.where()}: the late rise of {pin_name} varies along the CK slew index "
                         f"({', '.join(f'{value * 1e12:.2f}' for value in values)} ps)")
    found = [value * second for value in measured.values[row]]
    if max(found) > values[0] * (1 + 1e-9):
        raise BenchError(f"{written.where()}: the written late rise of {pin_name} ({values[0] * 1e12:.2f} ps) "
                         f"is below a measured one ({max(found) * 1e12:.2f} ps)")
    clock_slews = [value * second for value in written.index_2]
    if not any(_near(slew, settings.clock_limit) for slew in clock_slews):
        raise BenchError(f"{written.where()}: the CK slews of {pin_name}'s late rise do not reach the limit "
                         f"of {settings.clock_limit * 1e12:g} ps")
    return LateEntry(clock_slews, found, values[0])


def low_entry(library, settings):
    """CK's minimum low time, in seconds, and a check that its max_transition is the
    slew at which the bench takes it."""
    second = libparse.unit(library, "time_unit", "s")
    clock = libparse.pin(libparse.cell(library, CELL), CLOCK)
    for name in ("min_pulse_width_low", "max_transition"):
        if clock.attr(name) is None:
            raise BenchError(f"{CELL} pin {CLOCK} has no {name}")
    limit = clock.number("max_transition") * second
    if not _near(limit, settings.clock_limit):
        raise BenchError(f"{CELL} pin {CLOCK} max_transition is {limit * 1e12:g} ps, not the CK slew limit of "
                         f"{settings.clock_limit * 1e12:g} ps")
    value = clock.number("min_pulse_width_low") * second
    if not value > 0:
        raise BenchError(f"{CELL} pin {CLOCK} min_pulse_width_low is {value:g} s")
    return value


# ------------------------------------------------------------------ runs

def deck_with(path, values):
    if not Path(path).is_file():
        raise BenchError(f"deck {path} is missing")
    try:
        return setup_bench.deck_text(Path(path).read_text(), values)
    except BenchError as failure:
        raise BenchError(f"{Path(path).name}: {failure}") from None


def late_values(settings, pin_name, lead, clock_slew):
    values = {"lead": lead, "data_slew": settings.late_slew, "clock_slew": clock_slew,
              "slew_span": settings.slew_span}
    for name in PINS:
        values[f"{name.lower()}_rises"] = 1 if name == pin_name else 0
    return values


def low_values(settings, state, low, clock_slew):
    values = {"low": low, "clock_slew": clock_slew, "data_slew": settings.data_slew,
              "slew_span": settings.slew_span}
    for name in PINS:
        values[f"{name.lower()}_final"] = state[name]
    return values


@dataclass
class Runner:
    corner: object
    netlist: Path
    folder: Path
    workers: int
    count: int = 0

    def many(self, jobs):
        """Runs (deck path, values, figure names) jobs and returns their figures in order."""
        labels = []
        for _ in jobs:
            self.count += 1
            labels.append(self.folder / f"run_{self.count:03d}")
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = [pool.submit(self._one, deck, values, names, label)
                       for (deck, values, names), label in zip(jobs, labels)]
            return [future.result() for future in futures]

    def _one(self, deck, values, names, label):
        text = deck_with(deck, values)
        try:
            return ngspice.run_text(text, Path(deck).name, {CELL: self.netlist}, self.corner, label,
                                    names).figures
        except ngspice.NgspiceError as failure:
            raise BenchError(f"{label.name}: {failure}") from None


# ------------------------------------------------------------------ judgement

def late_works(figures, vdd, settings):
    """Y reaches its level and the node falls below the output stage's threshold."""
    if not 0 < figures["threshold"] < vdd:
        raise BenchError(f"threshold {figures['threshold']:g} V lies outside the supply")
    return figures["y_max"] >= settings.late_level * vdd and figures["node_min"] <= figures["threshold"]


def low_works(figures, vdd, settings):
    return figures["node_at_rise"] >= (1 - settings.low_level) * vdd


@dataclass
class Report:
    lines: list = field(default_factory=list)
    expected: int = 0
    unexpected: int = 0
    figures: dict = field(default_factory=dict)

    def case(self, text, good):
        self.lines.append(f"{text}  |  {'as expected' if good else 'NOT as expected'}")
        if good:
            self.expected += 1
        else:
            self.unexpected += 1


def states():
    return [{PINS[0]: first, PINS[1]: second} for first in (0, 1) for second in (0, 1)]


def describe(state):
    return " ".join(f"{name}={value}" for name, value in state.items())


def _ps(seconds):
    return f"{seconds * 1e12:.2f} ps"


# ------------------------------------------------------------------ cases

def setup_cases(report, runner, library_path, settings_path):
    setup_settings = setup_bench.load_settings(settings_path)
    cases = [setup_bench.Case(runner.corner, pin, setup_bench.setup_entry(library_path, pin, setup_settings))
             for pin in PINS]
    deck = setup_bench.DECK.read_text()
    setup_bench.run_cases(cases, deck, setup_settings, runner.netlist, runner.folder / "setup", runner.workers)
    for case in cases:
        if case.error:
            raise BenchError(f"setup of {case.pin}: {case.error}")
        line = setup_bench.case_line(case, setup_settings).rsplit("  |  ", 1)[0]
        report.case(line, not setup_bench.problems(case, setup_settings))
        report.figures[f"setup_{case.pin.lower()}_measured_ps"] = case.setup * 1e12


def late_cases(report, runner, library, settings):
    vdd = runner.corner.vdd
    for pin in PINS:
        entry = late_entry(library, pin, settings)
        binding = max(range(len(entry.measured)), key=lambda index: entry.measured[index])
        jobs = [(LATE_DECK, late_values(settings, pin, entry.written, clock_slew), LATE_FIGURES)
                for clock_slew in entry.clock_slews]
        jobs.append((LATE_DECK, late_values(settings, pin, entry.written - settings.late_step,
                                            entry.clock_slews[binding]), LATE_FIGURES))
        results = runner.many(jobs)
        for index, clock_slew in enumerate(entry.clock_slews):
            figures = results[index]
            works = late_works(figures, vdd, settings)
            mark = "greatest, written" if index == binding else "measured"
            report.case(f"{runner.corner.process} {pin} late rise  CK slew {_ps(clock_slew)}  "
                        f"{mark} {_ps(entry.measured[index])}  at {_ps(entry.written)}: "
                        f"y_max {figures['y_max']:.4f} V node_min {figures['node_min']:.4f} V "
                        f"threshold {figures['threshold']:.4f} V {'works' if works else 'fails'}",
                        works and entry.measured[index] <= entry.written * (1 + 1e-9))
        figures = results[-1]
        works = late_works(figures, vdd, settings)
        report.case(f"{runner.corner.process} {pin} late rise  CK slew {_ps(entry.clock_slews[binding])}  "
                    f"one step later at {_ps(entry.written - settings.late_step)}: "
                    f"y_max {figures['y_max']:.4f} V node_min {figures['node_min']:.4f} V "
                    f"{'works' if works else 'fails'}", not works)
        report.figures[f"late_rise_{pin.lower()}_ps"] = entry.written * 1e12


def low_cases(report, runner, library, settings):
    vdd = runner.corner.vdd
    value = low_entry(library, settings)
    every = states()
    jobs = [(LOW_DECK, low_values(settings, state, low, settings.clock_limit), LOW_FIGURES)
            for low in (value, value - settings.low_step) for state in every]
    results = runner.many(jobs)
    at_value, later = results[:len(every)], results[len(every):]
    for state, figures in zip(every, at_value):
        works = low_works(figures, vdd, settings)
        report.case(f"{runner.corner.process} CK low {_ps(value)} at CK slew {_ps(settings.clock_limit)}, "
                    f"{describe(state)}: node {figures['node_at_rise']:.4f} V {'works' if works else 'fails'}",
                    works)
    failing = [describe(state) for state, figures in zip(every, later) if not low_works(figures, vdd, settings)]
    lowest = min(figures["node_at_rise"] for figures in later)
    report.case(f"{runner.corner.process} CK low one step shorter, {_ps(value - settings.low_step)}: "
                f"lowest node {lowest:.4f} V, fails in {', '.join(failing) or 'no state'}", bool(failing))
    report.figures["min_low_ps"] = value * 1e12


def sharp_case(report, runner, settings):
    """The minimum CK low taken at the sharpest CK slew is far shorter, and fails
    once the CK edges are as slow as the limit allows."""
    vdd = runner.corner.vdd
    every = states()

    def trial(low):
        found = runner.many([(LOW_DECK, low_values(settings, state, low, settings.sharpest), LOW_FIGURES)
                             for state in every])
        return all(low_works(figures, vdd, settings) for figures in found)

    try:
        sharp = search.bisect(trial, settings.low_search.first_bracket, settings.low_search.steps,
                              f"{CELL} minimum CK low at CK slew {_ps(settings.sharpest)}").value
    except search.SearchError as failure:
        raise BenchError(str(failure)) from None
    found = runner.many([(LOW_DECK, low_values(settings, state, sharp, settings.clock_limit), LOW_FIGURES)
                         for state in every])
    lowest = min(figures["node_at_rise"] for figures in found)
    fails = not all(low_works(figures, vdd, settings) for figures in found)
    report.case(f"{runner.corner.process} CK low taken at CK slew {_ps(settings.sharpest)} is {_ps(sharp)}; "
                f"at CK slew {_ps(settings.clock_limit)} it leaves the lowest node at {lowest:.4f} V "
                f"{'and fails' if fails else 'and works'}", fails)
    report.figures["min_low_sharp_ps"] = sharp * 1e12


# ------------------------------------------------------------------ command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=f"{CELL} setup, late rise and minimum CK low at one grid "
                                     "point, run by signoff at each corner")
    parser.add_argument("--lib-dir", default=str(LIB_DIR))
    parser.add_argument("--settings", default=str(SETTINGS))
    parser.add_argument("--workers", type=int, default=0, help="default: the usable core count")
    parser.add_argument("--only", action="append", choices=GROUPS, help="some groups of cases (default: all)")
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    try:
        settings = load_settings(arguments.settings)
        corner, netlist, folder = corner_of_run()
        ngspice.cell_netlist(netlist, CELL)
        path = Path(arguments.lib_dir) / f"{settings.library.format(corner=corner.name)}.lib"
        library = libparse.read(path)
        workers = arguments.workers or len(os.sched_getaffinity(0))
        runner = Runner(corner, netlist, folder, workers)
        report = Report()
        groups = arguments.only or GROUPS
        if "setup" in groups:
            setup_cases(report, runner, path, arguments.settings)
        if "late" in groups:
            late_cases(report, runner, library, settings)
        if "low" in groups:
            low_cases(report, runner, library, settings)
        if "sharp" in groups:
            sharp_case(report, runner, settings)
    except (BenchError, libparse.LibertyError, ngspice.NgspiceError) as failure:
        print(f"constraint bench: {failure}", file=sys.stderr)
        return 1

    print(f"constraint bench: {CELL} at {corner.name}, steps past each figure: setup "
          f"{setup_bench.load_settings(arguments.settings).step * 1e12:g} ps, late rise "
          f"{settings.late_step * 1e12:g} ps, CK low {settings.low_step * 1e12:g} ps")
    for line in report.lines:
        print(line)
    for name, value in report.figures.items():
        print(f"{name} = {value:.6g}")
    print(f"unexpected = {report.unexpected}")
    setup_runs = 2 * len(PINS) if "setup" in groups else 0
    print(f"constraint bench: {runner.count + setup_runs} ngspice runs in {time.monotonic() - start:.1f} s on "
          f"{workers} workers")
    print(f"constraint bench: {report.expected} of {report.expected + report.unexpected} cases as expected")
    return 0


if __name__ == "__main__":
    sys.exit(main())
