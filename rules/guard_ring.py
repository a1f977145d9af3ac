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
from vilmar.layout.lna import RING_LEAST_ROWS, RING_LEAST_WIDTH  # noqa: E402
from vilmar.layout.tech import Tech  # noqa: E402

CLOSED, CONTACTS, TIED, ENCLOSES = "closed ring", "contacts and Metal1", "tied to VSS", "encloses M1"
WIDTH, ROWS = "ring width", "contact rows"
SIDES = ("bottom", "top", "left", "right")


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

        # keep the cell's own labels, which name its ports, apart from those of its children
        self.own_texts = {}
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each(kdb.Shapes.STexts):
                self.own_texts.setdefault(index, []).append((shape.text.string, shape.text.trans.disp.to_p()))

        # keep where each child cell sits, so a finding can name the cell that draws it
        self.placements = []
        instances = cell.begin_instances_rec()
        while not instances.at_end():
            box = instances.inst_cell().bbox().transformed(instances.trans() * instances.inst_trans())
            self.placements.append((instances.inst_cell().name, box))
            instances.next()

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

    def texts(self, name, string, own=False):
        """Positions of a label on a text layer, in the flattened cell or only among the cell's own labels."""
        if own:
            return [point for text, point in self.own_texts.get(self.index(name), []) if text == string]
        found = kdb.Texts(self.cell.begin_shapes_rec(self.index(name)))
        return [text.position() for text in found.each() if text.string == string]

    def where(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) um"

    def owner(self, box):
        """The innermost cell whose placement holds a box, or the checked cell itself."""
        holders = [(placed.area(), name) for name, placed in self.placements if placed.contains(box.p1) and placed.contains(box.p2)]
        return min(holders)[1] if holders else self.name


class GuardRing:
    """The four checks of the substrate-tie ring around M1."""

    def __init__(self, cell, vss, nets=None):
        self.cell, self.vss = cell, vss
        self.nets = sorted(set(nets)) if nets else None
        activ, psd = cell.region("Activ"), cell.region("pSD")
        self.pactiv = activ & psd
        self.nactiv = activ - psd
        self.metal1 = cell.region("Metal1")
        self.ring = None
        self.hole = None
        self.netlist = None
        self.m1, self.untraced = self.find_m1()

    def labels(self, string, own=False):
        cell = self.cell
        found = [("Metal1", point) for point in cell.texts("Metal1.text", string, own)]
        return found + [("Metal2", point) for point in cell.texts("Metal2.text", string, own)]

    def extract(self):
        """Metal1, Via1 and Metal2 nets of the cell, extracted once."""
        if self.netlist is None:
            cell = self.cell
            netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(cell.layout, cell.cell, []))
            layers = {name: netlist.make_layer(cell.index(name), name) for name in ("Metal1", "Via1", "Metal2")}
            for region in layers.values():
                netlist.connect(region)
            netlist.connect(layers["Metal1"], layers["Via1"])
            netlist.connect(layers["Via1"], layers["Metal2"])
            netlist.extract_netlist()
            self.netlist = netlist, layers
        return self.netlist

    def find_m1(self):
        """M1's n+ Activ and the first reason a net of --nets could not be traced to it."""
        if self.nets is None:
            return self.nactiv, None
        netlist, layers = self.extract()
        contacts = self.cell.region("Cont")
        reached = kdb.Region()
        untraced = None

        # follow each label's net down to its contacts on n+ Activ
        # Activ is left out of the extraction, because as a conductor it would join each device's source to its
        # drain and so spread M1 onto every device that shares a net with it.
        # take the port labels of the checked cell only, because a child such as a bias device may label its own S
        for name in self.nets:
            labels = self.labels(name, own=True)
            if not labels:
                untraced = untraced or f"no {name} label on Metal1 or Metal2 in cell {self.cell.name}"
                continue
            on_net = kdb.Region()
            for layer, point in labels:
                net = netlist.probe_net(layers[layer], point)
                if net is None:
                    untraced = untraced or f"{name} label at {self.cell.where(point)} is on no {layer}"
                    continue
                on_net += contacts.overlapping(netlist.shapes_of_net(net, layers["Metal1"], True))
            if self.nactiv.overlapping(on_net).is_empty():
                untraced = untraced or f"net {name} reaches no n+ Activ"
            reached += on_net
        return self.nactiv.overlapping(reached), untraced

    def closed_ring(self):
        closed = [polygon for polygon in self.pactiv.each() if polygon.holes() > 0]
        if not closed:
            return fail(CLOSED, "no closed p+ ring")
        if self.nets is not None and self.m1.is_empty():
            return fail(CLOSED, f"M1 not found on {' or '.join(self.nets)}, so no ring can be picked")

        # keep the rings whose hole holds M1
        around = closed
        if not self.m1.is_empty():
            around = [p for p in closed if not self.m1.overlapping(kdb.Region(p).holes()).is_empty()]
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
        labels = self.labels(self.vss)
        if not labels:
            return fail(TIED, f"no {self.vss} label on Metal1 or Metal2")
        netlist, layers = self.extract()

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
        if self.untraced:
            return fail(ENCLOSES, self.untraced)
        if self.m1.is_empty():
            return fail(ENCLOSES, "no M1 found")
        if self.ring is None:
            return not_run(ENCLOSES)
        outside = self.m1.not_inside(self.hole)
        if not outside.is_empty():
            where = self.cell.where(next(outside.each()).bbox().center())
            shapes = count(outside.count(), "n+ Activ shape")
            if self.nets is not None:
                shapes += f" on {' or '.join(self.nets)}"
            return fail(ENCLOSES, f"{shapes} outside the ring, one at {where}")
        return Check(ENCLOSES)

    def sides(self):
        """The ring's four sides between its corners as {side: (box, width)}, or None for a ring that is no frame."""
        outer, inner = self.ring.bbox(), self.hole.bbox()
        if self.hole.count() != 1 or not (self.ring ^ (kdb.Region(outer) - kdb.Region(inner))).is_empty():
            return None
        return {
            "bottom": (kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom), inner.bottom - outer.bottom),
            "top": (kdb.Box(inner.left, inner.top, inner.right, outer.top), outer.top - inner.top),
            "left": (kdb.Box(outer.left, inner.bottom, inner.left, inner.top), inner.left - outer.left),
            "right": (kdb.Box(inner.right, inner.bottom, outer.right, inner.top), outer.right - inner.right),
        }

    def framed(self, name, what):
        """The ring's sides, or a check that cannot go on because there is no ring or it is no frame."""
        if self.ring is None:
            return None, not_run(name)
        sides = self.sides()
        if sides is None:
            return None, fail(name, f"the ring is not a rectangular frame, so {what}")
        return sides, None

    def width(self):
        sides, stopped = self.framed(WIDTH, "its sides cannot be measured")
        if stopped:
            return stopped

        # take the narrowest side, the first in SIDES on a tie
        side = min(SIDES, key=lambda name: sides[name][1])
        measured = sides[side][1] * self.cell.dbu
        found = f"{side} side {measured:.3f} um, least {RING_LEAST_WIDTH:g} um"
        if measured < RING_LEAST_WIDTH - 1e-9:
            return fail(WIDTH, found)
        return Check(WIDTH, reason=found)

    def rows(self):
        sides, stopped = self.framed(ROWS, "its contact rows cannot be counted")
        if stopped:
            return stopped
        contacts = [polygon.bbox() for polygon in self.cell.region("Cont").interacting(self.ring).each()]

        # count the contacts that a line across each side meets at every contact's place along the side
        counted = {}
        for side in SIDES:
            box = sides[side][0]
            inside = [cut for cut in contacts if box.contains(cut.p1) and box.contains(cut.p2)]
            across = side in ("bottom", "top")
            least = 0
            if inside:
                least = min(sum(1 for other in inside
                                if (other.left <= cut.center().x <= other.right if across
                                    else other.bottom <= cut.center().y <= other.top))
                            for cut in inside)
            counted[side] = least
        side = min(SIDES, key=lambda name: counted[name])
        found = f"{side} side {count(counted[side], 'row')}, least {RING_LEAST_ROWS}"
        if counted[side] < RING_LEAST_ROWS:
            return fail(ROWS, found)
        return Check(ROWS, reason=found)

    def run(self, report):
        checks = []
        for step in (self.closed_ring, self.contacts, self.tied, self.encloses, self.width, self.rows):
            check = step()
            report(check.line())
            checks.append(check)
        return checks


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2) + "\n")


def drop_report(path, title):
    """Remove an old JSON report; print why and give False when it cannot be removed."""
    try:
        Path(path).unlink(missing_ok=True)
    except OSError as error:
        print(f"{title}: error (cannot replace {path}, {error.strerror})", file=sys.stderr)
        return False
    return True


def rule_parser(prog, description):
    """The command line that every rule script shares."""
    top = argparse.ArgumentParser(prog=prog, description=description)
    top.add_argument("gds", metavar="GDS")
    top.add_argument("--cell", help="cell to check (default the only top cell)")
    top.add_argument("--json", metavar="PATH", help="write a JSON report here")
    top.add_argument("--kit", default=DEFAULT_KIT, help=f"kit under $PDK_ROOT (default {DEFAULT_KIT})")
    return top


def open_cell(args, title, report, inspect=None):
    """The cell and what inspect finds in it, or None once an error is printed and written."""

    # drop an old report so a crash cannot leave a pass behind
    if args.json and not drop_report(args.json, title):
        return None

    # read the kit and the cell
    try:
        tech = Tech(Kit(args.kit))
        cell = Cell(args.gds, args.cell, tech)
        found = inspect(cell) if inspect else None
    except (KitError, InputError) as error:
        print(f"{title}: error ({error})", file=sys.stderr)
        if args.json:
            write_json(args.json, report | {"reason": str(error)})
        return None
    report["cell"] = cell.name
    return cell, found


def net_names(text):
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of labels")
    return names


def parser():
    top = rule_parser("guard_ring.py", "Check the substrate-tie ring around M1.")
    top.add_argument("--vss", default="VSS", help="label of the ring's net (default VSS)")
    top.add_argument("--nets", type=net_names, metavar="NAME,NAME",
                     help="labels of M1's drain and source (default every n+ Activ is M1's)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    title = f"guard_ring {args.cell}" if args.cell else "guard_ring"
    report = {"rule": "guard_ring", "layout": args.gds, "cell": args.cell, "checks": [], "verdict": "error"}

    opened = open_cell(args, title, report)
    if opened is None:
        return 2
    cell, _ = opened
    title = f"guard_ring {cell.name}"

    # run the checks
    checks = GuardRing(cell, args.vss, args.nets).run(lambda line: print(f"{title}: {line}", flush=True))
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
