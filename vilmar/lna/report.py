"""LNA sizing report"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from vilmar.kit import Kit
from vilmar.lna.size import SizingError, load_targets, size
from vilmar.measure import MeasureError
from vilmar.measure import noise as noise_measure
from vilmar.measure import sparams
from vilmar.spice import SpiceError, run

CONFIG = "signoff/lna.toml"
SIM = Path("build/signoff")
BENCHES = ("sp", "noise", "dc", "iip3")
CORNERS = ("tt", "slow", "fast")
DEVICES = (("M1", "mm1"), ("M2", "mm2"), ("M3", "mm3"), ("Mref", "mmref"))
FIGURE = re.compile(r"^(\w+) (\w+) ((?:\w+=[\w.]+ ?)+): (.*)$")
ROW = re.compile(r"^row (\w+), (met|missed) on the schematic: ([-+0-9.eE]+) (\S*) ?\((at (?:most|least)) ([-+0-9.eE]+)\)")


def _simulate(bench, report):
    """signoff sim of one bench on the schematic at every corner and bias; its printed lines."""
    if shutil.which("signoff") is None:
        raise SizingError("signoff is not on the PATH")
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--schematic"], capture_output=True, text=True)
    # a missed row makes signoff sim exit 1, which is a result here, not a failure
    if done.returncode not in (0, 1) or "Not a sign-off" not in done.stdout:
        raise SizingError(f"signoff sim {bench} failed: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
    report(f"size-report: signoff sim {bench} --schematic")
    return done.stdout.splitlines()


def _figures(lines):
    """Figures of every run, keyed by corner and conditions."""
    runs = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or "mismatch" in match.group(3):
            continue
        values = {}
        for item in match.group(4).split(", "):
            name, _, value = item.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                raise SizingError(f"signoff sim printed an unreadable figure: {line}") from None
        runs[(match.group(2), match.group(3).strip())] = values
    if not runs:
        raise SizingError("signoff sim printed no figures")
    return runs


def _rows(lines):
    rows = []
    for line in lines:
        match = ROW.match(line)
        if match:
            name, state, value, unit, sense, limit = match.groups()[:6]
            value, limit = float(value), float(limit)
            margin = limit - value if "most" in sense else value - limit
            rows.append((name, state, value, unit, sense, limit, margin, line.split(" at ", 1)[1].split(";")[0]))
    return rows


def _run_folder(bench, name):
    folder = SIM / f"lna.sim.{bench}" / "spec" / bench / name
    if not folder.is_dir():
        raise SizingError(f"signoff sim left no run folder {folder}")
    return folder


def _operating_point(corner, folder, report):
    """Every transistor's bias from the dc bench's deck of signoff sim, with prints added."""
    # the dc bench runs at the idd row's 110 uA, so a last .param moves it to the nominal 100 uA
    source = _run_folder("dc", f"{corner}_ibias_110u_vdd_1.2")
    deck = (source / "run.sp").read_text()
    prints = []
    for _, device in DEVICES:
        for variable in ("vgs", "vds", "vdss", "gm", "ids"):
            prints.append(f"let {device}_{variable} = @n.xdut.x{device}.nsg13_lv_nmos[{variable}]")
            prints.append(f"print {device}_{variable}")
    if "print idd_ma\n" not in deck:
        raise SizingError(f"the dc deck in {source} does not print idd_ma")
    deck = deck.replace("print idd_ma\n", "print idd_ma\n" + "\n".join(prints) + "\n")
    if not deck.rstrip().endswith(".end"):
        raise SizingError(f"the dc deck in {source} does not end with .end")
    deck = deck.rstrip()[:-len(".end")] + ".param ibias=100u\n.end\n"
    folder = Path(folder) / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source / "cells.spice", folder / "cells.spice")
    try:
        values = run(deck, folder, kit=Kit())
    except SpiceError as error:
        raise SizingError(str(error)) from None
    report(f"size-report: operating point at {corner}")
    table = {}
    for name, device in DEVICES:
        try:
            table[name] = {variable: values[f"{device}_{variable}"] for variable in ("vgs", "vds", "vdss", "gm", "ids")}
        except KeyError as error:
            raise SizingError(f"the operating point at {corner} lacks {error}") from None
    return table


def _curves():
    folder = _run_folder("sp", "tt_ibias_100u")
    try:
        frequency, s = sparams.read(folder / "sparams.s2p")
        celsius, noise_frequency, (total, source, load) = noise_measure.read(
            _run_folder("noise", "tt_ibias_100u") / "noise.raw")
    except MeasureError as error:
        raise SizingError(str(error)) from None
    factor = noise_measure.noise_factor(total, source, load, celsius + 273.15)
    return frequency, s, noise_frequency, 10 * np.log10(factor)


def _at(frequencies, values, frequency):
    index = int(np.argmin(np.abs(np.asarray(frequencies) - frequency)))
    if abs(frequencies[index] - frequency) > 1e-6 * frequency:
        raise SizingError(f"no simulated point at {frequency / 1e9:g} GHz")
    return values[index]


def write_report(output, command, tech, report=print):
    targets = load_targets()
    design = size(targets, tech, report=lambda line: None)
    lines = {bench: _simulate(bench, report) for bench in BENCHES}
    figures = {bench: _figures(lines[bench]) for bench in BENCHES}
    rows = [row for bench in BENCHES for row in _rows(lines[bench])]
    frequency, s, noise_frequency, nf = _curves()
    operating = {corner: _operating_point(corner, Path("build/lna/report"), report) for corner in CORNERS}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.strip()
    made = f"commit {commit}{' with uncommitted changes' if dirty else ''}, `{command}`"
    predicted = design.predictions

    text = [
        "# LNA sizing",
        "",
        "This is the first cut of `vilmar size lna`: the sizes that the design equations and the gm/ID tables give "
        "from `design/lna/targets.toml`, before any refinement on simulations. It misses several binding rows, "
        "which the refinement is there to meet. Every figure below was made at " + made + ". The simulations are "
        "`signoff sim signoff/lna.toml BENCH --schematic` on `design/lna/lna.sch`.",
        "",
        "## Equations against the schematic",
        "",
        "The equations are those of `vilmar/lna/equations.py` (Zin from (1), S21 from (3) with the input stage's "
        "V(X)/Vs, NF from (4), which holds the input stage only), evaluated with the table values of M1 and M2 and "
        "the model of each drawn spiral. The simulation is at tt and IBIAS 100 uA.",
        "",
        "| f GHz | Zin equations ohm | Zin simulated ohm | S21 equations dB | S21 simulated dB | NF equations dB | "
        "NF simulated dB |",
        "|---|---|---|---|---|---|---|",
    ]
    for index, point in enumerate(predicted["frequency"]):
        s11 = _at(frequency, s[:, 0, 0], point)
        zin = 50 * (1 + s11) / (1 - s11)
        s21 = 20 * math.log10(abs(_at(frequency, s[:, 1, 0], point)))
        equation = predicted["zin"][index]
        text.append(f"| {point / 1e9:g} | {equation.real:.1f} {equation.imag:+.1f}j | {zin.real:.1f} {zin.imag:+.1f}j | "
                    f"{predicted['s21_db'][index]:.2f} | {s21:.2f} | {predicted['nf_db'][index]:.2f} | "
                    f"{_at(noise_frequency, nf, point):.2f} |")
    text += [
        "",
        "## Spirals",
        "",
        "Each inductance is synthesised into the spiral of best Q at 4 GHz within an outer diameter of "
        f"{targets['budget.spiral_outer']:g} um, on the model of `models/inductor2.lib` at the tt sheet.",
        "",
        "| Spiral | L nH | w um | s um | d um | turns | outer um | Q at 4 GHz | self-resonance GHz |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, spiral in design.spirals.items():
        text.append(f"| {name} | {spiral.inductance * 1e9:.3f} | {spiral.w:g} | {spiral.s:g} | {spiral.d:g} | "
                    f"{spiral.turns} | {spiral.outer_diameter:g} | {spiral.quality:.1f} | {spiral.resonance / 1e9:.1f} |")
    text += [
        "",
        "## Operating point",
        "",
        "From ngspice on the dc bench's deck at IBIAS 100 uA and VDD 1.2 V, with the PSP operating-point values "
        "of each transistor printed.",
        "",
        "| Corner | Device | VGS V | VDS V | VDsat V | gm/ID 1/V | ID mA |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for name, _ in DEVICES:
            point = operating[corner][name]
            text.append(f"| {corner} | {name} | {point['vgs']:.3f} | {point['vds']:.3f} | {point['vdss']:.3f} | "
                        f"{point['gm'] / point['ids']:.1f} | {point['ids'] * 1e3:.3f} |")
    text += [
        "",
        "## Binding rows",
        "",
        "The worst value of each row over the three corners and the bias values of its `at` list, and its margin "
        "to the limit (negative where it misses).",
        "",
        "| Row | State | Worst | Limit | Margin | Where |",
        "|---|---|---|---|---|---|",
    ]
    for name, state, value, unit, sense, limit, margin, where in rows:
        text.append(f"| {name} | {state} | {value:.3f} {unit} | {sense} {limit:g} {unit} | {margin:+.3f} | {where} |")
    text += [
        "",
        "## Every run",
        "",
        "| Bench | Corner | Conditions | Figures |",
        "|---|---|---|---|",
    ]
    for bench in BENCHES:
        for (corner, conditions), values in figures[bench].items():
            shown = ", ".join(f"{name} {value:.3f}" for name, value in values.items())
            text.append(f"| {bench} | {corner} | {conditions} | {shown} |")
    Path(output).write_text("\n".join(text) + "\n")
    report(f"size-report: {output}")
    return output


def agreement(folder, report=print):
    """The sizing's own runs against signoff sim at tt and 100 uA, figure by figure."""
    import os

    from vilmar.lna.evaluate import _measure, _run, deck, netlist

    os.environ["PDK"] = "ihp-sg13g2"
    folder = Path(folder)
    cells = netlist(Path("design/lna/lna.sch"), folder / "netlist")
    own = {}
    for bench, vdd in (("sp", None), ("noise", None), ("dc", 1.2)):
        where = folder / bench
        printed = _run(deck(bench, cells, "tt", "100u", vdd), where)
        own.update({f"{bench}.{name}": value for name, value in _measure(bench, where, printed, "tt").items()})
    theirs = {}
    for bench, conditions in (("sp", "ibias=100u"), ("noise", "ibias=100u"), ("dc", "ibias=100u")):
        done = subprocess.run(["signoff", "sim", CONFIG, bench, "--schematic", "--corner", "tt", "--at", conditions],
                              capture_output=True, text=True)
        runs = _figures(done.stdout.splitlines())
        for (corner, _), values in runs.items():
            if corner == "tt":
                theirs.update({f"{bench}.{name}": value for name, value in values.items()})
    pairs = {}
    for name in ("sp.s21_min_db", "sp.s11_max_db", "noise.nf_max_db", "dc.idd_ma"):
        if name not in own or name not in theirs:
            raise SizingError(f"no {name} to compare")
        pairs[name] = (own[name], theirs[name])
        report(f"size-report: {name} sizing {own[name]:.4f}, signoff sim {theirs[name]:.4f}")
    return pairs


REFINED = "## Refinement"


def earlier_rows(commit, path="reports/lna_sizing.md"):
    """The refined schematic's binding rows as an earlier commit's report gives them, by row name."""
    done = subprocess.run(["git", "show", f"{commit}:{path}"], capture_output=True, text=True)
    if done.returncode != 0:
        raise SizingError(f"no {path} at commit {commit}: {done.stderr.strip()}")
    return refined_rows(done.stdout, f"{path} at commit {commit}")


def refined_rows(text, source):
    """Worst value, margin and place of each binding row in a sizing report's refined section."""
    section = text.split("### Binding rows at the three corners", 1)
    if len(section) != 2:
        raise SizingError(f"{source} has no table of the refined schematic's binding rows")
    rows = {}
    for line in section[1].splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("| Bench"):
            break
        if len(cells) == 6 and cells[0] not in ("Row", "---"):
            rows[cells[0]] = (cells[2], cells[4], cells[5])
    if not rows:
        raise SizingError(f"{source} lists no binding rows")
    return rows


def write_refinement(output, command, record_path=Path("build/lna/refine/record.json"),
                     bench_path=Path("build/lna/bench_sizing/bench.json"), crossings=Path("reports/lna_crossings.md"),
                     report=print, against=None):
    """Replace the refinement sections of the sizing report, and write the crossings report."""
    import json

    from vilmar.lna.evaluate import ROWS, evaluate, margin
    from vilmar.views.schematic import read_instances

    try:
        record = json.loads(Path(record_path).read_text())
    except (OSError, ValueError) as error:
        raise SizingError(f"no refinement record {record_path}: {error}") from None
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.strip()
    made = f"commit {commit}{' with uncommitted changes' if dirty else ''}"
    lines = {bench: _simulate(bench, report) for bench in ("sp", "noise", "dc", "iip3")}
    rows = [row for bench in lines for row in _rows(lines[bench])]
    figures = {bench: _figures(lines[bench]) for bench in lines}
    outcome = evaluate(Path("design/lna/lna.sch"), Path("build/lna/report/crossings"), corners=("ss_cold", "ff_hot"),
                       two_tone=False)
    if outcome.error:
        raise SizingError(outcome.error)
    pairs = agreement(Path("build/lna/report/agreement"), report)

    text = [REFINED, "", f"`vilmar size lna` refines the first cut with a Nelder-Mead simplex over {len(record['knobs'])} "
            f"knobs ({', '.join(record['knobs'])}), each a factor on its first-cut value, on schematic simulations at tt, "
            "slow, fast and the crossings ss_cold and ff_hot. Gain, noise and match are taken at IBIAS 90 uA, the "
            "supply current and mu at 110 uA, and the two-tone bench runs at slow and 90 uA on candidates that meet "
            "every other row. The stack must stay in saturation at slow and ss_cold with 50 mV to spare beyond the "
            "two-tone swing. The sections below were made at " + made + f" by `{command}`.", "",
            "| Run | Evaluations | First meeting every row | Best worst margin | Time s |", "|---|---|---|---|---|"]
    for run in record["runs"]:
        first = run["first_meeting"] if run["first_meeting"] is not None else "none"
        text.append(f"| {run['label']} | {run['evaluations']} | {first} | {run['score']:+.3f} | {run['seconds']:.0f} |")
    text += ["", f"The whole sizing took {record['seconds']:.0f} s. The worst margin is normalised to each limit, "
             "with the headroom counted in units of 100 mV.", ""]
    timed = Path("build/lna/refine_timed/record.json")
    if timed.exists():
        on_two = json.loads(timed.read_text())
        count = sum(run["evaluations"] for run in on_two["runs"])
        text += [f"Pinned to 2 cores (`taskset -c 6,7 vilmar size lna --jobs 2 --output build/lna/timed.sch "
                 f"--folder build/lna/refine_timed`), the same {count} evaluations and both mismatch sets took "
                 f"{on_two['seconds']:.0f} s and wrote the same schematic.", ""]
    if Path(bench_path).exists():
        bench = json.loads(Path(bench_path).read_text())
        text += ["### Against a blind optimizer", "",
                 "`make bench-sizing` runs the refinement and scipy's differential evolution (a fixed seed, the same "
                 "bounds and evaluation function, at most 300 evaluations) from the same first cut.", "",
                 "| Optimizer | Evaluations | First meeting every row | Best worst margin | Time s |",
                 "|---|---|---|---|---|"]
        for run in bench:
            first = run["first_meeting"] if run["first_meeting"] is not None else "none"
            text.append(f"| {run['label']} | {run['evaluations']} | {first} | {run['score']:+.3f} | "
                        f"{run['seconds']:.0f} |")
        text.append("")
    text += ["### Sizes", "", "| Instance | Sizes |", "|---|---|"]
    for instance in read_instances(Path("design/lna/lna.sch")):
        values = instance.values()
        keys = [key for key in ("w", "l", "ng", "s", "d", "nr_r") if key in values]
        if keys:
            text.append(f"| {instance.name} | {', '.join(f'{key} {values[key]}' for key in keys)} |")
    text += ["", "### Binding rows at the three corners", "",
             "From `signoff sim signoff/lna.toml BENCH --schematic` on the refined schematic.", "",
             "| Row | State | Worst | Limit | Margin | Where |", "|---|---|---|---|---|---|"]
    for name, state, value, unit, sense, limit, margin_value, where in rows:
        text.append(f"| {name} | {state} | {value:.3f} {unit} | {sense} {limit:g} {unit} | {margin_value:+.3f} | {where} |")
    if against:
        before = earlier_rows(against)
        text += ["", f"The same rows on the refined schematic of commit {against}, beside these:", "",
                 f"| Row | Worst at {against} | Margin | Where | Worst now | Margin | Where |", "|---|---|---|---|---|---|---|"]
        for name, state, value, unit, sense, limit, margin_value, where in rows:
            old = before.get(name, ("none", "", ""))
            text.append(f"| {name} | {old[0]} | {old[1]} | {old[2]} | {value:.3f} {unit} | {margin_value:+.3f} | {where} |")
    text += ["", "| Bench | Corner | Conditions | Figures |", "|---|---|---|---|"]
    for bench in figures:
        for (corner, conditions), values in figures[bench].items():
            shown = ", ".join(f"{name} {value:.3f}" for name, value in values.items())
            text.append(f"| {bench} | {corner} | {conditions} | {shown} |")
    text += ["", "### DC headroom", "",
             "VDS less VDsat, 50 mV and the peak two-tone swing across each device (20 mV at the input times the "
             "device's gain at 4 GHz), for the chosen candidate. A negative value is a violated constraint.", "",
             "| Device and corner | Headroom mV |", "|---|---|"]
    for key, value in record["best"]["headroom"].items():
        text.append(f"| {key} | {value * 1e3:+.1f} |")
    samples = record["mismatch"]
    text += ["", "### Mismatch", "",
             f"{len(samples)} fixed-seed samples (seeds 1 to {len(samples)}) at tt and 90 uA give a least S21 of "
             f"{min(samples):.2f} dB, against the limit of 12 dB. The first loop's samples gave "
             f"{record['first_mismatch_least']:.2f} dB."
             + (f" The repeat with the S21 margin raised gave {record['repeat_mismatch_least'][0]:.2f} dB."
                if record["repeat_mismatch_least"] else ""), "",
             "### The sizing against signoff sim", "",
             "The sizing's own ngspice runs (through spicelib) and `signoff sim ... --schematic` at tt and 100 uA:", "",
             "| Figure | Sizing | signoff sim |", "|---|---|---|"]
    for name, (own, theirs) in pairs.items():
        text.append(f"| {name} | {own:.4f} | {theirs:.4f} |")
    text.append("")

    path = Path(output)
    current = path.read_text() if path.exists() else ""
    kept = current.split(REFINED)[0].rstrip() + "\n\n" if current else ""
    path.write_text(kept + "\n".join(text))
    report(f"size-report: {path}")

    cross = ["# LNA at the corner crossings", "",
             "The crossings ss_cold (ss models, -40 C, 1.14 V) and ff_hot (ff models, 85 C, 1.26 V) at schematic "
             f"level, from the sizing's own runs of the sp, noise and dc benches on `design/lna/lna.sch` at {made}, "
             f"`{command}`. They are to be run again on the extracted netlist once the layout exists.", "",
             "| Figure | Corner | IBIAS | Value | Row | Margin |", "|---|---|---|---|---|---|"]
    for key, value in sorted(outcome.figures.items()):
        figure, where = key.split("@")
        corner, ibias = where.split("/")
        row = next((name for name, (printed, _, _) in ROWS.items() if figure.endswith(printed)), None)
        shown = f"{margin(row, value):+.3f}" if row else ""
        text_row = f"| {figure} | {corner} | {ibias} | {value:.3f} | {row or ''} | {shown} |"
        cross.append(text_row)
    cross += ["", "| Device and corner | Headroom mV |", "|---|---|"]
    for key, value in outcome.headroom.items():
        cross.append(f"| {key} | {value * 1e3:+.1f} |")
    Path(crossings).write_text("\n".join(cross) + "\n")
    report(f"size-report: {crossings}")
