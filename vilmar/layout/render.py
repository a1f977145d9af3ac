"""Layout pictures."""

import os
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

from vilmar.layout.tech import LayoutError

# fill markers cover whole spirals and hide them, so they stay off
HIDDEN = ("Activ.nofill", "GatPoly.nofill", "Metal1.nofill", "Metal2.nofill", "Metal3.nofill", "Metal4.nofill",
          "Metal5.nofill", "TopMetal1.nofill", "TopMetal2.nofill")


def layer_properties():
    """The kit's layer colours, from $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's layer colours cannot be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise LayoutError(f"no layer properties at {path}")
    return path


def render(gds, png, cell=None, width=800):
    """Draw a GDS cell with the kit's colours into a PNG of a given width in pixels."""
    gds = Path(gds)
    if not gds.is_file():
        raise LayoutError(f"no GDS at {gds}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {gds}: {error}") from None
    tops = [top.name for top in layout.top_cells()]
    name = cell or (tops[0] if len(tops) == 1 else None)
    if name is None:
        raise LayoutError(f"{gds} has {len(tops)} top cells ({', '.join(tops)}); name one")
    if not layout.has_cell(name):
        raise LayoutError(f"{gds} has no cell {name}")

    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.active_cellview().cell_name = name
    hidden = set(HIDDEN)
    for properties in view.each_layer():
        if properties.source_name in hidden or properties.name in hidden:
            properties.visible = False
    box = layout.cell(name).dbbox()
    height = max(1, round(width * box.height() / max(box.width(), 1e-9)))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box.enlarged(box.width() * 0.02, box.height() * 0.02),
                                 False)
    return Path(png)
