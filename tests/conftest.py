"""Shared kit fixtures."""

import json
import os
from pathlib import Path

import klayout.db as kdb
import pytest

from vilmar.layout.tech import Tech

TECH_JSON = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


@pytest.fixture(scope="session")
def rules():
    """Rule values in um, read straight from the kit's tech JSON."""
    path = Path(os.environ["PDK_ROOT"]) / TECH_JSON
    params = json.loads(path.read_text())["techParams"]
    values = {}
    for name, value in params.items():
        # strip the unit the JSON puts on some sizes
        if isinstance(value, str) and value.endswith("u"):
            value = value[:-1]
        try:
            values[name] = float(value)
        except (TypeError, ValueError):
            continue
    return values


@pytest.fixture(scope="session")
def tech():
    return Tech()


@pytest.fixture
def draw(tech):
    """Insert a primitive into a fresh layout and return its regions by layer name."""

    def regions(primitive):
        layout = kdb.Layout()
        layout.dbu = tech.dbu
        top = layout.create_cell("top")
        primitive.insert(top)
        return lambda name: kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name))))

    return regions


PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def listed_misses(path=PENDING):
    """The own test cases that signoff/pending lists as misses, by test function name, with their reasons."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        if key.startswith("tests:") and key != "tests:*":
            rows[key.removeprefix("tests:")] = reason.strip()
    return rows


def pytest_collection_modifyitems(config, items):
    # a listed miss must still fail, so that the landing that mends it also drops its row
    rows = listed_misses()
    for item in items:
        name = getattr(item, "originalname", None) or item.name
        if name in rows:
            item.add_marker(pytest.mark.xfail(strict=True, reason=f"listed miss tests:{name}: {rows[name]}"))
