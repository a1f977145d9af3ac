"""Frame of the bench post scripts"""

import os
import sys
from pathlib import Path

from vilmar.measure import MeasureError
from vilmar.measure.operating import FILE, check_rails


def main(label, measure, digits):
    """Check the operating point in $SIGNOFF_DIR, then measure and print each figure; exit 1 on any failure."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{label}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        check_rails(Path(folder) / FILE)
        values = measure(Path(folder))
    except (MeasureError, ValueError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:{digits}}")
    return 0
