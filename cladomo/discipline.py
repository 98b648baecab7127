# ----------------------------------------------------------------------------
# discipline.py    domino rules of use on a block's netlist
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cladomo import libparse
from cladomo.libparse import LibertyError
from cladomo.verilog import Function, VerilogError


class DisciplineError(Exception):
    """An input that cannot be read, so nothing can be judged."""

    def __init__(self, path, line, message):
        self.path = str(path)
        self.line = line
        where = f"{self.path}:{line}" if line else self.path
        super().__init__(f"{where}: {message}")


def _text(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise DisciplineError(path, None, f"{what} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DisciplineError(path, None, f"{what} cannot be read ({error})") from None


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

    for pin_name in inputs:
        group = directions[pin_name][1]
        if group.attr("clock") != "true":
            continue
        named = any(pin_name in _names(function.tree) for function in functions.values())
        evaluates = any(libparse.timing_type(timing) == "rising_edge"
                        for name in outputs for timing in libparse.timings(
                            directions[name][1], pin_name))
        if named and evaluates:
            model.clocks.append(pin_name)
    if model.clocks:
        model.kind = DOMINO
        model.data = [name for name in inputs if name not in model.clocks]
        return model

    # A clock pin in the function without its evaluate arc is more likely a
    # broken domino model than a static cell, so such a cell is not judged.
    for pin_name in inputs:
        if directions[pin_name][1].attr("clock") == "true" and any(
                pin_name in _names(function.tree) for function in functions.values()):
            model.kind = CLOCKED
            model.clocks.append(pin_name)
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


# ------------------------------------------------------------------ netlist

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict
    line: int


@dataclass
class Netlist:
    path: str
    module: str
    ports: dict
    instances: list
    constants: dict
    parent: dict

    def net(self, name):
        """The net that NAME is joined to by assigns."""
        while self.parent.get(name, name) != name:
            name = self.parent[name]
        return name


VERILOG_TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<comment>//[^\n]*|/\*.*?\*/)
    | (?P<escaped>\\\S+)
    | (?P<constant>\d*'[bBdDhHoO][0-9a-fA-FxXzZ_]+)
    | (?P<number>\d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<punct>[()\[\]{},;.:=\#])
    | (?P<bad>.)
""", re.VERBOSE | re.DOTALL)

DIRECTIONS = ("input", "output", "inout")

BEHAVIOURAL = {
    "reg", "integer", "real", "time", "parameter", "localparam", "defparam", "genvar", "generate",
    "endgenerate", "always", "initial", "function", "task", "specify", "supply0", "supply1", "tri",
    "tri0", "tri1", "wand", "wor", "trireg", "logic", "primitive", "not", "buf", "and", "or", "nand",
    "nor", "xor", "xnor", "bufif0", "bufif1", "notif0", "notif1", "pullup", "pulldown",
}


class _VerilogReader:

    def __init__(self, text, path):
        self.path = str(path)
        self.tokens = []
        line = 1
        for match in VERILOG_TOKEN.finditer(text):
            kind = match.lastgroup
            value = match.group(kind)
            if kind == "bad":
                if value == "/" and text.startswith("/*", match.start()):
                    raise DisciplineError(path, line, "comment is not closed")
                raise DisciplineError(path, line, f"unexpected character {value!r}")
            if kind not in ("space", "comment"):
                if kind == "escaped":
                    kind, value = "name", value[1:]
                self.tokens.append((kind, value, line))
            line += value.count("\n") if kind in ("space", "comment") else 0
        self.index = 0
        self.last_line = line

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "end of file", self.last_line)

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def fail(self, token, message):
        return DisciplineError(self.path, token[2], message)

    def expect(self, value, after):
        token = self.take()
        if token[0] != "punct" or token[1] != value:
            raise self.fail(token, f"expected '{value}' after {after}, found {token[1]!r}")
        return token

    def name(self, what):
        token = self.take()
        if token[0] != "name":
            raise self.fail(token, f"expected {what}, found {token[1]!r}")
        return token

    def number(self, what):
        token = self.take()
        if token[0] != "number":
            raise self.fail(token, f"expected {what}, found {token[1]!r}")
        return int(token[1])

    # module

    def read(self):
        token = self.take()
        if token[1] != "module":
            raise self.fail(token, f"expected 'module', found {token[1]!r}")
        self.module = self.name("a module name")[1]
        self.buses = {}
        self.ports = {}
        self.declared = set()
        self.order = []
        self.instances = []
        self.names = set()
        self.assigns = []
        if self.peek()[1] == "#":
            raise self.fail(self.peek(), f"module {self.module} has parameters, which are not read")
        if self.peek()[1] == "(":
            self.take()
            self.port_list()
        self.expect(";", f"the ports of module {self.module}")

        while True:
            token = self.peek()
            if token[1] == "endmodule" and token[0] == "name":
                self.take()
                break
            if token[0] == "end":
                raise self.fail(token, f"module {self.module} has no endmodule")
            if token[0] == "name" and token[1] in DIRECTIONS:
                self.take()
                self.declaration(token[1])
            elif token[0] == "name" and token[1] == "wire":
                self.take()
                self.declaration("wire")
            elif token[0] == "name" and token[1] == "assign":
                self.take()
                self.assign()
            elif token[0] == "name" and token[1] in BEHAVIOURAL:
                raise self.fail(token, f"'{token[1]}' is not read; the netlist must be structural, "
                                       "of cell instances, wires and assigns")
            elif token[0] == "name" and token[1] not in ("module", "endmodule"):
                self.instance()
            else:
                raise self.fail(token, f"expected a declaration, assign, instance or endmodule, "
                                       f"found {token[1]!r}")

        token = self.peek()
        if token[0] != "end":
            if token[1] == "module":
                raise self.fail(token, "a second module follows; only a flat netlist of one "
                                       "module is read")
            raise self.fail(token, f"text after endmodule: {token[1]!r}")
        for name in self.order:
            if name not in self.ports:
                raise DisciplineError(self.path, None,
                                      f"port {name} of module {self.module} has no direction")
        return self.finish()

    def port_list(self):
        if self.peek()[1] == ")":
            self.take()
            return
        direction = None
        while True:
            token = self.peek()
            if token[0] == "name" and token[1] in DIRECTIONS:
                self.take()
                direction = token[1]
                if self.peek()[1] in ("wire", "reg"):
                    if self.take()[1] == "reg":
                        raise self.fail(token, "a reg port is not structural")
                width = self.range_of() if self.peek()[1] == "[" else None
            token = self.name("a port name")
            self.order.append(token[1])
            if direction is not None:
                self.declare(token, direction, width)
            separator = self.take()
            if separator[1] == ")":
                return
            if separator[1] != ",":
                raise self.fail(separator, f"expected ',' or ')' in the port list, found {separator[1]!r}")

    def range_of(self):
        self.expect("[", "a declaration")
        high = self.number("the high bit of a range")
        self.expect(":", "the high bit of a range")
        low = self.number("the low bit of a range")
        self.expect("]", "a range")
        return (high, low)

    def declare(self, token, kind, width):
        name = token[1]
        if kind in DIRECTIONS:
            if name in self.ports:
                raise self.fail(token, f"port {name} is declared twice")
            if self.order and name not in self.order:
                raise self.fail(token, f"{name} is declared {kind} but is not in the port list")
            self.ports[name] = kind
        elif name in self.declared and name not in self.ports:
            raise self.fail(token, f"wire {name} is declared twice")
        known = self.buses.get(name, "unset")
        if known != "unset" and known != width:
            raise self.fail(token, f"{name} is declared with two widths")
        self.buses[name] = width
        self.declared.add(name)

    def declaration(self, kind):
        if self.peek()[1] in ("wire", "reg"):
            token = self.take()
            if token[1] == "reg":
                raise self.fail(token, "a reg is not structural")
        width = self.range_of() if self.peek()[1] == "[" else None
        while True:
            token = self.name(f"a name in the {kind} declaration")
            self.declare(token, kind, width)
            separator = self.take()
            if separator[1] == ";":
                return
            if separator[1] != ",":
                raise self.fail(separator, f"expected ',' or ';' in the {kind} declaration, "
                                           f"found {separator[1]!r}")

    def reference(self, what):
        """Bits named by a net reference, a constant as ('const', value), or None when empty."""
        token = self.peek()
        if token[0] == "constant":
            self.take()
            digits = token[1].split("'")[1][1:].replace("_", "")
            base = token[1].split("'")[1][0].lower()
            if base not in "bdh" or not re.fullmatch(r"[0-9a-fA-F]+", digits) or int(
                    digits, {"b": 2, "d": 10, "h": 16}[base]) > 1:
                raise self.fail(token, f"{what} is the constant {token[1]}, not 0 or 1")
            return [("const", int(digits, {"b": 2, "d": 10, "h": 16}[base]), token[2])]
        if token[0] != "name":
            raise self.fail(token, f"{what} is not a net name, a bit of a bus or a constant "
                                   f"(found {token[1]!r})")
        self.take()
        name = token[1]
        if self.peek()[1] == "[":
            self.take()
            bit = self.number(f"a bit number of {name}")
            if self.peek()[1] == ":":
                raise self.fail(token, f"{what} takes a part of bus {name}, which is not read")
            self.expect("]", f"the bit of {name}")
            width = self.buses.get(name)
            if name not in self.buses:
                raise self.fail(token, f"{what} names bit {bit} of {name}, which is not declared")
            if width is None or not min(width) <= bit <= max(width):
                raise self.fail(token, f"{what} names bit {bit} of {name}, which has no such bit")
            return [f"{name}[{bit}]"]
        width = self.buses.get(name)
        if width is None:
            return [name]
        high, low = width
        step = 1 if high >= low else -1
        return [f"{name}[{bit}]" for bit in range(high, low - step, -step)]

    def assign(self):
        while True:
            token = self.peek()
            left = self.reference("the left side of an assign")
            if any(isinstance(bit, tuple) for bit in left):
                raise self.fail(token, "an assign drives a constant")
            self.expect("=", "the left side of an assign")
            right = self.reference("the right side of an assign")
            if len(right) == 1 and isinstance(right[0], tuple):
                right = right * len(left)
            if len(left) != len(right):
                raise self.fail(token, f"assign joins {len(left)} bits to {len(right)}")
            self.assigns.extend((a, b, token[2]) for a, b in zip(left, right))
            separator = self.take()
            if separator[1] == ";":
                return
            if separator[1] != ",":
                raise self.fail(separator, f"expected ',' or ';' after an assign, found {separator[1]!r}")

    def instance(self):
        cell = self.take()
        if self.peek()[1] == "#":
            raise self.fail(cell, f"instance of {cell[1]} has parameters, which are not read")
        token = self.name(f"an instance name after {cell[1]}")
        if token[1] in self.names:
            raise self.fail(token, f"instance {token[1]} is given twice")
        self.names.add(token[1])
        self.expect("(", f"instance {token[1]}")
        pins = {}
        if self.peek()[1] == ")":
            self.take()
        else:
            while True:
                dot = self.take()
                if dot[1] != ".":
                    raise self.fail(dot, f"instance {token[1]} connects a pin by position; "
                                         "only named connections are read")
                pin = self.name(f"a pin name in instance {token[1]}")
                if pin[1] in pins:
                    raise self.fail(pin, f"instance {token[1]} connects pin {pin[1]} twice")
                self.expect("(", f"pin {pin[1]} of instance {token[1]}")
                if self.peek()[1] == ")":
                    bits = []
                else:
                    bits = self.reference(f"the net of {token[1]}/{pin[1]}")
                    if len(bits) != 1:
                        raise self.fail(pin, f"{token[1]}/{pin[1]} is joined to {len(bits)} bits "
                                             "of a bus, a pin takes one")
                self.expect(")", f"the net of {token[1]}/{pin[1]}")
                pins[pin[1]] = (bits[0] if bits else None, pin[2])
                separator = self.take()
                if separator[1] == ")":
                    break
                if separator[1] != ",":
                    raise self.fail(separator, f"expected ',' or ')' in instance {token[1]}, "
                                               f"found {separator[1]!r}")
        self.expect(";", f"instance {token[1]}")
        self.instances.append(Instance(token[1], cell[1], pins, token[2]))

    def finish(self):
        ports = {}
        for name, direction in self.ports.items():
            width = self.buses.get(name)
            if width is None:
                ports[name] = direction
            else:
                high, low = width
                for bit in range(min(high, low), max(high, low) + 1):
                    ports[f"{name}[{bit}]"] = direction

        constants = {}
        parent = {}

        def root(name):
            while parent.get(name, name) != name:
                name = parent[name]
            return name

        counter = 0
        for left, right, line in self.assigns:
            if isinstance(right, tuple):
                counter += 1
                right = f"1'b{right[1]}#{counter}"
                constants[right] = line
            a, b = root(left), root(right)
            if a != b:
                # a port keeps its own name, so that messages name it
                if a in ports or a in constants:
                    a, b = b, a
                parent[a] = b
        for instance in self.instances:
            instance.pins = {pin: net for pin, (net, _) in instance.pins.items()}
        return Netlist(self.path, self.module, ports, self.instances, constants, parent)


def read_netlist(path):
    """Flat structural Verilog of one module: ports, wires, assigns and cell instances."""
    return _VerilogReader(_text(path, "netlist"), path).read()


# ------------------------------------------------------------------ SDC

@dataclass
class Clock:
    name: str
    ports: list
    line: int


@dataclass
class InputDelay:
    clock: str
    edge: str
    line: int
    slots: frozenset


@dataclass
class Constraints:
    path: str
    clocks: dict
    delays: dict

    def clock_of_port(self, port):
        found = [clock for clock in self.clocks.values() if port in clock.ports]
        return found[0] if found else None


class Collection:
    """Objects found by get_ports or get_clocks."""

    def __init__(self, kind, names):
        self.kind = kind
        self.names = list(names)


class Opaque:
    """A value the reader could not make; it fails only where it matters."""

    def __init__(self, message):
        self.message = message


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
    "set_level_shifter_strategy", "set_level_shifter_threshold", "puts",
}

VARIABLE = re.compile(r"\$(?:\{([^}]*)\}|([A-Za-z0-9_]+(?:::[A-Za-z0-9_]+)*))")


class _TclReader:
    """The subset of Tcl that SDC files use: words, braces, quotes, $variables and [commands]."""

    def __init__(self, text, path, ports):
        self.text = text
        self.path = str(path)
        self.ports = ports
        self.buses = {}
        for name in ports:
            base = name.split("[", 1)[0]
            if base != name:
                self.buses.setdefault(base, []).append(name)
        self.variables = {}
        self.clocks = {}
        self.delays = {}

    # scanner

    def commands(self, text, line):
        """Commands of a script as (words, line), each word a list of parts."""
        found = []
        position = 0
        while position < len(text):
            while position < len(text) and (text[position] in " \t\n;" or text.startswith("\\\n", position)):
                if text[position] == "\n" or text.startswith("\\\n", position):
                    line += 1
                position += 2 if text.startswith("\\\n", position) else 1
            if position >= len(text):
                break
            if text[position] == "#":
                while position < len(text) and text[position] != "\n":
                    if text.startswith("\\\n", position):
                        line += 1
                        position += 1
                    position += 1
                continue
            if text[position] == "]":
                raise DisciplineError(self.path, line, "close bracket without an open bracket")
            start_line = line
            words = []
            while position < len(text) and text[position] not in "\n;":
                if text[position] in " \t":
                    position += 1
                    continue
                if text[position] == "]":
                    raise DisciplineError(self.path, line, "close bracket without an open bracket")
                if text.startswith("\\\n", position):
                    line += 1
                    position += 2
                    continue
                word, position, line = self.word(text, position, line)
                words.append(word)
            found.append((words, start_line))
        return found

    def word(self, text, position, line):
        start = line
        if text[position] == "{":
            depth = 0
            begin = position
            while position < len(text):
                character = text[position]
                if character == "\\":
                    position += 2
                    continue
                if character == "\n":
                    line += 1
                if character == "{":
                    depth += 1
                elif character == "}":
                    depth -= 1
                    if depth == 0:
                        break
                position += 1
            if position >= len(text):
                raise DisciplineError(self.path, start, "brace is not closed")
            body = text[begin + 1:position]
            position += 1
            if position < len(text) and text[position] not in " \t\n;]":
                raise DisciplineError(self.path, line, "extra characters after a close brace")
            return [("text", body.replace("\\\n", " "))], position, line
        quoted = text[position] == '"'
        if quoted:
            position += 1
        parts = []
        literal = []
        while position < len(text):
            character = text[position]
            if quoted and character == '"':
                position += 1
                break
            if not quoted and character in " \t\n;":
                break
            if not quoted and character == "]":
                break
            if character == "\\":
                if text.startswith("\\\n", position):
                    if not quoted:
                        break
                    line += 1
                    literal.append(" ")
                else:
                    literal.append(text[position + 1:position + 2])
                position += 2
                continue
            if character == "\n":
                line += 1
            if character == "[":
                end = self.bracket_end(text, position, line)
                if literal:
                    parts.append(("text", "".join(literal)))
                    literal = []
                parts.append(("command", text[position + 1:end], line))
                line += text.count("\n", position, end)
                position = end + 1
                continue
            if character == "$":
                match = VARIABLE.match(text, position)
                if match:
                    if literal:
                        parts.append(("text", "".join(literal)))
                        literal = []
                    parts.append(("variable", match.group(1) or match.group(2), line))
                    position = match.end()
                    continue
            literal.append(character)
            position += 1
        else:
            if quoted:
                raise DisciplineError(self.path, start, "quote is not closed")
        if literal:
            parts.append(("text", "".join(literal)))
        return parts or [("text", "")], position, line

    def bracket_end(self, text, position, line):
        depth = 0
        braces = 0
        start = position
        while position < len(text):
            character = text[position]
            if character == "\\":
                position += 2
                continue
            if character == "{":
                braces += 1
            elif character == "}":
                braces -= 1
            elif character == "[" and braces == 0:
                depth += 1
            elif character == "]" and braces == 0:
                depth -= 1
                if depth == 0:
                    return position
            position += 1
        raise DisciplineError(self.path, line, f"bracket is not closed: {text[start:start + 40]!r}")

    # values

    def value(self, parts):
        values = []
        for part in parts:
            if part[0] == "text":
                values.append(part[1])
            elif part[0] == "variable":
                if part[1] not in self.variables:
                    values.append(Opaque(f"variable ${part[1]} is not set"))
                else:
                    values.append(self.variables[part[1]])
            else:
                values.append(self.substitute(part[1], part[2]))
        if len(values) == 1:
            return values[0]
        for item in values:
            if isinstance(item, Opaque):
                return item
            if isinstance(item, Collection):
                return Opaque("a collection of objects is joined into a string")
        return "".join(values)

    def substitute(self, script, line):
        commands = self.commands(script, line)
        if len(commands) != 1:
            return Opaque(f"[{script}] is not one command")
        words, line = commands[0]
        values = [self.value(word) for word in words]
        if not values or not isinstance(values[0], str):
            return Opaque(f"[{script}] has no command name")
        try:
            return self.query(values[0], values[1:], line)
        except DisciplineError as error:
            return Opaque(str(error).split(": ", 1)[-1])

    def query(self, name, args, line):
        for item in args:
            if isinstance(item, Opaque):
                return item
        if name in ("get_ports", "get_clocks"):
            kind = "port" if name == "get_ports" else "clock"
            patterns = []
            for item in args:
                if isinstance(item, Collection):
                    if item.kind != kind:
                        return Opaque(f"{name} is given {item.kind}s")
                    patterns.extend(item.names)
                elif item == "-quiet":
                    continue
                elif item.startswith("-"):
                    return Opaque(f"{name} option {item} is not read")
                else:
                    patterns.extend(_tcl_list(item))
            names = []
            for pattern in patterns:
                matched = self.match_ports(pattern) if kind == "port" else self.match_clocks(pattern)
                if not matched:
                    return Opaque(f"{name} {pattern} matches no {kind}")
                names.extend(name for name in matched if name not in names)
            return Collection(kind, names)
        if name == "all_inputs":
            if any(item != "-no_clocks" for item in args):
                return Opaque("all_inputs options other than -no_clocks are not read")
            clock_ports = {port for clock in self.clocks.values() for port in clock.ports}
            return Collection("port", [port for port, direction in self.ports.items()
                                       if direction in ("input", "inout")
                                       and not (args and port in clock_ports)])
        if name == "all_clocks" and not args:
            return Collection("clock", list(self.clocks))
        if name == "expr":
            return self.expression(" ".join(args))
        if name == "list":
            return " ".join("{" + item + "}" if not item or re.search(r"\s", item) else item
                            for item in args)
        return Opaque(f"command {name} is not read")

    def expression(self, text):
        """Plain arithmetic of numbers and variables, as expr takes it in braces."""
        def value(match):
            found = self.variables.get(match.group(1) or match.group(2))
            return found if isinstance(found, str) else "?"

        text = VARIABLE.sub(value, text)
        if not re.fullmatch(r"[0-9.eE+\-*/() \t]*", text) or "**" in text:
            return Opaque(f"expr {text} is not plain arithmetic")
        try:
            return repr(float(eval(text, {"__builtins__": {}}, {})))
        except (SyntaxError, ArithmeticError, TypeError, ValueError):
            return Opaque(f"expr {text} cannot be worked out")

    def match_ports(self, pattern):
        pattern = pattern.replace("\\[", "[").replace("\\]", "]")
        expression = re.compile("".join(
            ".*" if character == "*" else "." if character == "?" else re.escape(character)
            for character in pattern) + r"\Z")
        found = [port for port in self.ports if expression.match(port)]
        for base, bits in self.buses.items():
            if expression.match(base):
                found.extend(bit for bit in bits if bit not in found)
        return found

    def match_clocks(self, pattern):
        expression = re.compile("".join(
            ".*" if character == "*" else "." if character == "?" else re.escape(character)
            for character in pattern) + r"\Z")
        return [name for name in self.clocks if expression.match(name)]

    # commands

    def fail(self, line, message):
        return DisciplineError(self.path, line, message)

    def need(self, value, line, what):
        if isinstance(value, Opaque):
            raise self.fail(line, f"{what}: {value.message}")
        return value

    def options(self, name, words, line, valued, flags):
        """Options and positional words of a command, every word evaluated."""
        given = {}
        positional = []
        index = 0
        values = [self.value(word) for word in words]
        while index < len(values):
            item = values[index]
            if isinstance(item, str) and item.startswith("-") and not _is_number(item):
                if item in valued:
                    if index + 1 >= len(values):
                        raise self.fail(line, f"{name} option {item} has no value")
                    given[item] = values[index + 1]
                    index += 2
                    continue
                if item in flags:
                    given[item] = True
                    index += 1
                    continue
                raise self.fail(line, f"{name} option {item} is not read by the discipline check")
            positional.append(item)
            index += 1
        return given, positional

    def ports_of(self, value, line, what):
        value = self.need(value, line, what)
        if isinstance(value, Collection):
            if value.kind != "port":
                raise self.fail(line, f"{what} names {value.kind}s, not ports")
            return value.names
        names = []
        for pattern in _tcl_list(value):
            matched = self.match_ports(pattern)
            if not matched:
                raise self.fail(line, f"{what}: {pattern} matches no port")
            names.extend(matched)
        return names

    def read(self):
        for words, line in self.commands(self.text, 1):
            name = self.value(words[0])
            if not isinstance(name, str):
                raise self.fail(line, "a command whose name is not plain text is not read")
            if name == "set":
                self.set(words, line)
            elif name == "create_clock":
                self.create_clock(words[1:], line)
            elif name == "set_input_delay":
                self.set_input_delay(words[1:], line)
            elif name not in IGNORED:
                raise self.fail(line, f"command {name} is not read by the discipline check, "
                                      "and it may change a clock or a launch edge")
        if not any(clock.ports for clock in self.clocks.values()):
            raise DisciplineError(self.path, None, "no create_clock names a port of the netlist")
        return Constraints(self.path, self.clocks, self.delays)

    def set(self, words, line):
        if len(words) != 3:
            raise self.fail(line, "set takes a name and a value here")
        name = self.value(words[1])
        if not isinstance(name, str):
            raise self.fail(line, "set names a variable that is not plain text")
        self.variables[name] = self.value(words[2])

    def create_clock(self, words, line):
        given, positional = self.options("create_clock", words, line,
                                         ("-name", "-period", "-waveform", "-comment"), ("-add",))
        if "-add" in given:
            raise self.fail(line, "create_clock -add puts two clocks on one source, "
                                  "which the discipline check does not read")
        if len(positional) > 1:
            raise self.fail(line, "create_clock has more than one source list")
        ports = self.ports_of(positional[0], line, "create_clock source") if positional else []
        name = self.need(given.get("-name", ports[0] if ports else None), line, "create_clock -name")
        if name is None:
            raise self.fail(line, "create_clock has neither a name nor a source")
        for clock in self.clocks.values():
            taken = set(clock.ports) & set(ports)
            if taken and clock.name != name:
                raise self.fail(line, f"port {sorted(taken)[0]} already carries clock {clock.name} "
                                      f"(line {clock.line})")
        self.clocks[name] = Clock(name, ports, line)

    def set_input_delay(self, words, line):
        given, positional = self.options(
            "set_input_delay", words, line, ("-clock",),
            ("-clock_fall", "-rise", "-fall", "-max", "-min", "-add_delay",
             "-network_latency_included", "-source_latency_included"))
        if len(positional) != 2:
            raise self.fail(line, "set_input_delay needs a delay and a port list")
        ports = self.ports_of(positional[1], line, "set_input_delay port list")
        clock = given.get("-clock")
        if clock is not None:
            clock = self.need(clock, line, "set_input_delay -clock")
            if isinstance(clock, Collection):
                if clock.kind != "clock" or len(clock.names) != 1:
                    raise self.fail(line, "set_input_delay -clock must name one clock")
                clock = clock.names[0]
            if clock not in self.clocks:
                raise self.fail(line, f"set_input_delay names clock {clock}, which is not created")
        edges = [edge for edge in ("-rise", "-fall") if edge in given] or ["-rise", "-fall"]
        bounds = [bound for bound in ("-max", "-min") if bound in given] or ["-max", "-min"]
        slots = frozenset((edge, bound) for edge in edges for bound in bounds)
        delay = InputDelay(clock, "fall" if "-clock_fall" in given else "rise", line, slots)
        for port in ports:
            kept = self.delays.get(port, [])
            if "-add_delay" not in given:
                kept = [item for item in kept if not item.slots & slots]
            self.delays[port] = kept + [delay]


def _tcl_list(text):
    return [match.group(1) if match.group(1) is not None else match.group(2)
            for match in re.finditer(r"\{([^{}]*)\}|([^\s{}]+)", text)]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_constraints(path, netlist):
    return _TclReader(_text(path, "SDC"), path, netlist.ports).read()


# ------------------------------------------------------------------ check

@dataclass
class Driver:
    kind: str
    name: str
    instance: Instance = None
    model: Model = None
    line: int = None

    def label(self):
        if self.kind == "pin":
            return f"{self.instance.name}/{self.name} ({self.instance.cell})"
        if self.kind == "port":
            return f"port {self.name}"
        return f"the constant {self.name.split('#')[0]} of the assign on line {self.line}"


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
            if direction in ("input", "inout"):
                self.drivers.setdefault(netlist.net(port), []).append(Driver("port", port))
        for name, line in netlist.constants.items():
            self.drivers.setdefault(netlist.net(name), []).append(Driver("const", name, line=line))

        for instance in netlist.instances:
            model = models.get(instance.cell)
            if model is None:
                raise DisciplineError(netlist.path, instance.line,
                                      f"cell {instance.cell} of instance {instance.name} is in no "
                                      "Liberty file given")
            if model.kind == CLOCKED:
                raise DisciplineError(netlist.path, instance.line,
                                      f"instance {instance.name} is a {instance.cell}, whose clock pin "
                                      f"{model.clocks[0]} is in its function with no rising_edge arc "
                                      f"from it ({model.where()}), so it is neither a domino cell nor "
                                      "a register")
            known = set(model.inputs) | set(model.outputs) | model.power
            for pin in instance.pins:
                if pin not in known:
                    raise DisciplineError(netlist.path, instance.line,
                                          f"instance {instance.name} connects pin {pin}, which "
                                          f"cell {instance.cell} does not have ({model.where()})")
            for pin in model.outputs:
                net = instance.pins.get(pin)
                if net is not None:
                    self.drivers.setdefault(netlist.net(net), []).append(
                        Driver("pin", pin, instance, model))
            if model.kind == DOMINO:
                self.dominoes.append((instance, model))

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
            net = self.netlist.net(net)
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
            where = f"{Path(self.constraints.path).name}:{delay.line}"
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


def check(netlist_path, sdc_path, lib_paths):
    """Refusals, domino cell count and pin count of one block."""
    models = read_libraries(lib_paths)
    netlist = read_netlist(netlist_path)
    constraints = read_constraints(sdc_path, netlist)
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
    parser.add_argument("--sdc", required=True, help="the block's SDC")
    parser.add_argument("--lib", required=True, action="append", help="Liberty file, given once or more")
    args = parser.parse_args(argv)
    try:
        refusals, cells, pins = check(args.netlist, args.sdc, args.lib)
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
