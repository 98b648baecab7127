# ----------------------------------------------------------------------------
# test_input_capacitance.py    clDAND2 input capacitance in OpenSTA and SPICE
# ----------------------------------------------------------------------------

import bisect
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from cladomo import libparse, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "capacitance"
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = {"tt": ROOT / "lib" / "cladomo_typ_1p20V_25C.lib",
           "ss": ROOT / "lib" / "cladomo_slow_1p08V_125C.lib"}

DRIVER = "clINV_2"
CELL = "clDAND2"
DATA_PINS = ("A", "B")

INPUT_SLEW_NS       = 0.12
DELAY_TOLERANCE_NS  = 0.0002
LOAD_TOLERANCE_PF   = 1e-6
STA_SECONDS         = 120
EVALUATE_FACTOR     = 1.5
SECOND_METHOD_BOUND = 0.15
RAMP_S              = 96.6e-12 / 0.6


# ------------------------------------------------------------------ Liberty figures

@dataclass(frozen=True)
class InputCapacitance:
    rise: float
    rise_range: tuple
    fall: float
    fall_range: tuple

    def ck_low_upper(self):
        """Greatest CK-low figure: the least rise and every fall are taken with CK low."""
        return max(self.rise_range[0], self.fall_range[1])


def capacitance_range(pin_group, name):
    item = pin_group.complex(name)
    if item is None:
        raise pin_group.error(f"{pin_group.label()} has no {name}")
    if len(item.args) != 2:
        raise pin_group.error(f"{name} holds {len(item.args)} values, not two", item.line)
    try:
        return tuple(float(value) for value in item.args)
    except ValueError:
        raise pin_group.error(f"{name} is not a pair of numbers: {item.args}", item.line) from None


def input_capacitance(library, cell, pin):
    group = libparse.pin(libparse.cell(library, cell), pin)
    return InputCapacitance(group.number("rise_capacitance"),
                            capacitance_range(group, "rise_capacitance_range"),
                            group.number("fall_capacitance"),
                            capacitance_range(group, "fall_capacitance_range"))


def range_problems(path):
    """Data pins whose rise capacitance is not the upper end of a range that
    spans at least EVALUATE_FACTOR from its CK-low lower end."""
    library = libparse.read(path)
    problems = []
    for pin in DATA_PINS:
        figures = input_capacitance(library, CELL, pin)
        lower, upper = figures.rise_range
        if lower > upper:
            problems.append(f"{pin}: rise_capacitance_range ({lower:g}, {upper:g}) is reversed")
        if not math.isclose(figures.rise, upper, rel_tol=1e-9):
            problems.append(f"{pin}: rise_capacitance {figures.rise:g} is not the range's "
                            f"upper end {upper:g}")
        if upper < EVALUATE_FACTOR * lower:
            problems.append(f"{pin}: range upper end {upper:g} is under {EVALUATE_FACTOR} times "
                            f"its lower end {lower:g}")
    return problems


def edited_liberty(source, destination, pin, changes):
    """Copy of a Liberty file with attributes of one clDAND2 pin rewritten.

    changes maps an attribute name to its new value (a pair for a range), or
    to None to drop the line.
    """
    text = Path(source).read_text()
    group = libparse.pin(libparse.cell(libparse.parse(text, source), CELL), pin)
    lines = text.splitlines(keepends=True)
    for name, value in changes.items():
        found = group.attributes.get(name) or group.complex(name)
        if found is None:
            raise AssertionError(f"{CELL}/{pin} has no {name} to edit")
        old = lines[found.line - 1]
        indent = old[:len(old) - len(old.lstrip())]
        if not old.lstrip().startswith(name):
            raise AssertionError(f"line {found.line} does not hold {name}: {old!r}")
        if value is None:
            lines[found.line - 1] = ""
        elif isinstance(value, tuple):
            lines[found.line - 1] = f"{indent}{name} ({value[0]:.6g}, {value[1]:.6g});\n"
        else:
            lines[found.line - 1] = f"{indent}{name} : {value:.6g};\n"
    Path(destination).write_text("".join(lines))
    return Path(destination)


# ------------------------------------------------------------------ table lookup

def bracket(points, value, name, outside=False):
    if not outside and not points[0] <= value <= points[-1]:
        raise ValueError(f"{name} {value:g} lies outside the table ({points[0]:g} to {points[-1]:g})")
    index = min(max(bisect.bisect_right(points, value), 1), len(points) - 1) - 1
    low, high = points[index], points[index + 1]
    return index, (value - low) / (high - low)


def bilinear(table, slew, load, outside=False):
    """Table value at a slew and load, extended from the end intervals when outside."""
    row, across = bracket(table.index_1, slew, "slew", outside)
    column, down = bracket(table.index_2, load, "load", outside)
    near = table.at(row, column) + (table.at(row, column + 1) - table.at(row, column)) * down
    far = table.at(row + 1, column) + (table.at(row + 1, column + 1) - table.at(row + 1, column)) * down
    return near + (far - near) * across


def driver_rise(path, load, outside=False):
    library = libparse.read(path)
    assert libparse.unit(library, "time_unit", "s") == pytest.approx(1e-9)
    assert libparse.unit(library, "capacitive_load_unit", "f") == pytest.approx(1e-12)
    output = libparse.pin(libparse.cell(library, DRIVER), "Y")
    table = libparse.table(libparse.timing(output, "A", "combinational"), "cell_rise")
    return bilinear(table, INPUT_SLEW_NS, load, outside)


# ------------------------------------------------------------------ OpenSTA report

class StaError(Exception):
    """OpenSTA failed, or printed a report that is not understood."""


NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
HEADER = re.compile(r"^(Library|Cell|Arc sense|Arc type): (\S+)$")
ARC = re.compile(r"^(\w+) ([\^v]) -> (\w+) ([\^v])$")
FIELD = re.compile(r"^(?:-+ |\|\s+)?(input_net_transition|total_output_net_capacitance|Table value|"
                   rf"PVT scale factor|Delay|Slew|Driver waveform slew) = {NUMBER}$")
CONDITIONS = re.compile(rf"^P = {NUMBER} V = {NUMBER} T = {NUMBER}$")
AXIS = re.compile(rf"^\|(\s+{NUMBER})+$")
ROW = re.compile(rf"^{NUMBER} \|(\s+{NUMBER})+$")
RULE = re.compile(r"^v\s+-+$")
SEPARATOR = re.compile(r"^\.+$")

AXES = ("input_net_transition", "total_output_net_capacitance")
EXPECTED_HEADER = {"Cell": DRIVER, "Arc sense": "negative_unate", "Arc type": "combinational"}


@dataclass(frozen=True)
class DriverArc:
    slew: float
    load: float
    delay: float


def parse_dcalc(text):
    """Arcs of one report_dcalc by (input edge, output edge), every line accounted for."""
    header = {}
    arcs = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        if not line or SEPARATOR.match(line):
            continue
        match = HEADER.match(line)
        if match:
            if arcs or match.group(1) in header:
                raise StaError(f"line {number}: header line out of place: {line!r}")
            header[match.group(1)] = match.group(2)
            continue
        match = ARC.match(line)
        if match:
            key = (match.group(2), match.group(4))
            if match.group(1) != "A" or match.group(3) != "Y" or key in arcs:
                raise StaError(f"line {number}: unexpected arc {line!r}")
            current = arcs[key] = {}
            continue
        if current is None:
            raise StaError(f"line {number}: not understood ahead of the first arc: {line!r}")
        match = FIELD.match(line)
        if match:
            current.setdefault(match.group(1), []).append(float(match.group(2)))
            continue
        if not (CONDITIONS.match(line) or AXIS.match(line) or ROW.match(line) or RULE.match(line)):
            raise StaError(f"line {number}: not understood: {line!r}")

    for name, value in EXPECTED_HEADER.items():
        if header.get(name) != value:
            raise StaError(f"report header {name} is {header.get(name)!r}, not {value!r}")
    return {key: driver_arc(key, fields) for key, fields in arcs.items()}


def driver_arc(key, fields):
    counts = {"input_net_transition": 2, "total_output_net_capacitance": 2, "Table value": 2,
              "PVT scale factor": 2, "Delay": 1, "Slew": 1, "Driver waveform slew": 1}
    for name, count in counts.items():
        values = fields.get(name, [])
        if len(values) != count or name in AXES and len(set(values)) != 1:
            raise StaError(f"arc {key}: {name} printed as {values}, {count} expected")
    return DriverArc(fields["input_net_transition"][0], fields["total_output_net_capacitance"][0],
                     fields["Delay"][0])


def run_sta(liberty, folder):
    """report_dcalc text of the inverter_load netlist with the given Liberty file."""
    program = shutil.which("sta")
    if program is None:
        raise StaError("OpenSTA (sta) not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, CLADOMO_LIBERTY=str(liberty), CLADOMO_SLEW_NS=f"{INPUT_SLEW_NS:g}")
    try:
        done = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(CASES / "inverter_load.tcl")],
                              cwd=folder, env=env, capture_output=True, text=True, timeout=STA_SECONDS)
    except subprocess.TimeoutExpired:
        raise StaError(f"OpenSTA did not finish in {STA_SECONDS} s") from None
    (folder / "sta.log").write_text(done.stdout + done.stderr)
    for line in (done.stdout + "\n" + done.stderr).splitlines():
        if re.match(r"^\s*(Error|Warning)\b", line):
            raise StaError(f"OpenSTA: {line.strip()}")
    if done.returncode != 0:
        raise StaError(f"OpenSTA exited with code {done.returncode}")
    if done.stderr.strip():
        raise StaError(f"OpenSTA wrote to stderr: {done.stderr.strip()[:200]}")
    return done.stdout


def rising_arc(text):
    arc = parse_dcalc(text).get(("v", "^"))
    if arc is None:
        raise StaError("report has no A v -> Y ^ arc")
    return arc


def rising_output(liberty, folder):
    arc = rising_arc(run_sta(liberty, folder))
    assert arc.slew == pytest.approx(INPUT_SLEW_NS, abs=1e-6)
    return arc


@pytest.fixture(scope="module")
def typical_report(tmp_path_factory):
    return run_sta(LIBERTY["tt"], tmp_path_factory.mktemp("sta_typical"))


@pytest.fixture(scope="module")
def typical_a():
    return input_capacitance(libparse.read(LIBERTY["tt"]), CELL, "A")


# ------------------------------------------------------------------ OpenSTA read-back

def test_driver_delay_follows_the_range_upper_end(typical_report, typical_a):
    arc = rising_arc(typical_report)
    low, high = typical_a.rise_range
    at_high = driver_rise(LIBERTY["tt"], high)
    # The lower end lies under the table's first load, where OpenSTA extends
    # the first interval, so the lookup does the same.
    at_low = driver_rise(LIBERTY["tt"], low, outside=True)

    assert arc.slew == pytest.approx(INPUT_SLEW_NS, abs=1e-6)
    assert arc.load == pytest.approx(high, abs=LOAD_TOLERANCE_PF)
    assert arc.delay == pytest.approx(at_high, abs=DELAY_TOLERANCE_NS)
    assert abs(arc.delay - at_low) > DELAY_TOLERANCE_NS


def test_falling_output_sees_the_fall_range(typical_report, typical_a):
    arc = parse_dcalc(typical_report)[("^", "v")]
    assert arc.load == pytest.approx(typical_a.fall_range[1], abs=LOAD_TOLERANCE_PF)


@pytest.mark.parametrize("scale", [0.5, 2.0], ids=["below", "above"])
def test_rise_capacitance_alone_is_ignored(tmp_path, typical_a, scale):
    """OpenSTA's max analysis reads the range, so rise_capacitance alone moves nothing."""
    high = typical_a.rise_range[1]
    edited = edited_liberty(LIBERTY["tt"], tmp_path / "rise_only.lib", "A",
                            {"rise_capacitance": high * scale})
    arc = rising_output(edited, tmp_path / "sta")

    assert arc.load == pytest.approx(high, abs=LOAD_TOLERANCE_PF)
    assert arc.delay == pytest.approx(driver_rise(edited, high), abs=DELAY_TOLERANCE_NS)


def test_edited_range_upper_end_moves_the_delay(tmp_path, typical_a):
    low, high = typical_a.rise_range
    raised = 2 * high
    edited = edited_liberty(LIBERTY["tt"], tmp_path / "range_only.lib", "A",
                            {"rise_capacitance_range": (low, raised)})
    arc = rising_output(edited, tmp_path / "sta")

    assert arc.load == pytest.approx(raised, abs=LOAD_TOLERANCE_PF)
    assert arc.delay == pytest.approx(driver_rise(edited, raised), abs=DELAY_TOLERANCE_NS)
    assert abs(arc.delay - driver_rise(edited, high)) > DELAY_TOLERANCE_NS


def test_sta_missing_liberty_fails(tmp_path):
    with pytest.raises(StaError, match="cannot read"):
        run_sta(tmp_path / "none.lib", tmp_path / "sta")


def test_sta_garbled_liberty_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    text = LIBERTY["tt"].read_text()
    garbled.write_text(text.replace("rise_capacitance_range (", "rise_capacitance_range ((", 1))
    with pytest.raises(StaError, match="Error"):
        run_sta(garbled, tmp_path / "sta")


@pytest.mark.parametrize("old, new, message", [
    ("Delay = ", "Delay = x", "not understood"),
    ("Arc type: combinational", "Arc type: combinational\nunexpected line", "ahead of the first arc"),
    ("Cell: clINV_2", "Cell: clDAND2", "header Cell"),
    ("A v -> Y ^", "B v -> Y ^", "unexpected arc"),
    ("A v -> Y ^", "A ^ -> Y v", "unexpected arc"),
    ("Slew = ", "Delay = ", "printed as"),
    ("total_output_net_capacitance = ", "total_output_net_capacitance = 9", "printed as"),
])
def test_dcalc_parser_refuses(typical_report, old, new, message):
    assert old in typical_report
    with pytest.raises(StaError, match=message):
        parse_dcalc(typical_report.replace(old, new, 1))


def test_dcalc_parser_needs_the_rising_arc(typical_report):
    with pytest.raises(StaError, match=re.escape("no A v -> Y ^ arc")):
        rising_arc(typical_report.split("A v -> Y ^")[0])
    with pytest.raises(StaError, match="printed as"):
        parse_dcalc(typical_report.split("Delay = ")[0])


# ------------------------------------------------------------------ table lookup

def test_bilinear_at_points_and_between():
    library = libparse.read(LIBERTY["tt"])
    table = libparse.table(libparse.timing(libparse.pin(libparse.cell(library, DRIVER), "Y"), "A",
                                           "combinational"), "cell_rise")
    assert bilinear(table, table.index_1[1], table.index_2[2]) == table.at(1, 2)
    assert bilinear(table, table.index_1[-1], table.index_2[-1]) == table.at(-1, -1)
    slew, load = sum(table.index_1[:2]) / 2, sum(table.index_2[:2]) / 2
    middle = bilinear(table, slew, load)
    corners = table.at(0, 0) + table.at(0, 1) + table.at(1, 0) + table.at(1, 1)
    assert middle == pytest.approx(corners / 4)
    with pytest.raises(ValueError, match="outside"):
        bilinear(table, table.index_1[-1] * 1.01, table.index_2[0])
    with pytest.raises(ValueError, match="outside"):
        bilinear(table, table.index_1[0], table.index_2[0] * 0.99)

    below = 2 * table.index_2[0] - table.index_2[1]
    above = 2 * table.index_1[-1] - table.index_1[-2]
    extended = 2 * table.at(0, 0) - table.at(0, 1), 2 * table.at(-1, 0) - table.at(-2, 0)
    assert bilinear(table, table.index_1[0], below, outside=True) == pytest.approx(extended[0])
    assert bilinear(table, above, table.index_2[0], outside=True) == pytest.approx(extended[1])


# ------------------------------------------------------------------ second method

def evaluate_problems(measured, figures):
    """The constant-current figure against the Liberty's evaluate-phase and CK-low values."""
    high = figures.rise_range[1]
    problems = []
    if abs(measured - high) > SECOND_METHOD_BOUND * high:
        problems.append(f"{measured:g} differs from the range upper end {high:g} "
                        f"by more than {SECOND_METHOD_BOUND:.0%}")
    if measured < EVALUATE_FACTOR * figures.ck_low_upper():
        problems.append(f"{measured:g} is under {EVALUATE_FACTOR} times the CK-low figure "
                        f"{figures.ck_low_upper():g}")
    return problems


def current_charging(deck, folder):
    deck = Path(deck)
    run = ngspice.run_text(deck.read_text(), deck.name, {CELL: EXTRACTED / f"{CELL}.spice"}, "tt", folder,
                           ["released_v", "ramp_s", "capacitance_f"])
    return run.figures


def test_evaluate_capacitance_by_current_charging(tmp_path, typical_a):
    figures = current_charging(CASES / "dand2_a_current.sp", tmp_path)

    assert abs(figures["released_v"]) < 1e-3
    assert figures["ramp_s"] == pytest.approx(RAMP_S, rel=0.1)
    # The dynamic node is still near 0.2 V when A reaches VDD, so this figure
    # leaves out part of the charge that the characteriser's ramp source
    # delivers after its ramp, and reads about 10% low at tt.
    assert evaluate_problems(figures["capacitance_f"] * 1e12, typical_a) == []


def test_swapped_phase_is_caught(tmp_path, typical_a):
    deck = tmp_path / "deck" / "dand2_a_current.sp"
    deck.parent.mkdir()
    shutil.copy(CASES / "dand2_a_current.sp", deck)
    done = subprocess.run(["patch", "-p1", "-i", str(CASES / "ck_held_low.patch")], cwd=deck.parent,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    figures = current_charging(deck, tmp_path / "run")
    problems = evaluate_problems(figures["capacitance_f"] * 1e12, typical_a)
    assert any("differs" in problem for problem in problems)
    assert any("CK-low" in problem for problem in problems)


def test_current_charging_missing_netlist(tmp_path):
    text = (CASES / "dand2_a_current.sp").read_text()
    with pytest.raises(ngspice.NgspiceError, match="missing"):
        ngspice.run_text(text, "dand2_a_current.sp", {CELL: tmp_path / "none.spice"}, "tt", tmp_path / "run",
                         ["capacitance_f"])


def figures_of(high, ck_low_rise=0.3e-3, ck_low_fall=0.4e-3):
    return InputCapacitance(high, (ck_low_rise, high), ck_low_fall, (ck_low_fall * 0.95, ck_low_fall))


@pytest.mark.parametrize("measured, accepted", [
    (1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_second_method_bound(measured, accepted):
    figures = figures_of(1.0e-3)
    assert (evaluate_problems(measured * 1.0e-3, figures) == []) is accepted


@pytest.mark.parametrize("rise, fall", [(0.5e-3, 0.6e-3), (0.6e-3, 0.5e-3)])
def test_ck_low_figure_is_the_greatest_in_both_orders(rise, fall):
    figures = figures_of(1.0e-3, ck_low_rise=rise, ck_low_fall=fall)
    assert figures.ck_low_upper() == 0.6e-3
    assert evaluate_problems(1.51 * 0.6e-3, figures) == []
    assert any("CK-low" in problem for problem in evaluate_problems(1.49 * 0.6e-3, figures))


# ------------------------------------------------------------------ Liberty ranges

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_committed_ranges(corner):
    assert range_problems(LIBERTY[corner]) == []


def rise_edit(figures, rise=None, lower=None, upper=None):
    lower = figures.rise_range[0] if lower is None else lower
    upper = figures.rise_range[1] if upper is None else upper
    return {"rise_capacitance": upper if rise is None else rise, "rise_capacitance_range": (lower, upper)}


@pytest.mark.parametrize("pin", DATA_PINS)
@pytest.mark.parametrize("case, message", [
    ("rise_below", "is not the range's upper end"),
    ("rise_above", "is not the range's upper end"),
    ("factor_under", "under 1.5 times"),
    ("factor_over", None),
    ("reversed", "reversed"),
])
def test_range_check_cases(tmp_path, pin, case, message):
    figures = input_capacitance(libparse.read(LIBERTY["tt"]), CELL, pin)
    lower, upper = figures.rise_range
    changes = {
        "rise_below": rise_edit(figures, rise=upper * 0.99),
        "rise_above": rise_edit(figures, rise=upper * 1.01),
        "factor_under": rise_edit(figures, upper=lower * 1.49),
        "factor_over": rise_edit(figures, upper=lower * 1.51),
        "reversed": rise_edit(figures, lower=upper, upper=lower, rise=lower),
    }[case]
    problems = range_problems(edited_liberty(LIBERTY["tt"], tmp_path / "edited.lib", pin, changes))
    if message is None:
        assert problems == []
    else:
        assert len(problems) >= 1 and any(message in problem for problem in problems), problems
        assert all(problem.startswith(f"{pin}:") for problem in problems)


def test_range_check_missing_range(tmp_path):
    edited = edited_liberty(LIBERTY["ss"], tmp_path / "edited.lib", "B", {"rise_capacitance_range": None})
    with pytest.raises(libparse.LibertyError, match="no rise_capacitance_range"):
        range_problems(edited)


def test_range_check_missing_liberty(tmp_path):
    with pytest.raises(libparse.LibertyError, match="no such file"):
        range_problems(tmp_path / "none.lib")


def test_range_check_garbled_liberty(tmp_path):
    garbled = tmp_path / "garbled.lib"
    text = LIBERTY["tt"].read_text()
    garbled.write_text(text.replace("rise_capacitance_range (", "rise_capacitance_range (x ", 1))
    with pytest.raises(libparse.LibertyError):
        range_problems(garbled)
