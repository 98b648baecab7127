# ----------------------------------------------------------------------------
# verilog.py    Verilog models with specify blocks from Liberty
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

from cladomo import libparse
from cladomo.libparse import LibertyError

RULE = "// " + "-" * 76

# Every delay and limit is read at this point of each index, or at the only
# point of a one-point index.
POINT = 1

EDGES = {
    "rising_edge":  "posedge",
    "falling_edge": "negedge",
}

CONSTRAINTS = {
    "setup_rising":  ("setup", "posedge"),
    "setup_falling": ("setup", "negedge"),
    "hold_rising":   ("hold",  "posedge"),
    "hold_falling":  ("hold",  "negedge"),
}

DATA_EDGES = {
    "rise_constraint": "posedge",
    "fall_constraint": "negedge",
}

PULSE_WIDTHS = {
    "min_pulse_width_low": "negedge",
}

# No model is written for these, rather than one that silently drops them.
UNWRITTEN_ATTRIBUTES = ("min_pulse_width_high", "min_period")


class VerilogError(Exception):
    """The Liberty does not give what a model needs."""


# ------------------------------------------------------------------ functions

TERM = re.compile(r"""\s*(?:
      (?P<name>[A-Za-z_][A-Za-z0-9_\[\]]*)
    | (?P<const>[01])\b
    | (?P<op>[!'&*|+^()])
)""", re.VERBOSE)


def _lex(text, where):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TERM.match(text, position)
        if not match:
            raise VerilogError(f"{where}: cannot read function {text!r} at {text[position:]!r}")
        position = match.end()
        tokens.append((match.lastgroup, match.group(match.lastgroup)))
    return tokens


class Function:
    """Liberty Boolean function as a Verilog expression."""

    def __init__(self, text, inputs, where):
        self.tokens = _lex(text, where)
        self.inputs = inputs
        self.where = where
        self.text = text
        self.index = 0
        if not self.tokens:
            raise VerilogError(f"{where}: function is empty")
        self.tree = self.either()
        if self.index != len(self.tokens):
            raise VerilogError(f"{where}: cannot read function {text!r}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def either(self):
        terms = [self.exclusive()]
        while self.peek()[1] in ("|", "+"):
            self.index += 1
            terms.append(self.exclusive())
        return terms[0] if len(terms) == 1 else ("|", terms)

    def exclusive(self):
        terms = [self.product()]
        while self.peek()[1] == "^":
            self.index += 1
            terms.append(self.product())
        return terms[0] if len(terms) == 1 else ("^", terms)

    def product(self):
        terms = [self.factor()]
        while True:
            kind, value = self.peek()
            if value in ("&", "*"):
                self.index += 1
                terms.append(self.factor())
            elif kind in ("name", "const") or value in ("!", "("):
                terms.append(self.factor())
            else:
                break
        return terms[0] if len(terms) == 1 else ("&", terms)

    def factor(self):
        kind, value = self.peek()
        self.index += 1
        if value == "!":
            node = ("~", self.factor())
        elif value == "(":
            node = self.either()
            if self.peek()[1] != ")":
                raise VerilogError(f"{self.where}: unbalanced parentheses in {self.text!r}")
            self.index += 1
        elif kind == "name":
            if value not in self.inputs:
                raise VerilogError(f"{self.where}: function {self.text!r} names {value}, "
                                   "which is not an input of the cell")
            node = value
        elif kind == "const":
            node = "1'b" + value
        else:
            raise VerilogError(f"{self.where}: cannot read function {self.text!r}")
        while self.peek()[1] == "'":
            self.index += 1
            node = ("~", node)
        return node

    def value(self, inputs, node=None):
        """The function's 0 or 1 for a mapping of every input to 0 or 1."""
        node = self.tree if node is None else node
        if isinstance(node, str):
            return int(node[-1]) if node.startswith("1'b") else inputs[node]
        if node[0] == "~":
            return 1 - self.value(inputs, node[1])
        operator, terms = node
        values = [self.value(inputs, term) for term in terms]
        if operator == "&":
            return int(all(values))
        if operator == "|":
            return int(any(values))
        return sum(values) % 2

    def verilog(self, node=None):
        node = self.tree if node is None else node
        if isinstance(node, str):
            return node
        if node[0] == "~":
            inner = self.verilog(node[1])
            return "~" + (inner if isinstance(node[1], str) or node[1][0] == "~" else f"({inner})")
        operator, terms = node
        parts = []
        for term in terms:
            text = self.verilog(term)
            if not isinstance(term, str) and term[0] not in ("~", operator):
                text = f"({text})"
            parts.append(text)
        return f" {operator} ".join(parts)


# ------------------------------------------------------------------ entries

@dataclass
class Entry:
    table: libparse.Table
    first: int
    second: int
    scale: Decimal
    units: dict

    @property
    def value(self):
        return self.table.at(self.first, self.second)

    def picoseconds(self):
        return picoseconds(self.value, self.scale)

    def point(self):
        parts = []
        for index, position, variable in zip((self.table.index_1, self.table.index_2),
                                             (self.first, self.second),
                                             self.table.variables):
            if index:
                unit = next((label for word, label in self.units.items() if word in variable), "")
                parts.append(f"{index[position]:g} {unit}".rstrip())
        return ", ".join(parts) or "scalar"


def picoseconds(value, scale):
    """A Liberty time in whole picoseconds, halves rounded away from zero."""
    exact = Decimal(repr(value)) * scale
    return int(exact.quantize(Decimal(1), rounding=ROUND_HALF_UP))


def entry(group, kind, scale, units):
    table = libparse.table(group, kind)
    first = min(POINT, len(table.index_1) - 1) if table.index_1 else 0
    second = min(POINT, len(table.index_2) - 1) if table.index_2 else 0
    return Entry(table, first, second, scale, units)


def units(library):
    """Labels of the index units, by a word of the table variable."""
    time = libparse.unit(library, "time_unit", "s")
    load = libparse.unit(library, "capacitive_load_unit", "f")
    return {
        "transition":  {1e-9: "ns", 1e-12: "ps"}.get(time, f"x {time:g} s"),
        "capacitance": {1e-12: "pF", 1e-15: "fF"}.get(load, f"x {load:g} F"),
    }


# ------------------------------------------------------------------ domino

def domino_clock(cell, where):
    """The clock pin that an output function of a domino cell names, or None."""
    pins = libparse.pins(cell)
    inputs = [name for name, group in pins if group.attr("direction") == "input"]
    clocks = {name for name, group in pins if group.attr("clock") == "true"}
    named = set()
    for name, group in pins:
        if group.attr("direction") == "output" and group.attr("function") is not None:
            function = Function(group.attr("function"), inputs, f"{where} pin {name}")
            named |= clocks & {value for kind, value in function.tokens if kind == "name"}
    if len(named) > 1:
        raise VerilogError(f"{where}: outputs name the clock pins {', '.join(sorted(named))}, "
                           "where a domino cell has one")
    return named.pop() if named else None


def domino_figures(cell, name, clock):
    """Refuse a domino cell whose Liberty lacks its minimum CK low or a late rise."""
    missing = []
    if libparse.pin(cell, clock).attr("min_pulse_width_low") is None:
        missing.append(f"min_pulse_width_low on {clock}")
    for pin_name, group in libparse.pins(cell):
        if pin_name == clock or group.attr("direction") != "input":
            continue
        late = [timing for timing in libparse.timings(group, clock, "setup_falling")
                if timing.subgroups("rise_constraint")]
        if not late:
            missing.append(f"setup_falling rise_constraint of {pin_name} to {clock}")
    if missing:
        raise cell.error(f"domino cell {name} has no {', no '.join(missing)}")


# ------------------------------------------------------------------ model

def _direction(pin_group, name):
    direction = (pin_group.attr("direction") or "").strip('"')
    if direction not in ("input", "output"):
        raise pin_group.error(f"pin {name} has direction {direction or 'none'}, "
                              "only input and output are modelled")
    return direction


def _delay(entries):
    if len(entries) == 1:
        return str(entries[0].picoseconds())
    return "(" + ", ".join(str(item.picoseconds()) for item in entries) + ")"


def _note(kind, entries):
    tables = ", ".join(item.table.kind for item in entries)
    points = {item.point() for item in entries}
    return f"// {kind} {tables} at {' and '.join(sorted(points))}"


def paths(cell, name, inputs, scale, labels):
    """Path delay lines of one output pin, each with its note."""
    lines = []
    output = libparse.pin(cell, name)
    for timing in output.subgroups("timing"):
        kind = libparse.timing_type(timing)
        sources = libparse.related(timing)
        for source in sources:
            if source not in inputs:
                raise timing.error(f"related_pin {source} of {name} is not an input")
        found = [kind_name for kind_name in ("cell_rise", "cell_fall")
                 if timing.subgroups(kind_name)]
        if not found:
            raise timing.error(f"{kind} timing of {name} related {' '.join(sources)} "
                               "has no cell_rise or cell_fall table")
        entries = [entry(timing, table, scale, labels) for table in found]
        if kind == "combinational":
            for source in sources:
                lines.append((f"({source} => {name}) = {_delay(entries)};",
                              _note(kind, entries)))
        elif kind in EDGES:
            # One table, so the output moves one way only and the data source is
            # that level. Both tables take the output's whole function.
            if len(found) == 1:
                data = "1'b1" if found[0] == "cell_rise" else "1'b0"
            else:
                data = Function(output.attr("function") or "", inputs,
                                 f"{output.path}:{output.line}").verilog()
            for source in sources:
                lines.append((f"({EDGES[kind]} {source} => ({name} : {data})) = "
                              f"{_delay(entries)};", _note(kind, entries)))
        else:
            raise timing.error(f"timing_type {kind} on output {name} has no Verilog form here")
    return lines


def checks(cell, name, inputs, scale, labels, clock=None):
    """Timing check lines of one input pin, setup and hold paired by edge.
    A data input of a domino cell also gets its late rise as $setup and $nochange
    while the clock is high."""
    pairs = {}
    notes = {}
    lines = []
    pin_group = libparse.pin(cell, name)
    for attribute in UNWRITTEN_ATTRIBUTES:
        if pin_group.attr(attribute) is not None:
            raise pin_group.error(f"{attribute} on {name} has no Verilog check here")
    for attribute, edge in PULSE_WIDTHS.items():
        if pin_group.attr(attribute) is not None:
            width = picoseconds(pin_group.number(attribute), scale)
            lines.append((f"$width({edge} {name}, {width});", f"// {attribute} of {name}"))
    for timing in pin_group.subgroups("timing"):
        kind = libparse.timing_type(timing)
        if kind not in CONSTRAINTS:
            raise timing.error(f"timing_type {kind} on input {name} has no Verilog form here")
        limit, reference_edge = CONSTRAINTS[kind]
        tables = [table for table in DATA_EDGES if timing.subgroups(table)]
        if not tables:
            raise timing.error(f"{kind} timing of {name} has no rise_ or fall_constraint")
        for reference in libparse.related(timing):
            if reference not in inputs:
                raise timing.error(f"related_pin {reference} of {name} is not an input")
            for table in tables:
                key = (reference_edge, reference, DATA_EDGES[table])
                if limit in pairs.setdefault(key, {}):
                    raise timing.error(f"two {limit} tables for {name} at {reference_edge} "
                                       f"{reference}")
                found = entry(timing, table, scale, labels)
                pairs[key][limit] = found
                notes.setdefault(key, []).append(f"{kind} {table} at {found.point()}")

    late_rise = ("negedge", clock, "posedge")
    for key, limits in pairs.items():
        reference_edge, reference, data_edge = key
        if clock is not None and key == late_rise:
            if "hold" in limits:
                raise pin_group.error(f"hold_falling rise_constraint on domino input {name} "
                                      "has no Verilog form here")
            lines.append((f"$setup(posedge {name}, negedge {clock}, "
                          f"{limits['setup'].picoseconds()});", "// " + "; ".join(notes[key])))
            continue
        values = [str(limits[limit].picoseconds()) if limit in limits else "0"
                  for limit in ("setup", "hold")]
        missing = [limit for limit in ("setup", "hold") if limit not in limits]
        note = "// " + "; ".join(notes[key])
        if missing:
            note += f"; no {missing[0]} table, so 0"
        lines.append((f"$setuphold({reference_edge} {reference}, {data_edge} {name}, "
                      f"{values[0]}, {values[1]});", note))

    if clock is not None and name != clock:
        lines.append((f"$nochange(posedge {clock}, negedge {name}, 0, 0);",
                      f"// no fall of {name} while {clock} is high"))
    return lines


def model(library, name, source):
    """Text of CELL.v."""
    cell = libparse.cell(library, name)
    scale = Decimal(repr(libparse.unit(library, "time_unit", "s"))) / Decimal("1e-12")
    labels = units(library)
    pins = [(pin_name, _direction(group, pin_name)) for pin_name, group in libparse.pins(cell)]
    inputs = [pin_name for pin_name, direction in pins if direction == "input"]
    clock = domino_clock(cell, f"{cell.path}:{cell.line} cell {name}")

    assigns = []
    delays = []
    timing_checks = []
    for pin_name, direction in pins:
        pin_group = libparse.pin(cell, pin_name)
        if direction == "output":
            function = pin_group.attr("function")
            if function is None:
                raise pin_group.error(f"output {pin_name} has no function")
            expression = Function(function, inputs, f"{pin_group.path}:{pin_group.line}")
            assigns.append(f"  assign {pin_name} = {expression.verilog()};")
            delays.extend(paths(cell, pin_name, inputs, scale, labels))
        elif clock is not None or pin_group.subgroups("timing") or any(
                pin_group.attr(attribute) is not None
                for attribute in (*PULSE_WIDTHS, *UNWRITTEN_ATTRIBUTES)):
            timing_checks.extend(checks(cell, pin_name, inputs, scale, labels, clock))
    if clock is not None:
        domino_figures(cell, name, clock)

    text = [
        RULE,
        f"// {name}.v    Verilog model of {name}, generated",
        RULE,
        "// Generated by cladomo.verilog from the typical Liberty",
        f"// ({source}). Every delay and limit is the table entry at the",
        "// second point of index_1 and of index_2 (the only point of a one-point",
        "// index), or a pin attribute such as min_pulse_width_low, in whole ps,",
        "// and each line names its table and entry or its attribute.",
        "",
        "`timescale 1ps/1ps",
        "",
        "`celldefine",
    ]
    if pins:
        text.append(f"module {name} (")
        width = max(len(direction) for _, direction in pins)
        for number, (pin_name, direction) in enumerate(pins):
            comma = "," if number < len(pins) - 1 else ""
            text.append(f"    {direction:<{width}} {pin_name}{comma}")
        text.append(");")
    else:
        text.append(f"module {name};")

    if assigns:
        text.append("")
        text.extend(assigns)

    if delays or timing_checks:
        width = max(len(line) for line, _ in delays + timing_checks)
        text.append("")
        text.append("  specify")
        for line, note in delays:
            text.append(f"    {line:<{width}}  {note}")
        for line, note in timing_checks:
            # Yosys stops on a $width rule (it parses no form of it), so the line
            # is kept from Yosys; every other reader sees it.
            if line.startswith("$width("):
                text.append("`ifndef YOSYS")
                text.append(f"    {line:<{width}}  {note}")
                text.append("`endif")
            else:
                text.append(f"    {line:<{width}}  {note}")
        text.append("  endspecify")

    text.append("endmodule")
    text.append("`endcelldefine")
    return "\n".join(text) + "\n"


def write(library_path, out, cells):
    """Write every model, or none when one of them cannot be made."""
    library = libparse.read(library_path)
    texts = {name: model(library, name, Path(library_path).name) for name in cells}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = out / f"{name}.v"
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cladomo.verilog",
        description="Verilog models with specify blocks from the typical Liberty.")
    parser.add_argument("--lib", required=True, help="typical Liberty file")
    parser.add_argument("--out", required=True, help="folder for CELL.v")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)
    try:
        written = write(args.lib, args.out, args.cells)
    except (VerilogError, LibertyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
