"""Planted guard ring layouts."""

import sys
from pathlib import Path

import klayout.db as kdb

from vilmar.layout.lna import enclose_in_ring, via1_array
from vilmar.layout.primitives import Mos, Shapes, SubstrateRing
from vilmar.layout.tech import Tech

sys.path.insert(0, str(Path(__file__).resolve().parent))
from planted import unreadable, write_all  # noqa: E402

CELL = "lna_m1"
STAGE = "lna_stage1"
DEVICE = "sg13_lv_nmos"

PLANTED = {
    "clean": "4-finger nmos in a closed ring with VSS on the ring's Metal1",
    "gap": "Activ, pSD and Metal1 cut across the left side of the ring",
    "untied": "VSS label moved from the ring to the drain lead",
    "finger_outside": "second nmos drawn outside the ring",
    "metal_open": "Metal1 and its contacts cut on the left side, Activ ring whole",
    "bias_outside": "diode-connected nmos on IBIAS and VSS outside the ring, its source strapped to the ring",
    "bias_ringed": "bias_outside with the bias nmos in a closed p+ ring of its own",
    "drain_finger_outside": "second nmos outside the ring with its drain on M1's drain lead by Metal2",
    "stray_label": "extra S text on Metal2 with no Metal2 under it",
    "stage1": "lna_m1 placed in lna_stage1 with the bias nmos and X and S labelled in the top cell",
    "stage1_child_labels": "the stage1 case with the bias nmos in a child cell that labels its own source S",
    "wide_side": "clean with the ring's left side one grid step wider than the least width",
    "narrow_side": "clean with the ring's left side one grid step narrower than the least width",
    "narrow_left_more": "left side two grid steps and right side one grid step narrower than the least width",
    "narrow_right_more": "left side one grid step and right side two grid steps narrower than the least width",
    "one_row": "4-finger nmos in a ring one contact row wide, as the guard_ring_narrowed fault draws it",
    "rows_two_of_three": "three-row ring with the left side's innermost contact row removed",
    "rows_one_of_three": "three-row ring with the left side's two inner contact rows removed",
    "rows_left_fewer": "three-row ring with two rows left on the right side and one on the left",
    "rows_right_fewer": "three-row ring with one row left on the right side and two on the left",
    "bump": "clean with a 1 um square of p+ Activ and Metal1 grown out of the ring's left side",
    "empty": "the cell with no shapes",
    "missing": "a path that does not exist",
    "garbled": "4 kB of random bytes named .gds",
}


def small_cell(tech):
    return enclose_in_ring(tech, CELL, Mos(tech, DEVICE, 4.0, 0.13, 4))


def ring_box(cell, tech):
    """The outer and inner box of the drawn ring, from its p+ Activ and the hole in it."""
    layout = cell.layout()
    activ = kdb.Region(cell.shapes(layout.layer(*tech.layer("Activ"))))
    psd = kdb.Region(cell.shapes(layout.layer(*tech.layer("pSD"))))
    ring = activ & psd
    return ring.bbox(), ring.holes().bbox()


def left_side_cut(cell, tech):
    """A 1 um box across the left side of the ring, wide enough to take its pSD too."""
    outer, inner = ring_box(cell, tech)
    margin = 2 * tech.to_dbu(tech.rule("pSD_c1"))
    middle = outer.center().y
    half = tech.to_dbu(0.5)
    return kdb.Box(outer.left - margin, middle - half, inner.left + margin, middle + half)


def cut(cell, tech, layers, box):
    """Remove a box from drawn layers and drop every contact it touches."""
    layout = cell.layout()
    for name in layers:
        shapes = cell.shapes(layout.layer(*tech.layer(name)))
        region = kdb.Region(shapes)
        if name == "Cont":
            region = region.not_interacting(kdb.Region(box))
        else:
            region -= kdb.Region(box)
        shapes.clear()
        shapes.insert(region)


def clean(tech):
    return small_cell(tech)


def gap(tech):
    layout = small_cell(tech)
    top = layout.top_cell()
    cut(top, tech, ("Activ", "pSD", "Cont", "Metal1"), left_side_cut(top, tech))
    return layout


def metal_open(tech):
    layout = small_cell(tech)
    top = layout.top_cell()
    cut(top, tech, ("Cont", "Metal1"), left_side_cut(top, tech))
    return layout


def untied(tech):
    layout = small_cell(tech)
    top = layout.top_cell()

    # clear the ring's label and pin
    for name in ("Metal1.text", "Metal1.pin"):
        top.shapes(layout.layer(*tech.layer(name))).clear()

    # label the drain lead VSS over its D pin
    drain = next(text for text in kdb.Texts(top.shapes(layout.layer(*tech.layer("Metal2.text")))).each()
                 if text.string == "D")
    pins = kdb.Region(top.shapes(layout.layer(*tech.layer("Metal2.pin"))))
    pin = pins.interacting(kdb.Region(kdb.Box(drain.position(), drain.position()).enlarged(1, 1))).bbox()
    labels = Shapes()
    labels.label("Metal2", pin, "VSS")
    labels.insert(top, tech)
    return layout


def finger_outside(tech):
    layout = small_cell(tech)
    top = layout.top_cell()
    outer, _ = ring_box(top, tech)
    Mos(tech, DEVICE, 1.0, 0.13, 1).insert(top, offset=(outer.right + tech.to_dbu(2.0), outer.bottom))
    return layout


def pin_under(cell, tech, layer, string):
    """The pin box under a label of the cell."""
    layout = cell.layout()
    text = next(text for text in kdb.Texts(cell.shapes(layout.layer(*tech.layer(f"{layer}.text")))).each()
                if text.string == string)
    pins = kdb.Region(cell.shapes(layout.layer(*tech.layer(f"{layer}.pin"))))
    return pins.interacting(kdb.Region(kdb.Box(text.position(), text.position()).enlarged(1, 1))).bbox()


def bias_device(tech, top, ring):
    """A diode-connected nmos right of the ring, labelled IBIAS and VSS on Metal1, its source strapped to the ring."""
    d = tech.to_dbu
    outer, inner = ring
    mos = Mos(tech, DEVICE, 2.0, 0.13, 2)
    shapes = mos.shapes
    gate, drain = mos.ports["G"][1], mos.ports["D"][1]
    m1_space = max(d(tech.rule("M1_b")), d(tech.rule("M1_e")))
    width = d(mos.bus)

    # join gate and drain on a Metal1 riser past the right edge
    metal = kdb.Region()
    for box in shapes.on("Metal1"):
        metal.insert(box)
    right = metal.bbox().right + m1_space
    riser = kdb.Box(right, gate.bottom, right + width, drain.top)
    shapes.add("Metal1", riser)
    shapes.add("Metal1", kdb.Box(gate.left, gate.bottom, riser.right, gate.top))
    shapes.add("Metal1", kdb.Box(drain.left, drain.bottom, riser.right, drain.top))
    shapes.label("Metal1", riser, "IBIAS")

    # strap the left source column to the ring's right side
    columns = [box for box in shapes.on("Metal1") if box.bottom > gate.top and box.top < drain.bottom]
    source = min(columns, key=lambda box: box.left)
    offset = (outer.right + d(3.0) - metal.bbox().left, outer.center().y - source.center().y)
    shapes.label("Metal1", source, "VSS")
    mos.insert(top, offset)
    strap = kdb.Box(inner.right, source.bottom + offset[1], source.right + offset[0], source.top + offset[1])
    top.shapes(top.layout().layer(*tech.layer("Metal1"))).insert(strap)
    return mos, offset


def bias_outside(tech):
    layout = small_cell(tech)
    top = layout.top_cell()
    bias_device(tech, top, ring_box(top, tech))
    return layout


def bias_ringed(tech):
    layout = small_cell(tech)
    top = layout.top_cell()
    mos, offset = bias_device(tech, top, ring_box(top, tech))
    d = tech.to_dbu
    grid = d(tech.grid)

    # ring the bias nmos with room for pSD and Metal1 spacing
    margin = max(d(tech.rule("pSD_d") + tech.rule("pSD_c1")), d(tech.rule("Gat_d")), d(tech.rule("M1_b")),
                 d(tech.rule("Cnt_b")))
    inner = kdb.Box()
    for layer in ("Activ", "GatPoly", "Metal1", "Cont"):
        for box in mos.shapes.on(layer):
            inner += box.bbox().moved(*offset)
    inner = inner.enlarged(margin, margin)
    inner = kdb.Box(inner.left // grid * grid, inner.bottom // grid * grid,
                    -(-inner.right // grid) * grid, -(-inner.top // grid) * grid)
    SubstrateRing(tech, inner, SubstrateRing.width_for_rows(tech, 1)).insert(top)
    return layout


def drain_finger_outside(tech):
    layout = small_cell(tech)
    top = layout.top_cell()
    d = tech.to_dbu
    outer, _ = ring_box(top, tech)
    mos = Mos(tech, DEVICE, 1.0, 0.13, 1)
    shapes = mos.shapes
    drain = mos.ports["D"][1]
    width = d(mos.bus)
    offset = (outer.right + d(2.0), outer.bottom)

    # bring the drain bus up to Metal2
    shapes.add("Metal2", drain)
    via1_array(tech, shapes, drain)
    mos.insert(top, offset)

    # run Metal2 up and over to the top end of M1's drain lead
    lead = pin_under(top, tech, "Metal2", "D")
    left = drain.left + offset[0]
    metal2 = top.shapes(layout.layer(*tech.layer("Metal2")))
    metal2.insert(kdb.Box(left, drain.bottom + offset[1], left + width, lead.top))
    metal2.insert(kdb.Box(lead.left, lead.top - width, left + width, lead.top))
    return layout


def stray_label(tech):
    layout = small_cell(tech)
    top = layout.top_cell()
    outer, _ = ring_box(top, tech)
    spot = kdb.Vector(outer.right + tech.to_dbu(2.0), outer.top + tech.to_dbu(2.0))
    top.shapes(layout.layer(*tech.layer("Metal2.text"))).insert(kdb.Text("S", kdb.Trans(spot)))
    return layout


def stage_with_bias(tech, bias_in_child):
    """lna_m1 as a child of a stage cell with the bias nmos beside it, and X and S labelled in the stage."""
    layout = small_cell(tech)
    child = layout.top_cell()
    top = layout.create_cell(STAGE)
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
    holder = top
    if bias_in_child:
        holder = layout.create_cell("bias")
        top.insert(kdb.CellInstArray(holder.cell_index(), kdb.Trans()))
    mos, offset = bias_device(tech, holder, ring_box(child, tech))

    # label M1's drain X and its source S over the child's pins
    labels = Shapes()
    for port, net in (("D", "X"), ("S", "S")):
        labels.label("Metal2", pin_under(child, tech, "Metal2", port), net)
    labels.insert(top, tech)
    return layout, holder, mos, offset


def stage1(tech):
    return stage_with_bias(tech, False)[0]


def stage1_child_labels(tech):
    """The stage1 case with the bias nmos in a child cell that labels its own source S, as the generator's Mref does."""
    layout, bias, mos, offset = stage_with_bias(tech, True)

    # label the bias source S inside its own cell
    columns = [box for box in mos.shapes.on("Metal1")
               if box.bottom > mos.ports["G"][1].top and box.top < mos.ports["D"][1].bottom]
    source = min(columns, key=lambda box: box.left).moved(*offset)
    labels = Shapes()
    labels.label("Metal1", source, "S")
    labels.insert(bias, tech)
    return layout


def move_side(cell, tech, side, steps):
    """Move the outer edge of one side of the ring out by grid steps (in for negative steps) on Activ and Metal1."""
    layout = cell.layout()
    outer, inner = ring_box(cell, tech)
    shift = steps * tech.to_dbu(tech.grid)
    if side == "left":
        old, new = kdb.Box(outer.left, outer.bottom, inner.left, outer.top), \
            kdb.Box(outer.left - shift, outer.bottom, inner.left, outer.top)
    else:
        old, new = kdb.Box(inner.right, outer.bottom, outer.right, outer.top), \
            kdb.Box(inner.right, outer.bottom, outer.right + shift, outer.top)
    for name in ("Activ", "Metal1"):
        shapes = cell.shapes(layout.layer(*tech.layer(name)))
        region = kdb.Region(shapes)
        inside = region & kdb.Region(old)
        region = (region - inside) + (kdb.Region(new) if not inside.is_empty() else kdb.Region())
        shapes.clear()
        shapes.insert(region.merged())


def sided(steps):
    def draw(tech):
        layout = small_cell(tech)
        for side, step in steps.items():
            move_side(layout.top_cell(), tech, side, step)
        return layout
    return draw


def bump(tech):
    layout = small_cell(tech)
    top = layout.top_cell()
    outer, _ = ring_box(top, tech)
    size = tech.to_dbu(1.0)
    square = kdb.Box(outer.left - size, outer.center().y - size // 2, outer.left, outer.center().y + size // 2)
    for name in ("Activ", "Metal1", "pSD"):
        top.shapes(layout.layer(*tech.layer(name))).insert(square.enlarged(tech.to_dbu(tech.rule("pSD_c1")))
                                                           if name == "pSD" else square)
    return layout


def one_row(tech):
    return enclose_in_ring(tech, CELL, Mos(tech, DEVICE, 4.0, 0.13, 4), ring_rows=1)


def drop_rows(cell, tech, side, keep):
    """Keep only the outermost rows of contacts on one side of the ring, between its corners."""
    layout = cell.layout()
    outer, inner = ring_box(cell, tech)
    strip = kdb.Box(outer.left, inner.bottom, inner.left, inner.top) if side == "left" else \
        kdb.Box(inner.right, inner.bottom, outer.right, inner.top)
    shapes = cell.shapes(layout.layer(*tech.layer("Cont")))
    contacts = kdb.Region(shapes)
    on_side = contacts.inside(kdb.Region(strip))
    columns = sorted({polygon.bbox().left for polygon in on_side.each()}, reverse=(side == "right"))
    dropped = kdb.Region([polygon for polygon in on_side.each() if polygon.bbox().left not in columns[:keep]])
    shapes.clear()
    shapes.insert(contacts - dropped)


def three_rows(kept):
    def draw(tech):
        layout = enclose_in_ring(tech, CELL, Mos(tech, DEVICE, 4.0, 0.13, 4), ring_rows=3)
        for side, keep in kept.items():
            drop_rows(layout.top_cell(), tech, side, keep)
        return layout
    return draw


def empty(tech):
    layout = kdb.Layout()
    layout.dbu = tech.dbu
    layout.create_cell(CELL)
    return layout


DRAWN = {"clean": clean, "gap": gap, "untied": untied, "finger_outside": finger_outside,
         "metal_open": metal_open, "bias_outside": bias_outside, "bias_ringed": bias_ringed,
         "drain_finger_outside": drain_finger_outside, "stray_label": stray_label, "stage1": stage1,
         "stage1_child_labels": stage1_child_labels,
         "wide_side": sided({"left": 1}), "narrow_side": sided({"left": -1}),
         "narrow_left_more": sided({"left": -2, "right": -1}), "narrow_right_more": sided({"left": -1, "right": -2}),
         "bump": bump, "one_row": one_row, "rows_two_of_three": three_rows({"left": 2}), "rows_one_of_three": three_rows({"left": 1}),
         "rows_left_fewer": three_rows({"left": 1, "right": 2}), "rows_right_fewer": three_rows({"left": 2, "right": 1}),
         "empty": empty}


def build(name, folder, tech=None):
    """Write one planted case into a folder and return its path."""
    path = unreadable(name, folder, 2) or Path(folder) / f"{name}.gds"
    if name in ("missing", "garbled"):
        return path
    layout = DRAWN[name](tech if tech is not None else Tech())
    layout.write(str(path))
    return path


if __name__ == "__main__":
    write_all(PLANTED, build, "build/cases/guard_ring", sys.argv)
