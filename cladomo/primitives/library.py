# ----------------------------------------------------------------------------
# library.py    the Cladomo PCell library for KLayout
# ----------------------------------------------------------------------------

import klayout.db as db

from cladomo import tech as techfile
from cladomo import template as templatefile
from cladomo.cells import generators
from cladomo.primitives import draw

NAME = "Cladomo"


class _Base(db.PCellDeclarationHelper):
    """Shared set-up: every PCell draws with the kit's rules and the row template."""

    tech = None
    template = None

    def canvas(self):
        return draw.Canvas(self.layout, self.cell, self.tech, self.template)

    def can_create_from_shape_impl(self):
        return False


# ------------------------------------------------------------------ primitives

class MosStack(_Base):
    def __init__(self):
        super().__init__()
        self.param("device", self.TypeString, "Device", default="nmos", choices=[["nmos", "nmos"], ["pmos", "pmos"]])
        self.param("w", self.TypeDouble, "Finger width (um)", default=0.69)
        self.param("gates", self.TypeString, "Gate nets, in order", default="A,B")
        self.param("gaps", self.TypeString, "Diffusion nets, blank where uncontacted", default="Y,,VSS")

    def display_text_impl(self):
        return f"mos_stack({self.device} {self.w} um, {self.gates})"

    def produce_impl(self):
        gates = [net.strip() for net in self.gates.split(",") if net.strip()]
        gaps = [net.strip() for net in self.gaps.split(",")]
        draw.mos_stack(self.canvas(), self.device, self.w, gates, gaps, 0.0, 0.0)


class ContactRow(_Base):
    def __init__(self):
        super().__init__()
        self.param("layer_below", self.TypeString, "Layer below", default="Activ",
                   choices=[["Activ", "Activ"], ["GatPoly", "GatPoly"]])
        self.param("length", self.TypeDouble, "Length (um)", default=1.0)
        self.param("count", self.TypeInt, "Contacts (0 = as many as fit)", default=0)

    def display_text_impl(self):
        return f"contact_row({self.layer_below}, {self.length} um)"

    def produce_impl(self):
        tech = self.tech
        enclosure = tech.rule("Cnt.c") if self.layer_below == "Activ" else tech.rule("Cnt.d")
        across = tech.rule("Cnt.a") + 2 * enclosure
        if self.count < 0:
            raise draw.PrimitiveError(f"contact_row: count {self.count} is negative")
        canvas = self.canvas()
        draw.contact_row(canvas, self.layer_below, 0.0, 0.0, across, self.length, count=self.count or None)
        canvas.rect(self.layer_below, 0.0, 0.0, across, self.length)


class RailSegment(_Base):
    def __init__(self):
        super().__init__()
        self.param("net", self.TypeString, "Net", default="VSS", choices=[["VSS", "VSS"], ["VDD", "VDD"]])
        self.param("sites", self.TypeInt, "Width (sites)", default=1)

    def display_text_impl(self):
        return f"rail_segment({self.net}, {self.sites} sites)"

    def produce_impl(self):
        draw.rail_segment(self.canvas(), self.net, self.sites)


class TapStrip(_Base):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width (sites)", default=2)

    def display_text_impl(self):
        return f"tap_strip({self.sites} sites)"

    def produce_impl(self):
        draw.tap_strip(self.canvas(), self.sites)


# ------------------------------------------------------------------ cells

class Fill(_Base):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width (sites)", default=1)

    def display_text_impl(self):
        return f"clFILL_{self.sites}"

    def produce_impl(self):
        if self.sites < 1:
            raise draw.PrimitiveError(f"clFILL: width {self.sites} is under one site")
        generators.fill(self.canvas(), self.sites)


def _fixed(name, function):
    class Fixed(_Base):
        def display_text_impl(self):
            return name

        def produce_impl(self):
            function(self.canvas())
    Fixed.__name__ = name
    return Fixed


PCELLS = {
    "mos_stack":    MosStack,
    "contact_row":  ContactRow,
    "rail_segment": RailSegment,
    "tap_strip":    TapStrip,
    "clFILL":       Fill,
    "clTAP":        _fixed("clTAP", generators.tap),
    "clTIE":        _fixed("clTIE", generators.tie),
    "clINV_2":      _fixed("clINV_2", generators.inverter),
    "clDAND2":      _fixed("clDAND2", generators.domino_and2),
}


class Cladomo(db.Library):
    def __init__(self, tech=None, template=None):
        super().__init__()
        tech = tech or techfile.load()
        template = template or templatefile.load(tech=tech)
        self.description = "Cladomo footed domino cells for IHP SG13G2"
        for name, kind in PCELLS.items():
            declaration = kind()
            declaration.tech, declaration.template = tech, template
            self.layout().register_pcell(name, declaration)
        self.register(NAME)


def register():
    """Register the library once; later calls return the registered one."""
    found = db.Library.library_by_name(NAME)
    return found if found is not None else Cladomo()
