"""The amplifier model against ngspice on the LNA's first cut."""

import os
from pathlib import Path

import numpy as np
import pytest

from vilmar.lna import predict
from vilmar.lna.evaluate import _run, deck, netlist
from vilmar.lna.model import Circuit
from vilmar.measure import noise as noise_measure
from vilmar.measure import sparams
from vilmar.measure.band import inside

FIRST_CUT = Path("design/lna/lna_first_cut.sch")
CORNERS = ("tt", "slow", "fast")
BIAS = 100e-6
S_TOLERANCE = 1.0
NF_TOLERANCE = 0.3
MU_TOLERANCE = 0.02
MATCH_FLOOR = -20.0


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The sp and noise benches on the first cut at each corner, and the model of each."""
    os.environ["PDK"] = "ihp-sg13g2"
    folder = tmp_path_factory.mktemp("model_lna")
    schematic = folder / "lna.sch"
    schematic.write_text(FIRST_CUT.read_text())
    cells = netlist(schematic, folder / "netlist")
    circuit = Circuit.from_netlist(cells)
    found = {}
    for corner in CORNERS:
        for bench in ("sp", "noise"):
            _run(deck(bench, cells, corner, f"{BIAS * 1e6:g}u"), folder / f"{bench}_{corner}")
        model, _ = predict.at_corner(circuit, corner, BIAS)
        found[corner] = (folder, model)
    return found


@pytest.mark.parametrize("corner", CORNERS)
def test_model_s_parameters_against_ngspice(runs, corner):
    folder, model = runs[corner]
    frequencies, simulated = sparams.read(folder / f"sp_{corner}" / "sparams.s2p")
    predicted = model.s_parameters(frequencies)
    band = inside(frequencies, 2e9, 6e9)
    worst = {}
    for name, (row, column) in (("S11", (0, 0)), ("S21", (1, 0))):
        model_db = sparams.decibels(predicted[band, row, column])
        ngspice_db = sparams.decibels(simulated[band, row, column])

        # a null of S11 moves tens of dB with a small shift, so both curves are held at MATCH_FLOOR, far below the row
        if name == "S11":
            model_db, ngspice_db = np.maximum(model_db, MATCH_FLOOR), np.maximum(ngspice_db, MATCH_FLOOR)
        difference = model_db - ngspice_db
        worst[name] = difference[np.argmax(np.abs(difference))]
        print(f"{corner}: {name} model less ngspice from {difference.min():+.2f} to {difference.max():+.2f} dB")
    mu = sparams.stability(predicted) - sparams.stability(simulated)
    print(f"{corner}: mu model less ngspice from {mu.min():+.4f} to {mu.max():+.4f} from 0.1 to 20 GHz")
    assert abs(worst["S11"]) <= S_TOLERANCE and abs(worst["S21"]) <= S_TOLERANCE
    assert np.abs(mu).max() <= MU_TOLERANCE


@pytest.mark.parametrize("corner", CORNERS)
def test_model_noise_figure_against_ngspice(runs, corner):
    folder, model = runs[corner]
    celsius, frequencies, (total, source, load) = noise_measure.read(folder / f"noise_{corner}" / "noise.raw")
    simulated = 10 * np.log10(noise_measure.noise_factor(total, source, load, celsius + 273.15))
    predicted = model.noise_figure_db(frequencies)
    difference = predicted - simulated
    print(f"{corner}: NF model less ngspice from {difference.min():+.3f} to {difference.max():+.3f} dB")
    assert np.abs(difference).max() <= NF_TOLERANCE
