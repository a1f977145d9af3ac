"""Noise figure of the noise bench"""

import os
import sys

from vilmar.measure.noise import figures
from vilmar.measure.post import main


def measure(folder):
    # a corner temperature that signoff passes must be the one the deck ran at
    corner = os.environ.get("SIGNOFF_TEMP")
    return figures(folder / "noise.raw", expected_celsius=float(corner) if corner else None)


sys.exit(main("noise", measure, ".6g"))
