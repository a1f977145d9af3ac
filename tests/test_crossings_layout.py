"""Judging of the crossing rows on the layout's netlists"""

import math
from pathlib import Path

import pytest

from vilmar.lna import crossings
from vilmar.lna.crossings import CrossingsError
from vilmar.lna.leads_report import Variant
from vilmar.lna.size import load_targets

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "lna.limits.toml"


@pytest.fixture(scope="module")
def judged():
    found = {item.name: item for item in crossings.judged_rows(load_targets(), LIMITS)}
    print(f"judged rows: {', '.join(found)}")
    return found


def ran(item, values):
    """The three netlists with one figure each at every point of a row."""
    return [Variant(name, "", figures={(item.bench, corner, ibias): {item.key: value}
                                       for corner in item.corners for ibias in item.biases})
            for name, value in zip(crossings.NETLISTS, values)]


def test_rows_are_the_crossing_rows(judged):
    assert set(judged) == {"s11_x", "s21_x", "nf_x", "mu_x", "idd_x", "iip3"}
    assert judged["idd_x"].biases == ("110u",)
    assert judged["iip3"].corners == ("ss_cold",)
    print(f"{len(crossings.points(judged.values()))} runs a netlist")


@pytest.mark.parametrize("name", ["s11_x", "s21_x", "nf_x", "mu_x", "idd_x", "iip3"])
def test_row_just_past_its_limit_on_either_side(judged, name):
    item = judged[name]
    limit = item.row.limit
    step = 1e-4 * max(1.0, abs(limit))
    inside, outside = (limit - step, limit + step) if item.row.sense == "max" else (limit + step, limit - step)
    lines = crossings.table([item], ran(item, (inside, outside, inside)))
    missed = crossings.misses(lines)
    print(f"{name}: {inside:g} meets and {outside:g} misses ({item.row.sense} {limit:g}); missed {len(missed)}")
    assert item.met(inside) and not item.met(outside)
    assert missed and {(entry[0].name, entry[3]) for entry in missed} == {(name, "leads")}
    assert len(missed) == len(item.corners) * len(item.biases)


@pytest.mark.parametrize("name, first, second, expected", [
    ("s11_x", -10.2, -10.4, "90u"), ("s11_x", -10.4, -10.2, "110u"),
    ("s21_x", 12.4, 12.2, "110u"), ("s21_x", 12.2, 12.4, "90u")])
def test_worst_point_in_both_orders(judged, name, first, second, expected):
    item = judged[name]
    variants = ran(item, (0.0, 0.0, 0.0))
    for variant in variants:
        variant.figures[(item.bench, "ff_hot", "90u")] = {item.key: first}
        variant.figures[(item.bench, "ff_hot", "110u")] = {item.key: second}
    lines = [line for line in crossings.table([item], variants) if line[1] == "ff_hot"]
    found = crossings.worst(lines)
    print(f"{name} {first} at 90u, {second} at 110u: worst {found[(name, 'extracted')]}")
    for netlist in crossings.NETLISTS:
        assert found[(name, netlist)] == (min(first, second) if item.row.sense == "min" else max(first, second),
                                          "ff_hot", expected)


def test_missing_netlist_fails(tmp_path):
    there = tmp_path / "lna.spice"
    there.write_text("* lna\n")
    with pytest.raises(CrossingsError, match="no leads netlist"):
        crossings.variants(there, tmp_path / "missing.spice", there)
    print("a missing leads netlist is refused")


def test_missing_bench_result_fails(judged):
    item = judged["nf_x"]
    variants = ran(item, (3.0, 3.0, 3.0))
    variants[2].figures.clear()
    with pytest.raises(CrossingsError, match="no result"):
        crossings.table([item], variants)
    print("a missing bench result is refused")


@pytest.mark.parametrize("value", [math.nan, "3.0", None])
def test_garbled_figure_fails(judged, value):
    item = judged["s21_x"]
    variants = [Variant(name, "", figures={(item.bench, corner, ibias): {item.key: value if name == "returns" else 14.0}
                                           for corner in item.corners for ibias in item.biases})
                for name in crossings.NETLISTS]
    with pytest.raises(CrossingsError, match="returns netlist"):
        crossings.table([item], variants)
    print(f"a figure of {value!r} is refused")


def test_missing_netlist_runs_fail(judged):
    item = judged["s11_x"]
    with pytest.raises(CrossingsError, match="no runs of the returns netlist"):
        crossings.table([item], ran(item, (-12.0, -12.0, -12.0))[:2])
    print("a netlist without runs is refused")


def test_garbled_limits_fail(tmp_path):
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]\nname = \n")
    with pytest.raises(CrossingsError, match="cannot read the units"):
        crossings.judged_rows(load_targets(), garbled)
    print("garbled limits are refused")
