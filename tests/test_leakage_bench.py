# ----------------------------------------------------------------------------
# test_leakage_bench.py    clTAP and clFILL leakage driver
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from cladomo import ngspice
from cladomo.cells import registry
from tests import benchrun

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "leakage"
DRIVER = ROOT / "benches" / "leakage" / "leakage.py"
EXTRACTED = ROOT / "build" / "extracted"
FILLS = [cell.name for cell in registry.CELLS if cell.role == "fill"]

CROSS_TOLERANCE = 0.01
LEAK_LINE = re.compile(r"^leak_pa = (\S+)$", re.MULTILINE)


# ------------------------------------------------------------------ driver call

def header_text(corner):
    return benchrun.header_text(corner)


def drive(tmp_path, netlists, cells=("clTAP",), process="tt", header=None, path=None,
          unset=None):
    return benchrun.run(DRIVER, list(cells), tmp_path / "run", netlists, "leakage", process=process,
                        header=header, path=path, unset=unset)


def leaks_pa(completed):
    return [float(value) for value in LEAK_LINE.findall(completed.stdout)]


# ------------------------------------------------------------------ extracted cells

@pytest.mark.parametrize("process", ["tt", "ss"])
def test_extracted_tap_passes(tmp_path, process):
    completed = drive(tmp_path, [EXTRACTED / "clTAP.spice"], process=process)

    assert completed.returncode == 0, completed.stderr
    assert leaks_pa(completed) == [0]
    assert "clTAP: 3 capacitors and 2 substrate resistors accounted, no device" \
        in completed.stdout
    assert "no model of the NWell junction" in completed.stdout


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_extracted_fills_pass(tmp_path, process):
    completed = drive(tmp_path, [EXTRACTED / f"{cell}.spice" for cell in FILLS],
                      FILLS, process)

    assert completed.returncode == 0, completed.stderr
    assert leaks_pa(completed) == [0, 0, 0, 0]
    for cell in FILLS:
        assert f"{cell}: 7 capacitors and 4 substrate resistors accounted, no device" \
            in completed.stdout


# ------------------------------------------------------------------ cross-check against V/R

@pytest.mark.parametrize("netlist, process, ohm", [
    ("clTAP_r1t2.spice", "tt", 1.2e12),
    ("clTAP_r1t2.spice", "ss", 1.2e12),
    ("clTAP_r270g.spice", "ss", 270e9),
    ("clTAP_ports_swapped.spice", "tt", 1.2e12),
])
def test_figure_is_vdd_over_r(tmp_path, netlist, process, ohm):
    expected_pa = ngspice.corner(process).vdd / ohm * 1e12
    completed = drive(tmp_path, [CASES / netlist], process=process)

    assert leaks_pa(completed) == [pytest.approx(expected_pa, rel=CROSS_TOLERANCE)]
    assert completed.returncode == 1
    assert "Rleak" in completed.stderr.splitlines()[-1]
    assert "between supply nets" in completed.stderr


@pytest.mark.parametrize("cells", [["clFILL_1", "clFILL_8"], ["clFILL_8", "clFILL_1"]])
def test_each_cell_reads_its_own_supply(tmp_path, cells):
    ohms = {"clFILL_1": 1.2e12, "clFILL_8": 270e9}
    vdd = ngspice.corner("tt").vdd
    completed = drive(tmp_path, [CASES / "clFILL_pair_r1t2_r270g.spice"], cells)

    expected = [pytest.approx(vdd / ohms[cell] * 1e12, rel=CROSS_TOLERANCE)
                for cell in cells]
    assert leaks_pa(completed) == expected
    assert completed.returncode == 1


# ------------------------------------------------------------------ elements not accounted for

@pytest.mark.parametrize("netlist, element, kind", [
    ("clTAP_mos.spice", "XMleak", "MOS transistor"),
    ("clTAP_continued.spice", "XM0", "MOS transistor"),
    ("clTAP_diode.spice", "Dwell", "diode"),
    ("clTAP_well_resistor.spice", "Rwell", "does not add"),
    ("clTAP_substrate_on_vdd.spice", "Rfloat0", "between supply nets"),
    ("clTAP_rfloat_changed.spice", "Rfloat0", "does not add"),
    ("clTAP_inductor.spice", "Lstray", "unknown element"),
])
def test_element_fails_by_name(tmp_path, netlist, element, kind):
    completed = drive(tmp_path, [CASES / netlist])

    assert completed.returncode == 1
    named = [line for line in completed.stderr.splitlines() if element in line]
    assert named and kind in named[0]


def test_mos_path_is_measured(tmp_path):
    completed = drive(tmp_path, [CASES / "clTAP_mos.spice"])

    assert completed.returncode == 1
    assert leaks_pa(completed)[0] > 1


def test_cell_that_the_bench_does_not_list_fails(tmp_path):
    completed = drive(tmp_path, [CASES / "clFILL_pair_r1t2_r270g.spice"], ["clFILL_8"])

    assert completed.returncode == 1
    assert "element of clFILL_1" in completed.stderr


# ------------------------------------------------------------------ inputs that must fail

def test_missing_netlist_fails(tmp_path):
    completed = drive(tmp_path, [])

    assert completed.returncode == 1
    assert "missing" in completed.stderr
    assert leaks_pa(completed) == []


def test_netlist_without_the_cell_fails(tmp_path):
    completed = drive(tmp_path, [CASES / "clTAP_other_cell.spice"])

    assert completed.returncode == 1
    assert "does not define subcircuit clTAP" in completed.stderr


def test_missing_header_fails(tmp_path):
    completed = drive(tmp_path, [EXTRACTED / "clTAP.spice"], header=False)

    assert completed.returncode == 1
    assert "header" in completed.stderr and "missing" in completed.stderr
    assert leaks_pa(completed) == []


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD",
                                  "SIGNOFF_DIR"])
def test_unset_setting_fails(tmp_path, name):
    completed = drive(tmp_path, [EXTRACTED / "clTAP.spice"], unset=name)

    assert completed.returncode == 1
    assert f"{name} is not set" in completed.stderr


def test_ngspice_error_fails(tmp_path):
    header = ".lib /opt/pdk/nokit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
    completed = drive(tmp_path, [EXTRACTED / "clTAP.spice"], header=header)

    assert completed.returncode == 1
    assert "ngspice" in completed.stderr
    assert leaks_pa(completed) == []


@pytest.mark.parametrize("script, message", [
    ('echo "drawn_a_1 = 1.2.3e-12"; echo "supply_v_1 = 1.2"', "not a number"),
    ('echo "drawn_a_1 = nan"; echo "supply_v_1 = 1.2"', "not a number"),
    ('echo "supply_v_1 = 1.2"', "missing figures: drawn_a_1"),
    ('echo "drawn_a_1 = 1e-12"; echo "drawn_a_1 = 1e-12"; echo "supply_v_1 = 1.2"',
     "twice"),
    ('echo "drawn_a_1 = 1e-12"; echo "supply_v_1 = 0.6"', "VDD of clTAP reads"),
    ('echo "drawn_a_1 = 1e-12"; echo "supply_v_1 = 1.200002"', "VDD of clTAP reads"),
    ('echo "drawn_a_1 = 1e-12"; echo "supply_v_1 = 1.199998"', "VDD of clTAP reads"),
    ('echo "drawn_a_1 = 1e-12"; echo "supply_v_1 = 1.2"; exit 3', "exited with code 3"),
    ('echo "Error: unknown subckt"; echo "drawn_a_1 = 1e-12"; echo "supply_v_1 = 1.2"',
     "ngspice error"),
])
def test_garbled_ngspice_output_fails(tmp_path, script, message):
    path = benchrun.fake_ngspice(tmp_path / "bin", script)
    completed = drive(tmp_path, [EXTRACTED / "clTAP.spice"], path=path)

    assert completed.returncode == 1
    assert message in completed.stderr
    assert leaks_pa(completed) == []


def test_supply_within_tolerance_passes(tmp_path):
    path = benchrun.fake_ngspice(tmp_path / "bin",
                        'echo "drawn_a_1 = -1e-12"; echo "supply_v_1 = 1.2000005"')
    completed = drive(tmp_path, [EXTRACTED / "clTAP.spice"], path=path)

    assert completed.returncode == 0, completed.stderr
    assert leaks_pa(completed) == [pytest.approx(1.0, rel=1e-9)]
