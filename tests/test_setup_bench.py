# ----------------------------------------------------------------------------
# test_setup_bench.py    clDAND2 setup bench and its cases
# ----------------------------------------------------------------------------

import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cladomo import libparse, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "setup" / "setup_bench.py"
DECK = ROOT / "benches" / "setup" / "dand2_setup.sp"
CASES = Path(__file__).resolve().parent / "cases" / "setup"
NETLIST = ROOT / "build" / "extracted" / "clDAND2.spice"
REPORT = ROOT / "build" / "char" / "report.json"
SETTINGS = ROOT / "char" / "cladomo.toml"

CROSS_TOLERANCE = 0.01
CASE_LINE = re.compile(r"^(tt|ss)\s+([AB])\s+setup\s+(\S+) ps\s+(.*)$", re.MULTILINE)
THRESHOLD = re.compile(r"threshold (\S+) V")
SUMMARY = re.compile(r"^setup bench: (\d+) of (\d+) cases as expected$", re.MULTILINE)

spec = importlib.util.spec_from_file_location("setup_bench", BENCH)
bench_module = importlib.util.module_from_spec(spec)
sys.modules["setup_bench"] = bench_module
spec.loader.exec_module(bench_module)


# ------------------------------------------------------------------ bench call

def bench(work, *options):
    return subprocess.run([sys.executable, str(BENCH), "--work", str(work), *options],
                          cwd=ROOT, capture_output=True, text=True)


def cases_of(completed):
    return {(process, pin): (float(setup), rest)
            for process, pin, setup, rest in CASE_LINE.findall(completed.stdout)}


def summary(completed):
    found = SUMMARY.findall(completed.stdout)
    assert len(found) == 1, completed.stdout + completed.stderr
    return tuple(int(number) for number in found[0])


def verdict(rest):
    return rest.rsplit("|", 1)[-1].strip()


@pytest.fixture(scope="module")
def real_run(tmp_path_factory):
    return bench(tmp_path_factory.mktemp("setup") / "work", "--lib-dir", str(ROOT / "lib"))


# ------------------------------------------------------------------ real libraries

def test_real_libraries_pass_at_both_corners(real_run):
    assert real_run.returncode == 0, real_run.stdout + real_run.stderr
    found = cases_of(real_run)
    assert sorted(found) == [("ss", "A"), ("ss", "B"), ("tt", "A"), ("tt", "B")]
    for key, (_, rest) in found.items():
        assert verdict(rest) == "as expected", key
        assert " works " in rest and " disturbed " in rest
    assert summary(real_run) == (4, 4)


def test_setup_values_come_from_the_measured_middle_entry(real_run):
    found = cases_of(real_run)
    for process in ("tt", "ss"):
        library = libparse.read(ROOT / "lib" / f"cladomo_{ngspice.corner(process).name}.lib")
        cell = libparse.cell(library, "clDAND2")
        for pin in ("A", "B"):
            timing = libparse.timing(libparse.pin(cell, pin), "CK", "setup_rising")
            table = libparse.measured(timing, "fall_constraint")
            assert table.index_1[1] == 0.174 and table.index_2 == [0.0186]
            assert found[(process, pin)][0] == pytest.approx(table.values[1][0] * 1000, abs=0.005)


def test_threshold_agrees_with_characteriser(real_run):
    assert REPORT.is_file(), f"{REPORT} is missing; run make lib"
    report = json.loads(REPORT.read_text())
    found = cases_of(real_run)
    assert found, real_run.stdout + real_run.stderr
    for process in ("tt", "ss"):
        corner = ngspice.corner(process)
        expected = report["cells"][f"clDAND2/{corner.name}"]["thresholds_v"]["Y"]
        for pin in ("A", "B"):
            measured = float(THRESHOLD.search(found[(process, pin)][1]).group(1))
            assert measured == pytest.approx(expected, rel=CROSS_TOLERANCE), (process, pin)


# ------------------------------------------------------------------ moved setup values

@pytest.mark.parametrize("case, moved", [
    ("a_later", "A"),
    ("b_later", "B"),
    ("a_later_swapped", "A"),
    ("b_later_swapped", "B"),
])
def test_value_30_ps_later_is_disturbed(tmp_path, case, moved):
    completed = bench(tmp_path / "work", "--lib-dir", str(CASES / case), "--process", "tt")

    assert completed.returncode == 1
    found = cases_of(completed)
    other = "B" if moved == "A" else "A"
    assert "node disturbed at the setup value" in verdict(found[("tt", moved)][1])
    assert verdict(found[("tt", other)][1]) == "as expected"
    assert summary(completed) == (1, 2)


@pytest.mark.parametrize("case, process, moved", [
    ("a_earlier", "tt", "A"),
    ("b_earlier_swapped", "ss", "B"),
])
def test_value_30_ps_earlier_still_works_one_step_later(tmp_path, case, process, moved):
    completed = bench(tmp_path / "work", "--lib-dir", str(CASES / case), "--process", process)

    assert completed.returncode == 1
    found = cases_of(completed)
    other = "B" if moved == "A" else "A"
    assert verdict(found[(process, moved)][1]) == \
        "NOT as expected: node not disturbed one step later"
    assert verdict(found[(process, other)][1]) == "as expected"
    assert summary(completed) == (1, 2)


def test_trimmed_copy_in_swapped_order_passes(tmp_path):
    completed = bench(tmp_path / "work", "--lib-dir", str(CASES / "typ_swapped"),
                      "--process", "tt")

    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert summary(completed) == (2, 2)


# ------------------------------------------------------------------ inputs that must fail

@pytest.mark.parametrize("case, message", [
    ("garbled_value", "not a number"),
    ("short_table", "holds 2 values for a 3 by 1 table"),
    ("no_entry", "has no entry at"),
    ("no_setup", "no setup_rising timing"),
    ("no_measured", "has no measured_fall_constraint"),
])
def test_garbled_liberty_fails(tmp_path, case, message):
    completed = bench(tmp_path / "work", "--lib-dir", str(CASES / case), "--process", "tt")

    assert completed.returncode == 1
    assert message in completed.stderr
    assert cases_of(completed) == {}


def test_missing_liberty_fails(tmp_path):
    completed = bench(tmp_path / "work", "--lib-dir", str(CASES / "a_later"))

    assert completed.returncode == 1
    assert "cladomo_slow_1p08V_125C.lib: no such file" in completed.stderr
    assert cases_of(completed) == {}


def test_missing_netlist_fails(tmp_path):
    completed = bench(tmp_path / "work", "--netlist", str(tmp_path / "clDAND2.spice"))

    assert completed.returncode == 1
    assert "is missing" in completed.stderr
    assert cases_of(completed) == {}


def test_missing_setting_fails(tmp_path):
    text = SETTINGS.read_text()
    assert re.search(r"^bench_step_ps\s*=", text, re.MULTILINE)
    settings = tmp_path / "cladomo.toml"
    settings.write_text(re.sub(r"^bench_step_ps\s*=.*$", "", text, flags=re.MULTILINE))
    completed = bench(tmp_path / "work", "--settings", str(settings))

    assert completed.returncode == 1
    assert "has no bench_step_ps" in completed.stderr


def deck_copy(folder, old, new):
    text = DECK.read_text()
    assert text.count(old) == 1
    path = folder / "dand2_setup.sp"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("print y_max\n", "", "missing figures: y_max"),
    ("print node_min\n", 'echo "node_min = low"\n', "not a number"),
    ("print threshold\n", "print threshold\nprint threshold\n", "printed twice"),
    ("min v(xdut.x)", "min v(xdut.nowhere)", "ngspice error"),
])
def test_garbled_ngspice_output_fails(tmp_path, old, new, message):
    deck = deck_copy(tmp_path, old, new)
    completed = bench(tmp_path / "work", "--deck", str(deck), "--process", "tt")

    assert completed.returncode == 1
    assert summary(completed) == (0, 2)
    assert message in completed.stderr


def test_deck_without_a_param_line_fails(tmp_path):
    deck = deck_copy(tmp_path, ".param a_final", "* .param a_final")
    completed = bench(tmp_path / "work", "--deck", str(deck))

    assert completed.returncode == 1
    assert "0 .param a_final lines" in completed.stderr
    assert cases_of(completed) == {}


def test_ngspice_exit_code_fails(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text('#!/bin/sh\necho "threshold = 0.6"; echo "node_min = 0.7"; '
                       'echo "y_max = 0.01"; exit 3\n')
    program.chmod(0o755)
    completed = subprocess.run(
        [sys.executable, str(BENCH), "--work", str(tmp_path / "work"), "--process", "tt"],
        cwd=ROOT, capture_output=True, text=True,
        env={**os.environ, "PATH": f"{folder}{os.pathsep}{os.environ['PATH']}"})

    assert completed.returncode == 1
    assert "exited with code 3" in completed.stderr
    assert summary(completed) == (0, 2)


# ------------------------------------------------------------------ judgement limits

SETTINGS_FIXED = bench_module.Settings(library="cladomo_{corner}", data_slew=0.174e-9,
                                       clock_slew=0.0186e-9, slew_span=0.6, evaluate=50e-9,
                                       margin=0.05, step=10e-12)
CORNER = ngspice.Corner("typ_1p20V_25C", "tt", 1.2, 25)


def trial(node_min, y_max=0.0, threshold=0.6):
    return bench_module.Trial(-100e-12, threshold, node_min, y_max)


def problems(at_value, later):
    case = bench_module.Case(CORNER, "A", -100e-12, at_value, later)
    return bench_module.problems(case, SETTINGS_FIXED)


def test_node_at_the_limit_works_and_just_below_is_disturbed():
    limit = 0.6 + 0.05 * 1.2
    assert problems(trial(limit), trial(limit - 1e-6)) == []
    assert problems(trial(limit - 1e-6), trial(limit - 1e-6)) == \
        ["node disturbed at the setup value"]
    assert problems(trial(limit), trial(limit)) == ["node not disturbed one step later"]


def test_y_just_below_ten_percent_works_and_at_ten_percent_fails():
    limit = 0.6 + 0.05 * 1.2
    assert problems(trial(limit + 0.1, y_max=0.12 - 1e-6), trial(limit - 0.1)) == []
    assert problems(trial(limit + 0.1, y_max=0.12), trial(limit - 0.1)) == \
        ["Y reaches 0.1200 V at the setup value"]


@pytest.mark.parametrize("threshold, accepted", [
    (0.0, False), (1e-6, True), (1.2 - 1e-6, True), (1.2, False)])
def test_threshold_must_lie_inside_the_supply(threshold, accepted):
    figures = trial(0.7, threshold=threshold)
    if accepted:
        bench_module.check_threshold(figures, CORNER)
    else:
        with pytest.raises(ngspice.NgspiceError, match="outside the supply"):
            bench_module.check_threshold(figures, CORNER)


# ------------------------------------------------------------------ Liberty entry and deck

@pytest.mark.parametrize("case, values", [
    ("typ_swapped", {"A": -0.09375e-9, "B": -0.0875e-9}),
    ("a_later_swapped", {"A": -0.12375e-9, "B": -0.0875e-9}),
    ("b_later", {"A": -0.09375e-9, "B": -0.1175e-9}),
])
def test_entry_reads_each_pin_in_either_order(case, values):
    settings = bench_module.load_settings(SETTINGS)
    path = CASES / case / "cladomo_typ_1p20V_25C.lib"
    for pin, value in values.items():
        assert bench_module.setup_entry(path, pin, settings) == pytest.approx(value, abs=1e-18)


def test_deck_parameters_are_set():
    values = bench_module.deck_values(bench_module.load_settings(SETTINGS), "B", -0.1e-9)
    text = bench_module.deck_text(DECK.read_text(), values)

    assert re.search(r"^\.param setup = -1e-10$", text, re.MULTILINE)
    assert re.search(r"^\.param a_final = 1$", text, re.MULTILINE)
    assert re.search(r"^\.param b_final = 0$", text, re.MULTILINE)
    assert re.search(r"^\.param evaluate = 5e-08$", text, re.MULTILINE)
    assert re.search(r"^\.param data_slew = 1.74e-10$", text, re.MULTILINE)


def test_deck_with_a_param_twice_is_refused():
    text = DECK.read_text() + ".param setup = 0\n"
    with pytest.raises(bench_module.BenchError, match="2 .param setup lines"):
        bench_module.deck_text(text, {"setup": 1e-12})


# ------------------------------------------------------------------ committed cases

def test_cases_match_their_generator(tmp_path):
    generator = CASES / "make_cases.py"
    completed = subprocess.run([sys.executable, str(generator), "--out", str(tmp_path)],
                               cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr

    made = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.lib"))
    committed = sorted(path.relative_to(CASES) for path in CASES.rglob("*.lib"))
    assert made == committed
    for name in made:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
