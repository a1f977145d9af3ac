"""Partial-inductance library of the leads step against hand calculations."""

import math

import klayout.db as kdb
import pytest
from scipy import integrate

from vilmar.kit import KitError
from vilmar.layout import vias
from vilmar.layout.primitives import Shapes
from vilmar.layout.tech import LayoutError
from vilmar.leads import inductance
from vilmar.leads.inductance import (THICKNESS, bar_inductance, distributed_strap, kit_stack, loop_inductance,
                                     mutual_bars, mutual_parallel, path_inductance, resistance, self_inductance,
                                     via_stack)

PICO = 1e12


def filament_by_hand(length, distance):
    """Mutual inductance of two equal parallel filaments by Grover's closed form, as a hand calculation."""
    l, d = length, distance
    return 2e-7 * l * 1e-6 * (math.log(l / d + math.sqrt(1 + l**2 / d**2)) - math.sqrt(1 + d**2 / l**2) + d / l)


def test_straight_bar_against_a_hand_calculation():
    # 100 x 10 x 3 um TopMetal2: 2e-7 * 100e-6 * (ln(200 / 13) + 0.5 + 13 / 300)
    #   = 2e-11 * (2.733368 + 0.5 + 0.043333) = 2e-11 * 3.276701 = 65.534 pH
    hand = 65.534e-12
    exact = self_inductance(100.0, 10.0, THICKNESS["TopMetal2"])
    print(f"100 x 10 x 3 um bar: exact {exact * PICO:.3f} pH, hand {hand * PICO:.3f} pH, "
          f"{exact / hand - 1:+.2%}")
    assert exact == pytest.approx(hand, rel=0.02)
    assert path_inductance([("TopMetal2", 10.0, 100.0)]) == exact
    assert bar_inductance(100.0, 10.0, 3.0) == pytest.approx(hand, rel=1e-5)


def test_exact_bar_against_quadrature_and_the_long_bar_formula():
    # integrate 1/r over the cross-sections numerically, the axis in closed form
    def quadrature(length, width, thickness):
        def kernel(v, u):
            r = math.hypot(u, v)
            axial = length * math.asinh(length / r) - math.hypot(length, r) + r
            return 4 * (width - u) * (thickness - v) * 2 * axial
        value, _ = integrate.dblquad(kernel, 0, width, 0, thickness, epsabs=1e-12, epsrel=1e-10)
        return 1e-7 * 1e-6 * value / (width * thickness) ** 2

    print("length (um)  l/(w+t)  exact (pH)  quadrature  long-bar  long-bar error")
    for length in (3.0, 10.0, 30.0, 100.0, 1000.0):
        exact = self_inductance(length, 10.0, 3.0)
        numeric = quadrature(length, 10.0, 3.0)
        grover = bar_inductance(length, 10.0, 3.0)
        error = grover / exact - 1
        aspect = length / 13.0
        print(f"{length:11.0f}  {aspect:7.2f}  {exact * PICO:10.4f}  {numeric * PICO:10.4f}  "
              f"{grover * PICO:8.4f}  {error:+.3%}")
        assert exact == pytest.approx(numeric, rel=1e-8)
        if aspect > 7:
            assert abs(error) < 0.005
    # a short fat bar, as in a via stack, is where the long-bar formula fails
    assert bar_inductance(3.0, 10.0, 3.0) / self_inductance(3.0, 10.0, 3.0) > 1.3


def test_long_thin_bar_keeps_its_digits():
    # 5 mm of 2 x 0.42 um Metal1: the long-bar formula holds to a few 1e-4 there
    exact = self_inductance(5000.0, 2.0, 0.42)
    grover = bar_inductance(5000.0, 2.0, 0.42)
    print(f"5000 x 2 x 0.42 um: exact {exact * PICO:.2f} pH, long-bar {grover * PICO:.2f} pH")
    assert exact == pytest.approx(grover, rel=1e-3)


def test_l_shaped_return_is_the_sum_of_its_legs():
    # TopMetal2 60 x 8 x 3 um: 2e-7 * 60e-6 * (ln(120 / 11) + 0.5 + 11 / 180)
    #   = 1.2e-11 * (2.389597 + 0.5 + 0.061111) = 35.408 pH
    # TopMetal1 40 x 6 x 2 um: 2e-7 * 40e-6 * (ln(80 / 8) + 0.5 + 8 / 120)
    #   = 8e-12 * (2.302585 + 0.5 + 0.066667) = 22.954 pH
    hand = 35.408e-12 + 22.954e-12
    legs = [("TopMetal2", 8.0, 60.0), ("TopMetal1", 6.0, 40.0)]
    value = path_inductance(legs)
    print(f"L-shaped return: {value * PICO:.3f} pH, hand sum {hand * PICO:.3f} pH, {value / hand - 1:+.2%}")
    assert value == pytest.approx(hand, rel=0.02)
    assert value == self_inductance(60.0, 8.0, 3.0) + self_inductance(40.0, 6.0, 2.0)


def test_parallel_filaments_against_the_hand_formula():
    # 100 um at 12 um: 2e-7 * 100e-6 * (ln(8.3333 + sqrt(1 + 69.444)) - sqrt(1 + 0.0144) + 0.12)
    #   = 2e-11 * (2.816991 - 1.007174 + 0.12) = 2e-11 * 1.929817 = 38.596 pH
    hand = 38.596e-12
    value = mutual_parallel(100.0, 100.0, 0.0, 12.0)
    print(f"two 100 um filaments 12 um apart: {value * PICO:.4f} pH, hand {hand * PICO:.3f} pH")
    assert value == pytest.approx(hand, rel=1e-4)
    assert value == pytest.approx(filament_by_hand(100.0, 12.0), rel=1e-12)


def test_unequal_offset_filaments_in_both_orders():
    # 100 um and 60 um, a 20 um gap between the near ends, 12 um apart; Grover's alpha, beta, gamma, delta
    # = 180, 120, 80, 20 um: 1e-13 * (180 * 3.402307 - 120 * 2.998223 - 80 * 2.595845 + 20 * 1.283796
    #   - 180.39956 + 120.59851 + 80.89499 - 23.32381) = 1e-13 * 68.4069 = 6.8407 pH
    hand = 6.8407e-12
    forward = mutual_parallel(100.0, 60.0, 120.0, 12.0)
    backward = mutual_parallel(60.0, 100.0, -120.0, 12.0)
    print(f"100 um and 60 um filaments, 20 um gap: {forward * PICO:.4f} pH and swapped {backward * PICO:.4f} pH, "
          f"hand {hand * PICO:.4f} pH")
    assert forward == pytest.approx(hand, rel=1e-4)
    assert backward == pytest.approx(forward, rel=1e-12)


def test_bars_approach_filaments_at_their_centre_distance():
    print("spacing (um)  bars (pH)  filaments (pH)  difference")
    for spacing in (2.0, 10.0, 50.0, 200.0):
        bars = mutual_bars(100.0, 10.0, 3.0, spacing)
        filaments = mutual_parallel(100.0, 100.0, 0.0, 10.0 + spacing)
        print(f"{spacing:12.0f}  {bars * PICO:9.3f}  {filaments * PICO:14.3f}  {bars / filaments - 1:+.3%}")
        assert bars == pytest.approx(filaments, rel=0.05)
    assert bars == pytest.approx(filaments, rel=1e-3)


def test_send_and_return_loop():
    # two 200 x 10 x 3 um TopMetal2 runs 20 um apart, 30 um between centres:
    # L = 2e-7 * 200e-6 * (ln(400 / 13) + 0.5 + 13 / 600) = 4e-11 * 3.948182 = 157.927 pH
    # M = 2e-7 * 200e-6 * (ln(6.6667 + sqrt(1 + 44.444)) - sqrt(1.0225) + 0.15) = 4e-11 * 1.734658 = 69.386 pH
    # loop = 2 (157.927 - 69.386) = 177.08 pH
    hand = 177.08e-12
    run = ("TopMetal2", 10.0, 200.0)
    value = loop_inductance(run, run, 20.0)
    print(f"send and return loop: {value * PICO:.2f} pH, hand {hand * PICO:.2f} pH, {value / hand - 1:+.2%}")
    assert value == pytest.approx(hand, rel=0.02)
    assert value == pytest.approx(2 * self_inductance(200.0, 10.0, 3.0) - 2 * mutual_bars(200.0, 10.0, 3.0, 20.0),
                                  rel=1e-12)


def test_unequal_loop_in_both_orders():
    send, back = ("TopMetal2", 6.0, 150.0), ("TopMetal2", 20.0, 120.0)
    forward, backward = loop_inductance(send, back, 5.0), loop_inductance(back, send, 5.0)
    print(f"6 um send and 20 um return: {forward * PICO:.3f} pH, swapped {backward * PICO:.3f} pH")
    assert backward == pytest.approx(forward, rel=1e-12)
    assert forward < self_inductance(150.0, 6.0, 3.0) + self_inductance(120.0, 20.0, 3.0)


def test_loop_over_another_metal_in_both_orders():
    send, back = ("TopMetal2", 10.0, 100.0), ("Metal1", 20.0, 100.0)
    forward, backward = loop_inductance(send, back, 4.0), loop_inductance(back, send, 4.0)
    same = loop_inductance(send, ("TopMetal2", 20.0, 100.0), 4.0)
    print(f"TopMetal2 send, Metal1 return: {forward * PICO:.3f} pH, swapped {backward * PICO:.3f} pH, "
          f"both on TopMetal2 {same * PICO:.3f} pH")
    assert backward == pytest.approx(forward, rel=1e-12)
    assert forward > same


def ladder(strap, groups):
    """Effective inductance of the segments, each carrying the current of the groups beyond it."""
    beyond = {}
    for segment in reversed(strap.segments):
        beyond[segment.end] = 1 + sum(beyond[other.end] for other in strap.segments if other.start == segment.end)
    return sum(segment.inductance * (beyond[segment.end] / groups) ** 2 for segment in strap.segments)


@pytest.mark.parametrize("feed, share", [("end", 3), ("middle", 12)])
def test_distributed_strap(feed, share):
    whole = self_inductance(100.0, 10.0, 3.0)
    aim = whole / share
    print(f"strap 100 x 10 x 3 um from the {feed}: L = {whole * PICO:.3f} pH, uniform L/{share} = {aim * PICO:.3f} pH")
    for groups in (2, 4, 20, 100):
        strap = distributed_strap(100.0, 10.0, 3.0, groups, feed)
        error = strap.effective / aim - 1
        print(f"  {groups:3d} groups: {len(strap.segments)} segments, {strap.effective * PICO:.3f} pH, {error:+.2%}")
        assert ladder(strap, groups) == pytest.approx(strap.effective, rel=1e-12)
        assert sorted(segment.end for segment in strap.segments) == list(range(groups))
        if groups >= 20:
            assert strap.effective == pytest.approx(aim, rel=0.01)
    # the far half share carries no current, so the segments stop at the last tap
    assert sum(segment.inductance for segment in strap.segments) == pytest.approx(whole * (1 - 1 / (2 * groups)))


def test_strap_segments_of_a_small_end_fed_count():
    strap = distributed_strap(90.0, 4.0, 3.0, 3, "end")
    whole = self_inductance(90.0, 4.0, 3.0)
    print(f"3 groups from the end: {[(s.start, s.end, round(s.inductance * PICO, 3)) for s in strap.segments]} pH")
    assert [(segment.start, segment.end) for segment in strap.segments] == [("feed", 0), (0, 1), (1, 2)]
    assert [segment.inductance / whole for segment in strap.segments] == pytest.approx([1 / 6, 1 / 3, 1 / 3])
    assert strap.effective == pytest.approx(whole * (1 / 3 + 1 / 54))


def test_kit_cross_section_matches_the_thickness_table():
    _, heights, thicknesses, cuts = kit_stack()
    print(f"kit via heights {heights} um, cut resistance {cuts} ohm")
    assert thicknesses == THICKNESS
    assert set(heights) == set(cuts) == set(vias.CUTS)


def test_via_stack_against_a_hand_calculation(tech):
    # TopMetal1 to TopMetal2, 3 um square: 2.0 / 2 + 2.8 + 3.0 / 2 = 5.3 um of bar;
    # cuts in parallel, then half of each metal through its thickness: 0.018 * 2 * 1 / 9 + 0.011 * 3 * 1.5 / 9
    inductance_value, resistance_value = via_stack("TopMetal1", "TopMetal2", 3.0)
    count = vias.via_stack(tech, Shapes(), kdb.Box(0, 0, 3000, 3000), "TopMetal1", "TopMetal2")["TopVia2"]
    hand = kit_stack()[3]["TopVia2"] / count + 0.018 * 2 * 1 / 9 + 0.011 * 3 * 1.5 / 9
    print(f"TopMetal1 to TopMetal2 over 3 um: {inductance_value * PICO:.4f} pH, {resistance_value:.4f} ohm "
          f"({count} cut), hand {hand:.4f} ohm")
    assert inductance_value == self_inductance(5.3, 3.0, 3.0)
    assert resistance_value == pytest.approx(hand, rel=1e-9)
    # Metal1 to TopMetal2: 0.21 + 4 * (0.54 + 0.49) + 0.85 + 2.0 + 2.8 + 1.5 = 11.48 um
    inductance_value, resistance_value = via_stack("Metal1", "TopMetal2", 5.0)
    print(f"Metal1 to TopMetal2 over 5 um: {inductance_value * PICO:.4f} pH, {resistance_value:.4f} ohm")
    assert inductance_value == pytest.approx(self_inductance(11.48, 5.0, 5.0), rel=1e-12)


def test_via_stack_in_both_orders():
    print("via stack Metal2 to Metal5 works, Metal5 to Metal2 is refused")
    assert via_stack("Metal2", "Metal5", 2.0)[0] > 0
    with pytest.raises(LayoutError, match="lies above"):
        via_stack("Metal5", "Metal2", 2.0)


def test_via_stack_without_the_kit_fails(monkeypatch, tmp_path):
    print("via stack with PDK_ROOT pointing at an empty folder raises KitError")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit_stack.cache_clear()
    try:
        with pytest.raises(KitError):
            via_stack("Metal1", "Metal2", 1.0)
    finally:
        kit_stack.cache_clear()


def test_resistance_against_a_hand_calculation():
    # TopMetal2 at 0.011 ohm/sq: 100 um / 4 um = 25 squares, 0.275 ohm
    print("100 x 4 um TopMetal2: 0.275 ohm")
    assert resistance(100.0, 4.0, "TopMetal2") == pytest.approx(0.275)


BAD = [0, -1.0, math.nan, math.inf, True, "10", None]
SIZED = [
    ("self_inductance", lambda v: self_inductance(v, 4.0, 3.0)),
    ("bar_inductance", lambda v: bar_inductance(10.0, v, 3.0)),
    ("mutual_parallel length", lambda v: mutual_parallel(v, 10.0, 0.0, 5.0)),
    ("mutual_parallel distance", lambda v: mutual_parallel(10.0, 10.0, 0.0, v)),
    ("mutual_bars", lambda v: mutual_bars(10.0, 4.0, 3.0, v)),
    ("path_inductance", lambda v: path_inductance([("TopMetal2", v, 10.0)])),
    ("loop_inductance", lambda v: loop_inductance(("TopMetal2", 4.0, 10.0), ("TopMetal2", 4.0, v), 2.0)),
    ("via_stack", lambda v: via_stack("Metal1", "Metal2", v)),
    ("distributed_strap", lambda v: distributed_strap(v, 4.0, 3.0, 4, "end")),
    ("resistance", lambda v: resistance(10.0, v, "TopMetal2")),
]


@pytest.mark.parametrize("name, call", SIZED, ids=[name for name, _ in SIZED])
@pytest.mark.parametrize("value", BAD, ids=repr)
def test_bad_size_fails(name, call, value):
    print(f"{name} with {value!r} raises LayoutError")
    with pytest.raises(LayoutError, match="not a positive number"):
        call(value)


@pytest.mark.parametrize("value", [math.nan, math.inf, True, None])
def test_bad_offset_fails(value):
    print(f"mutual_parallel with offset {value!r} raises LayoutError")
    with pytest.raises(LayoutError, match="offset"):
        mutual_parallel(10.0, 10.0, value, 5.0)


@pytest.mark.parametrize("call, says", [
    (lambda: path_inductance([("Poly", 1.0, 10.0)]), "Poly"),
    (lambda: path_inductance([]), "at least one"),
    (lambda: path_inductance([("TopMetal2", 1.0)]), "not \\(layer"),
    (lambda: loop_inductance(("TopMetal2", 4.0, 10.0), ("nokit", 4.0, 10.0), 2.0), "nokit"),
    (lambda: via_stack("Metal1", "nokit", 2.0), "nokit"),
    (lambda: via_stack("Metal2", "Metal2", 2.0), "no cut"),
    (lambda: via_stack("Metal1", "Metal2", 0.1), "below"),
    (lambda: via_stack("Metal1", "Metal2", 2.0001), "grid"),
    (lambda: resistance(10.0, 4.0, "nokit"), "nokit"),
    (lambda: distributed_strap(100.0, 4.0, 3.0, 0, "end"), "groups"),
    (lambda: distributed_strap(100.0, 4.0, 3.0, True, "end"), "groups"),
    (lambda: distributed_strap(100.0, 4.0, 3.0, 2.5, "end"), "groups"),
    (lambda: distributed_strap(100.0, 4.0, 3.0, 4, "side"), "feed"),
    (lambda: distributed_strap(100.0, 4.0, 3.0, 3, "middle"), "even"),
], ids=["unknown path layer", "empty path", "short piece", "unknown loop layer", "unknown via metal",
        "stack on one metal", "stack too narrow", "stack off grid", "unknown resistance layer", "no groups",
        "bool groups", "fractional groups", "unknown feed", "odd middle feed"])
def test_bad_input_fails(call, says):
    print(f"refused, naming {says!r}")
    with pytest.raises(LayoutError, match=says):
        call()


def test_floorplan_takes_the_tables_from_here():
    from vilmar.layout import floorplan
    print("floorplan's bar inductance, resistance and thickness are this module's")
    assert floorplan.self_inductance is inductance.self_inductance
    assert floorplan.bar_resistance is inductance.resistance
    assert floorplan.THICKNESS is inductance.THICKNESS
