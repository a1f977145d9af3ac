"""Leads netlist of the LNA"""

from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from vilmar.cli import main
from vilmar.layout.block import lna_cell
from vilmar.leads.inductance import THICKNESS, self_inductance, via_stack
from vilmar.lna.leads import (LEADS, PIN_STACK, SOURCE_BUS, Lead, LeadsError, Placed, Run, Strap, check_layout,
                              couplings, ground_mesh, mutual_of, place_leads, split_fingers, write_leads)
from vilmar.netlist import read_subckt

CASES = Path("tests/cases")
EXTRACTED = CASES / "leads_extracted.spice"
SCHEMATIC = CASES / "leads_schematic.spice"
BUILT_SCHEMATIC = Path("build/lna/lna.spice")
BUILT_EXTRACTED = Path("build/pex/lna.spice")
LAYOUT = Path("build/gds/lna.gds")


@pytest.fixture(scope="module")
def drawn(tech):
    return lna_cell(tech, BUILT_SCHEMATIC)[0]


@pytest.fixture
def block(drawn):
    """The generator's block, its leads put back after each test."""
    saved = {name: list(pieces) for name, pieces in drawn.leads.items()}
    yield drawn
    drawn.leads = saved


def elements(text):
    """Instance name to its words, for every line of a written subcircuit."""
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line.strip() and not line.startswith(("*", "."))}


def test_threshold_leaves_out_a_lead_just_below_two_percent(block):
    schematic = read_subckt(BUILT_SCHEMATIC, "lna")
    placed, _ = place_leads(block, schematic)
    threshold = next(lead for lead in placed if lead.name == "a: Cin to Lg").threshold

    # the TopMetal2 lengths whose bar sits 1% either side of Lg's 2%
    def length_at(target):
        return brentq(lambda length: self_inductance(length, 4.0, THICKNESS["TopMetal2"]) - target, 1.0, 1000.0)

    for factor, expected in ((0.99, False), (1.01, True)):
        length = length_at(factor * threshold)
        block.leads["a: Cin to Lg"] = [("TopMetal2", 4.0, length)]
        lead = next(lead for lead in place_leads(block, schematic)[0] if lead.name == "a: Cin to Lg")
        print(f"a: Cin to Lg at {length:.2f} um: {lead.inductance * 1e12:.2f} pH against {threshold * 1e12:.2f} pH, "
              f"{'put in' if lead.put_in else 'left out'}")
        assert lead.put_in is expected


def test_node_without_a_spiral_always_puts_its_lead_in(block):
    block.leads["g2: Cd to M2"] = [("TopMetal2", 4.0, 0.5)]
    lead = next(lead for lead in place_leads(block, read_subckt(BUILT_SCHEMATIC, "lna"))[0]
                if lead.name == "g2: Cd to M2")
    print(f"g2's lead of 0.5 um has {lead.inductance * 1e12:.3f} pH and no spiral on its node")
    assert lead.put_in


def small_leads():
    """A few leads of the table on the cut-down LNA, with M1's four fingers in two groups fed at the bus's left end."""
    names = ("RFIN to Cin", "a: Cin to Lg", "s1: M1's source to Ls", "Ls to RFIN's ground pin",
             "RFOUT: Lout to the pin", SOURCE_BUS)
    placed = [Placed(name, LEADS[name], "TopMetal2", (4.0,), 10.0, (index + 1) * 1e-12, (index + 1) * 0.01)
              for index, name in enumerate(names)]
    strap = Strap(10.0, 4.0, "TopMetal2", 0.0, split_fingers(4, 2), inductance=6e-12, resistance=0.02)
    return placed, strap


def test_detach_table_on_a_small_netlist(tmp_path):
    placed, strap = small_leads()
    text = write_leads(EXTRACTED, SCHEMATIC, placed, strap, tmp_path / "leads.spice")
    found = elements(text)
    print(text)

    # the far terminals on nodes of their own
    assert found["X7"][:2] == found["X9"][:2] == ["vilmar_L2_LA", "lead_rfin_cin"]
    assert found["XL2"][:2] == ["lead_a_lg", "vilmar_L2_LB"]
    assert found["XL1"][:3] == ["lead_s1_ls", "lead_vss_ls", "VSS"]
    assert found["XL3"][:2] == ["a_50_60#", "lead_rfout_lout"]

    # each spiral's oxide C moved with its port, Magic's C left where it was
    assert found["CL2oxa"][0] == "lead_a_lg" and found["CL2oxb"][0] == "vilmar_L2_LB"
    assert found["CL1oxa"][0] == "lead_s1_ls" and found["CL1oxb"][0] == "lead_vss_ls"
    assert found["C0"][0] == "vilmar_L2_LA" and found["C2"][0] == "RFIN"

    # each lead's L and R in series from the old node to the new one
    assert found["Llead_rfin_cin"] == ["RFIN", "lead_rfin_cin_middle", "1e-12"]
    assert found["Rlead_rfin_cin"] == ["lead_rfin_cin_middle", "lead_rfin_cin", "0.01"]
    assert found["Llead_vss_ls"][0] == "VSS" and found["Rlead_vss_ls"][1] == "lead_vss_ls"
    assert found["Llead_s1_ls"][0] == "vilmar_L1_LA" and found["Rlead_s1_ls"][1] == "lead_s1_ls"

    # M1 in two groups of two fingers, their sources on the bus, fed at its left end
    assert "X3" not in found
    assert found["XM1_group1"][:4] == ["s1_group1", "vilmar_L2_LB", "a_50_60#", "VSS"]
    assert found["XM1_group2"][0] == "s1_group2"
    assert "ng=2" in found["XM1_group1"] and "w=6.28u" in found["XM1_group1"] and "ad=1p" in found["XM1_group1"]
    assert found["Lstrap1"][0] == "vilmar_L1_LA" and found["Rstrap1"][1] == "s1_group1"
    assert found["Lstrap2"][0] == "s1_group1" and found["Rstrap2"][1] == "s1_group2"


def test_group_at_the_feed_takes_the_feed_as_its_source(tmp_path):
    placed, _ = small_leads()
    strap = Strap(10.0, 4.0, "TopMetal2", 2.5, split_fingers(4, 2), inductance=6e-12, resistance=0.02)
    found = elements(write_leads(EXTRACTED, SCHEMATIC, placed, strap, tmp_path / "leads.spice"))
    print(f"group 1 at the feed: {found['XM1_group1'][:3]}, the strap {found['Lstrap1']} {found['Rstrap1']}")
    assert found["XM1_group1"][0] == "vilmar_L1_LA"
    assert found["Lstrap1"][0] == "vilmar_L1_LA" and found["Rstrap1"][1] == "s1_group2"
    assert "Lstrap2" not in found


def test_strap_groups_add_up_to_m1():
    for groups in range(1, 9):
        fingers = split_fingers(86, groups)
        print(f"{groups} groups: {fingers}")
        assert sum(fingers) == 86 and max(fingers) - min(fingers) <= 1


def solved_inductance(strap):
    """The strap's inductance seen from the feed, from a nodal solve with every finger drawing the same current."""
    places = ["feed"] + list(range(len(strap.fingers)))
    index = {place: number for number, place in enumerate(places)}
    matrix = np.zeros((len(places), len(places)))
    for first, second, _, inductance, _, _ in strap.segments():
        a, b = index[first], index[second]
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            matrix[row, column] += sign / inductance
    drawn = np.array([0.0] + [count / sum(strap.fingers) for count in strap.fingers])
    # tie the feed to zero and solve the group nodes for a unit current
    potentials = np.linalg.solve(matrix[1:, 1:], drawn[1:])
    return float(np.dot(drawn[1:], potentials))


@pytest.mark.parametrize("feed", [0.0, 26.59])
def test_strap_from_its_feed_tends_to_the_uniformly_fed_strap(feed):
    length, whole = 44.06, 27.2e-12
    share = feed / length
    uniform = whole * (share ** 3 + (1 - share) ** 3) / 3
    errors = []
    for groups in (2, 8, 43, 86):
        strap = Strap(length, 4.0, "TopMetal2", feed, split_fingers(86, groups), inductance=whole, resistance=0.1)
        solved = solved_inductance(strap)
        errors.append(abs(solved / uniform - 1))
        print(f"feed {feed:g} um, {groups} groups: {solved * 1e12:.3f} pH, uniform {uniform * 1e12:.3f} pH")
        assert strap.effective()[0] == pytest.approx(solved, rel=1e-9)
    assert errors[-1] < 0.01 and errors[-1] < errors[0]
    if feed == 0.0:
        assert uniform == pytest.approx(whole / 3)


def test_missing_or_garbled_layout_fails(tech, tmp_path):
    garbled = tmp_path / "lna.gds"
    garbled.write_bytes(b"not a stream file at all")
    for path in (tmp_path / "none.gds", garbled):
        print(f"layout {path.name}")
        with pytest.raises(LeadsError):
            check_layout(tech, BUILT_SCHEMATIC, path)
        assert main(["leads", "lna", "--layout", str(path), "--netlist-only", "--output", str(tmp_path / "leads.spice"),
                     "--returns", str(tmp_path / "returns.spice")]) == 1
    assert not (tmp_path / "leads.spice").exists() and not (tmp_path / "returns.spice").exists()


def test_missing_or_garbled_netlist_fails(tmp_path):
    placed, strap = small_leads()
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt lna RFIN RFOUT IBIAS VDD VSS\nX1 a\n")
    for path in (tmp_path / "none.spice", garbled):
        print(f"extracted netlist {path.name}")
        with pytest.raises(LeadsError):
            write_leads(path, SCHEMATIC, placed, strap, tmp_path / "leads.spice")
    assert not (tmp_path / "leads.spice").exists()


def test_unknown_lead_or_terminal_fails(block, tmp_path):
    block.leads["z: nowhere"] = [("TopMetal2", 4.0, 10.0)]
    print("a drawn lead the table does not know")
    with pytest.raises(LeadsError, match="does not know the drawn lead 'z: nowhere'"):
        place_leads(block, read_subckt(BUILT_SCHEMATIC, "lna"))

    print("a table entry whose terminal is not drawn")
    wrong = Placed("a: Cin to Lg", Lead("a_lg", "Lg", (("Cin1", "g"),)), "TopMetal2", (4.0,), 10.0, 1e-12, 0.01)
    with pytest.raises(LeadsError, match="no drawn cap_cmim of Cin1's size has a terminal on g"):
        write_leads(EXTRACTED, SCHEMATIC, [wrong], None, tmp_path / "leads.spice")


def test_built_leads_netlist_keeps_every_device(tmp_path, tech):
    block = check_layout(tech, BUILT_SCHEMATIC, LAYOUT)
    placed, strap = place_leads(block, read_subckt(BUILT_SCHEMATIC, "lna"))
    text = write_leads(BUILT_EXTRACTED, BUILT_SCHEMATIC, placed, strap, tmp_path / "lna_leads.spice")
    before, after = elements(BUILT_EXTRACTED.read_text()), elements(text)
    put_in = [lead for lead in placed if lead.put_in and lead.name != SOURCE_BUS]
    print(f"{len(put_in)} leads put in, M1 in {len(strap.fingers)} groups")
    assert set(before) - set(after) == {"X8"}
    assert len([name for name in after if name.startswith("Llead_")]) == len(put_in)

    # a lead whose inductance is left out keeps its resistance
    every = [lead for lead in placed if lead.name != SOURCE_BUS]
    assert len([name for name in after if name.startswith("Rlead_")]) == len(every)
    assert sum(int(words[-1].split("=")[1]) for name, words in after.items() if name.startswith("XM1_group")
               for words in [[word for word in words if word.startswith("ng=")]]) == 86


def test_returns_split_vss_at_the_drawn_return_points(tmp_path, tech):
    block = check_layout(tech, BUILT_SCHEMATIC, LAYOUT)
    placed, strap = place_leads(block, read_subckt(BUILT_SCHEMATIC, "lna"))
    ground = ground_mesh(tech, block, block.dims, LAYOUT)
    text = write_leads(BUILT_EXTRACTED, BUILT_SCHEMATIC, placed, strap, tmp_path / "lna_returns.spice", ground=ground)
    found = elements(text)
    print(f"{len(ground)} pieces of the wide ground, {sum(piece.inductance for piece in ground) * 1e12:.0f} pH in all")
    assert read_subckt(tmp_path / "lna_returns.spice", "lna").ports[-2:] == ["VSS_IN", "VSS_OUT"]
    assert found["Llead_vss_ls"][0] == "VSS_IN"
    assert [found[name][1] for name in ("X11", "X282")] == ["ground_bypass", "ground_bypass"]
    assert all(words[3] == "ground_pin_in" for name, words in found.items() if name.startswith("XM1_group"))
    joined = {node for piece in ground for node in (piece.first, piece.second)}
    assert {"VSS", "VSS_IN", "VSS_OUT", "ground_bypass", "ground_m2", "ground_m3", "ground_cdec"} <= joined
    assert all(piece.inductance > 0 and piece.resistance > 0 for piece in ground)

    # a segment that two returns share is written once
    pieces = [(frozenset((piece.first, piece.second)), round(piece.length, 3)) for piece in ground]
    assert len(set(pieces)) == len(pieces)
    written = sorted(name for name in found if name.startswith(("Lground", "Lstack")))
    print(f"{len(written)} ground inductors written for {len(ground)} pieces")
    assert written == sorted(f"L{piece.name}" for piece in ground)

def test_pin_and_bus_stacks_carry_the_kits_figures_on_their_nodes(tmp_path, tech):
    block = check_layout(tech, BUILT_SCHEMATIC, LAYOUT)
    placed, strap = place_leads(block, read_subckt(BUILT_SCHEMATIC, "lna"))
    ground = ground_mesh(tech, block, block.dims, LAYOUT)
    found = elements(write_leads(BUILT_EXTRACTED, BUILT_SCHEMATIC, placed, strap, tmp_path / "lna_returns.spice",
                                 ground=ground))

    # RFIN's lower pin: 16 um by the ground strap's 13.5 um, between VSS_IN and the strip
    inductance, ohms = via_stack(*PIN_STACK, 16.0, 13.5)
    print(f"RFIN's pin stack: {inductance * 1e12:.3f} pH, {ohms * 1e3:.2f} mohm; {found['Lstack1']} {found['Rstack1']}")
    assert found["Lstack1"] == ["ground_pin_in", "stack1_middle", f"{inductance:.6g}"]
    assert found["Rstack1"] == ["stack1_middle", "VSS_IN", f"{ohms:.6g}"]
    assert found["Lground10"][0] == "ground_left_high" and found["Rground10"][1] == "ground_pin_in"

    # M1's first group rises from Metal2 to TopMetal2 onto its place on the bus
    inductance, ohms = via_stack("Metal2", "TopMetal2", 4.0, round(strap.length * 11 / 86 / 0.005) * 0.005)
    print(f"group 1's riser: {found['Lriser1']} {found['Rriser1']}")
    assert found["XM1_group1"][0] == "s1_riser1"
    assert found["Lriser1"] == ["s1_group1", "riser1_middle", f"{inductance:.6g}"]
    assert found["Rriser1"] == ["riser1_middle", "s1_riser1", f"{ohms:.6g}"]


def grover(length, distance):
    """Grover's M in H of two equal parallel filaments side by side, sizes in um."""
    ratio = length / distance
    return 2e-7 * length * 1e-6 * (np.arcsinh(ratio) - np.sqrt(1 + 1 / ratio**2) + 1 / ratio)


@pytest.mark.parametrize("reversed_return", (False, True))
def test_send_and_return_couple_to_lower_the_loop(tmp_path, reversed_return):
    placed, strap = small_leads()
    send = Run("lead_s1_ls", "x", 0.0, 0.0, 10.0)
    back = Run("lead_vss_ls", "x", 5.0, 10.0, 0.0) if reversed_return else Run("lead_vss_ls", "x", 5.0, 0.0, 10.0)
    coupling = mutual_of(send, back)
    found = elements(write_leads(EXTRACTED, SCHEMATIC, placed, strap, tmp_path / "leads.spice", coupled=[coupling]))
    words = found["Klead_s1_ls_lead_vss_ls"]
    print(f"return {'against' if reversed_return else 'along'} the send: {words}")

    # the coefficient against the hand formula, signed by the inductors' directions
    send_l, back_l = 3e-12, 4e-12
    expected = grover(10.0, 5.0) / np.sqrt(send_l * back_l) * (-1 if reversed_return else 1)
    assert words[:2] == ["Llead_s1_ls", "Llead_vss_ls"]
    assert float(words[2]) == pytest.approx(expected, rel=1e-5)

    # the return current flows against the send, so the loop loses 2 M
    flow = 1 if reversed_return else -1
    loop = send_l + back_l + 2 * flow * float(words[2]) * np.sqrt(send_l * back_l)
    print(f"loop {loop * 1e12:.3f} pH against {(send_l + back_l) * 1e12:.3f} pH uncoupled")
    assert loop == pytest.approx(send_l + back_l - 2 * grover(10.0, 5.0), rel=1e-5)


def test_runs_that_do_not_overlap_get_no_coupling(tmp_path):
    send = Run("lead_s1_ls", "x", 0.0, 0.0, 10.0)
    apart = {"end to end": Run("lead_vss_ls", "x", 5.0, 10.0, 20.0),
             "beyond the end": Run("lead_vss_ls", "x", 5.0, 12.0, 30.0),
             "at right angles": Run("lead_vss_ls", "y", 5.0, 0.0, 10.0),
             "on one strip": Run("lead_vss_ls", "x", 0.0, 5.0, 15.0)}
    for name, back in apart.items():
        print(f"{name}: {mutual_of(send, back)}")
        assert mutual_of(send, back) is None
    placed, strap = small_leads()
    text = write_leads(EXTRACTED, SCHEMATIC, placed, strap, tmp_path / "leads.spice",
                       coupled=[coupling for back in apart.values() for coupling in [mutual_of(send, back)] if coupling])
    assert not [line for line in text.splitlines() if line.startswith("K")]


def test_unequal_runs_couple_the_same_in_either_order():
    pairs = [(Run("a", "x", 0.0, 0.0, 30.0), Run("b", "x", 8.0, 20.0, 45.0)),
             (Run("a", "y", 3.0, 10.0, 14.0), Run("b", "y", -5.0, 40.0, 0.0)),
             (Run("a", "x", 0.0, 5.0, 9.0), Run("b", "x", 2.0, 0.0, 50.0))]
    for first, second in pairs:
        forward, backward = mutual_of(first, second), mutual_of(second, first)
        print(f"{first} with {second}: {forward.mutual * 1e12:+.4f} pH, reversed {backward.mutual * 1e12:+.4f} pH")
        assert backward.mutual == pytest.approx(forward.mutual, rel=1e-9)
        assert backward.overlap == forward.overlap and backward.distance == forward.distance


def test_built_couplings_lower_the_ls_loop(tech):
    block = check_layout(tech, BUILT_SCHEMATIC, LAYOUT)
    placed, strap = place_leads(block, read_subckt(BUILT_SCHEMATIC, "lna"))
    found = couplings(block, placed, strap)
    for coupling in found:
        print(f"L{coupling.first} with L{coupling.second}: {coupling.mutual * 1e12:+.3f} pH over {coupling.overlap:.2f} um")
    # Ls's ground strap runs left under the bus segments that carry the source current right to the feed
    assert {coupling.second for coupling in found} == {"strap1", "strap2", "strap3", "strap4"}
    assert all(coupling.first == "lead_vss_ls" and coupling.mutual > 0 for coupling in found)
