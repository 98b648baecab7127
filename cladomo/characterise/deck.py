# ----------------------------------------------------------------------------
# deck.py    characterisation decks with a .control loop
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field

from cladomo import ngspice

NAME = re.compile(r"^[a-z][a-z0-9_]*$")
PRECISION = 12


class DeckError(ValueError):
    """A job that cannot be written as a deck."""


# ------------------------------------------------------------------ job description

@dataclass
class Drive:
    """An input driven by a straight ramp PWL with the same number of edges a point.

    levels holds the level before the first edge and after each edge in
    volts, and edges the start of each ramp in seconds, for every point. A
    point's ramp is one time for every edge, or a tuple of one a edge.
    """
    pin: str
    levels: list
    edges: list
    ramps: list

    def ramp(self, point, number):
        ramp = self.ramps[point]
        if isinstance(ramp, (tuple, list)):
            if len(ramp) != len(self.edges[point]):
                raise DeckError(f"{self.pin}: {len(ramp)} ramps for {len(self.edges[point])} edges")
            return ramp[number]
        return ramp

    @property
    def count(self):
        counts = {len(edges) for edges in self.edges}
        if len(counts) != 1 or not counts.issubset(range(1, 100)):
            raise DeckError(f"{self.pin}: every point needs the same number of edges")
        count = counts.pop()
        if any(len(levels) != count + 1 for levels in self.levels):
            raise DeckError(f"{self.pin}: {count} edges need {count + 1} levels a point")
        return count


@dataclass
class Measure:
    """One ngspice measure a point, printed as NAME_POINT.

    kind is cross (time of a crossing after a start), at (the value at the
    start), integ, avg, min or max (over a window); signal is v(node) or
    i(source).
    """
    name: str
    kind: str
    signal: str
    start: str
    stop: str = ""
    level: float = 0.0
    direction: str = "rise"


@dataclass
class Job:
    """A transient loop over points, on one cell at one corner."""
    title: str
    cell: str
    ports: list
    vdd: float
    drives: list
    loads: dict
    stops: list
    longest_steps: list
    times: dict = field(default_factory=dict)
    measures: list = field(default_factory=list)
    method: str = "gear"
    reltol: float = 1e-4
    extra: list = field(default_factory=list)

    @property
    def points(self):
        return len(self.stops)

    def figure_names(self):
        return [f"{measure.name}_{point}" for point in range(self.points) for measure in self.measures]


# ------------------------------------------------------------------ writer

def _number(value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DeckError(f"not a finite number: {value!r}")
    return f"{value:.{PRECISION}g}"


def _vector(name, values, count):
    if len(values) != count:
        raise DeckError(f"{name}: {len(values)} values for {count} points")
    return f"compose {name}_all values " + " ".join(_number(value) for value in values)


def _check_name(name):
    if not NAME.match(name):
        raise DeckError(f"name {name!r} must be lower case letters, digits and _")


def _measure_line(measure):
    _check_name(measure.name)
    if measure.kind == "cross":
        if measure.direction not in ("rise", "fall"):
            raise DeckError(f"{measure.name}: direction must be rise or fall")
        return (f"meas tran {measure.name} when {measure.signal}={_number(measure.level)} "
                f"{measure.direction}=1 td=$&{measure.start}")
    if measure.kind == "at":
        return f"meas tran {measure.name} find {measure.signal} at=$&{measure.start}"
    if measure.kind in ("integ", "avg", "min", "max"):
        if not measure.stop:
            raise DeckError(f"{measure.name}: a window needs a stop")
        return (f"meas tran {measure.name} {measure.kind} {measure.signal} "
                f"from=$&{measure.start} to=$&{measure.stop}")
    raise DeckError(f"{measure.name}: unknown measure kind {measure.kind!r}")


def source_name(pin):
    return f"v{pin.lower()}"


def load_name(pin):
    return f"c{pin.lower()}"


def header(title, cell, ports, vdd):
    """Title, includes, the cell as xdut with VSS at node 0, and the supply."""
    return [title, ".include corner.spi", f".include {cell}.spice", "",
            f"xdut {' '.join(port.lower() if port != 'VSS' else '0' for port in ports)} {cell}",
            f"vvdd vdd 0 {_number(vdd)}"]


def text(job):
    """The deck of a job, for cladomo.ngspice.run_text."""
    count = job.points
    if count == 0:
        raise DeckError(f"{job.title}: no point")
    if not job.measures:
        raise DeckError(f"{job.title}: nothing is measured")
    names = {measure.name for measure in job.measures}
    if len(names) != len(job.measures):
        raise DeckError(f"{job.title}: a measure name is used twice")

    lines = header(job.title, job.cell, job.ports, job.vdd)
    for drive in job.drives:
        lines.append(f"{source_name(drive.pin)} {drive.pin.lower()} 0 pwl(0 0 1 0)")
    for pin in job.loads:
        lines.append(f"{load_name(pin)} {pin.lower()} 0 1f")
    lines.extend(job.extra)
    lines.append(f".option method={job.method} reltol={_number(job.reltol)}")
    lines += ["", ".control", "set num_threads=1", f"set numdgt={PRECISION}"]

    # per-point values
    vectors = {"tstop": job.stops, "tmax": job.longest_steps}
    for drive in job.drives:
        key = drive.pin.lower()
        for index, column in enumerate(zip(*drive.levels)):
            vectors[f"{key}_l{index}"] = list(column)
        for number in range(1, drive.count + 1):
            starts = [edges[number - 1] for edges in drive.edges]
            vectors[f"{key}_e{number}"] = starts
            vectors[f"{key}_e{number}r"] = [start + drive.ramp(point, number - 1)
                                            for point, start in enumerate(starts)]
        for point, edges in enumerate(drive.edges):
            ramps = [drive.ramp(point, number) for number in range(len(edges))]
            ends = [0.0] + [start + ramp for start, ramp in zip(edges, ramps)]
            if not (all(ramp > 0 for ramp in ramps) and all(end <= start for end, start in zip(ends, edges))
                    and edges[0] > 0):
                raise DeckError(f"{job.title}: edges of {drive.pin} are out of order")
    for pin, values in job.loads.items():
        vectors[f"{pin.lower()}_load"] = values
    for name, values in job.times.items():
        _check_name(name)
        vectors[name] = values
    for name, values in vectors.items():
        lines.append(_vector(name, values, count))

    lines.append("foreach point " + " ".join(str(point) for point in range(count)))
    # A one-value vector is a scalar, and ngspice refuses to index a scalar.
    for name in vectors:
        lines.append(f"  let {name} = {name}_all" + ("[$point]" if count > 1 else ""))
    for drive in job.drives:
        key = drive.pin.lower()
        corners = [f"0 $&{key}_l0"]
        for number in range(1, drive.count + 1):
            corners.append(f"$&{key}_e{number} $&{key}_l{number - 1} $&{key}_e{number}r $&{key}_l{number}")
        lines.append(f"  alter @{source_name(drive.pin)}[pwl] = [ {' '.join(corners)} ]")
    for pin in job.loads:
        lines.append(f"  alter {load_name(pin)} = {pin.lower()}_load")
    lines.append("  tran $&tmax $&tstop 0 $&tmax")
    for measure in job.measures:
        lines.append("  " + _measure_line(measure))
    for measure in job.measures:
        lines.append(f"  let {measure.name}_$point = {measure.name}")
        lines.append(f"  print {measure.name}_$point")
    lines.append("  destroy all")
    lines.append("end")
    lines += ["quit", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ operating points

@dataclass
class OperatingPoints:
    """A DC operating point for each state, with the power of every source."""
    title: str
    cell: str
    ports: list
    vdd: float
    inputs: list
    states: list

    def figure_names(self):
        return [f"power_{index}" for index in range(len(self.states))]


def op_text(job):
    if not job.states:
        raise DeckError(f"{job.title}: no state")
    lines = header(job.title, job.cell, job.ports, job.vdd)
    for pin in job.inputs:
        lines.append(f"{source_name(pin)} {pin.lower()} 0 dc 0")
    lines += ["", ".control", "set num_threads=1", f"set numdgt={PRECISION}"]
    for index, state in enumerate(job.states):
        for pin in job.inputs:
            lines.append(f"alter {source_name(pin)} dc = {_number(job.vdd if state[pin] else 0.0)}")
        lines.append("op")
        power = [f"{_number(job.vdd)} * i(vvdd)"]
        power += [f"{_number(job.vdd)} * i({source_name(pin)})" for pin in job.inputs if state[pin]]
        lines.append(f"let power_{index} = -({' + '.join(power)})")
        lines.append(f"print power_{index}")
        lines.append("destroy all")
    lines += ["quit", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ running

def run(job, netlist, corner, folder):
    """Runs a job in its own folder and returns its figures by name."""
    if isinstance(job, OperatingPoints):
        deck = op_text(job)
    else:
        deck = text(job)
    result = ngspice.run_text(deck, f"{job.cell}.sp", {job.cell: netlist}, corner, folder,
                              job.figure_names())
    return result.figures
