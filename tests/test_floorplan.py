"""Hand estimates of the floorplan report."""

import json
import math
import sys
from pathlib import Path

import pytest

from vilmar.layout.floorplan import (bar_capacitance, bar_resistance, estimate, measured_budget, read_budget,
                                     signoff_area, spiral_spacing)
from vilmar.leads.inductance import bar_inductance, self_inductance
from vilmar.layout.tech import LayoutError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests" / "cases"))
from planted import two_spirals  # noqa: E402


def test_bar_inductance_against_a_hand_calculation():
    # 100 um x 10 um x 3 um: 0.2 nH/mm * 0.1 mm * (ln(200 / 13) + 0.5 + 13 / 300) = 65.5 pH
    value = bar_inductance(100.0, 10.0, 3.0)
    print(f"100 um bar: {value * 1e12:.2f} pH, hand 65.53 pH")
    assert value == pytest.approx(65.53e-12, rel=0.005)
    # 200 um: 0.2 * 0.2 * (ln(400 / 13) + 0.5 + 13 / 600) = 157.9 pH, more than twice the 100 um bar
    longer = bar_inductance(200.0, 10.0, 3.0)
    print(f"200 um bar: {longer * 1e12:.2f} pH, hand 157.9 pH")
    assert longer == pytest.approx(157.9e-12, rel=0.005)


def test_bar_resistance_and_capacitance_against_hand_calculations():
    # TopMetal2 at 0.011 ohm/sq: 100 um / 4 um = 25 squares, 0.275 ohm
    assert bar_resistance(100.0, 4.0, "TopMetal2") == pytest.approx(0.275)
    assert bar_resistance(100.0, 4.0, "Metal1") == pytest.approx(2.75)
    # 3.233 aF/um2 * 400 um2 + 31.175 aF/um * 200 um = 7.53 fF
    value = bar_capacitance(100.0, 4.0)
    print(f"100 um x 4 um TopMetal2: {value * 1e15:.3f} fF, hand 7.528 fF")
    assert value == pytest.approx(7.528e-15, rel=0.001)


def test_estimate_adds_pieces_in_series():
    pieces = [("TopMetal2", 4.0, 50.0), ("TopMetal1", 3.0, 10.0)]
    length, inductance, resistance, capacitance = estimate(pieces)
    assert length == 60.0
    assert inductance == pytest.approx(self_inductance(50.0, 4.0, 3.0) + self_inductance(10.0, 3.0, 2.0))
    assert resistance == pytest.approx(0.011 * 12.5 + 0.018 * 10 / 3)
    assert capacitance == pytest.approx(bar_capacitance(50.0, 4.0))


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, True, "10"])
def test_bad_sizes_fail(value):
    with pytest.raises(LayoutError):
        bar_inductance(value, 4.0, 3.0)
    with pytest.raises(LayoutError):
        bar_resistance(10.0, value, "TopMetal2")
    with pytest.raises(LayoutError):
        bar_capacitance(value, 4.0)


def test_unknown_layer_fails():
    with pytest.raises(LayoutError, match="nokit"):
        bar_resistance(10.0, 4.0, "nokit")
    with pytest.raises(LayoutError, match="thickness"):
        estimate([("Poly", 1.0, 10.0)])


BUDGET = ("entry,quantity,unit,budget\nsource,inductance,pH,25\nsource,resistance,ohm,0.05627\n"
          "cap_x,capacitance,fF,10.69\nground,inductance,pH,5.387\n")
LEADS = {"s1: M1's source to Ls": (6.4e-12, 0.035), "M1's source bus": (2.6e-12, 0.012),
         "Ls to RFIN's ground pin": (16.0e-12, 0.009)}


def budget_file(tmp_path, text=BUDGET):
    (tmp_path / "budget.csv").write_text(text)
    return tmp_path / "budget.csv"


@pytest.mark.parametrize("ground_pin, x, says", [
    (16.0e-12, 10.68e-15, {"source inductance": "within", "source resistance": "within", "cap_x": "within"}),
    (16.1e-12, 10.70e-15, {"source inductance": "over", "source resistance": "within", "cap_x": "over"}),
])
def test_budget_just_past_each_limit(tmp_path, ground_pin, x, says):
    print(f"the source path at {6.4 + 2.6 + ground_pin * 1e12:.1f} pH against 25 pH, x at {x * 1e15:.2f} fF against 10.69 fF")
    leads = dict(LEADS, **{"Ls to RFIN's ground pin": (ground_pin, 0.009)})
    rows = measured_budget(read_budget(budget_file(tmp_path)), leads, {"x": x})
    verdicts = {}
    for entry, quantity, _, value, drawn, _ in rows:
        key = entry if entry.startswith("cap_") else f"{entry} {quantity}"
        verdicts[key] = None if drawn is None else ("over" if drawn > value else "within")
    assert verdicts == dict(says, **{"ground inductance": None})

    # the three leads of the source path add up, by hand
    source = next(row for row in rows if row[:2] == ("source", "resistance"))
    assert source[4] == pytest.approx(0.035 + 0.012 + 0.009)


@pytest.mark.parametrize("text, says", [
    ("entry,quantity,unit,budget\nsource,inductance,pH,twenty\n", "is not entry,quantity,unit,budget"),
    ("entry,quantity,unit,budget\nnokit,inductance,pH,20\n", "not a known budget entry"),
    ("entry,quantity,unit,budget\nsource,inductance,nH,20\n", "not a known budget entry"),
    ("entry,quantity,unit,budget\n", "holds no budget entry"),
    ("entry;quantity\nsource;inductance\n", "is not entry,quantity,unit,budget"),
])
def test_garbled_budget_fails(tmp_path, text, says):
    print(f"a garbled budget table: {says}")
    with pytest.raises(LayoutError, match=says):
        read_budget(budget_file(tmp_path, text))


def test_missing_budget_lead_or_net_fails(tmp_path):
    print("a missing budget file, a lead the leads step does not have and a net without wiring C: no report")
    with pytest.raises(LayoutError, match="cannot read"):
        read_budget(tmp_path / "none.csv")
    budget = read_budget(budget_file(tmp_path))
    with pytest.raises(LayoutError, match="no lead M1's source bus"):
        measured_budget(budget, {name: value for name, value in LEADS.items() if name != "M1's source bus"}, {"x": 1e-15})
    with pytest.raises(LayoutError, match="no wiring C on x"):
        measured_budget(budget, LEADS, {})


def test_signoff_area(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"lna.area_um2": 1234.5}}))
    assert signoff_area(path, "lna") == 1234.5
    with pytest.raises(LayoutError, match="no figure"):
        signoff_area(path, "nokit")
    with pytest.raises(LayoutError, match="cannot read"):
        signoff_area(tmp_path / "missing.json", "lna")
    path.write_text("{not json")
    with pytest.raises(LayoutError, match="not JSON"):
        signoff_area(path, "lna")


def test_spiral_spacing_reads_a_planted_gap(tech, tmp_path):
    planted = 80.0
    path = tmp_path / "two.gds"
    two_spirals(tech, path, planted)
    places, gaps = spiral_spacing(path, "lna", tech)
    print(f"planted {planted} um apart, read {gaps[0][2]:.3f} um")
    assert len(places) == 2 and gaps[0][2] == pytest.approx(planted, abs=tech.grid)


def test_spiral_spacing_refuses_a_bad_layout(tech, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00garbled" * 200)
    with pytest.raises(LayoutError):
        spiral_spacing(path, "lna", tech)
