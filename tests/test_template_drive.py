# ----------------------------------------------------------------------------
# test_template_drive.py    every row template value drives the views
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from cladomo import lef
from cladomo import template as templatefile
from cladomo.cells import build, generators, registry
from cladomo.primitives import draw
from cladomo.primitives.params import PrimitiveError

import test_template as template_edits

ROOT = Path(__file__).resolve().parent.parent

# One legal grid step for each value of the template. A step that the
# loader or the build refuses must say so in a message; any other step must
# change a GDS or LEF view.
STEPS = {
    ("kit", None):                      "nokit",
    ("site", "name"):                   "clCoreSiteB",
    ("site", "width"):                  0.485,
    ("site", "height"):                 3.365,
    ("metal1", "pitch"):                0.425,
    ("metal1", "rail_width"):           0.255,
    ("metal1", "pin_tracks"):           [2, 4, 5, 6],
    ("metal2", "offset"):               0.245,
    ("metal2", "pitch"):                0.485,
    ("nwell", "edge"):                  1.545,
    ("nwell", "top_extension"):         0.315,
    ("nwell", "side_extension"):        0.245,
    ("psd", "edge"):                    1.545,
    ("psd", "side_extension"):          0.085,
    ("nmos", "bottom"):                 0.225,
    ("nmos", "top"):                    0.955,
    ("pmos", "bottom"):                 1.905,
    ("pmos", "top"):                    3.015,
    ("gate_contact", "low"):            1.185,
    ("gate_contact", "high"):           1.675,
    ("edge", "activ"):                  0.10,
    ("edge", "gatpoly"):                0.095,
    ("edge", "metal1"):                 0.095,
    ("tap", "cell"):                    "clTIE",
}


# ------------------------------------------------------------------ values that bind no drawn cell

# These steps are legal and leave every view as it was. Each value is read,
# but no drawn shape of the release 1 cells sits at its bound.
UNBOUND = {
    ("edge", "activ"): (0.11, "every Activ of the release 1 cells has slack at the cell sides, and the "
                              "ntap margin of clTAP is set by pSD.d1 past the neighbour's pSD"),
    ("tap", "every_sites"): (41, "the tap spacing bounds cell and PCell widths (test_tap_spacing_bounds_the_fill_width) "
                                 "and is held under LU.a by the loader, and no release 1 cell is 40 sites wide"),
}


def keys_of(data, section=None):
    for key, value in data.items():
        if isinstance(value, dict):
            yield from keys_of(value, key)
        elif section is None:
            yield (key, None)
        else:
            yield (section, key)


def edited(section, key, value):
    return template_edits.toml_text(template_edits.edited({(section, key): value}))


def views(folder, template_path):
    """Build every cell and its LEF; the return codes and the error text."""
    gds, lefs = folder / "gds", folder / "lef"
    names = registry.names()
    code = build.main(["--out", str(gds), "--template", str(template_path), *names])
    if code:
        return code
    return lef.main(["--gds", str(gds), "--cdl", str(ROOT / "cells"), "--out", str(lefs),
                     "--template", str(template_path), *names])


def differences(before, after):
    changed = []
    for path in sorted((before / "gds").glob("*.gds")):
        old, new = db.Layout(), db.Layout()
        old.read(str(path))
        new.read(str(after / "gds" / path.name))
        if not db.LayoutDiff().compare(old, new, 0):
            changed.append(path.name)
    old_lef = {path.name: path.read_text() for path in (before / "lef").glob("*.lef")}
    new_lef = {path.name: path.read_text() for path in (after / "lef").glob("*.lef")}
    changed += sorted(name for name in old_lef.keys() | new_lef.keys() if old_lef.get(name) != new_lef.get(name))
    return changed


@pytest.fixture(scope="module")
def baseline(tmp_path_factory):
    folder = tmp_path_factory.mktemp("baseline")
    assert views(folder, templatefile.DEFAULT) == 0
    return folder


def test_every_template_value_has_a_step():
    data = tomllib.loads(templatefile.DEFAULT.read_text())
    assert sorted(keys_of(data), key=str) == sorted(STEPS.keys() | UNBOUND.keys(), key=str)


@pytest.mark.parametrize("section, key", list(STEPS), ids=[f"{section}.{key}" for section, key in STEPS])
def test_one_step_changes_a_view_or_is_refused(section, key, baseline, tmp_path, capsys):
    path = tmp_path / "row.toml"
    path.write_text(edited(section, key, STEPS[(section, key)]))
    code = views(tmp_path, path)
    errors = capsys.readouterr().err
    if code:
        assert "error:" in errors and len(errors.strip()) > 20
        return
    assert differences(baseline, tmp_path), f"[{section}] {key} = {STEPS[(section, key)]!r} changed no view"


@pytest.mark.xfail(strict=True, reason="listed miss (test:template_unbound_steps): a legal step of these "
                                       "values changes no view")
@pytest.mark.parametrize("section, key", list(UNBOUND), ids=[f"{section}.{key}" for section, key in UNBOUND])
def test_step_that_binds_nothing(section, key, baseline, tmp_path, capsys):
    path = tmp_path / "row.toml"
    path.write_text(edited(section, key, UNBOUND[(section, key)][0]))
    assert views(tmp_path, path) == 0
    assert differences(baseline, tmp_path)


def fill_of(sites, template, kit):
    layout = db.Layout()
    layout.dbu = draw.DBU
    generators.fill(draw.Canvas(layout, layout.create_cell("probe"), kit, template), sites)


@pytest.mark.parametrize("every", [39, 40, 41])
def test_tap_spacing_bounds_the_fill_width(every, kit, tmp_path):
    path = tmp_path / "row.toml"
    path.write_text(edited("tap", "every_sites", every))
    template = templatefile.load(path, kit)
    fill_of(every, template, kit)
    with pytest.raises(PrimitiveError, match=f"over the tap spacing of {every} sites"):
        fill_of(every + 1, template, kit)
