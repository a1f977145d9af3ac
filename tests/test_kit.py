"""Kit and corner tests."""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from vilmar import kit
from vilmar.kit import CORNERS, Kit, KitError

REPO = Path(__file__).resolve().parent.parent
LIMITS = REPO / "signoff" / "lna.limits.toml"


def run_vilmar(*args, env=None):
    """Run the vilmar command from the repository root."""
    return subprocess.run([sys.executable, "-m", "vilmar", *args], cwd=REPO, env=env,
                          capture_output=True, text=True, timeout=120)


def test_kit_without_pdk_root(monkeypatch):
    print("Kit() without PDK_ROOT raises KitError naming PDK_ROOT")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT") as error:
        Kit()
    print(f"  raised: {error.value}")


def test_command_without_pdk_root():
    print("vilmar layout lna_m1 without PDK_ROOT exits 2 with one line naming PDK_ROOT")
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_vilmar("layout", "lna_m1", env=env)
    lines = result.stderr.splitlines()
    print(f"  exit {result.returncode}, stderr {lines}")
    assert result.returncode == 2
    assert len(lines) == 1
    assert "PDK_ROOT" in lines[0]


def test_kit_with_unknown_name():
    print("Kit('nokit') raises KitError naming nokit")
    with pytest.raises(KitError, match="nokit") as error:
        Kit("nokit")
    print(f"  raised: {error.value}")


def test_command_with_unknown_kit():
    print("vilmar --kit nokit layout lna_m1 exits 2 with one line naming nokit")
    result = run_vilmar("--kit", "nokit", "layout", "lna_m1")
    lines = result.stderr.splitlines()
    print(f"  exit {result.returncode}, stderr {lines}")
    assert result.returncode == 2
    assert len(lines) == 1
    assert "nokit" in lines[0]


def test_pdk_root_not_a_folder(monkeypatch, tmp_path):
    missing = tmp_path / "missing"
    print(f"PDK_ROOT={missing} (absent) raises KitError")
    monkeypatch.setenv("PDK_ROOT", str(missing))
    with pytest.raises(KitError) as error:
        Kit()
    print(f"  raised: {error.value}")


def test_spec_corners_match_limits():
    print(f"CORNERS tt, slow and fast against {LIMITS.relative_to(REPO)}")
    locked = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    assert sorted(locked) == ["fast", "slow", "tt"]
    for name, entry in locked.items():
        # absent res, cap and hbt corners are the typical ones
        expected = {
            "mos": f"mos_{entry['process']}",
            "res": f"res_{entry.get('res', 'typ')}",
            "cap": f"cap_{entry.get('cap', 'typ')}",
            "hbt": f"hbt_{entry.get('hbt', 'typ')}",
            "vdd": entry["vdd"],
            "temp": entry["temp"],
            "tm2_rsheet": entry["params"]["tm2_rsheet"],
        }
        actual = {key: getattr(CORNERS[name], key) for key in expected}
        print(f"  {name}: limits {expected}")
        print(f"  {name}: CORNERS {actual}")
        for key in ("mos", "res", "cap", "hbt"):
            assert actual[key] == expected[key]
        for key in ("vdd", "temp", "tm2_rsheet"):
            assert actual[key] == pytest.approx(expected[key])


def test_corner_libraries_in_kit():
    print("every corner's .lib sections exist in the kit's corner files")
    models = Kit().ngspice_models
    for name, entry in CORNERS.items():
        for filename, section in entry.libraries():
            sections = {line.split()[1].lower() for line in (models / filename).read_text().splitlines()
                        if line.lower().startswith(".lib ") and len(line.split()) > 1}
            print(f"  {name}: {filename} .lib {section}")
            assert section.lower() in sections


def test_unknown_corner():
    print("corner('typical') raises KitError")
    with pytest.raises(KitError, match="typical") as error:
        kit.corner("typical")
    print(f"  raised: {error.value}")
