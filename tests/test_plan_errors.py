"""DC plan errors in the first cut"""

import math
import os
from pathlib import Path

import pytest

from vilmar import gmid
from vilmar.kit import CROSSINGS, SPEC_CORNERS
from vilmar.lna import dcplan, firstcut
from vilmar.lna.dcplan import PlanError, Sizes, StackError
from vilmar.lna.evaluate import netlist
from vilmar.lna.firstcut import FirstCutError
from vilmar.lna.model import Circuit
from vilmar.lna.size import load_targets

SCHEMATIC = Path("design/lna/lna.sch")
TARGETS = Path("design/lna/targets.toml")
TABLES = gmid.DEFAULT_FOLDER

# how far above the highest divider that holds the mirror Mrep leaves the tables at ff_hot with either VDD
ABOVE = 0.06


@pytest.fixture(scope="module")
def circuit(tmp_path_factory):
    print("netlist the sized LNA once for the module")
    os.environ["PDK"] = "ihp-sg13g2"
    return Circuit.from_netlist(netlist(SCHEMATIC, tmp_path_factory.mktemp("plan") / "netlist"))


def divider_values(circuit, ratio):
    """The divider's lengths for a ratio of VDD, their sum kept, in the form the plan's values take."""
    total = sum(circuit.element(name).sizes["l"] for name in ("Rdiv1", "Rdiv2"))
    return dict(rdiv1=(1 - ratio) * total, rdiv2=ratio * total)


def by_lengths(circuit):
    """A circuit_of for the plan that reads rdiv1 and rdiv2 as the divider's lengths."""
    return lambda values: circuit.resized({"Rdiv1": {"l": values["rdiv1"]}, "Rdiv2": {"l": values["rdiv2"]}})


def divided(circuit, ratio):
    return by_lengths(circuit)(divider_values(circuit, ratio))


def fingered(circuit, values):
    """The circuit with M1 at the values' finger count and its own finger width."""
    m1 = circuit.element("M1").sizes
    finger = m1["w"] / m1["ng"]
    return circuit.resized({"M1": {"ng": values["ratio"], "w": values["ratio"] * finger}})


def ratio_of(values):
    return values["rdiv2"] / (values["rdiv1"] + values["rdiv2"])


@pytest.fixture(scope="module")
def high(circuit):
    held = firstcut.hold_mirror(divider_values(circuit, firstcut.DIVIDER_RANGE[1]), by_lengths(circuit), TABLES)
    print(f"the mirror holds up to a divider of {ratio_of(held):.4f}")
    return ratio_of(held) + ABOVE


def test_mirror_outside_the_tables_is_reported_at_once(circuit, high):
    lines = []
    start = int(circuit.element("M1").sizes["ng"])
    print(f"M1 at {start} fingers, divider at {high:.4f} of VDD")
    cause = r"whatever M1's finger count: Mrep at .* lies outside the tables"
    with pytest.raises(FirstCutError, match=cause) as caught:
        firstcut.plan_current(dict(ratio=start), lambda values: fingered(divided(circuit, high), values),
                              load_targets(TARGETS), TABLES, lines.append)
    print(f"stopped with: {caught.value}")
    assert not any("fingers:" in line for line in lines), lines


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_every_worst_reports_the_mirror_in_both_orders(circuit, high, order):
    sizes = Sizes.from_circuit(divided(circuit, high))
    points = dcplan.PLAN_POINTS if order == "forward" else tuple(reversed(dcplan.PLAN_POINTS))
    corners = SPEC_CORNERS + CROSSINGS if order == "forward" else tuple(reversed(SPEC_CORNERS + CROSSINGS))
    print(f"the plan's points and corners {order}")
    with pytest.raises(PlanError, match="Mrep at") as caught:
        dcplan.covered(sizes, points=points)
    assert not isinstance(caught.value, StackError)
    with pytest.raises(PlanError, match="Mrep at .* lies outside the tables"):
        dcplan.worst_supply(sizes, corners)
    with pytest.raises(PlanError, match="Mrep at ff_hot, IBIAS .* lies outside the tables"):
        dcplan.headroom(sizes, corners=("slow", "ff_hot") if order == "forward" else ("ff_hot", "slow"))


def test_sized_lna_is_inside_the_tables(circuit):
    points = dcplan.covered(Sizes.from_circuit(circuit))
    least = min((point.devices["Mrep"].vds, point.corner, point.ibias, point.vdd) for point in points)
    print(f"least VDS of Mrep {least[0] * 1e3:.1f} mV at {least[1]}, {least[2] * 1e6:.0f} uA, VDD {least[3]:g} V")
    assert len(points) == len(dcplan.PLAN_POINTS)
    assert least[0] >= 0.1


def test_divider_keeps_the_mirror_inside_the_tables(circuit, high):
    lines = []
    chosen, _ = firstcut.plan_divider(divider_values(circuit, high), by_lengths(circuit), TABLES, lines.append)
    print(lines[-1])
    assert ratio_of(chosen) < high - ABOVE + 1e-9
    dcplan.covered(Sizes.from_circuit(by_lengths(circuit)(chosen)))


def test_mirror_is_held_by_the_highest_divider(circuit, high):
    circuit_of = by_lengths(circuit)

    def mirror_everywhere(ratio):
        sizes = Sizes.from_circuit(circuit_of(firstcut.divided(start, ratio)))
        for corner, ibias, vdd in dcplan.PLAN_POINTS:
            dcplan.mirror(sizes, corner, ibias, vdd)

    start = dict(divider_values(circuit, high), ratio=88)
    held = firstcut.hold_mirror(start, circuit_of, TABLES)
    ratio = ratio_of(held)
    print(f"divider held at {ratio:.4f} from {high:.4f}")
    assert ratio == pytest.approx(high - ABOVE, abs=1.5e-4) and held["ratio"] == 88
    assert held["rdiv1"] + held["rdiv2"] == pytest.approx(start["rdiv1"] + start["rdiv2"])
    mirror_everywhere(ratio)
    with pytest.raises(PlanError, match="Mrep at"):
        mirror_everywhere(ratio + 1e-4)
    assert firstcut.hold_mirror(held, circuit_of, TABLES) is held


def test_stack_error_still_tries_fewer_fingers(circuit, monkeypatch):
    print("a stack that leaves the tables above 60 fingers is answered by fewer fingers")
    real = dcplan.worst_supply

    def worst_supply(sizes, corners, tables):
        if sizes.mos["M1"][2] > 60:
            raise StackError(f"M2 at ff_hot, IBIAS 110 uA lies outside the tables with M1 at {sizes.mos['M1'][2]}")
        return real(sizes, corners, tables)

    monkeypatch.setattr(dcplan, "worst_supply", worst_supply)
    lines = []
    values, supply, _ = firstcut.plan_current(dict(ratio=80), lambda values: fingered(circuit, values),
                                              load_targets(TARGETS), TABLES, lines.append)
    print("\n".join(lines))
    assert values["ratio"] <= 60 and supply <= 10e-3 - 0.3e-3
    assert any("M1 80 fingers: M2 at ff_hot" in line for line in lines)


@pytest.mark.parametrize("ratio", [None, "ninety", math.nan, math.inf, 0, 12.5, True])
def test_garbled_finger_count_fails(circuit, ratio):
    print(f"M1's finger count {ratio!r}")
    values = {} if ratio is None else dict(ratio=ratio)
    with pytest.raises(FirstCutError, match="not a whole number"):
        firstcut.plan_current(values, lambda values: fingered(circuit, values), load_targets(TARGETS),
                              TABLES, lambda line: None)


def test_missing_tables_are_reported_at_once(circuit, tmp_path):
    print("no tables in the folder: the plan stops on the table, not on M1's fingers")
    lines = []
    with pytest.raises(FirstCutError, match="whatever M1's finger count: no table"):
        firstcut.plan_current(dict(ratio=80), lambda values: fingered(circuit, values), load_targets(TARGETS),
                              tmp_path, lines.append)
    assert lines == []
    with pytest.raises(PlanError, match="no table"):
        dcplan.covered(Sizes.from_circuit(circuit), tmp_path)


def test_garbled_table_fails(circuit, tmp_path):
    print("a table file that cannot be read stops the plan")
    for corner in ("tt", "slow", "fast", "ss_cold", "ff_hot"):
        (tmp_path / f"{dcplan.NMOS}_{corner}.npz").write_bytes(b"not a table")
    with pytest.raises(PlanError, match="cannot be read"):
        dcplan.covered(Sizes.from_circuit(circuit), tmp_path)
