"""Input stage layout tests."""

import re

import klayout.db as kdb
import pytest

from vilmar.layout import lna
from vilmar.layout.tech import LayoutError
from vilmar.netlist import NetlistError

STAGE_NETLIST = """\
.subckt lna_stage1 G X S IBIAS VSS
x1 G X S VSS lna_m1
RRfb G fb 372 $SUB=VSS $[rppd] w=2e-6 l=2.6e-6 b=0 m=1
CCfb X fb cap_cmim w=36.5e-6 l=36.5e-6 m=1
RRb IBIAS G 9995 $SUB=VSS $[rppd] w=1e-6 l=38.4e-6 b=0 m=1
MMref IBIAS IBIAS VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
.ends
.subckt lna_m1 G D S VSS
MM1 D G S VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1
.ends
"""

PORTS = {"G": "Metal2", "X": "Metal2", "S": "Metal2", "IBIAS": "Metal2", "VSS": "Metal1"}


def own_labels(layout, top, tech):
    names = {pair: name for name, pair in tech.layers.items()}
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            labels[shape.text.string] = (names.get((info.layer, info.datatype)), shape.text.x, shape.text.y)
    return labels


def test_stage_ports_on_metal(tech, tmp_path):
    netlist = tmp_path / "lna_stage1.spice"
    netlist.write_text(STAGE_NETLIST)
    layout = lna.stage1_cell(tech, netlist)
    top = layout.top_cell()
    labels = own_labels(layout, top, tech)
    print(f"lna_stage1 top cell {top.name} texts {labels}")
    assert top.name == "lna_stage1"
    assert set(labels) == set(PORTS)

    # every port label sits on its metal
    for text, (layer, x, y) in labels.items():
        assert layer == f"{PORTS[text]}.text", f"{text} on {layer}, expected {PORTS[text]}"
        metal = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer(PORTS[text]))))
        assert not metal.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).is_empty(), f"{text} off metal"


def test_stage_children(tech, tmp_path):
    netlist = tmp_path / "lna_stage1.spice"
    netlist.write_text(STAGE_NETLIST)
    layout = lna.stage1_cell(tech, netlist)
    children = sorted(layout.cell(index).name for index in layout.top_cell().each_child_cell())
    print(f"lna_stage1 holds {children}")
    assert children == ["lna_cfb", "lna_m1", "lna_mref", "lna_rb", "lna_rfb"]

    # count the resistor bodies
    for name, bodies in (("lna_rfb", lna.RFB_SEGMENTS), ("lna_rb", lna.RB_SEGMENTS)):
        cell = layout.cell(name)
        drawn = kdb.Region(cell.shapes(layout.layer(*tech.layer("PolyRes")))).merged().count()
        print(f"  {name}: {drawn} bodies, expected {bodies}")
        assert drawn == bodies


BROKEN = {
    "Cfb drawn as an rppd": (STAGE_NETLIST.replace("CCfb X fb cap_cmim", "RCfb X fb 1 $SUB=VSS $[rppd]"),
                             LayoutError, "Cfb"),
    "Rb missing": ("\n".join(line for line in STAGE_NETLIST.splitlines() if not line.startswith("RRb")) + "\n",
                   NetlistError, "Rb"),
    "Rb not in whole grid steps per segment": (STAGE_NETLIST.replace("l=38.4e-6", "l=38.41e-6"),
                                               LayoutError, "grid"),
    "lna_m1 missing": (STAGE_NETLIST.split(".subckt lna_m1")[0], NetlistError, "lna_m1"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_stage_refuses_broken_netlist(tech, tmp_path, case):
    text, error_type, match = BROKEN[case]
    netlist = tmp_path / "lna_stage1.spice"
    netlist.write_text(text)
    print(f"stage1_cell with {case} is refused naming {match!r}")
    with pytest.raises(error_type, match=re.escape(match)) as error:
        lna.stage1_cell(tech, netlist)
    print(f"  refused: {error.value}")
