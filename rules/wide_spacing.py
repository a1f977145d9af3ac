"""Spacing beside a wide line."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "rules"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import klayout.db as kdb  # noqa: E402

from guard_ring import Check, InputError, count, fail, open_cell, rule_parser, write_json  # noqa: E402

# least space, line width and parallel run in um, each as the kit's tech JSON holds it
M1_E = (0.22, 0.3, 1.0)
M1_F = (0.6, 10.0, 10.0)
MN_E = (0.24, 0.39, 1.0)
MN_F = (0.6, 10.0, 10.0)
TM2_BR = (5.0, 5.0, 50.0)

# The kit's deck asks for a projection of the run plus 0.001 um, so a run must be strictly longer than the rule's.
RUN_MARGIN = 0.001

# Metal within this many times the rule's space of a wide line is reported as the least space when the rule holds.
PROBE = 2.0


class Rule:
    """One of the kit's wide-line spacing rules on one layer."""

    def __init__(self, name, layer, limits, marker=None):
        self.name, self.layer, self.marker = name, layer, marker
        self.space, self.width, self.run = limits

    def scope(self):
        return f"{self.layer} wider than {self.width:g} um over a run above {self.run:g} um"


# the kit's deck leaves out a marker for TM2.bR alone
RULES = [Rule("M1.e", "Metal1", M1_E), Rule("M1.f", "Metal1", M1_F)]
for number in range(2, 6):
    RULES += [Rule(f"M{number}.e", f"Metal{number}", MN_E), Rule(f"M{number}.f", f"Metal{number}", MN_F)]
RULES.append(Rule("TM2.bR", "TopMetal2", TM2_BR, marker="IND"))


def edge_key(pair):
    """The two edges of a pair regardless of their order and direction."""
    ends = []
    for edge in (pair.first, pair.second):
        ends.append(tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)))))
    return tuple(sorted(ends))


class WideSpacing:
    """The kit's wide-line spacing rules on one flattened cell."""

    def __init__(self, cell):
        self.cell = cell
        self.metals = {rule.layer: cell.region(rule.layer) for rule in RULES}
        if all(metal.is_empty() for metal in self.metals.values()):
            raise InputError(f"cell {cell.name} in {cell.path} holds no Metal1 to Metal5 or TopMetal2")
        self.markers = {rule.marker: cell.region(rule.marker).merged() for rule in RULES if rule.marker}

    def to_dbu(self, value):
        return int(round(value / self.cell.dbu))

    def wide(self, rule, metal):
        """The parts of the metal wider than the rule's width, which the kit's deck finds by an opening."""
        half = self.to_dbu(rule.width / 2)
        return metal.sized(-half).sized(half)

    def separation(self, rule, wide, distance, run=True, metrics=kdb.Region.Euclidian):
        # Measure without shielding. The kit's deck measures shielded, and there a wide part's own edge shields
        # it, so the deck never measures two wide lines to each other nor a wide line to its own folded arm.
        least_run = self.to_dbu(rule.run + RUN_MARGIN) if run else None
        return self.metals[rule.layer].separation_check(wide, self.to_dbu(distance), False, metrics, None,
                                                        least_run, None, False)

    def excluded(self, rule):
        """How much of the layer the rule's marker keeps from being taken as a wide line."""
        metal, marker = self.metals[rule.layer], self.markers[rule.marker]
        inside = metal & marker
        area = self.cell.dbu ** 2
        return {"layer": rule.layer, "marker": rule.marker, "markers": marker.count(),
                "area_um2": round(inside.area() * area, 3),
                "wide_area_um2": round((self.wide(rule, metal) & marker).area() * area, 3)}

    def violations(self, rule, pairs):
        cell = self.cell
        found = []
        for pair in {edge_key(pair): pair for pair in pairs.each()}.values():
            box = pair.bbox()
            centre = box.center()
            found.append({"rule": rule.name, "layer": rule.layer, "x": round(centre.x * cell.dbu, 3),
                          "y": round(centre.y * cell.dbu, 3), "space": round(pair.distance() * cell.dbu, 3),
                          "least": rule.space, "cell": cell.owner(box)})
        found.sort(key=lambda item: (item["y"], item["x"], item["space"]))
        return found

    def passed(self, rule, wide):
        """What a rule that holds measured: the least space found near a wide line, or why there is none."""
        layer = rule.layer
        if wide.is_empty():
            return f"no {layer} wider than {rule.width:g} um"
        lines = count(wide.count(), "wide part")
        reach = PROBE * rule.space

        # look a little further out for the nearest metal over a long enough run
        near = self.separation(rule, wide, reach)
        if not near.is_empty():
            least = min(pair.distance() for pair in near.each()) * self.cell.dbu
            return f"{lines}, least space {least:.3f} um over a run above {rule.run:g} um, {rule.space:g} um needed"

        # otherwise give the longest run that comes closer than the rule
        close = self.separation(rule, wide, rule.space, run=False, metrics=kdb.Region.Projection)
        if not close.is_empty():
            longest = max(min(pair.first.length(), pair.second.length()) for pair in close.each()) * self.cell.dbu
            return (f"{lines}, closer than {rule.space:g} um only over runs up to {longest:.3f} um, "
                    f"not above {rule.run:g} um")
        return f"{lines}, no {layer} within {reach:g} um of one over a run above {rule.run:g} um"

    def check(self, rule):
        metal = self.metals[rule.layer]
        name = f"{rule.name} on {rule.layer}"
        if metal.is_empty():
            return Check(name, reason=f"no {rule.layer}"), []

        # take the wide lines outside the marker only, as the kit's deck does, and measure every metal to them
        source = metal - self.markers[rule.marker] if rule.marker else metal
        wide = self.wide(rule, source)
        found = self.violations(rule, self.separation(rule, wide, rule.space))
        if found:
            least = min(item["space"] for item in found)
            return fail(name, f"{count(len(found), 'violation')}, least space {least:.3f} um where "
                              f"{rule.space:g} um is needed beside {rule.scope()}"), found
        return Check(name, reason=self.passed(rule, wide)), []

    def run(self, report):
        checks, found, excluded = [], [], []
        for rule in RULES:
            if rule.marker:
                left_out = self.excluded(rule)
                excluded.append(left_out)
                report(f"{rule.name} on {rule.layer}: {rule.layer} inside the {rule.marker} marker is not taken as "
                       f"a wide line, so {left_out['area_um2']:.3f} um2 of {rule.layer} inside "
                       f"{count(left_out['markers'], rule.marker + ' marker')} is left out, "
                       f"{left_out['wide_area_um2']:.3f} um2 of it wider than {rule.width:g} um")
            check, violations = self.check(rule)
            for item in violations:
                report(f"{rule.name} on {rule.layer}: space {item['space']:.3f} um at "
                       f"({item['x']:.3f}, {item['y']:.3f}) um in cell {item['cell']}, least {rule.space:g} um")
            report(check.line())
            checks.append(check)
            found += violations
        return checks, found, excluded


def parser():
    return rule_parser("wide_spacing.py", "Check the kit's least space beside a wide metal line.")


def main(argv=None):
    args = parser().parse_args(argv)
    title = f"wide_spacing {args.cell}" if args.cell else "wide_spacing"
    report = {"rule": "wide_spacing", "layout": args.gds, "cell": args.cell, "checks": [], "violations": [],
              "excluded": [], "verdict": "error"}

    opened = open_cell(args, title, report, WideSpacing)
    if opened is None:
        return 2
    cell, rules = opened
    title = f"wide_spacing {cell.name}"

    # check every rule
    checks, found, excluded = rules.run(lambda line: print(f"{title}: {line}", flush=True))
    failed = [check for check in checks if check.status == "fail"]
    verdict = "fail" if failed else "pass"
    if failed:
        print(f"{title}: FAIL ({count(len(found), 'violation')} of {len(failed)} of {len(checks)} rules)")
    else:
        print(f"{title}: pass ({len(checks)} of {len(checks)} rules, no violations)")
    if args.json:
        write_json(args.json, report | {"checks": [check.report() for check in checks], "violations": found,
                                        "excluded": excluded, "verdict": verdict})
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
