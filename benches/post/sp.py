"""S-parameter bench figures"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from vilmar.measure import MeasureError  # noqa: E402
from vilmar.measure.sparams import measure  # noqa: E402

TOUCHSTONE = "sparams.s2p"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sp: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # measure the file the deck wrote
    try:
        values = measure(Path(folder) / TOUCHSTONE)
    except MeasureError as error:
        print(f"sp: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
