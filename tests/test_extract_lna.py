"""Own extraction of the whole LNA."""

from pathlib import Path

import klayout.db as kdb
import pytest

from vilmar.extract import ExtractError, assemble, extract, merge_fingers
from vilmar.netlist import read_subckt

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "lna" / "lna.spice"
LAYOUT = ROOT / "build" / "gds" / "lna.gds"
SPIRALS = ("Lg", "Ls", "Ld", "LL", "Lout")
DEVICES = ("M1", "M2", "M3", "Mref", "Mrep")


@pytest.fixture(scope="module")
def extracted(tech, tmp_path_factory):
    """The built LNA extracted once, as make pex does."""
    folder = tmp_path_factory.mktemp("lna")
    output = folder / "lna.spice"
    spirals = extract(tech, "lna", LAYOUT, SCHEMATIC, output, folder / "run")
    return spirals, output.read_text()


def instances(text, model):
    return [line.split() for line in text.splitlines() if len(line.split()) > 5 and line.split()[5] == model]


def test_five_spirals_put_back_with_the_drawn_geometry(extracted):
    spirals, text = extracted
    schematic = read_subckt(SCHEMATIC, "lna")
    drawn = sorted((s.w, s.s, s.d, s.turns) for s in spirals)
    wanted = []
    for name in SPIRALS:
        spiral = schematic.instance(name)
        wanted.append((round(spiral.number("w") * 1e6, 3), round(spiral.number("s") * 1e6, 3),
                       round(spiral.number("d") * 1e6, 3), int(spiral.number("nr_r"))))
    print(f"drawn {drawn}, schematic {sorted(wanted)}")
    assert drawn == sorted(wanted)
    assert all(spiral.intact for spiral in spirals)
    put_back = [line for line in text.splitlines() if line.startswith("XL") and " inductor " in line]
    assert len(put_back) == 5 and all(line.endswith("shunt=0") for line in put_back)


def test_merged_fingers_equal_the_drawn_count(extracted):
    _, text = extracted
    schematic = read_subckt(SCHEMATIC, "lna")
    merged = sorted(int(word.split("=")[1]) for words in instances(text, "sg13_lv_nmos") for word in words
                    if word.startswith("ng="))
    wanted = sorted(int(schematic.instance(name).number("ng")) if "ng" in schematic.instance(name).params else 1
                    for name in DEVICES)
    print(f"merged finger counts {merged}, schematic {wanted}")
    assert merged == wanted


def test_cut_ls_written_as_an_open(tech, extracted, tmp_path):
    spirals, _ = extracted
    ls = next(spiral for spiral in spirals if spiral.turns == 1)
    layout = kdb.Layout()
    layout.read(str(LAYOUT))
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)
    index = layout.layer(*tech.layer("TopMetal2"))

    # cut a 3 um gap across the left side of the turn
    box = ls.marker.bbox()
    half = tech.to_dbu(1.5)
    middle = box.center().y
    gap = kdb.Region(kdb.Box(box.left, middle - half, box.center().x, middle + half))
    metal = kdb.Region(top.shapes(index)) - gap
    top.shapes(index).clear()
    top.shapes(index).insert(metal)
    cut = tmp_path / "cut.gds"
    layout.write(str(cut))

    measured = extract(tech, "lna", cut, SCHEMATIC, tmp_path / "cut.spice", tmp_path / "run")
    text = (tmp_path / "cut.spice").read_text()
    opened = [spiral.name for spiral in measured if not spiral.intact]
    print(f"spirals written as an open: {opened}")
    assert opened == [ls.name]
    assert f"* {ls.name}: LA and LB are not joined in the drawn metal, written as an open" in text
    assert sum(line.startswith("XL") for line in text.splitlines()) == 4


def test_fingers_with_source_and_drain_swapped_are_joined():
    body = ["X1 d g s b sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.13u",
            "X2 s g d b sg13_lv_nmos ad=3p pd=4u as=1p ps=2u w=5u l=0.13u",
            "X3 d other s b sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.13u",
            "X4 d g s b sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.26u",
            "X5 a b rppd l=2u w=1u"]
    merged = merge_fingers(body)
    print("\n".join(merged))
    assert merged[0] == "X1 d g s b sg13_lv_nmos w=10u l=0.13u ng=2 ad=2p pd=4u as=6p ps=8u"
    assert len(merged) == 4 and merged[-1] == body[-1]


@pytest.mark.parametrize("line", ["X1 d g s b sg13_lv_nmos w=5q l=0.13u",
                                  "X1 d g s b sg13_lv_nmos l=0.13u",
                                  "X1 d g s b sg13_lv_nmos w=10u l=0.13u ng=2"])
def test_garbled_mos_line_fails(line):
    with pytest.raises(ExtractError):
        merge_fingers([line])


@pytest.mark.parametrize("content", ["", "X1 a\n", ".subckt lna A B\n.option x\n.ends\n", "+ w=1u\n"])
def test_garbled_magic_output_fails(tmp_path, content):
    netlist, ext = tmp_path / "lna.magic.spice", tmp_path / "lna.ext"
    netlist.write_text(content)
    ext.write_text("substrate VSS 0 0 0\n")
    with pytest.raises(ExtractError) as error:
        assemble("lna", ["A", "B"], netlist, ext, [], lambda spiral: (0, 0, 0))
    print(f"{content!r}: {error.value}")


def test_missing_magic_output_fails(tmp_path):
    with pytest.raises((ExtractError, OSError)):
        assemble("lna", ["A"], tmp_path / "none.spice", tmp_path / "none.ext", [], lambda spiral: (0, 0, 0))
