"""VDD to VSS capacitor trial"""

import pytest

from vilmar.lna.decap import CAPACITOR, MIDDLE, RESISTOR, DecapError, keep, with_capacitor
from vilmar.lna.leads import LeadsError
from vilmar.lna.leads_report import Row, cells_of

RETURNS = """* returns netlist of a few devices
.subckt lna RFIN RFOUT IBIAS VDD VSS VSS_IN VSS_OUT
X1 o g3 z ground_m2 sg13_lv_nmos w=10u l=0.13u ng=2
X2 g3 ground_cdec cap_cmim l=20u w=20u
X3 VDD g3 VSS rppd l=7u w=1u
Lground3 ground_m2 ground3_middle 3e-11
Rground3 ground3_middle VSS_IN 0.1
Lground12 ground_cdec ground12_middle 9e-12
Rground12 ground12_middle VSS_OUT 0.05
.ends
"""

LEADS = """* leads netlist of a few devices
.subckt lna RFIN RFOUT IBIAS VDD VSS
X1 o g3 z VSS sg13_lv_nmos w=10u l=0.13u ng=2
X2 g3 VSS cap_cmim l=20u w=20u
X3 VDD g3 VSS rppd l=7u w=1u
.ends
"""

S21 = Row("s21", "sp.s21_min_db", "min", 12.0, "dB", False)
MU = Row("mu", "sp.mu_min", "min", 1.001, "", False)


def added(before, after):
    """Lines of after that before lacks, with before's lines all kept in order."""
    old, new = before.splitlines(), after.splitlines()
    assert [line for line in new if line in old] == old
    return [line for line in new if line not in old]


@pytest.mark.parametrize("returns, text, ground", [(True, RETURNS, "ground_m2"), (False, LEADS, "VSS")])
def test_variant_adds_exactly_the_capacitor_and_resistor(tmp_path, returns, text, ground):
    netlist = tmp_path / "lna.spice"
    netlist.write_text(text)
    base = cells_of(netlist, "trial", returns)
    for ohms in (0.0, 3.0):
        print(f"{'returns' if returns else 'leads'} netlist, 36.46 um across VDD and {ground} behind {ohms:g} ohm")
        lines = added(base, with_capacitor(netlist, returns, "VDD", ground, 36.46, ohms, "trial"))
        if ohms:
            assert lines == [f"{CAPACITOR} {MIDDLE} {ground} cap_cmim w=36.46u l=36.46u m=1",
                             f"{RESISTOR} VDD {MIDDLE} 3"]
        else:
            assert lines == [f"{CAPACITOR} VDD {ground} cap_cmim w=36.46u l=36.46u m=1"]
        variant = with_capacitor(netlist, returns, "VDD", ground, 36.46, ohms, "trial").splitlines()
        assert variant.index(lines[-1]) < variant.index(".ends")


@pytest.mark.parametrize("order", [(S21, MU), (MU, S21)])
def test_variant_that_helps_one_row_and_worsens_another_is_not_kept(order):
    base = {("s21", "tt", "90u"): 12.5, ("mu", "tt", "90u"): 1.02}
    helps_s21 = {("s21", "tt", "90u"): 13.0, ("mu", "tt", "90u"): 1.01}
    helps_mu = {("s21", "tt", "90u"): 12.4, ("mu", "tt", "90u"): 1.03}
    for variant in (helps_s21, helps_mu):
        print(f"rows in the order {', '.join(row.name for row in order)}, variant {variant}")
        kept, worst, best = keep(list(order), base, variant)
        assert not kept and worst[0] > 0 and best[0] < 0

    # one row better and the other equal, then nothing changed
    assert keep(list(order), base, {("s21", "tt", "90u"): 12.5, ("mu", "tt", "90u"): 1.03})[0]
    assert not keep(list(order), base, dict(base))[0]


def test_missing_or_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt lna RFIN RFOUT IBIAS VDD VSS VSS_IN VSS_OUT\nX1 VDD ground_m2 cap_cmim w=1u l=1u\n")
    short = tmp_path / "short.spice"
    short.write_text(LEADS)
    returns = tmp_path / "returns.spice"
    returns.write_text(RETURNS)
    for path, ground, returning in ((tmp_path / "none.spice", "ground_m2", True), (garbled, "ground_m2", True),
                                    (short, "VSS", True), (returns, "ground_nowhere", True)):
        print(f"netlist {path.name}, across VDD and {ground}")
        with pytest.raises(LeadsError):
            with_capacitor(path, returning, "VDD", ground, 36.46, 3.0, "trial")

    # a variant whose figures are not those of its base
    with pytest.raises(DecapError):
        keep([S21, MU], {("s21", "tt", "90u"): 12.5}, {("mu", "tt", "90u"): 1.02})
