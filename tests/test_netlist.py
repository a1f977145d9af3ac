"""Netlist reader tests."""

import pytest

from vilmar.netlist import Joined, NetlistError, read_subckt, spice_number

NETLIST = """\
** sch_path: design/lna/lna_m1.sch
.subckt lna_m1 G D S VSS
*.PININFO G:I D:B S:B VSS:B
MM1 D G S VSS sg13_lv_nmos w=20u l=0.13u
+ ng=4 m=1
.ends
.end
"""


@pytest.mark.parametrize("text, value", [
    ("300u", 300e-6),
    ("0.13u", 0.13e-6),
    ("1.5meg", 1.5e6),
    ("2k", 2e3),
    ("10f", 10e-15),
    ("1e-6", 1e-6),
])
def test_spice_number(text, value):
    result = spice_number(text)
    print(f"spice_number({text!r}) = {result!r}, expected {value!r}")
    assert result == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "", "1..2u"])
def test_spice_number_refuses_garbled(text):
    print(f"spice_number({text!r}) raises NetlistError")
    with pytest.raises(NetlistError) as error:
        spice_number(text)
    print(f"  raised: {error.value}")


def test_read_subckt(tmp_path):
    path = tmp_path / "lna_m1.spice"
    path.write_text(NETLIST)
    subckt = read_subckt(path, "lna_m1")
    device = subckt.instance("M1")
    print(f"lna_m1 ports {subckt.ports}, M1 found as {device.name} {device.nets} {device.model} {device.params}")
    assert subckt.ports == ["G", "D", "S", "VSS"]
    assert device.name == "MM1"
    assert device.nets == ["D", "G", "S", "VSS"]
    assert device.model == "sg13_lv_nmos"
    assert device.params == {"w": "20u", "l": "0.13u", "ng": "4", "m": "1"}
    assert device.number("w") == pytest.approx(20e-6)
    assert device.number("ng") == 4


def test_instance_with_subcircuit_prefix(tmp_path):
    path = tmp_path / "lna_m1.spice"
    path.write_text(NETLIST.replace("MM1 ", "XM1 "))
    device = read_subckt(path, "lna_m1").instance("M1")
    print(f"M1 found as {device.name}")
    assert device.name == "XM1"


def test_missing_instance_and_parameter(tmp_path):
    path = tmp_path / "lna_m1.spice"
    path.write_text(NETLIST)
    subckt = read_subckt(path, "lna_m1")
    print("lookup of M2 and of parameter nf on M1 raise NetlistError")
    with pytest.raises(NetlistError, match="M2"):
        subckt.instance("M2")
    with pytest.raises(NetlistError, match="nf"):
        subckt.instance("M1").number("nf")


def test_missing_file(tmp_path):
    path = tmp_path / "absent.spice"
    print(f"read_subckt of absent {path.name} raises NetlistError")
    with pytest.raises(NetlistError) as error:
        read_subckt(path, "lna_m1")
    print(f"  raised: {error.value}")


BIAS = ".subckt bias OUT VSS\nMM9 OUT OUT VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n"
BROKEN = {
    "holding only lna_m2": (NETLIST.replace("lna_m1 G", "lna_m2 G"), "lna_m1"),
    "without .ends": (NETLIST.replace(".ends\n", ""), ".ends"),
    "without .ends, followed by subcircuit bias": (NETLIST.replace(".ends\n", BIAS), ".ends"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_subckt(tmp_path, case):
    text, match = BROKEN[case]
    path = tmp_path / "broken.spice"
    path.write_text(text)
    print(f"read_subckt of lna_m1 from a netlist {case} raises NetlistError")
    with pytest.raises(NetlistError, match=match) as error:
        read_subckt(path, "lna_m1")
    print(f"  raised: {error.value}")


STAGE = """\
.subckt lna_stage1 G X S IBIAS VSS
x1 G X S VSS lna_m1
RRfb fb G expr_eng( ( 70.0e-6 / 2e-6 + 260.0 * ( (0 + 1)* 2.6e-6 ) / ( 2e-6 + 6.0e-9 ) )
+ / 1 ) $SUB=VSS $[rppd] w=2e-6 l=2.6e-6 b=0 m=1
CCfb X fb cap_cmim w=36.5e-6 l=36.5e-6 m=1
.ends
"""


def test_lvs_forms_of_kit_devices(tmp_path):
    path = tmp_path / "lna_stage1.spice"
    path.write_text(STAGE)
    subckt = read_subckt(path, "lna_stage1")
    resistor, capacitor, child = subckt.instance("Rfb"), subckt.instance("Cfb"), subckt.instance("x1")
    for device in (resistor, capacitor, child):
        print(f"{device.name}: nets {device.nets}, model {device.model}, params {device.params}")
    assert resistor.nets == ["fb", "G", "VSS"] and resistor.model == "rppd"
    assert resistor.number("w") == pytest.approx(2e-6) and resistor.number("l") == pytest.approx(2.6e-6)
    assert capacitor.nets == ["X", "fb"] and capacitor.model == "cap_cmim"
    assert child.nets == ["G", "X", "S", "VSS"] and child.model == "lna_m1"


@pytest.mark.parametrize("line", [
    "RRfb fb $[rppd] w=2e-6 l=2.6e-6",
    "RRfb fb G 372 $[rppd] $[rhigh] w=2e-6",
    "CRfb fb G 372 $[rppd] w=2e-6",
])
def test_garbled_lvs_resistor(tmp_path, line):
    path = tmp_path / "broken.spice"
    path.write_text(f".subckt lna_stage1 G X\n{line}\n.ends\n")
    print(f"read_subckt of a netlist holding {line!r} raises NetlistError")
    with pytest.raises(NetlistError) as error:
        read_subckt(path, "lna_stage1")
    print(f"  raised: {error.value}")


def test_inline_comment_of_magic(tmp_path):
    path = tmp_path / "lna.spice"
    path.write_text(".subckt lna A B VSS\nC53 A VSS 0.12578p $ **FLOATING\nRRfb A B 372 $SUB=VSS $[rppd] w=2e-6\n.ends\n")
    print("read_subckt drops the inline comment that Magic writes after a floating net's capacitor")
    subckt = read_subckt(path, "lna")
    assert subckt.instance("C53").nets == ["A", "VSS"] and subckt.instance("C53").model == "0.12578p"
    assert subckt.instance("RRfb").nets == ["A", "B", "VSS"] and subckt.instance("RRfb").model == "rppd"


def test_duplicate_instance(tmp_path):
    path = tmp_path / "lna.spice"
    path.write_text(".subckt lna A B\nR1 A B 50\nr1 A B 97\n.ends\n")
    print("read_subckt refuses two instances of one name, in either case")
    with pytest.raises(NetlistError, match="two instances named r1"):
        read_subckt(path, "lna")


@pytest.mark.parametrize("pairs", [
    [("a", "b"), ("c", "d"), ("b", "d")],
    [("d", "b"), ("d", "c"), ("b", "a")],
])
def test_joined_names_fall_into_classes_whatever_the_order(pairs):
    print(f"joins {pairs}: a, b, c and d in one class, e alone")
    joined = Joined()
    joined.find("e")
    for name, into in pairs:
        joined.join(name, into)
    roots = {name: joined.find(name) for name in "abcde"}
    assert len({roots[name] for name in "abcd"}) == 1
    assert roots["e"] == "e" and roots["a"] != "e"
    assert sorted(joined.names()) == list("abcde")
