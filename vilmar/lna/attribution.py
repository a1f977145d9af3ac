"""Parasitic groups behind the LNA's extracted figures"""

import hashlib
import json
import math
import re
import shutil
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from vilmar.kit import CORNERS, Kit
from vilmar.lna import evaluate
from vilmar.lna.report import _made
from vilmar.measure import MeasureError
from vilmar.measure import noise as noise_measure
from vilmar.measure import operating, sparams
from vilmar.netlist import Joined, NetlistError, read_subckt, spice_number
from vilmar.s11check import BLOCK, CheckError, simulation_form
from vilmar.spice import SpiceError, run

# the worst case of the missed S21 and NF rows, and the mismatch row's samples
CORNER = "slow"
IBIAS = "90u"
BENCHES = ("sp", "noise")
MISMATCH_CORNER = "tt"
SAMPLES = 10

# a net carrying less Magic C than this is not removed on its own
LEAST = 20e-15

# Magic names its wiring capacitors C0, C1, ...; the spirals' shunt elements are named CL1oxa and so on
WIRING = re.compile(r"C\d+", re.IGNORECASE)

# Magic names its wiring resistors R0, R1, ...; the spirals' substrate resistors are named RL1suba and so on
WIRE = re.compile(r"R\d+", re.IGNORECASE)

# the sub-node suffix that extresist puts on a net's name
SUBNODE = re.compile(r"\.[nt]\d+$")

# a net whose wiring resistors add up to less than this, in ohm, is not shorted on its own
SMALLEST = 50.0

# size parameters that a drawn device shares with its schematic device
SIZES = ("w", "l", "ng", "s", "d", "nr_r")

# the missed rows, each with the sense in which it gets worse
FIGURES = {"s21": "min", "nf": "max", "s21_mismatch": "min"}

# signoff's report on the extracted LNA, and the rows' limits
SIGNOFF = Path("build/signoff/lna/report.json")
LIMITS = Path("signoff/lna.limits.toml")

# supply and ground, whose removal takes the C of every net to them
RAILS = ("VDD", "VSS")

# drawn devices that the schematic holds too
DEVICES = ("inductor", "cap_cmim", "rppd")

# terminal names of a MOS for the net table
MOS_TERMINALS = ("drain", "gate", "source")


class AttributionError(RuntimeError):
    """An attribution run could not be made, so it names no cause."""


@dataclass
class Capacitor:
    name: str
    nets: tuple
    farads: float


@dataclass
class Resistor:
    name: str
    nets: tuple
    ohms: float


@dataclass
class Variant:
    name: str
    label: str
    cells: str
    removed: tuple = ()
    samples: int = 0
    figures: dict = field(default_factory=dict)
    group: str = "capacitance"
    seconds: float = 0.0


def _block(netlist):
    try:
        Path(netlist).read_text()
        return read_subckt(netlist, BLOCK)
    except (OSError, UnicodeDecodeError) as error:
        raise AttributionError(f"cannot read netlist {netlist}: {getattr(error, 'strerror', None) or error}") from None
    except NetlistError as error:
        raise AttributionError(str(error)) from None


def _form(netlist):
    try:
        return simulation_form(netlist)
    except CheckError as error:
        raise AttributionError(str(error)) from None


def _wiring(netlist, pattern, what, make, least_allowed):
    """Magic's wiring elements of one kind in the lna subcircuit, each made from its name, nets and value."""
    found = []
    for name, instance in _block(netlist).instances.items():
        if not pattern.fullmatch(name):
            continue
        if len(instance.nets) != 2:
            raise AttributionError(f"{netlist}: wiring {what} {name} does not join two nets")
        try:
            value = spice_number(instance.model)
        except NetlistError:
            raise AttributionError(f"{netlist}: wiring {what} {name} has no value ({instance.model!r})") from None
        if not least_allowed(value):
            raise AttributionError(f"{netlist}: wiring {what} {name} is {'negative' if value < 0 else 'not positive'}")
        found.append(make(name, tuple(instance.nets), value))
    if not found:
        kind = "C" if what == "capacitor" else "R"
        raise AttributionError(f"{netlist} holds no Magic wiring {what}, so it is no {kind} extraction")
    return found


def wiring_capacitors(netlist):
    """Magic's wiring capacitors in the lna subcircuit of an extracted netlist."""
    return _wiring(netlist, WIRING, "capacitor", Capacitor, lambda farads: farads >= 0)


def wiring_resistors(netlist):
    """Magic's wiring resistors in the lna subcircuit of an R extraction."""
    return _wiring(netlist, WIRE, "resistor", Resistor, lambda ohms: ohms > 0)


def resistance_nets(resistors):
    """Each Magic net's wiring resistors, as the names and the summed ohms of one joined network."""
    joined = Joined()
    for resistor in resistors:
        joined.join(resistor.nets[0], resistor.nets[1])
    nets = {}
    for resistor in resistors:
        root = joined.find(resistor.nets[0])
        names, ohms, nodes = nets.get(root, ((), 0.0, set()))
        nets[root] = (names + (resistor.name,), ohms + resistor.ohms, nodes | set(resistor.nets))

    # name each network by the net its sub-nodes belong to
    named = {}
    for names, ohms, nodes in nets.values():
        bases = sorted({SUBNODE.sub("", node) for node in nodes}, key=lambda base: (len(base), base))
        if bases[0] in named:
            raise AttributionError(f"the wiring of net {bases[0]} falls into two networks")
        named[bases[0]] = (names, ohms)
    return named


def _ends(words):
    """Positions of the nets in a line of the simulation form: R and C carry a value, a call its model last."""
    if words[0][0].upper() in "RC":
        return range(1, 3)
    model = max(index for index, word in enumerate(words) if "=" not in word)
    return range(1, model)


def shorted(netlist, names):
    """The R extraction in simulation form with the named wiring resistors shorted.

    Their ends become one node, a port where the network holds one, and a capacitor left with both ends on one node
    is dropped.
    """
    wanted = {name.upper() for name in names}
    others = sorted(name for name in wanted if not WIRE.fullmatch(name))
    if others:
        raise AttributionError(f"{', '.join(others)} are no Magic wiring resistors, so they stay")
    lines = _form(netlist).splitlines()
    ports = set(lines[0].split()[2:])
    joined = Joined()

    # join the ends of each shorted resistor, keeping a port or the plainest name
    dropped = set()
    for line in lines[1:-1]:
        words = line.split()
        if words[0].upper() not in wanted:
            continue
        dropped.add(words[0].upper())
        one, two = joined.find(words[1]), joined.find(words[2])
        if one != two:
            keep = min((one, two), key=lambda node: (node not in ports, bool(SUBNODE.search(node)), len(node), node))
            joined.join(two if keep == one else one, keep)
    missing = wanted - dropped
    if missing:
        raise AttributionError(f"{netlist} has no resistor {', '.join(sorted(missing)[:3])} to short")

    # rename every element's nets
    kept = [lines[0]]
    for line in lines[1:-1]:
        words = line.split()
        if words[0].upper() in wanted:
            continue
        ends = _ends(words)
        for index in ends:
            words[index] = joined.find(words[index])
        if words[0][0].upper() == "C" and len(ends) == 2 and words[1] == words[2]:
            continue
        kept.append(" ".join(words))
    kept.append(lines[-1])
    return "\n".join(kept) + "\n"


def net_totals(capacitors):
    """Total wiring C on each net; a capacitor counts once on each net it touches."""
    totals = {}
    for capacitor in capacitors:
        for net in set(capacitor.nets):
            totals[net] = totals.get(net, 0.0) + capacitor.farads
    return totals


def touching(capacitors, net):
    """Names of the capacitors with an end on the net."""
    return tuple(capacitor.name for capacitor in capacitors if net in capacitor.nets)


def without(netlist, names):
    """The extracted lna in simulation form with the named wiring capacitors left out."""
    wanted = {name.upper() for name in names}
    others = sorted(name for name in wanted if not WIRING.fullmatch(name))
    if others:
        raise AttributionError(f"{', '.join(others)} are no Magic wiring capacitors, so they stay")
    kept, dropped = [], set()
    for line in _form(netlist).splitlines():
        first = line.split()[0].upper() if line.strip() else ""
        if first in wanted:
            dropped.add(first)
            continue
        kept.append(line)
    # every capacitor asked for must have been there
    missing = wanted - dropped
    if missing:
        raise AttributionError(f"{netlist} has no capacitor {', '.join(sorted(missing))} to remove")
    return "\n".join(kept) + "\n"


def costliest(costs):
    """The key of the greatest cost; an equal cost goes to the first name in order, so input order never counts."""
    if not costs:
        raise AttributionError("no cost to pick the greatest of")
    for key, value in costs.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AttributionError(f"the cost of {key} is not a number")
    return min(costs, key=lambda key: (-costs[key], key))


def _signature(instance):
    values = []
    for key in SIZES:
        if key in instance.params:
            try:
                values.append((key, f"{spice_number(instance.params[key]):.4g}"))
            except NetlistError as error:
                raise AttributionError(f"instance {instance.name}: {error}") from None
    return instance.model.lower(), tuple(values)


def _pairs(instance):
    """Terminal positions as (fixed, swappable): a MOS swaps drain and source, any other device its two ends."""
    nets = instance.nets
    if len(nets) == 4 and "mos" in instance.model.lower():
        return [1], (0, 2)
    return list(range(2, len(nets))), (0, 1)


def _unique(block):
    """Devices by size signature, where every device of a signature sits on the same nets."""
    groups = {}
    for instance in block.instances.values():
        if instance.model.lower() in DEVICES or "mos" in instance.model.lower():
            groups.setdefault(_signature(instance), []).append(instance)
    return {key: members[0] for key, members in groups.items()
            if all(member.nets == members[0].nets for member in members)}


def net_names(extracted, schematic):
    """Schematic net of each Magic net, read through the devices both netlists share."""
    drawn, drawing = _block(extracted), _block(schematic)
    if [port.upper() for port in drawn.ports] != [port.upper() for port in drawing.ports]:
        raise AttributionError(f"{extracted} and {schematic} have different ports")
    names = dict(zip(drawn.ports, drawing.ports))

    # pair the devices of one size in both
    fixed, swapped = [], []
    schematic_devices = _unique(drawing)
    for key, instance in _unique(drawn).items():
        if key not in schematic_devices:
            continue
        other = schematic_devices[key]
        if len(other.nets) != len(instance.nets):
            continue
        positions, (first, second) = _pairs(instance)
        fixed += [(instance.nets[index], other.nets[index]) for index in positions]
        swapped.append(((instance.nets[first], instance.nets[second]), (other.nets[first], other.nets[second])))

    # spread the known nets over the pairs until nothing changes
    def name(net, meaning):
        if names.get(net, meaning).upper() != meaning.upper():
            raise AttributionError(f"Magic net {net} joins the schematic nets {names[net]} and {meaning}")
        changed = net not in names
        names[net] = meaning
        return changed

    changed = True
    while changed:
        changed = False
        for net, meaning in fixed:
            changed |= name(net, meaning)
        for (one, two), (this, that) in swapped:
            for net, other in ((one, two), (two, one)):
                if net not in names:
                    continue
                if names[net].upper() == this.upper():
                    changed |= name(other, that)
                elif names[net].upper() == that.upper():
                    changed |= name(other, this)
                else:
                    raise AttributionError(f"Magic net {net} is {names[net]}, but it sits where the schematic has "
                                           f"{this} or {that}")
    return names


def roles(schematic):
    """What connects to each schematic net, as device names and MOS terminals, bulks left out."""
    found = {}
    for name, instance in _block(schematic).instances.items():
        # drop the netlister's prefix, as in MM1 or XM1
        label = name[1:] if len(name) > 1 and name[1].isalpha() else name
        mos = len(instance.nets) == 4 and "mos" in instance.model.lower()
        for index, net in enumerate(instance.nets[:3 if mos else 2]):
            text = f"{label} {MOS_TERMINALS[index]}" if mos else label
            found.setdefault(net.upper(), []).append(text)
    return found


def variants(schematic, extracted, least=LEAST, samples=SAMPLES):
    """The schematic, the extracted netlist without and with its wiring C, and the extracted one less each net's C.

    The first three also run the mismatch samples.
    """
    capacitors = wiring_capacitors(extracted)
    built = [
        Variant("schematic", "schematic", _form(schematic), samples=samples),
        Variant("devices", "merged devices only, no wiring C", without(extracted, [c.name for c in capacitors]),
                tuple(c.name for c in capacitors), samples),
        Variant("full", "full extraction", _form(extracted), samples=samples),
    ]
    totals = net_totals(capacitors)
    for net in sorted(totals, key=lambda net: (-totals[net], net)):
        if totals[net] <= least:
            continue
        removed = touching(capacitors, net)
        folder = "without_" + re.sub(r"\W", "", net)
        built.append(Variant(folder, net, without(extracted, removed), removed))

    # two nets must not share a run folder
    folders = [variant.name for variant in built]
    if len(set(folders)) != len(folders):
        raise AttributionError(f"two variants of {extracted} would share a run folder")
    return built, totals


def resistance_variants(rc, unmerged, smallest=SMALLEST):
    """The unmerged C extraction, the R extraction with all and with each large net's wiring R shorted, and in full."""
    resistors = wiring_resistors(rc)
    nets = resistance_nets(resistors)
    built = [
        Variant("unmerged", "Magic C, fingers unmerged", _form(unmerged), group="resistance"),
        Variant("shorted", "Magic R and C, every wiring R shorted", shorted(rc, [r.name for r in resistors]),
                tuple(r.name for r in resistors), group="resistance"),
        Variant("resistance", "Magic R and C", _form(rc), group="resistance"),
    ]
    for net in sorted(nets, key=lambda net: (-nets[net][1], net)):
        names, ohms = nets[net]
        if ohms < smallest:
            continue
        built.append(Variant("shorted_" + re.sub(r"\W", "", net), net, shorted(rc, names), names, group="resistance"))
    return built


def _measure(bench, folder, corner):
    try:
        operating.check_rails(folder / operating.FILE)
        if bench == "sp":
            return sparams.worse(sparams.measure_models(folder))[0]
        return noise_measure.figures(folder / "noise.raw", expected_celsius=CORNERS[corner].temp)
    except MeasureError as error:
        raise AttributionError(f"{bench} in {folder}: {error}") from None


def _bench(bench, cells, folder, corner, seed=None):
    """One bench run on one thread, and its figures."""
    deck = evaluate.deck(bench, cells.resolve(), corner, IBIAS, seed=seed)
    if "set num_threads=1" not in deck:
        raise AttributionError(f"the {bench} bench deck does not set num_threads=1")
    try:
        run(deck, folder, name=f"{bench}.sp", kit=Kit())
    except SpiceError as error:
        raise AttributionError(str(error)) from None
    return _measure(bench, folder, corner)


def simulate(variant, folder, report=print):
    """Run the sp and noise benches, and the mismatch samples if asked, on one variant in its own folder."""
    where = Path(folder) / variant.name
    if where.exists():
        shutil.rmtree(where)
    where.mkdir(parents=True)
    cells = where / "lna.spice"
    cells.write_text(f"* lna, {variant.label}, written by vilmar attribute\n{variant.cells}")

    # the worst case of both rows
    start = time.monotonic()
    variant.figures["s21"] = _bench("sp", cells, where / "sp", CORNER)["s21_min_db"]
    variant.figures["nf"] = _bench("noise", cells, where / "noise", CORNER)["nf_max_db"]
    variant.seconds = time.monotonic() - start
    line = f"{variant.name}: S21 {variant.figures['s21']:.3f} dB, NF {variant.figures['nf']:.3f} dB"

    # fixed-seed mismatch samples, numbered from 1 as signoff numbers them
    if variant.samples:
        gains = [_bench("sp", cells, where / f"sp_{MISMATCH_CORNER}_sample_{seed}", MISMATCH_CORNER, seed)["s21_min_db"]
                 for seed in range(1, variant.samples + 1)]
        variant.figures["s21_mismatch"] = min(gains)
        line += f", least S21 of {variant.samples} samples {min(gains):.3f} dB"
    report(line)
    return variant


def attribute(schematic, extracted, folder, jobs=3, least=LEAST, samples=SAMPLES, report=print, rc=None,
              unmerged=None, smallest=SMALLEST):
    """Every variant's figures, the nets' totals and the schematic meaning of each Magic net.

    With an R extraction and the unmerged C one, the wiring resistance group and its nets run too.
    """
    if jobs < 1 or samples < 1:
        raise AttributionError(f"{jobs} runs at once and {samples} mismatch samples; both must be at least one")
    if (rc is None) != (unmerged is None):
        raise AttributionError("the wiring resistance needs both the R extraction and the unmerged C one")
    for path in (schematic, extracted) + ((rc, unmerged) if rc is not None else ()):
        if not Path(path).is_file():
            raise AttributionError(f"no netlist {path}")
    for bench in BENCHES:
        if not (evaluate.DECKS / f"{bench}.spice").is_file():
            raise AttributionError(f"no bench deck {evaluate.DECKS / bench}.spice; run make benches")
    built, totals = variants(schematic, extracted, least, samples)
    if rc is not None:
        built += resistance_variants(rc, unmerged, smallest)
    names = net_names(extracted, schematic)
    report(f"{len(built)} variants at {CORNER} with IBIAS {_amps(IBIAS)} in {folder}, {jobs} at once")

    # start the slow R variants first
    order = sorted(built, key=lambda variant: variant.group != "resistance")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda variant: simulate(variant, folder, report), order))
    return built, totals, names


def group_costs(done):
    """What each measured group costs of each figure, positive where it makes the figure worse.

    The wiring resistance is the step from its shorted twin to the R extraction, both with the fingers unmerged.
    """
    by_name = {variant.name: variant.figures for variant in done}
    costs = {}
    for figure, sense in FIGURES.items():
        if any(figure not in by_name[name] for name in ("schematic", "devices", "full")):
            continue
        sign = 1 if sense == "min" else -1
        costs[figure] = {
            "merged devices": sign * (by_name["schematic"][figure] - by_name["devices"][figure]),
            "wiring capacitance": sign * (by_name["devices"][figure] - by_name["full"][figure]),
        }
        if "resistance" in by_name and figure in by_name["resistance"]:
            costs[figure]["wiring resistance"] = sign * (by_name["shorted"][figure] - by_name["resistance"][figure])
    return costs


def net_costs(done):
    """What each net's wiring C costs of each figure, as the recovery when only it is removed."""
    full = next(variant.figures for variant in done if variant.name == "full")
    costs = {figure: {} for figure in FIGURES}
    for variant in done:
        if not variant.removed or variant.name == "devices" or variant.group != "capacitance":
            continue
        for figure, sense in FIGURES.items():
            if figure not in variant.figures:
                continue
            sign = 1 if sense == "min" else -1
            costs[figure][variant.label] = sign * (variant.figures[figure] - full[figure])
    return {figure: values for figure, values in costs.items() if values}


def resistance_costs(done):
    """What each net's wiring R costs of S21 and NF, as the recovery when only it is shorted."""
    full = next(variant.figures for variant in done if variant.name == "resistance")
    costs = {"s21": {}, "nf": {}}
    for variant in done:
        if variant.group != "resistance" or not variant.name.startswith("shorted_"):
            continue
        costs["s21"][variant.label] = variant.figures["s21"] - full["s21"]
        costs["nf"][variant.label] = full["nf"] - variant.figures["nf"]
    return costs


def _signoff(path):
    """signoff's figures of the extracted LNA, or None without its report."""
    try:
        figures = json.loads(Path(path).read_text())["figures"]
    except (OSError, ValueError, KeyError):
        return None
    return {row: figures.get(f"spec.{row}") for row in FIGURES}


def limits(path=LIMITS):
    """Each missed row's about text, sense and limit from the limits file."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise AttributionError(f"cannot read the rows of {path}: {error}") from None
    found = {}
    for row in rows:
        if row.get("name") in FIGURES:
            sense = FIGURES[row["name"]]
            if sense not in row:
                raise AttributionError(f"row {row['name']} of {path} has no {sense}")
            found[row["name"]] = (row.get("about", row["name"]), sense, float(row[sense]))
    if set(found) != set(FIGURES):
        raise AttributionError(f"{path} lacks the rows {', '.join(sorted(set(FIGURES) - set(found)))}")
    return found


def _amps(text):
    return text.replace("u", " uA")


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def _femto(farads):
    return f"{farads * 1e15:.1f}"


def write_report(done, totals, names, schematic, extracted, folder, output, command, least=LEAST, signoff=SIGNOFF,
                 largest=10, rc=None, unmerged=None):
    """The attribution as a short markdown report."""
    by_name = {variant.name: variant for variant in done}
    measured = "resistance" in by_name
    groups = group_costs(done)
    nets = net_costs(done)
    meaning = roles(schematic)
    capacitors = wiring_capacitors(extracted)
    samples = by_name["full"].samples
    rows = limits()
    # the R group is not in the extracted netlist, so it cannot be what that netlist misses by
    named = {figure: costliest({group: values[group] for group in ("merged devices", "wiring capacitance")})
             for figure, values in groups.items()}
    text = [
        "# LNA parasitic attribution",
        "",
        f"Made at {_made()} by `{command}`, from {extracted} (sha256 {_digest(extracted)}) and {schematic} "
        f"(sha256 {_digest(schematic)}).",
        "",
        "| Row | Limit (dB) | Schematic (dB) | Extracted (dB) | Costliest group |",
        "|---|---|---|---|---|",
    ]
    for row, (about, sense, limit) in rows.items():
        where = (f"{MISMATCH_CORNER}, IBIAS {_amps(IBIAS)}, least of {samples} samples" if row == "s21_mismatch"
                 else f"{CORNER}, IBIAS {_amps(IBIAS)}")
        text.append(f"| {about} ({where}) | at {'least' if sense == 'min' else 'most'} {limit:g} | "
                    f"{by_name['schematic'].figures[row]:.3f} | {by_name['full'].figures[row]:.3f} | {named[row]} |")
    text += [
        "",
        "You see here which parasitics of the own extraction (build/pex/lna.spice) cost the rows that the extracted "
        "LNA misses and the schematic meets. Parasitics are added to the schematic one group at a time. Every "
        f"variant runs the sp and noise benches at {CORNER} ({CORNERS[CORNER].vdd:g} V, {CORNERS[CORNER].temp:g} C) "
        f"with IBIAS {_amps(IBIAS)}, the worst case of the S21 and NF rows, in its own folder under {folder}/, "
        "one ngspice thread a run. S21 is the worse of the pi and ladder spiral models, the least over 2 to 6 GHz; "
        "NF is the greatest from 2 to 6 GHz, as signoff's post scripts take them. The schematic, the merged devices "
        f"and the full extraction also run {samples} fixed-seed mismatch samples at {MISMATCH_CORNER} with IBIAS "
        f"{_amps(IBIAS)}, seeds 1 to {samples}, for the mismatch row.",
        "",
        "## Groups",
        "",
        "| Variant | S21 (dB) | NF (dB) | Least S21 of the samples (dB) |",
        "|---|---|---|---|",
    ]
    for name in ("schematic", "devices", "full"):
        figures = by_name[name].figures
        text.append(f"| {by_name[name].label} | {figures['s21']:.3f} | {figures['nf']:.3f} | "
                    f"{figures['s21_mismatch']:.3f} |")
    found = _signoff(signoff)
    if found and all(isinstance(value, (int, float)) for value in found.values()):
        text += ["", f"signoff's report ({signoff}) reads {found['s21']:.3f} dB, {found['nf']:.3f} dB and "
                 f"{found['s21_mismatch']:.3f} dB on the extracted LNA, the full extraction's row."]
    else:
        text += ["", f"No signoff report at {signoff} to hold the full extraction's row against."]
    text += [
        "",
        "A group's cost is how much worse it makes a figure when it is added: the merged devices from the schematic "
        "to the extracted netlist with every Magic wiring capacitor removed (drawn devices, merged fingers, spirals "
        "with their drawn geometry and shunt elements), the wiring capacitance from there to the full extraction. "
        f"The extraction holds {len(capacitors)} Magic wiring capacitors, "
        f"{_femto(sum(capacitor.farads for capacitor in capacitors))} fF in all, {_femto(totals.get('VSS', 0.0))} fF "
        "of it to VSS.",
        "",
        "| Group | S21 cost (dB) | NF cost (dB) | Mismatch S21 cost (dB) |",
        "|---|---|---|---|",
    ]
    for group in ("merged devices", "wiring capacitance"):
        text.append(f"| {group} | {groups['s21'][group]:+.3f} | {groups['nf'][group]:+.3f} | "
                    f"{groups['s21_mismatch'][group]:+.3f} |")
    if measured:
        text.append(f"| wiring resistance | {groups['s21']['wiring resistance']:+.3f} | "
                    f"{groups['nf']['wiring resistance']:+.3f} | not run |")
    else:
        text.append("| wiring resistance | not measured | not measured | not measured |")
    if len(set(named.values())) == 1:
        verdict = f"The {named['s21']} is the costliest group for all three rows."
    else:
        verdict = (f"The costliest group is the {named['s21']} for S21, the {named['nf']} for NF and the "
                   f"{named['s21_mismatch']} for the mismatch row.")
    if measured:
        resistance = ("The wiring resistance is not in the extracted netlist, so it is not named in the first table; "
                      "it would come on top. It is measured on other netlists than the two groups above, with every "
                      "finger its own instance; see the section on it below.")
    else:
        resistance = ("The wiring resistance is not measured: the extraction holds Magic's capacitance only; run "
                      "with --resistance to measure it.")
    text += [
        "",
        f"{verdict} {resistance} A seed draws the mismatch of each device in netlist order, so the samples "
        "of two netlists whose devices differ in order or number are not the same draws, and a mismatch cost of a "
        "tenth of a dB says nothing about either group.",
        "",
        "## Nets",
        "",
        f"Each net carrying more than {least * 1e15:g} fF of Magic C in all has that C removed alone from the full "
        "extraction. A net's cost is what the figure recovers. VSS stands for every net's C to ground. A capacitor "
        "between two listed nets is removed with either, so the costs overlap and do not add up to the group's. The "
        "schematic net is read through the devices that both netlists share.",
        "",
        "| Magic net | Schematic net | On the net | Wiring C (fF) | S21 (dB) | S21 cost (dB) | NF (dB) "
        "| NF cost (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for variant in done:
        if not variant.removed or variant.name == "devices" or variant.group != "capacitance":
            continue
        net = variant.label
        schematic_net = names.get(net, "")
        on = ", ".join(meaning.get(schematic_net.upper(), [])) or "not read"
        text.append(f"| {net} | {schematic_net or 'not read'} | {on} | {_femto(totals[net])} | "
                    f"{variant.figures['s21']:.3f} | {nets['s21'][net]:+.3f} | {variant.figures['nf']:.3f} | "
                    f"{nets['nf'][net]:+.3f} |")
    signal = {figure: {net: cost for net, cost in values.items() if net.upper() not in RAILS}
              for figure, values in nets.items()}
    text += [""]
    for figure, title in (("s21", "S21"), ("nf", "NF")):
        top = costliest(nets[figure])
        inner = costliest(signal[figure])
        text.append(f"For {title} the costliest net is {_call(top, names)} ({nets[figure][top]:+.3f} dB); "
                    f"past the rails it is {_call(inner, names)} ({signal[figure][inner]:+.3f} dB).")
    text += [
        "",
        f"## The {largest} largest wiring capacitors",
        "",
        "| Capacitor | Between | C (fF) |",
        "|---|---|---|",
    ]
    for capacitor in sorted(capacitors, key=lambda item: (-item.farads, item.name))[:largest]:
        ends = " and ".join(_call(net, names) for net in capacitor.nets)
        text.append(f"| {capacitor.name} | {ends} | {_femto(capacitor.farads)} |")
    if measured:
        text += _resistance_section(done, names, rc, unmerged, folder)
    text += [
        "",
        "## Not run",
        "",
        ("- The wiring resistance's mismatch samples: each R run takes minutes." if measured
         else "- The wiring resistance, which the extraction leaves out."),
        f"- Other corners and IBIAS values: {CORNER} with IBIAS {_amps(IBIAS)} is where the S21 and NF rows are worst.",
        "- The nets for the mismatch row, whose groups alone are run.",
        "",
    ]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(text))
    return Path(output)


def _sizes(netlist):
    """Counts of wiring R, wiring C and MOS instances in an extracted netlist."""
    block = _block(netlist)
    mos = sum(1 for instance in block.instances.values() if "mos" in instance.model.lower())
    resistors = sum(1 for name in block.instances if WIRE.fullmatch(name))
    capacitors = sum(1 for name in block.instances if WIRING.fullmatch(name))
    return resistors, capacitors, mos


def _resistance_section(done, names, rc, unmerged, folder):
    """The wiring resistance group: its netlists, variants, run times and nets."""
    by_name = {variant.name: variant for variant in done}
    costs = resistance_costs(done)
    full = by_name["full"].figures
    rc_sizes, unmerged_sizes = _sizes(rc), _sizes(unmerged)
    nets = resistance_nets(wiring_resistors(rc))

    # extresist's C against the plain C, in all and between two signal nets
    farads = {}
    for netlist in (rc, unmerged):
        capacitors = wiring_capacitors(netlist)
        coupling = [capacitor for capacitor in capacitors if "VSS" not in capacitor.nets]
        farads[netlist] = (sum(c.farads for c in capacitors), sum(c.farads for c in coupling))
    text = [
        "",
        "## Wiring resistance",
        "",
        f"The R extraction ({rc}, sha256 {_digest(rc)}, {Path(rc).stat().st_size / 1e6:.1f} MB) is Magic's "
        "`extract do resistance`, `extresist all` and `ext2spice extresist on` on the same stripped layout, with the "
        "spirals put back as in the C extraction. Each finger's terminals land on sub-nodes of their own, so no two "
        "fingers share all four nets and none is merged. You compare it with its twin in which every wiring "
        "resistor is shorted, its ends joined into one node: the two differ in the wiring R alone. The C extraction "
        f"with the fingers unmerged ({unmerged}, sha256 {_digest(unmerged)}) shows how far the twin's C and devices "
        "stand from the signed-off netlist.",
        "",
        "| Netlist | Wiring R | Wiring C | MOS instances |",
        "|---|---|---|---|",
        f"| {rc} | {rc_sizes[0]} | {rc_sizes[1]} | {rc_sizes[2]} |",
        f"| {unmerged} | {unmerged_sizes[0]} | {unmerged_sizes[1]} | {unmerged_sizes[2]} |",
        "",
        "| Variant | S21 (dB) | NF (dB) | sp and noise run time (s) |",
        "|---|---|---|---|",
        f"| full extraction (merged fingers, signed off) | {full['s21']:.3f} | {full['nf']:.3f} | "
        f"{by_name['full'].seconds:.1f} |",
    ]
    for name in ("unmerged", "shorted", "resistance"):
        variant = by_name[name]
        text.append(f"| {variant.label} | {variant.figures['s21']:.3f} | {variant.figures['nf']:.3f} | "
                    f"{variant.seconds:.1f} |")
    step = {figure: by_name["shorted"].figures[figure] - by_name["resistance"].figures[figure] for figure in ("s21", "nf")}
    text += [
        "",
        f"The wiring resistance costs {step['s21']:+.3f} dB of S21 and {-step['nf']:+.3f} dB of NF, from the "
        "shorted twin to the R extraction. Unmerging the fingers alone moves S21 from "
        f"{full['s21']:.3f} to {by_name['unmerged'].figures['s21']:.3f} dB, with the same Magic C: the kit's "
        "model does not treat many one-finger instances as one instance of as many fingers. So the R cost is "
        "measured on a weaker amplifier than the signed-off one and need not carry over to it dB for dB. From the "
        f"unmerged C extraction to the shorted twin S21 moves to {by_name['shorted'].figures['s21']:.3f} dB, "
        f"because extresist's C is not Magic's plain C: the R extraction holds {_femto(farads[rc][0])} fF of wiring "
        f"C, {_femto(farads[rc][1])} fF of it between two signal nets, against {_femto(farads[unmerged][0])} and "
        f"{_femto(farads[unmerged][1])} fF in the C extraction. It writes much of the coupling C as C to ground on "
        "the sub-nodes of the nets it splits.",
        "",
        f"Each net whose wiring resistors add up to at least {SMALLEST:g} ohm has them shorted alone in the R "
        "extraction. A net's cost is what the figure recovers, with every other net's R in place, so the costs need "
        "not add up to the group's. VSS's network also holds each device's bulk terminal as a sub-node.",
        "",
        "| Magic net | Schematic net | Wiring R | Sum of R (ohm) | S21 (dB) | S21 cost (dB) | NF (dB) | NF cost (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for variant in done:
        if variant.group != "resistance" or not variant.name.startswith("shorted_"):
            continue
        net = variant.label
        count, ohms = len(nets[net][0]), nets[net][1]
        # extresist drops the # that Magic puts on an unnamed net
        magic = net + "#" if net + "#" in names else net
        schematic_net = names.get(magic, "not read")
        text.append(f"| {magic} | {schematic_net} | {count} | {ohms:.0f} | {variant.figures['s21']:.3f} | "
                    f"{costs['s21'][net]:+.3f} | {variant.figures['nf']:.3f} | {costs['nf'][net]:+.3f} |")
    text.append("")
    for figure, title in (("s21", "S21"), ("nf", "NF")):
        top = costliest(costs[figure])
        magic = top + "#" if top + "#" in names else top
        text.append(f"For {title} the costliest net's wiring R is that of {_call(magic, names)} "
                    f"({costs[figure][top]:+.3f} dB).")
    return text


def _call(net, names):
    """A Magic net with its schematic name where that differs."""
    schematic_net = names.get(net)
    return net if not schematic_net or schematic_net == net else f"{net} ({schematic_net})"
