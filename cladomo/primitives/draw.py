# ----------------------------------------------------------------------------
# draw.py    primitive drawing on a klayout.db cell
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import klayout.db as db

from cladomo.primitives import params
from cladomo.primitives.params import PrimitiveError

DBU = 0.001


def nm(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


class Canvas:
    """A cell with the kit's layers looked up by name."""

    def __init__(self, layout, cell, tech, template):
        self.layout, self.cell, self.tech, self.template = layout, cell, tech, template
        self._index = {}

    def layer(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self._index:
            number, datatype = self.tech.layer(name, purpose)
            self._index[key] = self.layout.layer(number, datatype)
        return self._index[key]

    def rect(self, name, x1, y1, x2, y2, purpose="drawing"):
        self.cell.shapes(self.layer(name, purpose)).insert(box(x1, y1, x2, y2))

    def label(self, name, text, x, y, purpose="text"):
        self.cell.shapes(self.layer(name, purpose)).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def pin(self, net, x1, y1, x2, y2, at=None):
        """Metal1 drawing, pin shape and net label over one rectangle."""
        self.pin_shape(net, [(x1, y1, x2, y2)], at)

    def pin_shape(self, net, boxes, at=None):
        """Metal1 drawing and pin over boxes that merge into one shape, with one label.

        The label is placed at the centre of the first box unless at is given.
        A pin drawn from overlapping boxes is labelled once, because the
        template deck flags a pin shape that holds two labels.
        """
        shape = db.Region()
        for x1, y1, x2, y2 in boxes:
            shape.insert(box(x1, y1, x2, y2))
        pieces = list(shape.merged().each())
        if len(pieces) != 1:
            raise PrimitiveError(f"pin {net}: {len(boxes)} boxes merge into {len(pieces)} shapes, not one")
        x1, y1, x2, y2 = boxes[0]
        x, y = at if at else ((x1 + x2) / 2, (y1 + y2) / 2)
        if not pieces[0].inside(db.Point(nm(x), nm(y))):
            raise PrimitiveError(f"pin {net}: label at ({x:.3f}, {y:.3f}) lies off its pin shape")

        for corners in boxes:
            self.rect("Metal1", *corners)
            self.rect("Metal1", *corners, purpose="pin")
        self.label("Metal1", net, x, y)

    def snap(self, value):
        return snap(value, self.tech.grid)

    def snap_up(self, value):
        return snap_up(value, self.tech.grid)


def snap(value, grid):
    return round(round(value / grid) * grid, 4)


def snap_up(value, grid):
    return round(math.ceil(round(value / grid, 6)) * grid, 4)


def snap_down(value, grid):
    return round(math.floor(round(value / grid, 6)) * grid, 4)


# ------------------------------------------------------------------ contact_row

def contact_count(length, tech, enclosure):
    size, space = tech.rule("Cnt.a"), tech.rule("Cnt.b")
    return int((length - 2 * enclosure + space + 1e-9) // (size + space))


def shortest_row(tech, layer_below):
    """Length of a box that holds one contact with its enclosure at both ends."""
    rule = "Cnt.c" if layer_below == "Activ" else "Cnt.d"
    return round(tech.rule("Cnt.a") + 2 * tech.rule(rule), 4), f"one Cont with its {rule} enclosure at both ends"


def contact_row(canvas, layer_below, x1, y1, x2, y2, vertical=True, count=None, metal=True):
    """A column (or row) of Cont centred in a box on Activ or GatPoly, with Metal1 over it."""
    tech, template = canvas.tech, canvas.template
    owner = "contact_row"
    layer_below = params.choice(owner, "layer below", layer_below, ("Activ", "GatPoly"))
    x1, y1, x2, y2 = (params.coordinate(owner, name, value, tech.grid, template)
                      for name, value in (("x1", x1), ("y1", y1), ("x2", x2), ("y2", y2)))

    # The length is signed, so a box drawn from its far end is refused here.
    params.number(owner, "length", round((y2 - y1) if vertical else (x2 - x1), 4),
                  least=shortest_row(tech, layer_below),
                  most=(template.width(template.tap_every), "the tap spacing of the row template"))
    if count is not None:
        count = params.whole(owner, "count", count)
    enclosure = tech.rule("Cnt.c") if layer_below == "Activ" else tech.rule("Cnt.d")
    size, space = tech.rule("Cnt.a"), tech.rule("Cnt.b")
    across = (x2 - x1) if vertical else (y2 - y1)
    length = (y2 - y1) if vertical else (x2 - x1)
    if across < size - 1e-9:
        raise PrimitiveError(f"contact_row: {across:.3f} um across is under Cnt.a ({size})")
    most = contact_count(length, tech, enclosure)
    count = most if count is None else count
    if count < 1 or count > most:
        raise PrimitiveError(f"contact_row: {count} contacts do not fit in {length:.3f} um "
                             f"(at most {most} with Cnt.a, Cnt.b and {enclosure} enclosure)")
    span = count * size + (count - 1) * space
    centre_across = snap(((x1 + x2) if vertical else (y1 + y2)) / 2, tech.grid)
    start = snap(((y1 + y2) if vertical else (x1 + x2)) / 2 - span / 2, tech.grid)
    cuts = []
    for index in range(count):
        low = start + index * (size + space)
        if vertical:
            cuts.append((centre_across - size / 2, low, centre_across + size / 2, low + size))
        else:
            cuts.append((low, centre_across - size / 2, low + size, centre_across + size / 2))
    for cut in cuts:
        canvas.rect("Cont", *cut)
    endcap = tech.rule("M1.c1")
    if metal:
        if vertical:
            canvas.rect("Metal1", cuts[0][0], cuts[0][1] - endcap, cuts[0][2], cuts[-1][3] + endcap)
        else:
            canvas.rect("Metal1", cuts[0][0] - endcap, cuts[0][1], cuts[-1][2] + endcap, cuts[0][3])
    return cuts


# ------------------------------------------------------------------ mos_stack

@dataclass
class Stack:
    bottom: float
    top: float
    right: float = 0.0
    gates: list = field(default_factory=list)     # (net, left, right)
    gaps: list = field(default_factory=list)      # (net or '', left, right, cuts)

    def gate(self, index):
        return self.gates[index]

    def column(self, index):
        return self.gaps[index]


def gap_length(gaps, index, tech):
    """Length of one diffusion gap: contacted or not, at an end of the strip or between gates."""
    edge = index in (0, len(gaps) - 1)
    if gaps[index]:
        if edge:
            return tech.rule("Cnt.c") + tech.rule("Cnt.a") + tech.rule("Cnt.f")
        return 2 * tech.rule("Cnt.f") + tech.rule("Cnt.a")
    return tech.rule("Act.c") if edge else tech.rule("Gat.b")


def stack_length(gaps, tech):
    """Length of a diffusion strip for the given gaps (net or '' for each gap)."""
    length = (len(gaps) - 1) * tech.rule("Gat.a")
    length += sum(gap_length(gaps, index, tech) for index in range(len(gaps)))
    return round(length, 4)


def finger_band(tech, template, device):
    """Lowest and highest Activ edge of a finger in its band of the row template.

    An nMOS finger starts above the band edge where its GatPoly endcap keeps
    half of Gat.b from the row edge, at which a mirrored row's endcap meets it.
    The pMOS band is held to the same rule at the top edge.
    """
    endcap = tech.rule("Gat.c")
    if device == "nmos":
        bottom = snap_up(max(template.nmos_bottom, template.edge_gatpoly + endcap), tech.grid)
        return bottom, template.nmos_top
    top = snap_down(min(template.pmos_top, template.height - template.edge_gatpoly - endcap), tech.grid)
    return template.pmos_bottom, top


def mos_stack(canvas, device, width, gates, gaps, x, bottom, counts=None, align=None):
    """One diffusion strip with a row of gates and contacts where a net leaves it.

    gates: gate nets in order. gaps: one entry more than gates, the net of each
    diffusion gap, '' where the gap is uncontacted. counts and align give the
    number of contacts in a gap and whether they sit at the 'top' or 'bottom'.
    """
    tech, template = canvas.tech, canvas.template
    owner = "mos_stack"
    device = params.choice(owner, "device", device, ("nmos", "pmos"))
    low, high = finger_band(tech, template, device)
    width = params.on_grid(owner, "finger width", width, tech.grid,
                           most=(round(high - low, 4), f"the widest {device} finger in the band of the row template"))
    x = params.coordinate(owner, "x", x, tech.grid, template)
    bottom = params.coordinate(owner, "bottom", bottom, tech.grid, template)
    gates = params.nets(owner, "gates", gates)
    gaps = params.nets(owner, "gaps", gaps, blank=True)
    if not gates:
        raise PrimitiveError("mos_stack: the gate list is empty")
    if len(gaps) != len(gates) + 1:
        raise PrimitiveError(f"mos_stack: {len(gates)} gates need {len(gates) + 1} diffusion gaps, got {len(gaps)}")
    if not gaps[0] or not gaps[-1]:
        raise PrimitiveError("mos_stack: both ends of the strip must be contacted")
    spacing = template.width(template.tap_every)
    length = stack_length(gaps, tech)
    if length > spacing + 1e-9:
        raise PrimitiveError(f"mos_stack: gates {','.join(gates)} make a {length:g} um strip, "
                             f"over the tap spacing of {spacing:g} um")
    reach = (spacing, "the tap spacing of the row template")
    params.number(owner, "strip end (x + strip length)", x + length, most=reach)
    params.number(owner, "strip top (bottom + finger width)", bottom + width, most=reach)
    if width < tech.rule("Act.a") - 1e-9:
        raise PrimitiveError(f"mos_stack: finger width {width} um is under Act.a ({tech.rule('Act.a')})")
    enclosure = tech.rule("Cnt.c")
    least = tech.rule("Cnt.a") + 2 * enclosure
    if width < least - 1e-9:
        raise PrimitiveError(f"mos_stack: finger width {width} um cannot hold a contact "
                             f"(Cnt.a + 2 Cnt.c = {least})")
    last = len(gaps) - 1
    counts = {params.whole(owner, "counts gap", index, least=0, most=last): params.whole(owner, "counts", count)
              for index, count in (counts or {}).items()}
    align = {params.whole(owner, "align gap", index, least=0, most=last): side
             for index, side in (align or {}).items()}
    most = contact_count(width, tech, enclosure)
    for index, count in counts.items():
        if not gaps[index] or not 1 <= count <= most:
            raise PrimitiveError(f"mos_stack: {count} contacts in gap {index} do not fit a {width} um finger")
    for index, side in align.items():
        if side not in ("top", "bottom") or index not in counts:
            raise PrimitiveError(f"mos_stack: gap {index} aligns its contacts to {side!r} without a count")

    gate_length = tech.rule("Gat.a")
    endcap = tech.rule("Gat.c")
    top = round(bottom + width, 4)
    stack = Stack(bottom=bottom, top=top)
    position = x
    for index, net in enumerate(gaps):
        gap = gap_length(gaps, index, tech)
        left, right = round(position, 4), round(position + gap, 4)
        cuts = []
        if net:
            if index == 0:
                column = (right - tech.rule("Cnt.f") - tech.rule("Cnt.a"), right - tech.rule("Cnt.f"))
            elif index == len(gaps) - 1:
                column = (left + tech.rule("Cnt.f"), left + tech.rule("Cnt.f") + tech.rule("Cnt.a"))
            else:
                column = (left + tech.rule("Cnt.f"), right - tech.rule("Cnt.f"))
            count = counts.get(index)
            low, high = bottom, top
            if count:
                span = 2 * enclosure + count * tech.rule("Cnt.a") + (count - 1) * tech.rule("Cnt.b")
                if align.get(index) == "top":
                    low = top - span
                elif align.get(index) == "bottom":
                    high = bottom + span
            cuts = contact_row(canvas, "Activ", column[0], low, column[1], high, count=count)
        stack.gaps.append((net, left, right, cuts))
        position += gap
        if index < len(gates):
            gate_left = round(position, 4)
            canvas.rect("GatPoly", gate_left, bottom - endcap, gate_left + gate_length, top + endcap)
            stack.gates.append((gates[index], gate_left, round(gate_left + gate_length, 4)))
            position += gate_length
    stack.right = round(position, 4)
    canvas.rect("Activ", x, bottom, stack.right, top)
    return stack


# ------------------------------------------------------------------ rail_segment

def rail_segment(canvas, net, sites):
    """A Metal1 rail of the template width along the cell, with pin and label."""
    template = canvas.template
    sites = params.sites("rail_segment", sites, template)
    net = params.choice("rail_segment", "net", net, ("VDD", "VSS"))
    width = template.width(sites)
    half = template.rail_width / 2
    y = template.height if net == "VDD" else 0.0
    canvas.pin(net, 0, y - half, width, y + half, at=(width / 2, y))
    return (0, y - half, width, y + half)


# ------------------------------------------------------------------ tap_strip

def tap_size(tech, template, sites):
    """Activ boxes of the ptap and ntap of a tap strip, or an error below the kit's minimum."""
    sites = params.sites("tap_strip", sites, template)
    width = template.width(sites)
    # The ntap keeps pSD.d1 from the pSD that neighbours extend into the strip.
    margin_n = snap(max(template.edge_activ, template.psd_side_extension + tech.rule("pSD.d1"),
                        tech.rule("NW.e") - template.nwell_side_extension), tech.grid)

    # The ptap implant keeps pSD.b from a mirrored strip and pSD.d from a neighbour's nMOS.
    implant = snap(max(tech.rule("pSD.b") / 2, tech.rule("pSD.d") - template.edge_activ), tech.grid)
    margin_p = round(implant + tech.rule("pSD.c1"), 4)
    least = tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c")
    ntap = (margin_n, template.pmos_bottom, width - margin_n, template.pmos_top)
    ptap = (margin_p, template.nmos_bottom, width - margin_p, template.nmos_top)
    for name, (x1, y1, x2, y2) in (("ntap", ntap), ("ptap", ptap)):
        across = round(x2 - x1, 4)
        if across < least - 1e-9 or across < tech.rule("Act.a") - 1e-9 or across * (y2 - y1) < tech.rule("Act.d") - 1e-9:
            raise PrimitiveError(f"tap_strip: sites = {sites} leaves a {across:.3f} um {name}, "
                                 f"under the {least:g} um that holds a contact with Cnt.c")
    return ptap, ntap


def tap_strip(canvas, sites):
    """A ptap in the nMOS band and an ntap in the pMOS band, each strapped to its rail."""
    tech, template = canvas.tech, canvas.template
    ptap, ntap = tap_size(tech, template, sites)

    # substrate tie
    canvas.rect("Activ", *ptap)
    enclosure = tech.rule("pSD.c1")
    canvas.rect("pSD", ptap[0] - enclosure, ptap[1] - enclosure, ptap[2] + enclosure, ptap[3] + enclosure)
    columns = max(1, contact_count(ptap[2] - ptap[0], tech, tech.rule("Cnt.c")))
    straps = []
    for x1, x2 in _columns(ptap[0], ptap[2], columns, tech):
        cuts = contact_row(canvas, "Activ", x1, ptap[1], x2, ptap[3], metal=False)
        straps.append((x1, -template.rail_width / 2, x2, cuts[-1][3] + tech.rule("M1.c1")))

    # well tie
    canvas.rect("Activ", *ntap)
    columns = max(1, contact_count(ntap[2] - ntap[0], tech, tech.rule("Cnt.c")))
    for x1, x2 in _columns(ntap[0], ntap[2], columns, tech):
        cuts = contact_row(canvas, "Activ", x1, ntap[1], x2, ntap[3], metal=False)
        straps.append((x1, cuts[0][1] - tech.rule("M1.c1"), x2, template.height + template.rail_width / 2))
    for strap in straps:
        canvas.rect("Metal1", *strap)
    return ptap, ntap


def _columns(x1, x2, count, tech):
    size, space = tech.rule("Cnt.a"), tech.rule("Cnt.b")
    span = count * size + (count - 1) * space
    start = snap((x1 + x2) / 2 - span / 2, tech.grid)
    return [(start + index * (size + space), start + index * (size + space) + size) for index in range(count)]


# ------------------------------------------------------------------ cell frame

def frame(canvas, sites, psd=True):
    """Rails, wells, implant, DigiBnd and boundary common to every row cell."""
    tech, template = canvas.tech, canvas.template
    sites = params.sites("frame", sites, template)
    width = template.width(sites)
    height = template.height
    rail_segment(canvas, "VSS", sites)
    rail_segment(canvas, "VDD", sites)
    side = template.nwell_side_extension
    canvas.rect("NWell", -side, template.nwell_edge, width + side, height + template.nwell_top_extension)
    if psd:
        side = template.psd_side_extension
        canvas.rect("pSD", -side, template.psd_edge, width + side, height)
    canvas.rect("DigiBnd", 0, 0, width, height)
    canvas.rect("prBoundary", 0, 0, width, height, "boundary")
    return width
