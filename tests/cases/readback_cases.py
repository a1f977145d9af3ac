"""Planted layouts for the device read-back."""

import sys
from pathlib import Path

import klayout.db as kdb

from vilmar.layout.cmim import Cmim
from vilmar.layout.lna import enclose_in_ring, mos_of, spiral_of
from vilmar.layout.primitives import Mos
from vilmar.layout.rppd import Rppd
from vilmar.layout.spiral import Spiral
from vilmar.layout.tech import LayoutError, Tech
from vilmar.netlist import read_subckt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from planted import unreadable, write_all  # noqa: E402

CELL = "planted"
SCHEMATICS = Path(__file__).resolve().parent / "readback_schematics.spice"
# spiral w, s and d in um, and turns
SPIRAL = (6.0, 2.1, 70.0, 3)

# space between placed devices in um
GAP = 20.0

# slice and notch positions right of the spiral's middle, in um
STRETCH_AT = 12.0
NOTCH = (14.0, 18.0)

PLANTED = {
    "cap_exact": "36.5 x 36.5 um cap_cmim",
    "cap_long": "73 x 18.25 um cap_cmim, the plate a fault draw gave Cfb",
    "cap_wider": "36.505 x 36.5 um cap_cmim, one grid step too wide",
    "cap_shorter": "36.5 x 36.495 um cap_cmim, one grid step too short",
    "cap_extra": "36.5 x 36.5 um cap_cmim with a 20 x 20 um one beside it",
    "caps_two": "20 x 30 um and 25 x 40 um cap_cmim side by side",
    "nmos": "nmos w 12 um in 4 fingers in its substrate-tie ring",
    "nmos_finger_fewer": "nmos w 12 um in 3 fingers of 4 um in its ring",
    "nmos_fingers_narrow": "nmos w 11.98 um in 4 fingers of 2.995 um in its ring",
    "nmos_one_finger_narrow": "the 4-finger nmos with its Activ notched one grid step over the second finger",
    "nmos_two_rows": "two nmos of 2 fingers of 3 um side by side, as one of w 12 um in 4 fingers split in two",
    "pmos": "pmos w 12 um in 4 fingers with its NWell and n+ well tie",
    "spiral": "3-turn spiral w 6 s 2.1 d 70 um in a child cell",
    "spiral_turned": "the 3-turn spiral turned by 90 degrees",
    "spiral_turn_fewer": "2 turns of the same spiral",
    "spiral_wider": "the 3-turn spiral stretched by one grid step right of its middle, so d is one step larger",
    "spiral_notch": "the 3-turn spiral with a notch one grid step deep in its outer turn",
    "spiral_one_turn": "1-turn spiral w 5.5 s 2 d 31.85 um, as Ls of the LNA",
    "resistors_in_series": "rppd w 1 um in 2 segments of 12.8 um joined by Metal1",
    "rppd_unblocked": "rppd w 1 um l 10 um with its SalBlock removed",
    "mim_notched": "an L-shaped MIM",
    "ind_bare": "the spiral with all its TopMetal2 removed",
    "empty": "the cell with no shapes",
    "missing": "a path that does not exist",
    "garbled": "4 kB of random bytes named .gds",
    "truncated": "the first half of cap_exact's GDS",
}


def placed(tech, *primitives, trans=None):
    """A layout whose top cell places each primitive as a child cell, left to right."""
    layout = kdb.Layout()
    layout.dbu = tech.dbu
    top = layout.create_cell(CELL)
    x = 0
    for index, primitive in enumerate(primitives):
        child = layout.create_cell(f"device{index}")
        primitive.insert(child)
        box = child.bbox()
        move = kdb.Trans(kdb.Vector(x - box.left, -box.bottom))
        top.insert(kdb.CellInstArray(child.cell_index(), (trans or kdb.Trans()) * move))
        x += box.width() + tech.to_dbu(GAP)
    return layout


def region(cell, tech, name):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.layer(name))))


def replace(cell, tech, name, shapes):
    """Flatten a cell and put a new region on one of its layers."""
    layout = cell.layout()
    layout.flatten(cell.cell_index(), -1, True)
    layer = cell.shapes(layout.layer(*tech.layer(name)))
    layer.clear()
    layer.insert(shapes.merged())


def ringed_nmos(tech, w, fingers):
    return enclose_in_ring(tech, CELL, Mos(tech, "sg13_lv_nmos", w, 0.13, fingers))


def one_finger_narrow(tech):
    layout = ringed_nmos(tech, 12.0, 4)
    top = layout.top_cell()
    active = region(top, tech, "Activ")
    channels = sorted((active & region(top, tech, "GatPoly")).each(), key=lambda polygon: polygon.bbox().left)
    channel = channels[1].bbox()
    step = tech.to_dbu(tech.grid)
    notch = kdb.Box(channel.left, channel.top - step, channel.right, channel.top)
    replace(top, tech, "Activ", active - kdb.Region(notch))
    return layout


def spiral(tech, turns=SPIRAL[3]):
    return Spiral(tech, *SPIRAL[:3], turns)


def stretched(tech):
    """The spiral with a copy of a one-step slice put in right of its middle, moving the rest one step right.

    The slice is taken where every turn runs straight across it, clear of the crossings.
    """
    layout = placed(tech, spiral(tech))
    top = layout.top_cell()
    frame = region(top, tech, "IND").bbox()
    layout.flatten(top.cell_index(), -1, True)
    middle = frame.center().x + tech.to_dbu(STRETCH_AT)
    step = tech.to_dbu(tech.grid)
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        drawn = kdb.Region(shapes)
        if drawn.is_empty():
            continue
        frame = drawn.bbox()
        left = drawn & kdb.Region(kdb.Box(frame.left, frame.bottom, middle, frame.top))
        inserted = drawn & kdb.Region(kdb.Box(middle, frame.bottom, middle + step, frame.top))
        right = (drawn & kdb.Region(kdb.Box(middle, frame.bottom, frame.right, frame.top))).moved(step, 0)
        shapes.clear()
        shapes.insert((left + inserted + right).merged())
    return layout


def notched(tech):
    layout = placed(tech, spiral(tech))
    top = layout.top_cell()
    metal = region(top, tech, "TopMetal2")
    frame = region(top, tech, "IND").bbox()
    centre, outer = frame.center(), metal.bbox().top
    step = tech.to_dbu(tech.grid)
    notch = kdb.Box(centre.x + tech.to_dbu(NOTCH[0]), outer - step, centre.x + tech.to_dbu(NOTCH[1]), outer)
    replace(top, tech, "TopMetal2", metal - kdb.Region(notch))
    return layout


def bare(tech):
    layout = placed(tech, spiral(tech))
    replace(layout.top_cell(), tech, "TopMetal2", kdb.Region())
    return layout


def l_shaped(tech):
    layout = placed(tech, Cmim(tech, 36.5, 36.5))
    top = layout.top_cell()
    plate = region(top, tech, "MIM")
    corner = plate.bbox()
    half = corner.width() // 2
    quarter = kdb.Box(corner.left + half, corner.bottom + half, corner.right, corner.top)
    replace(top, tech, "MIM", plate - kdb.Region(quarter))
    return layout


def unblocked(tech):
    layout = placed(tech, Rppd(tech, 1.0, 10.0))
    replace(layout.top_cell(), tech, "SalBlock", kdb.Region())
    return layout


def empty(tech):
    layout = kdb.Layout()
    layout.dbu = tech.dbu
    layout.create_cell(CELL)
    return layout


DRAWN = {
    "cap_exact": lambda tech: placed(tech, Cmim(tech, 36.5, 36.5)),
    "cap_long": lambda tech: placed(tech, Cmim(tech, 73.0, 18.25)),
    "cap_wider": lambda tech: placed(tech, Cmim(tech, 36.505, 36.5)),
    "cap_shorter": lambda tech: placed(tech, Cmim(tech, 36.5, 36.495)),
    "cap_extra": lambda tech: placed(tech, Cmim(tech, 36.5, 36.5), Cmim(tech, 20.0, 20.0)),
    "caps_two": lambda tech: placed(tech, Cmim(tech, 20.0, 30.0), Cmim(tech, 25.0, 40.0)),
    "nmos": lambda tech: ringed_nmos(tech, 12.0, 4),
    "nmos_finger_fewer": lambda tech: ringed_nmos(tech, 12.0, 3),
    "nmos_fingers_narrow": lambda tech: ringed_nmos(tech, 11.98, 4),
    "nmos_one_finger_narrow": one_finger_narrow,
    "nmos_two_rows": lambda tech: placed(tech, *(Mos(tech, "sg13_lv_nmos", 6.0, 0.13, 2) for _ in range(2))),
    "pmos": lambda tech: placed(tech, Mos(tech, "sg13_lv_pmos", 12.0, 0.13, 4)),
    "spiral": lambda tech: placed(tech, spiral(tech)),
    "spiral_turned": lambda tech: placed(tech, spiral(tech), trans=kdb.Trans(kdb.Trans.R90)),
    "spiral_turn_fewer": lambda tech: placed(tech, spiral(tech, SPIRAL[3] - 1)),
    "spiral_wider": stretched,
    "spiral_notch": notched,
    "spiral_one_turn": lambda tech: placed(tech, Spiral(tech, 5.5, 2.0, 31.85, 1)),
    "resistors_in_series": lambda tech: placed(tech, Rppd(tech, 1.0, 25.6, 2)),
    "rppd_unblocked": unblocked,
    "mim_notched": l_shaped,
    "ind_bare": bare,
    "empty": empty,
}


def lna_devices(tech, netlist, name="lna"):
    """Every device of a schematic that the primitives will draw, side by side, and the names of those they refuse.

    An rppd whose length halves on the grid is drawn in two segments.
    """
    drawn, refused = [], []
    for instance in read_subckt(netlist, name).instances.values():
        def size(key):
            return round(instance.number(key) * 1e6, 6)

        try:
            if instance.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                drawn.append(mos_of(tech, instance))
            elif instance.model == "inductor":
                drawn.append(spiral_of(tech, instance))
            elif instance.model == "cap_cmim":
                drawn.append(Cmim(tech, size("w"), size("l")))
            elif instance.model == "rppd":
                segments = 2 if tech.on_grid(size("l") / 2) else 1
                drawn.append(Rppd(tech, size("w"), size("l"), segments))
        except LayoutError as error:
            refused.append((instance.name, str(error)))
    return placed(tech, *drawn), refused


def build(name, folder, tech=None):
    """Write one planted case into a folder and return its path."""
    path = unreadable(name, folder, 3) or Path(folder) / f"{name}.gds"
    if name in ("missing", "garbled"):
        return path
    if name == "truncated":
        whole = build("cap_exact", folder, tech).read_bytes()
        path.write_bytes(whole[: len(whole) // 2])
        return path
    layout = DRAWN[name](tech if tech is not None else Tech())
    layout.write(str(path))
    return path


def render(path, cell, image, window=None, width=900, height=700):
    """Draw a GDS cell to a PNG with the kit's layer colours, whole or within a window in um."""
    import klayout.lay as klay

    view = klay.LayoutView()
    view.load_layout(str(path), True)
    view.load_layer_props(str(Tech().kit.layer_properties))
    view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
    view.max_hier()
    if window is None:
        view.zoom_fit()
    else:
        view.zoom_box(kdb.DBox(*window))
    view.save_image(str(image), width, height)
    return image


if __name__ == "__main__":
    write_all(PLANTED, build, "build/cases/readback", sys.argv)
