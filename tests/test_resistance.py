"""Wiring resistance: the R extraction and its shorted twin."""

import subprocess
from pathlib import Path

import pytest

from vilmar import extract as extraction
from vilmar.extract import ExtractError, assemble, extract, run_magic
from vilmar.lna.attribution import AttributionError, resistance_nets, shorted, wiring_resistors

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "lna" / "lna.spice"
LAYOUT = ROOT / "build" / "gds" / "lna.gds"

# a small R extraction: a port net split in three sub-nodes, a named net and an unnamed one
SMALL = """* small R extraction
.subckt lna RFIN RFOUT IBIAS VDD VSS
X0 RFOUT.t0 RFIN.t1 a_1_2.t0 VSS sg13_lv_nmos w=5u l=0.13u ng=1
R0 RFIN RFIN.n0 1.5
R1 RFIN.n0 RFIN.t1 2.5
R2 a_1_2.n0 a_1_2.t0 0.25
C0 RFIN.n0 VSS 1f
C1 RFIN RFIN.t1 2f
C2 RFIN.t1 a_1_2.n0 3f
RL1suba RFOUT VSS 100
.ends
"""


@pytest.fixture(scope="module")
def extracted(tech, tmp_path_factory):
    """The built LNA extracted once with its wiring R, as vilmar extract lna --resistance does."""
    folder = tmp_path_factory.mktemp("lna_rc")
    output = folder / "lna_rc.spice"
    print(f"extracting {LAYOUT} with R into {output}")
    spirals = extract(tech, "lna", LAYOUT, SCHEMATIC, output, folder / "run", resistance=True)
    return spirals, output.read_text()


def test_resistance_extraction_holds_wiring_r_and_the_spirals(extracted):
    spirals, text = extracted
    lines = text.splitlines()
    resistors = [line for line in lines if extraction.WIRE.fullmatch(line.split()[0])]
    put_back = [line for line in lines if line.startswith("XL") and " inductor " in line]
    shunts = [line for line in lines if line.startswith(("CL", "RL")) and ("ox" in line or "sub" in line)]
    fingers = [line for line in lines if " sg13_lv_nmos " in line]
    print(f"{len(resistors)} wiring R, {len(put_back)} spirals, {len(shunts)} shunt elements, {len(fingers)} MOS")
    assert lines[0].startswith("* lna: own extraction by vilmar extract, Magic R and C")
    assert len(resistors) > 1000
    assert len(put_back) == 5 and all(line.endswith("shunt=0") for line in put_back)
    assert len(shunts) == 30
    assert len(spirals) == 5 and all(spiral.intact for spiral in spirals)
    # each finger's terminals are sub-nodes of their own, so none is merged
    assert all("ng=1 " in line for line in fingers)


@pytest.mark.parametrize("content, message", [
    (".subckt lna A B\nC0 A B 1f\n.ends\n", "no wiring resistor"),
    (".subckt lna A B\nR0 A B\n.ends\n", "without two ends and a value"),
    (".subckt lna A B\nR0 A B 5q\n.ends\n", "cannot read the value"),
])
def test_garbled_resistance_output_fails(tmp_path, content, message):
    netlist, ext = tmp_path / "lna.magic.spice", tmp_path / "lna.ext"
    netlist.write_text(content)
    ext.write_text("substrate VSS 0 0 0\n")
    with pytest.raises(ExtractError, match=message) as error:
        assemble("lna", ["A", "B"], netlist, ext, [], lambda spiral: (0, 0, 0), resistance=True)
    print(f"{content!r}: {error.value}")


def test_missing_resistance_network_fails(tech, tmp_path, monkeypatch):
    # Magic as a stand-in that writes the netlist and the .ext file but no .res.ext
    def magic(command, cwd, **options):
        Path(cwd, "lna.magic.spice").write_text(".subckt lna A B\nR0 A B 1\n.ends\n")
        Path(cwd, "lna.ext").write_text("substrate VSS 0 0 0\n")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(extraction.subprocess, "run", magic)
    with pytest.raises(ExtractError, match="no resistance network") as error:
        run_magic(tech.kit, tmp_path / "lna.gds", "lna", tmp_path, resistance=True)
    print(error.value)


def test_shorted_twin_joins_the_ends_and_keeps_the_port(tmp_path):
    netlist = tmp_path / "small.spice"
    netlist.write_text(SMALL)
    resistors = wiring_resistors(netlist)
    nets = resistance_nets(resistors)
    print(f"{[r.name for r in resistors]}, nets {nets}")
    assert [r.name for r in resistors] == ["R0", "R1", "R2"]
    assert nets == {"RFIN": (("R0", "R1"), 4.0), "a_1_2": (("R2",), 0.25)}

    text = shorted(netlist, ["R0", "R1"])
    print(text)
    lines = text.splitlines()
    assert "X0 RFOUT.t0 RFIN a_1_2.t0 VSS sg13_lv_nmos w=5u l=0.13u ng=1" in lines
    assert "C0 RFIN VSS 1f" in lines and "C2 RFIN a_1_2.n0 3f" in lines
    # a capacitor with both ends on the joined node is dropped, the spiral's substrate R stays
    assert not any(line.startswith(("C1 ", "R0 ", "R1 ")) for line in lines)
    assert "R2 a_1_2.n0 a_1_2.t0 0.25" in lines and "RL1suba RFOUT VSS 100" in lines


@pytest.mark.parametrize("names, message", [(["R7"], "no resistor R7"), (["RL1suba"], "no Magic wiring resistors")])
def test_shorting_what_is_not_there_fails(tmp_path, names, message):
    netlist = tmp_path / "small.spice"
    netlist.write_text(SMALL)
    with pytest.raises(AttributionError, match=message) as error:
        shorted(netlist, names)
    print(error.value)


def test_netlist_without_wiring_r_fails(tmp_path):
    netlist = tmp_path / "plain.spice"
    netlist.write_text(".subckt lna RFIN RFOUT IBIAS VDD VSS\nC0 RFIN VSS 1f\n.ends\n")
    with pytest.raises(AttributionError, match="no R extraction") as error:
        wiring_resistors(netlist)
    print(error.value)
