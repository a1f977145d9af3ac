"""DC plan against ngspice's operating point."""

import math
import os
from pathlib import Path

import pytest

from vilmar.kit import CORNERS, CROSSINGS, SPEC_CORNERS
from vilmar.lna import dcplan
from vilmar.lna.dcplan import PlanError, Sizes
from vilmar.lna.evaluate import _run, deck, netlist
from vilmar.lna.model import Circuit

SCHEMATIC = Path("design/lna/lna.sch")
NODES = ("x", "y", "z", "vdiv", "o", "s1", "r")
CURRENT_TOLERANCE = 0.03
VOLTAGE_TOLERANCE = 0.020


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    os.environ["PDK"] = "ihp-sg13g2"
    return netlist(SCHEMATIC, tmp_path_factory.mktemp("dcplan") / "netlist")


def simulated(cells, corner, ibias, folder):
    """ngspice's operating point of the dc bench: node voltages and M1's drain current."""
    prints = ["op"]
    for node in NODES:
        prints += [f"let node_{node} = v(xdut.{node})", f"print node_{node}"]
    prints += ["let node_ibias = v(ibias)", "print node_ibias",
               "let stack = @n.xdut.xm1.nsg13_lv_nmos[ids]", "print stack"]
    printed = _run(deck("dc", cells, corner, f"{ibias * 1e6:g}u", extra="\n".join(prints)), folder)
    return printed


@pytest.mark.parametrize("corner", SPEC_CORNERS + CROSSINGS)
@pytest.mark.parametrize("ibias", [90e-6, 110e-6])
def test_plan_against_ngspice(cells, tmp_path, corner, ibias):
    point = dcplan.solve(Sizes.from_circuit(Circuit.from_netlist(cells)), corner, ibias)
    printed = simulated(cells, corner, ibias, tmp_path / "run")
    current = printed["stack"]
    print(f"{corner} at {ibias * 1e6:g} uA: stack {point.stack_current * 1e3:.4f} mA, ngspice {current * 1e3:.4f} mA "
          f"({100 * (point.stack_current / current - 1):+.2f}%)")
    assert point.stack_current == pytest.approx(current, rel=CURRENT_TOLERANCE)
    worst = 0.0
    for node in NODES + ("ibias",):
        plan = point.nodes["IBIAS" if node == "ibias" else node]
        difference = plan - printed[f"node_{node}"]
        worst = max(worst, abs(difference))
        print(f"  {node}: plan {plan:.4f} V, ngspice {printed[f'node_{node}']:.4f} V ({1e3 * difference:+.1f} mV)")
    assert worst <= VOLTAGE_TOLERANCE


def test_missing_device_fails(cells, tmp_path):
    text = Path(cells).read_text()
    broken = tmp_path / "no_m1.spice"
    broken.write_text("\n".join(line for line in text.splitlines() if not line.upper().startswith("XM1 ")) + "\n")
    with pytest.raises(PlanError, match="M1"):
        Sizes.from_circuit(Circuit.from_netlist(broken))


def test_table_without_drain_capacitance_fails(tmp_path):
    import numpy as np

    from vilmar import gmid
    from vilmar.gmid import TableError

    source = gmid.table_path("sg13_lv_nmos", "tt")
    with np.load(source) as data:
        kept = {key: data[key] for key in data.files if key != "cdd"}
    broken = tmp_path / "sg13_lv_nmos_tt.npz"
    np.savez(broken, **kept)
    with pytest.raises(TableError, match="cdd"):
        gmid.Table(broken)
