"""Device sizes read back from built and planted layouts."""

import sys
from pathlib import Path

import pytest

from vilmar.extract import measure, read_layout
from vilmar.layout.readback import ReadbackError, compare, devices, match, schematic_devices
from vilmar.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import readback_cases  # noqa: E402

CELL = readback_cases.CELL
SCHEMATICS = readback_cases.SCHEMATICS
GDS = ROOT / "build" / "gds"
NETLISTS = ROOT / "build" / "lna"


@pytest.fixture(scope="module")
def cases(tmp_path_factory, tech):
    folder = tmp_path_factory.mktemp("readback")
    return {name: readback_cases.build(name, folder, tech) for name in readback_cases.PLANTED}


def built(name):
    path = GDS / f"{name}.gds"
    assert path.exists(), f"{path.relative_to(ROOT)} is not built (make layouts builds it)"
    return path


def show(what, result):
    print(f"{what}: {len(result.pairs)} paired, {len(result.mismatches)} mismatched")
    for item, device in result.pairs:
        print(f"  {item.name} = {device.describe()}")
    for line in result.mismatches:
        print(f"  mismatch: {line}")


def planted(name):
    return f"{name} ({readback_cases.PLANTED[name]})"


@pytest.mark.parametrize("cell", ["lna_stage1", "lna_m1"])
def test_built_cell_equals_schematic(tech, cell):
    result = compare(built(cell), cell, NETLISTS / f"{cell}.spice", cell, tech)
    show(f"built {cell}", result)
    assert result.ok, "\n".join(result.mismatches)
    assert len(result.pairs) == len(schematic_devices(NETLISTS / f"{cell}.spice", cell))


def test_built_stage1_reads_rings_and_folds(tech):
    found = devices(built("lna_stage1"), "lna_stage1", tech)
    kinds = sorted(device.kind for device in found)
    print(f"lna_stage1 holds {', '.join(kinds)}")
    assert kinds == ["cap_cmim", "rppd", "rppd", "sg13_lv_nmos", "sg13_lv_nmos"]

    # Rb is drawn in three segments joined by Metal1
    segments = sorted(len(device.parts) for device in found if device.kind == "rppd")
    print(f"rppd segments {segments}")
    assert segments == [1, 3]


@pytest.mark.parametrize("cell", ["lna_spiral2", "lna_spiral3"])
def test_built_spiral_equals_netlist(tech, cell):
    wanted, = schematic_devices(NETLISTS / f"{cell}.spice", cell)
    found, = devices(built(cell), cell, tech)
    print(f"{cell}: schematic {wanted.describe()}, drawn {found.describe()}")
    for key in ("w", "s", "d", "nr_r"):
        assert found.sizes[key] == pytest.approx(wanted.sizes[key], abs=1e-9), key

    # the deck-style reading of vilmar.extract agrees
    layout, top = read_layout(built(cell))
    deck, = measure(tech, layout, top)
    print(f"  vilmar.extract reads w {deck.w:g} s {deck.s:g} d {deck.d:g} um, {deck.turns} turns")
    assert (deck.w, deck.s, deck.d, deck.turns) == pytest.approx(
        tuple(found.sizes[key] for key in ("w", "s", "d", "nr_r")), abs=1e-9)


def test_lna_devices_side_by_side(tech, tmp_path):
    netlist = NETLISTS / "lna.spice"
    assert netlist.exists(), f"{netlist.relative_to(ROOT)} is not built (make netlists builds it)"
    layout, refused = readback_cases.lna_devices(tech, netlist)
    path = tmp_path / "lna_devices.gds"
    layout.write(str(path))
    for name, reason in refused:
        print(f"the primitives refuse {name}: {reason}")
    result = compare(path, CELL, netlist, "lna", tech)
    show("every drawable device of lna.spice side by side", result)
    assert len(result.pairs) == len(schematic_devices(netlist, "lna")) - len(refused) > 0
    assert sorted(line.split(":")[0] for line in result.mismatches) == sorted(name for name, _ in refused)
    assert all(line.endswith(", not drawn") for line in result.mismatches)


@pytest.mark.parametrize("name, subckt", [
    ("cap_exact", "cap_square"),
    ("nmos", "nmos4"),
    ("pmos", "pmos4"),
    ("spiral", "spiral3"),
    ("spiral_turned", "spiral3"),
    ("spiral_one_turn", "spiral1"),
    ("caps_two", "caps_in_order"),
    ("caps_two", "caps_reversed"),
    ("caps_two", "caps_sides_swapped"),
])
def test_planted_match(cases, tech, name, subckt):
    result = compare(cases[name], CELL, SCHEMATICS, subckt, tech)
    show(f"{planted(name)} against {subckt}", result)
    assert result.ok
    assert len(result.pairs) == len(schematic_devices(SCHEMATICS, subckt))


@pytest.mark.parametrize("name, subckt, lines", [
    ("cap_long", "cap_square",
     ["CC1: schematic cap_cmim 36.5 x 36.5 um, drawn cap_cmim 73 x 18.25 um at"]),
    ("cap_wider", "cap_square", ["CC1: schematic cap_cmim 36.5 x 36.5 um, drawn cap_cmim 36.505 x 36.5 um at"]),
    ("cap_shorter", "cap_square", ["CC1: schematic cap_cmim 36.5 x 36.5 um, drawn cap_cmim 36.5 x 36.495 um at"]),
    ("nmos_finger_fewer", "nmos4",
     ["MM1: schematic sg13_lv_nmos w=12 l=0.13 ng=4 (fingers 3 um), "
      "drawn sg13_lv_nmos w=12 l=0.13 ng=3 (fingers 4 x 0.13 um) at"]),
    ("nmos_fingers_narrow", "nmos4", ["drawn sg13_lv_nmos w=11.98 l=0.13 ng=4 (fingers 2.995 x 0.13 um) at"]),
    ("nmos_one_finger_narrow", "nmos4", ["drawn sg13_lv_nmos w=11.995 l=0.13 ng=4 (fingers 2.995/3 x 0.13 um) at"]),
    ("spiral_turn_fewer", "spiral3",
     ["LL1: schematic inductor w=6 s=2.1 d=70 nr_r=3, drawn inductor w=6 s=2.1 d=70 nr_r=2 at"]),
    ("spiral_wider", "spiral3", ["drawn inductor w=6 s=2.1 d=70.005 nr_r=3 at"]),
    ("spiral_notch", "spiral3", ["drawn inductor w=5.995 s=2.1 d=70 nr_r=3 at"]),
    ("cap_extra", "cap_square", ["drawn cap_cmim 20 x 20 um at"]),
    ("cap_exact", "cap_and_resistor", ["RR1: schematic rppd w=1 l=10, not drawn"]),
    ("caps_two", "caps_sides_crossed",
     ["CC1: schematic cap_cmim 20 x 40 um, drawn cap_cmim 25 x 40 um at",
      "CC2: schematic cap_cmim 25 x 30 um, drawn cap_cmim 20 x 30 um at"]),
    ("nmos", "pmos4", ["MM1: schematic sg13_lv_pmos w=12 l=0.13 ng=4 (fingers 3 um), not drawn",
                       "drawn sg13_lv_nmos w=12 l=0.13 ng=4 (fingers 3 x 0.13 um) at"]),
])
def test_planted_mismatch(cases, tech, name, subckt, lines):
    result = compare(cases[name], CELL, SCHEMATICS, subckt, tech)
    show(f"{planted(name)} against {subckt}", result)
    assert not result.ok
    assert len(result.mismatches) == len(lines)
    for line, expected in zip(sorted(result.mismatches), sorted(lines)):
        assert expected in line, line


def test_cap_order_gives_one_pairing(cases, tech):
    found = devices(cases["caps_two"], CELL, tech)
    pairings = set()
    for subckt in ("caps_in_order", "caps_reversed", "caps_sides_swapped"):
        for order in (found, found[::-1]):
            result = match(order, schematic_devices(SCHEMATICS, subckt), tech)
            pairing = frozenset((tuple(sorted(item.sizes.values())), device.where) for item, device in result.pairs)
            print(f"{subckt}, drawn order {[device.where for device in order]}: ok {result.ok}")
            assert result.ok
            pairings.add(pairing)
    assert len(pairings) == 1


def test_copies_are_interchangeable(cases, tech):
    expected = schematic_devices(SCHEMATICS, "caps_twice")
    print(f"caps_twice expands to {[item.name for item in expected]}")
    assert [item.name for item in expected] == ["XC1[0]/CC1", "XC1[1]/CC1"]
    found = devices(cases["cap_extra"], CELL, tech) + devices(cases["cap_exact"], CELL, tech)
    result = match(found, expected, tech)
    show("two 36.5 um squares and a 20 um square against caps_twice", result)
    assert len(result.pairs) == 2
    assert result.mismatches == [f"drawn {found[1].describe()}, in no schematic instance"]


@pytest.mark.xfail(strict=True, reason="two rppd in series with a node of their own read as one folded rppd")
def test_resistors_in_series_match(cases, tech):
    result = compare(cases["resistors_in_series"], CELL, SCHEMATICS, "resistors_in_series", tech)
    show(planted("resistors_in_series"), result)
    assert result.ok


@pytest.mark.xfail(strict=True, reason="a MOS split into rows in parallel reads as one device a row")
def test_mos_in_two_rows_match(cases, tech):
    result = compare(cases["nmos_two_rows"], CELL, SCHEMATICS, "nmos4", tech)
    show(planted("nmos_two_rows"), result)
    assert result.ok


@pytest.mark.parametrize("name, cell, message", [
    ("missing", CELL, "missing.gds does not exist"),
    ("garbled", CELL, "cannot read"),
    ("truncated", CELL, "cannot read"),
    ("empty", CELL, "is empty"),
    ("cap_exact", "lna_cfb", "has no cell lna_cfb (its top cells: planted)"),
    ("mim_notched", CELL, "is not a rectangle, so it has no w and l"),
    ("ind_bare", CELL, "holds no TopMetal2"),
    ("rppd_unblocked", CELL, "is no rppd body (an rppd needs pSD and SalBlock over it and no nSD)"),
])
def test_unreadable_layout_is_an_error(cases, tech, name, cell, message):
    with pytest.raises(ReadbackError) as error:
        devices(cases[name], cell, tech)
    print(f"{planted(name)} read as cell {cell}: {error.value}")
    assert message in str(error.value)


@pytest.mark.parametrize("netlist, subckt, error, message", [
    (SCHEMATICS, "unknown_model", ReadbackError, "DD1 is a dantenna, which is no device the read-back knows"),
    (SCHEMATICS, "no_such_cell", NetlistError, "has no subcircuit no_such_cell"),
    (SCHEMATICS.with_name("absent.spice"), "cap_square", NetlistError, "cannot read netlist"),
])
def test_unreadable_schematic_is_an_error(netlist, subckt, error, message):
    with pytest.raises(error) as raised:
        schematic_devices(netlist, subckt)
    print(f"{netlist.name} subcircuit {subckt}: {raised.value}")
    assert message in str(raised.value)
