"""Planted wide-line spacing layouts."""

import json
import sys
from pathlib import Path

import klayout.db as kdb

from vilmar.layout.spiral import Spiral
from vilmar.layout.tech import Tech

sys.path.insert(0, str(Path(__file__).resolve().parent))
from planted import unreadable, write_all  # noqa: E402

TOP = "planted"
STEP = 0.005
GAP = 60.0
TECH_MOD = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"

# each pair: the kit's rule, its layer, its keys in the tech JSON, the partner's width and the wide line's overhang
PAIRS = {
    "m1e": ("M1.e", "Metal1", "M1_e", 0.16, 2.0),
    "m1f": ("M1.f", "Metal1", "M1_f", 0.16, 5.0),
    "m3e": ("M3.e", "Metal3", "Mn_e", 0.2, 2.0),
    "m3f": ("M3.f", "Metal3", "Mn_f", 0.2, 5.0),
    "tm2": ("TM2.bR", "TopMetal2", "TM2_bR", 2.0, 10.0),
}

# which limit sits exactly at the rule in each variant, the others one grid step inside it
VARIANTS = {
    "close": (None, "width, run and space each one grid step inside the rule"),
    "narrow": ("width", "the wide line exactly at the rule's width"),
    "short": ("run", "the parallel run exactly at the rule's run"),
    "apart": ("space", "the space exactly at the rule's space"),
}

SPIRAL = dict(w=12.0, s=2.0, d=150.0, turns=2)

PLANTED = {f"{pair}_{variant}": f"{PAIRS[pair][0]} pair on {PAIRS[pair][1]}, {text}"
           for pair in PAIRS for variant, (_, text) in VARIANTS.items()}
PLANTED |= {
    "spiral": "two-turn octagonal spiral on TopMetal2, 12 um turns at 2 um, inside its IND marker",
    "spiral_bare": "the same spiral with its IND marker (27/0) removed",
    "bar_into_marker": "the marked spiral with a 20 um TopMetal2 bar 4.995 um from its outer turn, "
                       "reaching 5.005 um into the marker",
    "bar_beside_turn": "the marked spiral with its marker cut back to the outer turn's right edge and a 20 um "
                       "TopMetal2 bar outside it at 4.995 um",
    "m1_notch": "one Metal1 polygon, a 0.5 um bar with a 0.16 um arm folded back beside it at 0.215 um over 2.5 um",
    "m1_two_wide": "two 0.305 um Metal1 lines 0.215 um apart over 2 um",
    "empty": "the cell with no shapes",
    "no_metal": "a cell with Activ only",
    "missing": "a path that does not exist",
    "garbled": "4 kB of random bytes named .gds",
}
UNDRAWN = ("empty", "no_metal", "missing", "garbled")


def kit_limits(keys, tech):
    """Space, width and run of a rule in um, from the kit's tech JSON that its deck reads."""
    rules = json.loads((tech.kit.root / TECH_MOD).read_text())["drc_rules"]
    return float(rules[keys]), float(rules[f"{keys}_w"]), float(rules[f"{keys}_cr"])


def pair_sizes(name, tech):
    """Width, run and space of a planted pair, one grid step inside the rule except the one held at it."""
    pair, variant = name.rsplit("_", 1)
    space, width, run = kit_limits(PAIRS[pair][2], tech)
    held = VARIANTS[variant][0]
    return {"width": width + (0 if held == "width" else STEP),
            "run": run + (0 if held == "run" else STEP),
            "space": space - (0 if held == "space" else STEP)}


def draw_pair(name, cell, tech):
    """A wide line and a narrow partner beside it, the partner no longer than the run."""
    _, layer, _, partner, overhang = PAIRS[name.rsplit("_", 1)[0]]
    sizes = pair_sizes(name, tech)
    d = tech.to_dbu
    width, run, space = d(sizes["width"]), d(sizes["run"]), d(sizes["space"])
    shapes = cell.shapes(cell.layout().layer(*tech.layer(layer)))
    shapes.insert(kdb.Box(0, 0, run + 2 * d(overhang), width))
    shapes.insert(kdb.Box(d(overhang), width + space, d(overhang) + run, width + space + d(partner)))


def spiral(tech):
    return Spiral(tech, SPIRAL["w"], SPIRAL["s"], SPIRAL["d"], SPIRAL["turns"])


def draw_spiral(cell, tech, marked=True):
    drawn = spiral(tech)
    drawn.insert(cell)
    if not marked:
        cell.shapes(cell.layout().layer(*tech.layer("IND"))).clear()
    return drawn


def outer_right(drawn, tech):
    """The x of the outer turn's right side and the half length of that side, in database units."""
    d = tech.to_dbu
    outer = kdb.Region(drawn.shapes.on("TopMetal2")).bbox()
    return outer.right, d(SPIRAL["d"] / 2) // 2


def draw_bar(cell, tech, left, half):
    bar = kdb.Box(left, -half, left + tech.to_dbu(20.0), half)
    cell.shapes(cell.layout().layer(*tech.layer("TopMetal2"))).insert(bar)


def bar_into_marker(cell, tech):
    drawn = draw_spiral(cell, tech)
    right, half = outer_right(drawn, tech)
    draw_bar(cell, tech, right + tech.to_dbu(5.0 - STEP), half)


def bar_beside_turn(cell, tech):
    drawn = draw_spiral(cell, tech)
    right, half = outer_right(drawn, tech)

    # cut the marker back to the outer turn so the bar lies outside it
    index = cell.layout().layer(*tech.layer("IND"))
    marker = kdb.Region(cell.shapes(index)) & kdb.Region(kdb.Box(-right, -10 * right, right, 10 * right))
    cell.shapes(index).clear()
    cell.shapes(index).insert(marker)
    draw_bar(cell, tech, right + tech.to_dbu(5.0 - STEP), half)


def m1_notch(cell, tech):
    d = tech.to_dbu
    points = [(0, 0), (4.0, 0), (4.0, 0.5 + 0.215 + 0.16), (1.0, 0.875), (1.0, 0.715), (3.5, 0.715), (3.5, 0.5),
              (0, 0.5)]
    polygon = kdb.Polygon([kdb.Point(d(x), d(y)) for x, y in points])
    cell.shapes(cell.layout().layer(*tech.layer("Metal1"))).insert(polygon)


def m1_two_wide(cell, tech):
    d = tech.to_dbu
    shapes = cell.shapes(cell.layout().layer(*tech.layer("Metal1")))
    shapes.insert(kdb.Box(0, 0, d(2.0), d(0.305)))
    shapes.insert(kdb.Box(0, d(0.305 + 0.215), d(2.0), d(0.305 + 0.215 + 0.305)))


def no_metal(cell, tech):
    cell.shapes(cell.layout().layer(*tech.layer("Activ"))).insert(kdb.Box(0, 0, 2000, 2000))


def draw(name, cell, tech):
    if name.rsplit("_", 1)[0] in PAIRS:
        draw_pair(name, cell, tech)
    elif name in ("spiral", "spiral_bare"):
        draw_spiral(cell, tech, marked=name == "spiral")
    elif name != "empty":
        {"bar_into_marker": bar_into_marker, "bar_beside_turn": bar_beside_turn, "m1_notch": m1_notch,
         "m1_two_wide": m1_two_wide, "no_metal": no_metal}[name](cell, tech)


def new_layout(tech):
    layout = kdb.Layout()
    layout.dbu = tech.dbu
    return layout


def build(name, folder, tech=None):
    """Write one planted case into a folder, in a cell of its own name, and return its path."""
    path = unreadable(name, folder, 7) or Path(folder) / f"{name}.gds"
    if name in ("missing", "garbled"):
        return path
    tech = tech if tech is not None else Tech()
    layout = new_layout(tech)
    draw(name, layout.create_cell(name), tech)
    layout.write(str(path))
    return path


def build_together(folder, tech=None):
    """Write every drawn case as a cell of its own, placed in a row under one top cell, for one deck run."""
    tech = tech if tech is not None else Tech()
    layout = new_layout(tech)
    top = layout.create_cell(TOP)
    x = 0
    for name in PLANTED:
        if name in UNDRAWN:
            continue
        cell = layout.create_cell(name)
        draw(name, cell, tech)
        box = cell.bbox()
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x - box.left, -box.bottom)))
        x += box.width() + tech.to_dbu(GAP)
    path = Path(folder) / "wide_spacing.gds"
    layout.write(str(path))
    return path


if __name__ == "__main__":
    write_all(PLANTED, build, "build/cases/wide_spacing", sys.argv)
