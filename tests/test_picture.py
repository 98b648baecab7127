# ----------------------------------------------------------------------------
# test_picture.py    layout pictures of small test layouts
# ----------------------------------------------------------------------------

import klayout.db as db
import klayout.lay as lay
import pytest

from cladomo import picture

NAME   = "clSAMPLE"
DBU    = 0.001
SITE   = 0.48
HEIGHT = 3.36


# ------------------------------------------------------------------ test layouts

def um(value):
    return round(value / DBU)


def write_cell(folder, sites=2, name=NAME, label=True, strap=True, hierarchy=False, top=None):
    """Row-high cell with Activ and Metal1 boxes and a pin label.

    With hierarchy the Metal1 strap is placed two levels down, at the same
    place, so the flat and nested pictures must be equal."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(top or name)
    activ, metal1, text = layout.layer(1, 0), layout.layer(8, 0), layout.layer(8, 25)
    width = sites * SITE

    cell.shapes(activ).insert(db.Box(um(0.12), um(0.40), um(width - 0.12), um(1.20)))
    cell.shapes(metal1).insert(db.Box(0, um(-0.15), um(width), um(0.15)))
    cell.shapes(metal1).insert(db.Box(0, um(HEIGHT - 0.15), um(width), um(HEIGHT + 0.15)))

    box = db.Box(um(0.16), um(0.40), um(0.32), um(2.80))
    if strap and hierarchy:
        leaf, middle = layout.create_cell("leaf"), layout.create_cell("middle")
        leaf.shapes(metal1).insert(box.moved(-um(0.10), -um(0.20)))
        middle.insert(db.CellInstArray(leaf.cell_index(), db.Trans(um(0.04), um(0.12))))
        cell.insert(db.CellInstArray(middle.cell_index(), db.Trans(um(0.06), um(0.08))))
    elif strap:
        cell.shapes(metal1).insert(box)
    if label:
        cell.shapes(text).insert(db.Text("A", db.Trans(um(0.24), um(1.60))))

    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def draw(tmp_path, *cells, folder="gds"):
    return picture.main(["--gds", str(tmp_path / folder), "--out", str(tmp_path / "doc"), *(cells or [NAME])])


def pixels(tmp_path, name=NAME):
    return lay.PixelBuffer.read_png(str(tmp_path / "doc" / f"{name}.png"))


def written(tmp_path):
    folder = tmp_path / "doc"
    return sorted(path.name for path in folder.iterdir()) if folder.exists() else []


# ------------------------------------------------------------------ pictures

@pytest.mark.parametrize("sites", [1, 8])
def test_height_fixed_and_width_in_proportion(tmp_path, sites):
    write_cell(tmp_path / "gds", sites)
    assert draw(tmp_path) == 0
    image = pixels(tmp_path)

    # extent runs from the lower rail edge to the upper one, plus 4 % of it each side
    drawn = HEIGHT + 0.30
    margin = 0.04 * drawn
    expected = round(600 * (sites * SITE + 2 * margin) / (drawn + 2 * margin))
    assert (image.width(), image.height()) == (expected, 600)


def test_picture_has_layer_colours(tmp_path):
    write_cell(tmp_path / "gds")
    assert draw(tmp_path) == 0
    image = pixels(tmp_path)
    colours = {image.pixel(x, y) & 0xffffff for x in range(0, image.width(), 3) for y in range(0, image.height(), 3)}

    # a cell frame without its layers is drawn in greys only
    tinted = {colour for colour in colours if len({colour >> 16, (colour >> 8) & 0xff, colour & 0xff}) > 1}
    assert len(tinted) >= 2


def test_sub_cells_drawn_like_flat_geometry(tmp_path):
    write_cell(tmp_path / "flat")
    write_cell(tmp_path / "nested", hierarchy=True)
    write_cell(tmp_path / "bare", strap=False)
    assert draw(tmp_path, folder="flat") == 0
    flat = pixels(tmp_path)
    assert draw(tmp_path, folder="bare") == 0
    bare = pixels(tmp_path)
    assert draw(tmp_path, folder="nested") == 0
    assert pixels(tmp_path) == flat
    assert flat != bare


def test_pin_label_is_drawn(tmp_path):
    write_cell(tmp_path / "bare", label=False)
    write_cell(tmp_path / "labelled")
    assert draw(tmp_path, folder="bare") == 0
    bare = pixels(tmp_path)
    assert draw(tmp_path, folder="labelled") == 0
    assert pixels(tmp_path) != bare


def test_other_top_cell_is_left_out(tmp_path):
    write_cell(tmp_path / "single")
    path = write_cell(tmp_path / "double")
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("clEXTRA").shapes(layout.layer(8, 0)).insert(db.Box(um(5), um(5), um(9), um(9)))
    layout.write(str(path))

    assert draw(tmp_path, folder="single") == 0
    single = pixels(tmp_path)
    assert draw(tmp_path, folder="double") == 0
    assert pixels(tmp_path) == single


def test_redraw_is_byte_equal(tmp_path):
    write_cell(tmp_path / "gds")
    png = tmp_path / "doc" / f"{NAME}.png"
    assert draw(tmp_path) == 0
    first = png.read_bytes()
    assert draw(tmp_path) == 0
    assert png.read_bytes() == first


# ------------------------------------------------------------------ refusals

def refused(tmp_path, capsys, *cells, message):
    assert draw(tmp_path, *cells) == 1
    assert message in capsys.readouterr().err
    assert written(tmp_path) == []


def fake_kit(tmp_path, lyp=None):
    layers = tmp_path / "pdk" / picture.KIT / "libs.tech" / "klayout" / "tech"
    layers.mkdir(parents=True)
    if lyp is not None:
        (layers / "sg13g2.lyp").write_text(lyp)
    return tmp_path / "pdk"


def test_missing_gds_is_refused(tmp_path, capsys):
    write_cell(tmp_path / "gds")
    refused(tmp_path, capsys, NAME, "clOTHER", message="clOTHER: layout")


def test_gds_without_named_top_cell_is_refused(tmp_path, capsys):
    write_cell(tmp_path / "gds", top="clWRONG")
    refused(tmp_path, capsys, message=f"has no cell named {NAME}")


def test_named_cell_below_another_top_is_refused(tmp_path, capsys):
    path = write_cell(tmp_path / "gds")
    layout = db.Layout()
    layout.read(str(path))
    parent = layout.create_cell("clWRAPPER")
    parent.insert(db.CellInstArray(layout.cell(NAME).cell_index(), db.Trans()))
    layout.write(str(path))
    refused(tmp_path, capsys, message=f"has no top cell {NAME} (top cells: clWRAPPER)")


def test_garbled_gds_is_refused(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / f"{NAME}.gds").write_bytes(b"not a stream file")
    refused(tmp_path, capsys, message="is not a GDS stream")


def test_empty_cell_is_refused(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    layout = db.Layout()
    layout.create_cell(NAME)
    layout.write(str(tmp_path / "gds" / f"{NAME}.gds"))
    refused(tmp_path, capsys, message="has no drawn area")


def test_unknown_pdk_root_is_refused(tmp_path, capsys, monkeypatch):
    write_cell(tmp_path / "gds")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    refused(tmp_path, capsys, message=f"not installed under {tmp_path / 'nowhere'}")


def test_missing_layer_properties_are_refused(tmp_path, capsys, monkeypatch):
    write_cell(tmp_path / "gds")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    refused(tmp_path, capsys, message="sg13g2.lyp are missing")


def test_garbled_layer_properties_are_refused(tmp_path, capsys, monkeypatch):
    write_cell(tmp_path / "gds")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, lyp="<layer-properties")))
    refused(tmp_path, capsys, message="sg13g2.lyp are garbled")


def test_stale_picture_of_failing_cell_is_dropped(tmp_path, capsys):
    write_cell(tmp_path / "gds")
    assert draw(tmp_path) == 0
    (tmp_path / "gds" / f"{NAME}.gds").unlink()
    refused(tmp_path, capsys, message=f"{NAME}: layout")
