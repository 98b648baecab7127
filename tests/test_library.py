# ----------------------------------------------------------------------------
# test_library.py    the Cladomo PCell library and its checked creation
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from cladomo import library
from cladomo.cells import build, registry
from cladomo.primitives.params import PrimitiveError

ROOT = Path(__file__).resolve().parent.parent
NAN, INF = float("nan"), float("inf")


@pytest.fixture(scope="module", autouse=True)
def registered():
    return library.register()


def drawn(layout, cell):
    return sum(cell.shapes(index).size() for index in layout.layer_indexes())


def cell_names(layout):
    return sorted(cell.name for cell in layout.each_cell())


# ------------------------------------------------------------------ contents

def test_library_holds_the_primitives_and_the_registered_cells(registered):
    names = set(registered.layout().pcell_names())
    assert registered.name() == "Cladomo"
    assert names == set(library.PCELLS)
    assert names == {*library.PRIMITIVES, registry.FILL, *(cell.name for cell in registry.fixed())}
    assert len(names) == len(library.PRIMITIVES) + 1 + len(registry.fixed())


def test_fill_pcell_width_is_its_parameter(kit, row):
    layout = db.Layout()
    for sites in registry.FILL_WIDTHS:
        cell = library.create(layout, registry.FILL, {"sites": sites})
        boundary = cell.bbox_per_layer(layout.layer(*kit.layer("prBoundary", "boundary")))
        assert boundary.width() * layout.dbu == pytest.approx(sites * row.site_width)


@pytest.mark.parametrize("entry", registry.fixed(), ids=lambda entry: entry.name)
def test_fixed_pcell_draws_the_built_cell(kit, row, entry):
    layout = db.Layout()
    cell = library.create(layout, entry.name)
    built = build.draw(entry.name, kit, row)
    assert cell.bbox() == built.cell(entry.name).bbox()
    assert drawn(layout, cell) == drawn(built, built.cell(entry.name)) > 0


def test_gui_macro_registers_the_library(tmp_path):
    probe = tmp_path / "probe.py"
    probe.write_text("import klayout.db as db\n"
                     "lib = db.Library.library_by_name('Cladomo')\n"
                     "print('LIBRARY', lib.name() if lib else None, len(lib.layout().pcell_names()) if lib else 0)\n")
    assert shutil.which("klayout"), "the GUI macro test needs the klayout binary on PATH"
    environment = dict(os.environ, HOME=str(tmp_path))
    result = subprocess.run(["klayout", "-b", "-rm", str(ROOT / "klayout" / "cladomo.lym"), "-r", str(probe)],
                            capture_output=True, text=True, cwd=tmp_path, env=environment, timeout=120)
    assert f"LIBRARY Cladomo {len(library.PCELLS)}" in result.stdout, result.stdout + result.stderr


# ------------------------------------------------------------------ checked creation

REFUSALS = {
    "fill of 0 sites":          ("clFILL", {"sites": 0}, "clFILL: sites = 0 is under the least width of 1 site"),
    "fill past the spacing":    ("clFILL", {"sites": "{over}"}, "clFILL: sites = {over} is over the tap spacing"),
    "fill of 10**9 sites":      ("clFILL", {"sites": 10**9}, "clFILL: sites = 1000000000 is over the tap spacing"),
    "fill of text":             ("clFILL", {"sites": "four"}, "clFILL: sites = 'four' is not a number"),
    "fill of nan":              ("clFILL", {"sites": NAN}, "clFILL: sites = nan is not a finite number"),
    "fill of 2.5":              ("clFILL", {"sites": 2.5}, "clFILL: sites = 2.5 is not a whole number"),
    "tap strip of 10**7 sites": ("tap_strip", {"sites": 10**7}, "tap_strip: sites = 10000000 is over the tap spacing"),
    "tap strip of one site":    ("tap_strip", {"sites": 1}, "tap_strip: sites = 1 leaves a 0.260 um ntap"),
    "rail of 0 sites":          ("rail_segment", {"sites": 0}, "rail_segment: sites = 0 is under"),
    "rail on a signal net":     ("rail_segment", {"net": "Y"}, "rail_segment: net must be VDD or VSS"),
    "length off the grid":      ("contact_row", {"length": 0.3333}, "contact_row: length = 0.3333 um is off the 0.005"),
    "length one step off":      ("contact_row", {"length": 1.0025}, "contact_row: length = 1.0025 um is off the 0.005"),
    "length of inf":            ("contact_row", {"length": INF}, "contact_row: length = inf is not a finite number"),
    "length past the spacing":  ("contact_row", {"length": "{reach}"}, "contact_row: length = {reach} um is over the limit"),
    "negative count":           ("contact_row", {"count": -1}, "contact_row: count = -1 is under the limit of 0"),
    "too many contacts":        ("contact_row", {"length": 1.0, "count": 5}, "contact_row: 5 contacts do not fit"),
    "blank gate":               ("mos_stack", {"gates": "A,,B", "gaps": "Y,,,VSS"}, "mos_stack: gates entry 2 is blank"),
    "trailing comma":           ("mos_stack", {"gates": "A,B,", "gaps": "Y,,,VSS"}, "mos_stack: gates entry 3 is blank"),
    "finger of nan":            ("mos_stack", {"w": NAN}, "mos_stack: w = nan is not a finite number"),
    "finger of text":           ("mos_stack", {"w": "wide"}, "mos_stack: w = 'wide' is not a number"),
    "finger under Act.a":       ("mos_stack", {"w": 0.145, "gates": "A", "gaps": "VSS,Y"}, "under Act.a"),
    "finger past the band":     ("mos_stack", {"w": 0.695}, "mos_stack: finger width = 0.695 um is over the limit of 0.69"),
    "unknown device":           ("mos_stack", {"device": "bjt"}, "mos_stack: device must be nmos or pmos"),
    "unknown parameter":        ("clFILL", {"site": 2}, "clFILL: no parameter named 'site'"),
    "parameter of a fixed cell": ("clTAP", {"sites": 3}, "clTAP: no parameter named 'sites'"),
    "unknown PCell":            ("clNAND9", {}, "Cladomo: no PCell named 'clNAND9'"),
}


@pytest.mark.parametrize("case", REFUSALS)
def test_refusal_leaves_the_layout_as_it_was(kit, row, case):
    name, values, message = REFUSALS[case]
    past = {"over": row.tap_every + 1, "reach": f"{row.width(row.tap_every) + kit.grid:g}"}
    values = {key: value.format(**past) if isinstance(value, str) else value for key, value in values.items()}
    layout = db.Layout()
    library.create(layout, "clFILL", {"sites": 2})
    before = cell_names(layout)
    with pytest.raises(PrimitiveError, match=message.format(**past).replace("(", r"\(")):
        library.create(layout, name, values)
    assert cell_names(layout) == before


@pytest.mark.parametrize("name, text, number", [("clFILL", {"sites": "4"}, {"sites": 4}),
                                                ("contact_row", {"length": "1.0", "count": "2"},
                                                 {"length": 1.0, "count": 2}),
                                                ("mos_stack", {"w": "0.52", "gates": " A , B "},
                                                 {"w": 0.52, "gates": "A,B"})])
def test_text_that_converts_draws_as_the_number(name, text, number):
    layout = db.Layout()
    from_text = library.create(layout, name, text)
    from_number = library.create(layout, name, number)
    assert from_text.pcell_parameters_by_name() == from_number.pcell_parameters_by_name()
    assert from_text.bbox() == from_number.bbox() and drawn(layout, from_text) > 0


def test_widest_fill_is_drawn_at_the_tap_spacing(kit, row):
    layout = db.Layout()
    cell = library.create(layout, "clFILL", {"sites": row.tap_every})
    boundary = cell.bbox_per_layer(layout.layer(*kit.layer("prBoundary", "boundary")))
    assert boundary.width() * layout.dbu == pytest.approx(row.width(row.tap_every))


def test_refusal_inside_klayout_is_caught_after_create_cell(registered, monkeypatch):
    # Without the scratch drawing the refusal happens inside create_cell; the
    # error text that KLayout leaves must still be raised and the cell removed.
    declaration = registered.layout().pcell_declaration("tap_strip")
    monkeypatch.setattr(declaration, "trial", lambda values: None)
    layout = db.Layout()
    with pytest.raises(PrimitiveError, match="tap_strip: sites = 1 leaves a 0.260 um ntap"):
        library.create(layout, "tap_strip", {"sites": 1})
    assert cell_names(layout) == []


# ------------------------------------------------------------------ KLayout's own create_cell

def test_klayout_leaves_an_empty_variant_with_an_error_text():
    # This records what KLayout 0.30 does when produce_impl raises: it prints
    # the error, returns an empty variant and keeps the text on its error layer.
    layout = db.Layout()
    cell = layout.create_cell("mos_stack", "Cladomo", {"gates": "A,,B", "gaps": "Y,,,VSS"})
    assert cell is not None and drawn(layout, cell) == 0
    assert "gates entry 2 is blank" in library.refusal(layout, cell)


def test_produce_path_refuses_as_the_checked_creation(row):
    layout = db.Layout()
    over = row.tap_every + 1
    for values, message in (({"sites": 0}, "sites = 0 is under"), ({"sites": over}, f"sites = {over} is over"),
                            ({"sites": "four"}, "'four' is not a number")):
        cell = layout.create_cell("clFILL", "Cladomo", values)
        assert drawn(layout, cell) == 0
        assert message in library.refusal(layout, cell)
    good = layout.create_cell("clFILL", "Cladomo", {"sites": "2"})
    assert drawn(layout, good) > 0 and library.refusal(layout, good) is None
