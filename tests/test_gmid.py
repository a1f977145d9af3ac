"""gm/ID tables and their lookup"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from vilmar import gmid, raw
from vilmar.gmid import Table, TableError, greatest, least
from vilmar.kit import CORNERS, Kit, mos_corner
from vilmar.spice import run_deck

BUILT = Path("build/gmid")


# a small table whose figures follow known formulas
def synthetic(path, ft_rises=True, corner="tt"):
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
        "cdd": 0.5e-15 / (1 + 0.5 * drain) ** 0.5 * np.ones_like(gate),
        "css": 0.9e-15 * np.ones_like(gate),
        "cds": 0.05e-15 * np.ones_like(gate),
        "cdg": 0.6e-15 * np.ones_like(gate),
        "csg": 0.5e-15 * np.ones_like(gate),
        "csd": 0.06e-15 * np.ones_like(gate),
        "gamma": 0.7 + 0.1 * gate,
    }
    figures["ft"] = figures["gm"] / (2 * math.pi * figures["cgg"])
    if not ft_rises:
        figures["ft"] = figures["ft"][..., ::-1].copy()
    np.savez(path, device="sg13_lv_nmos", corner=corner, kit="test table", length_um=lengths, vgs=vgs, vds=vds,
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


def test_a_gm_id_spike_in_deep_weak_inversion_leaves_strong_inversion_to_look_up(tmp_path):
    print("a leakage that crosses zero at VGS 0.1 V and a wiggle on the plateau: gm/ID 10 looks up as before")
    clean = Table(synthetic(tmp_path / "clean.npz"))
    content = dict(np.load(tmp_path / "clean.npz"))
    current, gm = content["id"].copy(), content["gm"].copy()
    current[..., 10] = 1e-18
    gm[..., 10] = 1e-12
    gm[..., 25] = gm[..., 25] * 0.9
    np.savez(tmp_path / "spiked.npz", **dict(content, id=current, gm=gm))
    spiked = Table(tmp_path / "spiked.npz")
    ratio = spiked.curve("GM_ID", 0.5, 0.6)
    assert greatest(ratio) == 10 and ratio[10] > 1e5
    expected = clean.lookup("VGS", L=0.5, VDS=0.6, GM_ID=10)
    assert spiked.lookup("VGS", L=0.5, VDS=0.6, GM_ID=10) == pytest.approx(expected, abs=1e-12)
    # the branch starts above the dip, so the spike and the plateau below the dip are refused
    assert spiked.lookup("VGS", L=0.5, VDS=0.6, GM_ID=float(ratio[26]) * 0.999) > 0.26
    with pytest.raises(TableError, match="gm/ID .* outside"):
        spiked.lookup("VGS", L=0.5, VDS=0.6, GM_ID=float(ratio[26]) * 1.001)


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


def test_every_corner_of_the_kit_loads_the_table_of_its_mos_corner(tmp_path):
    print("ss_bcs loads slow's table and ff_wcs fast's; each table corner loads its own")
    for name in gmid.TABLE_CORNERS:
        synthetic(gmid.table_path("sg13_lv_nmos", name, tmp_path), corner=name)
    slow = gmid.load("sg13_lv_nmos", "slow", tmp_path)
    fast = gmid.load("sg13_lv_nmos", "fast", tmp_path)
    assert slow.corner == "slow" and fast.corner == "fast"
    assert gmid.load("sg13_lv_nmos", "ss_bcs", tmp_path) is slow
    assert gmid.load("sg13_lv_nmos", "ff_wcs", tmp_path) is fast
    for name in CORNERS:
        held = gmid.load("sg13_lv_nmos", name, tmp_path).corner
        assert held == mos_corner(name) and held in gmid.TABLE_CORNERS
        assert (CORNERS[held].mos, CORNERS[held].temp) == (CORNERS[name].mos, CORNERS[name].temp)
    assert [mos_corner(name) for name in ("ss_bcs", "ff_wcs")] == ["slow", "fast"]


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
        "no cdd": ({key: value for key, value in good.items() if key != "cdd"}, "has no cdd.*build it again"),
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


def test_a_table_without_cdd_fails_through_load(tmp_path):
    print("a table of the earlier layout, without cdd, is refused by name")
    good = dict(np.load(synthetic(tmp_path / "good.npz")))
    np.savez(gmid.table_path("sg13_lv_nmos", "tt", tmp_path), **{key: value for key, value in good.items()
                                                                  if key != "cdd"})
    with pytest.raises(TableError, match="has no cdd"):
        gmid.load("sg13_lv_nmos", "tt", tmp_path)


def test_run_output_with_a_missing_step_fails():
    print("a sweep whose raw file lost its last step")
    run = gmid.Run("sg13_lv_nmos", "tt", 0.13, 0.0)
    plots = [raw.Plot("Operating Point", False, 1)] * (3 * gmid.VGS_POINTS - 3)
    with pytest.raises(TableError, match="plots, not"):
        run.figures(plots)


def test_run_output_out_of_order_fails():
    print("a sweep whose plots come in the wrong order")
    run = gmid.Run("sg13_lv_nmos", "tt", 0.13, 0.0)
    plots = [raw.Plot("AC Analysis", True, 1)] * (3 * gmid.VGS_POINTS)
    with pytest.raises(TableError, match="wrote the plots"):
        run.figures(plots)


def test_deck_drives_one_terminal_per_copy():
    print("the pmos deck biases every node negative and drives gate, drain and source copies at one VSB")
    run = gmid.Run("sg13_lv_pmos", "slow", 0.5, 0.25)
    deck = run.deck()
    last = len(gmid.VDS) - 1
    assert run.name == "sg13_lv_pmos_slow_L0.5_VSB0.25"
    assert ".lib cornerMOSlv.lib mos_ss" in deck and ".temp 85" in deck
    assert f"vdrain{last} drain{last} 0 -1.2" in deck and "vbulk bulk 0 0.25" in deck
    assert "vdrain3 drain3 0 -0.25" in deck and deck.count("vbulk") == 1
    assert "xs2 sd2 gs2 ss2 bulk sg13_lv_pmos w=100u l=0.5u ng=20" in deck
    # every terminal but the bulk of each copy has a 0 V source of its own
    assert "vdd2 drainac2 dd2 0" in deck and "xd2 dd2 gd2 sdd2 bulk sg13_lv_pmos w=100u l=0.5u ng=20" in deck
    assert "xg2 dg2 gg2 sg2 bulk sg13_lv_pmos w=100u l=0.5u ng=20" in deck
    assert "i(vdd2)" in deck.split("ac lin")[1].split("\n")[1]
    assert "let vgate = -1 * step * 0.01" in deck
    assert "set num_threads=1" in deck


def test_one_run_a_device_corner_length_and_vsb_each_in_a_folder_of_its_own():
    print("the runs of the grid and their folder names")
    planned = gmid.runs()
    assert len(planned) == len(gmid.DEVICES) * len(gmid.TABLE_CORNERS) * len(gmid.LENGTHS) * len(gmid.VSB)
    assert len({run.name for run in planned}) == len(planned)
    assert {run.vsb for run in planned} == set(gmid.VSB)


def test_the_grid_is_fine_where_the_lna_sits():
    print("VDS in 50 mV steps from 0.1 to 0.5 V, VGS in 10 mV steps, L 0.13 um kept")
    fine = [vds for vds in gmid.VDS if vds <= 0.5]
    assert fine[0] == 0.1 and np.allclose(np.diff(fine), 0.05) and fine[-1] == 0.5
    assert list(gmid.VDS[len(fine):]) == [0.6, 0.8, 1.0, 1.2]
    assert list(gmid.VSB) == [0.0, 0.25, 0.5, 0.75]
    assert 0.13 in gmid.LENGTHS and 0.5 in gmid.LENGTHS and 1.0 in gmid.LENGTHS
    assert np.allclose(np.diff(gmid.vgs_grid()), 0.01) and gmid.vgs_grid()[-1] == pytest.approx(1.2)


# the built tables against a direct simulation
def built(device, corner="tt"):
    path = gmid.table_path(device, mos_corner(corner), BUILT)
    assert path.exists(), f"{path} is not built; run make tables"
    return gmid.load(device, corner, BUILT)


DIRECT = """* one {device} at one bias
.lib cornerMOSlv.lib mos_tt
vd d 0 {vd}
vid d dm 0
vg g 0 {vg} ac 1
vig g gi 0
vb b 0 {vb}
xm dm gi 0 b {device} w=100u l={length}u ng=20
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
    ("sg13_lv_pmos", -1, 0.24, 0.675, 0.8, 0.25),
])
def test_lookup_against_a_direct_operating_point_and_ac_run(tmp_path, device, sign, length, vgs, vds, vsb):
    print(f"{device} L {length} VGS {vgs} VDS {vds} VSB {vsb}: table against op and a 1 GHz ac run")
    table = built(device)
    deck = DIRECT.format(device=device, vd=sign * vds, vg=sign * vgs, vb=-sign * vsb, length=length)
    values = run_deck(deck, tmp_path, Kit())
    current = sign * values["i(vid)"] / 100
    gm = values["gm"] / 100
    cgg = values["cgg"] / 100
    ft = gm / (2 * math.pi * cgg)
    looked = {name: table.lookup(name, L=length, VDS=vds, VSB=vsb, VGS=vgs) for name in ("ID_W", "GM_W", "CGG_W", "FT")}
    print(f"  ID/W {looked['ID_W']:.4e} vs {current:.4e}, gm/W {looked['GM_W']:.4e} vs {gm:.4e}, "
          f"Cgg/W {looked['CGG_W']:.4e} vs {cgg:.4e}, fT {looked['FT']:.4e} vs {ft:.4e}")
    assert looked["ID_W"] == pytest.approx(current, rel=0.01)
    assert looked["GM_W"] == pytest.approx(gm, rel=0.01)
    assert looked["CGG_W"] == pytest.approx(cgg, rel=0.03)
    assert looked["FT"] == pytest.approx(ft, rel=0.03)


DIRECT_OP = """* one {device} at one bias, operating point
.lib cornerMOSlv.lib mos_tt
vd d 0 {vd}
vid d dm 0
vg g 0 {vg}
vb b 0 {vb}
xm dm g 0 b {device} w=100u l={length}u ng=20
.control
set num_threads=1
op
let gds = @n.xm.n{device}[gds]
print i(vid) gds
.endc
.end
"""


@pytest.mark.parametrize("device, sign, length, vgs", [
    ("sg13_lv_nmos", 1, 0.13, 0.5),
    ("sg13_lv_pmos", -1, 0.13, 0.55),
])
def test_id_and_gds_on_the_fine_vds_grid_against_a_direct_operating_point(tmp_path, device, sign, length, vgs):
    print(f"{device} L {length} VGS {vgs} VDS 0.25 VSB 0.25: ID/W and gds/W against op")
    table = built(device)
    deck = DIRECT_OP.format(device=device, vd=sign * 0.25, vg=sign * vgs, vb=-sign * 0.25, length=length)
    values = run_deck(deck, tmp_path, Kit())
    current = sign * values["i(vid)"] / 100
    gds = values["gds"] / 100
    looked = {name: table.lookup(name, L=length, VDS=0.25, VSB=0.25, VGS=vgs) for name in ("ID_W", "GDS_W")}
    print(f"  ID/W {looked['ID_W']:.4e} vs {current:.4e}, gds/W {looked['GDS_W']:.4e} vs {gds:.4e}")
    assert current > 0 and gds > 0
    assert looked["ID_W"] == pytest.approx(current, rel=0.01)
    assert looked["GDS_W"] == pytest.approx(gds, rel=0.01)


DIRECT_DRAIN = """* one {device} at one bias, the drain driven
.lib cornerMOSlv.lib mos_tt
vd d 0 {vd} ac 1
vid d dm 0
vg g 0 {vg}
vb b 0 {vb}
xm dm g 0 b {device} w=100u l={length}u ng=20
.control
set num_threads=1
ac lin 1 1e9 1e9
let cdd = imag(i(vid)) / (2 * pi * 1e9)
print cdd
.endc
.end
"""


@pytest.mark.parametrize("device, sign, length, vgs, vds, vsb", [
    ("sg13_lv_nmos", 1, 0.13, 0.555, 0.3, 0.0),
    ("sg13_lv_pmos", -1, 0.5, 0.6, 0.6, 0.25),
])
def test_cdd_against_a_direct_ac_run_with_the_drain_driven(tmp_path, device, sign, length, vgs, vds, vsb):
    print(f"{device} L {length} VGS {vgs} VDS {vds} VSB {vsb}: Cdd/W against a 1 GHz ac run of one device")
    table = built(device)
    deck = DIRECT_DRAIN.format(device=device, vd=sign * vds, vg=sign * vgs, vb=-sign * vsb, length=length)
    cdd = run_deck(deck, tmp_path, Kit())["cdd"] / 100
    looked = table.lookup("CDD_W", L=length, VDS=vds, VSB=vsb, VGS=vgs)
    cgd = table.lookup("CGD_W", L=length, VDS=vds, VSB=vsb, VGS=vgs)
    print(f"  Cdd/W {looked:.4e} vs {cdd:.4e}, Cgd/W {cgd:.4e}")
    assert cdd > 0
    assert looked == pytest.approx(cdd, rel=0.03)
    # the drain's own capacitance holds Cgd and the drain junction
    assert looked > cgd


def test_a_lookup_just_outside_the_vds_range_fails():
    print("VDS 0.1 and 1.2 V look up, 0.099 and 1.201 V do not")
    table = built("sg13_lv_nmos")
    for vds in (0.1, 1.2):
        table.lookup("CDD_W", L=0.13, VDS=vds, VGS=0.6)
    for vds in (0.099, 1.201):
        with pytest.raises(TableError, match="VDS .* outside the table's 0.1 to 1.2"):
            table.lookup("CDD_W", L=0.13, VDS=vds, VGS=0.6)


def test_built_tables_of_the_crossings_are_those_of_their_mos_corner():
    print("ss_bcs reads the built slow table and ff_wcs the fast one")
    assert built("sg13_lv_nmos", "ss_bcs") is built("sg13_lv_nmos", "slow")
    assert built("sg13_lv_pmos", "ff_wcs") is built("sg13_lv_pmos", "fast")
    assert built("sg13_lv_pmos", "ff_wcs").corner == "fast"


def test_gamma_against_a_hand_calculation_from_the_same_noise_run():
    print("gamma of sg13_lv_nmos at tt, L 0.13, VGS 0.6, VDS 0.6, VSB 0 from the sweep's own raw file")
    table = built("sg13_lv_nmos")
    sweep = BUILT / "runs" / "sg13_lv_nmos_tt_L0.13_VSB0" / "sweep.raw"
    assert sweep.exists(), f"{sweep} is not built; run make tables"
    text = sweep.read_text()
    # step 60 is VGS 0.6 V, the 61st op, ac and noise plots; the run holds VSB 0 only
    drain = gmid.VDS.index(0.6)
    plots = text.split("Title: ")[1:]
    op, noise = plots[3 * 60], plots[3 * 60 + 2]
    assert "Operating Point" in op and "Noise Spectral" in noise

    def value(plot, name):
        names = re.findall(r"^\t(\d+)\t(\S+)\t", plot, re.M)
        index = [int(i) for i, found in names if found == name][0]
        values = plot.split("Values:\n", 1)[1].split()
        return float(values[1 + index].split(",")[0])

    assert value(op, "vgs") == pytest.approx(0.6)
    gm = value(op, f"gm{drain}")
    density = value(noise, f"onoise_n.xg{drain}.nsg13_lv_nmos_idid")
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
            assert np.all(table.figures["cgg"] > 0) and np.all(table.figures["cdd"] > 0)
            # below VGS 0.2 V a leakage near 1e-16 A/um can outweigh the channel (pmos at ss_cold, VSB 0.75 V)
            density = table.figures["id"]
            assert np.all(density[..., table.axes[3] >= 0.2] > 0) and np.all(density > -1e-15)


DIRECT_SOURCE = """* one {device} at one bias, the source driven
.lib cornerMOSlv.lib mos_tt
vs s 0 0 ac 1
vis s sm 0
vd d 0 {vd}
vid d dm 0
vg g 0 {vg}
vb b 0 {vb}
xm dm g sm b {device} w=100u l={length}u ng=20
.control
set num_threads=1
ac lin 1 1e9 1e9
let css = imag(i(vis)) / (2 * pi * 1e9)
let cds = -imag(i(vid)) / (2 * pi * 1e9)
print css
print cds
.endc
.end
"""


@pytest.mark.parametrize("device, sign, length, vgs, vds, vsb", [
    ("sg13_lv_nmos", 1, 0.13, 0.555, 0.3, 0.0),
    ("sg13_lv_nmos", 1, 0.13, 0.6, 0.5, 0.5),
])
def test_css_and_cds_against_a_direct_ac_run_with_the_source_driven(tmp_path, device, sign, length, vgs, vds, vsb):
    print(f"{device} L {length} VGS {vgs} VDS {vds} VSB {vsb}: Css/W and Cds/W against a 1 GHz ac run")
    table = built(device)
    deck = DIRECT_SOURCE.format(device=device, vd=sign * (vds + vsb), vg=sign * (vgs + vsb), vb=0, length=length)
    deck = deck.replace("vs s 0 0 ac 1", f"vs s 0 {sign * vsb:g} ac 1")
    values = run_deck(deck, tmp_path, Kit())
    css, cds = values["css"] / 100, values["cds"] / 100
    looked = {name: table.lookup(name, L=length, VDS=vds, VSB=vsb, VGS=vgs) for name in ("CSS_W", "CDS_W", "CGS_W")}
    print(f"  Css/W {looked['CSS_W']:.4e} vs {css:.4e}, Cds/W {looked['CDS_W']:.4e} vs {cds:.4e}, "
          f"Cgs/W {looked['CGS_W']:.4e}")
    assert css > 0
    assert looked["CSS_W"] == pytest.approx(css, rel=0.03)
    assert looked["CDS_W"] == pytest.approx(cds, rel=0.05, abs=2e-18)
    # the source's own capacitance holds Cgs and the source junction
    assert looked["CSS_W"] > looked["CGS_W"]


DIRECT_TRANS = """* one {device} at one bias, the gate and then the drain driven
.lib cornerMOSlv.lib mos_tt
vg g 0 {vg} ac 1
vd d 0 {vd}
vid d dm 0
vis 0 sm 0
vb b 0 {vb}
xm dm g sm b {device} w=100u l={length}u ng=20
vg2 g2 0 {vg}
vd2 d2 0 {vd} ac 1
vis2 0 sm2 0
xm2 d2 g2 sm2 b {device} w=100u l={length}u ng=20
.control
set num_threads=1
ac lin 1 1e9 1e9
let cdg = -imag(i(vid)) / (2 * pi * 1e9)
let csg = -imag(i(vis)) / (2 * pi * 1e9)
let csd = -imag(i(vis2)) / (2 * pi * 1e9)
print cdg
print csg
print csd
.endc
.end
"""


def test_transcapacitances_against_a_direct_ac_run(tmp_path):
    print("nmos L 0.13 VGS 0.6 VDS 0.3: Cdg/W and Csg/W with the gate driven, Csd/W with the drain driven")
    table = built("sg13_lv_nmos")
    deck = DIRECT_TRANS.format(device="sg13_lv_nmos", vd=0.3, vg=0.6, vb=0, length=0.13)
    values = run_deck(deck, tmp_path, Kit())
    direct = {name: values[name] / 100 for name in ("cdg", "csg", "csd")}
    looked = {name: table.lookup(f"{name.upper()}_W", L=0.13, VDS=0.3, VSB=0, VGS=0.6) for name in direct}
    for name in direct:
        print(f"  {name}/W {looked[name]:.4e} vs {direct[name]:.4e}")
        assert looked[name] == pytest.approx(direct[name], rel=0.03, abs=2e-18)
    # in saturation the drain answers a driven gate more than the gate answers a driven drain
    assert looked["cdg"] > table.lookup("CGD_W", L=0.13, VDS=0.3, VSB=0, VGS=0.6)
