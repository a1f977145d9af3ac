"""LNA parasitic budget"""

import shutil
from pathlib import Path

import pytest

from vilmar.lna.budget import (ENTRIES, BudgetError, costs, judged, limits, margins, measure, place, quantities,
                               simulate, split, unmet)
from vilmar.s11check import simulation_form

SCHEMATIC = Path("tests/cases/budget_schematic.spice")
BUILT = Path("build/lna/lna.spice")
OPERATING_POINT = Path("tests/cases/op_bench.raw")


def instance_lines(text):
    """Instance lines of a block in simulation form, by upper-case name."""
    return {line.split()[0].upper(): line.split() for line in text.splitlines()
            if line.strip() and not line.startswith(".")}


def test_budget_goes_to_the_right_quantity_in_either_order():
    row_margins = {("s11", "tt"): 0.4}
    cost = {"cheap": 0.1, "dear": 0.4}
    for order in (("cheap", "dear"), ("dear", "cheap")):
        given = {key: {("s11", "tt"): cost[key]} for key in order}
        found = split(row_margins, given, {key: 10.0 for key in order})
        print(f"costs in the order {order}: {({key: round(found[key].value, 4) for key in found})}")
        assert found["cheap"].value == pytest.approx(0.2 / 0.1)
        assert found["dear"].value == pytest.approx(0.2 / 0.4)
        assert all((item.row, item.corner) == ("s11", "tt") for item in found.values())


def test_a_quantity_that_needs_less_than_its_share_leaves_the_rest():
    row_margins = {("s21", "slow"): 0.4}
    for order in (("small", "large"), ("large", "small")):
        given = {key: {("s21", "slow"): {"small": 0.01, "large": 0.4}[key]} for key in order}
        found = split(row_margins, given, {key: 1.0 for key in order})
        print(f"costs in the order {order}: {({key: round(found[key].value, 4) for key in found})}")
        assert found["small"].value == 1.0 and found["small"].capped
        assert found["large"].value == pytest.approx(0.39 / 0.4)
        assert (found["large"].row, found["large"].corner) == ("s21", "slow")


def test_shares_keep_the_row_and_bind_at_the_tighter_corner():
    row_margins = {("nf", "slow"): 0.3, ("nf", "tt"): 1.2}
    given = {"one": {("nf", "slow"): 0.02, ("nf", "tt"): 0.02}, "two": {("nf", "slow"): 0.05, ("nf", "tt"): 0.01}}
    found = split(row_margins, given, {"one": 100.0, "two": 100.0})
    print(f"budgets {({key: (round(item.value, 3), item.corner) for key, item in found.items()})}")
    assert found["one"].value == pytest.approx(7.5) and found["one"].corner == "slow"
    assert found["two"].value == pytest.approx(3.0) and found["two"].corner == "slow"
    used = sum(given[key][("nf", "slow")] * found[key].value for key in given)
    assert used == pytest.approx(0.3)


def test_a_row_without_margin_gives_zero_and_is_named():
    row_margins = {("s11", "ss_cold"): -0.01, ("s21", "slow"): 1.0}
    given = {"hurts": {("s11", "ss_cold"): 0.5, ("s21", "slow"): 0.1},
             "helps": {("s11", "ss_cold"): -0.5, ("s21", "slow"): 0.1}}
    found = split(row_margins, given, {"hurts": 10.0, "helps": 10.0})
    print(f"no margin at {unmet(row_margins)}; budgets {({key: item.value for key, item in found.items()})}")
    assert unmet(row_margins) == [("s11", "ss_cold")]
    assert found["hurts"].value == 0.0 and (found["hurts"].row, found["hurts"].corner) == ("s11", "ss_cold")
    assert found["helps"].value == pytest.approx(5.0)


def test_a_quantity_without_cost_gets_the_starting_figure():
    found = split({("mu", "fast"): 0.01}, {"none": {("mu", "fast"): 0.0}, "some": {("mu", "fast"): 1.0}},
                  {"none": 25e-12, "some": 1.0})
    print(f"budgets {({key: item.value for key, item in found.items()})}")
    assert found["none"].value == 25e-12 and found["none"].capped
    assert found["some"].value == pytest.approx(0.01)


def test_a_share_that_exactly_pays_the_starting_figure_keeps_it():
    found = split({("s21", "tt"): 0.2}, {"lead": {("s21", "tt"): 0.1}}, {"lead": 2.0})
    print(f"budget {found['lead']}")
    assert found["lead"].value == 2.0 and found["lead"].capped


def test_a_cost_that_is_no_number_is_refused():
    print("a cost of NaN and a cost at a place with no margin are refused")
    with pytest.raises(BudgetError, match="not a number"):
        split({("s11", "tt"): 0.1}, {"one": {("s11", "tt"): float("nan")}}, {"one": 1.0})
    with pytest.raises(BudgetError, match="no margin"):
        split({("s11", "tt"): 0.1}, {"one": {("s21", "tt"): 0.1}}, {"one": 1.0})


def test_costs_take_the_worse_ibias_in_the_rows_sense():
    rows = {"s11": ("max", -10.0), "s21": ("min", 12.0), "nf": ("max", 4.0), "mu": ("min", 1.001),
            "iip3": ("min", -10.0)}
    nominal = {key: {"s11": -12.0, "s21": 14.0, "nf": 3.0, "mu": 1.02, "iip3": -9.0}[key[0]] for key in
               ((row, corner, ibias) for (row, corner), ibiases in judged().items() for ibias in ibiases)}
    stepped = dict(nominal)
    stepped[("s11", "tt", "90u")] = -11.9
    stepped[("s11", "tt", "110u")] = -11.8
    stepped[("s21", "tt", "110u")] = 14.5
    found = costs(nominal, {"one": stepped}, {"one": 2.0}, rows)["one"]
    print(f"s11 cost at tt {found[('s11', 'tt')]:.3f}, s21 cost at tt {found[('s21', 'tt')]:.3f}")
    assert found[("s11", "tt")] == pytest.approx(0.1)
    assert found[("s21", "tt")] == pytest.approx(0.0)
    assert margins(nominal, rows)[("s11", "tt")] == pytest.approx(2.0)


def test_limits_are_the_locked_ones():
    found = limits()
    print(f"locked limits {found}")
    assert found == {"s11": ("max", -10.0), "s21": ("min", 12.0), "nf": ("max", 4.0), "mu": ("min", 1.001),
                     "iip3": ("min", -10.0)}


def test_one_entry_goes_into_the_netlist_on_the_right_nets():
    cells = simulation_form(SCHEMATIC)
    written = instance_lines(place(cells, {"source.L": 5e-12, "source.R": 0.1}))
    print(f"M1 {written['XMM1'][:5]}, added {written['LBUDGET_SOURCE']} and {written['RBUDGET_SOURCE']}")
    assert written["XMM1"][1:5] == ["x", "g", "s1_source", "VSS"]
    assert written["LBUDGET_SOURCE"][1:] == ["s1_source", "s1_source_mid", "5e-12"]
    assert written["RBUDGET_SOURCE"][1:] == ["s1_source_mid", "s1", "0.1"]
    assert written["XLLS"][1:3] == ["s1", "VSS"]
    assert set(written) - set(instance_lines(cells)) == {"LBUDGET_SOURCE", "RBUDGET_SOURCE"}


def test_a_lead_sits_on_the_spirals_port_toward_the_device():
    written = instance_lines(place(simulation_form(SCHEMATIC), {"lead_Lg.R": 0.1}))
    print(f"Lg {written['XLLG'][:4]}, lead {written['RBUDGET_LEAD_LG']}")
    assert written["XLLG"][1:4] == ["a", "g_lead_Lg", "VSS"]
    assert written["RBUDGET_LEAD_LG"][1:] == ["g_lead_Lg", "g", "0.1"]
    assert written["XMM1"][1:5] == ["x", "g", "s1", "VSS"]


def test_the_ground_split_moves_every_terminal_and_the_shunts():
    cells = simulation_form(SCHEMATIC)
    text = place(cells, {"ground.L": 2e-12, "cap_g.C": 1e-15})
    written = instance_lines(text)
    print(f"ground L {written['LBUDGET_GROUND']}, shunt {written['CBUDGET_CAP_G']}")
    assert text.splitlines()[0] == ".subckt lna RFIN RFOUT IBIAS VDD VSS"
    assert written["LBUDGET_GROUND"][1:] == ["VSS", "vss_inner", "2e-12"]
    assert written["CBUDGET_CAP_G"][1:] == ["g", "vss_inner", "1e-15"]
    others = [words for name, words in written.items() if name != "LBUDGET_GROUND"]
    assert all("VSS" not in words[1:] for words in others)


def test_placement_refuses_what_it_cannot_place():
    cells = simulation_form(SCHEMATIC)
    print("an unknown entry, a negative value and a garbled block are refused")
    with pytest.raises(BudgetError, match="no budget entry"):
        place(cells, {"shield.L": 1e-12})
    with pytest.raises(BudgetError, match="not a value"):
        place(cells, {"gate.R": -1.0})
    with pytest.raises(BudgetError, match="subckt"):
        place(cells.replace(".ends", ""), {"gate.R": 1.0})
    with pytest.raises(BudgetError, match="no net o2"):
        place(cells, {"cap_o2.C": 1e-15})


def test_every_quantity_has_a_step_below_its_start():
    print(f"{len(quantities())} quantities in {len(ENTRIES)} entries")
    for quantity in quantities():
        assert 0 < quantity.step < quantity.start, quantity.key


def test_a_missing_or_garbled_bench_result_is_refused(tmp_path):
    print("an empty run folder, a garbled Touchstone file and a garbled noise file give no figure")
    for bench in ("sp", "noise", "iip3"):
        with pytest.raises(BudgetError, match=bench):
            measure(bench, tmp_path, "tt")
    for name in ("op.raw", "op_ladder.raw"):
        shutil.copyfile(OPERATING_POINT, tmp_path / name)
    for name in ("sparams.s2p", "sparams_ladder.s2p"):
        (tmp_path / name).write_text("# Hz S RI R 50\n1e9 0.1 0.2\n")
    with pytest.raises(BudgetError, match="sparams.s2p"):
        measure("sp", tmp_path, "tt")
    (tmp_path / "noise.raw").write_text("Title: noise\nNo. Variables: 3\n")
    with pytest.raises(BudgetError, match="noise"):
        measure("noise", tmp_path, "tt")


def test_a_missing_or_garbled_netlist_is_refused(tmp_path):
    from vilmar.lna.budget import sweep

    print("a netlist that is not there and one without the block are refused before any run")
    with pytest.raises(BudgetError, match="no netlist"):
        sweep(tmp_path / "none.spice", tmp_path / "runs")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt other a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(BudgetError, match="no subcircuit lna"):
        sweep(garbled, tmp_path / "runs")


def test_a_run_that_ngspice_refuses_fails(tmp_path):
    if not BUILT.is_file():
        pytest.fail(f"no {BUILT}; run make netlists")
    print("a block whose spiral calls a missing model stops the sweep")
    broken = simulation_form(BUILT).replace(" inductor ", " no_such_inductor ")
    with pytest.raises(BudgetError):
        simulate("broken", broken, tmp_path, jobs=1, report=print)
