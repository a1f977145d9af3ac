"""Noise and DC benches on resistor networks"""

import math
from pathlib import Path

import numpy as np
import pytest

from vilmar.bench import DECKS, run_bench
from vilmar.measure import MeasureError
from vilmar.measure.noise import attenuator_factor, band_figures, decibels, figures, noise_factor
from vilmar.spice import SpiceError

ATTENUATOR = Path("tests/cases/attenuator.sp")
DIVIDER = Path("tests/cases/divider.sp")
SUPPLY = {"vdd": 1.2, "ibias": "100u"}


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
