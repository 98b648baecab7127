# ----------------------------------------------------------------------------
# library.py    the Cladomo PCell library for KLayout
# ----------------------------------------------------------------------------

import klayout.db as db

from cladomo import tech as techfile
from cladomo import template as templatefile
from cladomo.cells import registry
from cladomo.primitives import draw, params
from cladomo.primitives.params import PrimitiveError

NAME = "Cladomo"


class _Base(db.PCellDeclarationHelper):
    """Shared set-up: every PCell checks its parameters, then draws with the kit's rules and the template."""

    def __init__(self, tech, template):
        super().__init__()
        self.tech, self.template = tech, template

    def canvas(self):
        return draw.Canvas(self.layout, self.cell, self.tech, self.template)

    def can_create_from_shape_impl(self):
        return False

    def defaults(self):
        return {item.name: item.default for item in self.get_parameters()}

    def current(self):
        return {item.name: getattr(self, item.name) for item in self.get_parameters()}

    def checked(self, values):
        """Parameter values converted to their declared types, or a PrimitiveError."""
        return {}

    def paint(self, canvas, values):
        raise NotImplementedError

    def trial(self, values):
        """Draw into a scratch layout, so that a refusal is raised here and not inside KLayout."""
        layout = db.Layout()
        layout.dbu = draw.DBU
        self.paint(draw.Canvas(layout, layout.create_cell("trial"), self.tech, self.template), values)

    def produce_impl(self):
        self.paint(self.canvas(), self.checked(self.current()))

    def sites_param(self, default):
        self.param("sites", self.TypeInt, "Width (sites)", default=default,
                   min_value=1, max_value=self.template.tap_every)


# ------------------------------------------------------------------ primitives

class MosStack(_Base):
    def __init__(self, tech, template):
        super().__init__(tech, template)
        self.param("device", self.TypeString, "Device", default="nmos", choices=[["nmos", "nmos"], ["pmos", "pmos"]])
        self.param("w", self.TypeDouble, "Finger width (um)", default=0.69)
        self.param("gates", self.TypeString, "Gate nets, in order", default="A,B")
        self.param("gaps", self.TypeString, "Diffusion nets, blank where uncontacted", default="Y,,VSS")

    def display_text_impl(self):
        return f"mos_stack({self.device} {self.w} um, {self.gates})"

    def checked(self, values):
        owner = "mos_stack"
        return {
            "device": params.choice(owner, "device", values["device"], ("nmos", "pmos")),
            "w":      params.on_grid(owner, "w", values["w"], self.tech.grid),
            "gates":  ",".join(params.nets(owner, "gates", values["gates"])),
            "gaps":   ",".join(params.nets(owner, "gaps", values["gaps"], blank=True)),
        }

    def paint(self, canvas, values):
        gates = values["gates"].split(",")
        gaps = values["gaps"].split(",")
        draw.mos_stack(canvas, values["device"], values["w"], gates, gaps, 0.0, 0.0)


class ContactRow(_Base):
    def __init__(self, tech, template):
        super().__init__(tech, template)
        self.param("layer_below", self.TypeString, "Layer below", default="Activ",
                   choices=[["Activ", "Activ"], ["GatPoly", "GatPoly"]])
        self.param("length", self.TypeDouble, "Length (um)", default=1.0)
        self.param("count", self.TypeInt, "Contacts (0 = as many as fit)", default=0)

    def display_text_impl(self):
        return f"contact_row({self.layer_below}, {self.length} um)"

    def checked(self, values):
        owner = "contact_row"
        spacing = (self.template.width(self.template.tap_every), "the tap spacing of the row template")
        below = params.choice(owner, "layer_below", values["layer_below"], ("Activ", "GatPoly"))
        return {
            "layer_below": below,
            "length":      params.on_grid(owner, "length", values["length"], self.tech.grid,
                                          least=draw.shortest_row(self.tech, below), most=spacing),
            "count":       params.whole(owner, "count", values["count"], least=0),
        }

    def paint(self, canvas, values):
        tech, below = self.tech, values["layer_below"]
        enclosure = tech.rule("Cnt.c") if below == "Activ" else tech.rule("Cnt.d")
        across = tech.rule("Cnt.a") + 2 * enclosure
        draw.contact_row(canvas, below, 0.0, 0.0, across, values["length"], count=values["count"] or None)
        canvas.rect(below, 0.0, 0.0, across, values["length"])


class RailSegment(_Base):
    def __init__(self, tech, template):
        super().__init__(tech, template)
        self.param("net", self.TypeString, "Net", default="VSS", choices=[["VSS", "VSS"], ["VDD", "VDD"]])
        self.sites_param(1)

    def display_text_impl(self):
        return f"rail_segment({self.net}, {self.sites} sites)"

    def checked(self, values):
        return {"net":   params.choice("rail_segment", "net", values["net"], ("VDD", "VSS")),
                "sites": params.sites("rail_segment", values["sites"], self.template)}

    def paint(self, canvas, values):
        draw.rail_segment(canvas, values["net"], values["sites"])


class TapStrip(_Base):
    def __init__(self, tech, template):
        super().__init__(tech, template)
        self.sites_param(2)

    def display_text_impl(self):
        return f"tap_strip({self.sites} sites)"

    def checked(self, values):
        return {"sites": params.sites("tap_strip", values["sites"], self.template)}

    def paint(self, canvas, values):
        draw.tap_strip(canvas, values["sites"])


# ------------------------------------------------------------------ cells

class Fill(_Base):
    def __init__(self, tech, template):
        super().__init__(tech, template)
        self.sites_param(registry.FILL_WIDTHS[0])

    def display_text_impl(self):
        return f"{registry.FILL}_{self.sites}"

    def checked(self, values):
        return {"sites": params.sites(registry.FILL, values["sites"], self.template)}

    def paint(self, canvas, values):
        registry.fill_cell(values["sites"]).draw(canvas)


def fixed(entry):
    """A PCell without parameters for one registered cell."""
    class Fixed(_Base):
        def display_text_impl(self):
            return entry.name

        def paint(self, canvas, values):
            entry.draw(canvas)
    Fixed.__name__ = entry.name
    return Fixed


PRIMITIVES = {
    "mos_stack":    MosStack,
    "contact_row":  ContactRow,
    "rail_segment": RailSegment,
    "tap_strip":    TapStrip,
}
PCELLS = {**PRIMITIVES, registry.FILL: Fill, **{entry.name: fixed(entry) for entry in registry.fixed()}}


# ------------------------------------------------------------------ library

class Cladomo(db.Library):
    def __init__(self, tech=None, template=None):
        super().__init__()
        tech = tech or techfile.load()
        template = template or templatefile.load(tech=tech)
        self.description = "Cladomo footed domino cells for IHP SG13G2"
        for name, kind in PCELLS.items():
            self.layout().register_pcell(name, kind(tech, template))
        self.register(NAME)


def register():
    """Register the library once; later calls return the registered one."""
    found = db.Library.library_by_name(NAME)
    return found if found is not None else Cladomo()


def refusal(layout, cell):
    """The error text that KLayout left in a PCell variant whose produce step raised, or None."""
    texts = [shape.text.string for shape in cell.shapes(layout.error_layer()).each() if shape.is_text()]
    if not texts:
        return None
    first = texts[0].splitlines()[0]
    for wrapper in (f"{PrimitiveError.__name__}: ", " in PCellDeclaration.produce"):
        first = first.replace(wrapper, "")
    return first


def create(layout, name, values=None):
    """A variant of a Cladomo PCell in the layout, or a PrimitiveError with the layout left as it was.

    KLayout's create_cell catches an error of produce_impl, prints it and leaves
    an empty variant behind, so every parameter is checked and the cell is drawn
    once in a scratch layout before create_cell is called.
    """
    declaration = register().layout().pcell_declaration(name)
    if declaration is None:
        raise PrimitiveError(f"{NAME}: no PCell named {name!r} (known: {', '.join(PCELLS)})")
    given = dict(values or {})
    defaults = declaration.defaults()
    unknown = [key for key in given if key not in defaults]
    if unknown:
        raise PrimitiveError(f"{name}: no parameter named {', '.join(map(repr, unknown))} "
                             f"(parameters: {', '.join(defaults) or 'none'})")
    checked = declaration.checked({**defaults, **given})
    declaration.trial(checked)

    cell = layout.create_cell(name, NAME, checked)
    error = refusal(layout, cell)
    if error is not None:
        layout.delete_cell(cell.cell_index())
        raise PrimitiveError(error if error.startswith(f"{name}:") else f"{name}: {error}")
    return cell
