"""S-parameter bench figures"""

import sys

from vilmar.measure.post import main
from vilmar.measure.sparams import measure

sys.exit(main("sp", lambda folder: measure(folder / "sparams.s2p"), ".6f"))
