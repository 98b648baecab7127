# ----------------------------------------------------------------------------
# cells.py    characterisation tasks of each cell kind
# ----------------------------------------------------------------------------

import threading
from dataclasses import dataclass, field
from pathlib import Path

from cladomo import ngspice
from cladomo.characterise import arcs, deck, logic, search
from cladomo.characterise.liberty import Capacitance, Cell, Pin, Power, Table, Timing
from cladomo.characterise.settings import SUPPLIES, ports

DELAY = ("input_net_transition", "total_output_net_capacitance")


class CellError(ValueError):
    """A cell that cannot be characterised as its settings describe it."""


@dataclass
class Task:
    name: str
    work: object
    runs: int = 0
    seconds: float = 0.0


@dataclass
class Plan:
    """The tasks of one cell at one corner, and the figures they leave."""
    cell: str
    corner: object
    settings: object
    folder: Path
    netlist: Path
    ports: list
    inputs: list
    outputs: list
    area: float
    tasks: list = field(default_factory=list)
    results: dict = field(default_factory=dict)
    choices: dict = field(default_factory=dict)
    lock: object = field(default_factory=threading.Lock)

    def keep(self, key, value):
        with self.lock:
            self.results[key] = value

    def run(self, task, job, label):
        folder = self.folder / label
        figures = deck.run(job, self.netlist, self.corner, folder)
        task.runs += 1
        return figures

    def run_threshold(self, task, output, node, clock):
        text = arcs.threshold_text(self.cell, self.ports, self.inputs, self.corner.vdd, clock, output, node)
        result = ngspice.run_text(text, f"{self.cell}.sp", {self.cell: self.netlist}, self.corner,
                                  self.folder / f"{task.name}_threshold_{output.lower()}", ["threshold"])
        task.runs += 1
        value = result.figures["threshold"]
        if not 0 < value < self.corner.vdd:
            raise CellError(f"{self.cell}: output stage threshold {value:g} V lies outside the supply")
        return value


def _grid_points(grid, side=None):
    return [(slew, load, side) for slew in grid.slews for load in grid.loads]


def _reshape(values, grid):
    columns = len(grid.loads)
    return [values[row * columns:(row + 1) * columns] for row in range(len(grid.slews))]


def _table(values, grid):
    return Table(grid.slews, grid.loads, _reshape(values, grid), DELAY)


def _timed(plan, task, build, points, label):
    """Runs a timing job, then once more at every point whose shortest output edge
    asks for a shorter time step than its input ramp did.

    build(points, bounds) gives (job, figures_of); each figure of a point is an
    Edge or a tuple of them.
    """
    settings = plan.settings
    job, figures_of = build(points, None)
    results = figures_of(plan.run(task, job, label))
    bounds = {index: slew for index, slew in enumerate(arcs.edge_bounds(settings, results, job.longest_steps))
              if slew is not None}
    if bounds:
        chosen = sorted(bounds)
        job, figures_of = build([points[index] for index in chosen], [bounds[index] for index in chosen])
        for index, result in zip(chosen, figures_of(plan.run(task, job, f"{label}_edges"))):
            results[index] = result
    return results


# ------------------------------------------------------------------ planning

def plan(settings, name, corner, work, root=None, area=0.0):
    cell = settings.cells.get(name)
    if cell is None:
        raise CellError(f"{name} has no [[cell]] in {settings.path}")
    netlist = settings.netlist_path(name, root) if root else settings.netlist_path(name)
    found = ports(netlist, name)
    outputs = list(cell.functions)
    missing = [output for output in outputs if output not in found]
    if missing:
        raise CellError(f"{name}: output {', '.join(missing)} is not a port of {netlist}")
    inputs = [port for port in found if port not in outputs and port not in SUPPLIES]
    if cell.kind == "domino" and cell.clock not in inputs:
        raise CellError(f"{name}: clock {cell.clock} is not an input port")
    for output, function in cell.functions.items():
        unknown = [pin for pin in function.inputs if pin not in inputs]
        if unknown:
            raise CellError(f"{name}: the function of {output} names {', '.join(unknown)}, not an input")
    if cell.kind in ("tie", "tap", "fill") and inputs:
        raise CellError(f"{name}: a {cell.kind} cell has no input, but the netlist gives {', '.join(inputs)}")

    result = Plan(name, corner, settings, Path(work) / corner.name / name, netlist, found, inputs,
                  outputs, area)
    result.tasks.append(Task("leakage", lambda task: _leakage(result, cell, task)))
    if cell.kind == "static":
        for output in outputs:
            for pin in inputs:
                result.tasks.append(Task(f"arc_{pin}_{output}",
                                         lambda task, pin=pin, output=output:
                                         _static_arc(result, cell, pin, output, task)))
    if cell.kind == "domino":
        data = [pin for pin in inputs if pin != cell.clock]
        result.tasks.append(Task("min_low", lambda task: _min_low(result, cell, data, task)))
        for output in outputs:
            result.tasks.append(Task(f"clock_{output}", lambda task, output=output:
                                     _clock_arcs(result, cell, data, output, task)))
            for pin in data:
                result.tasks.append(Task(f"late_{pin}_{output}", lambda task, pin=pin, output=output:
                                         _late_arc(result, cell, data, pin, output, task)))
                result.tasks.append(Task(f"setup_{pin}_{output}", lambda task, pin=pin, output=output:
                                         _setup(result, cell, data, pin, output, task)))
                result.tasks.append(Task(f"late_rise_{pin}_{output}", lambda task, pin=pin, output=output:
                                         _late_rise(result, cell, data, pin, output, task)))
    for pin in inputs:
        result.tasks.append(Task(f"pin_{pin}", lambda task, pin=pin: _pin(result, cell, pin, task)))
    return result


# ------------------------------------------------------------------ static cells

def _static_arc(plan, cell, pin, output, task):
    settings, vdd = plan.settings, plan.corner.vdd
    grid = settings.grids[cell.grid]
    function = cell.functions[output]
    candidates = logic.sensitising(function, pin, plan.inputs)
    if not candidates:
        return
    senses = {sense for _, sense in candidates}
    if len(senses) > 1:
        raise CellError(f"{plan.cell}: {output} is not unate in {pin}")
    sense = senses.pop()
    positive = sense == "positive_unate"
    sides = [side for side, _ in candidates]
    rise_side, fall_side = _pick_edges(plan, task, pin, output, positive, sides, grid,
                                       f"arc {pin} to {output}")

    tables = {}
    for side in {logic.condition(rise_side): rise_side, logic.condition(fall_side): fall_side}.values():
        def build(points, bounds, side=side):
            return arcs.switching(settings, plan.cell, plan.ports, plan.inputs, plan.outputs, vdd, pin, output,
                                  True, positive, points, f"{plan.cell} {pin} to {output} from "
                                  f"{logic.describe(side)}", bounds)

        edges = _timed(plan, task, build, _grid_points(grid, side),
                       f"{task.name}_{logic.condition(side) or 'table'}")
        rises = [first if positive else second for first, second in edges]
        falls = [second if positive else first for first, second in edges]
        if side is rise_side:
            tables["cell_rise"] = _table([edge.delay for edge in rises], grid)
            tables["rise_transition"] = _table([edge.slew for edge in rises], grid)
            tables["rise_power"] = _table([edge.energy for edge in rises], grid)
        if side is fall_side:
            tables["cell_fall"] = _table([edge.delay for edge in falls], grid)
            tables["fall_transition"] = _table([edge.slew for edge in falls], grid)
            tables["fall_power"] = _table([edge.energy for edge in falls], grid)
    plan.keep(("timing", output, pin), Timing(pin, "combinational", {
        name: tables[name] for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")},
        sense))
    plan.keep(("power", output, pin), Power({name: tables[name] for name in ("rise_power", "fall_power")},
                                            pin))


def _pick_edges(plan, task, pin, output, positive, sides, grid, what):
    """Slowest side state for the output's rise and for its fall, at the grid's middle point."""
    if len(sides) == 1:
        plan.choices[f"{what}"] = f"{logic.describe(sides[0])} (the only state)"
        return sides[0], sides[0]
    row, column = grid.middle
    slew, load = grid.slews[row], grid.loads[column]
    points = [(slew, load, side) for side in sides]
    job, figures_of = arcs.switching(plan.settings, plan.cell, plan.ports, plan.inputs, plan.outputs,
                                     plan.corner.vdd, pin, output, True, positive, points,
                                     f"{plan.cell} {what} side states")
    edges = figures_of(plan.run(task, job, f"{task.name}_sides"))
    rises = {index: (first if positive else second).delay for index, (first, second) in enumerate(edges)}
    falls = {index: (second if positive else first).delay for index, (first, second) in enumerate(edges)}
    rise = sides[logic.pick_greatest(rises, f"{plan.cell} {what} rise")]
    fall = sides[logic.pick_greatest(falls, f"{plan.cell} {what} fall")]
    plan.choices[what] = f"rise from {logic.describe(rise)}, fall from {logic.describe(fall)}"
    return rise, fall


# ------------------------------------------------------------------ domino cells

def _clock_arcs(plan, cell, data, output, task):
    settings, vdd = plan.settings, plan.corner.vdd
    grid = settings.grids[cell.grid]
    candidates = logic.minimal_true(cell.functions[output], data)
    if not candidates:
        raise CellError(f"{plan.cell}: {output} is never true")
    rise_side, fall_side = _pick_edges(plan, task, cell.clock, output, True, candidates, grid,
                                       f"evaluate and precharge of {output}")
    tables = {}
    for side in {logic.condition(rise_side): rise_side, logic.condition(fall_side): fall_side}.values():
        def build(points, bounds, side=side):
            return arcs.switching(settings, plan.cell, plan.ports, plan.inputs, plan.outputs, vdd, cell.clock,
                                  output, True, True, points, f"{plan.cell} {cell.clock} to {output} from "
                                  f"{logic.describe(side)}", bounds)

        edges = _timed(plan, task, build, _grid_points(grid, side), f"{task.name}_{logic.condition(side)}")
        if side is rise_side:
            tables["evaluate"] = [first for first, _ in edges]
        if side is fall_side:
            tables["precharge"] = [second for _, second in edges]
    evaluate, precharge = tables["evaluate"], tables["precharge"]
    plan.keep(("timing", output, "evaluate"), Timing(cell.clock, "rising_edge", {
        "cell_rise": _table([edge.delay for edge in evaluate], grid),
        "rise_transition": _table([edge.slew for edge in evaluate], grid)}))
    plan.keep(("timing", output, "precharge"), Timing(cell.clock, "falling_edge", {
        "cell_fall": _table([edge.delay for edge in precharge], grid),
        "fall_transition": _table([edge.slew for edge in precharge], grid)}))
    plan.keep(("power", output, cell.clock), Power({
        "rise_power": _table([edge.energy for edge in evaluate], grid),
        "fall_power": _table([edge.energy for edge in precharge], grid)}, cell.clock))


def _late_arc(plan, cell, data, pin, output, task):
    settings, vdd = plan.settings, plan.corner.vdd
    grid = settings.grids[cell.late]
    candidates = logic.sensitising(cell.functions[output], pin, data)
    if not candidates:
        return
    if any(sense != "positive_unate" for _, sense in candidates):
        raise CellError(f"{plan.cell}: a domino function must be positive unate in {pin}")
    sides = [side for side, _ in candidates]
    what = f"late {pin} to {output}"
    if len(sides) == 1:
        side = sides[0]
        plan.choices[what] = f"{logic.describe(side)} (the only state)"
    else:
        row, column = grid.middle
        points = [(grid.slews[row], grid.loads[column], state) for state in sides]
        job, figures_of = arcs.late_input(settings, plan.cell, plan.ports, plan.inputs, plan.outputs, vdd,
                                          cell.clock, pin, output, points, grid.clock_slew,
                                          f"{plan.cell} {what} side states")
        edges = figures_of(plan.run(task, job, f"{task.name}_sides"))
        side = sides[logic.pick_greatest({index: edge.delay for index, edge in enumerate(edges)},
                                         f"{plan.cell} {what}")]
        plan.choices[what] = logic.describe(side)
    def build(points, bounds):
        return arcs.late_input(settings, plan.cell, plan.ports, plan.inputs, plan.outputs, vdd, cell.clock, pin,
                               output, points, grid.clock_slew, f"{plan.cell} {what} from {logic.describe(side)}",
                               bounds)

    edges = _timed(plan, task, build, _grid_points(grid, side), f"{task.name}_table")
    plan.keep(("timing", output, pin), Timing(pin, "combinational", {
        "cell_rise": _table([edge.delay for edge in edges], grid),
        "rise_transition": _table([edge.slew for edge in edges], grid)}, "positive_unate"))
    plan.keep(("power", output, pin), Power({"rise_power": _table([edge.energy for edge in edges], grid)},
                                            pin))


def _setup(plan, cell, data, pin, output, task):
    settings, vdd = plan.settings, plan.corner.vdd
    grid = settings.grids["setup"]
    load = settings.grids[cell.grid].loads[0]
    node = cell.dynamic[output]
    candidates = logic.sensitising(cell.functions[output], pin, data)
    if not candidates:
        return
    threshold = plan.run_threshold(task, output, node, cell.clock)
    limit = threshold + settings.margin * vdd
    plan.keep(("threshold", output), threshold)
    counter = iter(range(10_000))

    def search_at(index, side, bracket):
        slew = grid.slews[index]

        def trial(value):
            job, figures_of = arcs.setup_trial(settings, plan.cell, plan.ports, plan.inputs, plan.outputs,
                                               vdd, cell.clock, pin, output, node, slew, load, side, value,
                                               f"{plan.cell} setup of {pin} at {value * 1e12:.2f} ps")
            lowest, _ = figures_of(plan.run(task, job, f"{task.name}_{next(counter)}"))
            return lowest >= limit

        return search.bisect(trial, bracket, settings.setup_steps,
                             f"{plan.cell} setup of {pin} falling at slew {slew * 1e12:.1f} ps")

    order = search.order_from_middle(len(grid.slews))
    middle = order[0]
    sides = [side for side, _ in candidates]
    what = f"setup of {pin}"
    found = {}
    if len(sides) == 1:
        side = sides[0]
        plan.choices[what] = f"{logic.describe(side)} (the only state)"
        found[middle] = search_at(middle, side, settings.first_bracket)
    else:
        trials = {index: search_at(middle, state, settings.first_bracket) for index, state in enumerate(sides)}
        chosen = logic.pick_greatest({index: item.value for index, item in trials.items()},
                                     f"{plan.cell} {what}")
        side = sides[chosen]
        found[middle] = trials[chosen]
        plan.choices[what] = logic.describe(side)
    for index in order[1:]:
        neighbour = search.seed(index, order, found)
        found[index] = search_at(index, side, search.around(neighbour.value, settings.bracket))

    values = [[found[index].value] for index in range(len(grid.slews))]
    plan.keep(("constraint", pin, output), _setup_timing(cell.clock, grid.slews, grid.clock_slew, values))


def _setup_timing(clock, slews, clock_slew, measured):
    """The setup group: the measured table is kept, and the written one is raised to 0,
    because a negative setup would let STA pass an input that falls while CK is high."""
    variables = ("constrained_pin_transition", "related_pin_transition")
    written = [[max(value, 0.0) for value in row] for row in measured]
    return Timing(clock, "setup_rising",
                  {"fall_constraint": Table(slews, (clock_slew,), written, variables)},
                  measured={"fall_constraint": Table(slews, (clock_slew,), measured, variables)})


def _late_rise(plan, cell, data, pin, output, task):
    """Latest rise of the pin before the CK fall at every data slew and every CK
    slew up to the limit, the greatest over the sensitising side states."""
    settings, vdd = plan.settings, plan.corner.vdd
    search_settings = settings.late_rise
    slews = settings.grids["late_rise"].slews
    clock_slews = settings.clock_slews(cell.grid)
    load = settings.grids[cell.grid].loads[0]
    node = cell.dynamic[output]
    candidates = logic.sensitising(cell.functions[output], pin, data)
    if not candidates:
        return
    sides = [side for side, _ in candidates]
    threshold = plan.run_threshold(task, output, node, cell.clock)
    grid = [(slew, clock_slew, side) for slew in slews for clock_slew in clock_slews for side in sides]
    counter = iter(range(10_000))

    def trial(leads):
        number = next(counter)
        points = [(slew, clock_slew, side, lead) for (slew, clock_slew, side), lead in zip(grid, leads)]
        job, figures_of = arcs.late_rise_trial(settings, plan.cell, plan.ports, plan.inputs, plan.outputs,
                                               vdd, cell.clock, pin, output, [node], load, points,
                                               f"{plan.cell} late rise of {pin}, trial {number}")
        results = figures_of(plan.run(task, job, f"{task.name}_{number}"))
        return [out >= search_settings.level * vdd and all(low <= threshold for low in nodes)
                for out, nodes in results]

    found = search.bisect_points(trial, [search_settings.first_bracket] * len(grid), search_settings.steps,
                                 f"{plan.cell} late rise of {pin} to {output}")
    values = {}
    for (slew, clock_slew, _), item in zip(grid, found):
        key = (slew, clock_slew)
        values[key] = max(values.get(key, item.value), item.value)
    measured = [[values[(slew, clock_slew)] for clock_slew in clock_slews] for slew in slews]
    plan.choices[f"late rise of {pin}"] = ", ".join(logic.describe(side) for side in sides)
    plan.keep(("late rise", pin, output), _late_rise_timing(cell.clock, slews, clock_slews, measured))


def _late_rise_timing(clock, slews, clock_slews, measured):
    """The late-rise group: every row written as the greatest over the CK slews,
    because OpenSTA reads a CK-slew index flat; the measured table is kept."""
    variables = ("constrained_pin_transition", "related_pin_transition")
    written = [[max(row)] * len(row) for row in measured]
    return Timing(clock, "setup_falling",
                  {"rise_constraint": Table(slews, clock_slews, written, variables)},
                  measured={"rise_constraint": Table(slews, clock_slews, measured, variables)})


def _min_low(plan, cell, data, task):
    """Shortest CK low, at the CK slew limit, after which every dynamic node lies
    within the set share of VDD in the data state that charges it slowest."""
    settings, vdd = plan.settings, plan.corner.vdd
    search_settings = settings.min_low
    nodes = sorted(set(cell.dynamic.values()))
    load = settings.grids[cell.grid].loads[0]
    states = logic.states(data)
    slew = settings.clock_slew_limit
    floor = (1 - search_settings.level) * vdd
    counter = iter(range(10_000))

    def trial(lows):
        number = next(counter)
        points = [(slew, state, low) for state, low in zip(states, lows)]
        job, figures_of = arcs.min_low_trial(settings, plan.cell, plan.ports, plan.inputs, plan.outputs, vdd,
                                             cell.clock, nodes, load, points,
                                             f"{plan.cell} minimum {cell.clock} low, trial {number}")
        results = figures_of(plan.run(task, job, f"{task.name}_{number}"))
        return [all(value >= floor for value in values) for values in results]

    found = search.bisect_points(trial, [search_settings.first_bracket] * len(states), search_settings.steps,
                                 f"{plan.cell} minimum {cell.clock} low")
    chosen = logic.pick_greatest({index: item.value for index, item in enumerate(found)},
                                 f"{plan.cell} minimum {cell.clock} low")
    plan.choices[f"minimum {cell.clock} low"] = logic.describe(states[chosen])
    plan.keep(("min low",), found[chosen].value)


# ------------------------------------------------------------------ pins and leakage

def _legal_states(plan, cell, pin):
    """States of the other inputs in which the pin may both rise and fall."""
    others = [name for name in plan.inputs if name != pin]
    found = logic.states(others)
    if cell.kind == "domino" and pin != cell.clock:
        found = [state for state in found if state[cell.clock] == 0]
    return found


def _quiet_state(plan, cell, pin):
    """A legal state in which the pin changes no output, with the most inputs high."""
    quiet = []
    for state in _legal_states(plan, cell, pin):
        outputs = []
        for output in plan.outputs:
            values = [_output_value(cell, output, {**state, pin: level}) for level in (0, 1)]
            outputs.append(values[0] == values[1])
        if all(outputs):
            quiet.append(state)
    if not quiet:
        return None
    return max(quiet, key=lambda state: sum(state.values()))


def _output_value(cell, output, state):
    value = cell.functions[output](state)
    if cell.kind == "domino":
        return value and bool(state[cell.clock])
    return value


def _pin(plan, cell, pin, task):
    settings, vdd = plan.settings, plan.corner.vdd
    grid = settings.grids[cell.grid]
    load = grid.loads[0]
    states = _legal_states(plan, cell, pin)
    points = [(settings.capacitance_slew, load, state) for state in states]
    job, figures_of = arcs.quiet(settings, plan.cell, plan.ports, plan.inputs, plan.outputs, vdd, pin,
                                 points, f"{plan.cell} {pin} capacitance")
    rises, falls = [], []
    for _, charges in figures_of(plan.run(task, job, f"{task.name}_capacitance")):
        rise, fall = arcs.capacitance(charges, vdd)
        rises.append(rise)
        falls.append(fall)
    plan.keep(("capacitance", pin), (rises, falls))
    if cell.kind == "domino" and pin != cell.clock:
        plan.keep(("evaluate capacitance", pin), _evaluate_capacitance(plan, cell, pin, task))

    state = _quiet_state(plan, cell, pin)
    if state is None:
        return
    clock = cell.clock if cell.kind == "domino" else None
    points = [(slew, load, state) for slew in grid.slews]
    job, figures_of = arcs.quiet(settings, plan.cell, plan.ports, plan.inputs, plan.outputs, vdd, pin,
                                 points, f"{plan.cell} {pin} energy from {logic.describe(state)}",
                                 clock=clock)
    energies = [energy for energy, _ in figures_of(plan.run(task, job, f"{task.name}_energy"))]
    plan.keep(("quiet", pin), Power({
        "rise_power": Table(grid.slews, (), [[rise] for rise, _ in energies], ("input_transition_time",)),
        "fall_power": Table(grid.slews, (), [[fall] for _, fall in energies], ("input_transition_time",))},
        when=logic.condition(state)))
    plan.choices[f"energy of {pin}"] = logic.describe(state)


def _evaluate_capacitance(plan, cell, pin, task):
    """Rise capacitance of a data input while CK is high and every other input is
    true, when the stack under it conducts and its channel is fully formed."""
    settings, vdd = plan.settings, plan.corner.vdd
    data = [name for name in plan.inputs if name != cell.clock]
    output = next((name for name in plan.outputs if pin in cell.functions[name].inputs), None)
    if output is None:
        raise CellError(f"{plan.cell}: no output depends on {pin}")
    side = {name: 1 for name in data if name != pin}
    if not cell.functions[output]({**side, pin: 1}):
        raise CellError(f"{plan.cell}: {output} is not true with every input high")
    load = settings.grids[cell.grid].loads[0]
    job, figures_of = arcs.late_input(settings, plan.cell, plan.ports, plan.inputs, plan.outputs, vdd,
                                      cell.clock, pin, output, [(settings.capacitance_slew, load, side)],
                                      settings.grids[cell.late].clock_slew,
                                      f"{plan.cell} {pin} capacitance while {cell.clock} is high")
    edge, = figures_of(plan.run(task, job, f"{task.name}_evaluate"))
    rise = -edge.charge / vdd
    if rise <= 0:
        raise CellError(f"{plan.cell}: {pin} draws no charge while {cell.clock} is high ({edge.charge:g} C)")
    return rise


def leakage_states(plan, cell):
    """Static states in which the cell may rest: every state of a static cell, and
    precharge or standby (clock and every input high) for a domino cell."""
    if not plan.inputs:
        return [{}]
    if cell.kind != "domino":
        return logic.states(plan.inputs)
    data = [pin for pin in plan.inputs if pin != cell.clock]
    found = [{cell.clock: 0, **state} for state in logic.states(data)]
    found.append({cell.clock: 1, **{pin: 1 for pin in data}})
    return found


def _leakage(plan, cell, task):
    states = leakage_states(plan, cell)
    job = deck.OperatingPoints(f"{plan.cell} leakage states", plan.cell, plan.ports, plan.corner.vdd,
                               plan.inputs, states)
    figures = plan.run(task, job, "leakage")
    values = []
    for index, state in enumerate(states):
        power = figures[f"power_{index}"]
        if power < 0:
            raise CellError(f"{plan.cell}: state {logic.describe(state)} gives negative leakage {power:g} W")
        values.append((logic.condition(state), power))
    plan.keep(("leakage",), values)


# ------------------------------------------------------------------ assembly

def _latest_setup(plan, pin, results):
    """The pin's setup table, entry by entry the greatest over the outputs it reaches."""
    found = [results[key] for key in sorted(key for key in results if key[:2] == ("constraint", pin))]
    if not found:
        raise CellError(f"{plan.cell} at {plan.corner.name}: no setup constraint for {pin}")
    first = found[0].measured["fall_constraint"]
    values = [[max(timing.measured["fall_constraint"].values[row][0] for timing in found)]
              for row in range(len(first.values))]
    return _setup_timing(found[0].related, first.index_1, first.index_2[0], values)


def _latest_late_rise(plan, pin, results):
    """The pin's late-rise table, entry by entry the greatest over the outputs it reaches."""
    found = [results[key] for key in sorted(key for key in results if key[:2] == ("late rise", pin))]
    if not found:
        raise CellError(f"{plan.cell} at {plan.corner.name}: no late rise for {pin}")
    first = found[0].measured["rise_constraint"]
    values = [[max(timing.measured["rise_constraint"].values[row][column] for timing in found)
               for column in range(len(first.index_2))] for row in range(len(first.index_1))]
    return _late_rise_timing(found[0].related, first.index_1, first.index_2, values)


def _capacitance(plan, cell, pin, need):
    """Capacitances of an input by the phase in which it moves.

    A static input gives the mean over its states, with the range kept. A domino
    data input rises in evaluate, so its rise capacitance is the value while CK is
    high, and the range runs down to its values with CK low, the only phase in
    which it falls. CK takes the greatest over the input states.
    """
    rises, falls = need(("capacitance", pin))
    rise_range, fall_range = (min(rises), max(rises)), (min(falls), max(falls))
    if cell.kind == "domino" and pin == cell.clock:
        rise, fall = max(rises), max(falls)
        return Capacitance(max(rise, fall), rise, rise_range, fall, fall_range)
    if cell.kind == "domino":
        rise = need(("evaluate capacitance", pin))
        fall = sum(falls) / len(falls)
        return Capacitance(max(rise, fall), rise, (min(rises), max(rise, max(rises))), fall, fall_range)
    plain = (sum(rises) + sum(falls)) / (len(rises) + len(falls))
    return Capacitance(plain, sum(rises) / len(rises), rise_range, sum(falls) / len(falls), fall_range)


def library_limits(settings, names):
    """Default max_transition and max_capacitance: the tightest of the cells' own
    limits, so that a pin without one is held to what every table covers."""
    grids = []
    for name in names:
        cell = settings.cells[name]
        grids += [settings.grids[grid] for grid in (cell.grid, cell.late) if grid]
    if not grids:
        raise CellError("no characterised cell gives a grid for the library's default limits")
    return min(grid.slews[-1] for grid in grids), min(grid.loads[-1] for grid in grids if grid.loads)


def max_capacitance(settings, cell):
    """An output's load limit: the largest load of its table, and for a cell with no
    table (a tie) the largest load of any grid, because it carries no arc."""
    if cell.grid:
        return settings.grids[cell.grid].loads[-1]
    return max(load for grid in settings.grids.values() for load in grid.loads)


def model(plan):
    """The Liberty cell of a finished plan; every figure that its kind needs must be there."""
    cell = plan.settings.cells[plan.cell]
    results = plan.results

    def need(key):
        if key not in results:
            raise CellError(f"{plan.cell} at {plan.corner.name}: no result for {' '.join(map(str, key))}")
        return results[key]

    built = Cell(plan.cell, plan.area, leakage=need(("leakage",)),
                 filler=cell.kind == "fill", physical=cell.kind == "tap")
    slews = [plan.settings.grids[name].slews[-1] for name in (cell.grid, cell.late) if name]

    for pin in plan.inputs:
        clock = cell.kind == "domino" and pin == cell.clock
        entry = Pin(pin, "input", clock=clock, capacitance=_capacitance(plan, cell, pin, need),
                    max_transition=max(slews) if slews else 0.0)
        if clock:
            entry.max_transition = plan.settings.clock_slew_limit
            entry.min_pulse_width_low = need(("min low",))
        if ("quiet", pin) in results:
            entry.powers.append(results[("quiet", pin)])
        if cell.kind == "domino" and pin != cell.clock:
            entry.timings.append(_latest_setup(plan, pin, results))
            entry.timings.append(_latest_late_rise(plan, pin, results))
        built.pins.append(entry)

    for output in plan.outputs:
        function = cell.functions[output]
        if cell.kind == "domino":
            logic_text = function.text if function.products_only else f"({function.text})"
            text = f"({cell.clock} & {logic_text})"
        else:
            text = function.text
        entry = Pin(output, "output", function=text, max_capacitance=max_capacitance(plan.settings, cell))
        if cell.kind == "static":
            for pin in plan.inputs:
                if ("timing", output, pin) in results:
                    entry.timings.append(results[("timing", output, pin)])
                    entry.powers.append(results[("power", output, pin)])
        if cell.kind == "domino":
            entry.timings.append(need(("timing", output, "evaluate")))
            entry.timings.append(need(("timing", output, "precharge")))
            entry.powers.append(need(("power", output, cell.clock)))
            for pin in plan.inputs:
                if pin != cell.clock and ("timing", output, pin) in results:
                    entry.timings.append(results[("timing", output, pin)])
                    entry.powers.append(results[("power", output, pin)])
        if cell.kind in ("static", "domino") and not entry.timings:
            raise CellError(f"{plan.cell}: output {output} has no arc")
        built.pins.append(entry)
    return built
