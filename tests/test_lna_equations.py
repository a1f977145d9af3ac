"""LNA design equations"""

import math
from pathlib import Path

import numpy as np
import pytest
import sympy

from vilmar import raw
from vilmar.lna import equations
from vilmar.lna.equations import Numeric, output_transfer
from vilmar.spice import run

DECK = Path(__file__).parent / "cases" / "lna_input_stage.sp"
RAW = "lna_input_stage.raw"
PLOTS = ["AC Analysis", "Noise Spectral Density Curves"]
M1 = "gm1 x s g s {gm}"

# worked point of section II.C
PAPER = {"Rs": 50.0, "Lg": 1.3e-9, "Ls": 0.3e-9, "Rfb": 340.0, "gm": 0.1}
PAPER_FREQUENCIES = (2e9, 4e9, 6e9)

FREQUENCIES = (1e9, 2e9, 4e9, 6e9)
GAMMA = 1.0
BOLTZMANN = 1.380649e-23

MAGNITUDE_TOLERANCE = 0.01
DEGREE_TOLERANCE = 0.5
NOISE_TOLERANCE = 0.02


def load_impedance(frequency):
    """ZL of the deck: 6.9 nH with 2 ohm, parallel 0.4 pF and 400 ohm."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (1 / (2 + 1j * omega * 6.9e-9) + 1j * omega * 0.4e-12 + 1 / 400)


# elements of tests/cases/lna_input_stage.sp
STAGE = {"Rs": 50.0, "Lg": 0.52e-9, "Ls": 0.13e-9, "Cgs": 150e-15, "Cgd": 86e-15, "gm": 48e-3, "gds": 5.9e-3,
         "Rfb": 600.0, "Rpar": 1.0, "ZL": load_impedance}


@pytest.fixture(scope="module")
def numeric():
    return Numeric()


def simulate(folder, deck=None):
    """Run the deck in its own folder and return its .ac and .noise plots."""
    run(DECK.read_text() if deck is None else deck, folder, name=DECK.name)
    plots = raw.read(Path(folder) / RAW)
    names = [plot.name for plot in plots]
    assert names == PLOTS, f"{folder / RAW} holds the plots {names}, not {PLOTS}"
    return plots


def pick(plot, name, frequencies=FREQUENCIES):
    """The vector name at the given frequencies, each of which must be in the sweep."""
    swept = np.real(np.asarray(plot["frequency"]))
    indices = []
    for frequency in frequencies:
        found = np.flatnonzero(np.abs(swept - frequency) < 1)
        assert found.size == 1, f"{frequency:g} Hz is not in the sweep of '{plot.name}'"
        indices.append(found[0])
    values = np.asarray(plot[name])[indices]
    assert np.all(np.isfinite(values)), f"{name} in '{plot.name}' is not finite"
    return values


def errors(derived, simulated):
    """Relative magnitude error and phase error in degrees."""
    ratio = np.asarray(derived) / np.asarray(simulated)
    return np.abs(np.abs(ratio) - 1), np.abs(np.degrees(np.angle(ratio)))


def within(derived, simulated):
    magnitude, degrees = errors(derived, simulated)
    return bool(np.all(magnitude < MAGNITUDE_TOLERANCE) and np.all(degrees < DEGREE_TOLERANCE))


def test_paper_load_for_50_ohm():
    print("section II.C: RL = (Rfb - Rs)/(gm Rs - 1) by hand against matching_condition solved in sympy")
    hand = (PAPER["Rfb"] - PAPER["Rs"]) / (PAPER["gm"] * PAPER["Rs"] - 1)
    condition = equations.matching_condition().subs(
        {equations.Rfb: PAPER["Rfb"], equations.gm: PAPER["gm"], equations.Rs: PAPER["Rs"]})
    roots = sympy.solve(condition, equations.ZL)
    print(f"  hand {hand:.4f} ohm, sympy {roots}")
    assert hand == pytest.approx(72.5)
    assert len(roots) == 1
    assert float(roots[0]) == pytest.approx(hand, rel=1e-9)


def test_paper_flat_input_q():
    print("section II.C: Cgs for Qin = 0.707 with R' = Rs and L = Lg + Ls, C = L/Rs^2 by hand against input_q")
    inductance = PAPER["Lg"] + PAPER["Ls"]
    hand = inductance / PAPER["Rs"] ** 2
    femtofarads = sympy.Symbol("femtofarads", positive=True)
    quality = equations.input_q(equations.Rs, inductance, femtofarads * 1e-15).subs(equations.Rs, PAPER["Rs"])

    # Qin peaks at exactly 0.707 when R' = Rs, so the root is a double one and nsolve gets within a ppm or so
    solved = float(sympy.nsolve(quality - equations.QIN_FLAT, femtofarads, 500)) * 1e-15
    print(f"  hand {hand * 1e15:.3f} fF, input_q solved {solved * 1e15:.6f} fF")
    assert hand == pytest.approx(640e-15)
    assert solved == pytest.approx(hand, rel=1e-5)


def test_paper_input_impedance(numeric):
    print("section II.C: printed Zin at 2, 4 and 6 GHz by hand against input_impedance_printed and Numeric.zin")
    load = 72.5
    capacitance = 640e-15
    feedback = (PAPER["Rfb"] + load) / (1 + PAPER["gm"] * load)
    printed = equations.input_impedance_printed(load).subs(
        {equations.Lg: PAPER["Lg"], equations.Rfb: PAPER["Rfb"], equations.gm: PAPER["gm"],
         equations.Cgs: capacitance})

    # take Ls, Cgd, gds and Rpar out of the derived form, Ls only nearly because it sits in a 1/(s Ls)
    values = dict(PAPER, Ls=1e-15, Cgs=capacitance, Cgd=0.0, gds=0.0, Rpar=0.0, ZL=load)

    for frequency in PAPER_FREQUENCIES:
        point = 2j * math.pi * frequency
        hand = point * PAPER["Lg"] + 1 / (1 / feedback + point * capacitance)
        module = complex(printed.subs(equations.s, point).evalf())
        derived = complex(numeric.zin(frequency, values))
        print(f"  {frequency / 1e9:g} GHz: hand {hand:.4f}, printed {module:.4f}, derived {derived:.4f} ohm")
        assert abs(module / hand - 1) < 1e-3
        assert abs(derived / hand - 1) < 1e-3


def test_stage_against_ngspice_ac(numeric, tmp_path):
    print("Zin and V(X)/Vs of Numeric against ngspice .ac of lna_input_stage.sp at 1, 2, 4 and 6 GHz")
    ac, _ = simulate(tmp_path / "deck")
    frequency = np.array(FREQUENCIES)
    impedance = pick(ac, "v(ina)")
    gain = pick(ac, "v(xb)")
    pairs = {"Zin": (numeric.zin(frequency, STAGE), impedance),
             "V(X)/Vs": (numeric.first_stage_gain(frequency, STAGE), gain)}

    # compare every point
    for name, (derived, simulated) in pairs.items():
        magnitude, degrees = errors(derived, simulated)
        for point in range(frequency.size):
            print(f"  {name} at {frequency[point] / 1e9:g} GHz: ngspice {simulated[point]:.5g}, "
                  f"equations {derived[point]:.5g}, {magnitude[point]:.1e} in magnitude, {degrees[point]:.1e} deg")
        assert within(derived, simulated), f"{name} misses ngspice by {magnitude.max():.2%} or {degrees.max():.2f} deg"

    # show that M1 reversed in the deck misses the tolerance
    deck = DECK.read_text()
    assert deck.count(M1) == 1, f"{DECK} holds '{M1}' {deck.count(M1)} times"
    reversed_ac, _ = simulate(tmp_path / "reversed", deck.replace(M1, "gm1 x s s g {gm}"))
    wrong = {"Zin with gm reversed": (pairs["Zin"][0], pick(reversed_ac, "v(ina)")),
             "V(X)/Vs with gm reversed": (pairs["V(X)/Vs"][0], pick(reversed_ac, "v(xb)"))}

    # show that Ls doubled in the equations misses it too
    doubled = dict(STAGE, Ls=2 * STAGE["Ls"])
    wrong["Zin with Ls doubled"] = (numeric.zin(frequency, doubled), impedance)
    wrong["V(X)/Vs with Ls doubled"] = (numeric.first_stage_gain(frequency, doubled), gain)

    for name, (derived, simulated) in wrong.items():
        magnitude, degrees = errors(derived, simulated)
        print(f"  {name}: worst {magnitude.max():.2%} in magnitude, {degrees.max():.2f} deg")
        assert not within(derived, simulated), f"{name} still passes"


def test_noise_factor_against_ngspice_noise(numeric, tmp_path):
    print("F of Numeric against ngspice .noise of lna_input_stage.sp at 290 K, load noise left out")
    ac, spectrum = simulate(tmp_path / "deck")
    frequency = np.array(FREQUENCIES)
    total = pick(spectrum, "onoise_spectrum") ** 2
    source = pick(spectrum, "onoise_rs") ** 2
    parts = {name: pick(spectrum, f"onoise_r.xgain.{name}") ** 2 for name in ("rpar", "rfb", "rn")}

    # check that only Rs, Rpar, Rfb and the drain noise reach X
    assert total == pytest.approx(source + sum(parts.values()), rel=1e-6)

    # check that the source part is 4kT Rs |V(X)/Vs|^2 at 290 K
    expected = 4 * BOLTZMANN * 290 * STAGE["Rs"] * np.abs(pick(ac, "v(xb)")) ** 2
    assert source == pytest.approx(expected, rel=1e-4)

    # compare F
    simulated = total / source
    derived = numeric.noise_factor(frequency, STAGE, GAMMA)
    error = np.abs(derived / simulated - 1)
    for point in range(frequency.size):
        shares = ", ".join(f"{name} {part[point] / source[point]:.4f}" for name, part in parts.items())
        print(f"  {frequency[point] / 1e9:g} GHz: ngspice F {simulated[point]:.5f} ({shares}), "
              f"equations {derived[point]:.5f}, error {error[point]:.1e}")
    assert np.all(error < NOISE_TOLERANCE)

    # show that gamma doubled in the equations misses the tolerance
    doubled = numeric.noise_factor(frequency, STAGE, 2 * GAMMA)
    miss = np.abs(doubled / simulated - 1)
    print(f"  gamma doubled: off by {miss.min():.1%} to {miss.max():.1%}")
    assert np.all(miss > NOISE_TOLERANCE)


def test_transfer_second_stage():
    print("transfer(): Cd/(Cd + Cgs2) tends to 1 for Cd >> Cgs2, and output_transfer equals transfer()/first_stage_gain()")
    gain = equations.first_stage_gain()
    whole = equations.transfer()
    second = sympy.simplify(whole / gain)
    zseries = sympy.Symbol("Zseries")

    # write the second stage without the divider by hand
    hand = -equations.gm2 * equations.Zout * equations.Rload / (equations.Zout + zseries + equations.Rload)
    divider = sympy.simplify(second / hand)
    limit = sympy.limit(divider, equations.Cd, sympy.oo)
    large = divider.subs(equations.Cd, 1000 * equations.Cgs2)
    print(f"  divider {divider}, limit {limit}, at Cd = 1000 Cgs2 {float(large):.6f}")
    assert sympy.simplify(divider - equations.Cd / (equations.Cd + equations.Cgs2)) == 0
    assert limit == 1
    assert float(large) == pytest.approx(1 / 1.001, rel=1e-12)

    # evaluate both at 4 GHz with the deck's first stage and a made-up second stage
    frequency = 4e9
    omega = 2 * math.pi * frequency
    cd, cgs2, gm2, rload = 1e-12, 150e-15, 40e-3, 50.0
    zout = 1 / (1 / 300 + 1 / (1j * omega * 5e-9) + 1j * omega * 0.2e-12)
    zseries_value = 1 / (1j * omega * 2e-12) + 1j * omega * 1e-9
    numbers = {equations.s: 1j * omega, equations.Cd: cd, equations.Cgs2: cgs2, equations.gm2: gm2,
               equations.Zout: zout, zseries: zseries_value, equations.Rload: rload}
    numbers |= {getattr(equations, name): value for name, value in STAGE.items() if name != "ZL"}
    numbers[equations.ZL] = complex(load_impedance(frequency))
    symbolic = complex(whole.subs(numbers).evalf()) / complex(gain.subs(numbers).evalf())
    numbered = output_transfer(frequency, cd, cgs2, gm2, zout, zseries_value, rload)
    print(f"  at 4 GHz: transfer()/first_stage_gain() {symbolic:.6g}, output_transfer {numbered:.6g}")
    assert abs(numbered / symbolic - 1) < 1e-9
