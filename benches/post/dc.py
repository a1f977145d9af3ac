"""Supply current of the dc bench"""

import sys

from vilmar.measure.operating import FILE, supply_current_ma
from vilmar.measure.post import main

# Iref is fed from VDD, so the current of the VDD source holds IBIAS
sys.exit(main("dc", lambda folder: {"idd_ma": supply_current_ma(folder / FILE)}, ".6f"))
