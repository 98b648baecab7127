# ----------------------------------------------------------------------------
# test_datasheet.py    datasheets from a small Liberty case and the library
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cladomo import datasheet, libparse

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "datasheet"
TYP = CASES / "small_typ.lib"
SLOW = CASES / "small_slow.lib"
LIMITS = CASES / "small.limits.toml"
SITE = CASES / "site.lef"
BUILT = [ROOT / "build" / "lib" / f"cladomo_{corner}.lib" for corner in ("typ_1p20V_25C", "slow_1p08V_125C")]


def write(tmp_path, libs=(TYP, SLOW), lef_dir=CASES, site=SITE, limits=LIMITS, cells=("clSMALL",)):
    return datasheet.write(list(cells), [str(p) for p in libs], str(lef_dir), str(site), str(limits),
                           str(tmp_path / "out"))


def garbled(tmp_path, source, old, new, count=1):
    text = Path(source).read_text()
    assert text.count(old) >= count, f"{old!r} is not in {source}"
    target = tmp_path / Path(source).name
    target.write_text(text.replace(old, new, count))
    return target


def section(text, title):
    match = re.search(rf"^## \d+\. {title}\n(.*?)(?=^## |\Z)", text, re.S | re.M)
    assert match, f"no section {title}"
    return match.group(1)


def rows(text, title):
    """The body rows of every table in a section, as lists of cells."""
    found = []
    for line in section(text, title).splitlines():
        if line.startswith("| ") and not line.startswith("|---"):
            found.append([cell.strip() for cell in line.strip("|").split("|")])
    return found


def tables(text, title):
    """Each table of a section as a list of rows, the header first."""
    found, current = [], []
    for line in section(text, title).splitlines() + [""]:
        if line.startswith("|"):
            if not line.startswith("|---"):
                current.append([cell.strip() for cell in line.strip("|").split("|")])
        elif current:
            found.append(current)
            current = []
    return found


def table_headed(text, title, *columns):
    found = [table for table in tables(text, title) if table[0][:len(columns)] == list(columns)]
    assert len(found) == 1, f"{len(found)} tables headed {', '.join(columns)} in {title}"
    return found[0]


@pytest.fixture
def small(tmp_path):
    return write(tmp_path)["clSMALL"]


# ------------------------------------------------------------------ small case, round values at the stated point

def test_truth_table_of_the_small_cell(small):
    assert rows(small, "Function") == [
        ["CK", "A", "Y"], ["0", "0", "0"], ["0", "1", "0"], ["1", "0", "0"], ["1", "1", "1"]]


def test_delays_and_slews_are_the_mean_of_the_four_entries(small):
    table = {row[0]: row[1:] for row in rows(small, "Timing")}
    assert table["CK rise to Y rise (evaluate)"] == ["250.0", "50.0", "500.0", "100.0"]
    assert table["CK fall to Y fall (precharge)"] == ["110.0", "20.0", "220.0", "40.0"]
    assert table["A rise to Y rise (late input)"] == ["110.0", "30.0", "220.0", "60.0"]


def test_corners_follow_the_limits_whatever_the_order_of_the_files(tmp_path):
    forward = write(tmp_path, libs=(TYP, SLOW))["clSMALL"]
    backward = write(tmp_path, libs=(SLOW, TYP))["clSMALL"]
    assert forward == backward
    assert rows(forward, "Timing")[0][1:] == ["delay, typ", "slew, typ", "delay, slow", "slew, slow"]


def test_capacitance_in_femtofarads(small):
    table = {(row[0], row[1]): row[2:] for row in rows(small, "Pins") if len(row) == 5 and row[1] in ("typ", "slow")}
    assert table[("A", "typ")] == ["1.00 to 2.00", "1.20", "500.0"]
    assert table[("CK", "slow")] == ["3.00", "3.00", "500.0"]
    assert ["Y", "typ", "40.0"] in rows(small, "Pins")


def test_energy_in_femtojoules(small):
    table = {(row[0], row[1], row[3]): row[4:] for row in rows(small, "Switching energy")[1:]}
    assert table[("Y", "CK", "rise")] == ["3.000", "6.000"]
    assert table[("A", "none", "rise")] == ["0.600", "1.200"]


def test_leakage_units_are_converted_to_picowatts(small):
    table = {row[0]: row[1:] for row in rows(small, "Leakage")[1:]}
    assert table == {"!CK&!A": ["10", "100"], "CK&A": ["30", "300"], "cell leakage": ["20", "200"]}


def test_setup_at_the_sharpest_ck_slew_with_its_measured_margin(small):
    header, row = rows(small, "Rules of use")[-2:]
    assert header[3:] == ["Liberty, typ", "measured, typ", "Liberty, slow", "measured, slow"]
    assert row == ["A", "fall (setup_rising)", "CK", "20.0", "-50.0", "40.0", "-100.0"]


def test_sharpest_related_slew_whichever_order_the_values_lie_in(tmp_path):
    # the related index lists its slews in rising order; swap the columns of the values
    lib = garbled(tmp_path, TYP, 'values ("0.010, 0.900", "0.030, 0.900")',
                  'values ("0.900, 0.010", "0.900, 0.030")')
    text = write(tmp_path, libs=(lib, SLOW))["clSMALL"]
    assert rows(text, "Rules of use")[-1][3] == "900.0"


def test_clock_limits_at_both_corners(small):
    assert table_headed(small, "Rules of use", "limit") == [
        ["limit", "typ", "slow"], ["minimum CK low", "200.0", "400.0"], ["CK slew limit", "500.0", "500.0"]]


def test_late_rise_written_with_the_measured_figure_at_each_ck_slew(small):
    assert table_headed(small, "Rules of use", "pin", "corner") == [
        ["pin", "corner", "Liberty", "measured, CK slew 20.0 ps", "measured, CK slew 100.0 ps",
         "measured, CK slew 500.0 ps"],
        ["A", "typ", "110.0", "100.0", "110.0", "90.0"],
        ["A", "slow", "220.0", "200.0", "220.0", "180.0"]]


def test_late_rise_is_not_repeated_among_the_setup_times(small):
    setup = table_headed(small, "Rules of use", "pin", "edge (check)")
    assert [row[1] for row in setup[1:]] == ["fall (setup_rising)"]


@pytest.mark.parametrize("measured, where", [
    ('"0.12, 0.10, 0.08, 0.14, 0.12, 0.10"', "20.0"),
    ('"0.08, 0.10, 0.12, 0.10, 0.12, 0.14"', "500.0"),
])
def test_written_late_rise_below_a_measured_one_fails(tmp_path, measured, where):
    lib = garbled(tmp_path, TYP, '"0.09, 0.10, 0.08, 0.11, 0.12, 0.10"', measured)
    with pytest.raises(datasheet.DatasheetError, match=rf"written as 110.0 ps, less than the 130.0 ps measured "
                                                       rf"at a CK slew of {where} ps"):
        write(tmp_path, libs=(lib, SLOW))


@pytest.mark.parametrize("written", ['"0.11, 0.10, 0.09", "0.13, 0.12, 0.11"',
                                     '"0.09, 0.10, 0.11", "0.11, 0.12, 0.13"'])
def test_greatest_written_late_rise_whichever_end_it_lies_at(tmp_path, written):
    lib = garbled(tmp_path, TYP, '"0.10, 0.10, 0.10", "0.12, 0.12, 0.12"', written)
    text = write(tmp_path, libs=(lib, SLOW))["clSMALL"]
    assert table_headed(text, "Rules of use", "pin", "corner")[1][:3] == ["A", "typ", "120.0"]


def measured_past_the_limit(tmp_path, limit):
    """Both corners with a measured late rise above the written one at the 500 ps CK slew only."""
    libs = []
    for source, old, new in ((TYP, '"0.09, 0.10, 0.08, 0.11, 0.12, 0.10"', '"0.09, 0.10, 0.13, 0.11, 0.12, 0.15"'),
                             (SLOW, '"0.18, 0.2, 0.16, 0.22, 0.24, 0.2"', '"0.18, 0.2, 0.16, 0.22, 0.24, 0.2"')):
        lib = garbled(tmp_path, source, old, new)
        lib.write_text(lib.read_text().replace("max_transition : 0.5;\n      min_pulse_width_low",
                                               f"max_transition : {limit};\n      min_pulse_width_low"))
        libs.append(lib)
    return libs


def test_ck_slew_just_past_the_limit_is_left_out(tmp_path):
    text = write(tmp_path, libs=measured_past_the_limit(tmp_path, 0.4999))["clSMALL"]
    assert table_headed(text, "Rules of use", "pin", "corner")[:2] == [
        ["pin", "corner", "Liberty", "measured, CK slew 20.0 ps", "measured, CK slew 100.0 ps"],
        ["A", "typ", "110.0", "100.0", "110.0"]]


def test_ck_slew_at_the_limit_is_taken(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="less than the 140.0 ps measured at a CK slew of 500.0 ps"):
        write(tmp_path, libs=measured_past_the_limit(tmp_path, 0.5))


def test_rules_state_the_evaluate_phase_of_the_limits(small):
    assert "The longest evaluate phase is 50 ns" in section(small, "Rules of use")


def test_size_from_the_lef(small):
    assert rows(small, "Size")[1] == ["2", "0.96", "3.36", "3.2256", "CORE", "X Y"]


def test_rows_of_the_limits_that_name_the_cell(small):
    names = [row[0] for row in rows(small, "Specification")[1:]]
    assert names == ["hold_small", "kit_small_delay (stretch)", "clSMALL.area_um2"]


def test_picture_is_linked_from_build(small):
    assert "![clSMALL layout](../../build/doc/clSMALL.png)" in small


def test_page_names_its_generator(small):
    assert small.startswith("<!-- Generated by cladomo.datasheet")


# ------------------------------------------------------------------ stated point against the table edges

def test_table_starting_just_past_the_stated_slew_is_refused(tmp_path):
    lib = garbled(tmp_path, TYP, 'index_1 ("0.01, 0.03");\n    index_2 ("0.0, 0.02");',
                  'index_1 ("0.0201, 0.03");\n    index_2 ("0.0, 0.02");')
    with pytest.raises(datasheet.DatasheetError, match="lies outside the table"):
        write(tmp_path, libs=(lib, SLOW))


def test_table_starting_at_the_stated_slew_is_read(tmp_path):
    lib = garbled(tmp_path, TYP, 'index_1 ("0.01, 0.03");\n    index_2 ("0.0, 0.02");',
                  'index_1 ("0.02, 0.03");\n    index_2 ("0.0, 0.02");')
    text = write(tmp_path, libs=(lib, SLOW))["clSMALL"]
    assert rows(text, "Timing")[1][1] == "200.0"


def test_table_ending_just_short_of_the_stated_load_is_refused(tmp_path):
    lib = garbled(tmp_path, TYP, 'index_1 ("0.01, 0.03");\n    index_2 ("0.0, 0.02");',
                  'index_1 ("0.01, 0.03");\n    index_2 ("0.0, 0.0099");')
    with pytest.raises(datasheet.DatasheetError, match="lies outside the table"):
        write(tmp_path, libs=(lib, SLOW))


# ------------------------------------------------------------------ missing and garbled inputs

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="none_typ.lib: no such file"):
        write(tmp_path, libs=(tmp_path / "none_typ.lib", SLOW))


def test_garbled_table_value_fails(tmp_path):
    lib = garbled(tmp_path, TYP, '"0.1, 0.3", "0.2, 0.4"', '"0.1, 0.3", "0.2, O.4"')
    with pytest.raises(datasheet.DatasheetError, match="holds 'O.4', not a number"):
        write(tmp_path, libs=(lib, SLOW))


def test_table_with_a_missing_entry_fails(tmp_path):
    lib = garbled(tmp_path, TYP, '"0.1, 0.3", "0.2, 0.4"', '"0.1, 0.3", "0.2"')
    with pytest.raises(datasheet.DatasheetError, match="do not fit index_1 by index_2 \\(2 by 2\\)"):
        write(tmp_path, libs=(lib, SLOW))


def test_unreadable_liberty_fails(tmp_path):
    lib = garbled(tmp_path, TYP, "cell (clSMALL) {", "cell (clSMALL) {{")
    with pytest.raises(datasheet.DatasheetError, match="small_typ.lib:52: expected an attribute or group name"):
        write(tmp_path, libs=(lib, SLOW))


def test_cell_missing_from_a_corner_fails(tmp_path):
    lib = garbled(tmp_path, SLOW, "cell (clSMALL)", "cell (clOTHER)")
    with pytest.raises(datasheet.DatasheetError, match="no cell clSMALL in library small_slow"):
        write(tmp_path, libs=(TYP, lib))


def test_arc_missing_at_one_corner_fails(tmp_path):
    lib = garbled(tmp_path, SLOW, "timing_type : falling_edge;\n        cell_fall", "timing_type : falling_edge;\n        cell_rise")
    lib.write_text(lib.read_text().replace("fall_transition (delay_2x2)", "rise_transition (delay_2x2)"))
    with pytest.raises(datasheet.DatasheetError, match="CK fall to Y fall .precharge. is missing at slow"):
        write(tmp_path, libs=(TYP, lib))


def test_leakage_state_missing_at_one_corner_fails(tmp_path):
    lib = garbled(tmp_path, TYP, 'when : "CK&A";', 'when : "CK&!A";')
    with pytest.raises(datasheet.DatasheetError, match="leakage state CK&!A is missing at slow"):
        write(tmp_path, libs=(lib, SLOW))


def test_setup_missing_at_one_corner_fails(tmp_path):
    lib = garbled(tmp_path, TYP, "timing_type : setup_rising;", "timing_type : setup_falling;")
    with pytest.raises(datasheet.DatasheetError, match=r"constraint A fall \(setup_falling\) CK is missing at slow"):
        write(tmp_path, libs=(lib, SLOW))


def test_measured_setup_of_the_wrong_shape_fails(tmp_path):
    lib = garbled(tmp_path, TYP, '"-0.04, 0.5, -0.06, 0.5"', '"-0.04, -0.06"')
    with pytest.raises(datasheet.DatasheetError, match="holds 2 values for a 2 by 2 table"):
        write(tmp_path, libs=(lib, SLOW))


LATE_RISE = '''      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        measured_rise_constraint : "0.09, 0.10, 0.08, 0.11, 0.12, 0.10";
        rise_constraint (late_2x3) {
          values ("0.10, 0.10, 0.10", "0.12, 0.12, 0.12");
        }
      }
'''


@pytest.mark.parametrize("old, new, message", [
    ("      min_pulse_width_low : 0.2;\n", "", "clock pin CK of clSMALL has no min_pulse_width_low"),
    ("      max_transition : 0.5;\n      min_pulse_width_low", "      min_pulse_width_low",
     "clock pin CK of clSMALL has no max_transition"),
    ("min_pulse_width_low : 0.2;", "min_pulse_width_low : 0.2ns;", "min_pulse_width_low is not a number: '0.2ns'"),
    ("max_transition : 0.5;\n      min_pulse_width_low", "max_transition : fast;\n      min_pulse_width_low",
     "max_transition is not a number: 'fast'"),
    (LATE_RISE, "", "input A has no setup_falling rise_constraint to CK, not one"),
    (LATE_RISE, LATE_RISE + LATE_RISE, "input A has 2 setup_falling rise_constraint to CK, not one"),
    (LATE_RISE, LATE_RISE.replace('related_pin : "CK"', 'related_pin : "A"'),
     "input A has no setup_falling rise_constraint to CK"),
    ('    measured_rise_constraint : "0.09, 0.10, 0.08, 0.11, 0.12, 0.10";\n', "",
     "has no measured_rise_constraint"),
    ('"0.09, 0.10, 0.08, 0.11, 0.12, 0.10"', '"0.09, 0.10, 0.08, 0.11, 0.12"', "holds 5 values for a 2 by 3 table"),
    ('"0.09, 0.10, 0.08, 0.11, 0.12, 0.10"', '"0.09, 0.10, 0.08, 0.11, 0.I2, 0.10"', "holds '0.I2', not a number"),
    ('values ("0.10, 0.10, 0.10", "0.12, 0.12, 0.12")', 'values ("0.10, 0.10, 0.10", "0.12, 0.12")',
     "do not fit index_1 by index_2 \\(2 by 3\\)"),
    ('index_2 ("0.02, 0.1, 0.5")', 'index_2 ("0.02, 0.2, 0.5")', "taken at CK slews 20.0, 100.0, 500.0 ps, "
     "where another is at 20.0, 200.0, 500.0 ps"),
    ("    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n"
     '    index_1 ("0.01, 0.03");\n    index_2 ("0.02, 0.1, 0.5");',
     "    variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;\n"
     '    index_1 ("0.01, 0.03");\n    index_2 ("0.02, 0.1, 0.5");',
     "must be indexed by the data slew and then the CK slew"),
    ("max_transition : 0.5;\n      min_pulse_width_low", "max_transition : 0.019;\n      min_pulse_width_low",
     "no CK slew of the late rise of A lies within the CK slew limit"),
])
def test_missing_or_garbled_domino_figure_fails(tmp_path, capsys, old, new, message):
    lib = garbled(tmp_path, TYP, old, new)
    with pytest.raises(datasheet.DatasheetError, match=message):
        write(tmp_path, libs=(lib, SLOW))
    status = datasheet.main(["--lib", str(lib), str(SLOW), "--lef-dir", str(CASES), "--site-lef", str(SITE),
                             "--limits", str(LIMITS), "--out", str(tmp_path / "out"), "clSMALL"])
    assert status == 1
    assert "datasheet: error" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_corner_not_in_the_limits_fails(tmp_path):
    lib = garbled(tmp_path, TYP, "default_operating_conditions : typ;", "default_operating_conditions : fast;")
    with pytest.raises(datasheet.DatasheetError, match="corner fast is not a corner of the limits"):
        write(tmp_path, libs=(lib, SLOW))


def test_two_files_of_one_corner_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="two Liberty files are of one corner"):
        write(tmp_path, libs=(TYP, TYP))


def test_unknown_time_unit_fails(tmp_path):
    lib = garbled(tmp_path, TYP, 'time_unit : "1ns";', 'time_unit : "1fortnight";')
    with pytest.raises(datasheet.DatasheetError, match="time_unit"):
        write(tmp_path, libs=(lib, SLOW))


def test_function_naming_no_input_fails(tmp_path):
    lib = garbled(tmp_path, TYP, 'function : "(CK & A)";', 'function : "(CK & B)";')
    with pytest.raises(datasheet.DatasheetError, match="names B, which is not an input of the cell"):
        write(tmp_path, libs=(lib, SLOW))


def test_missing_lef_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read LEF"):
        write(tmp_path, lef_dir=tmp_path)


def test_garbled_lef_size_fails(tmp_path):
    garbled(tmp_path, CASES / "clSMALL.lef", "SIZE 0.96 BY 3.36 ;", "SIZE 0.96 3.36 ;")
    with pytest.raises(datasheet.DatasheetError, match="SIZE must read"):
        write(tmp_path, lef_dir=tmp_path)


def test_lef_statement_without_its_semicolon_fails(tmp_path):
    garbled(tmp_path, CASES / "clSMALL.lef", "END LIBRARY", "END LIBRARY\nPROPERTY dangling")
    with pytest.raises(datasheet.DatasheetError, match="has no ';'"):
        write(tmp_path, lef_dir=tmp_path)


def test_lef_semicolon_lost_inside_the_macro_fails(tmp_path):
    garbled(tmp_path, CASES / "clSMALL.lef", "SYMMETRY X Y ;", "SYMMETRY X Y")
    with pytest.raises(datasheet.DatasheetError, match="lacks SIZE, SITE or CLASS"):
        write(tmp_path, lef_dir=tmp_path)


def test_lef_pins_that_differ_from_the_liberty_fail(tmp_path):
    garbled(tmp_path, CASES / "clSMALL.lef", "PIN A\n", "PIN AN\n")
    with pytest.raises(datasheet.DatasheetError, match="differ from the LEF"):
        write(tmp_path, lef_dir=tmp_path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read limits"):
        write(tmp_path, limits=tmp_path / "none.toml")


def test_limits_without_an_evaluate_phase_fail(tmp_path):
    limits = garbled(tmp_path, LIMITS, "over a 50 ns evaluate phase", "over the evaluate phase")
    with pytest.raises(datasheet.DatasheetError, match="states no evaluate phase"):
        write(tmp_path, limits=limits)


def test_limits_with_two_evaluate_phases_fail(tmp_path):
    limits = garbled(tmp_path, LIMITS, "[[goal]]", '[[spec]]\nname = "hold_other"\nfigure = "hold.x"\nmin = 5\n'
                     'about = "node over a 40 ns evaluate phase"\n\n[[goal]]')
    with pytest.raises(datasheet.DatasheetError, match="2 evaluate phases"):
        write(tmp_path, limits=limits)


def test_command_line_reports_an_error_and_writes_nothing(tmp_path, capsys):
    status = datasheet.main(["--lib", str(tmp_path / "none.lib"), "--lef-dir", str(CASES), "--site-lef", str(SITE),
                             "--limits", str(LIMITS), "--out", str(tmp_path / "out"), "clSMALL"])
    assert status == 1
    assert "datasheet: error" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# ------------------------------------------------------------------ the library's own views

LIBRARY_LIBS = sorted(str(p) for p in (ROOT / "lib").glob("cladomo_*.lib"))


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    from cladomo.cells import registry
    out = tmp_path_factory.mktemp("library")
    return datasheet.write(registry.names(), LIBRARY_LIBS, str(ROOT / "lef"), str(ROOT / "lef" / "clCoreSite.lef"),
                           str(ROOT / "signoff" / "cladomo.limits.toml"), str(out))


def test_every_registered_cell_has_a_committed_datasheet(library):
    committed = sorted(p.stem for p in (ROOT / "doc" / "cells").glob("*.md"))
    assert committed == sorted(library)


def test_domino_rules_only_on_the_domino_cell(library):
    with_rules = sorted(name for name, text in library.items() if "Rules of use" in text)
    assert with_rules == ["clDAND2"]


STA_NETLIST = """module one (CK, A, B, Y, YN);
  input CK, A, B;
  output Y, YN;
  clDAND2 u_and (.CK(CK), .A(A), .B(B), .Y(Y));
  clINV_2 u_inv (.A(A), .Y(YN));
endmodule
"""


def sta_arcs(lib, tmp_path):
    """OpenSTA's own delay calculation of each arc at the stated slew and load, in ps."""
    (tmp_path / "one.v").write_text(STA_NETLIST)
    script = tmp_path / "dcalc.tcl"
    script.write_text(
        f"read_liberty {lib}\nread_verilog {tmp_path / 'one.v'}\nlink_design one\n"
        f"set_input_transition {datasheet.STATED_SLEW_PS / 1000} [all_inputs]\n"
        f"set_load {datasheet.STATED_LOAD_FF / 1000} [all_outputs]\n"
        "report_dcalc -from u_and/CK -to u_and/Y -digits 6\n"
        "report_dcalc -from u_and/A -to u_and/Y -digits 6\n"
        "report_dcalc -from u_and/B -to u_and/Y -digits 6\n"
        "report_dcalc -from u_inv/A -to u_inv/Y -digits 6\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    arcs, cell, edge, delay = {}, None, None, None
    for line in result.stdout.splitlines():
        if line.startswith("Cell: "):
            cell = line.split()[1]
        elif re.fullmatch(r"\w+ [v^] -> \w+ [v^]", line):
            edge = tuple(line.replace("->", "").split())
        elif line.startswith("Delay = "):
            delay = float(line.split()[2]) * 1000
        elif line.startswith("Slew = "):
            assert cell and edge and delay is not None, result.stdout
            arcs[(cell, *edge)] = (delay, float(line.split()[2]) * 1000)
            edge, delay = None, None
    return arcs


def test_delays_agree_with_opensta_at_the_stated_point(library, tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    lib = ROOT / "lib" / "cladomo_typ_1p20V_25C.lib"
    arcs = sta_arcs(lib, tmp_path)
    named = {("clDAND2", "CK", "^", "Y", "^"): "CK rise to Y rise (evaluate)",
             ("clDAND2", "CK", "v", "Y", "v"): "CK fall to Y fall (precharge)",
             ("clDAND2", "A", "^", "Y", "^"): "A rise to Y rise (late input)",
             ("clDAND2", "B", "^", "Y", "^"): "B rise to Y rise (late input)",
             ("clINV_2", "A", "v", "Y", "^"): "A fall to Y rise",
             ("clINV_2", "A", "^", "Y", "v"): "A rise to Y fall"}
    assert sorted(arcs) == sorted(named)
    for key, title in named.items():
        table = {row[0]: row[1:] for row in rows(library[key[0]], "Timing")}
        delay, slew = arcs[key]
        assert float(table[title][0]) == pytest.approx(delay, abs=0.051), title
        assert float(table[title][1]) == pytest.approx(slew, abs=0.051), title


# ------------------------------------------------------------------ the built Liberty's domino figures

def test_domino_figures_of_the_built_liberty(tmp_path):
    text = datasheet.write(["clDAND2"], [str(p) for p in BUILT], str(ROOT / "build" / "lef"),
                           str(ROOT / "build" / "lef" / "clCoreSite.lef"),
                           str(ROOT / "signoff" / "cladomo.limits.toml"), str(tmp_path / "out"))["clDAND2"]
    cells = {}
    for path in BUILT:
        library = libparse.read(path)
        cells[library.attr("default_operating_conditions")] = libparse.cell(library, "clDAND2")

    limits = table_headed(text, "Rules of use", "limit")
    assert limits[0] == ["limit", *cells]
    for row, name in zip(limits[1:], ("min_pulse_width_low", "max_transition")):
        expected = [libparse.pin(cell, "CK").number(name) * 1000 for cell in cells.values()]
        assert [float(value) for value in row[1:]] == pytest.approx(expected, abs=0.051), row

    late = table_headed(text, "Rules of use", "pin", "corner")
    rows = {(row[0], row[1]): [float(value) for value in row[2:]] for row in late[1:]}
    assert sorted(rows) == sorted((pin, corner) for pin in ("A", "B") for corner in cells)
    for (pin, corner), (written, *measured) in rows.items():
        timing = [timing for timing in libparse.timings(libparse.pin(cells[corner], pin), "CK", "setup_falling")
                  if timing.subgroups("rise_constraint")][0]
        table = libparse.measured(timing, "rise_constraint")
        assert table.index_1[0] <= 0.020 <= table.index_1[1]
        share = (0.020 - table.index_1[0]) / (table.index_1[1] - table.index_1[0])
        expected = [1000 * (table.values[0][column] + (table.values[1][column] - table.values[0][column]) * share)
                    for column in range(len(table.index_2))]
        assert measured == pytest.approx(expected, abs=0.051), (pin, corner)
        assert written >= max(measured), (pin, corner)


# ------------------------------------------------------------------ conditions that the figures cover

def opening(text):
    return text.split("\n## 1.", 1)[0]


def test_domino_page_states_its_corners_and_the_rules_that_fail_outside(small):
    assert "fast devices, supplies above 1.2 V and temperatures below 25 C are not characterised" in opening(small)
    assert "Outside them two rules of this datasheet fail." in opening(small)
    assert "single-input" in section(small, "Timing")


def test_fast_corner_is_not_named_as_missing(tmp_path):
    limits = garbled(tmp_path, LIMITS, 'process = "ss"', 'process = "ff"')
    text = write(tmp_path, limits=limits)["clSMALL"]
    assert "corners only, and supplies above 1.2 V and temperatures below 25 C are not characterised" in opening(text)


def test_static_page_states_its_corners_alone():
    text = datasheet.texts(["clINV_2"], [str(path) for path in BUILT], str(ROOT / "build" / "lef"),
                           str(ROOT / "build" / "lef" / "clCoreSite.lef"),
                           str(ROOT / "signoff" / "cladomo.limits.toml"))["clINV_2"]
    assert "are not characterised." in opening(text)
    assert "Outside them" not in text and "single-input" not in text
