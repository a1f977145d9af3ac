"""LNA floorplan report."""

import csv
import itertools
import json
import math
from pathlib import Path

import klayout.db as kdb

from vilmar.layout.tech import LayoutError
from vilmar.leads.inductance import THICKNESS, positive, self_inductance
from vilmar.leads.inductance import resistance as bar_resistance
from vilmar.spiral import TM2_AREA_CAP, TM2_FRINGE_CAP

# where each budget entry is measured on the drawn block: the leads step's leads, or the extraction's wiring C on a net
MEASURED = {
    "ground": ("returns", ()),
    "source": ("leads", ("s1: M1's source to Ls", "M1's source bus", "Ls to RFIN's ground pin")),
    "gate": ("leads", ("M1's gate strap", "g: M1 to Lg")),
    "lead_Lg": ("leads", ("a: Cin to Lg", "g: M1 to Lg")),
    "lead_Ld": ("leads", ("x: M1 to Ld", "y: Ld to M2's sources")),
    "lead_LL": ("leads", ("o: LL to the o wire", "VDD: the pin to LL")),
    "lead_Lout": ("leads", ("o2: Cout to Lout", "RFOUT: Lout to the pin")),
    "vdd": ("leads", ("VDD: the pin to LL",)),
    "cap_x": ("capacitance", "x"),
    "cap_g2": ("capacitance", "g2"),
    "cap_o": ("capacitance", "o"),
    "cap_o2": ("capacitance", "o2"),
    "cap_RFOUT": ("capacitance", "RFOUT"),
    "cap_a": ("capacitance", "a"),
    "cap_g": ("capacitance", "g"),
}
SCALE = {"pH": 1e-12, "ohm": 1.0, "fF": 1e-15}


def bar_capacitance(length, width):
    """Capacitance in F of a TopMetal2 bar to the substrate, from the area and fringe values of Magic's file."""
    length, width = positive("length", length), positive("width", width)
    return (TM2_AREA_CAP * length * width + TM2_FRINGE_CAP * 2 * length) * 1e-18


def estimate(pieces):
    """Length, inductance, resistance and TopMetal2 capacitance of a lead made of straight pieces in series."""
    length = inductance = resistance = capacitance = 0.0
    for layer, width, piece in pieces:
        metal = layer.split()[-1]
        if metal not in THICKNESS:
            raise LayoutError(f"no thickness for layer {metal!r}")
        length += piece
        inductance += self_inductance(piece, width, THICKNESS[metal])
        resistance += bar_resistance(piece, width, metal)
        if metal == "TopMetal2":
            capacitance += bar_capacitance(piece, width)
    return length, inductance, resistance, capacitance


def read_budget(path):
    """The budget table of make budget: (entry, quantity, unit, budget) in its units."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            rows = list(csv.DictReader(handle))
    except (OSError, UnicodeDecodeError) as error:
        raise LayoutError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None
    budget = []
    for number, row in enumerate(rows, start=2):
        try:
            entry, quantity, unit = row["entry"], row["quantity"], row["unit"]
            value = float(row["budget"])
        except (KeyError, TypeError, ValueError):
            raise LayoutError(f"{path} line {number} is not entry,quantity,unit,budget") from None
        if entry not in MEASURED or unit not in SCALE or not math.isfinite(value) or value < 0:
            raise LayoutError(f"{path} line {number}: {entry} {quantity} {value} {unit} is not a known budget entry")
        budget.append((entry, quantity, unit, value))
    if not budget:
        raise LayoutError(f"{path} holds no budget entry")
    return budget


def measured_budget(budget, leads, capacitance):
    """Each budget entry with its measured value in its unit, None where no single figure stands for it, and its source.

    leads maps a lead's name to its (inductance in H, resistance in ohm); capacitance maps a schematic net to the
    extraction's wiring C on it in F.
    """
    rows = []
    for entry, quantity, unit, value in budget:
        kind, names = MEASURED[entry]
        if kind == "returns":
            rows.append((entry, quantity, unit, value, None, "the wide ground, piece by piece, in the returns netlist"))
            continue
        if kind == "capacitance":
            if names not in capacitance:
                raise LayoutError(f"the extraction holds no wiring C on {names}")
            rows.append((entry, quantity, unit, value, capacitance[names] / SCALE[unit], f"Magic's wiring C on {names}"))
            continue
        missing = [name for name in names if name not in leads]
        if missing:
            raise LayoutError(f"the leads step has no lead {', '.join(missing)}")
        index = {"inductance": 0, "resistance": 1}.get(quantity)
        if index is None:
            raise LayoutError(f"budget entry {entry} has a quantity {quantity} that a lead does not have")
        total = sum(leads[name][index] for name in names)
        rows.append((entry, quantity, unit, value, total / SCALE[unit], " + ".join(names)))
    return rows


def spiral_spacing(gds, cell, tech):
    """Each spiral's place and outer diameter, and the least gap between each pair's metal, in um."""
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {gds}: {error}") from None
    if not layout.has_cell(cell):
        raise LayoutError(f"{gds} has no cell {cell}")
    top = layout.cell(cell)
    markers = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer("IND")))).merged()
    metal = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer("TopMetal2"))))
    spirals = []
    for marker in markers.each():
        inside = metal & kdb.Region(marker)
        box = inside.bbox()
        spirals.append((box.center().x * layout.dbu, box.center().y * layout.dbu, box.width() * layout.dbu, inside))
    gaps = []
    for (first, second) in itertools.combinations(range(len(spirals)), 2):
        a, b = spirals[first][3], spirals[second][3]
        reach = tech.to_dbu(1000.0)
        pairs = a.separation_check(b, reach)
        gap = min((pair.distance() for pair in pairs.each()), default=reach) * layout.dbu
        gaps.append((first, second, gap))
    return [(x, y, width) for x, y, width, _ in spirals], gaps


def signoff_area(report, cell):
    """The area figure of a cell from signoff's report.json."""
    path = Path(report)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise LayoutError(f"{path} is not JSON: {error}") from None
    key = f"{cell}.area_um2"
    figures = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(figures, dict) or key not in figures:
        raise LayoutError(f"{path} holds no figure {key}; run signoff on the drawn block first")
    return positive(key, figures[key])


def _pico(value):
    return f"{value * 1e12:.0f}"


def drawn_parasitics(block, netlist, extracted):
    """Each lead's (inductance, resistance) from the leads step, and the extraction's wiring C on each schematic net."""
    from vilmar.lna.attribution import AttributionError, net_names, net_totals, wiring_capacitors
    from vilmar.lna.leads import LeadsError, place_leads
    from vilmar.netlist import NetlistError, read_subckt

    try:
        placed, _ = place_leads(block, read_subckt(netlist, "lna"))
        totals = net_totals(wiring_capacitors(extracted))
        names = net_names(extracted, netlist)
    except (LeadsError, AttributionError, NetlistError) as error:
        raise LayoutError(str(error)) from None
    leads = {lead.name: (lead.inductance, lead.resistance) for lead in placed}
    capacitance = {}
    for net, farads in totals.items():
        if net in names:
            capacitance[names[net]] = capacitance.get(names[net], 0.0) + farads
    return leads, capacitance


def write_report(tech, netlist, gds, report, output, picture, command, budget, extracted):
    """Write the floorplan report from the generator's leads, the built GDS, signoff's area figure and the budget."""
    from vilmar.layout.block import SPIRALS_DRAWN, lna_cell

    from vilmar.layout.lna import spiral_of
    from vilmar.lna.report import _made
    from vilmar.netlist import read_subckt

    block = lna_cell(tech, netlist)[0]
    leads, capacitance = drawn_parasitics(block, netlist, extracted)
    budgeted = measured_budget(read_budget(budget), leads, capacitance)
    schematic = read_subckt(netlist, "lna")
    outer = {name: spiral_of(tech, schematic.instance(name)).outer_diameter for name in SPIRALS_DRAWN}
    area = signoff_area(report, "lna")
    places, gaps = spiral_spacing(gds, "lna", tech)
    names = []
    for x, y, _ in places:
        nearest = min(SPIRALS_DRAWN, key=lambda name: (centre_distance(block, name, x, y)))
        names.append(nearest)
    if sorted(names) != sorted(SPIRALS_DRAWN):
        raise LayoutError(f"the spirals of {gds} ({', '.join(names)}) are not the generator's {', '.join(SPIRALS_DRAWN)}")

    lines = [
        "# LNA floorplan",
        "",
        f"![The LNA as drawn]({picture})",
        "",
        "The spirals sit in two rows about a spine of devices. Lg is turned so that both of its ports face RFIN on "
        "the left edge, where Cin1 and Cin2, M1 in its substrate-tie ring and Ls stand in one column. Ls's ground end "
        "is tied to RFIN's lower ground pin by a wide TopMetal2 strap under M1, so the input loop closes at the left "
        "edge. Ld and LL are below the spine with their ports up, and Lout is above it with its ports down, next to "
        "RFOUT on the right edge. The second stage, Cd1 and Cd2, Cbyp1 and Cbyp2 and Cout1 and Cout2 fill the spine, "
        "the mirror and the divider sit between Ld and LL above the supply pins, and Cdec sits between Lg and Lout. "
        "The wide ground is a mesh of 20 um rails and 18 um strips on Metal1 to Metal3.",
        "",
        f"The block is {area:,.0f} um2 (signoff's figure lna.area_um2), against the stretch row's 600,000 um2.",
        "",
        "## Spirals",
        "",
        None,
        "",
        "| Spiral | Centre (um) | Outer diameter (um) |",
        "|---|---|---|",
    ]
    for name, (x, y, _) in sorted(zip(names, places)):
        lines.append(f"| {name} | ({x:.1f}, {y:.1f}) | {outer[name]:.1f} |")
    close = [f"{names[first]} and {names[second]}" for first, second, gap in gaps
             if gap < min(outer[names[first]], outer[names[second]]) - tech.grid]
    lines[lines.index(None)] = ("Every pair of spirals keeps its metal at least one outer diameter of the smaller one "
                                "apart." if not close else f"These pairs are closer than one outer diameter of the "
                                f"smaller spiral: {', '.join(close)}.")
    lines += ["", "The gap is measured between all TopMetal2 inside the two markers, the lead stubs included.", "",
              "| Pair | Gap between the metal (um) | Least (um) |", "|---|---|---|"]
    for first, second, gap in gaps:
        least = min(outer[names[first]], outer[names[second]])
        lines.append(f"| {names[first]} and {names[second]} | {gap:.1f} | {least:.1f} |")

    lines += [
        "",
        "## Leads",
        "",
        "Each lead is listed with its drawn length and width and a hand estimate: the partial self-inductance of "
        "each straight piece on its own (the exact bar formula, so mutual inductance is left out), the DC "
        "resistance from the nominal sheet resistance of the kit's Magic extraction file, and for TopMetal2 the "
        "capacitance to the substrate from its area and fringe values. `reports/lna_leads.md` puts the same leads "
        "into the extracted netlist and runs the benches on it.",
        "",
        "| Lead | Layer | Width (um) | Length (um) | L (pH) | R (ohm) | C (fF) |",
        "|---|---|---|---|---|---|---|",
    ]
    for lead, pieces in block.leads.items():
        length, inductance, resistance, capacitance = estimate(pieces)
        layers = sorted({layer for layer, _, _ in pieces})
        widths = sorted({width for _, width, _ in pieces})
        shown = f"{capacitance * 1e15:.1f}" if all(layer.endswith("TopMetal2") for layer in layers) else "not estimated"
        lines.append(f"| {lead} | {', '.join(layers)} | {', '.join(f'{w:g}' for w in widths)} | {length:.0f} | "
                     f"{_pico(inductance)} | {resistance:.3f} | {shown} |")
    lines += [
        "",
        "M1's source bus is counted over half its length, because the fingers feed it evenly, and its gate strap over a "
        "third of its length, because it is fed from one end and the fingers draw along it. The poly of each finger "
        "is left out. The leads step splits the source bus by finger group and takes the gate strap as a third of its "
        "whole length.",
        "",
        "## Budget",
        "",
        "The budget is the one of `reports/lna_budget.md`, split from the refined schematic's margins at the three "
        "corners and the four crossings. Each entry stands beside what the drawn block has of it: the sum of its "
        "leads as the leads step computes them, or Magic's wiring capacitance on its net in the own extraction. An "
        "entry is over when the drawn value passes its budget.",
        "",
        "| Entry | Quantity | Budget | Drawn | Measured as | Over |",
        "|---|---|---|---|---|---|",
        *[f"| {entry} | {quantity} | {value:g} {unit} | "
          f"{'see the returns netlist' if drawn is None else f'{drawn:.3g} {unit}'} | {source} | "
          f"{'not one figure' if drawn is None else ('over' if drawn > value else 'within')} |"
          for entry, quantity, unit, value, drawn, source in budgeted],
        "",
        "Over: " + (", ".join(f"{entry} {quantity}" for entry, quantity, _, value, drawn, _ in budgeted
                             if drawn is not None and drawn > value) or "none") + ". The ground shared by the input "
        "loop and the output stage is not one element on the drawn block. The returns netlist models the wide ground "
        "piece by piece, and `reports/lna_leads.md` names the piece that costs each row there.",
        "",
        f"Written at {_made()} by `{command}` from the built layout, signoff's report, the leads step, the own "
        "extraction and the budget table.",
        "",
    ]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines))
    return Path(output)


def centre_distance(block, name, x, y):
    x0, y0, x1, y1 = block.edges(name, "BOX")
    return math.hypot((x0 + x1) / 2 - x, (y0 + y1) / 2 - y)
