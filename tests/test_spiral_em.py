"""Spiral model against the kit's openEMS simulation."""

import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from vilmar.spiral import SUBSTRATE_DEPTH, LumpedModel, Spiral, skin_factor

FIXTURES = Path(__file__).resolve().parent / "fixtures" / "openems_octagon"
MESHES = {"0.5 um": "sg13g2-octagon-2nh-openems-mesh0.5um.s1p", "1 um": "sg13g2-octagon-2nh-openems-mesh1um.s1p"}

# the EM case: a 2-turn octagon on TopMetal2 and two TopMetal1 leads to a port across its ends
SPIRAL = Spiral(12, 3, 200, 2)
TM2_SHEET = 1 / (3.03e7 * 3e-6)
TM1_SHEET = 1 / (2.78e7 * 2e-6)
TM1_THICKNESS = 2.0
LEAD_LENGTH, LEAD_WIDTH = 57.0, 12.0
LEAD_PITCH = 15.0

# reached on the 0.5 um mesh from 1 to 10 GHz, as fractions of the EM figure
QUALITY_BELOW = 0.10
INDUCTANCE_ABOVE = 0.08
RESISTANCE_ABOVE = 0.18
AIM_INDUCTANCE = 0.05
AIM_QUALITY = 0.15


class FixtureError(Exception):
    """A Touchstone file that is missing, garbled or not a one-port."""


def read_em(path):
    """Frequencies in Hz and Z11 in ohm of a one-port Touchstone file."""
    path = Path(path)
    if not path.is_file():
        raise FixtureError(f"{path} does not exist")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise FixtureError(f"{path} is not a Touchstone file ({type(error).__name__}: {error})") from None
    if network.nports != 1:
        raise FixtureError(f"{path} has {network.nports} ports, not one")
    if len(network.f) < 2 or not np.all(np.isfinite(network.s)):
        raise FixtureError(f"{path} holds no usable data")
    return network.f, network.z[:, 0, 0]


def bar_inductance(length, width, thickness):
    """Partial self-inductance in H of a straight bar, lengths in um."""
    return 2e-7 * length * 1e-6 * (math.log(2 * length / (width + thickness)) + 0.5
                                   + 0.2235 * (width + thickness) / length)


def mutual_inductance(length, pitch):
    """Partial mutual inductance in H of two parallel bars of one length at a centre pitch, in um."""
    ratio = length / pitch
    return 2e-7 * length * 1e-6 * (math.log(ratio + math.sqrt(1 + ratio**2)) - math.sqrt(1 + 1 / ratio**2) + 1 / ratio)


def leads(frequencies):
    """The two TopMetal1 leads in series with the spiral: skin-effect R and the loop's partial inductance."""
    resistance = 2 * TM1_SHEET * LEAD_LENGTH / LEAD_WIDTH * skin_factor(frequencies, TM1_SHEET, TM1_THICKNESS)
    loop = 2 * (bar_inductance(LEAD_LENGTH, LEAD_WIDTH, TM1_THICKNESS) - mutual_inductance(LEAD_LENGTH, LEAD_PITCH))
    return resistance + 2j * np.pi * frequencies * loop


def model_impedance(frequencies, depth=SUBSTRATE_DEPTH):
    model = LumpedModel(SPIRAL, TM2_SHEET, substrate_depth=depth)
    return model.floating_impedance(frequencies) + leads(frequencies)


def errors(frequencies, em, model):
    """Relative errors of L, R and Q, model over EM less one."""
    return model.imag / em.imag - 1, model.real / em.real - 1, (model.imag / model.real) / (em.imag / em.real) - 1


def band(mesh="0.5 um", low=1e9, high=10e9):
    frequencies, em = read_em(FIXTURES / MESHES[mesh])
    keep = (frequencies >= low - 1) & (frequencies <= high + 1)
    return frequencies[keep], em[keep]


def test_fixture_reads_as_published():
    frequencies, em = read_em(FIXTURES / MESHES["0.5 um"])
    print(f"fixture: {len(frequencies)} points from {frequencies[0]:g} to {frequencies[-1] / 1e9:g} GHz, "
          f"Rdc {em[0].real:.3f} ohm")
    assert em[0].real == pytest.approx(1.61, abs=0.01)
    for frequency, inductance, quality in ((2e9, 1.683e-9, 11.1), (4e9, 1.706e-9, 16.4), (6e9, 1.760e-9, 19.4)):
        index = np.argmin(np.abs(frequencies - frequency))
        assert em[index].imag / (2 * np.pi * frequencies[index]) == pytest.approx(inductance, abs=1e-12)
        assert em[index].imag / em[index].real == pytest.approx(quality, abs=0.05)


def test_lead_loop_by_hand():
    # one bar 57 x 12 x 2 um: 2e-7 * 57e-6 * (ln(114/14) + 0.5 + 0.2235 * 14/57) = 1.14e-11 * 2.652016 = 30.233 pH
    # two at a 15 um pitch: 1.14e-11 * (ln(3.8 + sqrt(15.44)) - sqrt(1 + 1/14.44) + 1/3.8) = 1.14e-11 * 1.274160 = 14.525 pH
    # the loop, 2 (30.233 - 14.525) = 31.416 pH
    loop = 2 * (bar_inductance(LEAD_LENGTH, LEAD_WIDTH, TM1_THICKNESS) - mutual_inductance(LEAD_LENGTH, LEAD_PITCH))
    print(f"lead loop {1e12 * loop:.3f} pH (hand 31.416 pH)")
    assert loop == pytest.approx(31.416e-12, rel=1e-4)


def test_model_against_em():
    frequencies, em = band()
    model = model_impedance(frequencies)
    inductance, resistance, quality = errors(frequencies, em, model)
    print("f (GHz)  L EM (nH)  L model  R EM (ohm)  R model  Q EM  Q model")
    for frequency in np.arange(1e9, 10.5e9, 1e9):
        index = np.argmin(np.abs(frequencies - frequency))
        omega = 2 * np.pi * frequencies[index]
        print(f"{frequency / 1e9:7.0f}  {1e9 * em[index].imag / omega:9.3f}  {1e9 * model[index].imag / omega:7.3f}  "
              f"{em[index].real:10.3f}  {model[index].real:7.3f}  {em[index].imag / em[index].real:4.1f}  "
              f"{model[index].imag / model[index].real:7.1f}")
    print(f"1 to 10 GHz: L {100 * inductance.min():+.1f} to {100 * inductance.max():+.1f}%, "
          f"R {100 * resistance.min():+.1f} to {100 * resistance.max():+.1f}%, "
          f"Q {100 * quality.min():+.1f} to {100 * quality.max():+.1f}%")

    # never kinder than the field solution, and within the tolerances reached
    assert np.all(quality <= 0)
    assert np.all(quality >= -QUALITY_BELOW)
    assert np.all((inductance >= 0) & (inductance <= INDUCTANCE_ABOVE))
    assert np.all((resistance >= 0) & (resistance <= RESISTANCE_ABOVE))


def test_model_never_kinder_on_the_coarser_mesh():
    frequencies, em = band("1 um")
    _, _, quality = errors(frequencies, em, model_impedance(frequencies))
    print(f"1 um mesh, 1 to 10 GHz: Q {100 * quality.min():+.1f} to {100 * quality.max():+.1f}%")
    assert np.all(quality <= 0)


def test_quality_aim_from_2_to_6_ghz():
    frequencies, em = band(low=2e9, high=6e9)
    _, _, quality = errors(frequencies, em, model_impedance(frequencies))
    print(f"2 to 6 GHz: Q within {100 * np.abs(quality).max():.1f}% of the EM result (aim {100 * AIM_QUALITY:g}%)")
    assert np.abs(quality).max() <= AIM_QUALITY


def test_inductance_aim_from_2_to_6_ghz():
    frequencies, em = band(low=2e9, high=6e9)
    inductance, _, _ = errors(frequencies, em, model_impedance(frequencies))
    worst = np.argmax(np.abs(inductance))
    print(f"2 to 6 GHz: L within {100 * abs(inductance[worst]):.1f}% of the EM result, the most at "
          f"{frequencies[worst] / 1e9:.2f} GHz (aim {100 * AIM_INDUCTANCE:g}%)")
    assert np.abs(inductance).max() <= AIM_INDUCTANCE


def largest_kept_depth(margin=0.01, depths=range(5, 61)):
    """The deepest bulk on a 1 um grid at which Q stays margin below the EM's from 1 to 10 GHz on both meshes."""
    kept = None
    cases = [band(mesh) for mesh in MESHES]
    for depth in depths:
        if all(np.all(errors(f, em, model_impedance(f, depth))[2] <= -margin) for f, em in cases):
            kept = depth
    return kept


def test_substrate_depth_is_the_calibrated_one():
    depth = largest_kept_depth()
    print(f"deepest bulk that keeps Q 1% below the EM result: {depth} um, the model's {SUBSTRATE_DEPTH:g} um")
    assert depth == SUBSTRATE_DEPTH


@pytest.mark.parametrize("damage", ["missing", "garbled", "two_port", "empty"])
def test_damaged_fixture_fails(tmp_path, damage):
    text = (FIXTURES / MESHES["0.5 um"]).read_text()
    path = tmp_path / "case.s1p"
    if damage == "garbled":
        path.write_text(text.replace("-9.374429e-01", "-9.37x429e-01"))
    elif damage == "two_port":
        path = tmp_path / "case.s2p"
        path.write_text("# Hz S RI R 50\n1e9 0.1 0 0.9 0 0.9 0 0.1 0\n2e9 0.1 0 0.9 0 0.9 0 0.1 0\n")
    elif damage == "empty":
        path.write_text("# Hz S RI R 50\n")
    with pytest.raises(FixtureError) as raised:
        read_em(path)
    print(f"{damage}: {raised.value}")
