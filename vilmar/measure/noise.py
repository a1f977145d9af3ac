"""Noise figure referred to 290 K"""

import math

import numpy as np

from vilmar import raw
from vilmar.measure import MeasureError
from vilmar.measure.band import greatest, inside, least

T0 = 290.0
SOURCE = "rsrc"
LOAD = "rload"

# the bench writes the circuit temperature as a node at 1 mV a degree C
TEMPERATURE = "v(tsense)"
DEGREES_PER_VOLT = 1e3


def noise_factor(total, source, load, kelvin):
    """F = 1 + (Ntot - Nsrc) T / (T0 Nsrc), with the load's own noise left out of Ntot.

    Each argument is an output noise power density. The source resistor sits at the
    circuit temperature, so its part is scaled from T to 290 K. The load stands for
    the next stage and is not part of the block.
    """
    total, source, load = (np.asarray(values, dtype=float) for values in (total, source, load))
    if not (total.shape == source.shape == load.shape) or total.size == 0:
        raise MeasureError("the noise densities differ in length or are empty")
    if not np.all(np.isfinite(total)) or not np.all(np.isfinite(source)) or not np.all(np.isfinite(load)):
        raise MeasureError("a noise density is not finite")
    if np.any(source <= 0):
        raise MeasureError("the source resistor adds no output noise, so the block is not driven through it")
    if kelvin <= 0:
        raise MeasureError(f"temperature {kelvin:g} K is not above absolute zero")
    added = total - load - source
    if np.any(added < -1e-9 * total):
        raise MeasureError("the source and load parts exceed the total output noise")
    return 1 + np.maximum(added, 0) * kelvin / (T0 * source)


def read(path):
    """Temperature in C, frequencies and the total, source and load output noise power densities."""
    plots = raw.read(path)
    if len(plots) != 2:
        raise MeasureError(f"{path} holds {len(plots)} plots, not the operating point and the noise spectrum")
    op, spectrum = plots
    if op.name != "Operating Point" or not spectrum.name.startswith("Noise Spectral Density"):
        raise MeasureError(f"{path} holds the plots '{op.name}' and '{spectrum.name}'")
    try:
        celsius = op[TEMPERATURE][0] * DEGREES_PER_VOLT
        frequency = np.asarray(spectrum["frequency"], dtype=float)
        densities = [np.asarray(spectrum[name], dtype=float) ** 2
                     for name in ("onoise_spectrum", f"onoise_{SOURCE}", f"onoise_{LOAD}")]
    except raw.RawError as error:
        raise MeasureError(str(error)) from None
    return celsius, frequency, densities


def figures(path, low=2e9, high=6e9, expected_celsius=None):
    """nf_max_db and nf_ripple_db over the band, both edges included."""
    try:
        celsius, frequency, (total, source, load) = read(path)
    except raw.RawError as error:
        raise MeasureError(str(error)) from None
    if expected_celsius is not None and abs(celsius - expected_celsius) > 1e-6:
        raise MeasureError(f"the deck ran at {celsius:g} C, not at the corner's {expected_celsius:g} C")
    return band_figures(frequency, total, source, load, celsius, low, high)


def band_figures(frequency, total, source, load, celsius, low=2e9, high=6e9):
    band = inside(frequency, low, high)
    factor = noise_factor(np.asarray(total)[band], np.asarray(source)[band], np.asarray(load)[band],
                          celsius + 273.15)
    decibels = 10 * np.log10(factor)
    return {
        "nf_max_db": greatest(decibels),
        "nf_ripple_db": greatest(decibels) - least(decibels),
    }


def attenuator_factor(loss, kelvin):
    """Noise factor of a matched resistive attenuator of power loss L at temperature T."""
    return 1 + (loss - 1) * kelvin / T0


def decibels(factor):
    return 10 * math.log10(factor)
