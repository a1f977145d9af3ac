"""Planted latch-up tie layouts."""

import math
import sys
from pathlib import Path

import klayout.db as kdb

from vilmar.layout.primitives import Mos
from vilmar.layout.tech import Tech

sys.path.insert(0, str(Path(__file__).resolve().parent))
from planted import unreadable, write_all  # noqa: E402

TOP = "lu_b_cases"
GAP = 50.0
PART_FINGERS = 73
FINGER_GAP = 1.0

PLANTED = {
    "near": "N+ strip from 1 to 19.9 um right of a tie's edge",
    "far": "N+ strip from 1 to 20.1 um right of a tie's edge",
    "diagonal_near": "N+ square whose far corner lies 14 um right and 14 um above a tie's corner",
    "diagonal_far": "N+ square whose far corner lies 14.2 um right and 14.2 um above a tie's corner",
    "strip": "N+ strip 60 um long butted to a tie at its left end only",
    "fingers": f"two {PART_FINGERS}-finger nmos parts butted into one Activ strip, a tie column {FINGER_GAP:g} um "
               "beyond each end of the strip and none along it",
    "pair_12_17": "two tied strips 100 um apart, 12 um long on the left and 17 um long on the right",
    "pair_17_12": "two tied strips 100 um apart, 17 um long on the left and 12 um long on the right",
    "pair_25_40": "two tied strips 100 um apart, 25 um long on the left and 40 um long on the right",
    "pair_40_25": "two tied strips 100 um apart, 40 um long on the left and 25 um long on the right",
    "ridge_near": "N+ between two tie rows 39.98 um apart, its farthest parts on the line midway between them",
    "ridge_at_limit": "N+ between two tie rows 40 um apart, its farthest parts on the line midway between them",
    "isolated": "N+ square from 25 to 27 um right of a tie's edge",
    "untied": "N+ strip 10 um long and no p+ Activ",
    "tie_in_nwell": "N+ strip 10 um long whose only p+ Activ lies in an NWell",
    "excluded": "N+ strip 5 um long butted to a tie, with far Activ in NWell, under PWell.block and under nSD.block",
    "no_nplus": "a tie and no N+",
    "empty": "the cell with no shapes",
    "missing": "a path that does not exist",
    "garbled": "4 kB of random bytes named .gds",
}

# farthest part of each measured case from its nearest tie (um), by hand
EXPECTED = {
    "near": 19.9,
    "far": 20.1,
    "diagonal_near": 14 * math.sqrt(2),
    "diagonal_far": 14.2 * math.sqrt(2),
    "strip": 60.0,
    "pair_12_17": 17.0,
    "pair_17_12": 17.0,
    "pair_25_40": 40.0,
    "pair_40_25": 40.0,
    "ridge_near": 19.99,
    "ridge_at_limit": 20.0,
    "isolated": 27.0,
    "excluded": 5.0,
}
UNTIED = ("untied", "tie_in_nwell")
ERRORS = ("no_nplus", "empty", "missing", "garbled")


class Drawing:
    """One case's cell, drawn in um."""

    def __init__(self, tech, name):
        self.tech = tech
        self.layout = kdb.Layout()
        self.layout.dbu = tech.dbu
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        d = self.tech.to_dbu
        index = self.layout.layer(*self.tech.layer(layer))
        self.cell.shapes(index).insert(kdb.Box(d(left), d(bottom), d(right), d(top)))

    def tie(self, left, bottom, right, top):
        self.box("Activ", left, bottom, right, top)
        self.box("pSD", left, bottom, right, top)

    def nplus(self, left, bottom, right, top):
        self.box("Activ", left, bottom, right, top)

    def tied_strip(self, x, length):
        """A 2 um wide N+ strip butted to a 2 um tie at its left end, the strip starting at x."""
        self.tie(x - 2, 0, x, 2)
        self.nplus(x, 0, x + length, 2)


def single(near, far):
    def draw(drawing):
        drawing.tie(-2, 0, 0, 2)
        drawing.nplus(near, 0, far, 2)
    return draw


def diagonal(far):
    def draw(drawing):
        drawing.tie(-2, -2, 0, 0)
        drawing.nplus(1, 1, far, far)
    return draw


def pair(first, second):
    def draw(drawing):
        drawing.tied_strip(0, first)
        drawing.tied_strip(100, second)
    return draw


def ridge(apart):
    """Two tie rows and N+ between them placed off centre, so the boxes of the search do not split on the ridge."""
    def draw(drawing):
        drawing.tie(-5, -2, 15, 0)
        drawing.tie(-5, apart, 15, apart + 2)
        drawing.nplus(0, 0.5, 10.3, 37.1)
    return draw


def strip(drawing):
    drawing.tied_strip(0, 60)


def part(tech):
    return Mos(tech, "sg13_lv_nmos", 1.0 * PART_FINGERS, 0.13, PART_FINGERS)


def finger_length(tech):
    """The Activ length of the fingers case, in um."""
    return 2 * part(tech).shapes.on("Activ")[0].bbox().width() * tech.dbu


def fingers(drawing):
    tech = drawing.tech
    active = part(tech).shapes.on("Activ")[0].bbox()
    for index in range(2):
        part(tech).insert(drawing.cell, (index * active.width(), 0))

    # tie both ends of the strip across its whole width
    left, right = active.left * tech.dbu, active.left * tech.dbu + finger_length(tech)
    bottom, top = active.bottom * tech.dbu - 0.5, active.top * tech.dbu + 0.5
    drawing.tie(left - FINGER_GAP - 2, bottom, left - FINGER_GAP, top)
    drawing.tie(right + FINGER_GAP, bottom, right + FINGER_GAP + 2, top)


def untied(drawing):
    drawing.nplus(0, 0, 10, 2)


def tie_in_nwell(drawing):
    drawing.tie(-2, 0, 0, 2)
    drawing.box("NWell", -3, -1, 1, 3)
    drawing.nplus(3, 0, 13, 2)


def excluded(drawing):
    drawing.tied_strip(0, 5)
    drawing.nplus(60, 0, 70, 2)
    drawing.box("NWell", 59, -1, 71, 3)
    drawing.nplus(80, 0, 90, 2)
    drawing.box("PWell.block", 79, -1, 91, 3)
    drawing.nplus(100, 0, 110, 2)
    drawing.box("nSD.block", 99, -1, 111, 3)


def no_nplus(drawing):
    drawing.tie(0, 0, 2, 2)


def empty(drawing):
    pass


DRAWN = {"near": single(1, 19.9), "far": single(1, 20.1),
         "diagonal_near": diagonal(14), "diagonal_far": diagonal(14.2), "strip": strip, "fingers": fingers,
         "pair_12_17": pair(12, 17), "pair_17_12": pair(17, 12), "pair_25_40": pair(25, 40),
         "pair_40_25": pair(40, 25), "ridge_near": ridge(39.98), "ridge_at_limit": ridge(40),
         "isolated": single(25, 27), "untied": untied, "tie_in_nwell": tie_in_nwell,
         "excluded": excluded, "no_nplus": no_nplus, "empty": empty}
MEASURED = [name for name in DRAWN if name not in ("no_nplus", "empty")]


def draw(name, tech):
    drawing = Drawing(tech, name)
    DRAWN[name](drawing)
    return drawing


def build(name, folder, tech=None):
    """Write one planted case into a folder and return its path."""
    path = unreadable(name, folder, 4) or Path(folder) / f"{name}.gds"
    if name in ("missing", "garbled"):
        return path
    draw(name, tech if tech is not None else Tech()).layout.write(str(path))
    return path


def gather(folder, tech=None):
    """Every measured case as a child of one top cell, stacked GAP um apart, and the place of each in um."""
    tech = tech if tech is not None else Tech()
    layout = kdb.Layout()
    layout.dbu = tech.dbu
    top = layout.create_cell(TOP)
    places, y = {}, 0
    for name in MEASURED:
        source = draw(name, tech)
        child = layout.create_cell(name)
        child.copy_tree(source.cell)
        box = child.bbox()
        shift = kdb.Trans(kdb.Vector(-box.left, y - box.bottom))
        top.insert(kdb.CellInstArray(child.cell_index(), shift))
        placed = box.transformed(shift)
        places[name] = tuple(value * tech.dbu for value in (placed.left, placed.bottom, placed.right, placed.top))
        y = placed.top + tech.to_dbu(GAP)
    path = Path(folder) / f"{TOP}.gds"
    layout.write(str(path))
    return path, places


if __name__ == "__main__":
    write_all(PLANTED, build, "build/cases/lu_b", sys.argv)
