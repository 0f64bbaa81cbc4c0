import jinja2

from .geometry import um

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("petrel", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def spice(primitive, source):
    return TEMPLATES.get_template("cell.spice.j2").render(source=source, **primitive.spice_context())


def tcl(primitive, gds):
    return TEMPLATES.get_template("layout.tcl.j2").render(d=primitive.drawing(), um=um, gds=gds)


def block_tcl(drawing, gds):
    return TEMPLATES.get_template("block.tcl.j2").render(d=drawing, um=um, gds=gds)
