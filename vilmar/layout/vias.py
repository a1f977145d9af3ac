"""Stacked vias between metals."""

import math
from collections import namedtuple

from vilmar.layout.primitives import _box, contact_row
from vilmar.layout.tech import LayoutError

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

CutRules = namedtuple("CutRules", "size space wide_space wide_count enclosure")


def metal_rules(tech, metal):
    """Least width in um and least area in um2 of one metal (area None where the kit sets none)."""
    if metal == "Metal1":
        return tech.rule("M1_a"), tech.rule("M1_d")
    if metal == "TopMetal1":
        return tech.rule("TM1_a"), None
    if metal == "TopMetal2":
        return tech.rule("TM2_a"), None
    return tech.rule("Mn_a"), tech.rule("Mn_d")


def cut_rules(tech, cut):
    """Size, space, big-array space and row count, and the enclosure kept on every side, in um.

    The enclosure is the larger of the two metals' end enclosures, so a cut at a corner of the box
    meets the end rule on both sides.
    """
    if cut == "TopVia1":
        return CutRules(tech.rule("TV1_a"), tech.rule("TV1_b"), None, None,
                        max(tech.rule("TV1_c"), tech.rule("TV1_d")))
    if cut == "TopVia2":
        return CutRules(tech.rule("TV2_a"), tech.rule("TV2_b"), None, None,
                        max(tech.rule("TV2_c"), tech.rule("TV2_d")))
    prefix = "V1" if cut == "Via1" else "Vn"
    lower = max(tech.rule(f"{prefix}_c"), tech.rule(f"{prefix}_c1"))
    upper = max(tech.rule("Mn_c"), tech.rule("Mn_c1"))
    return CutRules(tech.rule(f"{prefix}_a"), tech.rule(f"{prefix}_b"), tech.rule(f"{prefix}_b1"),
                    int(tech.rule(f"{prefix}_b1_nr")), max(lower, upper))


def stack_layers(bottom, top):
    """The metals and the cut layers between them, bottom first."""
    for name in (bottom, top):
        if name not in METALS:
            raise LayoutError(f"metal {name!r} is not one of {', '.join(METALS)}")
    low, high = METALS.index(bottom), METALS.index(top)
    if low > high:
        raise LayoutError(f"bottom metal {bottom} lies above top metal {top}")
    return METALS[low:high + 1], CUTS[low:high]


def _least_side(tech, metals, cuts):
    side = max(metal_rules(tech, metal)[0] for metal in metals)
    for cut in cuts:
        rules = cut_rules(tech, cut)
        side = max(side, rules.size + 2 * rules.enclosure)
    return side


def _least_area(tech, metals):
    areas = [metal_rules(tech, metal)[1] for metal in metals]
    return max((area for area in areas if area is not None), default=0.0)


def least_stack_width(tech, bottom, top):
    """The least side in um of a square box that via_stack fills from bottom to top."""
    metals, cuts = stack_layers(bottom, top)
    side = max(_least_side(tech, metals, cuts), math.sqrt(_least_area(tech, metals)))
    return round(tech.snap_up(side), 6)


def via_stack(tech, shapes, box, bottom, top):
    """Draw every metal from bottom to top over a box in database units and fill it with cuts.

    Returns the number of cuts on each cut layer.
    """
    metals, cuts = stack_layers(bottom, top)
    d = tech.to_dbu
    grid = d(tech.grid)

    # check the box
    if any(edge % grid for edge in (box.left, box.bottom, box.right, box.top)):
        raise LayoutError(f"box {box} has an edge off the {tech.grid:g} um grid")
    side = _least_side(tech, metals, cuts)
    for name, size in (("width", box.width()), ("height", box.height())):
        if size < d(side):
            raise LayoutError(
                f"box {name} {size * tech.dbu:g} um is below {side:g} um, the least that holds "
                f"{' to '.join((bottom, top))} and one cut of each layer between"
            )
    area = _least_area(tech, metals)
    if box.area() * tech.dbu**2 < area - 1e-9:
        raise LayoutError(f"box area {box.area() * tech.dbu**2:g} um2 is below the least metal area {area:g} um2")

    # draw the metals
    for metal in metals:
        shapes.add(metal, _box(box.left, box.bottom, box.right, box.top))

    # fill each cut layer
    counts = {}
    for cut in cuts:
        rules = cut_rules(tech, cut)
        size, space, margin = d(rules.size), d(rules.space), d(rules.enclosure)
        xs = contact_row(box.left + margin, box.right - margin, size, space, grid)
        ys = contact_row(box.bottom + margin, box.top - margin, size, space, grid)
        # spread a big array in the one direction that loses fewer cuts
        if rules.wide_space is not None and len(xs) > rules.wide_count and len(ys) > rules.wide_count:
            wide = d(rules.wide_space)
            spread_ys = contact_row(box.bottom + margin, box.top - margin, size, wide, grid)
            spread_xs = contact_row(box.left + margin, box.right - margin, size, wide, grid)
            if len(xs) * len(spread_ys) >= len(spread_xs) * len(ys):
                ys = spread_ys
            else:
                xs = spread_xs
        for x in xs:
            for y in ys:
                shapes.add(cut, _box(x, y, x + size, y + size))
        counts[cut] = len(xs) * len(ys)
    return counts
