# ----------------------------------------------------------------------------
# test_registry.py    the cell registry against the files that repeat it
# ----------------------------------------------------------------------------

import dataclasses
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cladomo.cells import generators, registry
from cladomo.primitives import params

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff" / "cladomo.toml"
CHARACTERISATION = ROOT / "char" / "cladomo.toml"


def signoff_library():
    return tomllib.loads(SIGNOFF.read_text())["library"]


# ------------------------------------------------------------------ the table

def test_table_is_consistent():
    assert registry.problems() == []


@pytest.mark.parametrize("change, words", [
    (lambda cells: cells + [cells[0]], "clTAP registered more than once"),
    (lambda cells: [dataclasses.replace(cells[0], role="logic")] + cells[1:], "the tap cells are none"),
    (lambda cells: cells + [registry.Cell("clTAP4", generators.tap, 4, "tap")], "the tap cells are ['clTAP', 'clTAP4']"),
    (lambda cells: cells + [registry.Cell("clFILL_3", generators.fill, 2, "fill")], "must be named clFILL_2"),
    (lambda cells: cells + [registry.Cell("clODD", generators.fill, 2.5)], "width 2.5 is not a whole number"),
    (lambda cells: cells + [registry.Cell("clNONE", generators.fill, 0)], "width 0 is not a whole number"),
])
def test_planted_table_faults_are_found(change, words):
    found = registry.problems(change(list(registry.CELLS)))
    assert any(words in problem for problem in found), found


def test_widths_lie_within_the_tap_spacing(row):
    for cell in registry.CELLS:
        assert params.sites(cell.name, cell.sites, row) == cell.sites


def test_fill_cells_are_the_fill_widths():
    fills = [cell for cell in registry.CELLS if cell.role == "fill"]
    assert [cell.sites for cell in fills] == list(registry.FILL_WIDTHS)
    assert [cell.name for cell in fills] == [f"{registry.FILL}_{sites}" for sites in registry.FILL_WIDTHS]
    assert registry.fixed() == [cell for cell in registry.CELLS if cell not in fills]


def test_generators_take_the_width_as_a_keyword():
    for cell in registry.CELLS:
        assert "sites" in cell.generator.__code__.co_varnames[:cell.generator.__code__.co_argcount], cell.name


def test_select_keeps_order_and_refuses_unknown_names():
    assert [cell.name for cell in registry.select(["clFILL_2", "clTAP", "clFILL_2"])] == ["clFILL_2", "clTAP"]
    with pytest.raises(registry.RegistryError, match="clNAND9 is not registered"):
        registry.select(["clTAP", "clNAND9"])


# ------------------------------------------------------------------ the comparison

def test_differences_in_both_orders_and_with_a_name_missing_or_added():
    names = registry.names()
    assert registry.differences(names, "list") == []
    swapped = [names[1], names[0], *names[2:]]
    assert "not the registry's order" in registry.differences(swapped, "list")[0]
    assert registry.differences(swapped, "folder", ordered=False) == []
    assert registry.differences(names[1:], "list") == [f"list lacks {names[0]}"]
    assert registry.differences(names + ["clNAND9"], "list") == ["list holds clNAND9, which the registry does not"]
    assert registry.differences(names + [names[0]], "list") == [f"list names {names[0]} more than once"]


# ------------------------------------------------------------------ files that repeat the registry

def test_signoff_cell_list_is_the_registry():
    assert registry.differences(signoff_library()["cells"], "signoff [library] cells") == []


def test_template_bench_judges_every_registered_cell():
    benches = {bench["name"]: bench for bench in tomllib.loads(SIGNOFF.read_text())["bench"]}
    assert registry.differences(benches["template"]["cell"], "signoff template bench cells") == []


def test_characterisation_settings_name_the_registered_cells():
    entries = tomllib.loads(CHARACTERISATION.read_text())["cell"]
    listed = [entry["name"] for entry in entries]
    assert registry.differences(listed, "char/cladomo.toml [[cell]]", ordered=False) == []


def test_tap_cell_agrees_in_registry_template_and_signoff(row):
    assert registry.TAP == row.tap_cell == signoff_library()["tap"]
    assert [cell.name for cell in registry.CELLS if cell.role == "tap"] == [row.tap_cell]


def test_schematics_are_the_registered_cells():
    listed = [path.stem if path.suffix == ".cdl" else path.name for path in (ROOT / "cells").iterdir()]
    assert all(path.suffix == ".cdl" for path in (ROOT / "cells").iterdir()), listed
    assert registry.differences(listed, "cells/", ordered=False) == []


def test_committed_lef_is_the_registered_cells_and_the_site(row):
    folder = ROOT / "lef"
    site = f"{row.site_name}.lef"
    assert (folder / site).is_file()
    others = [path for path in folder.iterdir() if path.name != site]
    assert all(path.suffix == ".lef" for path in others), [path.name for path in others]
    assert registry.differences([path.stem for path in others], "lef/", ordered=False) == []


def test_command_prints_the_cell_list():
    done = subprocess.run([sys.executable, "-m", "cladomo.cells.registry"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == registry.names()


def test_makefile_builds_the_registered_cells(tmp_path):
    done = subprocess.run(["make", "-n", "-B", f"BUILD={tmp_path}", "gds"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    commands = [line.split() for line in done.stdout.splitlines() if "cladomo.cells.build" in line]
    assert len(commands) == 1
    assert commands[0][-len(registry.names()):] == registry.names()


# ------------------------------------------------------------------ cells of a netlist

def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("order", [("clFILL_1", "clINV_2"), ("clINV_2", "clFILL_1")])
def test_netlist_cells_come_in_registry_order(tmp_path, order):
    text = "".join(f".subckt {name} VDD VSS\n.ends\n" for name in order)
    assert registry.in_netlist(netlist(tmp_path, text)) == ["clINV_2", "clFILL_1"]


@pytest.mark.parametrize("text, words", [
    (".subckt clINV_2 A Y VDD VSS\n.ends\n.subckt nokit_cell A\n.ends\n", "defines NOKIT_CELL, which the registry"),
    ("* nothing\nR1 a b 1\n", "defines no subcircuit"),
    (".subckt clINV_2 A Y VDD VSS\n", "has no .ends"),
])
def test_netlist_with_other_or_no_cells_fails(tmp_path, text, words):
    with pytest.raises(registry.RegistryError, match=words):
        registry.in_netlist(netlist(tmp_path, text))


def test_netlist_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "cladomo.cells.registry", "--netlist", str(tmp_path / "none.spice")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert "is missing" in done.stderr
