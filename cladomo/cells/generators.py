# ----------------------------------------------------------------------------
# generators.py    release 1 cell layouts from the primitives
# ----------------------------------------------------------------------------

from cladomo.primitives.draw import PrimitiveError, frame, mos_stack, stack_length, tap_strip


# ------------------------------------------------------------------ helpers

def nmos_bottom(canvas):
    """Lowest Activ edge of a gate finger: the endcap must clear a mirrored row's poly."""
    tech, template = canvas.tech, canvas.template
    return canvas.snap(max(template.nmos_bottom, template.edge_gatpoly + tech.rule("Gat.c")))


def pmos_top(canvas):
    tech, template = canvas.tech, canvas.template
    return canvas.snap(min(template.pmos_top, template.height - template.edge_gatpoly - tech.rule("Gat.c")))


def landing(canvas, x, y, vertical=True):
    """Metal1 box that holds a Via1 with its enclosure and endcap, centred on a crossing."""
    tech = canvas.tech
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


def join_poly(canvas, gate, y1, y2):
    _, left, right = gate
    canvas.rect("GatPoly", left, min(y1, y2), right, max(y1, y2))


def check_width(canvas, sites, right):
    limit = canvas.template.width(sites) - canvas.template.edge_activ
    if right > limit + 1e-9:
        raise PrimitiveError(f"devices end at {right:.3f} um, past the {limit:.3f} um that the cell edge allows")


# ------------------------------------------------------------------ clFILL

def fill(canvas, sites):
    frame(canvas, sites)


# ------------------------------------------------------------------ clTAP

def tap(canvas, sites=2):
    tap_strip(canvas, sites)
    frame(canvas, sites, psd=False)


# ------------------------------------------------------------------ clINV_2

def inverter(canvas, sites=4, nwidth=0.69, pwidth=1.12):
    tech, template = canvas.tech, canvas.template
    gaps = ["VSS", "Y", "VSS"]
    width = template.width(sites)
    x = canvas.snap((width - stack_length(gaps, tech)) / 2)
    nbottom = nmos_bottom(canvas)
    ptop = pmos_top(canvas)
    n = mos_stack(canvas, "nmos", nwidth, ["A", "A"], gaps, x, nbottom)
    p = mos_stack(canvas, "pmos", pwidth, ["A", "A"], ["VDD", "Y", "VDD"], x, ptop - pwidth)
    check_width(canvas, sites, n.right)
    endcap = tech.rule("Gat.c")
    for index in range(2):
        join_poly(canvas, n.gate(index), n.top + endcap, p.bottom - endcap)

    # gate strap and contact for A, left of the first gate
    contact, enclosure = tech.rule("Cnt.a"), tech.rule("Cnt.d")
    pad = contact + 2 * enclosure
    low = template.gate_low
    second = n.gate(1)
    cut_left = n.column(0)[3][0][0]
    canvas.rect("GatPoly", cut_left - enclosure, low - pad / 2, second[2], low + pad / 2)
    cut = (cut_left, low - contact / 2, cut_left + contact, low + contact / 2)
    canvas.rect("Cont", *cut)
    a_land = landing(canvas, template.m2_track(0), template.m1_track(3), vertical=False)
    canvas.pin("A", min(a_land[0], cut[0]), cut[1], cut[2] + tech.rule("M1.c1"), max(a_land[3], cut[3]))

    # rails
    for stack, index, rail in ((n, 0, 0.0), (n, 2, 0.0), (p, 0, template.height), (p, 2, template.height)):
        cuts = stack.column(index)[3]
        x1, x2 = cuts[0][0], cuts[0][2]
        if rail == 0.0:
            canvas.rect("Metal1", x1, 0, x2, cuts[-1][3] + tech.rule("M1.c1"))
        else:
            canvas.rect("Metal1", x1, cuts[0][1] - tech.rule("M1.c1"), x2, rail)

    # output
    ncut, pcut = n.column(1)[3], p.column(1)[3]
    x1, x2 = ncut[0][0], ncut[0][2]
    y_land = landing(canvas, template.m2_track(2), template.m1_track(4), vertical=False)
    canvas.pin("Y", x1, ncut[0][1] - tech.rule("M1.c1"), x2, pcut[-1][3] + tech.rule("M1.c1"))
    canvas.pin("Y", x1, y_land[1], y_land[2], y_land[3])
    frame(canvas, sites)


# ------------------------------------------------------------------ clTIE

def tie(canvas, sites=4, nwidth=0.52, pwidth=0.74):
    tech, template = canvas.tech, canvas.template
    endcap = tech.rule("Gat.c")
    m1_end = tech.rule("M1.c1")
    nbottom = nmos_bottom(canvas)
    ptop = pmos_top(canvas)
    x = 0.30
    n = mos_stack(canvas, "nmos", nwidth, ["HI"], ["VSS", "LO"], x, nbottom)
    p_left = canvas.snap(n.column(1)[3][0][0] - tech.rule("Cnt.c"))
    p = mos_stack(canvas, "pmos", pwidth, ["LO"], ["HI", "VDD"], p_left, ptop - pwidth)
    check_width(canvas, sites, p.right)

    # LO: nMOS drain to the pMOS gate, pad at the low end
    lo_gate = p.gate(0)
    join_poly(canvas, lo_gate, template.gate_low, p.bottom - endcap)
    lo_cut = gate_pad(canvas, lo_gate, "low", "right")
    lo_col = n.column(1)[3]
    lo_land = landing(canvas, template.m2_track(2), template.m1_track(3), vertical=False)
    canvas.pin("LO", lo_col[0][0], lo_cut[1], max(lo_cut[2] + m1_end, lo_land[2]), lo_land[3])
    canvas.rect("Metal1", lo_col[0][0], lo_col[0][1] - m1_end, lo_col[0][2], lo_cut[1])

    # HI: pMOS drain to the nMOS gate, pad at the high end
    hi_gate = n.gate(0)
    join_poly(canvas, hi_gate, n.top + endcap, template.gate_high)
    hi_cut = gate_pad(canvas, hi_gate, "high", "left")
    hi_col = p.column(0)[3]
    hi_land = landing(canvas, template.m2_track(1), template.m1_track(4), vertical=False)
    canvas.pin("HI", min(hi_cut[0] - m1_end, hi_land[0]), hi_land[1], hi_col[0][2], hi_land[3])
    canvas.rect("Metal1", hi_col[0][0], hi_land[1], hi_col[0][2], hi_col[-1][3] + m1_end)

    # rails
    cuts = n.column(0)[3]
    canvas.rect("Metal1", cuts[0][0], 0, cuts[0][2], cuts[-1][3] + m1_end)
    cuts = p.column(1)[3]
    canvas.rect("Metal1", cuts[0][0], cuts[0][1] - m1_end, cuts[0][2], template.height)
    frame(canvas, sites)


# ------------------------------------------------------------------ clDAND2

def domino_and2(canvas, sites=5, nwidth=0.69, pwidth=1.12):
    tech, template = canvas.tech, canvas.template
    m1_end = tech.rule("M1.c1")
    m1_width = tech.rule("M1.a")
    endcap = tech.rule("Gat.c")
    nbottom = nmos_bottom(canvas)
    ptop = pmos_top(canvas)
    ngaps = ["X", "", "", "VSS", "Y"]
    width = template.width(sites)
    length = stack_length(ngaps, tech)

    # The dynamic node runs up the left side, so the A contact and its endcap
    # must clear that run by M1.b.
    run_left = template.edge_metal1
    a_cut_left = run_left + m1_width + tech.rule("M1.b") + m1_end
    to_a_cut = (tech.rule("Cnt.c") + tech.rule("Cnt.a") + tech.rule("Cnt.f") + tech.rule("Gat.a")
                - tech.rule("Cnt.d") - tech.rule("Cnt.a"))
    x = canvas.snap(max((width - length) / 2, a_cut_left - to_a_cut))
    n = mos_stack(canvas, "nmos", nwidth, ["A", "B", "CK", "X"], ngaps, x, nbottom)
    check_width(canvas, sites, n.right)

    # pMOS strip starts left of the CK column so that CK and X share their poly
    ck_left = n.gate(2)[1]
    p_left = canvas.snap(ck_left - (tech.rule("Cnt.c") + tech.rule("Cnt.a") + tech.rule("Cnt.f")))
    p = mos_stack(canvas, "pmos", pwidth, ["CK", "X"], ["X", "VDD", "Y"], p_left, ptop - pwidth,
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

    a_land = landing(canvas, template.m2_track(1), template.m1_track(3), vertical=False)
    canvas.pin("A", a_cut[0] - m1_end, a_cut[1], a_land[2], a_land[3])
    b_land = landing(canvas, template.m2_track(1), template.m1_track(4), vertical=False)
    b_right = max(b_cut[2] + m1_end, b_land[0] + tech.rule("M1.d") / (b_land[3] - b_land[1]))
    canvas.pin("B", b_land[0], b_land[1], canvas.snap_up(b_right), b_land[3])
    ck_land = landing(canvas, template.m2_track(2), template.m1_track(3), vertical=False)
    canvas.pin("CK", ck_land[0], ck_cut[1], ck_cut[2] + m1_end, ck_land[3])

    # dynamic node: nMOS drain, pMOS drain and output gate
    space = tech.rule("M1.b")
    x_col = n.column(0)[3]
    bar_top = x_col[-1][3] + m1_end
    canvas.rect("Metal1", run_left, x_col[0][1] - m1_end, x_col[0][2], bar_top)
    px_col = p.column(0)[3]
    run_bottom = px_col[0][1] - m1_end
    run_top = run_bottom + m1_width
    if run_bottom - b_land[3] < space - 1e-9:
        raise PrimitiveError("clDAND2: the dynamic node run is too close to the B pin")
    canvas.rect("Metal1", run_left, bar_top - m1_width, run_left + m1_width, run_top)
    canvas.rect("Metal1", run_left, run_bottom, x_cut[2], run_top)
    canvas.rect("Metal1", x_cut[0], x_cut[1] - m1_end, x_cut[2], run_top)
    canvas.rect("Metal1", px_col[0][0], run_bottom, px_col[0][2], px_col[-1][3] + m1_end)

    # rails
    cuts = n.column(3)[3]
    canvas.rect("Metal1", cuts[0][0], 0, cuts[0][2], cuts[-1][3] + m1_end)
    cuts = p.column(1)[3]
    canvas.rect("Metal1", cuts[0][0], cuts[0][1] - m1_end, cuts[0][2], template.height)
    if cuts[0][1] - m1_end - run_top < space - 1e-9:
        raise PrimitiveError("clDAND2: the dynamic node run is too close to the VDD strap")

    # output
    ncut, pcut = n.column(4)[3], p.column(2)[3]
    y_land = landing(canvas, template.m2_track(4), template.m1_track(4), vertical=True)
    canvas.pin("Y", ncut[0][0], ncut[0][1] - m1_end, ncut[0][2], pcut[-1][3] + m1_end)
    canvas.pin("Y", ncut[0][0], y_land[1], y_land[2], y_land[3])
    frame(canvas, sites)
