"""The sizing's rows against the locked limits."""

import tomllib
from pathlib import Path

import pytest

from vilmar.lna import evaluate, firstcut, mapping
from vilmar.lna.size import load_targets

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "lna.limits.toml"


@pytest.fixture(scope="module")
def locked():
    """The binding rows of the locked limits, as {name: (figure, sense, limit)}."""
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    found = {}
    for spec in specs:
        if spec.get("stretch"):
            continue
        senses = [sense for sense in ("min", "max") if sense in spec]
        assert len(senses) == 1, f"row {spec['name']} has {senses} in {LIMITS.name}"
        found[spec["name"]] = (spec["figure"], senses[0], float(spec[senses[0]]))
    print(f"locked binding rows: {', '.join(sorted(found))}")
    return found


def test_refinement_rows_match_the_lock(locked):
    rows = mapping.rows(load_targets())
    assert {row.name.removesuffix("_x") for row in rows} == set(locked)
    for row in rows:
        base = row.name.removesuffix("_x")
        bench, figure = mapping.BENCHED[base]
        print(f"{row.name}: {bench}.{figure}, {row.sense} {row.limit:g}; locked {locked[base]}")
        assert (f"{bench}.{figure}", row.sense, row.limit) == locked[base], row.name


def test_every_crossing_row_has_its_corner_row():
    names = {row.name for row in mapping.rows(load_targets())}
    crossings = {name for name in names if name.endswith("_x")}
    print(f"crossing rows: {', '.join(sorted(crossings))}")
    assert {name.removesuffix("_x") for name in crossings} <= names
    for stage in mapping.STAGES:
        assert set(stage) <= names


def test_evaluation_rows_match_the_lock(locked):
    for name, (figure, sense, limit) in evaluate.ROWS.items():
        print(f"evaluate {name}: {figure}, {sense} {limit:g}")
        assert (figure, sense, limit) == (locked[name][0].split(".", 1)[1], *locked[name][1:]), name
    for name, figure, _ in evaluate.JUDGED:
        assert figure == locked[name][0], name


def test_first_cut_rows_are_locked_rows(locked):
    for name in firstcut.ROWS:
        print(f"first cut judges {name} by {evaluate.ROWS[name]}")
        assert name in locked


@pytest.mark.parametrize("row", ["s11", "s11_x", "mu", "mu_x", "idd_x"])
def test_row_sense_just_past_its_limit(locked, row):
    judged = {item.name: item for item in mapping.rows(load_targets())}[row]
    _, sense, limit = locked[row.removesuffix("_x")]
    step = 1e-3 * max(1.0, abs(limit))
    inside, outside = (limit - step, limit + step) if sense == "max" else (limit + step, limit - step)
    print(f"{row}: {inside:g} meets and {outside:g} misses ({sense} {limit:g})")
    assert judged.margin(inside) > 0 > judged.margin(outside)


@pytest.mark.parametrize("first, second", [(-10.2, -10.4), (-10.4, -10.2)])
def test_worst_point_of_a_row_in_both_orders(first, second):
    judged = {item.name: item for item in mapping.rows(load_targets())}
    values = {"slow/90u": first, "slow/110u": second}
    print(f"S11 {values}: worst at {judged['s11_x'].worst(values)}; mu {values}: worst at {judged['mu_x'].worst(values)}")
    assert values[judged["s11_x"].worst(values)] == max(first, second)
    assert values[judged["mu_x"].worst(values)] == min(first, second)


@pytest.mark.parametrize("bench, corner, suffix", [("sp", "tt", ""), ("sp", "ss_cold", "_x"), ("noise", "slow", ""),
                                                   ("dc", "ff_hot", "_x"), ("iip3", "ss_cold", "_x")])
def test_each_row_takes_its_own_figure(bench, corner, suffix):
    printed = {"s11_max_db": -11.1, "s21_min_db": 13.2, "s12_max_db": -40.3, "s22_max_db": -5.4, "mu_min": 1.05,
               "nf_max_db": 3.6, "nf_ripple_db": 0.7, "idd_ma": 9.1, "iip3_dbm": -8.7}
    figures = {name: {} for stage in mapping.STAGES for name in stage}
    mapping.SimulatedRows._collect(figures, bench, corner, mapping.SUPPLY_BIAS, printed, suffix)
    filed = {name: values for name, values in figures.items() if values}
    print(f"{bench} at {corner}: {filed}")
    assert filed
    for name, values in filed.items():
        base = name.removesuffix("_x")
        assert mapping.BENCHED[base][0] == bench
        assert list(values.values()) == [printed[mapping.BENCHED[base][1]]]
        assert name == (base if base == "iip3" else base + suffix)

