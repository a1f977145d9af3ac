"""First-cut sizing of the LNA"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from vilmar import gmid
from vilmar.gmid import TableError
from vilmar.kit import CROSSINGS, KitError
from vilmar.layout.cmim import Cmim, si_value
from vilmar.layout.rppd import Rppd
from vilmar.layout.tech import LayoutError
from vilmar.lna import dcplan
from vilmar.lna.firstcut import SUPPLY_LIMIT
from vilmar.lna.dcplan import PlanError, Sizes
from vilmar.lna.synthesis import SynthesisError, synthesize
from vilmar.views.schematic import SchematicError, render

# the least gain in the model's worst normalised margin that puts Rd into the schematic
DAMPING_GAIN = 0.005

TARGETS = Path("design/lna/targets.toml")
SCHEMATIC = Path("design/lna/lna.sch")
SPIRALS = ("Lg", "Ls", "Ld", "LL", "Lout")

# every key of the targets file, with its section
KEYS = {
    "band": ("low", "high", "centre"),
    "source": ("resistance",),
    "input": ("qin", "ls", "lg", "rfb"),
    "bias": ("ibias", "ibias_range", "vdd"),
    "plan": ("supply_margin", "divider_current", "reference_fingers"),
    "budget": ("spiral_outer", "spiral_area"),
    "devices": ("length", "finger", "gm_id_m1", "gm_id_m2", "gm_id_m3"),
    "second_stage": ("tank", "coupling", "output_tank", "load"),
    "passives": ("block", "feedback_block", "bypass", "decoupling", "divider_filter", "bias_resistance",
                 "cascode_gate", "rf_width", "bias_width"),
    "first_cut": ("rounds", "evaluations"),
    "refinement": ("evaluations", "seed", "s11", "s21", "nf", "idd", "mu", "iip3", "s21_mismatch", "span", "radius",
                   "inner"),
}


class SizingError(Exception):
    """The sizing cannot go on: a garbled input, a failed lookup or a size that cannot be drawn."""


def load_targets(path=TARGETS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"cannot read the targets {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"the targets {path} are garbled: {error}") from None
    targets = {}
    for section, keys in KEYS.items():
        if section not in data or not isinstance(data[section], dict):
            raise SizingError(f"the targets {path} have no [{section}]")
        for key in keys:
            if key not in data[section]:
                raise SizingError(f"the targets {path} have no {section}.{key}")
            value = data[section][key]
            values = value if isinstance(value, list) else [value]
            if not values or any(isinstance(item, bool) or not isinstance(item, (int, float))
                                 or not math.isfinite(item) or item <= 0 for item in values):
                raise SizingError(f"{section}.{key} = {value!r} in {path} is not a positive number")
            targets[f"{section}.{key}"] = value
        unknown = set(data[section]) - set(keys)
        if unknown:
            raise SizingError(f"the targets {path} have unknown keys {', '.join(sorted(unknown))} in [{section}]")
    unknown = set(data) - set(KEYS)
    if unknown:
        raise SizingError(f"the targets {path} have unknown sections {', '.join(sorted(unknown))}")
    if not targets["band.low"] < targets["band.centre"] < targets["band.high"]:
        raise SizingError(f"the band in {path} is not low < centre < high")
    low, high = targets["bias.ibias_range"] if len(targets["bias.ibias_range"]) == 2 else (0, 0)
    if not low <= targets["bias.ibias"] <= high:
        raise SizingError(f"bias.ibias in {path} lies outside bias.ibias_range")
    return targets


@dataclass
class Design:
    """What the sizing chose: element values, device sizes, the plan and the model's view of the result."""

    values: dict = field(default_factory=dict)
    sizes: dict = field(default_factory=dict)
    spirals: dict = field(default_factory=dict)
    predictions: dict = field(default_factory=dict)
    operating: dict = field(default_factory=dict)
    plan: dict = field(default_factory=dict)


def least(values):
    """Index of the least value, the first on a tie; an infinite value is never the least."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.isnan(values).any() or not np.isfinite(values).any():
        raise SizingError("no finite value to take the least of")
    return int(np.argmin(values))


def _lookup(table, figure, **bias):
    try:
        return table.lookup(figure, **bias)
    except TableError as error:
        raise SizingError(f"table lookup of {figure} failed: {error}") from None


def _micrometres(value):
    return f"{value:.6g}e-6"


def rppd_size(tech, resistance, width):
    """Length of a one-body rppd of the given width that has the resistance, on the grid."""
    sheet = tech.rule("rppdG2_rspec")
    heads = 2 * tech.rule("rppd_rzspec") / (width * 1e-6)
    length = (resistance - heads) * (width + tech.rule("rppdG2_lwd")) / sheet
    step = 2 * tech.grid
    length = round(length / step) * step
    try:
        Rppd.check(tech, width, length)
    except LayoutError as error:
        raise SizingError(f"no rppd of {resistance:.4g} ohm at w = {width:g} um: {error}") from None
    return round(length, 4), Rppd.resistance_of(tech, width, length)


def cmim_size(tech, capacitance):
    """Side of a square cap_cmim plate with the capacitance, on the grid and at most the kit's cmim_maxC."""
    if isinstance(capacitance, bool) or not isinstance(capacitance, (int, float)) or not math.isfinite(capacitance) \
            or capacitance <= 0:
        raise SizingError(f"capacitance {capacitance!r} F is not a positive value")
    try:
        most = si_value(tech, "cmim_maxC")
    except KitError as error:
        raise SizingError(str(error)) from None
    if not math.isfinite(most) or most <= 0:
        raise SizingError(f"cmim_maxC = {tech.params['cmim_maxC']!r} in the kit's tech JSON is not a positive value")
    step = 2 * tech.grid
    low, high = tech.rule("cmim_minLW"), math.sqrt(tech.rule("Mim_g"))

    def held(side):
        return Cmim.capacitance_of(tech, side, side)

    # largest grid side within cmim_maxC and Mim_g
    largest = high
    if held(high) > most:
        largest = brentq(lambda a: held(a) - most, low, high, xtol=1e-9)
    count = math.floor(largest / step + 1e-9)
    while count * step > low and held(round(count * step, 6)) > most * (1 + 1e-9):
        count -= 1
    largest = round(count * step, 6)
    if capacitance > most * (1 + 1e-9) or capacitance > held(largest + step):
        raise SizingError(f"{capacitance * 1e12:.6g} pF needs more than one plate of at most "
                          f"{most * 1e12:g} pF (the kit's cmim_maxC) and {tech.rule('Mim_g'):g} um2 (Mim_g)")
    if capacitance >= held(largest):
        side = largest
    else:
        side = brentq(lambda a: held(a) - capacitance, low, largest, xtol=1e-6) if capacitance > held(low) else low
        side = min(largest, max(low, round(side / step) * step))
    return round(side, 4), held(side)


def netlist_of(schematic, folder):
    """The schematic's netlist in LVS form, written by xschem into a folder of its own."""
    from vilmar.lna.evaluate import EvaluationError, netlist

    try:
        return netlist(schematic, folder)
    except EvaluationError as error:
        raise SizingError(str(error)) from None


def starting_values(targets, tech, tables):
    """Element values before the plan: the targets' choices and the tank equations at tt."""
    table = gmid.load("sg13_lv_nmos", "tt", tables)
    length, finger = targets["devices.length"], targets["devices.finger"]
    rs = targets["source.resistance"]
    low, high = targets["band.low"], targets["band.high"]
    ibias = targets["bias.ibias"]
    reference = int(targets["plan.reference_fingers"])
    divider = targets["plan.divider_current"]
    stack = 0.85 * (SUPPLY_LIMIT - targets["plan.supply_margin"] - 110e-6 - divider)
    values = dict(gm_id1=targets["devices.gm_id_m1"], gm_id3=targets["devices.gm_id_m3"],
                  ratio=max(1, round(stack / 110e-6 * reference)), divider_current=divider)
    current = values["ratio"] / reference * ibias
    m2 = dict(L=length, VDS=0.3, VSB=0.3, GM_ID=targets["devices.gm_id_m2"])
    values["fingers2"] = max(1, round(current / _lookup(table, "ID_W", **m2) / finger))
    width2 = values["fingers2"] * finger
    bias2 = dict(L=length, VDS=0.3, VSB=0.3, ID_W=current / width2)
    cgg2 = _lookup(table, "CGG_W", **bias2) * width2
    bias3 = dict(L=length, VDS=0.5, VSB=0.6, GM_ID=targets["devices.gm_id_m3"])
    width3 = current / _lookup(table, "ID_W", **bias3)
    cdd3 = _lookup(table, "CDD_W", **bias3) * width3
    values["cd"] = targets["second_stage.coupling"] * cgg2
    series = values["cd"] * cgg2 / (values["cd"] + cgg2)
    values["Ld_inductance"] = 1 / ((2 * math.pi * targets["second_stage.tank"]) ** 2 * series)
    values["LL_inductance"] = 1 / ((2 * math.pi * targets["second_stage.output_tank"]) ** 2 * cdd3)
    values["Lout_inductance"] = 0.25 * rs / (2 * math.pi * high)
    values["Ls_inductance"] = targets["input.ls"]
    values["Lg_inductance"] = targets["input.lg"]
    values["rfb"] = targets["input.rfb"]
    values["rl"] = targets["second_stage.load"]

    # DC blocks, bypass, decoupling and bias
    omega_low = 2 * math.pi * low
    values["cin"] = values["cout"] = targets["passives.block"]
    values["cfb"] = 1 / (omega_low * targets["passives.feedback_block"] * values["rfb"])
    values["cbyp"] = 1 / (omega_low * targets["passives.bypass"] * omega_low * values["Ld_inductance"])
    values["cdec"] = targets["passives.decoupling"]
    values["cdiv"] = targets["passives.divider_filter"]
    values["rb1"] = values["rb2"] = targets["passives.bias_resistance"]
    values["rg3"] = targets["passives.cascode_gate"]
    total = targets["bias.vdd"] / divider
    values["rdiv1"], values["rdiv2"] = 0.2 * total, 0.8 * total
    return values


def size(targets, tech, tables=gmid.DEFAULT_FOLDER, report=print, schematic=SCHEMATIC, folder=Path("build/lna/size"),
         damping=True):
    """The first cut: the DC plan and the model's best point over tt, slow and fast and the IBIAS range."""
    from vilmar.lna import firstcut
    from vilmar.lna.firstcut import FirstCut, FirstCutError
    from vilmar.lna.model import Circuit, ModelError

    try:
        template = Circuit.from_netlist(netlist_of(schematic, Path(folder) / "template"))
    except ModelError as error:
        raise SizingError(f"the schematic's netlist: {error}") from None
    def drawable(values, tech, targets, spirals=None):
        try:
            return realise(values, tech, targets, spirals)
        except SizingError as error:
            raise FirstCutError(str(error)) from None

    cut = FirstCut(template, targets, tech, drawable, tables)
    try:
        values = firstcut.devices(starting_values(targets, tech, tables), targets, tech, tables)
        rounds = int(targets["first_cut.rounds"])
        budget = int(targets["first_cut.evaluations"])
        for number in range(1, rounds + 1):
            values, least = firstcut.plan_divider(values, cut.circuit, tables, report)
            values, supply, corner = firstcut.plan_current(values, cut.circuit, targets, tables, report)
            values = firstcut.devices(values, targets, tech, tables)
            values, least = firstcut.plan_divider(values, cut.circuit, tables, report)
            values, scored = firstcut.optimise(cut, values, budget, report)
            report(f"size lna: round {number}: the model's worst margin {scored.score:+.3f} ({scored.worst}) after "
                   f"{cut.evaluations} model evaluations")
        values, supply, corner = firstcut.plan_current(values, cut.circuit, targets, tables, report)
        values = firstcut.devices(values, targets, tech, tables)
        values, least = firstcut.plan_divider(values, cut.circuit, tables, report)
        values = firstcut.tie_gate(cut, values, report)
        scored = cut.score(values)
    except (FirstCutError, PlanError, SynthesisError, TableError) as error:
        raise SizingError(str(error)) from None
    if scored.error:
        raise SizingError(f"the first cut cannot be modelled: {scored.error}")

    design = Design(values=values)
    design.spirals = cut.spirals(values)
    design.sizes = realise(values, tech, targets, spirals=design.spirals)
    design.plan = dict(supply=supply, supply_corner=corner, headroom=least, evaluations=cut.evaluations,
                       score=scored.score, worst=scored.worst)
    design.predictions = scored.figures
    circuit = cut.circuit(values, design.spirals)
    for name in ("tt", "slow", "fast") + CROSSINGS:
        for ibias in (90e-6, 110e-6):
            design.operating[(name, ibias)] = dcplan.solve(Sizes.from_circuit(circuit), name, ibias, None, tables)
    qin, resistance, capacitance = firstcut.qin_of(cut, values)
    design.plan.update(qin=qin, gate_resistance=resistance, gate_capacitance=capacitance)
    design.plan["damping"] = []
    if damping:
        design.plan["damping"] = [(rd, row.score, row.worst) for rd, row in firstcut.damping_study(cut, values)]
    for resistance, margin_value, worst in design.plan["damping"]:
        report(f"size lna: Rd {'none' if resistance is None else f'{resistance:g} ohm'}: the model's worst margin "
               f"{margin_value:+.4f} ({worst})")
    report(f"size lna: first cut, the model's worst margin {scored.score:+.3f} ({scored.worst}), "
           f"{cut.evaluations} model evaluations, Qin {qin:.3f} with the drawn Lg")
    chosen = damping_choice(design.plan["damping"])
    if chosen is not None:
        resistance, score = chosen
        raise SizingError(f"the model gives a better worst margin with Rd = {resistance:g} ohm across Ld "
                          f"({score:+.3f} against {design.plan['damping'][0][1]:+.3f}), so Rd belongs in the "
                          "schematic")
    return design


def damping_choice(rows, gain=DAMPING_GAIN):
    """The Rd and its margin that beat the first row, the one without Rd, by more than gain; None if none does."""
    if not rows:
        return None
    if rows[0][0] is not None:
        raise SizingError("the damping study's first row is not the one without Rd")
    best = max(rows[1:], key=lambda row: row[1], default=None)
    if best is None or best[1] <= rows[0][1] + gain:
        return None
    return best[0], best[1]


def record(design):
    """The first cut's plan, the model's figures and the operating points, for the sizing report."""
    points = []
    for (corner, ibias), point in design.operating.items():
        points.append(dict(corner=corner, ibias=ibias, vdd=point.vdd, stack=point.stack_current,
                           supply=point.supply_current, nodes=dict(point.nodes),
                           devices={name: dict(vgs=device.vgs, vds=device.vds, vsb=device.vsb, vdsat=device.vdsat,
                                               current=device.current, w=device.w, fingers=device.fingers)
                                    for name, device in point.devices.items()}))
    model = [dict(corner=corner, ibias=ibias, figures=figures) for (corner, ibias), figures in design.predictions.items()]
    plan = {key: (float(value) if isinstance(value, (int, float, np.floating)) else value)
            for key, value in design.plan.items()}
    values = {key: float(value) for key, value in design.values.items()}
    return dict(plan=plan, values=values, model=model, operating=points)


def realise(values, tech, targets, spirals=None):
    """Schematic sizes of a set of element values; the spirals are synthesised unless given."""
    sizes = {}
    length = f"{targets['devices.length']:g}u"
    finger = targets["devices.finger"]
    ratio, reference = int(values["ratio"]), int(values["ref_fingers"])
    sizes["M1"] = dict(w=f"{ratio * values['finger1']:.6g}u", l=length, ng=str(ratio))
    sizes["Mref"] = dict(w=f"{reference * values['finger1']:.6g}u", l=length, ng=str(reference))
    sizes["Mrep"] = dict(w=f"{values['replica_width']:.6g}u", l=length, ng="1")
    for name, key in (("M2", "fingers2"), ("M3", "fingers3")):
        fingers = int(values[key])
        sizes[name] = dict(w=f"{fingers * finger:.6g}u", l=length, ng=str(fingers))
    for name, key, width in (("Rfb", "rfb", "passives.rf_width"), ("RL", "rl", "passives.rf_width"),
                             ("Rb1", "rb1", "passives.bias_width"), ("Rb2", "rb2", "passives.bias_width"),
                             ("Rg3", "rg3", "passives.bias_width"), ("Rdiv1", "rdiv1", "passives.bias_width"),
                             ("Rdiv2", "rdiv2", "passives.bias_width")):
        resistor_length, _ = rppd_size(tech, values[key], targets[width])
        sizes[name] = dict(w=_micrometres(targets[width]), l=_micrometres(resistor_length))
    for name, key, share in (("Cin1", "cin", 0.5), ("Cin2", "cin", 0.5), ("Cout1", "cout", 0.5),
                             ("Cout2", "cout", 0.5), ("Cfb", "cfb", 1), ("Cd1", "cd", 0.5), ("Cd2", "cd", 0.5),
                             ("Cdec", "cdec", 1), ("Cbyp1", "cbyp", 0.5), ("Cbyp2", "cbyp", 0.5), ("Cdiv", "cdiv", 1)):
        side, _ = cmim_size(tech, values[key] * share)
        sizes[name] = dict(w=_micrometres(side), l=_micrometres(side))
    for name in SPIRALS:
        if spirals is not None and name in spirals:
            spiral = spirals[name]
        else:
            try:
                spiral = synthesize(values[f"{name}_inductance"], tech, max_outer=targets["budget.spiral_outer"])
            except SynthesisError as error:
                raise SizingError(f"{name}: {error}") from None
        sizes[name] = dict(w=_micrometres(spiral.w), s=_micrometres(spiral.s), d=_micrometres(spiral.d),
                           nr_r=str(spiral.turns))
    return sizes


def write(design, schematic=SCHEMATIC, output=None):
    """Write the sizes into a copy of the schematic's text; the schematic itself only when output is it."""
    schematic = Path(schematic)
    try:
        text = schematic.read_bytes()
    except OSError as error:
        raise SizingError(f"cannot read the schematic {schematic}: {error.strerror}") from None
    try:
        new = render(text, design.sizes, str(schematic))
    except SchematicError as error:
        raise SizingError(str(error)) from None
    output = Path(output or schematic)
    output.parent.mkdir(parents=True, exist_ok=True)
    if output.exists() and output.read_bytes() == new:
        return output
    partial = output.with_name(output.name + ".partial")
    partial.write_bytes(new)
    partial.replace(output)
    return output
