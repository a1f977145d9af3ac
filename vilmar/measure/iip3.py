"""Two-tone intercept"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vilmar import raw
from vilmar.measure import MeasureError
from vilmar.measure.band import least

# the bench puts its tones and products on this grid
GRID = 10e6
LOAD = 50.0

# limits on the record, as fractions of a step, of a grid period and of a bin
STEP_TOLERANCE = 1e-6
PERIOD_TOLERANCE = 1e-6
BIN_TOLERANCE = 1e-6

# an IM3 product within this many dB of the floor cannot be told from numerical noise
FLOOR_MARGIN_DB = 30.0

TONE_NAMES = ("tone_low", "tone_high", "pin_dbm")
TONE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=?\s*([-+0-9.eE]+)\s*$")


@dataclass
class Spectrum:
    resolution: float
    amplitudes: np.ndarray


@dataclass
class TwoTone:
    fundamentals_dbm: tuple
    products_dbm: tuple
    floor_dbm: float
    sides_dbm: tuple
    gain_db: float
    iip3_dbm: float


def spectrum(time, values, grid=GRID):
    """Peak amplitude of every bin of a record that runs over whole periods of the grid, both ends included."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("the time and signal vectors differ in length")
    if time.size < 3:
        raise MeasureError(f"a record of {time.size} points is too short for a spectrum")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the record holds a value that is not finite")

    # check the step is uniform
    window = time[-1] - time[0]
    count = time.size - 1
    step = window / count
    if step <= 0:
        raise MeasureError("the record's time does not increase")
    deviation = np.max(np.abs(np.diff(time) - step)) / step
    if deviation > STEP_TOLERANCE:
        raise MeasureError(f"the time step is not uniform (off by up to {deviation:.3g} of a step); "
                           "linearize the record")

    # check the window holds whole periods of the grid
    periods = window * grid
    if round(periods) < 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE:
        raise MeasureError(f"the {window:.6g} s window holds {periods:.9g} periods of the {grid:g} Hz grid, "
                           "not a whole number")

    # drop the end point, which repeats the start of the next period
    amplitudes = np.abs(np.fft.rfft(values[:-1])) * 2 / count
    amplitudes[0] /= 2
    if count % 2 == 0:
        amplitudes[-1] /= 2
    return Spectrum(1 / window, amplitudes)


def bin_of(record, frequency):
    """Index of the bin that a tone or product falls on; refuse one that falls between bins."""
    position = frequency / record.resolution
    if not math.isfinite(position):
        raise MeasureError(f"{frequency} Hz is not a frequency")
    index = round(position)
    if abs(position - index) > BIN_TOLERANCE:
        raise MeasureError(f"{frequency:.9g} Hz falls {position - index:+.3g} of a bin off the "
                           f"{record.resolution:.6g} Hz bins of the record")
    if index < 1 or index >= len(record.amplitudes) - 1:
        raise MeasureError(f"{frequency:.9g} Hz lies outside the record's bins above DC and below Nyquist")
    return index


def power_dbm(amplitude, load=LOAD):
    """Power of a sine of this peak voltage into the load."""
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.square(amplitude) / (2 * load) / 1e-3)


def floor_dbm(record, load=LOAD):
    """Median power of the bins between DC and Nyquist.

    Only a few bins hold tones or products, so the median is the level of an empty bin.
    """
    return float(power_dbm(np.median(record.amplitudes[1:-1]), load))


def intercept(pin_dbm, fundamental_dbm, product_dbm):
    return pin_dbm + (fundamental_dbm - product_dbm) / 2


def two_tone(time, output, tone_low, tone_high, pin_dbm, load=LOAD, grid=GRID):
    """Output powers, gain and input intercept of a two-tone record; the lower side's intercept is the one kept."""
    if not 0 < tone_low < tone_high:
        raise MeasureError(f"the tones {tone_low:g} and {tone_high:g} Hz are not two rising frequencies")
    record = spectrum(time, output, grid)

    # look up the fundamentals and the third-order products
    frequencies = (tone_low, tone_high, 2 * tone_low - tone_high, 2 * tone_high - tone_low)
    indices = [bin_of(record, frequency) for frequency in frequencies]
    fund_low, fund_high, product_low, product_high = (float(power_dbm(record.amplitudes[index], load))
                                                      for index in indices)

    # refuse products that sit on the floor
    floor = floor_dbm(record, load)
    for frequency, power in zip(frequencies[2:], (product_low, product_high)):
        if not power >= floor + FLOOR_MARGIN_DB:
            raise MeasureError(f"the IM3 product at {frequency:.6g} Hz ({power:.1f} dBm) lies within "
                               f"{FLOOR_MARGIN_DB:g} dB of the numerical floor ({floor:.1f} dBm), so no intercept "
                               "can be drawn from it; raise pin_dbm or check that the block distorts at all")

    sides = (intercept(pin_dbm, fund_low, product_low), intercept(pin_dbm, fund_high, product_high))
    gain = least([fund_low - pin_dbm, fund_high - pin_dbm])
    return TwoTone((fund_low, fund_high), (product_low, product_high), floor, sides, gain, least(sides))


def read_tones(path):
    """The tones and the drive level that the deck wrote, one name and number a line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = TONE_LINE.match(line)
        if not match or match.group(1).lower() not in TONE_NAMES:
            raise MeasureError(f"{path}:{number}: garbled line {line!r}")
        name = match.group(1).lower()
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} is given twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{match.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        values[name] = value
    missing = [name for name in TONE_NAMES if name not in values]
    if missing:
        raise MeasureError(f"{path} gives no {', '.join(missing)}")
    return values


def read_record(path, signal="v(rfout)"):
    """Time and one signal of the single plot of a raw file."""
    try:
        plots = raw.read(path)
        if len(plots) != 1:
            raise MeasureError(f"{path} holds {len(plots)} plots, not one")
        plot = plots[0]
        if plot.complex:
            raise MeasureError(f"{path} holds a complex plot, not a transient record")
        return plot["time"], plot[signal]
    except raw.RawError as error:
        raise MeasureError(str(error)) from None


def measure(raw_path, tones_path):
    """The intercept and gain of the bench's run, as the post script prints them."""
    tones = read_tones(tones_path)
    time, output = read_record(raw_path)
    result = two_tone(time, output, tones["tone_low"], tones["tone_high"], tones["pin_dbm"])
    return {"iip3_dbm": result.iip3_dbm, "iip3_gain_db": result.gain_db}
