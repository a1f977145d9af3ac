"""Refinement of the LNA's first cut on schematic simulations"""

import math
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution, minimize

from vilmar.lna.evaluate import ROWS, Result, evaluate, mismatch
from vilmar.lna.size import SizingError, realise, write

# refined values, each scaled from the first cut
KNOBS = ("lg", "ls", "rfb", "rl", "divider", "current", "m2", "ll")
INFEASIBLE = -10.0


class Stopped(Exception):
    """The loop found a candidate that meets every target margin."""


class Exhausted(Exception):
    """The loop used its whole count of evaluations."""


@dataclass
class Candidate:
    vector: tuple
    values: dict
    result: Result
    score: float
    count: int


@dataclass
class Run:
    evaluations: int = 0
    first_meeting: int | None = None
    best: Candidate | None = None
    history: list = field(default_factory=list)
    seconds: float = 0.0


def targets_met(result, targets):
    """Every row at or past its target margin, with the two-tone row measured."""
    if not result.feasible or "iip3@slow" not in result.margins:
        return False
    for key, value in result.margins.items():
        row = key.split("@")[0]
        if value * abs(ROWS[row][2]) < targets[f"refinement.{row}"] - 1e-12:
            return False
    return True


def rows_met(result):
    return result.feasible and "iip3@slow" in result.margins and min(result.margins.values()) >= 0


def score(result):
    """The worst normalised margin; a failed run scores INFEASIBLE."""
    if result.error or not result.margins:
        return INFEASIBLE
    return min(result.margins.values())


def smooth(result, sharpness=20.0):
    """A soft minimum of the same margins, which the simplex follows better than the hard one."""
    if result.error or not result.margins:
        return INFEASIBLE
    values = np.asarray(list(result.margins.values()))
    least = values.min()
    return float(least - np.log(np.sum(np.exp(-sharpness * (values - least)))) / sharpness)


def candidate_values(first, vector):
    """Element values of a candidate: the first cut with each knob scaled by exp(vector)."""
    values = dict(first)
    scale = dict(zip(KNOBS, np.exp(np.asarray(vector, dtype=float))))
    values["Lg_inductance"] = first["Lg_inductance"] * scale["lg"]
    values["Ls_inductance"] = first["Ls_inductance"] * scale["ls"]
    for knob in ("rfb", "rl"):
        values[knob] = first[knob] * scale[knob]
    total = first["rdiv1"] + first["rdiv2"]
    share = min(0.98, first["rdiv2"] / total * scale["divider"])
    values["rdiv1"], values["rdiv2"] = (1 - share) * total, share * total
    ratio = max(1, round(first["ratio"] * scale["current"]))
    values["ratio"] = ratio
    values["fingers2"] = max(1, round(first["fingers2"] * ratio / first["ratio"] * scale["m2"]))
    values["fingers3"] = max(1, round(first["fingers3"] * ratio / first["ratio"]))
    values["LL_inductance"] = first["LL_inductance"] * scale["ll"]
    return values


class Loop:
    """Evaluations of candidates, counted and cached by their schematic sizes."""

    def __init__(self, first, tech, targets, schematic, folder, jobs, budget, report):
        self.first, self.tech, self.targets = first, tech, targets
        self.schematic, self.folder, self.jobs = Path(schematic), Path(folder), jobs
        self.budget, self.report = budget, report
        self.run = Run()
        self.cache = {}
        self.stop_at_targets = True
        self.offsets = {}

    def __call__(self, vector):
        values = candidate_values(self.first, vector)
        try:
            sizes = realise(values, self.tech, self.targets)
        except SizingError as error:
            self.report(f"refine: candidate cannot be drawn: {error}")
            return -INFEASIBLE * 2
        key = tuple(sorted((name, tuple(sorted(attributes.items()))) for name, attributes in sizes.items()))
        if key in self.cache:
            return -smooth(self.cache[key].result)
        if self.run.evaluations >= self.budget:
            raise Exhausted
        self.run.evaluations += 1
        count = self.run.evaluations
        where = self.folder / f"candidate_{count:03d}"
        if where.exists():
            shutil.rmtree(where)
        where.mkdir(parents=True)
        schematic = where / "lna.sch"
        write(_Sized(sizes), self.schematic, schematic)
        result = evaluate(schematic, where / "runs", jobs=self.jobs)
        # round the margins so that the last bits of a machine's arithmetic cannot steer the simplex
        for row in list(result.margins):
            result.margins[row] = round(result.margins[row] - self.offsets.get(row.split("@")[0], 0.0), 6)
        result.headroom = {key: round(value, 6) for key, value in result.headroom.items()}
        candidate = Candidate(tuple(float(value) for value in vector), values, result, score(result), count)
        self.cache[key] = candidate
        self.run.history.append(candidate)
        if self.run.best is None or candidate.score > self.run.best.score:
            self.run.best = candidate
        met = rows_met(result)
        if met and self.run.first_meeting is None:
            self.run.first_meeting = count
        worst_key = min(result.margins, key=result.margins.get) if result.margins else "none"
        self.report(f"refine: evaluation {count}: worst {candidate.score:+.3f} ({worst_key})"
                    f"{', every row met' if met else ''}{', ' + result.error if result.error else ''}")
        if self.stop_at_targets and targets_met(result, self.targets):
            raise Stopped
        return -smooth(result)


@dataclass
class _Sized:
    sizes: dict


def refine(first, tech, targets, schematic, folder, jobs=2, report=print, start=None, budget=None,
           raised=None):
    """Nelder-Mead from the first cut over the knobs, at most the targets' number of evaluations.

    raised maps a row to an extra margin in its unit, which the repeat after a mismatch miss uses.
    """
    budget = int(targets["refinement.evaluations"]) if budget is None else budget
    targets = dict(targets)
    for row, extra in (raised or {}).items():
        targets[f"refinement.{row}"] += extra
    loop = Loop(first, tech, targets, schematic, folder, jobs, budget, report)
    if raised:
        loop.offsets = {row: extra / abs(ROWS[row][2]) for row, extra in raised.items()}
    started = time.perf_counter()
    start = np.zeros(len(KNOBS)) if start is None else np.asarray(start, dtype=float)
    step = math.log(1.25)
    simplex = np.vstack([start] + [start + step * np.eye(len(KNOBS))[index] for index in range(len(KNOBS))])
    bound = math.log(targets["refinement.span"])
    try:
        minimize(loop, start, method="Nelder-Mead", bounds=[(-bound, bound)] * len(KNOBS),
                 options=dict(initial_simplex=simplex, maxfev=budget, xatol=1e-3, fatol=1e-4))
    except (Stopped, Exhausted):
        pass
    loop.run.seconds = time.perf_counter() - started
    if loop.run.best is None or loop.run.best.score <= INFEASIBLE:
        raise SizingError(f"every one of {loop.run.evaluations} evaluations failed; the schematic is left as it was")
    return loop.run


BLIND_EVALUATIONS = 300


def blind(first, tech, targets, schematic, folder, jobs=2, report=print):
    """Differential evolution over the same bounds and evaluation function, for comparison only."""
    budget = BLIND_EVALUATIONS
    loop = Loop(first, tech, targets, schematic, folder, jobs, budget, report)
    loop.stop_at_targets = False
    started = time.perf_counter()
    bound = math.log(targets["refinement.span"])
    population = 2
    generations = max(1, budget // (population * len(KNOBS)))
    try:
        differential_evolution(loop, [(-bound, bound)] * len(KNOBS), seed=int(targets["refinement.seed"]),
                               popsize=population, maxiter=generations, polish=False, tol=0, init="latinhypercube")
    except Exhausted:
        pass
    loop.run.seconds = time.perf_counter() - started
    return loop.run


def summary_of(run, label):
    best = run.best
    return dict(label=label, evaluations=run.evaluations, first_meeting=run.first_meeting, seconds=run.seconds,
                score=best.score if best else None, figures=best.result.figures if best else {},
                headroom=best.result.headroom if best else {}, vector=list(best.vector) if best else [],
                error=best.result.error if best else "")


def size_refined(design, tech, targets, schematic, folder, jobs=2, report=print):
    """Refine the first cut, check mismatch, repeat once on a miss, and return the sizes and a record."""
    folder = Path(folder)
    # keep a third of the count for the repeat after a mismatch miss
    budget = int(targets["refinement.evaluations"])
    first = refine(design.values, tech, targets, schematic, folder / "loop", jobs, report,
                   budget=budget - budget // 3)
    runs = [summary_of(first, "refinement")]
    best = first.best
    report(f"refine: best worst margin {best.score:+.3f} after {first.evaluations} evaluations "
           f"in {first.seconds:.0f} s")
    samples = mismatch(folder / "loop" / f"candidate_{best.count:03d}" / "lna.sch", folder / "mismatch", jobs=jobs)
    least = min(samples)
    report(f"refine: least S21 of {len(samples)} mismatch samples at tt and 90 uA: {least:.2f} dB")
    repeats = []
    limit = ROWS["s21"][2]
    left = budget - first.evaluations
    if least < limit and left > 0:
        raised = {"s21": limit - least}
        report(f"refine: mismatch misses S21 by {limit - least:.2f} dB; repeating with that margin raised")
        again = refine(design.values, tech, targets, schematic, folder / "repeat", jobs, report,
                       start=best.vector, budget=left, raised=raised)
        runs.append(summary_of(again, "repeat after the mismatch miss"))
        if again.best is not None and again.best.score > INFEASIBLE:
            candidate = again.best
            repeat_samples = mismatch(folder / "repeat" / f"candidate_{candidate.count:03d}" / "lna.sch",
                                      folder / "mismatch_repeat", jobs=jobs)
            repeats.append(min(repeat_samples))
            report(f"refine: least S21 of the repeat's mismatch samples: {min(repeat_samples):.2f} dB")

            # keep whichever candidate is better once its mismatch and true margins are counted
            def overall(chosen, least_s21):
                margins = dict(chosen.result.margins)
                for key in margins:
                    if key.startswith("s21@"):
                        margins[key] += raised["s21"] / abs(limit) if chosen is candidate else 0.0
                return min(score(Result(margins=margins, headroom=chosen.result.headroom)),
                           (least_s21 - limit) / abs(limit))
            if overall(candidate, min(repeat_samples)) > overall(best, least):
                best, samples = candidate, repeat_samples
                report("refine: the repeat's candidate is kept")
            else:
                report("refine: the first loop's candidate is kept, as the repeat did not improve on it")
    sizes = realise(best.values, tech, targets)
    record = dict(runs=runs, mismatch=samples, first_mismatch_least=least, repeat_mismatch_least=repeats,
                  best=summary_of(Run(best=best), "chosen"), knobs=list(KNOBS))
    return sizes, record
