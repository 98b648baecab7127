# ----------------------------------------------------------------------------
# discipline.py    domino rules of use on a block's netlist
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from cladomo import libparse
from cladomo.libparse import LibertyError
from cladomo.verilog import Function, VerilogError, domino_clock


class DisciplineError(Exception):
    """An input that cannot be read, so nothing can be judged."""

    def __init__(self, path, line, message):
        self.path = None if path is None else str(path)
        self.line = line
        where = f"{self.path}:{line}" if line else self.path
        super().__init__(f"{where}: {message}" if where else message)


# ------------------------------------------------------------------ cells

DOMINO, REGISTER, TIE, BUFFER, INVERTER, STATIC, SEQUENTIAL, PHYSICAL, CLOCKED = (
    "domino", "register", "tie", "buffer", "inverter", "static", "sequential", "physical", "clocked")


@dataclass
class Model:
    name: str
    kind: str
    source: str
    line: int
    inputs: list
    outputs: dict
    power: set
    clocks: list = field(default_factory=list)
    data: list = field(default_factory=list)
    buffered: dict = field(default_factory=dict)
    inverted: dict = field(default_factory=dict)
    clock_pin: str = None
    clock_edge: str = None
    asynchronous: list = field(default_factory=list)
    clocked_on: str = None

    def where(self):
        return f"{self.source}:{self.line}"

    def signature(self):
        return (self.kind, tuple(self.inputs), tuple(sorted(self.outputs)), tuple(self.clocks),
                tuple(sorted(self.buffered.items())), tuple(sorted(self.inverted.items())),
                self.clock_pin, self.clock_edge, tuple(self.asynchronous))


def _names(node):
    if isinstance(node, str):
        return set() if node.startswith("1'b") else {node}
    if node[0] == "~":
        return _names(node[1])
    found = set()
    for term in node[1]:
        found |= _names(term)
    return found


def _function(text, names, where):
    try:
        return Function(text, names, where)
    except VerilogError as error:
        raise DisciplineError(where, None, str(error).split(": ", 1)[-1]) from None


def _single(function, pin):
    """'buffer', 'inverter' or None for a function of the one input PIN."""
    values = (function.value({pin: 0}), function.value({pin: 1}))
    return {(0, 1): BUFFER, (1, 0): INVERTER}.get(values)


def _edge(text, inputs, where):
    """Clock pin and edge of a clocked_on expression: CLK is the rise, !CLK the fall."""
    tree = _function(text, inputs, where).tree
    if isinstance(tree, str) and not tree.startswith("1'b"):
        return tree, "rise"
    if tree[0] == "~" and isinstance(tree[1], str) and not tree[1].startswith("1'b"):
        return tree[1], "fall"
    return None, None


def classify(cell):
    """Model of one Liberty cell group."""
    where = f"{cell.path}:{cell.line}"
    directions = {}
    for pin_name, group in libparse.pins(cell):
        direction = group.attr("direction")
        if direction not in ("input", "output", "inout", "internal"):
            raise DisciplineError(cell.path, group.line,
                                  f"cell {cell.name} pin {pin_name} has direction {direction!r}")
        directions[pin_name] = (direction, group)
    inputs = [name for name, (direction, _) in directions.items() if direction == "input"]
    outputs = {name: group.attr("function") for name, (direction, group) in directions.items()
               if direction in ("output", "inout")}
    power = {name for group in cell.subgroups("pg_pin") for name in group.args}
    model = Model(cell.name, STATIC, cell.path, cell.line, inputs, outputs, power)

    if not directions:
        model.kind = PHYSICAL
        return model

    registers = cell.subgroups("ff")
    others = [group for group in cell.groups
              if group.kind in ("ff_bank", "latch", "latch_bank", "statetable")]
    if registers or others:
        model.kind = SEQUENTIAL
        if len(registers) == 1 and not others:
            register = registers[0]
            clocked_on = register.attr("clocked_on")
            if clocked_on is None:
                raise register.error(f"cell {cell.name} has an ff group without clocked_on")
            model.clock_pin, model.clock_edge = _edge(clocked_on, inputs, where)
            model.clocked_on = clocked_on
            if model.clock_pin is not None:
                model.kind = REGISTER
            for kind in ("clear", "preset"):
                text = register.attr(kind)
                if text is not None:
                    for name in sorted(_names(_function(text, inputs, where).tree)):
                        model.asynchronous.append((name, kind))
        return model

    functions = {}
    for name, text in outputs.items():
        if text is not None:
            functions[name] = _function(text, inputs, f"{where} pin {name}")

    # A clock pin in the function without its evaluate arc is more likely a
    # broken domino model than a static cell, so such a cell is not judged.
    try:
        clock = domino_clock(cell, where)
    except VerilogError as error:
        raise DisciplineError(cell.path, cell.line, str(error).split(": ", 1)[-1]) from None
    if clock is not None:
        model.clocks.append(clock)
        evaluates = any(libparse.timing_type(timing) == "rising_edge"
                        for name in outputs for timing in libparse.timings(directions[name][1], clock))
        model.kind = DOMINO if evaluates else CLOCKED
        model.data = [name for name in inputs if name != clock] if evaluates else []
        return model

    if not inputs and functions and len(functions) == len(outputs) and all(
            not _names(function.tree) for function in functions.values()):
        model.kind = TIE
        return model

    if len(inputs) == 1:
        for name, function in functions.items():
            if directions[name][1].attr("three_state") is not None:
                continue
            found = _single(function, inputs[0])
            if found == BUFFER:
                model.buffered[name] = inputs[0]
            elif found == INVERTER:
                model.inverted[name] = inputs[0]
        if model.buffered and len(model.buffered) == len(outputs):
            model.kind = BUFFER
        elif model.inverted and len(model.inverted) == len(outputs):
            model.kind = INVERTER
    return model


def read_libraries(paths):
    """Models of every cell of the Liberty files; a cell given twice must read the same."""
    if not paths:
        raise DisciplineError("--lib", None, "no Liberty file is given")
    models = {}
    for path in paths:
        try:
            library = libparse.read(path)
        except LibertyError as error:
            raise DisciplineError(error.path, error.line, error.message) from None
        for cell in library.subgroups("cell"):
            try:
                model = classify(cell)
            except LibertyError as error:
                raise DisciplineError(error.path, error.line, error.message) from None
            known = models.get(cell.name)
            if known is not None and known.signature() != model.signature():
                raise DisciplineError(model.source, model.line,
                                      f"cell {cell.name} reads as {model.kind} here and as "
                                      f"{known.kind} in {known.where()}")
            models.setdefault(cell.name, model)
    return models


# ------------------------------------------------------------------ OpenSTA

SCRIPT = Path(__file__).with_name("discipline.tcl")
STA_SECONDS = 120

PIN_DIRECTIONS = {"input", "output", "tristate", "bidirect", "internal", "power", "ground", "unknown"}
DRIVING = {"output", "tristate", "bidirect"}
VALUES = {"0", "1", "X", "R", "F"}


def run_sta(netlist_path, sdc_path, lib_paths, design=None, program="sta"):
    """Lines that discipline.tcl prints once OpenSTA has read every input without a complaint."""
    found = shutil.which(program)
    if found is None:
        raise DisciplineError(None, None, f"OpenSTA ({program}) is not on PATH")
    for what, path in (("netlist", netlist_path), ("SDC", sdc_path)):
        if not Path(path).is_file():
            raise DisciplineError(path, None, f"{what} does not exist")

    environment = {key: value for key, value in os.environ.items() if not key.startswith("CLADOMO_")}
    environment.update(CLADOMO_LIBERTY="\n".join(str(Path(path).resolve()) for path in lib_paths),
                       CLADOMO_NETLIST=str(Path(netlist_path).resolve()),
                       CLADOMO_SDC=str(Path(sdc_path).resolve()), CLADOMO_DESIGN=design or "")
    with tempfile.TemporaryDirectory(prefix="discipline-") as work:
        try:
            done = subprocess.run([found, "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=work,
                                  env=environment, capture_output=True, text=True, timeout=STA_SECONDS)
        except subprocess.TimeoutExpired:
            raise DisciplineError(None, None, f"OpenSTA did not finish in {STA_SECONDS} s") from None

    # A warning may mean a dropped pin or instance, so it stops the check like an error.
    lines = done.stdout.splitlines()
    complaints = [line for line in lines if line.startswith(("Error", "Warning"))]
    complaints += [line for line in done.stderr.splitlines() if line.strip()]
    if complaints:
        raise DisciplineError(None, None, f"OpenSTA: {complaints[0]}")
    if done.returncode != 0:
        raise DisciplineError(None, None, f"OpenSTA exited with code {done.returncode}")
    return lines


# ------------------------------------------------------------------ netlist

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)


@dataclass
class Netlist:
    path: str
    ports: dict
    nets: dict
    instances: list
    constants: dict


def read_records(lines, netlist_path):
    """Netlist and write_sdc lines from the records of discipline.tcl."""
    ports, nets, instances, constants, sdc = {}, {}, [], {}, []
    ended = False
    for number, line in enumerate(lines, 1):
        fields = line.split("\t")
        kind, count = fields[0], len(fields)
        if ended:
            readable = False
        elif kind == "sdc" and count >= 2:
            sdc.append(line.split("\t", 1)[1])
            continue
        elif kind == "port":
            readable = count == 4 and fields[1] not in ports and fields[2] in PIN_DIRECTIONS
            if readable:
                ports[fields[1]] = fields[2]
                nets[fields[1]] = fields[3] or None
        elif kind == "instance":
            readable = count == 3 and all(fields[1:])
            if readable:
                instances.append(Instance(fields[1], fields[2]))
        elif kind == "pin":
            instance = instances[-1] if instances else None
            readable = (count == 6 and instance is not None and fields[1] == instance.name
                        and fields[2] and fields[2] not in instance.pins
                        and fields[3] in PIN_DIRECTIONS and fields[5] in VALUES)
            if readable:
                instance.pins[fields[2]] = fields[4] or None
                instance.directions[fields[2]] = fields[3]
                if fields[4] and fields[5] in ("0", "1"):
                    constants[fields[4]] = int(fields[5])
        else:
            readable = kind == "end" and count == 1
            ended = readable
        if not readable:
            raise DisciplineError(None, None, f"line {number} of OpenSTA's records cannot be read: {line!r}")
    if not ended:
        raise DisciplineError(None, None, "OpenSTA stopped before the end of its records")
    if len({instance.name for instance in instances}) != len(instances):
        raise DisciplineError(None, None, "OpenSTA lists an instance twice")
    return Netlist(str(netlist_path), ports, nets, instances, constants), sdc


# ------------------------------------------------------------------ SDC

@dataclass
class Clock:
    name: str
    ports: list


@dataclass
class InputDelay:
    clock: str
    edge: str


@dataclass
class Constraints:
    path: str
    clocks: dict
    delays: dict

    def clock_of_port(self, port):
        found = [clock for clock in self.clocks.values() if port in clock.ports]
        return found[0] if found else None


# Commands that cannot move a clock root or a launch edge, as write_sdc gives them.
IGNORED = {
    "current_design", "set_propagated_clock", "set_input_transition", "set_output_delay",
    "set_load", "set_driving_cell", "set_max_transition", "set_max_capacitance",
    "set_min_capacitance", "set_max_fanout", "set_fanout_load", "set_clock_uncertainty",
    "set_clock_transition", "set_clock_latency", "set_timing_derate", "set_false_path",
    "set_multicycle_path", "set_max_delay", "set_min_delay", "set_units", "set_cmd_units",
    "set_wire_load_model", "set_wire_load_mode", "set_wire_load_selection_group",
    "set_operating_conditions", "set_max_area", "set_clock_groups", "group_path",
    "set_ideal_network", "set_ideal_net", "set_dont_touch", "set_dont_use", "set_case_analysis",
    "set_disable_timing", "set_max_dynamic_power", "set_max_leakage_power", "set_logic_zero",
    "set_logic_one", "set_logic_dc", "set_resistance", "set_port_fanout_number", "set_min_pulse_width",
    "set_max_time_borrow", "set_data_check", "set_clock_gating_check", "set_voltage",
    "set_level_shifter_strategy", "set_level_shifter_threshold",
}

OBJECT = re.compile(r"\[get_(\w+) \{([^{}]*)\}\]")


def _commands(lines):
    """write_sdc commands with their continued lines joined."""
    commands = []
    current = ""
    for line in lines:
        current += line
        if current.endswith("\\"):
            current = current[:-1] + " "
            continue
        if current.strip() and not current.lstrip().startswith("#"):
            commands.append(current.strip())
        current = ""
    if current:
        commands.append(current.strip())
    return commands


def _words(command):
    """Words of a command; a word in brackets or braces keeps its spaces."""
    words = []
    depth = 0
    start = None
    for position, character in enumerate(command):
        if character in "[{":
            depth += 1
        elif character in "]}":
            depth -= 1
            if depth < 0:
                return None
        if character.isspace() and depth == 0:
            if start is not None:
                words.append(command[start:position])
                start = None
        elif start is None:
            start = position
    if depth != 0:
        return None
    if start is not None:
        words.append(command[start:])
    return words


def _objects(word):
    """(kind, name) of each object of [get_ports {A}] or [list [get_ports {A}] ...], or None."""
    listed = re.fullmatch(r"\[list\s+(.*)\]", word, re.DOTALL)
    text = listed.group(1) if listed else word
    found = []
    position = 0
    for match in OBJECT.finditer(text):
        if text[position:match.start()].strip():
            return None
        found.append((match.group(1), match.group(2)))
        position = match.end()
    if not found or text[position:].strip():
        return None
    return found


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


class _SdcReader:
    """Clocks and input delays of OpenSTA's write_sdc, which gives one input delay a line."""

    def __init__(self, path, ports):
        self.path = str(path)
        self.ports = ports
        self.clocks = {}
        self.delays = {}

    def fail(self, command, message):
        return DisciplineError(self.path, None, f"{message} (write_sdc: {command})")

    def options(self, name, words, command, valued, flags):
        given = {}
        positional = []
        index = 0
        while index < len(words):
            word = words[index]
            if word.startswith("-") and not _is_number(word):
                if word in valued and index + 1 < len(words):
                    given[word] = words[index + 1]
                    index += 2
                    continue
                if word in flags:
                    given[word] = True
                    index += 1
                    continue
                raise self.fail(command, f"{name} option {word} is not read by the discipline check")
            positional.append(word)
            index += 1
        return given, positional

    def objects(self, word, kind, command, what):
        found = _objects(word)
        if found is None:
            raise self.fail(command, f"{what} cannot be read")
        names = []
        for found_kind, name in found:
            if found_kind != kind:
                raise self.fail(command, f"{what} names {found_kind}, not {kind}")
            if kind == "ports" and name not in self.ports:
                raise self.fail(command, f"{what} names port {name}, which the netlist does not have")
            if kind == "clocks" and name not in self.clocks:
                raise self.fail(command, f"{what} names clock {name}, which is not created")
            names.append(name)
        return names

    def read(self, lines):
        for command in _commands(lines):
            words = _words(command)
            if not words:
                raise self.fail(command, "the command cannot be read")
            if words[0] == "create_clock":
                self.create_clock(words[1:], command)
            elif words[0] == "set_input_delay":
                self.set_input_delay(words[1:], command)
            elif words[0] not in IGNORED:
                raise self.fail(command, f"command {words[0]} is not read by the discipline check, "
                                         "and it may change a clock or a launch edge")
        if not any(clock.ports for clock in self.clocks.values()):
            raise DisciplineError(self.path, None, "no create_clock names a port of the netlist")
        return Constraints(self.path, self.clocks, self.delays)

    def create_clock(self, words, command):
        given, positional = self.options("create_clock", words, command,
                                         ("-name", "-period", "-waveform", "-comment"), ("-add",))
        if "-add" in given:
            raise self.fail(command, "create_clock -add puts two clocks on one source, "
                                     "which the discipline check does not read")
        name = given.get("-name", "").strip("{}")
        if not name or len(positional) > 1:
            raise self.fail(command, "create_clock needs a name and at most one source list")
        ports = self.objects(positional[0], "ports", command, "create_clock source") if positional else []
        for clock in self.clocks.values():
            taken = set(clock.ports) & set(ports)
            if taken:
                raise self.fail(command, f"port {sorted(taken)[0]} already carries clock {clock.name}")
        self.clocks[name] = Clock(name, ports)

    def set_input_delay(self, words, command):
        given, positional = self.options(
            "set_input_delay", words, command, ("-clock",),
            ("-clock_fall", "-rise", "-fall", "-max", "-min", "-add_delay",
             "-network_latency_included", "-source_latency_included"))
        if len(positional) != 2 or not _is_number(positional[0]):
            raise self.fail(command, "set_input_delay needs a delay and a port list")
        ports = self.objects(positional[1], "ports", command, "set_input_delay port list")
        clock = None
        if "-clock" in given:
            clocks = self.objects(given["-clock"], "clocks", command, "set_input_delay -clock")
            if len(clocks) != 1:
                raise self.fail(command, "set_input_delay -clock must name one clock")
            clock = clocks[0]
        delay = InputDelay(clock, "fall" if "-clock_fall" in given else "rise")
        for port in ports:
            self.delays.setdefault(port, []).append(delay)


def read_constraints(lines, path, netlist):
    return _SdcReader(path, netlist.ports).read(lines)


# ------------------------------------------------------------------ check

@dataclass
class Driver:
    kind: str
    name: str
    instance: Instance = None
    model: Model = None
    value: int = None

    def label(self):
        if self.kind == "pin":
            return f"{self.instance.name}/{self.name} ({self.instance.cell})"
        if self.kind == "port":
            return f"port {self.name}"
        return f"the constant 1'b{self.value} on net {self.name}"


@dataclass
class Refusal:
    instance: str
    pin: str
    reason: str

    def __str__(self):
        return f"refused  {self.instance}/{self.pin}  {self.reason}"


class Check:

    def __init__(self, netlist, constraints, models):
        self.netlist = netlist
        self.constraints = constraints
        self.models = models
        self.drivers = {}
        self.dominoes = []
        self.clocks = {}
        self.refusals = []
        self.pins = 0

        for port, direction in netlist.ports.items():
            net = netlist.nets[port]
            if direction in ("input", "bidirect") and net is not None:
                self.drivers.setdefault(net, []).append(Driver("port", port))

        for instance in netlist.instances:
            model = models.get(instance.cell)
            if model is None:
                raise DisciplineError(netlist.path, None,
                                      f"cell {instance.cell} of instance {instance.name} is in no "
                                      "Liberty file given")
            if model.kind == CLOCKED:
                raise DisciplineError(netlist.path, None,
                                      f"instance {instance.name} is a {instance.cell}, whose clock pin "
                                      f"{model.clocks[0]} is in its function with no rising_edge arc "
                                      f"from it ({model.where()}), so it is neither a domino cell nor "
                                      "a register")
            known = set(model.inputs) | set(model.outputs) | model.power
            # OpenSTA gives the state variables of an ff or latch group as internal pins.
            for pin, net in instance.pins.items():
                if instance.directions[pin] == "internal" and net is None:
                    continue
                if pin not in known:
                    raise DisciplineError(netlist.path, None,
                                          f"instance {instance.name} has pin {pin}, which "
                                          f"cell {instance.cell} does not have ({model.where()})")
                if net is not None and instance.directions[pin] in DRIVING:
                    self.drivers.setdefault(net, []).append(Driver("pin", pin, instance, model))
            if model.kind == DOMINO:
                self.dominoes.append((instance, model))

        # A netlist constant is a net that OpenSTA holds at 0 or 1 with no driver.
        for net, value in netlist.constants.items():
            if net not in self.drivers:
                self.drivers[net] = [Driver("const", net, value=value)]

    # tracing

    def source(self, instance, pin, inverting=False):
        """Driver of a pin's net looked back through buffers (and inverters when asked),
        with the number of inversions passed, or the reason why there is none."""
        net = instance.pins.get(pin)
        if net is None:
            return None, 0, "is not connected"
        inversions = 0
        seen = set()
        while True:
            if net in seen:
                return None, 0, f"lies on a loop of buffers through net {net}"
            seen.add(net)
            drivers = self.drivers.get(net, [])
            if not drivers:
                return None, 0, f"is on net {net}, which has no driver"
            if len(drivers) > 1:
                names = ", ".join(driver.label() for driver in drivers)
                return None, 0, f"is on net {net}, which has {len(drivers)} drivers ({names})"
            driver = drivers[0]
            if driver.kind != "pin":
                return driver, inversions, None
            through = driver.model.buffered.get(driver.name) if driver.model.kind == BUFFER else None
            if through is None and inverting and driver.model.kind == INVERTER:
                through = driver.model.inverted.get(driver.name)
                inversions += 1
            if through is None:
                return driver, inversions, None
            net = driver.instance.pins.get(through)
            if net is None:
                return None, 0, f"comes from {driver.label()}, whose input {through} is not connected"

    def roots(self):
        ports = [f"port {port}" for clock in self.constraints.clocks.values() for port in clock.ports]
        return " or ".join(ports)

    def clock_root(self, instance, pin):
        """Clock that a domino clock pin traces to through buffers, or the reason."""
        driver, _, reason = self.source(instance, pin)
        if driver is None:
            return None, f"{reason}, so it does not trace to the clock root ({self.roots()})"
        if driver.kind == "port":
            clock = self.constraints.clock_of_port(driver.name)
            if clock is not None:
                return clock, None
            return None, (f"traces to port {driver.name}, which no create_clock names, "
                          f"not to the clock root ({self.roots()})")
        kind = "the inverting cell " if driver.kind == "pin" and driver.model.kind == INVERTER else ""
        return None, f"traces to {kind}{driver.label()}, not to the clock root ({self.roots()})"

    def domino_clocks(self, instance, model):
        """Clock of each clock pin of a domino instance, with the reason where there is none."""
        if instance.name not in self.clocks:
            found = []
            for pin in model.clocks:
                clock, reason = self.clock_root(instance, pin)
                if clock is not None and found and found[0][1] is not None \
                        and found[0][1].name != clock.name:
                    clock, reason = None, (f"traces to clock {clock.name}, while {found[0][0]} "
                                           f"traces to {found[0][1].name}")
                found.append((pin, clock, reason))
            self.clocks[instance.name] = found
        return self.clocks[instance.name]

    def domino_clock(self, instance, model):
        found = self.domino_clocks(instance, model)
        if any(clock is None for _, clock, _ in found):
            return None
        return found[0][1]

    def register_launch(self, driver):
        """Clock and edge on which a register's output moves, or the reason."""
        model, instance = driver.model, driver.instance
        source, inversions, reason = self.source(instance, model.clock_pin, inverting=True)
        if source is None:
            return None, None, f"its clock pin {model.clock_pin} {reason}"
        clock = self.constraints.clock_of_port(source.name) if source.kind == "port" else None
        if clock is None:
            return None, None, (f"its clock pin {model.clock_pin} traces to {source.label()}, "
                                "not to a clock root")
        edge = model.clock_edge
        if inversions % 2:
            edge = "fall" if edge == "rise" else "rise"
        return clock, edge, None

    def port_reason(self, port, clock):
        """None when the SDC launches the port on the fall of the clock, else the reason."""
        if self.constraints.clock_of_port(port) is not None:
            return f"comes from the clock port {port}"
        delays = self.constraints.delays.get(port)
        if not delays:
            return f"comes from port {port}, which has no set_input_delay in the SDC"
        for delay in delays:
            where = Path(self.constraints.path).name
            if delay.clock is None:
                return f"comes from port {port}, whose set_input_delay ({where}) names no clock"
            if clock is not None and delay.clock != clock.name:
                return f"comes from port {port}, launched by clock {delay.clock} ({where}), not {clock.name}"
            if delay.edge != "fall":
                return f"comes from port {port}, which the SDC launches on the rise of {delay.clock} ({where})"
        return None

    def held_reason(self, instance, pin, clock):
        """None when an asynchronous pin cannot move while the clock is high, else the reason."""
        driver, _, reason = self.source(instance, pin)
        if driver is None:
            return reason
        if driver.kind == "pin" and driver.model.kind == TIE:
            return None
        if driver.kind == "port":
            return self.port_reason(driver.name, clock)
        return f"comes from {driver.label()}"

    # rules

    def data_reason(self, instance, pin, clock):
        """None when a domino data input cannot fall while its clock is high, else the reason."""
        driver, _, reason = self.source(instance, pin)
        if driver is None:
            return reason
        if driver.kind == "const":
            return f"comes from {driver.label()}, which no tie cell drives"
        if driver.kind == "port":
            return self.port_reason(driver.name, clock)

        model = driver.model
        if model.kind == TIE:
            return None

        if model.kind == DOMINO:
            source_clock = self.domino_clock(driver.instance, model)
            # A source stage whose own clock pin is refused is not refused again here.
            if source_clock is None or clock is None or source_clock.name == clock.name:
                return None
            return (f"comes from the domino output {driver.label()} of clock "
                    f"{source_clock.name}, not {clock.name}")

        if model.kind == INVERTER:
            before, _, _ = self.source(driver.instance, model.inverted[driver.name])
            if before is not None and before.kind == "pin" and before.model.kind == DOMINO:
                return (f"is driven by the inverting cell {driver.label()} between domino stages "
                        f"(its input comes from {before.instance.name}/{before.name}), so it falls "
                        "while CK is high")
            return f"comes from the inverting cell {driver.label()}"

        if model.kind == REGISTER:
            source_clock, edge, reason = self.register_launch(driver)
            label = f"register {driver.label()}, clocked on {model.clocked_on}"
            if source_clock is None:
                return f"comes from {label}; {reason}"
            if clock is not None and source_clock.name != clock.name:
                return f"comes from {label}, launched by clock {source_clock.name}, not {clock.name}"
            if edge != "fall":
                return f"comes from {label}, launched on the rise of {source_clock.name}"
            for name, kind in model.asynchronous:
                reason = self.held_reason(driver.instance, name, source_clock)
                if reason is not None:
                    return (f"comes from {label}, whose asynchronous {kind} pin {name} {reason}, "
                            f"so the {kind} can move the output while {source_clock.name} is high")
            return None

        kinds = {BUFFER: "buffer", STATIC: "static cell", SEQUENTIAL: "sequential cell",
                 PHYSICAL: "physical cell"}
        return (f"comes from the {kinds[model.kind]} {driver.label()}, not from a domino output, "
                "a tie cell, or a port or register launched on the CK fall")

    def run(self):
        for instance, model in self.dominoes:
            for pin, clock, reason in self.domino_clocks(instance, model):
                self.pins += 1
                if clock is None:
                    self.refusals.append(Refusal(instance.name, pin, f"clock pin {reason}"))
            clock = self.domino_clock(instance, model)
            for pin in model.data:
                self.pins += 1
                reason = self.data_reason(instance, pin, clock)
                if reason is not None:
                    self.refusals.append(Refusal(instance.name, pin, f"data input {reason}"))
        return self.refusals


def check(netlist_path, sdc_path, lib_paths, design=None, program="sta"):
    """Refusals, domino cell count and pin count of one block."""
    models = read_libraries(lib_paths)
    lines = run_sta(netlist_path, sdc_path, lib_paths, design, program)
    netlist, written = read_records(lines, netlist_path)
    constraints = read_constraints(written, sdc_path, netlist)
    judge = Check(netlist, constraints, models)
    if not judge.dominoes:
        raise DisciplineError(netlist_path, None,
                              "holds no domino cell of the Liberty given, so nothing is checked")
    refusals = judge.run()
    return refusals, len(judge.dominoes), judge.pins


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cladomo.discipline",
        description="Refuse domino inputs that may fall while CK is high, and CK pins off the clock root.")
    parser.add_argument("--netlist", required=True, help="final structural Verilog of the block")
    parser.add_argument("--design", help="top module, needed when the netlist declares more than one")
    parser.add_argument("--sdc", required=True, help="the block's SDC")
    parser.add_argument("--lib", required=True, action="append", help="Liberty file, given once or more")
    args = parser.parse_args(argv)
    try:
        refusals, cells, pins = check(args.netlist, args.sdc, args.lib, args.design)
    except DisciplineError as error:
        print(f"discipline: {error}", file=sys.stderr)
        print("discipline: not judged")
        return 2
    for refusal in refusals:
        print(refusal)
    print(f"discipline: {cells} domino cells, {pins} domino pins, {len(refusals)} refused")
    return 1 if refusals else 0


if __name__ == "__main__":
    sys.exit(main())
