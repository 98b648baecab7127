# ----------------------------------------------------------------------------
# test_libparse.py    the Liberty reader on own cases and the kit's file
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from cladomo import libparse
from cladomo.libparse import LibertyError

CASES = Path(__file__).parent / "cases" / "liberty"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def own():
    return libparse.read(CASES / "own_typ.lib")


@pytest.fixture(scope="module")
def tables():
    return libparse.read(CASES / "tables.lib")


def cell_table(library, cell, group="timing", kind="cell_rise"):
    pin = libparse.pin(libparse.cell(library, cell), "Y")
    return libparse.table(pin.subgroups(group)[0], kind)


# ------------------------------------------------------------------ tree

def test_library_header(own):
    assert own.kind == "library"
    assert own.name == "cladomo_typ_1p20V_25C"
    assert own.attr("time_unit") == "1ns"
    assert own.number("nom_voltage") == 1.2
    assert own.complex("capacitive_load_unit").args == ["1", "pf"]


def test_pins_in_file_order(own):
    names = [name for name, _ in libparse.pins(libparse.cell(own, "clDAND2"))]
    assert names == ["A", "B", "CK", "Y"]
    assert libparse.pins(libparse.cell(own, "clTAP")) == []


def test_timing_by_related_pin_and_type(own):
    output = libparse.pin(libparse.cell(own, "clDAND2"), "Y")
    assert len(libparse.timings(output, "CK")) == 2
    evaluate = libparse.timing(output, "CK", "rising_edge")
    precharge = libparse.timing(output, "CK", "falling_edge")
    assert evaluate.subgroups("cell_rise") and not evaluate.subgroups("cell_fall")
    assert precharge.subgroups("cell_fall") and not precharge.subgroups("cell_rise")
    late = libparse.timing(output, "B", "combinational")
    assert libparse.table(late, "cell_rise").at(1, 1) == 0.0965


def test_timing_type_defaults_to_combinational():
    swapped = libparse.read(CASES / "own_swapped_typ.lib")
    output = libparse.pin(libparse.cell(swapped, "clINV_2"), "Y")
    assert libparse.timing_type(libparse.timing(output, "A", "combinational")) == "combinational"


def test_continued_values_and_comments(own):
    table = cell_table(own, "clINV_2")
    assert table.index_1 == [0.0186, 0.0966]
    assert table.index_2 == [0.001, 0.0468, 0.05]
    assert table.values == [[0.02, 0.06, 0.07], [0.03, 0.0905, 0.10]]
    assert table.variables == ("input_net_transition", "total_output_net_capacitance")


def test_multiline_quoted_values_of_the_stand_in_kit():
    kit = libparse.read(CASES / "kit_typ.lib")
    output = libparse.pin(libparse.cell(kit, "sg13g2_inv_2"), "Y")
    table = libparse.table(libparse.timing(output, "A", "combinational"), "cell_rise")
    assert table.values == [[0.04, 0.10], [0.05, 0.12], [0.06, 0.13]]


# ------------------------------------------------------------------ tables

def test_indices_from_the_template(tables):
    table = cell_table(tables, "clTEMPLATE")
    assert (table.index_1, table.index_2) == ([0.1, 0.2], [0.01, 0.02])
    assert table.values == [[1, 2], [3, 4]]


def test_own_index_overrides_the_template(tables):
    table = cell_table(tables, "clOWN")
    assert (table.index_1, table.index_2) == ([0.5, 0.6], [0.01, 0.02])


def test_one_dimensional_table(tables):
    table = cell_table(tables, "clONE_D", "internal_power", "rise_power")
    assert table.index_1 == [0.1, 0.2, 0.3] and table.index_2 == []
    assert [table.at(i) for i in range(3)] == [0.5, 0.6, 0.7]


def test_scalar_table(tables):
    table = cell_table(tables, "clSCALAR")
    assert (table.index_1, table.index_2, table.values) == ([], [], [[0.25]])


@pytest.mark.parametrize("cell, group, kind, words", [
    ("clSHORT_ROW",     "timing",         "cell_rise",  "do not fit"),
    ("clSHORT_COLUMN",  "timing",         "cell_rise",  "do not fit"),
    ("clLONG_COLUMN",   "timing",         "cell_rise",  "do not fit"),
    ("clNOT_NUMBER",    "timing",         "cell_rise",  "'x', not a number"),
    ("clEMPTY_VALUE",   "timing",         "cell_rise",  "'', not a number"),
    ("clFALLING_INDEX", "timing",         "cell_rise",  "index_1 is not increasing"),
    ("clNO_TEMPLATE",   "timing",         "cell_rise",  "template delay_9x9 is not defined"),
    ("clNO_INDEX",      "timing",         "cell_rise",  "0 indices for the 2 variables"),
    ("clNO_VALUES",     "timing",         "cell_rise",  "has no values"),
    ("clONE_D_LONG",    "internal_power", "rise_power", "do not fit index_1"),
    ("clEXTRA_INDEX",   "internal_power", "rise_power", "2 indices for the 1 variables"),
    ("clTWICE",         "timing",         "cell_rise",  "given twice"),
])
def test_garbled_table_fails(tables, cell, group, kind, words):
    with pytest.raises(LibertyError) as caught:
        cell_table(tables, cell, group, kind)
    message = str(caught.value)
    assert words in message
    assert message.startswith(f"{CASES / 'tables.lib'}:")
    assert caught.value.line > 0


def test_garbled_table_names_its_line(tables):
    with pytest.raises(LibertyError) as caught:
        cell_table(tables, "clSHORT_ROW")
    lines = (CASES / "tables.lib").read_text().splitlines()
    assert 'values ("1, 2", "3")' in lines[caught.value.line - 1]


def test_missing_table_fails(own):
    output = libparse.pin(libparse.cell(own, "clDAND2"), "Y")
    with pytest.raises(LibertyError, match="has no cell_fall table"):
        libparse.table(libparse.timing(output, "CK", "rising_edge"), "cell_fall")


# ------------------------------------------------------------------ lookups

def test_missing_cell_fails(own):
    with pytest.raises(LibertyError, match="own_typ.lib:5: no cell clNAND2"):
        libparse.cell(own, "clNAND2")


def test_missing_pin_fails(own):
    with pytest.raises(LibertyError, match="has no pin Z"):
        libparse.pin(libparse.cell(own, "clINV_2"), "Z")


def test_missing_timing_fails(own):
    output = libparse.pin(libparse.cell(own, "clINV_2"), "Y")
    with pytest.raises(LibertyError, match="no rising_edge timing related to A"):
        libparse.timing(output, "A", "rising_edge")


def test_missing_attribute_fails(own):
    with pytest.raises(LibertyError, match=r"cell \(clTAP\) has no capacitance"):
        libparse.cell(own, "clTAP").number("capacitance")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="no such file"):
        libparse.read(tmp_path / "none.lib")


# ------------------------------------------------------------------ garbled files

@pytest.mark.parametrize("name, line, words", [
    ("unclosed_comment.lib",    4, "comment is not closed"),
    ("unclosed_string.lib",     3, "string is not closed"),
    ("unclosed_group.lib",      2, "is not closed"),
    ("extra_brace.lib",         8, "text after the end of the library group"),
    ("missing_semicolon.lib",   5, "attribute area is not ended by ';'"),
    ("stray_character.lib",     5, "unexpected character '\\\\'"),
    ("duplicate_attribute.lib", 6, "attribute area given twice"),
    ("not_library.lib",         2, "does not start with a library group"),
    ("bad_argument.lib",        4, "bad argument ','"),
    ("after_library.lib",       5, "text after the end of the library group"),
    ("empty.lib",               2, "does not start with a library group"),
])
def test_garbled_file_fails_with_file_and_line(name, line, words):
    path = CASES / "garbled" / name
    with pytest.raises(LibertyError) as caught:
        libparse.read(path)
    assert caught.value.line == line
    assert words in caught.value.message
    assert str(caught.value).startswith(f"{path}:{line}: ")


# ------------------------------------------------------------------ units

def test_units(own):
    assert libparse.unit(own, "time_unit", "s") == 1e-9
    assert libparse.unit(own, "capacitive_load_unit", "f") == 1e-12
    assert libparse.unit(own, "leakage_power_unit", "w") == 1e-12


def test_other_units():
    kit = libparse.read(CASES / "kit_units_typ.lib")
    assert libparse.unit(kit, "time_unit", "s") == 1e-12
    assert libparse.unit(kit, "capacitive_load_unit", "f") == 1e-15
    assert libparse.unit(kit, "leakage_power_unit", "w") == pytest.approx(1e-9)


def test_unit_of_the_wrong_kind_fails(own):
    with pytest.raises(LibertyError, match="time_unit '1ns' is not understood"):
        libparse.unit(own, "time_unit", "w")


# ------------------------------------------------------------------ kit

def test_whole_kit_library_reads():
    kit = libparse.read(KIT)
    cells = kit.subgroups("cell")
    assert kit.name == "sg13g2_stdcell_typ_1p20V_25C"
    assert len(cells) > 80
    count = 0
    for cell in cells:
        for _, pin in libparse.pins(cell):
            for group in pin.subgroups("timing") + pin.subgroups("internal_power"):
                for table in group.groups:
                    libparse.table(group, table.kind)
                    count += 1
    assert count > 2000

    output = libparse.pin(libparse.cell(kit, "sg13g2_inv_2"), "Y")
    rise = libparse.table(libparse.timing(output, "A", "combinational"), "cell_rise")
    assert rise.index_2 == [0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]
    assert rise.at(0, 0) == 0.0178818
    assert rise.at(6, 6) == 2.05379


# ------------------------------------------------------------------ interpolation

def square_table(index_2=(0.0, 0.02)):
    values = [[0.1, 0.3], [0.2, 0.4]] if len(index_2) == 2 else [[0.1], [0.2]]
    return libparse.Table("cell_rise", "delay", ("input_net_transition", "total_output_net_capacitance"),
                          [0.01, 0.03], list(index_2), values, 7, "case.lib")


def test_interpolation_off_centre():
    assert square_table().interpolated(0.015, 0.005) == pytest.approx(0.1 + 0.25 * 0.1 + 0.25 * 0.2)


def test_interpolation_at_each_corner_of_the_table():
    table = square_table()
    assert table.interpolated(0.01, 0.0) == pytest.approx(0.1)
    assert table.interpolated(0.03, 0.02) == pytest.approx(0.4)
    assert table.interpolated(0.01, 0.02) == pytest.approx(0.3)
    assert table.interpolated(0.03, 0.0) == pytest.approx(0.2)


@pytest.mark.parametrize("first, second", [(0.0099, 0.01), (0.0301, 0.01), (0.02, -0.0001), (0.02, 0.0201)])
def test_interpolation_just_outside_fails(first, second):
    with pytest.raises(LibertyError, match="case.lib:7: .* lies outside the table"):
        square_table().interpolated(first, second)


def test_one_point_axis_is_taken_as_it_is():
    assert square_table(index_2=(0.0186,)).interpolated(0.02, 0.5) == pytest.approx(0.15)
