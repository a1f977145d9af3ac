"""Planted guard ring layouts."""

import random
import sys
from pathlib import Path

import klayout.db as kdb

from vilmar.layout.lna import RING_ROWS, enclose_in_ring
from vilmar.layout.primitives import Mos, Shapes, SubstrateRing
from vilmar.layout.tech import Tech

CELL = "lna_m1"
DEVICE = "sg13_lv_nmos"

PLANTED = {
    "clean": "4-finger nmos in a closed ring with VSS on the ring's Metal1",
    "gap": "Activ, pSD and Metal1 cut across the left side of the ring",
    "untied": "VSS label moved from the ring to the drain lead",
    "finger_outside": "second nmos drawn outside the ring",
    "metal_open": "Metal1 and its contacts cut on the left side, Activ ring whole",
    "empty": "the cell with no shapes",
    "missing": "a path that does not exist",
    "garbled": "4 kB of random bytes named .gds",
}


def small_cell(tech):
    return enclose_in_ring(tech, CELL, Mos(tech, DEVICE, 4.0, 0.13, 4))


def ring_box(cell, tech):
    """The outer and inner box of the ring, from its p+ Activ."""
    layout = cell.layout()
    activ = kdb.Region(cell.shapes(layout.layer(*tech.layer("Activ"))))
    psd = kdb.Region(cell.shapes(layout.layer(*tech.layer("pSD"))))
    outer = (activ & psd).bbox()
    width = tech.to_dbu(SubstrateRing.width_for_rows(tech, RING_ROWS))
    return outer, outer.enlarged(-width, -width)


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


def empty(tech):
    layout = kdb.Layout()
    layout.dbu = tech.dbu
    layout.create_cell(CELL)
    return layout


DRAWN = {"clean": clean, "gap": gap, "untied": untied, "finger_outside": finger_outside,
         "metal_open": metal_open, "empty": empty}


def build(name, folder, tech=None):
    """Write one planted case into a folder and return its path."""
    path = Path(folder) / f"{name}.gds"
    if name == "missing":
        path.unlink(missing_ok=True)
        return path
    if name == "garbled":
        path.write_bytes(random.Random(2).randbytes(4096))
        return path
    layout = DRAWN[name](tech if tech is not None else Tech())
    layout.write(str(path))
    return path


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/cases/guard_ring")
    folder.mkdir(parents=True, exist_ok=True)
    tech = Tech()
    for name, planted in PLANTED.items():
        print(f"{name}: {planted}, written to {build(name, folder, tech)}")
