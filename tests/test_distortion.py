"""Taylor series of the drain current and the two-tone intercept by nonlinear currents"""

import math
import os
import re
import time
from pathlib import Path

import numpy as np
import pytest

from vilmar import gmid, raw
from vilmar.bench import DECKS, run_bench
from vilmar.gmid import TableError
from vilmar.kit import Kit
from vilmar.lna import distortion, predict
from vilmar.lna.dcplan import Device, PlanError
from vilmar.lna.distortion import ORDERS, DistortionError, Taylor, intercept
from vilmar.lna.evaluate import _measure, _run, deck, netlist
from vilmar.lna.model import AmplifierModel, Circuit, SmallSignal
from vilmar.measure import iip3 as iip3_measure
from vilmar.spice import run_deck

CASES = Path("tests/cases")
STAND_INS = CASES / "distortion_devices.sp"
POLYNOMIAL = CASES / "distortion_polynomial.spice"
TRANSCONDUCTOR = CASES / "distortion_transconductor.spice"
CASCADE = CASES / "distortion_cascade.spice"
HIGHPASS = CASES / "distortion_highpass.spice"
STAGE = CASES / "distortion_stage.spice"
FIRST_CUT = Path("design/lna/lna_first_cut.sch")
NMOS = "sg13_lv_nmos"

# stand-in values of distortion_devices.sp: rppd ohm a square, cap_cmim F/m^2, and the MOS
RSQ = 250.0
CAREA = 2e-3
G1 = 0.04
GDS = 0.002
CGS = 0.5e-12
CGD = 0.05e-12
TERMS = dict(c20=0.2, c11=0.1, c02=-0.05, c30=0.5, c21=0.3, c12=-0.2, c03=0.05)

# the LNA's devices at tt and 100 uA in the DC plan of the first cut, and the stage's two biases, as (VGS, VDS, VSB)
BIASES = {
    "Mref": (0.638, 0.638, 0.0),
    "M1": (0.636, 0.347, 0.002),
    "M2": (0.624, 0.206, 0.415),
    "M3": (0.579, 0.516, 0.621),
    "stage moderate": (0.500, 1.094, 0.0),
    "stage strong": (0.749, 0.465, 0.001),
}
OTHER_WINDOWS = ((4, 5), (6, 5), (5, 6), (6, 6))
SWEPT = ("M1", "M2")

# a term may move by a share of itself plus FLOOR_SHARE of the largest term of its order
WINDOW_SHARE = 0.03
SWEEP_SHARE = 0.02
FLOOR_SHARE = 0.01
FIRST_ORDER_SHARE = 0.005

SWEEP_STEP = 0.002
SWEEP_SPAN = 0.012
SWEEP_DEGREE = 6

ANALYTIC_TOLERANCE_DB = 1e-6
POLYNOMIAL_TOLERANCE_DB = 0.05
POLYNOMIAL_PIN_DBM = -40.0
# The series RC across the load settles in about 10 ns, far slower than the LNA's, and the 5 ns of the bench
# leave the sides up to 0.6 dB off, so this network settles for 200 ns.
POLYNOMIAL_SETTLE = "200n"
STAGE_TOLERANCE_DB = 1.0
FIRST_CUT_TOLERANCE_DB = 3.0

# the stage's gate sits at IBIAS times Rbias, near 0.50 V (moderate inversion) and 0.75 V (strong)
STAGE_BIASES = {"moderate": "100u", "strong": "150u"}
FIRST_CUT_POINTS = (("slow", 90e-6), ("slow", 110e-6), ("tt", 100e-6))


@pytest.fixture(scope="module")
def table():
    return gmid.load(NMOS, "tt")


def compare_terms(found, reference, share):
    """Print each term's change in percent of itself and return the terms that move by more than allowed."""
    failed = []
    parts = []
    for m, n in ORDERS:
        largest = max(abs(reference[key]) for key in ORDERS if sum(key) == m + n)
        change = abs(found[m, n] - reference[m, n])
        parts.append(f"c{m}{n} {100 * change / abs(reference[m, n]):.2f}")
        if change > share * abs(reference[m, n]) + FLOOR_SHARE * largest:
            failed.append(f"c{m}{n}")
    print("    " + " ".join(parts))
    return failed


# Taylor series from the tables
@pytest.mark.parametrize("name", BIASES)
def test_coefficients_do_not_depend_on_the_window(table, name):
    vgs, vds, vsb = BIASES[name]
    print(f"{name} at VGS {vgs} V, VDS {vds} V, VSB {vsb} V: change of each term from the default window, in %")
    reference = distortion.fit(table, 0.13, vgs, vds, vsb).coefficients
    for steps, lines in OTHER_WINDOWS:
        print(f"  {steps} VGS steps either side, {lines} VDS lines")
        found = distortion.fit(table, 0.13, vgs, vds, vsb, 1.0, steps, lines).coefficients
        assert not compare_terms(found, reference, WINDOW_SHARE)


def swept(folder, vgs, vds, vsb):
    """Current into the drain of the tables' device on a 2 mV grid around a bias, from an ngspice DC sweep at tt."""
    low, high = -SWEEP_SPAN, SWEEP_SPAN + SWEEP_STEP / 2
    lines = [
        "* the tables' device swept finely around one bias",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 27",
        # at the default tolerances the model's internal nodes leave a noise that swamps the third derivatives
        ".options reltol=1e-9 abstol=1e-18 vntol=1e-12",
        f"vg g 0 {vgs}",
        f"vd d 0 {vds}",
        f"vb b 0 {-vsb}",
        f"xm d g 0 b {NMOS} w={gmid.WIDTH:g}u l=0.13u ng={gmid.FINGERS}",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        f"dc vd {vds + low:.6f} {vds + high:.6f} {SWEEP_STEP} vg {vgs + low:.6f} {vgs + high:.6f} {SWEEP_STEP}",
        "write sweep.raw v(g) v(d) i(vd)",
        ".endc",
        ".end",
    ]
    run_deck("\n".join(lines) + "\n", folder, Kit())
    plot = raw.read(Path(folder) / "sweep.raw")[0]
    gate, drain, current = (np.asarray(plot[name], dtype=float) for name in ("v(g)", "v(d)", "i(vd)"))
    return gate - vgs, drain - vds, -current


def series_of(gate, drain, current):
    """The third-order terms of a polynomial of degree SWEEP_DEGREE in each voltage, fitted to a fine sweep."""
    u, w = gate / SWEEP_SPAN, drain / SWEEP_SPAN
    terms = [(m, n) for m in range(SWEEP_DEGREE + 1) for n in range(SWEEP_DEGREE + 1)]
    matrix = np.stack([u ** m * w ** n for m, n in terms], axis=1)
    solution = np.linalg.lstsq(matrix, current, rcond=None)[0]
    coefficients = np.zeros((4, 4))
    for (m, n), value in zip(terms, solution):
        if 0 < m + n <= 3:
            coefficients[m, n] = value / SWEEP_SPAN ** (m + n)
    return coefficients


@pytest.mark.parametrize("name", SWEPT)
def test_coefficients_against_a_fine_ngspice_sweep(table, tmp_path, name):
    vgs, vds, vsb = BIASES[name]
    print(f"{name}: the fit from the tables against a 2 mV ngspice sweep at VGS {vgs} V, VDS {vds} V, VSB {vsb} V")
    gate, drain, current = swept(tmp_path, vgs, vds, vsb)
    assert gate.size >= (2 * SWEEP_SPAN / SWEEP_STEP) ** 2, "the sweep wrote too few points"
    reference = series_of(gate, drain, current)
    found = distortion.fit(table, 0.13, vgs, vds, vsb, width=gmid.WIDTH).coefficients
    for m, n in ((1, 0), (0, 1)):
        print(f"  c{m}{n} {found[m, n]:.5g} against {reference[m, n]:.5g}")
        assert found[m, n] == pytest.approx(reference[m, n], rel=FIRST_ORDER_SHARE)
    print("  change of each term from the sweep's, in %")
    assert not compare_terms(found, reference, SWEEP_SHARE)


def test_series_scales_with_width(table):
    print("M1's bias at 1 um and at 257.45 um")
    single = distortion.fit(table, 0.13, *BIASES["M1"])
    wide = distortion.fit(table, 0.13, *BIASES["M1"], width=257.45)
    assert wide.current == pytest.approx(257.45 * single.current, rel=1e-12)
    assert np.allclose(wide.coefficients, 257.45 * single.coefficients, rtol=1e-12, atol=0)
    assert wide.derivative(2, 1) == pytest.approx(2 * wide.coefficients[2, 1], rel=1e-12)
    assert wide.derivative(0, 3) == pytest.approx(6 * wide.coefficients[0, 3], rel=1e-12)


@pytest.mark.parametrize("axis, value", [("L", 0.129), ("L", 2.01), ("VGS", -0.001), ("VGS", 1.201),
                                         ("VDS", 0.099), ("VDS", 1.201), ("VSB", -0.001), ("VSB", 0.751)])
def test_bias_outside_the_grid_fails(table, axis, value):
    bias = dict(L=0.13, VGS=0.6, VDS=0.3, VSB=0.0)
    bias[axis] = value
    print(f"{axis} {value} just outside the table")
    with pytest.raises(TableError, match=f"{axis} {value:g} is outside the table's"):
        distortion.fit(table, **bias)


@pytest.mark.parametrize("bias", [dict(L=0.13, VGS=0.0, VDS=0.1, VSB=0.0), dict(L=2.0, VGS=1.2, VDS=1.2, VSB=0.75)])
def test_bias_on_the_grid_edges_is_fitted(table, bias):
    print(f"the grid's corner {bias}")
    assert np.all(np.isfinite(distortion.fit(table, **bias).coefficients))


def test_least_window_is_fitted(table):
    print("2 VGS steps either side and 3 VDS lines")
    assert np.all(np.isfinite(distortion.fit(table, 0.13, 0.6, 0.3, 0.0, 1.0, 2, 3).coefficients))


def test_device_outside_the_grid_fails_by_name(tmp_path):
    circuit = Circuit.from_netlist(STAGE)
    device = Device("M1", 50.0, 0.13, 10, vgs=0.6, vds=1.3, vsb=0.0)
    with pytest.raises(PlanError, match="VDS 1.3 is outside"):
        predict.nonlinear_at(circuit, "tt", {"M1": device})


def test_missing_table_fails(tmp_path):
    circuit = Circuit.from_netlist(STAGE)
    device = Device("M1", 50.0, 0.13, 10, vgs=0.6, vds=0.5, vsb=0.0)
    with pytest.raises(PlanError, match="no table"):
        predict.nonlinear_at(circuit, "tt", {"M1": device}, tables=tmp_path)


def test_garbled_table_fails(tmp_path):
    circuit = Circuit.from_netlist(STAGE)
    gmid.table_path(NMOS, "tt", tmp_path).write_bytes(b"not a table")
    device = Device("M1", 50.0, 0.13, 10, vgs=0.6, vds=0.5, vsb=0.0)
    with pytest.raises(PlanError, match="cannot be read"):
        predict.nonlinear_at(circuit, "tt", {"M1": device}, tables=tmp_path)


@pytest.mark.parametrize("steps, lines", [(1, 5), (5, 2)])
def test_window_too_small_fails(table, steps, lines):
    with pytest.raises(DistortionError, match="too small"):
        distortion.fit(table, 0.13, 0.6, 0.3, 0.0, 1.0, steps, lines)


def test_width_must_be_positive(table):
    with pytest.raises(DistortionError, match="width"):
        distortion.fit(table, 0.13, 0.6, 0.3, 0.0, width=0.0)


# nonlinear currents against hand calculations and a second simulation
def lone_transconductor(path=TRANSCONDUCTOR, capacitors=None):
    circuit = Circuit.from_netlist(path)
    record = SmallSignal(gm=G1, gds=GDS, gmb=0, cgs=0, cgd=0, cgb=0, cdb=0, csb=0, gamma=1, temperature=27)
    return AmplifierModel(circuit, {"M1": record}, {}, capacitors or {}, 0.011, 27)


def power_series_iip3_dbm(terms, gm=G1, gds=GDS, load=50.0):
    """IIP3 of a transconductor into a load from the power series of its drain voltage in its gate voltage.

    The drain voltage is -load times the channel current, so order by order
    a1 G = -R g1, a2 G = -R (c20 + c11 a1 + c02 a1^2) and
    a3 G = -R (c30 + c21 a1 + c12 a1^2 + c03 a1^3 + c11 a2 + 2 c02 a1 a2), with G = 1 + R gds.
    The gate is open, so it takes the whole EMF of the source, whose available power is A^2 / (8 R).
    """
    t = dict.fromkeys(("c20", "c11", "c02", "c30", "c21", "c12", "c03"), 0.0)
    t.update(terms)
    scale = 1 + load * gds
    a1 = -load * gm / scale
    a2 = -load * (t["c20"] + t["c11"] * a1 + t["c02"] * a1 ** 2) / scale
    a3 = -load * (t["c30"] + t["c21"] * a1 + t["c12"] * a1 ** 2 + t["c03"] * a1 ** 3 + t["c11"] * a2
                  + 2 * t["c02"] * a1 * a2) / scale
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10(amplitude ** 2 / (8 * load) / 1e-3)


@pytest.mark.parametrize("terms", [dict(c30=0.5), dict(c30=-0.5), dict(c03=0.05), dict(c20=0.2, c11=0.1, c02=-0.05),
                                   TERMS], ids=["gate cubic", "gate cubic negative", "drain cubic",
                                                "second order only", "every term"])
def test_memoryless_transconductor_against_its_power_series(terms):
    expected = power_series_iip3_dbm(terms)
    found = intercept(lone_transconductor(), {"M1": Taylor.from_terms(**terms)})
    print(f"{terms}: {found.iip3_dbm:.9f} dBm against {expected:.9f} dBm from the power series")
    assert found.sides_dbm[0] == pytest.approx(expected, abs=ANALYTIC_TOLERANCE_DB)
    assert found.sides_dbm[1] == pytest.approx(expected, abs=ANALYTIC_TOLERANCE_DB)

    # check the gain against a1 squared, the gate taking the whole EMF
    gain = 20 * math.log10(2 * G1 * 50 / (1 + 50 * GDS))
    assert found.gain_db == pytest.approx(gain, abs=1e-9)


def cascade(path=CASCADE):
    circuit = Circuit.from_netlist(path)
    record = SmallSignal(gm=G1, gds=GDS, gmb=0, cgs=0, cgd=0, cgb=0, cdb=0, csb=0, gamma=1, temperature=27)
    return AmplifierModel(circuit, {"M1": record, "M2": record}, {"Rmid": 50.0}, {}, 0.011, 27)


def test_pmos_turns_the_even_orders(tmp_path):
    print("an NMOS driving a PMOS against two NMOS, the second with its even orders negated")
    path = tmp_path / "pmos.spice"
    path.write_text(CASCADE.read_text().replace("mid VSS VSS sg13_lv_nmos", "mid VSS VSS sg13_lv_pmos"))
    negated = {key: -value if (int(key[1]) + int(key[2])) % 2 == 0 else value for key, value in TERMS.items()}
    series = Taylor.from_terms(**TERMS)
    found = intercept(cascade(path), {"M1": series, "M2": series}).iip3_dbm
    expected = intercept(cascade(), {"M1": series, "M2": Taylor.from_terms(**negated)}).iip3_dbm
    unturned = intercept(cascade(), {"M1": series, "M2": series}).iip3_dbm
    print(f"  {found:.6f} dBm against {expected:.6f} dBm, and {unturned:.6f} dBm with the PMOS read as an NMOS")
    assert found == pytest.approx(expected, abs=ANALYTIC_TOLERANCE_DB)
    assert abs(unturned - expected) > 0.5


def polynomial_model(terms):
    circuit = Circuit.from_netlist(POLYNOMIAL)
    resistors = {name: RSQ * circuit.element(name).sizes["l"] / circuit.element(name).sizes["w"]
                 for name in circuit.names("resistor")}
    capacitors = {name: CAREA * circuit.element(name).sizes["l"] * circuit.element(name).sizes["w"]
                  for name in circuit.names("capacitor")}
    record = SmallSignal(gm=G1, gds=GDS, gmb=0, cgs=CGS, cgd=CGD, cgb=0, cdb=0, csb=0, gamma=1, temperature=27)
    return AmplifierModel(circuit, {"M1": record}, resistors, capacitors, 0.011, 27)


# the series RC across the load puts a complex impedance at the difference frequency, which splits the two sides;
# negating c02 and c12 turns which side is lower
POLYNOMIALS = {"upper side lower": TERMS, "lower side lower": dict(TERMS, c02=-TERMS["c02"], c12=-TERMS["c12"])}


@pytest.mark.parametrize("name", POLYNOMIALS)
def test_polynomial_network_against_the_two_tone_bench(tmp_path, name):
    terms = POLYNOMIALS[name]
    params = dict(vdd=1.2, ibias=1e-4, rsq=RSQ, carea=CAREA, pin_dbm=POLYNOMIAL_PIN_DBM, settle=POLYNOMIAL_SETTLE,
                  poly_g1=G1, poly_gd=GDS, poly_cgs=CGS, poly_cgd=CGD,
                  **{f"poly_{key}": value for key, value in terms.items()})
    run_bench("iip3", tmp_path, includes=[STAND_INS, POLYNOMIAL], params=params)
    time_axis, output = iip3_measure.read_record(tmp_path / "iip3.raw")
    bench = iip3_measure.two_tone(time_axis, output, distortion.TONE_LOW, distortion.TONE_HIGH, POLYNOMIAL_PIN_DBM)
    found = intercept(polynomial_model(terms), {"M1": Taylor.from_terms(**terms)}, pin_dbm=POLYNOMIAL_PIN_DBM)
    print(f"{name}: sides {found.sides_dbm[0]:.3f} and {found.sides_dbm[1]:.3f} dBm, the bench "
          f"{bench.sides_dbm[0]:.3f} and {bench.sides_dbm[1]:.3f} dBm at {POLYNOMIAL_PIN_DBM:g} dBm a tone")
    for side in (0, 1):
        assert found.sides_dbm[side] == pytest.approx(bench.sides_dbm[side], abs=POLYNOMIAL_TOLERANCE_DB)
        assert found.fundamentals_dbm[side] == pytest.approx(bench.fundamentals_dbm[side], abs=POLYNOMIAL_TOLERANCE_DB)
    assert found.iip3_dbm == min(found.sides_dbm)
    lower = int(np.argmin(found.sides_dbm))
    assert lower == int(np.argmin(bench.sides_dbm)) == (0 if name == "lower side lower" else 1)
    assert abs(found.sides_dbm[0] - found.sides_dbm[1]) > 10 * POLYNOMIAL_TOLERANCE_DB


def test_gain_is_that_of_the_weaker_tone_in_both_orders():
    series = {"M1": Taylor.from_terms(**TERMS)}
    cases = (("falling", polynomial_model(TERMS), 1), ("rising", lone_transconductor(HIGHPASS, {"Cout": 0.2e-12}), 0))
    for label, model, weaker in cases:
        found = intercept(model, series)
        print(f"gain {label} with frequency: tones at {found.fundamentals_dbm[0]:.3f} and "
              f"{found.fundamentals_dbm[1]:.3f} dBm, gain {found.gain_db:.3f} dB")
        assert found.fundamentals_dbm[weaker] < found.fundamentals_dbm[1 - weaker]
        assert found.gain_db == found.fundamentals_dbm[weaker] - distortion.PIN_DBM


def test_parts_add_up_to_the_product():
    series = Taylor.from_terms(**TERMS)
    found = intercept(cascade(), {"M1": series, "M2": series})
    assert sorted(found.parts) == ["M1", "M2"]
    whole = sum(found.parts.values())
    print(f"shares {abs(found.parts['M1']):.4g} and {abs(found.parts['M2']):.4g} V, together {abs(whole):.4g} V")
    assert 10 * math.log10(abs(whole) ** 2 / 100 / 1e-3) == pytest.approx(found.products_dbm[0], abs=1e-9)


def test_tones_are_those_of_the_bench():
    text = (DECKS / "iip3.spice").read_text()
    match = re.search(r"^\.param tone_low=(\S+) tone_high=(\S+) pin_dbm=(\S+) rsource=(\S+)", text, re.M)
    assert match, "the two-tone deck has no .param line of its tones; run make benches"
    low, high, pin, source = match.groups()
    print(f"the bench's tones {low} and {high}, {pin} dBm from {source} ohm")
    assert (low, high, float(pin), float(source)) == ("3.99g", "4.01g", distortion.PIN_DBM, distortion.REFERENCE)
    assert (distortion.TONE_LOW, distortion.TONE_HIGH) == (3.99e9, 4.01e9)


def test_missing_series_fails():
    with pytest.raises(DistortionError, match="no Taylor series for M1"):
        intercept(lone_transconductor(), {})


def test_series_of_a_resistor_fails():
    with pytest.raises(DistortionError, match="not a MOS"):
        intercept(polynomial_model(TERMS), {"M1": Taylor.from_terms(**TERMS), "Rseries": Taylor.from_terms(c30=1)})


@pytest.mark.parametrize("coefficients", [np.ones((4, 4)), np.full((4, 4), np.nan), np.zeros((3, 3))],
                         ids=["fourth order", "not finite", "misshapen"])
def test_garbled_series_fails(coefficients):
    with pytest.raises(DistortionError):
        Taylor(0.0, coefficients)


def test_unknown_term_fails():
    with pytest.raises(DistortionError, match="names no term"):
        Taylor.from_terms(g3=1.0)


@pytest.mark.parametrize("low, high", [(4.01e9, 3.99e9), (4e9, 4e9), (1e9, 2e9), (-1e9, 1e9), (4e9, math.inf)])
def test_tones_that_are_not_two_close_rising_frequencies_fail(low, high):
    with pytest.raises(DistortionError):
        intercept(lone_transconductor(), {"M1": Taylor.from_terms(**TERMS)}, low, high)


def test_circuit_without_distortion_fails():
    with pytest.raises(DistortionError, match="no third-order product"):
        intercept(lone_transconductor(), {"M1": Taylor.from_terms(c20=0.1)})


# one sg13_lv_nmos against the two-tone bench
PORT_NETS = {"RFIN": "v(rfin)", "RFOUT": "v(rfout)", "IBIAS": "v(ibias)", "VDD": "v(vdd)", "VSS": "0"}


@pytest.fixture(scope="module")
def pdk():
    os.environ["PDK"] = "ihp-sg13g2"


def operating_points(circuit, cells, corner, ibias, folder):
    """Every MOS of a block at ngspice's operating point of the dc bench, as dcplan's Device records."""
    nets = sorted({net for element in circuit.elements if element.kind == "mos" for net in element.nets})
    prints = ["op"]
    for index, net in enumerate(nets):
        prints += [f"let net_{index} = {PORT_NETS.get(net, f'v(xdut.{net.lower()})')}", f"print net_{index}"]
    printed = _run(deck("dc", cells, corner, ibias, extra="\n".join(prints)), folder)
    voltage = {net: printed[f"net_{index}"] for index, net in enumerate(nets)}
    devices = {}
    for name in circuit.names("mos"):
        element = circuit.element(name)
        drain, gate, source, bulk = (voltage[net] for net in element.nets)
        devices[name] = Device(name, element.sizes["w"] * 1e6, element.sizes["l"] * 1e6, int(element.sizes["ng"]),
                               vgs=gate - source, vds=drain - source, vsb=source - bulk)
    return devices


@pytest.mark.parametrize("inversion", STAGE_BIASES)
def test_stage_against_the_two_tone_bench(pdk, tmp_path, inversion):
    ibias = STAGE_BIASES[inversion]
    cells = STAGE.resolve()
    circuit = Circuit.from_netlist(cells)

    # estimate from the tables at ngspice's operating point
    devices = operating_points(circuit, cells, "tt", ibias, tmp_path / "op")
    model = predict.model_at(circuit, "tt", devices)
    found = intercept(model, predict.nonlinear_at(circuit, "tt", devices))

    # run the two-tone bench
    _run(deck("iip3", cells, "tt", ibias), tmp_path / "iip3")
    bench = _measure("iip3", tmp_path / "iip3", {}, "tt")
    device = devices["M1"]
    density = gmid.load(NMOS, "tt").lookup("ID_W", L=device.l, VDS=device.vds, VSB=device.vsb, VGS=device.vgs)
    print(f"stage in {inversion} inversion at IBIAS {ibias}: VGS {device.vgs:.3f} V, VDS {device.vds:.3f} V, "
          f"{density * 1e6:.1f} uA/um, gm/ID {model.mos['M1'].gm / (density * device.w):.1f} 1/V")
    print(f"  IIP3 {found.iip3_dbm:.2f} dBm against the bench's {bench['iip3_dbm']:.2f} dBm "
          f"({found.iip3_dbm - bench['iip3_dbm']:+.2f} dB), gain {found.gain_db:.2f} against "
          f"{bench['iip3_gain_db']:.2f} dB")
    assert abs(found.iip3_dbm - bench["iip3_dbm"]) <= STAGE_TOLERANCE_DB


# the LNA's first cut against the two-tone bench
@pytest.fixture(scope="module")
def first_cut(pdk, tmp_path_factory):
    """The first cut's netlist and circuit, and its two-tone bench at each point, run once."""
    folder = tmp_path_factory.mktemp("distortion_first_cut")
    schematic = folder / "lna.sch"
    schematic.write_text(FIRST_CUT.read_text())
    cells = netlist(schematic, folder / "netlist")
    found = {}

    def bench(corner, ibias):
        if (corner, ibias) not in found:
            where = folder / f"iip3_{corner}_{ibias * 1e6:g}u"
            _run(deck("iip3", cells, corner, f"{ibias * 1e6:g}u"), where)
            found[corner, ibias] = _measure("iip3", where, {}, corner)
        return found[corner, ibias]

    return folder, cells, Circuit.from_netlist(cells), bench


def report(label, found, bench, took=None):
    timing = f", the intercept in {took * 1e3:.2f} ms" if took is not None else ""
    print(f"{label}: IIP3 {found.iip3_dbm:.2f} dBm against the bench's {bench['iip3_dbm']:.2f} dBm "
          f"({found.iip3_dbm - bench['iip3_dbm']:+.2f} dB), gain {found.gain_db:.2f} against "
          f"{bench['iip3_gain_db']:.2f} dB{timing}")
    whole = abs(sum(found.parts.values()))
    shares = ", ".join(f"{name} {20 * math.log10(abs(part) / whole):+.1f} dB" for name, part in found.parts.items())
    print(f"  each device's share of the lower product against the whole: {shares}")


@pytest.mark.parametrize("corner, ibias", FIRST_CUT_POINTS)
def test_first_cut_against_the_two_tone_bench(first_cut, corner, ibias):
    folder, cells, circuit, bench = first_cut
    devices = operating_points(circuit, cells, corner, f"{ibias * 1e6:g}u", folder / f"op_{corner}_{ibias * 1e6:g}u")
    model = predict.model_at(circuit, corner, devices)
    series = predict.nonlinear_at(circuit, corner, devices)
    started = time.perf_counter()
    found = intercept(model, series)
    took = time.perf_counter() - started
    measured = bench(corner, ibias)
    report(f"first cut at {corner}, {ibias * 1e6:g} uA, ngspice's operating point", found, measured, took)
    assert abs(found.iip3_dbm - measured["iip3_dbm"]) <= FIRST_CUT_TOLERANCE_DB


@pytest.mark.parametrize("corner, ibias", FIRST_CUT_POINTS)
def test_first_cut_from_the_dc_plan_against_the_two_tone_bench(first_cut, corner, ibias):
    _, _, circuit, bench = first_cut
    found, _, _ = predict.two_tone(circuit, corner, ibias)
    measured = bench(corner, ibias)
    report(f"first cut at {corner}, {ibias * 1e6:g} uA, the DC plan's operating point", found, measured)
    assert abs(found.iip3_dbm - measured["iip3_dbm"]) <= FIRST_CUT_TOLERANCE_DB
