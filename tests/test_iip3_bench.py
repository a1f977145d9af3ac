"""Two-tone bench and its intercept"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vilmar.bench import run_bench
from vilmar.measure import MeasureError
from vilmar.measure import iip3
from vilmar.spice import SpiceError

CASES = Path("tests/cases")
POST = Path("benches/post/iip3.py")
CUBIC = CASES / "cubic_amplifier.sp"
FALSE_POINT = CASES / "op_false.raw"
ATTENUATOR = CASES / "attenuator.sp"
SUPPLY = {"vdd": 1.2, "ibias": 1e-4}

# the cubic amplifier's coefficients and the bench's source
A1 = 4.0
A3 = 50.0
SOURCE = 50.0

ANALYTIC_TOLERANCE_DB = 0.5
SETTLE_TOLERANCE_DB = 0.2

# the bench's record
STEP = 2.5e-12
COUNT = 40000
SETTLE = 5e-9
TONE_LOW = 3.99e9
TONE_HIGH = 4.01e9
PIN_DBM = -30.0


def analytic_iip3_dbm(a1, a3):
    # the input matches the source, so its available power is what it takes at this amplitude
    amplitude = math.sqrt(4 * a1 / (3 * a3))
    return 10 * math.log10(amplitude ** 2 / (2 * SOURCE) / 1e-3)


def amplitude_of(power_dbm):
    return math.sqrt(2 * iip3.LOAD * 1e-3 * 10 ** (power_dbm / 10))


def synthetic(tones, step=STEP, count=COUNT, noise=0.0, seed=1):
    """A record of cosines, both ends included, like the one the bench writes."""
    time = SETTLE + step * np.arange(count + 1)
    values = np.zeros_like(time)
    for phase, (frequency, amplitude) in enumerate(tones.items()):
        values += amplitude * np.cos(2 * np.pi * frequency * time + 0.3 * phase)
    if noise:
        values += np.random.default_rng(seed).normal(0, noise, time.size)
    return time, values


def two_tone_record(fundamentals, products, noise=0.0):
    low, high = fundamentals
    product_low, product_high = products
    return synthetic({TONE_LOW: low, TONE_HIGH: high, 2 * TONE_LOW - TONE_HIGH: product_low,
                      2 * TONE_HIGH - TONE_LOW: product_high}, noise=noise)


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment)


def first_time(folder):
    time, _ = iip3.read_record(Path(folder) / "iip3.raw")
    return time[0]


@pytest.fixture(scope="module")
def cubic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cubic")
    printed = run_bench("iip3", folder, includes=[CUBIC], params=dict(SUPPLY, cubic_a1=A1, cubic_a3=A3))
    return folder, printed


def test_cubic_amplifier_reads_its_analytic_intercept(cubic_run):
    print("cubic amplifier: bench IIP3 against sqrt(4 a1 / (3 a3)) at the input")
    folder, printed = cubic_run
    expected = analytic_iip3_dbm(A1, A3)
    measured = printed["iip3_dbm"]
    print(f"IIP3 {measured:.3f} dBm against {expected:.3f} dBm, gain {printed['iip3_gain_db']:.3f} dB")
    assert abs(measured - expected) <= ANALYTIC_TOLERANCE_DB

    # check the gain against a1 squared, less the small compression at -30 dBm
    assert abs(printed["iip3_gain_db"] - 20 * math.log10(A1)) <= 0.1


def test_settling_time_does_not_move_the_intercept(cubic_run, tmp_path):
    print("cubic amplifier: IIP3 settled for 5 ns against 20 ns")
    folder, printed = cubic_run
    late = run_bench("iip3", tmp_path, includes=[CUBIC],
                     params=dict(SUPPLY, cubic_a1=A1, cubic_a3=A3, settle="20n"))

    # check each record starts where its settling time says
    assert first_time(folder) == pytest.approx(5e-9, rel=1e-9)
    assert first_time(tmp_path) == pytest.approx(20e-9, rel=1e-9), "the settle override did not reach the deck"

    print(f"IIP3 {printed['iip3_dbm']:.4f} dBm at 5 ns, {late['iip3_dbm']:.4f} dBm at 20 ns")
    assert abs(printed["iip3_dbm"] - late["iip3_dbm"]) <= SETTLE_TOLERANCE_DB


def test_off_bin_tone_is_refused(tmp_path):
    print("tone_low at 3.995 GHz, half a bin off the 10 MHz grid")
    with pytest.raises(SpiceError, match="off the"):
        run_bench("iip3", tmp_path, includes=[CUBIC],
                  params=dict(SUPPLY, cubic_a1=A1, cubic_a3=A3, tone_low="3.995g"))


def test_linear_network_is_refused(tmp_path):
    print("3 dB attenuator: its IM3 lies on the numerical floor")
    with pytest.raises(SpiceError, match="numerical floor"):
        run_bench("iip3", tmp_path, includes=[ATTENUATOR], params=dict(SUPPLY, loss_db=3))


def test_post_script_reads_an_untouched_run(cubic_run, tmp_path):
    print("post script on a copy of the cubic run")
    folder, printed = cubic_run
    copy = tmp_path / "run"
    shutil.copytree(folder, copy)
    done = post(copy)
    assert done.returncode == 0, done.stderr
    assert re.search(r"^iip3_dbm = -?[0-9.]+$", done.stdout, re.M)


def remove(path):
    path.unlink()


def false_point(path):
    shutil.copyfile(FALSE_POINT, path)


def cut_short(path):
    text = path.read_text()
    path.write_text(text[: text.index("\n", len(text) // 2) + 1])


def word_for_number(path):
    path.write_text(re.sub(r"pin_dbm.*", "pin_dbm = minus thirty", path.read_text()))


def uneven_step(path):
    # move one point by a hundredth of a step
    def shifted(match):
        return f"{match.group(1)}{float(match.group(2)) + STEP / 100:.15e}"
    text, changed = re.subn(r"^( 1000\t)(\S+)$", shifted, path.read_text(), flags=re.M)
    assert changed == 1
    path.write_text(text)


@pytest.mark.parametrize("name, change, message", [
    ("iip3.raw", remove, "cannot read"),
    ("iip3.raw", cut_short, "ends before point"),
    ("tones.txt", remove, "cannot read"),
    ("tones.txt", word_for_number, "garbled"),
    ("iip3.raw", uneven_step, "not uniform"),
    ("op.raw", remove, "cannot read"),
    ("op.raw", cut_short, r"op\.raw: plot 'Operating Point' lists variable"),
    ("op.raw", false_point, r"node ibias sits at -3\.0303e\+06 V"),
])
def test_broken_inputs_fail(cubic_run, tmp_path, name, change, message):
    print(f"post script with {name} changed by {change.__name__}")
    folder, _ = cubic_run
    copy = tmp_path / "run"
    shutil.copytree(folder, copy)
    change(copy / name)
    done = post(copy)
    assert done.returncode != 0
    assert "iip3_dbm" not in done.stdout
    assert re.search(message, done.stderr), done.stderr


@pytest.mark.parametrize("products", [(4e-5, 2e-5), (2e-5, 4e-5)])
def test_least_side_is_kept(products):
    print(f"IM3 amplitudes {products[0]:g} and {products[1]:g} V: the lower intercept is kept")
    time, values = two_tone_record((0.04, 0.04), products)
    result = iip3.two_tone(time, values, TONE_LOW, TONE_HIGH, PIN_DBM)
    expected = [PIN_DBM + 10 * math.log10(0.04 / product) for product in products]
    assert result.sides_dbm == pytest.approx(expected, abs=1e-6)
    assert result.iip3_dbm == pytest.approx(min(expected), abs=1e-6)


@pytest.mark.parametrize("fundamentals", [(0.04, 0.02), (0.02, 0.04)])
def test_least_gain_is_kept(fundamentals):
    print(f"fundamental amplitudes {fundamentals[0]:g} and {fundamentals[1]:g} V: the lower gain is kept")
    time, values = two_tone_record(fundamentals, (4e-5, 4e-5))
    result = iip3.two_tone(time, values, TONE_LOW, TONE_HIGH, PIN_DBM)
    expected = 10 * math.log10(0.02 ** 2 / (2 * iip3.LOAD) / 1e-3) - PIN_DBM
    assert result.gain_db == pytest.approx(expected, abs=1e-6)


def test_spectrum_drops_the_end_point():
    print("a 3.99 GHz cosine over both ends of the window lands in one bin")
    time, values = synthetic({TONE_LOW: 0.1})
    record = iip3.spectrum(time, values)
    index = round(TONE_LOW / record.resolution)
    assert record.resolution == pytest.approx(10e6, rel=1e-12)
    assert record.amplitudes[index] == pytest.approx(0.1, rel=1e-9)
    assert np.max(np.delete(record.amplitudes, index)) < 1e-10


@pytest.mark.parametrize("fraction, refused", [(0.9, False), (1.1, True)])
def test_step_limit(fraction, refused):
    print(f"one point moved by {fraction:g} of the step tolerance")
    time, values = synthetic({TONE_LOW: 0.1})
    time[1000] += fraction * iip3.STEP_TOLERANCE * STEP
    if refused:
        with pytest.raises(MeasureError, match="not uniform"):
            iip3.spectrum(time, values)
    else:
        iip3.spectrum(time, values)


@pytest.mark.parametrize("fraction, refused", [(0.9, False), (1.1, True)])
def test_whole_period_limit(fraction, refused):
    print(f"window longer than 100 ns by {fraction:g} of the period tolerance")
    time, values = synthetic({TONE_LOW: 0.1}, step=STEP * (1 + fraction * iip3.PERIOD_TOLERANCE))
    if refused:
        with pytest.raises(MeasureError, match="not a whole number"):
            iip3.spectrum(time, values)
    else:
        iip3.spectrum(time, values)


def test_short_window_is_refused():
    print("a 95 ns window, short of one period of the grid")
    time, values = synthetic({TONE_LOW: 0.1}, count=38000)
    with pytest.raises(MeasureError, match="not a whole number"):
        iip3.spectrum(time, values)


@pytest.mark.parametrize("fraction, refused", [(0.9, False), (1.1, True)])
def test_bin_limit(fraction, refused):
    print(f"a tone off its bin by {fraction:g} of the bin tolerance")
    record = iip3.Spectrum(10e6, np.zeros(20001))
    frequency = TONE_LOW + fraction * iip3.BIN_TOLERANCE * record.resolution
    if refused:
        with pytest.raises(MeasureError, match="off the"):
            iip3.bin_of(record, frequency)
    else:
        assert iip3.bin_of(record, frequency) == 399


@pytest.mark.parametrize("offset_db, refused", [(1.0, False), (-1.0, True)])
def test_floor_limit(offset_db, refused):
    print(f"IM3 products {offset_db:+g} dB from the floor margin")
    noise = 1e-6
    time, values = two_tone_record((0.04, 0.04), (0.0, 0.0), noise=noise)
    floor = iip3.floor_dbm(iip3.spectrum(time, values))
    product = amplitude_of(floor + iip3.FLOOR_MARGIN_DB + offset_db)
    time, values = two_tone_record((0.04, 0.04), (product, product), noise=noise)
    if refused:
        with pytest.raises(MeasureError, match="numerical floor"):
            iip3.two_tone(time, values, TONE_LOW, TONE_HIGH, PIN_DBM)
    else:
        iip3.two_tone(time, values, TONE_LOW, TONE_HIGH, PIN_DBM)


def test_tones_in_echo_form_are_read(tmp_path):
    print("tones.txt as name and number without an equals sign")
    path = tmp_path / "tones.txt"
    path.write_text("tone_low 3.99E+09\ntone_high 4.01E+09\npin_dbm -30\n")
    assert iip3.read_tones(path) == {"tone_low": 3.99e9, "tone_high": 4.01e9, "pin_dbm": -30.0}


@pytest.mark.parametrize("text, message", [
    ("tone_low = 3.99e9\ntone_high = 4.01e9\n", "no pin_dbm"),
    ("tone_low = 3.99e9\ntone_low = 3.99e9\ntone_high = 4.01e9\npin_dbm = -30\n", "twice"),
    ("tone_low = 3.99e9\ntone_high = 4.01e9\npin_dbm = -30\nsettle = 5e-9\n", "garbled"),
    ("tone_low = 3.9.9e9\ntone_high = 4.01e9\npin_dbm = -30\n", "not a number"),
])
def test_garbled_tones_fail(tmp_path, text, message):
    print(f"tones.txt that fails with: {message}")
    path = tmp_path / "tones.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        iip3.read_tones(path)
