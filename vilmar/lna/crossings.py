"""The LNA's crossings on the extracted, leads and returns netlists"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from vilmar.kit import CORNERS, CROSSINGS
from vilmar.lna import evaluate, mapping
from vilmar.lna.leads import LeadsError
from vilmar.lna.leads_report import BIASES, Variant, cells_of, simulate
from vilmar.lna.report import _made
from vilmar.lna.spacemap import MappingError

NETLISTS = ("extracted", "leads", "returns")
LABELS = {"extracted": "as extracted", "leads": "with leads", "returns": "with leads and returns"}
TWO_TONE = "ss_cold"


class CrossingsError(LeadsError):
    """A netlist, a bench's figure or a row is missing or garbled, so the crossings cannot be judged."""


@dataclass(frozen=True)
class Judged:
    """A row of the sizing held at some crossings and IBIAS ends, with its bench and printed figure."""

    row: object
    bench: str
    key: str
    unit: str
    corners: tuple
    biases: tuple

    @property
    def name(self):
        return self.row.name

    def met(self, value):
        return self.row.margin(value) >= 0


def units(limits):
    """The unit of each row of the locked limits."""
    try:
        specs = tomllib.loads(Path(limits).read_text())["spec"]
        return {spec["name"]: spec.get("unit", "") for spec in specs}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CrossingsError(f"cannot read the units of {limits}: {error}") from None


def judged_rows(targets, limits):
    """The sizing's crossing rows at the IBIAS ends where it judges each, and its two-tone row at ss_cold.

    Match, gain, noise and mu are held at both ends of the bias range, as the schematic crossings show them; the
    supply current at its top, where its row is defined.
    """
    rows = {row.name: row for row in mapping.rows(targets)}
    unit = units(limits)
    # take the crossing rows
    found = []
    for name in ("s11", "s21", "nf", "mu", "idd"):
        bench, key = mapping.BENCHED[name]
        biases = (evaluate.SUPPLY_BIAS,) if name == "idd" else BIASES
        found.append(Judged(rows[f"{name}_x"], bench, key, unit.get(name, ""), CROSSINGS, biases))
    # add the two-tone row
    bench, key = mapping.BENCHED["iip3"]
    found.append(Judged(rows["iip3"], bench, key, unit.get("iip3", ""), (TWO_TONE,), BIASES))
    return found


def points(judged):
    """Every (bench, corner, ibias) run that the judged rows need, in order."""
    found = []
    for item in judged:
        for corner in item.corners:
            for ibias in item.biases:
                if (item.bench, corner, ibias) not in found:
                    found.append((item.bench, corner, ibias))
    return found


def variants(extracted, leads, returns):
    """The three netlists' lna in simulation form; a missing netlist is an error."""
    paths = dict(zip(NETLISTS, (Path(extracted), Path(leads), Path(returns))))
    # refuse a missing netlist
    for name, path in paths.items():
        if not path.is_file():
            raise CrossingsError(f"no {name} netlist {path}")
    return [Variant(name, cells_of(path, LABELS[name], name == "returns"), returns=name == "returns")
            for name, path in paths.items()]


def figure(variant, item, corner, ibias):
    """One row's figure on one netlist at one point; a missing or non-finite one is an error."""
    found = variant.figures.get((item.bench, corner, ibias))
    if found is None:
        raise CrossingsError(f"the {item.bench} bench has no result at {corner} with IBIAS {ibias} on the "
                             f"{variant.name} netlist")
    # refuse a missing or non-finite figure
    value = found.get(item.key)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingsError(f"the {item.bench} bench gave {item.key} = {value!r} at {corner} with IBIAS {ibias} "
                             f"on the {variant.name} netlist")
    return float(value)


def table(judged, ran):
    """One line a row, crossing and IBIAS end: (judged row, corner, ibias, {netlist: value})."""
    by_name = {variant.name: variant for variant in ran}
    # check every netlist ran
    missing = [name for name in NETLISTS if name not in by_name]
    if missing:
        raise CrossingsError(f"no runs of the {', '.join(missing)} netlist")
    lines = []
    for item in judged:
        for corner in item.corners:
            for ibias in item.biases:
                values = {name: figure(by_name[name], item, corner, ibias) for name in NETLISTS}
                lines.append((item, corner, ibias, values))
    return lines


def misses(lines):
    """Every row missed, as (judged row, corner, ibias, netlist, value)."""
    return [(item, corner, ibias, name, values[name]) for item, corner, ibias, values in lines for name in NETLISTS
            if not item.met(values[name])]


def worst(lines):
    """Each row's worst point on each netlist: {(row, netlist): (value, corner, ibias)}."""
    found = {}
    for item in dict.fromkeys(line[0] for line in lines):
        for name in NETLISTS:
            values = {(corner, ibias): values[name] for line_item, corner, ibias, values in lines
                      if line_item is item}
            try:
                corner, ibias = item.row.worst(values)
            except MappingError as error:
                raise CrossingsError(str(error)) from None
            found[(item.name, name)] = (values[(corner, ibias)], corner, ibias)
    return found


def run(extracted, leads, returns, targets, limits, folder, jobs=4, report=print):
    """Run the benches on the three netlists and judge the crossing rows."""
    # find the rows and runs
    judged = judged_rows(targets, limits)
    ran = variants(extracted, leads, returns)
    needed = points(judged)
    report(f"{len(needed)} runs on each of {extracted}, {leads} and {returns}, {jobs} at once")
    # run the benches
    simulate(ran, {variant.name: needed for variant in ran}, folder, jobs, report)
    return table(judged, ran)


def _number(value, unit):
    return f"{value:.3f}" + (f" {unit}" if unit else "")


def _limit(item):
    return f"{item.row.sense} {item.row.limit:g}" + (f" {item.unit}" if item.unit else "")


def _bias(ibias):
    return ibias.replace("u", " uA")


def write_report(lines, output, command, paths):
    """reports/lna_crossings_layout.md."""
    extracted, leads, returns = paths
    missed = misses(lines)
    worst_points = worst(lines)
    text = [
        "# LNA crossings on the layout",
        "",
        f"This report is generated by `{command}` at {_made()}; do not edit it by hand. It runs the sp and noise "
        f"benches at the four crossings of the plan with IBIAS at 90 and 110 uA, the dc bench at each crossing "
        f"with IBIAS at 110 uA and VDD at 1.2 V, and the iip3 bench at {TWO_TONE} with IBIAS at 90 and 110 uA, on "
        f"the extracted netlist ({extracted}), the leads netlist ({leads}) and the returns netlist ({returns}). "
        "You make it again with `make crossings` whenever the layout, the extraction or the leads change.",
        "",
        "| Crossing | MOS | Resistor and capacitor | VDD | Temperature |",
        "|---|---|---|---|---|",
    ]
    for name in CROSSINGS:
        info = CORNERS[name]
        text.append(f"| {name} | {info.mos} | {info.res}, {info.cap} | {info.vdd:g} V | {info.temp:g} C |")
    # list every figure
    text += [
        "",
        "## Figures",
        "",
        "The rows and limits are the sizing's crossing rows, which are the locked limits of the specification: "
        "S11, S21, NF and mu at both ends of the bias range, the supply current at its top, and IIP3 at "
        f"{TWO_TONE}. Each figure is measured as signoff's post scripts do, so S11, S21 and mu are the worse of the "
        "single-pi and ladder spirals, where the schematic crossings (LNA at the corner crossings) take the "
        "single pi alone. A figure past its limit is marked missed.",
        "",
        "| Row | Crossing | IBIAS | Limit | Extracted | With leads | With leads and returns |",
        "|---|---|---|---|---|---|---|",
    ]
    for item, corner, ibias, values in lines:
        cells = [f"{_number(values[name], item.unit)}{'' if item.met(values[name]) else ' (missed)'}"
                 for name in NETLISTS]
        text.append(f"| {item.name} | {corner} | {_bias(ibias)} | {_limit(item)} | {' | '.join(cells)} |")
    # give each row's worst point
    text += [
        "",
        "## Worst point of each row",
        "",
        "| Row | Limit | Extracted | With leads | With leads and returns |",
        "|---|---|---|---|---|",
    ]
    for item in dict.fromkeys(line[0] for line in lines):
        cells = []
        for name in NETLISTS:
            value, corner, ibias = worst_points[(item.name, name)]
            cells.append(f"{_number(value, item.unit)} at {corner}, {_bias(ibias)}, margin "
                         f"{item.row.margin(value):+.3f}")
        text.append(f"| {item.name} | {_limit(item)} | {' | '.join(cells)} |")
    # list the misses
    text += ["", "## Rows missed", ""]
    if not missed:
        text += ["No row is missed at any crossing and IBIAS end on any of the three netlists.", ""]
    else:
        text += [
            f"{len(missed)} figures miss their row's limit:",
            "",
            "| Row | Crossing | IBIAS | Netlist | Figure | Limit |",
            "|---|---|---|---|---|---|",
        ]
        for item, corner, ibias, name, value in missed:
            text.append(f"| {item.name} | {corner} | {_bias(ibias)} | {LABELS[name]} | {_number(value, item.unit)} | "
                        f"{_limit(item)} |")
        text.append("")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(text))
    return Path(output), missed
