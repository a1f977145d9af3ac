"""MOS, ring and lna_m1 layout tests."""

import math
import re

import klayout.db as kdb
import pytest

from vilmar.layout import lna
from vilmar.layout.primitives import Mos, SubstrateRing
from vilmar.layout.tech import LayoutError

M1_NETLIST = """\
.subckt lna_m1 G D S VSS
MM1 D G S VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1
.ends
"""


def nm(value):
    """A length in um as whole nanometres."""
    return int(round(value * 1000))


def um(value):
    """A length in um without float residue."""
    return round(value, 6)


def least_ring_width(rules):
    return max(rules["Act_a"], rules["Cnt_a"] + 2 * rules["Cnt_c"], rules["M1_a"],
               rules["pSD_a"] - 2 * rules["pSD_c1"])


@pytest.mark.parametrize("device, w, l, fingers", [
    ("sg13_lv_nmos", 20, 0.13, 4),
    ("sg13_lv_nmos", 3, 0.5, 6),
    ("sg13_lv_pmos", 4, 0.13, 2),
])
def test_mos_fingers_contacts_pitch(tech, rules, draw, device, w, l, fingers):
    finger = nm(w / fingers)
    cut, cut_space = nm(rules["Cnt_a"]), nm(rules["Cnt_b"])
    per_column = (finger - 2 * nm(rules["Cnt_c"]) + cut_space) // (cut + cut_space)
    pitch = nm(l) + 2 * nm(rules["Cnt_f"]) + cut
    print(f"{device} w={w} l={l} fingers={fingers}: expect {fingers} gates, {fingers + 1} columns "
          f"of {per_column} contacts, gate pitch {pitch} nm")
    region = draw(Mos(tech, device, w, l, fingers))

    # find gate channels
    poly = region("GatPoly")
    active = region("Activ").interacting(poly)
    channels = sorted((polygon.bbox() for polygon in (poly & active).each()), key=lambda box: box.left)
    print(f"  drawn: {len(channels)} channels, {[box.left for box in channels]} nm")
    assert len(channels) == fingers
    assert all(box.width() == nm(l) and box.height() == finger for box in channels)
    assert active.bbox().height() == finger

    # check the gate pitch
    steps = {right.left - left.left for left, right in zip(channels, channels[1:])}
    print(f"  gate steps {sorted(steps)} nm")
    if fingers > 1:
        assert steps == {pitch}

    # count contacts per column
    contacts = region("Cont").inside(active)
    columns = {}
    for polygon in contacts.each():
        columns[polygon.bbox().left] = columns.get(polygon.bbox().left, 0) + 1
    print(f"  {len(columns)} columns of {sorted(set(columns.values()))} contacts, {contacts.count()} in all")
    assert len(columns) == fingers + 1
    assert set(columns.values()) == {per_column}
    assert contacts.count() == (fingers + 1) * per_column


REFUSED = {
    "finger too narrow for a contact": lambda rules: (
        "sg13_lv_nmos", um(rules["Cnt_a"] + 2 * rules["Cnt_c"] - rules["grid"]), rules["nmos_minL"], 1, "below"),
    "finger above nmos_maxW": lambda rules: (
        "sg13_lv_nmos", um(rules["nmos_maxW"] + rules["grid"]), rules["nmos_minL"], 1, "above"),
    "l below nmos_minL": lambda rules: ("sg13_lv_nmos", 1.0, um(rules["nmos_minL"] - rules["grid"]), 1, "outside"),
    "l off the grid": lambda rules: ("sg13_lv_nmos", 1.0, um(rules["nmos_minL"] + rules["grid"] / 2), 1, "grid"),
    "no fingers": lambda rules: ("sg13_lv_nmos", 1.0, rules["nmos_minL"], 0, "finger count"),
    "fingers above nmos_maxNG": lambda rules: (
        "sg13_lv_nmos", rules["nmos_maxNG"] + 1, rules["nmos_minL"], int(rules["nmos_maxNG"]) + 1, "finger count"),
    "finger off the grid": lambda rules: ("sg13_lv_nmos", 1.001, rules["nmos_minL"], 1, "grid"),
    "unknown device": lambda rules: ("sg13_hv_nmos", 1.0, rules["nmos_minL"], 1, "sg13_hv_nmos"),
    "w not a number": lambda rules: ("sg13_lv_nmos", "abc", rules["nmos_minL"], 1, "not a number"),
    "fingers not whole": lambda rules: ("sg13_lv_nmos", 1.0, rules["nmos_minL"], 2.5, "whole number"),
    "w is nan": lambda rules: ("sg13_lv_nmos", float("nan"), rules["nmos_minL"], 1, "not a number"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_mos_refuses(tech, rules, case):
    device, w, l, fingers, message = REFUSED[case](rules)
    print(f"{case}: Mos({device}, w={w!r}, l={l}, fingers={fingers!r}) refused naming {message!r}")
    with pytest.raises(LayoutError, match=re.escape(message)) as error:
        Mos(tech, device, w, l, fingers)
    print(f"  raised: {error.value}")


ACCEPTED = {
    "finger just holds a contact": lambda rules: (um(rules["Cnt_a"] + 2 * rules["Cnt_c"]), rules["nmos_minL"], 1),
    "finger at nmos_maxW": lambda rules: (rules["nmos_maxW"], rules["nmos_minL"], 1),
    "l at nmos_minL": lambda rules: (1.0, rules["nmos_minL"], 1),
    "l one grid step above nmos_minL": lambda rules: (1.0, um(rules["nmos_minL"] + rules["grid"]), 1),
    "fingers at nmos_maxNG": lambda rules: (
        um((rules["Cnt_a"] + 2 * rules["Cnt_c"]) * rules["nmos_maxNG"]), rules["nmos_minL"], int(rules["nmos_maxNG"])),
}


@pytest.mark.parametrize("case", ACCEPTED)
def test_mos_accepts(tech, rules, draw, case):
    w, l, fingers = ACCEPTED[case](rules)
    print(f"{case}: Mos(sg13_lv_nmos, w={w}, l={l}, fingers={fingers}) is drawn")
    region = draw(Mos(tech, "sg13_lv_nmos", w, l, fingers))
    channels = region("GatPoly") & region("Activ")
    print(f"  {channels.count()} channels")
    assert channels.count() == fingers


@pytest.mark.parametrize("width, height, ring", [(10, 5, None), (40, 12, 0.64)])
def test_ring_closed(tech, rules, draw, width, height, ring):
    least = math.ceil(um(least_ring_width(rules) / rules["grid"])) * rules["grid"]
    expected_width = nm(ring if ring is not None else least)
    inner = kdb.Box(0, 0, nm(width), nm(height))
    outer = inner.enlarged(expected_width, expected_width)
    print(f"ring around {width} x {height} um, width {expected_width} nm: one polygon with one hole on Activ and Metal1")
    region = draw(SubstrateRing(tech, inner, ring))

    # check the ring closes
    for layer in ("Activ", "Metal1"):
        merged = region(layer).merged()
        polygons = list(merged.each())
        print(f"  {layer}: {len(polygons)} polygon(s), holes {[polygon.holes() for polygon in polygons]}, "
              f"box {merged.bbox()}")
        assert len(polygons) == 1
        assert polygons[0].holes() == 1
        assert merged.bbox() == outer
        assert ((kdb.Region(outer) - kdb.Region(inner)) ^ merged).is_empty()

    # check pSD covers Activ
    active = region("Activ")
    uncovered = active - region("pSD")
    print(f"  Activ outside pSD: {uncovered.area()} nm2")
    assert uncovered.is_empty()

    # check contact placement
    contacts = region("Cont")
    cut, cut_space, cut_in_active = nm(rules["Cnt_a"]), nm(rules["Cnt_b"]), nm(rules["Cnt_c"])
    outside = contacts - active
    too_close = contacts.space_check(cut_space)
    thin_enclosure = active.enclosing_check(contacts, cut_in_active)
    sizes = {(polygon.bbox().width(), polygon.bbox().height()) for polygon in contacts.each()}
    print(f"  {contacts.count()} contacts of {sizes} nm, {outside.count()} outside Activ, "
          f"{too_close.count()} closer than {cut_space} nm, {thin_enclosure.count()} enclosed by less than {cut_in_active} nm")
    assert sizes == {(cut, cut)}
    assert contacts.merged().count() == contacts.count()
    assert outside.is_empty()
    assert too_close.is_empty()
    assert thin_enclosure.is_empty()
    sides = {
        "bottom": kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": kdb.Box(outer.left, inner.top, outer.right, outer.top),
        "left": kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
    }
    counts = {side: contacts.inside(kdb.Region(box)).count() for side, box in sides.items()}
    print(f"  contacts by side {counts}")
    assert all(counts.values())


@pytest.mark.parametrize("case, offset, message", [
    ("below the least width", -1.0, "below"),
    ("off the grid", 0.4, "grid"),
])
def test_ring_refuses_width(tech, rules, case, offset, message):
    width = um(least_ring_width(rules) + offset * rules["grid"])
    print(f"ring width {width} um ({case}) refused naming {message!r}")
    with pytest.raises(LayoutError, match=message) as error:
        SubstrateRing(tech, kdb.Box(0, 0, 10000, 5000), width)
    print(f"  raised: {error.value}")


def test_m1_cell_labels(tech, tmp_path):
    netlist = tmp_path / "lna_m1.spice"
    netlist.write_text(M1_NETLIST)
    layout = lna.m1_cell(tech, netlist)
    top = layout.top_cell()
    names = {pair: name for name, pair in tech.layers.items()}

    # collect texts by layer
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            labels[shape.text.string] = (names.get((info.layer, info.datatype)), shape.text.x, shape.text.y)
    print(f"lna_m1 top cell {top.name} texts {labels}")
    assert set(labels) == {"G", "D", "S", "VSS"}

    # check texts sit on metal
    for text, (layer, x, y) in labels.items():
        assert layer is not None and re.fullmatch(r"Metal\d\.text", layer), f"{text} on {layer}"
        metal = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer(layer.replace(".text", ".drawing")))))
        assert not metal.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).is_empty(), f"{text} off {layer}"


def test_m1_cell_refuses_fractional_fingers(tech, tmp_path):
    netlist = tmp_path / "lna_m1.spice"
    netlist.write_text(M1_NETLIST.replace("ng=4", "ng=2.5"))
    print("m1_cell with ng=2.5 in the netlist is refused")
    with pytest.raises(LayoutError, match="whole number") as error:
        lna.m1_cell(tech, netlist)
    print(f"  refused: {error.value}")
