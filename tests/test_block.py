"""The whole LNA as drawn."""

import itertools
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from vilmar.layout import block
from vilmar.layout.cmim import Cmim
from vilmar.layout.readback import Expected, devices, match, schematic_devices
from vilmar.layout.render import render
from vilmar.layout.tech import LayoutError
from vilmar.netlist import read_subckt

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests" / "cases"))
from planted import two_spirals  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "lna.gds"
NETLIST = ROOT / "build" / "lna" / "lna.spice"
SPIRALS = ("Lg", "Ls", "Ld", "LL", "Lout")


def built(path):
    assert path.exists(), f"{path.relative_to(ROOT)} is not built (make layouts builds it)"
    return path


def drawn_parts(expected):
    """The schematic's devices as the generator must draw them: a MOS of more fingers than the kit draws in parts."""
    parts = []
    for item in expected:
        if item.kind.startswith("sg13_") and item.sizes["ng"] > block.MOST_FINGERS:
            fingers = int(item.sizes["ng"])
            count = -(-fingers // block.MOST_FINGERS)
            finger = item.sizes["w"] / fingers
            for index in range(count):
                share = fingers // count + (1 if index < fingers % count else 0)
                sizes = dict(item.sizes, w=finger * share, ng=share)
                parts.append(Expected(f"{item.name}/{index + 1}", item.kind, sizes))
        else:
            parts.append(item)
    return parts


def show(result):
    print(f"{len(result.pairs)} paired, {len(result.mismatches)} mismatched")
    for item, device in result.pairs:
        print(f"  {item.name} = {device.describe()}")
    for line in result.mismatches:
        print(f"  mismatch: {line}")


def top_labels(path, cell="lna"):
    """The labels of a cell itself, as (text, layer name, x, y) in um."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            text = shape.text
            found.append((text.string, (info.layer, info.datatype), text.x * layout.dbu, text.y * layout.dbu))
    return found, top.dbbox()


def test_every_instance_drawn_once_with_its_sizes(tech):
    expected = drawn_parts(schematic_devices(built(NETLIST), "lna"))
    found = devices(built(GDS), "lna", tech)
    result = match(found, expected, tech)
    show(result)
    assert result.ok, "\n".join(result.mismatches)
    assert len(result.pairs) == len(expected) == len(found)


def test_parts_of_a_long_device_are_equal(tech):
    result = match(devices(built(GDS), "lna", tech), drawn_parts(schematic_devices(built(NETLIST), "lna")), tech)
    halves = {}
    for item, device in result.pairs:
        if "/" in item.name:
            halves.setdefault(item.name.split("/")[0], []).append(device.sizes)
    print("drawn in parts:", {name: [(size["ng"], size["w"]) for size in sizes] for name, sizes in halves.items()})
    schematic = {item.name: item.sizes for item in schematic_devices(NETLIST, "lna")}
    assert halves, "no device of more than the kit's fingers was found drawn in parts"
    for name, sizes in halves.items():
        assert sum(size["ng"] for size in sizes) == pytest.approx(schematic[name]["ng"])
        assert sum(size["w"] for size in sizes) == pytest.approx(schematic[name]["w"], abs=tech.grid)


def test_a_plate_drawn_long_is_caught(tech, tmp_path, monkeypatch):
    # the random fault draw's change: Cfb's plate twice as long and half as wide, the same area
    cfb = read_subckt(NETLIST, "lna").instance("Cfb")
    side = round(cfb.number("w") * 1e6, 6)

    def long_plate(tech, w, l):
        if abs(w - side) < 1e-9 and abs(l - side) < 1e-9:
            return Cmim(tech, round(2 * w, 6), round(l / 2, 6))
        return Cmim(tech, w, l)

    monkeypatch.setattr(block, "Cmim", long_plate)
    layout = block.lna_cell(tech, NETLIST)[0].finish()
    path = tmp_path / "lna_long_cfb.gds"
    layout.write(str(path))
    result = match(devices(path, "lna", tech), drawn_parts(schematic_devices(NETLIST, "lna")), tech)
    show(result)
    assert not result.ok
    line = next(line for line in result.mismatches if "Cfb" in line)
    assert f"{2 * side:g}" in line and f"{side / 2:g}" in line, line


def test_ports_on_their_edges():
    labels, box = top_labels(built(GDS))
    print("top labels:", sorted((text, round(x, 2), round(y, 2)) for text, _, x, y in labels))
    ports = read_subckt(NETLIST, "lna").ports
    texts = {text for text, *_ in labels}
    assert set(ports) <= texts, f"ports not labelled in the top cell: {set(ports) - texts}"

    def where(name):
        return [(x, y) for text, _, x, y in labels if text == name]

    (rfin,), (rfout,) = where("RFIN"), where("RFOUT")
    assert rfin[0] < box.left + 10 and rfout[0] > box.right - 10
    for name in ("VDD", "IBIAS"):
        assert all(y < box.bottom + 10 for _, y in where(name)), name
    assert any(y < box.bottom + 10 for _, y in where("VSS"))
    for port, edge in ((rfin, box.left), (rfout, box.right)):
        grounds = [y for x, y in where("VSS") if abs(x - edge) < 10]
        above = [y for y in grounds if y > port[1]]
        below = [y for y in grounds if y < port[1]]
        print(f"port at ({port[0]:.2f}, {port[1]:.2f}): ground pins at {sorted(grounds)}")
        assert above and below, "an RF port must lie between two ground pins"


def test_rf_ports_on_top_metal2(tech):
    labels, _ = top_labels(built(GDS))
    top_metal2 = tech.layer("TopMetal2.text")
    for name in ("RFIN", "RFOUT"):
        assert [layer for text, layer, *_ in labels if text == name] == [top_metal2], name


def spiral_metal(tech, path=None):
    """Each spiral's TopMetal2 inside its marker, by the centre of its marker."""
    layout = kdb.Layout()
    layout.read(str(path or built(GDS)))
    top = layout.cell("lna")
    marker = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer("IND"))))
    metal = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer("TopMetal2"))))
    return [(piece.bbox().center(), metal & kdb.Region(piece), piece.bbox()) for piece in marker.merged().each()]


def test_spirals_one_outer_diameter_apart(tech):
    spirals = spiral_metal(tech)
    assert len(spirals) == len(SPIRALS)
    for (_, first, _), (_, second, _) in itertools.combinations(spirals, 2):
        smaller = min(first.bbox().width(), second.bbox().width())
        close = first.separation_check(second, smaller)
        gap = min((pair.distance() for pair in close.each()), default=None)
        print(f"spirals of {first.bbox().width() * tech.dbu:.1f} and {second.bbox().width() * tech.dbu:.1f} um: "
              f"{'apart by at least ' if gap is None else 'only '}"
              f"{(smaller if gap is None else gap) * tech.dbu:.1f} um")
        assert close.is_empty()


METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def foreign_metal(tech, path):
    """Metal of every cell but the spirals' own that lies inside an IND marker, in um."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell("lna")
    markers = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer("IND")))).merged()
    found = []
    for name in METALS:
        shapes = top.begin_shapes_rec(layout.layer(*tech.layer(name)))
        shapes.unselect_cells("lna_l*")
        inside = kdb.Region(shapes) & markers
        found += [(name, str(piece.bbox().to_dtype(layout.dbu))) for piece in inside.each()]
    return found


def test_no_other_metal_inside_a_spiral_marker(tech):
    found = foreign_metal(tech, built(GDS))
    print("metal of other cells inside a marker:", found or "none")
    assert not found


def test_metal_inside_a_marker_is_seen(tech, tmp_path):
    # a TopMetal2 bar of the top cell planted across Ls's marker
    layout = kdb.Layout()
    layout.read(str(built(GDS)))
    top = layout.cell("lna")
    marker = next(piece.bbox() for piece in kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer("IND")))).merged().each()
                  if piece.bbox().width() < tech.to_dbu(100))
    top.shapes(layout.layer(*tech.layer("TopMetal2"))).insert(kdb.Box(marker.left - 2000, marker.center().y - 1000,
                                                                       marker.left + 2000, marker.center().y + 1000))
    path = tmp_path / "bar.gds"
    layout.write(str(path))
    assert [name for name, _ in foreign_metal(tech, path)] == ["TopMetal2"]


def test_spacing_check_sees_two_spirals_too_close(tech, tmp_path):
    # the spacing test above on two spirals planted half an outer diameter apart
    spiral = two_spirals(tech, tmp_path / "close.gds", 0.0)
    spiral = two_spirals(tech, tmp_path / "close.gds", spiral.outer_diameter / 2)
    (_, first, _), (_, second, _) = spiral_metal(tech, tmp_path / "close.gds")
    assert not first.separation_check(second, first.bbox().width()).is_empty()


def test_mos_parts():
    from vilmar.layout.tech import Tech
    from vilmar.netlist import Instance

    tech = Tech()
    for fingers, shares in ((100, [100]), (101, [51, 50]), (148, [74, 74]), (145, [73, 72]), (201, [67, 67, 67])):
        device = Instance("M9", ["d", "g", "s", "b"], "sg13_lv_nmos",
                          {"w": f"{fingers * 5}u", "l": "0.13u", "ng": str(fingers)})
        drawn = block.mos_parts(tech, device, 2.0)
        print(f"{fingers} fingers drawn in parts of {[part.fingers for part in drawn]}")
        assert [part.fingers for part in drawn] == shares
        assert all(part.finger == pytest.approx(5.0) for part in drawn)
        assert sum(part.w for part in drawn) == pytest.approx(fingers * 5.0)
    for fingers in ("1.5", "0"):
        device = Instance("M9", ["d", "g", "s", "b"], "sg13_lv_nmos", {"w": "5u", "l": "0.13u", "ng": fingers})
        with pytest.raises(LayoutError, match="whole number"):
            block.mos_parts(tech, device, 2.0)


@pytest.mark.parametrize("length, count", [(7.17, 1), (20.0, 1), (20.005, None), (38.42, 2), (118.98, 6)])
def test_resistor_segments(tech, length, count):
    if count is None:
        with pytest.raises(LayoutError, match="segments"):
            block.segments_for(tech, length)
        return
    found = block.segments_for(tech, length)
    print(f"{length} um in {found} segments of {length / found:g} um")
    assert found == count and length / found <= block.RESISTOR_SEGMENT + 1e-9


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("LLs s1 VSS VSS inductor", "* no Ls"), "no instance Ls"),
    (lambda text: text.replace(".ends", "RRextra a VDD rppd w=1e-6 l=5e-6 m=1\n.ends"), "not drawn: RRextra"),
    (lambda text: text.replace("CCfb x fb cap_cmim", "RCfb x fb rppd"), "Cfb in lna is a rppd"),
])
def test_netlist_the_generator_cannot_draw(tech, tmp_path, change, says):
    text = built(NETLIST).read_text()
    changed = change(text)
    assert changed != text
    path = tmp_path / "lna.spice"
    path.write_text(changed)
    with pytest.raises(Exception, match=says):
        block.lna_cell(tech, path)


def test_render_draws_a_picture(tmp_path):
    path = render(built(GDS), tmp_path / "lna.png", cell="lna", width=300)
    data = path.read_bytes()
    print(f"{path.name}: {len(data)} bytes")
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) > 1000


@pytest.mark.parametrize("name, content", [("missing", None), ("garbled", b"\x00not a gds" * 100)])
def test_render_refuses_a_bad_layout(tmp_path, name, content):
    path = tmp_path / f"{name}.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(LayoutError):
        render(path, tmp_path / "out.png", cell="lna")


def test_render_refuses_an_unknown_cell(tmp_path):
    with pytest.raises(LayoutError, match="no cell nokit"):
        render(built(GDS), tmp_path / "out.png", cell="nokit")
