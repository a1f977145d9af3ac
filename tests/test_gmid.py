"""gm/ID tables and their lookup"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from vilmar import gmid, raw
from vilmar.gmid import Table, TableError, greatest, least
from vilmar.kit import Kit
from vilmar.spice import run_deck

BUILT = Path("build/gmid")


# a small table whose figures follow known formulas
def synthetic(path, ft_rises=True):
    lengths = np.array([0.13, 0.5, 2.0])
    vds = np.array([0.2, 0.6, 1.2])
    vsb = np.array([0.0, 0.3])
    vgs = np.round(np.arange(121) * 0.01, 6)
    grid = np.meshgrid(lengths, vds, vsb, vgs, indexing="ij")
    length, drain, bulk, gate = grid
    vth = 0.4 + 0.1 * bulk + 0.02 * length
    # smooth weak-to-strong inversion, 2 n UT ln(1 + exp(x / 2 n UT)) squared
    overdrive = 2 * 1.3 * 0.02585 * np.log1p(np.exp((gate - vth) / (2 * 1.3 * 0.02585)))
    current = 1e-4 / length * overdrive ** 2 * (1 + 0.1 * drain)
    figures = {
        "id": current,
        "gm": np.gradient(current, vgs, axis=3),
        "gds": 0.1 * current / (1 + 0.1 * drain),
        "gmb": 0.2 * np.gradient(current, vgs, axis=3),
        "vth": vth,
        "vdsat": 0.05 + 0.5 * overdrive,
        "cgg": 1e-15 * (1 + length) * np.ones_like(gate),
        "cgs": 0.7e-15 * (1 + length) * np.ones_like(gate),
        "cgd": 0.3e-15 * np.ones_like(gate),
        "gamma": 0.7 + 0.1 * gate,
    }
    figures["ft"] = figures["gm"] / (2 * math.pi * figures["cgg"])
    if not ft_rises:
        figures["ft"] = figures["ft"][..., ::-1].copy()
    np.savez(path, device="sg13_lv_nmos", corner="tt", kit="test table", length_um=lengths, vgs=vgs, vds=vds,
             vsb=vsb, **figures)
    return Path(path)


@pytest.fixture
def table(tmp_path):
    return Table(synthetic(tmp_path / "sg13_lv_nmos_tt.npz"))


def test_lookup_on_grid_gives_the_stored_value(table):
    print("lookup at a grid point")
    stored = table.figures["id"][1, 1, 0, 60]
    assert table.lookup("ID_W", L=0.5, VDS=0.6, VGS=0.6) == pytest.approx(stored, rel=1e-12)


def test_lookup_between_grid_lines_is_linear(table):
    print("lookup halfway between two lengths and two VGS steps")
    corners = table.figures["gm"][0:2, 1, 0, 60:62]
    expected = corners.mean()
    got = table.lookup("GM_W", L=(0.13 + 0.5) / 2, VDS=0.6, VGS=0.605)
    assert got == pytest.approx(expected, rel=1e-9)


def test_lookup_by_gm_id_and_by_density_agree_with_vgs(table):
    print("lookup by gm/ID and by ID/W back to the VGS they came from")
    ratio = table.lookup("GM_ID", L=0.13, VDS=0.6, VGS=0.7)
    density = table.lookup("ID_W", L=0.13, VDS=0.6, VGS=0.7)
    assert table.lookup("VGS", L=0.13, VDS=0.6, GM_ID=ratio) == pytest.approx(0.7, abs=1e-3)
    assert table.lookup("VGS", L=0.13, VDS=0.6, ID_W=density) == pytest.approx(0.7, abs=1e-3)
    assert table.lookup("ID_W", L=0.13, VDS=0.6, GM_ID=ratio) == pytest.approx(density, rel=1e-2)


@pytest.mark.parametrize("axis, low, high", [("L", 0.13, 2.0), ("VDS", 0.2, 1.2), ("VSB", 0.0, 0.3),
                                             ("VGS", 0.0, 1.2)])
def test_a_point_just_past_each_grid_edge_is_refused(table, axis, low, high):
    print(f"{axis} just past {low} and {high}")
    bias = {"L": 0.5, "VDS": 0.6, "VSB": 0.0, "VGS": 0.6}
    for value in (low, high):
        table.lookup("GM_W", **dict(bias, **{axis: value}))
    for value in (low - 1e-3, high + 1e-3):
        with pytest.raises(TableError, match=f"{axis} .* outside"):
            table.lookup("GM_W", **dict(bias, **{axis: value}))


def test_gm_id_and_density_outside_their_branch_are_refused(table):
    print("gm/ID above the peak and below the least, ID/W above the greatest")
    ratio = table.curve("GM_ID", 0.5, 0.6)
    with pytest.raises(TableError, match="gm/ID .* outside"):
        table.lookup("ID_W", L=0.5, VDS=0.6, GM_ID=float(np.nanmax(ratio)) * 1.001)
    with pytest.raises(TableError, match="gm/ID .* outside"):
        table.lookup("ID_W", L=0.5, VDS=0.6, GM_ID=float(ratio[-1]) * 0.999)
    density = table.curve("ID_W", 0.5, 0.6)
    with pytest.raises(TableError, match="ID/W .* outside"):
        table.lookup("GM_ID", L=0.5, VDS=0.6, ID_W=float(density[-1]) * 1.001)


def test_one_bias_input_only(table):
    print("VGS and gm/ID given together")
    with pytest.raises(TableError, match="exactly one"):
        table.lookup("FT", L=0.5, VDS=0.6, VGS=0.6, GM_ID=10)
    with pytest.raises(TableError, match="exactly one"):
        table.lookup("FT", L=0.5, VDS=0.6)


def test_unknown_figure_device_and_corner(table, tmp_path):
    print("unknown figure, device and corner")
    with pytest.raises(TableError, match="unknown figure"):
        table.lookup("BETA", L=0.5, VDS=0.6, VGS=0.6)
    with pytest.raises(TableError, match="unknown device"):
        gmid.load("nokit_nmos", "tt", tmp_path)
    with pytest.raises(TableError, match="no tables at corner"):
        gmid.load("sg13_lv_nmos", "nokit", tmp_path)


def test_missing_table_fails(tmp_path):
    print("a table that was never built")
    with pytest.raises(TableError, match="no table"):
        gmid.load("sg13_lv_nmos", "tt", tmp_path)


def test_garbled_tables_fail(tmp_path):
    print("bytes that are no npz, a missing figure, a NaN, a wrong shape, a shuffled axis, another corner")
    path = tmp_path / "sg13_lv_nmos_tt.npz"
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match="cannot be read"):
        Table(path)
    good = dict(np.load(synthetic(tmp_path / "good.npz")))
    cases = {
        "no gamma": ({key: value for key, value in good.items() if key != "gamma"}, "has no gamma"),
        "nan": (dict(good, gm=np.where(good["vgs"] > 0.5, np.nan, good["gm"])), "NaN"),
        "shape": (dict(good, cgg=good["cgg"][:, :, :, :-1]), "shaped"),
        "axis": (dict(good, vds=good["vds"][::-1]), "garbled vds"),
    }
    for name, (content, message) in cases.items():
        np.savez(path, **content)
        with pytest.raises(TableError, match=message):
            Table(path)
    np.savez(path, **dict(good, corner="slow"))
    with pytest.raises(TableError, match="holds sg13_lv_nmos at slow"):
        gmid.load("sg13_lv_nmos", "tt", tmp_path)


def test_greatest_and_least_in_both_orders():
    print("greatest and least of unequal values, rising and falling")
    rising = [1.0, 2.0, 5.0]
    assert greatest(rising) == 2 and greatest(rising[::-1]) == 0
    assert least(rising) == 0 and least(rising[::-1]) == 2
    assert greatest([3.0, np.nan, 1.0]) == 0
    with pytest.raises(TableError):
        greatest([np.nan, np.nan])


def test_peak_ft_in_both_orders(tmp_path):
    print("gm/ID at the peak fT with fT rising and falling along VGS")
    rising = Table(synthetic(tmp_path / "rising.npz"))
    falling = Table(synthetic(tmp_path / "falling.npz", ft_rises=False))
    vgs_rising, _ = rising.peak("FT", 0.5, 0.6)
    vgs_falling, _ = falling.peak("FT", 0.5, 0.6)
    assert vgs_rising > 1.0 and vgs_falling < 0.2
    assert rising.gm_id_at_peak_ft(0.5, 0.6) == pytest.approx(rising.lookup("GM_ID", 0.5, 0.6, VGS=vgs_rising))
    assert falling.gm_id_at_peak_ft(0.5, 0.6) == pytest.approx(falling.lookup("GM_ID", 0.5, 0.6, VGS=vgs_falling))


def test_run_output_with_a_missing_step_fails():
    print("a sweep whose raw file lost its last step")
    run = gmid.Run("sg13_lv_nmos", "tt", 0.13)
    plots = [raw.Plot("Operating Point", False, 1)] * (3 * gmid.VGS_POINTS - 3)
    with pytest.raises(TableError, match="plots, not"):
        run.figures(plots)


def test_run_output_out_of_order_fails():
    print("a sweep whose plots come in the wrong order")
    run = gmid.Run("sg13_lv_nmos", "tt", 0.13)
    plots = [raw.Plot("AC Analysis", True, 1)] * (3 * gmid.VGS_POINTS)
    with pytest.raises(TableError, match="wrote the plots"):
        run.figures(plots)


def test_deck_drives_one_terminal_per_copy():
    print("the pmos deck biases every node negative and drives gate, drain and source copies")
    deck = gmid.Run("sg13_lv_pmos", "slow", 0.5).deck()
    assert ".lib cornerMOSlv.lib mos_ss" in deck and ".temp 85" in deck
    assert "vdrain4 drain4 0 -1.2" in deck and "vbulk1 bulk1 0 0.3" in deck
    assert "xs2_1 drain2 gs2_1 sourceac bulk1 sg13_lv_pmos w=10u l=0.5u ng=2" in deck
    assert "let vgate = -1 * step * 0.01" in deck
    assert "set num_threads=1" in deck


# the built tables against a direct simulation
def built(device, corner="tt"):
    path = gmid.table_path(device, corner, BUILT)
    assert path.exists(), f"{path} is not built; run make tables"
    return gmid.load(device, corner, BUILT)


DIRECT = """* one {device} at one bias
.lib cornerMOSlv.lib mos_tt
vd d 0 {vd}
vid d dm 0
vg g 0 {vg} ac 1
vig g gi 0
vb b 0 {vb}
xm dm gi 0 b {device} w=10u l={length}u ng=2
.control
set num_threads=1
op
let gm = @n.xm.n{device}[gm]
print i(vid) gm
ac lin 1 1e9 1e9
let cgg = imag(i(vig)) / (2 * pi * 1e9)
print cgg
.endc
.end
"""


@pytest.mark.parametrize("device, sign, length, vgs, vds, vsb", [
    ("sg13_lv_nmos", 1, 0.13, 0.555, 0.6, 0.0),
    ("sg13_lv_pmos", -1, 0.36, 0.675, 0.9, 0.3),
])
def test_lookup_against_a_direct_operating_point_and_ac_run(tmp_path, device, sign, length, vgs, vds, vsb):
    print(f"{device} L {length} VGS {vgs} VDS {vds} VSB {vsb}: table against op and a 1 GHz ac run")
    table = built(device)
    deck = DIRECT.format(device=device, vd=sign * vds, vg=sign * vgs, vb=-sign * vsb, length=length)
    values = run_deck(deck, tmp_path, Kit())
    current = sign * values["i(vid)"] / 10
    gm = values["gm"] / 10
    cgg = values["cgg"] / 10
    ft = gm / (2 * math.pi * cgg)
    looked = {name: table.lookup(name, L=length, VDS=vds, VSB=vsb, VGS=vgs) for name in ("ID_W", "GM_W", "CGG_W", "FT")}
    print(f"  ID/W {looked['ID_W']:.4e} vs {current:.4e}, gm/W {looked['GM_W']:.4e} vs {gm:.4e}, "
          f"Cgg/W {looked['CGG_W']:.4e} vs {cgg:.4e}, fT {looked['FT']:.4e} vs {ft:.4e}")
    assert looked["ID_W"] == pytest.approx(current, rel=0.01)
    assert looked["GM_W"] == pytest.approx(gm, rel=0.01)
    assert looked["CGG_W"] == pytest.approx(cgg, rel=0.03)
    assert looked["FT"] == pytest.approx(ft, rel=0.03)


def test_gamma_against_a_hand_calculation_from_the_same_noise_run():
    print("gamma of sg13_lv_nmos at tt, L 0.13, VGS 0.6, VDS 0.6, VSB 0 from the sweep's own raw file")
    table = built("sg13_lv_nmos")
    sweep = BUILT / "runs" / "sg13_lv_nmos_tt_L0.13" / "sweep.raw"
    assert sweep.exists(), f"{sweep} is not built; run make tables"
    text = sweep.read_text()
    # step 60 is VGS 0.6 V, the 61st op, ac and noise plots; the drain at 0.6 V is index 2, VSB 0 is index 0
    plots = text.split("Title: ")[1:]
    op, noise = plots[3 * 60], plots[3 * 60 + 2]
    assert "Operating Point" in op and "Noise Spectral" in noise

    def value(plot, name):
        names = re.findall(r"^\t(\d+)\t(\S+)\t", plot, re.M)
        index = [int(i) for i, found in names if found == name][0]
        values = plot.split("Values:\n", 1)[1].split()
        return float(values[1 + index].split(",")[0])

    assert value(op, "vgs") == pytest.approx(0.6)
    gm = value(op, "gm2_0")
    density = value(noise, "onoise_n.xg2_0.nsg13_lv_nmos_idid")
    # the drain noise flows through a 1 ohm transresistance, so V/rtHz reads as A/rtHz
    kelvin = 27 + 273.15
    hand = density ** 2 / (4 * 1.380649e-23 * kelvin * gm)
    looked = table.lookup("GAMMA", L=0.13, VDS=0.6, VSB=0.0, VGS=0.6)
    print(f"  S_id {density ** 2:.4e} A^2/Hz, gm {gm:.4e} S, gamma by hand {hand:.4f}, table {looked:.4f}")
    assert looked == pytest.approx(hand, rel=1e-6)
    assert 0.4 < hand < 1.5


def test_long_channel_gamma_is_near_two_thirds():
    print("gamma of a 2 um nmos in strong inversion and saturation, 2/3 times a slope factor near 1.2")
    gamma = built("sg13_lv_nmos").lookup("GAMMA", L=2.0, VDS=1.2, VSB=0.0, VGS=0.8)
    print(f"  gamma {gamma:.3f}")
    assert 0.6 < gamma < 1.0


def test_every_table_is_built_with_the_grid():
    print("ten tables, each with the grid and the kit version")
    for device in gmid.DEVICES:
        for corner in gmid.TABLE_CORNERS:
            table = built(device, corner)
            assert list(table.lengths) == list(gmid.LENGTHS)
            assert list(table.axes[1]) == list(gmid.VDS) and list(table.axes[2]) == list(gmid.VSB)
            assert len(table.axes[3]) == 121 and table.axes[3][-1] == pytest.approx(1.2)
            assert table.kit.startswith("ihp-sg13g2") and "sha256" in table.kit
            assert np.all(table.figures["cgg"] > 0) and np.all(table.figures["id"] > 0)
