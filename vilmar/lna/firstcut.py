"""DC plan and first cut of the LNA on the amplifier model"""

import math
import numbers
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import minimize, minimize_scalar

from vilmar import gmid
from vilmar.gmid import TableError
from vilmar.kit import CORNERS, CROSSINGS, SPEC_CORNERS
from vilmar.lna import dcplan, equations, evaluate, predict
from vilmar.lna.dcplan import NMOS, PlanError, Sizes, StackError
from vilmar.lna.model import ModelError
from vilmar.lna.synthesis import SynthesisError, synthesize
from vilmar.spiral import LumpedModel

SUPPLY_LIMIT = 10e-3
SUPPLY_BIAS = 110e-6
BIASES = (90e-6, 100e-6, 110e-6)

# the binding rows the model gives, by their names in vilmar.lna.evaluate
ROWS = ("s11", "s21", "nf", "mu")

# knobs of the first cut, each a factor on its starting value
KNOBS = ("gm_id1", "fingers2", "ls", "rfb", "ld", "cd", "ll", "rl", "lout")
SPAN = math.log(4.0)

# the divider's ratio of VDD that the plan searches
DIVIDER_RANGE = (0.55, 0.97)


class FirstCutError(Exception):
    """The plan or the first cut cannot be made."""


@dataclass
class Scored:
    """One candidate's figures by corner and IBIAS, and its worst normalised margin."""

    values: dict
    figures: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)
    score: float = -math.inf
    error: str = ""

    @property
    def worst(self):
        return min(self.margins, key=self.margins.get) if self.margins else "none"


class Synthesis:
    """Spirals for target inductances, cached on a 0.2% grid of the target."""

    def __init__(self, tech, max_outer):
        self.tech, self.max_outer = tech, max_outer
        self.cache = {}

    def __call__(self, inductance):
        key = round(math.log(inductance) / math.log(1.002))
        if key not in self.cache:
            try:
                self.cache[key] = synthesize(1.002 ** key, self.tech, max_outer=self.max_outer)
            except SynthesisError as error:
                self.cache[key] = error
        found = self.cache[key]
        if isinstance(found, SynthesisError):
            raise found
        return found


class FirstCut:
    """The model's view of a set of element values: a circuit, its DC points and its binding rows."""

    def __init__(self, template, targets, tech, realise, tables=gmid.DEFAULT_FOLDER, corners=SPEC_CORNERS,
                 biases=BIASES):
        self.template, self.targets, self.tech = template, targets, tech
        self.realise, self.tables = realise, tables
        self.corners, self.biases = corners, biases
        self.synthesis = Synthesis(tech, targets["budget.spiral_outer"])
        self.evaluations = 0

    def spirals(self, values):
        return {name: self.synthesis(values[f"{name}_inductance"]) for name in ("Lg", "Ls", "Ld", "LL", "Lout")}

    def circuit(self, values, spirals=None):
        sizes = self.realise(values, self.tech, self.targets, spirals=spirals or self.spirals(values))
        return self.template.resized(si_sizes(sizes))

    def score(self, values, spirals=None):
        """Every binding row of the model over the corners and IBIAS values, and the worst normalised margin."""
        self.evaluations += 1
        result = Scored(dict(values))
        try:
            circuit = self.circuit(values, spirals)
            dcplan.covered(Sizes.from_circuit(circuit), self.tables)
            for corner in self.corners:
                for ibias in self.biases:
                    model, _ = predict.at_corner(circuit, corner, ibias, self.tables)
                    figures = model.figures()
                    result.figures[(corner, ibias)] = figures
                    for row in ROWS:
                        figure = evaluate.ROWS[row][0]
                        if row == "mu" and ibias != max(self.biases):
                            continue
                        result.margins[f"{row}@{corner}/{ibias * 1e6:.0f}u"] = past_target(row, figures[figure],
                                                                                           self.targets)
        except (PlanError, ModelError, SynthesisError, FirstCutError) as error:
            result.error = str(error)
            return result
        result.score = min(result.margins.values())
        return result


def past_target(row, value, targets):
    """A row's margin past the one the refinement stops at, over the size of its limit, as the refinement weighs it."""
    return (evaluate.margin(row, value) - targets[f"refinement.{row}"]) / abs(evaluate.ROWS[row][2])


def si_sizes(sizes):
    """Schematic attributes as numbers in SI units, for Circuit.resized."""
    from vilmar.netlist import spice_number

    return {name: {key: spice_number(value) for key, value in attributes.items()}
            for name, attributes in sizes.items()}


def density(table, gm_id, vds, vsb, length):
    try:
        return table.lookup("ID_W", L=length, VDS=vds, VSB=vsb, GM_ID=gm_id)
    except TableError as error:
        raise FirstCutError(f"gm/ID {gm_id:g} at VDS {vds:g} V, VSB {vsb:g} V: {error}") from None


def devices(values, targets, tech, tables=gmid.DEFAULT_FOLDER):
    """M1's finger from its gm/ID so that Mref carries IBIAS at M1's density, and M2 and M3 from theirs."""
    table = gmid.load(NMOS, "tt", tables)
    length = targets["devices.length"]
    ibias = targets["bias.ibias"]
    step = 2 * tech.grid
    reference = int(targets["plan.reference_fingers"])
    finger1 = ibias / (reference * density(table, values["gm_id1"], 0.3, 0.0, length))
    finger1 = max(step, round(finger1 / step) * step)
    current = values["ratio"] / reference * ibias
    finger = targets["devices.finger"]
    fingers3 = max(1, round(current / density(table, values["gm_id3"], 0.5, 0.6, length) / finger))

    # the replica of M2 carries IBIAS at M2's current density, one finger on the grid
    replica = values["fingers2"] * finger * ibias / current
    replica = max(tech.rule("nmos_minW"), round(replica / step) * step)
    return dict(values, finger1=round(finger1, 6), ref_fingers=reference, fingers3=fingers3,
                replica_width=round(replica, 6))


def plan_current(values, circuit_of, targets, tables, report):
    """The largest M1 finger count whose supply current meets the row with its margin at every corner."""
    limit = SUPPLY_LIMIT - targets["plan.supply_margin"]
    corners = SPEC_CORNERS + CROSSINGS
    values = dict(values)
    start = values.get("ratio")
    if isinstance(start, bool) or not isinstance(start, numbers.Real) or not math.isfinite(start) or start < 1 \
            or start != int(start):
        raise FirstCutError(f"M1's finger count {start!r} is not a whole number of at least 1")
    tried = {}
    for _ in range(12):
        ratio = int(values["ratio"])
        if ratio in tried:
            break
        try:
            supply, corner = dcplan.worst_supply(Sizes.from_circuit(circuit_of(values)), corners, tables)
        except StackError as error:
            report(f"plan: M1 {ratio} fingers: {error}")
            tried[ratio] = (math.inf, "none")
            values["ratio"] = max(1, math.floor(0.9 * ratio))
            continue
        except PlanError as error:
            # fewer M1 fingers cannot mend the mirror, a table or the netlist, so the cause ends the plan
            raise FirstCutError(f"the DC plan fails whatever M1's finger count: {error}") from None
        tried[ratio] = (supply, corner)
        stack = supply - SUPPLY_BIAS - values.get("divider_current", 0.0)
        wanted = (limit - (supply - stack)) / stack * ratio
        values["ratio"] = max(1, math.floor(wanted + 1e-9))
    fitting = [ratio for ratio, (supply, _) in tried.items() if supply <= limit]
    if not fitting:
        raise FirstCutError(f"no M1 finger count tried ({sorted(tried)}) keeps the supply current under "
                            f"{limit * 1e3:.2f} mA")
    ratio = max(fitting)
    supply, corner = tried[ratio]
    report(f"plan: M1 {ratio} fingers, supply current {supply * 1e3:.3f} mA at its worst corner {corner} "
           f"(limit {SUPPLY_LIMIT * 1e3:g} mA less {targets['plan.supply_margin'] * 1e3:g} mA)")
    return dict(values, ratio=ratio), supply, corner


def divided(values, ratio):
    """The values with the divider at a ratio of VDD on a step of 1e-4, its total resistance kept."""
    ratio = round(float(ratio), 4)
    total = values["rdiv1"] + values["rdiv2"]
    return dict(values, rdiv1=(1 - ratio) * total, rdiv2=ratio * total)


def plan_divider(values, circuit_of, tables, report):
    """The divider ratio that keeps the least VDS - VDsat of M1 and M2 greatest at slow and ss_cold, 110 uA,
    among those that keep every device inside the tables at every point of the plan."""

    def worst(ratio):
        try:
            sizes = Sizes.from_circuit(circuit_of(divided(values, ratio)))
            dcplan.covered(sizes, tables)
            return -dcplan.headroom(sizes, tables)[0]
        except PlanError:
            return 1.0

    # the search sees the rounded ratio, so the point it returns is one it has tried
    found = minimize_scalar(worst, bounds=DIVIDER_RANGE, method="bounded", options={"xatol": 1e-4})
    ratio = round(float(found.x), 4)
    chosen = divided(values, ratio)
    sizes = Sizes.from_circuit(circuit_of(chosen))
    dcplan.covered(sizes, tables)
    least, device, corner = dcplan.headroom(sizes, tables)
    report(f"plan: divider at {ratio:.4f} of VDD, least VDS - VDsat {least * 1e3:.1f} mV ({device} at {corner}, "
           f"110 uA)")
    return chosen, least


def hold_mirror(values, circuit_of, tables, points=dcplan.PLAN_POINTS):
    """The values with the divider lowered, where need be, to the highest ratio on a step of 1e-4 that keeps Mref
    and Mrep inside the tables at every point of the plan."""

    def held(trial):
        sizes = Sizes.from_circuit(circuit_of(trial))
        try:
            for corner, ibias, vdd in points:
                dcplan.mirror(sizes, corner, ibias, vdd, tables)
        except PlanError:
            return False
        return True

    if held(values):
        return values

    # step down until the mirror holds, then halve the step; a mirror that never holds is left to the plan's error
    high = round(values["rdiv2"] / (values["rdiv1"] + values["rdiv2"]), 4)
    low = round(high - 0.01, 4)
    while not held(divided(values, low)):
        high, low = low, round(low - 0.01, 4)
        if low < DIVIDER_RANGE[0]:
            return values
    while high - low > 1.5e-4:
        middle = round((low + high) / 2, 4)
        if held(divided(values, middle)):
            low = middle
        else:
            high = middle
    return divided(values, low)


_NUMERIC = []


def numeric():
    """The equations as numpy functions, derived once, because sympy takes seconds to invert them."""
    if not _NUMERIC:
        _NUMERIC.append(equations.Numeric())
    return _NUMERIC[0]


def gate_network(values, point, table, spirals, targets, rsheet):
    """The gate's parallel R' and C at the centre by the equations, with Lg left out."""
    rs = targets["source.resistance"]
    centre = targets["band.centre"]
    figures = dcplan.small_signal(table, point.devices["M1"])
    m2 = dcplan.small_signal(table, point.devices["M2"])
    ld = LumpedModel(spirals["Ld"].spiral, rsheet)
    gate2 = m2["cgs"] + m2["cgd"] + m2["cgb"]
    series = values["cd"] * gate2 / (values["cd"] + gate2)

    def load(frequency):
        point = 2j * math.pi * np.asarray(frequency)
        return 1 / (1 / ld.branch_impedance(frequency) + point * series + point * figures["cdb"])

    ls = LumpedModel(spirals["Ls"].spiral, rsheet)
    elements = dict(Rs=rs, Cgs=figures["cgs"], Cgd=figures["cgd"], gm=figures["gm"], gds=figures["gds"],
                    Rpar=float(ls.branch_impedance(centre).real), ZL=load, Ls=ls.ls, Rfb=values["rfb"])
    tiny = 1e-15
    gate = numeric().zin(centre, dict(elements, Lg=tiny)) - 2j * math.pi * centre * tiny - elements["Rpar"]
    admittance = 1 / gate
    return 1 / admittance.real, admittance.imag / (2 * math.pi * centre)


def input_q(resistance, capacitance, inductance, rs):
    """Qin of Rs, Lg and R' parallel C, as equations.input_q gives it."""
    return math.sqrt((rs + resistance) * inductance * resistance * capacitance) / (inductance + rs * resistance * capacitance)


def gate_for_qin(values, point, table, spirals, targets, rsheet):
    """Lg that makes Qin the target at the centre by the equations, for the knobs' Ls and Rfb."""
    rs = targets["source.resistance"]
    qin = targets["input.qin"]
    resistance, capacitance = gate_network(values, point, table, spirals, targets, rsheet)
    if resistance <= 0 or capacitance <= 0:
        return []
    a = (rs + resistance) * resistance * capacitance
    b = rs * resistance * capacitance
    roots = np.roots([qin ** 2, 2 * qin ** 2 * b - a, qin ** 2 * b ** 2])
    roots = sorted(float(root.real) for root in roots if abs(root.imag) < 1e-20 and root.real > 0)

    # below Rs of gate resistance no Lg reaches the target, so take the Lg of the highest Qin
    return roots or [b]


def qin_of(cut, values):
    """Qin at the centre by the equations with the drawn Lg, at tt and the nominal IBIAS."""
    spirals = cut.spirals(values)
    circuit = cut.circuit(values, spirals)
    point = dcplan.solve(Sizes.from_circuit(circuit), "tt", cut.targets["bias.ibias"], None, cut.tables)
    table = gmid.load(NMOS, "tt", cut.tables)
    rsheet = CORNERS["tt"].tm2_rsheet
    resistance, capacitance = gate_network(values, point, table, spirals, cut.targets, rsheet)
    inductance = LumpedModel(spirals["Lg"].spiral, rsheet).ls
    return input_q(resistance, capacitance, inductance, cut.targets["source.resistance"]), resistance, capacitance


def knob_values(start, vector):
    """Element values of a knob vector: each knob scales its starting value by exp(x)."""
    scale = dict(zip(KNOBS, np.exp(np.asarray(vector, dtype=float))))
    values = dict(start)
    values["gm_id1"] = start["gm_id1"] * scale["gm_id1"]
    values["fingers2"] = max(1, round(start["fingers2"] * scale["fingers2"]))
    for name, knob in (("Ls", "ls"), ("Ld", "ld"), ("LL", "ll"), ("Lout", "lout")):
        values[f"{name}_inductance"] = start[f"{name}_inductance"] * scale[knob]
    for knob in ("rfb", "cd", "rl"):
        values[knob] = start[knob] * scale[knob]
    return values


def tie_gate(cut, values, report=None):
    """The values with Lg on the root of the Qin condition that gives the better S11 at tt and 100 uA."""
    spirals = cut.spirals(values)
    circuit = cut.circuit(values, spirals)
    nominal = cut.targets["bias.ibias"]
    point = dcplan.solve(Sizes.from_circuit(circuit), "tt", nominal, None, cut.tables)
    table = gmid.load(NMOS, "tt", cut.tables)
    roots = gate_for_qin(values, point, table, spirals, cut.targets, CORNERS["tt"].tm2_rsheet)
    if not roots:
        raise FirstCutError(f"no Lg gives Qin {cut.targets['input.qin']:g} with Ls "
                            f"{values['Ls_inductance'] * 1e9:.3f} nH and Rfb {values['rfb']:.0f} ohm")
    best = None
    for root in roots:
        trial = dict(values, Lg_inductance=root)
        try:
            model, _ = predict.at_corner(cut.circuit(trial), "tt", nominal, cut.tables)
        except SynthesisError:
            continue
        match = model.figures()["s11_max_db"]
        if best is None or match < best[0]:
            best = (match, trial)
    if best is None:
        raise FirstCutError(f"no spiral realises an Lg of {', '.join(f'{root * 1e9:.3f}' for root in roots)} nH")
    if report:
        report(f"first cut: Lg {best[1]['Lg_inductance'] * 1e9:.3f} nH of the roots "
               f"{', '.join(f'{root * 1e9:.3f}' for root in roots)} nH gives Qin {cut.targets['input.qin']:g}")
    return best[1]


def soft_worst(margins, sharpness=20.0):
    """A smooth least of the margins, which the simplex follows better than the hard one."""
    values = np.asarray(list(margins), dtype=float)
    least = values.min()
    return float(least - np.log(np.sum(np.exp(-sharpness * (values - least)))) / sharpness)


def optimise(cut, values, budget, report):
    """A Nelder-Mead simplex over the knobs on the model, from the values, at most budget evaluations."""
    start = dict(values)
    best = {"scored": None, "values": None}

    def objective(vector):
        trial = knob_values(start, np.clip(vector, -SPAN, SPAN))
        try:
            trial = devices(trial, cut.targets, cut.tech, cut.tables)
            trial = hold_mirror(trial, cut.circuit, cut.tables)
            trial = tie_gate(cut, trial)
        except (FirstCutError, PlanError, ModelError, SynthesisError) as error:
            return 10.0 + float(np.sum(np.square(vector)))
        scored = cut.score(trial)
        if scored.error:
            return 10.0 + float(np.sum(np.square(vector)))
        if best["scored"] is None or scored.score > best["scored"].score:
            best["scored"], best["values"] = scored, trial
        return -soft_worst(scored.margins.values())

    step = math.log(1.3)
    simplex = np.vstack([np.zeros(len(KNOBS))] + [step * row for row in np.eye(len(KNOBS))])
    minimize(objective, np.zeros(len(KNOBS)), method="Nelder-Mead",
             options=dict(initial_simplex=simplex, maxfev=budget, xatol=1e-3, fatol=1e-5))
    if best["scored"] is None:
        raise FirstCutError(f"none of the model's {budget} evaluations could be made")
    report(f"first cut: best of the simplex {best['scored'].score:+.3f} ({best['scored'].worst})")
    return best["values"], best["scored"]


DAMPING = (100.0, 200.0, 400.0, 800.0, 1600.0, 3200.0)


def damping_study(cut, values, resistances=DAMPING):
    """The model's worst margin without Rd and with an Rd of each value across Ld, every other value kept."""
    from vilmar.lna.model import Circuit, Element

    spirals = cut.spirals(values)
    plain = cut.circuit(values, spirals)
    rows = [(None, cut.score(values, spirals))]
    width = cut.targets["passives.rf_width"]
    for resistance in resistances:
        length = (resistance - 2 * 35e-6 / (width * 1e-6)) * (width + 0.006) / 260.0
        damper = Element("Rd", "XRd", "rppd", "resistor", ("X", "Y", "VSS"),
                         {"w": width * 1e-6, "l": length * 1e-6}, {})
        circuit = Circuit(plain.name, plain.ports, plain.elements + (damper,))
        scorer = FirstCut(circuit, cut.targets, cut.tech, lambda values, tech, targets, spirals: {},
                          cut.tables, cut.corners, cut.biases)
        rows.append((resistance, scorer.score(values, spirals)))
    return rows
