# ----------------------------------------------------------------------------
# settings.py    characterisation settings reader
# ----------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from cladomo import ngspice
from cladomo.characterise.logic import Function, LogicError

ROOT = Path(__file__).resolve().parents[2]
DEFAULT = ROOT / "char" / "cladomo.toml"
KINDS = ("static", "domino", "tie", "tap", "fill")
SUPPLIES = ("VDD", "VSS")


class SettingsError(ValueError):
    """Characterisation settings that are missing, garbled or inconsistent."""


# ------------------------------------------------------------------ records

@dataclass(frozen=True)
class Grid:
    name: str
    slews: tuple
    loads: tuple = ()
    clock_slew: float = 0.0

    @property
    def middle(self):
        return len(self.slews) // 2, len(self.loads) // 2


@dataclass(frozen=True)
class Search:
    """A constraint search: bisection steps, the first bracket in seconds, and
    the level that the search judges, as a fraction of VDD."""
    steps: int
    first_bracket: tuple
    level: float


@dataclass(frozen=True)
class CellSettings:
    name: str
    kind: str
    functions: dict
    clock: str = ""
    dynamic: dict = None
    grid: str = ""
    late: str = ""


@dataclass(frozen=True)
class Settings:
    path: Path
    netlist: str
    library: str
    delay: float
    slew_low: float
    slew_high: float
    method: str
    reltol: float
    steps_per_ramp: int
    steps_per_edge: int
    longest_step: float
    first_edge: float
    settle: float
    settle_per_farad: float
    grids: dict
    capacitance_slew: float
    setup_steps: int
    first_bracket: tuple
    bracket: float
    evaluate: float
    setup_longest_step: float
    event_step: float
    margin: float
    clock_slew_limit: float
    late_rise: Search
    min_low: Search
    cells: dict

    def ramp(self, slew):
        """0% to 100% time of the straight ramp with this 20% to 80% slew."""
        return slew / (self.slew_high - self.slew_low)

    def settle_time(self, load):
        return self.settle + self.settle_per_farad * load

    def step(self, ramp, edge=None):
        """Longest time step for an input ramp, and for an output edge of this 20% to
        80% slew where one is known."""
        step = min(ramp / self.steps_per_ramp, self.longest_step)
        if edge is not None:
            step = min(step, self.ramp(edge) / self.steps_per_edge)
        return max(1e-13, step)

    def clock_slews(self, grid):
        """The CK slews of a grid up to the library's CK slew limit."""
        return tuple(slew for slew in self.grids[grid].slews
                     if slew < self.clock_slew_limit or math.isclose(slew, self.clock_slew_limit, rel_tol=1e-9))

    def netlist_path(self, cell, root=ROOT):
        return Path(root) / self.netlist.format(cell=cell)

    def library_name(self, corner):
        return self.library.format(corner=corner)


# ------------------------------------------------------------------ reading

def _table(data, key, path):
    value = data.get(key)
    if not isinstance(value, dict):
        raise SettingsError(f"{path}: missing [{key}]")
    return value


def _number(table, key, where, positive=True):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SettingsError(f"{where}: {key} must be a number, not {value!r}")
    if positive and value <= 0:
        raise SettingsError(f"{where}: {key} must be positive, not {value!r}")
    return float(value)


def _series(table, key, where):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise SettingsError(f"{where}: {key} must be a list of numbers")
    numbers = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise SettingsError(f"{where}: {key} holds {value!r}, not a positive number")
        numbers.append(float(value))
    if numbers != sorted(set(numbers)):
        raise SettingsError(f"{where}: {key} must rise strictly")
    return tuple(numbers)


def _search(data, key, path, level_key):
    table = _table(data, key, path)
    where = f"{path} [{key}]"
    bracket = table.get("first_bracket_ps")
    if not (isinstance(bracket, list) and len(bracket) == 2
            and all(isinstance(value, (int, float)) and not isinstance(value, bool)
                    and math.isfinite(value) for value in bracket)
            and bracket[0] < bracket[1]):
        raise SettingsError(f"{where}: first_bracket_ps must be two rising numbers")
    steps = table.get("steps")
    if not isinstance(steps, int) or isinstance(steps, bool) or steps < 1:
        raise SettingsError(f"{where}: steps must be a whole number of at least 1")
    level = _number(table, level_key, where) / 100
    if level >= 1:
        raise SettingsError(f"{where}: {level_key} must lie below 100")
    return Search(steps, (bracket[0] * 1e-12, bracket[1] * 1e-12), level)


def _grids(data, path):
    grids = {}
    for name, table in _table(data, "grid", path).items():
        where = f"{path} [grid.{name}]"
        slews = tuple(value * 1e-9 for value in _series(table, "slews_ns", where))
        loads = tuple(value * 1e-12 for value in _series(table, "loads_pf", where)) \
            if "loads_pf" in table else ()
        clock = _number(table, "clock_slew_ns", where) * 1e-9 if "clock_slew_ns" in table else 0.0
        grids[name] = Grid(name, slews, loads, clock)
    return grids


def _cell(entry, grids, path):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise SettingsError(f"{path}: a [[cell]] has no name")
    where = f"{path} cell {name}"
    kind = entry.get("kind")
    if kind not in KINDS:
        raise SettingsError(f"{where}: kind must be one of {', '.join(KINDS)}, not {kind!r}")
    known = {"name", "kind", "function", "clock", "dynamic", "grid", "late"}
    unknown = sorted(set(entry) - known)
    if unknown:
        raise SettingsError(f"{where}: unknown key {', '.join(unknown)}")

    functions = {}
    for output, text in (entry.get("function") or {}).items():
        try:
            functions[output] = Function(str(text))
        except LogicError as failure:
            raise SettingsError(f"{where}: {failure}") from failure
    if kind in ("static", "domino", "tie") and not functions:
        raise SettingsError(f"{where}: a {kind} cell needs a function")
    if kind in ("tap", "fill") and functions:
        raise SettingsError(f"{where}: a {kind} cell has no function")

    clock = entry.get("clock", "")
    dynamic = dict(entry.get("dynamic") or {})
    grid = entry.get("grid", "")
    late = entry.get("late", "")
    if kind == "domino":
        if not clock:
            raise SettingsError(f"{where}: a domino cell needs its clock pin")
        if set(dynamic) != set(functions):
            raise SettingsError(f"{where}: every output needs its dynamic node")
        if not late:
            raise SettingsError(f"{where}: a domino cell needs a late-input grid")
        for output, function in functions.items():
            if clock in function.inputs:
                raise SettingsError(f"{where}: the function of {output} names the clock; "
                                    "give the logic of the pull-down only")
    if kind in ("static", "domino"):
        for key, value in (("grid", grid), ("late", late)):
            if value and value not in grids:
                raise SettingsError(f"{where}: {key} {value!r} is not a [grid.*]")
        if not grid:
            raise SettingsError(f"{where}: no grid")
        if not grids[grid].loads:
            raise SettingsError(f"{where}: grid {grid} has no loads")
    return CellSettings(name, kind, functions, clock, dynamic, grid, late)


def load(path=DEFAULT):
    path = Path(path)
    if not path.is_file():
        raise SettingsError(f"missing {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as failure:
        raise SettingsError(f"{path}: {failure}") from failure

    for key in ("netlist", "library"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise SettingsError(f"{path}: {key} must be a path pattern")
    thresholds = _table(data, "thresholds", path)
    simulation = _table(data, "simulation", path)
    pins = _table(data, "pins", path)
    setup = _table(data, "setup", path)
    grids = _grids(data, path)

    delay = _number(thresholds, "delay_pct", path) / 100
    low = _number(thresholds, "slew_low_pct", path) / 100
    high = _number(thresholds, "slew_high_pct", path) / 100
    if not 0 < low < delay < high < 1:
        raise SettingsError(f"{path}: thresholds must lie as 0 < slew low < delay < slew high < 100")

    bracket = setup.get("first_bracket_ps")
    if not (isinstance(bracket, list) and len(bracket) == 2
            and all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in bracket)
            and bracket[0] < bracket[1]):
        raise SettingsError(f"{path}: first_bracket_ps must be two rising numbers")
    steps = setup.get("steps")
    if not isinstance(steps, int) or isinstance(steps, bool) or steps < 1:
        raise SettingsError(f"{path}: setup steps must be a whole number of at least 1")
    steps_per_ramp = simulation.get("steps_per_ramp")
    if not isinstance(steps_per_ramp, int) or isinstance(steps_per_ramp, bool) or steps_per_ramp < 1:
        raise SettingsError(f"{path}: steps_per_ramp must be a whole number of at least 1")
    steps_per_edge = simulation.get("steps_per_edge")
    if not isinstance(steps_per_edge, int) or isinstance(steps_per_edge, bool) or steps_per_edge < 1:
        raise SettingsError(f"{path}: steps_per_edge must be a whole number of at least 1")
    if simulation.get("method") not in ("gear", "trap"):
        raise SettingsError(f"{path}: method must be gear or trap")
    if "setup" not in grids or not grids["setup"].clock_slew:
        raise SettingsError(f"{path}: [grid.setup] needs slews_ns and clock_slew_ns")
    if "late_rise" not in grids:
        raise SettingsError(f"{path}: [grid.late_rise] needs slews_ns")
    clock_limit = _number(_table(data, "clock", path), "slew_limit_ns", f"{path} [clock]") * 1e-9
    late_rise = _search(data, "late_rise", path, "output_pct")
    min_low = _search(data, "min_low", path, "within_pct")

    entries = data.get("cell")
    if not isinstance(entries, list) or not entries:
        raise SettingsError(f"{path}: no [[cell]]")
    cells = {}
    for entry in entries:
        cell = _cell(entry, grids, path)
        if cell.name in cells:
            raise SettingsError(f"{path}: cell {cell.name} is given twice")
        cells[cell.name] = cell

    # A slower CK edge turns the foot on later and lets a data input fall later,
    # so a setup taken at the sharpest edge is safe for every slower one.
    clock_slew = grids["setup"].clock_slew
    for cell in cells.values():
        if cell.kind == "domino" and not math.isclose(clock_slew, grids[cell.grid].slews[0], rel_tol=1e-9):
            raise SettingsError(f"{path}: [grid.setup] clock_slew_ns must be {grids[cell.grid].slews[0] * 1e9:g}, "
                                f"the sharpest CK slew of grid {cell.grid} of {cell.name}")

    # The minimum CK low and the late rise are taken at CK slews of the clock
    # grid, so the limit must be one of its points.
    for cell in cells.values():
        if cell.kind == "domino" and not any(math.isclose(clock_limit, slew, rel_tol=1e-9)
                                             for slew in grids[cell.grid].slews):
            shown = ", ".join(f"{slew * 1e9:g}" for slew in grids[cell.grid].slews)
            raise SettingsError(f"{path}: [clock] slew_limit_ns {clock_limit * 1e9:g} is not a CK slew of "
                                f"grid {cell.grid} of {cell.name} ({shown})")

    return Settings(
        path=path,
        netlist=data["netlist"],
        library=data["library"],
        delay=delay,
        slew_low=low,
        slew_high=high,
        method=simulation["method"],
        reltol=_number(simulation, "reltol", path),
        steps_per_ramp=steps_per_ramp,
        steps_per_edge=steps_per_edge,
        longest_step=_number(simulation, "longest_step_ps", path) * 1e-12,
        first_edge=_number(simulation, "first_edge_ns", path) * 1e-9,
        settle=_number(simulation, "settle_ns", path) * 1e-9,
        settle_per_farad=_number(simulation, "settle_ns_per_pf", path) * 1e-9 / 1e-12,
        grids=grids,
        capacitance_slew=_number(pins, "capacitance_slew_ns", path) * 1e-9,
        setup_steps=steps,
        first_bracket=(bracket[0] * 1e-12, bracket[1] * 1e-12),
        bracket=_number(setup, "bracket_ps", path) * 1e-12,
        evaluate=_number(setup, "evaluate_ns", path) * 1e-9,
        setup_longest_step=_number(setup, "longest_step_ps", path) * 1e-12,
        event_step=_number(setup, "event_step_ps", path) * 1e-12,
        margin=_number(setup, "margin_pct", path) / 100,
        clock_slew_limit=clock_limit,
        late_rise=late_rise,
        min_low=min_low,
        cells=cells,
    )


# ------------------------------------------------------------------ netlist ports

def ports(netlist, cell):
    """The port order of the cell's subcircuit in its netlist, in upper case."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SettingsError(f"{cell}: netlist {netlist} is missing; run make extract")
    try:
        found = ngspice.subcircuit_ports(netlist).get(cell.upper())
    except ngspice.NgspiceError as failure:
        raise SettingsError(f"{cell}: {failure}") from failure
    if found is None:
        raise SettingsError(f"{cell}: netlist {netlist} does not define subcircuit {cell}")
    missing = [supply for supply in SUPPLIES if supply not in found]
    if missing:
        raise SettingsError(f"{cell}: netlist {netlist} has no port {', '.join(missing)}")
    return found
