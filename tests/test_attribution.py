"""Attribution of the extracted LNA's figures to parasitic groups"""

import csv
import math
from pathlib import Path

import pytest

from vilmar.cli import main
from vilmar.extract import extract
from vilmar.lna.attribution import (FIGURES, AttributionError, Variant, costliest, group_costs, limits, net_costs,
                                    net_names, net_totals, simulate, touching, variants, wiring_capacitors, without)

CASES = Path("tests/cases")
EXTRACTED = CASES / "attribution_extracted.spice"
SCHEMATIC = CASES / "attribution_schematic.spice"
WIRING = {"C0", "C1", "C2", "C12"}
LAYOUT = Path("build/gds/lna.gds")
BUILT_SCHEMATIC = Path("build/lna/lna.spice")

# signoff's values on the extracted LNA, copied into reports by make signoff-report
SIGNOFF_VALUES = Path("reports/lna_values_extracted.csv")

# signoff prints six digits, so its figure and a rerun agree to this
DB_TOLERANCE = 1e-3


def names(text):
    """Instance names of a subcircuit in simulation form."""
    return {line.split()[0].upper() for line in text.splitlines() if line.strip() and not line.startswith(".")}


def test_wiring_capacitors_are_magics_only():
    found = {capacitor.name: capacitor for capacitor in wiring_capacitors(EXTRACTED)}
    print(f"wiring capacitors {sorted(found)}; the spiral's CL1oxa is not one")
    assert set(found) == WIRING
    assert found["C0"].farads == pytest.approx(30e-15)
    assert found["C1"].nets == ("vilmar_L1_LA", "a_30_40#")


def test_variant_removes_exactly_the_wiring_capacitors():
    full = names(without(EXTRACTED, []))
    bare = names(without(EXTRACTED, WIRING))
    print(f"full {sorted(full)}, without the wiring C {sorted(bare)}")
    assert full - bare == WIRING
    assert {"X0", "XL1", "CL1OXA", "RL1SUBA", "X5"} <= bare


def test_removal_refuses_what_is_not_there_or_not_wiring():
    print("a capacitor the netlist lacks, and a device or shunt element, are refused")
    with pytest.raises(AttributionError, match="no capacitor C99"):
        without(EXTRACTED, ["C99"])
    with pytest.raises(AttributionError, match="no Magic wiring"):
        without(EXTRACTED, ["CL1oxa"])
    with pytest.raises(AttributionError, match="no Magic wiring"):
        without(EXTRACTED, ["X0"])


def test_per_net_removal_takes_only_the_caps_on_that_net():
    capacitors = wiring_capacitors(EXTRACTED)
    removed = touching(capacitors, "vilmar_L1_LA")
    left = names(without(EXTRACTED, removed))
    print(f"on vilmar_L1_LA: {removed}; left {sorted(left & WIRING)}")
    assert set(removed) == {"C0", "C1"}
    assert left & WIRING == {"C2", "C12"}
    assert "CL1OXA" in left


def test_net_totals_count_a_capacitor_on_both_ends():
    totals = net_totals(wiring_capacitors(EXTRACTED))
    print({net: f"{value * 1e15:g} fF" for net, value in totals.items()})
    assert totals["VSS"] == pytest.approx(56e-15)
    assert totals["vilmar_L1_LA"] == pytest.approx(35e-15)
    assert totals["a_30_40#"] == pytest.approx(6e-15)


def test_variants_remove_each_net_above_the_least():
    built, _ = variants(SCHEMATIC, EXTRACTED, least=20e-15, samples=1)
    listed = {variant.label: set(variant.removed) for variant in built}
    print(f"variants {[variant.name for variant in built]}")
    assert [variant.name for variant in built[:3]] == ["schematic", "devices", "full"]
    assert listed["merged devices only, no wiring C"] == WIRING
    assert listed["VSS"] == {"C0", "C2", "C12"}
    assert listed["vilmar_L1_LA"] == {"C0", "C1"}
    assert listed["RFIN"] == {"C2"}
    assert "a_30_40#" not in listed


def test_net_names_through_shared_devices():
    found = net_names(EXTRACTED, SCHEMATIC)
    print(f"Magic nets read as {found}")
    # the MOS is drawn with drain and source swapped
    assert found["vilmar_L1_LA"] == "y"
    assert found["a_10_20#"] == "x"
    assert found["a_30_40#"] == "g"


def test_net_names_refuse_a_net_joining_two(tmp_path):
    joined = tmp_path / "joined.spice"
    joined.write_text(EXTRACTED.read_text().replace("X5 RFIN a_30_40#", "X5 RFIN RFOUT"))
    print("a resistor end on RFOUT where the schematic has g")
    with pytest.raises(AttributionError):
        net_names(joined, SCHEMATIC)


@pytest.mark.parametrize("order", [("x", "z"), ("z", "x")])
def test_costliest_in_either_order(order):
    costs = {"x": 0.841, "z": 0.428}
    given = {key: costs[key] for key in order}
    print(f"costs in the order {list(given)}: {costliest(given)}")
    assert costliest(given) == "x"


@pytest.mark.parametrize("order", [("merged devices", "wiring capacitance"), ("wiring capacitance", "merged devices")])
def test_costliest_group_in_either_order(order):
    costs = {"merged devices": -0.005, "wiring capacitance": 3.787}
    given = {key: costs[key] for key in order}
    print(f"group costs in the order {list(given)}: {costliest(given)}")
    assert costliest(given) == "wiring capacitance"


def test_costliest_refuses_nothing_or_not_a_number():
    print("no cost, and a NaN cost, name no cause")
    with pytest.raises(AttributionError):
        costliest({})
    with pytest.raises(AttributionError):
        costliest({"x": math.nan, "z": 0.4})


def test_costs_are_positive_where_a_figure_gets_worse():
    done = [Variant("schematic", "schematic", "", figures={"s21": 13.0, "nf": 3.6, "s21_mismatch": 13.0}),
            Variant("devices", "devices", "", ("C0",), figures={"s21": 13.1, "nf": 3.6, "s21_mismatch": 12.9}),
            Variant("full", "full", "", figures={"s21": 10.0, "nf": 4.1, "s21_mismatch": 9.5}),
            Variant("without_x", "x", "", ("C0",), figures={"s21": 10.5, "nf": 3.9})]
    groups, nets = group_costs(done), net_costs(done)
    print(f"groups {groups}, nets {nets}")
    assert groups["s21"]["wiring capacitance"] == pytest.approx(3.1)
    assert groups["s21"]["merged devices"] == pytest.approx(-0.1)
    assert groups["nf"]["wiring capacitance"] == pytest.approx(0.5)
    assert nets["s21"]["x"] == pytest.approx(0.5)
    assert nets["nf"]["x"] == pytest.approx(0.2)
    assert "s21_mismatch" not in nets


def test_missing_netlist_fails(tmp_path):
    print("a missing netlist stops the attribution")
    with pytest.raises(AttributionError, match="cannot read"):
        wiring_capacitors(tmp_path / "none.spice")
    code = main(["attribute", "lna", "--extracted", str(tmp_path / "none.spice"), "--folder", str(tmp_path / "runs"),
                 "--output", str(tmp_path / "report.md")])
    assert code == 1
    assert not (tmp_path / "report.md").exists()


GARBLED = {
    "value left out": (lambda text: text.replace("C2 RFIN VSS 25f", "C2 RFIN VSS"), "does not join two nets"),
    "value not a number": (lambda text: text.replace("C2 RFIN VSS 25f", "C2 RFIN VSS twenty"), "no value"),
    "no .ends": (lambda text: text.replace(".ends", ""), "no .ends"),
    "no wiring C": (lambda text: "\n".join(line for line in text.splitlines()
                                           if not line.startswith(("C0", "C1", "C2"))), "no Magic wiring capacitor"),
}


@pytest.mark.parametrize("garble, says", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_netlist_fails(tmp_path, garble, says):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(garble(EXTRACTED.read_text()))
    print(f"a garbled netlist: {says}")
    with pytest.raises(AttributionError, match=says):
        wiring_capacitors(garbled)


def test_limits_are_the_missed_rows():
    rows = limits()
    print(f"rows {rows}")
    assert set(rows) == set(FIGURES)
    assert rows["s21"][1:] == ("min", 12.0)
    assert rows["nf"][1:] == ("max", 4.0)


def test_full_extraction_reproduces_signoff(tech, tmp_path):
    """The full extraction's run gives signoff's S21 and NF at slow with IBIAS 90 uA."""
    with SIGNOFF_VALUES.open(newline="") as handle:
        values = {(line["row"], line["where"]): float(line["value"]) for line in csv.DictReader(handle)}
    expected = {row: values[row, "slow ibias=90u"] for row in ("s21", "nf")}

    # extract the built LNA as make pex does, so the test needs no earlier signoff run
    built = tmp_path / "lna.spice"
    extract(tech, "lna", LAYOUT, BUILT_SCHEMATIC, built, tmp_path / "magic")
    full = Variant("full", "full extraction", without(built, []))
    simulate(full, tmp_path)
    print(f"S21 {full.figures['s21']:.4f} dB against signoff's {expected['s21']}, "
          f"NF {full.figures['nf']:.4f} dB against {expected['nf']}; a miss means {SIGNOFF_VALUES} is out of date")
    assert full.figures["s21"] == pytest.approx(expected["s21"], abs=DB_TOLERANCE)
    assert full.figures["nf"] == pytest.approx(expected["nf"], abs=DB_TOLERANCE)
