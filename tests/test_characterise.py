# ----------------------------------------------------------------------------
# test_characterise.py    characteriser parts and its clINV_2 cross-checks
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from cladomo import libparse, ngspice
from cladomo.characterise import CharacteriseError, arcs, cells, characterise, deck, liberty, logic, search
from cladomo.characterise.settings import DEFAULT, SettingsError, load, ports

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = ROOT / "lib" / "cladomo_typ_1p20V_25C.lib"


def typical_table(cell, output, related, kind, name):
    library = libparse.read(TYPICAL)
    pin = libparse.pin(libparse.cell(library, cell), output)
    return libparse.table(libparse.timing(pin, related, kind), name)


# ------------------------------------------------------------------ settings

def test_settings_load():
    settings = load()
    assert set(settings.cells) >= {"clINV_2", "clDAND2", "clTIE", "clTAP", "clFILL_8"}
    assert settings.ramp(60e-12) == pytest.approx(100e-12)


def test_settings_missing(tmp_path):
    with pytest.raises(SettingsError, match="missing"):
        load(tmp_path / "none.toml")


def test_settings_garbled(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(DEFAULT.read_text().replace("[thresholds]", "[thresholds"))
    with pytest.raises(SettingsError):
        load(path)


@pytest.mark.parametrize("old, new, message", [
    ("slews_ns = [0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408]\nloads_pf = [0.001, 0.0045",
     "slews_ns = [0.0576, 0.0186, 0.0966, 0.174, 0.3294, 0.6408]\nloads_pf = [0.001, 0.0045", "rise strictly"),
    ("steps           = 6", "steps           = 0", "at least 1"),
    ('function = { Y = "A & B" }', 'function = { Y = "A & & B" }', "expected"),
    ('slew_low_pct  = 20', 'slew_low_pct  = 60', "thresholds"),
    ('kind = "tap"', 'kind = "tapcell"', "kind must be"),
])
def test_settings_refused(tmp_path, old, new, message):
    text = DEFAULT.read_text()
    assert old in text
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SettingsError, match=message):
        load(path)


def test_ports_of_missing_netlist(tmp_path):
    with pytest.raises(SettingsError, match="missing"):
        ports(tmp_path / "clINV_2.spice", "clINV_2")


# ------------------------------------------------------------------ logic

def test_function_and_states():
    function = logic.Function("A & B")
    assert function({"A": 1, "B": 1}) and not function({"A": 1, "B": 0})
    assert logic.minimal_true(function, ["A", "B"]) == [{"A": 1, "B": 1}]
    assert logic.sensitising(function, "A", ["A", "B"]) == [({"B": 1}, "positive_unate")]
    inverter = logic.Function("!A")
    assert logic.sensitising(inverter, "A", ["A"]) == [({}, "negative_unate")]
    either = logic.Function("(A & B) | C")
    assert logic.minimal_true(either, ["A", "B", "C"]) == [{"A": 0, "B": 0, "C": 1}, {"A": 1, "B": 1, "C": 0}]


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A + B", "A $ B"])
def test_function_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.Function(text)


@pytest.mark.parametrize("values, expected", [
    ({"low": 80e-12, "high": 95e-12}, "high"),
    ({"high": 95e-12, "low": 80e-12}, "high"),
    ({"first": -60e-12, "second": -45e-12}, "second"),
    ({"second": -45e-12, "first": -60e-12}, "second"),
])
def test_pick_greatest_in_both_orders(values, expected):
    assert logic.pick_greatest(values, "test") == expected


@pytest.mark.parametrize("values", [{}, {"a": 1.0, "b": float("nan")}, {"a": None}])
def test_pick_greatest_refuses(values):
    with pytest.raises(logic.LogicError):
        logic.pick_greatest(values, "test")


class FakePlan:
    """Stands in for a cells.Plan whose runs give fixed delays."""

    def __init__(self, delays):
        self.delays = delays
        self.settings = load()
        self.cell, self.ports, self.inputs, self.outputs = "clFAKE", [], ["A", "B", "C"], ["Y"]
        self.corner = ngspice.corner("tt")
        self.choices = {}

    def run(self, task, job, label):
        return {}


def test_slowest_side_state_in_both_orders(monkeypatch):
    sides = [{"B": 1, "C": 0}, {"B": 0, "C": 1}]
    grid = load().grids["clock"]

    for order in (sides, list(reversed(sides))):
        slow = order.index({"B": 0, "C": 1})

        def switching(*args, **kwargs):
            def figures_of(figures):
                pairs = []
                for index in range(len(order)):
                    rise = 120e-12 if index == slow else 100e-12
                    fall = 70e-12 if index == slow else 90e-12
                    pairs.append((arcs.Edge(rise, 1e-11, 0.0, 0.0), arcs.Edge(fall, 1e-11, 0.0, 0.0)))
                return pairs
            return None, figures_of

        monkeypatch.setattr(arcs, "switching", switching)
        rise, fall = cells._pick_edges(FakePlan({}), cells.Task("t", None), "A", "Y", True, order, grid, "test")
        assert rise == {"B": 0, "C": 1}
        assert fall == {"B": 1, "C": 0}


# ------------------------------------------------------------------ setup search

def limit_trial(limit, log):
    def trial(value):
        log.append(value)
        return value >= limit
    return trial


def test_bisect_finds_the_limit():
    log = []
    found = search.bisect(limit_trial(-47e-12, log), (-300e-12, 100e-12), 6, "test")
    assert found.bracket[0] < -47e-12 <= found.bracket[1] == found.value
    assert found.bracket[1] - found.bracket[0] == pytest.approx(400e-12 / 64)
    assert len(log) == found.runs == 8


def test_bisect_limit_just_past_the_safe_end():
    with pytest.raises(search.SearchError, match="safe end"):
        search.bisect(limit_trial(100.5e-12, []), (-300e-12, 100e-12), 6, "test")


def test_bisect_limit_just_past_the_unsafe_end():
    with pytest.raises(search.SearchError, match="unsafe end"):
        search.bisect(limit_trial(-300.5e-12, []), (-300e-12, 100e-12), 6, "test")


def test_search_order_and_seeds():
    order = search.order_from_middle(3)
    assert order == [1, 0, 2]
    found = {1: search.Found(-50e-12, (-56e-12, -50e-12), 8)}
    assert search.seed(0, order, found).value == -50e-12
    assert search.seed(1, order, found) is None
    with pytest.raises(search.SearchError):
        search.seed(0, order, {})


# ------------------------------------------------------------------ deck writer

def test_deck_refuses_edges_out_of_order():
    job = deck.Job("t", "clINV_2", ["A", "Y", "VDD", "VSS"], 1.2,
                   [deck.Drive("A", [(0, 1.2, 0)], [(2e-10, 1e-10)], [5e-11])], {"Y": [1e-15]},
                   [1e-9], [1e-12], {}, [deck.Measure("q", "integ", "i(vvdd)", "a_e1", "tstop")])
    with pytest.raises(deck.DeckError, match="out of order"):
        deck.text(job)


def test_deck_refuses_bad_measure():
    job = deck.Job("t", "clINV_2", ["A", "Y", "VDD", "VSS"], 1.2,
                   [deck.Drive("A", [(0, 1.2, 0)], [(2e-10, 1e-9)], [5e-11])], {"Y": [1e-15]},
                   [2e-9], [1e-12], {}, [deck.Measure("q", "integ", "i(vvdd)", "a_e1")])
    with pytest.raises(deck.DeckError, match="stop"):
        deck.text(job)


def test_garbled_ngspice_output_fails():
    text = "q_0 = 1.2e-15\nqin_0 = garbled\n"
    with pytest.raises(ngspice.NgspiceError, match="not a number"):
        ngspice.parse_figures(text, ["q_0", "qin_0"])
    with pytest.raises(ngspice.NgspiceError, match="missing"):
        ngspice.parse_figures("q_0 = 1.2e-15\n", ["q_0", "qin_0"])


def test_edge_refuses_negative_slew():
    figures = {"in1_0": 1e-10, "out1_0": 2e-10, "lo1_0": 2.5e-10, "hi1_0": 2.0e-10, "q1_0": -1e-15,
               "qin1_0": -1e-15, "leak1_0": 0.0}
    with pytest.raises(arcs.ArcError, match="slew"):
        arcs._edge(figures, "1", 0, True, 1e-15, 1e-9, 1.2)


def test_capacitance_refuses_wrong_sign():
    assert arcs.capacitance((-6e-15, 6e-15), 1.2) == pytest.approx((5e-15, 5e-15))
    with pytest.raises(arcs.ArcError):
        arcs.capacitance((6e-15, 6e-15), 1.2)


# ------------------------------------------------------------------ Liberty writer

def small_library(cell):
    return liberty.Library("cladomo_typ_1p20V_25C", 1.2, 25, 50, 20, 80, [cell], 0.6408e-9, 0.108e-12)


def capacitance(value=1e-15):
    return liberty.Capacitance(value, value, (value, value), value, (value, value))


def test_liberty_refuses_missing_figures():
    with pytest.raises(liberty.LibertyError, match="no leakage"):
        liberty.text(small_library(liberty.Cell("clX", 1.0)))
    cell = liberty.Cell("clX", 1.0, pins=[liberty.Pin("A", "input")], leakage=[("", 1e-10)])
    with pytest.raises(liberty.LibertyError, match="no capacitance"):
        liberty.text(small_library(cell))


def test_liberty_refuses_non_finite_value():
    table = liberty.Table((1e-11, 2e-11), (1e-15,), [[1e-11], [math.nan]], ())
    output = liberty.Pin("Y", "output", function="!A",
                         timings=[liberty.Timing("A", "combinational", {"cell_rise": table}, "negative_unate")])
    source = liberty.Pin("A", "input", capacitance=capacitance())
    cell = liberty.Cell("clX", 1.0, pins=[source, output], leakage=[("", 1e-10)])
    with pytest.raises(liberty.LibertyError, match="finite"):
        liberty.text(small_library(cell))


def test_liberty_one_dimension_table_is_one_row():
    table = liberty.Table((1e-11, 2e-11, 3e-11), (), [[1e-15], [2e-15], [3e-15]], ())
    source = liberty.Pin("A", "input", capacitance=capacitance(),
                         powers=[liberty.Power({"rise_power": table}, when="!CK")])
    cell = liberty.Cell("clX", 1.0, pins=[source], leakage=[("", 1e-10)])
    written = libparse.parse(liberty.text(small_library(cell)))
    power = libparse.pin(libparse.cell(written, "clX"), "A").subgroups("internal_power")[0]
    assert libparse.table(power, "rise_power").values == [[0.001], [0.002], [0.003]]


# ------------------------------------------------------------------ missing and broken netlists

def test_missing_netlist_writes_no_liberty(tmp_path):
    out = tmp_path / "lib"
    with pytest.raises(SettingsError, match="missing"):
        characterise(["clINV_2"], ["tt"], out=out, work=tmp_path / "work", root=tmp_path)
    assert not out.exists()


def test_broken_netlist_writes_no_liberty(tmp_path):
    root = tmp_path / "root"
    (root / "build" / "extracted").mkdir(parents=True)
    (root / "build" / "extracted" / "clINV_2.spice").write_text((CASES / "clINV_2_broken.spice").read_text())
    out = tmp_path / "lib"
    with pytest.raises(CharacteriseError, match="clINV_2 at typ_1p20V_25C"):
        characterise(["clINV_2"], ["tt"], out=out, work=tmp_path / "work", root=root, workers=2)
    assert not out.exists()


# ------------------------------------------------------------------ clINV_2 cross-checks

def test_inverter_arc_against_a_second_deck(tmp_path):
    """The A to Y delays at 96.6 ps and 46.8 fF from a plain deck of its own."""
    run = ngspice.run(CASES / "inv_point.sp", {"clINV_2": EXTRACTED / "clINV_2.spice"}, "tt", tmp_path,
                      ["fall_s", "rise_s"])
    rise = typical_table("clINV_2", "Y", "A", "combinational", "cell_rise")
    fall = typical_table("clINV_2", "Y", "A", "combinational", "cell_fall")
    row, column = rise.index_1.index(0.0966), rise.index_2.index(0.0468)

    # Rise and fall differ by 7% here, so a swapped edge fails the 1% bound.
    assert rise.at(row, column) * 1e-9 == pytest.approx(run.figures["rise_s"], rel=0.01)
    assert fall.at(row, column) * 1e-9 == pytest.approx(run.figures["fall_s"], rel=0.01)


def quiet_energy(tmp_path, process, pulse):
    deck = tmp_path / f"dand2_quiet_b_{process}_{pulse}.sp"
    text = (CASES / "dand2_quiet_b.sp").read_text()
    assert text.count(".param pulse=1\n") == 1
    deck.write_text(text.replace(".param pulse=1\n", f".param pulse={pulse}\n"))
    run = ngspice.run(deck, {"clDAND2": EXTRACTED / "clDAND2.spice"}, process, tmp_path / f"run_{process}_{pulse}",
                      ["energy_j"])
    return run.figures["energy_j"]


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_quiet_energy_against_a_second_deck(tmp_path, process):
    """B toggling with A high and CK low, after a clock cycle, from a plain deck of its own."""
    library = libparse.read(ROOT / "lib" / f"cladomo_{ngspice.corner(process).name}.lib")
    pin = libparse.pin(libparse.cell(library, "clDAND2"), "B")
    power = [group for group in pin.subgroups("internal_power") if group.attr("when") == "A&!CK"]
    assert len(power) == 1
    row = libparse.table(power[0], "rise_power").index_1.index(0.0186)
    table = sum(libparse.table(power[0], kind).at(row) for kind in ("rise_power", "fall_power")) * 1e-12

    settled = quiet_energy(tmp_path, process, 1)
    assert table == pytest.approx(settled, rel=0.05)
    # Started from the operating point the stack node under B is already
    # charged, and the toggle draws under a fifth of the settled figure.
    assert quiet_energy(tmp_path, process, 0) < 0.2 * settled


def wiring_capacitance(netlist, net):
    total = 0.0
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("c") and net in fields[1:3]:
            value = fields[3]
            total += float(value.rstrip("fF")) * (1e-15 if value.endswith("f") else 1.0)
    return total


def drive_currents(tmp_path):
    """nMOS sink and pMOS source currents of the extracted clINV_2 with Y forced."""
    text = "\n".join([
        "clINV_2 drive currents", ".include corner.spi", ".include clINV_2.spice",
        "xdut a y vdd 0 clINV_2", "vvdd vdd 0 {vdd}", "va a 0 {vdd}", "vy y 0 {vdd}",
        ".control", "set numdgt=8",
        "op", 'echo "sink_full = $&i(vy)"',
        "alter vy dc = 0.6", "op", 'echo "sink_half = $&i(vy)"',
        "alter va dc = 0", "alter vy dc = 0", "op", 'echo "source_full = $&i(vy)"',
        "alter vy dc = 0.6", "op", 'echo "source_half = $&i(vy)"',
        "quit", ".endc", ".end", ""])
    run = ngspice.run_text(text, "currents.sp", {"clINV_2": EXTRACTED / "clINV_2.spice"}, "tt", tmp_path,
                           ["sink_full", "sink_half", "source_full", "source_half"])
    return run.figures


def test_inverter_arc_against_a_hand_calculation(tmp_path):
    """Delay into the largest load: C (VDD / 2) / I, with I the mean drive current
    between Y at VDD and at VDD / 2 and C the load plus Y's extracted wiring."""
    vdd = ngspice.corner("tt").vdd
    currents = drive_currents(tmp_path)
    capacitance = 216e-15 + wiring_capacitance(EXTRACTED / "clINV_2.spice", "Y")
    fall_estimate = capacitance * vdd / 2 / (-(currents["sink_full"] + currents["sink_half"]) / 2)
    rise_estimate = capacitance * vdd / 2 / ((currents["source_full"] + currents["source_half"]) / 2)

    rise = typical_table("clINV_2", "Y", "A", "combinational", "cell_rise")
    fall = typical_table("clINV_2", "Y", "A", "combinational", "cell_fall")
    row, column = rise.index_1.index(0.0186), rise.index_2.index(0.216)
    rise_table, fall_table = rise.at(row, column) * 1e-9, fall.at(row, column) * 1e-9

    assert rise_table == pytest.approx(rise_estimate, rel=0.15)
    assert fall_table == pytest.approx(fall_estimate, rel=0.15)
    # The pMOS pair is the weaker one, and a swapped edge inverts this ratio.
    assert rise_table / fall_table == pytest.approx(rise_estimate / fall_estimate, rel=0.05)


# ------------------------------------------------------------------ setup over outputs

def setup_timing(values):
    return cells._setup_timing("CK", (1e-11, 2e-11), 2e-11, [[value] for value in values])


@pytest.mark.parametrize("first, second", [((-80e-12, 10e-12), (-70e-12, -90e-12)),
                                           ((-70e-12, -90e-12), (-80e-12, 10e-12))])
def test_setup_takes_the_greatest_over_outputs_in_both_orders(first, second):
    results = {("constraint", "A", "X"): setup_timing(first), ("constraint", "A", "Y"): setup_timing(second)}
    merged = cells._latest_setup(FakePlan({}), "A", results)
    assert merged.measured["fall_constraint"].values == [[-70e-12], [10e-12]]
    assert merged.tables["fall_constraint"].values == [[0.0], [10e-12]]


@pytest.mark.parametrize("measured, written", [(-1e-15, 0.0), (0.0, 0.0), (1e-15, 1e-15)])
def test_setup_is_raised_to_zero_just_past_it(measured, written):
    timing = setup_timing([measured, -50e-12])
    assert timing.tables["fall_constraint"].values == [[written], [0.0]]
    assert timing.measured["fall_constraint"].values == [[measured], [-50e-12]]


def test_measured_setup_is_written_and_read_back():
    source = liberty.Pin("A", "input", capacitance=capacitance(), timings=[setup_timing([-50e-12, 5e-12])])
    cell = liberty.Cell("clX", 1.0, pins=[source], leakage=[("", 1e-10)])
    text = liberty.text(small_library(cell))
    assert "define (measured_fall_constraint, timing, string);" in text
    timing = libparse.timing(libparse.pin(libparse.cell(libparse.parse(text), "clX"), "A"), "CK",
                             "setup_rising")
    assert libparse.table(timing, "fall_constraint").values == [[0.0], [0.005]]
    assert libparse.measured(timing, "fall_constraint").values == [[-0.05], [0.005]]


@pytest.mark.parametrize("old, new, message", [
    ('measured_fall_constraint : "-0.05, 0.005";', 'measured_fall_constraint : "-0.05";', "holds 1 values"),
    ('measured_fall_constraint : "-0.05, 0.005";', 'measured_fall_constraint : "-0.05, early";',
     "not a number"),
    ('        measured_fall_constraint : "-0.05, 0.005";\n', "", "has no measured_fall_constraint"),
])
def test_garbled_measured_setup_fails(old, new, message):
    source = liberty.Pin("A", "input", capacitance=capacitance(), timings=[setup_timing([-50e-12, 5e-12])])
    cell = liberty.Cell("clX", 1.0, pins=[source], leakage=[("", 1e-10)])
    text = liberty.text(small_library(cell))
    assert old in text
    timing = libparse.timing(libparse.pin(libparse.cell(libparse.parse(text.replace(old, new)), "clX"), "A"),
                             "CK", "setup_rising")
    with pytest.raises(libparse.LibertyError, match=message):
        libparse.measured(timing, "fall_constraint")


@pytest.mark.parametrize("path", sorted((ROOT / "lib").glob("*.lib")), ids=lambda path: path.name)
def test_no_setup_in_the_liberty_is_negative(path):
    library = libparse.read(path)
    found = 0
    for cell in library.subgroups("cell"):
        for _, pin in libparse.pins(cell):
            for timing in libparse.timings(pin):
                if libparse.timing_type(timing) != "setup_rising":
                    continue
                for kind in ("rise_constraint", "fall_constraint"):
                    if not timing.subgroups(kind):
                        continue
                    written = libparse.table(timing, kind).values
                    measured = libparse.measured(timing, kind).values
                    assert all(value >= 0 for row in written for value in row), (cell.name, pin.name)
                    assert written == [[max(value, 0.0) for value in row] for row in measured]
                    found += 1
    assert found >= 2


def test_setup_missing_fails():
    with pytest.raises(cells.CellError, match="no setup constraint"):
        cells._latest_setup(FakePlan({}), "A", {})


# ------------------------------------------------------------------ capacitance by phase

class PinPlan(FakePlan):
    """A finished plan with the capacitances of each pin's states."""

    def __init__(self, results):
        super().__init__({})
        self.results = results

    def need(self, key):
        return self.results[key]


DOMINO = load().cells["clDAND2"]
STATIC = load().cells["clINV_2"]


@pytest.mark.parametrize("rises", [(2.3e-15, 3.1e-15, 2.5e-15), (3.1e-15, 2.5e-15, 2.3e-15)])
def test_clock_capacitance_is_the_greatest_over_states_in_both_orders(rises):
    falls = tuple(value - 0.1e-15 for value in rises)
    plan = PinPlan({("capacitance", "CK"): (list(rises), list(falls))})
    found = cells._capacitance(plan, DOMINO, "CK", plan.need)
    assert found.rise == 3.1e-15 and found.rise_range == (2.3e-15, 3.1e-15)
    assert found.fall == pytest.approx(3.0e-15) and found.plain == 3.1e-15


@pytest.mark.parametrize("low", [(0.73e-15, 0.78e-15), (0.78e-15, 0.73e-15)])
def test_data_input_rises_at_its_evaluate_value(low):
    plan = PinPlan({("capacitance", "A"): (list(low), [0.80e-15, 0.87e-15]),
                    ("evaluate capacitance", "A"): 1.55e-15})
    found = cells._capacitance(plan, DOMINO, "A", plan.need)
    assert found.rise == 1.55e-15
    assert found.rise_range == (0.73e-15, 1.55e-15)
    assert found.fall == pytest.approx(0.835e-15) and found.fall_range == (0.80e-15, 0.87e-15)
    assert found.plain == 1.55e-15


def test_data_input_without_its_evaluate_value_fails():
    plan = FakePlan({})
    results = {("capacitance", "A"): ([0.73e-15], [0.80e-15])}

    def need(key):
        if key not in results:
            raise cells.CellError(f"no result for {key}")
        return results[key]

    with pytest.raises(cells.CellError, match="evaluate capacitance"):
        cells._capacitance(plan, DOMINO, "A", need)


def test_static_input_keeps_the_mean():
    plan = PinPlan({("capacitance", "A"): ([1.0e-15, 2.0e-15], [3.0e-15, 4.0e-15])})
    found = cells._capacitance(plan, STATIC, "A", plan.need)
    assert (found.plain, found.rise, found.fall) == pytest.approx((2.5e-15, 1.5e-15, 3.5e-15))
    assert found.rise_range == (1.0e-15, 2.0e-15)


@pytest.mark.parametrize("rise, accepted", [(1.0e-15, True), (2.0e-15, True), (0.999e-15, False),
                                            (2.001e-15, False)])
def test_capacitance_outside_its_range_is_refused(rise, accepted):
    value = liberty.Capacitance(rise, rise, (1.0e-15, 2.0e-15), 1.0e-15, (1.0e-15, 1.0e-15))
    if accepted:
        value.check("test")
    else:
        with pytest.raises(liberty.LibertyError, match="outside its range"):
            value.check("test")


def test_evaluate_capacitance_from_the_late_input_charge(monkeypatch):
    charges = {"good": -1.86e-15, "wrong sign": 1.86e-15}

    for label, charge in charges.items():
        def late_input(*args, **kwargs):
            assert args[9] == [(pytest.approx(0.0966e-9), pytest.approx(1e-15), {"B": 1})]
            return None, lambda figures: [arcs.Edge(1e-10, 1e-11, 0.0, charge)]

        monkeypatch.setattr(arcs, "late_input", late_input)
        plan = FakePlan({})
        plan.inputs, plan.outputs = ["A", "B", "CK"], ["Y"]
        if label == "good":
            assert cells._evaluate_capacitance(plan, DOMINO, "A", cells.Task("t", None)) == \
                pytest.approx(1.55e-15)
        else:
            with pytest.raises(cells.CellError, match="no charge"):
                cells._evaluate_capacitance(plan, DOMINO, "A", cells.Task("t", None))


# ------------------------------------------------------------------ library limits

def test_library_limits_are_the_tightest_grid():
    settings = load()
    assert cells.library_limits(settings, ["clINV_2"]) == pytest.approx((0.6408e-9, 0.216e-12))
    assert cells.library_limits(settings, ["clINV_2", "clDAND2"]) == pytest.approx((0.6408e-9, 0.108e-12))
    assert cells.library_limits(settings, ["clDAND2", "clINV_2"]) == pytest.approx((0.6408e-9, 0.108e-12))
    with pytest.raises(cells.CellError, match="no characterised cell"):
        cells.library_limits(settings, ["clTIE"])


def test_every_output_has_a_load_limit():
    settings = load()
    assert cells.max_capacitance(settings, settings.cells["clTIE"]) == pytest.approx(0.216e-12)
    assert cells.max_capacitance(settings, settings.cells["clDAND2"]) == pytest.approx(0.108e-12)
    library = libparse.read(TYPICAL)
    for cell in library.subgroups("cell"):
        for name, pin in libparse.pins(cell):
            if pin.attr("direction") == "output":
                assert pin.number("max_capacitance") > 0, (cell.name, name)
    assert library.number("default_max_transition") == 0.6408
    assert library.number("default_max_capacitance") == 0.108


def test_library_without_default_limits_is_refused():
    cell = liberty.Cell("clX", 1.0, leakage=[("", 1e-10)])
    library = liberty.Library("cladomo_typ_1p20V_25C", 1.2, 25, 50, 20, 80, [cell])
    with pytest.raises(liberty.LibertyError, match="default max_transition"):
        liberty.text(library)


# ------------------------------------------------------------------ setup CK slew

@pytest.mark.parametrize("value, accepted", [("0.0186", True), ("0.0187", False), ("0.174", False)])
def test_setup_is_taken_at_the_sharpest_clock_slew(tmp_path, value, accepted):
    text = DEFAULT.read_text()
    old = "clock_slew_ns  = 0.0186"
    assert old in text
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, f"clock_slew_ns  = {value}"))
    if accepted:
        assert load(path).grids["setup"].clock_slew == pytest.approx(0.0186e-9)
    else:
        with pytest.raises(SettingsError, match="sharpest CK slew"):
            load(path)


# ------------------------------------------------------------------ drives and the settled cycle

def four_edge_job(levels, edges):
    return deck.Job("t", "clDAND2", ["A", "B", "CK", "Y", "VDD", "VSS"], 1.2,
                    [deck.Drive("CK", [levels], [edges], [5e-11])], {"Y": [1e-15]},
                    [5e-9], [1e-12], {}, [deck.Measure("q", "integ", "i(vvdd)", "ck_e3", "ck_e4")])


def test_deck_writes_every_edge_of_a_drive():
    text = deck.text(four_edge_job((0, 1.2, 0, 1.2, 0), (2e-10, 1e-9, 2e-9, 3e-9)))
    assert re.search(r"^compose ck_e4_all values 3e-09$", text, re.MULTILINE)
    assert re.search(r"^compose ck_l4_all values 0$", text, re.MULTILINE)
    assert "alter @vck[pwl] = [ 0 $&ck_l0 $&ck_e1 $&ck_l0 $&ck_e1r $&ck_l1 $&ck_e2 $&ck_l1 $&ck_e2r $&ck_l2 " \
           "$&ck_e3 $&ck_l2 $&ck_e3r $&ck_l3 $&ck_e4 $&ck_l3 $&ck_e4r $&ck_l4 ]" in text


@pytest.mark.parametrize("levels, edges, message", [
    ((0, 1.2, 0, 1.2), (2e-10, 1e-9, 2e-9, 3e-9), "need 5 levels"),
    ((0, 1.2, 0, 1.2, 0), (2e-10, 1e-9, 2.03e-9, 2e-9), "out of order"),
    ((0, 1.2, 0, 1.2, 0), (2e-10, 1e-9, 1.04e-9, 3e-9), "out of order"),
])
def test_deck_refuses_a_garbled_drive(levels, edges, message):
    with pytest.raises(deck.DeckError, match=message):
        deck.text(four_edge_job(levels, edges))


def quiet_drives(pin):
    settings = load()
    inputs = ["A", "B", "CK"]
    side = {"A": 1, "B": 1, "CK": 0}
    side.pop(pin)
    job, _ = arcs.quiet(settings, "clDAND2", inputs + ["Y", "VDD", "VSS"], inputs, ["Y"], 1.2, pin,
                        [(0.0186e-9, 1e-15, side)], "t", clock="CK")
    return {drive.pin: drive for drive in job.drives}, job


def test_clock_energy_is_measured_on_its_second_cycle():
    drives, job = quiet_drives("CK")
    clock = drives["CK"]
    assert clock.levels[0] == (0.0, 1.2, 0.0, 1.2, 0.0)
    first, second, third, fourth = clock.edges[0]
    assert first == pytest.approx(0.2e-9)
    measures = {measure.name: measure for measure in job.measures}
    assert (measures["q1"].start, measures["q1"].stop) == ("ck_e3", "ck_e4")
    assert (measures["q2"].start, measures["q2"].stop) == ("ck_e4", "tstop")
    assert second < job.times["pre1"][0] < third


def test_data_energy_follows_a_clock_cycle():
    drives, job = quiet_drives("B")
    clock, data = drives["CK"].edges[0], drives["B"].edges[0]
    assert drives["CK"].levels[0] == (0.0, 1.2, 0.0) and drives["B"].levels[0] == (0.0, 1.2, 0.0)
    assert drives["A"].levels[0] == (1.2, 1.2, 1.2)
    assert clock[1] + drives["CK"].ramps[0] < job.times["pre1"][0] < data[0]
    measures = {measure.name: measure for measure in job.measures}
    assert (measures["q1"].start, measures["leak1"].stop) == ("b_e1", "b_e1")


def test_static_energy_starts_from_the_operating_point():
    settings = load()
    job, _ = arcs.quiet(settings, "clINV_2", ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], 1.2, "A",
                        [(0.0186e-9, 1e-15, {})], "t")
    assert [drive.pin for drive in job.drives] == ["A"]
    assert job.drives[0].edges[0][0] == pytest.approx(0.2e-9)
