"""Benches and report of the LNA's leads netlist"""

import csv
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from vilmar.kit import CORNERS, Kit
from vilmar.lna import evaluate
from vilmar.lna.leads import BLOCK, RETURN_PORTS, SOURCE_BUS, LeadsError, write_leads
from vilmar.lna.report import _made
from vilmar.measure import MeasureError
from vilmar.measure import iip3 as iip3_measure
from vilmar.measure import noise as noise_measure
from vilmar.measure import operating, sparams
from vilmar.netlist import NetlistError, read_subckt
from vilmar.s11check import PORTS, CheckError, simulation_form
from vilmar.spice import SpiceError, run

BENCHES = ("sp", "noise", "iip3")
CORNERS_RUN = ("tt", "slow", "fast")
BIASES = ("90u", "110u")

# the DUT line of every bench, and the same with the ground pins beside RFIN and RFOUT on the bench's ground
DUT = "xdut rfin rfout ibias vdd 0 lna"
DUT_RETURNS = "xdut rfin rfout ibias vdd 0 0 0 lna"

# the supply current row holds VDD at 1.2 V at every corner
BENCH_VDD = {"dc": 1.2}

# signoff prints six digits, so its figure and a rerun of the same netlist agree to this
AGREEMENT = 2e-3


class RunError(LeadsError):
    """A bench run or its measurement failed, so it gives no figure."""


@dataclass
class Row:
    name: str
    figure: str
    sense: str
    limit: float
    unit: str
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def key(self):
        return self.figure.split(".")[1]

    def met(self, value):
        return value <= self.limit if self.sense == "max" else value >= self.limit

    def worse(self, value, other):
        """How much worse other is than value, positive where it is worse."""
        return other - value if self.sense == "max" else value - other


@dataclass
class Variant:
    name: str
    cells: str
    returns: bool = False
    figures: dict = field(default_factory=dict)


def rows(path):
    """The rows of the limits file that the sp, noise and iip3 benches measure at both ends of the bias range."""
    try:
        specs = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise LeadsError(f"cannot read the rows of {path}: {error}") from None
    found = []
    for spec in specs:
        figure = spec.get("figure", "")
        biases = spec.get("at", {}).get("ibias", [])
        biases = [biases] if isinstance(biases, str) else biases
        if figure.split(".")[0] not in BENCHES or "samples" in spec or not set(BIASES) <= set(biases):
            continue
        sense = "max" if "max" in spec else "min"
        found.append(Row(spec["name"], figure, sense, float(spec[sense]), spec.get("unit", ""),
                         bool(spec.get("stretch"))))
    if not found:
        raise LeadsError(f"{path} holds no row that the {', '.join(BENCHES)} benches measure")
    return found


def signoff_values(path):
    """signoff's values of the extracted netlist, by row and place."""
    try:
        with open(path, newline="") as handle:
            return {(line["row"], line["where"]): float(line["value"]) for line in csv.DictReader(handle)}
    except (OSError, KeyError, ValueError) as error:
        raise LeadsError(f"cannot read the values of {path}: {error}") from None


def where(corner, ibias):
    return f"{corner} ibias={ibias}"


def _measure(bench, folder, corner):
    try:
        operating.check_rails(folder / operating.FILE)
        if bench == "sp":
            return sparams.worse(sparams.measure_models(folder))[0]
        if bench == "noise":
            return noise_measure.figures(folder / "noise.raw", expected_celsius=CORNERS[corner].temp)
        if bench == "dc":
            return {"idd_ma": operating.supply_current_ma(folder / operating.FILE)}
        return iip3_measure.measure(folder / "iip3.raw", folder / "tones.txt")
    except MeasureError as error:
        raise RunError(f"{bench} in {folder}: {error}") from None


def bench(name, cells, folder, corner, ibias, returns=False):
    """One bench on one thread in an empty folder, and its figures as signoff's post scripts take them.

    With returns, the block's ground pins beside RFIN and RFOUT join the bench's ground, where the source and the
    load return. The dc bench runs at the VDD of the supply current row, the others at the corner's.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    deck = evaluate.deck(name, Path(cells).resolve(), corner, ibias, BENCH_VDD.get(name))
    if "set num_threads=1" not in deck:
        raise RunError(f"the {name} bench deck does not set num_threads=1")
    if returns:
        if deck.splitlines().count(DUT) != 1:
            raise RunError(f"the {name} bench deck has no one line {DUT!r} to return at the ground pins")
        deck = deck.replace(DUT + "\n", DUT_RETURNS + "\n")
    try:
        run(deck, folder, name=f"{name}.sp", kit=Kit())
    except SpiceError as error:
        raise RunError(str(error)) from None
    return _measure(name, folder, corner)


def simulate(variants, points, folder, jobs=2, report=print):
    """Run each variant at each (bench, corner, ibias) point, jobs at once."""
    folder = Path(folder)
    plan = []
    for variant in variants:
        where_cells = folder / variant.name / "lna.spice"
        where_cells.parent.mkdir(parents=True, exist_ok=True)
        where_cells.write_text(variant.cells)
        plan += [(variant, where_cells, point) for point in points[variant.name]]

    def one(item):
        variant, cells, (name, corner, ibias) = item
        figures = bench(name, cells, folder / variant.name / f"{name}_{corner}_{ibias}", corner, ibias, variant.returns)
        variant.figures[(name, corner, ibias)] = figures
        return item

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for count, _ in enumerate(pool.map(one, plan), 1):
            if count % 10 == 0 or count == len(plan):
                report(f"{count} of {len(plan)} runs done")


def cells_of(netlist, label, returns=False):
    """A netlist's lna in simulation form, with a title; a returns netlist is written for ngspice already."""
    title = f"* lna of {netlist}, {label}, written for ngspice by vilmar leads\n"
    try:
        if not returns:
            return title + simulation_form(netlist)
        ports = read_subckt(netlist, BLOCK).ports
    except (CheckError, NetlistError) as error:
        raise LeadsError(str(error)) from None
    if tuple(port.upper() for port in ports) != PORTS + RETURN_PORTS:
        raise LeadsError(f"{netlist} has the ports {' '.join(ports)}, not {' '.join(PORTS + RETURN_PORTS)}")
    return title + Path(netlist).read_text()


def all_points():
    return [(name, corner, ibias) for name in BENCHES for corner in CORNERS_RUN for ibias in BIASES]


def compare(extracted, leads, returns, limits, values, folder, jobs=2, report=print):
    """The three netlists at every point, the rerun held to signoff's values, as one line a row and point."""
    found = rows(limits)
    signed = signoff_values(values)
    variants = [Variant("extracted", cells_of(extracted, "as extracted")),
                Variant("leads", cells_of(leads, "with leads")),
                Variant("returns", cells_of(returns, "with leads and returns", True), returns=True)]
    points = {variant.name: all_points() for variant in variants}
    report(f"{len(BENCHES)} benches at {', '.join(CORNERS_RUN)} with IBIAS {' and '.join(BIASES)} on "
           f"{extracted}, {leads} and {returns}, {jobs} runs at once")
    simulate(variants, points, folder, jobs, report)
    table = []
    for row in found:
        for corner in CORNERS_RUN:
            for ibias in BIASES:
                point = (row.bench, corner, ibias)
                figures = [variant.figures[point].get(row.key) for variant in variants]
                if None in figures:
                    raise LeadsError(f"the {row.bench} bench gave no {row.key} at {where(corner, ibias)}")
                signoff = signed.get((row.name, where(corner, ibias)))
                if signoff is None:
                    raise LeadsError(f"{values} holds no {row.name} at {where(corner, ibias)}")
                if abs(signoff - figures[0]) > AGREEMENT:
                    raise LeadsError(f"{row.name} at {where(corner, ibias)} is {figures[0]:.4f} on {extracted} but "
                                     f"{signoff:.4f} in {values}; refresh it with make signoff and make signoff-report")
                table.append((row, corner, ibias, signoff, figures[1], figures[2]))
    return table


def costs(table, extracted, schematic, placed, strap, ground, coupled, folder, jobs=2, report=print):
    """For each row met as extracted and missed on the leads or the returns netlist, what each part costs of it.

    On the leads netlist each put-in lead is left out in turn. On the returns netlist each lead is left out and each
    piece of the wide ground shorted in turn.
    """
    misses = []
    for row, corner, ibias, signoff, with_leads, with_returns in table:
        for kind, value in (("leads", with_leads), ("returns", with_returns)):
            if row.met(signoff) and not row.met(value):
                misses.append((kind, row, corner, ibias, signoff, value))
    if not misses:
        return misses, {}
    folder = Path(folder)
    removals = {"leads": [], "returns": []}
    leads = [lead for lead in placed if lead.put_in]
    for kind in removals:
        if not any(miss[0] == kind for miss in misses):
            continue
        parts = [(lead.name, f"{kind}_without_{lead.lead.node}") for lead in leads]
        if kind == "returns":
            parts += [(piece.label(), f"returns_short_{piece.name}") for piece in ground]
        for label, name in parts:
            netlist = folder / name / "lna_leads.spice"
            write_leads(extracted, schematic, placed, strap, netlist, leave_out=(label,),
                        ground=ground if kind == "returns" else None, coupled=coupled[kind])
            variant = Variant(name, cells_of(netlist, f"without {label}", kind == "returns"), returns=kind == "returns")
            removals[kind].append((label, variant))
    points = {kind: sorted({(row.bench, corner, ibias) for miss_kind, row, corner, ibias, _, _ in misses
                            if miss_kind == kind}) for kind in removals}
    variants = [variant for kind in removals for _, variant in removals[kind]]
    report(f"{len(misses)} rows missed only with leads or returns; {len(variants)} variants with one part taken out")
    simulate(variants, {variant.name: points[kind] for kind in removals for _, variant in removals[kind]}, folder,
             jobs, report)
    found = {}
    for kind, row, corner, ibias, _, value in misses:
        found[(kind, row.name, corner, ibias)] = {}
        for label, variant in removals[kind]:
            without = variant.figures[(row.bench, corner, ibias)][row.key]
            found[(kind, row.name, corner, ibias)][label] = (row.worse(without, value), without)
    return misses, found


def _pico(value):
    return f"{value * 1e12:.1f}"


def _place(key):
    return "feed" if key == "feed" else f"group {key + 1}"


def _number(value, unit):
    return f"{value:.3f}" + (f" {unit}" if unit else "")


def write_report(placed, strap, ground, coupled, table, misses, found, output, command, extracted, layout):
    """The leads report in markdown."""
    by_name = {lead.name: lead for lead in placed}
    inside = [lead for lead in placed if lead.put_in]
    lines = [
        "# LNA leads",
        "",
        f"This report is generated by `{command}` at {_made()}. It puts the drawn leads of the LNA into its own "
        f"extraction ({extracted}, from {layout}), writes a second netlist that also splits VSS at the drawn return "
        "points, and runs the sp, noise and iip3 benches on the extracted, leads and returns netlists at tt, slow "
        "and fast with IBIAS at 90 and 110 uA. You make it again with `make leads` whenever the layout or the "
        "extraction changes.",
        "",
        "## Leads",
        "",
        "Each lead's length, width and layer are read from the layout generator, and the generator's redraw is held "
        "equal to the built GDS on every metal. The inductance is the partial self-inductance of each straight "
        "piece (the exact bar formula of Hoer and Love), and the resistance is the DC value at the "
        "nominal sheet resistance of the kit's Magic extraction file. A lead is put in by moving the terminals on "
        "its far side onto a node of their own and joining that node to the old one through the lead's L and R in "
        "series. A lead's inductance is left out only when it is below 2% of the inductance of the spiral on its "
        "node (the lumped model's Ls), and its resistance then stays alone, because the own extraction holds no "
        "wiring resistance. A lead whose node holds no spiral is always put in whole.",
        "",
        "| Lead | Layer | Width (um) | Length (um) | L (pH) | R (ohm) | Spiral on its node, L (pH) | 2% (pH) | "
        "Put in | Terminals moved to the far node |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for lead in placed:
        spiral = f"{lead.lead.spiral}, {_pico(lead.spiral_inductance)}" if lead.lead.spiral else "none"
        threshold = _pico(lead.threshold) if lead.lead.spiral else "none"
        far = ", ".join(f"{device}'s {net} side" for device, net in lead.lead.far)
        if lead.name == SOURCE_BUS:
            far = "M1's source, split into finger groups along the bus (below)"
        lines.append(f"| {lead.name} | {lead.layers} | {', '.join(f'{width:g}' for width in lead.widths)} | "
                     f"{lead.length:.1f} | {_pico(lead.inductance)} | {lead.resistance:.3f} | {spiral} | "
                     f"{threshold} | {'yes' if lead.put_in else 'R only'} | {far} |")
    source = [lead for lead in placed if lead.lead.spiral == "Ls"]
    total = sum(lead.inductance for lead in source if lead.put_in)
    lines += [
        "",
        f"M1's source node carries {_pico(total)} pH of leads that are put in "
        f"({', '.join(lead.name for lead in source if lead.put_in)}), against the lumped model's "
        f"{_pico(source[0].spiral_inductance)} pH of Ls. The figures of M1's source bus are the effective values "
        "seen from its feed, and those of M1's gate strap a third of the whole strap's, because the gate strap is "
        "fed from its right end and every finger draws along it. The gate strap is written as one lumped L and R "
        "at M1's gate when it is put in.",
        "",
    ]
    dropped = [lead for lead in placed if not lead.put_in]
    if dropped:
        lines += [
            f"The 2% rule leaves out the inductance of {', '.join(lead.name for lead in dropped)}, and their "
            f"resistance ({' and '.join(f'{lead.resistance:.2f} ohm' for lead in dropped)}) stays in series.",
            "",
        ]

    # the source strap
    centres = strap.centres
    lines += [
        "## M1's source bus",
        "",
        f"The bus is {strap.length:.2f} um long and {strap.width:g} um wide on {strap.layer}, with "
        f"{_pico(strap.inductance)} pH of partial inductance and {strap.resistance:.3f} ohm end to end. Ls's LA lead "
        f"meets it {strap.feed:.2f} um from its left end ({strap.length - strap.feed:.2f} um from its right end), "
        f"where the bus is fed. M1's {sum(strap.fingers)} fingers are written as {len(strap.fingers)} instances, "
        "each at the centre of its share of the bus with its own source node, and the bus between neighbouring "
        "places has its share of the whole bus's L and R.",
        "",
        "| Group | Fingers | Centre from the left end (um) | Source node |",
        "|---|---|---|---|",
    ]
    for index, (count, centre) in enumerate(zip(strap.fingers, centres), 1):
        lines.append(f"| XM1_group{index} | {count} | {centre:.2f} | s1_group{index} |")
    lines += ["", "| Segment | From | To | Length (um) | L (pH) | R (ohm) | Fingers beyond |", "|---|---|---|---|---|---|---|"]
    for number, (first, second, span, inductance, resistance, beyond) in enumerate(strap.segments(), 1):
        lines.append(f"| strap{number} | {_place(first)} | {_place(second)} | {span:.2f} | {_pico(inductance)} | "
                     f"{resistance:.4f} | {beyond} |")
    risers = strap.risers()
    if risers:
        bottom, top = strap.stack
        lines += [
            "",
            f"The generator stacks the whole bus from {bottom} up to {top}, so each group's source rises through its "
            f"share of that stack, in series between the group's source and its place on the bus. Each share is "
            f"{strap.width:g} um by the group's share of the bus length on the drawing grid, with the L of a solid "
            "bar of that footprint and the R of the kit's cuts that fit it. Ls's two ends are on TopMetal2, the "
            "spiral's own metal: its LA lead and its ground strap are TopMetal2 too, so no stack lies at Ls "
            "itself, and this stack at M1's end of s1 is the only one in series on Ls's path.",
            "",
            "| Stack | Group | Bottom | Top | Footprint (um) | L (pH) | R (ohm) |",
            "|---|---|---|---|---|---|---|",
        ]
        total = sum(strap.fingers)
        for index, ((inductance, resistance), count) in enumerate(zip(risers, strap.fingers), 1):
            share = round(strap.length * count / total / 0.005) * 0.005
            lines.append(f"| riser{index} | XM1_group{index} | {bottom} | {top} | {strap.width:g} x {share:.3f} | "
                         f"{_pico(inductance)} | {resistance:.3f} |")
    effective = strap.effective()
    lines += [
        "",
        f"Seen from the feed with every finger drawing the same current, the bus has {_pico(effective[0])} pH and "
        f"{effective[1] * 1e3:.1f} mohm. Fed from one end it would have about a third of its "
        f"{_pico(strap.inductance)} pH.",
        "",
    ]

    # the wide ground
    lines += [
        "## Returns",
        "",
        "The returns netlist holds the leads and splits VSS where the drawing returns each path to the wide ground. "
        "Its extra ports VSS_IN and VSS_OUT are the ground pins beside RFIN and beside RFOUT, and the benches tie "
        "them and the VSS pin to their ground, where the 50 ohm source and load return. Ls returns to VSS_IN "
        "through its lead, M1's substrate ring joins the left strip next to it, Cbyp1 and Cbyp2 and M2's ring land "
        "on the low rail, M3's ring and Cdec on the high rail. Each ground pin beside RFIN and RFOUT reaches the "
        "wide ground through its via stack from Metal3 up to TopMetal2 (stack1 to stack3 below, in series between "
        "the pin's port and the wide ground; M1's ring lands below RFIN's stack, since it joins the strip on "
        "Metal1). The wide ground's own cuts from Metal1 to Metal3 belong to its pieces, whose three layers are "
        "taken in parallel. The bias devices, the substrate of every device and "
        "spiral, and Magic's capacitance to VSS stay on the VSS pin. Each piece of the wide ground below runs "
        "between two of those points on Metal1 to Metal3, with the partial inductance of one bar on Metal3 and the "
        "three layers' DC resistance in parallel. The two pins beside RFIN are tied at the bench, so the strip "
        "between them carries no current and is left out.",
        "",
        "| Piece | From | To | Length (um) | Width (um) | L (pH) | R (ohm) |",
        "|---|---|---|---|---|---|---|",
    ]
    for piece in ground:
        size = f"{piece.width:g} x {piece.depth:g}" if piece.stack else f"{piece.width:g}"
        what = f"{piece.name}, {piece.stack[0]} to {piece.stack[1]}" if piece.stack else piece.name
        lines.append(f"| {what} | {piece.first} | {piece.second} | {piece.length:.1f} | {size} | "
                     f"{_pico(piece.inductance)} | {piece.resistance:.3f} |")
    lines += [
        "",
        "A stack's length is its height from the middle of its bottom metal to the middle of its top one.",
        "",
        "## Mutual inductance",
        "",
        "Where two inductors of the netlists run parallel and overlap along their length, a K element couples "
        "them with k = M / sqrt(L1 L2). M is Grover's mutual inductance of two parallel filaments at the runs' "
        "centre lines, with the drawn overlap and distance, signed for currents that flow from each inductor's "
        "first node to its second, so that a send and its return lower the loop inductance by 2 M. The pairs are "
        "Ls's ground strap with each segment of M1's source bus that it runs under (in both netlists), and every "
        "pair of parallel pieces of the wide ground that overlap (in the returns netlist).",
        "",
        "| First | Second | Overlap (um) | Distance (um) | M (pH) | k |",
        "|---|---|---|---|---|---|",
    ]
    inductances = {piece.name: piece.inductance for piece in ground}
    inductances.update({f"strap{number}": segment[3] for number, segment in enumerate(strap.segments(), 1)})
    inductances.update({f"lead_{lead.lead.node}": lead.inductance for lead in placed})
    for coupling in coupled:
        factor = coupling.mutual / (inductances[coupling.first] * inductances[coupling.second]) ** 0.5
        lines.append(f"| L{coupling.first} | L{coupling.second} | {coupling.overlap:.2f} | {coupling.distance:.2f} | "
                     f"{coupling.mutual * 1e12:+.2f} | {factor:+.4f} |")
    lines += [
        "",
        "These are left out: RFIN's lead and RFIN's ground pins, because no piece of the returns netlist runs beside "
        "it (the strip between the two pins carries no current, and ground10 ends at the lower pin, below Cin2); "
        "s1, which runs 7 um beside ground10 at about 50 um; the leads drawn over the rails (x and y over the low "
        "rail, g2, o2 and RFOUT over the high rail), whose runs the generator does not record; pieces of one strip "
        "(ground9 with ground12 and ground13), which share their metal; collinear pieces end to end, which do not "
        "overlap; and every crossing at right angles, where M is zero.",
    ]

    # the netlists side by side
    lines += [
        "",
        "## Extracted, leads and returns netlists",
        "",
        "The extracted column holds signoff's values of the extracted netlist, which a rerun of that netlist "
        f"in the same benches matches to {AGREEMENT:g}. Each figure is measured as signoff's post scripts do "
        "(sp as the worse of the single-pi and ladder spirals).",
        "",
        "| Row | Corner | IBIAS | Limit | Extracted | With leads | With leads and returns |",
        "|---|---|---|---|---|---|---|",
    ]
    for row, corner, ibias, signoff, with_leads, with_returns in table:
        limit = f"{row.sense} {row.limit:g}" + (" (stretch)" if row.stretch else "")
        cells = [f"{_number(value, row.unit)}{'' if row.met(value) else ' (missed)'}"
                 for value in (signoff, with_leads, with_returns)]
        lines.append(f"| {row.name} | {corner} | {ibias.replace('u', ' uA')} | {limit} | {' | '.join(cells)} |")

    lines += ["", "## Rows lost to the leads and returns", ""]
    if not misses:
        lines += ["Every row that the extracted netlist meets at these points is met on both other netlists.", ""]
    else:
        lines += [
            "Each row below is met on the extracted netlist and missed on the leads or the returns netlist. That "
            "netlist was run at the point with one lead left out at a time (and, on the returns netlist, one piece "
            "of the wide ground shorted at a time), and the part whose removal recovers most of the row is named.",
            "",
            "| Netlist | Row | Corner | IBIAS | Extracted | Missed at | Costliest part | Without it | Recovered | "
            "Next |",
            "|---|---|---|---|---|---|---|---|---|---|",
        ]
        for kind, row, corner, ibias, signoff, value in misses:
            recovered = found[(kind, row.name, corner, ibias)]
            ranked = sorted(recovered, key=lambda part: (-recovered[part][0], part))
            first, second = ranked[0], ranked[1] if len(ranked) > 1 else None
            amount, without = recovered[first]
            after = f"{second} ({recovered[second][0]:+.3f})" if second else "none"
            lines.append(f"| {kind} | {row.name} | {corner} | {ibias.replace('u', ' uA')} | "
                         f"{_number(signoff, row.unit)} | {_number(value, row.unit)} | {first} | "
                         f"{_number(without, row.unit)} | {amount:+.3f} | {after} |")
        lines.append("")
    lines += [
        "## Not in these netlists",
        "",
        "The mutual inductance of the pairs left out above, the skin effect and the corner's sheet "
        "resistance are left out, and every R is its DC value at tt. The VDD feed has its lead to LL but no "
        "return of its own, and the VSS pin is an ideal ground at the bench.",
        "",
    ]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines))
    return Path(output)
