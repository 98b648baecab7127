#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tables_bench.py    OpenSTA's table figures against ngspice
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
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
from cladomo.characterise import settings as charsettings  # noqa: E402

HERE = Path(__file__).resolve().parent
CASES = HERE / "tables.toml"
SETTINGS = ROOT / "char" / "cladomo.toml"
LIB_DIR = ROOT / "lib"
KINDS = ("static", "clock", "late")
TIMING_TYPES = ("combinational", "rising_edge", "falling_edge")
TABLES = {"cell_rise": "delay", "rise_transition": "slew", "cell_fall": "delay", "fall_transition": "slew"}
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
POINTS_PER_DECK = 16
KEY_DIGITS = 9

STA_EDGE = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
STA_FIGURE = re.compile(r"^(Delay|Slew) = (\S+)$")
STA_POINT = re.compile(r"^point (\d+)$")
STA_PROBLEM = re.compile(r"\b(warning|error)\b", re.IGNORECASE)
TOO_SMALL = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
RETRIES = 3


class BenchError(Exception):
    """The bench could not be set up, a tool failed, or a figure is unusable."""


# ------------------------------------------------------------------ settings

@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    kind: str
    held: tuple = ()
    clock: str = ""

    @property
    def name(self):
        return f"{self.cell} {self.pin}"


@dataclass(frozen=True)
class Case:
    cell: str
    pin: str
    table: str
    slew: float
    load: float
    corners: tuple = ()

    def at(self, corner):
        return not self.corners or corner in self.corners


@dataclass(frozen=True)
class Settings:
    percent: float
    floor: float
    step: float
    steps_per_edge: int
    first_edge: float
    late_lead: float
    arcs: tuple
    cases: tuple


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BenchError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def _whole(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise BenchError(f"{where}: {key} must be a whole number of at least 1, not {value!r}")
    return value


def _text(entry, key, where, required=True):
    value = entry.get(key, "")
    if not isinstance(value, str) or (required and not value):
        raise BenchError(f"{where}: {key} must be a name, not {value!r}")
    return value


def _keys(entry, where, known):
    if not isinstance(entry, dict):
        raise BenchError(f"{where} must be a table, not {entry!r}")
    unknown = sorted(set(entry) - known)
    if unknown:
        raise BenchError(f"{where}: unknown key {', '.join(unknown)}")


def _arc(entry, where):
    _keys(entry, where, {"cell", "pin", "output", "kind", "held", "clock"})
    kind = _text(entry, "kind", where)
    if kind not in KINDS:
        raise BenchError(f"{where}: kind must be one of {', '.join(KINDS)}, not {kind!r}")
    held = entry.get("held", {})
    if not isinstance(held, dict) or any(value not in (0, 1) or isinstance(value, bool) for value in held.values()):
        raise BenchError(f"{where}: held must map pins to 0 or 1")
    clock = _text(entry, "clock", where, required=kind == "late")
    arc = Arc(_text(entry, "cell", where), _text(entry, "pin", where), _text(entry, "output", where), kind,
              tuple(sorted(held.items())), clock)
    if arc.pin in held or (clock and (clock in held or clock == arc.pin)):
        raise BenchError(f"{where}: the pin and the clock cannot be held")
    return arc


def _case(entry, where):
    _keys(entry, where, {"cell", "pin", "table", "slew_ns", "load_pf", "corners"})
    table = _text(entry, "table", where)
    if table not in TABLES:
        raise BenchError(f"{where}: table must be one of {', '.join(TABLES)}, not {table!r}")
    corners = entry.get("corners", [])
    if not isinstance(corners, list) or not all(isinstance(name, str) and name for name in corners):
        raise BenchError(f"{where}: corners must be a list of corner names")
    return Case(_text(entry, "cell", where), _text(entry, "pin", where), table,
                _number(entry, "slew_ns", where), _number(entry, "load_pf", where), tuple(corners))


def load_settings(path=CASES):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"missing {path}") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as failure:
        raise BenchError(f"{path} cannot be read: {failure}") from None
    band, simulation = data.get("band"), data.get("simulation")
    if not isinstance(band, dict) or not isinstance(simulation, dict):
        raise BenchError(f"{path} needs [band] and [simulation]")
    arcs = data.get("arc")
    if not isinstance(arcs, list) or not arcs:
        raise BenchError(f"{path} has no [[arc]]")
    found = tuple(_arc(entry, f"{path} arc {number}") for number, entry in enumerate(arcs, 1))
    names = [(arc.cell, arc.pin) for arc in found]
    if len(set(names)) != len(names):
        raise BenchError(f"{path}: an arc is given twice")
    entries = data.get("case", [])
    if not isinstance(entries, list):
        raise BenchError(f"{path}: case must be an array of tables")
    cases = tuple(_case(entry, f"{path} case {number}") for number, entry in enumerate(entries, 1))
    for case in cases:
        if (case.cell, case.pin) not in names:
            raise BenchError(f"{path}: case {case.cell} {case.pin} {case.table} has no [[arc]]")
    return Settings(_number(band, "percent", f"{path} [band]") / 100,
                    _number(band, "floor_ps", f"{path} [band]") * 1e-12,
                    _number(simulation, "step_ps", f"{path} [simulation]") * 1e-12,
                    _whole(simulation, "steps_per_edge", f"{path} [simulation]"),
                    _number(simulation, "first_edge_ns", f"{path} [simulation]") * 1e-9,
                    _number(simulation, "late_lead_ns", f"{path} [simulation]") * 1e-9,
                    found, cases)


def late_clock_slew(settings_path, cell):
    """The CK slew that the late-input arcs were characterised with."""
    try:
        loaded = charsettings.load(settings_path)
    except charsettings.SettingsError as failure:
        raise BenchError(str(failure)) from None
    entry = loaded.cells.get(cell)
    if entry is None or entry.kind != "domino":
        raise BenchError(f"{settings_path} has no domino [[cell]] {cell}")
    return loaded.grids[entry.late].clock_slew


# ------------------------------------------------------------------ judgement

def allowed(simulated, settings):
    return max(settings.floor, settings.percent * abs(simulated))


def outside(table, simulated, settings):
    return abs(table - simulated) > allowed(simulated, settings)


def worst(results, settings):
    """The result whose error takes the largest share of its band; results hold
    (table, simulated, label)."""
    if not results:
        raise BenchError("no result to judge")
    return max(results, key=lambda item: share(item[0], item[1], settings))


def refined(index):
    """Every index point and the midpoint of each neighbouring pair."""
    points = []
    for low, high in zip(index, index[1:]):
        points += [low, (low + high) / 2]
    return points + [index[-1]]


def key(value):
    return float(f"{value:.{KEY_DIGITS}g}")


# ------------------------------------------------------------------ Liberty

@dataclass
class Edge:
    """One output move of an arc, with the tables it is judged against."""
    direction_in: str
    direction_out: str
    tables: dict


@dataclass
class Plan:
    arc: Arc
    edges: list
    points: list = field(default_factory=list)
    sta: dict = field(default_factory=dict)
    simulated: dict = field(default_factory=dict)
    nudges: dict = field(default_factory=dict)

    def tables(self):
        return {name: table for edge in self.edges for name, table in edge.tables.items()}


def thresholds(library):
    """Delay threshold and slew span as shares of the swing; rise and fall must agree."""
    shares = {}
    for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                 "slew_upper_threshold_pct"):
        values = {library.number(f"{name}_{edge}") for edge in ("rise", "fall")}
        if len(values) != 1:
            raise BenchError(f"library {library.name}: {name} differs for rise and fall")
        shares[name] = values.pop() / 100
    if shares["input_threshold_pct"] != shares["output_threshold_pct"]:
        raise BenchError(f"library {library.name}: input and output thresholds differ")
    if library.attr("slew_derate_from_library") is not None:
        derate = library.number("slew_derate_from_library")
        if derate != 1.0:
            raise BenchError(f"library {library.name}: slew_derate_from_library is {derate:g}, not 1")
    return (shares["input_threshold_pct"], shares["slew_lower_threshold_pct"],
            shares["slew_upper_threshold_pct"])


def _tables(group, direction):
    found = {}
    for name in EDGE_TABLES[direction]:
        found[name] = libparse.table(group, name)
    return found


def plan_arc(library, arc):
    cell = libparse.cell(library, arc.cell)
    output = libparse.pin(cell, arc.output)
    pins = {name: group.attr("direction") for name, group in libparse.pins(cell)}
    for name in [arc.pin, arc.clock, *dict(arc.held)]:
        if name and pins.get(name) != "input":
            raise BenchError(f"{arc.name}: {name} is not an input of {arc.cell}")
    if arc.kind == "static":
        group = libparse.timing(output, arc.pin, "combinational")
        sense = group.attr("timing_sense")
        if sense not in ("positive_unate", "negative_unate"):
            raise BenchError(f"{arc.name}: timing_sense {sense!r} is not unate")
        rise_out = "rise" if sense == "positive_unate" else "fall"
        fall_out = "fall" if sense == "positive_unate" else "rise"
        return Plan(arc, [Edge("rise", rise_out, _tables(group, rise_out)),
                          Edge("fall", fall_out, _tables(group, fall_out))])
    if arc.kind == "clock":
        rising = libparse.timing(output, arc.pin, "rising_edge")
        falling = libparse.timing(output, arc.pin, "falling_edge")
        return Plan(arc, [Edge("rise", "rise", _tables(rising, "rise")),
                          Edge("fall", "fall", _tables(falling, "fall"))])
    group = libparse.timing(output, arc.pin, "combinational")
    if group.attr("timing_sense") != "positive_unate":
        raise BenchError(f"{arc.name}: a late input must be positive_unate")
    return Plan(arc, [Edge("rise", "rise", _tables(group, "rise"))])


def unjudged(library, plans):
    """Delay and slew tables of the library that no arc judges."""
    covered = {(plan.arc.cell, plan.arc.output, plan.arc.pin, name) for plan in plans for name in plan.tables()}
    missing = []
    for cell in library.subgroups("cell"):
        for output, group in libparse.pins(cell):
            for timing in libparse.timings(group):
                if libparse.timing_type(timing) not in TIMING_TYPES:
                    continue
                for name in TABLES:
                    if not timing.subgroups(name):
                        continue
                    for related in libparse.related(timing):
                        if (cell.name, output, related, name) not in covered:
                            missing.append(f"{cell.name} {related} to {output} {name}")
    return missing


def sweep_points(plan):
    """The refined grid of every table of the arc, each point once."""
    found = set()
    for table in plan.tables().values():
        if not table.index_1 or not table.index_2:
            raise BenchError(f"{table.where()}: {table.kind} is not a slew by load table")
        for slew in refined(table.index_1):
            for load in refined(table.index_2):
                found.add((key(slew), key(load)))
    return sorted(found)


def case_inside(case, plan):
    """The case's point, which must lie inside its table."""
    table = plan.tables().get(case.table)
    if table is None:
        raise BenchError(f"case {case.cell} {case.pin}: the arc has no {case.table} table")
    slew, load = key(case.slew), key(case.load)
    for value, index, name in ((slew, table.index_1, "slew"), (load, table.index_2, "load")):
        if not index[0] <= value <= index[-1]:
            raise BenchError(f"case {case.cell} {case.pin} {case.table}: the {name} {value:g} lies outside "
                             f"the table ({index[0]:g} to {index[-1]:g}), where OpenSTA extrapolates")
    return slew, load


# ------------------------------------------------------------------ OpenSTA

def sta_inputs(library, plans, lib_path):
    """Verilog and Tcl that report every point of every arc; points are in library units."""
    ports, lines = [], []
    for number, plan in enumerate(plans):
        cell = libparse.cell(library, plan.arc.cell)
        connections = []
        for name, group in libparse.pins(cell):
            port = f"p{number}_{name}"
            ports.append((group.attr("direction"), port))
            connections.append(f".{name}({port})")
        lines.append(f"  {plan.arc.cell} u{number} ({', '.join(connections)});")
    verilog = ["module tables (" + ", ".join(port for _, port in ports) + ");"]
    verilog += [f"  {direction} {port};" for direction, port in ports]
    verilog += lines + ["endmodule", ""]

    tcl = [f"read_liberty {{{lib_path}}}", "read_verilog tables.v", "link_design tables",
           "set_cmd_units -time ns -capacitance pF"]
    count = 0
    for number, plan in enumerate(plans):
        for slew, load in plan.points:
            tcl += [f"set_input_transition {slew:.9g} [get_ports p{number}_{plan.arc.pin}]",
                    f"set_load {load:.9g} [get_ports p{number}_{plan.arc.output}]",
                    f"puts \"point {count}\"",
                    f"report_dcalc -from u{number}/{plan.arc.pin} -to u{number}/{plan.arc.output} -max -digits 6"]
            count += 1
    return "\n".join(verilog), "\n".join(tcl) + "\n"


def parse_sta(text, expected):
    """Delay and slew of each point by output direction; expected gives, for each
    point, the (pin, output, {(direction in, direction out)}) that must be reported."""
    found = [dict() for _ in expected]
    point, edge = None, None
    for line in text.splitlines():
        stripped = line.strip()
        if STA_PROBLEM.search(stripped):
            raise BenchError(f"OpenSTA: {stripped}")
        match = STA_POINT.match(stripped)
        if match:
            number = int(match.group(1))
            if number != (0 if point is None else point + 1) or number >= len(expected):
                raise BenchError(f"OpenSTA printed point {number} out of turn")
            point = number
            edge = None
            continue
        match = STA_EDGE.match(stripped)
        if match:
            if point is None:
                raise BenchError(f"OpenSTA reported {stripped!r} before any point")
            pin, output, edges = expected[point]
            arrows = {"^": "rise", "v": "fall"}
            edge = (arrows[match.group(2)], arrows[match.group(4)])
            if (match.group(1), match.group(3)) != (pin, output) or edge not in edges or edge in found[point]:
                raise BenchError(f"point {point}: OpenSTA reported {stripped!r}, not an awaited edge of "
                                 f"{pin} to {output}")
            found[point][edge] = {}
            continue
        match = STA_FIGURE.match(stripped)
        if match:
            if edge is None:
                raise BenchError(f"OpenSTA printed {stripped!r} outside an edge")
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"OpenSTA printed {stripped!r}, not a number") from None
            name = match.group(1).lower()
            if name in found[point][edge] or not math.isfinite(value):
                raise BenchError(f"point {point}: OpenSTA printed {stripped!r} twice or not finite")
            found[point][edge][name] = value
    for number, ((pin, output, edges), figures) in enumerate(zip(expected, found)):
        for edge in edges:
            if set(figures.get(edge, {})) != {"delay", "slew"}:
                raise BenchError(f"point {number}: OpenSTA gave no delay and slew of {pin} {edge[0]} to "
                                 f"{output} {edge[1]}")
    return found


def run_sta(library, plans, lib_path, folder, program="sta"):
    """OpenSTA's delay and slew, in seconds, of each arc's points by table name."""
    time_unit = libparse.unit(library, "time_unit", "s")
    verilog, tcl = sta_inputs(library, plans, Path(lib_path).resolve())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tables.v").write_text(verilog)
    (folder / "tables.tcl").write_text(tcl)
    if shutil.which(program) is None:
        raise BenchError(f"OpenSTA ({program}) is not on PATH")
    result = subprocess.run([program, "-no_init", "-no_splash", "-exit", "tables.tcl"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"OpenSTA exited with code {result.returncode}; see {folder / 'sta.log'}")
    expected = [(plan.arc.pin, plan.arc.output, {(edge.direction_in, edge.direction_out) for edge in plan.edges})
                for plan in plans for _ in plan.points]
    found = iter(parse_sta(result.stdout + result.stderr, expected))
    for plan in plans:
        for point in plan.points:
            figures = next(found)
            for edge in plan.edges:
                delay_name, slew_name = EDGE_TABLES[edge.direction_out]
                values = figures[(edge.direction_in, edge.direction_out)]
                plan.sta[(point, delay_name)] = values["delay"] * time_unit
                plan.sta[(point, slew_name)] = values["slew"] * time_unit


# ------------------------------------------------------------------ ngspice

@dataclass(frozen=True)
class Timing:
    """Edge starts, the stop time and the longest time step of one point, in seconds."""
    starts: tuple
    stop: float
    step: float


def window(plan, point, edge):
    """Time for the output to settle after its input's ramp, from OpenSTA's figures."""
    delay_name, slew_name = EDGE_TABLES[edge.direction_out]
    delay, slew = plan.sta[(point, delay_name)], plan.sta[(point, slew_name)]
    return 2 * (max(delay, 0.0) + slew) + 0.1e-9


def point_step(plan, point, settings, ramps):
    """The longest time step: a share of the shortest input ramp or output edge,
    and no less than the least step."""
    edges = [plan.sta[(point, EDGE_TABLES[edge.direction_out][1])] for edge in plan.edges]
    return max(settings.step, min(*ramps, *edges) / settings.steps_per_edge)


def point_timing(plan, point, settings, ramp, clock_ramp):
    """Edge starts, stop and step of a point; each nudge moves the stop 0.3 of a
    step later."""
    first = settings.first_edge
    nudge = 0.3 * plan.nudges.get(point, 0)
    if plan.arc.kind == "late":
        start = first + clock_ramp + settings.late_lead
        step = point_step(plan, point, settings, [ramp, clock_ramp])
        stop = start + ramp + window(plan, point, plan.edges[0])
        return Timing((start,), stop + nudge * step, step)
    second = first + ramp + window(plan, point, plan.edges[0])
    step = point_step(plan, point, settings, [ramp])
    stop = second + ramp + window(plan, point, plan.edges[1])
    return Timing((first, second), stop + nudge * step, step)


def nudge_stops(plan, points, settings, clock_slew, span, text):
    """Moves the stop of every point whose transient ngspice ended with 'timestep
    too small' on its last step, and tells whether each such end was a point's stop."""
    ended = [float(value) for value in TOO_SMALL.findall(text)]
    if not ended:
        return False
    moved = set()
    for moment in ended:
        near = []
        for point in points:
            ramp = point[0] * 1e-9 / span
            clock_ramp = clock_slew / span if plan.arc.kind == "late" else 0.0
            timing = point_timing(plan, point, settings, ramp, clock_ramp)
            distance = abs(timing.stop - moment)
            # ngspice prints the time to six digits
            if distance <= max(timing.step, 1e-5 * timing.stop):
                near.append((distance, point))
        if not near:
            return False
        moved.add(min(near)[1])
    for point in moved:
        plan.nudges[point] = plan.nudges.get(point, 0) + 1
    return True


def deck_text(plan, points, ports, vdd, shares, settings, clock_slew, header, netlist):
    """A deck that runs each point in turn and prints the output's crossings."""
    threshold, low, high = shares
    span = high - low
    arc = plan.arc
    lines = [f"{arc.cell} {arc.pin} to {arc.output} against its tables", f'.include "{header}"',
             f'.include "{netlist}"', "",
             f"xdut {' '.join(port.lower() if port != 'VSS' else '0' for port in ports)} {arc.cell}",
             f"vvdd vdd 0 {vdd:.12g}"]
    held = dict(arc.held)
    driven = [arc.pin] + ([arc.clock] if arc.clock else [])
    for port in ports:
        if port in ("VDD", "VSS", arc.output):
            continue
        if port in driven:
            corners = 3 if arc.kind == "late" else 5
            placeholder = " ".join(f"{index} 0" for index in range(corners))
            lines.append(f"v{port.lower()} {port.lower()} 0 pwl({placeholder})")
        elif port in held:
            lines.append(f"v{port.lower()} {port.lower()} 0 {vdd * held[port]:.12g}")
        else:
            raise BenchError(f"{arc.name}: input {port} is neither driven nor held")
    lines += [f"cload {arc.output.lower()} 0 1f", ".option method=gear reltol=1e-4", "", ".control",
              "set num_threads=1", "set numdgt=12"]
    names = []
    out = arc.output.lower()
    clock_ramp = clock_slew / span if arc.kind == "late" else 0.0
    for number, point in enumerate(points):
        ramp = point[0] * 1e-9 / span
        timing = point_timing(plan, point, settings, ramp, clock_ramp)
        if arc.kind == "late":
            first = settings.first_edge
            lines.append(f"alter @v{arc.clock.lower()}[pwl] = [ 0 0 {first:.12g} 0 {first + clock_ramp:.12g} "
                         f"{vdd:.12g} ]")
            lines.append(f"alter @v{arc.pin.lower()}[pwl] = [ 0 0 {timing.starts[0]:.12g} 0 "
                         f"{timing.starts[0] + ramp:.12g} {vdd:.12g} ]")
        else:
            rise, fall = timing.starts
            lines.append(f"alter @v{arc.pin.lower()}[pwl] = [ 0 0 {rise:.12g} 0 {rise + ramp:.12g} {vdd:.12g} "
                         f"{fall:.12g} {vdd:.12g} {fall + ramp:.12g} 0 ]")
        lines.append(f"alter cload = {point[1] * 1e-12:.12g}")
        lines.append(f"tran {timing.step:.6g} {timing.stop:.12g} 0 {timing.step:.6g}")
        for index, (edge, start) in enumerate(zip(plan.edges, timing.starts)):
            prefix = f"p{number}e{index}"
            for label, share in (("mid", threshold), ("low", low), ("high", high)):
                lines.append(f"meas tran {label} when v({out})={share * vdd:.12g} "
                             f"{edge.direction_out}=1 td={start:.12g}")
                lines.append(f"let {prefix}{label} = {label}")
                names.append(f"{prefix}{label}")
        lines.append("print " + " ".join(name for name in names if name.startswith(f"p{number}e")))
        lines.append("destroy all")
    lines += ["quit", ".endc", "", ".end"]
    return "\n".join(lines) + "\n", names


def figures_of(plan, points, found, shares, settings, clock_slew):
    threshold, low, high = shares
    span = high - low
    clock_ramp = clock_slew / span if plan.arc.kind == "late" else 0.0
    for number, point in enumerate(points):
        ramp = point[0] * 1e-9 / span
        timing = point_timing(plan, point, settings, ramp, clock_ramp)
        for index, (edge, start) in enumerate(zip(plan.edges, timing.starts)):
            prefix = f"p{number}e{index}"
            middle, first, last = (found[f"{prefix}{label}"] for label in ("mid", "low", "high"))
            slew = last - first if edge.direction_out == "rise" else first - last
            if slew <= 0 or not start < middle <= timing.stop:
                raise BenchError(f"{plan.arc.name} at {point[0]:g}, {point[1]:g}: the output edge "
                                 f"is out of order")
            delay_name, slew_name = EDGE_TABLES[edge.direction_out]
            plan.simulated[(point, delay_name)] = middle - (start + threshold * ramp)
            plan.simulated[(point, slew_name)] = slew


def simulate(plans, corner, header, netlist, shares, settings, clock_slews, folder, workers):
    """Runs every point on the run's own header and netlist; returns the deck count."""
    jobs = []
    for number, plan in enumerate(plans):
        ports = ngspice.subcircuit_ports(netlist).get(plan.arc.cell.upper())
        if ports is None:
            raise BenchError(f"netlist {netlist} does not define {plan.arc.cell}")
        for first in range(0, len(plan.points), POINTS_PER_DECK):
            points = plan.points[first:first + POINTS_PER_DECK]
            jobs.append((plan, points, ports, Path(folder) / f"arc{number}_{first // POINTS_PER_DECK:02d}"))

    def one(job):
        plan, points, ports, label = job
        clock_slew = clock_slews.get(plan.arc.cell, 0.0)
        for attempt in range(RETRIES + 1):
            text, names = deck_text(plan, points, ports, corner.vdd, shares, settings, clock_slew, header,
                                    netlist)
            try:
                found = ngspice.run_written(text, "tables.sp", label, names)
                break
            except ngspice.NgspiceError as failure:
                # ngspice 45 can end a transient with 'timestep too small' on its
                # very last step, where the stop time meets the phase of its steps.
                logs = "".join(path.read_text() for path in (label / "stdout.txt", label / "stderr.txt")
                               if path.is_file())
                if attempt == RETRIES or not nudge_stops(plan, points, settings, clock_slew,
                                                         shares[2] - shares[1], logs):
                    raise BenchError(f"{label.name}: {failure}") from None
        figures_of(plan, points, found, shares, settings, clock_slew)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for future in [pool.submit(one, job) for job in jobs]:
            future.result()
    return len(jobs)


# ------------------------------------------------------------------ report

def _ps(seconds):
    return f"{seconds * 1e12:.2f} ps"


def _point(point):
    return f"{point[0]:.5g} ns, {point[1] * 1e3:.4g} fF"


def write_points(plans, path):
    """Every judged figure of the run, for plots and reviews."""
    rows = ["arc,table,slew_ns,load_pf,opensta_ps,ngspice_ps"]
    for plan in plans:
        for name in plan.tables():
            for point in plan.points:
                if (point, name) in plan.sta:
                    rows.append(f"{plan.arc.name},{name},{point[0]:.6g},{point[1]:.6g},"
                                f"{plan.sta[(point, name)] * 1e12:.4f},{plan.simulated[(point, name)] * 1e12:.4f}")
    Path(path).write_text("\n".join(rows) + "\n")


def share(table, simulated, settings):
    """The error as a share of its band."""
    return abs(table - simulated) / allowed(simulated, settings)


def judge(plans, cases, corner, settings, sweep=True):
    lines, case_misses, sweep_misses, sweep_count, largest = [], 0, 0, 0, 0.0
    by_arc = {(plan.arc.cell, plan.arc.pin): plan for plan in plans}
    for case in cases:
        plan = by_arc[(case.cell, case.pin)]
        point = case_inside(case, plan)
        table, simulated = plan.sta[(point, case.table)], plan.simulated[(point, case.table)]
        miss = outside(table, simulated, settings)
        case_misses += miss
        lines.append(f"{corner.name} case {case.cell} {case.pin} {case.table} at {_point(point)}: "
                     f"OpenSTA {_ps(table)}, ngspice {_ps(simulated)}, {100 * (table / simulated - 1):+.1f}% "
                     f"(band {_ps(allowed(simulated, settings))})  |  {'MISS' if miss else 'within'}")
    for plan in plans if sweep else []:
        for name in plan.tables():
            results = [(plan.sta[(point, name)], plan.simulated[(point, name)], point) for point in plan.points
                       if (point, name) in plan.sta]
            misses = sum(outside(table, simulated, settings) for table, simulated, _ in results)
            table, simulated, point = worst(results, settings)
            largest = max(largest, share(table, simulated, settings))
            sweep_misses += misses
            sweep_count += len(results)
            lines.append(f"{corner.name} sweep {plan.arc.name} {name}: {len(results)} points, {misses} outside; "
                         f"worst at {_point(point)}: OpenSTA {_ps(table)}, ngspice {_ps(simulated)}, "
                         f"{100 * (table / simulated - 1):+.1f}%")
    return lines, case_misses, sweep_misses, sweep_count, largest


def corner_of_run():
    """The corner that signoff names, checked against the specification's, with the
    run's header, netlist and folder."""
    try:
        corner, values = ngspice.signoff_run(names=ngspice.RUN_SETTINGS + ("SIGNOFF_HEADER",))
    except ngspice.NgspiceError as failure:
        raise BenchError(str(failure)) from None
    paths = [Path(values[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    for name, path in zip(("SIGNOFF_HEADER", "SIGNOFF_NETLIST"), paths):
        if not path.is_file():
            raise BenchError(f"{name} {path} is missing")
    return corner, paths[0], paths[1], Path(values["SIGNOFF_DIR"])


# ------------------------------------------------------------------ command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenSTA's delay and slew of each Liberty table against "
                                     "ngspice, at listed cases and between every pair of index points")
    parser.add_argument("--lib-dir", default=str(LIB_DIR))
    parser.add_argument("--cases", default=str(CASES))
    parser.add_argument("--settings", default=str(SETTINGS))
    parser.add_argument("--workers", type=int, default=0, help="default: the usable core count")
    parser.add_argument("--sta", default="sta", help="OpenSTA program")
    parser.add_argument("--only-cases", action="store_true", help="the listed cases alone, without the sweep")
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    try:
        settings = load_settings(arguments.cases)
        corner, header, netlist, folder = corner_of_run()
        loaded = charsettings.load(arguments.settings)
        path = Path(arguments.lib_dir) / f"{loaded.library_name(corner.name)}.lib"
        library = libparse.read(path)
        units = (libparse.unit(library, "time_unit", "s"), libparse.unit(library, "capacitive_load_unit", "f"))
        if not (math.isclose(units[0], 1e-9) and math.isclose(units[1], 1e-12)):
            raise BenchError(f"{path}: the bench reads times in ns and loads in pF")
        shares = thresholds(library)
        plans = [plan_arc(library, arc) for arc in settings.arcs]
        missing = unjudged(library, plans)
        if missing:
            raise BenchError(f"{path}: no [[arc]] judges {', '.join(missing)}")
        known = {entry.name for entry in ngspice.corners().values()}
        unknown = sorted({name for case in settings.cases for name in case.corners} - known)
        if unknown:
            raise BenchError(f"{arguments.cases}: no corner {', '.join(unknown)} in the specification")
        cases = [case for case in settings.cases if case.at(corner.name)]
        by_arc = {(plan.arc.cell, plan.arc.pin): plan for plan in plans}
        for plan in plans:
            chosen = [] if arguments.only_cases else sweep_points(plan)
            chosen += [case_inside(case, plan) for case in cases if by_arc[(case.cell, case.pin)] is plan]
            plan.points = sorted(set(chosen))
        plans = [plan for plan in plans if plan.points]
        run_sta(library, plans, path, folder / "sta", arguments.sta)
        clock_slews = {arc.cell: late_clock_slew(arguments.settings, arc.cell) for arc in settings.arcs
                       if arc.kind == "late"}
        workers = arguments.workers or len(os.sched_getaffinity(0))
        decks = simulate(plans, corner, header, netlist, shares, settings, clock_slews, folder / "runs", workers)
        write_points(plans, folder / "tables.csv")
        lines, case_misses, sweep_misses, sweep_count, largest = judge(plans, cases, corner, settings,
                                                              not arguments.only_cases)
    except (BenchError, charsettings.SettingsError, libparse.LibertyError, ngspice.NgspiceError) as failure:
        print(f"tables bench: {failure}", file=sys.stderr)
        return 1

    points = sum(len(plan.points) for plan in plans)
    print(f"tables bench: {corner.name}, band {settings.percent * 100:g}% or {settings.floor * 1e12:g} ps, "
          f"time step a {settings.steps_per_edge}th of the shortest edge and no less than "
          f"{settings.step * 1e12:g} ps")
    for line in lines:
        print(line)
    print(f"case_misses = {case_misses}")
    if not arguments.only_cases:
        print(f"sweep_points = {sweep_count}")
        print(f"sweep_misses = {sweep_misses}")
        print(f"sweep_worst_share = {largest:.4g}")
    nudged = sum(len(plan.nudges) for plan in plans)
    print(f"tables bench: {points} points in {decks} decks, {nudged} of them run again with a later stop after "
          f"'timestep too small' on their last step, {time.monotonic() - start:.1f} s on {workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
