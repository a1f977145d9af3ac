"""Noise and DC benches on resistor networks"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vilmar.bench import DECKS, run_bench
from vilmar.lna.evaluate import EvaluationError, _measure
from vilmar.measure import MeasureError, operating
from vilmar.measure.noise import attenuator_factor, band_figures, decibels, figures, noise_factor
from vilmar.spice import SpiceError

ATTENUATOR = Path("tests/cases/attenuator.sp")
DIVIDER = Path("tests/cases/divider.sp")
FALSE_BIAS = Path("tests/cases/op_false_bias.sp")
OPERATING_POINT = Path("tests/cases/op_bench.raw")
FALSE_POINT = Path("tests/cases/op_false.raw")
BLOCK = Path("build/lna/lna.spice")
SUPPLY = {"vdd": 1.2, "ibias": "100u"}
BENCHES = ("sp", "noise", "iip3", "dc")
BIAS_NODES = {"ibias": "IBIAS", "xdut.g": "g", "xdut.r": "r", "xdut.vdiv": "vdiv", "xdut.g2": "g2"}

# the false-bias case's diode, as its deck gives it
SATURATION_CURRENT = 1e-14
THERMAL_VOLTAGE = 0.025852


@pytest.mark.parametrize("celsius", [85, -40])
@pytest.mark.parametrize("loss_db", [3, 10])
def test_attenuator_against_the_hand_formula(tmp_path, celsius, loss_db):
    print(f"matched {loss_db} dB attenuator at {celsius} C against F = 1 + (L - 1) T / 290")
    got = run_bench("noise", tmp_path, [ATTENUATOR], dict(SUPPLY, loss_db=loss_db), temp=celsius)
    hand = decibels(attenuator_factor(10 ** (loss_db / 10), celsius + 273.15))
    print(f"  bench {got['nf_max_db']:.4f} dB, hand {hand:.4f} dB, ripple {got['nf_ripple_db']:.2e} dB")
    assert got["nf_max_db"] == pytest.approx(hand, abs=0.05)
    assert got["nf_ripple_db"] < 0.01


def test_divider_against_its_hand_formula(tmp_path):
    print("series 100 ohm and shunt 200 ohm divider at 27 C against node analysis by hand")
    series, shunt, source, load = 100.0, 200.0, 50.0, 50.0
    got = run_bench("noise", tmp_path, [DIVIDER], dict(SUPPLY, r_series=series, r_shunt=shunt), temp=27)
    # every density below is over 4kT, which cancels
    parallel = shunt * load / (shunt + load)
    gain = parallel / (source + series + parallel)
    seen_from_shunt = 1 / (1 / (source + series) + 1 / shunt + 1 / load)
    from_source = source * gain ** 2
    from_series = series * gain ** 2
    from_shunt = seen_from_shunt ** 2 / shunt
    factor = 1 + (from_series + from_shunt) / from_source * (27 + 273.15) / 290
    print(f"  bench {got['nf_max_db']:.4f} dB, hand {decibels(factor):.4f} dB")
    assert got["nf_max_db"] == pytest.approx(decibels(factor), abs=0.05)


def test_source_taken_at_the_corner_temperature_would_fail(tmp_path):
    print("the same runs read without rescaling the source to 290 K miss the formula at 85 C and -40 C")
    for celsius in (85, -40):
        folder = tmp_path / f"t{celsius}"
        run_bench("noise", folder, [ATTENUATOR], dict(SUPPLY, loss_db=6), temp=celsius)
        from vilmar.measure.noise import read

        _, _, (total, source, load) = read(folder / "noise.raw")
        unscaled = decibels(float(np.max((total - load) / source)))
        hand = decibels(attenuator_factor(10 ** 0.6, celsius + 273.15))
        print(f"  {celsius} C: unscaled {unscaled:.3f} dB against {hand:.3f} dB")
        assert abs(unscaled - hand) > 0.05


def test_port_source_bench_fails(tmp_path):
    print("a noise bench driven from a port source has no source resistor noise and must fail")
    deck = (DECKS / "noise.spice").read_text()
    assert "Vsrc src 0 dc 0 ac 1" in deck and "Rsrc rfin src 50" in deck
    deck = deck.replace("Vsrc src 0 dc 0 ac 1", "Vsrc rfin 0 dc 0 ac 1 portnum 1 z0 50")
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith("Rsrc "))
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "noise.spice").write_text(deck + "\n")
    with pytest.raises(SpiceError, match="onoise_rsrc"):
        run_bench("noise", tmp_path / "run", [ATTENUATOR], dict(SUPPLY, loss_db=6), temp=27, decks=decks)


def test_corner_temperature_must_match_the_deck(tmp_path):
    print("a noise run whose circuit temperature differs from the corner's fails")
    run_bench("noise", tmp_path, [ATTENUATOR], dict(SUPPLY, loss_db=6), temp=27)
    figures(tmp_path / "noise.raw", expected_celsius=27)
    with pytest.raises(MeasureError, match="not at the corner"):
        figures(tmp_path / "noise.raw", expected_celsius=85)


def test_worst_and_ripple_in_both_orders():
    print("nf_max and ripple with the worst point first and last")
    source = np.ones(3)
    load = np.zeros(3)
    rising = np.array([2.0, 3.0, 4.0])
    for total in (rising, rising[::-1]):
        factor = noise_factor(total, source, load, 290)
        assert np.max(factor) == pytest.approx(4.0) and np.min(factor) == pytest.approx(2.0)


def test_band_edges():
    print("a worse point just outside 2 to 6 GHz is not counted, one on either edge is")
    frequency = np.array([1.95e9, 2e9, 4e9, 6e9, 6.05e9])
    source, load = np.ones(5), np.zeros(5)
    outside = np.array([9.0, 2.0, 2.0, 2.0, 9.0])
    got = band_figures(frequency, outside, source, load, 16.85)
    assert got["nf_max_db"] == pytest.approx(decibels(2.0)) and got["nf_ripple_db"] == pytest.approx(0)
    for edge in (1, 3):
        total = np.full(5, 2.0)
        total[edge] = 5.0
        got = band_figures(frequency, total, source, load, 16.85)
        assert got["nf_max_db"] == pytest.approx(decibels(5.0))
        assert got["nf_ripple_db"] == pytest.approx(decibels(5.0) - decibels(2.0))
    with pytest.raises(MeasureError, match="no frequency point"):
        band_figures(frequency, outside, source, load, 16.85, 6.1e9, 7e9)


def test_noise_factor_refuses_bad_densities():
    print("no source noise, a NaN, unequal lengths and more source and load noise than the total")
    with pytest.raises(MeasureError, match="source resistor adds no"):
        noise_factor([1.0], [0.0], [0.0], 300)
    with pytest.raises(MeasureError, match="not finite"):
        noise_factor([math.nan], [1.0], [0.0], 300)
    with pytest.raises(MeasureError, match="differ in length"):
        noise_factor([1.0, 2.0], [1.0], [0.0], 300)
    with pytest.raises(MeasureError, match="exceed"):
        noise_factor([1.0], [0.8], [0.5], 300)


def test_missing_and_garbled_noise_output_fail(tmp_path):
    print("no noise.raw, a cut one and one without the noise plot: the post script fails the run")
    with pytest.raises(MeasureError, match="cannot read"):
        figures(tmp_path / "noise.raw")
    run_bench("noise", tmp_path / "good", [ATTENUATOR], dict(SUPPLY, loss_db=6), temp=27)
    text = (tmp_path / "good" / "noise.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[: len(text) // 2])
    with pytest.raises(MeasureError):
        figures(tmp_path / "cut.raw")
    (tmp_path / "op.raw").write_text(text[: text.index("Title:", 10)])
    with pytest.raises(MeasureError, match="1 plots"):
        figures(tmp_path / "op.raw")


def test_dc_bench_adds_ibias_to_the_supply_current(tmp_path):
    print("1 kohm from VDD plus 110 uA of IBIAS at 1.2 V reads 1.31 mA")
    got = run_bench("dc", tmp_path, [ATTENUATOR], {"vdd": 1.2, "ibias": "110u", "loss_db": 6}, temp=27)
    assert got["idd_ma"] == pytest.approx(1.2 + 0.11, rel=1e-6)


def test_dc_bench_without_its_block_fails(tmp_path):
    print("the dc bench with no block included fails in ngspice")
    with pytest.raises(SpiceError):
        run_bench("dc", tmp_path, [], {"vdd": 1.2, "ibias": "100u"}, temp=27)


def test_post_line_that_is_no_figure_fails(tmp_path, monkeypatch):
    print("a post script that prints -inf voids the run instead of dropping the figure")
    posts = tmp_path / "post"
    posts.mkdir()
    (posts / "dc.py").write_text('print("idd_ma = -inf")\n')
    monkeypatch.setattr("vilmar.bench.POST", posts)
    with pytest.raises(SpiceError, match="no figure"):
        run_bench("dc", tmp_path / "run", [ATTENUATOR], {"vdd": 1.2, "ibias": "100u", "loss_db": 6}, temp=27)


def run_post(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, f"benches/post/{bench}.py"], capture_output=True, text=True,
                          env=environment)


def plant(text, vector, value):
    """The text of an op.raw with one vector's value replaced."""
    lines = text.splitlines()
    start, end = lines.index("Variables:"), lines.index("Values:")
    names = [line.split()[1] for line in lines[start + 1:end]]
    row = end + 1 + names.index(vector)
    lines[row] = (" 0\t" if row == end + 1 else "\t") + f"{value:.15e}"
    return "\n".join(lines) + "\n"


def planted(folder, *changes):
    """An op.raw in folder from the case at tt, with each (vector, value) of changes put in."""
    text = OPERATING_POINT.read_text()
    for vector, value in changes:
        text = plant(text, vector, value)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / operating.FILE
    path.write_text(text)
    return path


def decks_without_node_set(folder):
    """Copies of the bench decks with their .nodeset lines dropped."""
    folder.mkdir()
    for bench in BENCHES:
        text = (DECKS / f"{bench}.spice").read_text()
        assert ".nodeset" in text
        kept = [line for line in text.splitlines() if not line.lower().startswith(".nodeset")]
        (folder / f"{bench}.spice").write_text("\n".join(kept) + "\n")
    return folder


def test_every_bench_sets_the_bias_nodes():
    print("each bench deck sets IBIAS, g, r, vdiv and g2 and writes its operating point; the block has those nets")
    for bench in BENCHES:
        text = (DECKS / f"{bench}.spice").read_text()
        lines = [line for line in text.splitlines() if line.lower().startswith(".nodeset")]
        assert len(lines) == 1, bench
        values = {name.lower(): float(value) for name, value in re.findall(r"v\(([\w.]+)\)=(\S+)", lines[0])}
        print(f"  {bench}: {values}")
        assert set(values) == set(BIAS_NODES)
        assert 0.55 <= values["ibias"] == values["xdut.g"] <= 0.75
        assert 0.8 <= values["xdut.vdiv"] == values["xdut.g2"] <= 1.15
        assert 0.2 <= values["xdut.r"] <= 0.45
        assert "write op.raw all" in text

    # ngspice only warns of a node set on a node that does not exist, so check the names in the block
    lines = BLOCK.read_text().splitlines()
    ports = next(line for line in lines if line.lower().startswith(".subckt lna")).split()[2:]
    nets = {word for line in lines if line.strip() and not line.startswith(("*", ".", "+"))
            for word in line.split()[1:] if "=" not in word}
    for node, net in BIAS_NODES.items():
        assert net in (ports if node == "ibias" else nets), f"{BLOCK} has no net {net}"


@pytest.mark.parametrize("vector, offset, refused", [
    ("v(xdut.o)", 0.51, True),
    ("v(xdut.o)", 0.49, False),
    ("v(xdut.x)", -0.51, True),
    ("v(xdut.x)", -0.49, False),
])
def test_rail_limits(tmp_path, vector, offset, refused):
    rail = 1.2 if offset > 0 else 0.0
    print(f"{vector} at {rail + offset:g} V, {abs(offset):g} V {'above VDD' if offset > 0 else 'below VSS'}")
    path = planted(tmp_path, (vector, rail + offset))
    if refused:
        node = vector[2:-1]
        with pytest.raises(MeasureError, match=rf"node {re.escape(node)} sits at {rail + offset:g} V"):
            operating.check_rails(path)
    else:
        assert operating.check_rails(path).voltages[vector[2:-1]] == pytest.approx(rail + offset)


def test_rails_follow_the_supply_node(tmp_path):
    print("with VDD at 1.26 V, a node at 1.75 V is inside and one at 1.77 V is not")
    operating.check_rails(planted(tmp_path / "inside", ("v(vdd)", 1.26), ("v(xdut.o)", 1.75)))
    with pytest.raises(MeasureError, match="node xdut.o sits at 1.77 V"):
        operating.check_rails(planted(tmp_path / "outside", ("v(vdd)", 1.26), ("v(xdut.o)", 1.77)))


def test_false_point_is_refused_with_its_node(tmp_path):
    print("IBIAS near -3 MV, the false point of review R23")
    with pytest.raises(MeasureError, match=r"node ibias sits at -3\.0303e\+06 V.*2 more nodes lie outside"):
        operating.check_rails(FALSE_POINT)


@pytest.mark.parametrize("changes, named", [
    ((("v(xdut.x)", -0.8), ("v(xdut.o)", 3.2)), "xdut.o"),
    ((("v(xdut.x)", -3.0), ("v(xdut.o)", 1.8)), "xdut.x"),
])
def test_furthest_node_is_named(tmp_path, changes, named):
    print(f"two nodes outside the rails, {changes}: the one further out is named")
    with pytest.raises(MeasureError, match=rf"node {named} sits.*1 more node lies outside"):
        operating.check_rails(planted(tmp_path, *changes))


def test_currents_and_model_flows_are_no_nodes(tmp_path):
    print("a branch current and an OSDI flow far outside the rails are not node voltages")
    path = planted(tmp_path, ("v(n.xdut.xrdiv1.nr1#flow(b_re1))", -3e6), ("i(vdd)", 2.0))
    point = operating.check_rails(path)
    assert "n.xdut.xrdiv1.nr1#flow(b_re1)" not in point.voltages
    assert point.currents["vdd"] == 2.0


def cut_short(text):
    return text[: text.index("\t1.089340")]


def without_supply(text):
    return text.replace("v(vdd)", "v(vcc)")


def two_plots(text):
    return text + text


def ac_plot(text):
    return text.replace("Plotname: Operating Point", "Plotname: AC Analysis")


def odd_type(text):
    return text.replace("\tv(xdut.x)\tvoltage", "\tv(xdut.x)\tfrequency")


def empty(text):
    return ""


def word_for_number(text):
    return text.replace("3.987776000000000e-01", "0.39877x6")


def not_a_number(text):
    return text.replace("3.987776000000000e-01", "nan")


@pytest.mark.parametrize("change, message", [
    (None, "cannot read"),
    (cut_short, "ends before point"),
    (word_for_number, "not a number"),
    (not_a_number, "not finite"),
    (without_supply, "no node vdd"),
    (two_plots, "2 plots"),
    (ac_plot, "not an operating point"),
    (odd_type, "type 'frequency'"),
    (empty, "holds no plot"),
])
def test_missing_and_garbled_operating_point_fail(tmp_path, change, message):
    name = getattr(change, "__name__", "missing")
    print(f"op.raw {name}: the check raises and the dc post script exits 1")
    if change is not None:
        (tmp_path / operating.FILE).write_text(change(OPERATING_POINT.read_text()))
    with pytest.raises(MeasureError, match=message):
        operating.check_rails(tmp_path / operating.FILE)

    done = run_post("dc", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert message in done.stderr


def test_dc_post_reads_the_supply_current(tmp_path):
    print("dc post script on the case at tt prints -i(vdd) in mA")
    shutil.copyfile(OPERATING_POINT, tmp_path / operating.FILE)
    done = run_post("dc", tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "idd_ma = 7.369541"


@pytest.mark.parametrize("bench", ["dc", "noise"])
def test_post_scripts_refuse_a_false_point(tmp_path, bench):
    print(f"{bench} post script on a good run whose op.raw holds IBIAS at -3 MV")
    folder = tmp_path / "run"
    run_bench(bench, folder, [ATTENUATOR], dict(SUPPLY, loss_db=6), temp=27)
    shutil.copyfile(FALSE_POINT, folder / operating.FILE)
    done = run_post(bench, folder)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "node ibias sits at -3.0303e+06 V" in done.stderr


def test_sizing_measure_refuses_a_false_point(tmp_path):
    print("the sizing's own measurement of a dc run shares the rail check")
    shutil.copyfile(OPERATING_POINT, tmp_path / operating.FILE)
    assert _measure("dc", tmp_path, {}, "tt") == {"idd_ma": pytest.approx(7.369541)}
    shutil.copyfile(FALSE_POINT, tmp_path / operating.FILE)
    with pytest.raises(EvaluationError, match="node ibias sits at -3.0303e"):
        _measure("dc", tmp_path, {}, "tt")


def test_false_bias_needs_the_node_set(tmp_path):
    print("diode bias with a negative pull: refused without the node set, true point and current with it")
    decks = decks_without_node_set(tmp_path / "decks")
    with pytest.raises(SpiceError, match="node ibias sits at -3.03"):
        run_bench("dc", tmp_path / "bare", [FALSE_BIAS], SUPPLY, temp=27, decks=decks)

    got = run_bench("dc", tmp_path / "set", [FALSE_BIAS], SUPPLY, temp=27)
    bias = operating.check_rails(tmp_path / "set" / operating.FILE).voltages["ibias"]
    hand = THERMAL_VOLTAGE * math.log(1e-4 / SATURATION_CURRENT + 1)
    print(f"  IBIAS {bias:.5f} V against {hand:.5f} V by hand, idd {got['idd_ma']:.4f} mA against 1.3 mA")
    assert bias == pytest.approx(hand, abs=1e-3)
    assert got["idd_ma"] == pytest.approx(1.2 + 0.1, rel=1e-6)
