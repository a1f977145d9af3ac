"""Guard ring rule on planted layouts."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from vilmar.layout.tech import Tech

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import guard_ring_cases  # noqa: E402

RULE = ROOT / "rules" / "guard_ring.py"
BUILT = ROOT / "build" / "gds" / "lna_m1.gds"
CELL = guard_ring_cases.CELL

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
    """Run the rule as make does and print what it ran on, its exit code and its verdict."""
    result = subprocess.run([sys.executable, str(RULE), *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    lines = (result.stdout + result.stderr).strip().splitlines()
    print(f"{what} -> exit {result.returncode}, {lines[-1] if lines else 'no output'}")
    return result


def planted(name):
    return f"{name} ({guard_ring_cases.PLANTED[name]})"


def test_clean_ring_passes(cases, tmp_path):
    report = tmp_path / "clean.json"
    result = run_rule(planted("clean"), cases["clean"], "--cell", CELL, "--json", report)
    assert result.returncode == 0, result.stdout + result.stderr
    data = json.loads(report.read_text())
    assert data["verdict"] == "pass"
    assert [check["status"] for check in data["checks"]] == ["pass"] * 4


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
