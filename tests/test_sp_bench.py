"""S-parameter bench and its figures"""

import cmath
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf
from skrf.media import DefinedGammaZ0

from vilmar.bench import DECKS, run_bench
from vilmar.lna.evaluate import EvaluationError, _measure
from vilmar.measure import MeasureError, operating
from vilmar.measure.sparams import MODELS, figures, measure, read, stability, worse
from vilmar.spice import SpiceError

CASES = Path("tests/cases")
POST = Path("benches/post/sp.py")
SMALL = CASES / "sp_small.s2p"
ONE_PORT = CASES / "sp_one_port.s1p"
OPERATING_POINT = CASES / "op_bench.raw"
FALSE_POINT = CASES / "op_false.raw"
FALSE_BIAS = CASES / "op_false_bias.sp"
SUPPLY = {"vdd": 1.2, "ibias": 1e-4}
PARAMETERS = {"S11": (0, 0), "S21": (1, 0), "S12": (0, 1), "S22": (1, 1)}
FIGURES = ("s11_max_db", "s21_min_db", "s22_max_db", "s12_max_db", "mu_min")
PI_FILE, PI_POINT = MODELS["pi"]
LADDER_FILE, LADDER_POINT = MODELS["ladder"]

DB_TOLERANCE = 0.01

# the false-bias case's diode and transconductor, as its deck gives them
SATURATION_CURRENT = 1e-14
THERMAL_VOLTAGE = 0.025852
GM_PER_VOLT = 0.168
DEGREE_TOLERANCE = 0.5
MU_TOLERANCE = 0.001


def hand_mu(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - s11.conjugate() * delta) + abs(s12 * s21))


def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


def post(folder, point=OPERATING_POINT):
    """Run the post script on folder, with the operating point given for each model unless the folder holds one."""
    for name in (PI_POINT, LADDER_POINT):
        if not (Path(folder) / name).exists():
            shutil.copyfile(point, Path(folder) / name)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment)


def series_rlc(frequency):
    media = DefinedGammaZ0(frequency, z0=50)
    return media.resistor(5) ** media.inductor(2e-9) ** media.capacitor(0.5e-12)


def shunt_rlc(frequency):
    media = DefinedGammaZ0(frequency, z0=50)
    return media.shunt_resistor(200) ** media.shunt_inductor(1e-9) ** media.shunt_capacitor(0.8e-12)


def amplifier_y(frequencies):
    """Y-parameters of tests/cases/sp_amplifier.sp."""
    omega = 2 * np.pi * np.asarray(frequencies)
    y = np.zeros((omega.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / 200 + 1j * omega * (0.2e-12 + 0.05e-12)
    y[:, 0, 1] = -1j * omega * 0.05e-12
    y[:, 1, 0] = 0.1 - 1j * omega * 0.05e-12
    y[:, 1, 1] = 1 / 500 + 1j * omega * 0.05e-12
    return y


@pytest.mark.parametrize("case, network", [("sp_series_rlc.sp", series_rlc), ("sp_shunt_rlc.sp", shunt_rlc)])
def test_rlc_matches_scikit_rf(tmp_path, case, network):
    print(f"{case}: bench S-parameters against scikit-rf's network of the same elements")
    printed = run_bench("sp", tmp_path, includes=[CASES / case], params=SUPPLY)
    frequencies, measured = read(tmp_path / PI_FILE)

    # check the sweep, and the ladder's run, which is the same without a spiral
    assert np.array_equal(read(tmp_path / LADDER_FILE)[1], measured)
    assert frequencies.size == 399
    assert frequencies[0] == 1e8 and frequencies[-1] == 2e10

    # compare every point of all four parameters
    expected = network(skrf.Frequency.from_f(frequencies, unit="Hz")).s
    decibel_error = np.abs(20 * np.log10(np.abs(measured)) - 20 * np.log10(np.abs(expected)))
    degree_error = np.abs(np.degrees(np.angle(measured / expected)))
    for name, (row, column) in PARAMETERS.items():
        span = np.ptp(20 * np.log10(np.abs(expected[:, row, column])))
        turn = np.ptp(np.degrees(np.unwrap(np.angle(expected[:, row, column]))))
        print(f"  {name}: largest difference {decibel_error[:, row, column].max():.2e} dB "
              f"and {degree_error[:, row, column].max():.2e} degrees over a {span:.1f} dB and {turn:.1f} degree swing")
        assert span > 10 and turn > 90
    assert decibel_error.max() < DB_TOLERANCE
    assert degree_error.max() < DEGREE_TOLERANCE

    # check the post script's figures against those of scikit-rf's network
    for name, value in figures(frequencies, expected).items():
        tolerance = MU_TOLERANCE if name == "mu_min" else DB_TOLERANCE
        print(f"  {name} = {printed[name]:.6f} against {value:.6f}")
        assert printed[name] == pytest.approx(value, abs=tolerance)


def test_amplifier_through_bench_is_unstable(tmp_path):
    print("transconductance amplifier with gate-drain feedback through the bench: mu_min below 1")
    printed = run_bench("sp", tmp_path, includes=[CASES / "sp_amplifier.sp"], params=SUPPLY)
    frequencies, _ = read(tmp_path / "sparams.s2p")

    # take mu by hand at every point of the analytic network
    expected = skrf.network.y2s(amplifier_y(frequencies), z0=50)
    mus = [hand_mu(point[0, 0], point[1, 0], point[0, 1], point[1, 1]) for point in expected]
    print(f"  mu_min = {printed['mu_min']:.6f} against {min(mus):.6f}, mu = {mus[0]:.3f} at 0.1 GHz")
    assert mus[0] > 1
    assert printed["mu_min"] == pytest.approx(min(mus), abs=MU_TOLERANCE)
    assert printed["mu_min"] < 1


def test_textbook_fet_mu():
    print("mu of a GaAs FET at 2 GHz against a hand calculation")
    s11, s21, s12, s22 = polar(0.894, -60.6), polar(3.122, 123.6), polar(0.020, 62.4), polar(0.781, -27.6)
    delta = s11 * s22 - s12 * s21
    expected = (1 - abs(s11) ** 2) / (abs(s22 - s11.conjugate() * delta) + abs(s12 * s21))

    values = measure(CASES / "sp_fet.s2p")
    print(f"  |Delta| = {abs(delta):.4f}, mu_min = {values['mu_min']:.6f} against {expected:.6f}")
    assert values["mu_min"] == pytest.approx(expected, abs=MU_TOLERANCE)
    assert values["mu_min"] < 1
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(0.894), abs=1e-6)
    assert values["s21_min_db"] == pytest.approx(20 * math.log10(3.122), abs=1e-6)
    assert values["s12_max_db"] == pytest.approx(20 * math.log10(0.020), abs=1e-6)
    assert values["s22_max_db"] == pytest.approx(20 * math.log10(0.781), abs=1e-6)


def test_matched_attenuator_mu():
    print("mu of a matched 6 dB attenuator is 1/|S21|^2")
    gain = 10 ** (-6 / 20)
    s = np.array([[[0, gain], [gain, 0]]], dtype=complex)
    assert stability(s)[0] == pytest.approx(1 / gain**2, abs=MU_TOLERANCE)


def test_matched_isolator_mu_fails():
    print("mu of a matched one-way two-port has no value")
    s = np.array([[[0, 0], [2, 0]]], dtype=complex)
    with pytest.raises(MeasureError, match="mu has no value"):
        stability(s)


# band picks on 1.95 to 6.05 GHz in 50 MHz steps
BAND_FREQUENCIES = np.arange(39, 122) * 5e7
BASE = {"S11": polar(0.1, -30), "S21": polar(3, 150), "S12": polar(0.05, 40), "S22": polar(0.2, -60)}
WORST = {"s11_max_db": ("S11", 0.5), "s21_min_db": ("S21", 1.0), "s22_max_db": ("S22", 0.6),
         "s12_max_db": ("S12", 0.2)}


def band_sweep():
    s = np.zeros((BAND_FREQUENCIES.size, 2, 2), dtype=complex)
    for name, (row, column) in PARAMETERS.items():
        s[:, row, column] = BASE[name]
    return s


@pytest.mark.parametrize("where, counted", [
    (2e9, True),
    (6e9, True),
    (1.95e9, False),
    (6.05e9, False),
])
@pytest.mark.parametrize("figure", list(WORST))
def test_band_edges(figure, where, counted):
    name, magnitude = WORST[figure]
    print(f"{figure}: worst {name} at {where / 1e9:g} GHz is {'counted' if counted else 'not counted'}")
    s = band_sweep()
    row, column = PARAMETERS[name]
    index = int(np.argmin(np.abs(BAND_FREQUENCIES - where)))
    s[index, row, column] = magnitude * BASE[name] / abs(BASE[name])

    value = figures(BAND_FREQUENCIES, s)[figure]
    expected = 20 * math.log10(magnitude if counted else abs(BASE[name]))
    assert value == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("index", [0, -1], ids=["first", "last"])
def test_mu_least_over_whole_sweep(index):
    print(f"mu_min: least mu at the {'first' if index == 0 else 'last'} point of the sweep, outside the band")
    s = band_sweep()
    s[index, 0, 0] = polar(0.8, -30)
    base = hand_mu(BASE["S11"], BASE["S21"], BASE["S12"], BASE["S22"])
    worst = hand_mu(s[index, 0, 0], BASE["S21"], BASE["S12"], BASE["S22"])
    assert worst < base

    assert figures(BAND_FREQUENCIES, s)["mu_min"] == pytest.approx(worst, abs=1e-9)


def test_band_without_points_fails():
    print("a sweep with no point from 2 to 6 GHz")
    frequencies = np.array([1e9, 1.95e9, 6.05e9])
    with pytest.raises(MeasureError, match="no frequency point"):
        figures(frequencies, band_sweep()[:3])


def write_both(folder, pi_text=None, ladder_text=None):
    """Write the Touchstone file of each spiral model into folder, the small network unless told otherwise."""
    small = SMALL.read_text()
    (Path(folder) / PI_FILE).write_text(small if pi_text is None else pi_text)
    (Path(folder) / LADDER_FILE).write_text(small if ladder_text is None else ladder_text)


def printed_figures(done):
    printed = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def test_post_script_prints_figures(tmp_path):
    print("post script on two equal Touchstone files prints every figure and names both models")
    write_both(tmp_path)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr

    printed = printed_figures(done)
    assert tuple(printed) == FIGURES
    for name, value in measure(SMALL).items():
        assert printed[name] == pytest.approx(value, abs=1e-6)
        assert f"sp: {name} from the pi and the ladder (" in done.stderr


def changed(parameter, factor):
    """The small network as Touchstone text with one S-parameter scaled by factor."""
    frequencies, s = read(SMALL)
    row, column = PARAMETERS[parameter]
    s[:, row, column] *= factor
    lines = ["# Hz S RI R 50"]
    for frequency, point in zip(frequencies, s):
        values = [point[0, 0], point[1, 0], point[0, 1], point[1, 1]]
        lines.append(f" {frequency:.6e} " + " ".join(f"{value.real:.9e} {value.imag:.9e}" for value in values))
    return "\n".join(lines) + "\n"


# one S-parameter changed in one model, and the figures that the change must make worse in that model;
# S21 lowered raises mu, so mu_min must still come from the other model
CHANGES = {
    "s21 lowered": ("S21", 0.9, {"s21_min_db": "lower"}, {"mu_min"}),
    "s11 raised": ("S11", 1.1, {"s11_max_db": "higher", "mu_min": "lower"}, set()),
}


@pytest.mark.parametrize("worse_model", ["pi", "ladder"])
@pytest.mark.parametrize("change", list(CHANGES))
def test_post_script_prints_the_worse_model(tmp_path, change, worse_model):
    parameter, factor, made_worse, made_better = CHANGES[change]
    print(f"{change} in the {worse_model}: each figure is the worse of the two, named by its model")
    other = "ladder" if worse_model == "pi" else "pi"
    text = changed(parameter, factor)
    if worse_model == "pi":
        write_both(tmp_path, pi_text=text)
    else:
        write_both(tmp_path, ladder_text=text)
    (tmp_path / "changed.s2p").write_text(text)
    values = {worse_model: measure(tmp_path / "changed.s2p"), other: measure(SMALL)}

    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = printed_figures(done)
    assert tuple(printed) == FIGURES

    # the changed figures from the changed model
    for name, direction in made_worse.items():
        lower = values[worse_model][name] < values[other][name]
        print(f"  {name}: {worse_model} {values[worse_model][name]:.6f}, {other} {values[other][name]:.6f}, "
              f"printed {printed[name]:.6f}")
        assert lower == (direction == "lower")
        assert printed[name] == pytest.approx(values[worse_model][name], abs=1e-6)
        assert f"sp: {name} from the {worse_model} (" in done.stderr

    # a figure that the change improves from the other model
    for name in made_better:
        print(f"  {name}: {worse_model} {values[worse_model][name]:.6f}, {other} {values[other][name]:.6f}, "
              f"printed {printed[name]:.6f}")
        assert printed[name] == pytest.approx(values[other][name], abs=1e-6)
        assert f"sp: {name} from the {other} (" in done.stderr

    # every figure against a plain pick
    senses = {"s11_max_db": max, "s21_min_db": min, "s22_max_db": max, "s12_max_db": max, "mu_min": min}
    for name, sense in senses.items():
        assert printed[name] == pytest.approx(sense(values["pi"][name], values["ladder"][name]), abs=1e-6)


def test_worse_refuses_what_it_cannot_decide():
    print("the worse of the models needs two results with the same figures, each with a sense")
    figures_small = measure(SMALL)
    with pytest.raises(MeasureError, match="needs two results, not 1"):
        worse({"pi": figures_small})
    with pytest.raises(MeasureError, match="different figures"):
        worse({"pi": figures_small, "ladder": {name: figures_small[name] for name in FIGURES[:-1]}})
    with pytest.raises(MeasureError, match="no sense"):
        worse({"pi": {"gain_db": 1.0}, "ladder": {"gain_db": 2.0}})


GARBLES = {
    "cut short": (lambda text: text[: text.rindex("4.503729e-01")], "cannot read"),
    "word in a number": (lambda text: text.replace("5.076580e-01", "5.07658x-01"), "cannot read"),
    "not a number": (lambda text: text.replace("5.076580e-01", "nan"), "not finite"),
    "no frequency point": (lambda text: "".join(line for line in text.splitlines(True) if not line.startswith(" ")),
                           "no frequency point"),
    "frequency that falls": (lambda text: text.replace(" 4.000000e+09", " 1.000000e+09"), "2 were read"),
    "frequency repeated": (lambda text: text.replace(" 4.000000e+09", " 2.000000e+09"), "do not increase"),
    "empty": (lambda text: "", "cannot read"),
    "75 ohm reference": (lambda text: text.replace("R 50", "R 75"), "not referred to 50 ohm"),
    "one-port data": (lambda text: ONE_PORT.read_text(), "holds 3 values"),
}


@pytest.mark.parametrize("model", ["pi", "ladder"])
@pytest.mark.parametrize("garble", list(GARBLES))
def test_garbled_file_fails(tmp_path, garble, model):
    print(f"the {model}'s Touchstone file garbled ({garble}), the other good: the post script exits non-zero")
    change, message = GARBLES[garble]
    garbled = change(SMALL.read_text())
    write_both(tmp_path, **{f"{model}_text": garbled})
    path = tmp_path / MODELS[model][0]
    with pytest.raises(MeasureError, match=message):
        measure(path)

    done = post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr and path.name in done.stderr


def test_one_port_file_fails():
    print("a one-port Touchstone file is not a two-port")
    with pytest.raises(MeasureError, match="not a two-port"):
        measure(ONE_PORT)


@pytest.mark.parametrize("model", ["pi", "ladder"])
def test_missing_file_fails(tmp_path, model):
    print(f"the {model}'s Touchstone file was never written, the other is good")
    write_both(tmp_path)
    path = tmp_path / MODELS[model][0]
    path.unlink()
    with pytest.raises(MeasureError, match="no Touchstone file"):
        measure(path)

    done = post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no Touchstone file" in done.stderr and path.name in done.stderr


def test_post_script_without_folder_fails():
    print("post script with SIGNOFF_DIR unset")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


@pytest.mark.parametrize("point", [PI_POINT, LADDER_POINT])
def test_post_script_refuses_a_false_point(tmp_path, point):
    print(f"post script on two small Touchstone files beside an {point} with IBIAS at -3 MV")
    write_both(tmp_path)
    shutil.copyfile(FALSE_POINT, tmp_path / point)
    done = post(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "node ibias sits at -3.0303e+06 V" in done.stderr


@pytest.mark.parametrize("point", [PI_POINT, LADDER_POINT])
def test_post_script_without_operating_point_fails(tmp_path, point):
    print(f"post script on two small Touchstone files with no {point}")
    write_both(tmp_path)
    for name in (PI_POINT, LADDER_POINT):
        if name != point:
            shutil.copyfile(OPERATING_POINT, tmp_path / name)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "cannot read" in done.stderr and point in done.stderr


def test_sizing_measure_reads_the_pi_model(tmp_path):
    print("the sizing's own measurement of an sp run reads the single pi and checks both runs' rails")
    text = changed("S21", 0.9)
    write_both(tmp_path, ladder_text=text)
    (tmp_path / "changed.s2p").write_text(text)
    shutil.copyfile(OPERATING_POINT, tmp_path / PI_POINT)
    shutil.copyfile(OPERATING_POINT, tmp_path / LADDER_POINT)
    worst, _ = worse({"pi": measure(SMALL), "ladder": measure(tmp_path / "changed.s2p")})
    assert worst["s21_min_db"] < measure(SMALL)["s21_min_db"]
    assert _measure("sp", tmp_path, {}, "tt") == pytest.approx(measure(SMALL))

    # refuse a false point in either run, and a missing ladder file
    for point in (PI_POINT, LADDER_POINT):
        shutil.copyfile(FALSE_POINT, tmp_path / point)
        with pytest.raises(EvaluationError, match="node ibias sits at -3.0303e"):
            _measure("sp", tmp_path, {}, "tt")
        shutil.copyfile(OPERATING_POINT, tmp_path / point)
    (tmp_path / LADDER_FILE).unlink()
    with pytest.raises(EvaluationError, match="no Touchstone file"):
        _measure("sp", tmp_path, {}, "tt")


def sparams_db(s):
    return 20 * np.log10(np.abs(s))


def false_bias_y(frequencies):
    """Y-parameters of tests/cases/op_false_bias.sp at its true point, where the diode carries IBIAS."""
    bias = THERMAL_VOLTAGE * math.log(SUPPLY["ibias"] / SATURATION_CURRENT + 1)
    transconductance = GM_PER_VOLT * bias
    y = np.zeros((len(frequencies), 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / 100 + 1 / 10e3
    y[:, 0, 1] = -1 / 10e3
    y[:, 1, 0] = -1 / 10e3 - transconductance
    y[:, 1, 1] = 1 / 100 + 1 / 10e3
    return y


def test_false_bias_needs_the_node_set(tmp_path):
    print("diode bias with a negative pull: without the node set the post script refuses it, with it the "
          "figures are those of the network at its true point")
    decks = tmp_path / "decks"
    decks.mkdir()
    text = (DECKS / "sp.spice").read_text()
    assert ".nodeset v(ibias)=" in text
    (decks / "sp.spice").write_text("\n".join(line for line in text.splitlines()
                                              if not line.lower().startswith(".nodeset")) + "\n")
    with pytest.raises(SpiceError, match="node ibias sits at -3.03"):
        run_bench("sp", tmp_path / "bare", includes=[FALSE_BIAS], params=SUPPLY, decks=decks)
    false_s21 = figures(*read(tmp_path / "bare" / "sparams.s2p"))["s21_min_db"]

    printed = run_bench("sp", tmp_path / "set", includes=[FALSE_BIAS], params=SUPPLY)
    frequencies, measured = read(tmp_path / "set" / "sparams.s2p")
    expected = skrf.network.y2s(false_bias_y(frequencies), z0=50)
    assert np.max(np.abs(sparams_db(measured) - sparams_db(expected))) < DB_TOLERANCE
    for name, value in figures(frequencies, expected).items():
        tolerance = MU_TOLERANCE if name == "mu_min" else DB_TOLERANCE
        print(f"  {name} = {printed[name]:.6f} against {value:.6f}")
        assert printed[name] == pytest.approx(value, abs=tolerance)
    print(f"  s21_min_db at the false point would have read {false_s21:.2f} dB")
    assert abs(false_s21 - printed["s21_min_db"]) > 20

