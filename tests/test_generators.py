# ----------------------------------------------------------------------------
# test_generators.py    cell generator parameters, band fingers and pin labels
# ----------------------------------------------------------------------------

import inspect

import klayout.db as db
import pytest

from cladomo.cells import generators, registry
from cladomo.primitives import draw
from cladomo.primitives.params import PrimitiveError

# The fill cells share one generator, which names itself after the fill PCell.
GENERATORS = {registry.FILL: registry.fill_cell(registry.FILL_WIDTHS[0]).generator,
              **{cell.name: cell.generator for cell in registry.fixed()}}
WITH_FINGERS = {name: generator for name, generator in GENERATORS.items()
                if {"nwidth", "pwidth"} <= set(inspect.signature(generator).parameters)}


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
    bottom, top = draw.finger_band(kit, row, device)
    widest = round(top - bottom, 4)
    key = "nwidth" if device == "nmos" else "pwidth"
    with pytest.raises(PrimitiveError, match=f"{name}: {device} finger of {round(widest + kit.grid, 4)} um is wider"):
        WITH_FINGERS[name](probe(kit, row), **{key: round(widest + kit.grid, 4)})
    WITH_FINGERS[name](probe(kit, row), **{key: widest})


def test_only_the_fill_and_tap_generators_take_no_finger_widths():
    assert set(GENERATORS) - set(WITH_FINGERS) == {registry.FILL, registry.TAP}


def test_bands_of_this_template(kit, row):
    assert draw.finger_band(kit, row, "nmos") == (0.27, 0.96)
    assert draw.finger_band(kit, row, "pmos") == (1.90, 3.02)


def test_finger_sits_against_its_rail(kit, row):
    canvas = probe(kit, row)
    assert generators.finger(canvas, "clTIE", "nmos", 0.52) == (0.27, 0.52)
    assert generators.finger(canvas, "clTIE", "pmos", 0.74) == (2.28, 0.74)
    assert generators.finger(canvas, "clINV_2", "pmos") == (1.90, 1.12)


# ------------------------------------------------------------------ pin labels

def pin_labels(canvas):
    """Labels on each merged Metal1 pin shape, and the number of Metal1 labels."""
    shapes = db.Region(canvas.cell.shapes(canvas.layer("Metal1", "pin"))).merged()
    texts = list(db.Texts(canvas.cell.shapes(canvas.layer("Metal1", "text"))).each())
    held = {str(polygon.bbox()): sorted(text.string for text in texts if polygon.inside(text.bbox().center()))
            for polygon in shapes.each()}
    return held, len(texts)


@pytest.mark.parametrize("name", registry.names())
def test_every_pin_shape_holds_one_label(name, kit, row):
    canvas = probe(kit, row)
    registry.find(name).draw(canvas)
    held, count = pin_labels(canvas)
    assert held and all(len(names) == 1 for names in held.values()), held
    assert count == len(held)


def test_overlapping_pin_boxes_get_one_label(kit, row):
    canvas = probe(kit, row)
    canvas.pin_shape("Y", [(1.0, 0.5, 1.2, 2.5), (1.0, 1.5, 1.6, 1.8)])
    held, _ = pin_labels(canvas)
    assert list(held.values()) == [["Y"]]
    text = next(canvas.cell.shapes(canvas.layer("Metal1", "text")).each()).text
    assert (text.x, text.y) == (1100, 1500)


@pytest.mark.parametrize("gap, merged", [(0.0, True), (0.005, False)])
def test_pin_boxes_must_touch(gap, merged, kit, row):
    canvas = probe(kit, row)
    boxes = [(1.0, 0.5, 1.2, 2.5), (round(1.2 + gap, 4), 1.5, 1.6, 1.8)]
    if merged:
        canvas.pin_shape("Y", boxes)
        assert list(pin_labels(canvas)[0].values()) == [["Y"]]
    else:
        with pytest.raises(PrimitiveError, match="pin Y: 2 boxes merge into 2 shapes, not one"):
            canvas.pin_shape("Y", boxes)
        assert shapes_of(canvas) == []


@pytest.mark.parametrize("x, inside", [(1.0, True), (0.995, False)])
def test_pin_label_must_lie_on_its_shape(x, inside, kit, row):
    canvas = probe(kit, row)
    if inside:
        canvas.pin_shape("A", [(1.0, 0.5, 1.2, 2.5)], at=(x, 1.0))
        assert list(pin_labels(canvas)[0].values()) == [["A"]]
    else:
        with pytest.raises(PrimitiveError, match=r"pin A: label at \(0.995, 1.000\) lies off its pin shape"):
            canvas.pin_shape("A", [(1.0, 0.5, 1.2, 2.5)], at=(x, 1.0))
        assert shapes_of(canvas) == []


def test_pin_without_boxes_is_refused(kit, row):
    canvas = probe(kit, row)
    with pytest.raises(PrimitiveError, match="pin A: 0 boxes merge into 0 shapes"):
        canvas.pin_shape("A", [])
    assert shapes_of(canvas) == []
