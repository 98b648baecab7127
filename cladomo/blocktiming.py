# ----------------------------------------------------------------------------
# blocktiming.py    OpenSTA timing report of the routed block
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from cladomo import libparse
from cladomo.libparse import LibertyError

ROOT = Path(__file__).resolve().parents[1]

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
LIBERTY = "cladomo_{corner}.lib"

SCRIPT  = "blocks/and8/timing.tcl"
NETLIST = "build/block/6_final.v"
SDC     = "build/block/6_final.sdc"
SPEF    = "build/block/6_final.spef"
OUTPUT  = "build/doc/and8_timing.md"
WORK    = "build/block/timing"
DESIGN  = "and8"

STA_SECONDS = 300
TIME_LIMIT_NS = 1e6
MATCH_NS = 2e-6


class BlockTimingError(Exception):
    """A run that cannot be judged: OpenSTA failed or printed what is not understood."""


# ------------------------------------------------------------------ records

@dataclass(frozen=True)
class Clock:
    name: str
    period: float
    rise: float
    fall: float
    propagated: bool


@dataclass(frozen=True)
class Point:
    pin: str
    edge: str
    arrival: float


@dataclass
class PathEnd:
    analysis: str
    endpoint: str
    edge: str
    clock: str
    launch: str
    launch_edge: float
    startpoint: str
    start_edge: str
    arrival: float
    required: float
    slack: float
    role: str
    check: str
    capture: str
    capture_edge: float
    capture_latency: float
    margin: float
    launch_pin: Point = None
    points: list = field(default_factory=list)

    @property
    def offset(self):
        """Shift of the launching edge from the first cycle, in whole periods.

        OpenSTA gives the points of a path in the first cycle and adds the shift
        (one period on a hold check launched by the next edge) to the path's arrival."""
        return self.arrival - self.points[-1].arrival

    def launch_time(self):
        return self.launch_edge + self.offset

    def capture_time(self, period):
        sign = 1 if self.analysis == "max" else -1
        raw = self.required - self.capture_latency + sign * self.margin
        return self.capture_edge + round((raw - self.capture_edge) / period) * period

    def start_instance(self):
        return instance_of(self.startpoint)


@dataclass(frozen=True)
class Unconstrained:
    analysis: str
    endpoint: str
    edge: str


@dataclass(frozen=True)
class Limit:
    check: str
    pin: str
    edge: str
    limit: float
    value: float
    slack: float
    met: bool


@dataclass(frozen=True)
class PulseWidth:
    pin: str
    sense: str
    required: float
    actual: float
    slack: float
    met: bool


@dataclass(frozen=True)
class ClockPin:
    pin: str
    net: str


@dataclass
class Timing:
    version: str
    corner: str
    design: str
    spef: bool
    clocks: list
    paths: list
    unconstrained: list
    limits: list
    pulses: list
    clock_pins: list
    clock_slews: list
    caps: dict
    floating: list
    unannotated: list
    partial: list
    endpoints: int
    ck_slew_limit: float = None

    @property
    def clock(self):
        return self.clocks[0]

    def endpoint_names(self):
        names = {path.endpoint for path in self.paths}
        names.update(item.endpoint for item in self.unconstrained)
        return names

    def worst(self, analysis):
        """Worst setup or hold path; the late rise is kept apart."""
        return worst_of([path for path in self.paths
                         if path.analysis == analysis and not is_late_rise(path)])

    def worst_late_rise(self):
        return worst_of([path for path in self.paths if is_late_rise(path)])

    def cap(self, clock):
        """Tightest clock-path slew cap of a clock over both edges, or None."""
        edges = self.caps.get(clock, {})
        return min(edges.values()) if edges else None


def instance_of(pin):
    return pin.rsplit("/", 1)[0] if "/" in pin else None


def is_late_rise(path):
    """A data pin's rise checked against the CK fall that ends its evaluate phase."""
    return (path.check == "cell" and path.analysis == "max" and path.edge == "rise"
            and path.capture == "fall")


def worst_of(paths):
    """Path of least slack, the first in file order on a tie."""
    found = None
    for path in paths:
        if found is None or path.slack < found.slack:
            found = path
    return found


# ------------------------------------------------------------------ parser

EDGES = ("rise", "fall")
ANALYSES = ("max", "min")
ROLES = {"max": ("setup", "output_setup"), "min": ("hold", "output_hold")}
CHECKS = {"setup": "cell", "hold": "cell", "output_setup": "port", "output_hold": "port"}

FIELDS = {
    "timing":        ("version", "corner", "design", "spef"),
    "clock":         ("name", "period", "rise", "fall", "propagated"),
    "path":          ("analysis", "endpoint", "edge", "clock", "launch", "launch_edge",
                      "startpoint", "start_edge", "arrival", "required", "slack", "role",
                      "check", "capture_clock", "capture", "capture_edge",
                      "capture_latency", "margin"),
    "launch":        ("pin", "edge", "arrival"),
    "point":         ("pin", "edge", "arrival"),
    "unconstrained": ("analysis", "endpoint", "edge"),
    "clock_pin":     ("pin", "net"),
    "floating":      ("pin",),
    "finished":      ("endpoints", "paths"),
}

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
LIMIT_TITLE = re.compile(r"^(max slew|max capacitance)$")
LIMIT_PIN = re.compile(r"^Pin (\S+)(?: ([\^v]))?$")
LIMIT_VALUE = re.compile(rf"^(max slew|max capacitance|slew|capacitance)\s+{NUMBER}$")
LIMIT_RULE = re.compile(r"^-+$")
LIMIT_SLACK = re.compile(rf"^Slack\s+{NUMBER} \((MET|VIOLATED)\)$")
PULSE_HEADER = (re.compile(r"^Required\s+Actual$"),
                re.compile(r"^Pin\s+Width\s+Width\s+Slack$"),
                re.compile(r"^-+$"))
PULSE_ROW = re.compile(rf"^(\S+) \((low|high)\)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} "
                       r"\((MET|VIOLATED)\)$")
CAP = re.compile(rf"^set_max_transition -clock_path(?: -(rise|fall))? {NUMBER} "
                 r"\[get_clocks \{([^{}]+)\}\]$")
FOUND = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
DRIVER = re.compile(r"^ (\S+)$")


class _Reader:

    def __init__(self, text, where):
        self.where = where
        self.lines = text.splitlines()
        while self.lines and not self.lines[-1].strip():
            self.lines.pop()
        self.index = 0

    def fail(self, message, number=None):
        number = self.index if number is None else number
        return BlockTimingError(f"{self.where}:{number}: {message}")

    def peek(self):
        return self.lines[self.index] if self.index < len(self.lines) else None

    def take(self):
        line = self.peek()
        if line is None:
            raise self.fail("output ends before the finished line (the run was cut off)")
        self.index += 1
        return line

    def record(self, kind):
        line = self.take()
        words = line.split()
        if not words or words[0] != kind:
            raise self.fail(f"expected a {kind} line, found {line!r}")
        values = {}
        for word in words[1:]:
            key, mark, value = word.partition("=")
            if not mark or not value or key in values:
                raise self.fail(f"garbled field {word!r} in {line!r}")
            values[key] = value
        expected = FIELDS[kind]
        if set(values) != set(expected):
            missing = sorted(set(expected) - set(values))
            extra = sorted(set(values) - set(expected))
            raise self.fail(f"{kind} line has fields missing {missing} or unknown {extra}: {line!r}")
        return values

    def is_record(self, kind):
        line = self.peek()
        return line is not None and line.split()[:1] == [kind]

    def number(self, values, key):
        text = values[key]
        try:
            value = float(text)
        except ValueError:
            raise self.fail(f"{key}={text} is not a number") from None
        if not math.isfinite(value) or abs(value) > TIME_LIMIT_NS:
            raise self.fail(f"{key}={text} is not a finite time in ns")
        return value

    def choice(self, values, key, allowed):
        if values[key] not in allowed:
            raise self.fail(f"{key}={values[key]} is not one of {', '.join(allowed)}")
        return values[key]

    def section(self, name):
        line = self.take()
        if line != f"section {name}":
            raise self.fail(f"expected section {name}, found {line!r} (a section is missing)")

    def report_lines(self):
        """Report text that the script passed on behind '| '."""
        found = []
        while True:
            line = self.peek()
            if line is None or not line.startswith("|"):
                return found
            self.index += 1
            if line != "|" and not line.startswith("| "):
                raise self.fail(f"garbled report line {line!r}")
            found.append((self.index, line[2:]))


def parse(text, where="<sta output>"):
    """Every line of one run of the timing script, or BlockTimingError."""
    reader = _Reader(text, where)

    header = reader.record("timing")
    spef = reader.choice(header, "spef", ("read", "none")) == "read"
    clocks = []
    while reader.is_record("clock"):
        values = reader.record("clock")
        clocks.append(Clock(values["name"], reader.number(values, "period"),
                            reader.number(values, "rise"), reader.number(values, "fall"),
                            reader.choice(values, "propagated", ("0", "1")) == "1"))
    if len(clocks) != 1:
        raise reader.fail(f"{len(clocks)} clocks defined, the report handles exactly one")
    if clocks[0].period <= 0:
        raise reader.fail(f"clock {clocks[0].name} has period {clocks[0].period}")

    reader.section("paths")
    paths = []
    while reader.is_record("path"):
        paths.append(_path(reader, clocks[0]))
    if not paths:
        raise reader.fail("no timing path was found")

    reader.section("unconstrained")
    unconstrained = []
    while reader.is_record("unconstrained"):
        values = reader.record("unconstrained")
        unconstrained.append(Unconstrained(reader.choice(values, "analysis", ANALYSES),
                                           values["endpoint"],
                                           reader.choice(values, "edge", EDGES)))

    reader.section("limits")
    limits = _limits(reader, reader.report_lines())

    reader.section("pulse")
    pulses = _pulses(reader, reader.report_lines())
    reader.section("clock_pins")
    clock_pins = []
    while reader.is_record("clock_pin"):
        values = reader.record("clock_pin")
        clock_pins.append(ClockPin(values["pin"], values["net"]))
    if len({item.pin for item in clock_pins}) != len(clock_pins):
        raise reader.fail("a CK pin is listed twice")
    reader.section("clock_slew")
    clock_slews = _clock_slews(reader, reader.report_lines())
    reader.section("clock_caps")
    caps = _caps(reader, reader.report_lines())

    reader.section("annotation")
    floating, unannotated, partial = [], [], []
    if spef:
        while reader.is_record("floating"):
            floating.append(reader.record("floating")["pin"])
        unannotated, partial = _annotation(reader, reader.report_lines())
    elif reader.take() != "none":
        raise reader.fail("annotation of a run without SPEF must read 'none'")

    finished = reader.record("finished")
    if reader.peek() is not None:
        raise reader.fail(f"text after the finished line: {reader.peek()!r}", reader.index + 1)

    timing = Timing(header["version"], header["corner"], header["design"], spef, clocks, paths,
                    unconstrained, limits, pulses, clock_pins, clock_slews, caps, floating,
                    unannotated, partial, int(reader.number(finished, "endpoints")))
    _account(reader, timing, int(reader.number(finished, "paths")))
    return timing


def _path(reader, clock):
    number = reader.index + 1
    values = reader.record("path")
    analysis = reader.choice(values, "analysis", ANALYSES)
    role = reader.choice(values, "role", ROLES[analysis])
    if values["check"] != CHECKS[role]:
        raise reader.fail(f"role {role} at a {values['check']} check is not understood", number)
    for key in ("clock", "capture_clock"):
        if values[key] != clock.name:
            raise reader.fail(f"{key}={values[key]} is not the clock {clock.name}", number)

    path = PathEnd(analysis, values["endpoint"], reader.choice(values, "edge", EDGES),
                values["clock"], reader.choice(values, "launch", EDGES),
                reader.number(values, "launch_edge"), values["startpoint"],
                reader.choice(values, "start_edge", EDGES), reader.number(values, "arrival"),
                reader.number(values, "required"), reader.number(values, "slack"), role,
                values["check"], reader.choice(values, "capture", EDGES),
                reader.number(values, "capture_edge"), reader.number(values, "capture_latency"),
                reader.number(values, "margin"))

    if reader.is_record("launch"):
        values = reader.record("launch")
        path.launch_pin = Point(values["pin"], reader.choice(values, "edge", EDGES),
                                reader.number(values, "arrival"))
    while reader.is_record("point"):
        values = reader.record("point")
        path.points.append(Point(values["pin"], reader.choice(values, "edge", EDGES),
                                 reader.number(values, "arrival")))

    expected = path.required - path.arrival if analysis == "max" else path.arrival - path.required
    first, last = (path.points[0], path.points[-1]) if path.points else (None, None)
    if first is None:
        raise reader.fail(f"path to {path.endpoint} has no points", number)
    if (first.pin, first.edge) != (path.startpoint, path.start_edge):
        raise reader.fail(f"path to {path.endpoint} starts at {first.pin} {first.edge}, "
                          f"not {path.startpoint} {path.start_edge}", number)
    cycles = (path.arrival - last.arrival) / clock.period
    if (last.pin, last.edge) != (path.endpoint, path.edge) or abs(cycles - round(cycles)) > 1e-5:
        raise reader.fail(f"path to {path.endpoint} ends at {last.pin} {last.edge} "
                          f"{last.arrival:.6f}, not at its endpoint and its arrival "
                          f"{path.arrival:.6f} less whole periods", number)
    if abs(expected - path.slack) > MATCH_NS:
        raise reader.fail(f"slack {path.slack:.6f} to {path.endpoint} does not follow from "
                          f"required {path.required:.6f} and arrival {path.arrival:.6f}", number)
    if path.launch_pin and path.launch_pin.edge != path.launch:
        raise reader.fail(f"launch pin {path.launch_pin.pin} switches on {path.launch_pin.edge}, "
                          f"the path was launched on {path.launch}", number)
    return path


def _limit_blocks(reader, lines):
    """Title and pin blocks of report_check_types -verbose, as (title, Limit) in order."""
    found = []
    rows = [(number, text.strip(), text) for number, text in lines if text.strip()]
    position = 0
    while position < len(rows):
        number, text, raw = rows[position]
        match = LIMIT_TITLE.match(text)
        if not match:
            raise reader.fail(f"limit report line not understood: {raw!r}", number)
        title = match.group(1)
        position += 1
        count = 0
        while position < len(rows) and LIMIT_PIN.match(rows[position][1]):
            found.append((title, number, _limit(reader, title, rows[position:position + 5])))
            position += 5
            count += 1
        if not count:
            raise reader.fail(f"limit report names no pin under {title}", number)
    return found


def _limits(reader, lines):
    """The worst pin of each of max slew and max capacitance."""
    limits = []
    titles = []
    for title, number, limit in _limit_blocks(reader, lines):
        if title in titles:
            raise reader.fail(f"limit report gives {title} twice", number)
        titles.append(title)
        limits.append(limit)
    for title in ("max slew", "max capacitance"):
        if title not in titles:
            raise reader.fail(f"limit report has no {title} section (no limit was checked)")
    return limits


def _clock_slews(reader, lines):
    """Max slew at every pin of the CK nets, one report for each net."""
    found = []
    for title, number, limit in _limit_blocks(reader, lines):
        if title != "max slew":
            raise reader.fail(f"CK slew report gives {title}", number)
        if any(item.pin == limit.pin for item in found):
            raise reader.fail(f"CK slew report gives {limit.pin} twice", number)
        found.append(limit)
    return found


def _pulses(reader, lines):
    """report_check_types -min_pulse_width: one row for each pin and sense."""
    rows = [(number, text.strip(), text) for number, text in lines if text.strip()]
    if not rows:
        return []
    for (number, text, raw), pattern in zip(rows, PULSE_HEADER):
        if not pattern.match(text):
            raise reader.fail(f"pulse width report header not understood: {raw!r}", number)
    if len(rows) <= len(PULSE_HEADER):
        raise reader.fail("pulse width report names no pin", rows[-1][0])
    found = []
    for number, text, raw in rows[len(PULSE_HEADER):]:
        match = PULSE_ROW.match(text)
        if not match:
            raise reader.fail(f"pulse width line not understood: {raw!r}", number)
        pulse = PulseWidth(match.group(1), match.group(2), float(match.group(3)),
                           float(match.group(4)), float(match.group(5)), match.group(6) == "MET")
        if abs(pulse.actual - pulse.required - pulse.slack) > MATCH_NS or \
                pulse.met != (pulse.slack >= 0):
            raise reader.fail(f"pulse width at {pulse.pin}: slack {pulse.slack} does not follow "
                              f"from required {pulse.required} and actual {pulse.actual} "
                              f"({match.group(6)})", number)
        if any((item.pin, item.sense) == (pulse.pin, pulse.sense) for item in found):
            raise reader.fail(f"pulse width report gives {pulse.pin} {pulse.sense} twice", number)
        found.append(pulse)
    return found


def _caps(reader, lines):
    """Clock-path slew caps as OpenSTA writes them back: {clock: {edge: ns}}."""
    caps = {}
    for number, text in lines:
        if not text.strip():
            continue
        match = CAP.match(text.strip())
        if not match:
            raise reader.fail(f"clock-path cap line not understood: {text!r}", number)
        edges = [match.group(1)] if match.group(1) else list(EDGES)
        value = float(match.group(2))
        if not math.isfinite(value) or value <= 0:
            raise reader.fail(f"clock-path cap {match.group(2)} is not a positive slew", number)
        held = caps.setdefault(match.group(3), {})
        for edge in edges:
            if edge in held:
                raise reader.fail(f"clock {match.group(3)} has two {edge} caps", number)
            held[edge] = value
    return caps


def _limit(reader, title, rows):
    if len(rows) < 5:
        raise reader.fail(f"{title} block is cut short", rows[0][0])
    quantity = title.removeprefix("max ")
    matches = [LIMIT_PIN.match(rows[0][1]), LIMIT_VALUE.match(rows[1][1]),
               LIMIT_VALUE.match(rows[2][1]), LIMIT_RULE.match(rows[3][1]),
               LIMIT_SLACK.match(rows[4][1])]
    names = (None, title, quantity, None, None)
    for (number, text, raw), match, name in zip(rows, matches, names):
        if not match or (name and match.group(1) != name):
            raise reader.fail(f"{title} line not understood: {raw!r}", number)
    pin, limit, value, rule, slack = matches
    found = Limit(title, pin.group(1), {"^": "rise", "v": "fall", None: ""}[pin.group(2)],
                  float(limit.group(2)), float(value.group(2)), float(slack.group(1)),
                  slack.group(2) == "MET")
    if abs(found.limit - found.value - found.slack) > 2e-6 or found.met != (found.slack >= 0):
        raise reader.fail(f"{title} at {found.pin}: slack {found.slack} does not follow from "
                          f"limit {found.limit} and value {found.value} ({slack.group(2)})",
                          rows[4][0])
    return found


def _annotation(reader, lines):
    groups = {}
    current = None
    for number, text in lines:
        if not text.strip():
            continue
        match = FOUND.match(text)
        if match:
            if match.group(2) in groups:
                raise reader.fail(f"annotation report counts {match.group(2)} drivers twice", number)
            current = groups[match.group(2)] = (int(match.group(1)), [])
            continue
        match = DRIVER.match(text)
        if not match or current is None:
            raise reader.fail(f"annotation report line not understood: {text!r}", number)
        current[1].append(match.group(1))
    for kind in ("unannotated", "partially unannotated"):
        if kind not in groups:
            raise reader.fail(f"annotation report has no count of {kind} drivers")
        count, pins = groups[kind]
        if count != len(pins):
            raise reader.fail(f"annotation report counts {count} {kind} drivers and lists {len(pins)}")
    return groups["unannotated"][1], groups["partially unannotated"][1]


def _account(reader, timing, path_count):
    """Each endpoint, analysis and transition has paths or one unconstrained line, never both."""
    if path_count != len(timing.paths):
        raise reader.fail(f"finished line counts {path_count} paths, {len(timing.paths)} were read")
    names = timing.endpoint_names()
    if timing.endpoints != len(names):
        raise reader.fail(f"finished line counts {timing.endpoints} endpoints, "
                          f"{len(names)} were read")
    checked = {(path.endpoint, path.analysis, path.edge) for path in timing.paths}
    seen = set()
    for item in timing.unconstrained:
        key = (item.endpoint, item.analysis, item.edge)
        if key in checked or key in seen:
            raise reader.fail(f"{item.endpoint} {item.analysis} {item.edge} is listed as "
                              "unconstrained twice or also has a path")
        seen.add(key)
    for name in sorted(names):
        for analysis in ANALYSES:
            for edge in EDGES:
                if (name, analysis, edge) not in checked | seen:
                    raise reader.fail(f"{name} {analysis} {edge} has neither a path nor an "
                                      "unconstrained line")


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BlockTimingError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BlockTimingError(f"{path}: cannot be read ({error})") from None
    return parse(text, str(path))


# ------------------------------------------------------------------ run

@dataclass(frozen=True)
class Inputs:
    liberty: Path
    netlist: Path
    sdc: Path
    spef: Path
    design: str
    script: Path


def run_corner(corner, inputs, work, program="sta"):
    """Run the timing script at one corner and parse what it printed."""
    found = shutil.which(program)
    if found is None:
        raise BlockTimingError(f"OpenSTA ({program}) not found")
    for name, path in (("Liberty", inputs.liberty), ("netlist", inputs.netlist),
                       ("SDC", inputs.sdc), ("SPEF", inputs.spef), ("script", inputs.script)):
        if path is not None and not Path(path).is_file():
            raise BlockTimingError(f"{name} {path} does not exist")

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    log = work / f"{corner}.log"
    log.unlink(missing_ok=True)
    env = {key: value for key, value in os.environ.items() if not key.startswith("CLADOMO_")}
    env.update(CLADOMO_LIBERTY=str(Path(inputs.liberty).resolve()),
               CLADOMO_NETLIST=str(Path(inputs.netlist).resolve()),
               CLADOMO_SDC=str(Path(inputs.sdc).resolve()),
               CLADOMO_DESIGN=inputs.design, CLADOMO_CORNER=corner)
    if inputs.spef is not None:
        env["CLADOMO_SPEF"] = str(Path(inputs.spef).resolve())
    try:
        done = subprocess.run([found, "-no_init", "-no_splash", "-exit",
                               str(Path(inputs.script).resolve())],
                              cwd=work, env=env, capture_output=True, text=True,
                              timeout=STA_SECONDS)
    except subprocess.TimeoutExpired:
        raise BlockTimingError(f"{corner}: OpenSTA did not finish in {STA_SECONDS} s") from None
    log.write_text(done.stdout + done.stderr)

    if done.returncode != 0:
        tail = (done.stderr.strip() or done.stdout.strip()).splitlines()[-1:] or ["no output"]
        raise BlockTimingError(f"{corner}: OpenSTA exited with code {done.returncode} "
                               f"({tail[0]}), see {log}")
    if done.stderr.strip():
        raise BlockTimingError(f"{corner}: OpenSTA wrote to stderr: "
                               f"{done.stderr.strip().splitlines()[0]}, see {log}")
    timing = parse(done.stdout, str(log))
    if timing.corner != corner or timing.design != inputs.design:
        raise BlockTimingError(f"{log}: run names corner {timing.corner} and design "
                               f"{timing.design}, {corner} and {inputs.design} were asked for")
    if timing.spef != (inputs.spef is not None):
        raise BlockTimingError(f"{log}: SPEF {'read' if timing.spef else 'not read'} "
                               "against the request")
    return timing


def input_problems(timing):
    """Parasitics that leave a connected net without wiring, or a check that OpenSTA did
    not make: the run cannot be trusted."""
    found = []
    for pin in timing.unannotated:
        if pin not in timing.floating:
            found.append(f"driver {pin} has no parasitics in the SPEF")
    for pin in timing.partial:
        found.append(f"driver {pin} is only partly annotated by the SPEF")
    if timing.worst("max") is None:
        found.append("no setup check was found, so setup is undecided")
    if timing.worst("min") is None:
        found.append("no hold check was found, so hold is undecided")

    # domino data pins
    falls = {path.endpoint for path in timing.paths if path.check == "cell"
             and path.analysis == "max" and path.edge == "fall" and path.capture == "rise"}
    rises = {path.endpoint for path in timing.paths if is_late_rise(path)}
    for pin in sorted(falls - rises, key=_natural):
        found.append(f"data pin {pin} has no late-rise check (setup_falling), so its rise "
                     "in evaluate is not bounded")

    # CK pins
    lows = {pulse.pin for pulse in timing.pulses if pulse.sense == "low"}
    slews = {limit.pin for limit in timing.clock_slews}
    for item in timing.clock_pins:
        if item.pin not in lows:
            found.append(f"CK pin {item.pin} has no minimum CK low check (min_pulse_width_low)")
        if item.pin not in slews:
            found.append(f"CK pin {item.pin} has no slew limit check (max_transition)")
    listed = {item.pin for item in timing.clock_pins}
    for pin in sorted((lows | slews) - listed, key=_natural):
        found.append(f"{pin} is checked as a CK pin but is not a register clock pin")
    if timing.clock_pins:
        for clock in timing.clocks:
            missing = [edge for edge in EDGES if edge not in timing.caps.get(clock.name, {})]
            if missing:
                found.append(f"clock {clock.name} has no clock-path slew cap on its "
                             f"{' and '.join(missing)} (set_max_transition -clock_path)")
    return found


def worst_pulse(timing):
    return min(timing.pulses, key=lambda pulse: pulse.slack, default=None)


def worst_clock_slew(timing):
    return min(timing.clock_slews, key=lambda limit: limit.slack, default=None)


def cap_check(timing):
    """The clock-path cap at the CK pin of greatest slew, as a Limit, or None.

    OpenSTA 3.1 accepts set_max_transition -clock_path but looks the clock-path
    limit up only for an ideal clock's pins, which its slew check skips, so the
    cap is compared here with the slews that OpenSTA reports at the CK pins."""
    cap = timing.cap(timing.clock.name)
    slowest = max(timing.clock_slews, key=lambda limit: limit.value, default=None)
    if cap is None or slowest is None:
        return None
    return Limit("clock-path cap", slowest.pin, slowest.edge, cap, slowest.value,
                 cap - slowest.value, cap >= slowest.value)


def problems(timing):
    """Failed checks of one corner; a slack of exactly 0 passes."""
    found = []
    corner = timing.corner
    for worst, name in ((timing.worst("max"), "setup"), (timing.worst_late_rise(), "late rise"),
                        (timing.worst("min"), "hold")):
        if worst is not None and worst.slack < 0:
            found.append(f"{corner}: worst {name} slack {worst.slack:.6f} ns at "
                         f"{worst.endpoint} ({worst.edge}) from {worst.startpoint}")
    for limit in timing.limits:
        if limit.slack < 0 or not limit.met:
            found.append(f"{corner}: {limit.check} at {limit.pin} is {limit.value:g} "
                         f"against a limit of {limit.limit:g}")

    pulse = worst_pulse(timing)
    if pulse is not None and (pulse.slack < 0 or not pulse.met):
        short = sum(1 for item in timing.pulses if item.slack < 0 or not item.met)
        found.append(f"{corner}: minimum CK {pulse.sense} at {pulse.pin} is {pulse.actual:.6f} ns "
                     f"against {pulse.required:.6f} ns, {short} CK pin(s) short")
    slew = worst_clock_slew(timing)
    if slew is not None and (slew.slack < 0 or not slew.met):
        found.append(f"{corner}: CK slew at {slew.pin} is {slew.value:.6f} ns against its "
                     f"limit of {slew.limit:.6f} ns")
    cap = cap_check(timing)
    if cap is not None and not cap.met:
        found.append(f"{corner}: CK slew at {cap.pin} is {cap.value:.6f} ns against the "
                     f"clock-path cap of {cap.limit:.6f} ns")
    if cap is not None and timing.ck_slew_limit is not None and cap.limit > timing.ck_slew_limit:
        found.append(f"{corner}: the clock-path cap of {cap.limit:.6f} ns is looser than the "
                     f"library's CK slew limit of {timing.ck_slew_limit:.6f} ns")
    return found


# ------------------------------------------------------------------ stages

def levels(timing):
    """Domino level of each instance with a checked data pin, ports being level 0."""
    sources = {}
    for path in timing.paths:
        if path.check == "cell":
            sources.setdefault(instance_of(path.endpoint), set()).add(path.start_instance())
    found = {}

    def level(instance, trail):
        if instance is None:
            return 0
        if instance in found:
            return found[instance]
        if instance in trail:
            raise BlockTimingError(f"{timing.corner}: domino levels loop through {instance}")
        feeding = sources.get(instance, set())
        found[instance] = 1 + max((level(source, trail | {instance}) for source in feeding),
                                  default=0)
        return found[instance]

    for instance in sources:
        level(instance, frozenset())
    return found


@dataclass
class Stage:
    name: str
    edge: str
    paths: list


def stages(timing):
    """Rows of the stage table: each level's data pins by input edge, then the outputs."""
    depth = levels(timing)
    rows = []
    for level in sorted(set(depth.values())):
        members = [name for name in sorted(timing.endpoint_names())
                   if depth.get(instance_of(name)) == level]
        source = "data ports" if level == 1 else f"level {level - 1}"
        for edge in ("fall", "rise"):
            chosen = [path for path in timing.paths if path.analysis == "max" and path.check == "cell"
                      and path.endpoint in members and path.edge == edge]
            rows.append(Stage(f"{source} to level {level}", edge, chosen))

    outputs = sorted({path.endpoint for path in timing.paths if path.check == "port"})
    named = " and ".join(outputs)
    for name, analysis, from_cells, launch in (
            (f"evaluate chain to {named}", "max", True, "rise"),
            (f"data ports through to {named}", "max", False, None),
            (f"precharge at {named}", "min", True, "fall")):
        chosen = [path for path in timing.paths
                  if path.check == "port" and path.analysis == analysis
                  and (path.start_instance() is not None) == from_cells
                  and launch in (None, path.launch)]
        rows.append(Stage(name, "", chosen))
    return rows


# ------------------------------------------------------------------ report

def ps(value_ns):
    return f"{value_ns * 1000:.1f}"


def git_revision(root=ROOT):
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(root), "status", "--porcelain"],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise BlockTimingError(f"the git commit cannot be read ({error})") from None
    return head + ("-dirty" if status.strip() else "")


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def ck_slew_limit(liberty):
    """The library's CK slew limit: the least max_transition of any clock pin, or None."""
    library = libparse.read(liberty)
    found = None
    for cell in library.subgroups("cell"):
        for _, pin in libparse.pins(cell):
            if pin.attr("clock") == "true" and "max_transition" in pin.attributes:
                limit = pin.number("max_transition")
                found = limit if found is None else min(found, limit)
    return found


def edge_at(clock, edge, time):
    return f"{clock.name} {edge}, {time:.3f} ns"


def check_name(path):
    if is_late_rise(path):
        return "late rise (setup_falling)"
    if path.check == "cell":
        kind = "setup" if path.analysis == "max" else "hold"
        return f"{kind} ({kind}_{'rising' if path.capture == 'rise' else 'falling'})"
    return f"output delay {ps(abs(path.margin))} ps" + (", min" if path.analysis == "min" else "")


def worst_path_rows(path, clock):
    start = path.launch_time()
    rows = [(f"{clock.name} (clock)", path.launch, "", ps(start))]
    previous = start
    stops = ([path.launch_pin] if path.launch_pin else []) + path.points
    for point in stops:
        time = point.arrival + path.offset
        rows.append((point.pin, point.edge, ps(time - previous), ps(time)))
        previous = time
    return rows


def report(timings, run):
    """The Markdown page of both corners."""
    first = timings[CORNERS[0]]
    clock = first.clock
    lines = ["<!-- Generated by python3 -m cladomo.blocktiming from OpenSTA runs; do not edit. -->",
             f"# {first.design} block timing", ""]
    lines += [f"The {first.design} block is the release 1 domino AND tree: seven clDAND2 in three "
              "levels under one CK, with clINV_2 making YN from Y and clTIE holding the eighth "
              "input at 1. Its routed netlist is timed here by OpenSTA at both corners of the "
              "library. OpenSTA takes each clDAND2 as "
              "a register on the CK rise, with CK to Y as its clock-to-output arc (rising_edge "
              "for evaluate and falling_edge for precharge), so a new path starts at every "
              "level.", ""]

    lines += ["## 1. Run", "", "The run is identified below.", ""]
    rows = [("commit", run["commit"]), ("date", run["date"]),
            ("OpenSTA", first.version),
            ("netlist", run["netlist"]), ("SDC", run["sdc"]),
            ("SPEF", run["spef"] or "none (net loads from the SDC)")]
    rows += [(f"Liberty, {corner}", run["liberty"][corner]) for corner in CORNERS]
    lines += table(("item", "value"), rows) + [""]
    if run["spef"]:
        lines += ["Both corners read the same SPEF, so the slow corner is timed with the wiring "
                  "of a single extraction.", ""]
    else:
        lines += ["No SPEF was read. Each net carries the wire load set in the SDC.", ""]

    latency = max((path.launch_pin.arrival - path.launch_edge for timing in timings.values()
                   for path in timing.paths if path.launch_pin), default=0.0)
    lines += ["## 2. Clock", "",
              f"The SDC gives {clock.name} a period of {clock.period:.3f} ns, rising at "
              f"{clock.rise:.3f} ns and falling at {clock.fall:.3f} ns, as a "
              f"{'propagated' if clock.propagated else 'ideal'} clock. "
              f"{clock.name} is driven from its port with no clock tree, because the library "
              "has no buffer cell until clBUF_4 and the platform replaces the flow's clock tree "
              f"synthesis with a message. The largest {clock.name} pin latency of any path is "
              f"{ps(latency)} ps.", ""]

    lines += ["## 3. Worst slack", "",
              "The worst setup and hold slack of each corner is given below. A negative slack "
              "fails the run, and a slack of exactly 0 passes. The result also fails on a CK "
              "constraint of section 5 or a slew or capacitance limit of section 8.", ""]
    rows = []
    for corner in CORNERS:
        timing = timings[corner]
        setup, hold = timing.worst("max"), timing.worst("min")
        rows.append((corner, ps(setup.slack), f"{setup.endpoint} {setup.edge}", ps(hold.slack),
                     f"{hold.endpoint} {hold.edge}", "fail" if problems(timing) else "pass"))
    lines += table(("corner", "setup slack (ps)", "setup endpoint", "hold slack (ps)",
                    "hold endpoint", "result"), rows) + [""]

    lines += _stage_section(timings) + _ck_section(timings) + _path_section(timings)
    lines += _endpoint_section(timings) + _limit_section(timings)
    return "\n".join(lines) + "\n"


def _stage_section(timings):
    clock = timings[CORNERS[0]].clock
    per_corner = {corner: stages(timings[corner]) for corner in CORNERS}
    shapes = {corner: [(stage.name, stage.edge) for stage in rows]
              for corner, rows in per_corner.items()}
    if len({tuple(shape) for shape in shapes.values()}) != 1:
        raise BlockTimingError(f"the corners give different stages: {shapes}")

    rows = []
    chosen = {}
    for index, stage in enumerate(per_corner[CORNERS[0]]):
        worst = worst_of(stage.paths)
        chosen[(stage.name, stage.edge)] = worst
        slacks = []
        for corner in CORNERS:
            other = worst_of(per_corner[corner][index].paths)
            slacks.append(ps(other.slack) if other else "-")
        if worst is None:
            rows.append((stage.name, stage.edge, "-", "none", "no check", *slacks))
            continue
        rows.append((stage.name, stage.edge or worst.edge,
                     edge_at(clock, worst.launch, worst.launch_time()),
                     edge_at(clock, worst.capture, worst.capture_time(clock.period)),
                     check_name(worst), *slacks))

    lines = ["## 4. Checks by stage", "",
             "Each stage of the tree is bounded by the check given below, with the worst slack "
             "over its endpoints. The edge is that of the data pin, or of the output for the "
             "last three rows."]
    lines += [""] + table(("stage", "edge", "launched at", "checked at", "check",
                           f"slack {CORNERS[0]} (ps)", f"slack {CORNERS[1]} (ps)"), rows) + [""]

    lines += ["OpenSTA checks the fall of a domino data pin against the next CK rise "
              "(setup_rising), which keeps a precharging input from falling into the next "
              "evaluate phase. The rise of a data pin is checked against the CK fall that ends "
              "its evaluate phase (late rise, setup_falling), which bounds each level's "
              "evaluation inside the phase.", ""]
    if any(name.startswith("data ports through") and path for (name, edge), path in chosen.items()):
        lines += ["OpenSTA also times a data port straight through the input-to-Y arcs to the "
                  "outputs, from its launch in precharge to the CK fall given in its row. For an "
                  "input that settles in precharge, that path ignores the CK rise that releases "
                  "the evaluation and bounds nothing. It binds only an input that rises during "
                  "evaluate.", ""]
    return lines


def _ck_section(timings):
    first = timings[CORNERS[0]]
    clock = first.clock.name
    lines = ["## 5. CK constraints", "",
             "A domino cell carries three constraints on CK besides the setup of a falling "
             "input, and OpenSTA checks each of them at every pin. The late rise "
             "(setup_falling) requires a data pin to rise a stated time before the CK fall "
             "that ends its evaluate phase. The minimum CK low (min_pulse_width_low) requires "
             f"{clock} to stay low long enough for every dynamic node to precharge. The CK slew "
             "limit (max_transition of the CK pin) holds the slew at every CK pin."]
    caps = {ps(timings[corner].cap(clock)) for corner in CORNERS
            if timings[corner].cap(clock) is not None}
    library = {ps(timings[corner].ck_slew_limit) for corner in CORNERS
               if timings[corner].ck_slew_limit is not None}
    if caps:
        text = f"The SDC caps the slew of {clock}'s clock path at {' and '.join(sorted(caps))} ps"
        if library == caps:
            text = (f"The SDC caps the slew of {clock}'s clock path at the library's CK slew limit "
                    f"of {' and '.join(sorted(caps))} ps")
        elif library:
            text += f", against the library's CK slew limit of {' and '.join(sorted(library))} ps"
        lines += ["", text + ". OpenSTA 3.1 accepts that cap but does not apply it to the pins "
                  "of a propagated clock, so the cap row compares it with the greatest slew that "
                  "OpenSTA reports at a CK pin."]
    lines += ["",
              "The worst pin of each check is given below. The limit of a late rise is the "
              "latest arrival of the rise and its value the arrival, the limit of the minimum "
              f"CK low is the required low time and its value the low time of {clock} at the "
              "pin, and a slew is given against its limit.", ""]
    rows = []
    for corner in CORNERS:
        timing = timings[corner]
        late = timing.worst_late_rise()
        pulse = worst_pulse(timing)
        slew = worst_clock_slew(timing)
        cap = cap_check(timing)
        found = [("late rise", late and (f"{late.endpoint} rise", late.required, late.arrival,
                                         late.slack)),
                 (f"minimum CK {pulse.sense if pulse else 'low'}",
                  pulse and (pulse.pin, pulse.required, pulse.actual, pulse.slack))]
        found += [(name, limit and (f"{limit.pin} {limit.edge}".strip(), limit.limit, limit.value,
                                    limit.slack))
                  for name, limit in (("CK slew", slew), ("clock-path cap", cap))]
        for name, values in found:
            if values is None:
                rows.append((corner, name, "none", "-", "-", "-"))
            else:
                rows.append((corner, name, values[0], *(ps(value) for value in values[1:])))
    lines += table(("corner", "check", "pin", "limit (ps)", "value (ps)", "slack (ps)"), rows)
    return lines + [""]


def _path_section(timings):
    lines = ["## 6. Worst setup path", ""]
    for corner in CORNERS:
        timing = timings[corner]
        path = timing.worst("max")
        lines += [f"The worst setup path at {corner} runs from {path.startpoint} to "
                  f"{path.endpoint}, arriving at {ps(path.arrival)} ps against a required time "
                  f"of {ps(path.required)} ps, a slack of {ps(path.slack)} ps. Its stages are "
                  "listed below.", ""]
        lines += table(("pin", "edge", "delay (ps)", "time (ps)"),
                       worst_path_rows(path, timing.clock)) + [""]
    return lines


def _endpoint_section(timings):
    lines = ["## 7. Endpoints", "",
             "Every timing endpoint is listed below with its worst setup and hold slack and the "
             "transitions that are checked. The setup of a data pin's rise is its late rise. An "
             "endpoint with no checked transition is unconstrained.", ""]
    rows = []
    names = sorted(set().union(*(timing.endpoint_names() for timing in timings.values())),
                   key=_natural)
    for name in names:
        row = [name]
        for analysis in ANALYSES:
            edges = sorted({path.edge for timing in timings.values() for path in timing.paths
                            if path.endpoint == name and path.analysis == analysis},
                           key=EDGES.index)
            row.append(", ".join(edges) or "none")
            for corner in CORNERS:
                worst = worst_of([path for path in timings[corner].paths
                                  if path.endpoint == name and path.analysis == analysis])
                row.append(ps(worst.slack) if worst else "-")
        rows.append(row)
    lines += table(("endpoint", "setup edges", f"setup {CORNERS[0]} (ps)",
                    f"setup {CORNERS[1]} (ps)", "hold edges", f"hold {CORNERS[0]} (ps)",
                    f"hold {CORNERS[1]} (ps)"), rows) + [""]
    return lines


def _limit_section(timings):
    lines = ["## 8. Slew and capacitance limits", "",
             "The max slew and max capacitance limits of the Liberty are checked at every pin, "
             "and the worst pin of each is given below.", ""]
    rows = []
    for corner in CORNERS:
        for limit in timings[corner].limits:
            # ns to ps and pF to fF
            unit = "ps" if limit.check == "max slew" else "fF"
            rows.append((corner, limit.check, f"{limit.pin} {limit.edge}".strip(),
                         f"{limit.limit * 1000:.1f} {unit}", f"{limit.value * 1000:.1f} {unit}",
                         f"{limit.slack * 1000:.1f} {unit}"))
    lines += table(("corner", "check", "pin", "limit", "value", "slack"), rows)
    return lines


def _natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


# ------------------------------------------------------------------ command

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cladomo.blocktiming",
        description="OpenSTA timing of the routed block at both corners, written as Markdown.")
    parser.add_argument("--lib-dir", default="build/lib", help="folder of cladomo_CORNER.lib")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--sdc", default=SDC)
    parser.add_argument("--spef", default=SPEF)
    parser.add_argument("--no-spef", action="store_true",
                        help="time with the SDC's net loads alone, without a SPEF")
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--script", default=SCRIPT)
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--work", default=WORK, help="folder for the OpenSTA logs")
    parser.add_argument("--sta", default="sta", help="OpenSTA program")
    args = parser.parse_args(argv)

    output = Path(args.output)
    output.unlink(missing_ok=True)
    spef = None if args.no_spef else Path(args.spef)
    liberty = {corner: Path(args.lib_dir) / LIBERTY.format(corner=corner) for corner in CORNERS}
    try:
        timings = {}
        for corner in CORNERS:
            inputs = Inputs(liberty[corner], Path(args.netlist), Path(args.sdc), spef,
                            args.design, Path(args.script))
            timing = run_corner(corner, inputs, args.work, args.sta)
            timing.ck_slew_limit = ck_slew_limit(liberty[corner])
            trouble = input_problems(timing)
            if trouble:
                raise BlockTimingError(f"{corner}: " + "; ".join(trouble))
            timings[corner] = timing
        clocks = {(timing.clock.name, timing.clock.period) for timing in timings.values()}
        if len(clocks) != 1:
            raise BlockTimingError(f"the corners disagree on the clock: {sorted(clocks)}")
        run = {"commit": git_revision(),
               "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
               "netlist": shown(args.netlist), "sdc": shown(args.sdc),
               "spef": shown(spef) if spef else None,
               "liberty": {corner: shown(path) for corner, path in liberty.items()}}
        text = report(timings, run)
    except (BlockTimingError, LibertyError) as error:
        print(f"blocktiming: {error}", file=sys.stderr)
        return 1

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    failed = [item for corner in CORNERS for item in problems(timings[corner])]
    for corner in CORNERS:
        timing = timings[corner]
        worst = [("setup", timing.worst("max")), ("late rise", timing.worst_late_rise()),
                 ("hold", timing.worst("min"))]
        text = [f"worst {name} {ps(path.slack)} ps at {path.endpoint}"
                for name, path in worst if path is not None]
        pulse = worst_pulse(timing)
        if pulse is not None:
            text.append(f"minimum CK {pulse.sense} slack {ps(pulse.slack)} ps at {pulse.pin}")
        for name, limit in (("CK slew", worst_clock_slew(timing)),
                            ("clock-path cap", cap_check(timing))):
            if limit is not None:
                text.append(f"{name} slack {ps(limit.slack)} ps at {limit.pin}")
        print(f"{corner}: " + ", ".join(text))
    for item in failed:
        print(f"blocktiming: {item}", file=sys.stderr)
    print(output)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
