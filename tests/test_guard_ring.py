"""Guard ring rule on planted layouts."""

import json
import sys
from pathlib import Path

import pytest

from vilmar.layout.lna import RING_LEAST_ROWS, RING_LEAST_WIDTH, RING_ROWS
from vilmar.layout.primitives import SubstrateRing
from vilmar.layout.tech import Tech

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import guard_ring_cases  # noqa: E402
from planted import run_script  # noqa: E402

RULE = ROOT / "rules" / "guard_ring.py"
BUILT = ROOT / "build" / "gds" / "lna_m1.gds"
CELL = guard_ring_cases.CELL
STAGE = guard_ring_cases.STAGE
ORDERS = ("D,S", "S,D")

FAULTS = {
    "gap": "closed ring",
    "metal_open": "contacts and Metal1",
    "untied": "tied to VSS",
    "finger_outside": "encloses M1",
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring")
    tech = Tech()
    return {name: guard_ring_cases.build(name, folder, tech) for name in guard_ring_cases.PLANTED}


def run_rule(what, *arguments):
    return run_script(RULE, what, *arguments)


def planted(name):
    return f"{name} ({guard_ring_cases.PLANTED[name]})"


def statuses(report):
    return {check["name"]: check["status"] for check in json.loads(report.read_text())["checks"]}


def test_clean_ring_passes(cases, tmp_path):
    report = tmp_path / "clean.json"
    result = run_rule(planted("clean"), cases["clean"], "--cell", CELL, "--json", report)
    assert result.returncode == 0, result.stdout + result.stderr
    data = json.loads(report.read_text())
    assert data["verdict"] == "pass"
    assert [check["status"] for check in data["checks"]] == ["pass"] * 6


@pytest.mark.parametrize("name", FAULTS)
def test_planted_fault_fails(cases, tmp_path, name):
    report = tmp_path / f"{name}.json"
    result = run_rule(planted(name), cases[name], "--cell", CELL, "--json", report)
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"{FAULTS[name]}: fail" in result.stdout
    data = json.loads(report.read_text())
    assert data["verdict"] == "fail"
    assert {check["name"]: check["status"] for check in data["checks"]}[FAULTS[name]] == "fail"


@pytest.mark.parametrize("name", ["missing", "garbled", "empty"])
def test_unreadable_input_is_an_error(cases, tmp_path, name):
    report = tmp_path / f"{name}.json"
    result = run_rule(planted(name), cases[name], "--cell", CELL, "--json", report)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "pass" not in result.stdout
    assert json.loads(report.read_text())["verdict"] == "error"


def test_unknown_cell_is_an_error(cases):
    result = run_rule("clean case read as cell lna_m9", cases["clean"], "--cell", "lna_m9")
    assert result.returncode == 2
    assert "no cell lna_m9" in result.stderr


def test_missing_argument_is_an_error():
    result = run_rule("no GDS given", "--cell", CELL)
    assert result.returncode == 2


def test_other_vss_name_fails(cases):
    result = run_rule("clean case with --vss VSS_RF", cases["clean"], "--cell", CELL, "--vss", "VSS_RF")
    assert result.returncode == 1
    assert "tied to VSS: fail (no VSS_RF label" in result.stdout


def test_built_lna_m1(tmp_path):
    name = BUILT.relative_to(ROOT)
    assert BUILT.exists(), f"{name} is not built (make test builds it first with make layouts)"
    result = run_rule(f"built cell {name}", BUILT, "--cell", "lna_m1", "--json", tmp_path / "lna_m1.json")
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("nets", ORDERS)
def test_clean_ring_passes_with_nets(cases, nets):
    result = run_rule(f"{planted('clean')} with --nets {nets}", cases["clean"], "--cell", CELL, "--nets", nets)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("nets", ORDERS)
def test_bias_outside_passes_with_nets(cases, tmp_path, nets):
    report = tmp_path / "bias_outside.json"
    result = run_rule(f"{planted('bias_outside')} with --nets {nets}", cases["bias_outside"],
                      "--cell", CELL, "--nets", nets, "--json", report)
    assert result.returncode == 0, result.stdout + result.stderr
    assert json.loads(report.read_text())["verdict"] == "pass"
    assert set(statuses(report).values()) == {"pass"}


def test_bias_outside_fails_without_nets(cases):
    result = run_rule(planted("bias_outside"), cases["bias_outside"], "--cell", CELL)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "encloses M1: fail (1 n+ Activ shape outside the ring" in result.stdout


@pytest.mark.parametrize("nets", ORDERS)
def test_bias_ring_is_not_taken_for_m1_ring(cases, nets):
    result = run_rule(f"{planted('bias_ringed')} with --nets {nets}", cases["bias_ringed"],
                      "--cell", CELL, "--nets", nets)
    assert result.returncode == 0, result.stdout + result.stderr


def test_bias_ring_fails_without_nets(cases):
    result = run_rule(planted("bias_ringed"), cases["bias_ringed"], "--cell", CELL)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "closed ring: fail (2 closed p+ rings around M1" in result.stdout


@pytest.mark.parametrize("nets", ORDERS)
def test_drain_finger_outside_fails(cases, tmp_path, nets):
    report = tmp_path / "drain_finger_outside.json"
    result = run_rule(f"{planted('drain_finger_outside')} with --nets {nets}", cases["drain_finger_outside"],
                      "--cell", CELL, "--nets", nets, "--json", report)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "encloses M1: fail (1 n+ Activ shape on D or S outside the ring" in result.stdout
    assert statuses(report) == {"closed ring": "pass", "contacts and Metal1": "pass", "tied to VSS": "pass",
                                "encloses M1": "fail", "ring width": "pass", "contact rows": "pass"}


@pytest.mark.parametrize("nets", ["D,NOPE", "NOPE,D"])
def test_unknown_net_fails(cases, tmp_path, nets):
    report = tmp_path / "unknown.json"
    result = run_rule(f"{planted('clean')} with --nets {nets}", cases["clean"],
                      "--cell", CELL, "--nets", nets, "--json", report)
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"encloses M1: fail (no NOPE label on Metal1 or Metal2 in cell {CELL})" in result.stdout
    assert json.loads(report.read_text())["verdict"] == "fail"


def test_no_known_net_fails(cases):
    result = run_rule(f"{planted('clean')} with --nets NOPE,NADA", cases["clean"],
                      "--cell", CELL, "--nets", "NOPE,NADA")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "closed ring: fail (M1 not found on NADA or NOPE" in result.stdout
    assert "encloses M1: fail (no NADA label" in result.stdout


@pytest.mark.parametrize("nets", ORDERS)
def test_label_off_metal_fails(cases, nets):
    result = run_rule(f"{planted('stray_label')} with --nets {nets}", cases["stray_label"],
                      "--cell", CELL, "--nets", nets)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "encloses M1: fail (S label at" in result.stdout
    assert "is on no Metal2)" in result.stdout


def test_net_off_activ_fails(cases):
    result = run_rule(f"{planted('clean')} with --nets G,D", cases["clean"], "--cell", CELL, "--nets", "G,D")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "encloses M1: fail (net G reaches no n+ Activ)" in result.stdout


@pytest.mark.parametrize("nets", ["D,,S", ",", ""])
def test_garbled_nets_is_an_error(cases, nets):
    result = run_rule(f"clean case with --nets {nets!r}", cases["clean"], "--cell", CELL, "--nets", nets)
    assert result.returncode == 2
    assert "is not a comma-separated list of labels" in result.stderr


@pytest.mark.parametrize("name", ["gap", "metal_open", "untied"])
def test_planted_fault_fails_with_nets(cases, name):
    result = run_rule(f"{planted(name)} with --nets D,S", cases[name], "--cell", CELL, "--nets", "D,S")
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"{FAULTS[name]}: fail" in result.stdout


@pytest.mark.parametrize("name", ["clean", "bias_outside", "bias_ringed", "drain_finger_outside", "finger_outside",
                                  "stray_label", "gap", "metal_open", "untied", "stage1",
                                  "stage1_child_labels"])
def test_net_order_gives_one_verdict(cases, tmp_path, name):
    cell, nets = (STAGE, "X,S") if name.startswith("stage1") else (CELL, "D,S")
    verdicts = []
    for order in (nets, ",".join(reversed(nets.split(",")))):
        report = tmp_path / f"{order.replace(',', '_')}.json"
        result = run_rule(f"{planted(name)} with --nets {order}", cases[name], "--cell", cell, "--nets", order,
                          "--json", report)
        verdicts.append((result.returncode, json.loads(report.read_text())["checks"]))
    same = "equal" if verdicts[0] == verdicts[1] else "differ"
    print(f"{name}: exit {verdicts[0][0]} and {verdicts[1][0]}, checks {same}")
    assert verdicts[0] == verdicts[1]


@pytest.mark.parametrize("name", ["stage1", "stage1_child_labels"])
@pytest.mark.parametrize("nets", ["X,S", "S,X"])
def test_stage_passes_with_nets(cases, name, nets):
    result = run_rule(f"{planted(name)} with --nets {nets}", cases[name], "--cell", STAGE, "--nets", nets)
    assert result.returncode == 0, result.stdout + result.stderr


def test_stage_fails_without_nets(cases):
    result = run_rule(planted("stage1"), cases["stage1"], "--cell", STAGE)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "encloses M1: fail" in result.stdout


def test_built_lna_m1_with_nets(tmp_path):
    name = BUILT.relative_to(ROOT)
    assert BUILT.exists(), f"{name} is not built (make test builds it first with make layouts)"
    result = run_rule(f"built cell {name} with --nets D,S", BUILT, "--cell", "lna_m1", "--nets", "D,S")
    assert result.returncode == 0, result.stdout + result.stderr


def test_drawn_ring_sits_at_the_least_width(tech):
    drawn = SubstrateRing.width_for_rows(tech, RING_ROWS)
    print(f"M1's ring is drawn {drawn:g} um wide with {RING_ROWS} rows; the rule wants {RING_LEAST_WIDTH:g} um and "
          f"{RING_LEAST_ROWS} rows")
    assert drawn == pytest.approx(RING_LEAST_WIDTH)
    assert RING_ROWS == RING_LEAST_ROWS


@pytest.mark.parametrize("name, verdict, width, rows", [
    ("clean", 0, "bottom side 0.640 um", "bottom side 2 rows"),
    ("wide_side", 0, "bottom side 0.640 um", "bottom side 2 rows"),
    ("narrow_side", 1, "fail (left side 0.635 um", "pass (bottom side 2 rows"),
    ("narrow_left_more", 1, "fail (left side 0.630 um", "pass (bottom side 2 rows"),
    ("narrow_right_more", 1, "fail (right side 0.630 um", "pass (bottom side 2 rows"),
    ("one_row", 1, "fail (bottom side 0.300 um", "fail (bottom side 1 row,"),
    ("rows_two_of_three", 0, "pass (bottom side 0.980 um", "pass (left side 2 rows"),
    ("rows_one_of_three", 1, "pass (bottom side 0.980 um", "fail (left side 1 row,"),
    ("rows_left_fewer", 1, "pass (bottom side 0.980 um", "fail (left side 1 row,"),
    ("rows_right_fewer", 1, "pass (bottom side 0.980 um", "fail (right side 1 row,"),
])
def test_ring_width_and_rows(cases, tmp_path, name, verdict, width, rows):
    report = tmp_path / f"{name}.json"
    for nets in ((), ("--nets", "D,S")):
        result = run_rule(f"{planted(name)} {' '.join(nets)}", cases[name], "--cell", CELL, *nets, "--json", report)
        assert result.returncode == verdict, result.stdout + result.stderr
        lines = {line.split(": ", 2)[1]: line.split(": ", 2)[2] for line in result.stdout.splitlines()
                 if line.count(": ") >= 2}
        assert width in lines["ring width"], lines["ring width"]
        assert rows in lines["contact rows"], lines["contact rows"]
        checks = statuses(report)
        assert [checks[key] for key in ("closed ring", "contacts and Metal1", "tied to VSS", "encloses M1")] == \
            ["pass"] * 4


def test_ring_that_is_no_frame_fails(cases):
    result = run_rule(planted("bump"), cases["bump"], "--cell", CELL)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "ring width: fail (the ring is not a rectangular frame" in result.stdout
    assert "contact rows: fail (the ring is not a rectangular frame" in result.stdout
