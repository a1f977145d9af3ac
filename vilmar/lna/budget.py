"""LNA parasitic budget"""

import csv
import hashlib
import math
import shutil
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from vilmar.kit import CORNERS, CROSSINGS, Kit
from vilmar.lna import evaluate
from vilmar.lna.mapping import BIASES, TWO_TONE_CORNERS
from vilmar.lna.report import _made
from vilmar.measure import MeasureError
from vilmar.measure import iip3 as iip3_measure
from vilmar.measure import noise as noise_measure
from vilmar.measure import operating, sparams
from vilmar.s11check import CheckError, simulation_form
from vilmar.spice import SpiceError, run

LIMITS = Path("signoff/lna.limits.toml")

# each judged row with its bench and printed figure
ROWS = {"s11": ("sp", "s11_max_db"), "s21": ("sp", "s21_min_db"), "nf": ("noise", "nf_max_db"),
        "mu": ("sp", "mu_min"), "iip3": ("iip3", "iip3_dbm")}

# the row's unit and the digits it is shown with
SHOWN = {"s11": ("dB", 3), "s21": ("dB", 3), "nf": ("dB", 3), "mu": ("", 4), "iip3": ("dBm", 3)}

# element kinds, with the unit and scale a budget is written in
KINDS = {"L": ("inductance", "pH", 1e-12), "R": ("resistance", "ohm", 1.0), "C": ("capacitance", "fF", 1e-15)}

IBIASES = tuple(f"{ibias * 1e6:.0f}u" for ibias in BIASES)


class BudgetError(RuntimeError):
    """A budget run could not be made or read, so it gives no budget."""


@dataclass(frozen=True)
class Entry:
    name: str
    path: str
    placement: str
    where: tuple
    quantities: tuple


# The plan's starting budget, each entry with where it goes into the netlist and, for each element kind,
# (starting figure, sensitivity step) in SI units. A lead sits on the spiral's port toward the active device.
ENTRIES = (
    Entry("ground", "Ground shared by the input loop and the output stage",
          "L from the VSS port to the internal ground of both stages", ("port", "VSS"),
          (("L", 10e-12, 2e-12),)),
    Entry("source", "M1's source path (Ls's leads, its return, the source strap, the vias)",
          "L and R in series from M1's source to s1 (Ls)", ("terminal", "M1", "s1"),
          (("L", 25e-12, 5e-12), ("R", 0.3, 0.1))),
    Entry("gate", "M1's gate resistance (strap and Lg's lead)",
          "R in series from M1's gate to g", ("terminal", "M1", "g"),
          (("R", 2.0, 0.5),)),
    Entry("lead_Lg", "Lg's leads", "L and R in series from Lg's port g to g", ("terminal", "Lg", "g"),
          (("L", 50e-12, 10e-12), ("R", 0.3, 0.1))),
    Entry("lead_Ld", "Ld's leads", "L and R in series from Ld's port x to x", ("terminal", "Ld", "x"),
          (("L", 50e-12, 10e-12), ("R", 0.3, 0.1))),
    Entry("lead_LL", "LL's leads", "L and R in series from LL's port o to o", ("terminal", "LL", "o"),
          (("L", 50e-12, 10e-12), ("R", 0.3, 0.1))),
    Entry("lead_Lout", "Lout's leads", "L and R in series from Lout's port o2 to o2", ("terminal", "Lout", "o2"),
          (("L", 50e-12, 10e-12), ("R", 0.3, 0.1))),
    Entry("cap_x", "Capacitance on x", "C from x to the internal ground", ("shunt", "x"), (("C", 20e-15, 5e-15),)),
    Entry("cap_g2", "Capacitance on g2", "C from g2 to the internal ground", ("shunt", "g2"),
          (("C", 20e-15, 5e-15),)),
    Entry("cap_o", "Capacitance on o", "C from o to the internal ground", ("shunt", "o"), (("C", 20e-15, 5e-15),)),
    Entry("cap_o2", "Capacitance on o2", "C from o2 to the internal ground", ("shunt", "o2"),
          (("C", 20e-15, 5e-15),)),
    Entry("cap_RFOUT", "Capacitance on RFOUT", "C from RFOUT to the internal ground", ("shunt", "RFOUT"),
          (("C", 20e-15, 5e-15),)),
    Entry("cap_a", "Capacitance on a", "C from a to the internal ground", ("shunt", "a"), (("C", 5e-15, 1e-15),)),
    Entry("cap_g", "Capacitance on g", "C from g to the internal ground", ("shunt", "g"), (("C", 5e-15, 1e-15),)),
    Entry("vdd", "VDD feed without a VDD to VSS capacitor", "L from the VDD port to the internal supply",
          ("port", "VDD"), (("L", 100e-12, 20e-12),)),
)


@dataclass(frozen=True)
class Quantity:
    entry: str
    kind: str
    start: float
    step: float

    @property
    def key(self):
        return f"{self.entry}.{self.kind}"


def quantities(entries=ENTRIES):
    return [Quantity(entry.name, kind, start, step) for entry in entries for kind, start, step in entry.quantities]


@dataclass
class Line:
    name: str
    nets: list
    rest: list

    def text(self):
        return " ".join([self.name, *self.nets, *self.rest])


def _parse(cells):
    """The ports and instance lines of a subcircuit in simulation form."""
    lines = [line for line in cells.splitlines() if line.strip() and not line.startswith("*")]
    if len(lines) < 2 or lines[0].split()[0].lower() != ".subckt" or lines[-1].split()[0].lower() != ".ends":
        raise BudgetError("the block is not one .subckt ... .ends")
    ports = lines[0].split()[2:]
    parsed = []
    for line in lines[1:-1]:
        words = line.split()
        named = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if named < 3:
            raise BudgetError(f"cannot read instance line {line!r}")
        parsed.append(Line(words[0], words[1:named - 1], words[named - 1:]))
    return ports, parsed


def _find(lines, name):
    """An instance line by its schematic name, with or without the netlister's prefixes."""
    wanted = {name.upper(), f"X{name}".upper(), f"{name[0]}{name}".upper(), f"X{name[0]}{name}".upper()}
    found = [line for line in lines if line.name.upper() in wanted]
    if len(found) != 1:
        raise BudgetError(f"the block has {len(found)} instances named {name}, not one")
    return found[0]


def _number(value):
    return f"{value:.6g}"


def _series(entry, kinds, start, end):
    """Elements of kinds L, then R, in series from start to end, for those with a value."""
    placed = [(kind, value) for kind, value in kinds if value > 0]
    elements = []
    for index, (kind, value) in enumerate(placed):
        after = end if index == len(placed) - 1 else f"{start}_mid"
        elements.append(Line(f"{kind}budget_{entry}", [start, after], [_number(value)]))
        start = after
    return elements


def place(cells, values, entries=ENTRIES):
    """The block in simulation form with every entry's values (SI, by quantity key) put in."""
    ports, lines = _parse(cells)
    nets = {net.upper() for line in lines for net in line.nets} | {port.upper() for port in ports}
    known = {quantity.key for quantity in quantities(entries)}
    unknown = sorted(set(values) - known)
    if unknown:
        raise BudgetError(f"no budget entry for {', '.join(unknown)}")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise BudgetError(f"{key} = {value!r} is not a value to put into the netlist")

    # series and shunt elements first, so that a port split moves them with the rest
    added, splits = [], []
    for entry in entries:
        kinds = [(kind, values.get(f"{entry.name}.{kind}", 0.0)) for kind, _, _ in entry.quantities]
        if not any(value > 0 for _, value in kinds):
            continue
        how, *where = entry.where
        if how == "port":
            splits.append((entry, kinds, where[0]))
            continue
        net = where[-1]
        if net.upper() not in nets:
            raise BudgetError(f"entry {entry.name}: the block has no net {net}")
        if how == "shunt":
            added.append(Line(f"Cbudget_{entry.name}", [net, "VSS"], [_number(kinds[0][1])]))
            continue
        line = _find(lines, where[0])
        on = [index for index, terminal in enumerate(line.nets) if terminal.upper() == net.upper()]
        if len(on) != 1:
            raise BudgetError(f"entry {entry.name}: {line.name} has {len(on)} terminals on {net}, not one")
        inner = f"{net}_{entry.name}"
        if inner.upper() in nets:
            raise BudgetError(f"entry {entry.name}: the net {inner} is taken")
        line.nets[on[0]] = inner
        added += _series(entry.name, kinds, inner, net)

    # split each port, every terminal moving to the inner net
    lines += added
    for entry, kinds, port in splits:
        if port.upper() not in {name.upper() for name in ports}:
            raise BudgetError(f"entry {entry.name}: the block has no port {port}")
        inner = f"{port.lower()}_inner"
        if inner.upper() in nets:
            raise BudgetError(f"entry {entry.name}: the net {inner} is taken")
        for line in lines:
            line.nets = [inner if net.upper() == port.upper() else net for net in line.nets]
        lines += _series(entry.name, kinds, port, inner)
    body = [f".subckt lna {' '.join(ports)}", *(line.text() for line in lines), ".ends"]
    return "\n".join(body) + "\n"


def limits(path=LIMITS):
    """Sense and limit of each judged row from the locked limits; a crossing row has the same limit."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise BudgetError(f"cannot read the rows of {path}: {error}") from None
    found = {}
    for row in rows:
        if row.get("name") in ROWS:
            senses = [sense for sense in ("min", "max") if sense in row]
            if len(senses) != 1:
                raise BudgetError(f"row {row['name']} of {path} has no single min or max")
            found[row["name"]] = (senses[0], float(row[senses[0]]))
    if set(found) != set(ROWS):
        raise BudgetError(f"{path} lacks the rows {', '.join(sorted(set(ROWS) - set(found)))}")
    return found


def margin(sense, limit, value):
    return limit - value if sense == "max" else value - limit


def points():
    """Every bench run of one variant as (bench, corner, ibias)."""
    found = []
    for corner in CORNERS:
        for ibias in IBIASES:
            found += [("sp", corner, ibias), ("noise", corner, ibias)]
            if corner in TWO_TONE_CORNERS:
                found.append(("iip3", corner, ibias))
    return found


def judged():
    """Every (row, corner) that is judged, with its IBIAS values."""
    return {(row, corner): IBIASES for row in ROWS for corner in CORNERS
            if row != "iip3" or corner in TWO_TONE_CORNERS}


def measure(bench, folder, corner):
    """A finished run's figures, refused where a file is missing or garbled or the operating point is false."""
    folder = Path(folder)
    try:
        if bench == "sp":
            return sparams.worse(sparams.measure_models(folder))[0]
        operating.check_rails(folder / operating.FILE)
        if bench == "noise":
            return noise_measure.figures(folder / "noise.raw", expected_celsius=CORNERS[corner].temp)
        if bench == "iip3":
            return iip3_measure.measure(folder / "iip3.raw", folder / "tones.txt")
    except MeasureError as error:
        raise BudgetError(f"{bench} in {folder}: {error}") from None
    raise BudgetError(f"no bench {bench}")


def _figures(measured, where):
    """Each judged row's figure at each point from the runs' figures."""
    figures = {}
    for (row, corner), ibiases in judged().items():
        bench, figure = ROWS[row]
        for ibias in ibiases:
            value = measured.get((bench, corner, ibias), {}).get(figure)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BudgetError(f"{where}: no {bench}.{figure} at {corner} with IBIAS {ibias}A")
            figures[(row, corner, ibias)] = float(value)
    return figures


def simulate(name, cells, folder, jobs=3, report=print):
    """Every bench run of one variant in its own folder, one ngspice thread a run, and its rows' figures."""
    where = Path(folder) / name
    if where.exists():
        shutil.rmtree(where)
    where.mkdir(parents=True)
    written = where / "lna.spice"
    written.write_text(f"* lna, {name}, written by vilmar budget\n{cells}")

    def one(item):
        bench, corner, ibias = item
        deck = evaluate.deck(bench, written.resolve(), corner, ibias)
        if "set num_threads=1" not in deck:
            raise BudgetError(f"the {bench} bench deck does not set num_threads=1")
        run_folder = where / f"{bench}_{corner}_{ibias}"
        try:
            run(deck, run_folder, name=f"{bench}.sp", kit=Kit())
        except SpiceError as error:
            raise BudgetError(str(error)) from None
        return item, measure(bench, run_folder, corner)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        measured = dict(pool.map(one, points()))
    figures = _figures(measured, where)
    report(f"{name}: {len(measured)} runs")
    return figures


@dataclass
class Allowance:
    value: float
    row: str = ""
    corner: str = ""

    @property
    def capped(self):
        return not self.row


def costs(nominal, stepped, steps, rows):
    """Each quantity's cost per unit at each judged (row, corner), the worst over IBIAS, positive where it hurts."""
    found = {}
    for key, figures in stepped.items():
        found[key] = {}
        for (row, corner), ibiases in judged().items():
            sense, limit = rows[row]
            lost = [margin(sense, limit, nominal[(row, corner, ibias)])
                    - margin(sense, limit, figures[(row, corner, ibias)]) for ibias in ibiases]
            found[key][(row, corner)] = max(lost) / steps[key]
    return found


def margins(figures, rows):
    """Each judged (row, corner)'s margin at its worst IBIAS."""
    return {(row, corner): min(margin(*rows[row], figures[(row, corner, ibias)]) for ibias in ibiases)
            for (row, corner), ibiases in judged().items()}


def shares(room, costs_here, starts):
    """Each hurting quantity's share of one row's margin at one corner, in the row's unit.

    A quantity whose starting figure costs less than an equal share gets just that cost, and the rest is shared
    equally by the others. No margin gives every share zero.
    """
    left = max(room, 0.0)
    waiting = sorted((starts[key] * cost, key) for key, cost in costs_here.items() if cost > 0)
    given = {}
    while waiting:
        share = left / len(waiting)
        need, key = waiting[0]
        if need > share:
            given.update((other, share) for _, other in waiting)
            break
        given[key] = need
        left -= need
        waiting.pop(0)
    return given


def split(row_margins, quantity_costs, starts):
    """Each quantity's budget: its share of every row's margin divided by its cost, the least over rows and corners,
    and never above the plan's starting figure.
    """
    if set(quantity_costs) != set(starts):
        raise BudgetError("the costs and the starting figures name different quantities")
    for key, values in quantity_costs.items():
        for place, cost in values.items():
            if isinstance(cost, bool) or not isinstance(cost, (int, float)) or not math.isfinite(cost):
                raise BudgetError(f"the cost of {key} at {place} is not a number")
            if place not in row_margins:
                raise BudgetError(f"the cost of {key} names {place}, which has no margin")
    found = {key: Allowance(starts[key]) for key in sorted(starts)}
    for place in sorted(row_margins):
        room = row_margins[place]
        if not isinstance(room, (int, float)) or not math.isfinite(room):
            raise BudgetError(f"the margin at {place} is not a number")
        here = {key: values[place] for key, values in quantity_costs.items() if place in values}
        for key, share in shares(room, here, starts).items():
            # a quantity given all its starting figure needs keeps that figure
            if share >= starts[key] * here[key]:
                continue
            value = share / here[key]
            if value < found[key].value:
                found[key] = Allowance(value, *place)
    return found


def unmet(row_margins):
    """The (row, corner) places with no margin left, in order."""
    return sorted(place for place, room in row_margins.items() if room <= 0)


@dataclass
class Sweep:
    rows: dict
    nominal: dict
    stepped: dict
    costs: dict
    margins: dict
    budget: dict
    confirmed: dict
    seconds: dict
    runs: int


def sweep(netlist, folder, jobs=3, report=print):
    """The schematic, each quantity at its step, then every quantity at its budget at once."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BudgetError(f"no netlist {netlist}")
    for bench in {bench for bench, _, _ in points()}:
        if not (evaluate.DECKS / f"{bench}.spice").is_file():
            raise BudgetError(f"no bench deck {evaluate.DECKS / bench}.spice; run make benches")
    if jobs < 1:
        raise BudgetError(f"{jobs} runs at once; at least one is needed")
    try:
        cells = simulation_form(netlist)
    except CheckError as error:
        raise BudgetError(str(error)) from None
    rows = limits()
    every = quantities()
    seconds = {}

    # the schematic and each quantity alone
    started = time.perf_counter()
    report(f"{len(every) + 1} variants of {len(points())} runs each in {folder}, {jobs} at once")
    nominal = simulate("schematic", place(cells, {}), folder, jobs, report)
    stepped = {quantity.key: simulate(quantity.key, place(cells, {quantity.key: quantity.step}), folder, jobs, report)
               for quantity in every}
    seconds["sensitivities"] = time.perf_counter() - started

    # split the margins
    quantity_costs = costs(nominal, stepped, {quantity.key: quantity.step for quantity in every}, rows)
    row_margins = margins(nominal, rows)
    budget = split(row_margins, quantity_costs, {quantity.key: quantity.start for quantity in every})
    for place_ in unmet(row_margins):
        report(f"{place_[0]} at {place_[1]} has no margin ({row_margins[place_]:+.4f}); its entries get zero from it")

    # every quantity at its budget at once
    started = time.perf_counter()
    confirmed = simulate("budget", place(cells, {key: allowance.value for key, allowance in budget.items()}), folder,
                         jobs, report)
    seconds["confirmation"] = time.perf_counter() - started
    return Sweep(rows, nominal, stepped, quantity_costs, row_margins, budget, confirmed, seconds,
                 (len(every) + 2) * len(points()))


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def _shown(key, value):
    entry, kind = key.split(".")
    _, unit, scale = KINDS[kind]
    return f"{value / scale:.3g} {unit}"


def _where(corner):
    return f"{corner} (crossing)" if corner in CROSSINGS else corner


def write_table(result, output):
    """The budget as entry, quantity, unit and value, for the floorplan report."""
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    with Path(output).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["entry", "quantity", "unit", "budget"])
        for quantity in quantities():
            name, unit, scale = KINDS[quantity.kind]
            writer.writerow([quantity.entry, name, unit, f"{result.budget[quantity.key].value / scale:.4g}"])
    return Path(output)


def write_report(result, netlist, folder, output, command):
    """The budget, the margins and sensitivities behind it and the confirming run as a markdown report."""
    rows, every = result.rows, quantities()
    entries = {entry.name: entry for entry in ENTRIES}
    short = unmet(result.margins)
    text = [
        "# LNA parasitic budget",
        "",
        f"Generated by `{command}` at {_made()} from {netlist} (sha256 {_digest(netlist)}). Do not edit it by hand.",
        "",
        "The budget gives the most series inductance, series resistance or capacitance that the layout may add at "
        "each RF node, strap and return path of the LNA. Each entry is put into the schematic netlist as the table "
        "says, and the schematic and every variant run the sp and noise benches at the three locked corners and the "
        f"four crossings with IBIAS of {' and '.join(ibias.replace('u', ' uA') for ibias in IBIASES)}, and the iip3 "
        f"bench at {' and '.join(TWO_TONE_CORNERS)}, one ngspice thread a run, in {folder}/.",
        "",
        "| Entry | Placed in the netlist as | Quantity | Budget | Plan's start | Bound by |",
        "|---|---|---|---|---|---|",
    ]
    for quantity in every:
        entry = entries[quantity.entry]
        allowance = result.budget[quantity.key]
        bound = ("the plan's starting figure" if allowance.capped
                 else f"{allowance.row} at {_where(allowance.corner)}")
        text.append(f"| {entry.path} | {entry.placement} | {KINDS[quantity.kind][0]} | "
                    f"{_shown(quantity.key, allowance.value)} | {_shown(quantity.key, quantity.start)} | {bound} |")
    text.append("")
    if short:
        listed = ", ".join(f"{row} at {_where(corner)} ({result.margins[(row, corner)]:+.4f})" for row, corner in short)
        text += [f"These rows have no margin left on the schematic: {listed}. Every entry that makes such a row worse "
                 "gets a budget of zero from it, so the block must be re-centred by the sizing before these entries "
                 "can have any budget.", ""]
    else:
        text += ["Every judged row has margin left on the schematic at every corner.", ""]
    text += [
        "You read the budget like this. A row's margin at a corner is its distance to the limit at the worse IBIAS. "
        "Each quantity's cost is the change of that margin per unit when the quantity alone is set to its step, "
        "the worse of the two IBIAS values. The margin is shared equally between the quantities that cost it, "
        "except that a quantity whose starting figure costs less than an equal share takes only that cost and leaves "
        "the rest to the others. Each quantity's budget is its share divided by its cost, the least over rows and "
        "corners. A budget never exceeds the plan's starting figure, because its cost was taken at a small step and "
        "says nothing about far larger values, and a quantity that costs no row gets that figure. The entries at "
        "their budgets together use at most each row's margin to first order, and the confirming run below holds "
        "them to it. A quantity bound at one corner uses less than its share elsewhere, so some margin is left over.",
        "",
        "## Margins of the schematic",
        "",
        "Limits are those of the locked specification, and a crossing is held to the same limit as a locked corner. "
        "S21 and S11 are the worse of the single-pi and ladder spiral models, as signoff takes them.",
        "",
        "| Row | Limit | " + " | ".join(_where(corner) for corner in CORNERS) + " |",
        "|---|---|" + "---|" * len(CORNERS),
    ]
    for row in ROWS:
        sense, limit = rows[row]
        unit, digits = SHOWN[row]
        cells = [f"{result.margins[(row, corner)]:+.{digits}f}" if (row, corner) in result.margins else "not run"
                 for corner in CORNERS]
        bound = f"at {'most' if sense == 'max' else 'least'} {limit:g} {unit}".rstrip()
        text.append(f"| {row} | {bound} | " + " | ".join(cells) + " |")
    text += ["", "## Sensitivities", "",
             "Each table gives a row's cost per unit of each quantity at each corner, positive where the row gets "
             "worse. A dash marks a corner where the row is not judged.", ""]
    for row in ROWS:
        unit = SHOWN[row][0] or "mu"
        text += [f"### {row}", "",
                 "| Quantity | Step | " + " | ".join(_where(corner) for corner in CORNERS) + " |",
                 "|---|---|" + "---|" * len(CORNERS)]
        for quantity in every:
            per = KINDS[quantity.kind][1]
            scale = KINDS[quantity.kind][2]
            cells = []
            for corner in CORNERS:
                cost = result.costs[quantity.key].get((row, corner))
                cells.append("-" if cost is None else f"{cost * scale:+.2e}")
            text.append(f"| {quantity.entry} {KINDS[quantity.kind][0]} ({unit}/{per}) | "
                        f"{_shown(quantity.key, quantity.step)} | " + " | ".join(cells) + " |")
        text.append("")
    text += ["## Confirming run", "",
             "Every entry at its budget at once. A row meets where its figure is within the limit at both IBIAS "
             "values.", "",
             "| Corner | IBIAS | " + " | ".join(f"{row} ({SHOWN[row][0]})" if SHOWN[row][0] else row for row in ROWS)
             + " | Meets |",
             "|---|---|" + "---|" * (len(ROWS) + 1)]
    missed = []
    for corner in CORNERS:
        for ibias in IBIASES:
            cells, meets = [], True
            for row in ROWS:
                key = (row, corner, ibias)
                if key not in result.confirmed:
                    cells.append("-")
                    continue
                value = result.confirmed[key]
                ok = margin(*rows[row], value) >= 0
                meets &= ok
                if not ok:
                    missed.append(f"{row} at {corner} with IBIAS {ibias}A")
                cells.append(f"{value:.{SHOWN[row][1]}f}" + ("" if ok else " (misses)"))
            text.append(f"| {_where(corner)} | {ibias.replace('u', ' uA')} | " + " | ".join(cells) +
                        f" | {'yes' if meets else 'no'} |")
    left = margins(result.confirmed, rows)
    text += ["", "| Row | Least margin left | Where |", "|---|---|---|"]
    for row in ROWS:
        place_ = min((place_ for place_ in left if place_[0] == row), key=lambda place_: left[place_])
        text.append(f"| {row} | {left[place_]:+.{SHOWN[row][1]}f} | {_where(place_[1])} |")
    text.append("")
    text.append("Every row still meets with every entry at its budget." if not missed
                else f"With every entry at its budget these miss: {', '.join(missed)}.")
    text += [
        "",
        "## Not run",
        "",
        "- The supply current row, a DC figure at 1.2 V that series inductance and shunt capacitance do not move. "
        "The budget's series resistances were not run against it.",
        f"- The two-tone bench at {', '.join(corner for corner in CORNERS if corner not in TWO_TONE_CORNERS)}, "
        "because the sizing judges the IIP3 row at slow and ss_cold only and it binds there.",
        "- IBIAS of 100 uA, which lies between the two ends that are run.",
        "- The mismatch row and the stretch rows.",
        "",
        f"The sweep ran {result.runs} bench runs: {result.seconds['sensitivities']:.0f} s for the schematic and the "
        f"{len(every)} quantities at their steps, {result.seconds['confirmation']:.0f} s for the confirming run.",
        "",
    ]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(text))
    return missed
