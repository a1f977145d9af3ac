"""MIM capacitor layout tests."""

import math
import re

import klayout.db as kdb
import pytest

from vilmar.layout.cmim import Cmim
from vilmar.layout.tech import LayoutError

UNITS = {"f": 1e-15, "p": 1e-12, "u": 1e-6, "m": 1e-3}


def si(tech, name):
    """A value of the tech JSON such as '1.5m' in SI units."""
    text = str(tech.params[name])
    return float(text[:-1]) * UNITS[text[-1]] if text[-1] in UNITS else float(text)


def nm(value):
    return int(round(value * 1000))


def hand_capacitance(tech, w, l):
    """cmim_caspec w l + cmim_cpspec 2 (w + l), with w and l in um."""
    return si(tech, "cmim_caspec") * w * l * 1e-12 + si(tech, "cmim_cpspec") * 2 * (w + l) * 1e-6


@pytest.mark.parametrize("w, l", [(7, 7), (30, 20)])
def test_capacitance_of_drawn_plate(tech, draw, w, l):
    expected = hand_capacitance(tech, w, l)
    print(f"cmim {w} x {l} um: expect {expected * 1e15:.4f} fF from area and perimeter")
    cap = Cmim(tech, w, l)
    region = draw(cap)

    # measure the drawn MIM
    mim = region("MIM").merged()
    area = mim.area() * tech.dbu**2
    perimeter = mim.perimeter() * tech.dbu
    measured = si(tech, "cmim_caspec") * area * 1e-12 + si(tech, "cmim_cpspec") * perimeter * 1e-6
    print(f"  drawn MIM {mim.count()} shape, {area:g} um2, {perimeter:g} um: {measured * 1e15:.4f} fF, "
          f"attribute {cap.capacitance * 1e15:.4f} fF")
    assert mim.count() == 1
    assert mim.bbox().width() == nm(w) and mim.bbox().height() == nm(l)
    assert measured == pytest.approx(expected, rel=1e-9)
    assert cap.capacitance == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("w, l", [(7, 7), (30, 20), (1.14, 1.145)])
def test_plates_vias_and_ports(tech, rules, draw, w, l):
    print(f"cmim {w} x {l} um: plates, Vmim and port stacks inside their rules")
    cap = Cmim(tech, w, l)
    region = draw(cap)
    mim, metal5, top, vmim = region("MIM"), region("Metal5"), region("TopMetal1"), region("Vmim")

    # check the plates and the Vmim array
    thin_bottom = metal5.enclosing_check(mim, nm(rules["Mim_c"])).count()
    vmim_in_mim = mim.enclosing_check(vmim, nm(rules["Mim_d"])).count()
    vmim_in_top = top.enclosing_check(vmim, nm(rules["TV1_d"])).count()
    close = vmim.space_check(nm(rules["TV1_b"])).count()
    narrow = top.width_check(nm(rules["TM1_a"])).count()
    print(f"  {vmim.count()} Vmim, {(vmim - mim).count()} outside MIM; violations: Metal5 around MIM {thin_bottom}, "
          f"MIM around Vmim {vmim_in_mim}, TopMetal1 around Vmim {vmim_in_top}, Vmim space {close}, "
          f"TopMetal1 width {narrow}")
    assert vmim.count() == cap.vmim_cuts >= 1
    assert (vmim - mim).is_empty()
    assert thin_bottom == vmim_in_mim == vmim_in_top == close == narrow == 0

    # check that nothing below Metal5 comes near the MIM
    clearance = nm(rules["Mim_c"] + rules["Mn_b"])
    near = mim.sized(clearance)
    lower = ["Metal2", "Metal3", "Metal4", "Via2", "Via3", "Via4"]
    crowded = {name: (region(name) & near).count() for name in lower}
    print(f"  shapes below Metal5 within {clearance} nm of the MIM: {crowded}")
    assert not any(crowded.values())

    # check the ports
    plus, minus = cap.ports["PLUS"], cap.ports["MINUS"]
    print(f"  PLUS {plus}, MINUS {minus}")
    assert plus[0] == "Metal2" and minus[0] == "Metal2"
    metal2 = region("Metal2").merged()
    assert metal2.count() == 2
    assert not metal2.interacting(kdb.Region(plus[1])).interacting(kdb.Region(minus[1])).count()
    assert plus[1].left > mim.bbox().right and minus[1].right < mim.bbox().left


@pytest.mark.parametrize("farads", [100e-15, 1e-12])
def test_for_capacitance(tech, rules, farads):
    cap = Cmim.for_capacitance(tech, farads)
    smaller = round(cap.w - rules["grid"], 6)
    short = hand_capacitance(tech, smaller, smaller)
    print(f"for_capacitance({farads * 1e15:g} fF): {cap.w} x {cap.l} um gives {cap.capacitance * 1e15:.4f} fF, "
          f"{smaller} um square gives {short * 1e15:.4f} fF")
    assert cap.w == cap.l
    assert tech.on_grid(cap.w)
    assert cap.capacitance == pytest.approx(hand_capacitance(tech, cap.w, cap.l), rel=1e-9)
    assert cap.capacitance >= farads
    assert short < farads


def test_for_capacitance_at_the_least(tech, rules):
    least = si(tech, "cmim_minC")
    cap = Cmim.for_capacitance(tech, least)
    side = math.ceil(round(math.sqrt(rules["Mim_f"]) / rules["grid"], 6)) * rules["grid"]
    print(f"for_capacitance at cmim_minC {least * 1e15:g} fF: {cap.w} um square, the least plate of Mim_f "
          f"{rules['Mim_f']} um2 is {side:g} um")
    assert cap.w == pytest.approx(max(side, rules["Mim_a"]))


def largest_square(tech, rules):
    """The largest square plate on the grid at or below cmim_maxC, in um."""
    grid = rules["grid"]
    area_c, edge_c = si(tech, "cmim_caspec") * 1e-12, 4 * si(tech, "cmim_cpspec") * 1e-6
    side = (-edge_c + math.sqrt(edge_c**2 + 4 * area_c * si(tech, "cmim_maxC"))) / (2 * area_c)
    side = round(math.floor(side / grid) * grid, 6)
    assert hand_capacitance(tech, side, side) <= si(tech, "cmim_maxC")
    assert hand_capacitance(tech, side + grid, side + grid) > si(tech, "cmim_maxC")
    return side


def past(tech, rules):
    """Sizes one grid step past each limit, with the word the error must hold."""
    grid = rules["grid"]
    least = round(si(tech, "cmim_minLW") * 1e6, 6)
    most = round(si(tech, "cmim_maxLW") * 1e6, 6)
    largest = largest_square(tech, rules)
    return {
        "w below cmim_minLW": (round(least - grid, 6), 7, "cmim_minLW"),
        "l below cmim_minLW": (7, round(least - grid, 6), "cmim_minLW"),
        "w above cmim_maxLW": (round(most + grid, 6), round(least + grid, 6), "cmim_maxLW"),
        "area below Mim_f": (least, least, "Mim_f"),
        "area above Mim_g": (75, round(rules["Mim_g"] / 75 + grid, 6), "Mim_g"),
        "capacitance above cmim_maxC": (round(largest + grid, 6), round(largest + grid, 6), "cmim_maxC"),
        "w off the grid": (round(7 + grid / 2, 6), 7, "grid"),
    }


def inside(tech, rules):
    """Sizes at or just inside each limit."""
    least = round(si(tech, "cmim_minLW") * 1e6, 6)
    most = round(si(tech, "cmim_maxLW") * 1e6, 6)
    largest = largest_square(tech, rules)
    return {
        "area just above Mim_f": (least, round(least + rules["grid"], 6)),
        "capacitance just below cmim_maxC": (largest, largest),
        "l at cmim_maxLW": (least, most),
    }


@pytest.mark.parametrize("case", ["w below cmim_minLW", "l below cmim_minLW", "w above cmim_maxLW", "area below Mim_f",
                                  "area above Mim_g", "capacitance above cmim_maxC", "w off the grid"])
def test_refuses_past_limit(tech, rules, case):
    w, l, message = past(tech, rules)[case]
    print(f"{case}: Cmim(w={w}, l={l}) refused naming {message!r}")
    with pytest.raises(LayoutError, match=re.escape(message)) as error:
        Cmim(tech, w, l)
    print(f"  raised: {error.value}")


@pytest.mark.parametrize("case", ["area just above Mim_f", "capacitance just below cmim_maxC", "l at cmim_maxLW"])
def test_accepts_inside_limit(tech, rules, case):
    w, l = inside(tech, rules)[case]
    print(f"{case}: Cmim(w={w}, l={l}) is drawn")
    try:
        cap = Cmim(tech, w, l)
    except LayoutError as error:
        pytest.fail(f"refused: {error}")
    print(f"  {cap.capacitance * 1e15:.4f} fF, {cap.vmim_cuts} Vmim")
    assert cap.vmim_cuts >= 1


GARBLED = {
    "w is None": (None, 7),
    "w is a string": ("7u", 7),
    "l is NaN": (7, float("nan")),
    "w is a bool": (True, 7),
    "l is negative": (7, -7),
    "w is infinite": (float("inf"), 7),
}


@pytest.mark.parametrize("case", GARBLED)
def test_refuses_garbled(tech, case):
    w, l = GARBLED[case]
    print(f"{case}: Cmim(w={w!r}, l={l!r}) refused")
    with pytest.raises(LayoutError, match="not a number|not a positive") as error:
        Cmim(tech, w, l)
    print(f"  raised: {error.value}")


@pytest.mark.parametrize("farads, message", [
    (None, "not a number"), ("1p", "not a number"), (float("nan"), "not a number"), (False, "not a number"),
    (-1e-12, "not a positive"), (0.99e-15, "cmim_minC"), (8.01e-12, "cmim_minC to cmim_maxC"), (8e-12, "cmim_maxC"),
])
def test_for_capacitance_refuses(tech, farads, message):
    print(f"for_capacitance({farads!r}) refused naming {message!r}")
    with pytest.raises(LayoutError, match=re.escape(message)) as error:
        Cmim.for_capacitance(tech, farads)
    print(f"  raised: {error.value}")
