"""Wide-line spacing rule on planted layouts, beside the kit's deck."""

import json
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as kdb
import pytest

from vilmar.layout.tech import Tech

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.path.insert(0, str(ROOT / "rules"))
import wide_spacing  # noqa: E402
import wide_spacing_cases as cases_module  # noqa: E402
from planted import run_script  # noqa: E402

RULE = ROOT / "rules" / "wide_spacing.py"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
DECK = KIT / "libs.tech/klayout/tech/drc/run_drc.py"
TECH_MOD = KIT / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
TECH = KIT / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
TABLES = ("metal1", "metaln", "topmetal2")
BUILT = ("lna", "lna_m1", "lna_stage1", "lna_spiral2", "lna_spiral3")
DRAWN = [name for name in cases_module.PLANTED if name not in cases_module.UNDRAWN]
NAMES = [rule.name for rule in wide_spacing.RULES]

LIMITS = {"M1_e": wide_spacing.M1_E, "M1_f": wide_spacing.M1_F, "Mn_e": wide_spacing.MN_E,
          "Mn_f": wide_spacing.MN_F, "TM2_bR": wide_spacing.TM2_BR}

# The kit's deck measures shielded, and a wide part's own edge then shields it from every other metal edge that
# lies on a wide part too. The rule asks for the space whenever at least one line is wide, so the script measures
# unshielded and these cases differ from the deck on purpose.
SHIELDED = "the kit's deck measures shielded, so a wide part's own edge hides it from another wide part"
DECK_MISSES = {
    "spiral_bare": f"{SHIELDED}: the deck passes two 12 um turns 2 um apart outside an IND marker",
    "m1_two_wide": f"{SHIELDED}: the deck passes two 0.305 um lines 0.215 um apart",
    "m1_notch": f"{SHIELDED}: the deck passes a 0.16 um arm folded back 0.215 um beside its own 0.5 um bar",
}


def run_rule(what, *arguments):
    return run_script(RULE, what, *arguments)


def planted(name):
    return f"{name} ({cases_module.PLANTED[name]})"


def statuses(data):
    return {check["name"].split(" on ")[0]: check for check in data["checks"]}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("wide_spacing")


@pytest.fixture(scope="module")
def together(folder):
    return cases_module.build_together(folder, Tech())


@pytest.fixture(scope="module")
def reports(folder, together):
    """The script's exit code, JSON report and output on every drawn case, each run once."""
    found = {}
    for name in DRAWN:
        report = folder / f"{name}.json"
        result = run_rule(planted(name), together, "--cell", name, "--json", report)
        found[name] = (result.returncode, json.loads(report.read_text()), result.stdout)
    return found


def deck_findings(database, names):
    """The deck's rule names with an item in each planted cell, and the rule categories it ran."""
    root = ElementTree.parse(database).getroot()
    categories = {category.findtext("name").strip("'") for category in root.find("categories")}
    found = {name: set() for name in names}
    for item in root.find("items"):
        rule = item.findtext("category").strip("'")
        cell = item.findtext("cell").strip("'").split(":")[0]
        if cell not in found:
            pytest.fail(f"the deck reports {rule} in cell {cell}, which is no planted case")
        found[cell].add(rule)
    return found, categories


@pytest.fixture(scope="module")
def deck(folder, together):
    """One run of the kit's deck on every drawn case, its tables chosen and its recommended rules left on."""
    run = folder / "deck"
    command = [sys.executable, str(DECK), f"--path={together}", f"--topcell={cases_module.TOP}",
               *(f"--table={table}" for table in TABLES), f"--run_dir={run}", "--no_density", "--mp=1"]
    start = time.monotonic()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    databases = sorted(run.glob("*.lyrdb"))
    print(f"kit's deck on {together.name} ({', '.join(TABLES)}) -> exit {result.returncode} in "
          f"{time.monotonic() - start:.1f} s, {len(databases)} result database")
    if result.returncode not in (0, 1) or len(databases) != 1:
        pytest.fail(f"the kit's deck wrote {len(databases)} result databases, exit {result.returncode}:\n"
                    + (result.stdout + result.stderr)[-3000:])
    found, categories = deck_findings(databases[0], DRAWN)
    missing = sorted(set(NAMES) - categories)
    if missing:
        pytest.fail(f"the kit's deck did not run {', '.join(missing)}")
    return found


def test_limits_match_kit_json():
    mod = json.loads(TECH_MOD.read_text())
    tech = json.loads(TECH.read_text())["techParams"]
    for key, (space, width, run) in LIMITS.items():
        for suffix, value in (("", space), ("_w", width), ("_cr", run)):
            name = key + suffix
            held = {"sg13g2_tech_mod.json drc_rules": mod["drc_rules"].get(name),
                    "sg13g2_tech_mod.json techParams": mod["techParams"].get(name),
                    "sg13g2_tech.json techParams": tech.get(name)}
            held = {where: float(found) for where, found in held.items() if found is not None}
            print(f"{name} = {value:g} um, kit {held}")
            assert "sg13g2_tech_mod.json drc_rules" in held
            assert all(found == value for found in held.values())


def pair_cases():
    return [(f"{pair}_{variant}", pair, variant) for pair in cases_module.PAIRS for variant in cases_module.VARIANTS]


@pytest.mark.parametrize("name, pair, variant", pair_cases())
def test_pair_at_the_limits(reports, name, pair, variant):
    rule, layer, keys, _, _ = cases_module.PAIRS[pair]
    sizes = cases_module.pair_sizes(name, Tech())
    space, width, run = LIMITS[keys]
    code, data, _ = reports[name]
    check = statuses(data)[rule]
    print(f"{name}: width {sizes['width']:.3f}, run {sizes['run']:.3f}, space {sizes['space']:.3f} um "
          f"-> {rule} {check['status']} ({check['reason']})")

    # every rule but the planted one holds
    assert {key: value["status"] for key, value in statuses(data).items() if key != rule} == \
        {key: "pass" for key in NAMES if key != rule}

    if variant == "close":
        assert code == 1 and data["verdict"] == "fail" and check["status"] == "fail"
        assert [(item["rule"], item["layer"], item["space"]) for item in data["violations"]] == \
            [(rule, layer, round(sizes["space"], 3))]
        assert f"least space {sizes['space']:.3f} um" in check["reason"]
        return
    assert code == 0 and data["verdict"] == "pass" and check["status"] == "pass"
    assert data["violations"] == []
    if variant == "narrow":
        assert check["reason"] == f"no {layer} wider than {width:g} um"
    elif variant == "short":
        assert f"closer than {space:g} um only over runs up to {run:.3f} um" in check["reason"]
    else:
        assert f"least space {space:.3f} um over a run above {run:g} um" in check["reason"]


def test_spiral_passes_inside_its_marker_only(reports, together):
    code, data, stdout = reports["spiral"]
    bare_code, bare, _ = reports["spiral_bare"]
    spaces = sorted({item["space"] for item in bare["violations"]})
    print(f"spiral inside IND: exit {code}; without IND: exit {bare_code}, "
          f"{len(bare['violations'])} TM2.bR violations at {spaces} um")
    assert code == 0 and data["verdict"] == "pass"
    assert bare_code == 1 and statuses(bare)["TM2.bR"]["status"] == "fail"
    assert {item["rule"] for item in bare["violations"]} == {"TM2.bR"}
    assert min(spaces) == cases_module.SPIRAL["s"]

    # the report names what the marker kept out, and the amount is the TopMetal2 inside the marker
    layout = kdb.Layout()
    layout.read(str(together))
    tech = Tech()
    cell = layout.cell("spiral")
    metal = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("TopMetal2"))))
    marker = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("IND"))))
    inside = round((metal & marker).area() * layout.dbu ** 2, 3)
    excluded = data["excluded"][0]
    print(f"left out {excluded['area_um2']} um2 of TopMetal2 inside IND, measured here {inside} um2")
    assert "TopMetal2 inside the IND marker is not taken as a wide line" in stdout
    assert excluded["area_um2"] == inside > 0 and excluded["markers"] == 1
    assert bare["excluded"][0]["area_um2"] == 0


@pytest.mark.parametrize("name, code, space, violations", [
    ("bar_into_marker", 0, None, 0),
    ("bar_beside_turn", 1, 4.995, 1),
    ("m1_two_wide", 1, 0.215, 1),
    ("m1_notch", 1, 0.215, 1),
])
def test_scope(reports, name, code, space, violations):
    found, data, _ = reports[name]
    spaces = [item["space"] for item in data["violations"]]
    print(f"{planted(name)}: exit {found}, spaces {spaces}")
    assert found == code
    assert len(spaces) == violations
    if space is not None:
        assert min(spaces) == space


@pytest.mark.parametrize("name", DRAWN)
def test_deck_agrees(reports, deck, name):
    _, data, _ = reports[name]
    script = {key for key, check in statuses(data).items() if check["status"] == "fail"}
    kit = deck[name] & set(NAMES)
    others = deck[name] - set(NAMES)
    print(f"{name}: script fails {sorted(script) or 'nothing'}, deck fails {sorted(kit) or 'nothing'}"
          + (f", deck also reports {sorted(others)}" if others else ""))

    # where the deck hides one wide line from another, the script alone must fail
    if name in DECK_MISSES:
        print(f"{name}: scope differs, {DECK_MISSES[name]}")
        assert script and not kit
    else:
        assert script == kit


@pytest.mark.parametrize("name", ["missing", "garbled", "empty", "no_metal", "wrong_cell", "nokit"])
def test_unreadable_input_is_an_error(folder, together, name):
    report = folder / f"error_{name}.json"
    report.write_text('{"verdict": "pass"}')
    arguments = []
    if name == "wrong_cell":
        path, arguments = together, ["--cell", "nocell"]
    elif name == "nokit":
        path, arguments = together, ["--cell", "m1e_close", "--kit", "nokit"]
    else:
        path = cases_module.build(name, folder)
        arguments = ["--cell", name]
    result = run_rule(planted(name) if name in cases_module.PLANTED else name, path, *arguments, "--json", report)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "error" in result.stderr
    assert json.loads(report.read_text())["verdict"] == "error"


@pytest.mark.parametrize("name", BUILT)
def test_built_cell(tmp_path, name):
    layout = ROOT / "build" / "gds" / f"{name}.gds"
    assert layout.exists(), f"{layout.relative_to(ROOT)} is not built (make test builds it first with make layouts)"
    report = tmp_path / f"{name}.json"
    start = time.monotonic()
    result = run_rule(f"built cell {name}", layout, "--cell", name, "--json", report)
    took = time.monotonic() - start
    data = json.loads(report.read_text())
    for item in data["violations"]:
        print(f"  {item['rule']} on {item['layer']}: {item['space']:.3f} um at ({item['x']:.3f}, {item['y']:.3f}) um "
              f"in {item['cell']}")
    excluded = data["excluded"][0]
    markers = wide_spacing.count(excluded["markers"], "IND marker")
    print(f"  {took:.1f} s, {excluded['area_um2']:.3f} um2 of TopMetal2 inside {markers} left out")
    assert took < 10
    assert result.returncode == 0, result.stdout + result.stderr
    if "spiral" in name or name == "lna":
        assert excluded["area_um2"] > 0
