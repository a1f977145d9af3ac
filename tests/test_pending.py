"""Listed misses on the pending list."""

import re
from pathlib import Path

import pytest

from conftest import listed_misses

ROOT = Path(__file__).resolve().parents[1]


def test_every_listed_miss_names_a_test():
    rows = listed_misses()
    defined = set()
    for module in (ROOT / "tests").glob("test_*.py"):
        defined |= set(re.findall(r"^def (test_\w+)\(", module.read_text(), re.MULTILINE))
    for name, reason in rows.items():
        print(f"tests:{name}: {reason}")
    unknown = sorted(set(rows) - defined)
    assert not unknown, f"signoff/pending lists tests that do not exist: {', '.join(unknown)}"


def test_listed_misses_are_read_from_their_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("layout:lna    not drawn\ntests:*    own cases\ntests:test_one    misses by 2 dB\n")
    assert listed_misses(pending) == {"test_one": "misses by 2 dB"}
    with pytest.raises(FileNotFoundError):
        listed_misses(tmp_path / "absent")
