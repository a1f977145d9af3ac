"""Guard ring rule."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as kdb  # noqa: E402

from vilmar.kit import DEFAULT_KIT, Kit, KitError  # noqa: E402
from vilmar.layout.tech import Tech  # noqa: E402

CLOSED, CONTACTS, TIED, ENCLOSES = "closed ring", "contacts and Metal1", "tied to VSS", "encloses M1"


class InputError(Exception):
    """A layout that cannot be read or has nothing to check."""


class Check:
    def __init__(self, name, status="pass", reason=""):
        self.name, self.status, self.reason = name, status, reason

    def line(self):
        return f"{self.name}: {self.status}" + (f" ({self.reason})" if self.reason else "")

    def report(self):
        return {"name": self.name, "status": self.status, "reason": self.reason}


def fail(name, reason):
    return Check(name, "fail", reason)


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def not_run(name):
    return Check(name, "not run", "no closed p+ ring to check against")


class Cell:
    """One flattened cell with its layers as regions."""

    def __init__(self, path, name, tech):
        path = Path(path)
        if not path.exists():
            raise InputError(f"{path} does not exist")
        if not path.is_file():
            raise InputError(f"{path} is not a file")
        layout = kdb.Layout()
        try:
            layout.read(str(path))
        except Exception as error:
            message = str(error).splitlines()[0] if str(error) else type(error).__name__
            message = message.removesuffix(" in Layout.read")
            raise InputError(f"cannot read {path} ({message})") from None

        # pick the cell
        if name is None:
            tops = layout.top_cells()
            if len(tops) != 1:
                raise InputError(f"{path} has {len(tops)} top cells, name one with --cell")
            name = tops[0].name
        cell = layout.cell(name)
        if cell is None:
            raise InputError(f"{path} has no cell {name}")

        # flatten and refuse an empty cell
        layout.flatten(cell.cell_index(), -1, True)
        if all(cell.shapes(index).is_empty() for index in layout.layer_indexes()):
            raise InputError(f"cell {name} in {path} is empty")

        self.path, self.name, self.tech = path, name, tech
        self.layout, self.cell = layout, cell
        self.dbu = layout.dbu

    def index(self, name):
        return self.layout.layer(*self.tech.layer(name))

    def region(self, name):
        return kdb.Region(self.cell.begin_shapes_rec(self.index(name)))

    def texts(self, name, string):
        found = kdb.Texts(self.cell.begin_shapes_rec(self.index(name)))
        return [text.position() for text in found.each() if text.string == string]

    def where(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) um"


class GuardRing:
    """The four checks of the substrate-tie ring around M1."""

    def __init__(self, cell, vss):
        self.cell, self.vss = cell, vss
        activ, psd = cell.region("Activ"), cell.region("pSD")
        self.pactiv = activ & psd
        self.nactiv = activ - psd
        self.metal1 = cell.region("Metal1")
        self.ring = None
        self.hole = None

    def closed_ring(self):
        closed = [polygon for polygon in self.pactiv.each() if polygon.holes() > 0]
        if not closed:
            return fail(CLOSED, "no closed p+ ring")

        # keep the rings whose hole holds M1
        around = closed
        if not self.nactiv.is_empty():
            around = [p for p in closed if not self.nactiv.overlapping(kdb.Region(p).holes()).is_empty()]
        if not around:
            return fail(CLOSED, "no closed p+ ring around M1")
        if len(around) > 1:
            return fail(CLOSED, f"{len(around)} closed p+ rings around M1 where one is expected")
        self.ring = kdb.Region(around[0])
        self.hole = self.ring.holes()
        return Check(CLOSED)

    def contacts(self):
        if self.ring is None:
            return not_run(CONTACTS)
        on_ring = self.cell.region("Cont").overlapping(self.ring)
        if on_ring.is_empty():
            return fail(CONTACTS, "no contacts on the ring")
        bare = on_ring.not_inside(self.metal1)
        if not bare.is_empty():
            where = self.cell.where(next(bare.each()).bbox().center())
            return fail(CONTACTS, f"{count(bare.count(), 'ring contact')} without Metal1, one at {where}")

        # require the ring's Metal1 to loop around its hole
        over = self.metal1 & self.ring
        if not any((self.hole - kdb.Region(p).holes()).is_empty() for p in over.each()):
            return fail(CONTACTS, "Metal1 on the ring is not closed around M1")
        return Check(CONTACTS)

    def tied(self):
        if self.ring is None:
            return not_run(TIED)
        cell = self.cell
        over = self.metal1 & self.ring
        if over.is_empty():
            return fail(TIED, "no Metal1 on the ring")
        labels = [("Metal1", point) for point in cell.texts("Metal1.text", self.vss)]
        labels += [("Metal2", point) for point in cell.texts("Metal2.text", self.vss)]
        if not labels:
            return fail(TIED, f"no {self.vss} label on Metal1 or Metal2")

        # extract Metal1, Via1 and Metal2 nets
        netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(cell.layout, cell.cell, []))
        layers = {name: netlist.make_layer(cell.index(name), name) for name in ("Metal1", "Via1", "Metal2")}
        for region in layers.values():
            netlist.connect(region)
        netlist.connect(layers["Metal1"], layers["Via1"])
        netlist.connect(layers["Via1"], layers["Metal2"])
        netlist.extract_netlist()

        # check that every label sits on the ring's net
        for layer, point in labels:
            net = netlist.probe_net(layers[layer], point)
            if net is None:
                return fail(TIED, f"{self.vss} label at {cell.where(point)} is on no {layer}")
            metal = netlist.shapes_of_net(net, layers["Metal1"], True)
            if (metal & over).is_empty():
                return fail(TIED, f"{self.vss} label at {cell.where(point)} is on a net apart from the ring")
        return Check(TIED)

    def encloses(self):
        if self.nactiv.is_empty():
            return fail(ENCLOSES, "no M1 found")
        if self.ring is None:
            return not_run(ENCLOSES)
        outside = self.nactiv.not_inside(self.hole)
        if not outside.is_empty():
            where = self.cell.where(next(outside.each()).bbox().center())
            return fail(ENCLOSES, f"{count(outside.count(), 'n+ Activ shape')} outside the ring, one at {where}")
        return Check(ENCLOSES)

    def run(self, report):
        checks = []
        for step in (self.closed_ring, self.contacts, self.tied, self.encloses):
            check = step()
            report(check.line())
            checks.append(check)
        return checks


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2) + "\n")


def parser():
    top = argparse.ArgumentParser(prog="guard_ring.py", description="Check the substrate-tie ring around M1.")
    top.add_argument("gds", metavar="GDS")
    top.add_argument("--cell", help="cell to check (default the only top cell)")
    top.add_argument("--vss", default="VSS", help="label of the ring's net (default VSS)")
    top.add_argument("--json", metavar="PATH", help="write a JSON report here")
    top.add_argument("--kit", default=DEFAULT_KIT, help=f"kit under $PDK_ROOT (default {DEFAULT_KIT})")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    title = f"guard_ring {args.cell}" if args.cell else "guard_ring"
    report = {"rule": "guard_ring", "layout": args.gds, "cell": args.cell, "checks": [], "verdict": "error"}

    # drop an old report so a crash cannot leave a pass behind
    if args.json:
        try:
            Path(args.json).unlink(missing_ok=True)
        except OSError as error:
            print(f"{title}: error (cannot replace {args.json}, {error.strerror})", file=sys.stderr)
            return 2

    # read the kit and the cell
    try:
        tech = Tech(Kit(args.kit))
        cell = Cell(args.gds, args.cell, tech)
    except (KitError, InputError) as error:
        print(f"{title}: error ({error})", file=sys.stderr)
        if args.json:
            write_json(args.json, report | {"reason": str(error)})
        return 2
    title = f"guard_ring {cell.name}"
    report["cell"] = cell.name

    # run the checks
    checks = GuardRing(cell, args.vss).run(lambda line: print(f"{title}: {line}", flush=True))
    failed = [check for check in checks if check.status == "fail"]
    skipped = [check for check in checks if check.status == "not run"]
    verdict = "fail" if failed or skipped else "pass"
    if verdict == "fail":
        tail = f", {len(skipped)} not run" if skipped else ""
        print(f"{title}: FAIL ({len(failed)} of {len(checks)} checks failed{tail})")
    else:
        print(f"{title}: pass ({len(checks)} of {len(checks)} checks)")
    if args.json:
        write_json(args.json, report | {"checks": [check.report() for check in checks], "verdict": verdict})
    return 1 if verdict == "fail" else 0


if __name__ == "__main__":
    sys.exit(main())
