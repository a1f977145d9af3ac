"""Gate contact rule on planted layouts."""

import json
import random
import subprocess
import sys
from pathlib import Path

import pytest

from vilmar.layout.tech import Tech

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import gate_contact_cases  # noqa: E402

RULE = ROOT / "rules" / "gate_contacts.py"
CELL = gate_contact_cases.CELL


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gate_contacts")
    tech = Tech()
    return {name: gate_contact_cases.build(name, folder, tech) for name in gate_contact_cases.PLANTED}


def run_rule(name, path, *arguments):
    """Run the rule as make does and print the case, its exit code and its last line."""
    result = subprocess.run([sys.executable, str(RULE), str(path), *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    lines = (result.stdout + result.stderr).strip().splitlines()
    print(f"{name} ({gate_contact_cases.PLANTED.get(name, name)}) -> exit {result.returncode}, "
          f"{lines[-1] if lines else 'no output'}")
    return result


def test_every_finger_contacted_passes(cases, tmp_path):
    report = tmp_path / "clean.json"
    result = run_rule("clean", cases["clean"], "--cell", CELL, "--json", report)
    assert result.returncode == 0, result.stdout + result.stderr
    data = json.loads(report.read_text())
    assert data["verdict"] == "pass"
    assert [check["reason"] for check in data["checks"]] == ["6 of 6 fingers"]


@pytest.mark.parametrize("name, finger", [("first_bare", 1), ("middle_bare", 4), ("turned_bare", 4), ("pmos_bare", 2)])
def test_finger_without_contact_fails(cases, tmp_path, name, finger):
    report = tmp_path / f"{name}.json"
    result = run_rule(name, cases[name], "--json", report)
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"finger {finger} at" in result.stdout
    assert "1 finger of" in result.stdout
    assert json.loads(report.read_text())["verdict"] == "fail"


def test_contact_without_metal1_fails(cases):
    result = run_rule("unlanded", cases["unlanded"])
    assert result.returncode == 1, result.stdout + result.stderr
    assert "finger 2 at" in result.stdout and "1 contact there without Metal1" in result.stdout


def test_pmos_is_named_as_such(cases):
    result = run_rule("pmos_bare", cases["pmos_bare"])
    assert "(pmos, 4 fingers" in result.stdout


@pytest.mark.parametrize("name, bare, whole", [("second_bare", 2, 1), ("first_of_two_bare", 1, 2)])
def test_the_bare_device_of_two_is_named(cases, name, bare, whole):
    result = run_rule(name, cases[name])
    assert result.returncode == 1, result.stdout + result.stderr
    lines = {line.split(" (")[0].split("of device ")[1]: line for line in result.stdout.splitlines() if "of device" in line}
    assert "finger 3 at" in lines[f"{bare} of 2"] and ": fail" in lines[f"{bare} of 2"]
    assert ": pass (6 of 6 fingers)" in lines[f"{whole} of 2"]


def test_device_is_named_by_its_child_cell():
    layout = ROOT / "build" / "gds" / "lna_stage1.gds"
    if not layout.exists():
        pytest.fail(f"{layout} is missing; make test builds it")
    result = run_rule("lna_stage1", layout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "in cell lna_mref" in result.stdout and "in cell lna_m1" in result.stdout


@pytest.mark.parametrize("what", ["missing", "garbled", "no_mos", "wrong_cell"])
def test_unreadable_input_fails(cases, tmp_path, what):
    report = tmp_path / "report.json"
    report.write_text('{"verdict": "pass"}')
    arguments = []
    if what == "missing":
        path = tmp_path / "absent.gds"
    elif what == "garbled":
        path = tmp_path / "garbled.gds"
        path.write_bytes(random.Random(16).randbytes(4096))
    elif what == "no_mos":
        path = cases["no_mos"]
    else:
        path, arguments = cases["clean"], ["--cell", "nocell"]
    result = run_rule(what, path, *arguments, "--json", report)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "error" in result.stderr
    assert json.loads(report.read_text())["verdict"] == "error"
