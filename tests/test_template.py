# ----------------------------------------------------------------------------
# test_template.py    row template loader and its rule checks
# ----------------------------------------------------------------------------

import copy
import math
from dataclasses import dataclass, field
from typing import Callable

import pytest

from cladomo import template as templatefile
from cladomo.tech import TechError
from cladomo.template import TemplateError
from tomltext import toml_text

DROP = object()


# ------------------------------------------------------------------ helpers

def edited(changes):
    """The real template as data, with (section, key) values replaced or dropped."""
    data = copy.deepcopy(templatefile.read())
    for (section, key), value in changes.items():
        if key is None:
            if value is DROP:
                del data[section]
            else:
                data[section] = value
        elif value is DROP:
            del data[section][key]
        else:
            data[section][key] = value
    return data


def write(tmp_path, data):
    path = tmp_path / "row.toml"
    path.write_text(toml_text(data))
    return path


def problems(path, kit):
    """Rule problems listed by the loader, or none when the template loads."""
    try:
        templatefile.load(path, tech=kit)
    except TemplateError as error:
        head, *lines = str(error).splitlines()
        assert head == "template breaks kit rules:", str(error)
        return [line.strip() for line in lines]
    return []


def assert_broken(lines, expected):
    assert len(lines) == len(expected), lines
    for rule, fragment in expected:
        assert any(rule in line and fragment in line for line in lines), (rule, fragment, lines)


def load_error(tmp_path, kit, changes):
    with pytest.raises(TemplateError) as caught:
        templatefile.load(write(tmp_path, edited(changes)), tech=kit)
    return str(caught.value)


def snap(value, grid, up):
    steps = value / grid
    steps = math.ceil(steps - 1e-6) if up else math.floor(steps + 1e-6)
    return round(steps * grid, 4)


def landing(rule):
    return rule("V1.a") + 2 * rule("V1.c")


def pad(rule):
    return rule("Cnt.a") + 2 * rule("Cnt.d")


# ------------------------------------------------------------------ real template

def test_real_template_gives_row_values(row, kit):
    assert row.kit == kit.kit == "ihp-sg13g2"
    assert row.site_name == "clCoreSite"
    assert row.site_width == 0.48
    assert row.height == 3.36
    assert row.rail_width == 0.26
    assert row.m1_tracks == 9
    assert row.pin_tracks == (2, 3, 4, 5, 6)
    assert (row.pmos_bottom, row.pmos_top) == (1.90, 3.02)
    assert (row.nmos_bottom, row.nmos_top) == (0.22, 0.96)
    assert row.nwell_edge == 1.54
    assert (row.tap_cell, row.tap_every) == ("clTAP", 40)


def test_real_template_track_positions(row):
    assert row.m1_track(8) == row.height
    assert row.m2_track(0) == 0.24
    assert row.m2_track(1) == 0.72
    assert row.width(40) == 19.2


def test_real_template_breaks_no_rule(row, kit):
    assert templatefile.check(row, kit) == []


# ------------------------------------------------------------------ rule limits

@dataclass
class Limit:
    name: str
    field: tuple
    bound: Callable
    side: str
    tags: tuple
    strict: bool = False
    context: dict = field(default_factory=dict)
    also: tuple = ()


LIMITS = [
    # rails
    Limit("rail-M1.a", ("metal1", "rail_width"), lambda r, row: r("M1.a"), "min", (("M1.a", "rail width"),)),
    Limit("rail-M1.e", ("metal1", "rail_width"), lambda r, row: r("M1.e_w"), "max",
          (("M1.e", "wide-metal width"),), strict=True,
          context={("metal1", "pitch"): lambda r, row: r("M1.b") + landing(r) / 2 + r("M1.e_w") / 2,
                   ("site", "height"): lambda r, row: 8 * row["metal1"]["pitch"]}),
    Limit("rail-M1.b", ("metal1", "rail_width"),
          lambda r, row: 2 * (row["metal1"]["pitch"] - landing(r) / 2 - r("M1.b")), "max",
          (("M1.b", "Via1 landing"),)),

    # wells and implants
    Limit("pmos-bottom-NW.c", ("pmos", "bottom"), lambda r, row: row["nwell"]["edge"] + r("NW.c"), "min",
          (("NW.c", "inside the NWell edge"),),
          # gate contacts lowered to keep Cnt.e and Gat.d clear of the lower band
          context={("nmos", "top"): 0.90, ("gate_contact", "low"): 1.12, ("gate_contact", "high"): 1.60}),
    Limit("nwell-edge-NW.c", ("nwell", "edge"), lambda r, row: row["pmos"]["bottom"] - r("NW.c"), "max",
          (("NW.c", "inside the NWell edge"),)),
    Limit("nmos-top-NW.d", ("nmos", "top"), lambda r, row: row["nwell"]["edge"] - r("NW.d"), "max",
          (("NW.d", "from the NWell edge"),),
          # gate contacts raised to keep Cnt.e and Gat.d clear of the higher band
          context={("gate_contact", "low"): 1.46, ("gate_contact", "high"): 1.94, ("pmos", "bottom"): 2.16}),
    Limit("nwell-edge-NW.d", ("nwell", "edge"), lambda r, row: row["nmos"]["top"] + r("NW.d"), "min",
          (("NW.d", "from the NWell edge"),)),
    Limit("psd-edge-pSD.i", ("psd", "edge"), lambda r, row: row["pmos"]["bottom"] - r("pSD.i"), "max",
          (("pSD.i", "inside the pSD edge"),)),
    Limit("psd-edge-pSD.j", ("psd", "edge"), lambda r, row: row["nmos"]["top"] + r("pSD.j"), "min",
          (("pSD.j", "from the pSD edge"),)),
    Limit("pmos-top-pSD.i", ("pmos", "top"), lambda r, row: row["site"]["height"] - r("pSD.i"), "max",
          (("pSD.i", "under the top edge"),)),
    Limit("nwell-top-NW.c", ("nwell", "top_extension"),
          lambda r, row: r("NW.c") - (row["site"]["height"] - row["pmos"]["top"]), "min",
          (("NW.c", "NWell top extension"),),
          context={("pmos", "top"): lambda r, row: row["site"]["height"] - r("pSD.i")}),
    Limit("nwell-side-NW.c", ("nwell", "side_extension"), lambda r, row: r("NW.c") - row["edge"]["activ"], "min",
          (("NW.c", "NWell side extension"),)),
    Limit("psd-side-pSD.c", ("psd", "side_extension"), lambda r, row: r("pSD.c") - row["edge"]["activ"], "min",
          (("pSD.c", "pSD side extension"),)),

    # bands across the rails
    Limit("vss-Act.b", ("nmos", "bottom"), lambda r, row: r("Act.b") / 2, "min", (("Act.b", "across the VSS rail"),)),
    Limit("vdd-Act.b", ("pmos", "top"), lambda r, row: row["site"]["height"] - r("Act.b") / 2, "max",
          (("Act.b", "across the VDD rail"),), also=(("pSD.i", "under the top edge"),)),
    Limit("nmos-Act.a", ("nmos", "bottom"), lambda r, row: row["nmos"]["top"] - r("Act.a"), "max",
          (("Act.a", "nMOS band is under"),)),
    Limit("pmos-Act.a", ("pmos", "top"), lambda r, row: row["pmos"]["bottom"] + r("Act.a"), "min",
          (("Act.a", "pMOS band is under"),)),

    # gate contacts
    Limit("low-gate-Cnt.e-Gat.d", ("gate_contact", "low"),
          lambda r, row: row["nmos"]["top"] + max(r("Cnt.e") + r("Cnt.a") / 2, r("Gat.d") + pad(r) / 2), "min",
          (("Cnt.e", "low gate contact"), ("Gat.d", "low gate pad"))),
    Limit("high-gate-Cnt.e-Gat.d", ("gate_contact", "high"),
          lambda r, row: row["pmos"]["bottom"] - max(r("Cnt.e") + r("Cnt.a") / 2, r("Gat.d") + pad(r) / 2), "max",
          (("Cnt.e", "high gate contact"), ("Gat.d", "high gate pad"))),
    Limit("gate-pads-Gat.b", ("gate_contact", "high"),
          lambda r, row: row["gate_contact"]["low"] + pad(r) + r("Gat.b"), "min", (("Gat.b", "gate pads at"),)),

    # cell edges
    Limit("edge-Act.b", ("edge", "activ"), lambda r, row: r("Act.b") / 2, "min", (("Act.b", "Activ edge margin"),)),
    Limit("edge-Gat.b", ("edge", "gatpoly"), lambda r, row: r("Gat.b") / 2, "min",
          (("Gat.b", "GatPoly edge margin"),)),
    Limit("edge-M1.b", ("edge", "metal1"), lambda r, row: r("M1.b") / 2, "min", (("M1.b", "Metal1 edge margin"),)),
]


def limit_row(limit, kit, passing):
    data = templatefile.read()
    for (section, key), value in limit.context.items():
        data[section][key] = round(value(kit.rule, data), 4) if callable(value) else value

    bound = limit.bound(kit.rule, data)
    grid = kit.grid
    if limit.side == "min":
        value = snap(bound, grid, up=True)
        if not passing:
            value = round(value - grid, 4)
    elif limit.strict:
        value = snap(bound, grid, up=True)
        if passing:
            value = round(value - grid, 4)
    else:
        value = snap(bound, grid, up=False)
        if not passing:
            value = round(value + grid, 4)

    section, key = limit.field
    data[section][key] = value
    return data


@pytest.mark.parametrize("limit", LIMITS, ids=lambda limit: limit.name)
def test_one_step_past_limit_fails(limit, kit, tmp_path):
    path = write(tmp_path, limit_row(limit, kit, passing=False))
    assert_broken(problems(path, kit), limit.tags + limit.also)


@pytest.mark.parametrize("limit", LIMITS, ids=lambda limit: limit.name)
def test_at_limit_passes(limit, kit, tmp_path):
    path = write(tmp_path, limit_row(limit, kit, passing=True))
    assert_broken(problems(path, kit), limit.also)


def test_limit_values_of_this_kit(kit):
    cases = {limit.name: limit for limit in LIMITS}

    def value(name, passing):
        section, key = cases[name].field
        return limit_row(cases[name], kit, passing)[section][key]

    assert value("rail-M1.a", False) == 0.155 == round(kit.rule("M1.a") - kit.grid, 4)
    assert value("rail-M1.e", False) == 0.30 == kit.rule("M1.e_w")
    assert value("pmos-bottom-NW.c", False) == 1.845 == round(1.54 + kit.rule("NW.c") - kit.grid, 4)
    assert value("pmos-bottom-NW.c", True) == 1.85 == round(1.54 + kit.rule("NW.c"), 4)
    assert value("nmos-top-NW.d", False) == 1.235 == round(1.54 - kit.rule("NW.d") + kit.grid, 4)


# ------------------------------------------------------------------ row geometry

def test_site_width_must_match_metal2_pitch(kit, tmp_path):
    message = load_error(tmp_path, kit, {("site", "width"): round(0.48 + kit.grid, 4)})
    assert "is not the Metal2 pitch 0.48" in message


def test_height_must_be_whole_metal1_pitches(kit, tmp_path):
    message = load_error(tmp_path, kit, {("site", "height"): round(3.36 + kit.grid, 4)})
    assert "is not a whole number of Metal1 pitches of 0.42" in message


@pytest.mark.parametrize("tracks, complaint", [
    ([0, 2, 3], "must lie between the rail tracks 0 and 8"),
    ([2, 8], "must lie between the rail tracks 0 and 8"),
    ([-1], "must lie between the rail tracks 0 and 8"),
    ([], "pin tracks are empty"),
    ([3, 3], "name a track twice"),
])
def test_pin_tracks_must_lie_between_the_rails(tracks, complaint, kit, tmp_path):
    assert complaint in load_error(tmp_path, kit, {("metal1", "pin_tracks"): tracks})


def test_pin_tracks_next_to_the_rails_pass(kit, tmp_path):
    assert problems(write(tmp_path, edited({("metal1", "pin_tracks"): [1, 7]})), kit) == []


def test_tap_spacing_of_zero_fails(kit, tmp_path):
    message = load_error(tmp_path, kit, {("tap", "every_sites"): 0})
    assert "tap spacing must be at least one site" in message


def test_tap_spacing_past_latch_up_reach_fails(kit, tmp_path):
    reach = min(kit.rule("LU.a"), kit.rule("LU.b"))
    sites = math.floor(reach / 0.48 + 1e-9)
    assert problems(write(tmp_path, edited({("tap", "every_sites"): sites})), kit) == []
    message = load_error(tmp_path, kit, {("tap", "every_sites"): sites + 1})
    assert "is over LU.a and LU.b" in message
    assert "is over LU.a" in load_error(tmp_path, kit, {("tap", "every_sites"): 1e12})


def test_tap_spacing_of_one_passes(kit, tmp_path):
    assert problems(write(tmp_path, edited({("tap", "every_sites"): 1})), kit) == []


def test_bands_out_of_order_fail(kit, tmp_path):
    message = load_error(tmp_path, kit, {("pmos", "bottom"): 3.02, ("pmos", "top"): 1.90})
    assert "bands and NWell edge are out of order" in message


# ------------------------------------------------------------------ kit name

def test_template_and_rules_of_other_kits(kit, tmp_path):
    message = load_error(tmp_path, kit, {("kit", None): "nokit"})
    assert "template names kit nokit but the rules are of ihp-sg13g2" in message


def test_unknown_kit_in_template_stops_in_rule_loader(tmp_path):
    path = write(tmp_path, edited({("kit", None): "nokit"}))
    with pytest.raises(TechError, match="kit nokit is not known"):
        templatefile.load(path)


# ------------------------------------------------------------------ file and schema

def test_missing_file(tmp_path, kit):
    with pytest.raises(TemplateError, match="is missing"):
        templatefile.load(tmp_path / "none.toml", tech=kit)


def test_folder_instead_of_file(tmp_path, kit):
    with pytest.raises(TemplateError, match="is missing"):
        templatefile.load(tmp_path, tech=kit)


@pytest.mark.parametrize("text", [
    "kit = \"ihp-sg13g2\"\n[site\nname = \"clCoreSite\"\n",
    "kit = \n",
    "[site]\nwidth = 0.48\nwidth = 0.48\n",
])
def test_garbled_toml(text, tmp_path, kit):
    path = tmp_path / "row.toml"
    path.write_text(text)
    with pytest.raises(TemplateError, match="is garbled"):
        templatefile.load(path, tech=kit)


def test_file_that_is_not_text(tmp_path, kit):
    path = tmp_path / "row.toml"
    path.write_bytes(b"kit = \"\xff\xfe\"\n")
    with pytest.raises(TemplateError, match="is garbled"):
        templatefile.load(path, tech=kit)


@pytest.mark.parametrize("value", [DROP, 5])
def test_missing_kit_name(value, tmp_path, kit):
    assert "template has no kit name" in load_error(tmp_path, kit, {("kit", None): value})


@pytest.mark.parametrize("section", ["site", "metal1", "metal2", "nwell", "psd", "nmos", "pmos",
                                     "gate_contact", "edge", "tap"])
def test_missing_table(section, tmp_path, kit):
    assert f"template has no [{section}] table" in load_error(tmp_path, kit, {(section, None): DROP})


def test_table_given_as_value(tmp_path, kit):
    assert "template has no [pmos] table" in load_error(tmp_path, kit, {("pmos", None): 1.9})


@pytest.mark.parametrize("section, key", [("site", "name"), ("site", "width"), ("metal1", "rail_width"),
                                          ("metal1", "pin_tracks"), ("nwell", "edge"),
                                          ("gate_contact", "low"), ("tap", "cell"), ("tap", "every_sites")])
def test_missing_key(section, key, tmp_path, kit):
    assert f"template [{section}] has no key {key}" in load_error(tmp_path, kit, {(section, key): DROP})


@pytest.mark.parametrize("section, key, value, complaint", [
    ("site", "height", "3.36", "is not a number"),
    ("site", "height", True, "is not a number"),
    ("metal1", "rail_width", [0.26], "is not a number"),
    ("nmos", "top", math.inf, "is not a number"),
    ("pmos", "bottom", math.nan, "is not a number"),
    ("tap", "every_sites", False, "is not a number"),
    ("site", "name", 5, "is not a name"),
    ("site", "name", "", "is not a name"),
    ("tap", "cell", ["clTAP"], "is not a name"),
    ("metal1", "pin_tracks", [1.0, 2.0], "is not a list of track numbers"),
    ("metal1", "pin_tracks", [2, True], "is not a list of track numbers"),
    ("metal1", "pin_tracks", "3 4", "is not a list of track numbers"),
    ("metal1", "pin_tracks", 3, "is not a list of track numbers"),
])
def test_wrong_type(section, key, value, complaint, tmp_path, kit):
    message = load_error(tmp_path, kit, {(section, key): value})
    assert f"template [{section}] {key} = " in message
    assert complaint in message


GRID_FIELDS = [
    ("site", "width", "site_width"), ("site", "height", "height"),
    ("metal1", "pitch", "m1_pitch"), ("metal1", "rail_width", "rail_width"),
    ("metal2", "offset", "m2_offset"), ("metal2", "pitch", "m2_pitch"),
    ("nwell", "edge", "nwell_edge"), ("nwell", "top_extension", "nwell_top_extension"),
    ("nwell", "side_extension", "nwell_side_extension"),
    ("psd", "edge", "psd_edge"), ("psd", "side_extension", "psd_side_extension"),
    ("nmos", "bottom", "nmos_bottom"), ("nmos", "top", "nmos_top"),
    ("pmos", "bottom", "pmos_bottom"), ("pmos", "top", "pmos_top"),
    ("gate_contact", "low", "gate_low"), ("gate_contact", "high", "gate_high"),
    ("edge", "activ", "edge_activ"), ("edge", "gatpoly", "edge_gatpoly"), ("edge", "metal1", "edge_metal1"),
]


@pytest.mark.parametrize("section, key, name", GRID_FIELDS, ids=[name for _, _, name in GRID_FIELDS])
def test_value_off_grid(section, key, name, tmp_path, kit):
    value = round(templatefile.read()[section][key] + 0.002, 4)
    lines = problems(write(tmp_path, edited({(section, key): value})), kit)
    assert f"{name} = {value} is off the {kit.grid} um grid" in lines


# ------------------------------------------------------------------ rules the loader lacks

def test_negative_nwell_top_extension_fails(tmp_path, kit):
    gap = 2 * kit.grid
    assert gap < kit.rule("NW.b")
    load_error(tmp_path, kit, {("nwell", "top_extension"): -kit.grid})


def test_pin_track_on_rail_fails(tmp_path, kit):
    load_error(tmp_path, kit, {("metal1", "pin_tracks"): [0, 1, 2, 3, 4, 5, 6, 7]})


def test_metal2_track_on_cell_edge_fails(tmp_path, kit):
    load_error(tmp_path, kit, {("metal2", "offset"): 0.0})


def test_fractional_tap_spacing_fails(tmp_path, kit):
    load_error(tmp_path, kit, {("tap", "every_sites"): 40.5})


def test_zero_site_width_fails(tmp_path, kit):
    load_error(tmp_path, kit, {("site", "width"): 0.0, ("metal2", "pitch"): 0.0})


# ------------------------------------------------------------------ values for the rule deck

def test_deck_values_command_prints_the_template(row, kit, capsys):
    assert templatefile.main([]) == 0
    words = capsys.readouterr().out.split()
    assert words[0::2] == ["-rd"] * (len(words) // 2)
    printed = dict(word.split("=", 1) for word in words[1::2])
    assert printed == {name: str(value) for name, value in templatefile.deck_values(row, kit)}
    assert printed["rail_width"] == str(row.rail_width) and printed["pin_tracks"] == "2,3,4,5,6"


def test_deck_values_follow_an_edited_template(tmp_path, capsys):
    path = write(tmp_path, edited({("metal1", "rail_width"): 0.27}))
    assert templatefile.main([str(path)]) == 0
    assert "-rd rail_width=0.27 " in capsys.readouterr().out


@pytest.mark.parametrize("text", [None, "kit = [unclosed\n"])
def test_deck_values_command_fails_on_a_missing_or_garbled_template(tmp_path, capsys, text):
    path = tmp_path / "row.toml"
    if text is not None:
        path.write_text(text)
    assert templatefile.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "template: error:" in captured.err
