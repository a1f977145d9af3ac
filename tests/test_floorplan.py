"""Hand estimates of the floorplan report."""

import json
import math
import sys
from pathlib import Path

import pytest

from vilmar.layout.floorplan import (bar_capacitance, bar_inductance, bar_resistance, estimate, over_budget,
                                     signoff_area, spiral_spacing)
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
    assert inductance == pytest.approx(bar_inductance(50.0, 4.0, 3.0) + bar_inductance(10.0, 3.0, 2.0))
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


@pytest.mark.parametrize("inductance, resistance, capacitance, says", [
    (50.1e-12, 0.2, 4e-15, "L"),
    (49.9e-12, 0.2, 4e-15, "no"),
    (40e-12, 0.301, 4e-15, "R"),
    (40e-12, 0.2, 5.01e-15, "C"),
    (60e-12, 0.4, 6e-15, "L, R, C"),
])
def test_over_budget_just_past_each_limit(inductance, resistance, capacitance, says):
    assert over_budget("50 pH, 0.3 ohm; 5 fF", inductance, resistance, capacitance) == says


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
