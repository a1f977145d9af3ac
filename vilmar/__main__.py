"""Entry point for python -m vilmar."""

import sys

from vilmar.cli import main

sys.exit(main())
