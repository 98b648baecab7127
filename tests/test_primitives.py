# ----------------------------------------------------------------------------
# test_primitives.py    primitive size guards and parameter checks
# ----------------------------------------------------------------------------

import dataclasses

import klayout.db as db
import pytest

from cladomo import library
from cladomo.cells import generators
from cladomo.primitives import draw, params
from cladomo.primitives.draw import PrimitiveError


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


@pytest.mark.parametrize("net, sites, words", [("VSS", 0, "under the least width of 1 site"),
                                               ("VSS", 1.5, "whole number"), ("Y", 2, "VDD or VSS")])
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


# ------------------------------------------------------------------ contact counts

def test_contact_count_past_the_finger_is_refused_before_drawing(kit, row):
    most = draw.contact_count(0.69, kit, kit.rule("Cnt.c"))
    draw.mos_stack(canvas(kit, row), "nmos", 0.69, ["A"], ["VSS", "Y"], 0, 0, counts={1: most}, align={1: "top"})
    probe = canvas(kit, row)
    with pytest.raises(PrimitiveError, match="do not fit"):
        draw.mos_stack(probe, "nmos", 0.69, ["A"], ["VSS", "Y"], 0, 0, counts={1: most + 1})
    assert shapes(probe) == 0
    with pytest.raises(PrimitiveError, match="without a count"):
        draw.mos_stack(canvas(kit, row), "nmos", 0.69, ["A"], ["VSS", "Y"], 0, 0, align={1: "top"})


# ------------------------------------------------------------------ parameter checks

NAN, INF = float("nan"), float("inf")


def test_whole_number_limits_one_step_past():
    assert params.whole("cell", "count", 3, least=1, most=3) == 3
    assert params.whole("cell", "count", 1, least=1, most=3) == 1
    with pytest.raises(PrimitiveError, match=r"cell: count = 4 is over the limit of 3"):
        params.whole("cell", "count", 4, least=1, most=3)
    with pytest.raises(PrimitiveError, match=r"cell: count = 0 is under the limit of 1"):
        params.whole("cell", "count", 0, least=1, most=3)


@pytest.mark.parametrize("value, words", [
    (2.5, "is not a whole number"), ("2.5", "is not a whole number"), (NAN, "not a finite number"),
    (INF, "not a finite number"), (-INF, "not a finite number"), (10**400, "not a finite number"),
    ("1e400", "not a finite number"), ("four", "is not a number"),
    ("", "is not a number"), (True, "is not a number"), (None, "is not a number"), ([2], "is not a number"),
])
def test_whole_number_refusals(value, words):
    with pytest.raises(PrimitiveError, match=words):
        params.whole("cell", "count", value)


@pytest.mark.parametrize("value, result", [("4", 4), (" 4 ", 4), ("4.0", 4), (4.0, 4), (4, 4)])
def test_whole_number_conversions(value, result):
    converted = params.whole("cell", "count", value)
    assert converted == result and type(converted) is int


def test_grid_value_one_step_off(kit):
    assert params.on_grid("cell", "length", 1.0, kit.grid) == 1.0
    assert params.on_grid("cell", "length", "1.005", kit.grid) == pytest.approx(1.005)
    with pytest.raises(PrimitiveError, match=r"cell: length = 1.0025 um is off the 0.005 um grid"):
        params.on_grid("cell", "length", 1.0 + kit.grid / 2, kit.grid)
    with pytest.raises(PrimitiveError, match="cell: length = 'long' is not a number"):
        params.on_grid("cell", "length", "long", kit.grid)
    with pytest.raises(PrimitiveError, match="cell: length = nan is not a finite number"):
        params.on_grid("cell", "length", NAN, kit.grid)


def test_bounds_name_what_sets_them():
    with pytest.raises(PrimitiveError, match=r"w = 1.2 um is over the limit of 1.12 um \(the band\)"):
        params.number("cell", "w", 1.2, most=(1.12, "the band"))
    assert params.number("cell", "w", 1.12, most=(1.12, "the band")) == 1.12


def test_sites_from_one_to_the_tap_spacing(row):
    spacing = row.tap_every
    assert params.sites("cell", 1, row) == 1
    assert params.sites("cell", spacing, row) == spacing
    assert params.sites("cell", str(spacing), row) == spacing
    with pytest.raises(PrimitiveError, match="cell: sites = 0 is under the least width of 1 site"):
        params.sites("cell", 0, row)
    with pytest.raises(PrimitiveError, match=f"cell: sites = {spacing + 1} is over the tap spacing of {spacing} sites"):
        params.sites("cell", spacing + 1, row)


def test_net_lists():
    assert params.nets("cell", "gates", "A, B") == ["A", "B"]
    assert params.nets("cell", "gaps", "Y,,VSS", blank=True) == ["Y", "", "VSS"]
    assert params.nets("cell", "gaps", ["Y", "", "VSS"], blank=True) == ["Y", "", "VSS"]
    for value in ("A,,B", ["A", "", "B"], "A,B,", ",A"):
        with pytest.raises(PrimitiveError, match="cell: gates entry [0-9] is blank"):
            params.nets("cell", "gates", value)
    for value in (["A", " "], ["A B"], ["A", 3], 7):
        with pytest.raises(PrimitiveError, match="cell: gates .*not a"):
            params.nets("cell", "gates", value)


def test_choice():
    assert params.choice("cell", "device", "pmos", ("nmos", "pmos")) == "pmos"
    for value in ("PMOS", "", None, 1):
        with pytest.raises(PrimitiveError, match="cell: device must be nmos or pmos"):
            params.choice("cell", "device", value, ("nmos", "pmos"))


# ------------------------------------------------------------------ checks in the primitives

@pytest.mark.parametrize("sites", [0, "spacing+1", 2.5, NAN, INF, "four", True])
def test_widths_refused_before_drawing(kit, row, sites):
    if sites == "spacing+1":
        sites = row.tap_every + 1
    for name, call in (("rail_segment", lambda probe: draw.rail_segment(probe, "VDD", sites)),
                       ("tap_strip", lambda probe: draw.tap_strip(probe, sites)),
                       ("frame", lambda probe: draw.frame(probe, sites))):
        probe = canvas(kit, row)
        with pytest.raises(PrimitiveError, match=f"{name}: sites = "):
            call(probe)
        assert shapes(probe) == 0


def test_widths_at_the_tap_spacing_are_drawn(kit, row):
    probe = canvas(kit, row)
    assert draw.frame(probe, row.tap_every) == pytest.approx(row.width(row.tap_every))
    draw.tap_strip(canvas(kit, row), row.tap_every)


def test_width_as_text_draws_as_the_number(kit, row):
    assert draw.rail_segment(canvas(kit, row), "VSS", "3") == draw.rail_segment(canvas(kit, row), "VSS", 3)
    text, number = canvas(kit, row), canvas(kit, row)
    draw.tap_strip(text, "2")
    draw.tap_strip(number, 2)
    assert shapes(text) == shapes(number) > 0


@pytest.mark.parametrize("width, words", [
    (NAN, "finger width = nan is not a finite number"), (INF, "finger width = inf is not a finite number"),
    ("wide", "finger width = 'wide' is not a number"), (0.6925, "finger width = 0.6925 um is off the 0.005 um grid"),
])
def test_finger_width_refusals(kit, row, width, words):
    probe = canvas(kit, row)
    with pytest.raises(PrimitiveError, match=f"mos_stack: {words}"):
        draw.mos_stack(probe, "nmos", width, ["A"], ["VSS", "Y"], 0, 0)
    assert shapes(probe) == 0


@pytest.mark.parametrize("device, widest", [("nmos", 0.69), ("pmos", 1.12)])
def test_finger_width_limit_is_the_widest_finger(kit, row, device, widest):
    low, high = draw.finger_band(kit, row, device)
    assert round(high - low, 4) == widest
    draw.mos_stack(canvas(kit, row), device, widest, ["A"], ["VSS", "Y"], 0, 0)
    past = round(widest + kit.grid, 4)
    probe = canvas(kit, row)
    with pytest.raises(PrimitiveError, match=f"mos_stack: finger width = {past:g} um is over the limit of "
                                             f"{widest:g} um \\(the widest {device} finger"):
        draw.mos_stack(probe, device, past, ["A"], ["VSS", "Y"], 0, 0)
    assert shapes(probe) == 0


def test_nmos_finger_limit_leaves_the_endcap_clear_of_a_mirrored_row(kit, row):
    bottom, top = draw.finger_band(kit, row, "nmos")
    assert bottom > row.nmos_bottom and top == row.nmos_top
    assert 2 * (bottom - kit.rule("Gat.c")) >= kit.rule("Gat.b") - 1e-9
    assert 2 * (bottom - kit.grid - kit.rule("Gat.c")) < kit.rule("Gat.b")


def test_finger_width_as_text(kit, row):
    stack = draw.mos_stack(canvas(kit, row), "nmos", "0.69", ["A"], ["VSS", "Y"], 0, 0)
    assert stack.top == pytest.approx(0.69)


@pytest.mark.parametrize("gates, words", [
    (["A", "", "B"], "gates entry 2 is blank"), (["A", " "], "gates entry 2 = ' ' is not a net name"),
    (["A", None], "gates entry 2 = None is not a net name"), ("A,,B", "gates entry 2 is blank"),
])
def test_blank_gate_is_refused(kit, row, gates, words):
    probe = canvas(kit, row)
    with pytest.raises(PrimitiveError, match=f"mos_stack: {words}"):
        draw.mos_stack(probe, "nmos", 0.69, gates, ["VSS", "Y", "VSS", "Y"], 0, 0)
    assert shapes(probe) == 0


def test_strip_longer_than_the_tap_spacing_is_refused(kit, row):
    spacing = row.width(row.tap_every)
    count = 1
    while draw.stack_length(["S"] * (count + 2), kit) <= spacing:
        count += 1
    draw.mos_stack(canvas(kit, row), "nmos", 0.69, ["A"] * count, ["S"] * (count + 1), 0, 0)
    probe = canvas(kit, row)
    with pytest.raises(PrimitiveError, match=f"over the tap spacing of {spacing:g} um"):
        draw.mos_stack(probe, "nmos", 0.69, ["A"] * (count + 1), ["S"] * (count + 2), 0, 0)
    assert shapes(probe) == 0


@pytest.mark.parametrize("name, value, words", [
    ("x", "reach+grid", "over the limit"), ("x", "-reach-grid", "under the limit"), ("bottom", NAN, "not a finite"),
    ("x", 0.0025, "off the 0.005 um grid"), ("bottom", "low", "not a number"),
])
def test_stack_origin_refusals(kit, row, name, value, words):
    reach = row.width(row.tap_every)
    value = {"reach+grid": round(reach + kit.grid, 4), "-reach-grid": -round(reach + kit.grid, 4)}.get(value, value)
    place = {"x": 0, "bottom": 0, name: value}
    probe = canvas(kit, row)
    with pytest.raises(PrimitiveError, match=f"mos_stack: {name} = .*{words}"):
        draw.mos_stack(probe, "nmos", 0.69, ["A"], ["VSS", "Y"], place["x"], place["bottom"])
    assert shapes(probe) == 0
    end = round(reach - draw.stack_length(["VSS", "Y"], kit), 4)
    draw.mos_stack(canvas(kit, row), "nmos", 0.69, ["A"], ["VSS", "Y"], end, -reach)
    probe = canvas(kit, row)
    with pytest.raises(PrimitiveError, match="mos_stack: strip end .* is over the limit"):
        draw.mos_stack(probe, "nmos", 0.69, ["A"], ["VSS", "Y"], round(end + kit.grid, 4), 0)
    assert shapes(probe) == 0
    top = round(reach - 0.69, 4)
    draw.mos_stack(canvas(kit, row), "nmos", 0.69, ["A"], ["VSS", "Y"], 0, top)
    probe = canvas(kit, row)
    with pytest.raises(PrimitiveError, match="mos_stack: strip top .* is over the limit"):
        draw.mos_stack(probe, "nmos", 0.69, ["A"], ["VSS", "Y"], 0, round(top + kit.grid, 4))
    assert shapes(probe) == 0


@pytest.mark.parametrize("counts, words", [({2: 1}, "counts gap = 2 is over the limit of 1"),
                                           ({-1: 1}, "counts gap = -1 is under the limit of 0"),
                                           ({1: 1.5}, "counts = 1.5 is not a whole number")])
def test_contact_counts_on_missing_gaps_are_refused(kit, row, counts, words):
    probe = canvas(kit, row)
    with pytest.raises(PrimitiveError, match=f"mos_stack: {words}"):
        draw.mos_stack(probe, "nmos", 0.69, ["A"], ["VSS", "Y"], 0, 0, counts=counts)
    assert shapes(probe) == 0


@pytest.mark.parametrize("box, count, words", [
    ((0, 0, 0.30, 1.0025), None, "y2 = 1.0025 um is off the 0.005 um grid"),
    ((0, 0, 0.30, NAN), None, "y2 = nan is not a finite number"),
    ((0, 0, INF, 1.0), None, "x2 = inf is not a finite number"),
    ((0, 0, 0.30, 1.0), 2.5, "count = 2.5 is not a whole number"),
    ((0, 0, 0.30, 1.0), "two", "count = 'two' is not a number"),
])
def test_contact_row_refusals(kit, row, box, count, words):
    probe = canvas(kit, row)
    with pytest.raises(PrimitiveError, match=f"contact_row: {words}"):
        draw.contact_row(probe, "Activ", *box, count=count)
    assert shapes(probe) == 0


@pytest.mark.parametrize("below, rule", [("Activ", "Cnt.c"), ("GatPoly", "Cnt.d")])
def test_contact_row_shortest_box_holds_one_contact(kit, row, below, rule):
    shortest = round(kit.rule("Cnt.a") + 2 * kit.rule(rule), 4)
    assert len(draw.contact_row(canvas(kit, row), below, 0, 0, 0.30, shortest)) == 1
    for length in (round(shortest - kit.grid, 4), 0.0, -shortest):
        probe = canvas(kit, row)
        with pytest.raises(PrimitiveError, match=f"contact_row: length = {length:g} um is under the limit of "
                                                 f"{shortest:g} um \\(one Cont with its {rule} enclosure"):
            draw.contact_row(probe, below, 0, 0, 0.30, length)
        assert shapes(probe) == 0


def test_contact_row_drawn_from_its_far_end_is_refused(kit, row):
    probe = canvas(kit, row)
    with pytest.raises(PrimitiveError, match="contact_row: length = -1 um is under the limit"):
        draw.contact_row(probe, "Activ", 0, 1.0, 0.30, 0)
    assert shapes(probe) == 0
    probe = canvas(kit, row)
    with pytest.raises(PrimitiveError, match="contact_row: length = -1 um is under the limit"):
        draw.contact_row(probe, "Activ", 1.0, 0, 0, 0.30, vertical=False)
    assert shapes(probe) == 0


def test_contact_row_length_limit_is_the_tap_spacing(kit, row):
    reach = row.width(row.tap_every)
    draw.contact_row(canvas(kit, row), "Activ", 0, 0, reach, 0.30, vertical=False)
    probe = canvas(kit, row)
    with pytest.raises(PrimitiveError, match=f"contact_row: length = {reach + kit.grid:g} um is over the limit"):
        draw.contact_row(probe, "Activ", -kit.grid, 0, reach, 0.30, vertical=False)
    assert shapes(probe) == 0


def test_contact_count_as_text(kit, row):
    assert len(draw.contact_row(canvas(kit, row), "Activ", 0, 0, 0.30, 1.0, count="2")) == 2


# ------------------------------------------------------------------ limits through the PCells

@pytest.mark.parametrize("name, good, bad, words", [
    ("mos_stack", {"w": 0.69}, {"w": 0.695}, "mos_stack: finger width = 0.695 um is over the limit of 0.69 um"),
    ("contact_row", {"length": 0.3}, {"length": 0.295}, "contact_row: length = 0.295 um is under the limit of 0.3 um"),
    ("contact_row", {"length": 0.3}, {"length": 0}, "contact_row: length = 0 um is under the limit of 0.3 um"),
    ("contact_row", {"length": 0.3}, {"length": -0.3}, "contact_row: length = -0.3 um is under the limit of 0.3 um"),
])
def test_pcell_refusal_just_past_the_limit_leaves_the_layout(name, good, bad, words):
    library.register()
    layout = db.Layout()
    kept = library.create(layout, name, good)
    assert drawn(layout, kept) > 0
    before = sorted(cell.name for cell in layout.each_cell())
    with pytest.raises(PrimitiveError, match=words):
        library.create(layout, name, bad)
    assert sorted(cell.name for cell in layout.each_cell()) == before
