"""Spiral synthesis tests."""

import math

import pytest
from scipy.optimize import brentq

from vilmar.kit import corner
from vilmar.layout.spiral import Spiral as DrawnSpiral
from vilmar.layout.tech import LayoutError
from vilmar.lna.synthesis import (
    WIDTHS,
    Candidate,
    SynthesisError,
    least_spacing,
    pick,
    synthesize,
)
from vilmar.spiral import LumpedModel, Spiral, current_sheet_inductance

NH = 1e-9
BUDGET = 250.0
TABLE_TARGETS = [0.2, 0.5, 1, 2, 4]


def brute_force(tech, target, budget, widths=WIDTHS, turns=range(1, 7), least_resonance=12e9):
    """Every qualifying spiral of the grid as (Q, w, turns, d), each d solved by brentq and rounded here."""
    step = 2 * tech.grid
    s = max(tech.rule("TM2_b"), tech.rule("TM1_b"))
    found = []
    for w in widths:
        for count in turns:
            least = DrawnSpiral.least_diameter(tech, w, s, count)

            def error(d):
                return current_sheet_inductance(Spiral(w, s, d, count)) - target

            exact = least if error(least) > 0 else brentq(error, least, 10 * budget, xtol=1e-9)
            options = {round(math.floor(exact / step) * step, 6), round(math.ceil(exact / step) * step, 6)}
            d = min(sorted(options), key=lambda value: abs(error(value)))
            if abs(error(d)) > 0.01 * target:
                continue
            spiral = Spiral(w, s, d, count)
            if spiral.outer_diameter > budget:
                continue
            try:
                DrawnSpiral.check(tech, w, s, d, count)
            except LayoutError:
                continue
            model = LumpedModel(spiral, corner("tt").tm2_rsheet)
            if model.self_resonance() < least_resonance:
                continue
            found.append((float(model.quality(4e9)), w, count, d))
    return found


def candidate(quality, outer, w=6.0, turns=2):
    return Candidate(w, 2.0, outer - 2 * turns * w - 2 * (turns - 1) * 2.0, turns, 1e-9, quality, 20e9, outer)


@pytest.mark.parametrize("target", [1, 3])
def test_synthesised_spiral_meets_target_and_beats_the_grid(tech, target):
    print(f"{target} nH in {BUDGET:g} um: within 1%, drawable, in budget and of highest Q on the grid")
    chosen = synthesize(target * NH, tech, max_outer=BUDGET)
    print(f"  chose w {chosen.w:g} s {chosen.s:g} d {chosen.d:g} um, {chosen.turns} turns, "
          f"Ls {chosen.inductance / NH:.4f} nH, Q {chosen.quality:.3f}, outer {chosen.outer_diameter:g} um")
    assert chosen.inductance == pytest.approx(target * NH, rel=0.01)
    DrawnSpiral.check(tech, chosen.w, chosen.s, chosen.d, chosen.turns)
    assert chosen.outer_diameter <= BUDGET
    assert chosen.spiral.outer_diameter == pytest.approx(chosen.outer_diameter, abs=1e-9)

    # recompute the figures from the model
    model = LumpedModel(chosen.spiral, corner("tt").tm2_rsheet)
    assert model.ls == pytest.approx(chosen.inductance, rel=1e-12)
    assert float(model.quality(4e9)) == pytest.approx(chosen.quality, rel=1e-12)
    assert model.self_resonance() == pytest.approx(chosen.resonance, rel=1e-9)

    # search the grid again by another route
    found = brute_force(tech, target * NH, BUDGET)
    best = max(found)
    print(f"  brute force kept {len(found)} spirals, best Q {best[0]:.3f} at w {best[1]:g} um, {best[2]} turns")
    assert len(found) > 1
    assert (chosen.w, chosen.turns, chosen.d) in [(w, count, d) for _, w, count, d in found]
    assert all(quality <= chosen.quality for quality, *_ in found)


def test_inductance_past_the_budget_refused(tech):
    print("20 nH in 150 um is refused, naming the inductance and the budget")
    with pytest.raises(SynthesisError) as error:
        synthesize(20 * NH, tech, max_outer=150)
    print(f"  {error.value}")
    assert "20 nH" in str(error.value) and "150 um" in str(error.value)


def test_largest_inductance_of_one_spiral_accepted_and_just_past_refused(tech):
    print("on a grid of one spiral, its Ls at the budget is accepted and 0.1% past the tolerance refused")
    budget, w, count = 150.0, 4.0, 6
    s = least_spacing(tech)
    d = budget - 2 * count * w - 2 * (count - 1) * s
    largest = current_sheet_inductance(Spiral(w, s, d, count))
    options = dict(max_outer=budget, widths=[w], turns=[count])
    chosen = synthesize(largest, tech, **options)
    print(f"  {largest / NH:.4f} nH gives d {chosen.d:g} um, outer {chosen.outer_diameter:g} um")
    assert chosen.d == pytest.approx(d) and chosen.outer_diameter <= budget
    with pytest.raises(SynthesisError) as error:
        synthesize(largest / 0.99 * 1.001, tech, **options)
    print(f"  {error.value}")
    assert "within the budget" in str(error.value)


def test_inductance_below_the_least_drawable_spiral_refused(tech):
    print("the Ls of the least drawable spiral of the grid is accepted and just below its tolerance refused")
    s = least_spacing(tech)
    least = min(current_sheet_inductance(Spiral(w, s, DrawnSpiral.least_diameter(tech, w, s, 1), 1))
                for w in WIDTHS)
    chosen = synthesize(least, tech)
    print(f"  least {least / NH:.4f} nH gives w {chosen.w:g} d {chosen.d:g} um, {chosen.turns} turn")
    assert chosen.inductance == pytest.approx(least, rel=1e-12)
    with pytest.raises(SynthesisError) as error:
        synthesize(least / 1.01 * 0.999, tech)
    print(f"  {error.value}")
    assert "least drawable diameter" in str(error.value)


@pytest.mark.parametrize("inductance", [0.0, -1 * NH, math.nan, math.inf, -math.inf, "1n", None, True])
def test_garbled_inductance_refused(tech, inductance):
    print(f"inductance {inductance!r} is refused")
    with pytest.raises(SynthesisError):
        synthesize(inductance, tech)


@pytest.mark.parametrize("options", [
    dict(max_outer=0), dict(max_outer=math.nan), dict(frequency=-4e9), dict(rsheet=0), dict(tolerance=math.inf),
    dict(widths=[]), dict(widths=[4.005]), dict(widths=["4"]), dict(turns=[]), dict(turns=[0]), dict(turns=[2.5]),
    dict(spacing=1.99), dict(spacing=2.005), dict(least_resonance=-1),
])
def test_garbled_search_refused(tech, options):
    print(f"search option {options} is refused")
    with pytest.raises(SynthesisError):
        synthesize(NH, tech, **options)


def test_least_spacing_is_the_rule_of_the_primitive(tech, rules):
    print("the default spacing is the larger of TM2_b and TM1_b, and a given spacing is kept")
    assert least_spacing(tech) == pytest.approx(max(rules["TM2_b"], rules["TM1_b"]))
    assert synthesize(NH, tech).s == pytest.approx(least_spacing(tech))
    assert synthesize(NH, tech, spacing=3.0).s == 3.0


def test_same_inputs_same_result(tech):
    print("two calls with the same inputs, and with the grid in reverse order, return equal results")
    first = synthesize(2 * NH, tech)
    assert synthesize(2 * NH, tech) == first
    assert synthesize(2 * NH, tech, widths=WIDTHS[::-1], turns=range(6, 0, -1)) == first


def test_pick_takes_higher_quality_in_either_order():
    print("the higher Q is picked whichever order the two candidates come in")
    low, high = candidate(8.0, 150.0), candidate(8.5, 200.0)
    assert pick([low, high]) == high
    assert pick([high, low]) == high


def test_pick_breaks_ties_on_outer_diameter_then_width():
    print("on equal Q the smaller outer diameter is picked, then the narrower track, in either order")
    small, large = candidate(8.0, 150.0), candidate(8.0, 160.0)
    assert pick([small, large]) == small and pick([large, small]) == small
    narrow, wide = candidate(8.0, 150.0, w=6.0), candidate(8.0, 150.0, w=8.0)
    assert pick([narrow, wide]) == narrow and pick([wide, narrow]) == narrow


def test_pick_refuses_nothing_and_nan():
    print("picking from no candidate, or from one without a finite Q, is refused")
    with pytest.raises(SynthesisError):
        pick([])
    with pytest.raises(SynthesisError):
        pick([candidate(8.0, 150.0), candidate(math.nan, 150.0)])


def test_budget_at_and_just_below_the_chosen_outer_diameter(tech):
    print("a budget equal to the chosen outer diameter keeps it, and one grid step below picks another or refuses")
    chosen = synthesize(NH, tech, max_outer=BUDGET)
    assert synthesize(NH, tech, max_outer=chosen.outer_diameter) == chosen
    tighter = chosen.outer_diameter - 2 * tech.grid
    try:
        other = synthesize(NH, tech, max_outer=tighter)
    except SynthesisError as error:
        print(f"  {tighter:g} um refused: {error}")
        return
    print(f"  {tighter:g} um gives w {other.w:g} d {other.d:g} um, {other.turns} turns, Q {other.quality:.3f}")
    assert other != chosen and other.outer_diameter <= tighter
    assert other.quality <= chosen.quality


def test_resonance_limit_at_and_just_above_the_chosen(tech):
    print("a least resonance equal to the chosen keeps it, and just above picks another or refuses")
    chosen = synthesize(4 * NH, tech)
    assert synthesize(4 * NH, tech, least_resonance=chosen.resonance) == chosen
    try:
        other = synthesize(4 * NH, tech, least_resonance=chosen.resonance * 1.001)
    except SynthesisError as error:
        print(f"  refused: {error}")
        return
    print(f"  gives w {other.w:g} d {other.d:g} um, {other.turns} turns, SRF {other.resonance / 1e9:.2f} GHz")
    assert other != chosen and other.resonance >= chosen.resonance * 1.001


def test_table_of_synthesised_spirals(tech):
    print(f"synthesised spirals in {BUDGET:g} um at 4 GHz and the tt TM2 sheet")
    print(f"  {'target nH':>9} {'w':>5} {'s':>4} {'d':>7} {'turns':>5} {'L nH':>7} {'Q':>6} {'SRF GHz':>8} {'outer':>7}")
    for target in TABLE_TARGETS:
        chosen = synthesize(target * NH, tech, max_outer=BUDGET)
        print(f"  {target:>9g} {chosen.w:>5g} {chosen.s:>4g} {chosen.d:>7g} {chosen.turns:>5} "
              f"{chosen.inductance / NH:>7.4f} {chosen.quality:>6.2f} {chosen.resonance / 1e9:>8.2f} "
              f"{chosen.outer_diameter:>7g}")
        assert chosen.inductance == pytest.approx(target * NH, rel=0.01)
        assert chosen.outer_diameter <= BUDGET and chosen.resonance >= 12e9
