# ----------------------------------------------------------------------------
# datasheet.py    cell datasheets from Liberty, LEF and limits
# ----------------------------------------------------------------------------

import argparse
import itertools
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from cladomo import libparse, verilog

# The stated point of every timing and energy figure: the input slew and
# output load of the kit comparison in the plan's timing budget.
STATED_SLEW_PS = 20.0
STATED_LOAD_FF = 10.0

# A full truth table up to this many inputs, only the true rows above it.
FULL_TABLE_INPUTS = 4

PICTURE_DIR = "../../build/doc"

# LEF statements that end at the line's end, not at a semicolon
UNTERMINATED = ("MACRO", "PIN", "END", "PORT", "OBS", "SITE")

SLEW_VARIABLES = ("input_net_transition", "input_transition_time", "constrained_pin_transition")
LOAD_VARIABLES = ("total_output_net_capacitance",)
RELATED_VARIABLES = ("related_pin_transition",)



class DatasheetError(Exception):
    """An input that a datasheet cannot be written from."""


# ------------------------------------------------------------------ LEF

@dataclass
class LefPin:
    name: str
    direction: str = ""
    use: str = ""
    layers: list = field(default_factory=list)


@dataclass
class LefMacro:
    name: str
    path: str
    cell_class: str = ""
    width: float = None
    height: float = None
    site: str = ""
    symmetry: str = ""
    pins: dict = field(default_factory=dict)


def _statements(path):
    """LEF statements as lists of words, each with its line number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read LEF {path}: {error.strerror}") from error
    words, start = [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].replace(";", " ; ")
        tokens = line.split()
        if not words and tokens and tokens[0] in UNTERMINATED and ";" not in tokens:
            yield number, tokens
            continue
        for word in tokens:
            if start is None:
                start = number
            if word == ";":
                if not words:
                    raise DatasheetError(f"{path}:{number}: an empty statement")
                yield start, words
                words, start = [], None
            else:
                words.append(word)
    if words:
        raise DatasheetError(f"{path}:{start}: statement '{' '.join(words)}' has no ';'")


def _size(path, number, words):
    if len(words) != 4 or words[2] != "BY":
        raise DatasheetError(f"{path}:{number}: SIZE must read 'SIZE W BY H'")
    try:
        return float(words[1]), float(words[3])
    except ValueError:
        raise DatasheetError(f"{path}:{number}: SIZE '{' '.join(words[1:])}' is not two numbers") from None


def read_lef(path, name):
    """The macro `name` of a LEF file: class, size, site, symmetry and pins."""
    macro, pin, in_obs, done = None, None, False, False
    for number, words in _statements(path):
        keyword = words[0]
        if keyword == "MACRO":
            if macro is not None:
                raise DatasheetError(f"{path}:{number}: a second MACRO, where one a file is written")
            macro = LefMacro(words[1], str(path)) if len(words) == 2 else None
            if macro is None:
                raise DatasheetError(f"{path}:{number}: MACRO without one name")
        elif macro is None or done:
            continue
        elif keyword == "PIN":
            pin = macro.pins.setdefault(words[1], LefPin(words[1]))
        elif keyword == "OBS":
            in_obs = True
        elif keyword == "END" and len(words) == 2 and pin is not None and words[1] == pin.name:
            pin = None
        elif keyword == "END" and len(words) == 2 and words[1] == macro.name:
            done = True
        elif keyword == "END" and len(words) == 1:
            in_obs = False
        elif keyword == "CLASS" and pin is None:
            macro.cell_class = " ".join(words[1:])
        elif keyword == "SIZE":
            macro.width, macro.height = _size(path, number, words)
        elif keyword == "SITE" and len(words) == 2:
            macro.site = words[1]
        elif keyword == "SYMMETRY":
            macro.symmetry = " ".join(words[1:])
        elif keyword == "DIRECTION" and pin is not None:
            pin.direction = words[1]
        elif keyword == "USE" and pin is not None:
            pin.use = words[1]
        elif keyword == "LAYER" and pin is not None and not in_obs:
            if words[1] not in pin.layers:
                pin.layers.append(words[1])
    if macro is None:
        raise DatasheetError(f"{path}: no MACRO")
    if macro.name != name:
        raise DatasheetError(f"{path}: the macro is {macro.name}, not {name}")
    if macro.width is None or not macro.site or not macro.cell_class:
        raise DatasheetError(f"{path}: MACRO {name} lacks SIZE, SITE or CLASS")
    return macro


def read_site(path, name):
    """The width and height of a SITE of a LEF file."""
    inside = False
    for number, words in _statements(path):
        if words[0] == "SITE" and len(words) == 2:
            inside = words[1] == name
        elif inside and words[0] == "SIZE":
            return _size(path, number, words)
    raise DatasheetError(f"{path}: no SITE {name} with a SIZE")


# ------------------------------------------------------------------ Liberty

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    library: object
    path: str
    time_ps: float = 1.0
    cap_ff: float = 1.0
    power_pw: float = 1.0


def read_liberty(path, corners):
    """The Liberty file at `path`, matched to its corner of the limits by its operating conditions."""
    library = libparse.read(path)
    name = library.attr("default_operating_conditions")
    if name is None:
        raise library.error("no default_operating_conditions")
    if name not in corners:
        raise library.error(f"corner {name} is not a corner of the limits ({', '.join(corners)})")
    if library.attr("voltage_unit") != "1V":
        raise library.error("voltage_unit must be 1V, because energy is read in load unit times volts squared")
    limits = corners[name]
    corner = Corner(name, limits["process"], float(limits["vdd"]), float(limits["temp"]), library, str(path))
    # Rounded, so that 1 ns is exactly 1000 ps and a table edge at the stated point is inside it
    corner.time_ps = float(f"{libparse.unit(library, 'time_unit', 's') / 1e-12:.9g}")
    corner.cap_ff = float(f"{libparse.unit(library, 'capacitive_load_unit', 'f') / 1e-15:.9g}")
    corner.power_pw = float(f"{libparse.unit(library, 'leakage_power_unit', 'w') / 1e-12:.9g}")
    return corner


def numbers(group, name):
    """The numbers of a complex attribute such as rise_capacitance_range, or None."""
    item = group.complex(name)
    if item is None:
        return None
    try:
        return [float(arg) for arg in item.args]
    except ValueError:
        raise group.error(f"{name} holds {', '.join(item.args)}, not numbers", item.line) from None


def is_clock(pin):
    return pin.attr("clock") == "true"


# ------------------------------------------------------------------ cell facts

def truth_rows(function_text, inputs, where):
    """The rows of a truth table as (input values, output) for a Liberty function."""
    function = verilog.Function(function_text, inputs, where)
    return [(values, function.value(dict(zip(inputs, values))))
            for values in itertools.product((0, 1), repeat=len(inputs))]


def arc_name(timing, output, edge, inputs_clocked):
    related = " ".join(libparse.related(timing))
    kind = libparse.timing_type(timing)
    sense = timing.attr("timing_sense", "")
    if kind == "rising_edge":
        source = f"{related} rise"
    elif kind == "falling_edge":
        source = f"{related} fall"
    elif sense == "positive_unate":
        source = f"{related} {edge}"
    elif sense == "negative_unate":
        source = f"{related} {'fall' if edge == 'rise' else 'rise'}"
    else:
        source = f"{related} change"
    name = f"{source} to {output} {edge}"
    if inputs_clocked:
        role = {"rising_edge": "evaluate", "falling_edge": "precharge"}.get(kind, "late input")
        name += f" ({role})"
    return name


# ------------------------------------------------------------------ limits

def read_limits(path):
    try:
        limits = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read limits {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    corners = {}
    for corner in limits.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise DatasheetError(f"{path}: a [[corner]] lacks {', '.join(missing)}")
        corners[corner["name"]] = corner
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    return limits, corners


def evaluate_phase_ns(limits, path):
    """The longest evaluate phase that the dynamic-node hold rows state."""
    found = set()
    for row in limits.get("spec", []):
        if row.get("name", "").startswith("hold_"):
            match = re.search(r"(\d+(?:\.\d+)?) ns evaluate phase", row.get("about", ""))
            if not match:
                raise DatasheetError(f"{path}: hold row {row.get('name')} states no evaluate phase in ns")
            found.add(float(match.group(1)))
    if len(found) != 1:
        raise DatasheetError(f"{path}: the hold rows state {len(found) or 'no'} evaluate phases, not one")
    return found.pop()


def _family(name):
    return re.sub(r"_\d+$", "", name)


def cell_rows(limits, name):
    """The spec rows and goals of the limits that bear on one cell."""
    key = name[2:].lower().replace("_", "") if name.startswith("cl") else name.lower()
    family = _family(name)
    rows = []
    for row in limits.get("spec", []):
        about = row.get("about", "")
        words = re.findall(r"\w+", about)
        if name in words or family in words or key in row.get("name", "").split("_"):
            rows.append(row)
    goals = [goal for goal in limits.get("goal", []) if goal.get("figure", "").split(".")[0] == name]
    return rows, goals


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{_number(row['min'], 6)} to {_number(row['max'], 6)}{unit}"
    if "min" in row:
        return f"at least {_number(row['min'], 6)}{unit}"
    if "max" in row:
        return f"at most {_number(row['max'], 6)}{unit}"
    return "no limit"


# ------------------------------------------------------------------ writing

def _number(value, digits=4):
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}"
    return text if "e" not in text else f"{value:.{digits}f}".rstrip("0").rstrip(".")


def _fixed(value, places=1):
    text = f"{value:.{places}f}"
    return "0" if float(text) == 0 else text


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


class ByCorner(dict):
    """Figures keyed by what they are, with one slot for each corner."""

    def __init__(self, corners, what):
        super().__init__()
        self.corners = corners
        self.what = what

    def put(self, key, index, value):
        self.setdefault(key, [None] * len(self.corners))[index] = value

    def complete(self):
        for key, values in self.items():
            missing = [corner.name for corner, value in zip(self.corners, values) if value is None]
            if missing:
                name = key if isinstance(key, str) else " ".join(key)
                raise DatasheetError(f"{self.what} {name} is missing at {', '.join(missing)}")
        return list(self.items())


class Sheet:
    def __init__(self, name, corners, macro, site, limits, limits_path):
        self.name = name
        self.corners = corners
        self.macro = macro
        self.site = site
        self.limits = limits
        self.limits_path = limits_path
        self.cells = [libparse.cell(corner.library, name) for corner in corners]
        self.cell = self.cells[0]
        self.where = f"{corners[0].path} cell {name}"
        pins = libparse.pins(self.cell)
        self.inputs = [n for n, pin in pins if pin.attr("direction") == "input"]
        self.inputs.sort(key=lambda n: not is_clock(self.pin(n)))
        self.outputs = [n for n, pin in pins if pin.attr("direction") == "output"]
        self.clock = verilog.domino_clock(self.cell, self.where)
        self.domino = self.clock is not None
        self.lines = []
        self.section = 0
        self._check_pins()

    def _check_pins(self):
        liberty = set(self.inputs + self.outputs)
        lef = {n for n, p in self.macro.pins.items() if p.use not in ("POWER", "GROUND")}
        if liberty != lef:
            raise DatasheetError(f"{self.name}: the Liberty pins {sorted(liberty)} differ from the LEF's {sorted(lef)}")
        for cell, corner in zip(self.cells[1:], self.corners[1:]):
            other = {n for n, _ in libparse.pins(cell)}
            if other != liberty:
                raise DatasheetError(f"{corner.path}: the pins of {self.name} differ from {self.corners[0].path}")

    def heading(self, title):
        self.section += 1
        if self.lines and self.lines[-1]:
            self.lines.append("")
        self.lines += [f"## {self.section}. {title}", ""]

    def say(self, *sentences):
        self.lines.append(" ".join(sentences))
        self.lines.append("")

    def table(self, header, rows):
        self.lines += _table(header, rows)

    # -------------------------------------------------------------- sections

    def intro(self):
        sites = self.macro.width / self.site[0]
        kind = self.kind()
        functions = [f"{pin} = {self.pin(pin).attr('function')}" for pin in self.outputs
                     if self.pin(pin).attr("function") is not None]
        self.lines += [f"# {self.name}", ""]
        sentence = f"{self.name} is {kind} of {_number(sites)} sites on the {self.macro.site} row"
        self.say(sentence + (f", with {' and '.join(f'`{f}`' for f in functions)}." if functions else "."),
                 "Its figures are read from the Liberty files of the corners",
                 " and ".join(f"{c.name} ({c.process}, {_number(c.vdd)} V, {_number(c.temp)} C)"
                              for c in self.corners) + ",",
                 "which were characterised in ngspice on the netlist extracted from the layout with capacitance only",
                 "(no wire resistance), and from the LEF. The measured sign-off figures are in the results page",
                 "(doc/results.md).", *self.scope())

    def scope(self):
        """Sentences on the conditions that the figures and rules cover."""
        highest = max(c.vdd for c in self.corners)
        lowest = min(c.temp for c in self.corners)
        unknown = [] if any(c.process.startswith("f") for c in self.corners) else ["fast devices"]
        unknown += [f"supplies above {_number(highest)} V", f"temperatures below {_number(lowest)} C"]
        sentences = ["The Liberty figures, the constraints and the rules of use hold at these corners only, and",
                     f"{', '.join(unknown[:-1])} and {unknown[-1]} are not characterised."]
        if not self.domino:
            return sentences
        slowest = min(c.vdd for c in self.corners)
        return sentences + [
            f"Outside them two rules of this datasheet fail. With fast devices, a supply above {_number(highest)} V and a",
            "high temperature, a data input that falls at the CK rise with the largest slew of the tables, as the",
            "setup of 0 allows, still conducts after the foot turns on, so the dynamic node falls to the output",
            "stage's threshold and the output rises part of the way (further with device mismatch) and stays",
            f"there. With slow devices at {_number(slowest)} V and a temperature below {_number(lowest)} C, the",
            "late rise of each data input is longer than the slow Liberty's, so an input that meets the Liberty",
            "can miss its evaluate phase, and the minimum CK low is longer than the slow Liberty's as well."]

    def kind(self):
        cell_class = self.macro.cell_class
        if "WELLTAP" in cell_class:
            return "a well tap"
        if "SPACER" in cell_class:
            return "a fill cell"
        if self.domino:
            return "a footed domino cell"
        if self.inputs:
            return "a static cell"
        return "a tie cell"

    def pin(self, name, index=0):
        return libparse.pin(self.cells[index], name)

    def function(self):
        self.heading("Function")
        if not self.outputs:
            self.say(f"{self.name} has no signal pins and no logic function.")
            return
        if not self.inputs:
            self.say("The outputs are constant, as the table below gives.")
            rows = [[self.pin(name).attr("function", "") for name in self.outputs]]
            self.table(self.outputs, rows)
            return
        if len(self.inputs) <= FULL_TABLE_INPUTS:
            self.say("The truth table below is worked out from the Liberty function of each output.")
            tables = {name: truth_rows(self.function_of(name), self.inputs, f"{self.where} pin {name}")
                      for name in self.outputs}
            rows = []
            for i, (values, _) in enumerate(tables[self.outputs[0]]):
                rows.append([*values, *(tables[name][i][1] for name in self.outputs)])
            self.table(self.inputs + self.outputs, rows)
        else:
            for name in self.outputs:
                self.say(f"The rows below are the input patterns for which {name} is 1,",
                         f"worked out from its Liberty function. {name} is 0 for every other pattern.")
                rows = truth_rows(self.function_of(name), self.inputs, f"{self.where} pin {name}")
                self.table(self.inputs, [values for values, out in rows if out])
                self.lines.append("")
        if self.domino:
            self.lines.append("")
            self.say("While CK is 0 the cell precharges and every output is 0.",
                     "While CK is 1 an output rises once when its function becomes true.")

    def function_of(self, name):
        text = self.pin(name).attr("function")
        if text is None:
            raise self.pin(name).error(f"output {name} of {self.name} has no function")
        return text

    def pins(self):
        self.heading("Pins")
        self.say("The pins below are those of the LEF, with the layers of their ports.")
        rows = []
        for pin in self.macro.pins.values():
            role = ""
            if pin.name in self.inputs and is_clock(self.pin(pin.name)):
                role = "clock"
            rows.append([pin.name, pin.direction.lower(), pin.use.lower(), ", ".join(pin.layers), role])
        self.table(["pin", "direction", "use", "layer", "note"], rows)
        if not self.inputs and not self.outputs:
            return
        self.lines.append("")
        if not self.inputs:
            self.say(f"{self.name} has no inputs.")
        else:
            self.input_capacitance()
        self.lines.append("")
        self.say("Each output may drive the load below.")
        rows = []
        for name in self.outputs:
            for index, corner in enumerate(self.corners):
                pin = self.pin(name, index)
                limit = pin.number("max_capacitance") if pin.attr("max_capacitance") is not None else None
                rows.append([name, corner.name, _fixed(limit * corner.cap_ff) if limit is not None else "none"])
        self.table(["pin", "corner", "max load (fF)"], rows)

    def input_capacitance(self):
        self.say("The input capacitance is given as the range over the states of the other inputs,",
                 "for a rising and a falling input. OpenSTA's max analysis takes the upper end.")
        rows = []
        for name in self.inputs:
            for index, corner in enumerate(self.corners):
                pin = self.pin(name, index)
                ranges = []
                for edge in ("rise", "fall"):
                    values = numbers(pin, f"{edge}_capacitance_range")
                    if values is None:
                        single = f"{edge}_capacitance" if pin.attr(f"{edge}_capacitance") is not None else "capacitance"
                        values = [pin.number(single)] * 2
                    elif len(values) != 2:
                        raise pin.error(f"{edge}_capacitance_range of {name} holds {len(values)} numbers, not 2")
                    ranges.append(" to ".join(dict.fromkeys(_fixed(v * corner.cap_ff, 2) for v in values)))
                slew = pin.number("max_transition") if pin.attr("max_transition") is not None else None
                rows.append([name, corner.name, *ranges, _fixed(slew * corner.time_ps) if slew is not None else "none"])
        self.table(["pin", "corner", "rise (fF)", "fall (fF)", "max slew (ps)"], rows)

    def size(self):
        self.heading("Size")
        sites = self.macro.width / self.site[0]
        self.say(f"The cell takes whole sites of {_number(self.site[0])} um by {_number(self.site[1])} um,",
                 "as the LEF gives.")
        self.table(["sites", "width (um)", "height (um)", "area (um2)", "class", "symmetry"],
                   [[_number(sites), _number(self.macro.width, 6), _number(self.macro.height, 6),
                     _number(self.macro.width * self.macro.height, 6), self.macro.cell_class, self.macro.symmetry]])

    def timing(self):
        self.heading("Timing")
        arcs = self.arcs()
        if not arcs:
            self.say(f"{self.name} has no timing arcs.")
            return
        self.say(f"Delays and output slews below are read from the Liberty tables at an input slew of",
                 f"{_number(STATED_SLEW_PS)} ps and a load of {_number(STATED_LOAD_FF)} fF,",
                 "interpolated between table points as OpenSTA does. Delays are taken at 50% of VDD and slews",
                 "from 20% to 80%, in ps.")
        if self.domino:
            self.say("Each data input arc is taken with every other input already high, so it is a single-input",
                     "arc. Inputs that rise together, or a data input that rises with CK, bring the output up",
                     "later than any arc gives, and STA does not see it. The slack that STA reports on a domino",
                     "path is therefore optimistic, and the block designer must keep a margin of their own.")
        header = ["arc"] + [f"{what}, {c.name}" for c in self.corners for what in ("delay", "slew")]
        rows = []
        for title, tables in arcs:
            row = [title]
            for (delay, slew), corner in zip(tables, self.corners):
                row += [_fixed(self.lookup(delay, corner) * corner.time_ps),
                        _fixed(self.lookup(slew, corner) * corner.time_ps)]
            rows.append(row)
        self.table(header, rows)

    def lookup(self, table, corner):
        """A table at the stated slew and load; a related pin's slew is the table's sharpest."""
        if not table.variables:
            raise DatasheetError(f"{table.where()}: {table.kind} has no template that names its variables")
        point = []
        for variable, axis in zip(table.variables, (table.index_1, table.index_2)):
            if variable in SLEW_VARIABLES:
                point.append(STATED_SLEW_PS / corner.time_ps)
            elif variable in LOAD_VARIABLES:
                point.append(STATED_LOAD_FF / corner.cap_ff)
            elif variable in RELATED_VARIABLES:
                point.append(axis[0])
            else:
                raise DatasheetError(f"{table.where()}: {table.kind} variable {variable} is not one a datasheet states")
        return table.interpolated(*point)

    def arcs(self):
        """Each delay arc as (title, [(delay table, slew table) for each corner])."""
        arcs = ByCorner(self.corners, f"{self.name}: arc")
        for name in self.outputs:
            for index, corner in enumerate(self.corners):
                pin = self.pin(name, index)
                for timing in pin.subgroups("timing"):
                    for edge in ("rise", "fall"):
                        if not timing.subgroups(f"cell_{edge}"):
                            continue
                        arcs.put(arc_name(timing, name, edge, self.domino), index,
                                 (libparse.table(timing, f"cell_{edge}"), libparse.table(timing, f"{edge}_transition")))
        return arcs.complete()

    def energy(self):
        self.heading("Switching energy")
        entries = self.energies()
        if not entries:
            self.say(f"{self.name} has no switching energy tables.")
            return
        self.say("The internal energy of each transition is read from the Liberty at the same slew and load, in fJ.",
                 "It is the energy drawn from the supplies less leakage and less the energy that charges the load",
                 "(C times VDD squared), so a figure can be negative.")
        header = ["pin", "related", "state", "edge"] + [c.name for c in self.corners]
        self.table(header, [[*key, *(_fixed(v, 3) for v in values)] for key, values in entries])

    def energies(self):
        entries = ByCorner(self.corners, f"{self.name}: energy")
        for pin_name in self.inputs + self.outputs:
            for index, corner in enumerate(self.corners):
                for power in self.pin(pin_name, index).subgroups("internal_power"):
                    related = power.attr("related_pin") or "none"
                    when = power.attr("when") or "any"
                    for edge in ("rise", "fall"):
                        if not power.subgroups(f"{edge}_power"):
                            continue
                        table = libparse.table(power, f"{edge}_power")
                        entries.put((pin_name, related, when, edge), index, self.lookup(table, corner) * corner.cap_ff)
        return entries.complete()

    def leakage(self):
        self.heading("Leakage")
        self.say("The leakage of each input state is the power drawn from every source, the inputs' gate leakage",
                 "included, in pW. The Liberty's cell leakage is the mean of the states.")
        states = ByCorner(self.corners, f"{self.name}: leakage state")
        for index, corner in enumerate(self.corners):
            cell = self.cells[index]
            for group in cell.subgroups("leakage_power"):
                states.put(group.attr("when") or "any", index, group.number("value") * corner.power_pw)
            states.put("cell leakage", index, cell.number("cell_leakage_power") * corner.power_pw)
        self.table(["state"] + [c.name for c in self.corners],
                   [[when, *(_number(v) for v in values)] for when, values in states.complete()])

    def constraints(self):
        entries = ByCorner(self.corners, f"{self.name}: constraint")
        for pin_name in self.inputs:
            for index, corner in enumerate(self.corners):
                for timing in self.pin(pin_name, index).subgroups("timing"):
                    for edge in ("rise", "fall"):
                        kind = f"{edge}_constraint"
                        if not timing.subgroups(kind) or self.is_late_rise(timing, kind):
                            continue
                        value = self.lookup(libparse.table(timing, kind), corner) * corner.time_ps
                        measured = None
                        if timing.attr(f"measured_{kind}") is not None:
                            measured = self.lookup(libparse.measured(timing, kind), corner) * corner.time_ps
                        key = (pin_name, f"{edge} ({libparse.timing_type(timing)})", " ".join(libparse.related(timing)))
                        entries.put(key, index, (value, measured))
        return entries.complete()

    def is_late_rise(self, timing, kind):
        return (self.domino and kind == "rise_constraint" and libparse.timing_type(timing) == "setup_falling"
                and self.clock in libparse.related(timing))

    def clock_limits(self):
        """Minimum CK low and CK slew limit of each corner, in library units."""
        limits = []
        for index in range(len(self.corners)):
            pin = self.pin(self.clock, index)
            for name in ("min_pulse_width_low", "max_transition"):
                if pin.attr(name) is None:
                    raise DatasheetError(f"{self.corners[index].path}: clock pin {self.clock} of {self.name} "
                                         f"has no {name}")
            limits.append((pin.number("min_pulse_width_low"), pin.number("max_transition")))
        return limits

    def late_rise_tables(self, pin_name, index):
        """The written and measured late rise of a data input at one corner."""
        late = [timing for timing in libparse.timings(self.pin(pin_name, index), self.clock, "setup_falling")
                if timing.subgroups("rise_constraint")]
        if len(late) != 1:
            raise DatasheetError(f"{self.corners[index].path}: {self.name} input {pin_name} has "
                                 f"{len(late) or 'no'} setup_falling rise_constraint to {self.clock}, not one")
        written = libparse.table(late[0], "rise_constraint")
        if written.variables != ("constrained_pin_transition", "related_pin_transition"):
            raise DatasheetError(f"{written.where()}: the late rise of {pin_name} must be indexed by the data slew "
                                 f"and then the {self.clock} slew")
        return written, libparse.measured(late[0], "rise_constraint")

    def late_rise(self, slew_limits):
        """Rows of each data input and corner: the written figure and the measured one at each CK slew
        up to the slew limit. The written figure is the greatest that STA can read there."""
        points, rows = None, []
        for pin_name in self.inputs:
            if pin_name == self.clock:
                continue
            for index, corner in enumerate(self.corners):
                written, measured = self.late_rise_tables(pin_name, index)
                slews = [point for point in written.index_2 if point <= slew_limits[index]]
                if not slews:
                    raise DatasheetError(f"{written.where()}: no {self.clock} slew of the late rise of {pin_name} "
                                         f"lies within the {self.clock} slew limit")
                shown = [_fixed(point * corner.time_ps) for point in slews]
                if points is None:
                    points = shown
                elif shown != points:
                    raise DatasheetError(f"{written.where()}: the late rise of {pin_name} is taken at {self.clock} "
                                         f"slews {', '.join(shown)} ps, where another is at {', '.join(points)} ps")
                data = STATED_SLEW_PS / corner.time_ps
                greatest = max(written.interpolated(data, point) for point in slews) * corner.time_ps
                found = [measured.interpolated(data, point) * corner.time_ps for point in slews]
                # A measured figure equal to the written one may interpolate a few ulp above it.
                for point, value in zip(shown, found):
                    if value > greatest + 1e-6:
                        raise DatasheetError(f"{written.where()}: the late rise of {pin_name} is written as "
                                             f"{_fixed(greatest)} ps, less than the {_fixed(value)} ps measured at "
                                             f"a {self.clock} slew of {point} ps")
                rows.append([pin_name, corner.name, _fixed(greatest), *(_fixed(value) for value in found)])
        return points or [], rows

    def clock_rules(self):
        limits = self.clock_limits()
        points, rows = self.late_rise([slew for _, slew in limits])
        clock = self.clock
        self.say(f"The clock must keep the limits below at every {clock} pin, in ps. The minimum {clock} low is",
                 f"taken at the {clock} slew limit, because a slower {clock} fall lengthens the precharge.",
                 "OpenSTA checks both from the Liberty.")
        self.table(["limit"] + [corner.name for corner in self.corners], [
            [f"minimum {clock} low", *(_fixed(low * corner.time_ps) for (low, _), corner in zip(limits, self.corners))],
            [f"{clock} slew limit", *(_fixed(slew * corner.time_ps) for (_, slew), corner in zip(limits, self.corners))],
        ])
        self.lines.append("")
        if not rows:
            return
        self.say(f"A data input must rise at least its late rise before the {clock} fall (50% to 50%), so that the",
                 f"output still rises in that evaluate phase. A slower {clock} fall can move the late rise either way,",
                 f"so the Liberty gives the greatest measured figure over the {clock} slews up to the slew limit.",
                 f"The table below gives it with the measured figures at each of those {clock} slews, at a data",
                 f"slew of {_number(STATED_SLEW_PS)} ps, in ps.")
        self.table(["pin", "corner", "Liberty"] + [f"measured, {clock} slew {point} ps" for point in points], rows)
        self.lines.append("")

    def rules(self):
        self.heading("Rules of use")
        phase = evaluate_phase_ns(self.limits, self.limits_path)
        self.say("The cell has no keeper, so the rules below must be kept by every block that uses it.")
        self.table(["phase", "CK", "inputs", "outputs"], [
            ["precharge", "0", "any value, any change", "fall to 0"],
            ["evaluate", "1", "stable or rising only, never falling", "rise once if the function is true"],
            ["standby", "1", "all held at 1", "1, every dynamic node discharged"],
        ])
        self.lines.append("")
        self.say(f"The longest evaluate phase is {_number(phase)} ns, because a dynamic node that stays high is held",
                 "only by its capacitance. The clock may stop low, or high only in standby with every input at 1.",
                 "A node left charged while CK stays high leaks towards the output threshold and the output stage",
                 "then draws current. Outputs are valid from the first evaluate phase after a full precharge phase.")
        self.say("An input must not fall while CK is high. No Liberty form makes OpenSTA check this, so the",
                 "block designer must hold it. The discipline check (`python3 -m cladomo.discipline`) refuses a",
                 "block netlist whose domino inputs may fall while CK is high, and the Verilog model states the",
                 "rule as a `$nochange` check on each data input, for simulators that run timing checks.")
        self.clock_rules()
        entries = self.constraints()
        if not entries:
            self.say("The Liberty gives no constraint for this cell.")
            return
        self.say(f"The constraints below are read from the Liberty at a data slew of {_number(STATED_SLEW_PS)} ps",
                 "and the sharpest CK slew of the tables, in ps. A setup time found negative by simulation is",
                 "given as 0 in the Liberty, so that OpenSTA holds every falling input to the CK rise. A negative",
                 "measured figure is the time by which an input could in fact fall after the CK rise, a margin that",
                 "STA does not use.")
        header = ["pin", "edge (check)", "related"]
        for corner in self.corners:
            header += [f"Liberty, {corner.name}", f"measured, {corner.name}"]
        rows = []
        for key, values in entries:
            row = list(key)
            for value, measured in values:
                row += [_fixed(value), _fixed(measured) if measured is not None else "as Liberty"]
            rows.append(row)
        self.table(header, rows)

    def specification(self):
        self.heading("Specification")
        rows, goals = cell_rows(self.limits, self.name)
        if not rows and not goals:
            self.say(f"No row or goal of the specification names {self.name}.")
            return
        self.say(f"The rows and goals of the specification below bear on {self.name}.",
                 "Each must hold at every corner on the extracted netlist, and a stretch row gates nothing.")
        table = [[row["name"] + (" (stretch)" if row.get("stretch") else ""), row.get("about", ""), limit_text(row)]
                 for row in rows]
        table += [[goal["figure"], "goal", limit_text(goal)] for goal in goals]
        self.table(["row", "what", "limit"], table)

    def views(self):
        self.heading("Views")
        self.say("The views of the cell are the files below. The layout picture is drawn by KLayout from the GDS",
                 "by `make datasheets` and is not committed.")
        self.table(["view", "file"], [
            ["abstract", f"lef/{self.name}.lef"],
            ["timing", ", ".join(f"lib/{Path(c.path).name}" for c in self.corners)],
            ["model", f"verilog/{self.name}.v"],
            ["schematic", f"cells/{self.name}.cdl"],
            ["layout", f"build/gds/{self.name}.gds (built, not committed)"],
        ])
        self.lines += ["", f"![{self.name} layout]({PICTURE_DIR}/{self.name}.png)"]

    def text(self):
        self.intro()
        self.function()
        self.pins()
        self.size()
        self.timing()
        self.energy()
        self.leakage()
        if self.domino:
            self.rules()
        self.specification()
        self.views()
        banner = [f"<!-- Generated by cladomo.datasheet from {', '.join(Path(c.path).name for c in self.corners)},",
                  f"     {Path(self.macro.path).name} and {Path(self.limits_path).name}; do not edit. -->", ""]
        text = "\n".join(banner + self.lines).rstrip() + "\n"
        return re.sub(r"\n{3,}", "\n\n", text)


# ------------------------------------------------------------------ command line

def texts(cells, libs, lef_dir, site_lef, limits_path):
    limits, corner_limits = read_limits(limits_path)
    corners = [read_liberty(path, corner_limits) for path in libs]
    names = [c.name for c in corners]
    if len(set(names)) != len(names):
        raise DatasheetError(f"two Liberty files are of one corner ({', '.join(names)})")
    order = list(corner_limits)
    corners.sort(key=lambda c: order.index(c.name))
    pages = {}
    for name in cells:
        macro = read_lef(Path(lef_dir) / f"{name}.lef", name)
        site = read_site(site_lef, macro.site)
        pages[name] = Sheet(name, corners, macro, site, limits, limits_path).text()
    return pages


def write(cells, libs, lef_dir, site_lef, limits_path, out):
    """Every datasheet is worked out before the first is written."""
    try:
        texts_by_cell = texts(cells, libs, lef_dir, site_lef, limits_path)
    except (libparse.LibertyError, verilog.VerilogError) as error:
        raise DatasheetError(str(error)) from error
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts_by_cell.items():
        (out / f"{name}.md").write_text(text)
    return texts_by_cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cladomo.datasheet",
                                     description="Write a Markdown datasheet for each cell.")
    parser.add_argument("--lib", nargs="+", required=True, help="Liberty files, one a corner")
    parser.add_argument("--lef-dir", required=True, help="folder of CELL.lef")
    parser.add_argument("--site-lef", required=True, help="LEF of the row site")
    parser.add_argument("--limits", required=True, help="the locked limits file")
    parser.add_argument("--out", required=True, help="folder for CELL.md")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        write(args.cells, args.lib, args.lef_dir, args.site_lef, args.limits, args.out)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
