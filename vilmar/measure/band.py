"""Band selection and worst values"""

import numpy as np

from vilmar.measure import MeasureError

# a grid point counts as on a band edge within this fraction of the frequency
EDGE = 1e-9


def inside(frequencies, low, high):
    """Mask of the frequencies from low to high, both edges included."""
    frequencies = np.asarray(frequencies, dtype=float)
    mask = (frequencies >= low * (1 - EDGE)) & (frequencies <= high * (1 + EDGE))
    if not mask.any():
        raise MeasureError(f"no frequency point from {low:g} to {high:g} Hz")
    return mask


def greatest(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no value, or one that is not finite, to take the greatest of")
    return float(values.max())


def least(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no value, or one that is not finite, to take the least of")
    return float(values.min())
