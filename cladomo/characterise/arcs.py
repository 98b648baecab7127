# ----------------------------------------------------------------------------
# arcs.py    transient jobs of each arc and their figures
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from cladomo.characterise.deck import Drive, Job, Measure, header, source_name

PRE_EDGE = 0.1e-9
INPUT_SETTLE = 0.5e-9
PRECHARGE_GAP = 0.3e-9
EVENT_LEAD = 0.2e-9
EVENT_TAIL = 1.5e-9


class ArcError(ValueError):
    """A figure that is missing, or that has the wrong sign or order."""


@dataclass
class Edge:
    """Figures of one input edge at one point."""
    delay: float
    slew: float
    energy: float
    charge: float


# ------------------------------------------------------------------ shared pieces

def _constant(level, edges, ramp):
    return (level, level, level), edges, ramp


def _drives(pins, shapes):
    """Drive records from per-point (levels, edges, ramp) tuples of each pin."""
    drives = []
    for pin in pins:
        levels, edges, ramps = zip(*shapes[pin])
        drives.append(Drive(pin, list(levels), list(edges), list(ramps)))
    return drives


def _edge_measures(prefix, pin, output, start, stop, input_up, output_up, settings, vdd):
    """Crossings, supply charge and input charge of one edge."""
    direction_in = "rise" if input_up else "fall"
    direction_out = "rise" if output_up else "fall"
    key = pin.lower()
    out = output.lower()
    return [
        Measure(f"in{prefix}", "cross", f"v({key})", start, level=settings.delay * vdd,
                direction=direction_in),
        Measure(f"out{prefix}", "cross", f"v({out})", start, level=settings.delay * vdd,
                direction=direction_out),
        Measure(f"lo{prefix}", "cross", f"v({out})", start, level=settings.slew_low * vdd,
                direction=direction_out),
        Measure(f"hi{prefix}", "cross", f"v({out})", start, level=settings.slew_high * vdd,
                direction=direction_out),
        Measure(f"q{prefix}", "integ", "i(vvdd)", start, stop),
        Measure(f"qin{prefix}", "integ", f"i({source_name(pin)})", start, stop),
    ] + _leak_measure(prefix, start)


def _leak_measure(prefix, start):
    """Supply current of the settled state ahead of the first edge.

    The second edge uses it too, because the state between the edges may
    still be settling (a clock edge couples charge onto a dynamic node that
    drains back over nanoseconds), and both edges return to that state.
    """
    if prefix != "1":
        return []
    return [Measure("leak1", "avg", "i(vvdd)", "pre1", start)]


def _edge(figures, prefix, point, output_up, load, window, vdd):
    def value(name):
        key = f"{name}{prefix}_{point}"
        if key not in figures:
            raise ArcError(f"missing figure {key}")
        return figures[key]

    delay = value("out") - value("in")
    slew = value("hi") - value("lo") if output_up else value("lo") - value("hi")
    if slew <= 0:
        raise ArcError(f"point {point}: the output slew is not positive ({slew:g} s)")
    leak = figures.get(f"leak1_{point}")
    if leak is None:
        raise ArcError(f"missing figure leak1_{point}")
    supply = -vdd * (value("q") - leak * window)
    energy = supply - (load * vdd * vdd if output_up else 0.0)
    return Edge(delay, slew, energy, value("qin"))


def _quiet_measures(prefix, pin, start, stop):
    return [
        Measure(f"q{prefix}", "integ", "i(vvdd)", start, stop),
        Measure(f"qin{prefix}", "integ", f"i({source_name(pin)})", start, stop),
    ] + _leak_measure(prefix, start)


# ------------------------------------------------------------------ switching arcs

def _evenly_spaced(settings, inputs, outputs, points, count, measured, shape, bounds=None):
    """Drives with count edges a point, each a ramp and a settle time after the last.

    shape(name, side, edges, ramp) gives an input's (levels, edges, ramp); the
    leakage window ends at edge number measured. bounds gives each point's
    shortest output slew or None.
    """
    shapes = {name: [] for name in inputs}
    stops, steps = [], []
    pre = {"pre1": []}
    loads = {name: [] for name in outputs}
    for point, (slew, load, side) in enumerate(points):
        ramp = settings.ramp(slew)
        hold = settings.settle_time(load) + ramp
        edges = tuple(settings.first_edge + index * (ramp + hold) for index in range(count))
        stops.append(edges[-1] + ramp + hold)
        steps.append(settings.step(ramp, bounds[point] if bounds else None))
        pre["pre1"].append(edges[measured - 1] - PRE_EDGE)
        for name in outputs:
            loads[name].append(load)
        for name in inputs:
            shapes[name].append(shape(name, side, edges, ramp))
    return shapes, stops, steps, pre, loads


def _two_edges(settings, inputs, outputs, vdd, pin, levels, points, bounds=None):
    """Timing of a pin that moves through levels with two edges a point, the other
    inputs held at the point's side state; points hold (slew, load, side)."""
    def shape(name, side, edges, ramp):
        if name == pin:
            return levels, edges, ramp
        return _constant(vdd if side[name] else 0.0, edges, ramp)

    return _evenly_spaced(settings, inputs, outputs, points, 2, 1, shape, bounds)


def edge_bounds(settings, results, steps):
    """For each point's figures (an Edge or a tuple of them) and longest step, the
    shortest output slew where that edge asks for a shorter step, else None."""
    bounds = []
    for result, step in zip(results, steps):
        edges = result if isinstance(result, tuple) else (result,)
        slew = min(edge.slew for edge in edges)
        bounds.append(slew if settings.step(settings.ramp(slew), slew) < step else None)
    return bounds


def _windows(drive, stops, point):
    first, second = drive.edges[point]
    return second - first, stops[point] - second


def switching(settings, cell, ports, inputs, outputs, vdd, pin, output, input_up, output_up, points,
              title, bounds=None):
    """Two edges of one pin a point, the other inputs held at the point's side state.

    points holds (slew, load, side) with side a dict of the other inputs. The
    first edge moves the pin up when input_up, and the output up when
    output_up; the second edge moves both back. bounds gives each point's
    shortest output slew from an earlier run, which bounds its step.
    """
    levels = (0.0, vdd, 0.0) if input_up else (vdd, 0.0, vdd)
    shapes, stops, steps, pre, loads = _two_edges(settings, inputs, outputs, vdd, pin, levels, points, bounds)

    key = pin.lower()
    measures = (_edge_measures("1", pin, output, f"{key}_e1", f"{key}_e2", input_up, output_up,
                               settings, vdd)
                + _edge_measures("2", pin, output, f"{key}_e2", "tstop", not input_up, not output_up,
                                 settings, vdd))
    job = Job(title, cell, ports, vdd, _drives(inputs, shapes), loads, stops, steps, pre, measures,
              settings.method, settings.reltol)
    pin_drive = next(drive for drive in job.drives if drive.pin == pin)

    def figures_of(figures):
        results = []
        for point, (slew, load, side) in enumerate(points):
            window1, window2 = _windows(pin_drive, stops, point)
            first = _edge(figures, "1", point, output_up, load, window1, vdd)
            second = _edge(figures, "2", point, not output_up, load, window2, vdd)
            results.append((first, second))
        return results

    return job, figures_of


# ------------------------------------------------------------------ late input

def late_input(settings, cell, ports, inputs, outputs, vdd, clock, pin, output, points, clock_slew,
               title, bounds=None):
    """The pin rises while the clock is high, then falls in the next precharge.

    points holds (slew, load, side) with side a dict of the other data inputs;
    bounds gives each point's output slew from an earlier run, which bounds
    its step.
    """
    shapes = {name: [] for name in inputs}
    stops, steps = [], []
    pre = {"pre1": []}
    loads = {name: [] for name in outputs}
    clock_ramp = settings.ramp(clock_slew)
    for point, (slew, load, side) in enumerate(points):
        ramp = settings.ramp(slew)
        clock_rise = settings.first_edge
        rise = clock_rise + clock_ramp + INPUT_SETTLE
        clock_fall = rise + ramp + settings.settle_time(load) + ramp
        fall = clock_fall + clock_ramp + PRECHARGE_GAP
        stops.append(fall + ramp + PRECHARGE_GAP)
        steps.append(settings.step(min(ramp, clock_ramp), bounds[point] if bounds else None))
        pre["pre1"].append(rise - PRE_EDGE)
        for name in outputs:
            loads[name].append(load)
        for name in inputs:
            if name == clock:
                shapes[name].append(((0.0, vdd, 0.0), (clock_rise, clock_fall), clock_ramp))
            elif name == pin:
                shapes[name].append(((0.0, vdd, 0.0), (rise, fall), ramp))
            else:
                shapes[name].append(_constant(vdd if side[name] else 0.0, (rise, fall), ramp))

    key = pin.lower()
    measures = _edge_measures("1", pin, output, f"{key}_e1", f"{clock.lower()}_e2", True, True,
                              settings, vdd)
    job = Job(title, cell, ports, vdd, _drives(inputs, shapes), loads, stops, steps, pre, measures,
              settings.method, settings.reltol)
    clock_drive = next(drive for drive in job.drives if drive.pin == clock)
    pin_drive = next(drive for drive in job.drives if drive.pin == pin)

    def figures_of(figures):
        results = []
        for point, (slew, load, side) in enumerate(points):
            window = clock_drive.edges[point][1] - pin_drive.edges[point][0]
            results.append(_edge(figures, "1", point, True, load, window, vdd))
        return results

    return job, figures_of


# ------------------------------------------------------------------ quiet pin energy

def _settled_cycle(settings, inputs, outputs, vdd, clock, pin, points):
    """One clock cycle, evaluate then precharge, ahead of the pin's measured rise and
    fall, so that every stack node holds the charge that operation leaves in it.
    The clock's own measured cycle is its second pulse."""
    def shape(name, side, edges, ramp):
        if name == clock and name == pin:
            return (0.0, vdd, 0.0, vdd, 0.0), edges, ramp
        if name == clock:
            return (0.0, vdd, 0.0), edges[:2], ramp
        if name == pin:
            return (0.0, vdd, 0.0), edges[2:], ramp
        return _constant(vdd if side[name] else 0.0, edges[2:], ramp)

    return _evenly_spaced(settings, inputs, outputs, points, 4, 3, shape)


def quiet(settings, cell, ports, inputs, outputs, vdd, pin, points, title, clock=None):
    """The pin rises and falls while every output holds; points hold (slew, load, side).

    Given the clock of a domino cell, a settled clock cycle runs first.
    """
    if clock:
        shapes, stops, steps, pre, loads = _settled_cycle(settings, inputs, outputs, vdd, clock, pin,
                                                          points)
    else:
        shapes, stops, steps, pre, loads = _two_edges(settings, inputs, outputs, vdd, pin,
                                                      (0.0, vdd, 0.0), points)
    first, second = (3, 4) if pin == clock else (1, 2)

    key = pin.lower()
    measures = _quiet_measures("1", pin, f"{key}_e{first}", f"{key}_e{second}") + \
        _quiet_measures("2", pin, f"{key}_e{second}", "tstop")
    job = Job(title, cell, ports, vdd, _drives(inputs, shapes), loads, stops, steps, pre, measures,
              settings.method, settings.reltol)
    pin_drive = next(drive for drive in job.drives if drive.pin == pin)

    def figures_of(figures):
        results = []
        for point in range(len(points)):
            edges = pin_drive.edges[point]
            windows = {"1": edges[second - 1] - edges[first - 1], "2": stops[point] - edges[second - 1]}
            energies, charges = [], []
            for prefix, window in windows.items():
                names = [f"q{prefix}_{point}", f"leak1_{point}", f"qin{prefix}_{point}"]
                missing = [name for name in names if name not in figures]
                if missing:
                    raise ArcError(f"missing figure {missing[0]}")
                charge, leak, into = (figures[name] for name in names)
                energies.append(-vdd * (charge - leak * window))
                charges.append(into)
            results.append((energies, charges))
        return results

    return job, figures_of


def capacitance(charges, vdd):
    """Rise and fall capacitance from the input source's charge of each edge."""
    rise, fall = -charges[0] / vdd, charges[1] / vdd
    if rise <= 0 or fall <= 0:
        raise ArcError(f"input charge has the wrong sign (rise {charges[0]:g} C, fall {charges[1]:g} C)")
    return rise, fall


# ------------------------------------------------------------------ setup trial

def setup_trial(settings, cell, ports, inputs, outputs, vdd, clock, pin, output, node, slew, load,
                side, setup, title):
    """The pin falls so that its 50% point lies setup seconds before the clock's."""
    clock_ramp = settings.ramp(settings.grids["setup"].clock_slew)
    ramp = settings.ramp(slew)
    clock_rise = settings.first_edge + 2 * (ramp + clock_ramp) + max(0.0, setup) + 0.3e-9
    fall = clock_rise + clock_ramp / 2 - setup - ramp / 2
    stop = clock_rise + settings.evaluate
    later = stop + 1e-9
    shapes = {}
    for name in inputs:
        if name == clock:
            shapes[name] = [((0.0, vdd, vdd), (clock_rise, later), clock_ramp)]
        elif name == pin:
            shapes[name] = [((vdd, 0.0, 0.0), (fall, later), ramp)]
        else:
            shapes[name] = [_constant(vdd if side[name] else 0.0, (fall, later), ramp)]
    loads = {name: [load] for name in outputs}
    measures = [
        Measure("node", "min", f"v(xdut.{node.lower()})", f"{pin.lower()}_e1", "tstop"),
        Measure("out", "max", f"v({output.lower()})", f"{pin.lower()}_e1", "tstop"),
    ]
    event = (min(fall, clock_rise) - EVENT_LEAD, max(fall + ramp, clock_rise + clock_ramp) + EVENT_TAIL)
    job = Job(title, cell, ports, vdd, _drives(inputs, shapes), loads, [stop], [settings.setup_longest_step],
              {}, measures, settings.method, settings.reltol, step_grid(event, settings.event_step))

    def figures_of(figures):
        for name in ("node_0", "out_0"):
            if name not in figures:
                raise ArcError(f"missing figure {name}")
        return figures["node_0"], figures["out_0"]

    return job, figures_of


# ------------------------------------------------------------------ late rise

def _point_figures(figures, names, count):
    """The named figures of each point, in order, every one of them present."""
    results = []
    for point in range(count):
        keys = [f"{name}_{point}" for name in names]
        missing = [key for key in keys if key not in figures]
        if missing:
            raise ArcError(f"missing figure {missing[0]}")
        results.append([figures[key] for key in keys])
    return results


def late_rise_trial(settings, cell, ports, inputs, outputs, vdd, clock, pin, output, nodes, load, points,
                    title):
    """The pin rises while the clock is high, its 50% point lead seconds before
    the clock's falling 50% point.

    points holds (slew, clock_slew, side, lead). The clock's fall is placed so
    that the greatest lead of the search still rises after the clock's rise.
    """
    highest = settings.late_rise.first_bracket[1]
    shapes = {name: [] for name in inputs}
    stops, steps = [], []
    loads = {name: [] for name in outputs}
    for slew, clock_slew, side, lead in points:
        ramp, clock_ramp = settings.ramp(slew), settings.ramp(clock_slew)
        clock_rise = settings.first_edge
        clock_fall = clock_rise + clock_ramp + INPUT_SETTLE + max(highest, 0.0) + ramp
        rise = clock_fall + clock_ramp / 2 - lead - ramp / 2
        stops.append(max(clock_fall + clock_ramp, rise + ramp) + settings.settle_time(load))
        steps.append(settings.step(min(ramp, clock_ramp)))
        for name in outputs:
            loads[name].append(load)
        for name in inputs:
            if name == clock:
                shapes[name].append(((0.0, vdd, 0.0), (clock_rise, clock_fall), clock_ramp))
            elif name == pin:
                shapes[name].append(((0.0, vdd), (rise,), ramp))
            else:
                shapes[name].append(((vdd if side[name] else 0.0,) * 2, (rise,), ramp))

    key = pin.lower()
    measures = [Measure("out", "max", f"v({output.lower()})", f"{key}_e1", "tstop")]
    measures += [Measure(f"node{index}", "min", f"v(xdut.{node.lower()})", f"{key}_e1", "tstop")
                 for index, node in enumerate(nodes)]
    job = Job(title, cell, ports, vdd, _drives(inputs, shapes), loads, stops, steps, {}, measures,
              settings.method, settings.reltol)

    def figures_of(figures):
        names = ["out"] + [f"node{index}" for index in range(len(nodes))]
        return [(values[0], values[1:]) for values in _point_figures(figures, names, len(points))]

    return job, figures_of


# ------------------------------------------------------------------ minimum CK low

def min_low_trial(settings, cell, ports, inputs, outputs, vdd, clock, nodes, load, points, title):
    """One evaluate with every data input high, then a CK low phase of the point's
    length (50% to 50%), the data inputs moving to the point's state at the CK
    fall. Each node is read where the next CK rise starts, at the turn of a
    runt pulse.

    points holds (clock_slew, state, low).
    """
    shapes = {name: [] for name in inputs}
    stops, steps = [], []
    loads = {name: [] for name in outputs}
    data_ramp = settings.ramp(settings.grids["setup"].slews[0])
    for clock_slew, state, low in points:
        clock_ramp = settings.ramp(clock_slew)
        clock_rise = settings.first_edge
        clock_fall = clock_rise + clock_ramp + settings.settle_time(load)
        middle = clock_fall + clock_ramp / 2
        shape = low_pulse(vdd, clock_rise, clock_fall, middle + low - clock_ramp / 2, clock_ramp)
        levels, edges, ramps = shape
        stops.append(edges[2] + ramps[2] + PRE_EDGE)
        steps.append(settings.step(clock_ramp))
        for name in outputs:
            loads[name].append(load)
        for name in inputs:
            if name == clock:
                shapes[name].append(shape)
            else:
                shapes[name].append(((vdd, vdd if state[name] else 0.0), (middle,), data_ramp))

    measures = [Measure(f"node{index}", "at", f"v(xdut.{node.lower()})", f"{clock.lower()}_e3")
                for index, node in enumerate(nodes)]
    job = Job(title, cell, ports, vdd, _drives(inputs, shapes), loads, stops, steps, {}, measures,
              settings.method, settings.reltol)

    def figures_of(figures):
        return _point_figures(figures, [f"node{index}" for index in range(len(nodes))], len(points))

    return job, figures_of


def low_pulse(vdd, rise, fall, next_rise, ramp):
    """A clock that rises at rise, falls at fall and rises again at next_rise, each
    edge a ramp long, as (levels, edges, ramps).

    A low phase shorter than one ramp leaves a runt pulse: the next rise leaves
    the falling ramp where the two lines cross, with the same slope, so the
    50% to 50% low time is kept. The next edge starts at that turn.
    """
    if not rise + ramp <= fall < next_rise + ramp:
        raise ArcError(f"clock edges at {rise:g}, {fall:g} and {next_rise:g} s are out of order")
    if next_rise >= fall + ramp:
        return (0.0, vdd, 0.0, vdd), (rise, fall, next_rise), (ramp, ramp, ramp)
    turn = (ramp + fall + next_rise) / 2
    level = vdd * (turn - next_rise) / ramp
    return (0.0, vdd, level, vdd), (rise, fall, turn), (ramp, turn - fall, ramp * (1 - level / vdd))


def step_grid(window, step):
    """A source with a corner every step over the window, on a node of its own.

    ngspice lands a time point on every PWL corner, so the node's dip is
    resolved to the step while the rest of the long evaluate phase runs
    at the coarse longest step. Without it the sampled minimum reads several
    millivolts high.
    """
    start, stop = window
    count = int(round((stop - start) / step))
    corners = [f"{start + index * step:.6e} {0.001 if index % 2 else 0}" for index in range(count + 1)]
    lines = ["vgrid grid 0 pwl(0 0"]
    for first in range(0, len(corners), 8):
        lines.append("+ " + " ".join(corners[first:first + 8]))
    lines[-1] += ")"
    lines.append("rgrid grid 0 1k")
    return lines


def threshold_text(cell, ports, inputs, vdd, clock, output, node):
    """A DC sweep of the dynamic node with the clock high and every data input low."""
    lines = header(f"{cell} output stage threshold of {output}", cell, ports, vdd)
    for name in inputs:
        lines.append(f"{source_name(name)} {name.lower()} 0 dc {vdd if name == clock else 0:.12g}")
    lines.append(f"vnode xdut.{node.lower()} 0 dc 0")
    lines += ["", ".control", "set num_threads=1", "set numdgt=12",
              f"dc vnode 0 {vdd:.12g} {vdd / 1200:.12g}",
              f"meas dc crossing when v({output.lower()})=v(xdut.{node.lower()})",
              "let threshold = crossing", "print threshold", "quit", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"
