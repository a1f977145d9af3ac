"""The LNA's rows for the space mapping: the amplifier model and the schematic simulations"""

import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vilmar import gmid
from vilmar.kit import CROSSINGS, SPEC_CORNERS
from vilmar.lna import dcplan, distortion, evaluate, firstcut, predict
from vilmar.lna.dcplan import PlanError, Sizes
from vilmar.lna.model import ModelError
from vilmar.lna.spacemap import MappingError, Row
from vilmar.lna.synthesis import SynthesisError

GAIN_BIAS, SUPPLY_BIAS = 90e-6, 110e-6
BIASES = (GAIN_BIAS, SUPPLY_BIAS)
TWO_TONE_CORNERS = ("slow", "ss_cold")
MISMATCH_SAMPLES = 10

# knobs of the refinement, each a factor on the first cut's value
KNOBS = ("gm_id1", "fingers2", "current", "ls", "lg", "rfb", "ld", "cd", "ll", "rl", "lout", "divider")

# rows by stage: the corners first, then the two-tone bench and the crossings, then mismatch
STAGES = (("s11", "s21", "nf", "mu", "idd"),
          ("iip3", "s11_x", "s21_x", "nf_x", "mu_x", "idd_x"),
          ("s21_mismatch",))

# the bench and printed figure of each row, as in the locked limits
BENCHED = {"s11": ("sp", "s11_max_db"), "s21": ("sp", "s21_min_db"), "nf": ("noise", "nf_max_db"),
           "mu": ("sp", "mu_min"), "idd": ("dc", "idd_ma"), "iip3": ("iip3", "iip3_dbm"),
           "s21_mismatch": ("sp", "s21_min_db")}
FIGURES = {row: BENCHED[row][1] for row in ("s11", "s21", "nf", "mu")}


def rows(targets):
    """The binding rows with the margins that the targets leave for extraction; the crossings need only be met."""
    found = [Row("s11", "max", -10.0, targets["refinement.s11"]), Row("s21", "min", 12.0, targets["refinement.s21"]),
             Row("nf", "max", 4.0, targets["refinement.nf"]), Row("mu", "min", 1.001, targets["refinement.mu"]),
             Row("idd", "max", 10.0, targets["refinement.idd"]), Row("iip3", "min", -10.0, targets["refinement.iip3"]),
             Row("s11_x", "max", -10.0, 0.0), Row("s21_x", "min", 12.0, 0.0), Row("nf_x", "max", 4.0, 0.0),
             Row("mu_x", "min", 1.001, 0.0), Row("idd_x", "max", 10.0, 0.0),
             Row("s21_mismatch", "min", 12.0, targets["refinement.s21_mismatch"])]
    return tuple(found)


def point(corner, ibias):
    return f"{corner}/{ibias * 1e6:.0f}u"


def candidate_values(first, vector):
    """Element values of a candidate: the first cut with each knob scaled by exp(x)."""
    scale = dict(zip(KNOBS, np.exp(np.asarray(vector, dtype=float))))
    values = dict(first)
    values["gm_id1"] = first["gm_id1"] * scale["gm_id1"]
    values["fingers2"] = max(1, round(first["fingers2"] * scale["fingers2"]))
    values["ratio"] = max(1, round(first["ratio"] * scale["current"]))
    for name, knob in (("Ls", "ls"), ("Lg", "lg"), ("Ld", "ld"), ("LL", "ll"), ("Lout", "lout")):
        values[f"{name}_inductance"] = first[f"{name}_inductance"] * scale[knob]
    for knob in ("rfb", "cd", "rl"):
        values[knob] = first[knob] * scale[knob]
    total = first["rdiv1"] + first["rdiv2"]
    share = min(0.98, first["rdiv2"] / total * scale["divider"])
    values["rdiv1"], values["rdiv2"] = (1 - share) * total, share * total
    return values


class Candidates:
    """Candidates' element values and circuits, cached by their knobs."""

    def __init__(self, first, cut):
        self.first, self.cut = first, cut
        self.cache = {}

    def values(self, vector):
        key = tuple(np.round(np.asarray(vector, dtype=float), 9))
        if key not in self.cache:
            values = firstcut.devices(candidate_values(self.first, vector), self.cut.targets, self.cut.tech,
                                      self.cut.tables)
            spirals = self.cut.spirals(values)
            self.cache[key] = (values, spirals, self.cut.circuit(values, spirals))
        return self.cache[key]


class ModelRows:
    """The model's figures of every row at its corners and IBIAS values."""

    def __init__(self, candidates, tables=gmid.DEFAULT_FOLDER):
        self.candidates, self.tables = candidates, tables
        self.cache = {}

    def __call__(self, vector):
        key = tuple(np.round(np.asarray(vector, dtype=float), 9))
        if key in self.cache:
            return self.cache[key]
        try:
            _, _, circuit = self.candidates.values(vector)
            figures = self._figures(circuit)
        except (PlanError, ModelError, SynthesisError, firstcut.FirstCutError, gmid.TableError) as error:
            raise MappingError(str(error)) from None
        self.cache[key] = figures
        return figures

    def _figures(self, circuit):
        found = {name: {} for stage in STAGES for name in stage}
        sizes = Sizes.from_circuit(circuit)
        for corner, suffix in [(name, "") for name in SPEC_CORNERS] + [(name, "_x") for name in CROSSINGS]:
            for ibias in BIASES:
                model, operating = predict.at_corner(circuit, corner, ibias, self.tables)
                figures = model.figures()
                for row, figure in FIGURES.items():
                    if row == "mu" and ibias != SUPPLY_BIAS:
                        continue
                    found[row + suffix][point(corner, ibias)] = figures[figure]
                if corner == "tt" and ibias == GAIN_BIAS:
                    found["s21_mismatch"][point(corner, ibias)] = figures["s21_min_db"]
                if corner in TWO_TONE_CORNERS:
                    taylor = predict.nonlinear_at(circuit, corner, operating.devices, self.tables)
                    found["iip3"][point(corner, ibias)] = distortion.intercept(model, taylor).iip3_dbm
            supply = dcplan.solve(sizes, corner, SUPPLY_BIAS, 1.2, self.tables).supply_current
            found["idd" + suffix][point(corner, SUPPLY_BIAS)] = supply * 1e3
        return {name: values for name, values in found.items() if values}


@dataclass
class Simulated:
    """What one candidate's simulation left beside its rows."""

    count: int
    folder: Path
    headroom: dict
    samples: list


class SimulatedRows:
    """The schematic simulations of a candidate, in stages that run only when the earlier rows are met."""

    def __init__(self, candidates, rows_, schematic, folder, jobs, realise, report):
        self.candidates, self.rows = candidates, {row.name: row for row in rows_}
        self.schematic, self.folder, self.jobs = Path(schematic), Path(folder), jobs
        self.realise, self.report = realise, report
        self.count = 0
        self.records = {}

    def _met(self, figures, stage):
        """Every row of a stage met at its limit, the condition for running the next stage."""
        for name in stage:
            row = self.rows[name]
            values = figures.get(name)
            if not values or row.margin(values[row.worst(values)]) < 0:
                return False
        return True

    def __call__(self, vector):
        from vilmar.lna.size import SizingError, write

        self.count += 1
        try:
            values, spirals, _ = self.candidates.values(vector)
        except (SynthesisError, firstcut.FirstCutError, PlanError, ModelError) as error:
            raise MappingError(f"candidate {self.count} cannot be drawn: {error}") from None
        where = self.folder / f"candidate_{self.count:03d}"
        if where.exists():
            shutil.rmtree(where)
        where.mkdir(parents=True)
        schematic = where / "lna.sch"
        try:
            write(_Sized(self.realise(values, self.candidates.cut.tech, self.candidates.cut.targets, spirals)),
                  self.schematic, schematic)
        except SizingError as error:
            raise MappingError(f"candidate {self.count}: {error}") from None
        os.environ["PDK"] = "ihp-sg13g2"
        try:
            cells = evaluate.netlist(schematic, where / "netlist")
        except evaluate.EvaluationError as error:
            raise MappingError(f"candidate {self.count}: {error}") from None

        # the corners, the two-tone bench and the crossings, then mismatch
        figures, headroom = self._stage_one(cells, where)
        samples = []
        if self._met(figures, STAGES[0]):
            figures.update(self._stage_two(cells, where))
            if self._met(figures, STAGES[1]):
                samples = self._mismatch(cells, where)
                figures["s21_mismatch"] = {point("tt", GAIN_BIAS): min(samples)}
        self.records[self.count] = Simulated(self.count, where, headroom, samples)
        return figures

    def _runs(self, plan, cells, where):
        def one(item):
            bench, corner, ibias, vdd, extra, seed = item
            label = f"{bench}{'_op' if extra else ''}_{corner}_{ibias * 1e6:.0f}u" + (f"_sample_{seed}" if seed else "")
            folder = where / label
            printed = evaluate._run(evaluate.deck(bench, cells, corner, f"{ibias * 1e6:.0f}u", vdd, extra, seed),
                                    folder)
            return item, (evaluate._checked(folder, printed) if extra else evaluate._measure(bench, folder, printed,
                                                                                              corner))

        try:
            with ThreadPoolExecutor(max_workers=self.jobs) as pool:
                return list(pool.map(one, plan))
        except evaluate.EvaluationError as error:
            raise MappingError(f"candidate {self.count}: {error}") from None

    def _stage_one(self, cells, where):
        plan = [(bench, corner, ibias, None, "", None) for corner in SPEC_CORNERS for ibias in BIASES
                for bench in ("sp", "noise")]
        plan.append(("dc", "fast", SUPPLY_BIAS, 1.2, "", None))
        plan += [("dc", corner, SUPPLY_BIAS, None, evaluate._headroom_prints(), None) for corner in TWO_TONE_CORNERS]
        figures, headroom = {name: {} for name in STAGES[0]}, {}
        for (bench, corner, ibias, vdd, extra, _), values in self._runs(plan, cells, where):
            if not extra:
                self._collect(figures, bench, corner, ibias, values, "")
                continue
            for name, _, _, _ in evaluate.STACK:
                key = name.lower()
                headroom[f"{name}@{corner}"] = values[f"{key}_vds"] - values[f"{key}_vdss"]
        return figures, headroom

    def _stage_two(self, cells, where):
        plan = [("iip3", corner, ibias, None, "", None) for corner in TWO_TONE_CORNERS for ibias in BIASES]
        plan += [(bench, corner, ibias, None, "", None) for corner in CROSSINGS for ibias in BIASES
                 for bench in ("sp", "noise")]
        plan += [("dc", corner, SUPPLY_BIAS, 1.2, "", None) for corner in CROSSINGS]
        figures = {name: {} for name in STAGES[1]}
        for (bench, corner, ibias, _, _, _), values in self._runs(plan, cells, where):
            self._collect(figures, bench, corner, ibias, values, "_x" if corner in CROSSINGS else "")
        return figures

    def _mismatch(self, cells, where):
        plan = [("sp", "tt", GAIN_BIAS, None, "", seed) for seed in range(1, MISMATCH_SAMPLES + 1)]
        return [values[BENCHED["s21_mismatch"][1]] for _, values in self._runs(plan, cells, where)]

    @staticmethod
    def _collect(figures, bench, corner, ibias, values, suffix):
        """File a run's printed figures under its rows; mu is taken at the top of the range and IIP3 has no crossing row."""
        place = point(corner, ibias)
        for row, (source, figure) in BENCHED.items():
            if source != bench or row == "s21_mismatch" or (row == "mu" and ibias != SUPPLY_BIAS):
                continue
            figures[row if row == "iip3" else row + suffix][place] = values[figure]


@dataclass
class _Sized:
    sizes: dict


def complete(simulated):
    return "s21_mismatch" in simulated
