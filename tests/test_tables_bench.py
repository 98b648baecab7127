# ----------------------------------------------------------------------------
# test_tables_bench.py    OpenSTA table figures against ngspice re-simulation
# ----------------------------------------------------------------------------

import csv
import importlib.util
import re
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

import benchrun
from tomltext import toml_text
from cladomo import libparse, ngspice
from cladomo.characterise import arcs, deck
from cladomo.characterise import settings as charsettings

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tables" / "tables_bench.py"
CASES = ROOT / "benches" / "tables" / "tables.toml"
SAMPLE = Path(__file__).resolve().parent / "cases" / "tables" / "sta_two_points.txt"
NETLISTS = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("clINV_2", "clDAND2")]
PS = 1e-12
SCALE = 1.5

# clINV_2 at its slowest input and lightest load, where the rise and fall
# delays lie far apart
SLEW_NS = 0.6408
LOAD_PF = 0.001

spec = importlib.util.spec_from_file_location("tables_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
sys.modules["tables_bench"] = bench
spec.loader.exec_module(bench)

BAND = bench.Settings(percent=0.05, floor=2 * PS, step=0.25 * PS, steps_per_edge=50, first_edge=0.2e-9,
                      late_lead=0.5e-9, arcs=(), cases=())
INVERTER_CASE = {"cell": "clINV_2", "pin": "A", "table": "cell_fall", "slew_ns": SLEW_NS, "load_pf": LOAD_PF}
TWO_EDGES = {("rise", "fall"), ("fall", "rise")}
SAMPLE_POINTS = [("A", "Y", TWO_EDGES)] * 2


# ------------------------------------------------------------------ helpers

def run(folder, *options, **keywords):
    return benchrun.run(BENCH, ["--workers", "2", *options], folder / "run", NETLISTS, "tables", **keywords)


def cases_copy(folder, edit):
    data = tomllib.loads(CASES.read_text())
    edit(data)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "tables.toml"
    path.write_text(toml_text(data))
    return path


def arc_of(data, cell, pin):
    return next(entry for entry in data["arc"] if (entry["cell"], entry["pin"]) == (cell, pin))


def inverter_cases(data):
    data["case"] = [{**INVERTER_CASE, "table": "cell_rise"}, dict(INVERTER_CASE)]


def case_lines(completed):
    return [line for line in completed.stdout.splitlines() if " case " in line and "  |  " in line]


def points(folder):
    with open(folder / "run" / "tables.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def simulated(folder):
    return {row["table"]: float(row["ngspice_ps"]) for row in points(folder)}


def fails(completed, message):
    assert completed.returncode != 0
    assert message in completed.stderr, completed.stderr
    assert "case_misses" not in completed.stdout


def typical_lib_name():
    return charsettings.load().library_name(ngspice.corner("tt").name) + ".lib"


def scale_inverter_fall(text):
    start = text.index("values (", text.index("cell_fall (", text.index("cell (clINV_2)")))
    end = text.index(");", start)
    block = re.sub(r"-?\d+\.?\d*(?:e-?\d+)?", lambda match: f"{float(match.group()) * SCALE:.9g}",
                   text[start:end])
    return text[:start] + block + text[end:]


def inverter_fall(path):
    cell = libparse.cell(libparse.read(path), "clINV_2")
    return libparse.table(libparse.timing(libparse.pin(cell, "Y"), "A", "combinational"), "cell_fall")


# ------------------------------------------------------------------ band and judgement

@pytest.mark.parametrize("simulated_ps, table_ps, miss", [
    (200.0, 210.1, True),
    (200.0, 209.9, False),
    (200.0, 189.9, True),
    (200.0, 190.1, False),
    (20.0, 22.1, True),
    (20.0, 21.9, False),
    (20.0, 17.9, True),
    (20.0, 18.1, False),
])
def test_band_is_five_percent_or_two_ps(simulated_ps, table_ps, miss):
    assert bench.outside(table_ps * PS, simulated_ps * PS, BAND) is miss


@pytest.mark.parametrize("results, label", [
    ([(206 * PS, 200 * PS, "larger"), (204 * PS, 200 * PS, "smaller")], "larger"),
    ([(192 * PS, 200 * PS, "below"), (205 * PS, 200 * PS, "above")], "below"),
    ([(3.8 * PS, 2 * PS, "small"), (206 * PS, 200 * PS, "large")], "small"),
])
def test_worst_takes_the_largest_share_of_its_band(results, label):
    assert bench.worst(results, BAND)[2] == label
    assert bench.worst(list(reversed(results)), BAND)[2] == label


@pytest.mark.parametrize("index, expected", [
    ([0.1], [0.1]),
    ([0.1, 0.3], [0.1, 0.2, 0.3]),
    ([1.0, 2.0, 4.0], [1.0, 1.5, 2.0, 3.0, 4.0]),
])
def test_refined_grid_adds_midpoints(index, expected):
    assert bench.refined(index) == pytest.approx(expected)


# ------------------------------------------------------------------ cases file

def test_committed_cases_load():
    settings = bench.load_settings(CASES)

    assert settings.percent == pytest.approx(0.05)
    assert settings.floor == pytest.approx(2 * PS)
    assert settings.cases


def test_missing_cases_file_is_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.load_settings(tmp_path / "tables.toml")


def test_garbled_cases_file_is_refused(tmp_path):
    path = tmp_path / "tables.toml"
    path.write_text("[band\npercent = 5.0\n")
    with pytest.raises(bench.BenchError, match="cannot be read"):
        bench.load_settings(path)


def _drop_band(data):
    del data["band"]


def _arc_key(data):
    arc_of(data, "clINV_2", "A")["slope"] = 1


def _case_key(data):
    data["case"] = [{**INVERTER_CASE, "slope": 1}]


def _kind(data):
    arc_of(data, "clINV_2", "A")["kind"] = "dynamic"


def _held(data):
    arc_of(data, "clDAND2", "CK")["held"]["A"] = 2


def _case_without_arc(data):
    data["case"] = [{**INVERTER_CASE, "pin": "B"}]


def _arc_twice(data):
    data["arc"].append(dict(arc_of(data, "clINV_2", "A")))


def _constraint_table(data):
    data["case"] = [{**INVERTER_CASE, "table": "rise_constraint"}]


@pytest.mark.parametrize("edit, message", [
    (_drop_band, r"needs \[band\]"),
    (_arc_key, "unknown key slope"),
    (_case_key, "unknown key slope"),
    (_kind, "kind must be"),
    (_held, "held must map"),
    (_case_without_arc, r"has no \[\[arc\]\]"),
    (_arc_twice, "given twice"),
    (_constraint_table, "table must be"),
], ids=["no_band", "arc_key", "case_key", "kind", "held", "case_without_arc", "arc_twice", "constraint_table"])
def test_bad_cases_file_is_refused(tmp_path, edit, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.load_settings(cases_copy(tmp_path, edit))


@pytest.mark.parametrize("name", ["arc", "case"])
def test_entry_that_is_not_a_table_is_refused(tmp_path, name):
    def edit(data):
        data[name] = [1]

    with pytest.raises(bench.BenchError):
        bench.load_settings(cases_copy(tmp_path, edit))


# ------------------------------------------------------------------ OpenSTA output

def test_sample_report_is_parsed():
    found = bench.parse_sta(SAMPLE.read_text(), SAMPLE_POINTS)

    assert found[0][("rise", "fall")] == {"delay": 0.050387, "slew": 0.036917}
    assert found[0][("fall", "rise")] == {"delay": 0.051137, "slew": 0.043971}
    assert found[1][("rise", "fall")] == {"delay": 0.068621, "slew": 0.051387}
    assert found[1][("fall", "rise")] == {"delay": 0.071643, "slew": 0.062487}


def _split(text):
    first, second = text.split("point 1\n")
    return first, "point 1\n" + second


def _warning(text):
    return "Warning: tables.v line 3, stand-in warning.\n" + text


def _other_pin(text):
    return text.replace("A ^ -> Y v", "B ^ -> Y v", 1)


def _no_slew(text):
    return text.replace("\nSlew = 0.036917\n", "\n", 1)


def _garbled(text):
    return text.replace("Delay = 0.050387", "Delay = 0.05o387", 1)


def _twice(text):
    return text.replace("point 1\n", "point 0\n", 1)


def _out_of_turn(text):
    first, second = _split(text)
    return second + first


def _no_report(text):
    return "point 0\n" + _split(text)[1]


@pytest.mark.parametrize("edit, message", [
    (_warning, "Warning:"),
    (_other_pin, "not an awaited edge"),
    (_no_slew, "no delay and slew"),
    (_garbled, "not a number"),
    (_twice, "out of turn"),
    (_out_of_turn, "out of turn"),
    (_no_report, "no delay and slew"),
], ids=["warning", "other_pin", "no_slew", "garbled", "twice", "out_of_turn", "no_report"])
def test_bad_report_is_refused(edit, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.parse_sta(edit(SAMPLE.read_text()), SAMPLE_POINTS)


# ------------------------------------------------------------------ bench runs on the committed Liberty

@pytest.fixture(scope="module")
def committed_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("committed")
    return run(folder, "--only-cases"), folder


def test_listed_cases_are_reported(committed_run):
    completed, folder = committed_run
    corner = ngspice.corner("tt")
    cases = [case for case in bench.load_settings(CASES).cases if case.at(corner.name)]

    assert completed.returncode == 0, completed.stderr
    lines = case_lines(completed)
    assert all(line.endswith(("|  MISS", "|  within")) for line in lines)
    misses = int(re.search(r"^case_misses = (\d+)$", completed.stdout, re.MULTILINE).group(1))
    assert misses == sum(line.endswith("|  MISS") for line in lines)
    assert "sweep_points" not in completed.stdout

    expected = [f"{corner.name} case {case.cell} {case.pin} {case.table} at "
                f"{bench._point((bench.key(case.slew), bench.key(case.load)))}:" for case in cases]
    assert sorted(line.split(" OpenSTA ")[0] for line in lines) == sorted(expected)

    rows = points(folder)
    assert list(rows[0]) == ["arc", "table", "slew_ns", "load_pf", "opensta_ps", "ngspice_ps"]
    found = {(row["arc"], row["table"], bench.key(float(row["slew_ns"])), bench.key(float(row["load_pf"])))
             for row in rows}
    for case in cases:
        assert (f"{case.cell} {case.pin}", case.table, bench.key(case.slew), bench.key(case.load)) in found


def test_scaled_inverter_fall_misses(tmp_path, committed_run):
    lib_dir = tmp_path / "lib"
    lib_dir.mkdir()
    for path in (ROOT / "lib").glob("*.lib"):
        shutil.copy(path, lib_dir / path.name)
    name = typical_lib_name()
    (lib_dir / name).write_text(scale_inverter_fall((lib_dir / name).read_text()))
    original, scaled = inverter_fall(ROOT / "lib" / name), inverter_fall(lib_dir / name)
    assert sum(scaled.values, []) == pytest.approx([value * SCALE for value in sum(original.values, [])])

    completed = run(tmp_path, "--only-cases", "--lib-dir", str(lib_dir))

    assert completed.returncode == 0, completed.stderr
    falls = [line for line in case_lines(completed) if " case clINV_2 A cell_fall " in line]
    assert falls and all(line.endswith("|  MISS") for line in falls)

    before = {(row["arc"], row["table"], row["slew_ns"], row["load_pf"]): float(row["opensta_ps"])
              for row in points(committed_run[1])}
    for row in points(tmp_path):
        value = before[(row["arc"], row["table"], row["slew_ns"], row["load_pf"])]
        factor = SCALE if (row["arc"], row["table"]) == ("clINV_2 A", "cell_fall") else 1.0
        assert float(row["opensta_ps"]) == pytest.approx(value * factor, abs=0.01), row


# ------------------------------------------------------------------ refused runs

def test_run_without_netlist_fails(tmp_path):
    fails(run(tmp_path, "--only-cases", unset="SIGNOFF_NETLIST"), "SIGNOFF_NETLIST is not set")


def test_run_without_header_file_fails(tmp_path):
    fails(run(tmp_path, "--only-cases", header=False), "SIGNOFF_HEADER")


def test_missing_lib_folder_fails(tmp_path):
    fails(run(tmp_path, "--only-cases", "--lib-dir", str(tmp_path / "nolib")), "no such file")


def test_missing_sta_program_fails(tmp_path):
    fails(run(tmp_path, "--only-cases", "--sta", str(tmp_path / "nosta")), "is not on PATH")


def test_sta_warning_fails(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "sta"
    program.write_text(f"#!/bin/sh\n\"{shutil.which('sta')}\" \"$@\"\n"
                       "echo 'Warning: tables.v line 3, stand-in warning.'\n")
    program.chmod(0o755)

    fails(run(tmp_path, "--only-cases", path=folder), "OpenSTA: Warning:")


def test_table_without_arc_fails(tmp_path):
    def edit(data):
        data["arc"] = [entry for entry in data["arc"] if (entry["cell"], entry["pin"]) != ("clDAND2", "B")]
        data["case"] = [entry for entry in data.get("case", [])
                        if (entry["cell"], entry["pin"]) != ("clDAND2", "B")]

    cases = cases_copy(tmp_path, edit)
    fails(run(tmp_path, "--only-cases", "--cases", str(cases)), "no [[arc]] judges clDAND2 B to Y")


def test_case_outside_its_table_fails(tmp_path):
    def edit(data):
        data["case"] = [{**INVERTER_CASE, "slew_ns": 2.0}]

    cases = cases_copy(tmp_path, edit)
    fails(run(tmp_path, "--only-cases", "--cases", str(cases)), "lies outside the table")


# ------------------------------------------------------------------ agreement with the characteriser

@pytest.fixture(scope="module")
def inverter_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverter")
    completed = run(folder, "--only-cases", "--cases", str(cases_copy(folder, inverter_cases)))
    assert completed.returncode == 0, completed.stderr
    return folder


def test_bench_agrees_with_characteriser(tmp_path, inverter_run):
    settings = charsettings.load()
    netlist = NETLISTS[0]
    ports = charsettings.ports(netlist, "clINV_2")
    corner = ngspice.corner("tt")
    job, figures_of = arcs.switching(settings, "clINV_2", ports, ["A"], ["Y"], corner.vdd, "A", "Y", True, False,
                                     [(SLEW_NS * 1e-9, LOAD_PF * 1e-12, {})], "clINV_2 A to Y at one point")
    (fall, rise), = figures_of(deck.run(job, netlist, corner, tmp_path / "char"))
    found = simulated(inverter_run)

    assert abs(rise.delay - fall.delay) > 5 * PS
    assert found["cell_fall"] == pytest.approx(fall.delay / PS, abs=0.5)
    assert found["cell_rise"] == pytest.approx(rise.delay / PS, abs=0.5)


def test_halved_step_moves_no_figure(tmp_path, inverter_run):
    def edit(data):
        inverter_cases(data)
        data["simulation"]["steps_per_edge"] *= 2

    completed = run(tmp_path, "--only-cases", "--cases", str(cases_copy(tmp_path, edit)))

    assert completed.returncode == 0, completed.stderr
    before, after = simulated(inverter_run), simulated(tmp_path)
    assert set(after) == set(before) == set(bench.TABLES)
    for name, value in before.items():
        assert after[name] == pytest.approx(value, abs=0.15), name


# ------------------------------------------------------------------ stops moved after 'timestep too small'

def nudge_plan():
    plan = bench.Plan(bench.Arc("clINV_2", "A", "Y", "static"),
                      [bench.Edge("rise", "fall", {}), bench.Edge("fall", "rise", {})])
    plan.points = [(0.0966, 0.001), (0.0966, 0.0468)]
    for point, figure in zip(plan.points, (50 * PS, 300 * PS)):
        plan.sta.update({(point, name): figure for name in bench.TABLES})
    return plan


def stop_of(plan, point):
    return bench.point_timing(plan, point, BAND, point[0] * 1e-9 / 0.6, 0.0).stop


def test_stop_named_by_ngspice_moves_later():
    plan = nudge_plan()
    point = plan.points[1]
    before = stop_of(plan, point)
    text = f"doAnalyses: TRAN:  Timestep too small; time = {before:.5e}, timestep = 7.75e-25\n"

    assert bench.nudge_stops(plan, plan.points, BAND, 0.0, 0.6, text)
    assert plan.nudges == {point: 1}
    assert stop_of(plan, point) > before
    assert stop_of(plan, plan.points[0]) == stop_of(nudge_plan(), plan.points[0])


@pytest.mark.parametrize("text", ["doAnalyses: TRAN:  Timestep too small; time = 9.5e-09, timestep = 1e-24\n",
                                  "ngspice error: singular matrix\n"], ids=["other_time", "other_error"])
def test_other_failures_move_no_stop(text):
    plan = nudge_plan()
    assert not bench.nudge_stops(plan, plan.points, BAND, 0.0, 0.6, text)
    assert plan.nudges == {}
