# ----------------------------------------------------------------------------
# libparse.py    reader of Liberty timing libraries
# ----------------------------------------------------------------------------

import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    """A Liberty file that cannot be read, or lacks what was asked of it."""

    def __init__(self, path, line, message):
        self.path = str(path)
        self.line = line
        self.message = message
        where = f"{self.path}:{line}" if line else self.path
        super().__init__(f"{where}: {message}")


# ------------------------------------------------------------------ tree

@dataclass
class Attribute:
    name: str
    value: str
    line: int


@dataclass
class Complex:
    name: str
    args: list
    line: int


@dataclass
class Group:
    kind: str
    args: list
    line: int
    path: str
    parent: "Group" = None
    attributes: dict = field(default_factory=dict)
    complexes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def label(self):
        return f"{self.kind} ({', '.join(self.args)})"

    def error(self, message, line=None):
        return LibertyError(self.path, line or self.line, message)

    def attr(self, name, default=None):
        found = self.attributes.get(name)
        return found.value if found else default

    def number(self, name):
        found = self.attributes.get(name)
        if found is None:
            raise self.error(f"{self.label()} has no {name}")
        try:
            return float(found.value)
        except ValueError:
            raise self.error(f"{name} is not a number: {found.value!r}",
                             found.line) from None

    def complex(self, name):
        for item in self.complexes:
            if item.name == name:
                return item
        return None

    def subgroups(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or name in group.args)]

    def library(self):
        group = self
        while group.parent is not None:
            group = group.parent
        return group


# ------------------------------------------------------------------ tokens

TOKEN = re.compile(r"""
      (?P<space>(?:\s|\\[ \t]*\r?\n)+)
    | (?P<comment>/\*.*?\*/|//[^\n]*)
    | (?P<string>"(?:[^"\\]|\\.)*")
    | (?P<punct>[{}();:,])
    | (?P<word>(?:[^\s{}();:,"\\/]|/(?![*/]))+)
    | (?P<bad>.)
""", re.VERBOSE | re.DOTALL)

CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
QUOTED = re.compile(r'"(?:[^"\\]|\\.)*"', re.DOTALL)


def _tokens(text, path, lines):
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind in ("space", "comment"):
            continue
        if kind == "bad":
            start = match.start()
            line = bisect.bisect_right(lines, start) + 1
            if text.startswith("/*", start):
                raise LibertyError(path, line, "comment is not closed")
            if text.startswith('"', start):
                raise LibertyError(path, line, "string is not closed")
            raise LibertyError(path, line,
                               f"unexpected character {text[start]!r}")
        tokens.append((kind, match.group(kind), match.start(), match.end()))
    return tokens


# ------------------------------------------------------------------ parser

class _Parser:

    def __init__(self, text, path):
        self.text = text
        self.path = str(path)
        self.lines = [match.start() for match in re.finditer("\n", text)]
        self.tokens = _tokens(text, self.path, self.lines)
        self.index = 0

    def line(self, position):
        return bisect.bisect_right(self.lines, position) + 1

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", len(self.text), len(self.text))

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def fail(self, token, message):
        return LibertyError(self.path, self.line(token[2]), message)

    def expect(self, value, after):
        token = self.take()
        if token[0] != "punct" or token[1] != value:
            shown = token[1] if token[0] != "end" else "end of file"
            raise self.fail(token, f"expected '{value}' after {after}, found {shown!r}")
        return token

    def library(self):
        token = self.peek()
        if token[0] != "word" or token[1] != "library":
            raise self.fail(token, "file does not start with a library group")
        group = self.statement(None)
        if self.peek()[0] != "end":
            raise self.fail(self.peek(), "text after the end of the library group")
        return group

    def statement(self, parent):
        token = self.take()
        if token[0] != "word":
            shown = token[1] if token[0] != "end" else "end of file"
            raise self.fail(token, f"expected an attribute or group name, found {shown!r}")
        name = token[1]
        mark = self.take()
        if mark[0] == "punct" and mark[1] == ":":
            return self.simple(name, token, mark, parent)
        if mark[0] == "punct" and mark[1] == "(":
            args = self.arguments(name)
            after = self.take()
            if after[0] == "punct" and after[1] == ";":
                return Complex(name, args, self.line(token[2]))
            if after[0] == "punct" and after[1] == "{":
                return self.group(name, args, token, parent)
            raise self.fail(after, f"expected ';' or '{{' after {name} (...)")
        raise self.fail(mark, f"expected ':' or '(' after {name}")

    def simple(self, name, token, mark, parent):
        first = self.index
        while True:
            item = self.peek()
            if item[0] == "end" or (item[0] == "punct" and item[1] in "{}:"):
                raise self.fail(token, f"attribute {name} is not ended by ';'")
            if item[0] == "punct" and item[1] == ";":
                break
            self.index += 1
        if self.index == first:
            raise self.fail(token, f"attribute {name} has no value")
        raw = self.text[mark[3]:item[2]]
        bare = CONTINUATION.sub(" ", QUOTED.sub("", raw))
        if "\n" in bare:
            raise self.fail(token, f"attribute {name} is not ended by ';' on its line")
        self.index += 1
        values = self.tokens[first:self.index - 1]
        if len(values) == 1 and values[0][0] == "string":
            value = _unquote(values[0][1])
        else:
            value = self.text[values[0][2]:values[-1][3]]
        return Attribute(name, value, self.line(token[2]))

    def arguments(self, name):
        args = []
        token = self.peek()
        if token[0] == "punct" and token[1] == ")":
            self.index += 1
            return args
        while True:
            token = self.take()
            if token[0] == "string":
                args.append(_unquote(token[1]))
            elif token[0] == "word":
                args.append(token[1])
            else:
                shown = token[1] if token[0] != "end" else "end of file"
                raise self.fail(token, f"bad argument {shown!r} of {name}")
            token = self.take()
            if token[0] == "punct" and token[1] == ")":
                return args
            if not (token[0] == "punct" and token[1] == ","):
                shown = token[1] if token[0] != "end" else "end of file"
                raise self.fail(token, f"expected ',' or ')' in {name} (...), found {shown!r}")

    def group(self, kind, args, token, parent):
        group = Group(kind, args, self.line(token[2]), self.path, parent)
        while True:
            item = self.peek()
            if item[0] == "punct" and item[1] == "}":
                self.index += 1
                return group
            if item[0] == "end":
                raise self.fail(token, f"group {kind} ({', '.join(args)}) is not closed")
            node = self.statement(group)
            if isinstance(node, Attribute):
                if node.name in group.attributes:
                    raise LibertyError(self.path, node.line,
                                       f"attribute {node.name} given twice in {group.label()}")
                group.attributes[node.name] = node
            elif isinstance(node, Complex):
                group.complexes.append(node)
            else:
                group.groups.append(node)


def _unquote(text):
    return CONTINUATION.sub("", text[1:-1])


def parse(text, path="<text>"):
    return _Parser(text, path).library()


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(path, None, "no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(path, None, f"cannot be read ({error})") from None
    return parse(text, path)


# ------------------------------------------------------------------ lookups

def cell(library, name):
    found = library.subgroups("cell", name)
    if not found:
        raise library.error(f"no cell {name} in library {library.name}")
    if len(found) > 1:
        raise found[1].error(f"cell {name} is given twice")
    return found[0]


def pins(group):
    """Signal pins in the order of the file, one entry a name."""
    result = []
    for pin_group in group.subgroups("pin"):
        for name in pin_group.args:
            result.append((name, pin_group))
    return result


def pin(group, name):
    for pin_name, pin_group in pins(group):
        if pin_name == name:
            return pin_group
    raise group.error(f"{group.label()} has no pin {name}")


def timing_type(timing):
    return timing.attr("timing_type", "combinational")


def related(timing):
    value = timing.attr("related_pin")
    if value is None:
        raise timing.error("timing group has no related_pin")
    return value.split()


def timings(pin_group, related_pin=None, kind=None):
    found = []
    for timing in pin_group.subgroups("timing"):
        if related_pin is not None and related_pin not in related(timing):
            continue
        if kind is not None and timing_type(timing) != kind:
            continue
        found.append(timing)
    return found


def timing(pin_group, related_pin, kind):
    found = timings(pin_group, related_pin, kind)
    if not found:
        raise pin_group.error(
            f"{pin_group.label()} has no {kind} timing related to {related_pin}")
    if len(found) > 1:
        raise found[1].error(
            f"{pin_group.label()} has {len(found)} {kind} timings related to "
            f"{related_pin}, one was expected")
    return found[0]


# ------------------------------------------------------------------ tables

@dataclass
class Table:
    kind: str
    template: str
    variables: tuple
    index_1: list
    index_2: list
    values: list
    line: int
    path: str

    def at(self, first, second=0):
        return self.values[first][second]

    def where(self):
        return f"{self.path}:{self.line}"

    def interpolated(self, first, second=None):
        """Bilinear value inside the indices, as OpenSTA reads a table; a one-point axis is taken as it is."""
        def bracket(points, value, name):
            if len(points) < 2:
                return 0, 0, 0.0
            if not points[0] <= value <= points[-1]:
                raise LibertyError(self.path, self.line, f"{self.kind}: {name} {value:g} lies outside "
                                                         f"the table ({points[0]:g} to {points[-1]:g})")
            low = min(bisect.bisect_right(points, value), len(points) - 1) - 1
            return low, low + 1, (value - points[low]) / (points[low + 1] - points[low])

        row, next_row, across = bracket(self.index_1, first, "index_1")
        column, next_column, down = bracket(self.index_2, second, "index_2") if self.index_2 else (0, 0, 0.0)
        near = self.at(row, column) + (self.at(row, next_column) - self.at(row, column)) * down
        far = self.at(next_row, column) + (self.at(next_row, next_column) - self.at(next_row, column)) * down
        return near + (far - near) * across


def _numbers(text, what, path, line):
    items = [item.strip() for item in text.split(",")]
    if items == [""]:
        raise LibertyError(path, line, f"{what} is empty")
    result = []
    for item in items:
        try:
            result.append(float(item))
        except ValueError:
            raise LibertyError(path, line, f"{what} holds {item!r}, not a number") from None
    return result


def _index(group, name):
    item = group.complex(name)
    if item is None:
        return None
    if len(item.args) != 1:
        raise group.error(f"{name} must be one quoted list", item.line)
    values = _numbers(item.args[0], name, group.path, item.line)
    if any(b <= a for a, b in zip(values, values[1:])):
        raise group.error(f"{name} is not increasing", item.line)
    return values


def template(library, name):
    for group in library.groups:
        if group.kind.endswith("_template") and group.name == name:
            return group
    raise library.error(f"table template {name} is not defined")


def table(group, kind):
    """The table KIND of a timing or power group, with its own or its template's indices."""
    found = group.subgroups(kind)
    if not found:
        raise group.error(f"{_owner(group)} has no {kind} table")
    if len(found) > 1:
        raise found[1].error(f"{kind} table is given twice")
    node = found[0]
    where = f"{kind} of {_owner(group)}"

    name = node.name
    variables = ()
    index_1 = _index(node, "index_1")
    index_2 = _index(node, "index_2")
    if name and name != "scalar":
        shape = template(group.library(), name)
        variables = tuple(shape.attr(f"variable_{n}") for n in (1, 2, 3)
                          if shape.attr(f"variable_{n}") is not None)
        if index_1 is None:
            index_1 = _index(shape, "index_1")
        if index_2 is None:
            index_2 = _index(shape, "index_2")
        count = (index_1 is not None) + (index_2 is not None)
        if count != len(variables):
            raise node.error(f"{where} has {count} indices for the {len(variables)} "
                             f"variables of template {name}")
    if index_2 is not None and index_1 is None:
        raise node.error(f"{where} has index_2 without index_1")

    item = node.complex("values")
    if item is None:
        raise node.error(f"{where} has no values")
    rows = [_numbers(text, f"values of {where}", node.path, item.line) for text in item.args]
    if index_1 is None:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise node.error(f"{where} has no index but more than one value", item.line)
        index_1, values = [], rows
    elif index_2 is None:
        if len(rows) != 1 or len(rows[0]) != len(index_1):
            raise node.error(f"values of {where} do not fit index_1 "
                             f"({len(index_1)} points)", item.line)
        values = [[value] for value in rows[0]]
    else:
        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
            lengths = ", ".join(str(len(row)) for row in rows) or "none"
            raise node.error(f"values of {where} (rows of {lengths} values) do not "
                             f"fit index_1 by index_2 ({len(index_1)} by {len(index_2)})",
                             item.line)
        values = rows
    return Table(kind, name, variables, index_1, index_2 or [], values, node.line, node.path)


def measured(group, kind):
    """The measured_KIND string of a timing group as a table on the indices of its
    KIND table, which holds the value written for STA."""
    written = table(group, kind)
    name = f"measured_{kind}"
    found = group.attributes.get(name)
    if found is None:
        raise group.error(f"{_owner(group)} has no {name}")
    values = _numbers(found.value, f"{name} of {_owner(group)}", group.path, found.line)
    columns = len(written.index_2) or 1
    if len(values) != len(written.values) * columns:
        raise group.error(f"{name} of {_owner(group)} holds {len(values)} values for a "
                          f"{len(written.values)} by {columns} table", found.line)
    rows = [values[row * columns:(row + 1) * columns] for row in range(len(written.values))]
    return Table(name, written.template, written.variables, written.index_1, written.index_2, rows,
                 found.line, group.path)


def _owner(group):
    parts = []
    while group is not None and group.kind != "library":
        if group.kind == "timing":
            parts.append(f"timing related {group.attr('related_pin', '?')} "
                         f"({timing_type(group)})")
        elif group.kind == "internal_power":
            parts.append(f"internal_power related {group.attr('related_pin', '-')}")
        else:
            parts.append(f"{group.kind} {group.name}")
        group = group.parent
    return ", ".join(reversed(parts))


# ------------------------------------------------------------------ units

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
UNIT = re.compile(r"^\s*([0-9.]+)\s*([fpnum]?)(s|w|f)\s*$", re.IGNORECASE)


def unit(library, name, base):
    """Size of one Liberty unit of NAME in seconds, watts or farads."""
    if name == "capacitive_load_unit":
        item = library.complex(name)
        if item is None or len(item.args) != 2:
            raise library.error("capacitive_load_unit is missing or not (number, unit)")
        text = item.args[0] + item.args[1]
        line = item.line
    else:
        found = library.attributes.get(name)
        if found is None:
            raise library.error(f"library has no {name}")
        text, line = found.value, found.line
    match = UNIT.match(text)
    if not match or match.group(3).lower() != base:
        raise library.error(f"{name} {text!r} is not understood", line)
    prefix = match.group(2)
    prefix = prefix if prefix in "um" else prefix.lower()
    return float(match.group(1)) * SCALE[prefix]
