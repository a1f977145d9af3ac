"""Refinement of the LNA's first cut by space mapping"""

import math
import time
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from vilmar import gmid
from vilmar.lna import firstcut, mapping
from vilmar.lna.firstcut import FirstCut, FirstCutError
from vilmar.lna.mapping import KNOBS, Candidates, ModelRows, SimulatedRows
from vilmar.lna.model import Circuit, ModelError
from vilmar.lna.spacemap import MappingError, SpaceMapping, merit
from vilmar.lna.size import SizingError, netlist_of, realise

BLIND_EVALUATIONS = 300


class ShortOfTargets(SizingError):
    """The refinement ended on a candidate that misses a row's margin; its sizes and record come along."""

    def __init__(self, message, sizes, record):
        super().__init__(message)
        self.sizes, self.record = sizes, record


def shortfall(rows, best):
    """Why the best candidate falls short of the targets, or None when it keeps every row's margin."""
    if best.complete and best.merit >= 0:
        return None
    if not best.complete:
        missing = [row.name for row in rows if row.name not in best.simulated]
        return (f"the best candidate ({best.count}) was never simulated for {', '.join(missing)}, and the model puts "
                f"it {best.merit:+.4f} past the targets")
    value, name = merit(rows, best.simulated)
    return f"the best candidate ({best.count}) is {value:+.4f} past the targets, worst at {name}"


def _drawable(values, tech, targets, spirals=None):
    try:
        return realise(values, tech, targets, spirals)
    except SizingError as error:
        raise FirstCutError(str(error)) from None


def problem(design, tech, targets, schematic, folder, jobs, report, tables=gmid.DEFAULT_FOLDER):
    """The rows, the model, the simulations and the bounds of a refinement from a first cut."""
    folder = Path(folder)
    try:
        template = Circuit.from_netlist(netlist_of(schematic, folder / "template"))
    except ModelError as error:
        raise SizingError(f"the schematic's netlist: {error}") from None
    cut = FirstCut(template, targets, tech, _drawable, tables)
    candidates = Candidates(design.values, cut)
    rows = mapping.rows(targets)
    model = ModelRows(candidates, tables)
    simulate = SimulatedRows(candidates, rows, schematic, folder / "runs", jobs, realise, report)
    bound = math.log(targets["refinement.span"])
    return rows, model, simulate, [(-bound, bound)] * len(KNOBS), candidates


def size_refined(design, tech, targets, schematic, folder, jobs=2, report=print):
    """Refine the first cut by space mapping; the refined sizes and a record of the run."""
    started = time.perf_counter()
    rows, model, simulate, bounds, candidates = problem(design, tech, targets, schematic, folder, jobs, report)
    loop = SpaceMapping(rows, model, simulate, bounds, targets["refinement.radius"],
                        targets["refinement.evaluations"], int(targets["refinement.inner"]), report=report,
                        complete=mapping.complete)
    try:
        outcome = loop.run(np.zeros(len(KNOBS)))
    except MappingError as error:
        raise SizingError(f"the refinement stopped: {error}; the schematic is left as it was") from None
    best = outcome.best
    values, spirals, _ = candidates.values(best.vector)
    report(f"refine: {outcome.stopped}; best candidate {best.count}, worst {best.merit:+.4f} past the targets, "
           f"{outcome.evaluations} evaluations in {time.perf_counter() - started:.0f} s")

    def held(count):
        return simulate.records.get(count) or mapping.Simulated(count, Path(), {}, [])

    record = dict(method="space mapping", knobs=list(KNOBS), evaluations=outcome.evaluations,
                  first_meeting=outcome.first_meeting, stopped=outcome.stopped, seconds=time.perf_counter() - started,
                  best=dict(count=best.count, merit=best.merit, vector=list(best.vector), simulated=best.simulated,
                            headroom=held(best.count).headroom, mismatch=held(best.count).samples),
                  steps=[dict(count=step.count, merit=step.merit, predicted=step.predicted, radius=step.radius,
                              accepted=step.accepted, complete=step.complete, met=step.met,
                              headroom=held(step.count).headroom) for step in outcome.steps],
                  values={key: float(value) for key, value in values.items()})
    sizes = realise(values, tech, targets, spirals)

    # a refinement that ends short hands back its best candidate only through the error
    short = shortfall(rows, best)
    if short:
        raise ShortOfTargets(f"the refinement ended short of its targets ({outcome.stopped}): {short}", sizes, record)
    try:
        record["qin"] = float(firstcut.qin_of(candidates.cut, values)[0])
    except (FirstCutError, ModelError) as error:
        raise SizingError(f"Qin of the refined values: {error}") from None
    return sizes, record


def blind(design, tech, targets, schematic, folder, jobs=2, report=print):
    """Differential evolution on the same simulations and bounds, for comparison only."""
    started = time.perf_counter()
    rows, _, simulate, bounds, _ = problem(design, tech, targets, schematic, folder, jobs, report)
    found = {"evaluations": 0, "first_meeting": None, "best": -math.inf}

    class Exhausted(Exception):
        pass

    def objective(vector):
        if found["evaluations"] >= BLIND_EVALUATIONS:
            raise Exhausted
        found["evaluations"] += 1
        try:
            figures = simulate(vector)
        except MappingError as error:
            report(f"blind: evaluation {found['evaluations']}: {error}")
            return 10.0
        value, row = merit(rows, figures)
        met = mapping.complete(figures) and merit(rows, figures, targets=False)[0] >= 0
        if met and found["first_meeting"] is None:
            found["first_meeting"] = found["evaluations"]
        found["best"] = max(found["best"], value)
        report(f"blind: evaluation {found['evaluations']}: worst {value:+.4f} ({row})")
        return -value

    population = 2
    generations = max(1, BLIND_EVALUATIONS // (population * len(KNOBS)))
    try:
        differential_evolution(objective, bounds, seed=int(targets["refinement.seed"]), popsize=population,
                               maxiter=generations, polish=False, tol=0, init="latinhypercube",
                               x0=np.zeros(len(KNOBS)))
    except Exhausted:
        pass
    return dict(label="differential evolution", evaluations=found["evaluations"],
                first_meeting=found["first_meeting"], score=found["best"], seconds=time.perf_counter() - started)
