"""The vilmar command."""

import argparse
import sys
from pathlib import Path

from vilmar.extract import ExtractError
from vilmar.kit import DEFAULT_KIT, Kit, KitError
from vilmar.layout.tech import LayoutError
from vilmar.netlist import NetlistError


def progress(message):
    print(f"vilmar: {message}", flush=True)


def layout(args):
    from vilmar.layout import lna
    from vilmar.layout.tech import Tech

    if args.cell not in lna.CELLS:
        raise LayoutError(f"no layout generator for cell {args.cell} (known: {', '.join(lna.CELLS)})")
    tech = Tech(Kit(args.kit))
    netlist = Path(args.netlist or f"build/lna/{args.cell}.spice")
    output = Path(args.output or f"build/gds/{args.cell}.gds")
    progress(f"layout {args.cell}: sizes from {netlist}")
    drawn = lna.CELLS[args.cell](tech, netlist)
    output.parent.mkdir(parents=True, exist_ok=True)
    drawn.write(str(output))
    top = drawn.top_cell()
    box = top.dbbox()
    progress(f"layout {args.cell}: {box.width():.3f} x {box.height():.3f} um written to {output}")
    return 0


def render(args):
    from vilmar.layout.render import render as picture

    gds = Path(args.layout or f"build/gds/{args.cell}.gds")
    output = Path(args.output or f"doc/{args.cell}_layout.png")
    picture(gds, output, cell=args.cell, width=args.width)
    progress(f"render {args.cell}: {gds} drawn into {output}, {args.width} pixels wide")
    return 0


def floorplan_report(args):
    from vilmar.layout.floorplan import write_report
    from vilmar.layout.tech import LayoutError, Tech

    try:
        output = write_report(Tech(Kit(args.kit)), Path(args.netlist), Path(args.layout), Path(args.report),
                              Path(args.output), args.picture, args.command, Path(args.budget), Path(args.extracted))
    except LayoutError as error:
        print(f"vilmar: floorplan-report: {error}", file=sys.stderr)
        return 1
    progress(f"floorplan-report: {output} written")
    return 0


def signoff_report(args):
    from vilmar.lna.signoff_report import ReportError, write

    try:
        count = write(Path(args.schematic), Path(args.extracted), Path(args.output), args.made_by)
    except ReportError as error:
        print(f"vilmar: signoff-report: {error}", file=sys.stderr)
        return 2
    progress(f"signoff-report: {count} points side by side in {args.output}")
    return 0


def extract(args):
    from vilmar.extract import extract as own_extraction
    from vilmar.layout.tech import Tech

    tech = Tech(Kit(args.kit))
    gds = Path(args.layout or f"build/gds/{args.cell}.gds")
    schematic = Path(args.schematic or f"build/lna/{args.cell}.spice")
    # the R and the unmerged extractions go beside the signed one, never over it
    name = args.cell + ("_rc" if args.resistance else "") + ("_unmerged" if args.unmerged else "")
    output = Path(args.output or f"build/pex/{name}.spice")
    folder = Path(args.folder or f"build/pex/{name}")
    parasitics = ", R and C" if args.resistance else ""
    progress(f"extract {args.cell}: {gds}{parasitics} with Magic at the {args.corner} style")
    spirals = own_extraction(tech, args.cell, gds, schematic, output, folder, args.corner, args.resistance,
                             not args.unmerged)
    for spiral in spirals:
        state = "intact" if spiral.intact else "open between LA and LB"
        progress(f"extract {args.cell}: {spiral.name} w {spiral.w:g} s {spiral.s:g} d {spiral.d:g} um, "
                 f"{spiral.turns} turns, {state}")
    count = len(spirals)
    progress(f"extract {args.cell}: {count} spiral{'' if count == 1 else 's'} put back in {output}")
    return 0


def spiral(args):
    from vilmar.kit import corner
    from vilmar.layout.spiral import Spiral as Drawn
    from vilmar.layout.tech import Tech
    from vilmar.spiral import Spiral, SpiralError, describe

    sheet = corner(args.corner).tm2_rsheet
    try:
        geometry = Spiral(args.w, args.s, args.d, args.turns)
    except SpiralError as error:
        raise LayoutError(str(error)) from None
    Drawn.check(Tech(Kit(args.kit)), args.w, args.s, args.d, args.turns)
    for line in describe(geometry, sheet):
        print(line)
    return 0


def check_shunt(args):
    from vilmar.shunt import BLOCKS, ShuntError, compare
    from vilmar.spice import SpiceError

    netlist = Path(args.netlist or f"build/pex/{args.cell}.spice")
    folder = Path(args.folder or f"build/shunt/{args.cell}")
    if args.cell in BLOCKS:
        return check_block_shunt(args.cell, netlist, args.library, folder)
    try:
        results = compare(netlist, args.library, args.cell, folder)
    except (ShuntError, SpiceError) as error:
        print(f"vilmar: check-shunt {args.cell}: {error}", file=sys.stderr)
        print(f"shunt check {args.cell}: fail")
        return 1
    for result in results:
        progress(f"check-shunt {args.cell}: {result.line()}")
    passed = all(result.passed for result in results)
    print(f"shunt check {args.cell}: {'pass' if passed else 'fail'}")
    return 0 if passed else 1


def check_block_shunt(cell, netlist, library, folder):
    from vilmar.shunt import ShuntError, compare_each

    try:
        carvings = compare_each(netlist, library, cell, folder)
    except ShuntError as error:
        print(f"vilmar: check-shunt {cell}: {error}", file=sys.stderr)
        print(f"shunt check {cell}: fail")
        return 1

    # report each spiral, carved out with its own shunt
    for carving in carvings:
        who = f"{cell} {carving.instance}"
        if carving.problem:
            print(f"vilmar: check-shunt {who}: {carving.problem}", file=sys.stderr)
        for result in carving.results:
            progress(f"check-shunt {who}: {result.line()}")
        print(f"shunt check {who}: {'pass' if carving.passed else 'fail'}", flush=True)
    passed = all(carving.passed for carving in carvings)
    print(f"shunt check {cell}: {'pass' if passed else 'fail'}")
    return 0 if passed else 1


def check_s11(args):
    from vilmar.s11check import LIMIT, CheckError, check

    try:
        result = check(Path(args.netlist), Path(args.folder), report=lambda line: progress(f"check-s11: {line}"))
    except CheckError as error:
        print(f"vilmar: check-s11: {error}", file=sys.stderr)
        print("s11 check: error, no verdict")
        return 2
    progress(f"check-s11: worst S11 {result.decibels:.3f} dB at {result.frequency / 1e9:.3f} GHz over 2 to 6 GHz, "
             f"with the {result.model} spirals")
    print(f"s11 check: {'pass' if result.passed else 'fail'} ({result.decibels:.3f} dB against {LIMIT:g} dB)")
    return 0 if result.passed else 1


def attribute(args):
    from vilmar.lna.attribution import AttributionError, attribute as run_variants, write_report

    if args.block != "lna":
        print(f"vilmar: attribute: no attribution for block {args.block} (known: lna)", file=sys.stderr)
        return 1
    # the R group's netlists only when asked, since its runs take minutes each
    rc = Path(args.rc) if args.resistance else None
    unmerged = Path(args.unmerged) if args.resistance else None
    command = args.command or ".venv/bin/python -m vilmar attribute lna" + (" --resistance" if args.resistance else "")
    try:
        done, totals, names = run_variants(Path(args.schematic), Path(args.extracted), Path(args.folder), args.jobs,
                                           args.least * 1e-15, args.samples,
                                           report=lambda line: progress(f"attribute: {line}"), rc=rc,
                                           unmerged=unmerged)
        output = write_report(done, totals, names, Path(args.schematic), Path(args.extracted), Path(args.folder),
                              Path(args.output), command, args.least * 1e-15, rc=rc, unmerged=unmerged)
    except AttributionError as error:
        print(f"vilmar: attribute: {error}", file=sys.stderr)
        return 1
    progress(f"attribute: {output} written")
    return 0


def budget(args):
    import time

    from vilmar.lna.budget import BudgetError, sweep, write_report, write_table

    if args.block != "lna":
        print(f"vilmar: budget: no budget for block {args.block} (known: lna)", file=sys.stderr)
        return 1
    started = time.perf_counter()
    try:
        result = sweep(Path(args.netlist), Path(args.folder), args.jobs,
                       report=lambda line: progress(f"budget: {line}"))
        missed = write_report(result, Path(args.netlist), Path(args.folder), Path(args.output), args.command)
        table = write_table(result, Path(args.table))
    except BudgetError as error:
        print(f"vilmar: budget: {error}", file=sys.stderr)
        return 1
    progress(f"budget: {args.output} and {table} written in {time.perf_counter() - started:.0f} s")
    if missed:
        print(f"vilmar: budget: with every entry at its budget these miss: {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


def leads(args):
    import time

    from vilmar.layout.tech import Tech
    from vilmar.lna import leads_report
    from vilmar.lna.leads import LeadsError, check_layout, couplings, ground_mesh, place_leads, write_leads
    from vilmar.netlist import read_subckt

    if args.block != "lna":
        print(f"vilmar: leads: no leads netlist for block {args.block} (known: lna)", file=sys.stderr)
        return 1
    started = time.monotonic()
    try:
        # read the leads and the wide ground from the generator, once the built layout is what it draws
        tech = Tech(Kit(args.kit))
        block = check_layout(tech, Path(args.schematic), Path(args.layout))
        placed, strap = place_leads(block, read_subckt(args.schematic, "lna"))
        ground = ground_mesh(tech, block, block.dims, Path(args.layout))
        coupled = {"leads": couplings(block, placed, strap), "returns": couplings(block, placed, strap, ground)}
        for lead in placed:
            state = "put in" if lead.put_in else "left out"
            progress(f"leads: {lead.name}: {lead.length:.1f} um, {lead.inductance * 1e12:.1f} pH, "
                     f"{lead.resistance:.3f} ohm, {state}")

        # write the leads netlist, and the returns netlist beside it
        for output, pieces, what in ((args.output, None, "leads"), (args.returns, ground, "leads and returns")):
            header = f"* lna: {args.extracted} with the {what} of {args.layout} in series, written by vilmar leads\n"
            write_leads(Path(args.extracted), Path(args.schematic), placed, strap, Path(output), header=header,
                        ground=pieces, coupled=coupled["returns" if pieces else "leads"])
            progress(f"leads: {output} written")
        if args.netlist_only:
            return 0

        # run the netlists, then find the part behind each row lost
        report = lambda line: progress(f"leads: {line}")
        table = leads_report.compare(Path(args.extracted), Path(args.output), Path(args.returns), Path(args.limits),
                                     Path(args.values), Path(args.folder), args.jobs, report)
        misses, found = leads_report.costs(table, Path(args.extracted), Path(args.schematic), placed, strap, ground,
                                           coupled, Path(args.folder), args.jobs, report)
        output = leads_report.write_report(placed, strap, ground, coupled["returns"], table, misses, found,
                                           Path(args.report), args.command, args.extracted, args.layout)
    except (LeadsError, NetlistError) as error:
        print(f"vilmar: leads: {error}", file=sys.stderr)
        return 1
    for kind, row, corner, ibias, signoff, value in misses:
        progress(f"leads: {row.name} at {corner} with IBIAS {ibias} is met as extracted ({signoff:.3f}) "
                 f"and missed on the {kind} netlist ({value:.3f})")
    progress(f"leads: {output} written after {time.monotonic() - started:.0f} s")
    return 0


def crossings(args):
    import time

    from vilmar.lna import crossings as crossing
    from vilmar.lna.leads import LeadsError
    from vilmar.lna.size import SizingError, load_targets

    if args.block != "lna":
        print(f"vilmar: crossings: no crossings for block {args.block} (known: lna)", file=sys.stderr)
        return 1
    started = time.monotonic()
    report = lambda line: progress(f"crossings: {line}")
    paths = (args.extracted, args.leads, args.returns)
    try:
        # run the three netlists, then judge and write
        lines = crossing.run(*paths, load_targets(args.targets), args.limits, Path(args.folder), args.jobs, report)
        output, missed = crossing.write_report(lines, Path(args.report), args.command, paths)
    except (LeadsError, NetlistError, SizingError) as error:
        print(f"vilmar: crossings: {error}", file=sys.stderr)
        return 1
    for item, corner, ibias, netlist, value in missed:
        report(f"{item.name} at {corner} with IBIAS {ibias} is missed on the {netlist} netlist ({value:.3f})")
    report(f"{len(lines)} row points judged, {len(missed)} missed; {output} written after "
           f"{time.monotonic() - started:.0f} s")
    return 0


def decap_trial(args):
    import time

    from vilmar.layout.tech import Tech
    from vilmar.lna import decap
    from vilmar.lna.leads import LeadsError

    if args.block != "lna":
        print(f"vilmar: decap-trial: no leads netlist for block {args.block} (known: lna)", file=sys.stderr)
        return 1
    started = time.monotonic()
    report = lambda line: progress(f"decap-trial: {line}")
    try:
        # place the capacitor by the drawn pins
        distances = decap.nearest_ground(Tech(Kit(args.kit)), Path(args.schematic), Path(args.layout))
        places = decap.places(distances)
        for place in places:
            report(f"{place.netlist} netlist, across {place.text}")

        # run every variant and judge it against its base
        found, trials = decap.run_trial(places, Path(args.leads), Path(args.returns), Path(args.limits),
                                        Path(args.folder), args.jobs, report)
        judged = decap.judge(found, trials)
        output = decap.write_report(trials, judged, distances, places, Path(args.report), args.command)
    except (LeadsError, NetlistError) as error:
        print(f"vilmar: decap-trial: {error}", file=sys.stderr)
        return 1
    for trial, _, kept, worst, best in judged:
        report(f"{trial.name}: {decap.decision(kept, worst, best)}")
    report(f"{sum(entry[2] for entry in judged)} of {len(judged)} variants kept; {output} written after "
           f"{time.monotonic() - started:.0f} s")
    return 0


def tables(args):
    from vilmar.gmid import TableError, build

    try:
        build(Kit(args.kit), Path(args.folder), args.device, args.corner, args.jobs, report=progress)
    except TableError as error:
        print(f"vilmar: tables: {error}", file=sys.stderr)
        return 1
    return 0


def gmid_report(args):
    from vilmar.gmid import TableError
    from vilmar.gmid_report import write_report

    try:
        write_report(Path(args.folder), Path(args.output), args.command, report=progress)
    except TableError as error:
        print(f"vilmar: gmid-report: {error}", file=sys.stderr)
        return 1
    return 0


def size_block(args):
    import time

    from vilmar.layout.tech import Tech
    from vilmar.lna.size import SizingError, load_targets, size, write
    from vilmar.lna.size import record as sizing_record

    if args.block != "lna":
        print(f"vilmar: size: no sizing for block {args.block} (known: lna)", file=sys.stderr)
        return 1
    import json

    from vilmar.lna.refine import ShortOfTargets, size_refined

    started = time.perf_counter()
    output = Path(args.output) if args.output else Path(args.schematic)
    try:
        targets = load_targets(args.targets)
        tech = Tech(Kit(args.kit))
        design = size(targets, tech, Path(args.tables), report=print, schematic=Path(args.schematic))
        first = write(design, Path(args.schematic), output.with_name(f"{output.stem}_first_cut{output.suffix}"))
        progress(f"size lna: first cut written to {first}")
        Path(args.folder).mkdir(parents=True, exist_ok=True)
        (Path(args.folder) / "first_cut.json").write_text(json.dumps(sizing_record(design), indent=1))
        if not args.first_cut:
            design.sizes, record = size_refined(design, tech, targets, Path(args.schematic), Path(args.folder),
                                                args.jobs, report=print)
            record["seconds"] = time.perf_counter() - started
            Path(args.folder).mkdir(parents=True, exist_ok=True)
            (Path(args.folder) / "record.json").write_text(json.dumps(record, indent=1))
        written = write(design, Path(args.schematic), Path(args.output) if args.output else None)
    except ShortOfTargets as error:
        return short_of_targets(error, design, args, output, started)
    except SizingError as error:
        print(f"vilmar: size lna: {error}; the schematic is left as it was", file=sys.stderr)
        return 1
    progress(f"size lna: sizes written to {written} in {time.perf_counter() - started:.1f} s")
    return 0


def short_of_targets(error, design, args, output, started):
    """Write a short refinement's best candidate under a name that says so, and end on the error."""
    import json
    import time

    from vilmar.lna.size import SizingError, write

    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    error.record["seconds"] = time.perf_counter() - started
    (folder / "record_short_of_targets.json").write_text(json.dumps(error.record, indent=1))
    design.sizes = error.sizes
    best = folder / f"{output.stem}_short_of_targets{output.suffix}"
    try:
        write(design, Path(args.schematic), best)
    except SizingError as failed:
        print(f"vilmar: size lna: {error}; its best candidate could not be written ({failed}), and {output} is "
              "left as it was", file=sys.stderr)
        return 1
    print(f"vilmar: size lna: {error}; that candidate is written to {best} only, and {output} is left as it was",
          file=sys.stderr)
    return 1


def size_report(args):
    from vilmar.lna.report import write_sizing
    from vilmar.lna.size import SizingError

    try:
        write_sizing(Path(args.output), args.command, against=args.against, report=progress)
    except SizingError as error:
        print(f"vilmar: size-report: {error}", file=sys.stderr)
        return 1
    return 0


def bench_sizing(args):
    import json
    import time

    from vilmar.layout.tech import Tech
    from vilmar.lna.refine import blind, size_refined
    from vilmar.lna.size import SizingError, load_targets, size

    try:
        targets = load_targets(args.targets)
        tech = Tech(Kit(args.kit))
        design = size(targets, tech, report=print)
        rows = []
        started = time.perf_counter()
        _, record = size_refined(design, tech, targets, Path("design/lna/lna.sch"), Path(args.folder) / "space_mapping",
                                 args.jobs, report=print)
        rows.append(dict(label="space mapping", evaluations=record["evaluations"],
                         first_meeting=record["first_meeting"], score=record["best"]["merit"],
                         seconds=time.perf_counter() - started))
        rows.append(blind(design, tech, targets, Path("design/lna/lna.sch"), Path(args.folder) / "differential_evolution",
                          args.jobs, report=print))
    except SizingError as error:
        print(f"vilmar: bench-sizing: {error}", file=sys.stderr)
        return 1
    print("| optimizer | evaluations | to the first design meeting every row | best worst margin past the targets | time s |")
    print("|---|---|---|---|---|")
    for row in rows:
        first = row["first_meeting"] if row["first_meeting"] is not None else "none"
        print(f"| {row['label']} | {row['evaluations']} | {first} | {row['score']:+.4f} | {row['seconds']:.0f} |")
    Path(args.folder).mkdir(parents=True, exist_ok=True)
    (Path(args.folder) / "bench.json").write_text(json.dumps(rows, indent=1))
    from vilmar.lna.report import _made
    (Path(args.folder) / "commit.txt").write_text(f"{_made()}, `make bench-sizing`\n")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="vilmar", description="Sizing and layout of RF blocks on IHP SG13G2.")
    top.add_argument("--kit", default=DEFAULT_KIT, help=f"kit under $PDK_ROOT (default {DEFAULT_KIT})")
    steps = top.add_subparsers(dest="step", metavar="STEP", required=True)

    step = steps.add_parser("layout", help="draw a cell's layout from its schematic netlist")
    step.add_argument("cell", metavar="CELL")
    step.add_argument("--netlist", help="schematic netlist (default build/lna/CELL.spice)")
    step.add_argument("--output", help="GDS file (default build/gds/CELL.gds)")
    step.set_defaults(run=layout)

    step = steps.add_parser("render", help="draw a built cell's layout into a PNG with the kit's colours")
    step.add_argument("cell", metavar="CELL")
    step.add_argument("--layout", help="GDS file (default build/gds/CELL.gds)")
    step.add_argument("--output", help="PNG file (default doc/CELL_layout.png)")
    step.add_argument("--width", type=int, default=900, help="picture width in pixels (default 900)")
    step.set_defaults(run=render)

    step = steps.add_parser("floorplan-report", help="write reports/lna_floorplan.md from the drawn LNA")
    step.add_argument("--netlist", default="build/lna/lna.spice", help="the LNA's schematic netlist")
    step.add_argument("--layout", default="build/gds/lna.gds", help="the built LNA")
    step.add_argument("--report", default="build/signoff/lna/report.json", help="signoff's report with lna.area_um2")
    step.add_argument("--budget", default="reports/lna_budget.csv", help="the budget table of make budget")
    step.add_argument("--extracted", default="build/pex/lna.spice", help="the own extraction")
    step.add_argument("--output", default="reports/lna_floorplan.md", help="report to write")
    step.add_argument("--picture", default="../doc/lna_layout.png", help="the picture's path as the report links it")
    step.add_argument("--command", default="make layouts pictures pex && signoff run signoff/lna.toml --only lvs && "
                      ".venv/bin/python -m vilmar floorplan-report", help="the command named in the report")
    step.set_defaults(run=floorplan_report)

    step = steps.add_parser("signoff-report", help="write reports/lna_signoff.md from the schematic's and the layout's values")
    step.add_argument("--schematic", default="reports/lna_values_schematic.csv", help="signoff sim --schematic values")
    step.add_argument("--extracted", default="reports/lna_values_extracted.csv", help="signoff run values")
    step.add_argument("--output", default="reports/lna_signoff.md", help="report to write")
    step.add_argument("--made-by", required=True, help="the commit and commands that made both values files")
    step.set_defaults(run=signoff_report)

    step = steps.add_parser("extract", help="write a cell's own extracted netlist with its spirals put back")
    step.add_argument("cell", metavar="CELL")
    step.add_argument("--layout", help="GDS file (default build/gds/CELL.gds)")
    step.add_argument("--schematic", help="schematic netlist for the port order (default build/lna/CELL.spice)")
    step.add_argument("--output", help="netlist to write (default build/pex/CELL.spice)")
    step.add_argument("--folder", help="run folder for Magic (default build/pex/CELL)")
    step.add_argument("--corner", default="tt", help="Magic's extraction style: tt, high or low (default tt)")
    step.add_argument("--resistance", action="store_true",
                      help="add Magic's wiring R (extresist), fingers unmerged where their terminals differ "
                      "(default output build/pex/CELL_rc.spice, folder build/pex/CELL_rc)")
    step.add_argument("--unmerged", action="store_true",
                      help="leave every finger its own instance (default output build/pex/CELL_unmerged.spice)")
    step.set_defaults(run=extract)

    step = steps.add_parser("spiral", help="print a spiral's model figures and its self-resonance")
    for name, meaning in (("w", "track width"), ("s", "spacing"), ("d", "inner diameter")):
        step.add_argument(name, type=float, help=f"{meaning} in um")
    step.add_argument("turns", type=int, help="whole turns")
    step.add_argument("--corner", default="tt", help="corner whose TM2 sheet is used (default tt)")
    step.set_defaults(run=spiral)

    step = steps.add_parser("check-shunt", help="compare an extracted spiral's shunt admittance with its model, "
                           "each spiral of the LNA carved out alone")
    step.add_argument("cell", metavar="CELL")
    step.add_argument("--netlist", help="own extracted netlist (default build/pex/CELL.spice)")
    step.add_argument("--library", default="models/inductor2.lib", help="spiral model library")
    step.add_argument("--folder", help="ngspice run folder (default build/shunt/CELL)")
    step.set_defaults(run=check_shunt)

    step = steps.add_parser("check-s11", help="simulate the LNA's S11 at tt in the sp bench and judge it against -10 dB")
    step.add_argument("netlist", metavar="NETLIST", help="netlist holding .subckt lna RFIN RFOUT IBIAS VDD VSS")
    step.add_argument("--folder", default="build/s11", help="ngspice run folder, emptied first (default build/s11)")
    step.set_defaults(run=check_s11)

    step = steps.add_parser("attribute", help="run the LNA with its extracted parasitics one group and one net at a "
                            "time, and write reports/lna_attribution.md")
    step.add_argument("block", metavar="BLOCK", help="lna")
    step.add_argument("--schematic", default="build/lna/lna.spice", help="schematic netlist")
    step.add_argument("--extracted", default="build/pex/lna.spice", help="own extracted netlist")
    step.add_argument("--folder", default="build/attribution", help="run folders, one a variant, emptied first")
    step.add_argument("--jobs", type=int, default=3, help="variants at once, one ngspice thread each (default 3)")
    step.add_argument("--least", type=float, default=20.0,
                      help="fF of Magic C a net must carry to be removed alone (default 20)")
    step.add_argument("--samples", type=int, default=10, help="mismatch samples of the groups (default 10)")
    step.add_argument("--output", default="reports/lna_attribution.md", help="report to write")
    step.add_argument("--resistance", action="store_true",
                      help="also run the wiring resistance group and its nets, some minutes a run")
    step.add_argument("--rc", default="build/pex/lna_rc.spice", help="R extraction (vilmar extract lna --resistance)")
    step.add_argument("--unmerged", default="build/pex/lna_unmerged.spice",
                      help="C extraction with the fingers unmerged (vilmar extract lna --unmerged)")
    step.add_argument("--command", help="the command named in the report (default the one run)")
    step.set_defaults(run=attribute)

    step = steps.add_parser("budget", help="split the LNA's row margins into a parasitic budget for the layout, and "
                            "write reports/lna_budget.md and lna_budget.csv")
    step.add_argument("block", metavar="BLOCK", help="lna")
    step.add_argument("--netlist", default="build/lna/lna.spice", help="schematic netlist")
    step.add_argument("--folder", default="build/budget", help="run folders, one a variant, emptied first")
    step.add_argument("--jobs", type=int, default=3, help="runs at once, one ngspice thread each (default 3)")
    step.add_argument("--output", default="reports/lna_budget.md", help="report to write")
    step.add_argument("--table", default="reports/lna_budget.csv", help="budget table to write")
    step.add_argument("--command", default=".venv/bin/python -m vilmar budget lna",
                      help="the command named in the report")
    step.set_defaults(run=budget)

    step = steps.add_parser("leads", help="write the extracted LNA with its drawn leads in series, run the benches "
                            "on it and write reports/lna_leads.md")
    step.add_argument("block", metavar="BLOCK", help="lna")
    step.add_argument("--schematic", default="build/lna/lna.spice", help="schematic netlist the layout is drawn from")
    step.add_argument("--layout", default="build/gds/lna.gds", help="the built LNA")
    step.add_argument("--extracted", default="build/pex/lna.spice", help="own extracted netlist")
    step.add_argument("--output", default="build/extracted/lna_leads.spice", help="leads netlist to write")
    step.add_argument("--returns", default="build/extracted/lna_returns.spice",
                      help="returns netlist to write, with the ports VSS_IN and VSS_OUT")
    step.add_argument("--netlist-only", action="store_true", help="write the netlists and run no bench")
    step.add_argument("--folder", default="build/leads", help="run folders, one a netlist and point")
    step.add_argument("--limits", default="signoff/lna.limits.toml", help="the locked limits")
    step.add_argument("--values", default="reports/lna_values_extracted.csv", help="signoff's values of the extraction")
    step.add_argument("--jobs", type=int, default=2, help="runs at once, one ngspice thread each (default 2)")
    step.add_argument("--report", default="reports/lna_leads.md", help="report to write")
    step.add_argument("--command", default="make leads", help="the command named in the report")
    step.set_defaults(run=leads)

    step = steps.add_parser("crossings", help="run the crossing rows on the extracted, leads and returns netlists "
                            "and write reports/lna_crossings_layout.md")
    step.add_argument("block", metavar="BLOCK", help="lna")
    step.add_argument("--extracted", default="build/pex/lna.spice", help="own extracted netlist")
    step.add_argument("--leads", default="build/extracted/lna_leads.spice", help="leads netlist")
    step.add_argument("--returns", default="build/extracted/lna_returns.spice", help="returns netlist")
    step.add_argument("--targets", default="design/lna/targets.toml", help="design targets, for the sizing's rows")
    step.add_argument("--limits", default="signoff/lna.limits.toml", help="the locked limits, for the rows' units")
    step.add_argument("--folder", default="build/crossings", help="run folders, one a netlist and point")
    step.add_argument("--jobs", type=int, default=4, help="runs at once, one ngspice thread each (default 4)")
    step.add_argument("--report", default="reports/lna_crossings_layout.md", help="report to write")
    step.add_argument("--command", default="make crossings", help="the command named in the report")
    step.set_defaults(run=crossings)

    step = steps.add_parser("decap-trial", help="try a VDD to VSS capacitor on the leads and returns netlists and "
                            "write reports/lna_decap.md")
    step.add_argument("block", metavar="BLOCK", help="lna")
    step.add_argument("--schematic", default="build/lna/lna.spice", help="schematic netlist the layout is drawn from")
    step.add_argument("--layout", default="build/gds/lna.gds", help="the built LNA, for the pins' places")
    step.add_argument("--leads", default="build/extracted/lna_leads.spice", help="leads netlist")
    step.add_argument("--returns", default="build/extracted/lna_returns.spice", help="returns netlist")
    step.add_argument("--limits", default="signoff/lna.limits.toml", help="the locked limits")
    step.add_argument("--folder", default="build/decap", help="run folders, one a variant and point")
    step.add_argument("--jobs", type=int, default=3, help="runs at once, one ngspice thread each (default 3)")
    step.add_argument("--report", default="reports/lna_decap.md", help="report to write")
    step.add_argument("--command", default="make decap-trial", help="the command named in the report")
    step.set_defaults(run=decap_trial)

    step = steps.add_parser("tables", help="sweep the kit's low-voltage MOS and write the gm/ID tables")
    step.add_argument("--folder", default="build/gmid", help="tables and run folders (default build/gmid)")
    step.add_argument("--device", action="append", help="one device only (repeatable; default both)")
    step.add_argument("--corner", action="append", help="one corner only (repeatable; default all five)")
    step.add_argument("--jobs", type=int, help="ngspice runs at once (default: the cores this process may use)")
    step.set_defaults(run=tables)

    step = steps.add_parser("size", help="size a block from its equations and the gm/ID tables")
    step.add_argument("block", metavar="BLOCK", help="lna")
    step.add_argument("--targets", default="design/lna/targets.toml", help="design targets")
    step.add_argument("--schematic", default="design/lna/lna.sch", help="schematic whose sizes are written")
    step.add_argument("--output", help="write the sized schematic here instead of over --schematic")
    step.add_argument("--tables", default="build/gmid", help="where the gm/ID tables are")
    step.add_argument("--first-cut", action="store_true", help="write the first cut without the refinement")
    step.add_argument("--folder", default="build/lna/refine", help="run folders of the refinement")
    step.add_argument("--jobs", type=int, default=len(__import__("os").sched_getaffinity(0)),
                      help="ngspice runs at once (default: the cores this process may use)")
    step.set_defaults(run=size_block)

    step = steps.add_parser("bench-sizing", help="the refinement and a blind optimizer side by side")
    step.add_argument("--targets", default="design/lna/targets.toml", help="design targets")
    step.add_argument("--folder", default="build/lna/bench_sizing", help="run folders")
    step.add_argument("--jobs", type=int, default=len(__import__("os").sched_getaffinity(0)),
                      help="ngspice runs at once")
    step.set_defaults(run=bench_sizing)

    step = steps.add_parser("size-report", help="write reports/lna_sizing.md and lna_crossings.md from the sizing")
    step.add_argument("--output", default="reports/lna_sizing.md", help="report to write")
    step.add_argument("--command", default="vilmar size lna && make netlists && vilmar size-report",
                      help="the command named in the report")
    step.add_argument("--against", metavar="COMMIT", help="list the refined rows of an earlier commit's report beside")
    step.set_defaults(run=size_report)

    step = steps.add_parser("gmid-report", help="write reports/gmid.md and its plots from the tt tables")
    step.add_argument("--folder", default="build/gmid", help="where the tables are (default build/gmid)")
    step.add_argument("--output", default="reports/gmid.md", help="report to write (default reports/gmid.md)")
    step.add_argument("--command", default="make tables && .venv/bin/python -m vilmar gmid-report",
                      help="the command named in the report")
    step.set_defaults(run=gmid_report)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except KitError as error:
        print(f"vilmar: {error}", file=sys.stderr)
        return 2
    except (LayoutError, NetlistError, ExtractError) as error:
        print(f"vilmar: {args.step}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
