# ----------------------------------------------------------------------------
# test_pins.py    every signal pin in a Metal2 column of its own
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from cladomo import pins
from cladomo.cells import registry

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("pin_cases", ROOT / "tests" / "cases" / "pins" / "pin_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

# Own columns of the cells with signal pins; every other registered cell has none.
OWN_COLUMNS = {
    "clTIE":   {"HI": [2], "LO": [0]},
    "clINV_2": {"A": [0], "Y": [2]},
    "clDAND2": {"A": [1], "B": [2], "CK": [3], "Y": [4]},
}


def measure(tmp_path, kit, row, sites, layout):
    gds, cdl = cases.write(tmp_path, kit, row, sites, layout)
    return pins.read(gds, cdl, cases.NAME, row, kit)


def own(result):
    return {pin.name: pin.own for pin in result.pins}


# ------------------------------------------------------------------ library cells

@pytest.mark.parametrize("cell", registry.names())
def test_library_cell_pins_have_their_own_columns(cell, kit, row):
    result = pins.read(ROOT / "build" / "gds" / f"{cell}.gds", ROOT / "cells" / f"{cell}.cdl", cell, row, kit)
    assert result.failures == []
    assert own(result) == OWN_COLUMNS.get(cell, {})
    for pin in result.pins:
        assert all(track in row.pin_tracks for _, track in pin.landings)


def test_own_columns_are_given_for_registered_cells():
    assert [cell.name for cell in registry.select(OWN_COLUMNS)] == list(OWN_COLUMNS)


def test_first_dand2_shares_the_input_column(tmp_path, kit, row):
    result = measure(tmp_path, kit, row, 5, cases.FIRST_DAND2)
    assert result.failures == ["A", "B"]
    assert own(result) == {"A": [], "B": [], "CK": [2], "Y": [4]}


# ------------------------------------------------------------------ landing size and place

def test_landing_at_its_size_passes(tmp_path, kit, row):
    layout = {"A": [cases.landing(kit, row, 0, 3)], "Y": [cases.landing(kit, row, 1, 4, vertical=True)]}
    assert own(measure(tmp_path, kit, row, 2, layout)) == {"A": [0], "Y": [1]}


@pytest.mark.parametrize("edge", range(4), ids=["left", "bottom", "right", "top"])
@pytest.mark.parametrize("vertical", [False, True], ids=["across", "along"])
def test_landing_one_grid_step_short_fails(edge, vertical, tmp_path, kit, row):
    grow = [0, 0, 0, 0]
    grow[edge] = -kit.grid
    layout = {"A": [cases.landing(kit, row, 0, 3, vertical=vertical, grow=tuple(grow))]}
    assert measure(tmp_path, kit, row, 2, layout).failures == ["A"]


@pytest.mark.parametrize("shift", [(1, 0), (-1, 0), (0, 1), (0, -1)])
def test_landing_one_grid_step_off_the_crossing_fails(shift, tmp_path, kit, row):
    moved = (shift[0] * kit.grid, shift[1] * kit.grid)
    layout = {"A": [cases.landing(kit, row, 0, 3, shift=moved)]}
    assert measure(tmp_path, kit, row, 2, layout).failures == ["A"]


@pytest.mark.parametrize("track, passes", [(1, False), (2, True), (6, True), (7, False)])
def test_landing_only_on_pin_tracks(track, passes, tmp_path, kit, row):
    layout = {"A": [cases.landing(kit, row, 0, track)]}
    assert (measure(tmp_path, kit, row, 2, layout).failures == []) is passes


# ------------------------------------------------------------------ columns shared between pins

def wide_and_short(kit, row, wide, short):
    across = cases.landing(kit, row, 0, 3)
    bar = (across[0], across[1], cases.landing(kit, row, 1, 3)[2], across[3])
    return {wide: [bar], short: [cases.landing(kit, row, 1, 5)]}


@pytest.mark.parametrize("wide, short", [("P", "Q"), ("Q", "P")])
def test_pin_inside_a_wider_pins_columns_fails_in_either_order(wide, short, tmp_path, kit, row):
    result = measure(tmp_path, kit, row, 2, wide_and_short(kit, row, wide, short))
    assert result.failures == [short]
    assert own(result)[wide] == [0]


def test_reach_on_a_rail_side_track_still_takes_the_column(tmp_path, kit, row):
    layout = {"P": [cases.landing(kit, row, 0, 3)], "Q": [cases.landing(kit, row, 0, 1)]}
    assert measure(tmp_path, kit, row, 2, layout).failures == ["P", "Q"]


# ------------------------------------------------------------------ missing and garbled input

@pytest.mark.parametrize("lost", ["layout", "schematic"])
def test_missing_input_fails(lost, tmp_path, kit, row):
    gds, cdl = cases.write(tmp_path, kit, row, 2, {"A": [cases.landing(kit, row, 0, 3)]})
    (gds if lost == "layout" else cdl).unlink()
    with pytest.raises(pins.PinError, match=f"{lost} .* is missing"):
        pins.read(gds, cdl, cases.NAME, row, kit)


def test_garbled_layout_fails(tmp_path, kit, row):
    gds, cdl = cases.write(tmp_path, kit, row, 2, {"A": [cases.landing(kit, row, 0, 3)]})
    gds.write_bytes(gds.read_bytes()[:40])
    with pytest.raises(pins.PinError):
        pins.read(gds, cdl, cases.NAME, row, kit)


def test_other_cell_name_fails(tmp_path, kit, row):
    gds, cdl = cases.write(tmp_path, kit, row, 2, {"A": [cases.landing(kit, row, 0, 3)]})
    with pytest.raises(pins.PinError, match="no cell named clOTHER|no .SUBCKT clOTHER"):
        pins.read(gds, cdl, "clOTHER", row, kit)


def test_command_line_fails_on_a_shared_column(tmp_path, kit, row, capsys):
    cases.write(tmp_path, kit, row, 5, cases.FIRST_DAND2)
    code = pins.main(["--gds", str(tmp_path / "gds"), "--cdl", str(tmp_path / "cdl"), cases.NAME])
    assert code == 1
    assert "pin A has no Metal2 column of its own" in capsys.readouterr().err


def test_command_line_fails_on_a_missing_cell(tmp_path):
    assert pins.main(["--gds", str(tmp_path), "--cdl", str(tmp_path), "clNONE"]) == 1
