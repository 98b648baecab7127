# ----------------------------------------------------------------------------
# test_constraint_bench.py    clDAND2 constraint bench and its planted cases
# ----------------------------------------------------------------------------

import importlib.util
import re
import shutil
import sys
from pathlib import Path

import pytest

import benchrun
from cladomo import libparse, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "constraint" / "constraint_bench.py"
NETLIST = ROOT / "build" / "extracted" / "clDAND2.spice"
SETTINGS = ROOT / "char" / "cladomo.toml"
TYPICAL = "cladomo_typ_1p20V_25C.lib"
SHIFT_NS = 0.030

UNEXPECTED = re.compile(r"^unexpected = (\d+)$", re.MULTILINE)
SUMMARY = re.compile(r"^constraint bench: (\d+) of (\d+) cases as expected$", re.MULTILINE)

spec = importlib.util.spec_from_file_location("constraint_bench", BENCH)
bench_module = importlib.util.module_from_spec(spec)
sys.modules["constraint_bench"] = bench_module
spec.loader.exec_module(bench_module)


# ------------------------------------------------------------------ running

def run(folder, lib_dir, *options, process="tt", **keywords):
    return benchrun.run(BENCH, ["--lib-dir", str(lib_dir), *options], folder / "run", [NETLIST], "constraint",
                        process=process, **keywords)


def counts(completed):
    found = SUMMARY.findall(completed.stdout)
    assert len(found) == 1, completed.stdout + completed.stderr
    unexpected = UNEXPECTED.findall(completed.stdout)
    assert len(unexpected) == 1
    expected, total = (int(number) for number in found[0])
    assert total - expected == int(unexpected[0])
    return expected, total


def not_expected(completed):
    return [line for line in completed.stdout.splitlines() if line.endswith("NOT as expected")]


# ------------------------------------------------------------------ planted Liberty copies

def lib_copy(tmp_path, edit=None):
    folder = tmp_path / "lib"
    folder.mkdir()
    for path in (ROOT / "lib").glob("*.lib"):
        shutil.copy(path, folder / path.name)
    if edit:
        path = folder / TYPICAL
        path.write_text(edit(path.read_text()))
    return folder


def _late_block(text, pin):
    start = text.index(f"    pin ({pin}) {{", text.index("  cell (clDAND2) {"))
    start = text.index("timing_type : setup_falling;", start)
    end = text.index("      }\n", start)
    return start, end


def _numbers(line):
    return [float(value) for value in re.findall(r"-?\d+\.?\d*(?:e-?\d+)?", line)]


def shift_late(pin, shift, written=True, measured=True):
    """Moves the middle row of the pin's late rise, written and measured, by shift ns."""
    def edit(text):
        start, end = _late_block(text, pin)
        block = text[start:end]
        lines = block.split("\n")
        if measured:
            index = next(number for number, line in enumerate(lines) if "measured_rise_constraint" in line)
            values = _numbers(lines[index].split(":", 1)[1])
            values[3:6] = [value + shift for value in values[3:6]]
            lines[index] = (f'        measured_rise_constraint : "{", ".join(f"{value:g}" for value in values)}";')
        if written:
            index = next(number for number, line in enumerate(lines) if "values ( \\" in line) + 2
            values = [value + shift for value in _numbers(lines[index])]
            lines[index] = f'            "{", ".join(f"{value:g}" for value in values)}", \\'
        return text[:start] + "\n".join(lines) + text[end:]
    return edit


def shift_low(shift):
    def edit(text):
        found = re.findall(r"min_pulse_width_low : (\S+);", text)
        assert len(found) == 1
        return text.replace(f"min_pulse_width_low : {found[0]};",
                            f"min_pulse_width_low : {float(found[0]) + shift:g};")
    return edit


# ------------------------------------------------------------------ the committed Liberty

@pytest.fixture(scope="module")
def real_run(tmp_path_factory):
    return run(tmp_path_factory.mktemp("constraint"), ROOT / "lib")


def test_committed_liberty_is_as_expected_at_typ(real_run):
    assert real_run.returncode == 0, real_run.stdout + real_run.stderr
    assert not_expected(real_run) == []
    assert counts(real_run) == (16, 16)
    for name in ("min_low_ps", "min_low_sharp_ps", "late_rise_a_ps", "late_rise_b_ps"):
        assert re.search(rf"^{name} = \d", real_run.stdout, re.MULTILINE), name


def test_late_rise_is_read_at_the_middle_data_slew(real_run):
    library = libparse.read(ROOT / "lib" / TYPICAL)
    cell = libparse.cell(library, "clDAND2")
    for pin in ("A", "B"):
        table = libparse.table(libparse.timing(libparse.pin(cell, pin), "CK", "setup_falling"),
                               "rise_constraint")
        shown = float(re.search(rf"^late_rise_{pin.lower()}_ps = (\S+)$", real_run.stdout, re.MULTILINE).group(1))
        assert table.index_1[1] == 0.174
        assert shown == pytest.approx(table.values[1][0] * 1000, abs=0.005)


def test_sharpest_minimum_fails_at_the_slew_limit(real_run):
    line = next(line for line in real_run.stdout.splitlines() if "taken at CK slew 18.60 ps" in line)
    assert "and fails  |  as expected" in line
    sharp = float(re.search(r"^min_low_sharp_ps = (\S+)$", real_run.stdout, re.MULTILINE).group(1))
    written = float(re.search(r"^min_low_ps = (\S+)$", real_run.stdout, re.MULTILINE).group(1))
    assert sharp < written


# ------------------------------------------------------------------ moved figures

@pytest.mark.parametrize("pin", ["A", "B"])
def test_late_rise_30_ps_short_fails_at_its_value(tmp_path, pin):
    completed = run(tmp_path, lib_copy(tmp_path, shift_late(pin, -SHIFT_NS)), "--only", "late")

    assert completed.returncode == 0, completed.stderr
    missed = not_expected(completed)
    assert missed and all(f" {pin} late rise" in line and " fails " in line for line in missed)
    assert counts(completed)[1] == 8


@pytest.mark.parametrize("pin", ["B", "A"])
def test_late_rise_30_ps_long_still_works_one_step_later(tmp_path, pin):
    completed = run(tmp_path, lib_copy(tmp_path, shift_late(pin, SHIFT_NS)), "--only", "late")

    missed = not_expected(completed)
    assert len(missed) == 1 and f" {pin} late rise" in missed[0] and "one step later" in missed[0]
    assert counts(completed) == (7, 8)


@pytest.mark.parametrize("shift, missed_text", [(-SHIFT_NS, " fails  |"), (SHIFT_NS, "fails in no state")])
def test_minimum_low_30_ps_off_is_caught(tmp_path, shift, missed_text):
    completed = run(tmp_path, lib_copy(tmp_path, shift_low(shift)), "--only", "low")

    missed = not_expected(completed)
    assert missed and all(missed_text in line for line in missed)


# ------------------------------------------------------------------ inputs that must fail

def library_of(edit):
    return libparse.parse(edit((ROOT / "lib" / TYPICAL).read_text()), "edited.lib")


def test_written_late_rise_below_a_measured_one_fails():
    settings = bench_module.load_settings(SETTINGS)
    library = library_of(shift_late("A", 0.001, written=False))
    with pytest.raises(bench_module.BenchError, match="is below a measured one"):
        bench_module.late_entry(library, "A", settings)
    assert bench_module.late_entry(library, "B", settings).written > 0


def test_late_rise_that_varies_along_the_clock_index_fails():
    def edit(text):
        start, end = _late_block(text, "B")
        block = text[start:end]
        row = re.findall(r'"([^"]+)", \\', block)[1]
        values = _numbers(row)
        values[0] -= 0.001
        return text[:start] + block.replace(row, ", ".join(f"{value:g}" for value in values)) + text[end:]

    with pytest.raises(bench_module.BenchError, match="varies along the CK slew index"):
        bench_module.late_entry(library_of(edit), "B", bench_module.load_settings(SETTINGS))


@pytest.mark.parametrize("old, new, message", [
    ("min_pulse_width_low :", "min_pulse_width_high :", "has no min_pulse_width_low"),
    ("max_transition : 0.174;", "max_transition : 0.6408;", "is 640.8 ps, not the CK slew limit"),
    ("timing_type : setup_falling;", "timing_type : hold_falling;", "setup_falling"),
    ("measured_rise_constraint :", "measured_rise_constrain :", "has no measured_rise_constraint"),
])
def test_garbled_liberty_entry_fails(old, new, message):
    library = library_of(lambda text: text.replace(old, new))
    settings = bench_module.load_settings(SETTINGS)
    with pytest.raises((bench_module.BenchError, libparse.LibertyError), match=message):
        bench_module.low_entry(library, settings)
        for pin in ("A", "B"):
            bench_module.late_entry(library, pin, settings)


def test_missing_liberty_fails(tmp_path):
    completed = run(tmp_path, tmp_path / "nowhere", "--only", "late")
    assert completed.returncode == 1
    assert "no such file" in completed.stderr.lower()


def test_missing_netlist_fails(tmp_path):
    completed = benchrun.run(BENCH, ["--only", "late"], tmp_path / "run", [], "constraint")
    assert completed.returncode == 1
    assert "is missing" in completed.stderr


@pytest.mark.parametrize("settings, message", [
    ({"SIGNOFF_VDD": "1.1"}, "SIGNOFF_VDD is 1.1 V, corner typ_1p20V_25C states 1.2 V"),
    ({"SIGNOFF_CORNER": "slow_1p08V_125C"}, "SIGNOFF_CORNER is slow_1p08V_125C"),
    ({"SIGNOFF_PROCESS": "nokit"}, "nokit"),
])
def test_corner_that_disagrees_fails(tmp_path, settings, message):
    completed = run(tmp_path, ROOT / "lib", "--only", "late", settings=settings)
    assert completed.returncode == 1
    assert message in completed.stderr


def test_run_outside_signoff_fails(tmp_path):
    completed = run(tmp_path, ROOT / "lib", "--only", "late", unset="SIGNOFF_NETLIST")
    assert completed.returncode == 1
    assert "SIGNOFF_NETLIST is not set" in completed.stderr


@pytest.mark.parametrize("old, new, message", [
    ("bench_step_ps    = 10.0\n\n# Minimum", "bench_step_ps    = 6.25\n\n# Minimum",
     "must exceed the search's final bracket of 6.25 ps"),
    ("within_pct       = 5.0\nbench_step_ps    = 10.0", "within_pct       = 5.0",
     r"\[min_low\] has no bench_step_ps"),
])
def test_bench_step_settings_refused(tmp_path, old, new, message):
    text = SETTINGS.read_text()
    assert old in text
    path = tmp_path / "cladomo.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(bench_module.BenchError, match=message):
        bench_module.load_settings(path)


def test_bench_step_just_past_the_final_bracket_is_taken(tmp_path):
    text = SETTINGS.read_text().replace("bench_step_ps    = 10.0\n\n# Minimum", "bench_step_ps    = 6.26\n\n# Minimum")
    path = tmp_path / "cladomo.toml"
    path.write_text(text)
    assert bench_module.load_settings(path).late_step == pytest.approx(6.26e-12)


@pytest.mark.parametrize("old, new, message", [
    ("print node_at_rise\n", "", "missing figures: node_at_rise"),
    ("find v(xdut.x)", "find v(xdut.nowhere)", "ngspice error"),
])
def test_garbled_deck_fails(tmp_path, monkeypatch, old, new, message):
    text = bench_module.LOW_DECK.read_text()
    assert text.count(old) == 1
    deck = tmp_path / "dand2_min_low.sp"
    deck.write_text(text.replace(old, new))
    corner = ngspice.corner("tt")
    runner = bench_module.Runner(corner, NETLIST, tmp_path, 1)
    settings = bench_module.load_settings(SETTINGS)
    values = bench_module.low_values(settings, {"A": 1, "B": 1}, 0.3e-9, settings.clock_limit)
    with pytest.raises(bench_module.BenchError, match=message):
        runner.many([(deck, values, bench_module.LOW_FIGURES)])


def test_deck_without_a_param_line_fails(tmp_path):
    deck = tmp_path / "dand2_late_rise.sp"
    deck.write_text(bench_module.LATE_DECK.read_text().replace(".param lead", "* .param lead"))
    with pytest.raises(bench_module.BenchError, match="0 .param lead lines"):
        bench_module.deck_with(deck, {"lead": 1e-10})


# ------------------------------------------------------------------ judgement limits

SETTINGS_FIXED = bench_module.load_settings(SETTINGS)


@pytest.mark.parametrize("y_max, node_min, works", [
    (0.9 * 1.2, 0.6, True),
    (0.9 * 1.2 - 1e-6, 0.6, False),
    (1.2, 0.6 + 1e-6, False),
    (1.2, 0.1, True),
])
def test_late_rise_judgement_at_its_limits(y_max, node_min, works):
    figures = {"threshold": 0.6, "y_max": y_max, "node_min": node_min}
    assert bench_module.late_works(figures, 1.2, SETTINGS_FIXED) is works


@pytest.mark.parametrize("threshold", [0.0, 1.2])
def test_threshold_outside_the_supply_fails(threshold):
    with pytest.raises(bench_module.BenchError, match="outside the supply"):
        bench_module.late_works({"threshold": threshold, "y_max": 1.2, "node_min": 0.0}, 1.2, SETTINGS_FIXED)


@pytest.mark.parametrize("node, works", [(0.95 * 1.2, True), (0.95 * 1.2 - 1e-6, False)])
def test_low_judgement_at_its_limit(node, works):
    assert bench_module.low_works({"node_at_rise": node}, 1.2, SETTINGS_FIXED) is works


# ------------------------------------------------------------------ why the node is read where CK starts to rise

@pytest.mark.parametrize("process", ["tt", "ss"])
def test_rising_edge_couples_the_node_above_its_precharged_level(tmp_path, process):
    text = bench_module.LOW_DECK.read_text()
    old = ".csparam read_time = {read_at}"
    assert text.count(old) == 1
    deck = tmp_path / "dand2_min_low.sp"
    deck.write_text(text.replace(old, ".csparam read_time = {rise_start + clock_ramp / 2}"))
    corner = ngspice.corner(process)
    runner = bench_module.Runner(corner, NETLIST, tmp_path, 2)
    settings = bench_module.load_settings(SETTINGS)
    every = bench_module.states()
    at_half = runner.many([(deck, bench_module.low_values(settings, state, 0.3e-9, settings.clock_limit),
                            bench_module.LOW_FIGURES) for state in every])
    at_start = runner.many([(bench_module.LOW_DECK,
                             bench_module.low_values(settings, state, 0.3e-9, settings.clock_limit),
                             bench_module.LOW_FIGURES) for state in every])
    for half, start in zip(at_half, at_start):
        assert half["node_at_rise"] > corner.vdd > start["node_at_rise"]
