# ----------------------------------------------------------------------------
# liberty.py    Liberty writer of the characterised cells
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

TIME = 1e9
CAPACITANCE = 1e12
ENERGY = 1e12
POWER = 1e12
DIGITS = 6


class LibertyError(ValueError):
    """A model that cannot be written: a missing or non-finite figure."""


# ------------------------------------------------------------------ model

@dataclass
class Table:
    """Values in SI units; index_1 runs down the rows, index_2 along them."""
    index_1: tuple
    index_2: tuple
    values: list
    variables: tuple

    def check(self, what):
        rows = len(self.index_1)
        columns = len(self.index_2) if self.index_2 else 1
        if len(self.values) != rows or any(len(row) != columns for row in self.values):
            raise LibertyError(f"{what}: {len(self.values)} rows for a {rows} by {columns} table")
        for row in self.values:
            for value in row:
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise LibertyError(f"{what}: value {value!r} is not a finite number")


@dataclass
class Timing:
    """A timing group; measured holds a constraint's tables before they were
    raised to the written bound, and is written as a string attribute."""
    related: str
    kind: str
    tables: dict
    sense: str = ""
    measured: dict = field(default_factory=dict)


@dataclass
class Power:
    tables: dict
    related: str = ""
    when: str = ""


@dataclass
class Capacitance:
    """An input's capacitances in farads; each range is (least, greatest)."""
    plain: float
    rise: float
    rise_range: tuple
    fall: float
    fall_range: tuple

    def check(self, what):
        values = [self.plain, self.rise, self.fall, *self.rise_range, *self.fall_range]
        if len(self.rise_range) != 2 or len(self.fall_range) != 2:
            raise LibertyError(f"{what}: a capacitance range needs two values")
        if any(not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0
               for value in values):
            raise LibertyError(f"{what}: capacitance {values} must be positive and finite")
        for name, value, (least, greatest) in (("rise", self.rise, self.rise_range),
                                               ("fall", self.fall, self.fall_range)):
            if not least <= value <= greatest:
                raise LibertyError(f"{what}: {name} capacitance {value:g} F lies outside its range "
                                   f"({least:g}, {greatest:g})")


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    clock: bool = False
    capacitance: Capacitance = None
    max_capacitance: float = 0.0
    max_transition: float = 0.0
    min_pulse_width_low: float = 0.0
    timings: list = field(default_factory=list)
    powers: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    pins: list = field(default_factory=list)
    leakage: list = field(default_factory=list)
    filler: bool = False
    physical: bool = False


@dataclass
class Library:
    name: str
    vdd: float
    temperature: float
    delay_pct: float
    slew_low_pct: float
    slew_high_pct: float
    cells: list
    max_transition: float = 0.0
    max_capacitance: float = 0.0
    comment: str = ""


# ------------------------------------------------------------------ formatting

def _number(value, scale=1.0):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"not a finite number: {value!r}")
    scaled = value * scale
    text = f"{scaled:.{DIGITS}g}"
    return "0" if text in ("-0", "0") else text


def _row(values, scale):
    return ", ".join(_number(value, scale) for value in values)


TABLE_SCALE = {
    "cell_rise": (TIME, TIME, CAPACITANCE),
    "cell_fall": (TIME, TIME, CAPACITANCE),
    "rise_transition": (TIME, TIME, CAPACITANCE),
    "fall_transition": (TIME, TIME, CAPACITANCE),
    "rise_power": (ENERGY, TIME, CAPACITANCE),
    "fall_power": (ENERGY, TIME, CAPACITANCE),
    "rise_constraint": (TIME, TIME, TIME),
    "fall_constraint": (TIME, TIME, TIME),
}

VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "energy": ("input_transition_time", "total_output_net_capacitance"),
    "constraint": ("constrained_pin_transition", "related_pin_transition"),
}


def template_name(kind, table):
    if table.index_2:
        return f"{kind}_{len(table.index_1)}x{len(table.index_2)}"
    return f"{kind}_{len(table.index_1)}"


def _kind(name):
    if name.endswith("_power"):
        return "energy"
    if name.endswith("_constraint"):
        return "constraint"
    return "delay"


def _table_lines(name, table, indent, what):
    table.check(what)
    value_scale, first_scale, second_scale = TABLE_SCALE[name]
    pad = " " * indent
    lines = [f"{pad}{name} ({template_name(_kind(name), table)}) {{",
             f'{pad}  index_1 ("{_row(table.index_1, first_scale)}");']
    if table.index_2:
        lines.append(f'{pad}  index_2 ("{_row(table.index_2, second_scale)}");')
    if table.index_2:
        rows = [f'{pad}    "{_row(row, value_scale)}"' for row in table.values]
    else:
        rows = [f'{pad}    "{_row([row[0] for row in table.values], value_scale)}"']
    lines.append(f"{pad}  values ( \\")
    lines.append(", \\\n".join(rows) + " \\")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


MEASURED = "measured_{}"


def _measured(name, table, what):
    """A measured table's values in Liberty units, row by row, as one string."""
    if name not in TABLE_SCALE or not name.endswith("_constraint"):
        raise LibertyError(f"{what}: only a constraint table is kept as measured, not {name}")
    table.check(f"{what}/{MEASURED.format(name)}")
    return ", ".join(_row(row, TABLE_SCALE[name][0]) for row in table.values)


def _measured_names(library):
    return sorted({name for cell in library.cells for pin in cell.pins for timing in pin.timings
                   for name in timing.measured})


def _templates(library):
    found = {}
    for cell in library.cells:
        for pin in cell.pins:
            groups = [(timing.tables, "timing") for timing in pin.timings]
            groups += [(power.tables, "power") for power in pin.powers]
            for tables, _ in groups:
                for name, table in tables.items():
                    if name not in TABLE_SCALE:
                        raise LibertyError(f"{cell.name}/{pin.name}: unknown table {name}")
                    kind = _kind(name)
                    key = template_name(kind, table)
                    found.setdefault(key, (kind, table, name))
    lines = []
    for key in sorted(found):
        kind, table, name = found[key]
        _, first_scale, second_scale = TABLE_SCALE[name]
        group = "power_lut_template" if kind == "energy" else "lu_table_template"
        lines.append(f"  {group} ({key}) {{")
        lines.append(f"    variable_1 : {VARIABLES[kind][0]};")
        if table.index_2:
            lines.append(f"    variable_2 : {VARIABLES[kind][1]};")
        lines.append(f'    index_1 ("{_row(table.index_1, first_scale)}");')
        if table.index_2:
            lines.append(f'    index_2 ("{_row(table.index_2, second_scale)}");')
        lines.append("  }")
    return lines


# ------------------------------------------------------------------ writer

def _pin_lines(cell, pin):
    lines = [f"    pin ({pin.name}) {{", f"      direction : {pin.direction};"]
    if pin.clock:
        lines.append("      clock : true;")
    if pin.function:
        lines.append(f'      function : "{pin.function}";')
    lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
    if pin.direction == "input":
        if pin.capacitance is None:
            raise LibertyError(f"{cell.name}/{pin.name}: no capacitance")
        capacitance = pin.capacitance
        capacitance.check(f"{cell.name}/{pin.name}")
        lines.append(f"      capacitance : {_number(capacitance.plain, CAPACITANCE)};")
        for name in ("rise", "fall"):
            least, greatest = getattr(capacitance, f"{name}_range")
            lines.append(f"      {name}_capacitance : {_number(getattr(capacitance, name), CAPACITANCE)};")
            lines.append(f"      {name}_capacitance_range ({_number(least, CAPACITANCE)}, "
                         f"{_number(greatest, CAPACITANCE)});")
        if pin.max_transition:
            lines.append(f"      max_transition : {_number(pin.max_transition, TIME)};")
        if pin.min_pulse_width_low:
            if pin.min_pulse_width_low < 0:
                raise LibertyError(f"{cell.name}/{pin.name}: min_pulse_width_low {pin.min_pulse_width_low:g} s "
                                   "is negative")
            lines.append(f"      min_pulse_width_low : {_number(pin.min_pulse_width_low, TIME)};")
    if pin.max_capacitance:
        lines.append(f"      max_capacitance : {_number(pin.max_capacitance, CAPACITANCE)};")
    for timing in pin.timings:
        if not timing.tables:
            raise LibertyError(f"{cell.name}/{pin.name}: a timing group from {timing.related} has no table")
        lines.append("      timing () {")
        lines.append(f'        related_pin : "{timing.related}";')
        if timing.sense:
            lines.append(f"        timing_sense : {timing.sense};")
        lines.append(f"        timing_type : {timing.kind};")
        for name, table in timing.measured.items():
            lines.append(f"        {MEASURED.format(name)} : "
                         f"\"{_measured(name, table, f'{cell.name}/{pin.name}/{timing.related}')}\";")
        for name, table in timing.tables.items():
            lines += _table_lines(name, table, 8, f"{cell.name}/{pin.name}/{timing.related}/{name}")
        lines.append("      }")
    for power in pin.powers:
        if not power.tables:
            raise LibertyError(f"{cell.name}/{pin.name}: an internal_power group has no table")
        lines.append("      internal_power () {")
        if power.related:
            lines.append(f'        related_pin : "{power.related}";')
        if power.when:
            lines.append(f'        when : "{power.when}";')
        for name, table in power.tables.items():
            lines += _table_lines(name, table, 8, f"{cell.name}/{pin.name}/power/{name}")
        lines.append("      }")
    lines.append("    }")
    return lines


def _cell_lines(cell):
    if not cell.leakage:
        raise LibertyError(f"{cell.name}: no leakage")
    lines = [f"  cell ({cell.name}) {{", f"    area : {_number(cell.area)};"]
    if cell.physical or cell.filler:
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    if cell.filler:
        lines.append("    is_filler_cell : true;")
    mean = sum(value for _, value in cell.leakage) / len(cell.leakage)
    lines.append(f"    cell_leakage_power : {_number(mean, POWER)};")
    for when, value in cell.leakage:
        if when:
            lines += ["    leakage_power () {", f"      value : {_number(value, POWER)};",
                      f'      when : "{when}";', "    }"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    for pin in cell.pins:
        lines += _pin_lines(cell, pin)
    lines.append("  }")
    return lines


def text(library):
    name = library.name
    if library.max_transition <= 0 or library.max_capacitance <= 0:
        raise LibertyError(f"{name}: the library needs a default max_transition and max_capacitance")
    header = [
        f"/* {name}.lib    Cladomo cells at {name.split('_', 1)[-1]}",
        "   Generated by cladomo.characterise from ngspice runs on the extracted netlists;",
        "   do not edit.",
        "   Leakage is the power drawn from every source at a DC operating point, the",
        "   supply and each input held high, so the inputs' gate leakage is included.",
        "   A measured_fall_constraint attribute holds the setup found by simulation",
        "   before it was raised to 0, the margin of an input that falls earlier. A",
        "   measured_rise_constraint attribute holds the late rise found at each CK",
        "   slew before each row was raised to its greatest. */",
        "",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        f'  comment : "{library.comment}";' if library.comment else None,
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1pW\";",
        "  capacitive_load_unit (1, pf);",
        f"  nom_process : 1;",
        f"  nom_temperature : {_number(library.temperature)};",
        f"  nom_voltage : {_number(library.vdd)};",
        f"  input_threshold_pct_rise : {_number(library.delay_pct)};",
        f"  input_threshold_pct_fall : {_number(library.delay_pct)};",
        f"  output_threshold_pct_rise : {_number(library.delay_pct)};",
        f"  output_threshold_pct_fall : {_number(library.delay_pct)};",
        f"  slew_lower_threshold_pct_rise : {_number(library.slew_low_pct)};",
        f"  slew_lower_threshold_pct_fall : {_number(library.slew_low_pct)};",
        f"  slew_upper_threshold_pct_rise : {_number(library.slew_high_pct)};",
        f"  slew_upper_threshold_pct_fall : {_number(library.slew_high_pct)};",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        f"  default_max_transition : {_number(library.max_transition, TIME)};",
        f"  default_max_capacitance : {_number(library.max_capacitance, CAPACITANCE)};",
        f"  voltage_map (VDD, {_number(library.vdd)});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({name.split('_', 1)[-1]}) {{",
        "    process : 1;",
        f"    temperature : {_number(library.temperature)};",
        f"    voltage : {_number(library.vdd)};",
        "  }",
        f"  default_operating_conditions : {name.split('_', 1)[-1]};",
    ]
    lines = [line for line in header if line is not None]
    lines += [f"  define ({MEASURED.format(item)}, timing, string);" for item in _measured_names(library)]
    lines += _templates(library)
    for cell in library.cells:
        lines += _cell_lines(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"
