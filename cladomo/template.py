# ----------------------------------------------------------------------------
# template.py    row template loader and its rule checks
# ----------------------------------------------------------------------------

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from cladomo import tech as techfile

DEFAULT = Path(__file__).resolve().parent.parent / "template" / "cladomo_row.toml"

# ------------------------------------------------------------------ schema

NUMBERS = {
    "site":         ["width", "height"],
    "metal1":       ["pitch", "rail_width"],
    "metal2":       ["offset", "pitch"],
    "nwell":        ["edge", "top_extension", "side_extension"],
    "psd":          ["edge", "side_extension"],
    "nmos":         ["bottom", "top"],
    "pmos":         ["bottom", "top"],
    "gate_contact": ["low", "high"],
    "edge":         ["activ", "gatpoly", "metal1"],
    "tap":          ["every_sites"],
}
TEXTS = {"site": ["name"], "tap": ["cell"]}
LISTS = {"metal1": ["pin_tracks"]}


class TemplateError(Exception):
    """The row template is missing, garbled or breaks a kit rule."""


@dataclass(frozen=True)
class Template:
    path: Path
    kit: str
    site_name: str
    site_width: float
    height: float
    m1_pitch: float
    rail_width: float
    pin_tracks: tuple
    m2_offset: float
    m2_pitch: float
    nwell_edge: float
    nwell_top_extension: float
    nwell_side_extension: float
    psd_edge: float
    psd_side_extension: float
    nmos_bottom: float
    nmos_top: float
    pmos_bottom: float
    pmos_top: float
    gate_low: float
    gate_high: float
    edge_activ: float
    edge_gatpoly: float
    edge_metal1: float
    tap_cell: str
    tap_every: int

    @property
    def m1_tracks(self):
        """Metal1 tracks of the row, rails included."""
        return int(round(self.height / self.m1_pitch)) + 1

    def m1_track(self, index):
        return round(index * self.m1_pitch, 4)

    def m2_track(self, index):
        return round(self.m2_offset + index * self.m2_pitch, 4)

    def width(self, sites):
        return round(sites * self.site_width, 4)


# ------------------------------------------------------------------ reading

def _value(data, section, key, kind):
    if section not in data or not isinstance(data[section], dict):
        raise TemplateError(f"template has no [{section}] table")
    if key not in data[section]:
        raise TemplateError(f"template [{section}] has no key {key}")
    value = data[section][key]
    if kind == "number":
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TemplateError(f"template [{section}] {key} = {value!r} is not a number")
    elif kind == "text":
        if not isinstance(value, str) or not value:
            raise TemplateError(f"template [{section}] {key} = {value!r} is not a name")
    elif not isinstance(value, list) or not all(isinstance(item, int) and not isinstance(item, bool) for item in value):
        raise TemplateError(f"template [{section}] {key} = {value!r} is not a list of track numbers")
    return value


def read(path=DEFAULT):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"template file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TemplateError(f"template file {path} is garbled: {error}") from error
    if not isinstance(data.get("kit"), str):
        raise TemplateError("template has no kit name")
    for sections, kind in ((NUMBERS, "number"), (TEXTS, "text"), (LISTS, "list")):
        for section, keys in sections.items():
            for key in keys:
                _value(data, section, key, kind)
    return data


def load(path=DEFAULT, tech=None, pdk_root=None):
    """Read the template and stop on any value that breaks a kit rule it depends on."""
    data = read(path)
    tech = tech or techfile.load(data["kit"], pdk_root)
    if tech.kit != data["kit"]:
        raise TemplateError(f"template names kit {data['kit']} but the rules are of {tech.kit}")
    template = Template(
        path=Path(path), kit=data["kit"],
        site_name=data["site"]["name"], site_width=data["site"]["width"], height=data["site"]["height"],
        m1_pitch=data["metal1"]["pitch"], rail_width=data["metal1"]["rail_width"],
        pin_tracks=tuple(data["metal1"]["pin_tracks"]),
        m2_offset=data["metal2"]["offset"], m2_pitch=data["metal2"]["pitch"],
        nwell_edge=data["nwell"]["edge"], nwell_top_extension=data["nwell"]["top_extension"],
        nwell_side_extension=data["nwell"]["side_extension"],
        psd_edge=data["psd"]["edge"], psd_side_extension=data["psd"]["side_extension"],
        nmos_bottom=data["nmos"]["bottom"], nmos_top=data["nmos"]["top"],
        pmos_bottom=data["pmos"]["bottom"], pmos_top=data["pmos"]["top"],
        gate_low=data["gate_contact"]["low"], gate_high=data["gate_contact"]["high"],
        edge_activ=data["edge"]["activ"], edge_gatpoly=data["edge"]["gatpoly"], edge_metal1=data["edge"]["metal1"],
        tap_cell=data["tap"]["cell"], tap_every=_whole(data["tap"]["every_sites"], "[tap] every_sites"),
    )
    problems = check(template, tech)
    if problems:
        raise TemplateError("template breaks kit rules:\n  " + "\n  ".join(problems))
    return template


def _whole(value, name):
    if float(value) != int(value):
        raise TemplateError(f"template {name} = {value} is not a whole number")
    return int(value)


# ------------------------------------------------------------------ rule checks

def _on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


def check(t, tech):
    """Every broken rule, as a sentence naming the rule."""
    rule = tech.rule
    eps = 1e-9
    problems = []

    def need(ok, text):
        if not ok:
            problems.append(text)

    # grid and track geometry
    for name in ("site_width", "height", "m1_pitch", "rail_width", "m2_offset", "m2_pitch", "nwell_edge",
                 "nwell_top_extension", "nwell_side_extension", "psd_edge", "psd_side_extension",
                 "nmos_bottom", "nmos_top", "pmos_bottom", "pmos_top", "gate_low", "gate_high",
                 "edge_activ", "edge_gatpoly", "edge_metal1"):
        need(_on_grid(getattr(t, name), tech.grid), f"{name} = {getattr(t, name)} is off the {tech.grid} um grid")
    need(abs(t.site_width - t.m2_pitch) < eps, f"site width {t.site_width} is not the Metal2 pitch {t.m2_pitch}")
    need(t.site_width > 0 and t.height > 0 and t.m1_pitch > 0, "site width, row height and Metal1 pitch must be positive")
    pitches = t.height / t.m1_pitch if t.m1_pitch > 0 else 0
    need(abs(pitches - round(pitches)) < 1e-6, f"row height {t.height} is not a whole number of Metal1 pitches of {t.m1_pitch}")
    last = t.m1_tracks - 1
    need(len(t.pin_tracks) > 0, "pin tracks are empty")
    need(len(set(t.pin_tracks)) == len(t.pin_tracks), f"pin tracks {list(t.pin_tracks)} name a track twice")
    need(all(0 < track < last for track in t.pin_tracks),
         f"pin tracks {list(t.pin_tracks)} must lie between the rail tracks 0 and {last}")
    need(abs(t.m2_offset - t.site_width / 2) < eps,
         f"Metal2 tracks must lie on the site centres (offset {t.site_width / 2}), not at {t.m2_offset}")
    need(t.tap_every > 0, "tap spacing must be at least one site")
    reach = min(rule("LU.a"), rule("LU.b"))
    need(t.tap_every * t.site_width <= reach + eps,
         f"tap spacing of {t.tap_every} sites ({t.tap_every * t.site_width:.2f} um) is over LU.a and LU.b ({reach} um)")
    for name in ("nwell_top_extension", "nwell_side_extension", "psd_side_extension"):
        need(getattr(t, name) >= 0, f"{name} = {getattr(t, name)} is negative, so abutted wells or implants part")

    # rails
    landing = rule("V1.a") + 2 * rule("V1.c")
    need(t.rail_width >= rule("M1.a") - eps, f"rail width {t.rail_width} is under M1.a ({rule('M1.a')})")
    need(t.rail_width < rule("M1.e_w") - eps,
         f"rail width {t.rail_width} is not under the wide-metal width of M1.e ({rule('M1.e_w')})")
    clear = t.m1_pitch - landing / 2 - t.rail_width / 2
    need(clear >= rule("M1.b") - eps,
         f"rail leaves {clear:.3f} um to a Via1 landing on track 1, under M1.b ({rule('M1.b')})")

    # bands against the wells and implants
    need(t.nmos_bottom < t.nmos_top < t.nwell_edge < t.pmos_bottom < t.pmos_top < t.height,
         "bands and NWell edge are out of order")
    need(t.pmos_bottom - t.nwell_edge >= rule("NW.c") - eps,
         f"pMOS band is {t.pmos_bottom - t.nwell_edge:.3f} um inside the NWell edge, under NW.c ({rule('NW.c')})")
    need(t.nwell_edge - t.nmos_top >= rule("NW.d") - eps,
         f"nMOS band is {t.nwell_edge - t.nmos_top:.3f} um from the NWell edge, under NW.d ({rule('NW.d')})")
    need(t.pmos_bottom - t.psd_edge >= rule("pSD.i") - eps,
         f"pMOS band is {t.pmos_bottom - t.psd_edge:.3f} um inside the pSD edge, under pSD.i ({rule('pSD.i')})")
    need(t.psd_edge - t.nmos_top >= rule("pSD.j") - eps,
         f"nMOS band is {t.psd_edge - t.nmos_top:.3f} um from the pSD edge, under pSD.j ({rule('pSD.j')})")
    need(t.height - t.pmos_top >= rule("pSD.i") - eps,
         f"pMOS band ends {t.height - t.pmos_top:.3f} um under the top edge, under pSD.i ({rule('pSD.i')})")
    need(t.nwell_top_extension + (t.height - t.pmos_top) >= rule("NW.c") - eps, "NWell top extension under NW.c")
    need(t.nwell_side_extension + t.edge_activ >= rule("NW.c") - eps,
         f"NWell side extension leaves a pMOS finger under NW.c ({rule('NW.c')}) in a lone cell")
    need(t.psd_side_extension + t.edge_activ >= rule("pSD.c") - eps,
         f"pSD side extension leaves a pMOS finger under pSD.c ({rule('pSD.c')}) in a lone cell")

    # bands facing across a shared rail
    need(2 * t.nmos_bottom >= rule("Act.b") - eps,
         f"nMOS bands across the VSS rail are {2 * t.nmos_bottom:.3f} um apart, under Act.b ({rule('Act.b')})")
    need(2 * (t.height - t.pmos_top) >= rule("Act.b") - eps,
         f"pMOS bands across the VDD rail are {2 * (t.height - t.pmos_top):.3f} um apart, under Act.b ({rule('Act.b')})")
    need(t.nmos_top - t.nmos_bottom >= rule("Act.a") - eps, "nMOS band is under Act.a")
    need(t.pmos_top - t.pmos_bottom >= rule("Act.a") - eps, "pMOS band is under Act.a")

    # gate contacts between the bands
    contact, pad = rule("Cnt.a"), rule("Cnt.a") + 2 * rule("Cnt.d")
    need(t.gate_low - contact / 2 - t.nmos_top >= rule("Cnt.e") - eps,
         f"low gate contact is under Cnt.e ({rule('Cnt.e')}) from the nMOS band")
    need(t.pmos_bottom - t.gate_high - contact / 2 >= rule("Cnt.e") - eps,
         f"high gate contact is under Cnt.e ({rule('Cnt.e')}) from the pMOS band")
    need(t.gate_low - pad / 2 - t.nmos_top >= rule("Gat.d") - eps,
         f"low gate pad is under Gat.d ({rule('Gat.d')}) from the nMOS band")
    need(t.pmos_bottom - t.gate_high - pad / 2 >= rule("Gat.d") - eps,
         f"high gate pad is under Gat.d ({rule('Gat.d')}) from the pMOS band")
    need(t.gate_high - t.gate_low - pad >= rule("Gat.b") - eps,
         f"gate pads at {t.gate_low} and {t.gate_high} are under Gat.b ({rule('Gat.b')}) apart")

    # cell edges
    need(2 * t.edge_activ >= rule("Act.b") - eps, f"Activ edge margin is under half of Act.b ({rule('Act.b')})")
    need(2 * t.edge_gatpoly >= rule("Gat.b") - eps, f"GatPoly edge margin is under half of Gat.b ({rule('Gat.b')})")
    need(2 * t.edge_metal1 >= rule("M1.b") - eps, f"Metal1 edge margin is under half of M1.b ({rule('M1.b')})")
    return problems


# ------------------------------------------------------------------ rule deck values

def deck_values(template, tech):
    """Name and text of every value that the template rule deck takes as -rd."""
    def layer(name, purpose):
        number, datatype = tech.layer(name, purpose)
        return f"{number}/{datatype}"

    return [
        ("site_width",     template.site_width),
        ("row_height",     template.height),
        ("rail_width",     template.rail_width),
        ("m1_pitch",       template.m1_pitch),
        ("pin_tracks",     ",".join(str(track) for track in template.pin_tracks)),
        ("m2_offset",      template.m2_offset),
        ("m2_pitch",       template.m2_pitch),
        ("grid",           tech.grid),
        ("via1_size",      tech.rule("V1.a")),
        ("via1_enclosure", tech.rule("V1.c")),
        ("via1_endcap",    tech.rule("V1.c1")),
        ("metal1",         layer("Metal1", "drawing")),
        ("metal1_pin",     layer("Metal1", "pin")),
        ("metal1_text",    layer("Metal1", "text")),
        ("boundary",       layer("prBoundary", "boundary")),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cladomo.template",
                                     description="Print the row template's values as KLayout -rd arguments.")
    parser.add_argument("template", nargs="?", default=str(DEFAULT))
    args = parser.parse_args(argv)
    try:
        template = load(args.template)
        values = deck_values(template, techfile.load(template.kit))
    except (TemplateError, techfile.TechError) as error:
        print(f"template: error: {error}", file=sys.stderr)
        return 1
    print(" ".join(f"-rd {name}={value}" for name, value in values))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
