"""LNA sizing report"""

import re
import shutil
import subprocess
from pathlib import Path

from vilmar.lna import mapping
from vilmar.lna.size import SizingError, load_targets

CONFIG = "signoff/lna.toml"
BENCHES = ("sp", "noise", "dc", "iip3")
BINDING = ("s11", "s21", "nf", "iip3", "idd", "mu", "s21_mismatch")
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


# the heading of the refined schematic's section, which earlier_rows reads back
REFINED = "## Refined schematic"


def earlier_rows(commit, path="reports/lna_sizing.md"):
    """The refined schematic's binding rows as an earlier commit's report gives them, by row name."""
    done = subprocess.run(["git", "show", f"{commit}:{path}"], capture_output=True, text=True)
    if done.returncode != 0:
        raise SizingError(f"no {path} at commit {commit}: {done.stderr.strip()}")
    return refined_rows(done.stdout, f"{path} at commit {commit}")


def refined_rows(text, source):
    """Worst value, margin and place of each binding row in a sizing report's refined section."""
    section = text.split(f"{REFINED}\n", 1)
    if len(section) != 2 or "| Row | State |" not in section[1]:
        raise SizingError(f"{source} has no table of the refined schematic's binding rows")
    rows = {}
    table = section[1][section[1].index("| Row | State |"):]
    for line in table.splitlines():
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 6:
            raise SizingError(f"{source} has a garbled row in the refined schematic's table: {line!r}")
        if cells[0] not in ("Row", "---"):
            rows[cells[0]] = (cells[2], cells[4], cells[5])
    if not rows:
        raise SizingError(f"{source} lists no binding rows")
    return rows


def simulate_schematic(schematic, folder, benches=BENCHES, report=print):
    """signoff sim of each bench on a schematic, in a copy of the project whose lna.sch it replaces."""
    root = Path.cwd()
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("design", "benches", "models", "signoff"):
        shutil.copytree(root / name, folder / name)
    for name in ("Makefile", "pyproject.toml"):
        shutil.copyfile(root / name, folder / name)
    (folder / ".venv").symlink_to(root / ".venv")
    shutil.copyfile(schematic, folder / "design/lna/lna.sch")
    done = subprocess.run(["make", "benches", "build/lna/lna.spice"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise SizingError(f"make benches failed for {schematic}: {(done.stdout + done.stderr).strip()[-300:]}")
    lines = {}
    for bench in benches:
        run_ = subprocess.run(["signoff", "sim", CONFIG, bench, "--schematic"], cwd=folder, capture_output=True,
                              text=True)
        if run_.returncode not in (0, 1) or "Not a sign-off" not in run_.stdout:
            raise SizingError(f"signoff sim {bench} on {schematic} failed: "
                              f"{(run_.stdout + run_.stderr).strip().splitlines()[-1:]}")
        report(f"size-report: signoff sim {bench} --schematic on {schematic}")
        lines[bench] = run_.stdout.splitlines()
    return lines


def model_of(schematic, folder):
    """The model's figures and the DC plan's points of a schematic at the corners and IBIAS values."""
    import os

    from vilmar.kit import CROSSINGS
    from vilmar.lna import dcplan, predict
    from vilmar.lna.dcplan import PlanError, Sizes
    from vilmar.lna.evaluate import EvaluationError, netlist
    from vilmar.lna.model import Circuit, ModelError

    os.environ["PDK"] = "ihp-sg13g2"
    where = Path(folder)
    where.mkdir(parents=True, exist_ok=True)
    scratch = where / "lna.sch"
    shutil.copyfile(schematic, scratch)
    try:
        circuit = Circuit.from_netlist(netlist(scratch, where / "netlist"))
        model, points = [], []
        for corner in ("tt", "slow", "fast") + CROSSINGS:
            for ibias in (90e-6, 100e-6, 110e-6):
                points.append(dcplan.solve(Sizes.from_circuit(circuit), corner, ibias))
                if corner in ("tt", "slow", "fast"):
                    estimate, found, _ = predict.two_tone(circuit, corner, ibias)
                    model.append(dict(corner=corner, ibias=ibias,
                                      figures=dict(found.figures(), iip3_dbm=estimate.iip3_dbm)))
    except (EvaluationError, ModelError, PlanError) as error:
        raise SizingError(f"the model of {schematic}: {error}") from None
    return model, points


def bench_made(path):
    """The commit that the bench-sizing record names beside it, or that it was not recorded."""
    stamp = Path(path).with_name("commit.txt")
    return stamp.read_text().strip() if stamp.exists() else "a commit that its record does not name"


def _made():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.strip()
    return f"commit {commit}{' with uncommitted changes' if dirty else ''}"


def _row_table(rows):
    text = ["| Row | State | Worst | Limit | Margin | Where |", "|---|---|---|---|---|---|"]
    for name, state, value, unit, sense, limit, margin_value, where in rows:
        text.append(f"| {name} | {state} | {value:.3f} {unit} | {sense} {limit:g} {unit} | {margin_value:+.3f} | {where} |")
    return text


def _model_table(model, figures):
    """The model beside signoff sim for every binding row at each corner and IBIAS value."""
    text = ["| Corner | IBIAS | S11 model | S11 sim | S21 model | S21 sim | NF model | NF sim | mu model | mu sim | "
            "IIP3 model | IIP3 sim |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in model:
        corner, ibias = entry["corner"], f"{entry['ibias'] * 1e6:.0f}u"
        predicted = entry["figures"]
        sp = figures["sp"].get((corner, f"ibias={ibias}"), {})
        noise = figures["noise"].get((corner, f"ibias={ibias}"), {})
        tones = figures["iip3"].get((corner, f"ibias={ibias}"), {})
        cells = []
        for name, source in (("s11_max_db", sp), ("s21_min_db", sp), ("nf_max_db", noise), ("mu_min", sp),
                             ("iip3_dbm", tones)):
            shown = "{:.3f}" if name == "mu_min" else "{:.2f}"
            cells += [shown.format(predicted[name]), shown.format(source[name]) if name in source else "not run"]
        text.append(f"| {corner} | {ibias} | " + " | ".join(cells) + " |")
    return text


def write_sizing(output, command, first_cut=Path("design/lna/lna_first_cut.sch"), schematic=Path("design/lna/lna.sch"),
                 folder=Path("build/lna/report"), first_record=Path("build/lna/refine/first_cut.json"),
                 refine_record=Path("build/lna/refine/record.json"), crossings=Path("reports/lna_crossings.md"),
                 against=None, report=print):
    """reports/lna_sizing.md from the sizing's records and signoff sim on the first cut and the refined schematic."""
    import json

    from vilmar.kit import CORNERS, CROSSINGS
    from vilmar.lna.evaluate import ROWS, evaluate, margin

    try:
        plan = json.loads(Path(first_record).read_text())
        refined = json.loads(Path(refine_record).read_text()) if Path(refine_record).exists() else None
    except (OSError, ValueError) as error:
        raise SizingError(f"no sizing record: {error}") from None
    made = _made()
    folder = Path(folder)
    first_lines = simulate_schematic(first_cut, folder / "first_cut", report=report)
    first_rows = [row for bench in first_lines for row in _rows(first_lines[bench])]
    first_figures = {bench: _figures(first_lines[bench]) for bench in first_lines}
    lines = {bench: _simulate(bench, report) for bench in BENCHES}
    rows = [row for bench in lines for row in _rows(lines[bench])]
    figures = {bench: _figures(lines[bench]) for bench in lines}
    choices = plan["plan"]
    values = plan["values"]

    text = ["# LNA sizing", "",
            "`vilmar size lna` sizes the LNA in three steps. A DC plan from the gm/ID tables picks the stack current "
            "from the supply-current row at its worst corner and the divider that sets M2's gate. The amplifier "
            "model (`vilmar/lna/model.py`), read from the schematic's netlist with every transistor at the plan's "
            "operating point, then finds the first cut: the best worst margin of the binding rows over tt, slow and "
            "fast at 90, 100 and 110 uA, past the margins that the refinement stops at, with Lg tied to Qin = 0.707 "
            "by the equations. Last, the refinement moves the "
            "first cut on schematic simulations. The first cut is `design/lna/lna_first_cut.sch` and the result "
            f"`design/lna/lna.sch`. Every figure below was made at {made} by `{command}`.", "",
            "## DC plan", "",
            "| Choice | Value |", "|---|---|",
            f"| Mref | {int(values['ref_fingers'])} finger of {values['finger1']:g} um |",
            f"| M1 | {int(values['ratio'])} fingers of {values['finger1']:g} um, gm/ID {values['gm_id1']:.2f} at tt |",
            f"| M2, M3 | {int(values['fingers2'])} and {int(values['fingers3'])} fingers of 5 um |",
            f"| divider | Rdiv2 / (Rdiv1 + Rdiv2) = {values['rdiv2'] / (values['rdiv1'] + values['rdiv2']):.4f}, "
            f"{values['divider_current'] * 1e6:g} uA at 1.2 V |",
            f"| supply current at 1.2 V and 110 uA | {choices['supply'] * 1e3:.3f} mA at its worst corner "
            f"{choices['supply_corner']} |",
            f"| least VDS - VDsat of M1 and M2 at slow and ss_cold, 110 uA | {choices['headroom'] * 1e3:.1f} mV |", "",
            "The plan's operating points of the first cut, from the tables:", "",
            "| Corner | IBIAS | Stack mA | Supply mA | V(X) | V(Y) | V(Z) | M1 VDS - VDsat mV | M2 | M3 |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for point in plan["operating"]:
        devices = point["devices"]
        room = [1e3 * (devices[name]["vds"] - devices[name]["vdsat"]) for name in ("M1", "M2", "M3")]
        text.append(f"| {point['corner']} | {point['ibias'] * 1e6:.0f}u | {point['stack'] * 1e3:.3f} | "
                    f"{point['supply'] * 1e3:.3f} | {point['nodes']['x']:.3f} | {point['nodes']['y']:.3f} | "
                    f"{point['nodes']['z']:.3f} | {room[0]:+.1f} | {room[1]:+.1f} | {room[2]:+.1f} |")
    text += ["", "The supply column holds the corner's own VDD, so it is not the supply-current row, which is "
             "taken at 1.2 V.", "",
             "## First cut", "",
             f"The model's worst margin past the refinement's margins, normalised to each row's limit, is "
             f"{choices['score']:+.3f} ({choices['worst']}) after "
             f"{int(choices['evaluations'])} model evaluations. With the drawn Lg, Qin at 4 GHz is "
             f"{choices['qin']:.3f} by the equations (R' {choices['gate_resistance']:.1f} ohm, C "
             f"{choices['gate_capacitance'] * 1e15:.1f} fF).", "",
             "The model beside `signoff sim --schematic` on the first cut, the worst value over the band of each "
             "figure. IIP3 is the model's third-order estimate from the tables (`vilmar/lna/distortion.py`), which "
             "the signoff benches run at 90 and 110 uA only:", ""]
    first_model, _ = model_of(first_cut, folder / "first_cut_model")
    text += _model_table(first_model, first_figures)
    text += ["", "Binding rows of the first cut, from `signoff sim signoff/lna.toml BENCH --schematic`:", ""]
    text += _row_table(first_rows)
    missed = [row for row in first_rows if row[1] == "missed" and row[0] in BINDING]
    if missed:
        text += ["", "The first cut misses " + ", ".join(f"{name} ({value:.3f} {unit} at {where})"
                                                    for name, _, value, unit, _, _, _, where in missed) + "."]
        for name, _, value, unit, _, _, _, where in missed:
            if name == "iip3":
                place = where.split()
                corner, ibias = place[0], float(place[1].split("=")[1].rstrip("u")) * 1e-6
                estimate = next(entry["figures"]["iip3_dbm"] for entry in first_model
                                if entry["corner"] == corner and abs(entry["ibias"] - ibias) < 1e-9)
                text.append(f"The first cut's search holds S11, S21, NF and mu only, because IIP3 is not linear: the "
                            f"model's estimate there is {estimate:.2f} dBm, and the DC plan leaves M1 and M2 at least "
                            f"{choices['headroom'] * 1e3:.1f} mV of VDS - VDsat at slow and ss_cold with 110 uA, which "
                            "leaves little room for the two-tone swing. The refinement carries IIP3 as a row.")
    if against:
        before = earlier_rows(against)
        text += ["", f"The first cut beside the refined schematic of commit {against}:", "",
                 f"| Row | Worst at {against} | Margin | First cut | Margin |", "|---|---|---|---|---|"]
        for name, state, value, unit, sense, limit, margin_value, where in first_rows:
            old = before.get(name, ("none", "", ""))
            text.append(f"| {name} | {old[0]} | {old[1]} | {value:.3f} {unit} | {margin_value:+.3f} |")
    text += ["", "### Rd across Ld", "",
             "The model's worst margin of the first cut without Rd and with an rppd Rd across Ld, every other value "
             "kept. Rd stays out of the schematic unless it raises the worst margin.", "",
             "| Rd ohm | Worst margin | Row |", "|---|---|---|"]
    for resistance, score, worst in choices["damping"]:
        text.append(f"| {'none' if resistance is None else f'{resistance:g}'} | {score:+.3f} | {worst} |")
    if refined:
        first = refined["first_meeting"] if refined["first_meeting"] is not None else "none"
        best = refined["best"]
        text += ["", "## Refinement", "",
                 f"The refinement corrects the model by simulation (space mapping) on {len(refined['knobs'])} knobs "
                 f"({', '.join(refined['knobs'])}), each a factor on its first-cut value. Each evaluation simulates "
                 "one candidate: `sp` and `noise` at tt, slow and fast with 90 and 110 uA and `dc` at fast, and, once "
                 "those rows are met, the two-tone bench at slow and ss_cold with both IBIAS values and "
                 "`sp`, `noise` and `dc` at the four crossings, and once those are met, the ten mismatch samples. "
                 "Each row's difference between the simulation and the model corrects the model, at each simulated "
                 "point and elsewhere by the difference at the row's worst point, and the corrected model is "
                 "optimised again inside a trust region. The rows stop at the targets' margins at tt, slow and fast "
                 "and at their limits at the crossings.", "",
                 f"It stopped because {refined['stopped']}, after {refined['evaluations']} evaluations in "
                 f"{refined['seconds']:.0f} s. The first candidate meeting every row was evaluation {first}, and the "
                 f"chosen one is evaluation {best['count']}, whose least margin past the targets is "
                 f"{best['merit']:+.4f} (normalised to each row's limit).", "",
                 "| Evaluation | Least margin past the targets | Predicted | Trust radius | Accepted | Every row run | "
                 "M1, M2, M3 VDS - VDsat at slow, 110 uA, mV | at ss_cold, mV |", "|---|---|---|---|---|---|---|---|"]
        for step in refined["steps"]:
            room = step["headroom"]
            slow = ", ".join(f"{room.get(f'{name}@slow', float('nan')) * 1e3:+.0f}" for name in ("M1", "M2", "M3"))
            cold = ", ".join(f"{room.get(f'{name}@ss_cold', float('nan')) * 1e3:+.0f}" for name in ("M1", "M2", "M3"))
            predicted = "first cut" if step["predicted"] != step["predicted"] else f"{step['predicted']:+.4f}"
            text.append(f"| {step['count']} | {step['merit']:+.4f} | {predicted} | {step['radius']:.3f} | "
                        f"{'yes' if step['accepted'] else 'no'} | {'yes' if step['complete'] else 'no'} | {slow} | "
                        f"{cold} |")
        samples = best["mismatch"]
        if samples:
            text += ["", f"{len(samples)} fixed-seed mismatch samples at tt and 90 uA (seeds 1 to {len(samples)}) give S21 "
                     f"of {', '.join(f'{value:.2f}' for value in samples)} dB, the least {min(samples):.2f} dB.", ""]
        else:
            text += ["", "The chosen candidate did not reach the mismatch samples.", ""]
        bench_path = Path("build/lna/bench_sizing/bench.json")
        if bench_path.exists():
            bench = json.loads(bench_path.read_text())
            text += ["`make bench-sizing` runs the space mapping and scipy's differential evolution (seed 1, the same "
                     "bounds and simulations, at most 300 evaluations) side by side from the same first cut. "
                     f"It was run at {bench_made(bench_path)}.", "",
                     "| Optimizer | Evaluations | First meeting every row | Best least margin past the targets | Time s |",
                     "|---|---|---|---|---|"]
            for entry in bench:
                found = entry["first_meeting"] if entry["first_meeting"] is not None else "none"
                text.append(f"| {entry['label']} | {entry['evaluations']} | {found} | {entry['score']:+.4f} | "
                            f"{entry['seconds']:.0f} |")
            text.append("")
        text += ["The chosen candidate's simulated rows, the worst of each over its corners and IBIAS values:", "",
                 "| Row | Worst | Where |", "|---|---|---|"]
        judged = {row.name: row for row in mapping.rows(load_targets())}
        for name, values in best["simulated"].items():
            if values:
                where = judged[name].worst(values)
                text.append(f"| {name} | {values[where]:.3f} | {where} |")
        text.append("")
    model, points = model_of(schematic, folder / "refined_model")
    text += [REFINED, "", "Binding rows from `signoff sim signoff/lna.toml BENCH --schematic`:", ""]
    text += _row_table(rows)
    text += ["", "The model beside `signoff sim --schematic` on the refined schematic:", ""]
    text += _model_table(model, figures)
    if refined and "qin" in refined:
        text += ["", f"With the drawn Lg, Qin at 4 GHz is {refined['qin']:.3f} by the equations."]
    text += ["", "The stack current and VDS - VDsat by the DC plan from the tables, at the corner's own VDD:", "",
             "| Corner | IBIAS | Stack mA | M1 VDS - VDsat mV | M2 | M3 |", "|---|---|---|---|---|---|"]
    for entry in points:
        devices = entry.devices
        room = [1e3 * devices[name].headroom for name in ("M1", "M2", "M3")]
        text.append(f"| {entry.corner} | {entry.ibias * 1e6:.0f}u | {entry.stack_current * 1e3:.3f} | {room[0]:+.1f} | "
                    f"{room[1]:+.1f} | {room[2]:+.1f} |")
    by_place = {(entry.corner, round(entry.ibias * 1e6)): entry.stack_current for entry in points}
    spread = by_place[("fast", 110)] / by_place[("slow", 90)]
    text += ["", f"From slow with 90 uA to fast with 110 uA the stack current grows {spread:.3f} times, against the "
             f"{110 / 90:.3f} of the IBIAS range alone."]
    text += ["", "| Bench | Corner | Conditions | Figures |", "|---|---|---|---|"]
    for bench in figures:
        for (corner, conditions), shown_values in figures[bench].items():
            shown = ", ".join(f"{name} {value:.3f}" for name, value in shown_values.items())
            text.append(f"| {bench} | {corner} | {conditions} | {shown} |")
    text.append("")
    Path(output).write_text("\n".join(text))
    report(f"size-report: {output}")

    # the crossings on both schematics
    cross = ["# LNA at the corner crossings", "",
             "The four crossings of the plan at schematic level, from the sizing's own runs of the sp, noise and dc "
             f"benches (IBIAS 90 and 110 uA) on the first cut and the refined schematic, at {made}, `{command}`. "
             "They are to be run again on the extracted netlist once the layout exists.", "",
             "| Crossing | MOS | Resistor and capacitor | VDD | Temperature |", "|---|---|---|---|---|"]
    for name in CROSSINGS:
        info = CORNERS[name]
        cross.append(f"| {name} | {info.mos} | {info.res}, {info.cap} | {info.vdd:g} V | {info.temp:g} C |")
    for label, path in (("first cut", first_cut), ("refined schematic", schematic)):
        where = folder / f"crossings_{label.split()[0]}"
        scratch = where / "lna.sch"
        where.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, scratch)
        outcome = evaluate(scratch, where / "runs", corners=CROSSINGS, two_tone=False)
        if outcome.error:
            raise SizingError(outcome.error)
        cross += ["", f"## {label.capitalize()}", "", "| Figure | Corner | IBIAS | Value | Row | Margin |",
                  "|---|---|---|---|---|---|"]
        for key, value in sorted(outcome.figures.items()):
            figure, place = key.split("@")
            corner, ibias = place.split("/")
            row = next((name for name, (printed, _, _) in ROWS.items() if figure.endswith(printed)), None)
            shown = f"{margin(row, value):+.3f}" if row else ""
            cross.append(f"| {figure} | {corner} | {ibias} | {value:.3f} | {row or ''} | {shown} |")
        cross += ["", "| Device and corner | VDS - VDsat mV |", "|---|---|"]
        for key, value in outcome.headroom.items():
            cross.append(f"| {key} at 90 uA | {value * 1e3:+.1f} |")
    # point to the same rows on the layout
    cross += ["", "## On the layout", "",
              "The same rows at these crossings on the extracted netlist, and on it with the drawn leads and returns, "
              "are in [LNA crossings on the layout](lna_crossings_layout.md), which `make crossings` writes."]
    Path(crossings).write_text("\n".join(cross) + "\n")
    report(f"size-report: {crossings}")
