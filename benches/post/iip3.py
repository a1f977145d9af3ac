"""Two-tone bench figures"""

import sys

from vilmar.measure.iip3 import measure
from vilmar.measure.post import main

sys.exit(main("iip3", lambda folder: measure(folder / "iip3.raw", folder / "tones.txt"), ".6f"))
