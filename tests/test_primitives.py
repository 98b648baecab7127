# ----------------------------------------------------------------------------
# test_primitives.py    primitive size guards, PCell library and cells
# ----------------------------------------------------------------------------

import dataclasses
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from cladomo.cells import build
from cladomo.primitives import draw, library
from cladomo.primitives.draw import PrimitiveError

ROOT = Path(__file__).resolve().parent.parent




def canvas(kit, row):
    layout = db.Layout()
    layout.dbu = draw.DBU
    return draw.Canvas(layout, layout.create_cell("probe"), kit, row)


def drawn(layout, cell):
    return sum(cell.shapes(index).size() for index in layout.layer_indexes())


def shapes(probe):
    return drawn(probe.layout, probe.cell)


# ------------------------------------------------------------------ mos_stack

def test_finger_under_act_a_is_refused(kit, row):
    probe = canvas(kit, row)
    width = round(kit.rule("Act.a") - kit.grid, 4)
    with pytest.raises(PrimitiveError, match="Act.a"):
        draw.mos_stack(probe, "nmos", width, ["A"], ["VSS", "Y"], 0, 0)
    assert shapes(probe) == 0


def test_finger_that_cannot_hold_a_contact_is_refused(kit, row):
    least = kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c")
    probe = canvas(kit, row)
    with pytest.raises(PrimitiveError, match="cannot hold a contact"):
        draw.mos_stack(probe, "nmos", round(least - kit.grid, 4), ["A"], ["VSS", "Y"], 0, 0)
    assert shapes(probe) == 0
    stack = draw.mos_stack(canvas(kit, row), "nmos", round(least, 4), ["A"], ["VSS", "Y"], 0, 0)
    assert len(stack.gates) == 1


def test_empty_gate_list_is_refused(kit, row):
    probe = canvas(kit, row)
    with pytest.raises(PrimitiveError, match="gate list is empty"):
        draw.mos_stack(probe, "nmos", 0.69, [], ["VSS"], 0, 0)
    assert shapes(probe) == 0


@pytest.mark.parametrize("device, gates, gaps, width, words", [
    ("nmos", ["A", "B"], ["Y", "VSS"], 0.69, "diffusion gaps"),
    ("nmos", ["A"], ["", "Y"], 0.69, "both ends"),
    ("bjt", ["A"], ["VSS", "Y"], 0.69, "nmos or pmos"),
    ("pmos", ["A"], ["VDD", "Y"], 0.6925, "grid"),
])
def test_illegal_stack_is_refused(kit, row, device, gates, gaps, width, words):
    probe = canvas(kit, row)
    with pytest.raises(PrimitiveError, match=words):
        draw.mos_stack(probe, device, width, gates, gaps, 0, 0)
    assert shapes(probe) == 0


def test_stack_length_matches_the_drawn_strip(kit, row):
    gaps = ["X", "", "", "VSS", "Y"]
    stack = draw.mos_stack(canvas(kit, row), "nmos", 0.69, ["A", "B", "CK", "X"], gaps, 0, 0)
    assert stack.right == pytest.approx(draw.stack_length(gaps, kit))
    gate_space = stack.gate(1)[1] - stack.gate(0)[2]
    assert gate_space == pytest.approx(kit.rule("Gat.b"))


# ------------------------------------------------------------------ contact_row, rail_segment

def test_contact_row_refuses_zero_and_too_many(kit, row):
    with pytest.raises(PrimitiveError, match="do not fit"):
        draw.contact_row(canvas(kit, row), "Activ", 0, 0, 0.30, 1.0, count=0)
    most = draw.contact_count(1.0, kit, kit.rule("Cnt.c"))
    assert len(draw.contact_row(canvas(kit, row), "Activ", 0, 0, 0.30, 1.0, count=most)) == most
    with pytest.raises(PrimitiveError, match="do not fit"):
        draw.contact_row(canvas(kit, row), "Activ", 0, 0, 0.30, 1.0, count=most + 1)


def test_contact_row_refuses_narrow_box_and_wrong_layer(kit, row):
    narrow = round(kit.rule("Cnt.a") - kit.grid, 4)
    with pytest.raises(PrimitiveError, match="Cnt.a"):
        draw.contact_row(canvas(kit, row), "Activ", 0, 0, narrow, 1.0)
    with pytest.raises(PrimitiveError, match="Activ or GatPoly"):
        draw.contact_row(canvas(kit, row), "Metal1", 0, 0, 0.30, 1.0)


@pytest.mark.parametrize("net, sites, words", [("VSS", 0, "whole number"), ("VSS", 1.5, "whole number"),
                                               ("Y", 2, "VDD or VSS")])
def test_rail_segment_refuses(kit, row, net, sites, words):
    with pytest.raises(PrimitiveError, match=words):
        draw.rail_segment(canvas(kit, row), net, sites)


def test_rail_segment_has_template_width(kit, row):
    x1, y1, x2, y2 = draw.rail_segment(canvas(kit, row), "VDD", 3)
    assert y2 - y1 == pytest.approx(row.rail_width)
    assert x2 - x1 == pytest.approx(3 * row.site_width)


# ------------------------------------------------------------------ tap_strip

def test_one_site_tap_is_refused(kit, row):
    probe = canvas(kit, row)
    with pytest.raises(PrimitiveError, match="tap_strip"):
        draw.tap_strip(probe, 1)
    assert shapes(probe) == 0
    draw.tap_strip(canvas(kit, row), 2)


def test_tap_just_past_its_minimum(kit, row):
    # widen the pSD overhang until the ntap of a 2-site strip is exactly one contact wide
    least = kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c")
    overhang = round((2 * row.site_width - least) / 2 - kit.rule("pSD.d1"), 4)
    at_limit = dataclasses.replace(row, psd_side_extension=overhang)
    draw.tap_size(kit, at_limit, 2)
    past = dataclasses.replace(row, psd_side_extension=round(overhang + kit.grid, 4))
    with pytest.raises(PrimitiveError, match="ntap"):
        draw.tap_size(kit, past, 2)


def test_tap_stays_inside_the_bands(kit, row):
    ptap, ntap = draw.tap_size(kit, row, 2)
    assert row.nmos_bottom <= ptap[1] and ptap[3] <= row.nmos_top
    assert row.pmos_bottom <= ntap[1] and ntap[3] <= row.pmos_top


# ------------------------------------------------------------------ PCell library

def test_library_holds_the_primitives():
    lib = library.register()
    assert lib.name() == "Cladomo"
    names = set(lib.layout().pcell_names())
    assert {"mos_stack", "contact_row", "rail_segment", "tap_strip", "clFILL"} <= names


def test_pcell_with_illegal_parameter_draws_nothing():
    library.register()
    layout = db.Layout()
    bad = layout.create_cell("mos_stack", "Cladomo", {"device": "nmos", "w": 0.145, "gates": "A", "gaps": "VSS,Y"})
    assert drawn(layout, bad) == 0
    good = layout.create_cell("mos_stack", "Cladomo", {"device": "nmos", "w": 0.69, "gates": "A", "gaps": "VSS,Y"})
    assert drawn(layout, good) > 0


def test_fill_pcell_width_is_its_parameter(row):
    library.register()
    layout = db.Layout()
    for sites in (1, 2, 4, 8):
        cell = layout.create_cell("clFILL", "Cladomo", {"sites": sites})
        boundary = cell.bbox_per_layer(layout.layer(189, 4))
        assert boundary.width() * layout.dbu == pytest.approx(sites * row.site_width)
    assert drawn(layout, layout.create_cell("clFILL", "Cladomo", {"sites": 0})) == 0


def test_gui_macro_registers_the_library(tmp_path):
    probe = tmp_path / "probe.py"
    probe.write_text("import klayout.db as db\n"
                     "lib = db.Library.library_by_name('Cladomo')\n"
                     "print('LIBRARY', lib.name() if lib else None, len(lib.layout().pcell_names()) if lib else 0)\n")
    assert shutil.which("klayout"), "the GUI macro test needs the klayout binary on PATH"
    environment = dict(os.environ, HOME=str(tmp_path))
    result = subprocess.run(["klayout", "-b", "-rm", str(ROOT / "klayout" / "cladomo.lym"), "-r", str(probe)],
                            capture_output=True, text=True, cwd=tmp_path, env=environment, timeout=120)
    assert "LIBRARY Cladomo 9" in result.stdout, result.stdout + result.stderr


# ------------------------------------------------------------------ cells

WIDTHS = {"clTAP": 2, "clTIE": 4, "clINV_2": 4, "clDAND2": 5, "clFILL_1": 1, "clFILL_2": 2, "clFILL_4": 4, "clFILL_8": 8}


@pytest.mark.parametrize("name, sites", sorted(WIDTHS.items()))
def test_cell_width_and_frame(kit, row, name, sites):
    layout = build.draw(name, kit, row)
    cell = layout.cell(name)
    boundary = cell.bbox_per_layer(layout.layer(*kit.layer("prBoundary", "boundary")))
    digital = cell.bbox_per_layer(layout.layer(*kit.layer("DigiBnd")))
    assert boundary == digital
    assert boundary.width() * layout.dbu == pytest.approx(sites * row.site_width)
    assert boundary.height() * layout.dbu == pytest.approx(row.height)
    labels = {shape.text.string for shape in cell.shapes(layout.layer(*kit.layer("Metal1", "text"))).each()}
    assert {"VDD", "VSS"} <= labels


def test_unknown_cell_is_refused(kit, row):
    with pytest.raises(PrimitiveError, match="no generator"):
        build.draw("clNAND9", kit, row)


def test_contact_count_past_the_finger_is_refused_before_drawing(kit, row):
    most = draw.contact_count(0.69, kit, kit.rule("Cnt.c"))
    draw.mos_stack(canvas(kit, row), "nmos", 0.69, ["A"], ["VSS", "Y"], 0, 0, counts={1: most}, align={1: "top"})
    probe = canvas(kit, row)
    with pytest.raises(PrimitiveError, match="do not fit"):
        draw.mos_stack(probe, "nmos", 0.69, ["A"], ["VSS", "Y"], 0, 0, counts={1: most + 1})
    assert shapes(probe) == 0
    with pytest.raises(PrimitiveError, match="without a count"):
        draw.mos_stack(canvas(kit, row), "nmos", 0.69, ["A"], ["VSS", "Y"], 0, 0, align={1: "top"})
