# ----------------------------------------------------------------------------
# test_template_deck.py    the Ruby template rule deck on planted cases
# ----------------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from cladomo import pins
from cladomo import template as templatefile
from cladomo.cells import registry

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "rules" / "cladomo_template.lydrc"
CASES = ROOT / "tests" / "cases" / "template"
KLAYOUT = os.environ.get("KLAYOUT", "klayout")
RULES = ("rail", "site", "origin", "pin", "label")

_spec = importlib.util.spec_from_file_location("template_cases", CASES / "template_cases.py")
template_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(template_cases)

PLANTED = {case["name"]: case for case in template_cases.planted()}
JUDGED = [name for name, case in PLANTED.items() if case["expect"] != "error"]

SUMMARY = re.compile(r"^template: (\S+) rail (\d+), site (\d+), origin (\d+), pin (\d+), label (\d+)$")
OWN = re.compile(r"^template: (\S+) pin (\S+) own columns (none|[\d ]+)$")
NOT_JUDGED = re.compile(r"^template: (\S+) rail and pin rules not judged, because .+$")
TOTAL = re.compile(r"^violations = (\d+)$")


# ------------------------------------------------------------------ running the deck

def run_deck(files, report, values):
    command = [KLAYOUT, "-b", "-r", str(DECK)]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    command += ["-rd", "gds=" + " ".join(str(path) for path in files), "-rd", f"report={report}"]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def run_all(jobs):
    """Deck runs side by side, one a core that this process may use: {key: (files, report, values)}."""
    workers = max(1, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(run_deck, *job) for key, job in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def read_output(stdout):
    """Per-cell rule counts, own columns and the total; any other line fails the test."""
    counts, own, total = {}, {}, None
    for line in stdout.splitlines():
        if match := SUMMARY.match(line):
            counts[match[1]] = dict(zip(RULES, (int(value) for value in match.groups()[1:])))
        elif match := OWN.match(line):
            own.setdefault(match[1], {})[match[2]] = [] if match[3] == "none" else [int(v) for v in match[3].split()]
        elif NOT_JUDGED.match(line):
            pass
        elif match := TOTAL.match(line):
            assert total is None, "two totals"
            total = int(match[1])
        else:
            pytest.fail(f"unparsed line from the deck: {line!r}")
    return counts, own, total


def expected(name):
    return {rule: PLANTED[name]["expect"].get(rule, 0) for rule in RULES}


@pytest.fixture(scope="module")
def values(kit, row):
    return {name: value for name, value in templatefile.deck_values(row, kit)}


@pytest.fixture(scope="module")
def planted(kit, row, tmp_path_factory):
    return template_cases.write(tmp_path_factory.mktemp("template_cases"), kit, row)


@pytest.fixture(scope="module")
def judged(planted, values, tmp_path_factory):
    """One deck run over every case that has a judgement, in file order and reversed."""
    folder = tmp_path_factory.mktemp("template_runs")
    orders = {"forward": JUDGED, "reverse": JUDGED[::-1]}
    jobs = {order: ([planted[name] for name in names], folder / f"{order}.lyrdb", values)
            for order, names in orders.items()}
    runs = {}
    for order, completed in run_all(jobs).items():
        assert completed.returncode == 0, completed.stderr
        runs[order] = (read_output(completed.stdout), jobs[order][1])
    return runs


# ------------------------------------------------------------------ planted cases

def test_cases_file_and_generator_agree(kit, row):
    assert "clean" in PLANTED and "missing" in PLANTED and "garbled" in PLANTED
    for name in JUDGED:
        shapes, labels = template_cases.draw(name, kit, row)
        assert shapes and labels
    with pytest.raises(KeyError):
        template_cases.draw("nokit", kit, row)


@pytest.mark.parametrize("name", JUDGED)
def test_planted_case(judged, name):
    (counts, own, total), _ = judged["forward"]
    assert counts[name] == expected(name), PLANTED[name]["about"]
    flagged = sorted(pin for pin, columns in own.get(name, {}).items() if not columns)
    assert flagged == sorted(PLANTED[name].get("flagged", []))


def test_total_is_the_sum_in_either_order(judged):
    (forward, _, total), _ = judged["forward"]
    (reverse, _, reverse_total), _ = judged["reverse"]
    assert forward == reverse
    assert total == reverse_total == sum(sum(expected(name).values()) for name in JUDGED)
    assert total > 0


def test_report_holds_each_marker_under_its_cell_and_rule(judged):
    (counts, _, total), report = judged["forward"]
    database = rdb.ReportDatabase("template")
    database.load(str(report))
    assert database.num_items() == total
    names = {category.rdb_id(): category.name() for category in database.each_category()}
    cells = {cell.rdb_id(): cell.name() for cell in database.each_cell()}
    found = {}
    for item in database.each_item():
        key = (cells[item.cell_id()], names[item.category_id()])
        found[key] = found.get(key, 0) + 1
        assert any(value.is_polygon() for value in item.each_value()), key
    wanted = {(cell, rule): count for cell, rules in counts.items() for rule, count in rules.items() if count}
    assert found == wanted


UNJUDGED = [name for name, case in PLANTED.items() if case["expect"] == "error"]


@pytest.fixture(scope="module")
def unreadable(planted, values, tmp_path_factory):
    """Each unreadable case before and after the clean one."""
    folder = tmp_path_factory.mktemp("template_unreadable")
    jobs = {}
    for bad in UNJUDGED:
        jobs[(bad, "first")] = ([planted[bad], planted["clean"]], folder / f"{bad}_first.lyrdb", values)
        jobs[(bad, "last")] = ([planted["clean"], planted[bad]], folder / f"{bad}_last.lyrdb", values)
    return {key: (completed, jobs[key][1]) for key, completed in run_all(jobs).items()}


def markers(report, cell, rule=None):
    """Bounding boxes of the marker polygons of one cell, of one rule or of all."""
    database = rdb.ReportDatabase("template")
    database.load(str(report))
    cells = {item.rdb_id(): item.name() for item in database.each_cell()}
    names = {category.rdb_id(): category.name() for category in database.each_category()}
    return sorted((value.polygon().bbox() for item in database.each_item()
                   if cells[item.cell_id()] == cell and rule in (None, names[item.category_id()])
                   for value in item.each_value() if value.is_polygon()), key=str)


def test_narrow_rail_marker_is_the_missing_sliver(judged, kit, row):
    _, report = judged["forward"]
    half = row.rail_width / 2
    assert markers(report, "rail_narrow") == [
        db.DBox(0, round(half - kit.grid, 4), template_cases.SITES * row.site_width, half)]


def test_wide_run_marker_is_the_widening(judged, kit, row):
    _, report = judged["forward"]
    width = template_cases.SITES * row.site_width
    inner = row.height - row.rail_width / 2
    widening = db.DBox(0, round(inner - kit.grid, 4), round(width - kit.grid, 4), inner)
    assert markers(report, "rail_wide_run") == [widening]


def test_label_markers_are_the_pin_shape_and_the_stray_label(judged, kit, row):
    _, report = judged["forward"]
    shapes, _ = template_cases.draw("clean", kit, row)
    pin = db.DBox(*shapes[("Metal1", "pin")][template_cases.PIN_A])
    middle = pin.center().y
    stray = db.DBox(pin.left - 2 * kit.grid, middle - kit.grid, pin.left, middle + kit.grid)
    assert markers(report, "label_off_pin", "label") == sorted([pin, stray], key=str)
    for name in ("label_none", "label_two_nets", "label_two_same", "label_same_point", "label_on_pin_layer"):
        assert markers(report, name, "label") == [pin], name
    assert markers(report, "label_two_boxes", "label") == [db.DBox(pin.left, pin.bottom, pin.right + kit.grid, pin.top)]
    assert markers(report, "landing_no_metal", "pin") == [pin]


PIN_CASES = [name for name in JUDGED if name.startswith("pin_") or name == "clean"]


@pytest.mark.parametrize("name", PIN_CASES)
def test_own_columns_agree_with_the_pin_report(judged, planted, kit, row, tmp_path, name):
    _, labels = template_cases.draw(name, kit, row)
    signals = sorted({net for net, _, _ in labels} - {"VDD", "VSS"})
    cdl = tmp_path / f"{name}.cdl"
    cdl.write_text(template_cases.pin_cases.schematic(signals, name))
    found = pins.read(planted[name], cdl, name, row, kit)
    (_, own, _), _ = judged["forward"]
    assert own[name] == {pin.name: pin.own for pin in found.pins}


@pytest.mark.parametrize("bad", UNJUDGED)
@pytest.mark.parametrize("place", ["first", "last"])
def test_unreadable_input_fails_the_run(unreadable, bad, place):
    completed, report = unreadable[(bad, place)]
    assert completed.returncode != 0
    assert not TOTAL.search(completed.stdout)
    assert not report.exists()


# ------------------------------------------------------------------ the template's values

def test_every_value_of_the_deck_comes_from_the_template(values):
    read = set(re.findall(r'(?:given|length_of|layer_of|tracks_of)\("(\w+)"', DECK.read_text()))
    assert read == set(values) | {"gds", "report"}


def test_a_wider_rail_value_moves_the_limit(planted, values, tmp_path):
    wider = dict(values, rail_width=round(values["rail_width"] + 0.01, 4))
    completed = run_deck([planted["clean"]], tmp_path / "report.lyrdb", wider)
    assert completed.returncode == 0, completed.stderr
    counts, _, total = read_output(completed.stdout)
    # each rail now misses a sliver on either side
    assert counts["clean"]["rail"] == 4 and total == 4


BAD_VALUES = [
    ("rail_width", None),
    ("rail_width", "0.26um"),
    ("rail_width", "0.2605"),
    ("metal1_pin", "8-2"),
    ("metal1_text", None),
    ("pin_tracks", "0,3"),
]


@pytest.fixture(scope="module")
def bad_values(planted, values, tmp_path_factory):
    folder = tmp_path_factory.mktemp("template_values")
    jobs = {}
    for index, (name, value) in enumerate(BAD_VALUES):
        given = dict(values)
        if value is None:
            del given[name]
        else:
            given[name] = value
        jobs[(name, value)] = ([planted["clean"]], folder / f"{index}.lyrdb", given)
    return run_all(jobs)


@pytest.mark.parametrize("name, value", BAD_VALUES)
def test_missing_or_garbled_value_fails(bad_values, name, value):
    completed = bad_values[(name, value)]
    assert completed.returncode != 0
    assert name in completed.stderr
    assert not TOTAL.search(completed.stdout)


# ------------------------------------------------------------------ the library through the Makefile

def make_template(*variables):
    built = subprocess.run(["make", "-s", "--no-print-directory", "views"], capture_output=True, text=True, cwd=ROOT)
    assert built.returncode == 0, built.stderr
    return subprocess.run(["make", "-s", "--no-print-directory", "template", *variables],
                          capture_output=True, text=True, cwd=ROOT)


def test_library_cells_pass_and_agree_with_the_pin_report(kit, row, tmp_path):
    completed = make_template(f"TEMPLATE_REPORT={tmp_path / 'library.lyrdb'}")
    assert completed.returncode == 0, completed.stderr
    counts, own, total = read_output(completed.stdout)
    assert sorted(counts) == sorted(registry.names())
    assert total == 0
    for cell in registry.names():
        found = pins.read(ROOT / "build" / "gds" / f"{cell}.gds", ROOT / "cells" / f"{cell}.cdl", cell, row, kit)
        assert own.get(cell, {}) == {pin.name: pin.own for pin in found.pins}, cell


def test_netlist_names_the_cells_judged(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* two cells\n.subckt clINV_2 A Y VDD VSS\n.ends\n.SUBCKT clFILL_1 VDD VSS\n.ends\n")
    completed = make_template(f"TEMPLATE_NETLIST={netlist}", f"TEMPLATE_REPORT={tmp_path / 'two.lyrdb'}")
    assert completed.returncode == 0, completed.stderr
    counts, _, total = read_output(completed.stdout)
    assert sorted(counts) == ["clFILL_1", "clINV_2"] and total == 0


@pytest.mark.parametrize("text", [None, "* no subcircuit here\nR1 a b 1\n"])
def test_netlist_without_cells_fails(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    completed = make_template(f"TEMPLATE_NETLIST={netlist}", f"TEMPLATE_REPORT={tmp_path / 'none.lyrdb'}")
    assert completed.returncode != 0
    assert not TOTAL.search(completed.stdout)
