# ----------------------------------------------------------------------------
# test_generators.py    cell generator parameters and band fingers
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from cladomo.cells import generators
from cladomo.primitives import draw
from cladomo.primitives.params import PrimitiveError

GENERATORS = {
    "clFILL":  generators.fill,
    "clTAP":   generators.tap,
    "clINV_2": generators.inverter,
    "clTIE":   generators.tie,
    "clDAND2": generators.domino_and2,
}
WITH_FINGERS = {name: GENERATORS[name] for name in ("clINV_2", "clTIE", "clDAND2")}


def probe(kit, row):
    layout = db.Layout()
    layout.dbu = draw.DBU
    return draw.Canvas(layout, layout.create_cell("probe"), kit, row)


def shapes_of(canvas):
    return sorted((index, str(shape)) for index in canvas.layout.layer_indexes()
                  for shape in canvas.cell.shapes(index).each())


# ------------------------------------------------------------------ widths in sites

@pytest.mark.parametrize("name", GENERATORS)
@pytest.mark.parametrize("sites, words", [
    (0, "sites = 0 is under the least width of 1 site"),
    (41, "sites = 41 is over the tap spacing of 40 sites"),
    (2.5, "is not a whole number"),
    ("four", "is not a number"),
    (float("nan"), "is not a finite number"),
])
def test_width_out_of_bounds_is_refused(name, sites, words, kit, row):
    canvas = probe(kit, row)
    with pytest.raises(PrimitiveError, match=words) as caught:
        GENERATORS[name](canvas, sites=sites)
    assert str(caught.value).startswith(name)
    assert shapes_of(canvas) == []


def test_width_given_as_text_is_converted(kit, row):
    text, number = probe(kit, row), probe(kit, row)
    generators.inverter(text, sites="4")
    generators.inverter(number, sites=4)
    assert shapes_of(text) == shapes_of(number)


def test_width_at_the_tap_spacing_is_drawn(kit, row):
    canvas = probe(kit, row)
    generators.fill(canvas, sites=row.tap_every)
    assert canvas.cell.bbox().width() == round(row.width(row.tap_every) / draw.DBU) + 2 * round(
        row.nwell_side_extension / draw.DBU)


# ------------------------------------------------------------------ fingers

@pytest.mark.parametrize("name", WITH_FINGERS)
def test_finger_off_the_grid_is_refused(name, kit, row):
    with pytest.raises(PrimitiveError, match=f"{name}: nwidth = 0.5025 um is off the"):
        WITH_FINGERS[name](probe(kit, row), nwidth=0.5025)


@pytest.mark.parametrize("name", WITH_FINGERS)
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_finger_one_step_wider_than_its_band_is_refused(name, device, kit, row):
    bottom, top = (generators.nmos_band if device == "nmos" else generators.pmos_band)(probe(kit, row))
    widest = round(top - bottom, 4)
    key = "nwidth" if device == "nmos" else "pwidth"
    with pytest.raises(PrimitiveError, match=f"{name}: {device} finger of {round(widest + kit.grid, 4)} um is wider"):
        WITH_FINGERS[name](probe(kit, row), **{key: round(widest + kit.grid, 4)})
    WITH_FINGERS[name](probe(kit, row), **{key: widest})


def test_bands_of_this_template(kit, row):
    canvas = probe(kit, row)
    assert generators.nmos_band(canvas) == (0.27, 0.96)
    assert generators.pmos_band(canvas) == (1.90, 3.02)


def test_nmos_finger_starts_clear_of_a_mirrored_row(kit, row):
    bottom, _ = generators.nmos_band(probe(kit, row))
    endcap_gap = 2 * (bottom - kit.rule("Gat.c"))
    assert endcap_gap >= kit.rule("Gat.b") - 1e-9
    assert 2 * (bottom - kit.grid - kit.rule("Gat.c")) < kit.rule("Gat.b")


def test_finger_sits_against_its_rail(kit, row):
    canvas = probe(kit, row)
    assert generators.finger(canvas, "clTIE", "nmos", 0.52) == (0.27, 0.52)
    assert generators.finger(canvas, "clTIE", "pmos", 0.74) == (2.28, 0.74)
    assert generators.finger(canvas, "clINV_2", "pmos") == (1.90, 1.12)
