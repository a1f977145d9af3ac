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
