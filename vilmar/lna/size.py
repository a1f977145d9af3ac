"""First-cut sizing of the LNA"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from vilmar import gmid
from vilmar.gmid import TableError
from vilmar.layout.cmim import Cmim
from vilmar.layout.rppd import Rppd
from vilmar.layout.tech import LayoutError
from vilmar.lna import equations
from vilmar.lna.synthesis import SynthesisError, synthesize
from vilmar.spiral import LumpedModel
from vilmar.kit import corner
from vilmar.views.schematic import SchematicError, render

TARGETS = Path("design/lna/targets.toml")
SCHEMATIC = Path("design/lna/lna.sch")
BAND_POINTS = 41
LS_STEPS = 26
SPIRALS = ("Lg", "Ls", "Ld", "LL", "Lout")
MOS = ("M1", "Mref", "M2", "M3")

# every key of the targets file, with its section
KEYS = {
    "band": ("low", "high", "centre"),
    "source": ("resistance",),
    "input": ("qin",),
    "bias": ("ibias", "ibias_range", "vdd"),
    "budget": ("stack_current", "spiral_outer", "spiral_area"),
    "devices": ("length", "finger", "gm_id_m1", "gm_id_m2", "gm_id_m3", "vds_m1"),
    "second_stage": ("tank", "damping", "coupling", "output_tank", "load"),
    "passives": ("block_reactance", "feedback_block", "bypass", "bias_resistance", "cascode_gate",
                 "rf_width", "bias_width"),
    "refinement": ("evaluations", "seed", "s11", "s21", "nf", "idd", "mu", "iip3", "span"),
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
    """What the sizing chose: element values, device sizes and the equations' predictions."""

    values: dict = field(default_factory=dict)
    sizes: dict = field(default_factory=dict)
    spirals: dict = field(default_factory=dict)
    predictions: dict = field(default_factory=dict)
    operating: dict = field(default_factory=dict)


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
    """Side of a square cap_cmim plate with the capacitance, on the grid."""
    step = 2 * tech.grid
    low, high = tech.rule("cmim_minLW"), math.sqrt(tech.rule("Mim_g"))
    if Cmim.capacitance_of(tech, high, high) < capacitance:
        raise SizingError(f"{capacitance * 1e12:.3g} pF needs more than one plate of at most "
                          f"{tech.rule('Mim_g'):g} um2")
    side = brentq(lambda a: Cmim.capacitance_of(tech, a, a) - capacitance, low, high, xtol=1e-6)
    side = max(low, round(side / step) * step)
    return round(side, 4), Cmim.capacitance_of(tech, side, side)


def _spiral(tech, name, inductance, targets, report):
    try:
        chosen = synthesize(inductance, tech, max_outer=targets["budget.spiral_outer"])
    except SynthesisError as error:
        raise SizingError(f"{name}: {error}") from None
    model = LumpedModel(chosen.spiral, corner("tt").tm2_rsheet)
    report(f"size lna: {name} {inductance * 1e9:.3f} nH as w {chosen.w:g} s {chosen.s:g} d {chosen.d:g} um, "
           f"{chosen.turns} turns, Q {chosen.quality:.1f} at 4 GHz, self-resonance {chosen.resonance / 1e9:.1f} GHz")
    return chosen, model


def size(targets, tech, tables=gmid.DEFAULT_FOLDER, report=print):
    """The first cut: every size of the LNA from the targets, the tables and the equations."""
    design = Design()
    values = design.values
    rs = targets["source.resistance"]
    low, high, centre = targets["band.low"], targets["band.high"], targets["band.centre"]
    ibias = targets["bias.ibias"]
    length = targets["devices.length"]
    finger = targets["devices.finger"]
    vdd = targets["bias.vdd"]
    band = np.linspace(low, high, BAND_POINTS)
    try:
        nmos = gmid.load("sg13_lv_nmos", "tt", tables)
    except TableError as error:
        raise SizingError(str(error)) from None

    # M1 and its mirror: Mref is one finger at M1's current density
    vds1 = targets["devices.vds_m1"]
    bias1 = dict(L=length, VDS=vds1, VSB=0.0, GM_ID=targets["devices.gm_id_m1"])
    density1 = _lookup(nmos, "ID_W", **bias1)
    finger1 = round(ibias / density1 / (2 * tech.grid)) * 2 * tech.grid
    ratio = round(targets["budget.stack_current"] / ibias)
    width1 = ratio * finger1
    current = ratio * ibias
    vgs1 = _lookup(nmos, "VGS", **bias1)
    values.update(gm1=_lookup(nmos, "GM_W", **bias1) * width1, cgg1=_lookup(nmos, "CGG_W", **bias1) * width1,
                  cgd1=_lookup(nmos, "CGD_W", **bias1) * width1, gds1=_lookup(nmos, "GDS_W", **bias1) * width1,
                  gamma1=_lookup(nmos, "GAMMA", **bias1), current=current, ratio=ratio)
    report(f"size lna: M1 {ratio} fingers of {finger1:g} um at gm/ID {bias1['GM_ID']:g}, ID {current * 1e3:.2f} mA, "
           f"gm {values['gm1'] * 1e3:.1f} mS, Cgg {values['cgg1'] * 1e15:.0f} fF, VGS {vgs1:.3f} V")

    # M2 above Ld, its source near M1's drain
    vds_rest = vdd - vds1
    bias2 = dict(L=length, VDS=0.3, VSB=vds1, GM_ID=targets["devices.gm_id_m2"])
    fingers2 = max(1, round(current / _lookup(nmos, "ID_W", **bias2) / finger))
    width2 = fingers2 * finger
    bias2 = dict(L=length, VDS=0.3, VSB=vds1, ID_W=current / width2)
    vgs2 = _lookup(nmos, "VGS", **bias2)
    values.update(gm2=_lookup(nmos, "GM_W", **bias2) * width2, cgg2=_lookup(nmos, "CGG_W", **bias2) * width2)
    report(f"size lna: M2 {fingers2} fingers of {finger:g} um, gm {values['gm2'] * 1e3:.1f} mS, "
           f"Cgg {values['cgg2'] * 1e15:.0f} fF, VGS {vgs2:.3f} V")

    # M3, the cascode, with its gate at VDD
    bias3 = dict(L=length, VDS=0.6, VSB=0.6, GM_ID=targets["devices.gm_id_m3"])
    fingers3 = max(1, round(current / _lookup(nmos, "ID_W", **bias3) / finger))
    width3 = fingers3 * finger
    bias3 = dict(L=length, VDS=0.6, VSB=0.6, ID_W=current / width3)
    vgs3 = _lookup(nmos, "VGS", **bias3)
    values.update(gm3=_lookup(nmos, "GM_W", **bias3) * width3, cgd3=_lookup(nmos, "CGD_W", **bias3) * width3)
    vds2 = vdd - vgs3 - vds1
    report(f"size lna: M3 {fingers3} fingers of {finger:g} um, VGS {vgs3:.3f} V, which leaves M2 a VDS of {vds2:.3f} V")
    if vds2 <= 0:
        raise SizingError(f"M3's VGS of {vgs3:.3f} V and M1's VDS of {vds1:g} V leave M2 no headroom")

    # second tank: Ld with Cgs2 through Cd, and M1's drain
    values["cd"] = targets["second_stage.coupling"] * values["cgg2"]
    values["rd"] = targets["second_stage.damping"]
    series = values["cd"] * values["cgg2"] / (values["cd"] + values["cgg2"])
    values["ld"] = 1 / ((2 * math.pi * targets["second_stage.tank"]) ** 2 * (series + values["cgd1"]))
    ld, ld_model = _spiral(tech, "Ld", values["ld"], targets, report)
    design.spirals["Ld"] = ld

    def load_at_x(frequency):
        point = 2j * math.pi * np.asarray(frequency)
        return 1 / (1 / ld_model.branch_impedance(frequency) + point * series + 1 / values["rd"])

    # input: Re(Zin) = Rs at the centre fixes Rfb, Qin = 0.707 fixes Lg, and Ls flattens S11
    numeric = equations.Numeric()
    total = rs ** 2 * values["cgg1"]
    base = dict(Rs=rs, Cgs=values["cgg1"] - values["cgd1"], Cgd=values["cgd1"], gm=values["gm1"],
                gds=values["gds1"], Rpar=0.0, ZL=load_at_x)
    qin = targets["input.qin"]

    def input_for(ls, rpar=0.0):
        """Rfb and the Lg roots of Qin for one Ls; Zin - sLg does not hold Lg, so Rfb comes first."""
        # the gate side alone, with a vanishing Lg that the nodal form cannot take as zero
        def gate(rfb):
            tiny = 1e-15
            return numeric.zin(centre, dict(base, Lg=tiny, Ls=ls, Rfb=rfb, Rpar=rpar)) - 2j * math.pi * centre * tiny

        def real_part(rfb):
            return gate(rfb).real - rs

        # Re(Zin) need not be monotonic in Rfb, so bracket on a grid and take the largest root,
        # which adds the least noise
        grid = np.geomspace(5.0, 20e3, 60)
        signs = [real_part(rfb) for rfb in grid]
        rfb = None
        for index in range(len(grid) - 1, 0, -1):
            if signs[index - 1] * signs[index] <= 0:
                rfb = brentq(real_part, grid[index - 1], grid[index], xtol=1e-3)
                break
        if rfb is None:
            return None, []

        # the gate's parallel R' and C at the centre, then Qin(L) = q as a quadratic in L
        admittance = 1 / (gate(rfb) - rpar)
        resistance, capacitance = 1 / admittance.real, admittance.imag / (2 * math.pi * centre)
        if capacitance <= 0:
            return rfb, []
        a = (rs + resistance) * resistance * capacitance
        b = rs * resistance * capacitance
        roots = np.roots([qin ** 2, 2 * qin ** 2 * b - a, qin ** 2 * b ** 2])
        return rfb, sorted(float(root.real) for root in roots if abs(root.imag) < 1e-20 and root.real > 0)

    def worst_match(lg, ls, rfb, rpar=0.0):
        zin = numeric.zin(band, dict(base, Lg=lg, Ls=ls, Rfb=rfb, Rpar=rpar))
        return float(np.max(np.abs((zin - rs) / (zin + rs))))

    trials = []
    for step in range(LS_STEPS):
        ls = 0.06e-9 + total * step / (LS_STEPS - 1)
        rfb, roots = input_for(ls)
        for lg in roots:
            trials.append((ls, lg, rfb, worst_match(lg, ls, rfb)))
    if not trials:
        raise SizingError("no Ls gives Re(Zin) = Rs at the band's centre with a capacitive gate")
    best = least([trial[3] for trial in trials])
    values.update(ls=trials[best][0], lg=trials[best][1])
    report(f"size lna: Ls {values['ls'] * 1e9:.3f} nH and Lg {values['lg'] * 1e9:.3f} nH give Qin {qin:g} and "
           f"the flattest S11 of {len(trials)} trials (|S11| at most {trials[best][3]:.3f} by the equations)")
    lg, lg_model = _spiral(tech, "Lg", values["lg"], targets, report)
    ls, ls_model = _spiral(tech, "Ls", values["ls"], targets, report)
    design.spirals.update(Lg=lg, Ls=ls)
    rpar = float((lg_model.branch_impedance(centre) + ls_model.branch_impedance(centre)).real)
    values["rfb"], _ = input_for(ls_model.ls, rpar)
    if values["rfb"] is None:
        raise SizingError("no Rfb gives Re(Zin) = Rs with the drawn Lg and Ls")
    report(f"size lna: Rfb {values['rfb']:.1f} ohm gives Re(Zin) = {rs:g} ohm at {centre / 1e9:g} GHz "
           f"with the drawn spirals")

    # output: LL with M3's drain near the top of the band, RL in parallel
    output_capacitance = 2 * values["cgd3"]
    values["ll"] = 1 / ((2 * math.pi * targets["second_stage.output_tank"]) ** 2 * output_capacitance)
    values["rl"] = targets["second_stage.load"]
    ll, ll_model = _spiral(tech, "LL", values["ll"], targets, report)
    values["lout"] = 0.25 * rs / (2 * math.pi * high)
    lout, lout_model = _spiral(tech, "Lout", values["lout"], targets, report)
    design.spirals.update(LL=ll, Lout=lout)

    # DC blocks, bypass and decoupling
    omega_low = 2 * math.pi * low
    values["cin"] = values["cout"] = 1 / (omega_low * targets["passives.block_reactance"] * rs)
    values["cfb"] = 1 / (omega_low * targets["passives.feedback_block"] * values["rfb"])
    values["cbyp"] = 1 / (omega_low * targets["passives.bypass"] * omega_low * ld_model.ls)
    values["cdec"] = values["gm3"] / omega_low

    # bias: Rshift lifts M2's gate so that M1's drain sits at vds_m1
    values["rshift"] = (vds1 + vgs2 - vgs1) / ibias
    report(f"size lna: Rshift {values['rshift']:.0f} ohm puts M2's gate {vds1 + vgs2:.3f} V up and M1's drain "
           f"at {vds1:g} V")
    area = sum(spiral.outer_diameter ** 2 for spiral in design.spirals.values())
    if area > targets["budget.spiral_area"]:
        raise SizingError(f"the spirals take {area:.0f} um2, over the budget of {targets['budget.spiral_area']:g}")
    report(f"size lna: the spirals take {area:.0f} um2 of {targets['budget.spiral_area']:g}")

    # device sizes in the schematic's units
    values.update(finger1=finger1, fingers2=fingers2, fingers3=fingers3)
    values.update({f"{name}_inductance": spiral.inductance for name, spiral in design.spirals.items()})
    design.sizes = realise(values, tech, targets, spirals=design.spirals)
    design.operating = dict(vgs1=vgs1, vgs2=vgs2, vgs3=vgs3, vds1=vds1, vds2=vds2, vds3=vds_rest - vds2)

    # predictions of the equations over the band
    elements = dict(base, Lg=lg_model.ls, Ls=ls_model.ls, Rfb=values["rfb"], Rpar=rpar)
    frequencies = np.linspace(low, high, 5)
    zin = numeric.zin(frequencies, elements)
    first = numeric.first_stage_gain(frequencies, elements)
    point = 2j * math.pi * frequencies
    zout = 1 / (1 / ll_model.branch_impedance(frequencies) + 1 / values["rl"] + point * output_capacitance)
    zseries = 1 / (point * values["cout"]) + lout_model.branch_impedance(frequencies)
    second = equations.output_transfer(frequencies, values["cd"], values["cgg2"], values["gm2"], zout, zseries, rs)
    s21 = 20 * np.log10(np.abs(2 * first * second))
    factor = numeric.noise_factor(frequencies, elements, values["gamma1"])
    design.predictions = dict(frequency=frequencies, zin=zin, s21_db=s21, nf_db=10 * np.log10(factor))
    for frequency, impedance, gain, noise in zip(frequencies, zin, s21, design.predictions["nf_db"]):
        report(f"size lna: equations at {frequency / 1e9:g} GHz: Zin {impedance.real:.1f}{impedance.imag:+.1f}j ohm, "
               f"S21 {gain:.2f} dB, NF {noise:.2f} dB")
    return design


def realise(values, tech, targets, spirals=None):
    """Schematic sizes of a set of element values; the spirals are synthesised unless given."""
    sizes = {}
    length = f"{targets['devices.length']:g}u"
    finger = targets["devices.finger"]
    ratio = int(values["ratio"])
    sizes["M1"] = dict(w=f"{ratio * values['finger1']:.6g}u", l=length, ng=str(ratio))
    sizes["Mref"] = dict(w=f"{values['finger1']:.6g}u", l=length, ng="1")
    for name, key in (("M2", "fingers2"), ("M3", "fingers3")):
        fingers = int(values[key])
        sizes[name] = dict(w=f"{fingers * finger:.6g}u", l=length, ng=str(fingers))
    for name, key, width in (("Rfb", "rfb", "passives.rf_width"), ("RL", "rl", "passives.rf_width"),
                             ("Rd", "rd", "passives.rf_width"), ("Rshift", "rshift", "passives.bias_width")):
        resistor_length, _ = rppd_size(tech, values[key], targets[width])
        sizes[name] = dict(w=_micrometres(targets[width]), l=_micrometres(resistor_length))
    for name, resistance in (("Rb1", targets["passives.bias_resistance"]), ("Rb2", targets["passives.bias_resistance"]),
                             ("Rg3", targets["passives.cascode_gate"])):
        resistor_length, _ = rppd_size(tech, resistance, targets["passives.bias_width"])
        sizes[name] = dict(w=_micrometres(targets["passives.bias_width"]), l=_micrometres(resistor_length))
    for name, key, share in (("Cin", "cin", 1), ("Cout", "cout", 1), ("Cfb", "cfb", 1), ("Cd", "cd", 1),
                             ("Cdec", "cdec", 1), ("Cbyp1", "cbyp", 0.5), ("Cbyp2", "cbyp", 0.5)):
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
