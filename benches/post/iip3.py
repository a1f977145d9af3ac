"""Two-tone bench figures"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from vilmar.measure import MeasureError  # noqa: E402
from vilmar.measure.iip3 import measure  # noqa: E402

RECORD = "iip3.raw"
TONES = "tones.txt"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("iip3: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # measure the record and tones the deck wrote
    try:
        values = measure(Path(folder) / RECORD, Path(folder) / TONES)
    except MeasureError as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
