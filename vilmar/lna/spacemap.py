"""Space mapping on a model corrected by simulations"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import minimize


class MappingError(Exception):
    """The refinement cannot go on: a row without figures, a failed simulation or a garbled setting."""


@dataclass(frozen=True)
class Row:
    """A binding row: its sense, limit and the margin that the refinement wants, all in the row's unit."""

    name: str
    sense: str
    limit: float
    target: float

    def margin(self, value):
        """The margin to the limit, positive where the row is met."""
        return self.limit - value if self.sense == "max" else value - self.limit

    def normalised(self, value):
        """The margin past the wanted one, over the limit's size, so rows of other units compare."""
        return (self.margin(value) - self.target) / abs(self.limit)

    def worst(self, values):
        """The point of the worst value of a {point: value} mapping, the first on a tie."""
        if not values:
            raise MappingError(f"row {self.name} has no figures")
        for point, value in values.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MappingError(f"row {self.name} at {point} is {value!r}, not a number")
        pick = max if self.sense == "max" else min
        return pick(values, key=lambda point: values[point])


def correction(simulated, modelled):
    """What the simulation adds to the model at a point: added to the model, it gives the simulation."""
    return simulated - modelled


@dataclass
class Step:
    """One simulated candidate: its knobs, its figures and how it scored."""

    count: int
    vector: tuple
    simulated: dict
    merit: float
    met: bool
    predicted: float
    radius: float
    accepted: bool
    complete: bool


@dataclass
class Outcome:
    evaluations: int = 0
    first_meeting: int | None = None
    best: Step | None = None
    steps: list = field(default_factory=list)
    stopped: str = ""


def merit(rows, figures, targets=True):
    """The least normalised margin over the rows of {row: {point: value}}, and the row where it lies."""
    found = []
    for row in rows:
        if row.name not in figures:
            continue
        values = figures[row.name]
        point = row.worst(values)
        value = row.normalised(values[point]) if targets else row.margin(values[point]) / abs(row.limit)
        found.append((value, row.name))
    if not found:
        raise MappingError("no row has figures to judge")
    return min(found)


def corrected(rows, model, corrections):
    """The model's figures with each row's corrections added: a point's own where it was simulated, else the row's."""
    found = {}
    for row in rows:
        if row.name not in model:
            continue
        own, fallback = corrections.get(row.name, ({}, 0.0))
        found[row.name] = {point: value + own.get(point, fallback) for point, value in model[row.name].items()}
    return found


def corrections_at(rows, simulated, model):
    """Each simulated row's corrections: at every simulated point, and at its worst point for the points between."""
    found = {}
    for row in rows:
        if row.name not in simulated or not model.get(row.name):
            continue
        values = simulated[row.name]
        own = {point: correction(value, model[row.name][point]) for point, value in values.items()
               if point in model[row.name]}
        point = row.worst(values)
        if point in model[row.name]:
            fallback = own[point]
        else:
            fallback = correction(values[point], model[row.name][row.worst(model[row.name])])
        found[row.name] = (own, fallback)
    return found


def judged(rows, simulated, mapped):
    """The figures of a candidate: simulated where it was simulated, the corrected model elsewhere."""
    figures = {name: dict(values) for name, values in mapped.items()}
    for name, values in simulated.items():
        figures.setdefault(name, {}).update(values)
    return figures


def check(rows, simulated, mapped):
    """Refuse corrections under which the model does not give the simulation's worst value of each row."""
    for row in rows:
        if row.name not in simulated:
            continue
        point = row.worst(simulated[row.name])
        if point not in mapped.get(row.name, {}):
            continue
        if abs(mapped[row.name][point] - simulated[row.name][point]) > 1e-9 * max(1.0, abs(simulated[row.name][point])):
            raise MappingError(f"the corrected model gives {row.name} = {mapped[row.name][point]:.6g} at {point}, "
                               f"where the simulation gives {simulated[row.name][point]:.6g}")


def soft_least(values, sharpness=40.0):
    values = np.asarray(values, dtype=float)
    least = values.min()
    return float(least - np.log(np.sum(np.exp(-sharpness * (values - least)))) / sharpness)


class SpaceMapping:
    """Trust-region steps on the corrected model, each checked by one simulated candidate.

    model(vector) and simulate(vector) give {row: {point: value}}; simulate may leave rows out, and
    complete(simulated) says whether every row was simulated, so that the loop may stop there.
    """

    def __init__(self, rows, model, simulate, bounds, radius, budget, inner=60, least_radius=0.005,
                 report=print, complete=None):
        self.rows, self.model, self.simulate = tuple(rows), model, simulate
        self.bounds = np.asarray(bounds, dtype=float)
        self.radius, self.budget, self.inner, self.least_radius = radius, int(budget), int(inner), least_radius
        self.report = report
        self.complete = complete or (lambda simulated: all(row.name in simulated for row in self.rows))
        if self.budget < 1:
            raise MappingError(f"a count of {budget} evaluations leaves nothing to simulate")
        if not radius > 0:
            raise MappingError(f"trust radius {radius!r} must be positive")

    def _clip(self, vector, centre, radius):
        low = np.maximum(self.bounds[:, 0], centre - radius)
        high = np.minimum(self.bounds[:, 1], centre + radius)
        return np.clip(vector, low, high)

    def _predict(self, vector, corrections):
        figures = corrected(self.rows, self.model(vector), corrections)
        values = []
        for row in self.rows:
            if row.name in figures and figures[row.name]:
                point = row.worst(figures[row.name])
                values.append(row.normalised(figures[row.name][point]))
        return values

    def _inner(self, centre, radius, corrections):
        """The knobs of the best corrected model inside the trust region."""
        centre = np.asarray(centre, dtype=float)
        best = {"vector": centre, "value": -math.inf}

        def objective(vector):
            vector = self._clip(vector, centre, radius)
            try:
                values = self._predict(vector, corrections)
            except MappingError:
                return 1e3
            hard = min(values)
            if hard > best["value"]:
                best["vector"], best["value"] = vector, hard
            return -soft_least(values)

        size = len(centre)
        step = radius / 2
        simplex = np.vstack([centre] + [self._clip(centre + step * row, centre, radius) for row in np.eye(size)])
        minimize(objective, centre, method="Nelder-Mead",
                 options=dict(initial_simplex=simplex, maxfev=self.inner, xatol=1e-4, fatol=1e-6))
        return best["vector"], best["value"]

    def _evaluate(self, vector, outcome, radius, predicted, corrections):
        simulated = self.simulate(vector)
        outcome.evaluations += 1
        mapped = corrected(self.rows, self.model(np.asarray(vector, dtype=float)), corrections)
        value, row = merit(self.rows, judged(self.rows, simulated, mapped))
        complete = self.complete(simulated)
        met = complete and merit(self.rows, simulated, targets=False)[0] >= 0
        step = Step(outcome.evaluations, tuple(float(x) for x in vector), simulated, value, met, predicted, radius,
                    False, complete)
        if met and outcome.first_meeting is None:
            outcome.first_meeting = step.count
        outcome.steps.append(step)
        self.report(f"space mapping: evaluation {step.count}: worst {value:+.4f} ({row}), predicted "
                    f"{predicted:+.4f}, radius {radius:.3f}{', every row simulated' if complete else ''}")
        return step

    def run(self, start):
        """Refine from the start knobs; returns the outcome with its best simulated step."""
        outcome = Outcome()
        centre = np.asarray(start, dtype=float)
        radius = self.radius
        corrections = {}
        current = self._evaluate(centre, outcome, radius, math.nan, corrections)
        current.accepted = True
        outcome.best = current
        while True:
            if current.complete and current.merit >= 0:
                outcome.stopped = "every row keeps its margin"
                break
            if outcome.evaluations >= self.budget:
                outcome.stopped = f"the count of {self.budget} evaluations is used"
                break
            if radius < self.least_radius:
                outcome.stopped = f"the trust radius fell below {self.least_radius:g}"
                break

            # correct the model where the current candidate was simulated, keeping older corrections of rows it
            # did not reach, and step inside the region
            modelled = self.model(np.asarray(current.vector))
            corrections = dict(corrections, **corrections_at(self.rows, current.simulated, modelled))
            mapped = corrected(self.rows, modelled, corrections)
            check(self.rows, current.simulated, mapped)
            current.merit = merit(self.rows, judged(self.rows, current.simulated, mapped))[0]
            candidate, predicted = self._inner(np.asarray(current.vector), radius, corrections)
            if np.allclose(candidate, current.vector, atol=1e-9):
                radius /= 2
                self.report(f"space mapping: no better point inside radius {2 * radius:.3f}, halved")
                continue
            trial = self._evaluate(candidate, outcome, radius, predicted, corrections)
            gained = trial.merit - current.merit
            promised = predicted - current.merit
            if gained > 0 and (trial.complete or not current.complete):
                trial.accepted = True
                ratio = gained / promised if promised > 0 else 1.0
                reach = float(np.max(np.abs(np.asarray(trial.vector) - np.asarray(current.vector))))
                if ratio > 0.75 and reach > 0.9 * radius:
                    radius *= 2
                elif ratio < 0.25:
                    radius /= 2
                current = trial
            else:
                radius /= 2

                # a rejected trial still holds the only figures of rows that the current candidate did not reach
                fresh = {name: values for name, values in trial.simulated.items() if name not in current.simulated}
                if fresh:
                    corrections.update(corrections_at(self.rows, fresh, self.model(np.asarray(trial.vector))))
            if (current.complete, current.merit) > (outcome.best.complete, outcome.best.merit):
                outcome.best = current
        return outcome
