# ----------------------------------------------------------------------------
# generators.py    release 1 cell layouts from the primitives
# ----------------------------------------------------------------------------

from cladomo.primitives import params
from cladomo.primitives.draw import PrimitiveError, finger_band, frame, mos_stack, stack_length, tap_strip


# ------------------------------------------------------------------ device bands

def finger(canvas, owner, device, width=None):
    """Bottom edge and width of a finger placed against its rail; the widest by default."""
    bottom, top = finger_band(canvas.tech, canvas.template, device)
    widest = round(top - bottom, 4)
    if width is None:
        width = widest
    width = params.on_grid(owner, "nwidth" if device == "nmos" else "pwidth", width, canvas.tech.grid)
    if width > widest + 1e-9:
        raise PrimitiveError(f"{owner}: {device} finger of {width} um is wider than the {widest} um that the "
                             f"template's band leaves ({bottom} to {top} um)")
    if device == "nmos":
        return bottom, width
    return round(top - width, 4), width


# ------------------------------------------------------------------ pins and gate contacts

def landing(canvas, column, track, vertical=False):
    """Metal1 box that holds a Via1 with its enclosure and endcap on a track crossing."""
    tech, template = canvas.tech, canvas.template
    if track not in template.pin_tracks:
        raise PrimitiveError(f"a pin landing on Metal1 track {track} is not on the template's "
                             f"pin tracks {list(template.pin_tracks)}")
    x, y = template.m2_track(column), template.m1_track(track)
    via, side, end = tech.rule("V1.a"), tech.rule("V1.c"), tech.rule("V1.c1")
    across, along = via / 2 + side, via / 2 + end
    if vertical:
        return (x - across, y - along, x + across, y + along)
    return (x - along, y - across, x + along, y + across)


def gate_pad(canvas, gate, level, toward):
    """A GatPoly pad with one contact beside a gate, at the low or high contact window end."""
    tech, template = canvas.tech, canvas.template
    contact, enclosure = tech.rule("Cnt.a"), tech.rule("Cnt.d")
    size = contact + 2 * enclosure
    y = template.gate_low if level == "low" else template.gate_high
    _, left, right = gate
    if toward == "left":
        x1, x2 = right - size, right
    else:
        x1, x2 = left, left + size
    canvas.rect("GatPoly", x1, y - size / 2, x2, y + size / 2)
    cut = (x1 + enclosure, y - contact / 2, x2 - enclosure, y + contact / 2)
    canvas.rect("Cont", *cut)
    return cut


def pad_offset(tech, toward):
    """Contact left edge of a gate pad, from the gate's left edge."""
    if toward == "left":
        return tech.rule("Gat.a") - tech.rule("Cnt.d") - tech.rule("Cnt.a")
    return tech.rule("Cnt.d")


def join_poly(canvas, gate, y1, y2):
    _, left, right = gate
    canvas.rect("GatPoly", left, min(y1, y2), right, max(y1, y2))


def span(*boxes):
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def check_width(canvas, sites, right):
    limit = canvas.template.width(sites) - canvas.template.edge_activ
    if right > limit + 1e-9:
        raise PrimitiveError(f"devices end at {right:.3f} um, past the {limit:.3f} um that the cell edge allows")


def check_space(canvas, low, high, what):
    """Metal1 space between two edges, low below or left of high."""
    if high - low < canvas.tech.rule("M1.b") - 1e-9:
        raise PrimitiveError(f"{what}: {high - low:.3f} um of Metal1 space, under M1.b ({canvas.tech.rule('M1.b')})")


def place(canvas, sites, length, least=None, most=None):
    """Left end of a strip: centred, then moved into [least, most]."""
    template = canvas.template
    width = template.width(sites)
    low = template.edge_activ if least is None else max(least, template.edge_activ)
    high = width - template.edge_activ - length
    if most is not None:
        high = min(high, most)
    if low > high + 1e-9:
        raise PrimitiveError(f"a {length:.3f} um strip has no legal place in {sites} sites "
                             f"(from {low:.3f} to {high:.3f} um)")
    return canvas.snap_up(min(max((width - length) / 2, low), high))


def strap_down(canvas, cuts):
    canvas.rect("Metal1", cuts[0][0], 0, cuts[0][2], cuts[-1][3] + canvas.tech.rule("M1.c1"))


def strap_up(canvas, cuts):
    canvas.rect("Metal1", cuts[0][0], cuts[0][1] - canvas.tech.rule("M1.c1"), cuts[0][2], canvas.template.height)


# ------------------------------------------------------------------ clFILL

def fill(canvas, sites):
    sites = params.sites("clFILL", sites, canvas.template)
    frame(canvas, sites)


# ------------------------------------------------------------------ clTAP

def tap(canvas, sites=2):
    sites = params.sites("clTAP", sites, canvas.template)
    tap_strip(canvas, sites)
    frame(canvas, sites, psd=False)


# ------------------------------------------------------------------ clINV_2

def inverter(canvas, sites=4, nwidth=None, pwidth=None):
    tech, template = canvas.tech, canvas.template
    sites = params.sites("clINV_2", sites, template)
    m1_end = tech.rule("M1.c1")
    nbottom, nwidth = finger(canvas, "clINV_2", "nmos", nwidth)
    pbottom, pwidth = finger(canvas, "clINV_2", "pmos", pwidth)
    gaps = ["VSS", "Y", "VSS"]
    x = place(canvas, sites, stack_length(gaps, tech))
    n = mos_stack(canvas, "nmos", nwidth, ["A", "A"], gaps, x, nbottom)
    p = mos_stack(canvas, "pmos", pwidth, ["A", "A"], ["VDD", "Y", "VDD"], x, pbottom)
    check_width(canvas, sites, n.right)
    endcap = tech.rule("Gat.c")
    for index in range(2):
        join_poly(canvas, n.gate(index), n.top + endcap, p.bottom - endcap)

    # A: strap across both gates, contact left of the first
    contact, enclosure = tech.rule("Cnt.a"), tech.rule("Cnt.d")
    pad = contact + 2 * enclosure
    low = template.gate_low
    cut_left = n.column(0)[3][0][0]
    canvas.rect("GatPoly", cut_left - enclosure, low - pad / 2, n.gate(1)[2], low + pad / 2)
    cut = (cut_left, low - contact / 2, cut_left + contact, low + contact / 2)
    canvas.rect("Cont", *cut)
    a_land = landing(canvas, 0, 3)
    canvas.pin("A", *span(a_land, (cut[0], cut[1], cut[2] + m1_end, cut[3])))

    # rails
    strap_down(canvas, n.column(0)[3])
    strap_down(canvas, n.column(2)[3])
    strap_up(canvas, p.column(0)[3])
    strap_up(canvas, p.column(2)[3])

    # Y
    ncut, pcut = n.column(1)[3], p.column(1)[3]
    y_land = landing(canvas, 2, 4)
    canvas.pin_shape("Y", [(ncut[0][0], ncut[0][1] - m1_end, ncut[0][2], pcut[-1][3] + m1_end),
                           (ncut[0][0], y_land[1], y_land[2], y_land[3])])
    frame(canvas, sites)


# ------------------------------------------------------------------ clTIE

def tie(canvas, sites=4, nwidth=0.52, pwidth=0.74):
    """HI and LO, each output gate set by a diode-connected device of the other type.

    Poly column PG gates the LO nMOS and the pMOS diode, column NG the nMOS
    diode and the HI pMOS, so each gate net has one stable level.
    """
    tech, template = canvas.tech, canvas.template
    sites = params.sites("clTIE", sites, template)
    m1_end = tech.rule("M1.c1")
    endcap = tech.rule("Gat.c")
    nbottom, nwidth = finger(canvas, "clTIE", "nmos", nwidth)
    pbottom, pwidth = finger(canvas, "clTIE", "pmos", pwidth)
    ngaps, pgaps = ["LO", "VSS", "NG"], ["PG", "VDD", "HI"]
    lo_land = landing(canvas, 0, 3)
    hi_land = landing(canvas, 2, 6, vertical=True)

    # The LO contact column must meet its landing, so the strip starts no
    # further right than the landing's right edge less a contact.
    most = lo_land[2] - tech.rule("Cnt.c") - tech.rule("Cnt.a")
    x = place(canvas, sites, stack_length(ngaps, tech), most=most)
    n = mos_stack(canvas, "nmos", nwidth, ["PG", "NG"], ngaps, x, nbottom)
    p = mos_stack(canvas, "pmos", pwidth, ["PG", "NG"], pgaps, x, pbottom)
    check_width(canvas, sites, n.right)
    for index in range(2):
        join_poly(canvas, n.gate(index), n.top + endcap, p.bottom - endcap)

    # PG: pad at the high end, tied to the pMOS diode's drain
    pg_cut = gate_pad(canvas, n.gate(0), "high", "left")
    pg_col = p.column(0)[3]
    canvas.rect("Metal1", pg_col[0][0], pg_cut[1] - m1_end, pg_cut[2], pg_cut[3] + m1_end)
    canvas.rect("Metal1", pg_col[0][0], pg_cut[1] - m1_end, pg_col[0][2], pg_col[-1][3] + m1_end)

    # NG: pad at the low end, tied to the nMOS diode's drain
    ng_cut = gate_pad(canvas, n.gate(1), "low", "right")
    ng_col = n.column(2)[3]
    canvas.rect("Metal1", ng_cut[0], ng_col[0][1] - m1_end, ng_col[0][2], ng_cut[3] + m1_end)

    # LO: nMOS drain up to its landing
    lo_col = n.column(0)[3]
    canvas.pin("LO", *span(lo_land, (lo_col[0][0], lo_col[0][1] - m1_end, lo_col[0][2], lo_land[3])))
    check_space(canvas, lo_land[3], pg_cut[1] - m1_end, "clTIE: LO landing below the PG pad")

    # HI: pMOS drain widened over its landing
    hi_col = p.column(2)[3]
    canvas.pin("HI", *span(hi_land, (hi_col[0][0], hi_col[0][1] - m1_end, hi_col[0][2], hi_col[-1][3] + m1_end)))

    # rails
    strap_down(canvas, n.column(1)[3])
    vdd_col = p.column(1)[3]
    strap_up(canvas, vdd_col)
    check_space(canvas, pg_cut[2], vdd_col[0][0], "clTIE: PG pad beside the VDD strap")
    frame(canvas, sites)


# ------------------------------------------------------------------ clDAND2

def domino_and2(canvas, sites=5, nwidth=None, pwidth=None):
    """Footed domino AND2 with every pin in its own Metal2 column.

    Pins: A on column 1 and B on column 2 (tracks 3 and 4), CK on column 3
    (track 3), Y on column 4. The dynamic node runs up the left edge and
    across above track 4, so column 0 carries no pin.
    """
    tech, template = canvas.tech, canvas.template
    sites = params.sites("clDAND2", sites, template)
    m1_end = tech.rule("M1.c1")
    m1_width = tech.rule("M1.a")
    space = tech.rule("M1.b")
    endcap = tech.rule("Gat.c")
    nbottom, nwidth = finger(canvas, "clDAND2", "nmos", nwidth)
    pbottom, pwidth = finger(canvas, "clDAND2", "pmos", pwidth)
    ngaps = ["X", "", "", "VSS", "Y"]
    length = stack_length(ngaps, tech)
    a_land = landing(canvas, 1, 3)
    b_land = landing(canvas, 2, 4)
    ck_land = landing(canvas, 3, 3)
    y_land = landing(canvas, 4, 4, vertical=True)

    # Strip place: the A contact clears the dynamic node run on the left, and
    # the Y contact column clears the CK landing on the right.
    run_left = template.edge_metal1
    end_gap = tech.rule("Cnt.c") + tech.rule("Cnt.a") + tech.rule("Cnt.f")
    to_a_cut = end_gap + pad_offset(tech, "left")
    to_y_cut = length - tech.rule("Cnt.c") - tech.rule("Cnt.a")
    least = max(run_left + m1_width + space + m1_end - to_a_cut, ck_land[2] + space - to_y_cut)
    x = place(canvas, sites, length, least=least)
    n = mos_stack(canvas, "nmos", nwidth, ["A", "B", "CK", "X"], ngaps, x, nbottom)
    check_width(canvas, sites, n.right)

    # pMOS strip starts left of the CK column so that CK and X share their poly
    p_left = canvas.snap(n.gate(2)[1] - end_gap)
    p = mos_stack(canvas, "pmos", pwidth, ["CK", "X"], ["X", "VDD", "Y"], p_left, pbottom,
                  counts={1: 2}, align={1: "top"})
    if abs(p.gate(0)[1] - n.gate(2)[1]) > 1e-6 or abs(p.gate(1)[1] - n.gate(3)[1]) > 1e-6:
        raise PrimitiveError("clDAND2: pMOS and nMOS gate columns do not line up")
    for index in (2, 3):
        join_poly(canvas, n.gate(index), n.top + endcap, p.bottom - endcap)

    # gate contacts
    join_poly(canvas, n.gate(0), n.top + endcap, template.gate_low)
    join_poly(canvas, n.gate(1), n.top + endcap, template.gate_high)
    a_cut = gate_pad(canvas, n.gate(0), "low", "left")
    b_cut = gate_pad(canvas, n.gate(1), "high", "left")
    ck_cut = gate_pad(canvas, n.gate(2), "low", "right")
    x_cut = gate_pad(canvas, n.gate(3), "high", "left")

    # A, B and CK
    a_pin = span(a_land, (a_cut[0] - m1_end, a_cut[1], a_cut[2], a_cut[3]))
    b_pin = span(b_land, (b_cut[0] - m1_end, b_cut[1], b_cut[2], b_cut[3]))
    ck_pin = span(ck_land, (ck_cut[0] - m1_end, ck_cut[1], ck_cut[2], ck_cut[3]))
    canvas.pin("A", *a_pin)
    canvas.pin("B", *b_pin)
    canvas.pin("CK", *ck_pin)
    check_space(canvas, a_pin[2], ck_pin[0], "clDAND2: A pin beside the CK pin")
    check_space(canvas, a_pin[3], b_pin[1], "clDAND2: A pin below the B pin")

    # dynamic node: nMOS drain, pMOS drain and output gate
    x_col = n.column(0)[3]
    bar_top = x_col[-1][3] + m1_end
    canvas.rect("Metal1", run_left, x_col[0][1] - m1_end, x_col[0][2], bar_top)
    px_col = p.column(0)[3]
    run_bottom = px_col[0][1] - m1_end
    run_top = run_bottom + m1_width
    canvas.rect("Metal1", run_left, bar_top - m1_width, run_left + m1_width, run_top)
    canvas.rect("Metal1", run_left, run_bottom, x_cut[2], run_top)
    canvas.rect("Metal1", x_cut[0], x_cut[1] - m1_end, x_cut[2], run_top)
    canvas.rect("Metal1", px_col[0][0], run_bottom, px_col[0][2], px_col[-1][3] + m1_end)
    check_space(canvas, bar_top, a_pin[1], "clDAND2: dynamic node bar below the A pin")
    check_space(canvas, run_left + m1_width, a_pin[0], "clDAND2: dynamic node run beside the A pin")
    check_space(canvas, b_pin[3], run_bottom, "clDAND2: B pin below the dynamic node run")
    check_space(canvas, b_pin[2], x_cut[0], "clDAND2: B pin beside the output gate contact")
    check_space(canvas, ck_pin[3], x_cut[1] - m1_end, "clDAND2: CK pin below the output gate contact")

    # rails
    strap_down(canvas, n.column(3)[3])
    vdd_col = p.column(1)[3]
    strap_up(canvas, vdd_col)
    check_space(canvas, run_top, vdd_col[0][1] - m1_end, "clDAND2: dynamic node run below the VDD strap")

    # Y
    ncut, pcut = n.column(4)[3], p.column(2)[3]
    canvas.pin_shape("Y", [(ncut[0][0], ncut[0][1] - m1_end, ncut[0][2], pcut[-1][3] + m1_end),
                           (ncut[0][0], y_land[1], y_land[2], y_land[3])])
    check_space(canvas, ck_pin[2], ncut[0][0], "clDAND2: CK pin beside the Y column")
    frame(canvas, sites)
