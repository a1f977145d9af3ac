"""Noise figure of the noise bench"""

import os
import sys
from pathlib import Path

from vilmar.measure import MeasureError
from vilmar.measure.noise import figures

folder = os.environ.get("SIGNOFF_DIR")
if not folder:
    sys.exit("noise: SIGNOFF_DIR is not set")
corner = os.environ.get("SIGNOFF_TEMP")
try:
    expected = float(corner) if corner else None
    results = figures(Path(folder) / "noise.raw", expected_celsius=expected)
except (MeasureError, ValueError) as error:
    sys.exit(f"noise: {error}")
for name, value in results.items():
    print(f"{name} = {value:.6g}")
