# ----------------------------------------------------------------------------
# params.py    parameter checks for primitives and cells
# ----------------------------------------------------------------------------

import math

TOLERANCE = 1e-6


class PrimitiveError(ValueError):
    """A primitive was asked for a size or shape the kit does not allow."""


# ------------------------------------------------------------------ helpers

def _limit(bound):
    """A bound given as a value or as (value, what sets it)."""
    if isinstance(bound, tuple):
        return bound
    return bound, None


def _text(value, unit):
    return f"{value:g} {unit}".rstrip()


def _bounds(owner, name, value, least, most, unit):
    for bound, word in ((least, "under"), (most, "over")):
        if bound is None:
            continue
        limit, basis = _limit(bound)
        broken = value < limit - TOLERANCE if word == "under" else value > limit + TOLERANCE
        if broken:
            source = f" ({basis})" if basis else ""
            raise PrimitiveError(f"{owner}: {name} = {_text(value, unit)} is {word} the limit of "
                                 f"{_text(limit, unit)}{source}")


# ------------------------------------------------------------------ numbers

def number(owner, name, value, least=None, most=None, unit="um"):
    """A finite float; a plain numeric string is converted."""
    original = value
    if isinstance(value, str):
        try:
            value = float(value.strip())
        except ValueError:
            raise PrimitiveError(f"{owner}: {name} = {original!r} is not a number") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PrimitiveError(f"{owner}: {name} = {original!r} is not a number")
    try:
        value = float(value)
    except OverflowError:
        value = math.inf
    if not math.isfinite(value):
        raise PrimitiveError(f"{owner}: {name} = {original!r} is not a finite number")
    _bounds(owner, name, value, least, most, unit)
    return value


def whole(owner, name, value, least=None, most=None, unit=""):
    """An int from an int, a whole float or a plain numeric string."""
    converted = number(owner, name, value, unit=unit)
    if abs(converted - round(converted)) > TOLERANCE:
        raise PrimitiveError(f"{owner}: {name} = {value!r} is not a whole number")
    converted = int(round(converted))
    _bounds(owner, name, converted, least, most, unit)
    return converted


def on_grid(owner, name, value, grid, least=None, most=None):
    """A finite length in um that lies on the kit's grid."""
    converted = number(owner, name, value)
    if abs(converted / grid - round(converted / grid)) > TOLERANCE:
        raise PrimitiveError(f"{owner}: {name} = {converted:g} um is off the {grid:g} um grid of the kit")
    _bounds(owner, name, converted, least, most, "um")
    return converted


def coordinate(owner, name, value, grid, template):
    """A position in um on the kit's grid, no further from the origin than the tap spacing."""
    reach = (template.width(template.tap_every), "the tap spacing of the row template")
    return on_grid(owner, name, value, grid, least=(-reach[0], reach[1]), most=reach)


def sites(owner, value, template, name="sites"):
    """A cell or strip width in sites, from 1 to the template's tap spacing."""
    count = whole(owner, name, value)
    if count < 1:
        raise PrimitiveError(f"{owner}: {name} = {count} is under the least width of 1 site")
    if count > template.tap_every:
        raise PrimitiveError(f"{owner}: {name} = {count} is over the tap spacing of {template.tap_every} sites")
    return count


# ------------------------------------------------------------------ names

def choice(owner, name, value, choices):
    if not isinstance(value, str) or value not in choices:
        raise PrimitiveError(f"{owner}: {name} must be {' or '.join(choices)}, not {value!r}")
    return value


def nets(owner, name, values, blank=False):
    """Net names in order, from a list or from comma-separated text.

    blank allows an empty entry, which marks an uncontacted diffusion gap.
    Text entries are stripped; list entries must already be bare names.
    """
    if isinstance(values, str):
        values = [value.strip() for value in values.split(",")]
    if not isinstance(values, (list, tuple)):
        raise PrimitiveError(f"{owner}: {name} = {values!r} is not a list of net names")
    names = []
    for position, value in enumerate(values, start=1):
        if not isinstance(value, str):
            raise PrimitiveError(f"{owner}: {name} entry {position} = {value!r} is not a net name")
        if not value and not blank:
            raise PrimitiveError(f"{owner}: {name} entry {position} is blank; every entry must name a net")
        if any(character.isspace() or character == "," for character in value):
            raise PrimitiveError(f"{owner}: {name} entry {position} = {value!r} is not a net name")
        names.append(value)
    return names
