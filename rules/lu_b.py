"""Latch-up tie distance rule."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "rules"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import klayout.db as kdb  # noqa: E402
import numpy as np  # noqa: E402

from guard_ring import Check, InputError, count, fail, open_cell, rule_parser, write_json  # noqa: E402

LIMIT = 20.0
TOLERANCE = 0.005
NPLUS = ("Activ not pSD and not nSD.block, in the p-well: outside NWell, PWell.block and the 1 nm edge of DigiSub "
         "(the kit's nact_fet), nBuLay not taken into account as in the kit's deck")
TIE = "Activ and pSD in the same p-well (the kit's ptap), with or without a contact as in the kit's deck"

# Stop a search that grows past these and judge what is left as undecided.
MOST_ROUNDS = 80
MOST_BOXES = 400_000
CHUNK = 2_000_000


def convex(points):
    """The vertices of a convex piece as a 4 x 2 array turning counterclockwise, a triangle's last repeated."""
    vertices = [(point.x, point.y) for point in points]
    twice_area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(vertices, vertices[1:] + vertices[:1]))
    if twice_area < 0:
        vertices.reverse()
    while len(vertices) < 4:
        vertices.append(vertices[-1])
    return vertices


def pieces(polygon):
    """Convex pieces of a polygon, boxes where it is Manhattan."""
    return [convex(list(piece.each_point())) for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)]


def edge_terms(points, shapes):
    """Cross products of points against the edges of convex shapes, and the distance from each point to each edge.

    points is N x 2, shapes is M x 4 x 2, both results are N x M x 4.
    """
    start = shapes[None, :, :, :]
    edge = np.roll(shapes, -1, axis=1)[None, :, :, :] - start
    offset = points[:, None, None, :] - start
    cross = edge[..., 0] * offset[..., 1] - edge[..., 1] * offset[..., 0]
    length = (edge ** 2).sum(-1)
    along = np.clip((offset * edge).sum(-1) / np.where(length > 0, length, 1), 0, 1)
    gap = offset - along[..., None] * edge
    return cross, np.sqrt((gap ** 2).sum(-1))


def distances(points, ties):
    """Distance from every point to every tie piece, zero inside a piece, as N x M."""
    found = np.empty((len(points), len(ties)))
    step = max(1, CHUNK // max(1, 4 * len(ties)))
    for first in range(0, len(points), step):
        cross, apart = edge_terms(points[first:first + step], ties)
        inside = (cross >= 0).all(-1)
        found[first:first + step] = np.where(inside, 0.0, apart.min(-1))
    return found


def nearest_point(point, ties):
    """The point of the ties nearest to a point."""
    cross, apart = edge_terms(np.array([point]), ties)
    if (cross[0] >= 0).all(-1).any():
        return point
    tie, edge = np.unravel_index(np.argmin(apart[0]), apart[0].shape)
    start, end = ties[tie, edge], ties[tie, (edge + 1) % 4]
    line = end - start
    length = (line ** 2).sum()
    along = np.clip(((np.asarray(point) - start) * line).sum() / length, 0, 1) if length > 0 else 0.0
    return tuple(start + along * line)


class Farthest:
    """The farthest point of one N+ area from its nearest tie, found by branch and bound over boxes.

    Distance to the ties is 1-Lipschitz and, to each convex tie piece, convex. A box's maximum therefore lies
    below both f(centre) + half-diagonal and, for any one tie piece, the largest corner distance to that piece.
    """

    def __init__(self, area, ties, tolerance):
        self.shapes = np.array(pieces(area), dtype=float)
        box = area.bbox()
        corners = np.array([(box.left, box.bottom), (box.right, box.bottom), (box.right, box.top),
                            (box.left, box.top)], dtype=float)

        # keep the ties that can be nearest to some point of the area
        spread = distances(corners, ties).max(0)
        reach = spread.min()
        low, high = ties.min(1), ties.max(1)
        dx = np.maximum(0, np.maximum(low[:, 0] - box.right, box.left - high[:, 0]))
        dy = np.maximum(0, np.maximum(low[:, 1] - box.top, box.bottom - high[:, 1]))
        self.ties = ties[np.hypot(dx, dy) <= reach + 1]
        self.tolerance = tolerance

    def bounds(self, boxes, owners):
        """Lower bound, its point, upper bound and whether each box misses its piece, in chunks of boxes."""
        step = max(1, CHUNK // (20 * max(1, len(self.ties))))
        parts = [self.chunk(boxes[first:first + step], owners[first:first + step])
                 for first in range(0, len(boxes), step)]
        return tuple(np.concatenate(values) for values in zip(*parts))

    def chunk(self, boxes, owners):
        left, bottom, right, top = boxes.T
        points = np.stack([np.stack([left, bottom], -1), np.stack([right, bottom], -1),
                           np.stack([right, top], -1), np.stack([left, top], -1),
                           np.stack([(left + right) / 2, (bottom + top) / 2], -1)], 1)
        apart = distances(points.reshape(-1, 2), self.ties).reshape(len(boxes), 5, -1)
        near = apart.min(-1)

        # place each point against its own piece
        start = self.shapes[owners][:, None, :, :]
        edge = np.roll(self.shapes[owners], -1, axis=1)[:, None, :, :] - start
        offset = points[:, :, None, :] - start
        cross = edge[..., 0] * offset[..., 1] - edge[..., 1] * offset[..., 0]
        inside = (cross >= 0).all(-1)
        missed = (cross[:, :4, :] < 0).all(1).any(-1)

        held = np.where(inside, near, -np.inf)
        which = held.argmax(1)
        lower = held[np.arange(len(boxes)), which]
        reached = points[np.arange(len(boxes)), which]
        half = np.hypot(right - left, top - bottom) / 2
        upper = np.minimum(apart[:, :4, :].max(1).min(-1), near[:, 4] + half)
        return lower, reached, upper, missed

    def search(self):
        """(farthest found, its point, bound above which no part lies, decided)."""
        boxes = np.stack([self.shapes.min(1)[:, 0], self.shapes.min(1)[:, 1],
                          self.shapes.max(1)[:, 0], self.shapes.max(1)[:, 1]], -1)
        owners = np.arange(len(self.shapes))
        ceilings = np.full(len(boxes), np.inf)
        best, spot, bound = -np.inf, None, -np.inf
        for _ in range(MOST_ROUNDS):
            if len(boxes) == 0 or len(boxes) > MOST_BOXES:
                break
            lower, reached, upper, missed = self.bounds(boxes, owners)
            if lower.max() > best:
                best, spot = lower.max(), tuple(reached[lower.argmax()])

            # drop boxes that cannot beat the best by more than the tolerance and split the rest across
            keep = ~missed & (upper > best + self.tolerance)
            settled = ~missed & ~keep
            if settled.any():
                bound = max(bound, upper[settled].max())
            boxes, owners = split(boxes[keep], owners[keep])
            ceilings = np.tile(upper[keep], 2)

        # bound what is left by the upper bounds of its parents
        if len(boxes):
            return best, spot, max(bound, best, ceilings.max()), False
        return best, spot, max(bound, best), True


def split(boxes, owners):
    """Halve every box across its longer side."""
    left, bottom, right, top = boxes.T
    wide = (right - left) >= (top - bottom)
    middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
    first = np.stack([left, bottom, np.where(wide, middle_x, right), np.where(wide, top, middle_y)], -1)
    second = np.stack([np.where(wide, middle_x, left), np.where(wide, bottom, middle_y), right, top], -1)
    return np.concatenate([first, second]), np.concatenate([owners, owners])


class LatchUp:
    """Distance from every part of every N+ area to the nearest p+ substrate tie."""

    def __init__(self, cell):
        self.cell = cell
        dbu = cell.dbu
        activ = cell.region("Activ")
        psd = cell.region("pSD")
        digisub = cell.region("DigiSub")
        edge = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
        pwell = kdb.Region(cell.cell.bbox()) - cell.region("PWell.block") - cell.region("NWell") - edge
        self.nplus = ((activ - (psd + cell.region("nSD.block"))) & pwell).merged()
        self.tie = ((activ & psd) & pwell).merged()
        self.areas = sorted(self.nplus.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
        shapes = [piece for polygon in self.tie.each() for piece in pieces(polygon)]
        self.ties = np.array(shapes, dtype=float).reshape(-1, 4, 2)
        self.limit = LIMIT / dbu
        self.tolerance = TOLERANCE / dbu

    def um(self, point):
        return f"({point[0] * self.cell.dbu:.3f}, {point[1] * self.cell.dbu:.3f}) um"

    def beyond(self, area):
        """The box that holds every part of an area farther than the limit from the ties.

        The ties are grown by a 64-gon inscribed in the circle, so the box can only come out too large.
        """
        circle = kdb.Polygon([kdb.Point(round(self.limit * math.cos(2 * math.pi * k / 64)),
                                        round(self.limit * math.sin(2 * math.pi * k / 64))) for k in range(64)])
        grown = kdb.Region(area.bbox().enlarged(round(self.limit) + 1, round(self.limit) + 1)) & self.tie
        return (kdb.Region(area) - grown.minkowski_sum(circle)).bbox()

    def measure(self, number, area):
        """One check and one report row for an area."""
        cell, dbu = self.cell, self.cell.dbu
        box = area.bbox()
        owner = cell.owner(box)
        name = (f"N+ area {number} of {len(self.areas)} (Activ, {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um, "
                f"in cell {owner} at {cell.where(box.center())})")
        row = {"area": number, "cell": owner, "layer": "Activ",
               "box_um": [round(value * dbu, 6) for value in (box.left, box.bottom, box.right, box.top)]}
        if len(self.ties) == 0:
            return fail(name, "no p+ tie in the cell"), row | {"status": "fail", "farthest_um": None}

        found, spot, bound, decided = Farthest(area, self.ties, self.tolerance).search()
        tie = nearest_point(spot, self.ties)
        row |= {"farthest_um": round(found * dbu, 6), "bound_um": round(bound * dbu, 6),
                "at_um": [round(value * dbu, 6) for value in spot], "tie_um": [round(value * dbu, 6) for value in tie],
                "decided": decided}
        place = f"farthest part at {self.um(spot)} is {found * dbu:.3f} um from the tie at {self.um(tie)}"
        if not decided:
            reason = f"{place}, search stopped with parts up to {bound * dbu:.3f} um undecided, limit {LIMIT:g} um"
            return fail(name, reason), row | {"status": "fail"}
        if bound > self.limit + 1e-6:
            reason = f"{place}, limit {LIMIT:g} um"
            if found <= self.limit:
                reason += f", undecided up to {bound * dbu:.3f} um so counted as a violation"
            reach = self.beyond(area)
            if not reach.empty():
                reason += f", the part beyond the limit lies within {self.um((reach.left, reach.bottom))} " \
                          f"to {self.um((reach.right, reach.top))}"
            return fail(name, reason), row | {"status": "fail"}
        return Check(name, reason=place), row | {"status": "pass"}

    def run(self, report):
        report(f"N+ is {NPLUS}")
        report(f"a tie is {TIE}")
        report(f"{count(len(self.areas), 'N+ area')}, {count(self.tie.count(), 'tie')}, limit {LIMIT:g} um, "
               f"tolerance {TOLERANCE:g} um, Euclidean distance from every part of each area")
        checks, rows = [], []
        for number, area in enumerate(self.areas, start=1):
            check, row = self.measure(number, area)
            report(check.line())
            checks.append(check)
            rows.append(row)
        return checks, rows


def worst_line(rows):
    """The area with the farthest part, unbounded for an area without any tie."""
    def reach(row):
        return math.inf if row["farthest_um"] is None else row["bound_um"]
    worst = max(rows, key=reach)
    if worst["farthest_um"] is None:
        return worst, f"worst: N+ area {worst['area']} in cell {worst['cell']}, no p+ tie"
    x, y = worst["at_um"]
    return worst, (f"worst: N+ area {worst['area']} in cell {worst['cell']}, farthest part at ({x:.3f}, {y:.3f}) um "
                   f"{worst['farthest_um']:.3f} um from a tie (bound {worst['bound_um']:.3f} um)")


def rule_of(cell):
    """The rule on a cell, refusing a cell without N+."""
    rule = LatchUp(cell)
    if not rule.areas:
        raise InputError(f"cell {cell.name} in {cell.path} holds no N+ Activ in the p-well")
    return rule


def parser():
    return rule_parser("lu_b.py", f"Check that every part of every N+ area lies within {LIMIT:g} um "
                                  "of a p+ substrate tie (LU.b).")


def main(argv=None):
    args = parser().parse_args(argv)
    title = f"lu_b {args.cell}" if args.cell else "lu_b"
    report = {"rule": "lu_b", "layout": args.gds, "cell": args.cell, "limit_um": LIMIT, "tolerance_um": TOLERANCE,
              "nplus": NPLUS, "tie": TIE, "checks": [], "verdict": "error"}

    opened = open_cell(args, title, report, rule_of)
    if opened is None:
        return 2
    cell, rule = opened
    title = f"lu_b {cell.name}"

    # measure every area
    checks, rows = rule.run(lambda line: print(f"{title}: {line}", flush=True))
    worst, line = worst_line(rows)
    print(f"{title}: {line}", flush=True)
    failed = [check for check in checks if check.status == "fail"]
    verdict = "fail" if failed else "pass"
    reach = "no tie" if worst["farthest_um"] is None else f"{worst['farthest_um']:.3f} um"
    if failed:
        print(f"{title}: FAIL ({len(failed)} of {count(len(checks), 'N+ area')} with a part farther than "
              f"{LIMIT:g} um from a p+ tie, worst {reach})")
    else:
        print(f"{title}: pass ({len(checks)} of {count(len(checks), 'N+ area')} within {LIMIT:g} um of a p+ tie, "
              f"worst {reach})")
    if args.json:
        write_json(args.json, report | {"checks": [check.report() for check in checks], "areas": rows,
                                        "worst": worst, "verdict": verdict})
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
