"""Via stack tests."""

import math
import re

import klayout.db as kdb
import pytest

from vilmar.layout.primitives import Shapes
from vilmar.layout.tech import LayoutError
from vilmar.layout.vias import least_stack_width, via_stack

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def nm(value):
    return int(round(value * 1000))


def cut_table(rules):
    """Per cut layer: size, space, big-array space and rows, and the end enclosure of the metal below and above."""
    table = {}
    for index, cut in enumerate(CUTS):
        if cut == "TopVia1":
            table[cut] = (rules["TV1_a"], rules["TV1_b"], None, None, rules["TV1_c"], rules["TV1_d"])
        elif cut == "TopVia2":
            table[cut] = (rules["TV2_a"], rules["TV2_b"], None, None, rules["TV2_c"], rules["TV2_d"])
        else:
            prefix = "V1" if index == 0 else "Vn"
            table[cut] = (rules[f"{prefix}_a"], rules[f"{prefix}_b"], rules[f"{prefix}_b1"], rules[f"{prefix}_b1_nr"],
                          max(rules[f"{prefix}_c"], rules[f"{prefix}_c1"]), max(rules["Mn_c"], rules["Mn_c1"]))
    return table


def hand_count(rules, cut, width, height):
    """Cuts of one layer in a box, counted from the rules with the wider space in the better direction."""
    size, space, wide, rows, below, above = cut_table(rules)[cut]
    margin = max(below, above)

    def fit(length, pitch_space):
        return math.floor((nm(length) - 2 * nm(margin) + nm(pitch_space)) / (nm(size) + nm(pitch_space)))

    across, along = fit(width, space), fit(height, space)
    if wide is not None and across > rows and along > rows:
        return max(across * fit(height, wide), fit(width, wide) * along)
    return across * along


def drawn(tech, shapes):
    layout = kdb.Layout()
    layout.dbu = tech.dbu
    top = layout.create_cell("top")
    shapes.insert(top, tech)
    return lambda name: kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name))))


STACKS = [
    ("Metal1", "TopMetal2", 2.0, 2.0),
    ("Metal2", "TopMetal1", 1.64, 7.0),
    ("Metal1", "Metal3", 0.6, 0.4),
]


@pytest.mark.parametrize("bottom, top, width, height", STACKS)
def test_cut_count(tech, rules, bottom, top, width, height):
    cuts = CUTS[METALS.index(bottom):METALS.index(top)]
    expected = {cut: hand_count(rules, cut, width, height) for cut in cuts}
    print(f"via_stack {bottom} to {top} over {width} x {height} um: expect {expected}")
    shapes = Shapes()
    counts = via_stack(tech, shapes, kdb.Box(0, 0, nm(width), nm(height)), bottom, top)
    region = drawn(tech, shapes)
    found = {cut: region(cut).count() for cut in cuts}
    print(f"  returned {counts}, drawn {found}")
    assert counts == expected
    assert found == expected


@pytest.mark.parametrize("bottom, top, width, height", STACKS)
def test_cuts_inside_enclosures(tech, rules, bottom, top, width, height):
    shapes = Shapes()
    via_stack(tech, shapes, kdb.Box(0, 0, nm(width), nm(height)), bottom, top)
    region = drawn(tech, shapes)
    table = cut_table(rules)
    print(f"via_stack {bottom} to {top} over {width} x {height} um: cuts inside both metals, spaced by the rules")
    for index in range(METALS.index(bottom), METALS.index(top)):
        cut, lower, upper = CUTS[index], METALS[index], METALS[index + 1]
        size, space, wide, rows, below, above = table[cut]
        cuts = region(cut)
        sizes = {(polygon.bbox().width(), polygon.bbox().height()) for polygon in cuts.each()}
        outside = (cuts - region(lower)).count() + (cuts - region(upper)).count()
        thin_below = region(lower).enclosing_check(cuts, nm(below)).count()
        thin_above = region(upper).enclosing_check(cuts, nm(above)).count()
        close = cuts.space_check(nm(space)).count()
        print(f"  {cut} in {lower} / {upper}: {cuts.count()} cuts of {sizes} nm, {outside} outside, "
              f"{thin_below} under {nm(below)} nm in {lower}, {thin_above} under {nm(above)} nm in {upper}, "
              f"{close} closer than {nm(space)} nm")
        assert sizes == {(nm(size), nm(size))}
        assert outside == 0 and thin_below == 0 and thin_above == 0 and close == 0

        # check the wider space of a big array in one direction
        xs = sorted({polygon.bbox().left for polygon in cuts.each()})
        ys = sorted({polygon.bbox().bottom for polygon in cuts.each()})
        if wide is not None and len(xs) > rows and len(ys) > rows:
            gaps_x = {right - left - nm(size) for left, right in zip(xs, xs[1:])}
            gaps_y = {high - low - nm(size) for low, high in zip(ys, ys[1:])}
            print(f"    {len(xs)} x {len(ys)} array, gaps {sorted(gaps_x)} / {sorted(gaps_y)} nm, "
                  f"one direction at least {nm(wide)} nm")
            assert min(gaps_x) >= nm(wide) or min(gaps_y) >= nm(wide)


@pytest.mark.parametrize("bottom, top", [("Metal1", "Metal2"), ("Metal2", "Metal5"), ("Metal4", "TopMetal1"),
                                         ("Metal1", "TopMetal2")])
def test_least_width(tech, rules, bottom, top):
    side = least_stack_width(tech, bottom, top)
    print(f"least box for {bottom} to {top}: {side} um holds one cut of each layer, {side - rules['grid']:g} um is refused")
    counts = via_stack(tech, Shapes(), kdb.Box(0, 0, nm(side), nm(side)), bottom, top)
    print(f"  cuts {counts}")
    assert all(count >= 1 for count in counts.values())
    narrow = nm(side - rules["grid"])
    with pytest.raises(LayoutError, match="below") as error:
        via_stack(tech, Shapes(), kdb.Box(0, 0, narrow, nm(side)), bottom, top)
    print(f"  raised: {error.value}")


REFUSED = {
    "box too small for a Via1": ("Metal1", "Metal2", kdb.Box(0, 0, 250, 1000), "below"),
    "box narrower than TopMetal1 allows": ("Metal5", "TopMetal1", kdb.Box(0, 0, 1000, 5000), "below"),
    "box under the least metal area": ("Metal2", "Metal2", kdb.Box(0, 0, 200, 500), "least metal area"),
    "top below bottom": ("Metal3", "Metal2", kdb.Box(0, 0, 2000, 2000), "lies above"),
    "unknown metal": ("Metal1", "Metal6", kdb.Box(0, 0, 2000, 2000), "'Metal6' is not one of"),
    "box off the grid": ("Metal1", "Metal2", kdb.Box(0, 0, 2002, 2000), "grid"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_refuses(tech, case):
    bottom, top, box, message = REFUSED[case]
    print(f"{case}: via_stack({bottom}, {top}, {box}) refused naming {message!r}")
    shapes = Shapes()
    with pytest.raises(LayoutError, match=re.escape(message)) as error:
        via_stack(tech, shapes, box, bottom, top)
    print(f"  raised: {error.value}")
    assert not shapes.layers
