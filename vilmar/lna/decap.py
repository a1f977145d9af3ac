"""VDD to VSS capacitor on the leads netlists"""

import math
from dataclasses import dataclass, field
from pathlib import Path

from vilmar.lna import passives
from vilmar.lna.leads import BLOCK, LeadsError, check_layout, ground_pins
from vilmar.lna.leads_report import BIASES, CORNERS_RUN, Variant, cells_of, rows, simulate, where
from vilmar.lna.report import _made
from vilmar.measure import MeasureError, sparams
from vilmar.netlist import NetlistError, read_subckt

# capacitors in F, series resistors in ohm; 0 ohm puts the capacitor straight on the nets
CAPACITORS = (2e-12, 5e-12, 10e-12)
DAMPING = (0.0, 1.0, 3.0, 10.0)

# iip3 takes ten times an sp run, so it runs at its worst point only
IIP3_POINTS = (("slow", "110u"),)

# a change below this counts as none; ngspice's round-off is some orders below it
RESOLUTION = 1e-4

# element and node names of the trial, which must be new to the netlist
CAPACITOR = "XCdecap"
RESISTOR = "Rdecap"
MIDDLE = "decap_damped"

# the low rail's return points, the wide ground's nodes nearest the lower edge
LOW_RAIL = ("ground_bypass", "ground_strip", "ground_m2")


class DecapError(LeadsError):
    """A trial variant cannot be written or judged, so the trial gives no decision."""


@dataclass(frozen=True)
class Place:
    netlist: str
    supply: str
    ground: str
    text: str


@dataclass
class Trial:
    """One netlist and place with its capacitor, or none, and its figures by (bench, corner, ibias)."""

    place: Place
    capacitance: float = 0.0
    side: float = 0.0
    ohms: float = 0.0
    variant: Variant = None
    least_mu: dict = field(default_factory=dict)

    @property
    def name(self):
        if not self.capacitance:
            return f"{self.place.netlist}_{self.place.ground}_none"
        return f"{self.place.netlist}_{self.place.ground}_{self.capacitance * 1e12:g}p_{self.ohms:g}ohm"


def side(capacitance, corner="tt"):
    """Side in um of the square cap_cmim of the given capacitance at a corner, from the kit's model."""
    low, high = 1.0, 1000.0
    try:
        if not passives.capacitance(corner, low, low) < capacitance < passives.capacitance(corner, high, high):
            raise DecapError(f"no square cap_cmim between {low:g} and {high:g} um is {capacitance * 1e12:g} pF")
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if passives.capacitance(corner, middle, middle) < capacitance else (low, middle)
    except passives.PassiveError as error:
        raise DecapError(str(error)) from None
    return round((low + high) / 2, 2)


def nearest_ground(tech, schematic, gds):
    """Distance in um from the VDD pin to the VSS pin and to each return point on the low rail."""
    from vilmar.layout.block import RAIL, RAIL_GAP

    block = check_layout(tech, schematic, gds)
    _, supply = ground_pins(tech, gds)
    pin = (block.dims["vdd_x"], 0.0)
    rail = block.dims["bottom"] + RAIL_GAP + RAIL / 2

    # the low rail's points as ground_mesh places them
    def centre(*names):
        return sum((block.edges(name, "BOX")[0] + block.edges(name, "BOX")[2]) / 2 for name in names) / len(names)

    places = {"VSS": supply, "ground_bypass": (centre("Cbyp1", "Cbyp2"), rail), "ground_strip": (supply[0], rail),
              "ground_m2": (centre("M2a", "M2b"), rail)}
    return {node: math.dist(pin, place) for node, place in places.items()}


def places(distances):
    """Across the pins on both netlists, and on the returns netlist across VDD and the nearest low-rail point."""
    nearest = min(LOW_RAIL, key=distances.get)
    return (Place("leads", "VDD", "VSS", "the VDD and VSS pins"),
            Place("returns", "VDD", "VSS", "the VDD and VSS pins"),
            Place("returns", "VDD", nearest, f"the VDD pin and the low rail at {nearest}, "
                  f"{distances[nearest]:.0f} um from it"))


def with_capacitor(netlist, returns, supply, ground, side_um, ohms, label):
    """The lna of a leads or returns netlist with one cap_cmim across supply and ground, behind ohms if not 0."""
    cells = cells_of(netlist, label, returns)
    try:
        block = read_subckt(netlist, BLOCK)
    except NetlistError as error:
        raise DecapError(str(error)) from None

    # check the nets and the new names
    nets = {net.upper() for instance in block.instances.values() for net in instance.nets}
    nets |= {port.upper() for port in block.ports}
    for net in (supply, ground):
        if net.upper() not in nets:
            raise DecapError(f"{netlist} has no net {net} in {BLOCK}")
    names = {name.upper() for name in block.instances}
    if {CAPACITOR.upper(), RESISTOR.upper()} & names or MIDDLE.upper() in nets:
        raise DecapError(f"{netlist} already holds {CAPACITOR}, {RESISTOR} or {MIDDLE}")

    # the elements, before the block's .ends
    top = supply if not ohms else MIDDLE
    added = [f"{CAPACITOR} {top} {ground} cap_cmim w={side_um:g}u l={side_um:g}u m=1"]
    if ohms:
        added.append(f"{RESISTOR} {supply} {MIDDLE} {ohms:g}")
    lines = cells.splitlines()
    opened = [number for number, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == BLOCK]
    closes = [number for number, line in enumerate(lines) if line.strip().lower().startswith(".ends")
              and opened and number > opened[0]]
    if len(opened) != 1 or not closes:
        raise DecapError(f"{netlist} has no one subcircuit {BLOCK} closed by .ends")
    lines[closes[0]:closes[0]] = added
    return "\n".join(lines) + "\n"


def keep(found, base, variant):
    """Whether the variant is kept: no row worse at any point, and some row better.

    base and variant hold each row's figure by (row name, corner, ibias). Returns the decision, the worst change
    and the best one, each as (amount, row name, corner, ibias) with amount positive where the variant is worse.
    """
    if set(base) != set(variant):
        raise DecapError("the variant and its base hold figures at different rows or points")
    senses = {row.name: row for row in found}
    changes = []
    for key in sorted(base):
        if key[0] not in senses:
            raise DecapError(f"no row {key[0]} to judge a change in")
        changes.append((senses[key[0]].worse(base[key], variant[key]), *key))
    if not changes:
        raise DecapError("no figure to judge the variant by")
    worst, best = max(changes), min(changes)
    return worst[0] <= RESOLUTION and best[0] < -RESOLUTION, worst, best


def points():
    sweep = [(name, corner, ibias) for name in ("sp", "noise") for corner in CORNERS_RUN for ibias in BIASES]
    return sweep + [("iip3", corner, ibias) for corner, ibias in IIP3_POINTS]


def least_mu(folder):
    """The least mu of an sp run and its frequency in Hz, over both spiral models."""
    found = []
    for touchstone, _ in sparams.MODELS.values():
        try:
            frequencies, s = sparams.read(Path(folder) / touchstone)
            mu = sparams.stability(s)
        except MeasureError as error:
            raise DecapError(f"{folder}: {error}") from None
        index = int(mu.argmin())
        found.append((float(mu[index]), float(frequencies[index])))
    return min(found)


def run_trial(places, leads, returns, limits, folder, jobs=3, report=print):
    """Every place without and with each capacitor and series resistor, on the sp, noise and iip3 benches."""
    found = rows(limits)
    folder = Path(folder)
    sides = {capacitance: side(capacitance) for capacitance in CAPACITORS}
    report("cap_cmim sides " + ", ".join(f"{value * 1e12:g} pF {sides[value]:g} um" for value in CAPACITORS))
    netlists = {"leads": Path(leads), "returns": Path(returns)}
    trials = []
    for place in places:
        trials.append(Trial(place))
        trials += [Trial(place, capacitance, sides[capacitance], ohms)
                   for capacitance in CAPACITORS for ohms in DAMPING]

    # write each variant's netlist
    bases = {}
    for trial in trials:
        netlist, returning = netlists[trial.place.netlist], trial.place.netlist == "returns"
        if trial.capacitance:
            label = (f"{trial.capacitance * 1e12:g} pF across {trial.place.supply} and {trial.place.ground} "
                     f"behind {trial.ohms:g} ohm")
            cells = with_capacitor(netlist, returning, trial.place.supply, trial.place.ground, trial.side,
                                   trial.ohms, label)
        else:
            cells = bases.setdefault(trial.place.netlist, cells_of(netlist, "without a VDD to VSS capacitor",
                                                                   returning))
        trial.variant = Variant(trial.name, cells, returns=returning)

    # run them
    run_points = points()
    report(f"{len(trials)} variants at {len(run_points)} points each, {jobs} runs at once")
    variants = [trial.variant for trial in trials]
    simulate(variants, {variant.name: run_points for variant in variants}, folder, jobs, report)
    for trial in trials:
        for name, corner, ibias in run_points:
            if name == "sp":
                mu, frequency = least_mu(folder / trial.name / f"sp_{corner}_{ibias}")
                if abs(mu - trial.variant.figures[("sp", corner, ibias)]["mu_min"]) > 1e-9:
                    raise DecapError(f"{trial.name}: the least mu of both models differs from the bench's")
                trial.least_mu[(corner, ibias)] = (mu, frequency)
    return found, trials


def figures(found, trial):
    """Each row's figure by (row name, corner, ibias), at the points where its bench ran."""
    values = {}
    for (name, corner, ibias), measured in trial.variant.figures.items():
        for row in found:
            if row.bench == name:
                if row.key not in measured:
                    raise DecapError(f"the {name} bench gave no {row.key} at {where(corner, ibias)} for {trial.name}")
                values[(row.name, corner, ibias)] = measured[row.key]
    return values


def judge(found, trials):
    """Each trial with a capacitor, its base, and the keep rule's decision."""
    bases = {trial.place: trial for trial in trials if not trial.capacitance}
    judged = []
    for trial in trials:
        if trial.capacitance:
            base = bases[trial.place]
            judged.append((trial, base, *keep(found, figures(found, base), figures(found, trial))))
    return judged


def _point(corner, ibias):
    return f"{corner} {ibias.replace('u', ' uA')}"


def _change(change):
    amount, row, corner, ibias = change
    return f"{row} at {_point(corner, ibias)} ({-amount:+.4f})"


def decision(kept, worst, best):
    if kept:
        return f"kept, best {_change(best)}"
    if worst[0] > RESOLUTION:
        return f"not kept, worse {_change(worst)}"
    return "not kept, no row changes"


def _worst(trial, key, pick):
    values = [(measured[key], corner, ibias) for (name, corner, ibias), measured in trial.variant.figures.items()
              if key in measured]
    return pick(values, key=lambda value: value[0])


def _capacitor(trial):
    return "none" if not trial.capacitance else f"{trial.capacitance * 1e12:g} pF"


def write_report(trials, judged, distances, places, output, command):
    """The trial's report in markdown."""
    sides = sorted({(trial.capacitance, trial.side) for trial in trials if trial.capacitance})
    nearest = min(LOW_RAIL, key=distances.get)
    kept = [entry for entry in judged if entry[2]]
    lines = [
        "# LNA VDD to VSS capacitor",
        "",
        f"This report is generated by `{command}` at {_made()}. The schematic holds no capacitor across VDD and "
        "VSS (Cdec decouples only M3's gate behind Rg3). The design review (R35) warns that such a capacitor, "
        "added at layout time, resonates with the ground inductance, and the architecture (Floorplan) allows one "
        "only with a series damping resistor and only where the leads netlist shows that it helps. This trial adds "
        "one to the leads and returns netlists that `vilmar leads` writes, and runs the sp bench (0.1 to 20 GHz) "
        "and the noise bench at tt, slow and fast with IBIAS at 90 and 110 uA, and the iip3 bench at "
        + ", ".join(_point(*point) for point in IIP3_POINTS) + ". The schematic, the layout and the extraction "
        "are not changed.",
        "",
        "## Capacitor and its place",
        "",
        "The capacitor is the kit's cap_cmim, a square plate sized to its value at tt from the kit's model (about "
        "1.5 fF per um2 and 40 aF per um of edge), in series with an ideal resistor when one is asked for. Its "
        "value follows each corner's cap_cmim model.",
        "",
        "| Capacitor | Side (um) |",
        "|---|---|",
    ]
    lines += [f"| {capacitance * 1e12:g} pF | {side_um:.2f} |" for capacitance, side_um in sides]
    lines += [
        "",
        "The VDD pin is on the lower edge of the block. The distances from it to the VSS nodes of the returns "
        "netlist nearest it are below.",
        "",
        "| VSS node | From the VDD pin (um) |",
        "|---|---|",
    ]
    lines += [f"| {node} | {distances[node]:.0f} |" for node in sorted(distances, key=distances.get)]
    lines += [
        "",
        "The VSS pin is nearest, but the benches tie it and the VDD pin to an ideal ground and an ideal supply, so "
        "a capacitor across the two pins carries current without changing any other node. The trial runs it there "
        f"on both netlists to show this, and on the returns netlist between VDD and {nearest}, the return point "
        "of the wide ground nearest the VDD pin. There the capacitor returns the stiff supply's AC ground into the "
        "wide ground, in parallel with the ground's path to the VSS pin.",
        "",
        "| Netlist | Across | Place |",
        "|---|---|---|",
    ]
    lines += [f"| {place.netlist} | {place.supply} and {place.ground} | {place.text} |" for place in places]
    lines += [
        "",
        "## Figures",
        "",
        "Each figure is the worst over the six points of its bench (the least mu over 0.1 to 20 GHz, with its "
        "frequency and point). The decision follows the rule that a variant is kept only if no row of the limits "
        "that these benches measure gets worse at any point run and some row gets better. A change below "
        f"{RESOLUTION:g} counts as none. The decision names the row and point that changed most in its own unit, "
        "with the change (positive is better).",
        "",
        "| Netlist | Across | C | Series R (ohm) | S11 (dB) | S21 (dB) | NF (dB) | Least mu | At | IIP3 at "
        f"{', '.join(_point(*point) for point in IIP3_POINTS)} (dBm) | Decision |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    decisions = {entry[0].name: decision(*entry[2:]) for entry in judged}
    for trial in trials:
        s11 = _worst(trial, "s11_max_db", max)
        s21 = _worst(trial, "s21_min_db", min)
        nf = _worst(trial, "nf_max_db", max)
        mu = min((value, corner, ibias) for (corner, ibias), value in trial.least_mu.items())
        iip3 = _worst(trial, "iip3_dbm", min)
        ohms = "" if not trial.capacitance else f"{trial.ohms:g}"
        lines.append(f"| {trial.place.netlist} | {trial.place.supply} and {trial.place.ground} | "
                     f"{_capacitor(trial)} | {ohms} | {s11[0]:.3f} | {s21[0]:.3f} | {nf[0]:.3f} | {mu[0][0]:.3f} | "
                     f"{mu[0][1] / 1e9:.2f} GHz, {_point(mu[1], mu[2])} | {iip3[0]:.3f} | "
                     f"{decisions.get(trial.name, 'base')} |")

    # every point of the wide-ground place
    ground = [trial for trial in trials if trial.place.ground in LOW_RAIL]
    lines += [
        "",
        "## Every point on the wide ground",
        "",
        "| Across | C | Series R (ohm) | Corner | IBIAS | S11 (dB) | S21 (dB) | NF (dB) | Least mu | At (GHz) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for trial in ground:
        ohms = "" if not trial.capacitance else f"{trial.ohms:g}"
        for corner in CORNERS_RUN:
            for ibias in BIASES:
                sp, noise = trial.variant.figures[("sp", corner, ibias)], trial.variant.figures[("noise", corner, ibias)]
                mu, frequency = trial.least_mu[(corner, ibias)]
                lines.append(f"| {trial.place.supply} and {trial.place.ground} | {_capacitor(trial)} | {ohms} | "
                             f"{corner} | {ibias.replace('u', ' uA')} | {sp['s11_max_db']:.3f} | "
                             f"{sp['s21_min_db']:.3f} | {noise['nf_max_db']:.3f} | {mu:.4f} | {frequency / 1e9:.2f} |")

    lines += ["", "## Decision", ""]
    pins = [entry for entry in judged if entry[0].place.ground not in LOW_RAIL]
    if pins and all(entry[3][0] <= RESOLUTION and entry[4][0] >= -RESOLUTION for entry in pins):
        lines.append("Across the pins no figure changes on either netlist, as the ideal supply predicts.")
    lowered = [entry for entry in judged if entry[0].place.ground in LOW_RAIL
               and all(entry[0].least_mu[point][0] < entry[1].least_mu[point][0] for point in entry[1].least_mu)]
    on_ground = [entry for entry in judged if entry[0].place.ground in LOW_RAIL]
    if on_ground:
        least = min(on_ground, key=lambda entry: min(entry[0].least_mu.values()))
        lines.append(f"On the wide ground {len(lowered)} of {len(on_ground)} variants lower the least mu at every "
                     f"point, and the lowest is {min(least[0].least_mu.values())[0]:.3f} with "
                     f"{least[0].capacitance * 1e12:g} pF behind {least[0].ohms:g} ohm, against "
                     f"{min(least[1].least_mu.values())[0]:.3f} without the capacitor.")
    if kept:
        lines.append("These variants help some row and worsen none, so they are kept: "
                     + ", ".join(f"{trial.capacitance * 1e12:g} pF behind {trial.ohms:g} ohm across "
                                 f"{trial.place.supply} and {trial.place.ground} on the {trial.place.netlist} netlist"
                                 for trial, *_ in kept) + ".")
    else:
        lines.append("No variant is kept, because every variant either worsens some row at some point or changes "
                     "none.")
    lines += [
        "",
        "## Not in this trial",
        "",
        "The supply and the VSS pin are ideal at the bench, so the trial holds no supply impedance, no bond wire and "
        "no package. The capacitor has no lead of its own and no parasitic to the substrate, and its plates land "
        "on the VDD pin's node and the named VSS node directly.",
        "",
    ]
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))
    return output
