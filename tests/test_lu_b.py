"""Latch-up tie distance rule on planted layouts, beside the kit's deck."""

import json
import math
import random
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from vilmar.kit import Kit
from vilmar.layout.tech import Tech

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.path.insert(0, str(ROOT / "rules"))
import lu_b  # noqa: E402
import lu_b_cases  # noqa: E402
from planted import run_script  # noqa: E402

RULE = ROOT / "rules" / "lu_b.py"
DECK = "libs.tech/klayout/tech/drc/run_drc.py"
MOD_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
BUILT = ("lna", "lna_m1", "lna_stage1")
DECK_FLAGS = {"isolated", "untied", "tie_in_nwell"}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lu_b")
    tech = Tech()
    return {name: lu_b_cases.build(name, folder, tech) for name in lu_b_cases.PLANTED}


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    """LU.b markers of the kit's deck on every measured case, by case name, from one run on a gathered GDS."""
    folder = tmp_path_factory.mktemp("lu_b_deck")
    path, places = lu_b_cases.gather(folder)
    run = folder / "run"
    deck = Kit().file(DECK)
    print(f"deck: {deck.name} --table=latchup on {len(places)} cases in {path.name}")
    started = time.monotonic()
    result = subprocess.run([sys.executable, str(deck), f"--path={path}", f"--topcell={lu_b_cases.TOP}",
                             "--table=latchup", f"--run_dir={run}", "--no_density", "--mp=1"],
                            capture_output=True, text=True, timeout=300)
    databases = sorted(run.glob("*.lyrdb"))
    print(f"deck: exit {result.returncode} in {time.monotonic() - started:.1f} s, "
          f"result databases {[database.name for database in databases]}")
    if len(databases) != 1:
        pytest.fail(f"the deck wrote {len(databases)} result databases where one is expected\n"
                    f"{result.stdout[-2000:]}{result.stderr[-2000:]}")

    # require the LU.b category, which the deck declares even when it finds nothing
    root = ElementTree.parse(databases[0]).getroot()
    categories = {category.findtext("name") for category in root.iter("category")}
    if "LU.b" not in categories:
        pytest.fail(f"{databases[0].name} has no LU.b category, only {sorted(categories)}")

    # give each LU.b marker to the case whose cell or placement holds it
    found = {}
    for item in root.find("items").findall("item"):
        if item.findtext("category").strip("'") != "LU.b":
            continue
        cell = item.findtext("cell").split(":")[0]
        value = item.findtext("values/value")
        if cell == lu_b_cases.TOP:
            x, y = (float(number) for number in re.search(r"\(([-\d.]+),([-\d.]+)", value).groups())
            held = [name for name, (left, bottom, right, top) in places.items()
                    if left <= x <= right and bottom <= y <= top]
            if len(held) != 1:
                pytest.fail(f"LU.b marker {value} in {cell} lies in no single case")
            cell = held[0]
        if cell not in places:
            pytest.fail(f"LU.b marker {value} in cell {cell}, which is no planted case")
        found.setdefault(cell, []).append(value)
    return found


def run_rule(what, *arguments):
    return run_script(RULE, what, *arguments)


def planted(name):
    return f"{name} ({lu_b_cases.PLANTED[name]})"


def measure(cases, name, tmp_path):
    """Run the rule on one case and give its exit code and JSON report."""
    report = tmp_path / f"{name}.json"
    result = run_rule(planted(name), cases[name], "--cell", name, "--json", report)
    assert result.returncode in (0, 1), result.stdout + result.stderr
    return result, json.loads(report.read_text())


def test_limit_is_the_kits():
    kit = Kit()
    tech = json.loads(kit.tech_json.read_text())["techParams"]["LU_b"]
    mod = json.loads(kit.file(MOD_JSON).read_text())["drc_rules"]["LU_b"]
    print(f"LIMIT {lu_b.LIMIT} um, LU_b {tech} in sg13g2_tech.json and {mod} in sg13g2_tech_mod.json")
    assert lu_b.LIMIT == float(tech) == float(mod)


@pytest.mark.parametrize("name, code", [("near", 0), ("far", 1), ("diagonal_near", 0), ("diagonal_far", 1)])
def test_farthest_part_against_the_limit(cases, tmp_path, name, code):
    result, data = measure(cases, name, tmp_path)
    farthest, bound = data["worst"]["farthest_um"], data["worst"]["bound_um"]
    print(f"{name}: farthest {farthest:.4f} um, bound {bound:.4f} um, by hand {lu_b_cases.EXPECTED[name]:.4f} um")
    assert result.returncode == code, result.stdout + result.stderr
    assert abs(farthest - lu_b_cases.EXPECTED[name]) <= lu_b.TOLERANCE
    assert farthest <= bound <= farthest + lu_b.TOLERANCE
    if code:
        assert "FAIL" in result.stdout.splitlines()[-1] and "Activ" in result.stdout


@pytest.mark.parametrize("name", ["strip", "fingers"])
def test_strip_tied_at_its_ends_reads_its_length(cases, tmp_path, name):
    # the farthest part of the strip is its untied end, or its middle when both ends are tied
    expected = lu_b_cases.EXPECTED.get(name)
    if name == "fingers":
        expected = lu_b_cases.finger_length(Tech()) / 2 + lu_b_cases.FINGER_GAP
    result, data = measure(cases, name, tmp_path)
    farthest = data["worst"]["farthest_um"]
    print(f"{name}: farthest {farthest:.4f} um, by hand {expected:.4f} um +- {lu_b.TOLERANCE} um")
    assert result.returncode == 1
    assert abs(farthest - expected) <= lu_b.TOLERANCE
    assert "the part beyond the limit lies within" in result.stdout


@pytest.mark.parametrize("name", ["pair_12_17", "pair_17_12", "pair_25_40", "pair_40_25"])
def test_worst_of_two_areas_is_reported(cases, tmp_path, name):
    first, second = (float(length) for length in name.split("_")[1:])

    # the farther strip's untied end, strips start at x = 0 and x = 100 um
    farther = 1 if first > second else 2
    end = first if farther == 1 else 100 + second
    result, data = measure(cases, name, tmp_path)
    worst = data["worst"]
    print(f"{name}: worst N+ area {worst['area']} at {worst['at_um']} um, {worst['farthest_um']:.3f} um, "
          f"expected area {farther} at x = {end:g} um, {max(first, second):.3f} um")
    assert result.returncode == (1 if max(first, second) > lu_b.LIMIT else 0)
    assert worst["area"] == farther and abs(worst["at_um"][0] - end) <= lu_b.TOLERANCE
    assert abs(worst["farthest_um"] - max(first, second)) <= lu_b.TOLERANCE
    lines = result.stdout.splitlines()
    assert lines[-2].startswith(f"lu_b {name}: worst: N+ area {farther} ")
    assert lines[-1].endswith(f"worst {max(first, second):.3f} um)")


def test_undecided_part_at_the_limit_fails(cases, tmp_path):
    result, data = measure(cases, "ridge_near", tmp_path)
    worst = data["worst"]
    print(f"ridge_near: farthest {worst['farthest_um']:.4f} um, bound {worst['bound_um']:.4f} um")
    assert result.returncode == 0
    assert abs(worst["farthest_um"] - lu_b_cases.EXPECTED["ridge_near"]) <= lu_b.TOLERANCE

    # the ridge lies exactly at the limit, so the search cannot decide it within the tolerance
    result, data = measure(cases, "ridge_at_limit", tmp_path)
    worst = data["worst"]
    print(f"ridge_at_limit: farthest {worst['farthest_um']:.4f} um, bound {worst['bound_um']:.4f} um, "
          f"by hand {lu_b_cases.EXPECTED['ridge_at_limit']:.4f} um")
    assert result.returncode == 1 and "so counted as a violation" in result.stdout
    assert worst["farthest_um"] <= lu_b.LIMIT < worst["bound_um"] <= worst["farthest_um"] + lu_b.TOLERANCE


def test_stopped_search_fails(cases, tmp_path, monkeypatch, capsys):
    # stop the search after three rounds, long before the ridge is settled
    monkeypatch.setattr(lu_b, "MOST_ROUNDS", 3)
    report = tmp_path / "stopped.json"
    code = lu_b.main([str(cases["ridge_near"]), "--cell", "ridge_near", "--json", str(report)])
    output = capsys.readouterr().out
    worst = json.loads(report.read_text())["worst"]
    print(output.splitlines()[-1])
    print(f"ridge_near stopped: farthest {worst['farthest_um']:.4f} um, bound {worst['bound_um']:.4f} um")
    assert code == 1 and "search stopped" in output and worst["decided"] is False
    assert worst["bound_um"] >= lu_b_cases.EXPECTED["ridge_near"]


def test_scope_follows_the_kit(cases, tmp_path):
    result, data = measure(cases, "excluded", tmp_path)
    print(f"excluded: {len(data['areas'])} N+ area counted, worst {data['worst']['farthest_um']:.3f} um")
    assert result.returncode == 0 and len(data["areas"]) == 1
    assert abs(data["worst"]["farthest_um"] - lu_b_cases.EXPECTED["excluded"]) <= lu_b.TOLERANCE
    for name in lu_b_cases.UNTIED:
        result, data = measure(cases, name, tmp_path)
        assert result.returncode == 1 and "no p+ tie in the cell" in result.stdout


def test_kit_deck_beside(cases, deck, tmp_path):
    ours = {}
    for name in lu_b_cases.MEASURED:
        result, data = measure(cases, name, tmp_path)
        ours[name] = (result.returncode, data["worst"]["farthest_um"])

    # print both verdicts side by side
    print(f"{'case':<14} {'lu_b.py':<8} {'farthest':>9} {'deck':<5}")
    for name, (code, farthest) in ours.items():
        reach = "no tie" if farthest is None else f"{farthest:.3f}"
        print(f"{name:<14} {'fail' if code else 'pass':<8} {reach:>9} {'fail' if name in deck else 'pass':<5}")
    print("strip: the deck flags an N+ area only when no part of it lies within 20 um of a tie, so it passes "
          f"the 60 um strip tied at one end, whose far end lu_b.py measures at {ours['strip'][1]:.3f} um and fails")

    assert set(deck) == DECK_FLAGS
    assert "strip" not in deck and ours["strip"][0] == 1
    assert all(ours[name][0] == 1 for name in deck)


def test_search_agrees_with_sampling():
    # draw random box ties around a box or a triangle of N+, in database units
    generator = random.Random(7)
    step = 100
    largest = 0.0
    for trial in range(12):
        ties = []
        for _ in range(generator.randint(1, 5)):
            x, y = generator.randint(-30000, 30000), generator.randint(-30000, 30000)
            ties.append(kdb.Box(x, y, x + generator.randint(500, 4000), y + generator.randint(500, 4000)))
        if trial % 2:
            outline = kdb.Polygon([kdb.Point(-20000, -15000), kdb.Point(25000, -15000), kdb.Point(-5000, 20000)])
        else:
            outline = kdb.Polygon(kdb.Box(-20000, -3000, 25000, 9000))
        tie = kdb.Region(ties).merged()
        shapes = np.array([piece for polygon in tie.each() for piece in lu_b.pieces(polygon)], dtype=float)

        def apart(x, y):
            return np.min([np.hypot(np.maximum(0, np.maximum(box.left - x, x - box.right)),
                                    np.maximum(0, np.maximum(box.bottom - y, y - box.top))) for box in ties], 0)

        for area in (kdb.Region(outline) - tie.sized(200)).merged().each():
            found, spot, bound, decided = lu_b.Farthest(area, shapes, 5).search()

            # sample the area on a grid, whose points lie within a step's diagonal of every part of it
            box = area.bbox()
            x, y = np.meshgrid(np.arange(box.left, box.right + 1, step), np.arange(box.bottom, box.top + 1, step))
            held = [(px, py) for px, py in zip(x.ravel(), y.ravel()) if area.inside(kdb.Point(int(px), int(py)))]
            sampled = apart(*np.array(held, dtype=float).T).max()
            at = kdb.Point(round(spot[0]), round(spot[1]))
            on = area.inside(at) or min(abs(edge.distance(at)) for edge in area.each_edge()) <= 1
            largest = max(largest, found - sampled)
            assert decided and on and abs(apart(*spot) - found) < 1e-6
            assert sampled <= bound and found <= sampled + step * math.sqrt(2) and bound - found <= 5 + 1e-9
    print(f"12 random layouts: the search's farthest part lies at most {largest:.1f} dbu beyond the sampled "
          f"farthest, within the {step * math.sqrt(2):.1f} dbu that the {step} dbu sampling grid can miss")


@pytest.mark.parametrize("what", ["missing", "garbled", "empty", "no_nplus", "wrong_cell"])
def test_unreadable_input_is_an_error(cases, tmp_path, what):
    report = tmp_path / "report.json"
    report.write_text('{"verdict": "pass"}')
    if what == "wrong_cell":
        result = run_rule("near case read as cell nocell", cases["near"], "--cell", "nocell", "--json", report)
    else:
        result = run_rule(planted(what), cases[what], "--cell", what, "--json", report)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "error" in result.stderr and "pass" not in result.stdout
    assert json.loads(report.read_text())["verdict"] == "error"


@pytest.mark.parametrize("name", BUILT)
def test_built_cells(tmp_path, name):
    layout = ROOT / "build" / "gds" / f"{name}.gds"
    assert layout.exists(), f"{layout.relative_to(ROOT)} is not built (make layouts builds it)"
    report = tmp_path / f"{name}.json"
    result = run_rule(f"built cell {name}", layout, "--cell", name, "--json", report)
    data = json.loads(report.read_text())
    for row in data["areas"]:
        print(f"  N+ area {row['area']} in {row['cell']}: {row['status']}, farthest {row['farthest_um']} um "
              f"at {row.get('at_um')} um")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.seconds < 15
