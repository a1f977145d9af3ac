"""Two-port S-parameter figures"""

from pathlib import Path

import numpy as np
import skrf

from vilmar.measure import MeasureError
from vilmar.measure.band import greatest, inside, least
from vilmar.measure.operating import check_rails

BAND = (2e9, 6e9)
REFERENCE = 50.0

# An exact zero has no dB value, so a magnitude below this reads as -300 dB.
# The floor can only make a figure look worse, never let a limit pass.
FLOOR = 1e-15

# frequency and four complex values
VALUES = 9

# the sp bench's run of each spiral model, and its operating point
MODELS = {"pi": ("sparams.s2p", "op.raw"), "ladder": ("sparams_ladder.s2p", "op_ladder.raw")}

# the worse of two values of each figure
WORSE = {"s11_max_db": max, "s21_min_db": min, "s22_max_db": max, "s12_max_db": max, "mu_min": min}


def count_points(path):
    """Number of data lines in a Touchstone file, each of which must hold one two-port point."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    points = 0
    for number, line in enumerate(lines, 1):
        words = line.split("!", 1)[0].split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != VALUES:
            raise MeasureError(f"line {number} of {path} holds {len(words)} values, where a two-port point has {VALUES}")
        points += 1
    return points


def read(path):
    """Frequencies in Hz and S-parameters of shape (points, 2, 2) from a two-port Touchstone file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no Touchstone file {path}")

    # scikit-rf fails on a garbled file with many kinds of error, so take them all as one
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"cannot read {path} as Touchstone: {error}") from None

    # check what was read
    if network.nports != 2:
        raise MeasureError(f"{path} holds a {network.nports}-port, not a two-port")

    # Check the line count too. scikit-rf reads a one-port file of nine values as one two-port
    # point, and it takes the lines after a falling frequency as noise data.
    points = count_points(path)
    frequencies = np.asarray(network.f, dtype=float)
    s = np.asarray(network.s, dtype=complex)
    if frequencies.size == 0:
        raise MeasureError(f"{path} holds no frequency point")
    if frequencies.size != points:
        raise MeasureError(f"{path} holds {points} points, but {frequencies.size} were read as S-parameters")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(s))):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError(f"the frequencies in {path} do not increase")
    if not np.allclose(network.z0, REFERENCE):
        raise MeasureError(f"{path} is not referred to {REFERENCE:g} ohm")
    return frequencies, s


def decibels(values):
    return 20 * np.log10(np.maximum(np.abs(values), FLOOR))


def stability(s):
    """Stability factor mu at every point of s, shape (points, 2, 2); mu > 1 is unconditionally stable."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise MeasureError("mu has no value where S12 S21 and S22 - conj(S11) Delta are both zero")
    return (1 - np.abs(s11) ** 2) / denominator


def worst_match(frequencies, reflection, band=BAND):
    """The greatest magnitude in dB of a reflection coefficient over the band, and its frequency in Hz."""
    frequencies = np.asarray(frequencies, dtype=float)
    mask = inside(frequencies, *band)
    values = decibels(np.asarray(reflection, dtype=complex)[mask])
    worst = greatest(values)
    return worst, float(frequencies[mask][int(np.argmax(values))])


def figures(frequencies, s, band=BAND):
    """Return match, gain and isolation over the band and the least mu over the whole sweep."""
    frequencies = np.asarray(frequencies, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.shape != (frequencies.size, 2, 2):
        raise MeasureError(f"S-parameters of shape {s.shape} for {frequencies.size} frequencies")

    mask = inside(frequencies, *band)
    return {
        "s11_max_db": worst_match(frequencies, s[:, 0, 0], band)[0],
        "s21_min_db": least(decibels(s[mask, 1, 0])),
        "s22_max_db": worst_match(frequencies, s[:, 1, 1], band)[0],
        "s12_max_db": greatest(decibels(s[mask, 0, 1])),
        "mu_min": least(stability(s)),
    }


def measure(path, band=BAND):
    """The figures of a two-port Touchstone file."""
    return figures(*read(path), band=band)


def worse(results, senses=WORSE):
    """The worse value of every figure over the models' results, and the models that gave it.

    results maps each model to its figures. Every model must hold the same figures, each with a sense.
    """
    if len(results) < 2:
        raise MeasureError(f"the worse of the models needs two results, not {len(results)}")
    names = [tuple(figures) for figures in results.values()]
    if any(set(other) != set(names[0]) for other in names[1:]):
        listed = "; ".join(f"{model}: {', '.join(figures)}" for model, figures in results.items())
        raise MeasureError(f"the models hold different figures ({listed})")
    values, sources = {}, {}
    for name in names[0]:
        if name not in senses:
            raise MeasureError(f"the figure {name} has no sense in which it gets worse")
        value = senses[name](figures[name] for figures in results.values())
        values[name] = value
        sources[name] = [model for model, figures in results.items() if figures[name] == value]
    return values, sources


def measure_models(folder, band=BAND):
    """The figures of each spiral model's run of the sp bench in folder."""
    folder = Path(folder)
    results = {}
    for model, (touchstone, point) in MODELS.items():
        check_rails(folder / point)
        results[model] = measure(folder / touchstone, band=band)
    return results
