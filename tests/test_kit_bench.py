# ----------------------------------------------------------------------------
# test_kit_bench.py    clINV_2 and clDAND2 against the kit's cells
# ----------------------------------------------------------------------------

import csv
import re
from pathlib import Path

import pytest

from cladomo import compare, libparse, ngspice
from tests import benchrun

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "kit"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "kit"
DRIVER = ROOT / "benches" / "kit" / "kit_bench.py"
EXTRACTED = ROOT / "build" / "extracted"
OWN_LIBRARY = ROOT / "lib" / "cladomo_{corner}.lib"
LEF = ROOT / "lef" / "{cell}.lef"

# signoff's order of the bench's cell list
CELLS = ["clINV_2", "clDAND2"]
FIGURES = ["inv2_delay_ratio", "dand2_delay_ratio", "inv2_leakage_ratio",
           "dand2_leakage_ratio", "inv2_area_ratio", "dand2_area_ratio"]
CROSS_TOLERANCE = 0.01
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# own cell, pin, related pin, timing type; kit cell, pin, related pin, timing type; tables
ARCS = {
    "inv2": (("clINV_2", "Y", "A", "combinational"),
             ("sg13g2_inv_2", "Y", "A", "combinational"), ("cell_rise", "cell_fall")),
    "dand2": (("clDAND2", "Y", "CK", "rising_edge"),
              ("sg13g2_and2_1", "X", "A", "combinational"), ("cell_rise",)),
}
PRECHARGE_STATES = {"!CK&A&B", "!CK&!A&B", "!CK&A&!B", "!CK&!A&!B"}


# ------------------------------------------------------------------ driver call

def header_text(corner):
    return benchrun.header_text(corner, seed=True)


def extracted(cells=CELLS):
    return [EXTRACTED / f"{cell}.spice" for cell in cells]


def drive(folder, netlists, process="tt", header=None, kit=None, path=None, unset=None,
          settings=None):
    arguments = ["--kit", str(kit)] if kit is not None else []
    return benchrun.run(DRIVER, arguments, folder, netlists, "kit", process=process, header=header,
                        path=path, unset=unset, settings=settings, seed="1")


def figures(completed):
    found = {}
    for name, value in FIGURE_LINE.findall(completed.stdout):
        assert name not in found, f"{name} printed twice"
        found[name] = float(value)
    return found


def points(folder):
    with open(folder / "kit_points.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def fails(completed, message):
    assert completed.returncode == 1
    assert message in completed.stderr, completed.stderr
    assert figures(completed) == {}


# ------------------------------------------------------------------ hand figures from Liberty

def key(value):
    return round(value, 9)


def table(library, arc, kind):
    """{(slew ns, load pF): value ns} of a table; both libraries give ns and pF."""
    assert library.attr("time_unit") == "1ns"
    assert [argument.strip() for argument in library.complex("capacitive_load_unit").args] \
        == ["1", "pf"]
    cell, pin, related, timing_type = arc
    timing = libparse.timing(libparse.pin(libparse.cell(library, cell), pin), related,
                             timing_type)
    found = libparse.table(timing, kind)
    assert found.variables == ("input_net_transition", "total_output_net_capacitance")
    return {(key(slew), key(load)): found.values[row][column]
            for row, slew in enumerate(found.index_1)
            for column, load in enumerate(found.index_2)}


def hand_ratio(own_library, kit_library, name):
    own_arc, kit_arc, kinds = ARCS[name]
    ratios = []
    for kind in kinds:
        own = table(own_library, own_arc, kind)
        kit = table(kit_library, kit_arc, kind)
        ratios += [own[point] / kit[point] for point in own if point in kit]
    return sum(ratios) / len(ratios), len(ratios)


def kit_file(corner):
    return compare.kit_path(corner.name)


# ------------------------------------------------------------------ runs on the extracted cells

@pytest.fixture(scope="module")
def extracted_runs(tmp_path_factory):
    done = {}

    def run(process, cells=tuple(CELLS)):
        if (process, cells) not in done:
            folder = tmp_path_factory.mktemp("kit") / "run"
            done[(process, cells)] = (drive(folder, extracted(cells), process), folder)
        return done[(process, cells)]
    return run


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_delay_ratios_match_the_libraries(extracted_runs, process):
    completed, _ = extracted_runs(process)
    corner = ngspice.corner(process)
    own_library = libparse.read(str(OWN_LIBRARY).format(corner=corner.name))
    kit_library = libparse.read(kit_file(corner))

    assert completed.returncode == 0, completed.stderr
    found = figures(completed)
    assert list(found) == FIGURES
    for name, count in (("inv2", 50), ("dand2", 25)):
        expected, shared = hand_ratio(own_library, kit_library, name)
        assert shared == count
        assert found[f"{name}_delay_ratio"] == pytest.approx(expected, rel=CROSS_TOLERANCE)


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_delays_match_the_project_library(extracted_runs, process):
    completed, folder = extracted_runs(process)
    corner = ngspice.corner(process)
    own_library = libparse.read(str(OWN_LIBRARY).format(corner=corner.name))

    assert completed.returncode == 0, completed.stderr
    rows = points(folder)
    seen = {}
    for row in rows:
        own_arc = ARCS[row["pair"]][0]
        expected = table(own_library, own_arc, row["table"])
        point = (key(float(row["slew_ns"])), key(float(row["load_pf"])))
        assert float(row["own_ns"]) == pytest.approx(expected[point], rel=CROSS_TOLERANCE), row
        seen[(row["pair"], row["table"])] = seen.get((row["pair"], row["table"]), 0) + 1
    assert seen == {("inv2", "cell_rise"): 25, ("inv2", "cell_fall"): 25,
                    ("dand2", "cell_rise"): 25}


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_leakage_and_area_match_the_libraries(extracted_runs, process):
    completed, _ = extracted_runs(process)
    corner = ngspice.corner(process)
    own_library = libparse.read(str(OWN_LIBRARY).format(corner=corner.name))
    kit_library = libparse.read(kit_file(corner))
    found = figures(completed)

    def kit_cell(name):
        return libparse.cell(kit_library, name)

    inverter = libparse.cell(own_library, "clINV_2")
    expected = (inverter.number("cell_leakage_power")
                / kit_cell("sg13g2_inv_2").number("cell_leakage_power"))
    assert found["inv2_leakage_ratio"] == pytest.approx(expected, rel=CROSS_TOLERANCE)

    # The kit's states are taken in precharge, so only the clock-low entries count.
    domino = libparse.cell(own_library, "clDAND2")
    precharge = [entry.number("value") for entry in domino.subgroups("leakage_power")
                 if entry.attr("when") in PRECHARGE_STATES]
    assert len(precharge) == 4
    expected = (sum(precharge) / 4) / kit_cell("sg13g2_and2_1").number("cell_leakage_power")
    assert found["dand2_leakage_ratio"] == pytest.approx(expected, rel=CROSS_TOLERANCE)

    for name, own, kit in (("inv2", inverter, "sg13g2_inv_2"),
                           ("dand2", domino, "sg13g2_and2_1")):
        expected = own.number("area") / kit_cell(kit).number("area")
        assert found[f"{name}_area_ratio"] == pytest.approx(expected, rel=1e-6)


def test_cells_in_either_order(extracted_runs):
    first, _ = extracted_runs("tt")
    second, _ = extracted_runs("tt", tuple(reversed(CELLS)))

    assert first.returncode == 0, first.stderr
    assert second.returncode == 0, second.stderr
    assert figures(second) == pytest.approx(figures(first), rel=1e-9)


# ------------------------------------------------------------------ shared points of a small kit file

def test_only_shared_points_are_simulated(tmp_path):
    folder = tmp_path / "run"
    kit = FIXTURES / "kit_small_typ.lib"
    completed = drive(folder, extracted(), kit=kit)
    own_library = libparse.read(str(OWN_LIBRARY).format(corner="typ_1p20V_25C"))
    kit_library = libparse.read(kit)

    assert completed.returncode == 0, completed.stderr
    assert "clINV_2 / sg13g2_inv_2: 4 shared points" in completed.stdout
    assert "clDAND2 / sg13g2_and2_1: 4 shared points" in completed.stdout
    assert len(points(folder)) == 12
    found = figures(completed)
    for name in ("inv2", "dand2"):
        expected, shared = hand_ratio(own_library, kit_library, name)
        assert shared == 4 * len(ARCS[name][2])
        assert found[f"{name}_delay_ratio"] == pytest.approx(expected, rel=CROSS_TOLERANCE)


def test_lower_case_ports_on_a_continuation_line(tmp_path):
    netlists = [CASES / "clINV_2_continued.spice", EXTRACTED / "clDAND2.spice"]
    completed = drive(tmp_path / "run", netlists, kit=FIXTURES / "kit_small_typ.lib")

    assert completed.returncode == 0, completed.stderr
    assert list(figures(completed)) == FIGURES


# ------------------------------------------------------------------ netlists that must fail

@pytest.mark.parametrize("present, absent", [("clINV_2", "clDAND2"), ("clDAND2", "clINV_2")])
def test_missing_cell_fails(tmp_path, present, absent):
    completed = drive(tmp_path / "run", extracted([present]))

    fails(completed, f"does not define subcircuit {absent}")


@pytest.mark.parametrize("netlist, message", [
    ("clDAND2_no_ends.spice", "subcircuit clDAND2 has no .ends"),
    ("clDAND2_no_clock.spice", "clDAND2 has ports A B Y VDD VSS"),
])
def test_garbled_netlist_fails(tmp_path, netlist, message):
    completed = drive(tmp_path / "run", [EXTRACTED / "clINV_2.spice", CASES / netlist])

    fails(completed, message)


def test_missing_netlist_fails(tmp_path):
    completed = drive(tmp_path / "run", [])

    fails(completed, "missing")


def test_missing_header_fails(tmp_path):
    completed = drive(tmp_path / "run", extracted(), header=False)

    fails(completed, "header")


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                  "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_unset_setting_fails(tmp_path, name):
    completed = drive(tmp_path / "run", extracted(), unset=name)

    fails(completed, f"{name} is not set")


def test_supply_within_tolerance_passes(tmp_path):
    completed = drive(tmp_path / "run", extracted(), kit=FIXTURES / "kit_small_typ.lib",
                      settings={"SIGNOFF_VDD": "1.2000005"})

    assert completed.returncode == 0, completed.stderr
    assert list(figures(completed)) == FIGURES


@pytest.mark.parametrize("settings, message", [
    ({"SIGNOFF_VDD": "1.200002"}, "SIGNOFF_VDD is 1.200002 V"),
    ({"SIGNOFF_VDD": "1.199998"}, "SIGNOFF_VDD is 1.199998 V"),
    ({"SIGNOFF_VDD": "high"}, "SIGNOFF_VDD is not a number"),
    ({"SIGNOFF_TEMP": "25.00001"}, "SIGNOFF_TEMP is 25.00001 C"),
    ({"SIGNOFF_CORNER": "typical"}, "is not of the form"),
])
def test_conditions_off_the_corner_fail(tmp_path, settings, message):
    completed = drive(tmp_path / "run", extracted(), settings=settings)

    fails(completed, message)


# ------------------------------------------------------------------ kit files that must fail

@pytest.mark.parametrize("kit, message", [
    ("kit_garbled_values.lib", "holds '0.12x6716', not a number"),
    ("kit_no_shared_point.lib", "sg13g2_inv_2 cell_rise shares no (slew, load) point"),
    ("kit_slew_low_30.lib", "slew_lower_threshold_pct_rise is 30"),
    ("kit_when_or.lib", "when 'A|B' is not a product"),
    ("kit_missing.lib", "no such file"),
])
def test_bad_kit_file_fails(tmp_path, kit, message):
    completed = drive(tmp_path / "run", extracted(), kit=FIXTURES / kit)

    fails(completed, message)


def test_kit_file_of_another_corner_fails(tmp_path):
    kit = kit_file(ngspice.corner("ss"))
    completed = drive(tmp_path / "run", extracted(), kit=kit)

    fails(completed, "is not of corner typ_1p20V_25C")


# ------------------------------------------------------------------ ngspice failures

def test_ngspice_error_fails(tmp_path):
    header = ".lib /opt/pdk/nokit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
    completed = drive(tmp_path / "run", extracted(), header=header)

    fails(completed, "ngspice")


@pytest.mark.parametrize("script, message", [
    ("exit 3", "exited with code 3"),
    ('echo "Error: unknown subckt"', "ngspice error"),
    ("echo", "missing figures"),
    ('echo "power_0 = 1e-10"; echo "power_0 = 1e-10"', "printed twice"),
])
def test_garbled_ngspice_run_fails(tmp_path, script, message):
    path = benchrun.fake_ngspice(tmp_path / "bin", script)
    completed = drive(tmp_path / "run", extracted(), path=path)

    fails(completed, message)
