"""Space mapping on toy problems."""

import itertools

import numpy as np
import pytest

from vilmar.lna import spacemap
from vilmar.lna.spacemap import MappingError, Row, SpaceMapping, correction, merit

ROWS = (Row("gain", "min", 10.0, 0.5), Row("match", "max", -10.0, 0.5))
BOUNDS = [(-2.0, 2.0), (-2.0, 2.0)]
POINTS = ("slow", "fast")


def simulation(vector):
    """Two rows at two points; the worst point of gain is slow and of match fast."""
    x, y = vector
    gain = 14.0 - 4 * (x - 0.8) ** 2 - y ** 2
    match = -13.0 + 3 * (x - 0.2) ** 2 + 2 * (y + 0.5) ** 2
    return {"gain": {"slow": gain, "fast": gain + 1.0}, "match": {"slow": match - 0.7, "fast": match}}


def model_of(scale, offsets):
    """The simulation seen through a known scale about the limit and an offset of its own for each row."""
    def model(vector):
        figures = simulation(vector)
        return {row.name: {point: row.limit + scale * (value - row.limit) + offsets[row.name]
                           for point, value in figures[row.name].items()} for row in ROWS}
    return model


def optimum(rows=ROWS):
    """The simulation's best least margin on a fine grid, past the wanted margins."""
    grid = np.linspace(-2, 2, 401)
    return max(merit(rows, simulation((x, y)))[0] for x, y in itertools.product(grid, grid))


@pytest.fixture
def quiet():
    return lambda line: None


def test_correction_sense():
    print("the correction is what the simulation adds to the model")
    assert correction(12.5, 10.0) == 2.5 and correction(-9.0, -10.0) == 1.0


def test_lands_on_the_simulation_optimum_through_an_offset_and_a_scale(quiet):
    print("model = limit + 0.6 (simulation - limit) + offset: the loop reaches the simulation's optimum")
    hard = (Row("gain", "min", 10.0, 9.0), Row("match", "max", -10.0, 9.0))
    best = optimum(hard)
    mapping = SpaceMapping(hard, model_of(0.6, {"gain": 1.5, "match": -2.0}), simulation, BOUNDS, radius=0.3,
                           budget=40, inner=80, report=quiet)
    outcome = mapping.run((-1.5, 1.5))
    print(f"  {outcome.evaluations} evaluations, least margin {outcome.best.merit:+.5f} against the grid's "
          f"{best:+.5f}, knobs {np.round(outcome.best.vector, 3)}; {outcome.stopped}")
    assert outcome.best.merit == pytest.approx(best, abs=2e-3)


def test_a_correction_of_the_wrong_sense_is_caught(monkeypatch, quiet):
    print("a correction of the opposite sense no longer reproduces the simulation, and the loop refuses it")
    monkeypatch.setattr(spacemap, "correction", lambda simulated, modelled: modelled - simulated)
    mapping = SpaceMapping(ROWS, model_of(0.6, {"gain": 1.5, "match": -2.0}), simulation, BOUNDS, radius=0.3,
                           budget=10, report=quiet)
    with pytest.raises(MappingError, match="corrected model gives"):
        mapping.run((-1.5, 1.5))


def fixed(gain, match):
    return lambda vector: {"gain": {"slow": gain}, "match": {"slow": match}}


@pytest.mark.parametrize("gain, match, stops", [
    (10.5001, -10.5001, True),
    (10.4999, -10.5001, False),
    (10.5001, -10.4999, False),
])
def test_stopping_rule_at_each_margin(quiet, gain, match, stops):
    print(f"gain {gain}, match {match}: {'stops on its margins' if stops else 'goes on until it cannot move'}")
    mapping = SpaceMapping(ROWS, fixed(gain, match), fixed(gain, match), BOUNDS, radius=0.3, budget=3,
                           report=quiet)
    outcome = mapping.run((0.0, 0.0))
    print(f"  {outcome.stopped}")
    assert ("keeps its margin" in outcome.stopped) == stops
    # a step that would land on the simulated point again halves the region instead of simulating it twice
    assert outcome.evaluations == 1
    assert outcome.best.met


def test_unequal_margins_pick_the_same_worst_row_in_both_orders():
    print("the least normalised margin and its row do not depend on the order of the rows")
    figures = {"gain": {"slow": 10.7, "fast": 11.0}, "match": {"fast": -10.2, "slow": -11.0}}
    one = merit(ROWS, figures)
    two = merit(tuple(reversed(ROWS)), dict(reversed(list(figures.items()))))
    assert one == two and one[1] == "match"
    assert ROWS[0].worst({"slow": 10.7, "fast": 11.0}) == "slow" == ROWS[0].worst({"fast": 11.0, "slow": 10.7})


def test_garbled_figures_fail(quiet):
    print("a row without figures or with a value that is not a number stops the loop with a clear error")
    with pytest.raises(MappingError, match="no figures"):
        merit(ROWS, {"gain": {}, "match": {"slow": -11.0}})
    with pytest.raises(MappingError, match="not a number"):
        merit(ROWS, {"gain": {"slow": float("nan")}, "match": {"slow": -11.0}})
    with pytest.raises(MappingError, match="leaves nothing"):
        SpaceMapping(ROWS, fixed(11, -11), fixed(11, -11), BOUNDS, radius=0.3, budget=0, report=quiet)


def test_two_runs_take_the_same_steps(quiet):
    print("two runs on the same problem take the same knobs at every step")
    runs = [SpaceMapping(ROWS, model_of(0.8, {"gain": 0.5, "match": 0.5}), simulation, BOUNDS, radius=0.3,
                         budget=8, report=quiet).run((-1.5, 1.5)) for _ in range(2)]
    assert [step.vector for step in runs[0].steps] == [step.vector for step in runs[1].steps]
