#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kit_bench.py    delay, leakage and area against the kit's cells
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# signoff starts the command from the project's root as a script, so the
# package is found through the root.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cladomo import compare, libparse, ngspice  # noqa: E402
from cladomo.characterise import arcs, deck, settings  # noqa: E402

DECK = "deck.sp"
LOG = "stdout.txt"
POINTS = "kit_points.csv"
LEF = ROOT / "lef" / "{cell}.lef"
SUPPLIES = ("VDD", "VSS")
CONDITION_TOLERANCE = 1e-6
THRESHOLDS = {
    "input_threshold_pct_rise": "delay",
    "input_threshold_pct_fall": "delay",
    "output_threshold_pct_rise": "delay",
    "output_threshold_pct_fall": "delay",
    "slew_lower_threshold_pct_rise": "slew_low",
    "slew_lower_threshold_pct_fall": "slew_low",
    "slew_upper_threshold_pct_rise": "slew_high",
    "slew_upper_threshold_pct_fall": "slew_high",
}
LITERAL = re.compile(r"^(!?)([A-Za-z_][A-Za-z0-9_]*)$")
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


class KitError(Exception):
    """The run could not be set up, ngspice failed, or a figure is unusable."""


# ------------------------------------------------------------------ comparisons

@dataclass(frozen=True)
class Comparison:
    """How one pair of compare.PAIRS is simulated.

    edges names the own table that the related pin's first and second edge
    give (the pin rises first). side holds the other inputs through the
    transient, pins maps own inputs to the kit's for the leakage states, and
    rest holds the own inputs that the kit's states do not name.
    """
    pair: compare.Pair
    output_up: bool
    edges: tuple
    side: dict
    pins: dict
    rest: dict

    @property
    def name(self):
        return self.pair.name

    @property
    def cell(self):
        return self.pair.own.cell

    @property
    def pin(self):
        return self.pair.own.related

    @property
    def output(self):
        return self.pair.own.pin


PAIRS = {pair.name: pair for pair in compare.PAIRS}

# The domino cell rests in precharge, so the kit's leakage states are
# taken with the clock low.
COMPARISONS = (
    Comparison(PAIRS["inv2"], False, ("cell_fall", "cell_rise"), {}, {"A": "A"}, {}),
    Comparison(PAIRS["dand2"], True, ("cell_rise", None), {"A": 1, "B": 1}, {"A": "A", "B": "B"},
               {"CK": 0}),
)


# ------------------------------------------------------------------ run settings

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise KitError(f"{name} is not set")
    return value


def number_setting(name):
    text = setting(name)
    try:
        value = float(text)
    except ValueError:
        raise KitError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise KitError(f"{name} is {text}")
    return value


def check_conditions(corner, vdd, temperature):
    try:
        volts, degrees = compare.corner_conditions(corner)
    except compare.CompareError as failure:
        raise KitError(str(failure)) from failure
    if abs(vdd - volts) > CONDITION_TOLERANCE:
        raise KitError(f"SIGNOFF_VDD is {vdd!r} V, corner {corner} states {volts:g} V")
    if abs(temperature - degrees) > CONDITION_TOLERANCE:
        raise KitError(f"SIGNOFF_TEMP is {temperature!r} C, corner {corner} states {degrees:g} C")


# ------------------------------------------------------------------ kit library

def read_kit(path, corner, characterisation):
    """The kit's Liberty of the corner, with the thresholds of our own tables."""
    try:
        library = libparse.read(path)
        compare.check_corner(library, corner)
    except (libparse.LibertyError, compare.CompareError) as failure:
        raise KitError(f"kit library: {failure}") from failure
    for name, field_name in THRESHOLDS.items():
        expected = getattr(characterisation, field_name) * 100
        try:
            value = library.number(name)
        except libparse.LibertyError as failure:
            raise KitError(f"kit library: {failure}") from failure
        if abs(value - expected) > 1e-9:
            raise KitError(f"{path}: {name} is {value:g}, the characterisation uses {expected:g}")
    return library


def kit_delays(library, comparison, grid):
    """Kit delay in seconds at each shared point, by own table."""
    pair = comparison.pair
    ours = [(slew, load) for slew in grid.slews for load in grid.loads]
    found = {}
    for own_kind, kit_kind in zip(pair.own.tables, pair.kit.tables):
        try:
            table = compare.grid(library, pair.kit, kit_kind)
        except (libparse.LibertyError, compare.CompareError) as failure:
            raise KitError(f"kit library: {failure}") from failure
        delays = {}
        for slew, load in ours:
            key = (compare.point_key(slew / 1e-9), compare.point_key(load / 1e-12))
            if key not in table:
                continue
            if table[key] <= 0:
                raise KitError(f"{pair.kit.cell} {kit_kind} at {key[0]:g} ns, {key[1]:g} pF is "
                               f"{table[key]:g} ns, not a delay")
            delays[(slew, load)] = table[key] * 1e-9
        if not delays:
            raise KitError(f"{pair.kit.cell} {kit_kind} shares no (slew, load) point with "
                           f"grid {grid.name} of {comparison.cell}")
        found[own_kind] = delays
    return found


def kit_leakage_states(library, comparison):
    """Own input states of the kit cell's leakage entries, with the kit's power in W."""
    try:
        kit_cell = libparse.cell(library, comparison.pair.kit.cell)
        scale = libparse.unit(library, "leakage_power_unit", "w")
        kit_pins = {name: group.attr("direction") for name, group in libparse.pins(kit_cell)}
        entries = kit_cell.subgroups("leakage_power")
        if not entries:
            raise kit_cell.error(f"{kit_cell.label()} has no leakage_power entry")
        states = []
        for entry in entries:
            when = entry.attr("when")
            if not when:
                raise entry.error("leakage_power has no when")
            state = {**comparison.rest, **{own: None for own in comparison.pins}}
            for literal in when.replace(" ", "").split("&"):
                match = LITERAL.match(literal)
                if not match or match.group(2) not in kit_pins:
                    raise entry.error(f"when {when!r} is not a product of the pins of "
                                      f"{kit_cell.name}")
                own = next((name for name, kit in comparison.pins.items()
                            if kit == match.group(2)), None)
                if own is not None:
                    state[own] = 0 if match.group(1) else 1
                elif kit_pins[match.group(2)] != "output":
                    raise entry.error(f"when {when!r} names {match.group(2)}, which "
                                      f"{comparison.cell} has no input for")
            unset = [name for name, value in state.items() if value is None]
            if unset:
                raise entry.error(f"when {when!r} leaves {', '.join(unset)} open")
            states.append((when, state, entry.number("value") * scale))
    except libparse.LibertyError as failure:
        raise KitError(f"kit library: {failure}") from failure
    return states


def kit_area(library, comparison):
    try:
        return libparse.cell(library, comparison.pair.kit.cell).number("area")
    except libparse.LibertyError as failure:
        raise KitError(f"kit library: {failure}") from failure


# ------------------------------------------------------------------ own cells

def subcircuit_ports(path):
    try:
        return ngspice.subcircuit_ports(path)
    except ngspice.NgspiceError as failure:
        raise KitError(str(failure)) from failure


def cell_ports(found, path, comparison):
    ports = found.get(comparison.cell.upper())
    if ports is None:
        raise KitError(f"netlist {path} does not define subcircuit {comparison.cell}")
    expected = {comparison.pin, comparison.output, *comparison.side, *SUPPLIES}
    if set(ports) != expected or len(ports) != len(expected):
        raise KitError(f"netlist {path}: {comparison.cell} has ports {' '.join(ports)}, "
                       f"the bench drives {' '.join(sorted(expected))}")
    return ports


def own_area(comparison):
    path = Path(str(LEF).format(cell=comparison.cell))
    if not path.is_file():
        raise KitError(f"LEF {path} is missing")
    match = SIZE.search(path.read_text(errors="replace"))
    try:
        width, height = float(match.group(1)), float(match.group(2))
    except (AttributeError, ValueError):
        raise KitError(f"LEF {path} has no readable SIZE") from None
    return width * height


# ------------------------------------------------------------------ ngspice runs

@dataclass
class Run:
    label: str
    cell: str
    text: str
    names: list
    figures: dict = None
    failure: str = ""


def deck_text(written, cell, header, netlist):
    """The characteriser's deck, on the run's header and netlist."""
    lines = written.splitlines()
    if lines[1:3] != [".include corner.spi", f".include {cell}.spice"]:
        raise KitError(f"the deck of {cell} does not include corner.spi and {cell}.spice "
                       "where the bench replaces them")
    lines[1:3] = [f'.include "{header}"', f'.include "{netlist}"']
    return "\n".join(lines) + "\n"


def execute(run, folder):
    try:
        run.figures = ngspice.run_written(run.text, DECK, folder, run.names)
    except ngspice.NgspiceError as failure:
        run.failure = f"{run.label}: {failure} (see {folder / LOG})"
    return run


def execute_all(runs, folder):
    try:
        ngspice.environment()
    except ngspice.NgspiceError as failure:
        raise KitError(str(failure)) from failure
    workers = max(1, min(len(runs), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda run: execute(run, folder / run.label), runs))
    failures = [run.failure for run in runs if run.failure]
    if failures:
        raise KitError("\n".join(failures))


# ------------------------------------------------------------------ figures

@dataclass
class Plan:
    comparison: Comparison
    points: list
    kit: dict
    states: list
    delay_run: Run
    leakage_run: Run
    figures_of: object
    build: object
    steps: list


def plan(comparison, characterisation, kit_library, found, netlist, header, vdd):
    cell = characterisation.cells.get(comparison.cell)
    if cell is None or not cell.grid:
        raise KitError(f"{characterisation.path} gives no grid for {comparison.cell}")
    grid = characterisation.grids[cell.grid]
    ports = cell_ports(found, netlist, comparison)
    inputs = [port for port in ports if port not in SUPPLIES and port != comparison.output]

    kit = kit_delays(kit_library, comparison, grid)
    points = [(slew, load) for slew in grid.slews for load in grid.loads
              if any((slew, load) in delays for delays in kit.values())]

    def build(bounds, label):
        job, figures_of = arcs.switching(
            characterisation, comparison.cell, ports, inputs, [comparison.output], vdd,
            comparison.pin, comparison.output, True, comparison.output_up,
            [(slew, load, comparison.side) for slew, load in points],
            f"{comparison.cell} {comparison.pin} to {comparison.output} against "
            f"{comparison.pair.kit.cell}", bounds)
        run = Run(label, comparison.cell, deck_text(deck.text(job), comparison.cell, header, netlist),
                  job.figure_names())
        return job, run, figures_of

    job, delay_run, figures_of = build(None, f"{comparison.name}_delay")

    states = kit_leakage_states(kit_library, comparison)
    operating = deck.OperatingPoints(f"{comparison.cell} in the leakage states of "
                                     f"{comparison.pair.kit.cell}", comparison.cell, ports, vdd,
                                     inputs, [state for _, state, _ in states])
    leakage_run = Run(f"{comparison.name}_leakage", comparison.cell,
                      deck_text(deck.op_text(operating), comparison.cell, header, netlist),
                      operating.figure_names())
    return Plan(comparison, points, kit, states, delay_run, leakage_run, figures_of, build, job.longest_steps)


def bound_steps(plans, characterisation, folder):
    """Runs each delay job again with the step of every point bounded by its
    shortest output edge, as the characteriser does, where that edge asks for
    a shorter step."""
    again = []
    for item in plans:
        try:
            edges = item.figures_of(item.delay_run.figures)
        except arcs.ArcError as failure:
            raise KitError(f"{item.delay_run.label}: {failure}") from failure
        bounds = arcs.edge_bounds(characterisation, edges, item.steps)
        if any(bound is not None for bound in bounds):
            _, item.delay_run, item.figures_of = item.build(bounds, f"{item.comparison.name}_delay_edges")
            again.append(item.delay_run)
    if again:
        execute_all(again, folder)


def delay_rows(item):
    """One row for each own table and shared point: (table, slew, load, own, kit) in s."""
    try:
        edges = item.figures_of(item.delay_run.figures)
    except arcs.ArcError as failure:
        raise KitError(f"{item.delay_run.label}: {failure}") from failure
    rows = []
    for kind, delays in item.kit.items():
        which = item.comparison.edges.index(kind)
        for point, (slew, load) in enumerate(item.points):
            if (slew, load) not in delays:
                continue
            own = edges[point][which].delay
            if not own > 0:
                raise KitError(f"{item.comparison.cell} {kind} at {slew * 1e9:g} ns, "
                               f"{load * 1e12:g} pF is {own:g} s, not a delay")
            rows.append((kind, slew, load, own, delays[(slew, load)]))
    return rows


def leakage_ratio(item):
    own = []
    for index, (when, _, _) in enumerate(item.states):
        power = item.leakage_run.figures[f"power_{index}"]
        if power < 0:
            raise KitError(f"{item.comparison.cell} in the state of {when} draws {power:g} W")
        own.append(power)
    kit = sum(power for _, _, power in item.states) / len(item.states)
    if kit <= 0:
        raise KitError(f"{item.comparison.pair.kit.cell} leakage is {kit:g} W")
    return sum(own) / len(own) / kit


def write_points(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pair", "table", "slew_ns", "load_pf", "own_ns", "kit_ns", "ratio"])
        for name, (kind, slew, load, own, kit) in rows:
            writer.writerow([name, kind, f"{slew * 1e9:.10g}", f"{load * 1e12:.10g}",
                             f"{own * 1e9:.6g}", f"{kit * 1e9:.6g}", f"{own / kit:.6g}"])


# ------------------------------------------------------------------ command

def measure(kit_path):
    folder = Path(setting("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise KitError(f"SIGNOFF_DIR {folder} is not a folder")
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    corner = setting("SIGNOFF_CORNER")
    vdd = number_setting("SIGNOFF_VDD")
    check_conditions(corner, vdd, number_setting("SIGNOFF_TEMP"))
    if not header.is_file():
        raise KitError(f"header {header} is missing")

    try:
        characterisation = settings.load()
    except settings.SettingsError as failure:
        raise KitError(str(failure)) from failure
    if kit_path is None:
        try:
            kit_path = compare.kit_path(corner)
        except compare.CompareError as failure:
            raise KitError(str(failure)) from failure
    kit_library = read_kit(kit_path, corner, characterisation)
    found = subcircuit_ports(netlist)

    plans = [plan(comparison, characterisation, kit_library, found, netlist, header, vdd)
             for comparison in COMPARISONS]
    execute_all([run for item in plans for run in (item.delay_run, item.leakage_run)], folder)
    bound_steps(plans, characterisation, folder)

    figures = {}
    rows = []
    for item in plans:
        own_rows = delay_rows(item)
        rows += [(item.comparison.name, row) for row in own_rows]
        ratios = [own / kit for _, _, _, own, kit in own_rows]
        figures[f"{item.comparison.name}_delay_ratio"] = sum(ratios) / len(ratios)
    for item in plans:
        figures[f"{item.comparison.name}_leakage_ratio"] = leakage_ratio(item)
    for item in plans:
        kit = kit_area(kit_library, item.comparison)
        if kit <= 0:
            raise KitError(f"{item.comparison.pair.kit.cell} area is {kit:g}")
        figures[f"{item.comparison.name}_area_ratio"] = own_area(item.comparison) / kit

    write_points(folder / POINTS, rows)
    counts = {item.comparison.name: len(item.points) for item in plans}
    return figures, counts, kit_path


def main(argv=None):
    parser = argparse.ArgumentParser(description="delay, leakage and area of clINV_2 and "
                                     "clDAND2 against the kit's cells, run by signoff")
    parser.add_argument("--kit", help="kit Liberty (default: the kit's file of SIGNOFF_CORNER)")
    arguments = parser.parse_args(argv)

    try:
        figures, counts, kit_path = measure(arguments.kit)
    except KitError as failure:
        for line in str(failure).splitlines():
            print(f"kit: {line}", file=sys.stderr)
        return 1

    print(f"kit library {kit_path}")
    for comparison in COMPARISONS:
        print(f"{comparison.cell} / {comparison.pair.kit.cell}: {counts[comparison.name]} "
              "shared points")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
