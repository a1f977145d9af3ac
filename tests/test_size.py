"""First-cut sizing of the LNA"""

import copy
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from vilmar.layout.cmim import Cmim, si_value
from vilmar.lna import size as sizing
from vilmar.lna.size import SizingError, cmim_size, least, load_targets, rppd_size
from vilmar.views.schematic import read_instances

TARGETS = Path("design/lna/targets.toml")
SCHEMATIC = Path("design/lna/lna.sch")
SYMBOL = Path("design/lna/lna.sym")


def quick_targets(path=TARGETS):
    """The targets with a short first cut, which the tests can afford."""
    return dict(load_targets(path), **{"first_cut.evaluations": 12, "first_cut.rounds": 1})


@pytest.fixture(scope="module")
def design(tech):
    print("size the LNA once for the module, with a short first cut")
    return sizing.size(quick_targets(), tech, report=lambda line: None, damping=False)


def test_two_runs_write_identical_schematics(tech, design, tmp_path):
    print("two sizing runs render the same bytes")
    again = sizing.size(quick_targets(), tech, report=lambda line: None, damping=False)
    first = sizing.write(design, SCHEMATIC, tmp_path / "one.sch")
    second = sizing.write(again, SCHEMATIC, tmp_path / "two.sch")
    assert first.read_bytes() == second.read_bytes()


def test_sizes_read_back(design, tmp_path):
    print("every size written is read back from the schematic")
    written = sizing.write(design, SCHEMATIC, tmp_path / "lna.sch")
    instances = {instance.name: instance.values() for instance in read_instances(written)}
    for name, values in design.sizes.items():
        for key, value in values.items():
            assert instances[name][key] == value, (name, key)


def test_first_cut_meets_its_own_conditions(design):
    print(f"Qin with the drawn Lg {design.plan['qin']:.4f}, supply {design.plan['supply'] * 1e3:.3f} mA at "
          f"{design.plan['supply_corner']}, M1 {design.values['ratio']} fingers")
    values = design.values
    assert values["ratio"] == round(values["ratio"]) and values["fingers2"] == round(values["fingers2"])
    assert design.plan["qin"] == pytest.approx(0.707, abs=0.02)
    assert design.plan["supply"] <= 10e-3 - 0.3e-3
    assert all(spiral.outer_diameter <= 250 for spiral in design.spirals.values())


def test_missing_instance_leaves_the_schematic_untouched(design, tmp_path):
    print("a schematic without Rfb fails and is left as it was")
    copy = tmp_path / "lna.sch"
    text = SCHEMATIC.read_text()
    copy.write_text(text.replace("name=Rfb", "name=Rfeedback"))
    before = copy.read_bytes()
    with pytest.raises(SizingError, match="Rfb"):
        sizing.write(design, copy)
    assert copy.read_bytes() == before


def test_garbled_schematic_leaves_it_untouched(design, tmp_path):
    print("a schematic with a cut attribute block fails and is left as it was")
    copy = tmp_path / "lna.sch"
    text = SCHEMATIC.read_text()
    copy.write_text(text[: text.index("name=M2")])
    before = copy.read_bytes()
    with pytest.raises(SizingError):
        sizing.write(design, copy)
    assert copy.read_bytes() == before


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("[band]", "[band"), "garbled"),
    (lambda text: re.sub(r"(?m)^centre = .*$", "", text), "no band.centre"),
    (lambda text: re.sub(r"(?m)^qin = .*$", "qin = -0.707", text), "not a positive number"),
    (lambda text: re.sub(r"(?m)^qin = .*$", 'qin = "flat"', text), "not a positive number"),
    (lambda text: text + "\n[extra]\nvalue = 1\n", "unknown sections"),
    (lambda text: re.sub(r"(?m)^centre = .*$", "centre = 7e9", text), "low < centre < high"),
    (lambda text: re.sub(r"(?m)^ibias = 100e-6.*$", "ibias = 120e-6", text), "outside bias.ibias_range"),
])
def test_garbled_targets_fail(tmp_path, change, message):
    print(f"garbled targets: {message}")
    path = tmp_path / "targets.toml"
    path.write_text(change(TARGETS.read_text()))
    with pytest.raises(SizingError, match=message):
        load_targets(path)


def test_missing_targets_fail(tmp_path):
    print("a targets file that does not exist")
    with pytest.raises(SizingError, match="cannot read"):
        load_targets(tmp_path / "none.toml")


def test_missing_tables_fail(tech, tmp_path):
    print("sizing without tables stops before any lookup")
    with pytest.raises(SizingError, match="no table"):
        sizing.size(quick_targets(), tech, tables=tmp_path, report=lambda line: None, damping=False)


def test_lookup_outside_the_tables_fails(tech, tmp_path):
    print("a gm/ID that the tables cannot give stops the sizing")
    path = tmp_path / "targets.toml"
    path.write_text(re.sub(r"(?m)^gm_id_m1 = .*$", "gm_id_m1 = 60.0", TARGETS.read_text()))
    with pytest.raises(SizingError, match="gm/ID 60"):
        sizing.size(quick_targets(path), tech, report=lambda line: None, damping=False)


def test_least_in_both_orders():
    print("least of unequal values, rising and falling, and an infinite value never picked")
    assert least([1.0, 2.0, 3.0]) == 0 and least([3.0, 2.0, 1.0]) == 2
    assert least([np.inf, 0.5, np.inf]) == 1
    with pytest.raises(SizingError):
        least([np.inf, np.inf])
    with pytest.raises(SizingError):
        least([1.0, np.nan])


def test_rppd_and_cmim_sizes_round_trip(tech):
    print("rppd and cap_cmim sizes give back their values within a grid step")
    length, drawn = rppd_size(tech, 600.0, 2.0)
    assert drawn == pytest.approx(600.0, rel=0.01)
    side, capacitance = cmim_size(tech, 2e-12)
    assert capacitance == pytest.approx(2e-12, rel=0.01)
    with pytest.raises(SizingError, match="more than one plate"):
        cmim_size(tech, 20e-12)
    with pytest.raises(SizingError, match="no rppd"):
        rppd_size(tech, 50.0, 2.0)


def _kit_with(tech, **params):
    kit = copy.copy(tech)
    kit.params = {key: value for key, value in dict(tech.params, **params).items() if value is not None}
    return kit


def test_cmim_side_nearest_above_the_kit_limit_steps_down(tech):
    most = si_value(tech, "cmim_maxC")
    step = 2 * tech.grid
    area, edge = si_value(tech, "cmim_caspec") * 1e-12, 4 * si_value(tech, "cmim_cpspec") * 1e-6
    exact = (-edge + math.sqrt(edge**2 + 4 * area * most)) / (2 * area)
    nearest = round(exact / step) * step
    print(f"{most * 1e12:g} pF wants a {exact:.4f} um side, nearest on the grid {nearest:.2f} um")
    assert Cmim.capacitance_of(tech, nearest, nearest) > most
    side, held = cmim_size(tech, most)
    print(f"  cmim_size gives {side:g} um, {held * 1e12:.5f} pF")
    assert side == pytest.approx(nearest - step)
    assert held <= most < Cmim.capacitance_of(tech, side + step, side + step)
    assert Cmim(tech, side, side).capacitance == pytest.approx(held)


def test_cmim_above_the_kit_limit_fails(tech):
    most = si_value(tech, "cmim_maxC")
    print(f"one plate above {most * 1e12:g} pF (cmim_maxC)")
    for capacitance in (most * 1.001, most * 1.01, 2 * most):
        with pytest.raises(SizingError, match="cmim_maxC"):
            cmim_size(tech, capacitance)


@pytest.mark.parametrize("capacitance", [math.nan, math.inf, -2e-12, 0.0, None, "2p", True])
def test_cmim_garbled_capacitance_fails(tech, capacitance):
    print(f"cap_cmim of {capacitance!r} F")
    with pytest.raises(SizingError, match="not a positive value"):
        cmim_size(tech, capacitance)


@pytest.mark.parametrize("value, message", [
    (None, "no value cmim_maxC"),
    ("flat", "not a number"),
    ("nanp", "not a positive value"),
    ("-8p", "not a positive value"),
    ("0p", "not a positive value"),
])
def test_cmim_garbled_kit_limit_fails(tech, value, message):
    print(f"cmim_maxC = {value!r} in the kit's tech JSON")
    with pytest.raises(SizingError, match=message):
        cmim_size(_kit_with(tech, cmim_maxC=value), 2e-12)


def test_symbol_pins_match_the_schematic_ports():
    print("lna.sym has the pins of lna.sch's ports, with the same directions")
    symbol = {match.group(1): match.group(2) for match in
              re.finditer(r"^B 5 .*\{name=(\w+) dir=(\w+)\}", SYMBOL.read_text(), re.M)}
    kinds = {"ipin.sym": "in", "opin.sym": "out", "iopin.sym": "inout"}
    ports = {}
    for instance in read_instances(SCHEMATIC):
        if instance.symbol in kinds:
            ports[instance.values()["lab"]] = kinds[instance.symbol]
    assert symbol == ports
    assert list(symbol) == ["RFIN", "RFOUT", "IBIAS", "VDD", "VSS"]


def test_refined_rows_of_a_report():
    from vilmar.lna.report import REFINED, _row_table, refined_rows

    rows = [("s11", "missed", -6.387, "dB", "at most", -10, -3.613, "slow ibias=90u"),
            ("mu", "met", 1.024, "", "at least", 1.001, 0.023, "fast ibias=110u")]
    text = "\n".join(["## Refinement", "", "| Row | State | Worst | Limit | Margin | Where |", "|---|---|---|---|---|---|",
                      "| s21 | met | 13.000 dB | at least 12 dB | +1.000 | tt ibias=90u |", "", REFINED, "",
                      "Binding rows from `signoff sim signoff/lna.toml BENCH --schematic`:", ""]
                     + _row_table(rows) + ["", "| Corner | IBIAS | S11 model |", "| tt | 90u | -11.71 |"])
    read = refined_rows(text, "case")
    print(f"rows read: {read}")
    assert read == {"s11": ("-6.387 dB", "-3.613", "slow ibias=90u"), "mu": ("1.024", "+0.023", "fast ibias=110u")}
    with pytest.raises(SizingError, match="has no table"):
        refined_rows(text.replace(REFINED, "## Rows"), "case")
    with pytest.raises(SizingError, match="has no table"):
        refined_rows(text.split("| s11")[0].rsplit("| Row", 1)[0], "case")
    with pytest.raises(SizingError, match="lists no binding rows"):
        refined_rows(text.split("| s11")[0], "case")
    with pytest.raises(SizingError, match="garbled row"):
        refined_rows(text.replace("| mu | met |", "| mu met |"), "case")


def test_refined_rows_of_the_committed_report():
    print("the committed report's refined table reads back, as --against reads an earlier commit's")
    from vilmar.lna.report import refined_rows

    read = refined_rows(Path("reports/lna_sizing.md").read_text(), "reports/lna_sizing.md")
    print(f"rows read: {sorted(read)}")
    assert {"s11", "s21", "nf", "mu", "iip3", "idd"} <= set(read)


def test_rd_joins_only_when_it_helps():
    print("Rd is chosen only when it beats the point without it by more than the gain, in either order")
    from vilmar.lna.size import DAMPING_GAIN, damping_choice

    base = (None, 0.10, "mu@fast")
    assert damping_choice([base, (200.0, 0.10 + DAMPING_GAIN * 0.9, "mu"), (400.0, 0.05, "s11")]) is None
    assert damping_choice([base, (200.0, 0.10 + DAMPING_GAIN * 1.1, "mu"), (400.0, 0.05, "s11")]) == \
        (200.0, pytest.approx(0.10 + DAMPING_GAIN * 1.1))
    assert damping_choice([base, (400.0, 0.05, "s11"), (200.0, 0.12, "mu")])[0] == 200.0
    assert damping_choice([base, (200.0, 0.12, "mu"), (400.0, 0.05, "s11")])[0] == 200.0
    assert damping_choice([]) is None
    with pytest.raises(SizingError, match="without Rd"):
        damping_choice([(200.0, 0.1, "mu"), base])


def test_first_cut_weighs_rows_as_the_refinement():
    print("the first cut's margin of each row is the refinement's, past the same wanted margin")
    from vilmar.lna import firstcut, mapping

    targets = load_targets(TARGETS)
    rows = {row.name: row for row in mapping.rows(targets)}
    for name, values in (("s11", (-12.0, -11.0, -9.5)), ("s21", (11.0, 13.0, 14.5)), ("nf", (3.0, 3.7, 4.2)),
                         ("mu", (1.0, 1.011, 1.05))):
        for value in values:
            assert firstcut.past_target(name, value, targets) == pytest.approx(rows[name].normalised(value)), \
                (name, value)
    assert firstcut.past_target("s11", -11.0, targets) == pytest.approx(0.0)
