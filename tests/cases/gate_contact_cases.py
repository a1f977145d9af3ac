"""Planted gate contact layouts."""

import klayout.db as kdb

from vilmar.layout.lna import enclose_in_ring
from vilmar.layout.primitives import Mos

CELL = "lna_m1"
PLANTED = {
    "clean": "6-finger nmos in its ring, a gate contact on every finger",
    "first_bare": "the same cell without the gate contact of finger 1",
    "middle_bare": "the same cell without the gate contact of finger 4",
    "unlanded": "the same cell with the Metal1 over the gate contact of finger 2 cut away",
    "second_bare": "two nmos side by side, the right one without the gate contact of its finger 3",
    "first_of_two_bare": "two nmos side by side, the left one without the gate contact of its finger 3",
    "turned_bare": "the middle_bare cell turned by 90 degrees, its gates running along x",
    "pmos_bare": "a 4-finger pmos without the gate contact of finger 2",
    "no_mos": "a cell with Metal1 only",
}


def gate_cuts(mos):
    """The gate contacts of a primitive, which sit on the strap below the channel."""
    return [box for box in mos.shapes.on("Cont") if box.top < 0]


def drop_gate_cut(mos, finger):
    mos.shapes.layers["Cont"].remove(gate_cuts(mos)[finger - 1])
    return mos


def nmos(tech, fingers=6):
    return Mos(tech, "sg13_lv_nmos", 1.0 * fingers, 0.13, fingers)


def two_devices(tech, bare_right, path):
    layout = kdb.Layout()
    layout.dbu = tech.dbu
    top = layout.create_cell(CELL)
    left, right = nmos(tech), nmos(tech)
    drop_gate_cut(right if bare_right else left, 3)
    left.insert(top)
    right.insert(top, (left.shapes.bbox().width() + tech.to_dbu(5.0), 0))
    layout.write(str(path))


def build(name, folder, tech):
    path = folder / f"{name}.gds"
    if name in ("clean", "first_bare", "middle_bare"):
        mos = nmos(tech)
        if name != "clean":
            drop_gate_cut(mos, 1 if name == "first_bare" else 4)
        enclose_in_ring(tech, CELL, mos).write(str(path))
    elif name == "unlanded":
        mos = nmos(tech)
        cut = gate_cuts(mos)[1]
        layout = enclose_in_ring(tech, CELL, mos)
        metal1 = layout.layer(*tech.layer("Metal1"))
        top = layout.cell(CELL)
        kept = kdb.Region(top.shapes(metal1)) - kdb.Region(cut.enlarged(tech.to_dbu(0.1), tech.to_dbu(0.1)))
        top.shapes(metal1).clear()
        top.shapes(metal1).insert(kept)
        layout.write(str(path))
    elif name in ("second_bare", "first_of_two_bare"):
        two_devices(tech, name == "second_bare", path)
    elif name == "turned_bare":
        layout = enclose_in_ring(tech, CELL, drop_gate_cut(nmos(tech), 4))
        top = layout.cell(CELL)
        for index in layout.layer_indexes():
            top.shapes(index).transform(kdb.Trans(kdb.Trans.R90))
        layout.write(str(path))
    elif name == "pmos_bare":
        mos = drop_gate_cut(Mos(tech, "sg13_lv_pmos", 4.0, 0.13, 4), 2)
        layout = kdb.Layout()
        layout.dbu = tech.dbu
        mos.insert(layout.create_cell(CELL))
        layout.write(str(path))
    elif name == "no_mos":
        layout = kdb.Layout()
        layout.dbu = tech.dbu
        top = layout.create_cell(CELL)
        top.shapes(layout.layer(*tech.layer("Metal1"))).insert(kdb.Box(0, 0, 2000, 2000))
        layout.write(str(path))
    return path
