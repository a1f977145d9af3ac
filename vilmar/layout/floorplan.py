"""LNA floorplan report."""

import itertools
import json
import math
from pathlib import Path

import klayout.db as kdb

from vilmar.layout.tech import LayoutError
from vilmar.leads.inductance import THICKNESS, bar_inductance, positive
from vilmar.leads.inductance import resistance as bar_resistance
from vilmar.spiral import TM2_AREA_CAP, TM2_FRINGE_CAP

# the plan's starting budget (Floorplan section), as (entry, limit, unit) for each lead the generator names
BUDGET = {
    "a: Cin to Lg": ("Lg's leads; capacitance on a", "50 pH, 0.3 ohm; 5 fF"),
    "g: M1 to Lg": ("Lg's leads and M1's gate resistance; capacitance on g", "50 pH, 2 ohm; 5 fF"),
    "s1: M1's source to Ls": ("M1's source path", "25 pH and 0.3 ohm in all"),
    "M1's source bus": ("M1's source path", "25 pH and 0.3 ohm in all"),
    "M1's gate strap": ("M1's gate resistance", "2 ohm with the gate wire"),
    "Ls to RFIN's ground pin": ("M1's source path (Ls's return)", "25 pH and 0.3 ohm in all"),
    "x: M1 to Ld": ("Ld's leads; capacitance on x", "50 pH, 0.3 ohm; 20 fF"),
    "x: to Cd1 and Cd2": ("capacitance on x", "20 fF"),
    "y: Ld to M2's sources": ("Ld's leads", "50 pH, 0.3 ohm"),
    "g2: Cd to M2": ("capacitance on g2", "20 fF"),
    "o: M3 to Cout": ("LL's leads; capacitance on o", "50 pH, 0.3 ohm; 20 fF"),
    "o: LL to the o wire": ("LL's leads; capacitance on o", "50 pH, 0.3 ohm; 20 fF"),
    "o2: Cout to Lout": ("Lout's leads; capacitance on o2", "50 pH, 0.3 ohm; 20 fF"),
    "RFOUT: Lout to the pin": ("Lout's leads; capacitance on RFOUT", "50 pH, 0.3 ohm; 20 fF"),
    "VDD: the pin to LL": ("VDD feed", "100 pH"),
}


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
        inductance += bar_inductance(piece, width, THICKNESS[metal])
        resistance += bar_resistance(piece, width, metal)
        if metal == "TopMetal2":
            capacitance += bar_capacitance(piece, width)
    return length, inductance, resistance, capacitance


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


def write_report(tech, netlist, gds, report, output, picture, command):
    """Write the floorplan report from the generator's leads, the built GDS and signoff's area figure."""
    from vilmar.layout.block import SPIRALS_DRAWN, lna_cell

    from vilmar.layout.lna import spiral_of
    from vilmar.lna.report import _made
    from vilmar.netlist import read_subckt

    block = lna_cell(tech, netlist)[0]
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
        "Each lead is listed with its drawn length and width and a hand estimate: the partial self-inductance of a "
        "straight bar (Grover's formula, each straight piece on its own, so mutual inductance is left out), the DC "
        "resistance from the nominal sheet resistance of the kit's Magic extraction file, and for TopMetal2 the "
        "capacitance to the substrate from its area and fringe values. The budget is the plan's starting budget, "
        "and a lead marked over spends more than its entry on its own. The leads and returns netlist of a later step "
        "replaces these estimates.",
        "",
        "| Lead | Layer | Width (um) | Length (um) | L (pH) | R (ohm) | C (fF) | Budget entry | Budget | Over |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for lead, pieces in block.leads.items():
        length, inductance, resistance, capacitance = estimate(pieces)
        layers = sorted({layer for layer, _, _ in pieces})
        widths = sorted({width for _, width, _ in pieces})
        entry, budget = BUDGET.get(lead, ("none", ""))
        over = over_budget(budget, inductance, resistance, capacitance)
        shown = f"{capacitance * 1e15:.1f}" if all(layer.endswith("TopMetal2") for layer in layers) else "not estimated"
        lines.append(f"| {lead} | {', '.join(layers)} | {', '.join(f'{w:g}' for w in widths)} | {length:.0f} | "
                     f"{_pico(inductance)} | {resistance:.3f} | {shown} | {entry} | {budget} | {over} |")
    lines += [
        "",
        "M1's source bus is counted over half its length, because the fingers feed it evenly, and its gate strap over a "
        "third of its length, because it is fed from one end and the fingers draw along it. The poly of each finger "
        "is left out. The leads step will split both straps by finger group.",
        "",
        f"Written at {_made()} by `{command}` from the built layout and signoff's report.",
        "",
    ]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines))
    return Path(output)


def centre_distance(block, name, x, y):
    x0, y0, x1, y1 = block.edges(name, "BOX")
    return math.hypot((x0 + x1) / 2 - x, (y0 + y1) / 2 - y)


def over_budget(budget, inductance, resistance, capacitance):
    """Which of a lead's own figures pass the first number of each unit in its budget text."""
    over = []
    for text in budget.replace(";", ",").split(","):
        words = text.split()
        if len(words) < 2:
            continue
        value, unit = float(words[0]), words[1]
        if unit == "pH" and inductance * 1e12 > value:
            over.append("L")
        elif unit == "ohm" and resistance > value:
            over.append("R")
        elif unit == "fF" and capacitance * 1e15 > value:
            over.append("C")
    return ", ".join(over) if over else "no"
